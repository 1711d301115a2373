#pragma once

#include <map>
#include <string>

#include "geometry/geometry.hpp"

namespace fitswing {

struct DeviceSize {
    Coord width = 0;   // total over all fingers (nm)
    Coord length = 0;  // nm
    int fingers = 1;
};

struct CellSizes {
    std::string family;  // ddcd, rxen
    int drive = 0;
    std::map<std::string, DeviceSize> devices;

    const DeviceSize& device(const std::string& name) const;
};

using Sizes = std::map<std::string, CellSizes>;

// Reads cells/sizes.toml. Throws std::runtime_error naming the file and the fault for a missing file,
// a TOML syntax error, or a value that is missing, of the wrong type or off the 5 nm grid.
Sizes read_sizes(const std::string& path);

}  // namespace fitswing
