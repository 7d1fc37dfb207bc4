// Scope, cell configuration and the shared run context
#include "scope.hpp"

#include <algorithm>
#include <set>

#include <toml++/toml.hpp>

namespace etch {

namespace {

toml::table parse(const fs::path& file) {
    if (!fs::exists(file)) throw Error(file.string() + " does not exist");
    try {
        return toml::parse_file(file.string());
    } catch (const toml::parse_error& failure) {
        throw Error(file.string() + ": " + std::string(failure.description()));
    }
}

std::vector<std::string> strings(const toml::table& table, const char* key, const fs::path& file) {
    auto* array = table[key].as_array();
    if (!array || array->empty()) throw Error(file.string() + ": " + key + " must be a non-empty list");
    std::vector<std::string> out;
    for (auto& item : *array) {
        auto value = item.value<std::string>();
        if (!value) throw Error(file.string() + ": " + key + " must hold strings");
        out.push_back(*value);
    }
    return out;
}

std::vector<double> numbers(const toml::table& table, const char* key, const fs::path& file) {
    auto* array = table[key].as_array();
    if (!array || array->empty()) throw Error(file.string() + ": " + key + " must be a non-empty list");
    std::vector<double> out;
    for (auto& item : *array) {
        auto value = item.value<double>();
        if (!value) throw Error(file.string() + ": " + key + " must hold numbers");
        out.push_back(*value);
    }
    return out;
}

}  // namespace

void check_axis(const std::vector<double>& axis, const std::string& what) {
    if (axis.size() < 2) throw Error(what + " needs at least two points");
    for (size_t i = 0; i < axis.size(); ++i) {
        if (!(axis[i] > 0)) throw Error(what + " holds a value that is not positive");
        if (i > 0 && !(axis[i] > axis[i - 1])) throw Error(what + " is not strictly increasing at point " + std::to_string(i));
    }
}

const std::vector<std::string>& regression_point_names() {
    static const std::vector<std::string> names = {"slew_max_load_max", "middle", "slew_min_load_min", "slew_min_load_max",
                                                   "slew_max_load_min"};
    return names;
}

std::pair<size_t, size_t> regression_point(const std::string& name, size_t n, size_t m) {
    if (n == 0 || m == 0) throw Error("regression point " + name + " on an empty grid");
    if (name == "slew_max_load_max") return {n - 1, m - 1};
    if (name == "middle") return {n / 2, m / 2};
    if (name == "slew_min_load_min") return {0, 0};
    if (name == "slew_min_load_max") return {0, m - 1};
    if (name == "slew_max_load_min") return {n - 1, 0};
    throw Error("unknown regression point " + name);
}

bool Scope::edge_in_scope(const std::string& edge) const {
    return std::find(output_edges.begin(), output_edges.end(), edge) != output_edges.end();
}

Scope load_scope(const fs::path& file) {
    auto table = parse(file);
    static const std::set<std::string> known = {"cells", "corners", "profile", "device_cells", "device_corners",
                                                "sigma_corners", "related_pins", "output_edges", "regression_points"};
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str()))) throw Error(file.string() + ": unknown key " + std::string(key.str()));
    Scope scope;
    scope.file = file;
    scope.cells = strings(table, "cells", file);
    scope.corners = strings(table, "corners", file);
    scope.profile = table["profile"].value_or(std::string());
    if (scope.profile.empty()) throw Error(file.string() + ": profile is required");
    scope.device_cells = table.contains("device_cells") ? strings(table, "device_cells", file) : scope.cells;
    // An empty list of device corners writes no sweep tables, only the mismatch at the sigma corners
    auto* device_corners = table["device_corners"].as_array();
    if (device_corners && device_corners->empty()) scope.device_corners.clear();
    else scope.device_corners = table.contains("device_corners") ? strings(table, "device_corners", file) : scope.corners;
    if (table.contains("related_pins")) scope.related_pins = strings(table, "related_pins", file);
    scope.output_edges = table.contains("output_edges") ? strings(table, "output_edges", file) : std::vector<std::string>{"rise", "fall"};
    for (const auto& edge : scope.output_edges) {
        if (edge != "rise" && edge != "fall") throw Error(file.string() + ": output_edges holds " + edge + "; edges are rise and fall");
        if (std::count(scope.output_edges.begin(), scope.output_edges.end(), edge) > 1)
            throw Error(file.string() + ": output_edges names " + edge + " twice");
    }
    scope.regression_points = table.contains("regression_points") ? strings(table, "regression_points", file)
                                                                    : std::vector<std::string>{"slew_max_load_max", "middle"};
    std::set<std::string> points;
    for (const auto& point : scope.regression_points) {
        const auto& names = regression_point_names();
        if (std::find(names.begin(), names.end(), point) == names.end())
            throw Error(file.string() + ": regression_points holds " + point + ", which is none of slew_max_load_max, middle, "
                        "slew_min_load_min, slew_min_load_max and slew_max_load_min");
        if (!points.insert(point).second) throw Error(file.string() + ": regression_points names " + point + " twice");
    }
    if (!points.count("middle")) throw Error(file.string() + ": regression_points must hold middle, where the report shows the ratios");
    scope.sigma_corners = table.contains("sigma_corners") ? strings(table, "sigma_corners", file) : scope.corners;
    for (const auto& corner : scope.corners)
        if (std::find(scope.sigma_corners.begin(), scope.sigma_corners.end(), corner) == scope.sigma_corners.end())
            throw Error(file.string() + ": corner " + corner + " is characterised, so sigma_corners must hold it");
    return scope;
}

CellConfig load_cell(const fs::path& file, const Kit& kit) {
    auto table = parse(file);
    CellConfig cell;
    cell.name = file.stem().string();
    cell.full_name = kit.full_name(cell.name);
    cell.slew_ns = numbers(table, "slew_ns", file);
    cell.load_pf = numbers(table, "load_pf", file);
    check_axis(cell.slew_ns, file.string() + ": slew_ns");
    check_axis(cell.load_pf, file.string() + ": load_pf");
    return cell;
}

Profile load_profile(const fs::path& file) {
    auto table = parse(file);
    Profile profile;
    profile.name = file.stem().string();
    profile.correlated_ratio = table["correlated_ratio"].value_or(-1.0);
    profile.lambda_um = table["lambda_um"].value_or(0.0);
    if (profile.correlated_ratio < 0) throw Error(file.string() + ": correlated_ratio is required");
    profile.load_sigma_rel = table["load_sigma_rel"].value_or(-1.0);
    profile.load_sigma_source = table["load_sigma_source"].value_or(std::string());
    if (!(profile.load_sigma_rel > 0) || profile.load_sigma_source.empty())
        throw Error(file.string() + ": load_sigma_rel must be positive and load_sigma_source must name where it comes from");
    if (profile.correlated_ratio > 0)
        throw Error(file.string() + ": a correlated component is not built yet; only the kit profile (ratio 0) runs");
    return profile;
}

Context make_context(const fs::path& scope_file, int workers) {
    Context context;
    context.kit = load_kit("config/kit.toml");
    context.scope = load_scope(scope_file);
    context.profile = load_profile(fs::path("config/variation") / (context.scope.profile + ".toml"));
    for (const auto& name : context.scope.cells)
        context.cells[name] = load_cell(fs::path("config/cells") / (name + ".toml"), context.kit);
    for (const auto& list : {context.scope.corners, context.scope.device_corners, context.scope.sigma_corners})
        for (const auto& corner : list) context.kit.corner(corner);
    context.pool.workers = workers;
    context.pool.cache_dir = context.build / "cache";
    context.pool.run_dir = context.build / "run";
    return context;
}

fs::path Context::models_path(const std::string& corner, bool mismatch) const {
    return fs::absolute(build / "models" / (corner + (mismatch ? "_mm" : "") + ".spice"));
}

void write_model_files(const Context& context) {
    std::set<std::string> corners(context.scope.corners.begin(), context.scope.corners.end());
    corners.insert(context.scope.device_corners.begin(), context.scope.device_corners.end());
    corners.insert(context.scope.sigma_corners.begin(), context.scope.sigma_corners.end());
    for (const auto& name : corners) {
        const Corner& corner = context.kit.corner(name);
        for (bool mismatch : {false, true}) {
            std::string cards = "* " + corner.name + (mismatch ? " with mismatch" : "") + ", from " +
                                context.kit.models.string() + " section " + corner.process + (mismatch ? "_mm" : "") +
                                "\n" + model_cards(context.kit, corner.process + (mismatch ? "_mm" : ""));
            fs::path path = context.models_path(name, mismatch);
            if (!fs::exists(path) || read_text(path) != cards) write_atomic(path, cards);
        }
    }
}

}  // namespace etch
