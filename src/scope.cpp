// Scope, cell configuration and the shared run context
#include "scope.hpp"
#include "toml_file.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace etch {

namespace {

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

std::vector<PendingRow> read_pending(const fs::path& pending, const std::string& what) {
    if (!fs::is_regular_file(pending)) throw Error(pending.string() + " not found: " + what);
    std::vector<PendingRow> rows;
    std::istringstream in(read_text(pending));
    std::string line;
    while (std::getline(in, line)) {
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '#') continue;
        rows.push_back({words[0], trim(trim(line).substr(words[0].size()))});
    }
    return rows;
}

Scope load_scope(const fs::path& file) {
    auto table = read_toml(file);
    static const std::set<std::string> known = {"cells", "corners", "profile", "study_profiles", "device_cells", "device_corners",
                                                "sigma_corners", "related_pins", "output_edges", "regression_points",
                                                "regression_cells", "constraint_sigma"};
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str()))) throw Error(file.string() + ": unknown key " + std::string(key.str()));
    Scope scope;
    scope.file = file;
    scope.cells = strings(table, "cells", file);
    scope.corners = strings(table, "corners", file);
    scope.profile = table["profile"].value_or(std::string());
    if (scope.profile.empty()) throw Error(file.string() + ": profile is required");
    if (table.contains("study_profiles")) scope.study_profiles = strings(table, "study_profiles", file);
    for (const auto& name : scope.study_profiles) {
        if (name == scope.profile) throw Error(file.string() + ": study_profiles names " + name + ", the scope's own profile");
        if (std::count(scope.study_profiles.begin(), scope.study_profiles.end(), name) > 1)
            throw Error(file.string() + ": study_profiles names " + name + " twice");
    }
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
    if (table.contains("constraint_sigma")) {
        auto flag = table["constraint_sigma"].value<bool>();
        if (!flag) throw Error(file.string() + ": constraint_sigma must be true or false");
        scope.constraint_sigma = *flag;
    }
    scope.regression_cells = table.contains("regression_cells") ? strings(table, "regression_cells", file) : scope.cells;
    for (const auto& cell : scope.regression_cells)
        if (std::find(scope.cells.begin(), scope.cells.end(), cell) == scope.cells.end())
            throw Error(file.string() + ": regression_cells holds " + cell + ", which cells does not");
    scope.sigma_corners = table.contains("sigma_corners") ? strings(table, "sigma_corners", file) : scope.corners;
    for (const auto& corner : scope.corners)
        if (std::find(scope.sigma_corners.begin(), scope.sigma_corners.end(), corner) == scope.sigma_corners.end())
            throw Error(file.string() + ": corner " + corner + " is characterised, so sigma_corners must hold it");
    return scope;
}

void check_scope(const Scope& scope, const Kit& kit) {
    std::string file = scope.file.string();
    std::string kit_file = kit.config.empty() ? std::string("the kit configuration") : kit.config.string();

    // Check cells against the family
    for (const auto& [key, cells] : {std::pair{"cells", &scope.cells}, std::pair{"device_cells", &scope.device_cells}})
        for (const auto& cell : *cells)
            if (std::find(kit.cells.begin(), kit.cells.end(), cell) == kit.cells.end())
                throw Error(file + ": " + key + " holds " + cell + ", which is not a cell of the family in " + kit_file +
                            ": " + listing(kit.cells));

    // Check corners against the kit
    for (const auto& [key, corners] : {std::pair{"corners", &scope.corners}, std::pair{"device_corners", &scope.device_corners},
                                       std::pair{"sigma_corners", &scope.sigma_corners}})
        for (const auto& corner : *corners)
            if (!kit.corners.count(corner))
                throw Error(file + ": " + key + " holds " + corner + ", which is not a corner of " + kit_file + ": " +
                            kit.corner_names());
}

CellConfig load_cell(const fs::path& file, const Kit& kit) {
    auto table = read_toml(file);
    static const std::set<std::string> known = {"slew_ns", "load_pf", "max_load_corner", "latch"};
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str()))) throw Error(file.string() + ": unknown key " + std::string(key.str()));
    CellConfig cell;
    cell.name = file.stem().string();
    cell.full_name = kit.full_name(cell.name);
    cell.slew_ns = numbers(table, "slew_ns", file);
    cell.load_pf = numbers(table, "load_pf", file);
    check_axis(cell.slew_ns, file.string() + ": slew_ns");
    check_axis(cell.load_pf, file.string() + ": load_pf");
    if (table.contains("max_load_corner")) {
        auto corner = table["max_load_corner"].value<std::string>();
        if (!corner || !kit.corners.count(*corner))
            throw Error(file.string() + ": max_load_corner must name a corner of the kit: " + kit.corner_names());
        cell.max_load_corner = *corner;
    }
    if (table.contains("latch")) {
        const auto* latch = table["latch"].as_table();
        if (!latch) throw Error(file.string() + ": latch must be a table");
        static const std::set<std::string> latch_keys = {"data", "enable", "output", "transparent", "constraint_slew_ns",
                                                                 "constraint_load_pf"};
        for (const auto& [key, value] : *latch)
            if (!latch_keys.count(std::string(key.str()))) throw Error(file.string() + ": unknown key latch." + std::string(key.str()));
        LatchConfig out;
        auto pin = [&](const char* key) {
            auto value = (*latch)[key].value<std::string>();
            if (!value || value->empty()) throw Error(file.string() + ": latch." + key + " must name a pin");
            return *value;
        };
        out.data = pin("data");
        out.enable = pin("enable");
        out.output = pin("output");
        auto level = (*latch)["transparent"].value<int64_t>();
        if (!level || (*level != 0 && *level != 1)) throw Error(file.string() + ": latch.transparent must be 0 or 1");
        out.transparent = int(*level);
        out.constraint_slew_ns = numbers(*latch, "constraint_slew_ns", file);
        check_axis(out.constraint_slew_ns, file.string() + ": latch.constraint_slew_ns");
        auto load = (*latch)["constraint_load_pf"].value<double>();
        if (!load || !(*load > 0) || !std::isfinite(*load)) throw Error(file.string() + ": latch.constraint_load_pf must be a positive number");
        out.constraint_load_pf = *load;
        if (out.data == out.enable || out.data == out.output || out.enable == out.output)
            throw Error(file.string() + ": latch.data, latch.enable and latch.output must be three pins");
        cell.latch = out;
    }
    return cell;
}

Profile load_profile(const fs::path& file) {
    auto table = read_toml(file);
    static const std::set<std::string> known = {"correlated_ratio", "lambda_um", "study", "source", "load_sigma_rel",
                                                "load_sigma_source"};
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str()))) throw Error(file.string() + ": unknown key " + std::string(key.str()));
    Profile profile;
    profile.name = file.stem().string();
    auto number = [&](const char* key, double fallback) {
        if (!table.contains(key)) return fallback;
        auto value = table[key].value<double>();
        if (!value || !std::isfinite(*value)) throw Error(file.string() + ": " + key + " must be a number");
        return *value;
    };
    profile.correlated_ratio = number("correlated_ratio", -1.0);
    profile.lambda_um = number("lambda_um", 0.0);
    if (profile.correlated_ratio < 0) throw Error(file.string() + ": correlated_ratio is required and must not be negative");
    if (profile.lambda_um < 0) throw Error(file.string() + ": lambda_um must not be negative");
    if (profile.correlated_ratio > 0 && !(profile.lambda_um > 0))
        throw Error(file.string() + ": a correlated component (correlated_ratio > 0) needs a positive lambda_um");
    if (table.contains("study") && !table["study"].is_boolean()) throw Error(file.string() + ": study must be true or false");
    profile.study = table["study"].value_or(false);
    profile.source = table["source"].value_or(std::string());
    if (profile.source.empty()) throw Error(file.string() + ": source must say where the profile comes from");
    profile.load_sigma_rel = number("load_sigma_rel", -1.0);
    profile.load_sigma_source = table["load_sigma_source"].value_or(std::string());
    // The regression's load steps read these, and only the scope's own profile runs the regression
    if (!profile.study && (!(profile.load_sigma_rel > 0) || profile.load_sigma_source.empty()))
        throw Error(file.string() + ": load_sigma_rel must be positive and load_sigma_source must name where it comes from");
    return profile;
}

Context make_context(const fs::path& scope_file, int workers) {
    Context context;
    context.kit = load_kit("config/kit.toml");
    context.scope = load_scope(scope_file);
    context.profile = load_profile(fs::path("config/variation") / (context.scope.profile + ".toml"));
    if (context.profile.study)
        throw Error(scope_file.string() + ": profile " + context.profile.name +
                    " is a study profile, whose sigma must not reach build/lib; name it under study_profiles");
    for (const auto& name : context.scope.study_profiles) {
        context.study_profiles.push_back(load_profile(fs::path("config/variation") / (name + ".toml")));
        if (!context.study_profiles.back().study)
            throw Error(scope_file.string() + ": study_profiles names " + name + ", which is not a study profile (study = true)");
    }
    check_scope(context.scope, context.kit);
    for (const auto& name : context.scope.cells)
        context.cells[name] = load_cell(fs::path("config/cells") / (name + ".toml"), context.kit);
    context.signed_off_corners = signoff_corners(context.signoff);
    context.pool.workers = workers;
    context.pool.cache_dir = context.build / "cache";
    context.pool.run_dir = context.build / "run";
    return context;
}

std::vector<std::string> Context::unsigned_corners() const {
    std::vector<std::string> out;
    for (const auto& corner : scope.corners)
        if (std::find(signed_off_corners.begin(), signed_off_corners.end(), corner) == signed_off_corners.end())
            out.push_back(corner);
    return out;
}

std::vector<std::string> signoff_corners(const fs::path& file) {
    auto table = read_toml(file);
    std::vector<std::string> out;
    if (!table.contains("corner")) return out;
    auto* corners = table["corner"].as_array();
    if (!corners || corners->empty() || !corners->is_array_of_tables())
        throw Error(file.string() + ": corner must be [[corner]] tables");
    for (auto& item : *corners) {
        const toml::table& corner = *item.as_table();
        auto name = corner["name"].value<std::string>();
        if (!name || name->empty()) throw Error(file.string() + ": a [[corner]] has no name");

        // Skip a corner left out of sign-off by dropping its lib
        if (!corner.contains("lib")) continue;
        auto* globs = corner["lib"].as_array();
        if (!globs || globs->empty()) throw Error(file.string() + ": lib of corner " + *name + " must be a non-empty list");
        for (auto& glob : *globs)
            if (!glob.is_string()) throw Error(file.string() + ": lib of corner " + *name + " must hold strings");
        if (std::find(out.begin(), out.end(), *name) != out.end())
            throw Error(file.string() + ": corner " + *name + " names libraries twice");
        out.push_back(*name);
    }
    return out;
}

std::vector<std::string> signoff_notices(const Context& context) {
    std::vector<std::string> out;
    for (const auto& corner : context.unsigned_corners())
        out.push_back("corner " + corner + " has no [[corner]] with lib in " + context.signoff.string() +
                      ", so the libraries of " + corner + " are not signed off");
    return out;
}

namespace {

// The first words of a pending row's reason
std::string first_words(const std::string& reason, size_t count) {
    auto words = split_words(reason);
    std::string out;
    for (size_t i = 0; i < words.size() && i < count; ++i) out += (i ? " " : "") + words[i];
    return words.size() > count ? out + " ..." : out;
}

}  // namespace

std::string run_summary(const Context& context) {
    std::ostringstream out;
    out << "== summary of " << context.scope.file.string() << "\n";
    auto unsigned_corners = context.unsigned_corners();
    auto signed_off = [&](const std::string& corner) {
        return std::find(unsigned_corners.begin(), unsigned_corners.end(), corner) == unsigned_corners.end();
    };

    // List libraries and withheld cells
    std::vector<const WrittenLibrary*> libraries, withheld;
    for (const auto& library : context.libraries) (library.withheld_by ? withheld : libraries).push_back(&library);
    out << "libraries written:" << (libraries.empty() ? " none" : "") << "\n";
    for (const auto* library : libraries)
        out << "  " << library->path.string() << (signed_off(library->corner) ? "" : " (corner not signed off)") << "\n";
    out << "cells withheld by " << context.pending.string() << ":" << (withheld.empty() ? " none" : "") << "\n";
    for (const auto* library : withheld)
        out << "  " << library->cell << " at " << library->corner << " in " << library->path.string() << ", row "
            << library->withheld_by->key << " (" << first_words(library->withheld_by->reason, 8) << ")\n";

    // List reports
    std::vector<fs::path> reports = context.reports;
    std::sort(reports.begin(), reports.end());
    reports.erase(std::unique(reports.begin(), reports.end()), reports.end());
    out << "reports written:" << (reports.empty() ? " none" : "") << "\n";
    for (const auto& report : reports) out << "  " << report.string() << "\n";

    // Name corners not signed off
    for (const auto& notice : signoff_notices(context)) out << "not signed off: " << notice << "\n";
    return out.str();
}

fs::path Context::sigma_path(const Profile& profile, const std::string& cell, const std::string& corner) const {
    if (!profile.study) return corner_dir(cell, corner) / "sigma.json";
    return build / "study" / profile.name / "cells" / cell / corner / "sigma.json";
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
