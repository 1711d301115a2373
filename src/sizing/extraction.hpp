#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cells/cell_view.hpp"
#include "simulation/runner.hpp"

namespace fitswing {

// The subcircuit of Magic's raw netlist, renamed to the cell with its ports in the schematic's order, and with
// pre_layout=0 on every kit MOS, because the wiring is extracted. Throws std::runtime_error when the raw
// netlist holds no subcircuit or its ports are not exactly the schematic's.
std::string ordered_netlist(const std::string& raw, const std::string& cell, const std::vector<std::string>& ports);

// Writes the layout to folder/cell.gds, extracts it with Magic and src/sizing/extract.tcl, and returns
// folder/CELL.spice. Throws std::runtime_error naming the log when Magic fails.
std::filesystem::path extract_cell(const CellView& view, const std::filesystem::path& folder,
                                   const RunPlaces& places);

}  // namespace fitswing
