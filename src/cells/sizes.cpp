#include "cells/sizes.hpp"
#include "files/files.hpp"

#include <filesystem>
#include <stdexcept>

#include <fmt/format.h>
#include <toml++/toml.hpp>

namespace fitswing {

namespace {

[[noreturn]] void fail(const std::string& path, const std::string& what) {
    throw std::runtime_error(fmt::format("sizes file {}: {}", path, what));
}

Coord length_nm(const std::string& path, const std::string& where, const toml::node* node) {
    if (!node)
        fail(path, where + " is missing");
    auto value = node->value<double>();
    if (!value)
        fail(path, where + " is not a number");
    if (*value <= 0.0)
        fail(path, where + " must be positive");
    Coord nm = from_um(*value);
    if (nm % 5 != 0)
        fail(path, fmt::format("{} = {} is off the 5 nm grid", where, *value));
    return nm;
}

}  // namespace

const DeviceSize& CellSizes::device(const std::string& name) const {
    auto found = devices.find(name);
    if (found == devices.end())
        throw std::runtime_error("no size for device " + name);
    return found->second;
}

Sizes read_sizes(const std::string& path) {
    toml::table root = read_toml(path, "sizes file");

    Sizes sizes;
    for (const auto& [key, node] : root) {
        std::string cell{key.str()};
        const auto* table = node.as_table();
        if (!table)
            fail(path, cell + " is not a table");

        CellSizes entry;
        auto family = (*table)["family"].value<std::string>();
        if (!family)
            fail(path, cell + ".family is missing or not a string");
        entry.family = *family;
        auto drive = (*table)["drive"].value<int64_t>();
        if (!drive || *drive <= 0)
            fail(path, cell + ".drive is missing or not a positive integer");
        entry.drive = static_cast<int>(*drive);

        const auto* devices = (*table)["devices"].as_table();
        if (!devices || devices->empty())
            fail(path, cell + ".devices is missing or empty");
        for (const auto& [device_key, device_node] : *devices) {
            std::string where = cell + ".devices." + std::string(device_key.str());
            const auto* device = device_node.as_table();
            if (!device)
                fail(path, where + " is not a table");
            DeviceSize size;
            size.width = length_nm(path, where + ".w", device->get("w"));
            size.length = length_nm(path, where + ".l", device->get("l"));
            auto fingers = (*device)["nf"].value<int64_t>();
            if (!fingers || *fingers <= 0)
                fail(path, where + ".nf is missing or not a positive integer");
            size.fingers = static_cast<int>(*fingers);
            if (size.width % (5 * size.fingers) != 0)
                fail(path, where + ": the finger width w/nf is off the 5 nm grid");
            entry.devices[std::string(device_key.str())] = size;
        }
        sizes[cell] = entry;
    }
    if (sizes.empty())
        fail(path, "no cell is sized");
    return sizes;
}

}  // namespace fitswing
