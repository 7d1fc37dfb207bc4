// SLEEP-gated series stacks and the thesis's stack model
#pragma once

#include <set>

#include "tables.hpp"

#include <optional>

namespace etch {

// Electrically parallel devices of one stack position: same model, size, gate and channel nets
struct StackGroup {
    std::vector<std::string> devices;  // X2, or the fingers X13 X19 ...
    std::string model;
    double w_um = 0, l_um = 0;
    std::string gate;
};

struct Stack {
    std::string cell;
    StackGroup series;  // gate on SLEEP, SLEEP_B or a net derived from them
    StackGroup drive;   // gate on a data input or a net derived from one
    std::string node;   // net the stack pulls
    std::string middle; // net between the two groups
    std::string rail;   // supply at the far end
    bool pmos = false;  // pulls the node up
    bool series_on_top = false;  // the series group touches the pulled node
    std::string name() const;   // X2+X0
};

// Stacks of one netlist; enables are the isolation enable pins (SLEEP, SLEEP_B)
std::vector<Stack> find_stacks(const Netlist& netlist, const Kit& kit, const std::vector<std::string>& enables);

// Nets in the fan-out of the seeds through gates and channels: a net is reached through the gate of a device whose
// drain or source it is, and through any channel that touches a reached net, whatever that channel's gate
std::set<std::string> fan_out(const Netlist& netlist, const Kit& kit, const std::set<std::string>& seeds);

// Switch-level levels of every net for one input vector: 1, 0, or -1 where the net is not driven to one rail
std::map<std::string, int> switch_levels(const Netlist& netlist, const Kit& kit, const std::map<std::string, int>& inputs);

// Whether both groups of a stack conduct at these net levels
bool stack_conducts(const Stack& stack, const std::map<std::string, int>& levels);

// An arc edge that a stack pulls: the stack is off before the input edge and on after it
struct PulledEdge {
    size_t arc = 0, state = 0;
    std::string from, to;
    bool output_rise = true;
    bool input_rise = true;
};
std::vector<PulledEdge> pulled_edges(const Stack& stack, const Netlist& netlist, const Kit& kit, const CellArcs& arcs);

// Stack model, section 3.2 of the thesis: top is the device at the pulled node, bottom the one at the rail
struct StackDevice {
    double vp = 0;     // pinch-off voltage VDD - |Vth|
    double idsat = 0;  // |Id| at |VGS| = |VDS| = VDD
};

// Pinch-off resistance ratio, equation 3.12: R_top / (R_top + R_bottom) with R = Vp / Idsat
double pinch_off_alpha(const StackDevice& top, const StackDevice& bottom);

// Linear-region delay from 90% to 10% with the current of equation 3.13, in seconds; beta from Idsat = beta Vp^2 / 2
double log_form_delay(double capacitance, double alpha, const StackDevice& top, double vdd);

// Coefficient A0 of equation 3.17: the log form's delay over C / (beta VDD) at alpha = 1
double integral_coefficient(double vp, double vdd);

// Saturation-current form, equation 3.19, with Vp of the top device
double saturation_form_delay(double capacitance, double vdd, const StackDevice& top, double series_idsat, double drive_idsat);
// Its factor K = A0 C Vp^2 / (2 VDD) on the sum of the two resistances 1 / Idsat, in s A
double saturation_form_prefactor(double capacitance, double vdd, const StackDevice& top);

// Relative coefficients (1/T) dT/dI of equations 3.23 and 3.24, with correction factors on each current
struct Coefficients {
    double series = 0, drive = 0;
};
Coefficients relative_coefficients(double series_idsat, double drive_idsat, double series_factor = 1, double drive_factor = 1);

// Finite difference around a width: central, or three-point one-sided at a card edge
enum class Difference { central, forward, backward };

struct Stepped {
    double w_um = 0, step_um = 0;
    Difference kind = Difference::central;
    // The two stepped widths
    std::vector<double> widths() const;
    // Slope from the value at w_um and at the two stepped widths, in their order
    double slope(double at, double first, double second) const;
};

// One width of the series group's sweep, as simulated
struct SweepPoint {
    double w_um = 0;
    double series_idsat = 0, drive_idsat = 0;  // of the whole group, A
    double delay = 0;                          // simulated 90% to 10% swing, s
    double a_series = 0, a_drive = 0;          // simulated (1/T) dT/dI, per A
    double a_load = 0;                         // simulated (1/T) dT/dC, per F
    bool held_out = false;
};

// Fitted stack model: T = T0 + K ((1 / (f_s I_s))^q + (1 / (f_d I_d))^q)^(1/q), with K of equation 3.19 at the drawn
// widths. The thesis's form is q = 1 and T0 = 0; the mean-ratio line (3.36) follows from T0 at the reference width.
struct StackFit {
    double series_factor = 0, drive_factor = 0;  // currents, equations 3.26 and 3.27
    double exponent = 1;                         // q
    double fixed_s = 0;                          // T0, the part of the delay that neither current sets
    double prefactor = 0;                        // K, s A
    double load_factor = 0;                      // equation 3.33
    double ratio_slope = 0, ratio_intercept = 0;
    size_t points = 0, iterations = 0;
};

// Delay and relative coefficients (1/T) dT/dI of the fitted model at one pair of currents
double stack_delay(const StackFit& fit, double series_idsat, double drive_idsat);
Coefficients stack_coefficients(const StackFit& fit, double series_idsat, double drive_idsat);

// Least-squares fit of the factors, q and T0 to the delays and both coefficients of the points that are not held out,
// and of the load factor to their load coefficients; prefactor is K, capacitance the pulled node's counted capacitance
StackFit fit_stack(const std::vector<SweepPoint>& sweep, double reference_w_um, double capacitance, double prefactor);

// Fitted model at one width, and its delay relative to the reference width's
struct StackPrediction {
    double ratio = 0;                  // T(W) / T(reference)
    double delay = 0;                  // s
    double a_series = 0, a_drive = 0;  // per A
    double a_load = 0;                 // per F
};
StackPrediction predict_stack(const StackFit& fit, const SweepPoint& point, const SweepPoint& reference, double capacitance);

// Signed relative errors of the model at a held-out width, and the one of greatest magnitude
struct HeldOutError {
    double ratio = 0, delay = 0, a_series = 0, a_drive = 0, a_load = 0;
    double delay_difference_s = 0;  // model minus simulation
    double worst() const;
};
HeldOutError held_out_error(const StackPrediction& model, const SweepPoint& point, const SweepPoint& reference);

// Limit on points that a fit never saw: 5% of the direct run, or 2 ps for a delay
extern const double held_out_limit;
extern const double held_out_delay_floor_s;

// Quantities of one held-out width that miss the limit, as "a drive +5.1%", empty when every one is within
std::vector<std::string> held_out_misses(const HeldOutError& error);

// The sweep and drawn width of a stack from a JSON case: {"reference_w_um", "capacitance_f", "sweep": [...]}
std::vector<SweepPoint> sweep_from_json(const json& value, const std::string& what);

// One held-out row and one stack of a corner's stack.json, as the report and the gate read them
struct HeldOutRow {
    double w_um = 0;
    HeldOutError error;
    std::vector<std::string> misses;
};
struct StackRecord {
    std::string name;
    bool modelled = false;  // every held-out quantity within the limit
    std::vector<HeldOutRow> rows;
    std::vector<std::string> reasons;  // the misses as stack.json lists them
};
// Stacks of stack.json; a missing file, a missing field or a verdict that disagrees with the errors fails
std::vector<StackRecord> read_stack_records(const fs::path& file);

// Failures of the stack gate: every stack that misses (keyed CELL/STACK/CORNER), and every row plan:stack:KEY of
// signoff/pending whose stack now passes
std::vector<std::string> stack_gate_failures(const std::map<std::string, StackRecord>& judged, const fs::path& pending);

// Widths of the series sweep, evenly inside the card's range with the one nearest the drawn width replaced by it
std::vector<double> sweep_widths(double wmin_um, double wmax_um, double drawn_um, size_t count, size_t& drawn_index);
// Two sweep indices held out of the fit, never the drawn width's
std::vector<size_t> held_out_indices(size_t count, size_t drawn_index);

// The width deck at a drawn width must give the device table's Idsat within 0.5% and Vth within 1 mV
void check_against_table(const std::string& what, double deck_idsat, double deck_vth, double table_idsat, double table_vth);

void stage_stack(Context& context);

}  // namespace etch
