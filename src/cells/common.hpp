#pragma once

#include <string>

#include "cells/cell_view.hpp"
#include "cells/sizes.hpp"
#include "technology/technology.hpp"

namespace fitswing {

Device make_device(const std::string& name, MosType type, const std::string& drain, const std::string& gate,
                   const std::string& source, const DeviceSize& size);
// Rounds a width up to whole sites.
Coord whole_sites(Coord width, const Technology& tech);
// Pin shapes and labels on every Metal1 shape of each port, and the prBoundary.
void finish_cell(CellView& view, const Technology& tech);

}  // namespace fitswing
