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

// Factors in the roles of the thesis's: currents (equations 3.26, 3.27), load (3.33), mean-ratio line (3.36)
struct StackFit {
    double series_factor = 0;
    double drive_factor = 1;  // the coefficients fix only the ratio of the two, so the drive factor is held at 1
    double load_factor = 0;
    double ratio_slope = 0, ratio_intercept = 0;
    size_t points = 0;
};

// Least-squares fit over the points that are not held out; capacitance is the pulled node's counted capacitance
StackFit fit_stack(const std::vector<SweepPoint>& sweep, double reference_w_um, double capacitance);

// Fitted model at one width, relative to the reference width's delay
struct StackPrediction {
    double ratio = 0;                  // T(W) / T(reference)
    double a_series = 0, a_drive = 0;  // per A
    double a_load = 0;                 // per F
};
StackPrediction predict_stack(const StackFit& fit, const SweepPoint& point, const SweepPoint& reference, double capacitance);

// Signed relative errors of the model at a held-out width, and the one of greatest magnitude
struct HeldOutError {
    double ratio = 0, a_series = 0, a_drive = 0, a_load = 0;
    double worst() const;
};
HeldOutError held_out_error(const StackPrediction& model, const SweepPoint& point, const SweepPoint& reference);

// The sweep and drawn width of a stack from a JSON case: {"reference_w_um", "capacitance_f", "sweep": [...]}
std::vector<SweepPoint> sweep_from_json(const json& value, const std::string& what);

// Widths of the series sweep, evenly inside the card's range with the one nearest the drawn width replaced by it
std::vector<double> sweep_widths(double wmin_um, double wmax_um, double drawn_um, size_t count, size_t& drawn_index);
// Two sweep indices held out of the fit, never the drawn width's
std::vector<size_t> held_out_indices(size_t count, size_t drawn_index);

// The width deck at a drawn width must give the device table's Idsat within 0.5% and Vth within 1 mV
void check_against_table(const std::string& what, double deck_idsat, double deck_vth, double table_idsat, double table_vth);

void stage_stack(Context& context);

}  // namespace etch
