#pragma once

#include <string>
#include <vector>

#include "cells/sizes.hpp"
#include "sizing/search.hpp"

namespace fitswing {

enum class Part { width, length, fingers };

// One search coordinate: a device dimension, shared by every device named, over a ladder of legal values.
struct Knob {
    std::vector<std::string> devices;
    Part part = Part::width;
    std::vector<Coord> values;  // ascending; nm, or a count of fingers
    int first_step = 1;         // grid positions

    std::string label() const;  // M7.w, or M7+M14.l
};

struct Grid {
    std::string cell;
    int evaluations = 0;
    std::vector<Knob> knobs;
};

// Reads one cell's table of the sizes grid (cells/grid.toml). Throws std::runtime_error naming the file and
// the fault for a missing file, a TOML error, a missing or garbled entry, or a count below one.
Grid read_grid(const std::string& path, const std::string& cell);

// The grid positions of the sizes; throws when a knob's devices disagree or a value is off its ladder.
GridPoint start_point(const Grid& grid, const CellSizes& sizes);

// The sizes with every knob at its position. A knob's widths are totals over the device's fingers.
CellSizes sizes_at(const Grid& grid, const CellSizes& start, const GridPoint& point);

}  // namespace fitswing
