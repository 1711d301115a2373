#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "simulation/runner.hpp"
#include "sizing/search.hpp"

namespace fitswing {

// A run of a bench: corner, temperature and, for the link bench, line.
struct Condition {
    Corner corner;  // with the run's temperature
    double line_um = 0.0;
    std::string bench = "link";  // or "input"

    std::string label() const;
};

// The rows of the link and input benches in the limits file as search bounds, over the conditions that they
// name, and the condition of the objective: typ_1p20V_25C at 25 C on the pi3 line. Rows of other benches are
// listed in skipped.
struct LinkRows {
    std::vector<Condition> conditions;
    std::vector<Bound> bounds;
    std::size_t objective_condition = 0;
    std::vector<std::string> skipped;
    std::optional<double> trip_min;  // V, the bounds of a row on rx.trip_v, when there is one
    std::optional<double> trip_max;
};

// Throws std::runtime_error for a missing or garbled limits file, a link row without line_um, an input row
// with one, or a corner that the file does not define.
LinkRows read_link_rows(const std::string& limits_path);

// The receiver's own bounds at the objective's condition. Its trip point lies within trip_centre_v of the
// middle of the far-end levels, and the row on rx.trip_v holds over offset_samples mismatch samples of the
// receiver bench (seeds 1 to offset_samples), as mean less and plus three sample standard deviations.
constexpr double trip_centre_v = 0.010;
constexpr int offset_samples = 30;
Bound trip_centre_bound(std::size_t condition);
std::vector<Bound> offset_bounds(std::size_t condition, std::optional<double> min, std::optional<double> max);

// Mean less and plus three sample standard deviations; throws for fewer than two values.
std::pair<double, double> three_sigma(const std::vector<double>& values);

struct SizingOptions {
    std::string cell;
    std::string sizes = "cells/sizes.toml";
    std::string grid = "cells/grid.toml";
    std::string limits = "signoff/fitswing.limits.toml";
    std::optional<int> evaluations;  // in place of the grid's count
    int jobs = 1;
    std::filesystem::path out = "build/size";
    bool write = false;  // put the chosen sizes into the sizes file
};

// Sizes one cell: checks every input, then searches, and writes out/CELL/log.tsv, report.md and sizes.toml.
// Returns the search's result.
SearchResult size_cell(const SizingOptions& options);

}  // namespace fitswing
