#include "characterise/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "cells/library.hpp"
#include "cells/sizes.hpp"
#include "files/files.hpp"
#include "technology/technology.hpp"
#include "writers/verilog.hpp"

namespace fs = std::filesystem;

namespace fitswing {

// CELLS

namespace {

// The kit's own slew index (ns) for full-swing inputs.
const std::vector<double> kit_slews = {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};

// The far end of the pi3 line has a 20 % to 80 % equivalent of about 25 ns; the index reaches past it.
const std::vector<double> far_end_slews = {0.2, 1.0, 3.0, 6.0, 12.0, 24.0, 40.0};

// The working range of fitswing_ddcd_4 ends at 5.75 mm of minimum-width Metal4 (0.166 fF/um) with its 50 fF
// far-end load.
constexpr double ddcd_4_max_capacitance = 5750 * 0.166e-3 + 0.05;

}  // namespace

CellSpec cell_spec(const std::string& name) {
    CellSpec spec;
    spec.name = name;
    if (name == "fitswing_ddcd_4") {
        spec.inputs = {{"A", 0.0, 1.0, kit_slews, 0.0}};
        spec.output = "X";
        spec.function = "A";
        spec.loads = {0.001, 0.01, 0.04, 0.12, 0.35, 1.0, 1.8};
        spec.max_capacitance = ddcd_4_max_capacitance;
        spec.arcs = {{"A", false, {}}};
        spec.states = {{{"A", 0}}, {{"A", 1}}};
        spec.run_up = true;
        spec.settle = 11.0;
        return spec;
    }
    if (name == "fitswing_rxen_1") {
        spec.inputs = {{"A", 0.4, 0.6, far_end_slews, far_end_slews.back()}, {"EN", 0.0, 1.0, kit_slews, 0.0}};
        spec.output = "Y";
        spec.function = "!(A&EN)";
        spec.loads = {0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.15};
        spec.max_capacitance = 0.15;
        spec.arcs = {{"A", true, {{"EN", 1}}}, {"EN", true, {{"A", 1}}}};
        spec.states = {{{"A", 0}, {"EN", 0}}, {{"A", 0}, {"EN", 1}}, {{"A", 1}, {"EN", 0}}, {{"A", 1}, {"EN", 1}}};
        spec.run_up = false;
        spec.settle = 40.0;
        return spec;
    }
    throw std::invalid_argument("no characterisation plan for cell '" + name + "'");
}

// CORNERS

std::string TableCondition::name() const {
    std::string volts = fmt::format("{:.2f}", vdd);
    std::replace(volts.begin(), volts.end(), '.', 'p');
    std::string degrees = temperature < 0 ? fmt::format("m{:g}", -temperature) : fmt::format("{:g}", temperature);
    return fmt::format("{}_{}V_{}C", process, volts, degrees);
}

const std::vector<LibraryCorner>& library_corners() {
    static const std::vector<LibraryCorner> corners = {
        {"typ_1p20V_25C", {"tt", 1.20, 25}, {{"tt", 1.20, -40}, {"tt", 1.20, 25}, {"tt", 1.20, 125}}},
        {"slow_1p08V_125C", {"ss", 1.08, 125}, {{"ss", 1.08, -40}, {"ss", 1.08, 125}}},
        {"fast_1p32V_m40C", {"ff", 1.32, -40}, {{"ff", 1.32, -40}, {"ff", 1.32, 125}}},
        {"slow_1p08V_m40C", {"ss", 1.08, -40}, {{"ss", 1.08, -40}, {"ss", 1.08, 125}}},
    };
    return corners;
}

// STIMULI

namespace {

std::string seconds(double value) {
    return fmt::format("{:.6g}", value);
}

constexpr double hold = 0.5e-9;         // s before the first input edge
constexpr double early_hold = 10e-12;  // s from an early deck's initial state to its ramp

}  // namespace

double ramp_seconds(double slew_ns, double swing, double vdd, const Thresholds& thresholds) {
    double band = thresholds.slew_upper - thresholds.slew_lower;
    if (!(slew_ns > 0.0) || !(band > 0.0) || !(vdd > 0.0))
        throw std::invalid_argument("a ramp needs a slew, a supply and slew thresholds that rise");
    return std::fabs(swing) / vdd * slew_ns * 1e-9 * thresholds.slew_derate / band;
}

std::string Stimulus::pwl() const {
    return fmt::format("pwl(0 {} {} {} {} {})", from, seconds(start), from, seconds(start + ramp), to);
}

std::string run_up_pwl(double from, double to) {
    return fmt::format("pwl(0 {} {} {} {} {})", to, seconds(hold), to, seconds(hold + run_up_edge_ns * 1e-9), from);
}

// DECKS

std::vector<std::string> subckt_ports(const std::string& netlist_text, const std::string& cell) {
    std::istringstream stream(netlist_text);
    std::string line;
    while (std::getline(stream, line)) {
        std::istringstream words(line);
        std::string card, name;
        words >> card >> name;
        std::transform(card.begin(), card.end(), card.begin(), [](unsigned char c) { return std::tolower(c); });
        if (card != ".subckt" || name != cell)
            continue;
        std::vector<std::string> ports;
        std::string port;
        while (words >> port)
            ports.push_back(port);
        if (ports.empty())
            break;
        return ports;
    }
    throw std::invalid_argument("no .subckt " + cell + " line with ports");
}

namespace {

const InputDrive& drive(const CellSpec& spec, const std::string& pin) {
    for (const auto& input : spec.inputs)
        if (input.name == pin)
            return input;
    throw std::invalid_argument(fmt::format("{} has no input {}", spec.name, pin));
}

const ArcSpec& arc_of(const CellSpec& spec, const std::string& related) {
    for (const auto& arc : spec.arcs)
        if (arc.related == related)
            return arc;
    throw std::invalid_argument(fmt::format("{} has no arc from {}", spec.name, related));
}

std::size_t state_index(const CellSpec& spec, const std::map<std::string, int>& bits) {
    for (std::size_t k = 0; k < spec.states.size(); ++k)
        if (spec.states[k] == bits)
            return k;
    throw std::invalid_argument(fmt::format("{}: no leakage state for an arc's inputs", spec.name));
}

double level(const InputDrive& input, int bit, double vdd) {
    return (bit ? input.high : input.low) * vdd;
}

std::string instance_line(const CellSpec& spec, const std::vector<std::string>& ports, std::size_t k,
                          const std::map<std::string, std::string>& inputs) {
    std::string line = fmt::format("x{}", k);
    for (const auto& port : ports) {
        std::string node;
        if (port == "VDD")
            node = fmt::format("dd{}", k);
        else if (port == "VSS")
            node = "0";
        else if (port == spec.output)
            node = fmt::format("out{}", k);
        else if (inputs.count(port))
            node = inputs.at(port);
        else
            throw std::invalid_argument(fmt::format("{}: port {} is neither a supply, the output nor an input",
                                                    spec.name, port));
        line += " " + node;
    }
    return line + " " + spec.name;
}

std::string control(double stop, const std::vector<std::string>& vectors) {
    std::string text = ".control\nset wr_singlescale\nset wr_vecnames\n";
    text += fmt::format("tran {} {} 0 {}\n", seconds(stop / 2000), seconds(stop), seconds(stop / 400));
    text += "wrdata waves.txt";
    for (const auto& vector : vectors)
        text += " " + vector;
    text += "\necho complete = 1\n.endc\n.end\n";
    return text;
}

// Slews span 10 % of VDD, so the error control must be tight enough to resolve that band on the fastest edges.
const char* options_line = ".option method=gear reltol=1e-5\n";

// The side sources and the instances of an arc's decks, for each edge of the related input and each load, the
// related input driven by pwl(from, to). A run-up and the decks that start from its end state share this, so that
// their node names agree.
std::string instances_text(const CellSpec& spec, const ArcSpec& arc, double vdd, const std::vector<std::string>& ports,
                           const std::function<std::string(std::size_t k, double from, double to)>& pwl) {
    const InputDrive& related = drive(spec, arc.related);
    double low = level(related, 0, vdd), high = level(related, 1, vdd);
    std::string text;
    std::map<std::string, std::string> side_nodes;
    for (const auto& [pin, bit] : arc.side) {
        side_nodes[pin] = "side_" + pin;
        text += fmt::format("v_side_{} side_{} 0 {}\n", pin, pin, level(drive(spec, pin), bit, vdd));
    }
    std::size_t k = 0;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        for (double load : spec.loads) {
            std::map<std::string, std::string> inputs = side_nodes;
            inputs[arc.related] = fmt::format("in{}", k);
            text += instance_line(spec, ports, k, inputs) + "\n";
            text += fmt::format("v_dd{} dd{} 0 {}\n", k, k, vdd);
            text += fmt::format("v_in{} in{} 0 {}\n", k, k,
                                pwl(k, edge == Edge::rise ? low : high, edge == Edge::rise ? high : low));
            text += fmt::format("c_load{} out{} 0 {}p\n", k, k, load);
            ++k;
        }
    }
    return text;
}

}  // namespace

DeckText arc_deck_text(const CellSpec& spec, const ArcDeck& deck, const std::vector<std::string>& ports,
                       const Thresholds& thresholds, const std::string& initial) {
    const ArcSpec& arc = arc_of(spec, deck.related);
    const InputDrive& related = drive(spec, deck.related);
    if (deck.slew_index >= related.slews.size())
        throw std::invalid_argument(fmt::format("{}: slew {} of {} is past the index", spec.name, deck.slew_index,
                                                deck.related));
    if (deck.early && !spec.run_up)
        throw std::invalid_argument(spec.name + " has no run-up for early tables");
    if (deck.early == initial.empty())
        throw std::invalid_argument(deck.early ? "an early deck needs its run-up's end state"
                                               : "a late deck starts from the DC operating point, not a given state");
    double vdd = deck.condition.vdd;
    double slew = related.slews[deck.slew_index];
    double low = level(related, 0, vdd), high = level(related, 1, vdd);
    double ramp = ramp_seconds(slew, high - low, vdd, thresholds);
    double start = deck.early ? early_hold : hold;

    DeckText deck_text;
    deck_text.stop = start + ramp + spec.settle * 1e-9;
    std::string text = fmt::format("characterise {} from {} at slew {} ns, {}{}\n", spec.name, deck.related, slew,
                                   deck.condition.name(), deck.early ? ", after one bit" : "");
    text += options_line;

    // INSTANCES
    std::vector<std::string> vectors;
    text += instances_text(spec, arc, vdd, ports, [&](std::size_t k, double from, double to) {
        Stimulus stimulus{from, to, start, ramp};
        for (const char* form : {"v(in{})", "v(out{})", "i(v_dd{})", "i(v_in{})"})
            vectors.push_back(fmt::format(fmt::runtime(form), k));
        deck_text.stimuli.push_back(stimulus);
        return stimulus.pwl();
    });
    text += initial;
    text += control(deck_text.stop, vectors);
    deck_text.text = text;
    return deck_text;
}

DeckText run_up_deck_text(const CellSpec& spec, const std::string& related, const TableCondition& condition,
                          const std::vector<std::string>& ports) {
    if (!spec.run_up)
        throw std::invalid_argument(spec.name + " has no run-up for early tables");
    DeckText deck_text;
    deck_text.stop = hold + run_up_bit_ns * 1e-9;
    std::string text = fmt::format("characterise {} from {}, one bit before the early edges, {}\n", spec.name,
                                   related, condition.name());
    text += options_line;
    text += instances_text(spec, arc_of(spec, related), condition.vdd, ports,
                           [](std::size_t, double from, double to) { return run_up_pwl(from, to); });
    text += ".control\n";
    text += fmt::format("tran {} {} 0 {}\n", seconds(deck_text.stop / 2000), seconds(deck_text.stop),
                        seconds(deck_text.stop / 400));
    text += "wrnodev state.txt\necho complete = 1\n.endc\n.end\n";
    deck_text.text = text;
    return deck_text;
}

std::string initial_state(const std::string& wrnodev_text, const std::string& source) {
    static const std::regex line_form(R"(^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$)");
    static const std::regex driven(R"(^(in\d+|dd\d+|side_.+)$)");
    std::istringstream stream(wrnodev_text);
    std::string line, text;
    int number = 0, nodes = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.empty() || line[0] == '*')
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, line_form))
            throw MeasureError(fmt::format("{} line {}: not a node voltage: '{}'", source, number, line));
        std::size_t used = 0;
        double volts = 0.0;
        try {
            volts = std::stod(match[2].str(), &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != match[2].str().size() || !std::isfinite(volts))
            throw MeasureError(fmt::format("{} line {}: '{}' is not a number", source, number, match[2].str()));
        ++nodes;
        if (std::regex_match(match[1].str(), driven))
            continue;
        text += fmt::format(".ic v({})={}\n", match[1].str(), match[2].str());
    }
    if (nodes == 0)
        throw MeasureError(fmt::format("{}: no node voltages", source));
    return text;
}

DeckText leakage_deck_text(const CellSpec& spec, const TableCondition& condition, const std::vector<std::string>& ports) {
    DeckText deck_text;
    deck_text.stop = 1e-9;
    std::string text = fmt::format("characterise {} leakage, {}\n", spec.name, condition.name());
    text += options_line;
    std::vector<std::string> vectors;
    for (std::size_t k = 0; k < spec.states.size(); ++k) {
        std::map<std::string, std::string> inputs;
        for (const auto& [pin, bit] : spec.states[k]) {
            inputs[pin] = fmt::format("{}{}", pin, k);
            text += fmt::format("v_{}{} {}{} 0 {}\n", pin, k, pin, k, level(drive(spec, pin), bit, condition.vdd));
            vectors.push_back(fmt::format("v({}{})", pin, k));
            vectors.push_back(fmt::format("i(v_{}{})", pin, k));
        }
        if (inputs.size() != spec.inputs.size())
            throw std::invalid_argument(fmt::format("{}: leakage state {} does not set every input", spec.name, k));
        text += instance_line(spec, ports, k, inputs) + "\n";
        text += fmt::format("v_dd{} dd{} 0 {}\n", k, k, condition.vdd);
        vectors.push_back(fmt::format("i(v_dd{})", k));
    }
    text += control(deck_text.stop, vectors);
    deck_text.text = text;
    return deck_text;
}

// MEASUREMENT

PointResult measure_point(const Waveforms& waves, const CellSpec& spec, const ArcDeck& deck,
                          const Stimulus& stimulus, std::size_t instance, const Thresholds& thresholds,
                          const StaticPower& static_power) {
    const ArcSpec& arc = arc_of(spec, deck.related);
    double vdd = deck.condition.vdd;
    std::size_t loads = spec.loads.size();
    if (instance >= 2 * loads)
        throw MeasureError(fmt::format("instance {} is past the deck's {}", instance, 2 * loads));
    double load = spec.loads[instance % loads] * 1e-12;
    const auto& time = waves.time;
    const auto& input = waves.column(fmt::format("v(in{})", instance));
    const auto& output = waves.column(fmt::format("v(out{})", instance));
    const auto& supply = waves.column(fmt::format("i(v_dd{})", instance));
    const auto& source = waves.column(fmt::format("i(v_in{})", instance));

    Edge input_edge = stimulus.to > stimulus.from ? Edge::rise : Edge::fall;
    Edge output_edge = arc.negative ? opposite(input_edge) : input_edge;
    EdgeTiming timing = edge_timing(time, input, input_edge, output, output_edge, vdd, thresholds, stimulus.start);

    // ENERGY
    // The state before the edge holds until the output crosses the delay threshold, the state after it from then.
    double end = std::max(stimulus.start + energy_bit_ns * 1e-9, timing.far + energy_after_ns * 1e-9);
    if (end > time.back())
        throw MeasureError(fmt::format("the energy window ends at {:.4g} s, past the run's {:.4g} s", end,
                                       time.back()));
    std::vector<double> supply_power(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        supply_power[i] = -vdd * supply[i];
    double drawn = integral(time, supply_power, stimulus.start, end);
    double standing = static_power.before * (timing.output - stimulus.start) + static_power.after * (end - timing.output);
    double swing = std::fabs(value_at(time, output, end) - value_at(time, output, stimulus.start));
    double energy = drawn - standing - 0.5 * load * vdd * swing;

    // INPUT CHARGE
    std::vector<double> delivered(time.size());
    for (std::size_t i = 0; i < time.size(); ++i)
        delivered[i] = -source[i];
    double charge = integral(time, delivered, stimulus.start, end);

    return PointResult{timing.delay * 1e9, timing.slew * 1e9, energy * 1e12, charge * 1e12};
}

LibertyTable least_over(const std::vector<LibertyTable>& tables) {
    if (tables.empty())
        throw MeasureError("no tables to take the least of");
    LibertyTable result = tables.front();
    for (const auto& table : tables)
        if (table.slews != result.slews || table.loads != result.loads || table.values.size() != result.values.size())
            throw MeasureError("tables of different indices");
    for (std::size_t row = 0; row < result.values.size(); ++row)
        for (std::size_t column = 0; column < result.values[row].size(); ++column) {
            std::vector<double> values;
            for (const auto& table : tables) {
                if (table.values[row].size() != result.values[row].size())
                    throw MeasureError("tables of different shapes");
                values.push_back(table.values[row][column]);
            }
            result.values[row][column] = least(values);
        }
    return result;
}

// RUNS

namespace {

struct Job {
    std::string label;
    RunRequest request;
    ArcDeck deck;
    bool leakage = false;
    DeckText text;
};

Corner corner_of(const TableCondition& condition) {
    return Corner{condition.name(), condition.process, condition.vdd, condition.temperature};
}

struct ArcTables {
    std::vector<std::vector<PointResult>> rise, fall;  // [slew][load], by the output's edge
};

using TableKey = std::tuple<std::string, std::string, std::string, bool>;  // cell, related, condition, early

LibertyTable table_of(const std::vector<double>& slews, const std::vector<double>& loads,
                      const std::vector<std::vector<PointResult>>& points, double PointResult::*field) {
    LibertyTable table{slews, loads, {}};
    for (const auto& row : points) {
        std::vector<double> values;
        for (const auto& point : row)
            values.push_back(point.*field);
        table.values.push_back(values);
    }
    return table;
}

std::string corner_words(const TableCondition& condition) {
    return fmt::format("{}, {:.2f} V, {:g} C", condition.process, condition.vdd, condition.temperature);
}

}  // namespace

void characterise(const CharacteriseOptions& options) {
    const Technology& tech = technology("ihp-sg13g2");
    Sizes sizes = read_sizes(options.sizes);
    std::vector<std::string> cells = options.cells.empty() ? library_cells() : options.cells;
    Thresholds thresholds;
    fs::path out = options.out;
    fs::path runs = out / "characterise";
    fs::path decks = runs / "decks";
    for (const auto& name : cells) {
        fs::path netlist = fs::path(options.netlists) / (name + ".spice");
        if (!fs::is_regular_file(netlist))
            throw std::invalid_argument(fmt::format("{}: no such netlist; run signoff extract first", netlist.string()));
    }
    fs::create_directories(decks);

    // PLAN
    std::map<std::string, CellSpec> specs;
    std::map<std::string, std::vector<std::string>> ports;
    std::map<std::string, fs::path> netlists;
    for (const auto& name : cells) {
        specs[name] = cell_spec(name);
        netlists[name] = fs::path(options.netlists) / (name + ".spice");
        ports[name] = subckt_ports(read_text(netlists[name]), name);
    }
    auto request_of = [&](const std::string& label, const std::string& text, const ArcDeck& deck) {
        fs::path path = decks / (label + ".sp");
        write_text(path, text);
        RunRequest request;
        request.deck = path;
        request.corner = corner_of(deck.condition);
        request.netlists = {netlists.at(deck.cell)};
        request.label = label;
        return request;
    };

    // RUN-UPS
    // One bit from the DC operating point at each condition of the early views; its end state starts every slew.
    std::vector<ArcDeck> run_ups;
    std::vector<RunRequest> run_up_requests;
    std::set<std::string> seen;
    for (const auto& name : cells) {
        const CellSpec& spec = specs.at(name);
        if (!spec.run_up)
            continue;
        for (const auto& corner : library_corners())
            for (const auto& condition : corner.early)
                for (const auto& arc : spec.arcs) {
                    std::string label = fmt::format("{}_{}_{}_run_up", name, arc.related, condition.name());
                    if (!seen.insert(label).second)
                        continue;
                    ArcDeck deck{name, arc.related, condition, true, 0};
                    run_ups.push_back(deck);
                    run_up_requests.push_back(
                        request_of(label, run_up_deck_text(spec, arc.related, condition, ports.at(name)).text, deck));
                }
    }
    std::cout << fmt::format("characterise: {} run-up decks on {} workers\n", run_up_requests.size(), options.jobs);
    auto run_up_results = run_all(run_up_requests, runs, options.jobs, run_places());
    std::map<std::tuple<std::string, std::string, std::string>, std::string> initial;  // cell, related, condition
    for (std::size_t i = 0; i < run_ups.size(); ++i) {
        fs::path file = run_up_results[i].folder / "state.txt";
        initial[{run_ups[i].cell, run_ups[i].related, run_ups[i].condition.name()}] =
            initial_state(read_text(file), file.string());
    }

    // DECKS
    std::vector<Job> jobs;
    auto add_arc_job = [&](const CellSpec& spec, const std::string& related, const TableCondition& condition, bool early,
                           std::size_t slew) {
        ArcDeck deck{spec.name, related, condition, early, slew};
        std::string label = fmt::format("{}_{}_{}{}_s{}", spec.name, related, condition.name(), early ? "_early" : "",
                                        slew);
        if (!seen.insert(label).second)
            return;
        std::string state = early ? initial.at({spec.name, related, condition.name()}) : "";
        jobs.push_back(Job{label, {}, deck, false, arc_deck_text(spec, deck, ports.at(spec.name), thresholds, state)});
    };
    for (const auto& name : cells) {
        const CellSpec& spec = specs.at(name);
        for (const auto& corner : library_corners()) {
            for (const auto& arc : spec.arcs)
                for (std::size_t slew = 0; slew < drive(spec, arc.related).slews.size(); ++slew) {
                    add_arc_job(spec, arc.related, corner.late, false, slew);
                    for (const auto& condition : corner.early) {
                        add_arc_job(spec, arc.related, condition, false, slew);
                        if (spec.run_up)
                            add_arc_job(spec, arc.related, condition, true, slew);
                    }
                }
            std::string label = fmt::format("{}_leakage_{}", name, corner.late.name());
            if (seen.insert(label).second)
                jobs.push_back(Job{label, {}, ArcDeck{name, "", corner.late, false, 0}, true,
                                   leakage_deck_text(spec, corner.late, ports[name])});
        }
    }

    // RUN
    std::vector<RunRequest> requests;
    for (auto& job : jobs) {
        job.request = request_of(job.label, job.text.text, job.deck);
        requests.push_back(job.request);
    }
    std::cout << fmt::format("characterise: {} decks on {} workers\n", requests.size(), options.jobs);
    auto results = run_all(requests, runs, options.jobs, run_places());

    // MEASUREMENTS
    std::map<TableKey, ArcTables> tables;
    std::map<std::pair<std::string, std::string>, std::vector<double>> leakages;  // cell, condition; pW
    for (bool leakage_pass : {true, false}) {
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            const Job& job = jobs[j];
            if (job.leakage != leakage_pass)
                continue;
            fs::path file = results[j].folder / "waves.txt";
            Waveforms waves = read_wrdata(read_text(file), file.string());
            const CellSpec& spec = specs.at(job.deck.cell);
            if (job.leakage) {
                std::vector<double> watts;
                for (std::size_t k = 0; k < spec.states.size(); ++k) {
                    std::vector<double> power(waves.time.size(), 0.0);
                    const auto& supply = waves.column(fmt::format("i(v_dd{})", k));
                    for (std::size_t i = 0; i < power.size(); ++i)
                        power[i] = -job.deck.condition.vdd * supply[i];
                    for (const auto& [pin, bit] : spec.states[k]) {
                        const auto& volts = waves.column(fmt::format("v({}{})", pin, k));
                        const auto& amps = waves.column(fmt::format("i(v_{}{})", pin, k));
                        for (std::size_t i = 0; i < power.size(); ++i)
                            power[i] -= volts[i] * amps[i];
                    }
                    double span = waves.time.back() - waves.time.front();
                    watts.push_back(integral(waves.time, power, waves.time.front(), waves.time.back()) / span * 1e12);
                }
                leakages[{spec.name, job.deck.condition.name()}] = watts;
                continue;
            }
            TableKey key{spec.name, job.deck.related, job.deck.condition.name(), job.deck.early};
            ArcTables& arc_tables = tables[key];
            std::size_t slews = drive(spec, job.deck.related).slews.size();
            arc_tables.rise.resize(slews);
            arc_tables.fall.resize(slews);
            const ArcSpec& arc = arc_of(spec, job.deck.related);
            bool negative = arc.negative;
            std::size_t loads = spec.loads.size();
            auto found_leakage = leakages.find({spec.name, job.deck.condition.name()});
            for (std::size_t k = 0; k < job.text.stimuli.size(); ++k) {
                bool input_rises = k < loads;
                // Energy goes into the late tables only, whose conditions all have leakage runs.
                StaticPower static_power;
                if (found_leakage != leakages.end()) {
                    std::map<std::string, int> before = arc.side, after = arc.side;
                    before[arc.related] = input_rises ? 0 : 1;
                    after[arc.related] = input_rises ? 1 : 0;
                    static_power.before = found_leakage->second.at(state_index(spec, before)) * 1e-12;
                    static_power.after = found_leakage->second.at(state_index(spec, after)) * 1e-12;
                }
                PointResult point;
                try {
                    point = measure_point(waves, spec, job.deck, job.text.stimuli[k], k, thresholds, static_power);
                } catch (const MeasureError& error) {
                    throw MeasureError(fmt::format("{} instance {}: {}", file.string(), k, error.what()));
                }
                bool output_rises = input_rises != negative;
                auto& row = (output_rises ? arc_tables.rise : arc_tables.fall)[job.deck.slew_index];
                row.resize(loads);
                row[k % loads] = point;
            }
        }
    }

    // LIBRARIES
    fs::create_directories(out / "lib");
    std::map<std::string, LibertyCell> typical;
    for (const auto& corner : library_corners()) {
        LibertyLibrary late, early;
        late.name = "fitswing_ls_" + corner.name;
        early.name = late.name + "_early";
        for (auto* library : {&late, &early}) {
            library->vdd = corner.late.vdd;
            library->temperature = corner.late.temperature;
            library->thresholds = thresholds;
        }
        std::string conditions;
        for (const auto& condition : corner.early)
            conditions += (conditions.empty() ? "" : " and ") + fmt::format("{:g} C", condition.temperature);
        late.comment = {
            "Generated by fitswing characterise: ngspice runs on build/extracted/CELL.spice as signoff extract",
            fmt::format("writes it, with the kit's models at {}.", corner_words(corner.late)),
            "Delays at 50 % of VDD. Slews between 45 % and 55 % of VDD, given as 20 % to 80 % equivalents",
            "(slew_derate_from_library 1/6). Arcs start from the DC operating point into the bare index load.",
            "The receivers' A is driven between 0.4 and 0.6 of VDD, its slope set by the same thresholds.",
            "Internal power: rise_power and fall_power each hold half of a rise's and a fall's energy, counted",
            fmt::format("over one {:g} ns bit from the input ramp's start, less the DC power of each state and half",
                        energy_bit_ns),
            "the load's charge times VDD.",
            "No tool may pick these cells for an ordinary net, and each cell says so: a DDCD has a buffer's",
            "function and a receiver a NAND2's, but their levels are not a kit gate's."};
        early.comment = {
            "Generated by fitswing characterise, the early view of " + late.name + " for read_liberty -min.",
            fmt::format("Each delay and slew is the least over {} at {:.2f} V ({}) of the fastest state", conditions,
                        corner.late.vdd, corner.late.process),
            "found by the link bench, the return edge after a single bit sent from the DC operating point",
            fmt::format("(bit {:g} ns), and of the DC operating point, which is faster for a DDCD at heavy loads.",
                        run_up_bit_ns),
            "Power, leakage and capacitance are those of the late view. Thresholds as in the late view.",
            "No tool may pick these cells for an ordinary net."};

        for (const auto& name : cells) {
            const CellSpec& spec = specs.at(name);
            CellView view = build_cell(name, sizes, tech);
            LibertyCell cell;
            cell.name = name;
            cell.area = to_um(view.width) * to_um(view.height);
            cell.output = spec.output;
            cell.function = spec.function;
            cell.max_capacitance = spec.max_capacitance;
            const auto& watts = leakages.at({name, corner.late.name()});
            for (std::size_t k = 0; k < spec.states.size(); ++k) {
                std::string when;
                for (const auto& input : spec.inputs)
                    when += (when.empty() ? "" : "&") + std::string(spec.states[k].at(input.name) ? "" : "!") +
                            input.name;
                cell.leakage.push_back({when, watts[k]});
            }
            LibertyCell early_cell = cell;
            for (const auto& input : spec.inputs) {
                // Charge over swing at the least slew and load, the mean of both edges.
                const ArcTables& arc_tables = tables.at({name, input.name, corner.late.name(), false});
                double swing = (input.high - input.low) * corner.late.vdd;
                double rise = std::fabs(arc_tables.rise.at(0).at(0).input_charge_pc);
                double fall = std::fabs(arc_tables.fall.at(0).at(0).input_charge_pc);
                double capacitance = 0.5 * (rise + fall) / swing;
                cell.inputs.push_back({input.name, capacitance, input.max_transition});
            }
            early_cell.inputs = cell.inputs;
            for (const auto& arc_spec : spec.arcs) {
                const auto& slews = drive(spec, arc_spec.related).slews;
                const ArcTables& late_tables = tables.at({name, arc_spec.related, corner.late.name(), false});
                LibertyArc arc;
                arc.related = arc_spec.related;
                arc.negative = arc_spec.negative;
                arc.cell_rise = table_of(slews, spec.loads, late_tables.rise, &PointResult::delay_ns);
                arc.rise_transition = table_of(slews, spec.loads, late_tables.rise, &PointResult::slew_ns);
                arc.cell_fall = table_of(slews, spec.loads, late_tables.fall, &PointResult::delay_ns);
                arc.fall_transition = table_of(slews, spec.loads, late_tables.fall, &PointResult::slew_ns);
                // An input's gate charge flows back through the supplies on one of its edges, so each entry of
                // a rise and a fall is the mean of the two, whose sum is the cycle's internal energy.
                arc.rise_power = table_of(slews, spec.loads, late_tables.rise, &PointResult::energy_pj);
                arc.fall_power = table_of(slews, spec.loads, late_tables.fall, &PointResult::energy_pj);
                for (std::size_t row = 0; row < slews.size(); ++row)
                    for (std::size_t column = 0; column < spec.loads.size(); ++column) {
                        double mean = 0.5 * (arc.rise_power.values[row][column] + arc.fall_power.values[row][column]);
                        arc.rise_power.values[row][column] = mean;
                        arc.fall_power.values[row][column] = mean;
                    }
                cell.arcs.push_back(arc);

                LibertyArc early_arc = arc;
                std::vector<LibertyTable> cell_rise, rise_transition, cell_fall, fall_transition;
                // The return edge after one bit is the fastest state at light loads, and the DC state can be
                // faster at heavy ones, so the early tables take the least of both.
                for (const auto& condition : corner.early)
                    for (bool run_up : {false, true}) {
                        if (run_up && !spec.run_up)
                            continue;
                        const ArcTables& found = tables.at({name, arc_spec.related, condition.name(), run_up});
                        cell_rise.push_back(table_of(slews, spec.loads, found.rise, &PointResult::delay_ns));
                        rise_transition.push_back(table_of(slews, spec.loads, found.rise, &PointResult::slew_ns));
                        cell_fall.push_back(table_of(slews, spec.loads, found.fall, &PointResult::delay_ns));
                        fall_transition.push_back(table_of(slews, spec.loads, found.fall, &PointResult::slew_ns));
                    }
                early_arc.cell_rise = least_over(cell_rise);
                early_arc.rise_transition = least_over(rise_transition);
                early_arc.cell_fall = least_over(cell_fall);
                early_arc.fall_transition = least_over(fall_transition);
                early_cell.arcs.push_back(early_arc);
            }
            late.cells.push_back(cell);
            early.cells.push_back(early_cell);
            if (corner.name == "typ_1p20V_25C")
                typical[name] = cell;
        }
        write_text(out / "lib" / (late.name + ".lib"), liberty_text(late));
        write_text(out / "lib" / (early.name + ".lib"), liberty_text(early));
        std::cout << fmt::format("characterise: wrote {} and {}\n", (out / "lib" / (late.name + ".lib")).string(),
                                 (out / "lib" / (early.name + ".lib")).string());
    }

    // VERILOG
    // Each specify delay is the typical late table's entry at the middle of its index.
    fs::create_directories(out / "verilog");
    for (const auto& name : cells) {
        CellView view = build_cell(name, sizes, tech);
        std::vector<SpecifyPath> paths;
        for (const auto& arc : typical.at(name).arcs) {
            std::size_t row = arc.cell_rise.slews.size() / 2, column = arc.cell_rise.loads.size() / 2;
            paths.push_back({arc.related, specs.at(name).output, arc.cell_rise.values[row][column],
                             arc.cell_fall.values[row][column]});
        }
        write_text(out / "verilog" / (name + ".v"), verilog_model(view, paths));
    }
}

}  // namespace fitswing
