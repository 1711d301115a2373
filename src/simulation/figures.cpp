#include "simulation/figures.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <optional>
#include <stdexcept>

#include <fmt/format.h>

namespace fitswing {

namespace {

struct FigureLine {
    std::string name;
    std::string value;  // the first word after '=', possibly empty
    std::string rest;   // what follows it, such as the targ= and trig= of a meas line
};

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }
bool is_alpha(char c) { return std::isalpha(static_cast<unsigned char>(c)) != 0; }
bool is_digit(char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; }

std::string trimmed(const std::string& text) {
    std::size_t begin = 0;
    std::size_t end = text.size();
    while (begin < end && is_space(text[begin]))
        ++begin;
    while (end > begin && is_space(text[end - 1]))
        --end;
    return text.substr(begin, end - begin);
}

// A line of the form  name = value ...  with the name matching [A-Za-z_][A-Za-z0-9_.]*.
std::optional<FigureLine> figure_line(const std::string& line) {
    std::size_t i = 0;
    while (i < line.size() && is_space(line[i]))
        ++i;
    if (i == line.size() || !(is_alpha(line[i]) || line[i] == '_'))
        return std::nullopt;

    std::size_t name_begin = i;
    while (i < line.size() && (is_alpha(line[i]) || is_digit(line[i]) || line[i] == '_' || line[i] == '.'))
        ++i;
    FigureLine figure;
    figure.name = line.substr(name_begin, i - name_begin);
    while (i < line.size() && is_space(line[i]))
        ++i;
    if (i == line.size() || line[i] != '=')
        return std::nullopt;

    ++i;
    while (i < line.size() && is_space(line[i]))
        ++i;
    std::size_t value_begin = i;
    while (i < line.size() && !is_space(line[i]))
        ++i;
    figure.value = line.substr(value_begin, i - value_begin);
    figure.rest = trimmed(line.substr(i));
    return figure;
}

// A plain decimal number, such as 12, -0.5, .5 or 3.960307e-11, as ngspice and scripts print them. strtod
// alone would also take hexadecimal, inf and nan.
bool is_decimal(const std::string& text) {
    std::size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-'))
        ++i;
    std::size_t digits = 0;
    for (; i < text.size() && is_digit(text[i]); ++i)
        ++digits;
    if (i < text.size() && text[i] == '.') {
        for (++i; i < text.size() && is_digit(text[i]); ++i)
            ++digits;
    }
    if (digits == 0)
        return false;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-'))
            ++i;
        std::size_t exponent_digits = 0;
        for (; i < text.size() && is_digit(text[i]); ++i)
            ++exponent_digits;
        if (exponent_digits == 0)
            return false;
    }
    return i == text.size();
}

// Half a unit in the last digit that the text shows: 5e-7 for 1.000000e+00, 0.5 for 1.
double half_step(const std::string& text) {
    std::size_t mark = text.find_first_of("eE");
    std::string mantissa = text.substr(0, mark);
    int exponent = mark == std::string::npos ? 0 : std::atoi(text.c_str() + mark + 1);
    std::size_t point = mantissa.find('.');
    int decimals = point == std::string::npos ? 0 : static_cast<int>(mantissa.size() - point - 1);
    return 0.5 * std::pow(10.0, exponent - decimals);
}

}  // namespace

void FigureReader::read(const std::string& text, const std::string& source) {
    std::size_t begin = 0;
    int number = 0;
    while (begin < text.size()) {
        std::size_t end = text.find('\n', begin);
        if (end == std::string::npos)
            end = text.size();
        std::string line = text.substr(begin, end - begin);
        begin = end + 1;
        ++number;

        auto figure = figure_line(line);
        if (!figure)
            continue;
        // ngspice's resource report prints "Stack = 0 bytes." after a run without a .control section.
        if (figure->rest == "bytes.")
            continue;

        std::string place = fmt::format("{} line {}", source, number);
        bool decimal = is_decimal(figure->value);
        double value = decimal ? std::strtod(figure->value.c_str(), nullptr) : 0.0;
        if (!decimal || !std::isfinite(value))
            throw std::runtime_error(fmt::format("{}: garbled figure '{}'", place, trimmed(line)));

        // The same value may be printed twice at different precisions, as ngspice's meas prints seven digits
        // and an echo of $&name five. Two printings are one value when they lie within the coarser one's
        // rounding.
        Printing printing{value, half_step(figure->value), place};
        auto [found, added] = printings_.emplace(figure->name, printing);
        if (added)
            continue;
        Printing& earlier = found->second;
        double tolerance = std::max(earlier.half_step, printing.half_step) * (1.0 + 1e-9);
        if (std::fabs(earlier.value - value) > tolerance)
            throw std::runtime_error(fmt::format("{}: {} = {}, but {} gave {} = {}", place, figure->name,
                                                 figure->value, earlier.place, figure->name, earlier.value));
        if (printing.half_step < earlier.half_step)
            earlier = printing;
    }
}

Figures FigureReader::figures() const {
    Figures figures;
    for (const auto& [name, printing] : printings_)
        figures[name] = printing.value;
    return figures;
}

Figures read_figures(const std::string& text, const std::string& source) {
    FigureReader reader;
    reader.read(text, source);
    return reader.figures();
}

}  // namespace fitswing
