#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cells/sizes.hpp"
#include "sizing/extraction.hpp"
#include "sizing/grid.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string source(const std::string& name) { return std::string(FITSWING_SOURCE_DIR) + "/" + name; }

Grid read_case(const std::string& name) { return read_grid(source("tests/cases/" + name), "fitswing_ddcd_4"); }

}  // namespace

// SIZES GRID

TEST_CASE("the short grid reads and gives the start sizes back", "[grid]") {
    Grid grid = read_case("grid_short.toml");
    REQUIRE(grid.knobs.size() == 1);
    CHECK(grid.evaluations == 3);
    CHECK(grid.knobs[0].label() == "M7.l");
    CHECK(grid.knobs[0].values == std::vector<Coord>{130, 250, 500, 1000});

    Sizes sizes = read_sizes(source("cells/sizes.toml"));
    const CellSizes& start = sizes.at("fitswing_ddcd_4");
    GridPoint point = start_point(grid, start);
    CHECK(point == GridPoint{2});
    CellSizes longer = sizes_at(grid, start, GridPoint{3});
    CHECK(longer.device("M7").length == 1000);
    CHECK(longer.device("M7").width == start.device("M7").width);
    CHECK(longer.device("M14").length == start.device("M14").length);
}

TEST_CASE("a width knob steps by 10 nm from min to max", "[grid]") {
    Grid grid = read_grid(source("cells/grid.toml"), "fitswing_ddcd_4");
    for (const auto& knob : grid.knobs)
        if (knob.part == Part::width)
            for (std::size_t i = 1; i < knob.values.size(); ++i)
                CHECK(knob.values[i] - knob.values[i - 1] == 10);
}

TEST_CASE("a missing or garbled grid is refused with its fault", "[grid]") {
    CHECK_THROWS_WITH(read_case("no_such_grid.toml"), ContainsSubstring("no such file"));
    CHECK_THROWS_WITH(read_case("grid_garbled.toml"), ContainsSubstring("line 3"));
    CHECK_THROWS_WITH(read_case("grid_zero_count.toml"), ContainsSubstring("at least one evaluation"));
    CHECK_THROWS_WITH(read_case("grid_two_parts.toml"), ContainsSubstring("exactly one of w, l and nf"));
    CHECK_THROWS_WITH(read_case("grid_off_step.toml"), ContainsSubstring("on its 10 nm steps"));
    CHECK_THROWS_WITH(read_case("grid_no_knob.toml"), ContainsSubstring("has no [[fitswing_ddcd_4.knob]]"));
    CHECK_THROWS_WITH(read_case("grid_unknown_key.toml"), ContainsSubstring("steps is not a known entry"));
    CHECK_THROWS_WITH(read_case("grid_falling.toml"), ContainsSubstring("must rise"));
    CHECK_THROWS_WITH(read_grid(source("tests/cases/grid_short.toml"), "fitswing_rxen_1"),
                      ContainsSubstring("no table for fitswing_rxen_1"));
}

TEST_CASE("start sizes off a knob's ladder, or unequal across its devices, are refused", "[grid]") {
    Sizes sizes = read_sizes(source("cells/sizes.toml"));
    CHECK_THROWS_WITH(start_point(read_case("grid_disagree.toml"), sizes.at("fitswing_ddcd_4")),
                      ContainsSubstring("different values"));
    CHECK_THROWS_WITH(start_point(read_case("grid_off_ladder.toml"), sizes.at("fitswing_ddcd_4")),
                      ContainsSubstring("not on its ladder"));
}

// EXTRACTED NETLIST

TEST_CASE("Magic's ports are put in the schematic's order", "[extraction]") {
    std::string raw = "* title\n.subckt cell B A VSS\nX0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 A VSS 1f\n.ends\n";
    std::string same = ordered_netlist(raw, "cell", {"B", "A", "VSS"});
    CHECK_THAT(same, ContainsSubstring(".subckt cell B A VSS\n"));
    CHECK_THAT(same, ContainsSubstring("l=0.13u pre_layout=0\n"));
    CHECK_THAT(same, ContainsSubstring("C0 A VSS 1f\n"));

    std::string swapped = ordered_netlist(raw, "cell", {"A", "B", "VSS"});
    CHECK_THAT(swapped, ContainsSubstring(".subckt cell_magic B A VSS\n"));
    CHECK_THAT(swapped, ContainsSubstring(".subckt cell A B VSS\nX1 B A VSS cell_magic\n.ends\n"));
}

TEST_CASE("an extracted netlist without the subcircuit or with other ports is refused", "[extraction]") {
    std::string raw = ".subckt cell A B\nX0 A B B B sg13_lv_nmos w=1u l=0.13u\n.ends\n";
    CHECK_THROWS_WITH(ordered_netlist(raw, "cell", {"A", "B", "VSS"}), ContainsSubstring("not the schematic's"));
    CHECK_THROWS_WITH(ordered_netlist(raw, "other", {"A", "B"}), ContainsSubstring("is not other"));
    CHECK_THROWS_WITH(ordered_netlist("* nothing\n", "cell", {"A"}), ContainsSubstring("no complete subcircuit"));
    CHECK_THROWS_WITH(ordered_netlist(".subckt cell A\n", "cell", {"A"}), ContainsSubstring("no complete subcircuit"));
}
