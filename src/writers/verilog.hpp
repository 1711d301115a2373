#pragma once

#include <string>
#include <vector>

#include "cells/cell_view.hpp"

namespace fitswing {

// A path delay of the specify block, in ns.
struct SpecifyPath {
    std::string input;
    std::string output;
    double rise = 0.0;
    double fall = 0.0;
};

// A functional Verilog model of the cell, without supply ports, like the kit's, with a specify block when paths
// are given.
std::string verilog_model(const CellView& view, const std::vector<SpecifyPath>& paths = {});

}  // namespace fitswing
