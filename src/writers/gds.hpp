#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace fitswing {

// Writes a GDSII stream: database unit 1 nm, user unit 1 um, and a fixed modification and access time in
// every header, so that the same cells always give the same bytes.
void write_gds(std::ostream& out, const std::string& library_name, const std::vector<Cell>& cells);
void write_gds_file(const std::string& path, const std::string& library_name, const std::vector<Cell>& cells);

}  // namespace fitswing
