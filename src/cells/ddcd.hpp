#pragma once

#include <string>

#include "cells/cell_view.hpp"
#include "cells/sizes.hpp"
#include "technology/technology.hpp"

namespace fitswing {

CellView build_ddcd(const std::string& name, const CellSizes& sizes, const Technology& tech);

}  // namespace fitswing
