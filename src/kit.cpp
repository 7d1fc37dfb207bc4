// Process kit: corners, model files, Liberty header and LEF
#include "kit.hpp"
#include "netlist.hpp"
#include "toml_file.hpp"

#include <algorithm>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

namespace etch {

fs::path Kit::liberty_path(const Corner& corner) const {
    return pdk_root / pdk / "libs.ref" / library / "lib" / (library + "__" + corner.liberty + ".lib");
}

fs::path Kit::lef_path() const { return pdk_root / pdk / "libs.ref" / library / "lef" / (library + ".lef"); }

const Corner& Kit::corner(const std::string& name) const {
    auto found = corners.find(name);
    if (found == corners.end())
        throw Error("corner " + name + " is not in " + (config.empty() ? std::string("the kit configuration") : config.string()) +
                    ", whose corners are " + corner_names());
    return found->second;
}

std::string Kit::corner_names() const {
    std::vector<std::string> names;
    for (const auto& entry : corners) names.push_back(entry.first);
    return listing(names);
}

std::string Kit::family_cell(const std::string& name) const {
    std::string cell = starts_with(name, library + "__") ? name.substr(library.size() + 2) : name;
    if (std::find(cells.begin(), cells.end(), cell) == cells.end())
        throw Error("unknown cell " + name + ", which is not a cell of the family: " + listing(cells));
    return cell;
}

Kit load_kit(const fs::path& config) {
    toml::table table = read_toml(config);
    static const std::set<std::string> known = {"pdk", "library", "models", "extract_config", "cells", "enables",
                                                "corner", "supplies", "card_mismatch"};
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str()))) throw Error(config.string() + ": unknown key " + std::string(key.str()));
    Kit kit;
    kit.config = config;
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw Error("PDK_ROOT is not set");
    kit.pdk_root = root;
    kit.pdk = table["pdk"].value_or(std::string());
    kit.library = table["library"].value_or(std::string());
    kit.extract_config = table["extract_config"].value_or(std::string("config/extract.toml"));
    if (kit.pdk.empty() || kit.library.empty()) throw Error(config.string() + ": pdk and library are required");
    if (!fs::is_directory(kit.pdk_root / kit.pdk))
        throw Error("kit " + kit.pdk + " is not installed under " + kit.pdk_root.string());
    kit.models = kit.pdk_root / kit.pdk / table["models"].value_or(std::string());
    if (!fs::exists(kit.models)) throw Error("model library " + kit.models.string() + " does not exist");
    auto* corners = table["corner"].as_table();
    if (!corners) throw Error(config.string() + ": no [corner.NAME] tables");
    for (auto& [name, value] : *corners) {
        auto* entry = value.as_table();
        if (!entry) throw Error(config.string() + ": corner." + std::string(name.str()) + " must be a table");
        static const std::set<std::string> corner_keys = {"liberty", "process", "vdd", "temp"};
        for (const auto& [key, item] : *entry)
            if (!corner_keys.count(std::string(key.str())))
                throw Error(config.string() + ": unknown key corner." + std::string(name.str()) + "." + std::string(key.str()));
        Corner corner;
        corner.name = std::string(name.str());
        corner.liberty = (*entry)["liberty"].value_or(std::string());
        corner.process = (*entry)["process"].value_or(std::string());
        corner.vdd = (*entry)["vdd"].value_or(0.0);
        corner.temp = (*entry)["temp"].value_or(-999.0);
        if (corner.liberty.empty() || corner.process.empty() || corner.vdd <= 0 || corner.temp < -273)
            throw Error(config.string() + ": corner " + corner.name + " needs liberty, process, vdd and temp");
        kit.corners[corner.name] = corner;
    }
    // Read a list of names
    auto names = [&](const char* key, const std::string& what) {
        auto* array = table[key].as_array();
        if (!array || array->empty()) throw Error(config.string() + ": " + key + " must list " + what);
        std::vector<std::string> out;
        for (auto& item : *array) {
            auto name = item.value<std::string>();
            if (!name) throw Error(config.string() + ": " + key + " must hold strings");
            out.push_back(*name);
        }
        return out;
    };
    kit.cells = names("cells", "the family's cells");
    kit.enables = names("enables", "the isolation enable pins");
    auto* supplies = table["supplies"].as_table();
    if (!supplies) throw Error(config.string() + ": no [supplies] table");
    for (auto& [port, role] : *supplies) {
        std::string value = role.value_or(std::string());
        if (value != "power" && value != "ground" && value != "nwell" && value != "pwell")
            throw Error(config.string() + ": supply " + std::string(port.str()) + " has role '" + value + "'");
        kit.supplies[std::string(port.str())] = value;
    }

    // Read the models that draw mismatch on their cards
    if (table.contains("card_mismatch")) {
        auto* models = table["card_mismatch"].as_table();
        if (!models) throw Error(config.string() + ": card_mismatch must be a table of models");
        for (auto& [model, value] : *models) {
            std::string name(model.str());
            std::string what = config.string() + ": card_mismatch." + name;
            try {
                model_is_pmos(name);
            } catch (const Error& failure) {
                throw Error(what + ": " + failure.what());
            }
            auto* array = value.as_array();
            if (!array || array->empty()) throw Error(what + " must list the parameters its cards draw");
            std::vector<std::string> parameters;
            for (auto& item : *array) {
                auto parameter = item.value<std::string>();
                if (!parameter || parameter->empty()) throw Error(what + " must hold parameter names");
                std::string lowered = lower(*parameter);
                if (std::find(parameters.begin(), parameters.end(), lowered) != parameters.end())
                    throw Error(what + " names " + *parameter + " twice");
                parameters.push_back(lowered);
            }
            kit.card_mismatch[name] = parameters;
        }
    }
    return kit;
}

std::string model_cards(const Kit& kit, const std::string& section) {
    std::string text = read_text(kit.models);
    std::regex pattern("^\\.lib " + section + "[ \\t]*$([\\s\\S]*?)^\\.endl", std::regex::multiline);
    std::smatch match;
    if (!std::regex_search(text, match, pattern))
        throw Error(kit.models.string() + " has no section " + section);
    std::istringstream in(match[1].str());
    std::string line, out;
    while (std::getline(in, line)) {
        auto words = split_words(line);
        if (words.empty()) continue;
        if (words[0] == ".include") {
            std::string name = words[1];
            if (name.front() == '"') name = name.substr(1, name.size() - 2);
            fs::path path = kit.models.parent_path() / name;
            if (!fs::exists(path)) throw Error("model file " + path.string() + " does not exist");
            out += ".include " + path.string() + "\n";
        } else if (words[0] == ".lib") {
            throw Error("section " + section + " calls another section, which this reader does not follow");
        } else if (words[0][0] == '.') {
            out += trim(line) + "\n";
        }
    }
    return out;
}

double LibertyHeader::attribute(const std::string& name) const {
    auto found = attributes.find(name);
    if (found == attributes.end()) throw Error("the kit's Liberty header has no " + name);
    std::string value = found->second;
    if (!value.empty() && value.front() == '"') value = value.substr(1, value.size() - 2);
    return parse_number(value, "Liberty header " + name);
}

LibertyHeader read_liberty_header(const fs::path& path) { return liberty_header_from_text(read_text(path), path); }

LibertyHeader liberty_header_from_text(const std::string& text, const fs::path& path) {
    size_t cell = text.find("\n    cell (");
    if (cell == std::string::npos) cell = text.find("cell (");
    if (cell == std::string::npos) throw Error(path.string() + ": no cell group, so no header could be read");
    std::string header = text.substr(0, cell);

    LibertyHeader out;
    std::istringstream in(header);
    std::string line;
    int depth = 0;
    std::string group;
    static const std::regex simple(R"(^\s*([A-Za-z_]\w*)\s*:\s*(.*?)\s*;\s*$)");
    static const std::regex unit(R"(^\s*(capacitive_load_unit|voltage_map)\s*\((.*)\)\s*;\s*$)");
    while (std::getline(in, line)) {
        std::smatch match;
        if (depth == 1 && std::regex_match(line, match, simple)) {
            out.attributes[match[1].str()] = match[2].str();
        } else if (depth == 1 && std::regex_match(line, match, unit)) {
            if (match[1].str() == "voltage_map") out.voltage_maps.push_back(trim(line));
            else out.attributes["capacitive_load_unit"] = match[2].str();
        }
        static const std::regex opening(R"(^\s*operating_conditions\s*\()");
        if (depth == 1 && std::regex_search(line, opening)) group = "operating_conditions";
        if (group == "operating_conditions") out.operating_conditions += line + "\n";
        for (char c : line) {
            if (c == '{') ++depth;
            if (c == '}') {
                --depth;
                if (depth == 1) group.clear();
            }
        }
    }
    for (const char* name : {"time_unit", "capacitive_load_unit", "nom_voltage", "nom_temperature",
                             "input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                             "slew_upper_threshold_pct_rise", "default_max_transition"})
        if (!out.attributes.count(name)) throw Error(path.string() + ": header has no " + name);
    if (out.operating_conditions.empty()) throw Error(path.string() + ": header has no operating_conditions");
    return out;
}

double lef_area(const fs::path& lef, const std::string& macro) {
    std::string text = read_text(lef);
    size_t at = text.find("MACRO " + macro + "\n");
    if (at == std::string::npos) throw Error(lef.string() + " has no MACRO " + macro);
    static const std::regex size(R"(SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+))");
    std::smatch match;
    std::string rest = text.substr(at, 2000);
    if (!std::regex_search(rest, match, size)) throw Error(lef.string() + ": MACRO " + macro + " has no SIZE");
    return parse_number(match[1].str(), "LEF width") * parse_number(match[2].str(), "LEF height");
}

}  // namespace etch
