#include "files/files.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace fitswing {

std::string read_text(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::filesystem::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

toml::table read_toml(const std::string& path, const std::string& kind) {
    if (!std::filesystem::is_regular_file(path))
        throw std::runtime_error(fmt::format("{} {}: no such file", kind, path));
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        throw std::runtime_error(
            fmt::format("{} {}: line {}, column {}: {}", kind, path, begin.line, begin.column, error.description()));
    }
}

}  // namespace fitswing
