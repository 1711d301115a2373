#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace fitswing {

// The environment of this process with the given variables set or replaced.
std::vector<std::string> child_environment(const std::map<std::string, std::string>& changes);

struct Ending {
    int status = 0;  // the exit status, when no signal ended the program
    int signal = 0;

    bool good() const { return status == 0 && signal == 0; }
    std::string text() const;
};

// Runs a program in the folder with stdin from /dev/null and waits for it. output and errors may be the same
// file. Throws std::runtime_error when the program cannot be started.
Ending run_program(std::vector<std::string> arguments, std::vector<std::string> environment,
                   const std::filesystem::path& folder, const std::filesystem::path& output,
                   const std::filesystem::path& errors);

}  // namespace fitswing
