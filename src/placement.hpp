// Gate placement from Magic and KLayout
#pragma once

#include "netlist.hpp"

namespace etch {

struct Context;

// Device record of a Magic .ext file, with its corner and size in the file's units
struct ExtDevice {
    std::string model;
    double x = 0, y = 0;  // lower-left corner of the gate
    double l = 0, w = 0;
    std::string gate, source, drain;  // node names as written, internal nodes ending in '#'
    int line = 0;
};

struct ExtFile {
    fs::path path;
    double unit_um = 0;  // one length unit of the file
    std::vector<ExtDevice> devices;
};

// Length unit of a .ext file in um from its tech, style and third scale number
double ext_unit_um(const std::string& tech, const std::string& style, double length_scale);
ExtFile read_ext(const fs::path& path);

// Transistor paint at a device's corner, as tcl/placement.tcl writes it (x y x0 y0 x1 y1 in .ext units)
struct GateBox {
    double x0 = 0, y0 = 0, x1 = 0, y1 = 0;
};
std::map<std::pair<double, double>, GateBox> read_gate_boxes(const fs::path& path);

struct Point {
    double x = 0, y = 0;
};

// Gate centre in um: the corner plus L/2 and W/2 along the gate, whose direction the box at the corner gives
Point gate_centre(const ExtDevice& device, const GateBox& box, double unit_um, const std::string& where);

// Netlist name of a .ext node: internal nodes lose their trailing '#'
std::string netlist_net(const std::string& node);

struct PlacedDevice {
    std::string name;  // X0
    std::string model;
    double w_um = 0, l_um = 0;
    double x = 0, y = 0;  // gate centre, um
};

// One placed device per netlist instance, in netlist order. Each .ext device (with its centre) is matched by
// model, W and L within 1 nm, gate net and the source and drain nets in either order; identical fingers go to
// their instances in netlist order, taken in order of x, then y.
std::vector<PlacedDevice> place_devices(const Netlist& netlist, const ExtFile& ext, const std::vector<Point>& centres);

// Gate of the KLayout reader (tests/reference/gds_gates.py)
struct LayoutGate {
    double x = 0, y = 0;
    double w_um = 0, l_um = 0;
    std::string well;  // n or p
};
std::vector<LayoutGate> read_layout_gates(const fs::path& path);

struct GateMatch {
    double largest_um = 0;
    std::string farthest;  // device at that distance
};

// Pair every Magic device one to one with a KLayout gate within limit_um (inclusive), of the same W and L within
// 1 nm and in the well of its polarity; the counts must agree
GateMatch check_gate_match(const std::string& cell, const std::vector<PlacedDevice>& magic,
                           const std::vector<LayoutGate>& klayout, double limit_um);

void stage_placement(Context& context);

}  // namespace etch
