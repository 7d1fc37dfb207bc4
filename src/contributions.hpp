// Standardised regression of every arc on Vth, Idsat and node load
#pragma once

#include "scope.hpp"

namespace etch {

// Level codes in deck tags: -2 -> m200, 0.5 -> p50, 0.01 -> p1
std::string level_code(double k);

// Netlist parameter of a device or net: w_ and X3 give w_x3
std::string parameter_name(const std::string& prefix, const std::string& net);

// Width parameter's default for a device: the drawn width, unless ngspice binds a width written as an expression there
// to another card than the drawn number, in which case it moves 2 nm inside the drawn card
constexpr double edge_shift_um = 0.002;
double bound_like_drawn(const fs::path& cards, const Device& device);

// Extracted netlist with every width as a parameter and a capacitor of 0 F added on each loaded net
fs::path write_parameter_netlist(const Context& context, const std::string& cell, std::map<std::string, double>& defaults,
                                 std::map<std::string, std::string>& loads);

// build/reports/contributions.md from the regression and sigma files of the scope
void write_contribution_report(const Context& context);

// Runs the regression stage; throws when a judged parameter misses the unseen-level gate
void stage_regression(Context& context);

}  // namespace etch
