#include "devices/mos.hpp"

#include <algorithm>
#include <stdexcept>

#include <fmt/format.h>

namespace fitswing {

Coord RowDrawer::node_to_gate(Coord length) const {
    const Rules& r = tech_.rules;
    return length / 2 + r.activ_cont_space_poly + r.cont_size / 2;
}

Coord RowDrawer::contacted_pitch(Coord length) const { return 2 * node_to_gate(length); }

Coord RowDrawer::strip_length(const Strip& strip) const {
    const Rules& r = tech_.rules;
    Coord end = r.activ_enclose_cont + r.cont_size + r.activ_cont_space_poly;  // 340 nm, beyond Act.c
    auto gates = static_cast<Coord>(strip.gates.size());
    return 2 * end + gates * strip.length + (gates - 1) * (contacted_pitch(strip.length) - strip.length);
}

StripGeometry RowDrawer::strip(const Strip& strip, Coord x_left, Coord inner_limit, const std::string& device_prefix) {
    const Rules& r = tech_.rules;
    const RowTemplate& row = tech_.row;
    if (strip.gates.empty() || strip.nodes.size() != strip.gates.size() + 1)
        throw std::invalid_argument(device_prefix + ": a strip needs n gates and n + 1 diffusion nets");
    if (strip.width < r.cont_size + 2 * r.activ_enclose_cont)
        throw std::invalid_argument(fmt::format("{}: a finger of {} nm cannot hold a contact (Cnt.a, Cnt.c)",
                                                device_prefix, strip.width));
    if (strip.length < r.gate_length)
        throw std::invalid_argument(fmt::format("{}: gate length {} nm is under Gat.a", device_prefix, strip.length));

    StripGeometry g;
    bool n = strip.type == MosType::n;
    Coord window = n ? row.n_window_top - row.n_window_bottom : row.p_window_top - row.p_window_bottom;
    if (strip.width > window)
        throw std::invalid_argument(fmt::format("{}: a finger of {} nm is wider than the {} nm diffusion window",
                                                device_prefix, strip.width, window));
    Coord y1 = n ? row.n_window_bottom : row.p_window_top - strip.width;
    Coord y2 = y1 + strip.width;
    g.activ = {x_left, y1, x_left + strip_length(strip), y2};
    cell_.add(tech_.layers.activ, g.activ);

    Coord end = r.activ_enclose_cont + r.cont_size + r.activ_cont_space_poly;
    Coord pitch = contacted_pitch(strip.length);
    for (std::size_t i = 0; i < strip.gates.size(); ++i) {
        Coord gx = x_left + end + strip.length / 2 + static_cast<Coord>(i) * pitch;
        g.gate_x.push_back(gx);
        cell_.add(tech_.layers.gatpoly, {gx - strip.length / 2, y1 - r.poly_endcap, gx + strip.length / 2,
                                         y2 + r.poly_endcap}, strip.gates[i]);
    }
    for (std::size_t i = 0; i < strip.nodes.size(); ++i) {
        Coord nx = i == 0 ? x_left + r.activ_enclose_cont + r.cont_size / 2
                          : g.gate_x[i - 1] + node_to_gate(strip.length);
        g.node_x.push_back(nx);
        if (strip.nodes[i].empty()) {
            g.node_metal.push_back({});
            continue;
        }

        // Contacts spread evenly over the diffusion, kept clear of the gate pads on the inner side.
        Coord step = r.cont_size + r.cont_space;
        Coord first = y1 + r.activ_enclose_cont;
        Coord last = y2 - r.activ_enclose_cont - r.cont_size;
        if (n)
            last = std::min(last, inner_limit - r.metal1_endcap_cont - r.cont_size);
        else
            first = std::max(first, inner_limit + r.metal1_endcap_cont);
        if (last < first)
            throw std::invalid_argument(fmt::format("{}: no room for a contact below the gate pads", device_prefix));
        Coord count = (last - first) / step + 1;
        Coord spread = count > 1 ? (last - first) / (count - 1) : 0;
        spread -= spread % r.grid;
        for (Coord k = 0; k < count; ++k) {
            Coord cy = first + k * spread;
            cell_.add(tech_.layers.cont, {nx - r.cont_size / 2, cy, nx + r.cont_size / 2, cy + r.cont_size});
        }
        Coord top = first + (count - 1) * spread + r.cont_size;
        Box metal{nx - strap_width / 2, first - r.metal1_endcap_cont, nx + strap_width / 2,
                  top + r.metal1_endcap_cont};

        // A strap over one contact is short of M1.d, so it grows away from the gate pads.
        Coord shortest = (r.metal1_area_nm2 + strap_width - 1) / strap_width;
        shortest += (r.grid - shortest % r.grid) % r.grid;
        if (metal.height() < shortest) {
            if (n)
                metal.y1 = metal.y2 - shortest;
            else
                metal.y2 = metal.y1 + shortest;
        }
        g.node_metal.push_back(metal);
        metal1(metal, strip.nodes[i]);
    }
    return g;
}

Box RowDrawer::gate_pad(const StripGeometry& geometry, std::size_t gate, Coord length, Coord x, Coord y,
                        const std::string& net) {
    const Rules& r = tech_.rules;
    Coord gx = geometry.gate_x.at(gate);

    // Poly from the gate to the pad's height, then across to the pad.
    Coord from = y > geometry.activ.y2 ? geometry.activ.y2 : geometry.activ.y1;
    poly({gx - length / 2, std::min(from, y), gx + length / 2, std::max(from, y)}, net);
    if (std::abs(x - gx) > 0)
        poly({std::min(x, gx) - length / 2, y - r.gate_length / 2, std::max(x, gx) + length / 2,
              y + r.gate_length / 2}, net);
    return contact_pad(x, y, net);
}

Box RowDrawer::contact_pad(Coord x, Coord y, const std::string& net) {
    Box pad = Box::centred(x, y, pad_size, pad_size);
    poly(pad, net);
    cell_.add(tech_.layers.cont, Box::centred(x, y, tech_.rules.cont_size, tech_.rules.cont_size));
    metal1(pad, net);
    return pad;
}

Box RowDrawer::gate_bar(const StripGeometry& geometry, Coord length, Coord y, const std::string& net) {
    const Rules& r = tech_.rules;
    Box bar{geometry.gate_x.front() - length / 2, y - r.gate_length / 2, geometry.gate_x.back() + length / 2,
            y + r.gate_length / 2};
    for (Coord gx : geometry.gate_x) {
        Coord from = y > geometry.activ.y2 ? geometry.activ.y2 : geometry.activ.y1;
        poly({gx - length / 2, std::min(from, y), gx + length / 2, std::max(from, y)}, net);
    }
    poly(bar, net);
    return bar;
}

void RowDrawer::metal1(const Box& box, const std::string& net) { cell_.add(tech_.layers.metal1, box, net); }
void RowDrawer::poly(const Box& box, const std::string& net) { cell_.add(tech_.layers.gatpoly, box, net); }

void RowDrawer::row_template(Coord width) {
    const Rules& r = tech_.rules;
    const RowTemplate& row = tech_.row;
    const Layers& l = tech_.layers;
    Coord h = row.row_height;
    Coord rail = row.rail_width / 2;
    Coord tie = row.tie_height / 2;

    // RAILS
    metal1({0, -rail, width, rail}, "VSS");
    metal1({0, h - rail, width, h + rail}, "VDD");

    // TIES
    // The substrate tie takes pSD; the well tie is N+ because nSD is everything that pSD does not cover.
    cell_.add(l.activ, {0, -tie, width, tie});
    cell_.add(l.activ, {0, h - tie, width, h + tie});
    cell_.add(l.psd, {-row.psd_overhang, -tie - r.psd_enclose_pactiv_pwell, width + row.psd_overhang,
                      tie + r.psd_enclose_pactiv_pwell});
    for (Coord x = row.site_width / 2; x < width; x += row.site_width) {
        cell_.add(l.cont, Box::centred(x, 0, r.cont_size, r.cont_size));
        cell_.add(l.cont, Box::centred(x, h, r.cont_size, r.cont_size));
    }

    // WELL AND PMOS IMPLANT
    cell_.add(l.nwell, {-row.nwell_overhang, row.nwell_bottom, width + row.nwell_overhang,
                        h + tie + r.nwell_enclose_ntie});
    cell_.add(l.psd, {-row.psd_overhang, row.psd_bottom, width + row.psd_overhang,
                      h - tie - r.psd_space_nactiv_nwell});
}

}  // namespace fitswing

namespace fitswing {

namespace {

Coord pad_x(const StripGeometry& g) { return (g.gate_x.front() + g.gate_x.back()) / 2; }

// Poly from every gate of a strip to a bar at height y, and a contacted pad on the bar.
Box strip_pad(RowDrawer& draw, const StripGeometry& g, const Strip& s, Coord y) {
    if (s.gates.size() == 1)
        return draw.gate_pad(g, 0, s.length, g.gate_x[0], y, s.gates[0]);
    // The pad sits wholly beyond the bar, so that it makes no narrow notch with the fingers.
    draw.gate_bar(g, s.length, y, s.gates[0]);
    Coord beyond = (pad_size - s.length) / 2;
    Coord pad_y = y > g.activ.y2 ? y + beyond : y - beyond;
    return draw.contact_pad(pad_x(g), pad_y, s.gates[0]);
}

}  // namespace

Coord place_columns(RowDrawer& draw, const Technology& tech, const std::vector<Column>& columns, Coord x_left,
                    Coord spread, std::vector<ColumnGeometry>& placed) {
    const Rules& r = tech.rules;
    const RowTemplate& row = tech.row;
    Coord reach = r.poly_cont_space_activ + r.cont_size / 2;  // pad centre beyond its diffusion
    Coord x = x_left;
    Coord right = x_left;
    placed.clear();

    for (const auto& column : columns) {
        ColumnGeometry g;
        bool shared = column.n && column.p && column.n->gates.size() == 1 && column.p->gates.size() == 1 &&
                      column.n->gates[0] == column.p->gates[0] && column.n->length == column.p->length;
        // A narrow finger keeps one contact, so its pad moves out to clear that contact's Metal1.
        Coord clear = r.activ_enclose_cont + r.cont_size + r.metal1_endcap_cont + r.metal1_space + pad_size / 2;
        Coord n_pad = column.n ? std::max(row.n_window_bottom + column.n->width + reach, row.n_window_bottom + clear)
                               : 0;
        Coord p_pad = column.p ? std::min(row.p_window_top - column.p->width - reach, row.p_window_top - clear) : 0;
        if (shared)
            p_pad = n_pad;
        if (column.n && column.p && !shared && p_pad - n_pad < pad_size + r.metal1_space)
            throw std::invalid_argument(column.n_name + " and " + column.p_name +
                                        " leave no room for two gate pads between their diffusions");

        Coord n_limit = n_pad - pad_size / 2 - r.metal1_space;
        Coord p_limit = (shared ? n_pad : p_pad) + pad_size / 2 + r.metal1_space;
        if (column.n)
            g.n = draw.strip(*column.n, x, n_limit, column.n_name);
        if (column.p)
            g.p = draw.strip(*column.p, x, p_limit, column.p_name);

        if (shared) {
            g.pads.push_back(strip_pad(draw, *g.n, *column.n, n_pad));
            draw.poly({g.n->gate_x[0] - column.n->length / 2, g.n->activ.y2, g.n->gate_x[0] + column.n->length / 2,
                       g.p->activ.y1}, column.n->gates[0]);
        } else {
            if (column.n)
                g.pads.push_back(strip_pad(draw, *g.n, *column.n, n_pad));
            if (column.p)
                g.pads.push_back(strip_pad(draw, *g.p, *column.p, p_pad));
        }

        // SUPPLIES
        if (column.n)
            for (std::size_t i = 0; i < column.n->nodes.size(); ++i)
                if (column.n->nodes[i] == "VSS") {
                    const Box& m = g.n->node_metal[i];
                    draw.metal1({m.x1, 0, m.x2, m.y2}, "VSS");
                }
        if (column.p)
            for (std::size_t i = 0; i < column.p->nodes.size(); ++i)
                if (column.p->nodes[i] == "VDD") {
                    const Box& m = g.p->node_metal[i];
                    draw.metal1({m.x1, m.y1, m.x2, row.row_height}, "VDD");
                }

        // NEIGHBOURS OF ONE NET
        if (!placed.empty()) {
            const ColumnGeometry& left = placed.back();
            auto bridge = [&](const std::optional<StripGeometry>& a, const std::optional<Strip>& as,
                              const std::optional<StripGeometry>& b, const std::optional<Strip>& bs) {
                if (!a || !b)
                    return;
                const std::string& net = as->nodes.back();
                if (net.empty() || net != bs->nodes.front() || net == "VSS" || net == "VDD")
                    return;
                const Box& m = a->node_metal.back();
                const Box& n = b->node_metal.front();
                Coord y1 = std::max(m.y1, n.y1);
                Coord y2 = std::min(m.y2, n.y2);
                if (y2 - y1 >= strap_width)
                    draw.metal1({m.x1, y1, n.x2, y2}, net);
            };
            const Column& previous = columns[placed.size() - 1];
            bridge(left.n, previous.n, g.n, column.n);
            bridge(left.p, previous.p, g.p, column.p);
        }

        Coord column_right = x;
        if (g.n)
            column_right = std::max(column_right, g.n->activ.x2);
        if (g.p)
            column_right = std::max(column_right, g.p->activ.x2);
        right = column_right;
        x = column_right + r.activ_space + spread;
        placed.push_back(g);
    }
    return right;
}

}  // namespace fitswing
