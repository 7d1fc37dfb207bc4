// Supply and isolation pins
#pragma once

#include "arcs.hpp"

namespace etch {

// One signal pin as the kit's Liberty declares it
struct HeaderPin {
    std::string direction;
    std::string related_power, related_ground;
    std::string function, power_down_function;
    bool isolation_enable = false, isolation_data = false;
};

// Pin declarations of one cell of the kit's Liberty, without any table or value
struct CellHeader {
    fs::path file;
    std::string cell;
    bool isolation_cell = false;
    std::vector<std::pair<std::string, std::string>> pg_pins;  // name and pg_type, in the file's order
    std::map<std::string, HeaderPin> pins;
};

CellHeader read_cell_header(const fs::path& liberty, const std::string& cell);
// The same from the file's text, so that a corner's Liberty is read from disk once for all its cells
CellHeader cell_header_from_text(const std::string& text, const fs::path& liberty, const std::string& cell);

struct Rails {
    std::string power, ground;
};

// Rails that each signal port's channel-connected stages reach, from the netlist alone
std::map<std::string, Rails> netlist_rails(const Netlist& netlist, const Kit& kit);

// Value of a Liberty function (! ' ^ & * | + and parentheses, a space between operands is an and)
bool function_value(const std::string& function, const std::map<std::string, int>& levels);

struct Isolation {
    std::string enable;  // empty for a cell that is no isolation cell
    int level = -1;      // enable level that holds every output constant
    std::vector<std::string> data;
    bool cell() const { return !enable.empty(); }
};

// An enable of the kit is the isolation enable when one of its levels holds every output of the truth table constant
Isolation isolation_of(const CellArcs& arcs, const Kit& kit);

// Pins as the written library declares them
struct CellPins {
    std::string cell;
    std::vector<std::pair<std::string, std::string>> pg_pins;  // port and pg_type, in port order
    std::map<std::string, Rails> rails;
    std::map<std::string, std::string> power_down;  // output -> (!POWER+GROUND)
    Isolation isolation;
};

// Derives the pins from the netlist and the truth table and fails where the kit's header says otherwise
CellPins cell_pins(const Netlist& netlist, const Kit& kit, const CellArcs& arcs, const CellHeader& header);

// Liberty text of the pg_pin groups and of one signal pin's supply and isolation attributes
std::string pg_pin_groups(const CellPins& pins, const std::string& indent);
std::string is_isolation_cell(const CellPins& pins, const std::string& indent);
std::string pin_attributes(const CellPins& pins, const std::string& pin, const std::string& indent);

}  // namespace etch
