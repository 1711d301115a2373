#pragma once

#include <map>
#include <string>

namespace fitswing {

using Figures = std::map<std::string, double>;

// Collects the figures of the lines 'name = value' of one or more logs, holding a name to one value across
// all of them. Lines of another form are ignored. read throws std::runtime_error naming the source and the
// line for a value that is not a finite number, and for a name printed again with a different value.
class FigureReader {
public:
    void read(const std::string& text, const std::string& source);
    Figures figures() const;

private:
    struct Printing {
        double value = 0.0;
        double half_step = 0.0;  // half a unit in the last printed digit
        std::string place;       // source and line
    };
    std::map<std::string, Printing> printings_;
};

// The figures of one log.
Figures read_figures(const std::string& text, const std::string& source);

}  // namespace fitswing
