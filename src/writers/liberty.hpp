#pragma once

#include <string>
#include <vector>

#include "characterise/measure.hpp"

namespace fitswing {

// A table of input slew (rows, ns) by output load (columns, pF).
struct LibertyTable {
    std::vector<double> slews;  // ns
    std::vector<double> loads;  // pF
    std::vector<std::vector<double>> values;
};

struct LibertyArc {
    std::string related;
    bool negative = false;  // negative_unate, else positive_unate
    LibertyTable cell_rise, rise_transition, cell_fall, fall_transition;  // ns
    LibertyTable rise_power, fall_power;                                  // pJ
};

struct LibertyInput {
    std::string name;
    double capacitance = 0.0;     // pF
    double max_transition = 0.0;  // ns; none when 0
};

struct LibertyLeakage {
    std::string when;
    double value = 0.0;  // pW
};

struct LibertyCell {
    std::string name;
    double area = 0.0;  // um2
    std::vector<LibertyLeakage> leakage;
    std::vector<LibertyInput> inputs;
    std::string output;
    std::string function;
    double max_capacitance = 0.0;  // pF
    std::vector<LibertyArc> arcs;
};

struct LibertyLibrary {
    std::string name;
    std::vector<std::string> comment;  // lines of the header comment
    double vdd = 0.0;                  // V
    double temperature = 0.0;          // C
    Thresholds thresholds;
    std::vector<LibertyCell> cells;
};

// Liberty text; every cell is dont_use. Throws std::invalid_argument for a table whose shape differs from its
// index, an index that does not increase, a value that is not finite, or a cell without arcs.
std::string liberty_text(const LibertyLibrary& library);

}  // namespace fitswing
