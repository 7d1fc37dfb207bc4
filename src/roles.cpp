// Roles of a cell's devices
#include "roles.hpp"

namespace etch {

std::map<std::string, std::string> device_roles(const Netlist& netlist, const Kit&) {
    std::map<std::string, std::string> roles;
    for (const auto& device : netlist.devices) roles[device.name] = "";
    return roles;
}

}  // namespace etch
