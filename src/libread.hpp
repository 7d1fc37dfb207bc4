// Liberty reader for written libraries
#pragma once

#include "util.hpp"

namespace etch::liberty_read {

// One timing table, axes and values in SI
struct Table {
    std::string group;  // cell_rise, ocv_sigma_cell_fall, ...
    std::vector<double> slew_s;
    std::vector<double> load_f;
    // A constraint table's axes: the related pin's and the constrained pin's transition
    std::vector<double> related_s;
    std::vector<double> constrained_s;
    std::vector<std::vector<double>> values_s;  // [slew][load], or [related][constrained]
    std::map<std::string, std::string> attributes;
};

struct Timing {
    std::string related_pin, timing_sense, timing_type, when;
    // An ocv_sigma table whose sigma_type is early or late is kept as ocv_sigma_cell_rise:early, ...
    std::map<std::string, Table> tables;
};

struct Pin {
    std::string name, direction, function;
    std::map<std::string, double> capacitance_f;  // capacitance, rise_capacitance, fall_capacitance
    std::vector<Timing> timings;
};

struct Cell {
    std::string name;
    double area = 0;
    std::map<std::string, Pin> pins;
};

struct Library {
    std::string name;
    double time_unit_s = 0;
    double cap_unit_f = 0;
    std::map<std::string, Cell> cells;
};

Library read(const std::string& path);

// Value at a grid point; axis values match within a relative 1e-6
double at_point(const Table& table, double slew_s, double load_f);
// Value of a constraint table at a grid point of its related and constrained transitions; a table of the related
// transition alone (min_pulse_width) takes any constrained value
double at_constraint(const Table& table, double related_s, double constrained_s);

}  // namespace etch::liberty_read
