#pragma once

#include <string>
#include <vector>

#include "cells/cell_view.hpp"
#include "cells/sizes.hpp"
#include "technology/technology.hpp"

namespace fitswing {

// The cells that this release builds, in order.
std::vector<std::string> library_cells();
// Generates one cell from its sizes; throws for an unknown cell or sizes that the generator cannot draw.
CellView build_cell(const std::string& name, const Sizes& sizes, const Technology& tech);

}  // namespace fitswing
