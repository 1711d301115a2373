#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cells/library.hpp"
#include "cells/sizes.hpp"
#include "characterise/characterise.hpp"
#include "files/files.hpp"
#include "simulation/runner.hpp"
#include "sizing/extraction.hpp"
#include "sizing/loop.hpp"
#include "technology/technology.hpp"
#include "writers/gds.hpp"
#include "writers/lef.hpp"
#include "writers/shapes_json.hpp"
#include "writers/spice.hpp"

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

struct SimOptions {
    std::vector<std::string> decks;
    std::string corner = "typ_1p20V_25C";
    double vdd = 0.0;          // V, taken when given
    double temperature = 0.0;  // C, taken when given
    std::vector<std::string> settings;
    std::vector<std::string> netlists;
    std::string post;
    int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    std::string out = "build/sim";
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

void write_new_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    write_text(path, text);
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
        if (options.shapes)
            texts[out / "shapes" / (name + ".json")] = shapes_json(view.layout).dump(1) + "\n";
    }

    for (const auto& [path, text] : texts)
        write_new_text(path, text);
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

std::map<std::string, std::string> parameters(const std::vector<std::string>& settings) {
    std::map<std::string, std::string> result;
    for (const auto& setting : settings) {
        auto equals = setting.find('=');
        if (equals == std::string::npos || equals == 0)
            throw std::invalid_argument("--set " + setting + ": expected NAME=VALUE");
        std::string name = setting.substr(0, equals);
        if (result.count(name) != 0)
            throw std::invalid_argument("--set " + name + " is given twice");
        result[name] = setting.substr(equals + 1);
    }
    return result;
}

int simulate(const SimOptions& options, bool vdd_given, bool temperature_given) {
    Corner corner = named_corner(options.corner);
    if (vdd_given)
        corner.vdd = options.vdd;
    if (temperature_given)
        corner.temperature = options.temperature;

    std::map<std::string, std::string> settings = parameters(options.settings);
    std::vector<RunRequest> requests;
    for (const auto& deck : options.decks) {
        RunRequest request;
        request.deck = deck;
        request.corner = corner;
        request.parameters = settings;
        request.netlists.assign(options.netlists.begin(), options.netlists.end());
        request.post = options.post;
        requests.push_back(request);
    }
    for (const auto& request : requests)
        check_request(request);
    RunPlaces places = run_places();

    auto results = run_all(requests, options.out, options.jobs, places);
    for (std::size_t i = 0; i < results.size(); ++i)
        for (const auto& [name, value] : results[i].figures)
            std::cout << fmt::format("{}: {} = {}\n", options.decks[i], name, value);
    return 0;
}

int extract(const Options& options, const std::string& folder) {
    const Technology& tech = technology(options.kit);
    Sizes sizes = read_sizes(options.sizes);
    RunPlaces places = run_places();
    for (const auto& name : chosen_cells(options.cells)) {
        fs::path netlist = extract_cell(build_cell(name, sizes, tech), fs::path(folder) / name, places);
        std::cout << netlist.string() << "\n";
    }
    return 0;
}

int size(const SizingOptions& options) {
    SearchResult result = size_cell(options);
    std::cout << fmt::format("{}: {} evaluations, {}; objective {:.6g}, violation {:.6g}\n", options.cell,
                             result.evaluations, result.converged ? "converged" : "count spent", result.score.objective,
                             result.score.violation);
    for (const auto& miss : result.misses)
        std::cout << fmt::format("{}: misses {} ({})\n", options.cell, miss.bound,
                                 miss.value ? fmt::format("{:.4g}", *miss.value) : std::string("not printed"));
    std::cout << fmt::format("{}: report in {}\n", options.cell,
                             (fs::absolute(options.out) / options.cell / "report.md").string());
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
    auto* build_command = app.add_subcommand("build", "write GDS, LEF and SPICE schematics");
    add_common(build_command);
    build_command->add_option("--out", options.out, "output folder")->capture_default_str();
    build_command->add_flag("--shapes", options.shapes, "also write each cell's shape list as JSON");
    auto* netlist = app.add_subcommand("netlist", "print the schematic netlists");
    add_common(netlist);

    SimOptions sim_options;
    auto* sim = app.add_subcommand("sim", "run ngspice decks at a corner and print their figures");
    sim->add_option("decks", sim_options.decks, "ngspice decks")->required();
    sim->add_option("--corner", sim_options.corner,
                    "tt, ss, ff, typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C or slow_1p08V_m40C")
        ->capture_default_str();
    auto* vdd = sim->add_option("--vdd", sim_options.vdd, "supply (V), in place of the corner's");
    auto* temperature = sim->add_option("--temp", sim_options.temperature, "temperature (C), in place of the corner's");
    sim->add_option("--set", sim_options.settings, "a .param of the deck, NAME=VALUE")->allow_extra_args(false);
    sim->add_option("--netlist", sim_options.netlists, "a netlist to include")->allow_extra_args(false);
    sim->add_option("--post", sim_options.post, "shell command after each run; it prints more figures");
    sim->add_option("--jobs", sim_options.jobs, "runs at a time")->capture_default_str();
    sim->add_option("--out", sim_options.out, "folder of the runs")->capture_default_str();

    std::string extract_folder = "build/size/extract";
    auto* extract_command = app.add_subcommand("extract", "extract cells with the sizing loop's Magic script");
    add_common(extract_command);
    extract_command->add_option("--out", extract_folder, "output folder, one folder a cell")->capture_default_str();

    SizingOptions sizing;
    sizing.jobs = sim_options.jobs;
    int evaluations = 0;
    auto* size_command = app.add_subcommand("size", "size a cell on extracted netlists with the link bench");
    size_command->add_option("cell", sizing.cell, "fitswing_ddcd_4 or fitswing_rxen_1")->required();
    size_command->add_option("--sizes", sizing.sizes, "device sizes (TOML)")->capture_default_str();
    size_command->add_option("--grid", sizing.grid, "sizes grid (TOML)")->capture_default_str();
    size_command->add_option("--limits", sizing.limits, "the specification's rows (TOML)")->capture_default_str();
    auto* evaluations_option =
        size_command->add_option("--evaluations", evaluations, "points to run at most, in place of the grid's count");
    size_command->add_option("--jobs", sizing.jobs, "runs at a time")->capture_default_str();
    size_command->add_option("--out", sizing.out, "output folder, one folder a cell")->capture_default_str();
    size_command->add_flag("--write", sizing.write, "put the chosen sizes into the sizes file");

    CharacteriseOptions characterising;
    characterising.jobs = sim_options.jobs;
    auto* characterise_command =
        app.add_subcommand("characterise", "write the low-swing Liberty and the Verilog models from ngspice runs");
    characterise_command->add_option("cells", characterising.cells, "cells to characterise (default: every cell)");
    characterise_command->add_option("--sizes", characterising.sizes, "device sizes (TOML), for the area")
        ->capture_default_str();
    characterise_command->add_option("--netlists", characterising.netlists, "folder of the extracted netlists")
        ->capture_default_str();
    characterise_command->add_option("--jobs", characterising.jobs, "runs at a time")->capture_default_str();
    characterise_command->add_option("--out", characterising.out, "output folder: lib/, verilog/, characterise/")
        ->capture_default_str();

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
        if (sim->parsed())
            return simulate(sim_options, vdd->count() > 0, temperature->count() > 0);
        if (extract_command->parsed())
            return extract(options, extract_folder);
        if (characterise_command->parsed()) {
            chosen_cells(characterising.cells);
            characterise(characterising);
            return 0;
        }
        if (size_command->parsed()) {
            if (evaluations_option->count() > 0)
                sizing.evaluations = evaluations;
            return size(sizing);
        }
    } catch (const std::exception& error) {
        std::cerr << "fitswing: error: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
