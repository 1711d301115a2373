#include "sizing/grid.hpp"
#include "files/files.hpp"

#include <algorithm>
#include <filesystem>
#include <stdexcept>

#include <fmt/format.h>
#include <toml++/toml.hpp>

namespace fitswing {

namespace {

constexpr Coord width_step = 10;  // nm

[[noreturn]] void fail(const std::string& path, const std::string& what) {
    throw std::runtime_error(fmt::format("sizes grid {}: {}", path, what));
}

Coord on_grid(const std::string& path, const std::string& where, const toml::node& node) {
    auto value = node.value<double>();
    if (!value)
        fail(path, where + " is not a number");
    if (!(*value > 0.0))
        fail(path, where + " must be positive");
    Coord nm = from_um(*value);
    if (nm % 5 != 0)
        fail(path, fmt::format("{} = {} is off the 5 nm grid", where, *value));
    return nm;
}

std::vector<Coord> ladder(const std::string& path, const std::string& where, const toml::node& node, Part part) {
    std::vector<Coord> values;
    if (part == Part::width) {
        const auto* range = node.as_table();
        if (!range || !range->get("min") || !range->get("max") || range->size() != 2)
            fail(path, where + " must be a table of min and max");
        Coord low = on_grid(path, where + ".min", *range->get("min"));
        Coord high = on_grid(path, where + ".max", *range->get("max"));
        if (high < low || (high - low) % width_step != 0)
            fail(path, fmt::format("{}: max must lie at or above min on its {} nm steps", where, width_step));
        for (Coord value = low; value <= high; value += width_step)
            values.push_back(value);
        return values;
    }

    const auto* list = node.as_array();
    if (!list || list->empty())
        fail(path, where + " must be a list of values");
    for (std::size_t i = 0; i < list->size(); ++i) {
        std::string item = fmt::format("{}[{}]", where, i);
        if (part == Part::fingers) {
            auto count = list->get(i)->value<int64_t>();
            if (!count || *count < 1)
                fail(path, item + " is not a positive integer");
            values.push_back(static_cast<Coord>(*count));
        } else {
            values.push_back(on_grid(path, item, *list->get(i)));
        }
        if (values.size() > 1 && values[values.size() - 2] >= values.back())
            fail(path, where + " must rise from value to value");
    }
    return values;
}

Coord& dimension(DeviceSize& size, Part part) { return part == Part::width ? size.width : size.length; }

Coord value_of(const DeviceSize& size, Part part) {
    if (part == Part::width)
        return size.width;
    if (part == Part::length)
        return size.length;
    return size.fingers;
}

}  // namespace

std::string Knob::label() const {
    std::string names;
    for (const auto& device : devices)
        names += (names.empty() ? "" : "+") + device;
    return names + (part == Part::width ? ".w" : part == Part::length ? ".l" : ".nf");
}

Grid read_grid(const std::string& path, const std::string& cell) {
    toml::table root = read_toml(path, "sizes grid");

    const auto* table = root[cell].as_table();
    if (!table)
        fail(path, "no table for " + cell);
    for (const auto& [key, node] : *table)
        if (key != "evaluations" && key != "knob")
            fail(path, fmt::format("{}.{} is not a known entry", cell, key.str()));

    Grid grid;
    grid.cell = cell;
    auto count = (*table)["evaluations"].value<int64_t>();
    if (!count)
        fail(path, cell + ".evaluations is missing or not an integer");
    if (*count < 1)
        fail(path, fmt::format("{}.evaluations = {}: the search needs at least one evaluation", cell, *count));
    grid.evaluations = static_cast<int>(*count);

    const auto* knobs = (*table)["knob"].as_array();
    if (!knobs || knobs->empty())
        fail(path, cell + " has no [[" + cell + ".knob]]");
    for (std::size_t i = 0; i < knobs->size(); ++i) {
        std::string where = fmt::format("{}.knob[{}]", cell, i);
        const auto* entry = knobs->get(i)->as_table();
        if (!entry)
            fail(path, where + " is not a table");

        Knob knob;
        const auto* devices = (*entry)["devices"].as_array();
        if (!devices || devices->empty())
            fail(path, where + ".devices is missing or empty");
        for (const auto& device : *devices) {
            auto name = device.value<std::string>();
            if (!name || name->empty())
                fail(path, where + ".devices holds a value that is not a name");
            knob.devices.push_back(*name);
        }

        int parts = 0;
        for (const auto& [key, node] : *entry) {
            if (key == "devices")
                continue;
            if (key == "first_step") {
                auto step = node.value<int64_t>();
                if (!step || *step < 1)
                    fail(path, where + ".first_step is not a positive integer");
                knob.first_step = static_cast<int>(*step);
                continue;
            }
            if (key != "w" && key != "l" && key != "nf")
                fail(path, fmt::format("{}.{} is not a known entry", where, key.str()));
            ++parts;
            knob.part = key == "w" ? Part::width : key == "l" ? Part::length : Part::fingers;
            knob.values = ladder(path, fmt::format("{}.{}", where, key.str()), node, knob.part);
        }
        if (parts != 1)
            fail(path, where + " must hold exactly one of w, l and nf");
        if (!entry->contains("first_step"))
            knob.first_step = std::max<int>(1, static_cast<int>(knob.values.size()) / 4);
        grid.knobs.push_back(knob);
    }
    return grid;
}

GridPoint start_point(const Grid& grid, const CellSizes& sizes) {
    GridPoint point;
    for (const auto& knob : grid.knobs) {
        Coord value = value_of(sizes.device(knob.devices.front()), knob.part);
        for (const auto& device : knob.devices)
            if (value_of(sizes.device(device), knob.part) != value)
                throw std::runtime_error(
                    fmt::format("{}: the start sizes give its devices different values", knob.label()));
        auto found = std::find(knob.values.begin(), knob.values.end(), value);
        if (found == knob.values.end())
            throw std::runtime_error(fmt::format("{}: the start value {} is not on its ladder", knob.label(), value));
        point.push_back(static_cast<int>(found - knob.values.begin()));
    }
    return point;
}

CellSizes sizes_at(const Grid& grid, const CellSizes& start, const GridPoint& point) {
    if (point.size() != grid.knobs.size())
        throw std::invalid_argument("the point does not have one position for every knob");
    CellSizes sizes = start;
    for (std::size_t k = 0; k < point.size(); ++k) {
        const Knob& knob = grid.knobs[k];
        for (const auto& device : knob.devices) {
            auto found = sizes.devices.find(device);
            if (found == sizes.devices.end())
                throw std::runtime_error("no size for device " + device);
            if (knob.part == Part::fingers)
                found->second.fingers = static_cast<int>(knob.values.at(static_cast<std::size_t>(point[k])));
            else
                dimension(found->second, knob.part) = knob.values.at(static_cast<std::size_t>(point[k]));
        }
    }
    return sizes;
}

}  // namespace fitswing
