#include "cells/common.hpp"

#include <stdexcept>

namespace fitswing {

Device make_device(const std::string& name, MosType type, const std::string& drain, const std::string& gate,
                   const std::string& source, const DeviceSize& size) {
    Device device;
    device.name = name;
    device.type = type;
    device.drain = drain;
    device.gate = gate;
    device.source = source;
    device.body = type == MosType::n ? "VSS" : "VDD";
    device.width = size.width;
    device.length = size.length;
    device.fingers = size.fingers;
    return device;
}

Coord whole_sites(Coord width, const Technology& tech) {
    Coord site = tech.row.site_width;
    return (width + site - 1) / site * site;
}

void finish_cell(CellView& view, const Technology& tech) {
    const Layers& l = tech.layers;
    Cell& cell = view.layout;
    for (const auto& port : view.schematic.ports) {
        const Shape* widest = nullptr;
        std::vector<Shape> metal = cell.on(l.metal1);
        for (const auto& shape : metal) {
            if (shape.net != port.name)
                continue;
            cell.add(l.metal1_pin, shape.box, port.name);
            if (!widest || shape.box.area_nm2() > widest->box.area_nm2())
                widest = &shape;
        }
        if (!widest)
            throw std::logic_error(cell.name + ": port " + port.name + " has no Metal1");
        // A supply is labelled on every rail, because a double-height cell has two VSS rails that only the
        // row above joins.
        if (port.use == Use::signal) {
            cell.label(l.metal1_text, port.name, widest->box.centre());
            continue;
        }
        for (const auto& shape : metal)
            if (shape.net == port.name && shape.box.x1 <= 0 && shape.box.x2 >= view.width)
                cell.label(l.metal1_text, port.name, shape.box.centre());
    }
    cell.add(l.pr_boundary, {0, 0, view.width, view.height});
}

}  // namespace fitswing
