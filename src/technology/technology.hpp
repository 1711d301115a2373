#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace fitswing {

// LAYER MAP
// Layer numbers from "SG13G2 Layout Rules" (IHP Open Source, Rev. 0.4), section 2.
struct Layers {
    Layer activ{1, 0};
    Layer gatpoly{5, 0};
    Layer cont{6, 0};
    Layer nsd{7, 0};
    Layer metal1{8, 0};
    Layer metal1_pin{8, 2};
    Layer metal1_text{8, 25};
    Layer metal2{10, 0};
    Layer metal2_pin{10, 2};
    Layer metal2_text{10, 25};
    Layer psd{14, 0};
    Layer via1{19, 0};
    Layer nwell{31, 0};
    Layer pr_boundary{189, 4};  // the purpose that the kit's standard cells use
};

// RULE VALUES (nm)
// Each value carries its rule name in "SG13G2 Layout Rules" (IHP Open Source, Rev. 0.4).
struct Rules {
    Coord grid = 5;  // section 3.1

    Coord nwell_width = 620;             // NW.a
    Coord nwell_enclose_pactiv = 310;    // NW.c
    Coord nwell_space_nactiv = 310;      // NW.d
    Coord nwell_enclose_ntie = 240;      // NW.e
    Coord nwell_space_ptie = 240;        // NW.f

    Coord activ_width = 150;             // Act.a
    Coord activ_space = 210;             // Act.b
    Coord activ_extension = 230;         // Act.c
    Coord activ_area_nm2 = 122000;       // Act.d, 0.122 um2

    Coord gate_length = 130;             // Gat.a1, Gat.a2
    Coord poly_space = 180;              // Gat.b
    Coord poly_endcap = 180;             // Gat.c
    Coord poly_space_activ = 70;         // Gat.d
    Coord poly_area_nm2 = 90000;         // Gat.e, 0.09 um2

    Coord psd_width = 310;               // pSD.a
    Coord psd_space = 310;               // pSD.b
    Coord psd_enclose_pactiv_nwell = 180;  // pSD.c
    Coord psd_enclose_pactiv_pwell = 30;   // pSD.c1
    Coord psd_space_nactiv_pwell = 180;    // pSD.d
    Coord psd_space_nactiv_nwell = 30;     // pSD.d1
    Coord psd_enclose_pgate = 300;       // pSD.i
    Coord psd_space_ngate = 300;         // pSD.j

    Coord cont_size = 160;               // Cnt.a
    Coord cont_space = 180;              // Cnt.b
    Coord activ_enclose_cont = 70;       // Cnt.c
    Coord poly_enclose_cont = 70;        // Cnt.d
    Coord poly_cont_space_activ = 140;   // Cnt.e
    Coord activ_cont_space_poly = 110;   // Cnt.f

    Coord metal1_width = 160;            // M1.a
    Coord metal1_space = 180;            // M1.b
    Coord metal1_endcap_cont = 50;       // M1.c1
    Coord metal1_area_nm2 = 90000;       // M1.d, 0.09 um2
    Coord metal1_wide_space = 220;       // M1.e, beside a line wider than 0.3 um

    Coord via1_size = 190;               // V1.a
    Coord via1_space = 220;              // V1.b
    Coord metal1_enclose_via1 = 10;      // V1.c
    Coord metal1_endcap_via1 = 50;       // V1.c1

    Coord metal2_width = 200;            // Mn.a
    Coord metal2_space = 210;            // Mn.b
    Coord metal2_enclose_via1 = 5;       // Mn.c
    Coord metal2_endcap_via1 = 50;       // Mn.c1
    Coord metal2_area_nm2 = 144000;      // Mn.d, 0.144 um2
};

// ROW TEMPLATE (nm)
// The sg13g2_stdcell row: CoreSite, rails on the horizontal edges, ties under the rails and the NWell over
// the upper part of the row.
struct RowTemplate {
    Coord site_width = 480;
    Coord row_height = 3780;
    Coord rail_width = 440;
    Coord tie_height = 300;
    Coord nwell_bottom = 1750;
    Coord nwell_overhang = 240;    // beyond the cell's left and right edges and above the VDD tie
    Coord psd_overhang = 70;       // tie implant beyond the cell's left and right edges
    Coord psd_bottom = 1760;       // the PMOS implant
    Coord n_window_bottom = 590;   // NMOS diffusion window
    Coord n_window_top = 1330;
    Coord p_window_bottom = 2060;  // PMOS diffusion window
    Coord p_window_top = 3180;
};

struct DeviceModels {
    std::string nmos = "sg13_lv_nmos";
    std::string pmos = "sg13_lv_pmos";
};

struct Technology {
    std::string kit;
    Layers layers;
    Rules rules;
    RowTemplate row;
    DeviceModels models;
    std::string site = "CoreSite";
    std::string double_site = "CoreSiteDouble";

    // Contacted gate pitch: the gate, a contact and its spacing to both gates (Cnt.a, Cnt.f).
    Coord gate_pitch() const { return rules.gate_length + 2 * rules.activ_cont_space_poly + rules.cont_size; }
};

// The technology of a kit by name; throws for a kit that the tool does not know.
const Technology& technology(const std::string& kit);
std::vector<std::string> known_kits();

}  // namespace fitswing
