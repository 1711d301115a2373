#include "devices/netlist.hpp"

#include <stdexcept>

namespace fitswing {

const Device& Schematic::device(const std::string& device_name) const {
    for (const auto& d : devices)
        if (d.name == device_name)
            return d;
    throw std::out_of_range(name + " has no device " + device_name);
}

}  // namespace fitswing
