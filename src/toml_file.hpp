// TOML files with located errors
#pragma once

#include "util.hpp"

#include <toml++/toml.hpp>

namespace etch {

// TOML file, or an error that names it (FILE:LINE:COLUMN for a parse error)
toml::table read_toml(const fs::path& path);

}  // namespace etch
