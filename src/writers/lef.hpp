#pragma once

#include <string>

#include "cells/cell_view.hpp"
#include "technology/technology.hpp"

namespace fitswing {

// The sites that the library declares (CoreSiteDouble), as a LEF file.
std::string lef_sites(const Technology& tech);
// One cell as a LEF file with one MACRO: the size, the site, a PIN for every port with the port's metal and
// an OBS for all other metal.
std::string lef_macro(const CellView& view, const Technology& tech);

}  // namespace fitswing
