// Netlists, the device inventory and sigma(Vth) from the kit's mismatch models
#pragma once

#include "scope.hpp"

namespace etch {

void stage_netlists(Context& context);

struct InventoryEntry {
    DeviceSize size;
    std::vector<std::string> devices;  // cell/X0
};
std::vector<InventoryEntry> make_inventory(const std::map<std::string, Netlist>& netlists);
std::vector<InventoryEntry> load_inventory(const Context& context);
void write_inventory(const Context& context);

// Sample standard deviation; fewer than two values or a zero spread is an error
double spread(const std::vector<double>& values, const std::string& what);
// Correlation of neighbouring instances (0 with 1, 2 with 3, ...)
double neighbour_correlation(const std::vector<double>& values);

// Change of |Vth| per volt of delvto from three thresholds at -step, 0 and +step; outside 0.5 to 1.5 is an error
double delvto_gain(const std::vector<double>& gates, bool pmos, double vdd, double step);
// delvto that moves |Vth| by one sigma, signed
double delvto_step(const Context& context, const DeviceSize& size, const std::string& corner);

// Instances on a shared gate sweep, each with its own drain source, and the measures of each one's
// constant-current threshold (vg<k>, the gate voltage) and Idsat (is<k>)
struct ThresholdInstances {
    std::string instances, measures;
    std::vector<std::string> measures_printed;
};
ThresholdInstances threshold_instances(const std::string& model, const std::vector<double>& widths, double l_um, double vdd);

// sigma(Vth) in volts of one device size at one corner
double sigma_vth(const Context& context, const DeviceSize& size, const std::string& corner);

// Cells whose devices get tables: the scope's device_cells, else its cells
std::vector<std::string> device_cells(const Context& context);
void stage_devices(Context& context);
void write_device_report(const Context& context, const std::vector<InventoryEntry>& inventory);

}  // namespace etch
