#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "technology/technology.hpp"

namespace fitswing {

// A maze router for Metal1 and Metal2 inside one cell. It joins the pieces of a net that are already drawn
// (pads, source and drain straps, wires) into one, keeping the spacing rules against every other net.
class Router {
public:
    Router(Cell& cell, const Technology& tech, Box area);

    // Routes one net; throws std::runtime_error naming the net when its pieces cannot all be joined.
    void route(const std::string& net);
    // Fills gaps narrower than the spacing rule between pieces of one net, which would be notches.
    void fill_notches();

private:
    struct Node {
        int x = 0, y = 0, layer = 0;
    };

    int index(int x, int y, int layer) const { return (layer * rows_ + y) * columns_ + x; }
    Point position(int x, int y) const { return {area_.x1 + x * pitch_, area_.y1 + y * pitch_}; }
    Box wire_box(int x, int y, int layer) const;
    Box landing_box(int x, int y) const;
    void block(const std::string& net, std::vector<char>& blocked, std::vector<char>& via_blocked) const;
    std::vector<std::vector<Shape>> components(const std::string& net) const;
    void draw_path(const std::vector<Node>& path, const std::string& net);

    Cell& cell_;
    const Technology& tech_;
    Box area_;  // where wire centres may lie
    Coord pitch_ = 20;
    int columns_ = 0, rows_ = 0;
};

}  // namespace fitswing
