#include "cells/ddcd.hpp"

#include <stdexcept>

#include <fmt/format.h>

#include "cells/common.hpp"
#include "devices/mos.hpp"
#include "devices/router.hpp"

namespace fitswing {

namespace {

// Unit output stage: the kit's inverter.
constexpr Coord unit_n = 740;
constexpr Coord unit_p = 1120;

Strip single(const Device& d, const std::string& left, const std::string& right) {
    return {d.type, d.width, d.length, {d.gate}, {left, right}};
}

// Half of M1 or M8: drains on the outer regions, the source between each pair of fingers.
Strip half(const Device& d, const std::string& drain, const std::string& source) {
    int fingers = d.fingers / 2;
    Strip s{d.type, d.finger_width(), d.length, {}, {drain}};
    for (int i = 0; i < fingers; ++i) {
        s.gates.push_back(d.gate);
        s.nodes.push_back(i % 2 == 0 ? source : drain);
    }
    return s;
}

}  // namespace

// The DDCD of "Low Swing Signaling Using a Dynamic Diode-Connected Driver", section 3.1, drawn in two rows.
// The lower row holds the NMOS driver's helpers, the upper row the PMOS driver's, and each row holds half
// of M1 and half of M8. M15 and M16 are MOS capacitors on XN and XP to the quiet rail, which lengthen the
// overdrive without loading A.
CellView build_ddcd(const std::string& name, const CellSizes& sizes, const Technology& tech) {
    const RowTemplate& row = tech.row;

    // DEVICES
    CellView view;
    view.layout.name = name;
    view.schematic.name = name;
    view.schematic.ports = {{"A", Direction::input, Use::signal},
                            {"X", Direction::output, Use::signal},
                            {"VDD", Direction::inout, Use::power},
                            {"VSS", Direction::inout, Use::ground}};
    view.functions = {{"X", "A"}};
    view.site = tech.double_site;
    view.symmetry = "X Y";
    view.height = 2 * row.row_height;

    struct Terminals {
        const char* name;
        MosType type;
        const char *drain, *gate, *source;
    };
    const Terminals list[] = {
        {"M1", MosType::n, "X", "GN", "VSS"},  {"M2", MosType::n, "GN", "XN", "X"},
        {"M3", MosType::n, "GN", "A", "VSS"},  {"M4", MosType::n, "XN", "A", "VSS"},
        {"M5", MosType::p, "PN", "A", "VDD"},  {"M6", MosType::p, "GN", "XN", "PN"},
        {"M7", MosType::p, "XN", "X", "VDD"},  {"M8", MosType::p, "X", "GP", "VDD"},
        {"M9", MosType::p, "GP", "XP", "X"},   {"M10", MosType::p, "GP", "A", "VDD"},
        {"M11", MosType::p, "XP", "A", "VDD"}, {"M12", MosType::n, "NP", "A", "VSS"},
        {"M13", MosType::n, "GP", "XP", "NP"}, {"M14", MosType::n, "XP", "X", "VSS"},
        {"M15", MosType::n, "VSS", "XN", "VSS"}, {"M16", MosType::p, "VDD", "XP", "VDD"},
    };
    for (const auto& t : list)
        view.schematic.devices.push_back(make_device(t.name, t.type, t.drain, t.gate, t.source,
                                                     sizes.device(t.name)));
    auto device = [&](const std::string& device_name) -> const Device& {
        return view.schematic.device(device_name);
    };

    const Device& m1 = device("M1");
    const Device& m8 = device("M8");
    if (m1.width != sizes.drive * unit_n || m8.width != sizes.drive * unit_p)
        throw std::invalid_argument(fmt::format("{}: drive {} needs M1 = {} um and M8 = {} um", name, sizes.drive,
                                                to_um(sizes.drive * unit_n), to_um(sizes.drive * unit_p)));
    if (m1.fingers % 2 != 0 || m8.fingers % 2 != 0)
        throw std::invalid_argument(name + ": M1 and M8 are split between the rows, so each needs an even "
                                           "number of fingers");
    for (const auto& d : view.schematic.devices)
        if (d.name != "M1" && d.name != "M8" && d.fingers != 1)
            throw std::invalid_argument(name + ": the helper " + d.name + " is drawn as one finger");

    // ROWS
    // Lower row: M1, then the GN helpers, then M8. Upper row: M1, the GP helpers, M8, drawn upright and
    // mirrored into place afterwards.
    auto column = [&](const char* n_device, Strip n, const char* p_device, Strip p) {
        Column c;
        c.n = n;
        c.p = p;
        c.n_name = fmt::format("{} {}", name, n_device);
        c.p_name = fmt::format("{} {}", name, p_device);
        return c;
    };
    auto only_n = [&](const char* n_device, Strip n) {
        Column c;
        c.n = n;
        c.n_name = fmt::format("{} {}", name, n_device);
        return c;
    };
    auto only_p = [&](const char* p_device, Strip p) {
        Column c;
        c.p = p;
        c.p_name = fmt::format("{} {}", name, p_device);
        return c;
    };

    std::vector<Column> lower = {
        only_n("M1", half(m1, "X", "VSS")),
        column("M2", single(device("M2"), "X", "GN"), "M6", single(device("M6"), "GN", "PN")),
        column("M3", single(device("M3"), "GN", "VSS"), "M5", single(device("M5"), "PN", "VDD")),
        column("M4", single(device("M4"), "VSS", "XN"), "M7", single(device("M7"), "VDD", "XN")),
        only_n("M15", single(device("M15"), "VSS", "VSS")),
        only_p("M8", half(m8, "X", "VDD")),
    };
    std::vector<Column> upper = {
        only_n("M1", half(m1, "X", "VSS")),
        column("M14", single(device("M14"), "XP", "VSS"), "M11", single(device("M11"), "XP", "VDD")),
        only_p("M16", single(device("M16"), "VDD", "VDD")),
        column("M12", single(device("M12"), "VSS", "NP"), "M10", single(device("M10"), "VDD", "GP")),
        column("M13", single(device("M13"), "NP", "GP"), "M9", single(device("M9"), "GP", "X")),
        only_p("M8", half(m8, "X", "VDD")),
    };

    // Columns move apart step by step until the router joins every net.
    const Coord x_left = 300;
    std::string last_error;
    for (Coord spread = 0; spread <= 4 * row.site_width; spread += row.site_width / 2) {
        Cell bottom;
        Cell top;
        bottom.name = top.name = name;
        RowDrawer draw_bottom(bottom, tech);
        RowDrawer draw_top(top, tech);
        std::vector<ColumnGeometry> placed;
        Coord right = std::max(place_columns(draw_bottom, tech, lower, x_left, spread, placed),
                               place_columns(draw_top, tech, upper, x_left, spread, placed));
        Coord width = whole_sites(right + x_left, tech);
        draw_bottom.row_template(width);
        draw_top.row_template(width);
        top.mirror_y(row.row_height);

        Cell cell;
        cell.name = name;
        cell.merge(bottom);
        cell.merge(top);
        Coord margin = 260;
        Router router(cell, tech, {margin, margin, width - margin, view.height - margin});
        try {
            for (const char* net : {"GN", "GP", "XN", "XP", "PN", "NP", "A", "X"})
                router.route(net);
        } catch (const std::runtime_error& error) {
            last_error = error.what();
            continue;
        }
        router.fill_notches();

        view.layout = cell;
        view.width = width;
        finish_cell(view, tech);
        return view;
    }
    throw std::runtime_error(name + ": " + last_error);
}

}  // namespace fitswing
