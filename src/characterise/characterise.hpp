#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/measure.hpp"
#include "simulation/runner.hpp"
#include "writers/liberty.hpp"

namespace fitswing {

// An input's drive, as fractions of VDD.
struct InputDrive {
    std::string name;
    double low = 0.0;
    double high = 1.0;
    std::vector<double> slews;    // ns, in table units
    double max_transition = 0.0;  // ns; none when 0
};

struct ArcSpec {
    std::string related;
    bool negative = false;
    std::map<std::string, int> side;  // the other inputs, held at 0 or 1
};

struct CellSpec {
    std::string name;
    std::vector<InputDrive> inputs;
    std::string output;
    std::string function;          // Liberty
    std::vector<double> loads;     // pF
    double max_capacitance = 0.0;  // pF
    std::vector<ArcSpec> arcs;
    std::vector<std::map<std::string, int>> states;  // leakage states, each input at 0 or 1
    bool run_up = false;  // early tables from the return edge after one bit sent from the DC state
    double settle = 0.0;  // ns after an input ramp before the window ends
};

// The characterisation plan of a library cell; throws std::invalid_argument for another name.
CellSpec cell_spec(const std::string& name);

// Where a library's tables are simulated.
struct TableCondition {
    std::string process;
    double vdd = 0.0;
    double temperature = 0.0;

    std::string name() const;  // tt_1p20V_25C, ss_1p08V_m40C and so on
};

struct LibraryCorner {
    std::string name;  // typ_1p20V_25C and so on
    TableCondition late;
    std::vector<TableCondition> early;  // the least delay over these goes into the early library
};

// The four corners of the low-swing library, with the -40 C and 125 C conditions of the early views.
const std::vector<LibraryCorner>& library_corners();

// The bit that the run-up of an early table sends before its measured edge, as in the link bench.
constexpr double run_up_bit_ns = 10.0;
constexpr double run_up_edge_ns = 0.1;

// The stimulus of one measured input: from 'from' to 'to' volts over the ramp of a table slew, after a hold.
struct Stimulus {
    double from = 0.0;   // V
    double to = 0.0;     // V
    double start = 0.0;  // s, where the measured ramp begins
    double ramp = 0.0;   // s

    std::string pwl() const;
};

// The run-up of an early table: the input rests at 'to', where the DC operating point is found, and then sends one
// bit at 'from', whose end is the start of the measured edge.
std::string run_up_pwl(double from, double to);

// The ramp time of a table slew for a swing of 'swing' volts: the library's slew thresholds are shares of VDD.
double ramp_seconds(double slew_ns, double swing, double vdd, const Thresholds& thresholds);

// One deck: every load of one arc, for both edges of the related input at one slew.
struct ArcDeck {
    std::string cell;
    std::string related;
    TableCondition condition;
    bool early = false;
    std::size_t slew_index = 0;
};

// The deck's text and the stimulus that each instance had, in the order edge (rise, fall) by load.
struct DeckText {
    std::string text;
    std::vector<Stimulus> stimuli;
    double stop = 0.0;  // s
};

// The subcircuit's ports in order, read from its .subckt line. Throws std::invalid_argument when absent.
std::vector<std::string> subckt_ports(const std::string& netlist_text, const std::string& cell);

// An early deck starts from 'initial', the .ic lines of its run-up's end; a late deck from the DC operating point.
DeckText arc_deck_text(const CellSpec& spec, const ArcDeck& deck, const std::vector<std::string>& ports,
                       const Thresholds& thresholds, const std::string& initial = "");

// The run-up of every instance of an arc's early decks at one condition, one bit long. Its end state, which
// ngspice writes to state.txt, serves every slew of the early decks.
DeckText run_up_deck_text(const CellSpec& spec, const std::string& related, const TableCondition& condition,
                          const std::vector<std::string>& ports);

// The .ic lines of a wrnodev file, without the nodes that sources drive. Throws MeasureError for a garbled line or
// a file without node voltages.
std::string initial_state(const std::string& wrnodev_text, const std::string& source);
DeckText leakage_deck_text(const CellSpec& spec, const TableCondition& condition, const std::vector<std::string>& ports);

// What one instance of an arc deck gave.
struct PointResult {
    double delay_ns = 0.0;
    double slew_ns = 0.0;
    double energy_pj = 0.0;         // internal: supplies less static power and half the load's charge times VDD
    double input_charge_pc = 0.0;   // from the related input's source
};

// The DC power (W) of the instance's state before its edge and after it, which the internal energy leaves out.
struct StaticPower {
    double before = 0.0;
    double after = 0.0;
};

// The internal energy of an edge is counted from the start of the input ramp for one bit, or until 1 ns after the
// output has crossed its far slew threshold where that is later: a DDCD draws supply current for nanoseconds
// after X has switched.
constexpr double energy_bit_ns = 10.0;
constexpr double energy_after_ns = 1.0;

// Measures instance 'instance' of an arc deck's waveforms.
PointResult measure_point(const Waveforms& waves, const CellSpec& spec, const ArcDeck& deck,
                          const Stimulus& stimulus, std::size_t instance, const Thresholds& thresholds,
                          const StaticPower& static_power);

// Entry by entry, the least of tables of one shape, for an early view. Throws MeasureError for no tables or
// tables of different shapes.
LibertyTable least_over(const std::vector<LibertyTable>& tables);

struct CharacteriseOptions {
    std::vector<std::string> cells;
    std::string sizes = "cells/sizes.toml";
    std::string netlists = "build/extracted";  // CELL.spice as signoff extract writes it
    std::string out = "build";                 // lib/ and verilog/ go here, runs under characterise/
    int jobs = 1;
};

// Runs every deck and writes fitswing_ls_CORNER.lib, fitswing_ls_CORNER_early.lib and each cell's Verilog.
void characterise(const CharacteriseOptions& options);

}  // namespace fitswing
