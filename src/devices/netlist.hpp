#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace fitswing {

enum class MosType { n, p };

struct Device {
    std::string name;  // M1, M2, ...
    MosType type = MosType::n;
    std::string drain, gate, source, body;
    Coord width = 0;   // total over all fingers (nm)
    Coord length = 0;  // nm
    int fingers = 1;

    Coord finger_width() const { return width / fingers; }
};

enum class Direction { input, output, inout };
enum class Use { signal, power, ground };

struct Port {
    std::string name;
    Direction direction = Direction::input;
    Use use = Use::signal;
};

struct Schematic {
    std::string name;
    std::vector<Port> ports;  // in the order of the subcircuit line
    std::vector<Device> devices;

    const Device& device(const std::string& device_name) const;
};

}  // namespace fitswing
