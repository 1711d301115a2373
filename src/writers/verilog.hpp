#pragma once

#include <string>

#include "cells/cell_view.hpp"

namespace fitswing {

// A functional Verilog model of the cell, without supply ports, like the kit's.
std::string verilog_model(const CellView& view);

}  // namespace fitswing
