#include "sizing/loop.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "cells/library.hpp"
#include "cells/sizes.hpp"
#include "files/files.hpp"
#include "sizing/extraction.hpp"
#include "sizing/grid.hpp"
#include "technology/technology.hpp"

namespace fitswing {

namespace fs = std::filesystem;

namespace {

const std::string driver_cell = "fitswing_ddcd_4";
const std::string receiver_cell = "fitswing_rxen_1";
const std::string objective_corner = "typ_1p20V_25C";
constexpr double zero_bound_scale = 0.1;  // V, the scale of a row whose bound is 0

[[noreturn]] void fail(const std::string& path, const std::string& what) {
    throw std::runtime_error(fmt::format("limits file {}: {}", path, what));
}

std::vector<double> numbers(const std::string& path, const std::string& where, const toml::node* node) {
    const auto* list = node ? node->as_array() : nullptr;
    if (!list || list->empty())
        fail(path, where + " must be a list of numbers");
    std::vector<double> values;
    for (const auto& item : *list) {
        auto value = item.value<double>();
        if (!value)
            fail(path, where + " holds a value that is not a number");
        values.push_back(*value);
    }
    return values;
}

std::function<std::optional<double>(const Figures&)> figure(const std::string& name) {
    return [name](const Figures& figures) -> std::optional<double> {
        auto found = figures.find(name);
        if (found == figures.end())
            return std::nullopt;
        return found->second;
    };
}

std::optional<double> worse_delay(const Figures& figures) {
    auto data = figures.find("delay_ns");
    auto idle = figures.find("delay_idle_ns");
    if (data == figures.end() || idle == figures.end())
        return std::nullopt;
    return std::max(data->second, idle->second);
}

std::optional<double> energy_delay(const Figures& figures) {
    auto energy = figures.find("energy_bit_pj");
    auto delay = worse_delay(figures);
    if (energy == figures.end() || !delay)
        return std::nullopt;
    return energy->second * *delay;
}

std::string um(Coord nm) { return fmt::format("{:g}", to_um(nm)); }

std::string knob_value(const Knob& knob, int position) {
    Coord value = knob.values.at(static_cast<std::size_t>(position));
    return knob.part == Part::fingers ? fmt::format("{}", value) : um(value);
}

std::string point_text(const Grid& grid, const GridPoint& point) {
    std::string text;
    for (std::size_t k = 0; k < point.size(); ++k)
        text += fmt::format("{}{}={}", k ? " " : "", grid.knobs[k].label(), knob_value(grid.knobs[k], point[k]));
    return text;
}

std::string today() {
    std::time_t now = std::time(nullptr);
    std::tm parts{};
    gmtime_r(&now, &parts);
    char text[16];
    std::strftime(text, sizeof text, "%Y-%m-%d", &parts);
    return text;
}

// The cell's table in the sizes file's form, after one comment line.
std::string sizes_block(const std::string& cell, const CellSizes& sizes, const std::string& comment) {
    std::string text = fmt::format("# {}\n[{}]\nfamily = \"{}\"\ndrive = {}\n[{}.devices]\n", comment, cell,
                                   sizes.family, sizes.drive, cell);
    for (const auto& [name, size] : sizes.devices)
        text += fmt::format("{} = {{ w = {}, l = {}, nf = {} }}\n", name, um(size.width), um(size.length),
                            size.fingers);
    return text;
}

// The sizes file with the cell's table and the comment lines just above it replaced by block.
std::string spliced_sizes(const std::string& text, const std::string& cell, const std::string& block) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);

    std::size_t begin = lines.size();
    for (std::size_t i = 0; i < lines.size(); ++i)
        if (lines[i] == "[" + cell + "]")
            begin = i;
    if (begin == lines.size())
        throw std::runtime_error("the sizes file has no line [" + cell + "]");
    std::size_t end = begin + 1;
    while (end < lines.size() && !(lines[end].rfind("[", 0) == 0 && lines[end].rfind("[" + cell + ".", 0) != 0) &&
           lines[end].rfind("#", 0) != 0)
        ++end;
    while (begin > 0 && lines[begin - 1].rfind("#", 0) == 0)
        --begin;
    while (end > begin + 1 && lines[end - 1].empty())
        --end;

    std::string result;
    for (std::size_t i = 0; i < begin; ++i)
        result += lines[i] + "\n";
    result += block;
    for (std::size_t i = end; i < lines.size(); ++i)
        result += lines[i] + "\n";
    return result;
}

}  // namespace

std::string Condition::label() const {
    if (bench != "link")
        return fmt::format("{}_{}_{:g}C", bench, corner.process, corner.temperature);
    std::string line = line_um < 0 ? "pi3" : fmt::format("{:g}um", line_um);
    return fmt::format("{}_{:g}C_{}", corner.process, corner.temperature, line);
}

LinkRows read_link_rows(const std::string& path) {
    toml::table root = read_toml(path, "limits file");

    // CORNERS
    std::vector<Corner> corners;
    const auto* corner_list = root["corner"].as_array();
    if (!corner_list || corner_list->empty())
        fail(path, "no [[corner]]");
    for (const auto& node : *corner_list) {
        const auto* table = node.as_table();
        auto name = table ? (*table)["name"].value<std::string>() : std::nullopt;
        auto process = table ? (*table)["process"].value<std::string>() : std::nullopt;
        auto vdd = table ? (*table)["vdd"].value<double>() : std::nullopt;
        auto temperature = table ? (*table)["temp"].value<double>() : std::nullopt;
        if (!name || !process || !vdd || !temperature)
            fail(path, "a [[corner]] lacks its name, process, vdd or temp");
        corners.push_back(Corner{*name, *process, *vdd, *temperature});
    }

    // ROWS
    using Key = std::tuple<std::string, std::size_t, double, double>;  // bench, corner, temperature, line
    std::map<Key, std::size_t> keys;
    std::vector<std::pair<std::string, std::vector<Key>>> row_keys;
    LinkRows rows;
    const auto* spec_list = root["spec"].as_array();
    if (!spec_list || spec_list->empty())
        fail(path, "no [[spec]]");
    for (const auto& node : *spec_list) {
        const auto* table = node.as_table();
        auto name = table ? (*table)["name"].value<std::string>() : std::nullopt;
        auto figure_name = table ? (*table)["figure"].value<std::string>() : std::nullopt;
        if (!name || !figure_name)
            fail(path, "a [[spec]] lacks its name or figure");
        std::string bench = figure_name->substr(0, figure_name->find('.'));
        if (bench != "link" && bench != "input") {
            if (*figure_name == "rx.trip_v") {
                rows.trip_min = (*table)["min"].value<double>();
                rows.trip_max = (*table)["max"].value<double>();
            }
            rows.skipped.push_back(*name);
            continue;
        }

        Bound bound;
        bound.name = *name;
        bound.value = figure(figure_name->substr(bench.size() + 1));
        bound.min = (*table)["min"].value<double>();
        bound.max = (*table)["max"].value<double>();
        if (!bound.min && !bound.max)
            fail(path, *name + " has neither min nor max");
        double size = std::max(bound.min ? std::fabs(*bound.min) : 0.0, bound.max ? std::fabs(*bound.max) : 0.0);
        bound.scale = size > 0.0 ? size : zero_bound_scale;

        // The input bench has no line, so its rows run once a temperature.
        const auto* at = (*table)["at"].as_table();
        std::vector<double> lines{0.0};
        if (bench == "link") {
            if (!at || !at->get("line_um"))
                fail(path, *name + ": a link row needs at.line_um");
            lines = numbers(path, *name + ".at.line_um", at->get("line_um"));
        } else if (at && at->get("line_um")) {
            fail(path, *name + ": the input bench has no line, so its row takes no at.line_um");
        }
        std::optional<std::vector<double>> temperatures;
        if (at && at->get("temp"))
            temperatures = numbers(path, *name + ".at.temp", at->get("temp"));

        std::vector<std::size_t> chosen;
        if (const auto* named = (*table)["corners"].as_array()) {
            for (const auto& item : *named) {
                auto corner_name = item.value<std::string>();
                auto found = std::find_if(corners.begin(), corners.end(),
                                          [&](const Corner& corner) { return corner_name && corner.name == *corner_name; });
                if (found == corners.end())
                    fail(path, *name + " names a corner that no [[corner]] defines");
                chosen.push_back(static_cast<std::size_t>(found - corners.begin()));
            }
        } else {
            for (std::size_t c = 0; c < corners.size(); ++c)
                chosen.push_back(c);
        }

        std::vector<Key> wanted;
        for (auto c : chosen)
            for (double temperature : temperatures ? *temperatures : std::vector<double>{corners[c].temperature})
                for (double line : lines)
                    wanted.emplace_back(bench, c, temperature, line);
        for (const auto& key : wanted)
            keys[key] = 0;
        row_keys.emplace_back(*name, wanted);
        rows.bounds.push_back(bound);
    }
    if (rows.bounds.empty())
        fail(path, "no row reads a figure of the link bench");

    // CONDITIONS
    auto objective = std::find_if(corners.begin(), corners.end(),
                                  [](const Corner& corner) { return corner.name == objective_corner; });
    if (objective == corners.end())
        fail(path, "no [[corner]] " + objective_corner + ", the corner of the objective");
    Key objective_key{"link", static_cast<std::size_t>(objective - corners.begin()), 25.0, -1.0};
    keys[objective_key] = 0;
    for (auto& [key, index] : keys) {
        index = rows.conditions.size();
        Corner corner = corners[std::get<1>(key)];
        corner.temperature = std::get<2>(key);
        rows.conditions.push_back(Condition{corner, std::get<3>(key), std::get<0>(key)});
    }
    for (std::size_t b = 0; b < rows.bounds.size(); ++b)
        for (const auto& key : row_keys[b].second)
            rows.bounds[b].conditions.push_back(keys.at(key));
    rows.objective_condition = keys.at(objective_key);
    return rows;
}

Bound trip_centre_bound(std::size_t condition) {
    Bound bound;
    bound.name = "trip_centre";
    bound.value = [](const Figures& figures) -> std::optional<double> {
        auto trip = figures.find("trip_v");
        auto low = figures.find("low_level_v");
        auto high = figures.find("high_level_v");
        if (trip == figures.end() || low == figures.end() || high == figures.end())
            return std::nullopt;
        return trip->second - 0.5 * (low->second + high->second);
    };
    bound.min = -trip_centre_v;
    bound.max = trip_centre_v;
    bound.scale = zero_bound_scale;
    bound.conditions.push_back(condition);
    return bound;
}

std::vector<Bound> offset_bounds(std::size_t condition, std::optional<double> min, std::optional<double> max) {
    std::vector<Bound> bounds;
    if (min) {
        Bound low;
        low.name = "rx_offset_low";
        low.value = figure("offset_low_v");
        low.min = *min;
        low.scale = zero_bound_scale;
        low.conditions.push_back(condition);
        bounds.push_back(low);
    }
    if (max) {
        Bound high;
        high.name = "rx_offset_high";
        high.value = figure("offset_high_v");
        high.max = *max;
        high.scale = zero_bound_scale;
        high.conditions.push_back(condition);
        bounds.push_back(high);
    }
    return bounds;
}

std::pair<double, double> three_sigma(const std::vector<double>& values) {
    if (values.size() < 2)
        throw std::invalid_argument("three sigma needs at least two values");
    double mean = 0.0;
    for (double value : values)
        mean += value;
    mean /= static_cast<double>(values.size());
    double squares = 0.0;
    for (double value : values)
        squares += (value - mean) * (value - mean);
    double sigma = std::sqrt(squares / static_cast<double>(values.size() - 1));
    return {mean - 3.0 * sigma, mean + 3.0 * sigma};
}

SearchResult size_cell(const SizingOptions& options) {
    // INPUTS
    if (options.cell != driver_cell && options.cell != receiver_cell)
        throw std::invalid_argument(fmt::format("the link bench sizes only {} and {}, not {}", driver_cell,
                                                receiver_cell, options.cell));
    if (options.evaluations && *options.evaluations < 1)
        throw std::invalid_argument(
            fmt::format("--evaluations {}: the search needs at least one evaluation", *options.evaluations));
    if (options.jobs < 1)
        throw std::invalid_argument(fmt::format("--jobs {}: at least one worker is needed", options.jobs));
    Sizes sizes = read_sizes(options.sizes);
    if (sizes.count(options.cell) == 0 || sizes.count(driver_cell) == 0 || sizes.count(receiver_cell) == 0)
        throw std::runtime_error(fmt::format("sizes file {}: both {} and {} need sizes", options.sizes, driver_cell,
                                             receiver_cell));
    Grid grid = read_grid(options.grid, options.cell);
    GridPoint start = start_point(grid, sizes.at(options.cell));
    LinkRows rows = read_link_rows(options.limits);
    const Technology& tech = technology("ihp-sg13g2");
    RunPlaces places = run_places();

    Problem problem;
    problem.condition_count = rows.conditions.size();
    problem.bounds = rows.bounds;
    problem.objective_condition = rows.objective_condition;
    bool driver = options.cell == driver_cell;
    problem.objective = driver ? energy_delay : worse_delay;
    if (!driver) {
        problem.bounds.push_back(trip_centre_bound(rows.objective_condition));
        for (const auto& bound : offset_bounds(rows.objective_condition, rows.trip_min, rows.trip_max))
            problem.bounds.push_back(bound);
    }

    auto view_at = [&](const GridPoint& point) {
        Sizes changed = sizes;
        changed[options.cell] = sizes_at(grid, sizes.at(options.cell), point);
        return build_cell(options.cell, changed, tech);
    };
    view_at(start);

    SearchSettings settings;
    for (const auto& knob : grid.knobs) {
        settings.positions.push_back(static_cast<int>(knob.values.size()));
        settings.first_steps.push_back(knob.first_step);
    }
    settings.start = start;
    settings.evaluations = options.evaluations ? *options.evaluations : grid.evaluations;

    // FOLDERS
    fs::path out = fs::absolute(options.out) / options.cell;
    fs::remove_all(out);
    fs::create_directories(out);
    std::string partner = driver ? receiver_cell : driver_cell;
    fs::path partner_netlist = extract_cell(build_cell(partner, sizes, tech), out / "partner", places);

    // EVALUATION
    std::map<GridPoint, fs::path> netlists;
    std::map<GridPoint, std::string> broken;  // points whose extraction failed
    // A finger's width must stay on the 5 nm grid, whichever knob set the width or the fingers.
    auto legal = [&](const GridPoint& point) {
        for (const auto& [name, size] : sizes_at(grid, sizes.at(options.cell), point).devices)
            if (size.width % (5 * size.fingers) != 0)
                return false;
        try {
            view_at(point);
            return true;
        } catch (const std::exception&) {
            return false;
        }
    };
    int batch = 0;
    auto run = [&](const std::vector<std::pair<GridPoint, std::size_t>>& pairs) {
        std::vector<GridPoint> fresh;
        for (const auto& [point, condition] : pairs)
            if (netlists.count(point) == 0 && broken.count(point) == 0 &&
                std::find(fresh.begin(), fresh.end(), point) == fresh.end())
                fresh.push_back(point);
        std::mutex hold;
        std::size_t first = netlists.size() + broken.size();
        run_pool(fresh.size(), options.jobs, [&](std::size_t index, int) {
            fs::path folder = out / "points" / fmt::format("p{:04}", first + index + 1);
            try {
                fs::path netlist = extract_cell(view_at(fresh[index]), folder, places);
                std::lock_guard<std::mutex> lock(hold);
                netlists[fresh[index]] = netlist;
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> lock(hold);
                broken[fresh[index]] = error.what();
            }
            return true;
        });

        std::cout << fmt::format("{}: batch {}, {} new points, {} runs\n", options.cell, ++batch, fresh.size(),
                                 pairs.size())
                  << std::flush;
        std::vector<Outcome> outcomes(pairs.size());
        run_pool(pairs.size(), options.jobs, [&](std::size_t index, int worker) {
            const auto& [point, condition_index] = pairs[index];
            Outcome& outcome = outcomes[index];
            if (broken.count(point)) {
                outcome.voided = true;
                outcome.reason = broken.at(point);
                return true;
            }
            const Condition& condition = rows.conditions[condition_index];
            fs::path own = netlists.at(point);
            fs::path driver_netlist = driver ? own : partner_netlist;
            RunRequest request;
            request.corner = condition.corner;
            if (condition.bench == "input") {
                request.deck = places.project_root / "benches" / "input.sp";
                request.netlists = {driver_netlist};
            } else {
                request.deck = places.project_root / "benches" / "link.sp";
                request.parameters["line_um"] = fmt::format("{:g}", condition.line_um);
                request.netlists = driver ? std::vector<fs::path>{own, partner_netlist}
                                          : std::vector<fs::path>{partner_netlist, own};
                request.post = "python3 benches/post/link.py";
            }
            fs::path folder = out / "workers" / fmt::format("worker{}", worker + 1);
            try {
                outcome.figures = run_deck(request, folder, places).figures;
                if (!driver && condition_index == rows.objective_condition && (rows.trip_min || rows.trip_max)) {
                    // MISMATCH SAMPLES
                    std::vector<double> trips;
                    for (int seed = 1; seed <= offset_samples; ++seed) {
                        RunRequest sample;
                        sample.deck = places.project_root / "benches" / "rx.sp";
                        sample.corner = condition.corner;
                        sample.netlists = {own};
                        sample.post = "python3 benches/post/rx.py";
                        sample.mismatch_seed = seed;
                        Figures figures = run_deck(sample, folder / "sample", places).figures;
                        if (figures.count("trip_v") == 0)
                            throw RunError({VoidRun{sample.deck.string(), "no trip_v", folder / "sample" / "post.log"}});
                        trips.push_back(figures.at("trip_v"));
                    }
                    auto [low, high] = three_sigma(trips);
                    outcome.figures["offset_low_v"] = low;
                    outcome.figures["offset_high_v"] = high;
                }
            } catch (const RunError& error) {
                outcome.voided = true;
                outcome.reason = condition.label() + ": " + error.runs().front().reason;
                fs::path kept = own.parent_path() / (condition.label() + ".log");
                std::error_code ignored;
                fs::copy_file(error.runs().front().log, kept, fs::copy_options::overwrite_existing, ignored);
            }
            return true;
        });
        return outcomes;
    };

    // SEARCH
    auto began = std::chrono::steady_clock::now();
    SearchResult result = pattern_search(problem, settings, run, legal);
    double minutes = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count() / 60.0;

    // LOG
    std::string log = "visit\tsizes\thalvings\tconditions\tvoid\tviolation\tobjective\tmoved\n";
    for (std::size_t i = 0; i < result.visits.size(); ++i) {
        const Visit& visit = result.visits[i];
        log += fmt::format("{}\t{}\t{}\t{}\t{}\t{:.6g}\t{:.6g}\t{}\n", i + 1, point_text(grid, visit.point),
                           visit.halvings, visit.conditions, visit.score.voided ? 1 : 0, visit.score.violation,
                           visit.score.objective, visit.moved ? 1 : 0);
    }
    write_text(out / "log.tsv", log);

    // REPORT
    std::string source = fmt::format("written by `fitswing size {}` on {} after {} evaluations in {:.0f} min",
                                     options.cell, today(), result.evaluations, minutes);
    CellSizes chosen = sizes_at(grid, sizes.at(options.cell), result.best);
    std::ostringstream report;
    report << fmt::format("# {} sizing run\n\nSizes {}. The search {}, and {} points were run.\n\n", options.cell,
                          source, result.converged ? "converged on steps of one grid position" : "spent its count",
                          result.evaluations);
    report << "| knob | start | chosen |\n|---|---|---|\n";
    for (std::size_t k = 0; k < grid.knobs.size(); ++k)
        report << fmt::format("| {} | {} | {} |\n", grid.knobs[k].label(), knob_value(grid.knobs[k], start[k]),
                              knob_value(grid.knobs[k], result.best[k]));
    report << fmt::format("\nObjective at {}: {:.6g}. Violation: {:.6g}.\n\n", rows.conditions[rows.objective_condition].label(),
                          result.score.objective, result.score.violation);
    if (result.misses.empty()) {
        report << "Every bound is met at every condition.\n";
    } else {
        report << "| missed bound | worst value | condition |\n|---|---|---|\n";
        for (const auto& miss : result.misses)
            report << fmt::format("| {} | {} | {} |\n", miss.bound,
                                  miss.value ? fmt::format("{:.4g}", *miss.value) : std::string("not printed"),
                                  rows.conditions[miss.condition].label());
    }
    report << "\n| condition |";
    for (const auto& bound : problem.bounds)
        report << " " << bound.name << " |";
    report << "\n|---|";
    for (std::size_t b = 0; b < problem.bounds.size(); ++b)
        report << "---|";
    report << "\n";
    for (std::size_t c = 0; c < rows.conditions.size(); ++c) {
        report << "| " << rows.conditions[c].label() << " |";
        for (const auto& bound : problem.bounds) {
            bool applies = std::find(bound.conditions.begin(), bound.conditions.end(), c) != bound.conditions.end();
            auto value = bound.value(result.outcomes[c].figures);
            report << " " << (!applies ? std::string("") : value ? fmt::format("{:.4g}", *value) : std::string("lost"))
                   << " |";
        }
        report << "\n";
    }
    if (!rows.skipped.empty()) {
        report << "\nRows of other benches, left to sign-off:";
        for (const auto& name : rows.skipped)
            report << " " << name;
        report << ".";
        if (!driver && (rows.trip_min || rows.trip_max))
            report << fmt::format(" The bounds rx_offset_low and rx_offset_high hold the row on rx.trip_v over {}"
                                  " mismatch samples.",
                                  offset_samples);
        report << "\n";
    }
    write_text(out / "report.md", report.str());

    // SIZES
    std::string spliced = spliced_sizes(read_text(options.sizes), options.cell, sizes_block(options.cell, chosen, source));
    write_text(out / "sizes.toml", spliced);
    if (options.write)
        write_text(options.sizes, spliced);
    return result;
}

}  // namespace fitswing
