#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cells/library.hpp"
#include "cells/sizes.hpp"
#include "technology/technology.hpp"
#include "writers/gds.hpp"
#include "writers/lef.hpp"
#include "writers/shapes_json.hpp"
#include "writers/spice.hpp"
#include "writers/verilog.hpp"

namespace fs = std::filesystem;
using namespace fitswing;

namespace {

struct Options {
    std::string kit = "ihp-sg13g2";
    std::string sizes = "cells/sizes.toml";
    std::string out = "build";
    bool shapes = false;
    std::vector<std::string> cells;
};

std::vector<std::string> chosen_cells(const std::vector<std::string>& asked) {
    auto known = library_cells();
    if (asked.empty())
        return known;
    for (const auto& name : asked)
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw std::invalid_argument("unknown cell '" + name + "'; 'fitswing cells' lists the library");
    return asked;
}

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

int build(const Options& options) {
    // Every view is made in memory first, so that a fault leaves no partial output behind.
    const Technology& tech = technology(options.kit);
    Sizes sizes = read_sizes(options.sizes);
    std::vector<CellView> views;
    for (const auto& name : chosen_cells(options.cells))
        views.push_back(build_cell(name, sizes, tech));

    std::map<fs::path, std::string> texts;
    fs::path out = options.out;
    texts[out / "lef" / "fitswing_sites.lef"] = lef_sites(tech);
    for (const auto& view : views) {
        const std::string& name = view.layout.name;
        texts[out / "lef" / (name + ".lef")] = lef_macro(view, tech);
        texts[out / "spice" / (name + ".spice")] = spice_subckt(view.schematic, tech);
        texts[out / "verilog" / (name + ".v")] = verilog_model(view);
        if (options.shapes)
            texts[out / "shapes" / (name + ".json")] = shapes_json(view.layout).dump(1) + "\n";
    }

    for (const auto& [path, text] : texts)
        write_text(path, text);
    for (const auto& view : views) {
        fs::create_directories(out / "gds");
        write_gds_file((out / "gds" / (view.layout.name + ".gds")).string(), view.layout.name, {view.layout});
    }
    for (const auto& view : views)
        std::cout << fmt::format("{}: {:.2f} um x {:.2f} um, {} devices\n", view.layout.name, to_um(view.width),
                                 to_um(view.height), view.schematic.devices.size());
    return 0;
}

int print_netlist(const Options& options) {
    const Technology& tech = technology(options.kit);
    Sizes sizes = read_sizes(options.sizes);
    for (const auto& name : chosen_cells(options.cells))
        std::cout << spice_subckt(build_cell(name, sizes, tech).schematic, tech);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"fitswing: low-swing DDCD cells for IHP SG13G2"};
    app.require_subcommand(1);
    Options options;

    auto add_common = [&options](CLI::App* command) {
        command->add_option("--kit", options.kit, "process kit")->capture_default_str();
        command->add_option("--sizes", options.sizes, "device sizes (TOML)")->capture_default_str();
        command->add_option("cells", options.cells, "cells to make (default: every cell)");
    };

    auto* cells = app.add_subcommand("cells", "list the cells of the library");
    auto* build_command = app.add_subcommand("build", "write GDS, LEF, SPICE schematics and Verilog models");
    add_common(build_command);
    build_command->add_option("--out", options.out, "output folder")->capture_default_str();
    build_command->add_flag("--shapes", options.shapes, "also write each cell's shape list as JSON");
    auto* netlist = app.add_subcommand("netlist", "print the schematic netlists");
    add_common(netlist);

    CLI11_PARSE(app, argc, argv);

    try {
        if (cells->parsed()) {
            for (const auto& name : library_cells())
                std::cout << name << "\n";
            return 0;
        }
        if (build_command->parsed())
            return build(options);
        if (netlist->parsed())
            return print_netlist(options);
    } catch (const std::exception& error) {
        std::cerr << "fitswing: error: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
