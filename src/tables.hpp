// Arc decks and the mean delay and transition tables
#pragma once

#include "arcs.hpp"

namespace etch {

struct Thresholds {
    double input_rise = 50, input_fall = 50, output_rise = 50, output_fall = 50;
    double slew_lower_rise = 20, slew_upper_rise = 80, slew_lower_fall = 20, slew_upper_fall = 80;
};
Thresholds read_thresholds(const LibertyHeader& header);

// A change of one random variable applied to some devices for one point: delvto of each inner BSIM4 instance
// (alter), or a parameter of each instance's own model card (altermod), such as vth0 of special_nfet_01v8
struct Perturbation {
    std::vector<std::string> devices;  // m.xdut.x1.msky130_fd_pr__nfet_01v8, or xdut.x3:sky130_fd_pr__special_nfet_01v8__model.1
    double delta = 0;                  // in the parameter's unit (V for delvto and vth0, m for toxe)
    std::string parameter = "delvto";
    bool model = false;
};

// ngspice lines that read the nominal value of every perturbed target once (into names), apply one point's change
// and put the nominal value back
std::string perturbation_nominals(const std::vector<const Perturbation*>& all, std::map<std::string, std::string>& names);
std::string perturbation_apply(const Perturbation& perturbation, const std::map<std::string, std::string>& names);
std::string perturbation_restore(const Perturbation& perturbation, const std::map<std::string, std::string>& names);

struct DeckPoint {
    std::string tag;
    double slew_ns = 0, load_pf = 0;
    double stop_ns = 0;
    Perturbation perturbation;
    bool charge = false;  // also integrate the input pin's current
    bool charge_only = false;  // only that: an input edge that moves no output, such as a latch's closing edge
    // Netlist parameters set by alterparam and reset; a point without them returns the netlist to nominal
    std::vector<std::pair<std::string, double>> parameters;
    // Instance values set by alter for this point only: target such as @c.xdut.cadd_x[capacitance], value, nominal
    struct Alter {
        std::string target;
        double value = 0, nominal = 0;
    };
    std::vector<Alter> alters;
    double trtol = 0;     // the deck's truncation tolerance when 0
};

struct ArcDeck {
    std::string cell, corner;
    const Arc* arc = nullptr;
    size_t state = 0;
    bool output_rise = true;
    int steps = 20;       // the longest time step is the point's window over this count
    std::string options;  // .option line, part of the deck text
    // A parameterised copy of the netlist in place of the extracted one, with its parameters' nominal values
    fs::path netlist;
    std::map<std::string, double> parameter_values;
    double trtol = 0;     // the truncation tolerance in options, restored after a point that changes it
    // A net whose 10% to 90% swing is also measured as s_TAG, such as x or xdut.a_219_297
    std::string swing_node;
    bool swing_rise = true;
};

// A deck on the extracted netlist; callers set the parameterised netlist, trtol and swing node where they need them
ArcDeck make_arc_deck(const std::string& cell, const std::string& corner, const Arc* arc, size_t state, bool output_rise,
                      int steps, const std::string& options);

// Input edge that gives the requested output edge under a side state
bool input_rises(const Arc& arc, size_t state, bool output_rise);

// Most points (runs) one arc deck may hold
extern const size_t deck_point_cap;
// Throws naming the deck unless it holds 1 to deck_point_cap points
void check_deck_points(size_t count, const std::string& name);

Job arc_job(const Context& context, const ArcDeck& spec, const std::vector<DeckPoint>& points, const std::string& name);

// Stored tables of one cell and corner
struct EdgeTable {
    std::vector<std::vector<double>> delay_ns, transition_ns;
    std::vector<std::vector<int>> state;  // side state that gave the slowest delay
};
struct ArcTable {
    std::string from, to, sense;
    std::map<std::string, EdgeTable> edges;  // rise, fall (output edge)
};
struct CellTables {
    std::string cell, corner;
    std::vector<double> slew_ns, load_pf;
    std::vector<ArcTable> arcs;
    std::map<std::string, std::map<std::string, double>> pins;  // pin -> rise_capacitance_pf, fall_capacitance_pf
};
// The tables of one arc, by its pins; throws naming the cell when nldm.json lacks the arc
const ArcTable& arc_table(const CellTables& tables, const Arc& arc, const std::string& cell);

json tables_to_json(const CellTables& tables);
CellTables tables_from_json(const json& value);

// Charge over swing into a pin, in pF; of several arcs of one pin the greater value stands
void record_capacitance(std::map<std::string, std::map<std::string, double>>& pins, const std::string& pin, bool rise,
                        double charge, double vdd);

// Slowest side state at each grid point; ties keep the first state
EdgeTable slowest_state(const std::vector<EdgeTable>& per_state);

// The slowest output transition at the greatest slew and load, against the library's max_transition
struct MaxLoadCheck {
    std::string arc, edge;      // where the slowest transition is
    double transition_ns = 0;   // at the greatest slew and load
    double load_pf = 0;         // load that puts it at max_transition, linear between the last two loads
    bool passes = false;        // within max_load_tolerance of max_transition
};
extern const double max_load_tolerance;
MaxLoadCheck check_max_load(const CellTables& tables, double max_transition_ns);

// Window of a perturbed run, from the nominal point's delay and transition, with room for both to double
double settle_window_ns(double slew_ns, double delay_ns, double transition_ns);

// Index of the grid's middle point on an axis
size_t middle(size_t count);

void stage_tables(Context& context);

}  // namespace etch
