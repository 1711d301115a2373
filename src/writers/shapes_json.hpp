#pragma once

#include <nlohmann/json.hpp>

#include "geometry/geometry.hpp"

namespace fitswing {

// Every shape and label of a cell, in micrometres, for a second reader to compare with the GDS.
nlohmann::json shapes_json(const Cell& cell);

}  // namespace fitswing
