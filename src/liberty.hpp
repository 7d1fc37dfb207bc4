// Liberty writer
#pragma once

#include "scope.hpp"

namespace etch {

// Library time and capacitance units in seconds and farads, from "1ns" and "(1, pf)"
double time_unit_seconds(const std::string& text);
double cap_unit_farads(const std::string& text);

// Cells left out of the written library: rows NAME:liberty:CELL/CORNER/present of signoff/pending
bool withheld(const fs::path& pending, const std::string& full_cell, const std::string& corner);
std::optional<PendingRow> withholding_row(const fs::path& pending, const std::string& full_cell, const std::string& corner);

// build/lib/CORNER/CELL.lib, or build/withheld/CORNER/CELL.lib for a withheld cell
std::string liberty_path(const Context& context, const std::string& cell, const std::string& corner);
// build/study/PROFILE/CORNER/CELL.lib: a study profile's sigma beside the same mean tables, never in build/lib
fs::path study_liberty_path(const Context& context, const Profile& profile, const std::string& cell, const std::string& corner);
void stage_liberty(Context& context);

}  // namespace etch
