#include "writers/lef.hpp"

#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>

namespace fitswing {

namespace {

// Nanometres as micrometres with no more decimals than needed: 480 gives 0.48, -220 gives -0.22.
std::string um(Coord nm) {
    Coord magnitude = nm < 0 ? -nm : nm;
    std::string text = fmt::format("{}{}", nm < 0 ? "-" : "", magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction != 0) {
        std::string digits = fmt::format("{:03d}", fraction);
        digits.erase(digits.find_last_not_of('0') + 1);
        text += "." + digits;
    }
    return text;
}

std::string file_header() { return "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"; }

const char* direction_name(Direction direction) {
    switch (direction) {
    case Direction::input: return "INPUT";
    case Direction::output: return "OUTPUT";
    case Direction::inout: return "INOUT";
    }
    throw std::logic_error("unknown port direction");
}

const char* use_name(Use use) {
    switch (use) {
    case Use::signal: return "SIGNAL";
    case Use::power: return "POWER";
    case Use::ground: return "GROUND";
    }
    throw std::logic_error("unknown port use");
}

struct MetalLayer {
    Layer layer;
    const char* name;
};

using LayerLines = std::vector<std::pair<const char*, std::vector<std::string>>>;  // LEF layer name, its lines

// The RECT and POLYGON lines of each routing layer, for the shapes that one predicate picks.
template <typename Pick>
LayerLines metal_lines(const Cell& layout, const std::vector<MetalLayer>& metals, Pick pick) {
    LayerLines groups;
    for (const auto& metal : metals) {
        std::vector<std::string> lines;
        for (const auto& s : layout.shapes)
            if (s.layer == metal.layer && pick(s.net))
                lines.push_back(fmt::format("RECT {} {} {} {} ;", um(s.box.x1), um(s.box.y1), um(s.box.x2),
                                            um(s.box.y2)));
        for (const auto& p : layout.polygons) {
            if (!(p.layer == metal.layer && pick(p.net)))
                continue;
            std::string line = "POLYGON";
            for (const auto& pt : p.polygon.points)
                line += fmt::format(" {} {}", um(pt.x), um(pt.y));
            lines.push_back(line + " ;");
        }
        if (!lines.empty())
            groups.emplace_back(metal.name, std::move(lines));
    }
    return groups;
}

void append_groups(std::string& text, const LayerLines& groups, const std::string& indent) {
    for (const auto& [layer_name, lines] : groups) {
        text += fmt::format("{}LAYER {} ;\n", indent, layer_name);
        for (const auto& line : lines)
            text += fmt::format("{}  {}\n", indent, line);
    }
}

// CHECKS
void check_outline(const CellView& view, const Technology& tech) {
    const std::string& name = view.layout.name;
    const RowTemplate& row = tech.row;
    if (name.empty())
        throw std::invalid_argument("LEF: a macro needs a name");
    if (view.width <= 0 || view.width % row.site_width != 0)
        throw std::invalid_argument(fmt::format("LEF {}: width {} nm is not a whole number of {} nm sites", name,
                                                view.width, row.site_width));
    if (view.height != row.row_height && view.height != 2 * row.row_height)
        throw std::invalid_argument(fmt::format("LEF {}: height {} nm is neither one row ({} nm) nor two ({} nm)",
                                                name, view.height, row.row_height, 2 * row.row_height));

    // A site of the wrong height would let the placer put the cell off the rows.
    const std::string& expected_site = view.height == row.row_height ? tech.site : tech.double_site;
    if (view.site != expected_site)
        throw std::invalid_argument(fmt::format("LEF {}: a cell {} nm high sits on {}, not on '{}'", name,
                                                view.height, expected_site, view.site));
}

}  // namespace

std::string lef_sites(const Technology& tech) {
    std::string text = file_header();
    text += fmt::format("SITE {}\n", tech.double_site);
    text += "  CLASS CORE ;\n";
    text += "  SYMMETRY Y ;\n";
    text += fmt::format("  SIZE {} BY {} ;\n", um(tech.row.site_width), um(2 * tech.row.row_height));
    text += fmt::format("END {}\n\nEND LIBRARY\n", tech.double_site);
    return text;
}

std::string lef_macro(const CellView& view, const Technology& tech) {
    check_outline(view, tech);
    const std::string& name = view.layout.name;
    const std::vector<MetalLayer> metals = {{tech.layers.metal1, "Metal1"}, {tech.layers.metal2, "Metal2"}};

    std::set<std::string> port_names;
    for (const auto& port : view.schematic.ports)
        port_names.insert(port.name);

    // MACRO
    std::string text = file_header();
    text += fmt::format("MACRO {}\n", name);
    text += "  CLASS CORE ;\n";
    text += "  ORIGIN 0 0 ;\n";
    text += fmt::format("  FOREIGN {} 0 0 ;\n", name);
    text += fmt::format("  SIZE {} BY {} ;\n", um(view.width), um(view.height));
    if (!view.symmetry.empty())
        text += fmt::format("  SYMMETRY {} ;\n", view.symmetry);
    text += fmt::format("  SITE {} ;\n", view.site);

    // PINS
    for (const auto& port : view.schematic.ports) {
        auto groups = metal_lines(view.layout, metals, [&port](const std::string& net) { return net == port.name; });
        if (groups.empty())
            throw std::invalid_argument(
                fmt::format("LEF {}: port {} has no Metal1 or Metal2 shape on its net", name, port.name));
        text += fmt::format("  PIN {}\n", port.name);
        text += fmt::format("    DIRECTION {} ;\n", direction_name(port.direction));
        text += fmt::format("    USE {} ;\n", use_name(port.use));
        if (port.use != Use::signal)
            text += "    SHAPE ABUTMENT ;\n";
        text += "    PORT\n";
        append_groups(text, groups, "      ");
        text += "    END\n";
        text += fmt::format("  END {}\n", port.name);
    }

    // OBSTRUCTIONS
    // Every Via1 cut goes in, pins' too, because a router that cannot see them drops its own Via1 closer
    // than V1.b to them when it reaches a pin.
    auto obstructions =
        metal_lines(view.layout, metals, [&port_names](const std::string& net) { return port_names.count(net) == 0; });
    auto cuts = metal_lines(view.layout, {{tech.layers.via1, "Via1"}}, [](const std::string&) { return true; });
    obstructions.insert(obstructions.end(), cuts.begin(), cuts.end());
    if (!obstructions.empty()) {
        text += "  OBS\n";
        append_groups(text, obstructions, "    ");
        text += "  END\n";
    }

    text += fmt::format("END {}\n\nEND LIBRARY\n", name);
    return text;
}

}  // namespace fitswing
