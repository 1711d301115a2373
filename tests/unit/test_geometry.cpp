#include <limits>
#include <stdexcept>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "geometry/geometry.hpp"

using namespace fitswing;

namespace {

const Layer metal1{8, 0};
const Layer metal2{10, 0};
const Layer metal1_text{8, 25};

Cell named(const std::string& name) {
    Cell cell;
    cell.name = name;
    return cell;
}

}  // namespace

TEST_CASE("box measures", "[geometry]") {
    Box b{100, 200, 400, 700};
    CHECK(b.width() == 300);
    CHECK(b.height() == 500);
    CHECK(b.area_nm2() == 150000);
    CHECK(b.centre() == Point{250, 450});
    CHECK_FALSE(b.empty());
    CHECK(Box{0, 0, 0, 10}.empty());
    CHECK(Box{0, 10, 10, 5}.empty());
}

TEST_CASE("centred box needs even sides", "[geometry]") {
    CHECK(Box::centred(0, 0, 160, 200) == Box{-80, -100, 80, 100});
    CHECK(Box::centred(500, 300, 2, 2) == Box{499, 299, 501, 301});
    CHECK_THROWS_AS(Box::centred(0, 0, 161, 200), std::invalid_argument);
    CHECK_THROWS_AS(Box::centred(0, 0, 160, 201), std::invalid_argument);
}

TEST_CASE("box containment, overlap and touch", "[geometry]") {
    Box b{0, 0, 100, 100};
    CHECK(b.contains(Point{0, 0}));
    CHECK(b.contains(Point{100, 100}));
    CHECK_FALSE(b.contains(Point{101, 50}));
    CHECK(b.contains(Box{10, 10, 100, 100}));
    CHECK_FALSE(b.contains(Box{10, 10, 101, 100}));

    // a shared edge touches but does not overlap
    Box right{100, 0, 200, 100};
    CHECK(b.touches(right));
    CHECK_FALSE(b.overlaps(right));
    CHECK(b.overlaps(Box{99, 0, 200, 100}));
    CHECK_FALSE(b.touches(Box{101, 0, 200, 100}));
    CHECK(b.touches(Box{100, 100, 150, 150}));
}

TEST_CASE("box grow, unite, translate and mirror", "[geometry]") {
    Box b{0, 0, 100, 50};
    CHECK(b.grown(10) == Box{-10, -10, 110, 60});
    CHECK(b.grown(5, 20) == Box{-5, -20, 105, 70});
    CHECK(b.united(Box{200, -30, 250, 10}) == Box{0, -30, 250, 50});
    CHECK(b.translated(480, -3780) == Box{480, -3780, 580, -3730});

    CHECK(b.mirrored_y(0) == Box{0, -50, 100, 0});
    CHECK(b.mirrored_y(3780) == Box{0, 7510, 100, 7560});
    CHECK(b.mirrored_y(3780).mirrored_y(3780) == b);
}

TEST_CASE("polygon bounds", "[geometry]") {
    Polygon l_shape{{{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 400}, {0, 400}}};
    CHECK(l_shape.bounds() == Box{0, 0, 300, 400});
    CHECK_THROWS_AS(Polygon{}.bounds(), std::logic_error);
}

TEST_CASE("cell refuses empty boxes and short polygons", "[geometry]") {
    Cell cell = named("fs_cell");
    CHECK_THROWS_AS(cell.add(metal1, Box{0, 0, 0, 100}), std::invalid_argument);
    CHECK_THROWS_AS(cell.add(metal1, Polygon{{{0, 0}, {100, 0}}}), std::invalid_argument);
    CHECK_NOTHROW(cell.add(metal1, Box{0, 0, 1, 1}));
    CHECK_NOTHROW(cell.add(metal1, Polygon{{{0, 0}, {100, 0}, {0, 100}}}));
    CHECK(cell.shapes.size() == 1);
    CHECK(cell.polygons.size() == 1);
}

TEST_CASE("cell selects by layer and by net", "[geometry]") {
    Cell cell = named("fs_cell");
    cell.add(metal1, {0, 0, 160, 1000}, "A");
    cell.add(metal2, {0, 0, 200, 1000}, "A");
    cell.add(metal1, {500, 0, 660, 1000}, "Y");
    cell.add(metal1, {900, 0, 1060, 1000});

    CHECK(cell.on(metal1).size() == 3);
    CHECK(cell.on(metal2).size() == 1);
    CHECK(cell.on(Layer{8, 2}).empty());
    CHECK(cell.of_net("A").size() == 2);
    CHECK(cell.of_net("").size() == 1);
    CHECK(cell.of_net("B").empty());
}

TEST_CASE("cell bounds cover boxes and polygons", "[geometry]") {
    Cell cell = named("fs_cell");
    CHECK_FALSE(cell.bounds().has_value());
    cell.add(metal1, {0, 0, 100, 100});
    cell.add(metal2, Polygon{{{-50, 20}, {30, 20}, {30, 900}}});
    REQUIRE(cell.bounds().has_value());
    CHECK(*cell.bounds() == Box{-50, 0, 100, 900});
}

TEST_CASE("cell mirror about a horizontal axis", "[geometry]") {
    Cell cell = named("fs_cell");
    cell.add(metal1, {0, 100, 200, 300}, "A");
    cell.add(metal2, Polygon{{{0, 0}, {100, 0}, {0, 100}}});
    cell.label(metal1_text, "A", {50, 200});

    cell.mirror_y(1000);
    CHECK(cell.shapes[0].box == Box{0, 1700, 200, 1900});
    CHECK(cell.shapes[0].net == "A");
    CHECK(cell.labels[0].position == Point{50, 1800});

    // the point order is reversed so that the outline keeps its orientation
    const auto& points = cell.polygons[0].polygon.points;
    REQUIRE(points.size() == 3);
    CHECK(points[0] == Point{0, 1900});
    CHECK(points[1] == Point{100, 2000});
    CHECK(points[2] == Point{0, 2000});
}

TEST_CASE("cell translate moves every shape", "[geometry]") {
    Cell cell = named("fs_cell");
    cell.add(metal1, {0, 0, 200, 300});
    cell.add(metal2, Polygon{{{0, 0}, {100, 0}, {0, 100}}});
    cell.label(metal1_text, "Y", {10, 20});

    cell.translate(480, -220);
    CHECK(cell.shapes[0].box == Box{480, -220, 680, 80});
    CHECK(cell.polygons[0].polygon.points[1] == Point{580, -220});
    CHECK(cell.labels[0].position == Point{490, -200});
}

TEST_CASE("cell merge appends the other cell", "[geometry]") {
    Cell left = named("fs_left");
    left.add(metal1, {0, 0, 100, 100}, "A");
    Cell right = named("fs_right");
    right.add(metal1, {200, 0, 300, 100}, "Y");
    right.add(metal2, Polygon{{{0, 0}, {100, 0}, {0, 100}}});
    right.label(metal1_text, "Y", {250, 50});
    right.instances.push_back({"fs_sub", {480, 0}, true});

    left.merge(right);
    CHECK(left.name == "fs_left");
    REQUIRE(left.shapes.size() == 2);
    CHECK(left.shapes[1].box == Box{200, 0, 300, 100});
    CHECK(left.shapes[1].net == "Y");
    CHECK(left.polygons.size() == 1);
    CHECK(left.labels.size() == 1);
    REQUIRE(left.instances.size() == 1);
    CHECK(left.instances[0].mirror_x);
    CHECK(right.shapes.size() == 1);
}

TEST_CASE("micrometres round to the nearest nanometre", "[geometry]") {
    CHECK(from_um(0.13) == 130);
    CHECK(from_um(2.96) == 2960);
    CHECK(from_um(3.78) == 3780);
    CHECK(from_um(0.1304) == 130);
    CHECK(from_um(0.1306) == 131);
    CHECK(from_um(-0.1306) == -131);
    CHECK(from_um(-0.22) == -220);
    CHECK(from_um(0.0) == 0);
    CHECK(to_um(480) == 0.48);
    CHECK(to_um(-220) == -0.22);
    CHECK(from_um(to_um(7560)) == 7560);
}

TEST_CASE("micrometres must be finite", "[geometry]") {
    CHECK_THROWS_AS(from_um(std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
    CHECK_THROWS_AS(from_um(std::numeric_limits<double>::infinity()), std::invalid_argument);
    CHECK_THROWS_AS(from_um(-std::numeric_limits<double>::infinity()), std::invalid_argument);
    CHECK(from_um(1e6) == 1000000000);
}
