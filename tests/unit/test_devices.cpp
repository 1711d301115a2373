#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cells/library.hpp"
#include "cells/sizes.hpp"
#include "devices/mos.hpp"
#include "technology/technology.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

namespace {

const Technology& kit() { return technology("ihp-sg13g2"); }

Strip inverter_half(MosType type, Coord width, Coord length = 130) {
    return {type, width, length, {"A"}, {type == MosType::n ? "VSS" : "VDD", "Y"}};
}

Column pair(Coord n_width, Coord p_width, const std::string& n_gate, const std::string& p_gate) {
    Column column;
    column.n = Strip{MosType::n, n_width, 130, {n_gate}, {"VSS", "Y"}};
    column.p = Strip{MosType::p, p_width, 130, {p_gate}, {"VDD", "Y"}};
    column.n_name = "MN";
    column.p_name = "MP";
    return column;
}

CellSizes ddcd_sizes() {
    CellSizes sizes;
    sizes.family = "ddcd";
    sizes.drive = 4;
    for (const char* name : {"M2", "M3", "M4", "M9", "M10", "M11", "M12", "M13", "M14"})
        sizes.devices[name] = {500, 130, 1};
    for (const char* name : {"M5", "M6", "M7"})
        sizes.devices[name] = {800, 130, 1};
    sizes.devices["M1"] = {2960, 130, 4};
    sizes.devices["M8"] = {4480, 130, 4};
    sizes.devices["M15"] = {740, 2000, 1};
    sizes.devices["M16"] = {1120, 2000, 1};
    return sizes;
}

// The NAND2 stage at the given sizes, and the two inverters at their committed sizes.
CellSizes rxen_sizes(Coord n_width, Coord p_width, Coord length) {
    CellSizes sizes;
    sizes.family = "rxen";
    sizes.drive = 1;
    sizes.devices = {{"MNA", {n_width, length, 1}}, {"MNEN", {n_width, length, 1}},
                     {"MPA", {p_width, length, 1}}, {"MPEN", {p_width, length, 1}},
                     {"MN1", {500, 130, 1}},        {"MP1", {740, 130, 1}},
                     {"MN2", {740, 130, 1}},        {"MP2", {1120, 130, 1}}};
    return sizes;
}

}  // namespace

TEST_CASE("the contacted gate pitch is 0.51 um at the shortest gate") {
    Cell cell;
    RowDrawer draw(cell, kit());
    REQUIRE(kit().gate_pitch() == 510);
    REQUIRE(draw.contacted_pitch(130) == 510);
    REQUIRE(draw.contacted_pitch(500) == 880);

    Strip strip{MosType::n, 740, 130, {"G", "G"}, {"D", "S", "D"}};
    StripGeometry geometry = draw.strip(strip, 0, 3000, "M1");
    REQUIRE(geometry.gate_x[1] - geometry.gate_x[0] == 510);
    REQUIRE(geometry.node_x[1] - geometry.gate_x[0] == 255);
    REQUIRE(geometry.activ.width() == draw.strip_length(strip));
}

TEST_CASE("a finger must hold one contact") {
    Cell cell;
    RowDrawer draw(cell, kit());
    REQUIRE_NOTHROW(draw.strip(inverter_half(MosType::n, 300), 0, 3000, "MN"));
    REQUIRE_THROWS_WITH(draw.strip(inverter_half(MosType::n, 295), 0, 3000, "MN"),
                        ContainsSubstring("cannot hold a contact"));
}

TEST_CASE("a finger must fit its diffusion window") {
    Cell cell;
    RowDrawer draw(cell, kit());
    REQUIRE_NOTHROW(draw.strip(inverter_half(MosType::n, 740), 0, 3000, "MN"));
    REQUIRE_THROWS_WITH(draw.strip(inverter_half(MosType::n, 745), 0, 3000, "MN"),
                        ContainsSubstring("wider than the 740 nm diffusion window"));
    REQUIRE_NOTHROW(draw.strip(inverter_half(MosType::p, 1120), 0, 0, "MP"));
    REQUIRE_THROWS_WITH(draw.strip(inverter_half(MosType::p, 1125), 0, 0, "MP"),
                        ContainsSubstring("wider than the 1120 nm diffusion window"));
}

TEST_CASE("a gate shorter than Gat.a is refused") {
    Cell cell;
    RowDrawer draw(cell, kit());
    REQUIRE_THROWS_WITH(draw.strip(inverter_half(MosType::n, 500, 125), 0, 3000, "MN"),
                        ContainsSubstring("under Gat.a"));
}

TEST_CASE("a column with two gate nets needs room for two pads") {
    // The pads sit 0.22 um beyond their diffusions, and two pads with the Metal1 space between them need
    // 0.48 um between their centres, so the two fingers may add up to 2.15 - 0.48 = 1.67 um.
    std::vector<ColumnGeometry> placed;
    Cell cell;
    RowDrawer draw(cell, kit());
    REQUIRE_NOTHROW(place_columns(draw, kit(), {pair(740, 930, "A", "B")}, 300, 0, placed));
    REQUIRE(placed.front().pads.size() == 2);

    Cell tight;
    RowDrawer draw_tight(tight, kit());
    REQUIRE_THROWS_WITH(place_columns(draw_tight, kit(), {pair(740, 935, "A", "B")}, 300, 0, placed),
                        ContainsSubstring("no room for two gate pads"));
}

TEST_CASE("a shared gate takes one pad") {
    Cell cell;
    RowDrawer draw(cell, kit());
    std::vector<ColumnGeometry> placed;
    place_columns(draw, kit(), {pair(740, 1120, "A", "A")}, 300, 0, placed);
    REQUIRE(placed.front().pads.size() == 1);
}

TEST_CASE("the DDCD output pair follows the drive") {
    Sizes sizes{{"fitswing_ddcd_4", ddcd_sizes()}};
    REQUIRE_NOTHROW(build_cell("fitswing_ddcd_4", sizes, kit()));

    sizes["fitswing_ddcd_4"].devices["M1"] = {2965, 130, 4};
    REQUIRE_THROWS_WITH(build_cell("fitswing_ddcd_4", sizes, kit()), ContainsSubstring("drive 4 needs M1"));

    sizes["fitswing_ddcd_4"] = ddcd_sizes();
    sizes["fitswing_ddcd_4"].devices["M8"] = {4480, 130, 3};
    REQUIRE_THROWS_WITH(build_cell("fitswing_ddcd_4", sizes, kit()), ContainsSubstring("even number of fingers"));
}

TEST_CASE("the DDCD schematic is the 14 devices of the plan and two MOS capacitors") {
    Sizes sizes{{"fitswing_ddcd_4", ddcd_sizes()}};
    CellView view = build_cell("fitswing_ddcd_4", sizes, kit());
    REQUIRE(view.schematic.devices.size() == 16);
    for (auto [name, type, gate, rail] : {std::tuple{"M15", MosType::n, "XN", "VSS"}, {"M16", MosType::p, "XP", "VDD"}}) {
        CAPTURE(name);
        const Device& capacitor = view.schematic.device(name);
        REQUIRE(capacitor.type == type);
        REQUIRE(capacitor.gate == gate);
        REQUIRE(capacitor.drain == rail);
        REQUIRE(capacitor.source == rail);
    }
    const Device& m2 = view.schematic.device("M2");
    REQUIRE(m2.drain == "GN");
    REQUIRE(m2.gate == "XN");
    REQUIRE(m2.source == "X");
    const Device& m14 = view.schematic.device("M14");
    REQUIRE(m14.type == MosType::n);
    REQUIRE(m14.gate == "X");
    REQUIRE(view.height == 7560);
    REQUIRE(view.width % 480 == 0);
}

TEST_CASE("the driver draws at both ends of its knobs") {
    // The knobs of cells/grid.toml: M2, M7 and M14 from 0.13 um, M9 from 0.5 um, M15 from 0.13 um to 5 um at
    // 0.74 um wide and M16 from 0.13 um to 3.6 um at 1.12 um wide. A build takes seconds, so the capacitors
    // take all four pairs of their ends and the other knobs their two ends together.
    struct Lengths {
        Coord m2, m9, m7, m14, m15, m16;
    };
    const Lengths cases[] = {
        {130, 500, 130, 130, 130, 130},     {2000, 2000, 3000, 2000, 5000, 3600},
        {250, 500, 500, 130, 130, 3600},    {250, 500, 500, 130, 5000, 130},
        {250, 500, 500, 130, 5000, 3600},   {250, 500, 500, 130, 130, 130},
    };
    for (const auto& lengths : cases) {
        CellSizes cell = ddcd_sizes();
        cell.devices["M2"] = {300, lengths.m2, 1};
        cell.devices["M9"] = {300, lengths.m9, 1};
        cell.devices["M7"] = {300, lengths.m7, 1};
        cell.devices["M14"] = {300, lengths.m14, 1};
        cell.devices["M15"] = {740, lengths.m15, 1};
        cell.devices["M16"] = {1120, lengths.m16, 1};
        CAPTURE(lengths.m2, lengths.m9, lengths.m7, lengths.m14, lengths.m15, lengths.m16);
        Sizes sizes{{"fitswing_ddcd_4", cell}};
        CellView view = build_cell("fitswing_ddcd_4", sizes, kit());
        REQUIRE(view.width % 480 == 0);
        REQUIRE(view.height == 7560);
    }
}

TEST_CASE("the receiver's pairs must match") {
    Sizes sizes{{"fitswing_rxen_1", rxen_sizes(740, 880, 130)}};
    REQUIRE_NOTHROW(build_cell("fitswing_rxen_1", sizes, kit()));
    sizes["fitswing_rxen_1"].devices["MPEN"] = {885, 130, 1};
    REQUIRE_THROWS_WITH(build_cell("fitswing_rxen_1", sizes, kit()), ContainsSubstring("each pair needs one width"));
}

TEST_CASE("the receiver is a NAND2 and two inverters") {
    Sizes sizes{{"fitswing_rxen_1", rxen_sizes(740, 840, 130)}};
    CellView view = build_cell("fitswing_rxen_1", sizes, kit());
    std::vector<std::string> ports;
    for (const auto& port : view.schematic.ports)
        ports.push_back(port.name);
    REQUIRE(ports == std::vector<std::string>{"A", "EN", "Y", "VDD", "VSS"});
    REQUIRE(view.schematic.devices.size() == 8);
    const Device& mna = view.schematic.device("MNA");
    REQUIRE(mna.drain == "Z1");
    REQUIRE(mna.source == "STACK");
    const Device& mp1 = view.schematic.device("MP1");
    REQUIRE(mp1.drain == "Z2");
    REQUIRE(mp1.gate == "Z1");
    const Device& mn2 = view.schematic.device("MN2");
    REQUIRE(mn2.drain == "Y");
    REQUIRE(mn2.gate == "Z2");
    REQUIRE(mn2.source == "VSS");
}

TEST_CASE("the receiver draws at both ends of its knobs within 8 sites") {
    // The knobs of cells/grid.toml: NMOS 0.40 to 0.74 um, PMOS 0.40 to 1.12 um, every length of the ladder.
    for (Coord length : {130, 150, 180, 200, 250, 300})
        for (auto [n_width, p_width] : {std::pair<Coord, Coord>{400, 400}, {740, 1120}, {400, 1120}, {740, 400}}) {
            CAPTURE(length, n_width, p_width);
            Sizes sizes{{"fitswing_rxen_1", rxen_sizes(n_width, p_width, length)}};
            CellView view = build_cell("fitswing_rxen_1", sizes, kit());
            REQUIRE(view.width % 480 == 0);
            REQUIRE(view.width <= 8 * 480);
            REQUIRE(view.height == 3780);
        }
}

TEST_CASE("the receiver refuses sizes that it cannot draw") {
    Sizes sizes{{"fitswing_rxen_1", rxen_sizes(745, 840, 130)}};
    REQUIRE_THROWS_WITH(build_cell("fitswing_rxen_1", sizes, kit()),
                        ContainsSubstring("wider than the 740 nm diffusion window"));

    sizes["fitswing_rxen_1"] = rxen_sizes(740, 840, 130);
    sizes["fitswing_rxen_1"].devices["MP1"] = {740, 150, 1};
    REQUIRE_THROWS_WITH(build_cell("fitswing_rxen_1", sizes, kit()),
                        ContainsSubstring("MN1 and MP1 share one gate line, so they need one length"));

    sizes["fitswing_rxen_1"] = rxen_sizes(740, 840, 130);
    sizes["fitswing_rxen_1"].devices["MN2"] = {740, 130, 2};
    REQUIRE_THROWS_WITH(build_cell("fitswing_rxen_1", sizes, kit()), ContainsSubstring("one finger a device"));

    sizes["fitswing_rxen_1"] = rxen_sizes(740, 840, 130);
    sizes["fitswing_rxen_1"].devices.erase("MP2");
    REQUIRE_THROWS_WITH(build_cell("fitswing_rxen_1", sizes, kit()), ContainsSubstring("no size for device MP2"));
}
