#include "writers/shapes_json.hpp"

namespace fitswing {

nlohmann::json shapes_json(const Cell& cell) {
    nlohmann::json shapes = nlohmann::json::array();
    for (const auto& s : cell.shapes)
        shapes.push_back({{"layer", s.layer.number},
                          {"datatype", s.layer.datatype},
                          {"box", {to_um(s.box.x1), to_um(s.box.y1), to_um(s.box.x2), to_um(s.box.y2)}}});

    nlohmann::json polygons = nlohmann::json::array();
    for (const auto& p : cell.polygons) {
        nlohmann::json points = nlohmann::json::array();
        for (const auto& pt : p.polygon.points)
            points.push_back({to_um(pt.x), to_um(pt.y)});
        polygons.push_back({{"layer", p.layer.number}, {"datatype", p.layer.datatype}, {"points", points}});
    }

    nlohmann::json labels = nlohmann::json::array();
    for (const auto& l : cell.labels)
        labels.push_back({{"layer", l.layer.number},
                          {"datatype", l.layer.datatype},
                          {"text", l.text},
                          {"x", to_um(l.position.x)},
                          {"y", to_um(l.position.y)}});

    return {{"cell", cell.name}, {"shapes", shapes}, {"polygons", polygons}, {"labels", labels}};
}

}  // namespace fitswing
