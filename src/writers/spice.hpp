#pragma once

#include <string>

#include "devices/netlist.hpp"
#include "technology/technology.hpp"

namespace fitswing {

// The schematic as one .subckt with the kit's device models, for LVS and simulation.
std::string spice_subckt(const Schematic& schematic, const Technology& tech);

}  // namespace fitswing
