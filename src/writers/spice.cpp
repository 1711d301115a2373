#include "writers/spice.hpp"

#include <stdexcept>
#include <string>

#include <fmt/format.h>

namespace fitswing {

namespace {

// Nanometres as an exact decimal in micrometres: 130 gives 0.13u, 500 gives 0.5u.
std::string um(Coord nm) {
    std::string text = std::to_string(nm / 1000);
    Coord fraction = nm % 1000;
    if (fraction != 0) {
        std::string digits = fmt::format("{:03d}", fraction);
        digits.erase(digits.find_last_not_of('0') + 1);
        text += "." + digits;
    }
    return text + "u";
}

void check_device(const Schematic& schematic, const Device& device) {
    if (device.name.empty() || device.drain.empty() || device.gate.empty() || device.source.empty() ||
        device.body.empty())
        throw std::invalid_argument(
            fmt::format("SPICE {}: device '{}' needs a name and all four terminals", schematic.name, device.name));
    if (device.width <= 0 || device.length <= 0 || device.fingers < 1)
        throw std::invalid_argument(fmt::format("SPICE {}: device {} has w={} nm, l={} nm, ng={}; each must be positive",
                                                schematic.name, device.name, device.width, device.length,
                                                device.fingers));
}

}  // namespace

std::string spice_subckt(const Schematic& schematic, const Technology& tech) {
    if (schematic.name.empty())
        throw std::invalid_argument("SPICE: a subcircuit needs a name");

    std::string text = ".subckt " + schematic.name;
    for (const auto& port : schematic.ports)
        text += " " + port.name;
    text += "\n";

    // The kit's MOS models are subcircuits, hence the X prefix.
    for (const auto& device : schematic.devices) {
        check_device(schematic, device);
        const std::string& model = device.type == MosType::n ? tech.models.nmos : tech.models.pmos;
        text += fmt::format("X{} {} {} {} {} {} w={} l={} ng={}\n", device.name, device.drain, device.gate,
                            device.source, device.body, model, um(device.width), um(device.length), device.fingers);
    }

    text += ".ends " + schematic.name + "\n";
    return text;
}

}  // namespace fitswing
