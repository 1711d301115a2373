#include "cells/rxen.hpp"

#include <stdexcept>

#include "cells/common.hpp"
#include "devices/mos.hpp"

namespace fitswing {

// Y = !(A & EN): two PMOS in parallel, two NMOS in series with A next to the output.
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

    const DeviceSize& mna = sizes.device("MNA");
    const DeviceSize& mnen = sizes.device("MNEN");
    const DeviceSize& mpa = sizes.device("MPA");
    const DeviceSize& mpen = sizes.device("MPEN");
    view.schematic.devices = {make_device("MNA", MosType::n, "Y", "A", "STACK", mna),
                              make_device("MNEN", MosType::n, "STACK", "EN", "VSS", mnen),
                              make_device("MPA", MosType::p, "Y", "A", "VDD", mpa),
                              make_device("MPEN", MosType::p, "Y", "EN", "VDD", mpen)};
    for (const auto& device : view.schematic.devices)
        if (device.fingers != 1)
            throw std::invalid_argument(name + ": the receiver draws one finger a device");
    if (mna.width != mnen.width || mna.length != mnen.length || mpa.width != mpen.width ||
        mpa.length != mpen.length || mna.length != mpa.length)
        throw std::invalid_argument(name + ": the NMOS pair and the PMOS pair each share one diffusion, so each "
                                           "pair needs one width, and all four one length");

    // STRIPS
    Cell& cell = view.layout;
    RowDrawer draw(cell, tech);
    Coord length = mna.length;
    Coord n_top = row.n_window_bottom + mna.width;
    Coord pad_y = n_top + r.poly_cont_space_activ + r.cont_size / 2;
    Coord pad_bottom = pad_y - pad_size / 2;
    Coord limit_n = pad_bottom - r.metal1_space;
    Coord limit_p = pad_y + pad_size / 2 + r.metal1_space;

    Coord x_left = 150;
    Strip nstrip{MosType::n, mna.width, length, {"EN", "A"}, {"VSS", "", "Y"}};
    Strip pstrip{MosType::p, mpa.width, length, {"EN", "A"}, {"VDD", "Y", "VDD"}};
    StripGeometry n = draw.strip(nstrip, x_left, limit_n, name + " NMOS");
    StripGeometry p = draw.strip(pstrip, x_left, limit_p, name + " PMOS");

    // GATES
    // The EN pad sits left of its gate and the A pad right of its gate, leaving the middle for Y.
    Coord jog = 180;
    draw.gate_pad(n, 0, length, n.gate_x[0] - jog, pad_y, "EN");
    draw.gate_pad(n, 1, length, n.gate_x[1] + jog, pad_y, "A");
    for (std::size_t i = 0; i < 2; ++i)
        draw.poly({n.gate_x[i] - length / 2, n.activ.y2, n.gate_x[i] + length / 2, p.activ.y1},
                  nstrip.gates[i]);

    // OUTPUT
    const Box& y_p = p.node_metal[1];
    const Box& y_n = n.node_metal[2];
    Coord y_low = y_n.y2 - strap_width;
    draw.metal1({y_p.x1, y_low, y_p.x2, y_p.y1 + strap_width}, "Y");
    draw.metal1({y_p.x1, y_low, y_n.x2, y_n.y2}, "Y");

    // SUPPLIES
    draw.metal1({n.node_metal[0].x1, 0, n.node_metal[0].x2, n.node_metal[0].y2}, "VSS");
    for (std::size_t i : {0u, 2u})
        draw.metal1({p.node_metal[i].x1, p.node_metal[i].y1, p.node_metal[i].x2, row.row_height}, "VDD");

    view.width = whole_sites(std::max(n.activ.x2, p.activ.x2) + r.activ_space / 2, tech);
    draw.row_template(view.width);
    finish_cell(view, tech);
    return view;
}

}  // namespace fitswing
