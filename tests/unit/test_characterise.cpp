#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/measure.hpp"
#include "writers/liberty.hpp"

using namespace fitswing;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// A straight ramp from 'from' to 'to' volts between t0 and t1, on a time axis of 10 ps steps from 0 to 'stop'.
std::vector<double> ramp_of(const std::vector<double>& time, double t0, double t1, double from, double to) {
    std::vector<double> values;
    for (double t : time) {
        double share = std::clamp((t - t0) / (t1 - t0), 0.0, 1.0);
        values.push_back(from + share * (to - from));
    }
    return values;
}

std::vector<double> axis(double stop) {
    int steps = static_cast<int>(std::lround(stop / 10e-12));
    std::vector<double> time;
    for (int i = 0; i <= steps; ++i)
        time.push_back(stop * i / steps);
    return time;
}

LibertyTable flat(double value) {
    return LibertyTable{{0.1, 1.0}, {0.01, 0.1}, {{value, value}, {value, value}}};
}

}  // namespace

// WRDATA

TEST_CASE("wrdata columns are read by name", "[measure]") {
    Waveforms waves = read_wrdata(" time v(a) i(v1)\n 0 0 0\n 1e-9 0.5 -1e-6\n 2e-9 1.2 -2e-6\n", "case");
    CHECK(waves.time.size() == 3);
    CHECK(waves.column("v(a)")[2] == Approx(1.2));
    CHECK(waves.column("i(v1)")[1] == Approx(-1e-6));
    CHECK_THROWS_WITH(waves.column("v(b)"), ContainsSubstring("no vector v(b)"));
}

TEST_CASE("garbled wrdata fails", "[measure]") {
    CHECK_THROWS_WITH(read_wrdata("", "case"), ContainsSubstring("no header"));
    CHECK_THROWS_WITH(read_wrdata(" 0 0\n 1 1\n", "case"), ContainsSubstring("no header"));
    CHECK_THROWS_WITH(read_wrdata(" time v(a)\n 0 0\n 1e-9\n", "case"), ContainsSubstring("1 values for 2 vectors"));
    CHECK_THROWS_WITH(read_wrdata(" time v(a)\n 0 0\n 1e-9 nan\n", "case"), ContainsSubstring("not a number"));
    CHECK_THROWS_WITH(read_wrdata(" time v(a)\n 0 0\n 1e-9 0.5x\n", "case"), ContainsSubstring("not a number"));
    CHECK_THROWS_WITH(read_wrdata(" time v(a)\n 1e-9 0\n 1e-9 1\n", "case"), ContainsSubstring("does not increase"));
    CHECK_THROWS_WITH(read_wrdata(" time v(a)\n 0 0\n", "case"), ContainsSubstring("fewer than two"));
    CHECK_THROWS_WITH(read_wrdata(" time v(a) v(a)\n 0 0 0\n 1 1 1\n", "case"), ContainsSubstring("twice"));
}

// CROSSINGS

TEST_CASE("a crossing is interpolated and taken in its direction only", "[measure]") {
    std::vector<double> time = axis(4e-9);
    std::vector<double> up = ramp_of(time, 1e-9, 2e-9, 0.0, 1.2);
    CHECK(crossing_time(time, up, 0.6, Edge::rise, 0.0) == Approx(1.5e-9).epsilon(1e-9));
    CHECK_THROWS_WITH(crossing_time(time, up, 0.6, Edge::fall, 0.0), ContainsSubstring("never falls"));
    CHECK_THROWS_WITH(crossing_time(time, up, 0.6, Edge::rise, 1.6e-9), ContainsSubstring("never rises"));
}

TEST_CASE("a signal just short of a level never crosses it, and one just past does", "[measure]") {
    std::vector<double> time = axis(4e-9);
    CHECK_THROWS(crossing_time(time, ramp_of(time, 1e-9, 2e-9, 0.0, 0.5999), 0.6, Edge::rise, 0.0));
    CHECK(crossing_time(time, ramp_of(time, 1e-9, 2e-9, 0.0, 0.6001), 0.6, Edge::rise, 0.0) ==
          Approx(2e-9).epsilon(1e-3));
}

TEST_CASE("the first crossing after the start is taken, not an earlier one", "[measure]") {
    std::vector<double> time = axis(6e-9);
    std::vector<double> pulse = ramp_of(time, 1e-9, 1.1e-9, 0.0, 1.2);
    std::vector<double> back = ramp_of(time, 3e-9, 3.1e-9, 0.0, 1.2);
    for (std::size_t i = 0; i < time.size(); ++i)
        pulse[i] -= back[i];
    CHECK(crossing_time(time, pulse, 0.6, Edge::rise, 0.0) == Approx(1.05e-9).epsilon(1e-6));
    CHECK(crossing_time(time, pulse, 0.6, Edge::fall, 0.0) == Approx(3.05e-9).epsilon(1e-6));
    CHECK_THROWS(crossing_time(time, pulse, 0.6, Edge::rise, 2e-9));
}

// INTEGRALS

TEST_CASE("the integral of a ramp is its area, and an interval outside the axis fails", "[measure]") {
    std::vector<double> time = axis(4e-9);
    std::vector<double> up = ramp_of(time, 1e-9, 2e-9, 0.0, 1.0);
    CHECK(integral(time, up, 0.0, 4e-9) == Approx(2.5e-9).epsilon(1e-9));
    CHECK(integral(time, up, 1.005e-9, 1.995e-9) == Approx(0.495e-9).epsilon(1e-6));
    CHECK_THROWS_WITH(integral(time, up, 0.0, 4.1e-9), ContainsSubstring("not inside"));
    CHECK_THROWS_WITH(integral(time, up, 2e-9, 1e-9), ContainsSubstring("not inside"));
    CHECK_THROWS(integral(time, std::vector<double>(3, 0.0), 0.0, 1e-9));
}

// EDGE TIMING

TEST_CASE("delay and slew of a straight output ramp", "[measure]") {
    std::vector<double> time = axis(8e-9);
    std::vector<double> input = ramp_of(time, 1e-9, 2e-9, 0.0, 1.2);
    // The output falls from 1.2 V to 0 over 2 ns starting at 2 ns: 50 % at 3 ns, 45 % to 55 % in 0.2 ns.
    std::vector<double> output = ramp_of(time, 2e-9, 4e-9, 1.2, 0.0);
    EdgeTiming timing = edge_timing(time, input, Edge::rise, output, Edge::fall, 1.2, Thresholds{}, 0.5e-9);
    CHECK(timing.delay == Approx(1.5e-9).epsilon(1e-6));
    CHECK(timing.slew == Approx(1.2e-9).epsilon(1e-6));
}

TEST_CASE("an output that ends short of the far slew threshold fails, and one just past passes", "[measure]") {
    std::vector<double> time = axis(8e-9);
    std::vector<double> input = ramp_of(time, 1e-9, 2e-9, 0.0, 1.2);
    double far = 0.45 * 1.2;
    CHECK_THROWS_WITH(edge_timing(time, input, Edge::rise, ramp_of(time, 2e-9, 4e-9, 1.2, far + 0.001), Edge::fall,
                                  1.2, Thresholds{}, 0.5e-9),
                      ContainsSubstring("never falls"));
    std::vector<double> output = ramp_of(time, 2e-9, 4e-9, 1.2, far - 0.001);
    output.back() = far + 0.0001;
    CHECK_THROWS_WITH(edge_timing(time, input, Edge::rise, output, Edge::fall, 1.2, Thresholds{}, 0.5e-9),
                      ContainsSubstring("short of"));
    output.back() = far - 0.0001;
    CHECK_NOTHROW(edge_timing(time, input, Edge::rise, output, Edge::fall, 1.2, Thresholds{}, 0.5e-9));
}

TEST_CASE("thresholds out of order fail", "[measure]") {
    std::vector<double> time = axis(8e-9);
    std::vector<double> input = ramp_of(time, 1e-9, 2e-9, 0.0, 1.2);
    std::vector<double> output = ramp_of(time, 2e-9, 4e-9, 0.0, 1.2);
    Thresholds swapped;
    swapped.slew_lower = 0.55;
    swapped.slew_upper = 0.45;
    CHECK_THROWS(edge_timing(time, input, Edge::rise, output, Edge::rise, 1.2, swapped, 0.0));
    Thresholds no_derate;
    no_derate.slew_derate = 0.0;
    CHECK_THROWS(edge_timing(time, input, Edge::rise, output, Edge::rise, 1.2, no_derate, 0.0));
}

// LEAST

TEST_CASE("the least value and the least table take unequal values in either order", "[measure]") {
    CHECK(least({1.0, 2.0}) == 1.0);
    CHECK(least({2.0, 1.0}) == 1.0);
    CHECK_THROWS(least({}));
    LibertyTable low = flat(1.0), high = flat(2.0);
    high.values[1][0] = 0.5;
    CHECK(least_over({low, high}).values[0][0] == 1.0);
    CHECK(least_over({high, low}).values[0][0] == 1.0);
    CHECK(least_over({low, high}).values[1][0] == 0.5);
    CHECK(least_over({high, low}).values[1][0] == 0.5);
    CHECK_THROWS(least_over({}));
    LibertyTable other = flat(1.0);
    other.loads = {0.01, 0.2};
    CHECK_THROWS_WITH(least_over({low, other}), ContainsSubstring("different"));
}

// STIMULI AND DECKS

TEST_CASE("a table slew sets the ramp by the share of VDD that it crosses", "[characterise]") {
    Thresholds thresholds;
    CHECK(ramp_seconds(0.6, 1.2, 1.2, thresholds) == Approx(1e-9));
    CHECK(ramp_seconds(0.6, 0.24, 1.2, thresholds) == Approx(0.2e-9));
    CHECK_THROWS(ramp_seconds(0.0, 1.2, 1.2, thresholds));
}

TEST_CASE("an arc deck has an instance for each edge and load, and refuses a slew past the index",
          "[characterise]") {
    CellSpec spec = cell_spec("fitswing_rxen_1");
    std::vector<std::string> ports = {"A", "EN", "Y", "VDD", "VSS"};
    ArcDeck deck{"fitswing_rxen_1", "A", TableCondition{"tt", 1.2, 25}, false, 0};
    DeckText text = arc_deck_text(spec, deck, ports, Thresholds{});
    CHECK(text.stimuli.size() == 2 * spec.loads.size());
    CHECK_THAT(text.text, ContainsSubstring("x13 in13 side_EN out13 dd13 0 fitswing_rxen_1"));
    CHECK(text.stimuli[0].from == Approx(0.48));
    CHECK(text.stimuli[0].to == Approx(0.72));
    deck.slew_index = spec.inputs[0].slews.size();
    CHECK_THROWS_WITH(arc_deck_text(spec, deck, ports, Thresholds{}), ContainsSubstring("past the index"));
    deck.slew_index = 0;
    deck.early = true;
    CHECK_THROWS_WITH(arc_deck_text(spec, deck, ports, Thresholds{}), ContainsSubstring("no run-up"));
    CHECK_THROWS(arc_deck_text(spec, ArcDeck{"fitswing_rxen_1", "B", deck.condition, false, 0}, ports, Thresholds{}));
    CHECK_THROWS(cell_spec("nokit_cell"));
}

TEST_CASE("a run-up rests at the edge's end level and then sends one bit", "[characterise]") {
    CHECK(run_up_pwl(0.0, 1.2) == "pwl(0 1.2 5e-10 1.2 6e-10 0)");
    Stimulus plain{1.2, 0.0, 0.5e-9, 1e-9};
    CHECK(plain.pwl() == "pwl(0 1.2 5e-10 1.2 1.5e-09 0)");
}

TEST_CASE("an early deck starts from its run-up's state, and a late deck from the DC operating point",
          "[characterise]") {
    CellSpec spec = cell_spec("fitswing_ddcd_4");
    std::vector<std::string> ports = {"A", "X", "VDD", "VSS"};
    TableCondition typical{"tt", 1.2, 25};
    ArcDeck early{"fitswing_ddcd_4", "A", typical, true, 0};
    std::string state = ".ic v(out0)=0.34\n";
    CHECK_THAT(arc_deck_text(spec, early, ports, Thresholds{}, state).text, ContainsSubstring(state));
    CHECK_THROWS_WITH(arc_deck_text(spec, early, ports, Thresholds{}), ContainsSubstring("run-up's end state"));
    ArcDeck late{"fitswing_ddcd_4", "A", typical, false, 0};
    CHECK_THROWS_WITH(arc_deck_text(spec, late, ports, Thresholds{}, state), ContainsSubstring("DC operating point"));
    std::string run_up = run_up_deck_text(spec, "A", typical, ports).text;
    CHECK_THAT(run_up, ContainsSubstring("wrnodev state.txt"));
    CHECK_THAT(run_up, ContainsSubstring("v_in13 in13 0 pwl(0 0 5e-10 0 6e-10 1.2)"));
    CHECK_THROWS(run_up_deck_text(cell_spec("fitswing_rxen_1"), "A", typical, {"A", "EN", "Y", "VDD", "VSS"}));
}

TEST_CASE("the run-up's end state leaves out the nodes that sources drive, and garbled lines fail",
          "[characterise]") {
    std::string text = "* Intermediate Transient Solution\n.ic v(in0) = 1.2\n.ic v(dd0) = 1.2\n"
                       ".ic v(side_EN) = 1.2\n.ic v(x0.gn) = 0.435713\n.ic v(out0) = 0.340658\n";
    CHECK(initial_state(text, "case") == ".ic v(x0.gn)=0.435713\n.ic v(out0)=0.340658\n");
    CHECK_THROWS_WITH(initial_state("* only a comment\n", "case"), ContainsSubstring("no node voltages"));
    CHECK_THROWS_WITH(initial_state(".ic v(out0) = 0.34x\n", "case"), ContainsSubstring("not a number"));
    CHECK_THROWS_WITH(initial_state(".ic v(out0) 0.34\n", "case"), ContainsSubstring("not a node voltage"));
    CHECK_THROWS_WITH(initial_state("", "case"), ContainsSubstring("no node voltages"));
}

TEST_CASE("the ports come from the cell's .subckt line", "[characterise]") {
    std::string text = "* a netlist\n.SUBCKT other B\n.ends\n.subckt fitswing_ddcd_4 A X VDD VSS\n.ends\n";
    CHECK(subckt_ports(text, "fitswing_ddcd_4") == std::vector<std::string>{"A", "X", "VDD", "VSS"});
    CHECK_THROWS(subckt_ports(text, "fitswing_rxen_1"));
    CHECK_THROWS(subckt_ports(".subckt fitswing_rxen_1\n", "fitswing_rxen_1"));
}

// LIBERTY

TEST_CASE("Liberty marks every cell dont_use and refuses broken tables", "[liberty]") {
    LibertyLibrary library;
    library.name = "fitswing_ls_case";
    library.vdd = 1.2;
    library.temperature = 25;
    LibertyCell cell;
    cell.name = "fitswing_ddcd_4";
    cell.area = 10;
    cell.inputs = {{"A", 0.2, 0.0}};
    cell.output = "X";
    cell.function = "A";
    cell.max_capacitance = 1.0;
    LibertyArc arc{"A", false, flat(1), flat(1), flat(1), flat(1), flat(0.1), flat(0.1)};
    cell.arcs = {arc};
    library.cells = {cell};
    std::string text = liberty_text(library);
    CHECK_THAT(text, ContainsSubstring("dont_use : true;"));
    CHECK_THAT(text, ContainsSubstring("slew_derate_from_library : 0.166667;"));

    LibertyLibrary broken = library;
    broken.cells[0].arcs[0].cell_rise.values.pop_back();
    CHECK_THROWS_WITH(liberty_text(broken), ContainsSubstring("1 rows for 2 slews"));
    broken = library;
    broken.cells[0].arcs[0].cell_fall.values[0].push_back(1.0);
    CHECK_THROWS_WITH(liberty_text(broken), ContainsSubstring("3 values for 2 loads"));
    broken = library;
    broken.cells[0].arcs[0].rise_power.loads = {0.1, 0.01};
    CHECK_THROWS_WITH(liberty_text(broken), ContainsSubstring("does not increase"));
    broken = library;
    broken.cells[0].arcs[0].fall_transition.values[1][1] = std::nan("");
    CHECK_THROWS_WITH(liberty_text(broken), ContainsSubstring("not a finite number"));
    broken = library;
    broken.cells[0].arcs.clear();
    CHECK_THROWS_WITH(liberty_text(broken), ContainsSubstring("no arcs"));
}

// POINT MEASUREMENT

TEST_CASE("an instance's energy is the supply's less the static power of each state and half the load's charge",
          "[characterise]") {
    CellSpec spec = cell_spec("fitswing_ddcd_4");
    ArcDeck deck{"fitswing_ddcd_4", "A", TableCondition{"tt", 1.2, 25}, false, 0};
    double start = 0.5e-9, ramp = 0.1e-9;
    Stimulus stimulus{0.0, 1.2, start, ramp};

    // The output rises from 0 to 1.2 V between 1 ns and 2 ns while VDD delivers 10 uA throughout.
    auto waves_until = [&](double stop) {
        Waveforms waves;
        waves.time = axis(stop);
        waves.columns["v(in0)"] = ramp_of(waves.time, start, start + ramp, 0.0, 1.2);
        waves.columns["v(out0)"] = ramp_of(waves.time, 1e-9, 2e-9, 0.0, 1.2);
        waves.columns["i(v_dd0)"] = std::vector<double>(waves.time.size(), -10e-6);
        waves.columns["i(v_in0)"] = std::vector<double>(waves.time.size(), 0.0);
        return waves;
    };
    StaticPower static_power{1e-6, 2e-6};
    double end = start + energy_bit_ns * 1e-9;
    PointResult point = measure_point(waves_until(end + 1e-12), spec, deck, stimulus, 0, Thresholds{}, static_power);
    double standing = 1e-6 * (1.5e-9 - start) + 2e-6 * (end - 1.5e-9);
    double expected = 1.2 * 10e-6 * (end - start) - standing - 0.5 * 1e-15 * 1.2 * 1.2;
    CHECK(point.energy_pj == Approx(expected * 1e12).epsilon(1e-6));
    CHECK(point.delay_ns == Approx(1.5 - 0.55).epsilon(1e-6));
    CHECK(point.slew_ns == Approx(0.1 * 6).epsilon(1e-6));
    CHECK_THROWS_WITH(measure_point(waves_until(end - 1e-12), spec, deck, stimulus, 0, Thresholds{}, static_power),
                      ContainsSubstring("energy window"));
    CHECK_THROWS_WITH(measure_point(waves_until(end + 1e-12), spec, deck, stimulus, 14, Thresholds{}, static_power),
                      ContainsSubstring("past the deck"));
}
