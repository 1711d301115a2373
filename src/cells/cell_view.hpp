#pragma once

#include <string>
#include <vector>

#include "devices/netlist.hpp"
#include "geometry/geometry.hpp"

namespace fitswing {

// Everything that one generator run gives for one cell: the layout and the schematic come from the same
// device list.
struct CellView {
    Cell layout;
    Schematic schematic;
    Coord width = 0;   // nm, whole sites
    Coord height = 0;  // nm, one or two rows
    std::string site;  // CoreSite or CoreSiteDouble
    std::string symmetry = "X Y";
    // Verilog right-hand side for each output, such as {"X", "A"} or {"Y", "~(A & EN)"}
    std::vector<std::pair<std::string, std::string>> functions;
};

}  // namespace fitswing
