// Setup, hold and minimum pulse width of latches
#include "constraints.hpp"

#include "liberty.hpp"
#include "sensitivity.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

namespace etch {

const ConstraintRule constraint_rule;

std::string kind_name(ConstraintKind kind) {
    switch (kind) {
        case ConstraintKind::setup: return "setup";
        case ConstraintKind::hold: return "hold";
        case ConstraintKind::pulse: return "pulse";
    }
    throw Error("unknown constraint kind");
}

namespace {

// First input movement, the distance of the relaxed and failing ends, and the window after the last movement
const double start_ns = 0.05;
const double gap_ns = 1.0;
const double settle_ns = 1.0;
const double tail_ns = 0.5;
const double narrowest_pulse_ns = 0.001;

// The sensitivity decks' integration, because a sigma here is a difference of two searched values as well
const char* constraint_options = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15";
const int constraint_steps = 20;
const size_t runs_per_deck = 16;

// Half width of the bracket that a search under one step starts from, around the nominal value
const double step_bracket_ns = 0.002;

// Monte Carlo bench: half width in sigmas, least half width, bisection steps and doublings
const double bench_sigmas = 5;
const double bench_least_ns = 0.001;
const int bench_steps = 10;
const int bench_widenings = 3;

void check_measure(double value, const std::string& measure, const std::string& where) {
    if (!std::isfinite(value)) throw Error(where + ": measure " + measure + " is missing or not a number");
}

double ramp_ns(double slew_ns, bool rise, const Thresholds& t) {
    double share = (rise ? t.slew_upper_rise - t.slew_lower_rise : t.slew_upper_fall - t.slew_lower_fall) / 100;
    if (!(share > 0)) throw Error("the slew thresholds leave no span between them");
    return slew_ns / share;
}

// Share of a ramp from its start to its input-threshold crossing
double crossing_share(bool rise, const Thresholds& t) { return rise ? t.input_rise / 100 : 1 - t.input_fall / 100; }

std::string pwl_text(const std::vector<std::pair<double, double>>& points) {
    std::string out = "[";
    for (const auto& [time, volts] : points) out += " " + format_g(time, 12) + "n " + format_g(volts, 8);
    return out + " ]";
}

std::string entry_label(int sign) { return sign > 0 ? "+1 sigma" : "-1 sigma"; }

}  // namespace

ConstraintVerdict judge_run(ConstraintKind kind, const ConstraintRun& run, double relaxed_delay_s, bool data_rise, double vdd,
                            const ConstraintRule& rule, const std::string& where) {
    if (!(vdd > 0)) throw Error(where + ": the supply must be positive");
    check_measure(run.end_v, "Q at the end of the window", where);
    check_measure(run.low_v, "Q's least value", where);
    check_measure(run.high_v, "Q's greatest value", where);
    ConstraintVerdict verdict;
    double band = rule.settle * vdd;
    if (kind == ConstraintKind::hold) {
        double old = data_rise ? 0 : vdd;
        double excursion = std::max(std::abs(run.high_v - old), std::abs(run.low_v - old));
        verdict.stored = std::abs(run.end_v - old) <= band;
        verdict.margin = rule.glitch - excursion / vdd;
        verdict.passes = verdict.stored && verdict.margin >= 0;
        return verdict;
    }
    check_measure(run.delay_s, kind == ConstraintKind::setup ? "D to Q delay" : "enable to Q delay", where);
    check_measure(relaxed_delay_s, "relaxed delay", where);
    if (!(relaxed_delay_s > 0)) throw Error(where + ": the relaxed delay " + format_g(relaxed_delay_s) + " s is not positive");
    double fresh = data_rise ? vdd : 0;
    verdict.stored = std::abs(run.end_v - fresh) <= band && std::abs(run.low_v - fresh) <= band && std::abs(run.high_v - fresh) <= band;
    verdict.margin = 1 + rule.push_out - run.delay_s / relaxed_delay_s;
    verdict.passes = verdict.stored && verdict.margin >= 0;
    return verdict;
}

ConstraintRun read_run(const std::map<std::string, double>& values, const std::string& tag, bool with_delay, const std::string& where) {
    auto take = [&](const std::string& letter) {
        auto found = values.find(letter + "_" + tag);
        if (found == values.end()) throw Error(where + ": measure " + letter + "_" + tag + " is missing");
        check_measure(found->second, letter + "_" + tag, where);
        return found->second;
    };
    ConstraintRun run;
    run.end_v = take("e");
    run.low_v = take("l");
    run.high_v = take("h");
    run.delay_s = with_delay ? take("d") : 0;
    return run;
}

double greater_constraint(double first, double second) {
    if (!std::isfinite(first) || !std::isfinite(second)) throw Error("a constraint value is not a number");
    return std::max(first, second);
}

ConstraintSigma constraint_sigma(const std::vector<double>& plus, const std::vector<double>& minus, const std::vector<size_t>& fingers,
                                 const std::string& where) {
    if (plus.size() != minus.size() || plus.size() != fingers.size())
        throw Error(where + ": " + std::to_string(plus.size()) + " values under +1 sigma, " + std::to_string(minus.size()) + " under -1 sigma and " +
                    std::to_string(fingers.size()) + " finger counts");
    ConstraintSigma out;
    double sum = 0;
    for (size_t e = 0; e < plus.size(); ++e) {
        if (!std::isfinite(plus[e]) || !std::isfinite(minus[e])) throw Error(where + ": entry " + std::to_string(e) + " has no stepped value");
        if (fingers[e] == 0) throw Error(where + ": entry " + std::to_string(e) + " has no finger");
        double slope = (plus[e] - minus[e]) / 2;
        out.slopes.push_back(slope);
        sum += double(fingers[e]) * slope * slope;
    }
    out.sigma = std::sqrt(sum);
    return out;
}

// Boundary search

BoundarySearch::BoundarySearch(double low, double high, const SearchLimits& limits, const std::string& name, bool widen,
                               double floor, double ceiling)
    : limits_(limits), name_(name), widen_(widen), floor_(floor), ceiling_(ceiling), low_(low), high_(high) {
    if (!std::isfinite(low) || !std::isfinite(high) || !(low < high)) throw Error(name + ": a bracket needs low below high");
    if (!(limits.tolerance_ns > 0) || limits.rounds < 1) throw Error(name + ": the search needs a tolerance and a round count");
    if (widen && !(floor <= low && high <= ceiling)) throw Error(name + ": the bracket lies outside its bounds");
    next_ = {low, high};
}

std::vector<double> BoundarySearch::proposals() const { return phase_ == Phase::done ? std::vector<double>{} : next_; }

double BoundarySearch::value() const {
    if (phase_ != Phase::done) throw Error(name_ + ": the search has not finished");
    // Interpolate the margin where both ends hold Q; at a capture cliff take the passing end
    if (low_stored_ && high_margin_ > low_margin_) {
        double x = low_ + (high_ - low_) * (-low_margin_) / (high_margin_ - low_margin_);
        return std::clamp(x, low_, high_);
    }
    return high_;
}

void BoundarySearch::take(double x, const ConstraintVerdict& verdict) {
    if (verdict.passes) {
        high_ = x;
        high_margin_ = verdict.margin;
        high_weight_ = 1;
    } else {
        low_ = x;
        low_stored_ = verdict.stored;
        low_margin_ = verdict.margin;
        low_weight_ = 1;
    }
}

void BoundarySearch::record(const std::vector<ConstraintVerdict>& verdicts) {
    if (phase_ == Phase::done) throw Error(name_ + ": the search has finished");
    if (verdicts.size() != next_.size())
        throw Error(name_ + ": " + std::to_string(verdicts.size()) + " verdicts for " + std::to_string(next_.size()) + " points");
    if (++rounds_ > limits_.rounds)
        throw Error(name_ + ": no bracket of " + format_g(limits_.tolerance_ns * 1e3) + " ps within " + std::to_string(limits_.rounds) +
                    " rounds (bracket " + format_g(low_, 10) + " to " + format_g(high_, 10) + " ns)");

    if (phase_ == Phase::check) {
        bool bracketed = false;
        if (next_.size() == 2) {
            bracketed = !verdicts[0].passes && verdicts[1].passes;
            if (!bracketed && (!widen_ || (verdicts[0].passes && !verdicts[1].passes)))
                throw Error(name_ + ": the bracket does not hold: the run at " + format_g(next_[0], 10) + " ns " +
                            (verdicts[0].passes ? "passes" : "fails") + " and the one at " + format_g(next_[1], 10) + " ns " +
                            (verdicts[1].passes ? "passes" : "fails") + "; the lower end must fail and the upper pass");
            span_ = next_[1] - next_[0];
            downward_ = verdicts[0].passes;
            if (bracketed || downward_) take(next_[0], verdicts[0]);
            if (bracketed || !downward_) take(next_[1], verdicts[1]);
        } else {
            bracketed = verdicts[0].passes != downward_;
            take(next_[0], verdicts[0]);
        }
        if (bracketed) {
            phase_ = Phase::narrow;
            settle();
            return;
        }

        // Move the bracket the way the boundary lies, doubling its span each time
        if (++widened_ > limits_.widenings)
            throw Error(name_ + ": no bracket within " + std::to_string(limits_.widenings) + " widenings (last candidate " +
                        format_g(next_.front(), 10) + " ns)");
        span_ *= 2;
        if (downward_) {
            if (high_ <= floor_) throw Error(name_ + ": the run at the failing end of the nominal search, " + format_g(floor_, 10) + " ns, passes");
            next_ = {std::max(floor_, high_ - span_)};
        } else {
            if (low_ >= ceiling_) throw Error(name_ + ": the run at the relaxed end of the nominal search, " + format_g(ceiling_, 10) + " ns, fails");
            next_ = {std::min(ceiling_, low_ + span_)};
        }
        return;
    }

    // A pass below a fail means the rule is not monotone there
    for (size_t k = 0; k + 1 < verdicts.size(); ++k)
        if (verdicts[k].passes && !verdicts[k + 1].passes)
            throw Error(name_ + ": the run at " + format_g(next_[k], 10) + " ns passes and the one at " + format_g(next_[k + 1], 10) +
                        " ns fails, so the rule is not monotone there");

    double old_low = low_, old_high = high_;
    for (size_t k = 0; k < verdicts.size(); ++k) take(next_[k], verdicts[k]);
    bool kept_low = low_ == old_low, kept_high = high_ == old_high;

    // Illinois: halve the margin of an end that stays twice in a row
    kept_low_ = kept_low && !kept_high ? kept_low_ + 1 : 0;
    kept_high_ = kept_high && !kept_low ? kept_high_ + 1 : 0;
    if (kept_low_ >= 2) low_weight_ /= 2;
    if (kept_high_ >= 2) high_weight_ /= 2;
    settle();
}

void BoundarySearch::settle() {
    double width = high_ - low_;
    double tolerance = limits_.tolerance_ns;
    if (width <= tolerance) {
        phase_ = Phase::done;
        next_.clear();
        return;
    }
    if (low_stored_ && width <= limits_.interpolation_ns && high_margin_ * high_weight_ > low_margin_ * low_weight_) {
        double a = low_margin_ * low_weight_, b = high_margin_ * high_weight_;
        double estimate = low_ + width * (-a) / (b - a);
        bool close = has_estimate_ && std::abs(estimate - estimate_) <= tolerance / 4;
        estimate_ = estimate;
        has_estimate_ = true;
        if (close) {
            // Two estimates agree: a pair either side closes the bracket
            next_.clear();
            for (double x : {estimate - 0.45 * tolerance, estimate + 0.45 * tolerance})
                if (x > low_ && x < high_) next_.push_back(x);
            if (!next_.empty()) return;
        }
        next_ = {std::clamp(estimate, low_ + tolerance / 4, high_ - tolerance / 4)};
        return;
    }
    has_estimate_ = false;
    next_ = {(low_ + high_) / 2};
}

// Timeline and waveforms

ConstraintTimeline constraint_timeline(ConstraintKind kind, bool data_rise, bool transparent_high, double enable_slew_ns,
                                       double data_slew_ns, const Thresholds& thresholds) {
    if (!(enable_slew_ns > 0) || !(data_slew_ns > 0)) throw Error("constraint slews must be positive");
    ConstraintTimeline line;
    line.kind = kind;
    line.data_rise = data_rise;
    line.transparent_high = transparent_high;
    bool open_rise = transparent_high, close_rise = !transparent_high;
    line.data_ramp = ramp_ns(data_slew_ns, data_rise, thresholds);
    line.open_ramp = ramp_ns(enable_slew_ns, open_rise, thresholds);
    line.close_ramp = ramp_ns(enable_slew_ns, close_rise, thresholds);
    line.data_before = line.data_ramp * crossing_share(data_rise, thresholds);
    line.open_before = line.open_ramp * crossing_share(open_rise, thresholds);
    line.close_before = line.close_ramp * crossing_share(close_rise, thresholds);
    double data_after = line.data_ramp - line.data_before, close_after = line.close_ramp - line.close_before;
    double open_after = line.open_ramp - line.open_before;

    // The relaxed end leaves gap_ns between the inputs' movements one way, the failing end the other way
    double last = 0;
    switch (kind) {
        case ConstraintKind::setup:
            line.failing = -(close_after + gap_ns + line.data_before);
            line.relaxed = data_after + gap_ns + line.close_before;
            line.enable_cross = start_ns + line.data_before + line.relaxed;
            last = std::max(line.enable_cross + close_after, line.enable_cross - line.failing + data_after);
            break;
        case ConstraintKind::hold:
            line.failing = -(data_after + gap_ns + line.close_before);
            line.relaxed = close_after + gap_ns + line.data_before;
            line.enable_cross = start_ns + line.data_before - line.failing;
            last = std::max(line.enable_cross + close_after, line.enable_cross + line.relaxed + data_after);
            break;
        case ConstraintKind::pulse: {
            // Close and store the old value, move D, then open for a pulse of width x
            line.close_cross = start_ns + line.close_before;
            double data_start = start_ns + line.close_ramp + gap_ns;
            line.data_cross = data_start + line.data_before;
            double open_start = data_start + line.data_ramp + gap_ns;
            line.enable_cross = open_start + line.open_before;
            line.failing = narrowest_pulse_ns;
            line.relaxed = open_after + gap_ns + line.close_before;
            last = line.enable_cross + line.relaxed + close_after;
            break;
        }
    }
    line.tail = last + settle_ns;
    line.end = line.tail + tail_ns;
    line.stop = line.end + 0.01;
    line.judged_from = kind == ConstraintKind::hold ? start_ns : line.tail;
    return line;
}

Waveforms constraint_waveforms(const ConstraintTimeline& line, double x, double vdd) {
    if (!std::isfinite(x)) throw Error("a constraint run needs a finite skew or width");
    double old = line.data_rise ? 0 : vdd, fresh = line.data_rise ? vdd : 0;
    double open = line.transparent_high ? vdd : 0, closed = line.transparent_high ? 0 : vdd;
    Waveforms out;
    double data_cross = line.kind == ConstraintKind::setup ? line.enable_cross - x
                        : line.kind == ConstraintKind::hold ? line.enable_cross + x
                                                            : line.data_cross;
    double data_start = data_cross - line.data_before;
    if (!(data_start > 0)) throw Error("a " + kind_name(line.kind) + " run at " + format_g(x) + " ns moves D before the run starts");
    out.data = {{0, old}, {data_start, old}, {data_start + line.data_ramp, fresh}};

    if (line.kind != ConstraintKind::pulse) {
        double close_start = line.enable_cross - line.close_before;
        out.enable = {{0, open}, {close_start, open}, {close_start + line.close_ramp, closed}};
        return out;
    }

    // Opening ramp, then the closing ramp x later; ramps that overlap meet at a peak short of the rail
    if (!(x > 0)) throw Error("a pulse needs a positive width, not " + format_g(x) + " ns");
    double open_start = line.enable_cross - line.open_before, close_start = line.enable_cross + x - line.close_before;
    out.enable = {{0, open}, {start_ns, open}, {start_ns + line.close_ramp, closed}, {open_start, closed}};
    if (close_start > open_start + line.open_ramp) {
        out.enable.push_back({open_start + line.open_ramp, open});
        out.enable.push_back({close_start, open});
    } else {
        double peak = (1 + open_start / line.open_ramp + close_start / line.close_ramp) / (1 / line.open_ramp + 1 / line.close_ramp);
        double share = (peak - open_start) / line.open_ramp;
        double needed = std::max(line.open_before / line.open_ramp, 1 - line.close_before / line.close_ramp);
        if (!(share > needed) || !(share <= 1))
            throw Error("a pulse of " + format_g(x) + " ns is too narrow for its ramps to cross the thresholds");
        out.enable.push_back({peak, closed + share * (open - closed)});
    }
    out.enable.push_back({close_start + line.close_ramp, closed});
    for (const auto* points : {&out.data, &out.enable})
        for (size_t k = 1; k < points->size(); ++k)
            if (!((*points)[k].first > (*points)[k - 1].first)) throw Error("a constraint waveform's times do not increase");
    return out;
}

// Decks

Job constraint_job(const Context& context, const std::string& cell, const std::string& corner_name,
                   const std::vector<ConstraintRunSpec>& runs, const std::string& name) {
    check_deck_points(runs.size(), name);
    const CellConfig& config = context.cells.at(cell);
    if (!config.latch) throw Error(name + ": config/cells/" + cell + ".toml describes no latch");
    const LatchConfig& latch = *config.latch;
    const Corner& corner = context.kit.corner(corner_name);
    Thresholds t = read_thresholds(read_liberty_header(context.kit.liberty_path(corner)));
    double vdd = corner.vdd;
    std::string data = lower(latch.data), enable = lower(latch.enable), output = lower(latch.output);
    double open = latch.transparent ? vdd : 0;

    auto values = deck_values(context, cell, corner_name, false);
    values["sources"] = "v_" + data + " " + data + " 0 pwl(0 0 1n 0)\nv_" + enable + " " + enable + " 0 pwl(0 " + format_g(open) +
                        " 1n " + format_g(open) + ")";
    values["output"] = output;
    values["load"] = format_g(latch.constraint_load_pf) + "p";
    values["options"] = constraint_options;

    std::map<std::string, std::string> nominal_names;
    std::vector<const Perturbation*> perturbations;
    for (const auto& run : runs) perturbations.push_back(&run.perturbation);
    values["nominal"] = trim(perturbation_nominals(perturbations, nominal_names));

    Job job;
    job.name = name;
    std::string body;
    std::vector<std::string> kinds;
    for (const auto& run : runs) {
        const ConstraintTimeline& line = run.timeline;
        Waveforms waves = constraint_waveforms(line, run.x, vdd);
        std::string edge = line.data_rise ? "rise" : "fall";
        if (std::find(kinds.begin(), kinds.end(), kind_name(line.kind)) == kinds.end()) kinds.push_back(kind_name(line.kind));
        body += "* " + run.tag + ": " + kind_name(line.kind) + " D " + edge + " at " + format_g(run.x, 10) + " ns" +
                (run.perturbation.devices.empty() ? "" : ", " + run.perturbation.parameter + " step " + format_g(run.perturbation.delta)) + "\n";
        body += "destroy all\n";
        body += "alter @v_" + data + "[pwl] = " + pwl_text(waves.data) + "\n";
        body += "alter @v_" + enable + "[pwl] = " + pwl_text(waves.enable) + "\n";
        body += perturbation_apply(run.perturbation, nominal_names);
        double longest = line.stop / constraint_steps;
        body += "tran " + format_g(longest / 10) + "n " + format_g(line.stop, 12) + "n 0 " + format_g(longest) + "n\n";
        std::string end = format_g(line.end, 12) + "n", from = format_g(line.judged_from, 12) + "n";
        body += "meas tran e_" + run.tag + " find v(" + output + ") at=" + end + "\n";
        body += "meas tran h_" + run.tag + " max v(" + output + ") from=" + from + " to=" + end + "\n";
        body += "meas tran l_" + run.tag + " min v(" + output + ") from=" + from + " to=" + end + "\n";
        for (const char* letter : {"e", "h", "l"}) job.measures.push_back(std::string(letter) + "_" + run.tag);
        if (line.kind != ConstraintKind::hold) {
            // Q, held at its old level until the end of the window, so that its last crossing always exists
            double old = line.data_rise ? 0 : vdd, fresh = line.data_rise ? vdd : 0;
            std::string at = format_g(line.end * 1e-9, 12);
            body += "let guard = (time gt " + at + ") * " + format_g(fresh) + " + (time le " + at + ") * " + format_g(old) + "\n";
            body += std::string("let qx = (v(") + output + ") + guard " + (line.data_rise ? "+" : "-") + " abs(v(" + output + ") - guard)) / 2\n";
            bool trigger_rise = line.kind == ConstraintKind::setup ? line.data_rise : line.transparent_high;
            std::string trigger = line.kind == ConstraintKind::setup ? data : enable;
            double trigger_at = vdd * (trigger_rise ? t.input_rise : t.input_fall) / 100;
            double target_at = vdd * (line.data_rise ? t.output_rise : t.output_fall) / 100;
            body += "meas tran d_" + run.tag + " trig v(" + trigger + ") val=" + format_g(trigger_at) + (trigger_rise ? " rise=1" : " fall=1") +
                    " targ qx val=" + format_g(target_at) + (line.data_rise ? " rise=last" : " fall=last") + "\n";
            job.measures.push_back("d_" + run.tag);
        }
        for (const char* letter : {"e", "h", "l", "d"})
            if (line.kind != ConstraintKind::hold || std::string(letter) != "d") body += "print " + std::string(letter) + "_" + run.tag + "\n";
        body += perturbation_restore(run.perturbation, nominal_names);
    }
    std::string what;
    for (const auto& kind : kinds) what += (what.empty() ? "" : ", ") + kind;
    values["what"] = what + ", " + std::to_string(runs.size()) + " runs";
    values["runs"] = trim(body);
    job.deck = fill_template(read_text("decks/constraint.sp"), values);
    return job;
}

// Liberty text

namespace {

std::string liberty_number(double value) { return format_g(value, 8); }

std::string liberty_list(const std::vector<double>& values, double scale) {
    std::string out;
    for (double value : values) out += (out.empty() ? "" : ", ") + liberty_number(value * scale);
    return "\"" + out + "\"";
}

// A table group at the indentation of a timing group's contents
std::string constraint_table(const std::string& group, const std::string& template_name, const std::vector<double>& related,
                             const std::vector<double>* constrained, const std::vector<std::vector<double>>& values, double scale,
                             bool sigma) {
    std::string pad(16, ' ');
    std::string out = pad + group + " (\"" + template_name + "\") {\n";
    if (sigma) out += pad + "  sigma_type : \"early_and_late\";\n";
    out += pad + "  index_1(" + liberty_list(related, scale) + ");\n";
    if (constrained) out += pad + "  index_2(" + liberty_list(*constrained, scale) + ");\n";
    out += pad + "  values(";
    for (size_t i = 0; i < values.size(); ++i) out += (i ? ", \\\n" + pad + "    " : "") + liberty_list(values[i], scale);
    return out + ");\n" + pad + "}\n";
}

std::vector<std::vector<double>> square_table(const json& value, size_t n, bool sigma, const std::string& what, const std::string& source) {
    auto table = value.get<std::vector<std::vector<double>>>();
    if (table.size() != n) throw Error(source + ": " + what + " has " + std::to_string(table.size()) + " rows, not " + std::to_string(n));
    for (const auto& row : table) {
        if (row.size() != n) throw Error(source + ": a row of " + what + " has " + std::to_string(row.size()) + " entries, not " + std::to_string(n));
        for (double entry : row)
            if (!std::isfinite(entry) || (sigma && entry < 0)) throw Error(source + ": " + what + " holds " + format_g(entry));
    }
    return table;
}

}  // namespace

ConstraintLiberty constraint_liberty(const fs::path& file, const std::string& time_unit) {
    std::string source = file.string();
    json constraints = read_json(file);
    double scale = 1e-9 / time_unit_seconds(time_unit);
    ConstraintLiberty out;
    try {
        auto slews = constraints.at("slew_ns").get<std::vector<double>>();
        check_axis(slews, source + ": slew_ns");
        size_t n = slews.size();
        std::string enable = constraints.at("enable").get<std::string>();
        bool transparent_high = constraints.at("transparent").get<int>() == 1;
        std::string closing = transparent_high ? "falling" : "rising";
        std::string grid = "etch_constraint_" + std::to_string(n) + "x" + std::to_string(n), line = "etch_pulse_" + std::to_string(n);

        out.templates = "    lu_table_template (\"" + grid + "\") {\n"
                        "        variable_1 : \"related_pin_transition\";\n"
                        "        variable_2 : \"constrained_pin_transition\";\n"
                        "        index_1(" + liberty_list(slews, scale) + ");\n"
                        "        index_2(" + liberty_list(slews, scale) + ");\n    }\n"
                        "    lu_table_template (\"" + line + "\") {\n"
                        "        variable_1 : \"related_pin_transition\";\n"
                        "        index_1(" + liberty_list(slews, scale) + ");\n    }\n";

        for (const std::string kind : {"setup", "hold"}) {
            out.data_pin += "            timing () {\n                related_pin : \"" + enable + "\";\n                timing_type : \"" + kind +
                            "_" + closing + "\";\n";
            for (const std::string edge : {"rise", "fall"}) {
                const json& table = constraints.at(kind).at(edge);
                out.data_pin += constraint_table(edge + "_constraint", grid, slews, &slews,
                                                 square_table(table.at("value_ns"), n, false, kind + " " + edge + " value_ns", source), scale, false);
            }
            // A scope that steps no entry writes no constraint sigma, and the file says so
            bool stepped = constraints.value("sigma_stepped", true);
            if (!stepped) out.data_pin += "                /* setup and hold sigma not stepped in the scope that wrote this file */\n";
            for (const std::string edge : {"rise", "fall"}) {
                if (!stepped) break;
                const json& table = constraints.at(kind).at(edge);
                out.data_pin += constraint_table("ocv_sigma_" + edge + "_constraint", grid, slews, &slews,
                                                 square_table(table.at("sigma_ns"), n, true, kind + " " + edge + " sigma_ns", source), scale, true);
            }
            out.data_pin += "            }\n";
        }

        auto widths = constraints.at("min_pulse_width").at("value_ns").get<std::vector<double>>();
        if (widths.size() != n) throw Error(source + ": min_pulse_width has " + std::to_string(widths.size()) + " values, not " + std::to_string(n));
        for (double width : widths)
            if (!(width > 0) || !std::isfinite(width)) throw Error(source + ": min_pulse_width holds " + format_g(width));
        out.enable_pin = "            timing () {\n                related_pin : \"" + enable + "\";\n                timing_type : \"min_pulse_width\";\n" +
                         constraint_table(transparent_high ? "rise_constraint" : "fall_constraint", line, slews, nullptr, {widths}, scale, false) +
                         "            }\n";
    } catch (const json::exception& failure) {
        throw Error(source + " is garbled: " + failure.what());
    }
    return out;
}

// Monte Carlo bench

namespace {

// One run of the bench at the search variable k_xN (s): the rule's verdict in k_okN and the delay in k_dN
std::string bench_run(const ConstraintTimeline& line, const std::string& id, const std::string& data, const std::string& enable,
                      const std::string& output, double vdd, const Thresholds& t, bool relaxed) {
    double old = line.data_rise ? 0 : vdd, fresh = line.data_rise ? vdd : 0;
    double open = line.transparent_high ? vdd : 0, closed = line.transparent_high ? 0 : vdd;
    double ns = 1e-9;
    double close_start = (line.enable_cross - line.close_before) * ns;
    std::string body = "destroy all\n";
    double anchor = (line.enable_cross - line.data_before) * ns;
    body += "let k_ds = " + format_g(anchor, 12) + (line.kind == ConstraintKind::setup ? " - " : " + ") + "k_x" + id + "\n";
    body += "let k_de = k_ds + " + format_g(line.data_ramp * ns, 12) + "\n";
    body += "alter @v_" + data + "[pwl] = [ 0 " + format_g(old) + " $&k_ds " + format_g(old) + " $&k_de " + format_g(fresh) + " ]\n";
    body += "alter @v_" + enable + "[pwl] = [ 0 " + format_g(open) + " " + format_g(close_start, 12) + " " + format_g(open) + " " +
            format_g(close_start + line.close_ramp * ns, 12) + " " + format_g(closed) + " ]\n";
    double longest = line.stop / constraint_steps;
    body += "tran " + format_g(longest / 10) + "n " + format_g(line.stop, 12) + "n 0 " + format_g(longest) + "n\n";
    std::string end = format_g(line.end, 12) + "n", from = format_g(line.judged_from, 12) + "n", q = "v(" + output + ")";
    body += "meas tran k_e find " + q + " at=" + end + "\nmeas tran k_h max " + q + " from=" + from + " to=" + end + "\n" +
            "meas tran k_l min " + q + " from=" + from + " to=" + end + "\n";
    std::string band = format_g(constraint_rule.settle * vdd);
    if (line.kind == ConstraintKind::hold) {
        std::string limit = format_g(constraint_rule.glitch * vdd), level = format_g(old);
        body += "let k_pass = (abs(k_e - " + level + ") le " + band + ") * (abs(k_h - " + level + ") le " + limit + ") * (abs(k_l - " + level +
                ") le " + limit + ")\n";
    } else {
        std::string at = format_g(line.end * ns, 12), level = format_g(fresh);
        body += "let guard = (time gt " + at + ") * " + format_g(fresh) + " + (time le " + at + ") * " + format_g(old) + "\n";
        body += std::string("let qx = (") + q + " + guard " + (line.data_rise ? "+" : "-") + " abs(" + q + " - guard)) / 2\n";
        double trigger_at = vdd * (line.data_rise ? t.input_rise : t.input_fall) / 100;
        double target_at = vdd * (line.data_rise ? t.output_rise : t.output_fall) / 100;
        std::string way = line.data_rise ? "rise" : "fall";
        body += "meas tran k_d trig v(" + data + ") val=" + format_g(trigger_at) + " " + way + "=1 targ qx val=" + format_g(target_at) + " " +
                way + "=last\n";
        body += "let k_pass = (abs(k_e - " + level + ") le " + band + ") * (abs(k_h - " + level + ") le " + band + ") * (abs(k_l - " + level +
                ") le " + band + ")";
        body += relaxed ? "\n" : " * (k_d le " + format_g(1 + constraint_rule.push_out) + " * k_rel" + id + ")\n";
        body += "let const.k_d" + id + " = k_d\n";
    }
    body += "let const.k_ok" + id + " = k_pass\n";
    return body;
}

}  // namespace

std::string constraint_bench(const Context& context, const std::string& cell, const std::string& corner_name, const fs::path& file,
                             const std::vector<BenchConstraint>& points) {
    std::string source = file.string();
    json constraints = read_json(file);
    const CellConfig& config = context.cells.at(cell);
    if (!config.latch) throw Error("config/cells/" + cell + ".toml describes no latch");
    const LatchConfig& latch = *config.latch;
    const Corner& corner = context.kit.corner(corner_name);
    Thresholds t = read_thresholds(read_liberty_header(context.kit.liberty_path(corner)));
    double vdd = corner.vdd;
    Netlist netlist = context.netlist(cell);
    std::string data = lower(latch.data), enable = lower(latch.enable), output = lower(latch.output);

    std::string deck = "* Monte Carlo setup and hold bench of " + netlist.cell + " at " + corner_name + ", generated by etch-sigma\n";
    std::string ports;
    for (const auto& port : netlist.ports) ports += " " + lower(port);
    deck += supply_sources(netlist, context.kit, "{vdd}");
    deck += "v_" + data + " " + data + " 0 pwl(0 0 1n 0)\nv_" + enable + " " + enable + " 0 pwl(0 0 1n 0)\n";
    deck += "xdut" + ports + " " + netlist.cell + "\n";
    deck += "cload " + output + " 0 " + format_g(latch.constraint_load_pf) + "p\n";
    deck += ".option " + std::string(constraint_options) + "\n.control\n";

    std::string figures;
    try {
        auto slews = constraints.at("slew_ns").get<std::vector<double>>();
        if (slews != latch.constraint_slew_ns) throw Error(source + " was made on other slews than config/cells/" + cell + ".toml gives");
        size_t m = middle(slews.size());
        for (size_t k = 0; k < points.size(); ++k) {
            const BenchConstraint& point = points[k];
            if (point.kind == ConstraintKind::pulse) throw Error("the constraint bench searches setup and hold, not pulse width");
            std::string edge = point.data_rise ? "rise" : "fall", id = std::to_string(k + 1);
            const json& table = constraints.at(kind_name(point.kind)).at(edge);
            double nominal = table.at("value_ns").at(m).at(m).get<double>(), sigma = table.at("sigma_ns").at(m).at(m).get<double>();
            if (!std::isfinite(nominal) || !(sigma >= 0)) throw Error(source + " has no value and sigma of " + kind_name(point.kind) + " " + edge);
            ConstraintTimeline line = constraint_timeline(point.kind, point.data_rise, latch.transparent == 1, slews[m], slews[m], t);
            double half = std::max(bench_sigmas * sigma, bench_least_ns);
            std::string name = kind_name(point.kind) + "_" + data + "_" + edge + "_mid";
            std::string what = kind_name(point.kind) + " " + latch.data + " " + edge;

            // Candidate ends: each further one doubles the span, never past the nominal search's ends
            std::vector<double> lows = {std::max(line.failing, nominal - half)}, highs = {std::min(line.relaxed, nominal + half)};
            double span = highs[0] - lows[0];
            for (int w = 0; w < bench_widenings; ++w) {
                span *= 2;
                lows.push_back(std::max(line.failing, lows.back() - span));
                highs.push_back(std::min(line.relaxed, highs.back() + span));
            }

            deck += "* " + what + " at " + latch.enable + " and " + latch.data + " slews of " + format_g(slews[m]) + " ns: " + format_g(nominal * 1e3, 6) +
                    " ps nominal, sigma " + format_g(sigma * 1e3, 4) + " ps; printed in ps as " + name + "\n";
            // State of the search lives in the const plot, which destroy all keeps
            deck += "destroy all\nsetplot const\n";
            for (const std::string vector : {"k_x", "k_lo", "k_hi", "k_ok", "k_d", "k_rel", "k_low_found", "k_high_found"})
                deck += "let " + vector + id + " = 0\n";
            if (point.kind != ConstraintKind::hold) {
                deck += "* relaxed run\nlet const.k_x" + id + " = " + format_g(line.relaxed * 1e-9, 12) + "\n";
                deck += bench_run(line, id, data, enable, output, vdd, t, true);
                deck += "let const.k_rel" + id + " = k_d" + id + "\nif k_ok" + id + " eq 0\n  echo \"Error: " + what +
                        ": the relaxed run does not hold Q at its new level\"\nend\n";
            }
            deck += "* lower end, which must fail\n";
            for (double low : lows) {
                deck += "if k_low_found" + id + " eq 0\nlet const.k_x" + id + " = " + format_g(low * 1e-9, 12) + "\n";
                deck += bench_run(line, id, data, enable, output, vdd, t, false);
                deck += "if k_ok" + id + "\n  let const.k_hi" + id + " = k_x" + id + "\n  let const.k_high_found" + id + " = 1\nelse\n  let const.k_lo" + id +
                        " = k_x" + id + "\n  let const.k_low_found" + id + " = 1\nend\nend\n";
            }
            deck += "* upper end, which must pass\n";
            for (double high : highs) {
                deck += "if k_high_found" + id + " eq 0\nlet const.k_x" + id + " = " + format_g(high * 1e-9, 12) + "\n";
                deck += bench_run(line, id, data, enable, output, vdd, t, false);
                deck += "if k_ok" + id + "\n  let const.k_hi" + id + " = k_x" + id + "\n  let const.k_high_found" + id + " = 1\nelse\n  let const.k_lo" + id +
                        " = k_x" + id + "\nend\nend\n";
            }
            deck += "if k_low_found" + id + " * k_high_found" + id + " eq 0\n  echo \"Error: " + what + ": no bracket within " +
                    std::to_string(bench_widenings) + " widenings of " + format_g(half * 1e3, 4) + " ps around the nominal value\"\nend\n";
            deck += "* bisection, " + std::to_string(bench_steps) + " steps\nrepeat " + std::to_string(bench_steps) + "\nlet const.k_x" + id +
                    " = (k_lo" + id + " + k_hi" + id + ") / 2\n";
            deck += bench_run(line, id, data, enable, output, vdd, t, false);
            deck += "if k_ok" + id + "\n  let const.k_hi" + id + " = k_x" + id + "\nelse\n  let const.k_lo" + id + " = k_x" + id + "\nend\nend\n";
            figures += "if k_low_found" + id + " * k_high_found" + id + "\n  let " + name + " = k_hi" + id + " * 1e12\n  print " + name + "\nend\n";
        }
    } catch (const json::exception& failure) {
        throw Error(source + " is garbled: " + failure.what());
    }
    deck += "* the passing end of each bracket, in ps\ndestroy all\n" + figures + ".endc\n.end\n";
    return deck;
}

// The stage

namespace {

struct GridPoint {
    ConstraintKind kind;
    bool data_rise;
    size_t enable_index, data_index;
    ConstraintTimeline timeline;
};

struct Latch {
    std::string cell, corner, full_name;
    double vdd = 0;
    LatchConfig config;
    std::vector<GridPoint> points;
    std::vector<VariationEntry> entries;
    std::vector<size_t> fingers;
};

struct OpenSearch {
    size_t latch, point;
    int entry = -1;  // -1 for the nominal search
    int sign = 0;
    BoundarySearch search;
    Perturbation perturbation;
    bool wants_relaxed = false;  // setup and pulse judge against a relaxed delay
    bool has_relaxed = false;
    ConstraintRun relaxed;
};

std::string point_label(const Latch& latch, const GridPoint& point) {
    const auto& slews = latch.config.constraint_slew_ns;
    return latch.cell + " " + latch.corner + " " + kind_name(point.kind) + " " + latch.config.data + " " + (point.data_rise ? "rise" : "fall") +
           " at " + latch.config.enable + " " + format_g(slews[point.enable_index]) + " ns, " + latch.config.data + " " +
           format_g(slews[point.data_index]) + " ns";
}

// Run every open search to its end, one round of decks at a time
void run_searches(Context& context, std::vector<Latch>& latches, std::vector<OpenSearch>& searches, const std::string& label) {
    Pool pool(context.pool);
    for (int round = 1;; ++round) {
        struct Slot {
            size_t search;
            int proposal;  // -1 for the relaxed run
            size_t job;
            std::string tag;
        };
        std::vector<Slot> slots;
        std::map<size_t, std::vector<std::pair<ConstraintRunSpec, size_t>>> by_latch;  // runs and their slot
        size_t open = 0;
        for (size_t s = 0; s < searches.size(); ++s) {
            OpenSearch& item = searches[s];
            if (item.search.finished()) continue;
            ++open;
            const GridPoint& point = latches[item.latch].points[item.point];
            auto proposals = item.search.proposals();
            bool relaxed_among = std::find(proposals.begin(), proposals.end(), point.timeline.relaxed) != proposals.end();
            if (item.wants_relaxed && !item.has_relaxed && !relaxed_among) {
                ConstraintRunSpec run{"", point.timeline, point.timeline.relaxed, item.perturbation};
                by_latch[item.latch].push_back({run, slots.size()});
                slots.push_back({s, -1, 0, ""});
            }
            for (size_t p = 0; p < proposals.size(); ++p) {
                ConstraintRunSpec run{"", point.timeline, proposals[p], item.perturbation};
                by_latch[item.latch].push_back({run, slots.size()});
                slots.push_back({s, int(p), 0, ""});
            }
        }
        if (open == 0) return;

        // Even decks of at most runs_per_deck runs for each cell and corner
        std::vector<Job> jobs;
        for (auto& [index, runs] : by_latch) {
            const Latch& latch = latches[index];
            size_t decks = (runs.size() + runs_per_deck - 1) / runs_per_deck;
            size_t begin = 0;
            for (size_t d = 0; d < decks; ++d) {
                size_t end = begin + (runs.size() - begin) / (decks - d);
                std::vector<ConstraintRunSpec> specs;
                for (size_t k = begin; k < end; ++k) {
                    runs[k].first.tag = "r" + std::to_string(k - begin);
                    slots[runs[k].second].job = jobs.size();
                    slots[runs[k].second].tag = runs[k].first.tag;
                    specs.push_back(runs[k].first);
                }
                jobs.push_back(constraint_job(context, latch.cell, latch.corner, specs,
                                              latch.cell + " " + latch.corner + " " + label + " round " + std::to_string(round) +
                                                  " deck " + std::to_string(d + 1) + "/" + std::to_string(decks)));
                begin = end;
            }
        }
        std::cerr << "constraints: " << label << " round " << round << ", " << open << " searches open, " << slots.size() << " runs\n";
        auto results = pool.run(jobs, "constraints");

        // Relaxed runs first, then each search's verdicts
        std::vector<std::vector<std::pair<int, ConstraintRun>>> measured(searches.size());
        for (const auto& slot : slots) {
            const OpenSearch& item = searches[slot.search];
            bool delay = latches[item.latch].points[item.point].kind != ConstraintKind::hold;
            measured[slot.search].push_back({slot.proposal, read_run(results[slot.job].values, slot.tag, delay, jobs[slot.job].name)});
        }
        for (size_t s = 0; s < searches.size(); ++s) {
            if (measured[s].empty()) continue;
            OpenSearch& item = searches[s];
            const Latch& latch = latches[item.latch];
            const GridPoint& point = latch.points[item.point];
            std::string where = item.search.name();
            auto proposals = item.search.proposals();
            for (const auto& [proposal, run] : measured[s]) {
                bool is_relaxed = proposal < 0 || proposals[size_t(proposal)] == point.timeline.relaxed;
                if (!is_relaxed || item.has_relaxed) continue;
                item.relaxed = run;
                item.has_relaxed = true;
                ConstraintVerdict verdict = judge_run(point.kind, run, run.delay_s, point.data_rise, latch.vdd, constraint_rule, where + ", relaxed run");
                if (!verdict.passes)
                    throw Error(where + ": the relaxed run at " + format_g(point.timeline.relaxed, 10) + " ns does not hold Q where the rule asks (Q ends at " +
                                format_g(run.end_v, 4) + " V, spans " + format_g(run.low_v, 4) + " to " + format_g(run.high_v, 4) + " V)");
            }
            std::vector<ConstraintVerdict> verdicts;
            for (const auto& [proposal, run] : measured[s]) {
                if (proposal < 0) continue;
                verdicts.push_back(judge_run(point.kind, run, item.relaxed.delay_s, point.data_rise, latch.vdd, constraint_rule,
                                             where + " at " + format_g(proposals[size_t(proposal)], 10) + " ns"));
            }
            item.search.record(verdicts);
        }
    }
}

}  // namespace

void stage_constraints(Context& context) {
    SearchLimits limits;
    std::vector<Latch> latches;
    for (const auto& cell : context.scope.cells) {
        const CellConfig& config = context.cells.at(cell);
        if (!config.latch) continue;
        Netlist netlist = context.netlist(cell);
        for (const std::string& pin : {config.latch->data, config.latch->enable, config.latch->output})
            if (std::find(netlist.ports.begin(), netlist.ports.end(), pin) == netlist.ports.end())
                throw Error("config/cells/" + cell + ".toml: latch pin " + pin + " is no port of " + netlist.cell);
        auto classes = device_classes(netlist);
        for (const auto& corner : context.scope.corners) {
            Latch latch;
            latch.cell = cell;
            latch.corner = corner;
            latch.full_name = netlist.cell;
            latch.vdd = context.kit.corner(corner).vdd;
            latch.config = *config.latch;
            Thresholds t = read_thresholds(read_liberty_header(context.kit.liberty_path(context.kit.corner(corner))));
            const auto& slews = latch.config.constraint_slew_ns;
            for (ConstraintKind kind : {ConstraintKind::setup, ConstraintKind::hold})
                for (bool rise : {true, false})
                    for (size_t i = 0; i < slews.size(); ++i)
                        for (size_t j = 0; j < slews.size(); ++j)
                            latch.points.push_back({kind, rise, i, j, constraint_timeline(kind, rise, latch.config.transparent == 1, slews[i], slews[j], t)});
            for (bool rise : {true, false})
                for (size_t i = 0; i < slews.size(); ++i)
                    latch.points.push_back({ConstraintKind::pulse, rise, i, 0,
                                            constraint_timeline(ConstraintKind::pulse, rise, latch.config.transparent == 1, slews[i], slews[0], t)});
            latch.entries = variation_entries(context, netlist, corner);
            for (const auto& entry : latch.entries) {
                size_t count = 0;
                for (const auto& item : classes)
                    if (item.name == entry.device_class) count = item.devices.size();
                if (count == 0) throw Error(cell + ": variation entry " + entry.name + " names no device class");
                latch.fingers.push_back(count);
            }
            latches.push_back(latch);
        }
    }
    if (latches.empty()) {
        std::cerr << "constraints: no cell of the scope has a latch table\n";
        return;
    }

    // Nominal searches from the failing to the relaxed end
    std::vector<OpenSearch> nominal;
    for (size_t l = 0; l < latches.size(); ++l)
        for (size_t p = 0; p < latches[l].points.size(); ++p) {
            const GridPoint& point = latches[l].points[p];
            OpenSearch item{l, p, -1, 0, BoundarySearch(point.timeline.failing, point.timeline.relaxed, limits, point_label(latches[l], point)),
                            {}, point.kind != ConstraintKind::hold, false, {}};
            nominal.push_back(item);
        }
    run_searches(context, latches, nominal, "nominal");

    // Each entry stepped by plus and minus one sigma, from a narrow bracket around the nominal value
    std::vector<OpenSearch> stepped;
    for (size_t s = 0; s < nominal.size() && context.scope.constraint_sigma; ++s) {
        const Latch& latch = latches[nominal[s].latch];
        const GridPoint& point = latch.points[nominal[s].point];
        if (point.kind == ConstraintKind::pulse) continue;
        double centre = nominal[s].search.value();
        for (size_t e = 0; e < latch.entries.size(); ++e)
            for (int sign : {1, -1}) {
                Perturbation step = latch.entries[e].step;
                step.delta *= sign;
                double low = std::max(point.timeline.failing, centre - step_bracket_ns);
                double high = std::min(point.timeline.relaxed, centre + step_bracket_ns);
                OpenSearch item{nominal[s].latch, nominal[s].point, int(e), sign,
                                BoundarySearch(low, high, limits, point_label(latch, point) + ", " + latch.entries[e].name + " " + entry_label(sign),
                                               true, point.timeline.failing, point.timeline.relaxed),
                                step, point.kind != ConstraintKind::hold, false, {}};
                stepped.push_back(item);
            }
    }
    if (context.scope.constraint_sigma) run_searches(context, latches, stepped, "stepped");
    else std::cerr << "constraints: the scope " << context.scope.file.string() << " sets constraint_sigma = false, so no entry is stepped\n";

    // Tables, slopes and sigma of each cell and corner
    for (size_t l = 0; l < latches.size(); ++l) {
        const Latch& latch = latches[l];
        const auto& slews = latch.config.constraint_slew_ns;
        size_t n = slews.size();
        json out = {{"cell", latch.full_name},
                    {"corner", latch.corner},
                    {"data", latch.config.data},
                    {"enable", latch.config.enable},
                    {"output", latch.config.output},
                    {"transparent", latch.config.transparent},
                    {"slew_ns", slews},
                    {"load_pf", latch.config.constraint_load_pf},
                    {"axes", "value_ns[i][j]: i indexes the enable's slew (related pin), j the data pin's slew (constrained pin)"},
                    {"rule",
                     {{"settle", constraint_rule.settle},
                      {"push_out", constraint_rule.push_out},
                      {"glitch", constraint_rule.glitch},
                      {"setup", "skew is the enable's closing crossing minus D's crossing; Q must end within settle of the new rail over the tail "
                                "of the window, and the D to Q delay may exceed the relaxed run's by at most push_out"},
                      {"hold", "skew is D's crossing minus the enable's closing crossing; Q must end within settle of its old rail and its "
                               "excursion from that rail over the run must stay within glitch of the swing"},
                      {"pulse", "width is the opening crossing to the closing crossing of an enable pulse with D already at the new value; Q "
                                "must end within settle of the new rail and the enable to Q delay may exceed a wide pulse's by at most push_out; "
                                "the greater value of the two data edges is written"}}},
                    {"search",
                     {{"tolerance_ns", limits.tolerance_ns},
                      {"interpolation_ns", limits.interpolation_ns},
                      {"rounds", limits.rounds},
                      {"widenings", limits.widenings},
                      {"step_bracket_ns", step_bracket_ns},
                      {"options", constraint_options}}},
                    {"entries", json::array()},
                    {"sigma_stepped", context.scope.constraint_sigma}};
        for (size_t e = 0; e < latch.entries.size(); ++e)
            out["entries"].push_back({{"name", latch.entries[e].name}, {"class", latch.entries[e].device_class},
                                      {"variable", latch.entries[e].variable}, {"fingers", latch.fingers[e]},
                                      {"step", latch.entries[e].step.delta}});

        for (ConstraintKind kind : {ConstraintKind::setup, ConstraintKind::hold}) {
            json by_edge;
            for (bool rise : {true, false}) {
                std::vector<std::vector<double>> value(n, std::vector<double>(n)), sigma = value, relaxed = value;
                std::map<std::string, std::vector<std::vector<double>>> slopes;
                for (const auto& entry : latch.entries) slopes[entry.name] = value;
                for (const auto& item : nominal) {
                    const GridPoint& point = latches[item.latch].points[item.point];
                    if (item.latch != l || point.kind != kind || point.data_rise != rise) continue;
                    size_t i = point.enable_index, j = point.data_index;
                    value[i][j] = item.search.value();
                    relaxed[i][j] = kind == ConstraintKind::hold
                                        ? std::max(std::abs(item.relaxed.high_v - (rise ? 0 : latch.vdd)), std::abs(item.relaxed.low_v - (rise ? 0 : latch.vdd))) / latch.vdd
                                        : item.relaxed.delay_s * 1e9;
                }
                std::map<std::pair<size_t, size_t>, std::vector<double>> plus, minus;
                for (const auto& item : stepped) {
                    const GridPoint& point = latches[item.latch].points[item.point];
                    if (item.latch != l || point.kind != kind || point.data_rise != rise) continue;
                    auto& side = item.sign > 0 ? plus : minus;
                    auto& row = side[{point.enable_index, point.data_index}];
                    row.resize(latch.entries.size(), std::nan(""));
                    row[size_t(item.entry)] = item.search.value();
                }
                for (size_t i = 0; i < n && context.scope.constraint_sigma; ++i)
                    for (size_t j = 0; j < n; ++j) {
                        ConstraintSigma point = constraint_sigma(plus.at({i, j}), minus.at({i, j}), latch.fingers,
                                                                 latch.cell + " " + latch.corner + " " + kind_name(kind) + " " + (rise ? "rise" : "fall"));
                        for (size_t e = 0; e < latch.entries.size(); ++e) slopes[latch.entries[e].name][i][j] = point.slopes[e];
                        sigma[i][j] = point.sigma;
                    }
                json edge = {{"value_ns", value}};
                if (context.scope.constraint_sigma) {
                    edge["sigma_ns"] = sigma;
                    edge["slopes_ns"] = slopes;
                }
                if (kind == ConstraintKind::hold) edge["relaxed_glitch"] = relaxed;
                else edge["relaxed_delay_ns"] = relaxed;
                by_edge[rise ? "rise" : "fall"] = edge;
            }
            out[kind_name(kind)] = by_edge;
        }

        // Pulse width: the greater of the two data edges at each enable slew
        json pulse = {{"slew_ns", slews}, {"data_slew_ns", slews.front()}};
        std::map<bool, std::vector<double>> widths, delays;
        for (const auto& item : nominal) {
            const GridPoint& point = latches[item.latch].points[item.point];
            if (item.latch != l || point.kind != ConstraintKind::pulse) continue;
            widths[point.data_rise].resize(n);
            delays[point.data_rise].resize(n);
            widths[point.data_rise][point.enable_index] = item.search.value();
            delays[point.data_rise][point.enable_index] = item.relaxed.delay_s * 1e9;
        }
        std::vector<double> written(n);
        for (size_t i = 0; i < n; ++i) written[i] = greater_constraint(widths.at(true).at(i), widths.at(false).at(i));
        pulse["value_ns"] = written;
        for (bool rise : {true, false}) pulse[rise ? "rise" : "fall"] = {{"value_ns", widths.at(rise)}, {"relaxed_delay_ns", delays.at(rise)}};
        out["min_pulse_width"] = pulse;

        fs::path path = context.corner_dir(latch.cell, latch.corner) / "constraints.json";
        write_json(path, out);
        size_t m = middle(n);
        std::cerr << "constraints: " << latch.cell << " " << latch.corner << " written to " << path.string() << "; at the middle slews setup "
                  << format_g(out["setup"]["rise"]["value_ns"][m][m].get<double>(), 6) << " / "
                  << format_g(out["setup"]["fall"]["value_ns"][m][m].get<double>(), 6) << " ns, hold "
                  << format_g(out["hold"]["rise"]["value_ns"][m][m].get<double>(), 6) << " / "
                  << format_g(out["hold"]["fall"]["value_ns"][m][m].get<double>(), 6) << " ns (D rise / fall), pulse width "
                  << format_g(written[m], 6) << " ns\n";
    }
}

}  // namespace etch
