// SLEEP-gated series stacks and the thesis's stack model
#include "stack.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <sstream>

namespace etch {

std::string Stack::name() const {
    std::string out;
    for (const auto& group : {series, drive}) out += (out.empty() ? "" : "+") + group.devices.front();
    return out;
}

namespace {

bool is_supply(const Kit& kit, const std::string& net) { return kit.supplies.count(net) > 0; }

bool is_port(const Netlist& netlist, const std::string& net) {
    return std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
}

// Nets joined to this one through channels, stopping at the supplies
std::set<std::string> channel_component(const Netlist& netlist, const Kit& kit, const std::string& start,
                                        std::vector<const Device*>& devices) {
    std::set<std::string> nets = {start};
    std::vector<std::string> open = {start};
    std::set<const Device*> seen;
    while (!open.empty()) {
        std::string net = open.back();
        open.pop_back();
        for (const auto& device : netlist.devices) {
            if (device.drain != net && device.source != net) continue;
            if (seen.insert(&device).second) devices.push_back(&device);
            for (const auto& other : {device.drain, device.source})
                if (!is_supply(kit, other) && nets.insert(other).second) open.push_back(other);
        }
    }
    return nets;
}

// Nets whose every channel device is gated by a net already in the set, grown from the seeds
std::set<std::string> derived_nets(const Netlist& netlist, const Kit& kit, const std::set<std::string>& seeds) {
    std::set<std::string> derived = seeds;
    for (bool grew = true; grew;) {
        grew = false;
        for (const auto& device : netlist.devices)
            for (const auto& net : {device.drain, device.source}) {
                if (is_supply(kit, net) || is_port(netlist, net) || derived.count(net)) continue;
                std::vector<const Device*> members;
                auto nets = channel_component(netlist, kit, net, members);
                bool all = std::all_of(members.begin(), members.end(), [&](const Device* d) { return derived.count(d->gate) > 0; });
                if (!all) continue;
                for (const auto& member : nets)
                    if (!is_port(netlist, member)) derived.insert(member);
                grew = true;
            }
    }
    return derived;
}

std::string group_key(const Device& device) {
    std::string a = device.drain, b = device.source;
    if (b < a) std::swap(a, b);
    return device.model + "|" + format_g(device.w_um) + "|" + format_g(device.l_um) + "|" + device.gate + "|" + a + "|" + b;
}

}  // namespace

// Nets in the fan-out of the seeds through gates and channels, as a latch's stored state is reached through its pass devices
std::set<std::string> fan_out(const Netlist& netlist, const Kit& kit, const std::set<std::string>& seeds) {
    std::set<std::string> reached = seeds;
    for (bool grew = true; grew;) {
        grew = false;
        for (const auto& device : netlist.devices) {
            bool driven = reached.count(device.gate) || reached.count(device.drain) || reached.count(device.source);
            if (!driven) continue;
            for (const auto& net : {device.drain, device.source})
                if (!is_supply(kit, net) && reached.insert(net).second) grew = true;
        }
    }
    return reached;
}

std::vector<Stack> find_stacks(const Netlist& netlist, const Kit& kit, const std::vector<std::string>& enables) {
    std::vector<std::string> inputs, outputs;
    classify_ports(netlist, kit, inputs, outputs);
    std::set<std::string> enable_pins, data_pins;
    for (const auto& input : inputs)
        (std::find(enables.begin(), enables.end(), input) != enables.end() ? enable_pins : data_pins).insert(input);
    // A cell without an enable, such as the keep-alive inverter, has no SLEEP-gated stack
    if (enable_pins.empty()) return {};

    // Nets derived from the enables alone, and nets the data reaches that are not
    auto sleep = derived_nets(netlist, kit, enable_pins);
    auto data = fan_out(netlist, kit, data_pins);
    for (const auto& net : sleep) data.erase(net);

    // Parallel groups of devices
    std::map<std::string, StackGroup> groups;
    std::map<std::string, std::string> group_of;
    for (const auto& device : netlist.devices) {
        std::string key = group_key(device);
        auto& group = groups[key];
        if (group.devices.empty()) group = {{}, device.model, device.w_um, device.l_um, device.gate};
        group.devices.push_back(device.name);
        group_of[device.name] = key;
    }
    auto far_end = [&](const StackGroup& group, const std::string& middle) {
        for (const auto& device : netlist.devices)
            if (device.name == group.devices.front()) return device.drain == middle ? device.source : device.drain;
        throw Error(netlist.cell + ": device " + group.devices.front() + " vanished");
    };

    // A middle net joins exactly two groups and nothing else
    auto groups_at = [&](const std::string& net) {
        std::set<std::string> keys;
        if (is_supply(kit, net) || is_port(netlist, net)) return keys;
        for (const auto& device : netlist.devices) {
            if (device.gate == net) return std::set<std::string>();
            if (device.drain == net || device.source == net) keys.insert(group_of[device.name]);
        }
        return keys;
    };
    std::vector<Stack> stacks;
    std::set<std::string> middles;
    for (const auto& device : netlist.devices)
        for (const auto& net : {device.drain, device.source})
            if (!is_supply(kit, net) && !is_port(netlist, net)) middles.insert(net);
    for (const auto& middle : middles) {
        auto keys = groups_at(middle);
        if (keys.size() != 2) continue;
        const StackGroup& first = groups[*keys.begin()];
        const StackGroup& second = groups[*keys.rbegin()];
        bool pmos = model_is_pmos(first.model);
        if (pmos != model_is_pmos(second.model)) continue;
        const StackGroup* series = nullptr;
        const StackGroup* drive = nullptr;
        if (sleep.count(first.gate) && data.count(second.gate)) series = &first, drive = &second;
        if (sleep.count(second.gate) && data.count(first.gate)) series = &second, drive = &first;
        if (!series) continue;

        // One end on the rail of the stack's polarity, the other on the pulled node
        std::string series_end = far_end(*series, middle), drive_end = far_end(*drive, middle);
        auto rail = [&](const std::string& net) {
            if (!is_supply(kit, net)) return false;
            const std::string& role = kit.supplies.at(net);
            return pmos ? role == "power" : role == "ground";
        };
        Stack stack;
        stack.cell = netlist.cell;
        stack.series = *series;
        stack.drive = *drive;
        stack.middle = middle;
        stack.pmos = pmos;
        std::string three = netlist.cell + ": " + series->devices.front() + " and " + drive->devices.front() + " share " + middle +
                            " but another device is in series with them, so the stack has three or more devices, which is not modelled";
        if (groups_at(series_end).size() == 2 || groups_at(drive_end).size() == 2) throw Error(three);
        if (rail(series_end) && !is_supply(kit, drive_end)) {
            stack.rail = series_end;
            stack.node = drive_end;
        } else if (rail(drive_end) && !is_supply(kit, series_end)) {
            stack.rail = drive_end;
            stack.node = series_end;
            stack.series_on_top = true;
        } else {
            throw Error(netlist.cell + ": " + series->devices.front() + " and " + drive->devices.front() + " share " + middle +
                        " but do not run from the " + (pmos ? "power" : "ground") + " rail to a node");
        }
        stacks.push_back(stack);
    }
    return stacks;
}

std::map<std::string, int> switch_levels(const Netlist& netlist, const Kit& kit, const std::map<std::string, int>& inputs) {
    std::map<std::string, int> levels;
    for (const auto& [net, role] : kit.supplies) levels[net] = role == "power" || role == "nwell" ? 1 : 0;
    for (const auto& [net, level] : inputs) {
        if (!is_port(netlist, net)) throw Error(netlist.cell + ": " + net + " is not a port");
        levels[net] = level;
    }
    std::set<std::string> fixed;
    for (const auto& [net, level] : levels) fixed.insert(net);
    for (const auto& device : netlist.devices)
        for (const auto& net : {device.drain, device.source, device.gate})
            if (!levels.count(net)) levels[net] = -1;

    // Settle the levels: a net reached through conducting channels from one rail only takes its level
    for (size_t pass = 0; pass <= levels.size(); ++pass) {
        std::map<std::string, int> next = levels;
        for (auto& [net, level] : next) {
            if (fixed.count(net)) continue;
            bool high = false, low = false;
            std::set<std::string> seen = {net};
            std::vector<std::string> open = {net};
            while (!open.empty()) {
                std::string at = open.back();
                open.pop_back();
                for (const auto& device : netlist.devices) {
                    if (device.drain != at && device.source != at) continue;
                    int gate = levels.at(device.gate);
                    if (gate < 0 || gate != (device.pmos() ? 0 : 1)) continue;
                    std::string other = device.drain == at ? device.source : device.drain;
                    if (is_supply(kit, other)) {
                        (levels.at(other) ? high : low) = true;
                    } else if (!fixed.count(other) && seen.insert(other).second) {
                        open.push_back(other);
                    }
                }
            }
            level = high == low ? -1 : (high ? 1 : 0);
        }
        if (next == levels) return levels;
        levels = next;
    }
    throw Error(netlist.cell + ": the switch-level levels do not settle");
}

bool stack_conducts(const Stack& stack, const std::map<std::string, int>& levels) {
    int on = stack.pmos ? 0 : 1;
    return levels.at(stack.series.gate) == on && levels.at(stack.drive.gate) == on;
}

std::vector<PulledEdge> pulled_edges(const Stack& stack, const Netlist& netlist, const Kit& kit, const CellArcs& arcs) {
    std::vector<PulledEdge> edges;
    for (size_t a = 0; a < arcs.arcs.size(); ++a) {
        const Arc& arc = arcs.arcs[a];
        for (size_t s = 0; s < arc.states.size(); ++s)
            for (bool output_rise : {true, false}) {
                bool input_rise = input_rises(arc, s, output_rise);
                std::map<std::string, int> before = arc.states[s].levels, after = arc.states[s].levels;
                before[arc.from] = input_rise ? 0 : 1;
                after[arc.from] = input_rise ? 1 : 0;
                if (stack_conducts(stack, switch_levels(netlist, kit, after)) &&
                    !stack_conducts(stack, switch_levels(netlist, kit, before)))
                    edges.push_back({a, s, arc.from, arc.to, output_rise, input_rise});
            }
    }
    return edges;
}

double pinch_off_alpha(const StackDevice& top, const StackDevice& bottom) {
    for (const auto* device : {&top, &bottom})
        if (!(device->vp > 0) || !(device->idsat > 0))
            throw Error("alpha needs a positive pinch-off voltage and Idsat, not Vp " + format_g(device->vp, 4) + " V and Idsat " +
                        format_g(device->idsat, 4) + " A");
    double top_r = top.vp / top.idsat, bottom_r = bottom.vp / bottom.idsat;
    return top_r / (top_r + bottom_r);
}

double log_form_delay(double capacitance, double alpha, const StackDevice& top, double vdd) {
    if (!(capacitance > 0) || !(alpha > 0 && alpha <= 1) || !(top.vp > 0) || !(top.idsat > 0) || !(vdd > 0))
        throw Error("log form needs C > 0, 0 < alpha <= 1, Vp > 0, Idsat > 0 and VDD > 0");
    double k = 1 - alpha / 2;
    // The current of equation 3.13 turns negative inside the swing unless Vp3 > 0.9 k VDD
    if (!(top.vp > 0.9 * k * vdd))
        throw Error("log form needs Vp3 > 0.9 k VDD, but Vp3 is " + format_g(top.vp, 6) + " V and 0.9 k VDD is " +
                    format_g(0.9 * k * vdd, 6) + " V (alpha " + format_g(alpha, 4) + ")");
    double beta = 2 * top.idsat / (top.vp * top.vp);
    return capacitance / (alpha * beta * top.vp) * std::log(9 * (top.vp - 0.1 * k * vdd) / (top.vp - 0.9 * k * vdd));
}

double integral_coefficient(double vp, double vdd) {
    if (!(vp > 0.45 * vdd)) throw Error("A0 needs Vp > 0.45 VDD, but Vp is " + format_g(vp, 6) + " V");
    return vdd / vp * std::log(9 * (vp - 0.05 * vdd) / (vp - 0.45 * vdd));
}

double saturation_form_prefactor(double capacitance, double vdd, const StackDevice& top) {
    if (!(capacitance > 0)) throw Error("the saturation-current form needs C > 0");
    return integral_coefficient(top.vp, vdd) * capacitance * top.vp * top.vp / (2 * vdd);
}

double saturation_form_delay(double capacitance, double vdd, const StackDevice& top, double series_idsat, double drive_idsat) {
    if (!(capacitance > 0) || !(series_idsat > 0) || !(drive_idsat > 0))
        throw Error("the saturation-current form needs C > 0 and positive Idsat of both devices");
    return saturation_form_prefactor(capacitance, vdd, top) * (series_idsat + drive_idsat) / (series_idsat * drive_idsat);
}

Coefficients relative_coefficients(double series_idsat, double drive_idsat, double series_factor, double drive_factor) {
    if (!(series_idsat > 0) || !(drive_idsat > 0) || !(series_factor > 0) || !(drive_factor > 0))
        throw Error("the relative coefficients need positive currents and factors");
    double series = series_factor * series_idsat, drive = drive_factor * drive_idsat;
    return {-drive / (series + drive) / series_idsat, -series / (series + drive) / drive_idsat};
}

std::vector<double> Stepped::widths() const {
    switch (kind) {
        case Difference::central: return {w_um - step_um, w_um + step_um};
        case Difference::forward: return {w_um + step_um, w_um + 2 * step_um};
        default: return {w_um - step_um, w_um - 2 * step_um};
    }
}

double Stepped::slope(double at, double first, double second) const {
    if (!(step_um > 0)) throw Error("a width step must be positive");
    switch (kind) {
        case Difference::central: return (second - first) / (2 * step_um);
        case Difference::forward: return (-3 * at + 4 * first - second) / (2 * step_um);
        default: return (3 * at - 4 * first + second) / (2 * step_um);
    }
}

const double held_out_limit = 0.05;
const double held_out_delay_floor_s = 2e-12;

namespace {

// Resistance sum of the model and the series device's share of it
struct Resistances {
    double sum = 0, series_share = 0;
};
Resistances resistances(double series_factor, double drive_factor, double exponent, double series_idsat, double drive_idsat) {
    double series = 1 / (series_factor * series_idsat), drive = 1 / (drive_factor * drive_idsat);
    // Scale by the larger one so that the powers stay in range
    double larger = std::max(series, drive);
    double s = std::pow(series / larger, exponent), d = std::pow(drive / larger, exponent);
    return {larger * std::pow(s + d, 1 / exponent), s / (s + d)};
}

const SweepPoint& reference_point(const std::vector<SweepPoint>& sweep, double reference_w_um) {
    for (const auto& point : sweep)
        if (std::abs(point.w_um - reference_w_um) < 1e-9) {
            if (point.held_out) throw Error("the reference width " + format_g(reference_w_um, 6) + " um is held out");
            return point;
        }
    throw Error("the sweep has no point at the reference width " + format_g(reference_w_um, 6) + " um");
}

// Model from the fit's free parameters: log f_s, log f_d, log q and T0 over the reference delay
StackFit from_parameters(const Eigen::VectorXd& parameters, double prefactor, double reference_delay) {
    StackFit fit;
    fit.series_factor = std::exp(parameters(0));
    fit.drive_factor = std::exp(parameters(1));
    fit.exponent = std::exp(parameters(2));
    fit.fixed_s = parameters(3) * reference_delay;
    fit.prefactor = prefactor;
    return fit;
}

// Relative residuals of the delay and both coefficients at each point
Eigen::VectorXd residuals(const StackFit& fit, const std::vector<const SweepPoint*>& used) {
    Eigen::VectorXd out(3 * Eigen::Index(used.size()));
    for (size_t k = 0; k < used.size(); ++k) {
        const SweepPoint& point = *used[k];
        Coefficients a = stack_coefficients(fit, point.series_idsat, point.drive_idsat);
        out(3 * k) = (stack_delay(fit, point.series_idsat, point.drive_idsat) - point.delay) / point.delay;
        out(3 * k + 1) = (a.series - point.a_series) / point.a_series;
        out(3 * k + 2) = (a.drive - point.a_drive) / point.a_drive;
    }
    return out;
}

const size_t fit_iteration_limit = 200;

}  // namespace

double stack_delay(const StackFit& fit, double series_idsat, double drive_idsat) {
    return fit.fixed_s + fit.prefactor * resistances(fit.series_factor, fit.drive_factor, fit.exponent, series_idsat, drive_idsat).sum;
}

Coefficients stack_coefficients(const StackFit& fit, double series_idsat, double drive_idsat) {
    Resistances r = resistances(fit.series_factor, fit.drive_factor, fit.exponent, series_idsat, drive_idsat);
    double share = fit.prefactor * r.sum / (fit.fixed_s + fit.prefactor * r.sum);
    return {-share * r.series_share / series_idsat, -share * (1 - r.series_share) / drive_idsat};
}

StackFit fit_stack(const std::vector<SweepPoint>& sweep, double reference_w_um, double capacitance, double prefactor) {
    if (!(capacitance > 0)) throw Error("the stack fit needs a positive capacitance");
    if (!(prefactor > 0)) throw Error("the stack fit needs a positive prefactor K");
    std::vector<const SweepPoint*> used;
    for (const auto& point : sweep) {
        std::string where = "sweep point at " + format_g(point.w_um, 6) + " um";
        for (double value : {point.w_um, point.series_idsat, point.drive_idsat, point.delay, point.a_load})
            if (!std::isfinite(value) || !(value > 0)) throw Error(where + ": widths, currents, delay and a_load must be positive");
        // A current step that slows the delay would break the model's sign
        if (!(point.a_series < 0) || !(point.a_drive < 0))
            throw Error(where + ": the delay must fall as either current rises, but a is " + format_g(point.a_series, 4) + " and " +
                        format_g(point.a_drive, 4) + " per A");
        if (!point.held_out) used.push_back(&point);
    }
    if (used.size() < 3) throw Error("the stack fit needs at least three points that are not held out, not " + std::to_string(used.size()));
    const SweepPoint& reference = reference_point(sweep, reference_w_um);
    size_t n = used.size();

    // Start from the thesis's sum, where K / f_s = -a_s T I_s^2 and K / f_d = -a_d T I_d^2 at every point
    double series_inverse = 0, drive_inverse = 0, fixed = 0;
    for (const auto* point : used) {
        series_inverse += -point->a_series * point->delay * point->series_idsat * point->series_idsat / double(n);
        drive_inverse += -point->a_drive * point->delay * point->drive_idsat * point->drive_idsat / double(n);
    }
    for (const auto* point : used) fixed += (point->delay - series_inverse / point->series_idsat - drive_inverse / point->drive_idsat) / double(n);
    Eigen::VectorXd parameters(4);
    parameters << std::log(prefactor / series_inverse), std::log(prefactor / drive_inverse), 0.0, fixed / reference.delay;

    // Levenberg-Marquardt on the relative residuals, with central-difference derivatives
    auto cost_of = [&](const Eigen::VectorXd& values) {
        Eigen::VectorXd r = residuals(from_parameters(values, prefactor, reference.delay), used);
        double cost = r.squaredNorm();
        return std::isfinite(cost) ? cost : std::numeric_limits<double>::infinity();
    };
    Eigen::VectorXd r = residuals(from_parameters(parameters, prefactor, reference.delay), used);
    double cost = r.squaredNorm(), damping = 1e-3;
    if (!std::isfinite(cost)) throw Error("the stack fit's starting point gives no finite residuals");
    size_t iteration = 0;
    bool converged = false;
    while (!converged) {
        if (++iteration > fit_iteration_limit)
            throw Error("the stack fit did not converge in " + std::to_string(fit_iteration_limit) + " iterations");
        Eigen::MatrixXd jacobian(r.size(), 4);
        for (Eigen::Index j = 0; j < 4; ++j) {
            Eigen::VectorXd up = parameters, down = parameters;
            double step = 1e-6 * std::max(1.0, std::abs(parameters(j)));
            up(j) += step;
            down(j) -= step;
            jacobian.col(j) = (residuals(from_parameters(up, prefactor, reference.delay), used) -
                               residuals(from_parameters(down, prefactor, reference.delay), used)) / (2 * step);
        }
        Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
        Eigen::VectorXd gradient = jacobian.transpose() * r;
        while (true) {
            Eigen::MatrixXd damped = normal;
            damped.diagonal() *= 1 + damping;
            Eigen::VectorXd step = damped.ldlt().solve(-gradient);
            Eigen::VectorXd trial = parameters + step;
            double trial_cost = cost_of(trial);
            if (trial_cost < cost) {
                converged = cost - trial_cost <= 1e-12 * cost || step.cwiseAbs().maxCoeff() < 1e-10;
                parameters = trial;
                cost = trial_cost;
                r = residuals(from_parameters(parameters, prefactor, reference.delay), used);
                damping = std::max(damping / 10, 1e-12);
                break;
            }
            // No step lowers the cost: at the minimum when the gradient vanishes there
            damping *= 10;
            if (damping > 1e12) {
                if (gradient.cwiseAbs().maxCoeff() > 1e-8)
                    throw Error("the stack fit stopped where the gradient is " + format_g(gradient.cwiseAbs().maxCoeff(), 3) + ", not a minimum");
                converged = true;
                break;
            }
        }
    }
    StackFit fit = from_parameters(parameters, prefactor, reference.delay);
    fit.points = n;
    fit.iterations = iteration;
    if (!(fit.exponent > 0) || !std::isfinite(fit.exponent) || !std::isfinite(fit.fixed_s))
        throw Error("the stack fit gives q " + format_g(fit.exponent, 4) + " and T0 " + format_g(fit.fixed_s, 4) + " s");

    // Load: a_load = 1 / (f_C C)
    double loads = 0;
    for (const auto* point : used) loads += point->a_load;
    fit.load_factor = 1 / (capacitance * loads / double(n));

    // Mean-ratio line at the reference width
    double modelled = stack_delay(fit, reference.series_idsat, reference.drive_idsat);
    fit.ratio_intercept = fit.fixed_s / modelled;
    fit.ratio_slope = 1 - fit.ratio_intercept;
    return fit;
}

StackPrediction predict_stack(const StackFit& fit, const SweepPoint& point, const SweepPoint& reference, double capacitance) {
    StackPrediction out;
    out.delay = stack_delay(fit, point.series_idsat, point.drive_idsat);
    double reference_delay = stack_delay(fit, reference.series_idsat, reference.drive_idsat);
    if (!(out.delay > 0) || !(reference_delay > 0))
        throw Error("the fitted model gives a delay of " + format_g(out.delay, 4) + " s at " + format_g(point.w_um, 6) + " um");
    out.ratio = out.delay / reference_delay;
    Coefficients a = stack_coefficients(fit, point.series_idsat, point.drive_idsat);
    out.a_series = a.series;
    out.a_drive = a.drive;
    out.a_load = 1 / (fit.load_factor * capacitance);
    return out;
}

double HeldOutError::worst() const {
    double out = ratio;
    for (double value : {delay, a_series, a_drive, a_load})
        if (std::abs(value) > std::abs(out)) out = value;
    return out;
}

HeldOutError held_out_error(const StackPrediction& model, const SweepPoint& point, const SweepPoint& reference) {
    auto error = [](double predicted, double simulated) { return (predicted - simulated) / simulated; };
    HeldOutError out;
    out.ratio = error(model.ratio, point.delay / reference.delay);
    out.delay = error(model.delay, point.delay);
    out.a_series = error(model.a_series, point.a_series);
    out.a_drive = error(model.a_drive, point.a_drive);
    out.a_load = error(model.a_load, point.a_load);
    out.delay_difference_s = model.delay - point.delay;
    return out;
}

std::vector<std::string> held_out_misses(const HeldOutError& error) {
    std::vector<std::string> out;
    auto signed_percent = [](double value) { return (value >= 0 ? "+" : "") + format_g(value * 100, 3) + "%"; };
    for (const auto& [name, value] : std::vector<std::pair<std::string, double>>{
             {"delay ratio", error.ratio}, {"a series", error.a_series}, {"a drive", error.a_drive}, {"a load", error.a_load}})
        if (!(std::abs(value) <= held_out_limit)) out.push_back(name + " " + signed_percent(value));
    if (!(std::abs(error.delay) <= held_out_limit) && !(std::abs(error.delay_difference_s) <= held_out_delay_floor_s))
        out.push_back("delay " + signed_percent(error.delay) + " (" + format_g(error.delay_difference_s * 1e12, 3) + " ps)");
    return out;
}

std::vector<double> sweep_widths(double wmin_um, double wmax_um, double drawn_um, size_t count, size_t& drawn_index) {
    if (count < 6) throw Error("a sweep needs six or more widths, not " + std::to_string(count));
    if (!(wmax_um > wmin_um) || drawn_um < wmin_um - 1e-3 || drawn_um > wmax_um + 1e-3)
        throw Error("the drawn width " + format_g(drawn_um, 6) + " um is outside the card's " + format_g(wmin_um, 6) + " to " +
                    format_g(wmax_um, 6) + " um");
    std::vector<double> widths;
    for (size_t i = 0; i < count; ++i) widths.push_back(wmin_um + (wmax_um - wmin_um) * (i + 0.5) / count);
    drawn_index = 0;
    for (size_t i = 1; i < widths.size(); ++i)
        if (std::abs(widths[i] - drawn_um) < std::abs(widths[drawn_index] - drawn_um)) drawn_index = i;
    widths[drawn_index] = drawn_um;
    return widths;
}

std::vector<size_t> held_out_indices(size_t count, size_t drawn_index) {
    // A third and two thirds of the way along, moved one place inward when the drawn width is there
    std::vector<size_t> out;
    for (size_t index : {count / 3, (2 * count) / 3, count / 3 + 1, (2 * count) / 3 - 1})
        if (index != drawn_index && index > 0 && index + 1 < count && out.size() < 2 &&
            std::find(out.begin(), out.end(), index) == out.end())
            out.push_back(index);
    if (out.size() != 2) throw Error("no two widths to hold out of a sweep of " + std::to_string(count));
    std::sort(out.begin(), out.end());
    return out;
}

void check_against_table(const std::string& what, double deck_idsat, double deck_vth, double table_idsat, double table_vth) {
    if (std::abs(deck_idsat - table_idsat) > 0.005 * std::abs(table_idsat) || std::abs(deck_vth - table_vth) > 0.001)
        throw Error(what + ": the width deck gives Idsat " + format_g(deck_idsat, 6) + " A and Vth " + format_g(deck_vth, 5) +
                    " V, the device table " + format_g(table_idsat, 6) + " A and " + format_g(table_vth, 5) + " V");
}

std::vector<SweepPoint> sweep_from_json(const json& value, const std::string& what) {
    std::vector<SweepPoint> sweep;
    try {
        for (const auto& item : value.at("sweep")) {
            SweepPoint point;
            point.w_um = item.at("w_um").get<double>();
            point.series_idsat = item.at("series_idsat_a").get<double>();
            point.drive_idsat = item.at("drive_idsat_a").get<double>();
            point.delay = item.at("delay_s").get<double>();
            point.a_series = item.at("a_series_per_a").get<double>();
            point.a_drive = item.at("a_drive_per_a").get<double>();
            point.a_load = item.at("a_load_per_f").get<double>();
            point.held_out = item.at("held_out").get<bool>();
            sweep.push_back(point);
        }
    } catch (const json::exception& failure) {
        throw Error(what + " is garbled: " + failure.what());
    }
    if (sweep.empty()) throw Error(what + " has no sweep points");
    return sweep;
}

std::vector<StackRecord> read_stack_records(const fs::path& file) {
    json value = read_json(file);
    std::vector<StackRecord> out;
    std::string what = file.string();
    try {
        for (const auto& stack : value.at("stacks")) {
            StackRecord record;
            record.name = stack.at("name").get<std::string>();
            std::string verdict = stack.at("verdict").get<std::string>();
            if (verdict != "modelled" && verdict != "miss")
                throw Error(what + ": stack " + record.name + " has verdict '" + verdict + "', not modelled or miss");
            for (const auto& item : stack.at("held_out")) {
                HeldOutRow row;
                row.w_um = item.at("w_um").get<double>();
                row.error.ratio = item.at("ratio_error").get<double>();
                row.error.delay = item.at("delay_error").get<double>();
                row.error.delay_difference_s = item.at("delay_difference_s").get<double>();
                row.error.a_series = item.at("a_series_error").get<double>();
                row.error.a_drive = item.at("a_drive_error").get<double>();
                row.error.a_load = item.at("a_load_error").get<double>();
                row.misses = held_out_misses(row.error);
                record.rows.push_back(row);
            }
            // A stack that could not be fitted has no held-out rows, only the reason it missed
            for (const auto& reason : stack.at("misses")) record.reasons.push_back(reason.get<std::string>());
            if (record.rows.empty() && (verdict != "miss" || record.reasons.empty()))
                throw Error(what + ": stack " + record.name + " has no held-out width and no reason for a miss");
            record.modelled = !record.rows.empty() &&
                              std::all_of(record.rows.begin(), record.rows.end(), [](const HeldOutRow& row) { return row.misses.empty(); });
            if (record.modelled != (verdict == "modelled"))
                throw Error(what + ": stack " + record.name + " says " + verdict + ", but its held-out errors say " +
                            (record.modelled ? "modelled" : "miss"));
            out.push_back(record);
        }
    } catch (const json::exception& failure) {
        throw Error(what + " is garbled: " + failure.what());
    }
    return out;
}

std::vector<std::string> stack_gate_failures(const std::map<std::string, StackRecord>& judged, const fs::path& pending) {
    std::vector<std::string> out;
    for (const auto& [key, record] : judged) {
        if (record.modelled) continue;
        std::string errors;
        for (const auto& row : record.rows)
            if (!row.misses.empty()) {
                std::string list;
                for (const auto& miss : row.misses) list += (list.empty() ? "" : ", ") + miss;
                errors += (errors.empty() ? "" : "; ") + list + " at " + format_g(row.w_um, 4) + " um";
            }
        if (record.rows.empty())
            for (const auto& reason : record.reasons) errors += (errors.empty() ? "" : "; ") + reason;
        out.push_back("stack " + key + " misses the " + format_g(held_out_limit * 100, 3) + "% limit at its held-out widths: " + errors);
    }

    // Rows of stacks that pass are stale
    for (const auto& row : read_pending(pending, "the stack gate reads its plan:stack rows")) {
        if (!starts_with(row.key, "plan:stack:")) continue;
        auto found = judged.find(row.key.substr(std::string("plan:stack:").size()));
        if (found != judged.end() && found->second.modelled)
            out.push_back("signoff/pending lists " + row.key + ", but that stack is within the limit at every held-out width; remove the row");
    }
    return out;
}

}  // namespace etch
