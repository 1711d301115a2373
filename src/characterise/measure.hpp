#pragma once

#include <cstddef>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fitswing {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };

Edge opposite(Edge edge);
const char* edge_name(Edge edge);

// The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: a header of vector names,
// then one row of numbers for each time point.
struct Waveforms {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

// Throws MeasureError for a missing header, a row of the wrong length, a value that is not a finite number,
// time that does not increase, or fewer than two rows.
Waveforms read_wrdata(const std::string& text, const std::string& source);

// The first time at or after 'after' when the signal crosses the level in the edge's direction, interpolated
// linearly between points. Throws MeasureError when it never does.
double crossing_time(const std::vector<double>& time, const std::vector<double>& values, double level, Edge edge,
                     double after);

// The trapezoidal integral of the signal from 'from' to 'to', both inside the time axis.
double integral(const std::vector<double>& time, const std::vector<double>& values, double from, double to);

// The signal at a time inside the axis, interpolated linearly.
double value_at(const std::vector<double>& time, const std::vector<double>& values, double at);

struct Thresholds {
    double delay = 0.50;          // of VDD, at input and output
    double slew_lower = 0.45;     // of VDD
    double slew_upper = 0.55;     // of VDD
    double slew_derate = 1.0 / 6;  // table slew times this is the time between the slew thresholds
};

// One measured edge of an output.
struct EdgeTiming {
    double delay = 0.0;   // s, input crossing to output crossing, both at the delay threshold
    double slew = 0.0;    // s, in table units: the time between the slew thresholds over the derate
    double output = 0.0;  // s, when the output crosses the delay threshold
    double far = 0.0;     // s, when the output crosses its far slew threshold
};

// The input's first crossing of the delay threshold after 'start' and the output's first crossings after 'start'.
// The output must also end past the far slew threshold, so that a partial edge is never taken.
EdgeTiming edge_timing(const std::vector<double>& time, const std::vector<double>& input, Edge input_edge,
                       const std::vector<double>& output, Edge output_edge, double vdd, const Thresholds& thresholds,
                       double start);

// The least of the values; throws MeasureError for an empty list.
double least(const std::vector<double>& values);

}  // namespace fitswing
