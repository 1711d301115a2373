#include <algorithm>
#include <stdexcept>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "technology/technology.hpp"
#include "writers/lef.hpp"

using namespace fitswing;
using Catch::Matchers::ContainsSubstring;

namespace {

const Technology& kit() { return technology("ihp-sg13g2"); }

// Three sites, one row, an input, an output on two metals, both rails and some inner metal.
CellView probe_view() {
    const Layers& layers = kit().layers;
    CellView view;
    view.layout.name = "fs_probe_1";
    view.schematic.name = "fs_probe_1";
    view.schematic.ports = {{"A", Direction::input, Use::signal},
                            {"Y", Direction::output, Use::signal},
                            {"VDD", Direction::inout, Use::power},
                            {"VSS", Direction::inout, Use::ground}};
    view.width = 1440;
    view.height = 3780;
    view.site = "CoreSite";

    Cell& cell = view.layout;
    cell.add(layers.metal1, {0, 3560, 1440, 4000}, "VDD");
    cell.add(layers.metal1, {0, -220, 1440, 220}, "VSS");
    cell.add(layers.metal1, {310, 1520, 625, 1850}, "A");
    cell.add(layers.metal1, {855, 610, 1085, 3175}, "Y");
    cell.add(layers.metal2, {800, 1000, 1100, 1300}, "Y");
    cell.add(layers.metal1, {1200, 1005, 1360, 1400}, "n1");
    cell.add(layers.metal2, {100, 2500, 400, 2800});
    cell.add(layers.metal1, Polygon{{{100, 2300}, {500, 2300}, {500, 2700}, {300, 2700}}}, "n2");

    cell.add(layers.via1, {850, 1050, 1040, 1240}, "Y");

    // drawn on other layers or purposes, so in neither a PIN nor the OBS
    cell.add(layers.metal1_pin, {310, 1520, 625, 1850}, "A");
    cell.add(layers.activ, {300, 600, 1100, 1300}, "Y");
    cell.add(layers.gatpoly, {500, 400, 630, 3300}, "n1");
    cell.label(layers.metal1_text, "A", {400, 1700});
    return view;
}

const std::string probe_lef = R"(VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fs_probe_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fs_probe_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 1.52 0.625 1.85 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.61 1.085 3.175 ;
      LAYER Metal2 ;
        RECT 0.8 1 1.1 1.3 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.2 1.005 1.36 1.4 ;
      POLYGON 0.1 2.3 0.5 2.3 0.5 2.7 0.3 2.7 ;
    LAYER Metal2 ;
      RECT 0.1 2.5 0.4 2.8 ;
    LAYER Via1 ;
      RECT 0.85 1.05 1.04 1.24 ;
  END
END fs_probe_1

END LIBRARY
)";

}  // namespace

// SITES
TEST_CASE("the site file declares the double-height core site", "[lef]") {
    const std::string expected = R"(VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSiteDouble
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END CoreSiteDouble

END LIBRARY
)";
    CHECK(lef_sites(kit()) == expected);
}

TEST_CASE("the site size follows the row template", "[lef]") {
    Technology tech = kit();
    tech.row.site_width = 500;
    tech.row.row_height = 4005;
    CHECK_THAT(lef_sites(tech), ContainsSubstring("SIZE 0.5 BY 8.01 ;"));
    CHECK_THROWS_AS(technology("nokit"), std::invalid_argument);
}

// MACRO
TEST_CASE("a macro lists size, site, pins in port order and obstructions", "[lef]") {
    CHECK(lef_macro(probe_view(), kit()) == probe_lef);
}

TEST_CASE("pin and obstruction metal is taken by net", "[lef]") {
    std::string lef = lef_macro(probe_view(), kit());
    CHECK_THAT(lef, ContainsSubstring("SIZE 1.44 BY 3.78 ;"));
    CHECK_THAT(lef, ContainsSubstring("SITE CoreSite ;"));
    CHECK(lef.find("PIN A") < lef.find("PIN Y"));
    CHECK(lef.find("PIN Y") < lef.find("PIN VDD"));
    CHECK(lef.find("PIN VDD") < lef.find("PIN VSS"));
    CHECK(lef.find("PIN VSS") < lef.find("OBS"));

    // the pin-purpose copy of A and the diffusion and poly stay out, and the pin's Via1 is an obstruction
    CHECK(lef.find("0.31 1.52 0.625 1.85") == lef.rfind("0.31 1.52 0.625 1.85"));
    CHECK(lef.find("RECT 0.3 0.6 1.1 1.3") == std::string::npos);
    CHECK(lef.find("RECT 0.85 1.05") > lef.find("OBS"));
    CHECK(lef.find("RECT 0.5 0.4") == std::string::npos);
    CHECK(lef.find("LAYER Activ") == std::string::npos);
}

TEST_CASE("a macro without inner metal has no OBS", "[lef]") {
    CellView view = probe_view();
    auto& shapes = view.layout.shapes;
    shapes.erase(std::remove_if(shapes.begin(), shapes.end(),
                                [](const Shape& s) {
                                    return s.net == "n1" || s.net.empty() || s.layer == kit().layers.via1;
                                }),
                 shapes.end());
    view.layout.polygons.clear();
    std::string lef = lef_macro(view, kit());
    CHECK(lef.find("OBS") == std::string::npos);
    CHECK_THAT(lef, ContainsSubstring("  END VSS\nEND fs_probe_1\n"));
}

TEST_CASE("a two-row cell sits on the double site", "[lef]") {
    CellView view = probe_view();
    view.height = 7560;
    view.site = "CoreSiteDouble";
    view.symmetry = "X Y";
    std::string lef = lef_macro(view, kit());
    CHECK_THAT(lef, ContainsSubstring("SIZE 1.44 BY 7.56 ;"));
    CHECK_THAT(lef, ContainsSubstring("SITE CoreSiteDouble ;"));
}

TEST_CASE("coordinates keep only the decimals they need", "[lef]") {
    CellView view = probe_view();
    view.layout.add(kit().layers.metal2, {-5, 1, 1000, 1230}, "n3");
    std::string lef = lef_macro(view, kit());
    CHECK_THAT(lef, ContainsSubstring("RECT -0.005 0.001 1 1.23 ;"));
}

// REFUSALS
TEST_CASE("width must be a whole number of sites", "[lef]") {
    CellView view = probe_view();
    view.width = 480;
    CHECK_NOTHROW(lef_macro(view, kit()));
    view.width = 481;
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
    CHECK_THROWS_WITH(lef_macro(view, kit()), ContainsSubstring("481 nm"));
    view.width = 479;
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
    view.width = 0;
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
}

TEST_CASE("height must be one or two rows", "[lef]") {
    CellView view = probe_view();
    view.height = 3780;
    CHECK_NOTHROW(lef_macro(view, kit()));
    view.height = 3781;
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
    CHECK_THROWS_WITH(lef_macro(view, kit()), ContainsSubstring("3781 nm"));
    view.height = 3779;
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);

    view.site = "CoreSiteDouble";
    view.height = 7560;
    CHECK_NOTHROW(lef_macro(view, kit()));
    view.height = 7561;
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
    view.height = 3 * 3780;
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
}

TEST_CASE("the site must match the height", "[lef]") {
    CellView view = probe_view();
    view.height = 7560;
    view.site = "CoreSite";
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
    view.height = 3780;
    view.site = "CoreSiteDouble";
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
}

TEST_CASE("every port needs metal", "[lef]") {
    CellView view = probe_view();
    view.schematic.ports.push_back({"B", Direction::input, Use::signal});

    // pin purpose, diffusion and a label are not metal
    view.layout.add(kit().layers.metal1_pin, {1000, 2000, 1200, 2200}, "B");
    view.layout.add(kit().layers.activ, {1000, 2000, 1200, 2200}, "B");
    view.layout.label(kit().layers.metal1_text, "B", {1100, 2100});
    CHECK_THROWS_AS(lef_macro(view, kit()), std::invalid_argument);
    CHECK_THROWS_WITH(lef_macro(view, kit()), ContainsSubstring("port B"));

    view.layout.add(kit().layers.metal2, {1000, 2000, 1200, 2200}, "B");
    std::string lef = lef_macro(view, kit());
    CHECK_THAT(lef, ContainsSubstring("  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
                                      "      LAYER Metal2 ;\n        RECT 1 2 1.2 2.2 ;\n    END\n  END B\n"));
}

TEST_CASE("a metal polygon alone gives a port its metal", "[lef]") {
    CellView view = probe_view();
    view.schematic.ports.push_back({"B", Direction::input, Use::signal});
    view.layout.add(kit().layers.metal1, Polygon{{{1000, 2000}, {1200, 2000}, {1000, 2200}}}, "B");
    CHECK_THAT(lef_macro(view, kit()), ContainsSubstring("POLYGON 1 2 1.2 2 1 2.2 ;"));
}
