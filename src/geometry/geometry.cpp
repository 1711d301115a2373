#include "geometry/geometry.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace fitswing {

Box Box::centred(Coord cx, Coord cy, Coord width, Coord height) {
    if (width % 2 != 0 || height % 2 != 0)
        throw std::invalid_argument("a centred box needs even sides in nanometres");
    return {cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2};
}

Box Box::united(const Box& b) const {
    return {std::min(x1, b.x1), std::min(y1, b.y1), std::max(x2, b.x2), std::max(y2, b.y2)};
}

Box Polygon::bounds() const {
    if (points.empty())
        throw std::logic_error("an empty polygon has no bounds");
    Box b{points[0].x, points[0].y, points[0].x, points[0].y};
    for (const auto& p : points)
        b = b.united({p.x, p.y, p.x, p.y});
    return b;
}

void Cell::add(Layer layer, const Box& box, const std::string& net) {
    if (box.empty())
        throw std::invalid_argument("cell " + name + ": empty box on layer " + std::to_string(layer.number) + "/" +
                                    std::to_string(layer.datatype));
    shapes.push_back({layer, box, net});
}

void Cell::add(Layer layer, const Polygon& polygon, const std::string& net) {
    if (polygon.points.size() < 3)
        throw std::invalid_argument("cell " + name + ": a polygon needs three points");
    polygons.push_back({layer, polygon, net});
}

void Cell::label(Layer layer, const std::string& text, Point position) {
    labels.push_back({layer, text, position});
}

std::vector<Shape> Cell::on(Layer layer) const {
    std::vector<Shape> found;
    for (const auto& s : shapes)
        if (s.layer == layer)
            found.push_back(s);
    return found;
}

std::vector<Shape> Cell::of_net(const std::string& net) const {
    std::vector<Shape> found;
    for (const auto& s : shapes)
        if (s.net == net)
            found.push_back(s);
    return found;
}

std::optional<Box> Cell::bounds() const {
    std::optional<Box> b;
    for (const auto& s : shapes)
        b = b ? b->united(s.box) : s.box;
    for (const auto& p : polygons)
        b = b ? b->united(p.polygon.bounds()) : p.polygon.bounds();
    return b;
}

void Cell::mirror_y(Coord axis) {
    for (auto& s : shapes)
        s.box = s.box.mirrored_y(axis);
    for (auto& p : polygons) {
        for (auto& pt : p.polygon.points)
            pt.y = 2 * axis - pt.y;
        std::reverse(p.polygon.points.begin(), p.polygon.points.end());
    }
    for (auto& l : labels)
        l.position.y = 2 * axis - l.position.y;
}

void Cell::translate(Coord dx, Coord dy) {
    for (auto& s : shapes)
        s.box = s.box.translated(dx, dy);
    for (auto& p : polygons)
        for (auto& pt : p.polygon.points)
            pt = {pt.x + dx, pt.y + dy};
    for (auto& l : labels)
        l.position = {l.position.x + dx, l.position.y + dy};
    for (auto& i : instances)
        i.origin = {i.origin.x + dx, i.origin.y + dy};
}

void Cell::merge(const Cell& other) {
    shapes.insert(shapes.end(), other.shapes.begin(), other.shapes.end());
    polygons.insert(polygons.end(), other.polygons.begin(), other.polygons.end());
    labels.insert(labels.end(), other.labels.begin(), other.labels.end());
    instances.insert(instances.end(), other.instances.begin(), other.instances.end());
}

Coord from_um(double um) {
    if (!std::isfinite(um))
        throw std::invalid_argument("a length must be a finite number");
    return static_cast<Coord>(std::llround(um * 1000.0));
}

double to_um(Coord nm) { return static_cast<double>(nm) / 1000.0; }

}  // namespace fitswing
