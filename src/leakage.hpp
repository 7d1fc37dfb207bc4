// Leakage power per input state
#pragma once

#include "arcs.hpp"

namespace etch {

// Watts in one unit of a Liberty leakage_power_unit (1, 10 or 100 of mW, uW, nW or pW, such as "1nW")
double leakage_unit_watts(const std::string& text);

// One source of a state's operating point. current_a is what the source drives into the cell's port, so a source
// that takes current out of the cell reads negative.
struct SourceReading {
    std::string port;
    std::string role;  // power, ground, nwell, pwell or input
    double volts = 0;
    double current_a = 0;
};

// The current drawn from the sources at the supply voltage against what returns to the ground and well sources and
// into the input sources. It holds within 1% of the drawn current or 1 pA, whichever is greater.
struct Balance {
    double drawn_a = 0, returned_a = 0, allowed_a = 0;
    bool holds = false;
};
Balance current_balance(const std::vector<SourceReading>& supplies, const std::vector<SourceReading>& inputs);
extern const double balance_share, balance_floor_a;

// One state of leakage.json from its readings. A balance that misses throws, naming where and the state.
json leakage_state(const SideState& state, const std::vector<SourceReading>& supplies,
                   const std::vector<SourceReading>& inputs, const std::map<std::string, double>& outputs_v,
                   const std::string& where);

// Check an output's level at a state's operating point: it must sit at a rail, and a latch's output at the level the
// state stores. Throws naming where and the state otherwise.
void check_output_level(const SideState& state, const std::string& output, double volts, double vdd, const std::string& where);

// Pins of a latch as leakage.json gives them: the output whose level a closed state stores, and the enable
struct LeakageLatch {
    std::string output, enable;
    int transparent = 1;
};

// States and mean of a leakage.json, checked: every input vector once (for a latch, every transparent vector once and
// every closed vector once with each stored level of the output), each when string that of its levels and stored
// level, the mean that of the states. A missing or garbled field throws naming it.
struct LeakageStates {
    std::string cell, corner;
    std::optional<LeakageLatch> latch;
    std::vector<SideState> states;
    std::vector<double> power_w;
    double cell_leakage_power_w = 0;
};
LeakageStates leakage_from_json(const json& leakage);
// The same from a file; a missing or garbled file throws naming it
LeakageStates read_leakage(const fs::path& path);

// The leakage_power groups, one per state, and the cell_leakage_power line of a Liberty cell group, in the unit given
std::string leakage_groups(const LeakageStates& states, double watts_per_unit);

// Indices of the states of greatest and least leakage; a tie keeps the first state
struct LeakageExtremes {
    size_t greatest = 0, least = 0;
};
LeakageExtremes leakage_extremes(const LeakageStates& leakage);

// The first state whose measures are missing from a failed job's log, or empty when every state printed its own.
// Each entry is a state's label and the names of its measures.
std::string first_unprinted_state(const std::string& log,
                                  const std::vector<std::pair<std::string, std::vector<std::string>>>& states);

// build/cells/CELL/CORNER/leakage.json for every cell and corner of the scope
void stage_leakage(Context& context);

}  // namespace etch
