#pragma once

#include <optional>
#include <string>
#include <vector>

#include "devices/netlist.hpp"
#include "geometry/geometry.hpp"
#include "technology/technology.hpp"

namespace fitswing {

// One diffusion strip: gates side by side with their source and drain regions shared between them.
// Every finger of a strip has the same width and length.
struct Strip {
    MosType type = MosType::n;
    Coord width = 0;   // finger width (nm)
    Coord length = 0;  // gate length (nm)
    std::vector<std::string> gates;  // net of each gate, left to right
    std::vector<std::string> nodes;  // net of each diffusion region, gates + 1 of them; "" takes no contact
};

struct StripGeometry {
    Box activ;
    std::vector<Coord> gate_x;    // centre of each gate
    std::vector<Coord> node_x;    // centre of each diffusion region
    std::vector<Box> node_metal;  // Metal1 over each region's contacts; empty where the region has none
};

// Strips are drawn in row coordinates: VSS rail at y = 0, VDD rail at the row height. An NMOS strip sits on
// the bottom of the NMOS window and a PMOS strip on the top of the PMOS window. Gates end in plain end caps;
// gate_pad() joins them to a contact.
class RowDrawer {
public:
    RowDrawer(Cell& cell, const Technology& tech) : cell_(cell), tech_(tech) {}

    Coord contacted_pitch(Coord length) const;
    Coord node_to_gate(Coord length) const;  // centre of a diffusion region to the centre of its gate
    Coord strip_length(const Strip& strip) const;  // activ extent in x
    // inner_limit bounds the Metal1 over the contacts on the side that faces the gate pads: its top for an
    // NMOS strip, its bottom for a PMOS strip.
    StripGeometry strip(const Strip& strip, Coord x_left, Coord inner_limit, const std::string& device_prefix);

    // Poly from a gate's end cap to a contacted pad centred at (x, y), with Metal1 over the contact.
    // Returns the Metal1 pad.
    Box gate_pad(const StripGeometry& geometry, std::size_t gate, Coord length, Coord x, Coord y,
                 const std::string& net);
    // A contacted poly pad with Metal1 over it.
    Box contact_pad(Coord x, Coord y, const std::string& net);
    // A poly bar joining all gates of a strip at height y (its centre); returns the bar.
    Box gate_bar(const StripGeometry& geometry, Coord length, Coord y, const std::string& net);

    void metal1(const Box& box, const std::string& net);
    void poly(const Box& box, const std::string& net);

    // Rails, ties, well and implants of one row of the given width.
    void row_template(Coord width);

    Cell& cell() { return cell_; }

private:
    Cell& cell_;
    const Technology& tech_;
};

// Size of Metal1 and poly pads around a contact, and of Metal1 pads for a Via1 (nm).
constexpr Coord pad_size = 300;
constexpr Coord strap_width = 210;

}  // namespace fitswing

namespace fitswing {

// One column of a row: an NMOS strip, a PMOS strip or both, with their gates in line.
struct Column {
    std::optional<Strip> n;
    std::optional<Strip> p;
    std::string n_name;  // device names, for messages
    std::string p_name;
};

struct ColumnGeometry {
    std::optional<StripGeometry> n;
    std::optional<StripGeometry> p;
    std::vector<Box> pads;  // Metal1 gate pads
};

// Places columns left to right from x_left with extra space between them, draws their gate pads in the
// gap between the NMOS and the PMOS diffusions, bridges facing regions of one net in neighbouring columns,
// and runs the VSS and VDD regions to the rails. Returns the right edge of the last diffusion.
Coord place_columns(RowDrawer& draw, const Technology& tech, const std::vector<Column>& columns, Coord x_left,
                    Coord spread, std::vector<ColumnGeometry>& placed);

}  // namespace fitswing
