// Roles of a cell's devices
#pragma once

#include "kit.hpp"
#include "netlist.hpp"

namespace etch {

// Role of every device by instance name, from the netlist graph, such as "SLEEP pull-down of the output stage (X)"
std::map<std::string, std::string> device_roles(const Netlist& netlist, const Kit& kit);

}  // namespace etch
