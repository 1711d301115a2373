#include "technology/technology.hpp"

#include <stdexcept>

namespace fitswing {

namespace {

Technology make_sg13g2() {
    Technology tech;
    tech.kit = "ihp-sg13g2";
    return tech;
}

}  // namespace

const Technology& technology(const std::string& kit) {
    static const Technology sg13g2 = make_sg13g2();
    if (kit == sg13g2.kit)
        return sg13g2;
    throw std::invalid_argument("unknown kit '" + kit + "': fitswing knows only ihp-sg13g2");
}

std::vector<std::string> known_kits() { return {"ihp-sg13g2"}; }

}  // namespace fitswing
