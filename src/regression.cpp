// Standardised multiple regression
#include "regression.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

namespace etch {
namespace {

const std::vector<double> symmetric_fit_levels = {-2, -1, 1, 2};
const std::vector<double> one_sided_fit_levels = {1, 2};
const std::vector<double> symmetric_unseen_levels = {-1.5, -0.5, 0.5, 1.5};
const std::vector<double> one_sided_unseen_levels = {0.5, 1.5};

bool same_level(double a, double b) { return std::abs(a - b) <= 1e-9; }

std::string sigma_text(double k) { return format_g(k, 4) + " sigma"; }

// Find the run at level k
double value_at(const std::vector<Level>& levels, double k, const std::string& name, const std::string& kind) {
    for (const auto& level : levels)
        if (same_level(level.k, k)) return level.value;
    throw Error(name + ": no " + kind + " run at " + sigma_text(k));
}

// Require exactly the planned levels, each once
void check_levels(const std::vector<Level>& levels, const std::vector<double>& planned, const std::string& name,
                  const std::string& kind) {
    for (const auto& level : levels) {
        if (!std::isfinite(level.k) || !std::isfinite(level.value))
            throw Error(name + ": a " + kind + " run has a non-finite level or value");
        bool known = false;
        for (double k : planned) known = known || same_level(level.k, k);
        if (!known) throw Error(name + ": " + sigma_text(level.k) + " is not a planned " + kind + " level");
    }
    for (double k : planned) {
        size_t count = 0;
        for (const auto& level : levels) count += same_level(level.k, k) ? 1 : 0;
        if (count == 0) throw Error(name + ": no " + kind + " run at " + sigma_text(k));
        if (count > 1) throw Error(name + ": " + std::to_string(count) + " " + kind + " runs at " + sigma_text(k));
    }
}

void check_runs(const ParameterRuns& runs) {
    if (runs.name.empty()) throw Error("regression: a parameter has no name");
    size_t unknowns = 2;
    if (runs.fit.size() < unknowns)
        throw Error(runs.name + ": " + std::to_string(runs.fit.size()) + " fit levels for " + std::to_string(unknowns) +
                    " unknowns");
    check_levels(runs.fit, runs.one_sided ? one_sided_fit_levels : symmetric_fit_levels, runs.name, "fit");
    check_levels(runs.unseen, runs.one_sided ? one_sided_unseen_levels : symmetric_unseen_levels, runs.name, "unseen");
}

// Compare a measured slope with the fitted one
UnseenCheck unseen_check(double k, double measured, double predicted, double tolerance) {
    UnseenCheck check;
    check.k = k;
    check.measured = measured;
    check.predicted = predicted;
    if (predicted != 0) check.error = std::abs(measured - predicted) / std::abs(predicted);
    else check.error = measured == 0 ? 0 : std::numeric_limits<double>::infinity();
    check.passes = check.error <= tolerance;
    return check;
}

}  // namespace

double printed_resolution(double value, int digits) {
    if (!std::isfinite(value)) throw Error("printed resolution of a non-finite value");
    if (digits < 1) throw Error("printed resolution needs at least one significant digit");
    const double smallest = std::numeric_limits<double>::denorm_min();
    if (value == 0) return smallest;
    double resolution = std::pow(10.0, std::floor(std::log10(std::abs(value))) - digits + 1);
    return std::max(resolution, smallest);
}

double noise_floor(const ParameterRuns& runs, double nominal, int digits) {
    for (double value : {runs.noise_plus_a, runs.noise_minus_a, runs.noise_plus_b, runs.noise_minus_b, runs.noise_nominal})
        if (!std::isfinite(value)) throw Error(runs.name + ": a noise run is not finite");
    if (!(std::abs(runs.noise_nominal) > 0)) throw Error(runs.name + ": the noise deck's nominal is zero");
    // A perturbed run takes another time-step sequence than the nominal, so the floor holds the integration error of
    // a whole value, which the two step limits expose at each level; the change between the levels is the slope's.
    // The error is taken as a share of the measure where it was found and scaled to this point's measure.
    double plus = std::abs(runs.noise_plus_a - runs.noise_plus_b), minus = std::abs(runs.noise_minus_a - runs.noise_minus_b);
    double share = std::max(plus, minus) / std::abs(runs.noise_nominal);
    return std::max(printed_resolution(nominal, digits), share * std::abs(nominal));
}

std::vector<std::vector<size_t>> pack_parameters(const std::vector<size_t>& runs, size_t shared, size_t cap) {
    std::vector<std::vector<size_t>> decks;
    size_t used = 0;
    for (size_t p = 0; p < runs.size(); ++p) {
        if (runs[p] == 0) throw Error("parameter " + std::to_string(p) + " has no runs");
        if (shared + runs[p] > cap)
            throw Error("parameter " + std::to_string(p) + " needs " + std::to_string(runs[p]) + " runs, which with the " +
                        std::to_string(shared) + " shared runs exceed the deck cap of " + std::to_string(cap));
        if (decks.empty() || used + runs[p] > cap) {
            decks.push_back({});
            used = shared;
        }
        decks.back().push_back(p);
        used += runs[p];
    }
    return decks;
}

RegressionFit fit_regression(double nominal, const std::vector<ParameterRuns>& parameters, double floor_ratio,
                             double tolerance, int digits, double point_noise) {
    if (!std::isfinite(nominal)) throw Error("regression: the nominal run is not finite");
    if (!std::isfinite(point_noise) || point_noise < 0) throw Error("regression: the point's noise must be finite and not negative");
    if (!(floor_ratio >= 0) || !(tolerance >= 0)) throw Error("regression: floor ratio and tolerance must not be negative");

    // Check every parameter
    std::set<std::string> names;
    for (const auto& runs : parameters) {
        check_runs(runs);
        if (!names.insert(runs.name).second) throw Error(runs.name + ": the parameter appears twice");
    }

    // Lay out the columns
    Eigen::Index columns = Eigen::Index(parameters.size());
    // Besides its linear column, a one-sided parameter takes a k^2 column and a symmetric one a k^3 column, so the
    // fitted response follows the curvature that steps of 2 sigma meet. The linear column stays the coefficient.
    std::vector<Eigen::Index> quadratic(parameters.size(), -1), cubic(parameters.size(), -1);
    for (size_t p = 0; p < parameters.size(); ++p) {
        if (parameters[p].one_sided) quadratic[p] = columns++;
        else cubic[p] = columns++;
    }
    Eigen::Index rows = 0;
    for (const auto& runs : parameters) rows += Eigen::Index(runs.fit.size());

    // Fit the change from nominal with no intercept, so the model passes through the nominal run. A shared intercept
    // would let one parameter's even response shift the fitted slope of a one-sided parameter.
    Eigen::MatrixXd design = Eigen::MatrixXd::Zero(rows, columns);
    Eigen::VectorXd response = Eigen::VectorXd::Zero(rows);
    Eigen::Index row = 0;
    for (size_t p = 0; p < parameters.size(); ++p)
        for (const auto& level : parameters[p].fit) {
            design(row, Eigen::Index(p)) = level.k;
            if (quadratic[p] >= 0) design(row, quadratic[p]) = level.k * level.k;
            if (cubic[p] >= 0) design(row, cubic[p]) = level.k * level.k * level.k;
            response[row] = level.value - nominal;
            ++row;
        }

    Eigen::VectorXd solution = design.colPivHouseholderQr().solve(response);

    // Judge each parameter against its floor
    RegressionFit fit;
    fit.nominal = nominal;
    double total = 0;
    for (size_t p = 0; p < parameters.size(); ++p) {
        const auto& runs = parameters[p];
        ParameterResult result;
        result.name = runs.name;
        result.one_sided = runs.one_sided;
        result.coefficient = solution[Eigen::Index(p)];
        if (quadratic[p] >= 0) result.curvature = solution[quadratic[p]];
        if (cubic[p] >= 0) result.cubic = solution[cubic[p]];

        double high = value_at(runs.fit, 2, runs.name, "fit");
        if (runs.one_sided) result.change = std::abs(high - nominal);
        else result.change = std::abs(high - value_at(runs.fit, -2, runs.name, "fit")) / 2;
        result.floor = std::max(noise_floor(runs, nominal, digits), point_noise);
        result.judged = result.change >= floor_ratio * result.floor;

        // Straight line through the nominal over the fit levels, as the contribution ratio takes it
        double moment = 0, spread = 0;
        for (const auto& level : runs.fit) {
            moment += level.k * (level.value - nominal);
            spread += level.k * level.k;
        }
        result.linear = moment / spread;
        if (result.judged && runs.local) total += std::abs(result.linear);
        fit.parameters.push_back(result);
    }

    // Share the judged local slopes
    for (size_t p = 0; p < parameters.size(); ++p) {
        auto& result = fit.parameters[p];
        if (result.judged && parameters[p].local && total > 0) result.ratio = std::abs(result.linear) / total;
    }

    // Check slopes at the unseen levels
    for (size_t p = 0; p < parameters.size(); ++p) {
        const auto& runs = parameters[p];
        auto& result = fit.parameters[p];
        if (!result.judged) continue;
        for (double k : {0.5, 1.5}) {
            double up = value_at(runs.unseen, k, runs.name, "unseen");
            UnseenCheck check;
            if (runs.one_sided)
                check = unseen_check(k, (up - nominal) / k, result.coefficient + result.curvature * k, tolerance);
            else
                check = unseen_check(k, (up - value_at(runs.unseen, -k, runs.name, "unseen")) / (2 * k),
                                     result.coefficient + result.cubic * k * k, tolerance);
            fit.passes = fit.passes && check.passes;
            result.unseen.push_back(check);
        }
    }
    return fit;
}

}  // namespace etch
