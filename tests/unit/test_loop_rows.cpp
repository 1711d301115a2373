#include <cmath>
#include <set>
#include <stdexcept>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "sizing/loop.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string source(const std::string& name) { return std::string(FITSWING_SOURCE_DIR) + "/" + name; }

Figures levels(double trip, double low, double high) {
    return {{"trip_v", trip}, {"low_level_v", low}, {"high_level_v", high}};
}

const Bound& a_cap_bound(const LinkRows& rows) {
    for (const auto& bound : rows.bounds)
        if (bound.name == "a_cap")
            return bound;
    throw std::runtime_error("no a_cap bound");
}

}  // namespace

// LINK ROWS

TEST_CASE("the limits file gives every link row at its corners, temperatures and lines", "[loop]") {
    LinkRows rows = read_link_rows(source("signoff/fitswing.limits.toml"));
    CHECK(rows.conditions.size() == 45);
    CHECK(rows.bounds.size() == 10);
    CHECK(rows.conditions[rows.objective_condition].label() == "tt_25C_pi3");
    CHECK(rows.skipped == std::vector<std::string>{"rx_idle_current", "rx_offset"});
    REQUIRE(rows.trip_min);
    REQUIRE(rows.trip_max);
    CHECK(*rows.trip_min == 0.58);
    CHECK(*rows.trip_max == 0.62);
    for (const auto& bound : rows.bounds)
        CHECK(bound.conditions.size() == (bound.name == "a_cap" ? 9u : 27u));
}

TEST_CASE("the a_cap row runs the input bench at three corners and three temperatures", "[loop]") {
    LinkRows rows = read_link_rows(source("signoff/fitswing.limits.toml"));
    const Bound& bound = a_cap_bound(rows);
    CHECK(*bound.max == 12.0);
    CHECK(bound.scale == 12.0);
    std::set<std::string> labels;
    for (auto index : bound.conditions) {
        CHECK(rows.conditions[index].bench == "input");
        labels.insert(rows.conditions[index].label());
    }
    CHECK(labels == std::set<std::string>{"input_tt_-40C", "input_tt_25C", "input_tt_125C", "input_ss_-40C",
                                          "input_ss_25C", "input_ss_125C", "input_ff_-40C", "input_ff_25C",
                                          "input_ff_125C"});
    CHECK(*bound.value({{"a_cap_ff", 8.3}}) == 8.3);
    CHECK_FALSE(bound.value({{"delay_ns", 2.0}}));
    CHECK_THROWS_WITH(read_link_rows(source("tests/cases/limits_input_line.toml")),
                      ContainsSubstring("takes no at.line_um"));
}

// Two points of one knob, the cheaper one 1 aF past the a_cap bound, searched from either end.
TEST_CASE("a point just past the a_cap bound loses to one just inside, in both orders", "[loop]") {
    LinkRows rows = read_link_rows(source("signoff/fitswing.limits.toml"));
    Problem problem;
    problem.condition_count = rows.conditions.size();
    problem.bounds = {a_cap_bound(rows)};
    problem.objective_condition = rows.objective_condition;
    problem.objective = [](const Figures& figures) -> std::optional<double> { return figures.at("cost"); };
    auto model = [](const GridPoint& point) {
        Outcome outcome;
        outcome.figures = {{"cost", point[0] == 0 ? 2.0 : 1.0}, {"a_cap_ff", point[0] == 0 ? 11.999 : 12.001}};
        return outcome;
    };
    RunBatch run = [&](const std::vector<std::pair<GridPoint, std::size_t>>& pairs) {
        std::vector<Outcome> outcomes;
        for (const auto& pair : pairs)
            outcomes.push_back(model(pair.first));
        return outcomes;
    };
    Legal legal = [](const GridPoint&) { return true; };
    for (int start : {0, 1}) {
        CAPTURE(start);
        SearchSettings settings;
        settings.positions = {2};
        settings.first_steps = {1};
        settings.start = {start};
        settings.evaluations = 4;
        SearchResult result = pattern_search(problem, settings, run, legal);
        CHECK(result.best == GridPoint{0});
        CHECK(result.misses.empty());
    }
}

TEST_CASE("the short limits file gives one condition, and a link row without lines is refused", "[loop]") {
    LinkRows rows = read_link_rows(source("tests/cases/limits_short.toml"));
    CHECK(rows.conditions.size() == 1);
    CHECK(rows.bounds.size() == 1);
    CHECK_FALSE(rows.trip_min);
    CHECK_THROWS_WITH(read_link_rows(source("tests/cases/limits_no_line.toml")), ContainsSubstring("at.line_um"));
    CHECK_THROWS_WITH(read_link_rows(source("tests/cases/no_such_limits.toml")), ContainsSubstring("no such file"));
}

// RECEIVER BOUNDS

TEST_CASE("the trip point is centred within 10 mV, just past either side fails", "[loop]") {
    Bound bound = trip_centre_bound(0);
    CHECK(*bound.value(levels(0.609, 0.40, 0.80)) > 0.0089);
    CHECK(*bound.min == -0.010);
    CHECK(*bound.max == 0.010);
    CHECK(*bound.value(levels(0.6101, 0.40, 0.80)) > *bound.max);
    CHECK(*bound.value(levels(0.5899, 0.40, 0.80)) < *bound.min);
    CHECK_FALSE(bound.value({{"trip_v", 0.6}, {"low_level_v", 0.4}}));
}

TEST_CASE("the offset bounds hold the row's bounds on mean less and plus three sigma", "[loop]") {
    auto bounds = offset_bounds(0, 0.58, 0.62);
    REQUIRE(bounds.size() == 2);
    CHECK(*bounds[0].min == 0.58);
    CHECK(*bounds[1].max == 0.62);
    CHECK(*bounds[0].value({{"offset_low_v", 0.5799}}) < *bounds[0].min);
    CHECK(*bounds[1].value({{"offset_high_v", 0.6201}}) > *bounds[1].max);
    CHECK_FALSE(bounds[0].value({{"trip_v", 0.6}}));
    CHECK(offset_bounds(0, std::nullopt, 0.62).size() == 1);
}

TEST_CASE("three sigma is the mean less and plus three sample deviations", "[loop]") {
    auto [low, high] = three_sigma({1.0, 2.0, 3.0, 4.0, 5.0});
    CHECK(std::abs(low - (3.0 - 3.0 * std::sqrt(2.5))) < 1e-12);
    CHECK(std::abs(high - (3.0 + 3.0 * std::sqrt(2.5))) < 1e-12);
    auto [same_low, same_high] = three_sigma({5.0, 4.0, 3.0, 2.0, 1.0});
    CHECK(same_low == low);
    CHECK(same_high == high);
    CHECK_THROWS_WITH(three_sigma({1.0}), ContainsSubstring("at least two"));
}
