#include "sizing/extraction.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "files/files.hpp"
#include "simulation/process.hpp"
#include "writers/gds.hpp"

namespace fitswing {

namespace fs = std::filesystem;

namespace {

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> found;
    for (std::string word; stream >> word;)
        found.push_back(word);
    return found;
}

}  // namespace

std::string ordered_netlist(const std::string& raw, const std::string& cell, const std::vector<std::string>& ports) {
    std::istringstream in(raw);
    std::ostringstream body;
    std::vector<std::string> raw_ports;
    bool inside = false;
    bool ended = false;
    for (std::string line; std::getline(in, line);) {
        auto tokens = words(line);
        if (tokens.empty())
            continue;
        if (tokens[0] == ".subckt") {
            if (inside || ended)
                throw std::runtime_error("the raw netlist holds more than one subcircuit");
            if (tokens.size() < 2 || tokens[1] != cell)
                throw std::runtime_error(fmt::format("the raw netlist's subcircuit is not {}", cell));
            raw_ports.assign(tokens.begin() + 2, tokens.end());
            inside = true;
            continue;
        }
        if (tokens[0] == ".ends") {
            if (!inside)
                throw std::runtime_error("the raw netlist has .ends before .subckt");
            inside = false;
            ended = true;
            continue;
        }
        if (!inside)
            continue;
        if (line[0] == 'X' && line.find(" sg13_") != std::string::npos)
            line += " pre_layout=0";
        body << line << "\n";
    }
    if (!ended)
        throw std::runtime_error(fmt::format("the raw netlist holds no complete subcircuit {}", cell));

    std::vector<std::string> sorted_raw = raw_ports;
    std::vector<std::string> sorted_wanted = ports;
    std::sort(sorted_raw.begin(), sorted_raw.end());
    std::sort(sorted_wanted.begin(), sorted_wanted.end());
    if (sorted_raw != sorted_wanted)
        throw std::runtime_error(fmt::format("the extracted ports ({}) are not the schematic's ({})",
                                             fmt::join(raw_ports, " "), fmt::join(ports, " ")));

    std::ostringstream out;
    out << fmt::format("* {}, extracted by Magic for the sizing loop\n", cell);
    if (raw_ports == ports) {
        out << fmt::format(".subckt {} {}\n", cell, fmt::join(ports, " ")) << body.str() << ".ends\n";
        return out.str();
    }
    out << fmt::format(".subckt {}_magic {}\n", cell, fmt::join(raw_ports, " ")) << body.str() << ".ends\n";
    out << fmt::format(".subckt {} {}\nX1 {} {}_magic\n.ends\n", cell, fmt::join(ports, " "),
                       fmt::join(raw_ports, " "), cell);
    return out.str();
}

fs::path extract_cell(const CellView& view, const fs::path& folder, const RunPlaces& places) {
    const std::string& cell = view.layout.name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    write_gds_file((folder / "cell.gds").string(), cell, {view.layout});

    fs::path rc = places.pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc";
    fs::path script = places.project_root / "src" / "sizing" / "extract.tcl";
    for (const auto& needed : {rc, script})
        if (!fs::is_regular_file(needed))
            throw std::runtime_error("extraction needs " + needed.string());
    fs::path log = folder / "magic.log";
    Ending ending = run_program({"magic", "-dnull", "-noconsole", "-rcfile", rc.string(), script.string()},
                                child_environment({{"FITSWING_CELL", cell}}), folder, log, log);
    std::string log_text = read_text(log);
    if (!ending.good() || log_text.find("extract.tcl finished") == std::string::npos ||
        !fs::is_regular_file(folder / "raw.spice"))
        throw std::runtime_error(fmt::format("Magic did not extract {} (magic {}; see {})", cell, ending.text(),
                                             log.string()));

    std::vector<std::string> ports;
    for (const auto& port : view.schematic.ports)
        ports.push_back(port.name);
    fs::path netlist = folder / (cell + ".spice");
    write_text(netlist, ordered_netlist(read_text(folder / "raw.spice"), cell, ports));
    return netlist;
}

}  // namespace fitswing
