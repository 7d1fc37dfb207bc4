// Setup, hold and minimum pulse width of latches
#pragma once

#include "tables.hpp"

namespace etch {

enum class ConstraintKind { setup, hold, pulse };
std::string kind_name(ConstraintKind kind);

// Tolerances of the pass rules, as shares
struct ConstraintRule {
    double settle = 0.1;    // Q within this share of the swing from the rail it must hold
    double push_out = 0.1;  // delay at most this share over the relaxed delay (setup, pulse)
    double glitch = 0.1;    // Q's excursion from its rail at most this share of the swing (hold)
};
extern const ConstraintRule constraint_rule;

// What one run measured, in V and s. low and high are Q's extremes over the judged span: the tail of the window for
// setup and pulse, the whole run for hold. delay is D to Q (setup) or the enable's opening edge to Q (pulse).
struct ConstraintRun {
    double end_v = 0, low_v = 0, high_v = 0;
    double delay_s = 0;
};

struct ConstraintVerdict {
    bool stored = false;  // Q ends and stays at the level the rule asks for
    bool passes = false;
    double margin = 0;    // continuous where stored, not negative where it passes
};

// The rule of one kind for one run: data_rise is D's edge, relaxed_delay_s the delay of the relaxed run (setup and
// pulse only). A measure that is not a number fails with an error that names where.
ConstraintVerdict judge_run(ConstraintKind kind, const ConstraintRun& run, double relaxed_delay_s, bool data_rise, double vdd,
                            const ConstraintRule& rule, const std::string& where);

// Measures e_TAG, l_TAG, h_TAG and, with a delay, d_TAG of one run; an absent one fails naming where
ConstraintRun read_run(const std::map<std::string, double>& values, const std::string& tag, bool with_delay, const std::string& where);

// Of two constraint values, the one to write: the greater
double greater_constraint(double first, double second);

// Slope of each entry, (c(+1) - c(-1)) / 2, and sigma with R = I: the root sum of squares of the slopes, each counted
// once for every finger of its class
struct ConstraintSigma {
    std::vector<double> slopes;
    double sigma = 0;
};
ConstraintSigma constraint_sigma(const std::vector<double>& plus, const std::vector<double>& minus, const std::vector<size_t>& fingers,
                                 const std::string& where);

// A search for the boundary x above which runs pass, which keeps a bracket: low fails, high passes. It bisects on
// pass and fail, and once both ends are stored and within the interpolation width it takes false-position steps on
// the margin, then a pair of points around the estimate to close the bracket.
struct SearchLimits {
    double tolerance_ns = 1e-5;     // 0.01 ps
    double interpolation_ns = 0.01; // false position inside brackets this wide or narrower
    int rounds = 60;                // most rounds of a search
    int widenings = 8;              // most doublings of a bracket that does not hold
};

class BoundarySearch {
  public:
    // low must fail and high must pass; a search that may widen gets bounds it must stay within
    BoundarySearch(double low, double high, const SearchLimits& limits, const std::string& name, bool widen = false,
                   double floor = 0, double ceiling = 0);

    // Points to run next, in increasing order; empty once finished
    std::vector<double> proposals() const;
    // One verdict for each proposal, in order
    void record(const std::vector<ConstraintVerdict>& verdicts);

    bool finished() const { return phase_ == Phase::done; }
    double value() const;
    double low() const { return low_; }
    double high() const { return high_; }
    int rounds() const { return rounds_; }
    const std::string& name() const { return name_; }

  private:
    enum class Phase { check, narrow, done };
    void take(double x, const ConstraintVerdict& verdict);
    void settle();

    SearchLimits limits_;
    std::string name_;
    bool widen_ = false;
    double floor_ = 0, ceiling_ = 0;
    Phase phase_ = Phase::check;
    double low_ = 0, high_ = 0;
    bool low_stored_ = false;
    double low_margin_ = 0, high_margin_ = 0;    // true margins at the ends
    double low_weight_ = 1, high_weight_ = 1;    // Illinois halving of a stale end
    int kept_low_ = 0, kept_high_ = 0;           // rounds in a row that an end stayed
    double estimate_ = 0;
    bool has_estimate_ = false;
    std::vector<double> next_;
    double span_ = 0;
    bool downward_ = false;  // widening towards lower x
    int rounds_ = 0, widened_ = 0;
};

// Times of one grid point's runs, in ns. x is the skew (setup, hold) or the enable's pulse width (pulse).
struct ConstraintTimeline {
    ConstraintKind kind = ConstraintKind::setup;
    bool data_rise = true;
    bool transparent_high = true;
    double data_ramp = 0, close_ramp = 0, open_ramp = 0;        // 0 to 100% times of the straight ramps
    double data_before = 0, close_before = 0, open_before = 0;  // ramp start to its threshold crossing
    double failing = 0, relaxed = 0;                           // x of the failing and the relaxed end
    double enable_cross = 0;   // closing crossing (setup, hold) or the pulse's opening crossing (pulse)
    double close_cross = 0;    // pulse: the crossing of the closing edge that stores the old value
    double data_cross = 0;     // pulse: D's crossing
    double judged_from = 0, tail = 0, end = 0, stop = 0;
};
ConstraintTimeline constraint_timeline(ConstraintKind kind, bool data_rise, bool transparent_high, double enable_slew_ns,
                                       double data_slew_ns, const Thresholds& thresholds);

// Piecewise-linear points (ns, V) of D and of the enable for one run at x
struct Waveforms {
    std::vector<std::pair<double, double>> data, enable;
};
Waveforms constraint_waveforms(const ConstraintTimeline& timeline, double x, double vdd);

// One run of a constraint deck
struct ConstraintRunSpec {
    std::string tag;
    ConstraintTimeline timeline;
    double x = 0;
    Perturbation perturbation;  // no devices for a nominal run
};
Job constraint_job(const Context& context, const std::string& cell, const std::string& corner,
                   const std::vector<ConstraintRunSpec>& runs, const std::string& name);

// Liberty text of one cell's constraints from its constraints.json, in the library's time unit: the templates for the
// library group, the setup and hold groups for the data pin and the pulse-width group for the enable pin
struct ConstraintLiberty {
    std::string templates, data_pin, enable_pin;
};
ConstraintLiberty constraint_liberty(const fs::path& file, const std::string& time_unit);

// Monte Carlo bench for signoff that searches setup and hold constraints at the middle slews of a constraints.json in
// its own .control block, by the stage's rule, and prints each in ps as KIND_DATA_EDGE_mid (setup_d_rise_mid)
struct BenchConstraint {
    ConstraintKind kind = ConstraintKind::setup;
    bool data_rise = true;
};
std::string constraint_bench(const Context& context, const std::string& cell, const std::string& corner, const fs::path& file,
                             const std::vector<BenchConstraint>& points);

void stage_constraints(Context& context);

}  // namespace etch
