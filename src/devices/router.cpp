#include "devices/router.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <cstdio>
#include <cstdlib>
#include <queue>
#include <stdexcept>

#include "devices/mos.hpp"

namespace fitswing {

namespace {

constexpr int metal1 = 0;
constexpr int metal2 = 1;
constexpr int step_cost[2] = {3, 1};  // Metal1 is kept for short hops because the straps crowd it
constexpr int via_cost = 40;
constexpr int bend_cost = 30;

Coord gap(const Box& a, const Box& b) {
    Coord dx = std::max<Coord>({0, b.x1 - a.x2, a.x1 - b.x2});
    Coord dy = std::max<Coord>({0, b.y1 - a.y2, a.y1 - b.y2});
    return static_cast<Coord>(std::ceil(std::hypot(static_cast<double>(dx), static_cast<double>(dy))));
}

// Whether the boxes together cover every 5 nm square of the target.
bool covered(const Box& target, const std::vector<Box>& boxes) {
    for (Coord y = target.y1; y < target.y2; y += 5)
        for (Coord x = target.x1; x < target.x2; x += 5) {
            bool inside = false;
            for (const auto& b : boxes)
                if (x >= b.x1 && x + 5 <= b.x2 && y >= b.y1 && y + 5 <= b.y2) {
                    inside = true;
                    break;
                }
            if (!inside)
                return false;
        }
    return true;
}

}  // namespace

Router::Router(Cell& cell, const Technology& tech, Box area) : cell_(cell), tech_(tech), area_(area) {
    columns_ = static_cast<int>(area.width() / pitch_) + 1;
    rows_ = static_cast<int>(area.height() / pitch_) + 1;
}

Box Router::wire_box(int x, int y, int layer) const {
    Point p = position(x, y);
    Coord half = layer == metal1 ? strap_width / 2 : tech_.rules.metal2_width / 2;
    return {p.x - half, p.y - half, p.x + half, p.y + half};
}

Box Router::landing_box(int x, int y) const {
    Point p = position(x, y);
    Coord half = tech_.rules.via1_size / 2 + tech_.rules.metal1_endcap_via1;
    return {p.x - half, p.y - half, p.x + half, p.y + half};
}

void Router::block(const std::string& net, std::vector<char>& blocked, std::vector<char>& via_blocked) const {
    const Rules& r = tech_.rules;
    const Layers& l = tech_.layers;
    blocked.assign(static_cast<std::size_t>(2 * rows_ * columns_), 0);
    via_blocked.assign(static_cast<std::size_t>(rows_ * columns_), 0);

    // Marks every node whose box of the given half size would come nearer than space to the shape.
    auto mark = [&](const Box& shape, Coord half, Coord space, std::vector<char>& grid, int layer) {
        Box reach = shape.grown(half + space - 1);
        int x1 = static_cast<int>(std::max<Coord>(0, (reach.x1 - area_.x1 + pitch_ - 1) / pitch_));
        int x2 = static_cast<int>(std::min<Coord>(columns_ - 1, (reach.x2 - area_.x1) / pitch_));
        int y1 = static_cast<int>(std::max<Coord>(0, (reach.y1 - area_.y1 + pitch_ - 1) / pitch_));
        int y2 = static_cast<int>(std::min<Coord>(rows_ - 1, (reach.y2 - area_.y1) / pitch_));
        for (int y = y1; y <= y2; ++y)
            for (int x = x1; x <= x2; ++x) {
                Point p = position(x, y);
                Box probe{p.x - half, p.y - half, p.x + half, p.y + half};
                if (gap(probe, shape) < space)
                    grid[static_cast<std::size_t>((layer * rows_ + y) * columns_ + x)] = 1;
            }
    };

    Coord landing = r.via1_size / 2 + r.metal1_endcap_via1;
    for (const auto& shape : cell_.shapes) {
        bool other = shape.net != net;
        if (shape.layer == l.metal1 && other) {
            mark(shape.box, strap_width / 2, r.metal1_wide_space, blocked, metal1);
            mark(shape.box, landing, r.metal1_wide_space, via_blocked, 0);
        } else if (shape.layer == l.metal2 && other) {
            mark(shape.box, r.metal2_width / 2, r.metal2_space, blocked, metal2);
            mark(shape.box, landing, r.metal2_space, via_blocked, 0);
        } else if (shape.layer == l.via1) {
            // Via1 spacing holds between vias of one net too.
            mark(shape.box, r.via1_size / 2, r.via1_space, via_blocked, 0);
            if (!other)
                continue;
        }
    }
}

std::vector<std::vector<Shape>> Router::components(const std::string& net) const {
    const Layers& l = tech_.layers;
    std::vector<Shape> pieces;
    for (const auto& shape : cell_.shapes)
        if (shape.net == net && (shape.layer == l.metal1 || shape.layer == l.metal2 || shape.layer == l.via1))
            pieces.push_back(shape);

    std::vector<int> parent(pieces.size());
    for (std::size_t i = 0; i < pieces.size(); ++i)
        parent[i] = static_cast<int>(i);
    auto find = [&](int i) {
        while (parent[static_cast<std::size_t>(i)] != i)
            i = parent[static_cast<std::size_t>(i)] = parent[static_cast<std::size_t>(parent[static_cast<std::size_t>(i)])];
        return i;
    };
    auto joins = [&](const Shape& a, const Shape& b) {
        if (a.layer == b.layer)
            return a.layer != l.via1 && a.box.touches(b.box);
        if (a.layer == l.via1 || b.layer == l.via1)
            return a.box.overlaps(b.box);
        return false;
    };
    for (std::size_t i = 0; i < pieces.size(); ++i)
        for (std::size_t j = i + 1; j < pieces.size(); ++j)
            if (joins(pieces[i], pieces[j]))
                parent[static_cast<std::size_t>(find(static_cast<int>(i)))] = find(static_cast<int>(j));

    std::vector<std::vector<Shape>> groups;
    std::vector<int> group_of(pieces.size(), -1);
    for (std::size_t i = 0; i < pieces.size(); ++i) {
        int root = find(static_cast<int>(i));
        if (group_of[static_cast<std::size_t>(root)] < 0) {
            group_of[static_cast<std::size_t>(root)] = static_cast<int>(groups.size());
            groups.emplace_back();
        }
        groups[static_cast<std::size_t>(group_of[static_cast<std::size_t>(root)])].push_back(pieces[i]);
    }
    return groups;
}

void Router::route(const std::string& net) {
    const Layers& l = tech_.layers;
    std::vector<char> blocked, via_blocked;

    for (int round = 0;; ++round) {
        auto groups = components(net);
        if (groups.size() <= 1)
            return;
        if (round > 64)
            throw std::runtime_error("router: net " + net + " does not converge");
        if (std::getenv("FITSWING_ROUTER_TRACE"))
            std::fprintf(stderr, "route %s round %d: %zu pieces\n", net.c_str(), round, groups.size());
        block(net, blocked, via_blocked);

        // Nodes that lie on a piece of the net: the first group is the source, the rest are targets.
        const Coord joint = tech_.rules.metal2_width - pitch_ / 2;
        std::size_t total = blocked.size();
        std::vector<int> owner(total, -1);
        for (std::size_t g = 0; g < groups.size(); ++g)
            for (const auto& shape : groups[g]) {
                int layer = shape.layer == l.metal1 ? metal1 : shape.layer == l.metal2 ? metal2 : -1;
                if (layer < 0)
                    continue;
                // A node belongs to a piece only where its wire would overlap the piece by more than the
                // minimum width both ways, so that no joint is a narrow neck.
                for (int y = 0; y < rows_; ++y)
                    for (int x = 0; x < columns_; ++x) {
                        Box wire = wire_box(x, y, layer);
                        Coord overlap_x = std::min(wire.x2, shape.box.x2) - std::max(wire.x1, shape.box.x1);
                        Coord overlap_y = std::min(wire.y2, shape.box.y2) - std::max(wire.y1, shape.box.y1);
                        if (overlap_x >= joint && overlap_y >= joint)
                            owner[static_cast<std::size_t>(index(x, y, layer))] = static_cast<int>(g);
                    }
            }

        // The search state is a node and the direction it was entered in, so that bends cost extra.
        std::vector<int> cost(2 * total, std::numeric_limits<int>::max());
        std::vector<int> from(2 * total, -1);
        using Entry = std::pair<int, int>;
        std::priority_queue<Entry, std::vector<Entry>, std::greater<>> open;
        for (std::size_t i = 0; i < total; ++i)
            if (owner[i] == 0)
                for (int direction = 0; direction < 2; ++direction) {
                    int state = static_cast<int>(2 * i) + direction;
                    cost[static_cast<std::size_t>(state)] = 0;
                    open.push({0, state});
                }

        int reached = -1;
        while (!open.empty()) {
            auto [c, state] = open.top();
            open.pop();
            if (c != cost[static_cast<std::size_t>(state)])
                continue;
            int i = state / 2;
            int direction = state % 2;
            if (owner[static_cast<std::size_t>(i)] > 0) {
                reached = state;
                break;
            }
            int layer = i / (rows_ * columns_);
            int y = (i / columns_) % rows_;
            int x = i % columns_;
            auto relax = [&](int nx, int ny, int nlayer, int step, int new_direction) {
                if (nx < 0 || ny < 0 || nx >= columns_ || ny >= rows_)
                    return;
                int j = index(nx, ny, nlayer);
                bool own = owner[static_cast<std::size_t>(j)] >= 0;
                if (blocked[static_cast<std::size_t>(j)] && !own)
                    return;
                int next = 2 * j + new_direction;
                int total_cost = c + step + (new_direction != direction ? bend_cost : 0);
                if (total_cost < cost[static_cast<std::size_t>(next)]) {
                    cost[static_cast<std::size_t>(next)] = total_cost;
                    from[static_cast<std::size_t>(next)] = state;
                    open.push({total_cost, next});
                }
            };
            relax(x + 1, y, layer, step_cost[layer], 0);
            relax(x - 1, y, layer, step_cost[layer], 0);
            relax(x, y + 1, layer, step_cost[layer], 1);
            relax(x, y - 1, layer, step_cost[layer], 1);
            if (!via_blocked[static_cast<std::size_t>(y * columns_ + x)])
                relax(x, y, 1 - layer, via_cost, direction);
        }
        if (reached < 0)
            throw std::runtime_error("router: no path for net " + net);

        std::vector<Node> path;
        for (int state = reached; state >= 0; state = from[static_cast<std::size_t>(state)]) {
            int i = state / 2;
            if (path.empty() || path.back().x != i % columns_ || path.back().y != (i / columns_) % rows_ ||
                path.back().layer != i / (rows_ * columns_))
                path.push_back({i % columns_, (i / columns_) % rows_, i / (rows_ * columns_)});
            if (owner[static_cast<std::size_t>(i)] == 0)
                break;
        }
        std::reverse(path.begin(), path.end());
        draw_path(path, net);
    }
}

void Router::draw_path(const std::vector<Node>& path, const std::string& net) {
    const Layers& l = tech_.layers;
    std::size_t run = 0;
    for (std::size_t i = 1; i <= path.size(); ++i) {
        bool via = i < path.size() && path[i].layer != path[i - 1].layer;
        bool turn = i < path.size() && !via && i >= run + 2 &&
                    !((path[i].x == path[run].x && path[i - 1].x == path[run].x) ||
                      (path[i].y == path[run].y && path[i - 1].y == path[run].y));
        if (i < path.size() && !via && !turn)
            continue;

        // One straight run on one layer becomes one box.
        const Node& p = path[run];
        const Node& q = path[i - 1];
        cell_.add(p.layer == metal1 ? l.metal1 : l.metal2, wire_box(p.x, p.y, p.layer).united(wire_box(q.x, q.y, q.layer)),
                  net);
        if (via) {
            Box landing = landing_box(q.x, q.y);
            cell_.add(l.metal1, landing, net);
            cell_.add(l.metal2, landing, net);
            Point centre = position(q.x, q.y);
            cell_.add(l.via1, Box::centred(centre.x, centre.y, tech_.rules.via1_size, tech_.rules.via1_size), net);
            run = i;
        } else {
            run = i - 1;
        }
    }
}

void Router::fill_notches() {
    const Rules& r = tech_.rules;
    const Layers& l = tech_.layers;
    for (auto [layer, space] : {std::pair{l.metal1, r.metal1_wide_space}, std::pair{l.metal2, r.metal2_space}}) {
        for (int pass = 0; pass < 8; ++pass) {
            std::vector<Shape> shapes = cell_.on(layer);
            std::vector<std::pair<Box, std::string>> bridges;
            for (std::size_t i = 0; i < shapes.size(); ++i)
                for (std::size_t j = i + 1; j < shapes.size(); ++j) {
                    const Shape& a = shapes[i];
                    const Shape& b = shapes[j];
                    if (a.net.empty() || a.net != b.net)
                        continue;
                    Coord d = gap(a.box, b.box);
                    if (d == 0 || d >= space)
                        continue;

                    // The gap between the two boxes, across the overlap of their projections where they face.
                    Box bridge{std::min(a.box.x2, b.box.x2), std::min(a.box.y2, b.box.y2),
                               std::max(a.box.x1, b.box.x1), std::max(a.box.y1, b.box.y1)};
                    bridge = {std::min(bridge.x1, bridge.x2), std::min(bridge.y1, bridge.y2),
                              std::max(bridge.x1, bridge.x2), std::max(bridge.y1, bridge.y2)};
                    bool face_x = a.box.x2 > b.box.x1 && b.box.x2 > a.box.x1;
                    bool face_y = a.box.y2 > b.box.y1 && b.box.y2 > a.box.y1;
                    if (face_x)
                        bridge = {std::max(a.box.x1, b.box.x1), bridge.y1, std::min(a.box.x2, b.box.x2), bridge.y2};
                    else if (face_y)
                        bridge = {bridge.x1, std::max(a.box.y1, b.box.y1), bridge.x2, std::min(a.box.y2, b.box.y2)};
                    if (bridge.empty())
                        continue;

                    // A bridge narrower than the minimum width grows to it, within the two boxes' extent.
                    Coord minimum = layer == l.metal1 ? r.metal1_width : r.metal2_width;
                    Box extent = a.box.united(b.box);
                    if (face_x && bridge.width() < minimum) {
                        Coord centre = (bridge.x1 + bridge.x2) / 2;
                        centre -= centre % r.grid;
                        bridge.x1 = std::max(extent.x1, centre - minimum / 2);
                        bridge.x2 = std::min(extent.x2, bridge.x1 + minimum);
                    } else if (!face_x && bridge.height() < minimum) {
                        Coord centre = (bridge.y1 + bridge.y2) / 2;
                        centre -= centre % r.grid;
                        bridge.y1 = std::max(extent.y1, centre - minimum / 2);
                        bridge.y2 = std::min(extent.y2, bridge.y1 + minimum);
                    }
                    bool clear = true;
                    std::vector<Box> own;
                    for (const auto& other : shapes) {
                        if (other.net != a.net && gap(other.box, bridge) < space) {
                            clear = false;
                            break;
                        }
                        if (other.net == a.net && other.box.overlaps(bridge))
                            own.push_back(other.box);
                    }
                    for (const auto& [done, net] : bridges)
                        if (net == a.net && done.overlaps(bridge))
                            own.push_back(done);
                    if (clear && !covered(bridge, own))
                        bridges.push_back({bridge, a.net});
                }
            for (const auto& [bridge, net] : bridges)
                cell_.add(layer, bridge, net);
            if (bridges.empty())
                break;
        }
    }
}

}  // namespace fitswing
