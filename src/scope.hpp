// Scope, cell configuration and the shared run context
#pragma once

#include "kit.hpp"
#include "netlist.hpp"
#include "pool.hpp"

namespace etch {

struct CellConfig {
    std::string name;       // lpflow_isobufsrc_1
    std::string full_name;  // sky130_fd_sc_hd__lpflow_isobufsrc_1
    std::vector<double> slew_ns;
    std::vector<double> load_pf;
};

struct Scope {
    fs::path file;
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    std::string profile;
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
};

// Names of the regression points: the grid's four corners and its middle
const std::vector<std::string>& regression_point_names();
// Grid indices of a named regression point on an n by m grid
std::pair<size_t, size_t> regression_point(const std::string& name, size_t n, size_t m);

struct Profile {
    std::string name;
    double correlated_ratio = 0;  // c / m
    double lambda_um = 0;         // 0 for none
    double load_sigma_rel = 0;    // sigma of a node's extracted capacitance, as a share of it
    std::string load_sigma_source;
};

struct Context {
    Kit kit;
    Scope scope;
    Profile profile;
    std::map<std::string, CellConfig> cells;
    PoolOptions pool;
    fs::path build = "build";
    fs::path pending = "signoff/pending";

    fs::path netlist_path(const std::string& cell) const { return build / "netlists" / (cell + ".spice"); }
    fs::path cell_dir(const std::string& cell) const { return build / "cells" / cell; }
    fs::path corner_dir(const std::string& cell, const std::string& corner) const { return cell_dir(cell) / corner; }
    fs::path models_path(const std::string& corner, bool mismatch) const;
    Netlist netlist(const std::string& cell) const { return read_netlist(netlist_path(cell)); }
};

Scope load_scope(const fs::path& file);
CellConfig load_cell(const fs::path& file, const Kit& kit);
Profile load_profile(const fs::path& file);
Context make_context(const fs::path& scope_file, int workers);

// Write the model cards of a corner where decks include them
void write_model_files(const Context& context);

// Strictly increasing positive axis, or an error naming it
void check_axis(const std::vector<double>& axis, const std::string& what);

}  // namespace etch
