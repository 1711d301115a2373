#include "characterise/measure.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include <fmt/format.h>

namespace fitswing {

Edge opposite(Edge edge) {
    return edge == Edge::rise ? Edge::fall : Edge::rise;
}

const char* edge_name(Edge edge) {
    return edge == Edge::rise ? "rise" : "fall";
}

const std::vector<double>& Waveforms::column(const std::string& name) const {
    auto found = columns.find(name);
    if (found == columns.end())
        throw MeasureError(fmt::format("no vector {} in the waveforms", name));
    return found->second;
}

// WRDATA FILES

namespace {

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

double number(const std::string& word, const std::string& place) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        throw MeasureError(fmt::format("{}: '{}' is not a number", place, word));
    return value;
}

}  // namespace

Waveforms read_wrdata(const std::string& text, const std::string& source) {
    std::istringstream stream(text);
    std::string line;
    std::vector<std::string> names;
    int number_of_line = 0;
    while (names.empty() && std::getline(stream, line)) {
        ++number_of_line;
        names = words(line);
    }
    if (names.size() < 2 || names[0] != "time")
        throw MeasureError(fmt::format("{}: no header of vector names starting with 'time'", source));

    Waveforms waves;
    std::vector<std::vector<double>> columns(names.size() - 1);
    while (std::getline(stream, line)) {
        ++number_of_line;
        auto row = words(line);
        if (row.empty())
            continue;
        std::string place = fmt::format("{} line {}", source, number_of_line);
        if (row.size() != names.size())
            throw MeasureError(fmt::format("{}: {} values for {} vectors", place, row.size(), names.size()));
        double time = number(row[0], place);
        if (!waves.time.empty() && time <= waves.time.back())
            throw MeasureError(fmt::format("{}: time {} does not increase", place, row[0]));
        waves.time.push_back(time);
        for (std::size_t i = 1; i < row.size(); ++i)
            columns[i - 1].push_back(number(row[i], place));
    }
    if (waves.time.size() < 2)
        throw MeasureError(fmt::format("{}: fewer than two time points", source));
    for (std::size_t i = 1; i < names.size(); ++i)
        if (!waves.columns.emplace(names[i], std::move(columns[i - 1])).second)
            throw MeasureError(fmt::format("{}: vector {} is written twice", source, names[i]));
    return waves;
}

// MEASUREMENTS

namespace {

void check_axis(const std::vector<double>& time, const std::vector<double>& values) {
    if (time.size() != values.size() || time.size() < 2)
        throw MeasureError(
            fmt::format("a signal of {} points on a time axis of {} points", values.size(), time.size()));
}

}  // namespace

double crossing_time(const std::vector<double>& time, const std::vector<double>& values, double level, Edge edge,
                     double after) {
    check_axis(time, values);
    double sign = edge == Edge::rise ? 1.0 : -1.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < after)
            continue;
        double before = sign * (values[i - 1] - level);
        double now = sign * (values[i] - level);
        if (before < 0.0 && now >= 0.0) {
            double at = time[i - 1] + (time[i] - time[i - 1]) * (-before) / (now - before);
            if (at >= after)
                return at;
        }
    }
    throw MeasureError(fmt::format("the signal never {}s through {:.4g} V after {:.4g} s", edge_name(edge), level,
                                   after));
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double at) {
    check_axis(time, values);
    if (at < time.front() || at > time.back())
        throw MeasureError(fmt::format("time {:.4g} s is outside {:.4g} to {:.4g} s", at, time.front(), time.back()));
    auto upper = std::lower_bound(time.begin(), time.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0)
        return values[0];
    double share = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + share * (values[i] - values[i - 1]);
}

double integral(const std::vector<double>& time, const std::vector<double>& values, double from, double to) {
    check_axis(time, values);
    if (from > to || from < time.front() || to > time.back())
        throw MeasureError(fmt::format("the interval {:.4g} to {:.4g} s is not inside {:.4g} to {:.4g} s", from, to,
                                       time.front(), time.back()));
    double sum = 0.0;
    double last_time = from;
    double last_value = value_at(time, values, from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        sum += 0.5 * (values[i] + last_value) * (time[i] - last_time);
        last_time = time[i];
        last_value = values[i];
    }
    sum += 0.5 * (value_at(time, values, to) + last_value) * (to - last_time);
    return sum;
}

EdgeTiming edge_timing(const std::vector<double>& time, const std::vector<double>& input, Edge input_edge,
                       const std::vector<double>& output, Edge output_edge, double vdd, const Thresholds& thresholds,
                       double start) {
    if (!(thresholds.slew_lower < thresholds.delay && thresholds.delay < thresholds.slew_upper))
        throw MeasureError("the delay threshold must lie between the slew thresholds");
    if (!(thresholds.slew_derate > 0.0))
        throw MeasureError("the slew derate must be above zero");
    double input_time = crossing_time(time, input, thresholds.delay * vdd, input_edge, start);
    double output_time = crossing_time(time, output, thresholds.delay * vdd, output_edge, start);
    double near = output_edge == Edge::rise ? thresholds.slew_lower : thresholds.slew_upper;
    double far = output_edge == Edge::rise ? thresholds.slew_upper : thresholds.slew_lower;
    double near_time = crossing_time(time, output, near * vdd, output_edge, start);
    double far_time = crossing_time(time, output, far * vdd, output_edge, near_time);
    double sign = output_edge == Edge::rise ? 1.0 : -1.0;
    if (sign * (output.back() - far * vdd) <= 0.0)
        throw MeasureError(fmt::format("the output ends at {:.4g} V, short of {:.4g} V", output.back(), far * vdd));
    return EdgeTiming{output_time - input_time, (far_time - near_time) / thresholds.slew_derate, output_time, far_time};
}

double least(const std::vector<double>& values) {
    if (values.empty())
        throw MeasureError("no values to take the least of");
    return *std::min_element(values.begin(), values.end());
}

}  // namespace fitswing
