// Extracted cell netlists and the device inventory
#pragma once

#include "util.hpp"

namespace etch {

struct Device {
    std::string name;  // X0
    std::string drain, gate, source, body;
    std::string model;  // sky130_fd_pr__nfet_01v8
    double w_um = 0, l_um = 0;
    bool pmos() const;
    // Instance name of the inner BSIM4 device for a cell placed as `instance`
    std::string inner(const std::string& instance) const;
};

struct Netlist {
    std::string cell;  // full subcircuit name
    std::vector<std::string> ports;
    std::vector<Device> devices;
    double wiring_f = 0;  // sum of the extracted coupling capacitors
    std::map<std::string, double> node_wiring_f;  // extracted capacitance touching each net
};

Netlist read_netlist(const fs::path& path);

// Device type and size, as used for device tables and sigma(Vth)
struct DeviceSize {
    std::string model;
    double w_um = 0, l_um = 0;
    std::string id() const;  // TYPE_wW_lL
    bool operator<(const DeviceSize& other) const { return id() < other.id(); }
};

// Known device models and their polarity; an unknown model is an error
bool model_is_pmos(const std::string& model);

}  // namespace etch
