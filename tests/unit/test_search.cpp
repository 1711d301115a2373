#include <cmath>
#include <set>
#include <stdexcept>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "sizing/search.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

namespace {

// SYNTHETIC PROBLEMS

using Model = std::function<Outcome(const GridPoint&, std::size_t)>;

struct Bench {
    Problem problem;
    SearchSettings settings;
    Model model;
    std::set<GridPoint> runs;  // distinct points run
    int batches = 0;

    SearchResult search() {
        RunBatch run = [this](const std::vector<std::pair<GridPoint, std::size_t>>& pairs) {
            ++batches;
            std::vector<Outcome> outcomes;
            for (const auto& [point, condition] : pairs) {
                runs.insert(point);
                outcomes.push_back(model(point, condition));
            }
            return outcomes;
        };
        Legal legal = [](const GridPoint&) { return true; };
        return pattern_search(problem, settings, run, legal);
    }
};

std::optional<double> read(const Figures& figures, const std::string& name) {
    auto found = figures.find(name);
    if (found == figures.end())
        return std::nullopt;
    return found->second;
}

Bound upper_bound(const std::string& name, double max, std::vector<std::size_t> conditions) {
    Bound bound;
    bound.name = name;
    bound.value = [name](const Figures& figures) { return read(figures, name); };
    bound.max = max;
    bound.scale = 1.0;
    bound.conditions = std::move(conditions);
    return bound;
}

// Two knobs of 41 positions, three conditions, the objective at condition 0.
Bench bowl(int x0, int y0) {
    Bench bench;
    bench.problem.condition_count = 3;
    bench.problem.objective_condition = 0;
    bench.problem.objective = [](const Figures& figures) { return read(figures, "cost"); };
    bench.settings.positions = {41, 41};
    bench.settings.first_steps = {8, 8};
    bench.settings.start = {0, 0};
    bench.settings.evaluations = 200;
    bench.model = [x0, y0](const GridPoint& point, std::size_t) {
        Outcome outcome;
        double dx = point[0] - x0;
        double dy = point[1] - y0;
        outcome.figures["cost"] = 1.0 + dx * dx + dy * dy;
        return outcome;
    };
    return bench;
}

}  // namespace

// RANKING

TEST_CASE("a void score loses in either order", "[search]") {
    Score good{false, 5.0, 9.0};
    Score bad{true, 0.0, 0.0};
    CHECK(better(good, bad));
    CHECK_FALSE(better(bad, good));
    CHECK_FALSE(better(bad, bad));
}

TEST_CASE("the smaller violation wins before the objective, in either order", "[search]") {
    Score feasible{false, 0.0, 10.0};
    Score just_past{false, 1e-9, 1.0};
    CHECK(better(feasible, just_past));
    CHECK_FALSE(better(just_past, feasible));

    Score cheap{false, 0.0, 1.0};
    Score dear{false, 0.0, 2.0};
    CHECK(better(cheap, dear));
    CHECK_FALSE(better(dear, cheap));
    CHECK_FALSE(better(cheap, cheap));
}

TEST_CASE("a bound's worst condition sets the violation, whichever condition it is", "[search]") {
    Problem problem;
    problem.condition_count = 2;
    problem.objective = [](const Figures&) { return 0.0; };
    problem.bounds.push_back(upper_bound("g", 1.0, {0, 1}));
    Outcome low, high;
    low.figures["g"] = 1.5;
    high.figures["g"] = 3.0;
    std::set<std::size_t> both{0, 1};
    CHECK(score_outcomes(problem, {&low, &high}, both).violation == 2.0);
    CHECK(score_outcomes(problem, {&high, &low}, both).violation == 2.0);
}

TEST_CASE("a missing value counts as one scale past its bound", "[search]") {
    Problem problem;
    problem.condition_count = 1;
    problem.objective = [](const Figures&) { return 0.0; };
    problem.bounds.push_back(upper_bound("g", 1.0, {0}));
    Outcome silent;
    CHECK(score_outcomes(problem, {&silent}, {0}).violation == 1.0);
}

// SEARCH

TEST_CASE("the search finds the optimum of a bowl within its count", "[search]") {
    Bench bench = bowl(30, 10);
    SearchResult result = bench.search();
    CHECK(result.best == GridPoint{30, 10});
    CHECK(result.converged);
    CHECK(result.misses.empty());
    CHECK(result.evaluations <= 200);
    CHECK(static_cast<int>(bench.runs.size()) == result.evaluations);
}

TEST_CASE("two searches give the same answer and the same visits", "[search]") {
    Bench first = bowl(23, 37);
    Bench second = bowl(23, 37);
    SearchResult one = first.search();
    SearchResult two = second.search();
    CHECK(one.best == two.best);
    REQUIRE(one.visits.size() == two.visits.size());
    for (std::size_t i = 0; i < one.visits.size(); ++i)
        CHECK(one.visits[i].point == two.visits[i].point);
}

TEST_CASE("a tie goes to the earlier knob, then to the minus side", "[search]") {
    Bench bench;
    bench.problem.condition_count = 1;
    bench.problem.objective = [](const Figures& figures) { return read(figures, "cost"); };
    bench.settings.positions = {21, 21};
    bench.settings.first_steps = {5, 5};
    bench.settings.start = {10, 10};
    bench.settings.evaluations = 5;
    // Every neighbour at the first step costs 0 and the start 1.
    bench.model = [](const GridPoint& point, std::size_t) {
        Outcome outcome;
        outcome.figures["cost"] = point == GridPoint{10, 10} ? 1.0 : 0.0;
        return outcome;
    };
    SearchResult result = bench.search();
    CHECK(result.best == GridPoint{5, 10});
}

TEST_CASE("a candidate just past a bound loses to a feasible one", "[search]") {
    Bench bench;
    bench.problem.condition_count = 2;
    bench.problem.objective = [](const Figures& figures) { return read(figures, "cost"); };
    bench.problem.bounds.push_back(upper_bound("g", 1.0, {1}));
    bench.settings.positions = {21};
    bench.settings.first_steps = {4};
    bench.settings.start = {0};
    bench.settings.evaluations = 50;
    // The cost falls towards position 20; from position 11 on, g lies 1e-9 past its bound.
    bench.model = [](const GridPoint& point, std::size_t) {
        Outcome outcome;
        outcome.figures["cost"] = 20.0 - point[0];
        outcome.figures["g"] = point[0] <= 10 ? 1.0 : 1.0 + 1e-9;
        return outcome;
    };
    SearchResult result = bench.search();
    CHECK(result.best == GridPoint{10});
    CHECK(result.misses.empty());
}

TEST_CASE("a bound broken only at an unwatched condition is caught before a move", "[search]") {
    Bench bench = bowl(30, 10);
    bench.problem.bounds.push_back(upper_bound("g", 0.0, {1, 2}));
    // g is 0 everywhere at condition 1, the start's worst; at condition 2 it rises past position 12 of the
    // first knob.
    auto inner = bench.model;
    bench.model = [inner](const GridPoint& point, std::size_t condition) {
        Outcome outcome = inner(point, condition);
        outcome.figures["g"] = condition == 2 ? std::max(0, point[0] - 12) : 0.0;
        return outcome;
    };
    SearchResult result = bench.search();
    CHECK(result.best == GridPoint{12, 10});
    CHECK(result.misses.empty());
}

TEST_CASE("a void point is never the best", "[search]") {
    Bench bench = bowl(30, 10);
    // The optimum itself voids at one condition.
    auto inner = bench.model;
    bench.model = [inner](const GridPoint& point, std::size_t condition) {
        Outcome outcome = inner(point, condition);
        if (point == GridPoint{30, 10} && condition == 2) {
            outcome.voided = true;
            outcome.reason = "deliberate";
        }
        return outcome;
    };
    SearchResult result = bench.search();
    CHECK(result.best != GridPoint{30, 10});
    for (const auto& outcome : result.outcomes)
        CHECK_FALSE(outcome.voided);
}

TEST_CASE("the search stops when its count is spent", "[search]") {
    Bench bench = bowl(30, 10);
    bench.settings.evaluations = 5;
    SearchResult result = bench.search();
    CHECK(result.evaluations == 5);
    CHECK(bench.runs.size() == 5);
    CHECK_FALSE(result.converged);
}

TEST_CASE("the best point's misses name the worst value of each missed bound", "[search]") {
    Bench bench = bowl(30, 10);
    bench.problem.bounds.push_back(upper_bound("g", 1.0, {0, 1, 2}));
    auto inner = bench.model;
    bench.model = [inner](const GridPoint& point, std::size_t condition) {
        Outcome outcome = inner(point, condition);
        outcome.figures["g"] = condition == 1 ? 4.0 : 2.0;
        return outcome;
    };
    SearchResult result = bench.search();
    REQUIRE(result.misses.size() == 1);
    CHECK(result.misses[0].bound == "g");
    CHECK(result.misses[0].condition == 1);
    CHECK(result.misses[0].value == 4.0);
}

// REFUSALS

TEST_CASE("the search refuses a count of zero, a zero step, a start off the grid and a void start", "[search]") {
    Bench bench = bowl(30, 10);
    bench.settings.evaluations = 0;
    CHECK_THROWS_WITH(bench.search(), ContainsSubstring("at least 1"));

    bench = bowl(30, 10);
    bench.settings.first_steps = {0, 8};
    CHECK_THROWS_WITH(bench.search(), ContainsSubstring("first step"));

    bench = bowl(30, 10);
    bench.settings.start = {41, 0};
    CHECK_THROWS_WITH(bench.search(), ContainsSubstring("off its grid"));

    bench = bowl(30, 10);
    bench.model = [](const GridPoint&, std::size_t) {
        Outcome outcome;
        outcome.voided = true;
        outcome.reason = "no models";
        return outcome;
    };
    CHECK_THROWS_WITH(bench.search(), ContainsSubstring("no models"));
}

TEST_CASE("a move that adds a watched condition leaves the other neighbours scorable", "[search]") {
    Bench bench = bowl(30, 10);
    bench.problem.bounds.push_back(upper_bound("g", 1.0, {1, 2}));
    // Feasible everywhere, but the least margin moves from condition 1 at the start to condition 2 elsewhere.
    auto inner = bench.model;
    bench.model = [inner](const GridPoint& point, std::size_t condition) {
        Outcome outcome = inner(point, condition);
        bool start = point == GridPoint{0, 0};
        outcome.figures["g"] = condition == 1 ? (start ? 0.5 : 0.0) : (start ? 0.0 : 0.9);
        return outcome;
    };
    SearchResult result = bench.search();
    CHECK(result.best == GridPoint{30, 10});
    CHECK(result.misses.empty());
}
