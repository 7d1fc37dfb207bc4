// Process kit: corners, model files, Liberty header and LEF
#pragma once

#include "util.hpp"

namespace etch {

struct Corner {
    std::string name;     // tt
    std::string liberty;  // tt_025C_1v80
    std::string process;  // section of the combined model library
    double vdd = 0;
    double temp = 0;
};

struct Kit {
    fs::path config;  // config/kit.toml
    fs::path pdk_root;
    std::string pdk;
    std::string library;
    fs::path models;       // combined model library
    std::string extract_config;
    std::map<std::string, Corner> corners;
    std::map<std::string, std::string> supplies;  // port -> power, ground, nwell, pwell
    std::vector<std::string> cells;               // the family, by short name
    std::vector<std::string> enables;             // isolation enable pins, SLEEP and SLEEP_B
    // Models whose cards draw their own mismatch, and the parameters drawn; every other model draws one delvto term
    std::map<std::string, std::vector<std::string>> card_mismatch;

    fs::path liberty_path(const Corner& corner) const;
    fs::path lef_path() const;
    const Corner& corner(const std::string& name) const;
    std::string corner_names() const;  // ff, ss and tt
    std::string full_name(const std::string& cell) const { return library + "__" + cell; }
    // Short name of a cell of the family, given short or whole; an unknown cell is an error listing the family
    std::string family_cell(const std::string& name) const;
};

Kit load_kit(const fs::path& config);

// The .param and .include cards of one section of the combined library, with whole paths
std::string model_cards(const Kit& kit, const std::string& section);

// Header of a Liberty file up to its first cell, as simple attributes and the operating conditions
struct LibertyHeader {
    std::map<std::string, std::string> attributes;  // name -> value as written
    std::vector<std::string> voltage_maps;          // voltage_map(...) lines
    std::string operating_conditions;               // the group, as written
    double attribute(const std::string& name) const;
};
LibertyHeader read_liberty_header(const fs::path& path);
// The same from the file's text, which the liberty stage reads once a corner for the header and every cell
LibertyHeader liberty_header_from_text(const std::string& text, const fs::path& path);

// Cell area from the kit's LEF (SIZE w BY h), in square micrometres
double lef_area(const fs::path& lef, const std::string& macro);

}  // namespace etch
