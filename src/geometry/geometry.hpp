#pragma once

#include <cstdint>
#include <optional>
#include <string>
#include <vector>

namespace fitswing {

using Coord = std::int64_t;  // nanometres

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
};

struct Box {
    Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;

    static Box centred(Coord cx, Coord cy, Coord width, Coord height);
    Coord width() const { return x2 - x1; }
    Coord height() const { return y2 - y1; }
    Coord area_nm2() const { return width() * height(); }
    bool empty() const { return x2 <= x1 || y2 <= y1; }
    bool contains(const Point& p) const { return p.x >= x1 && p.x <= x2 && p.y >= y1 && p.y <= y2; }
    bool contains(const Box& b) const { return b.x1 >= x1 && b.x2 <= x2 && b.y1 >= y1 && b.y2 <= y2; }
    bool overlaps(const Box& b) const { return b.x1 < x2 && b.x2 > x1 && b.y1 < y2 && b.y2 > y1; }
    bool touches(const Box& b) const { return b.x1 <= x2 && b.x2 >= x1 && b.y1 <= y2 && b.y2 >= y1; }
    Box grown(Coord dx, Coord dy) const { return {x1 - dx, y1 - dy, x2 + dx, y2 + dy}; }
    Box grown(Coord d) const { return grown(d, d); }
    Box united(const Box& b) const;
    Box translated(Coord dx, Coord dy) const { return {x1 + dx, y1 + dy, x2 + dx, y2 + dy}; }
    Box mirrored_y(Coord axis) const { return {x1, 2 * axis - y2, x2, 2 * axis - y1}; }  // about y = axis
    Point centre() const { return {(x1 + x2) / 2, (y1 + y2) / 2}; }
    bool operator==(const Box& b) const { return x1 == b.x1 && y1 == b.y1 && x2 == b.x2 && y2 == b.y2; }
};

// A GDS layer as (layer, datatype).
struct Layer {
    int number = 0;
    int datatype = 0;
    bool operator==(const Layer& other) const { return number == other.number && datatype == other.datatype; }
    bool operator!=(const Layer& other) const { return !(*this == other); }
    bool operator<(const Layer& other) const {
        return number != other.number ? number < other.number : datatype < other.datatype;
    }
};

// A closed rectilinear or 45-degree outline, first point not repeated.
struct Polygon {
    std::vector<Point> points;
    Box bounds() const;
};

struct Shape {
    Layer layer;
    Box box;
    std::string net;  // empty where the shape carries no net
};

struct PolygonShape {
    Layer layer;
    Polygon polygon;
    std::string net;
};

struct Label {
    Layer layer;
    std::string text;
    Point position;
};

struct Instance {
    std::string cell;
    Point origin;
    bool mirror_x = false;  // mirrored about the x axis before the move
};

struct Cell {
    std::string name;
    std::vector<Shape> shapes;
    std::vector<PolygonShape> polygons;
    std::vector<Label> labels;
    std::vector<Instance> instances;

    void add(Layer layer, const Box& box, const std::string& net = "");
    void add(Layer layer, const Polygon& polygon, const std::string& net = "");
    void label(Layer layer, const std::string& text, Point position);
    std::vector<Shape> on(Layer layer) const;
    std::vector<Shape> of_net(const std::string& net) const;
    std::optional<Box> bounds() const;

    // Mirrors every shape, polygon and label about y = axis.
    void mirror_y(Coord axis);
    void translate(Coord dx, Coord dy);
    // Appends another cell's contents, flattened.
    void merge(const Cell& other);
};

// Micrometres to nanometres, rounded to the nearest nanometre.
Coord from_um(double um);
double to_um(Coord nm);

}  // namespace fitswing
