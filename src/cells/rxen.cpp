#include "cells/rxen.hpp"

#include <algorithm>
#include <stdexcept>

#include <fmt/format.h>

#include "cells/common.hpp"
#include "devices/mos.hpp"
#include "devices/router.hpp"

namespace fitswing {

// Y = !(A & EN) in three stages: a NAND2 with its NMOS in series, A next to the output Z1, then an inverter
// from Z1 to Z2 and one from Z2 to Y.
CellView build_rxen(const std::string& name, const CellSizes& sizes, const Technology& tech) {
    const Rules& r = tech.rules;
    const RowTemplate& row = tech.row;

    // DEVICES
    CellView view;
    view.layout.name = name;
    view.schematic.name = name;
    view.schematic.ports = {{"A", Direction::input, Use::signal},
                            {"EN", Direction::input, Use::signal},
                            {"Y", Direction::output, Use::signal},
                            {"VDD", Direction::inout, Use::power},
                            {"VSS", Direction::inout, Use::ground}};
    view.functions = {{"Y", "~(A & EN)"}};
    view.site = tech.site;
    view.height = row.row_height;

    struct Terminals {
        const char* name;
        MosType type;
        const char *drain, *gate, *source;
    };
    const Terminals list[] = {
        {"MNA", MosType::n, "Z1", "A", "STACK"}, {"MNEN", MosType::n, "STACK", "EN", "VSS"},
        {"MPA", MosType::p, "Z1", "A", "VDD"},   {"MPEN", MosType::p, "Z1", "EN", "VDD"},
        {"MN1", MosType::n, "Z2", "Z1", "VSS"},  {"MP1", MosType::p, "Z2", "Z1", "VDD"},
        {"MN2", MosType::n, "Y", "Z2", "VSS"},   {"MP2", MosType::p, "Y", "Z2", "VDD"},
    };
    for (const auto& t : list)
        view.schematic.devices.push_back(make_device(t.name, t.type, t.drain, t.gate, t.source,
                                                     sizes.device(t.name)));
    auto device = [&](const std::string& device_name) -> const Device& {
        return view.schematic.device(device_name);
    };

    for (const auto& d : view.schematic.devices)
        if (d.fingers != 1)
            throw std::invalid_argument(name + ": the receiver draws one finger a device");
    const Device& mna = device("MNA");
    const Device& mnen = device("MNEN");
    const Device& mpa = device("MPA");
    const Device& mpen = device("MPEN");
    if (mna.width != mnen.width || mna.length != mnen.length || mpa.width != mpen.width ||
        mpa.length != mpen.length || mna.length != mpa.length)
        throw std::invalid_argument(name + ": the NMOS pair and the PMOS pair each share one diffusion, so each "
                                           "pair needs one width, and all four one length");
    const Device& mn1 = device("MN1");
    const Device& mp1 = device("MP1");
    const Device& mn2 = device("MN2");
    const Device& mp2 = device("MP2");
    for (auto [nmos, pmos] : {std::pair{&mn1, &mp1}, std::pair{&mn2, &mp2}})
        if (nmos->length != pmos->length)
            throw std::invalid_argument(fmt::format("{}: {} and {} share one gate line, so they need one length",
                                                    name, nmos->name, pmos->name));

    Cell& cell = view.layout;
    RowDrawer draw(cell, tech);
    Coord length = mna.length;

    // PAD ROW
    // One row of gate pads serves all three stages. It sits high enough for the Z1 strap under it to clear
    // the contact of MN1's drain by M1.b.
    Coord reach = r.poly_cont_space_activ + r.cont_size / 2;
    Coord n_widest = std::max({mna.width, mn1.width, mn2.width});
    Coord lowest_strap_top = row.n_window_bottom + r.activ_enclose_cont + r.cont_size + r.metal1_endcap_cont;
    Coord pad_y = std::max(row.n_window_bottom + n_widest + reach,
                           lowest_strap_top + 2 * r.metal1_space + strap_width + pad_size / 2);
    Coord n_limit = pad_y - pad_size / 2 - r.metal1_space;
    Coord p_limit = pad_y + pad_size / 2 + r.metal1_space;
    Coord z1_bottom = n_limit - strap_width;

    // The router keeps M1.e around the vias that it lands on and beside the inverters' pads, so the
    // inverters' straps stop that far from the pads.
    Coord inverter_n_limit = pad_y - pad_size / 2 - r.metal1_wide_space;
    Coord inverter_p_limit = pad_y + pad_size / 2 + r.metal1_wide_space;

    // A pad moves off its gate far enough for a strap beside the gate to pass it.
    auto jog = [&](Coord gate_length) {
        return std::max<Coord>(0, pad_size / 2 + strap_width / 2 + r.metal1_space - draw.node_to_gate(gate_length));
    };

    // NAND2
    const Coord x_left = 150;
    Strip nand_n{MosType::n, mna.width, length, {"EN", "A"}, {"VSS", "", "Z1"}};
    Strip nand_p{MosType::p, mpa.width, length, {"EN", "A"}, {"VDD", "Z1", "VDD"}};
    StripGeometry n = draw.strip(nand_n, x_left, n_limit, name + " MNEN and MNA");
    StripGeometry p = draw.strip(nand_p, x_left, p_limit, name + " MPEN and MPA");

    // The EN pad sits left of its gate and the A pad right of its gate, leaving the middle for Z1.
    Coord nand_jog = jog(length);
    draw.gate_pad(n, 0, length, n.gate_x[0] - nand_jog, pad_y, "EN");
    draw.gate_pad(n, 1, length, n.gate_x[1] + nand_jog, pad_y, "A");
    for (std::size_t i = 0; i < 2; ++i)
        draw.poly({n.gate_x[i] - length / 2, n.activ.y2, n.gate_x[i] + length / 2, p.activ.y1}, nand_n.gates[i]);

    // INVERTERS
    // MN1 and MN2 share their VSS region, MP1 and MP2 their VDD region. The second strip starts inside the
    // first one's supply region, moved right so that a wider diffusion keeps Gat.d from the other strip's
    // gate and the Z2 pad keeps Gat.b from MN1's gate.
    Coord first_left = std::max(n.activ.x2, p.activ.x2) + r.activ_space;
    Strip inverter1_n{MosType::n, mn1.width, mn1.length, {"Z1"}, {"Z2", "VSS"}};
    Strip inverter1_p{MosType::p, mp1.width, mp1.length, {"Z1"}, {"Z2", "VDD"}};
    StripGeometry n1 = draw.strip(inverter1_n, first_left, z1_bottom - r.metal1_space, name + " MN1");
    StripGeometry p1 = draw.strip(inverter1_p, first_left, inverter_p_limit, name + " MP1");

    Coord inverter2_jog = jog(mn2.length);
    Coord step = r.activ_enclose_cont + r.poly_space_activ - r.activ_cont_space_poly;
    Coord pad_room = inverter2_jog + pad_size / 2 + r.poly_space + mn1.length / 2 - draw.node_to_gate(mn1.length) -
                     draw.node_to_gate(mn2.length);
    Coord second_left = n1.node_x[1] + std::max(step, pad_room) - r.activ_enclose_cont - r.cont_size / 2;
    Strip inverter2_n{MosType::n, mn2.width, mn2.length, {"Z2"}, {"", "Y"}};
    Strip inverter2_p{MosType::p, mp2.width, mp2.length, {"Z2"}, {"", "Y"}};
    StripGeometry n2 = draw.strip(inverter2_n, second_left, inverter_n_limit, name + " MN2");
    StripGeometry p2 = draw.strip(inverter2_p, second_left, inverter_p_limit, name + " MP2");

    // Both pads move left: the Z2 pad clears Y's strap, and the Z1 pad sits over Z2's column, where Z1's
    // strap from the NAND2 reaches it.
    Box z1_pad = draw.gate_pad(n1, 0, mn1.length, n1.gate_x[0] - jog(mn1.length), pad_y, "Z1");
    draw.gate_pad(n2, 0, mn2.length, n2.gate_x[0] - inverter2_jog, pad_y, "Z2");
    draw.poly({n1.gate_x[0] - mn1.length / 2, n1.activ.y2, n1.gate_x[0] + mn1.length / 2, p1.activ.y1}, "Z1");
    draw.poly({n2.gate_x[0] - mn2.length / 2, n2.activ.y2, n2.gate_x[0] + mn2.length / 2, p2.activ.y1}, "Z2");

    // Z1
    // The PMOS drain strap runs down between the NAND2's pads to a strap under the A pad, which takes in
    // MNA's drain and ends under the Z1 pad.
    const Box& z1_p = p.node_metal[1];
    const Box& z1_n = n.node_metal[2];
    draw.metal1({z1_p.x1, z1_bottom, z1_p.x2, z1_p.y1 + strap_width}, "Z1");
    draw.metal1({z1_n.x1, z1_n.y1, z1_n.x2, n_limit}, "Z1");
    draw.metal1({z1_p.x1, z1_bottom, z1_pad.x2, n_limit}, "Z1");
    draw.metal1({z1_pad.x1, z1_bottom, z1_pad.x2, z1_pad.y1}, "Z1");

    // Y
    const Box& y_n = n2.node_metal[1];
    const Box& y_p = p2.node_metal[1];
    draw.metal1({y_n.x1, y_n.y2 - strap_width, y_n.x2, y_p.y1 + strap_width}, "Y");

    // SUPPLIES
    for (const Box& m : {n.node_metal[0], n1.node_metal[1]})
        draw.metal1({m.x1, 0, m.x2, m.y2}, "VSS");
    for (const Box& m : {p.node_metal[0], p.node_metal[2], p1.node_metal[1]})
        draw.metal1({m.x1, m.y1, m.x2, row.row_height}, "VDD");

    view.width = whole_sites(std::max(n2.activ.x2, p2.activ.x2) + r.activ_space / 2, tech);
    draw.row_template(view.width);

    // Z2
    // Z1's strap crosses between MN1's drain and MP1's drain, so Z2 goes over it on Metal2.
    Coord margin = 260;
    Router router(cell, tech, {margin, margin, view.width - margin, view.height - margin});
    try {
        router.route("Z2");
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(name + ": " + error.what());
    }
    router.fill_notches();

    finish_cell(view, tech);
    return view;
}

}  // namespace fitswing
