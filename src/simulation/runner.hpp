#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "simulation/figures.hpp"

namespace fitswing {

struct Corner {
    std::string name;
    std::string process;       // tt, ss or ff
    double vdd = 0.0;          // V
    double temperature = 0.0;  // C
};

// The sign-off corners, in the order of signoff/fitswing.limits.toml and then the cold slow corner.
const std::vector<Corner>& sign_off_corners();
// A sign-off corner by name; tt, ss and ff alone stand for the first three. Throws for any other name.
Corner named_corner(const std::string& name);

struct RunRequest {
    std::filesystem::path deck;
    Corner corner;
    std::map<std::string, std::string> parameters;  // name to value text, written as .param lines
    std::vector<std::filesystem::path> netlists;    // included after the header
    std::string post;                               // shell command after ngspice; none when empty
    std::string label;                              // names the run folder; the deck's stem when empty
    int mismatch_seed = 0;                          // above 0: one sample of the kit's mismatch models
};

struct RunResult {
    Figures figures;
    std::filesystem::path folder;
    std::string log;  // run.log, followed by post.log when there is a post command
};

// Where the kit and the project are.
struct RunPlaces {
    std::filesystem::path pdk_root;
    std::filesystem::path project_root;
};

// PDK_ROOT and the current folder. Throws when PDK_ROOT is unset or holds no ihp-sg13g2.
RunPlaces run_places();

struct VoidRun {
    std::string deck;
    std::string reason;
    std::filesystem::path log;
};

// One or more void runs: their figures must not be used.
class RunError : public std::runtime_error {
public:
    explicit RunError(std::vector<VoidRun> runs, std::size_t not_started = 0);
    const std::vector<VoidRun>& runs() const { return runs_; }

private:
    std::vector<VoidRun> runs_;
};

// The deck that ngspice runs: the deck's title, the kit's models and the corner, the parameters, the netlists,
// the deck's body without its own .lib lines and with $ROOT as the project root, and then the corner's vdd and
// the parameters again, so that they win over the deck's own values.
std::string assemble_deck(const std::string& deck_text, const RunRequest& request, const RunPlaces& places);

// Throws std::invalid_argument for a missing deck or netlist, an unknown process or a bad parameter.
void check_request(const RunRequest& request);

// Runs one request in the folder, which it empties first. Throws RunError for a void run.
RunResult run_deck(const RunRequest& request, const std::filesystem::path& folder, const RunPlaces& places);

// Checks every request, then runs them on jobs workers, each in its own folder <out>/<label>/worker<N>, and
// returns the results in the order of the requests. After a void run no other run is started, so that its
// folder is kept; the RunError then names every void run.
std::vector<RunResult> run_all(const std::vector<RunRequest>& requests, const std::filesystem::path& out, int jobs,
                               const RunPlaces& places);

// Calls task(index, worker) for every index below count on up to workers threads; a worker runs one task at a
// time and takes the next free index when done. No index is handed out after a task returns false. The first
// exception of a task is thrown again once every thread has ended.
void run_pool(std::size_t count, int workers, const std::function<bool(std::size_t index, int worker)>& task);

}  // namespace fitswing
