#pragma once

#include <cstddef>
#include <functional>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "simulation/figures.hpp"

namespace fitswing {

// One grid position for every knob.
using GridPoint = std::vector<int>;

// The result of one run: a point at one condition.
struct Outcome {
    bool voided = false;
    std::string reason;  // why the run is void
    Figures figures;
};

// A row of the specification at the conditions where it applies. A missing value (a figure that the run did
// not print, such as the delay of a lost edge) counts as one whole scale past the bound.
struct Bound {
    std::string name;
    std::function<std::optional<double>(const Figures&)> value;
    std::optional<double> min;
    std::optional<double> max;
    double scale = 1.0;  // the excess is divided by this
    std::vector<std::size_t> conditions;
};

struct Problem {
    std::size_t condition_count = 0;
    std::vector<Bound> bounds;
    std::size_t objective_condition = 0;
    std::function<std::optional<double>(const Figures&)> objective;  // lower is better
};

// Feasibility first: a void score loses to every other, then the smaller violation wins, then the smaller
// objective. A missing objective counts as infinite.
struct Score {
    bool voided = false;
    double violation = 0.0;  // the sum over bounds of the worst normalised excess
    double objective = 0.0;
};

bool better(const Score& first, const Score& second);

struct Miss {
    std::string bound;
    std::size_t condition = 0;
    std::optional<double> value;
};

struct SearchSettings {
    std::vector<int> positions;  // number of grid positions of each knob
    GridPoint start;
    std::vector<int> first_steps;  // grid positions of each knob's first step
    int evaluations = 1;         // the most points that may be run, the start included
};

struct Visit {
    GridPoint point;
    int halvings = 0;            // of the first steps
    std::size_t conditions = 0;  // conditions run so far
    Score score;                 // on those conditions
    bool moved = false;          // became the incumbent
};

struct SearchResult {
    GridPoint best;
    Score score;
    std::vector<Miss> misses;  // the worst miss of every bound that the best point misses
    std::vector<Outcome> outcomes;  // of the best point, at every condition
    int evaluations = 0;
    int moves = 0;
    bool converged = false;    // a step of one position found nothing better
    std::vector<Visit> visits;
};

// Runs the pairs (point, condition) that the search asks for, all in one batch, and returns their outcomes in
// the same order.
using RunBatch = std::function<std::vector<Outcome>(const std::vector<std::pair<GridPoint, std::size_t>>&)>;
// False for a point that cannot be built; it is never run and never counted.
using Legal = std::function<bool(const GridPoint&)>;

// Compass search on the grid. Every neighbour of the incumbent (one knob at a time, minus before plus, knobs
// in order) is run at the watched conditions only: the objective's condition and, for every bound, the
// condition where the start or a confirmed point was worst. The best of them is then run at every condition
// and replaces the incumbent if it scores better there. A point that loses on the full set adds its worst
// conditions to the watched ones and the step is ranked again. The steps halve when no neighbour is better,
// and the search ends after a step of one position on every knob finds nothing better, or when the count of
// evaluations is spent. Each knob's step is its first step halved as often as the search has halved, and at least one
// position. Ties go to the incumbent, then to the earlier neighbour.
SearchResult pattern_search(const Problem& problem, const SearchSettings& settings, const RunBatch& run,
                            const Legal& legal);

// The score of the outcomes of one point at the given conditions; every condition must be present.
Score score_outcomes(const Problem& problem, const std::vector<const Outcome*>& outcomes,
                     const std::set<std::size_t>& conditions);

}  // namespace fitswing
