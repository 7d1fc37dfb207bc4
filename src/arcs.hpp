// Truth table, arcs and deck set-up shared by the transient stages
#pragma once

#include "scope.hpp"

#include <array>

namespace etch {

struct SideState {
    std::map<std::string, int> levels;  // other inputs
    // A latch's stored output levels before the event, and the cell's nets at a rail that hold them (node names
    // relative to the cell instance, such as a_476_47, with 1 for the supply), which decks give as .nodeset
    std::map<std::string, int> stored;
    std::map<std::string, int> nodesets;
    std::string label() const;          // SLEEP=0, or D=1,Q=0 stored
    std::string when() const;           // Liberty: !SLEEP
};

struct Arc {
    std::string from, to;
    std::string sense;  // positive_unate, negative_unate, non_unate
    // combinational, or rising_edge or falling_edge for a latch's enable, whose other edge moves no output
    std::string timing_type = "combinational";
    std::vector<SideState> states;
    std::vector<int> state_senses;  // +1 or -1 for each state
};

// Liberty's latch group of a level-sensitive latch
struct LatchGroup {
    std::string enable, data_in;  // Liberty expressions: SLEEP_B, D
    std::string variable = "IQ", inverse = "IQ_N";
    std::string pin_enable, pin_data, output;  // pin names
    int transparent = 1;
    // Nets at a rail that hold each stored level, for .nodeset (see SideState::nodesets)
    std::array<std::map<std::string, int>, 2> storage;
};

struct CellArcs {
    std::string cell;
    std::vector<std::string> inputs, outputs;
    std::map<std::string, std::string> function;  // output -> Liberty function
    std::vector<Arc> arcs;
    std::optional<LatchGroup> latch;
};

// A side state serves an output edge when the arc's input edge under it is the one that the arc's timing type takes
bool state_serves(const Arc& arc, size_t state, bool output_rise);

// Inputs drive only gates; outputs reach a drain or source; supplies come from the kit
void classify_ports(const Netlist& netlist, const Kit& kit, std::vector<std::string>& inputs,
                    std::vector<std::string>& outputs);

// Minimal sum of products of the vectors (bit i = input i) where the output is 1, in Liberty's syntax
std::string minimal_function(const std::vector<std::string>& inputs, const std::vector<size_t>& ones);
// 1 above 90% of the supply, 0 below 10%, else -1
int logic_level(double volts, double vdd);

// Arcs from a truth table: rows[vector][output] in {0, 1}, with vector bit i = input i
CellArcs arcs_from_truth(const std::string& cell, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs, const std::vector<std::vector<int>>& rows);

// Arcs of a latch from its DC levels at the corner's supply: transparent[d] is the output with the enable at its
// transparent level and data at d; held[d][s] the output with the enable at its other level, data at d and s stored.
// storage[s] are the cell's nets at a rail while s is stored. Throws unless the output follows data while
// transparent and holds either level while closed.
CellArcs latch_arcs(const std::string& cell, const std::vector<std::string>& inputs, const std::string& output,
                    const LatchConfig& latch, const std::array<int, 2>& transparent, const std::array<std::array<int, 2>, 2>& held,
                    const std::array<std::map<std::string, int>, 2>& storage);

// .nodeset line that puts a stored state's nets at their rails, or nothing for a state without one
std::string nodeset_line(const SideState& state, const Netlist& netlist, double vdd);

json arcs_to_json(const CellArcs& arcs);
CellArcs arcs_from_json(const json& value);
CellArcs load_arcs(const Context& context, const std::string& cell);
// The arcs past the tables stage: those from the scope's related pins, or every arc when it names none
CellArcs scoped_arcs(const Context& context, const std::string& cell);

// One source for each supply port of the netlist: the power and n-well ports at `high` (a voltage, or {vdd} in a bench
// for signoff), the others at 0
std::string supply_sources(const Netlist& netlist, const Kit& kit, const std::string& high);

// Common deck values: models, temperature, netlist, supplies and the instance line
std::map<std::string, std::string> deck_values(const Context& context, const std::string& cell,
                                               const std::string& corner, bool mismatch);

void stage_arcs(Context& context);

}  // namespace etch
