// Shared helpers
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace etch {

namespace fs = std::filesystem;
using json = nlohmann::json;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string read_text(const fs::path& path);
void write_atomic(const fs::path& path, const std::string& text);
json read_json(const fs::path& path);
void write_json(const fs::path& path, const json& value);

std::string sha256_hex(const std::string& bytes);
std::string lower(std::string text);
// Names as "a, b and c", or "none"
std::string listing(const std::vector<std::string>& names);
std::string trim(const std::string& text);
std::vector<std::string> split_words(const std::string& line);
bool starts_with(const std::string& text, const std::string& prefix);

// Whole-token number parse; throws on trailing text, empty input or a non-finite value
double parse_number(const std::string& text, const std::string& what);
// SPICE number with scale suffix (f p n u m k meg g t), as in w=0.42 or 5f
double parse_spice_number(const std::string& text, const std::string& what);

std::string format_g(double value, int digits = 10);
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values);

// Command output and exit status; the command runs under /bin/sh
struct CommandResult {
    int status = -1;
    std::string output;
};
CommandResult run_command(const std::string& command);

// Short commit of the working tree for reports, marked when tracked files differ from it
std::string source_commit();

}  // namespace etch
