#pragma once

#include <filesystem>
#include <string>

#include <toml++/toml.hpp>

namespace fitswing {

// Whole files as bytes; both throw std::runtime_error naming the path.
std::string read_text(const std::filesystem::path& path);
void write_text(const std::filesystem::path& path, const std::string& text);

// Parses a TOML file. Throws std::runtime_error "KIND PATH: no such file" or "KIND PATH: line L, column C: ...".
toml::table read_toml(const std::string& path, const std::string& kind);

}  // namespace fitswing
