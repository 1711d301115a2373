#include "simulation/runner.hpp"
#include "files/files.hpp"
#include "simulation/process.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <fstream>
#include <mutex>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

#include <fmt/format.h>

namespace fitswing {

namespace fs = std::filesystem;

namespace {

const std::string kit = "ihp-sg13g2";

fs::path kit_ngspice(const RunPlaces& places) { return places.pdk_root / kit / "libs.tech" / "ngspice"; }

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

std::string trimmed(const std::string& text) {
    auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos)
        return "";
    return text.substr(begin, text.find_last_not_of(" \t\r") - begin + 1);
}

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

bool is_name(const std::string& text) {
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_'))
        return false;
    return std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

// DECK TEXT

// $NAME, where no letter, digit or _ follows, and ${NAME}, as the sign-off tool reads $ROOT and $PDK_ROOT.
std::string with_variable(const std::string& text, const std::string& name, const std::string& value) {
    const std::string plain = "$" + name;
    const std::string braced = "${" + name + "}";
    std::string result;
    std::size_t i = 0;
    while (i < text.size()) {
        if (text.compare(i, braced.size(), braced) == 0) {
            result += value;
            i += braced.size();
            continue;
        }
        if (text.compare(i, plain.size(), plain) == 0) {
            std::size_t after = i + plain.size();
            bool word_follows = after < text.size() &&
                                (std::isalnum(static_cast<unsigned char>(text[after])) || text[after] == '_');
            if (!word_follows) {
                result += value;
                i = after;
                continue;
            }
        }
        result += text[i++];
    }
    return result;
}

bool is_card(const std::string& line, const std::string& card) {
    std::string word = lower(trimmed(line));
    if (word.compare(0, card.size(), card) != 0)
        return false;
    return word.size() == card.size() || word[card.size()] == ' ' || word[card.size()] == '\t';
}

std::vector<std::string> parameter_lines(const RunRequest& request) {
    std::vector<std::string> lines{fmt::format(".param vdd={}", request.corner.vdd)};
    for (const auto& [name, value] : request.parameters)
        lines.push_back(fmt::format(".param {}={}", name, value));
    return lines;
}

// LOG CHECKS

struct LogLine {
    int number = 0;
    std::string text;
};

// The first line that makes a run void. Two kinds of line that a good run prints hold one of the words and
// are let pass: the deck's title, which ngspice repeats in lower case after "Circuit:" and above each printed
// table, and "Truncation error correction:", a heading in the listing of the option command.
std::optional<LogLine> void_line(const std::string& log, const std::string& title) {
    static const std::vector<std::string> words = {"aborted", "timestep too small", "error", "no such command"};
    std::string quiet_title = lower(trimmed(title));
    int number = 0;
    for (const auto& line : split_lines(log)) {
        ++number;
        std::string text = trimmed(line);
        std::string folded = lower(text);
        if (!quiet_title.empty() && (folded == quiet_title || folded == "circuit: " + quiet_title))
            continue;
        if (text == "Truncation error correction:")
            continue;
        for (const auto& word : words)
            if (folded.find(word) != std::string::npos)
                return LogLine{number, text};
    }
    return std::nullopt;
}

// The temperatures that ngspice reports for each analysis, in C.
std::set<double> analysis_temperatures(const std::string& log) {
    static const std::string mark = "Doing analysis at TEMP = ";
    std::set<double> temperatures;
    for (const auto& line : split_lines(log)) {
        auto at = line.find(mark);
        if (at != std::string::npos)
            temperatures.insert(std::round(std::strtod(line.c_str() + at + mark.size(), nullptr) * 1000.0) / 1000.0);
    }
    return temperatures;
}

std::string last_line(const fs::path& path) {
    std::string last;
    for (const auto& line : split_lines(read_text(path)))
        if (!trimmed(line).empty())
            last = trimmed(line);
    return last;
}

std::string folder_name(const RunRequest& request) {
    std::string name = request.label.empty() ? request.deck.stem().string() : request.label;
    for (char& c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '+' || c == '-'))
            c = '_';
    if (name.empty() || name == "." || name == "..")
        name = "_";
    return name;
}

}  // namespace

// CORNERS

const std::vector<Corner>& sign_off_corners() {
    static const std::vector<Corner> corners = {{"typ_1p20V_25C", "tt", 1.20, 25.0},
                                                {"slow_1p08V_125C", "ss", 1.08, 125.0},
                                                {"fast_1p32V_m40C", "ff", 1.32, -40.0},
                                                {"slow_1p08V_m40C", "ss", 1.08, -40.0}};
    return corners;
}

Corner named_corner(const std::string& name) {
    const auto& corners = sign_off_corners();
    for (std::size_t i = 0; i < 3; ++i)
        if (name == corners[i].process)
            return corners[i];
    std::string names = "tt, ss, ff";
    for (const auto& corner : corners) {
        if (name == corner.name)
            return corner;
        names += ", " + corner.name;
    }
    throw std::invalid_argument(fmt::format("unknown corner '{}'; the corners are {}", name, names));
}

// PLACES AND ERRORS

RunPlaces run_places() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw std::invalid_argument("PDK_ROOT is not set; it must name the folder that holds " + kit);
    RunPlaces places{root, fs::current_path()};
    fs::path init = kit_ngspice(places) / ".spiceinit";
    if (!fs::is_regular_file(init))
        throw std::invalid_argument(
            fmt::format("PDK_ROOT={} holds no {} kit: {} is missing", root, kit, init.string()));
    return places;
}

namespace {

std::string void_runs_text(const std::vector<VoidRun>& runs, std::size_t not_started) {
    std::string text;
    for (const auto& run : runs)
        text += fmt::format("{}{}: void run: {}; see {}", text.empty() ? "" : "\n", run.deck, run.reason,
                            run.log.string());
    if (not_started > 0)
        text += fmt::format("\n{} more run{} not started after the void run", not_started,
                            not_started == 1 ? " was" : "s were");
    return text;
}

}  // namespace

RunError::RunError(std::vector<VoidRun> runs, std::size_t not_started)
    : std::runtime_error(void_runs_text(runs, not_started)), runs_(std::move(runs)) {}

// DECK ASSEMBLY

std::string assemble_deck(const std::string& deck_text, const RunRequest& request, const RunPlaces& places) {
    // Kit cells such as the source gate of the link come from the kit's own SPICE library, which a deck
    // includes through $PDK_ROOT.
    std::string expanded = with_variable(deck_text, "ROOT", places.project_root.string());
    expanded = with_variable(expanded, "PDK_ROOT", places.pdk_root.string());
    std::vector<std::string> lines = split_lines(expanded);
    if (lines.empty())
        throw std::invalid_argument(fmt::format("deck {} is empty", request.deck.string()));

    // HEADER
    fs::path models = kit_ngspice(places) / "models";
    std::vector<std::string> text{lines[0]};
    std::string mismatch = request.mismatch_seed > 0 ? "_mismatch" : "";
    text.push_back(fmt::format(".lib {} mos_{}{}", (models / "cornerMOSlv.lib").string(), request.corner.process,
                               mismatch));
    text.push_back(fmt::format(".lib {} res_typ{}", (models / "cornerRES.lib").string(), mismatch));
    text.push_back(fmt::format(".lib {} cap_typ{}", (models / "cornerCAP.lib").string(), mismatch));
    text.push_back(fmt::format(".option seed={}", std::max(1, request.mismatch_seed)));
    text.push_back(".options num_threads=1");
    text.push_back(fmt::format(".temp {}", request.corner.temperature));
    for (const auto& line : parameter_lines(request))
        text.push_back(line);
    for (const auto& netlist : request.netlists)
        text.push_back(fmt::format(".include \"{}\"", fs::absolute(netlist).string()));

    // BODY
    // The kit's models come from the header alone, so the deck's own .lib lines go, with their continuations.
    std::vector<std::string> body;
    bool dropping = false;
    for (std::size_t i = 1; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        bool continuation = !trimmed(line).empty() && trimmed(line)[0] == '+';
        if (dropping && continuation)
            continue;
        dropping = is_card(line, ".lib");
        if (!dropping)
            body.push_back(line);
    }
    auto end = std::find_if(body.rbegin(), body.rend(), [](const std::string& line) {
        return lower(trimmed(line)) == ".end";
    });
    std::size_t before_end = end == body.rend() ? body.size() : static_cast<std::size_t>(body.rend() - end) - 1;
    text.insert(text.end(), body.begin(), body.begin() + static_cast<std::ptrdiff_t>(before_end));

    // CORNER AND PARAMETERS AGAIN
    text.push_back("* The last .param of a name wins, so these hold over the deck's own values.");
    for (const auto& line : parameter_lines(request))
        text.push_back(line);
    if (before_end == body.size())
        text.push_back(".end");
    text.insert(text.end(), body.begin() + static_cast<std::ptrdiff_t>(before_end), body.end());

    std::string result;
    for (const auto& line : text)
        result += line + "\n";
    return result;
}

// RUNS

void check_request(const RunRequest& request) {
    if (!fs::is_regular_file(request.deck))
        throw std::invalid_argument(fmt::format("deck {}: no such file", request.deck.string()));
    for (const auto& netlist : request.netlists)
        if (!fs::is_regular_file(netlist))
            throw std::invalid_argument(fmt::format("netlist {}: no such file", netlist.string()));
    const std::string& process = request.corner.process;
    if (process != "tt" && process != "ss" && process != "ff")
        throw std::invalid_argument(fmt::format("corner {}: process '{}' is none of tt, ss, ff",
                                                request.corner.name, process));
    for (const auto& [name, value] : request.parameters) {
        if (!is_name(name))
            throw std::invalid_argument(fmt::format("parameter '{}' is not a SPICE name", name));
        if (lower(name) == "vdd" || lower(name) == "temp")
            throw std::invalid_argument(
                fmt::format("parameter {} is the corner's; give it with --vdd or --temp", name));
        if (trimmed(value).empty() || value.find_first_of("\r\n") != std::string::npos)
            throw std::invalid_argument(fmt::format("parameter {} needs a value on one line", name));
    }
}

RunResult run_deck(const RunRequest& request, const fs::path& run_folder, const RunPlaces& places) {
    const std::string deck = request.deck.string();
    const fs::path folder = fs::absolute(run_folder);
    fs::path log = folder / "run.log";
    auto void_run = [&deck](const std::string& reason, const fs::path& where) {
        return RunError({VoidRun{deck, reason, where}});
    };

    // RUN FOLDER
    std::string assembled = assemble_deck(read_text(request.deck), request, places);
    std::string title = split_lines(assembled).front();
    fs::remove_all(folder);
    fs::create_directories(folder);
    write_text(folder / "run.sp", assembled);
    fs::copy_file(kit_ngspice(places) / ".spiceinit", folder / ".spiceinit");

    // NGSPICE
    // The machine's PDK names another kit, and the kit's .spiceinit finds its OSDI models through PDK.
    std::map<std::string, std::string> changes = {{"PDK", kit},
                                                  {"OMP_NUM_THREADS", "1"},
                                                  {"SPICE_USERINIT_DIR", folder.string()}};
    // stdbuf writes ngspice's output line by line; without it, a message on stderr can land inside a printed
    // figure.
    Ending ending =
        run_program({"stdbuf", "-oL", "ngspice", "-b", "run.sp"}, child_environment(changes), folder, log, log);
    std::string log_text = read_text(log);
    auto complaint = void_line(log_text, title);
    if (!ending.good()) {
        std::string reason = "ngspice " + ending.text();
        if (complaint)
            reason += fmt::format(" after '{}' (run.log line {})", complaint->text, complaint->number);
        throw void_run(reason, log);
    }
    if (complaint)
        throw void_run(fmt::format("ngspice printed '{}' (run.log line {})", complaint->text, complaint->number), log);

    // FIGURES
    FigureReader reader;
    try {
        reader.read(log_text, "run.log");
    } catch (const std::runtime_error& error) {
        throw void_run(error.what(), log);
    }

    // TEMPERATURE
    std::set<double> temperatures = analysis_temperatures(log_text);
    if (temperatures.empty())
        throw void_run("the deck ran no analysis", log);
    if (temperatures.size() == 1 && std::fabs(*temperatures.begin() - request.corner.temperature) > 0.01)
        throw void_run(fmt::format("the deck ran at {} C, not {} C; take out its own .temp", *temperatures.begin(),
                                   request.corner.temperature),
                       log);

    // POST COMMAND
    if (!request.post.empty()) {
        fs::path post_log = folder / "post.log";
        fs::path post_errors = folder / "post.err";
        for (const auto& [name, value] : request.parameters)
            changes["SIGNOFF_" + upper(name)] = value;
        changes["SIGNOFF_DIR"] = folder.string();
        changes["SIGNOFF_VDD"] = fmt::format("{}", request.corner.vdd);
        changes["SIGNOFF_TEMP"] = fmt::format("{}", request.corner.temperature);
        changes["SIGNOFF_CORNER"] = request.corner.name;
        changes["SIGNOFF_PROCESS"] = request.corner.process;
        Ending post_ending = run_program({"/bin/sh", "-c", request.post}, child_environment(changes),
                                         places.project_root, post_log, post_errors);
        std::string post_text = read_text(post_log);
        if (!post_ending.good()) {
            std::string said = last_line(post_errors);
            throw void_run(fmt::format("the post command {}{}", post_ending.text(),
                                       said.empty() ? "" : " (" + said + ")"),
                           post_log);
        }
        if (auto post_complaint = void_line(post_text, ""))
            throw void_run(fmt::format("the post command printed '{}' (post.log line {})", post_complaint->text,
                                       post_complaint->number),
                           post_log);
        try {
            reader.read(post_text, "post.log");
        } catch (const std::runtime_error& error) {
            throw void_run(error.what(), post_log);
        }
        log_text += post_text;
    }

    // COMPLETION
    Figures figures = reader.figures();
    auto complete = figures.find("complete");
    if (complete == figures.end())
        throw void_run(request.post.empty() ? "no completion figure 'complete' in run.log"
                                            : "no completion figure 'complete' in run.log or post.log",
                       log);
    if (complete->second != 1.0)
        throw void_run(fmt::format("complete = {}, not 1", complete->second), log);

    return RunResult{figures, folder, log_text};
}

// POOL

void run_pool(std::size_t count, int workers, const std::function<bool(std::size_t index, int worker)>& task) {
    if (workers < 1)
        throw std::invalid_argument(fmt::format("{} workers: at least one is needed", workers));
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stopped{false};
    std::mutex failure_lock;
    std::exception_ptr failure;

    auto work = [&](int worker) {
        while (!stopped) {
            std::size_t index = next++;
            if (index >= count)
                return;
            bool go_on = false;
            try {
                go_on = task(index, worker);
            } catch (...) {
                std::lock_guard<std::mutex> hold(failure_lock);
                if (!failure)
                    failure = std::current_exception();
            }
            if (!go_on)
                stopped = true;
        }
    };

    std::vector<std::thread> threads;
    int used = static_cast<int>(std::min<std::size_t>(static_cast<std::size_t>(workers), count));
    try {
        for (int worker = 0; worker < used; ++worker)
            threads.emplace_back(work, worker);
    } catch (...) {
        stopped = true;
        for (auto& thread : threads)
            thread.join();
        throw;
    }
    for (auto& thread : threads)
        thread.join();
    if (failure)
        std::rethrow_exception(failure);
}

std::vector<RunResult> run_all(const std::vector<RunRequest>& requests, const fs::path& out, int jobs,
                               const RunPlaces& places) {
    if (jobs < 1)
        throw std::invalid_argument(fmt::format("--jobs {}: at least one worker is needed", jobs));
    for (const auto& request : requests)
        check_request(request);

    fs::path base = fs::absolute(out);
    std::vector<std::optional<RunResult>> results(requests.size());
    std::vector<std::optional<VoidRun>> voids(requests.size());
    run_pool(requests.size(), jobs, [&](std::size_t index, int worker) {
        const RunRequest& request = requests[index];
        fs::path folder = base / folder_name(request) / fmt::format("worker{}", worker + 1);
        try {
            results[index] = run_deck(request, folder, places);
            return true;
        } catch (const RunError& error) {
            voids[index] = error.runs().front();
        } catch (const std::exception& error) {
            voids[index] = VoidRun{request.deck.string(), error.what(), folder / "run.log"};
        }
        return false;
    });

    std::vector<VoidRun> void_runs;
    std::size_t not_started = 0;
    for (std::size_t i = 0; i < requests.size(); ++i) {
        if (voids[i])
            void_runs.push_back(*voids[i]);
        else if (!results[i])
            ++not_started;
    }
    if (!void_runs.empty())
        throw RunError(void_runs, not_started);

    std::vector<RunResult> finished;
    for (auto& result : results)
        finished.push_back(std::move(*result));
    return finished;
}

}  // namespace fitswing
