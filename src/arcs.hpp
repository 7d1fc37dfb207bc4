// Truth table, arcs and deck set-up shared by the transient stages
#pragma once

#include "scope.hpp"

namespace etch {

struct SideState {
    std::map<std::string, int> levels;  // other inputs
    std::string label() const;          // SLEEP=0
    std::string when() const;           // Liberty: !SLEEP
};

struct Arc {
    std::string from, to;
    std::string sense;  // positive_unate, negative_unate, non_unate
    std::vector<SideState> states;
    std::vector<int> state_senses;  // +1 or -1 for each state
};

struct CellArcs {
    std::string cell;
    std::vector<std::string> inputs, outputs;
    std::map<std::string, std::string> function;  // output -> Liberty function
    std::vector<Arc> arcs;
};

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

json arcs_to_json(const CellArcs& arcs);
CellArcs arcs_from_json(const json& value);
CellArcs load_arcs(const Context& context, const std::string& cell);
// The arcs past the tables stage: those from the scope's related pins, or every arc when it names none
CellArcs scoped_arcs(const Context& context, const std::string& cell);

// Common deck values: models, temperature, netlist, supplies and the instance line
std::map<std::string, std::string> deck_values(const Context& context, const std::string& cell,
                                               const std::string& corner, bool mismatch);

void stage_arcs(Context& context);

}  // namespace etch
