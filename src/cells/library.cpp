#include "cells/library.hpp"

#include <stdexcept>

#include "cells/ddcd.hpp"
#include "cells/rxen.hpp"

namespace fitswing {

std::vector<std::string> library_cells() { return {"fitswing_ddcd_4", "fitswing_rxen_1"}; }

CellView build_cell(const std::string& name, const Sizes& sizes, const Technology& tech) {
    auto found = sizes.find(name);
    if (found == sizes.end())
        throw std::runtime_error("the sizes file has no entry for " + name);
    const CellSizes& cell = found->second;
    if (cell.family == "ddcd")
        return build_ddcd(name, cell, tech);
    if (cell.family == "rxen")
        return build_rxen(name, cell, tech);
    throw std::runtime_error(name + ": unknown family '" + cell.family + "'");
}

}  // namespace fitswing
