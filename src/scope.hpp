// Scope, cell configuration and the shared run context
#pragma once

#include "kit.hpp"
#include "netlist.hpp"
#include "pool.hpp"

#include <optional>

namespace etch {

// A level-sensitive latch: the output follows data while enable sits at its transparent level
struct LatchConfig {
    std::string data, enable, output;
    int transparent = 1;
    // Data and enable slews of the setup, hold and pulse-width tables
    std::vector<double> constraint_slew_ns;
    // Output load while setup, hold and pulse width are found
    double constraint_load_pf = 0;
};

struct CellConfig {
    std::string name;       // lpflow_isobufsrc_1
    std::string full_name;  // sky130_fd_sc_hd__lpflow_isobufsrc_1
    std::vector<double> slew_ns;
    std::vector<double> load_pf;
    // Corner at which the greatest load must put the slowest output transition at the library's max_transition
    std::string max_load_corner;
    std::optional<LatchConfig> latch;
};

struct Scope {
    fs::path file;
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    std::string profile;
    // Study profiles whose sigma is written apart, under build/study/PROFILE, never into build/lib
    std::vector<std::string> study_profiles;
    std::vector<std::string> device_cells;    // device tables; empty means cells
    std::vector<std::string> device_corners;  // device sweeps; defaults to corners
    std::vector<std::string> sigma_corners;   // mismatch decks; defaults to corners and must hold them
    // Arcs from these input pins only, past the tables stage (Liberty's related_pin); empty for every arc
    std::vector<std::string> related_pins;
    // Output edges past the tables stage, rise and fall by default
    std::vector<std::string> output_edges;
    bool edge_in_scope(const std::string& edge) const;
    // Grid points of the regression's slope gate, by name (see regression_point_names)
    std::vector<std::string> regression_points;
    // Cells whose regression and slope gate run; all cells by default
    std::vector<std::string> regression_cells;
    // Whether the constraints stage steps each random variable for the sigma of setup and hold
    bool constraint_sigma = true;
};

// Names of the regression points: the grid's four corners and its middle
const std::vector<std::string>& regression_point_names();
// Grid indices of a named regression point on an n by m grid
std::pair<size_t, size_t> regression_point(const std::string& name, size_t n, size_t m);

struct Profile {
    std::string name;
    double correlated_ratio = 0;  // c / m
    double lambda_um = 0;         // 0 for none
    bool study = false;           // a study point, written apart from the libraries
    std::string source;
    double load_sigma_rel = 0;    // sigma of a node's extracted capacitance, as a share of it
    std::string load_sigma_source;
};

// A row of signoff/pending: its key and its reason
struct PendingRow {
    std::string key;
    std::string reason;
};

// Rows of signoff/pending in file order, comments and blank lines left out; a missing file is an error that says which
// reader (`what`) needed it
std::vector<PendingRow> read_pending(const fs::path& pending, const std::string& what);

// A library the liberty stage wrote, and the pending row that withholds it, if any
struct WrittenLibrary {
    std::string cell;
    std::string corner;
    fs::path path;
    std::optional<PendingRow> withheld_by;
};

struct Context {
    Kit kit;
    Scope scope;
    Profile profile;
    std::vector<Profile> study_profiles;
    std::map<std::string, CellConfig> cells;
    PoolOptions pool;
    fs::path build = "build";
    fs::path pending = "signoff/pending";
    fs::path signoff = "signoff/etch_sigma.toml";
    std::vector<std::string> signed_off_corners;  // corners of the sign-off configuration that name libraries
    std::vector<WrittenLibrary> libraries;        // filled by the liberty stage
    std::vector<fs::path> reports;                // filled by each stage that writes a report or the spec rows

    std::vector<std::string> unsigned_corners() const;

    fs::path netlist_path(const std::string& cell) const { return build / "netlists" / (cell + ".spice"); }
    fs::path cell_dir(const std::string& cell) const { return build / "cells" / cell; }
    fs::path corner_dir(const std::string& cell, const std::string& corner) const { return cell_dir(cell) / corner; }
    // sigma.json of a profile: beside the tables for the scope's profile, under build/study for a study profile
    fs::path sigma_path(const Profile& profile, const std::string& cell, const std::string& corner) const;
    fs::path placement_path(const std::string& cell) const { return cell_dir(cell) / "placement.json"; }
    fs::path models_path(const std::string& corner, bool mismatch) const;
    Netlist netlist(const std::string& cell) const { return read_netlist(netlist_path(cell)); }
};

Scope load_scope(const fs::path& file);
// Every cell and corner of a scope must be one of the kit's
void check_scope(const Scope& scope, const Kit& kit);
CellConfig load_cell(const fs::path& file, const Kit& kit);
Profile load_profile(const fs::path& file);
Context make_context(const fs::path& scope_file, int workers);

// Corners of a sign-off configuration whose [[corner]] names libraries (lib)
std::vector<std::string> signoff_corners(const fs::path& file);
// One line for each corner of the scope whose libraries are not signed off
std::vector<std::string> signoff_notices(const Context& context);


// End-of-run summary: libraries, withheld cells and reports written, corners not signed off
std::string run_summary(const Context& context);

// Write the model cards of a corner where decks include them
void write_model_files(const Context& context);

// Strictly increasing positive axis, or an error naming it
void check_axis(const std::vector<double>& axis, const std::string& what);

}  // namespace etch
