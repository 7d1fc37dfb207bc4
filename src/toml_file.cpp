// TOML files with located errors
#include "toml_file.hpp"

namespace etch {

toml::table read_toml(const fs::path& path) {
    if (!fs::exists(path)) throw Error(path.string() + " does not exist");
    if (!fs::is_regular_file(path)) throw Error(path.string() + " is not a file");
    try {
        return toml::parse_file(path.string());
    } catch (const toml::parse_error& failure) {
        const auto& begin = failure.source().begin;
        throw Error(path.string() + ":" + std::to_string(begin.line) + ":" + std::to_string(begin.column) + ": " +
                    std::string(failure.description()));
    }
}

}  // namespace etch
