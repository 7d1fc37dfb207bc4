// Standardised multiple regression
#pragma once

#include "util.hpp"

#include <string>
#include <vector>

namespace etch {

// One simulated run, k in sigma of the perturbed parameter
struct Level {
    double k = 0;
    double value = 0;
};

// Runs of one parameter perturbed alone
struct ParameterRuns {
    std::string name;        // vth:X3, idsat:X3, load:a_74_47
    bool one_sided = false;  // stepped upward only: a device at its model bin's minimum width
    bool local = true;       // a local random variable, which enters the contribution ratio
    std::vector<Level> fit;     // symmetric -2, -1, +1, +2; one-sided +1, +2
    std::vector<Level> unseen;  // symmetric -1.5, -0.5, +0.5, +1.5; one-sided +0.5, +1.5
    // Runs at +0.01 and -0.01 sigma (one-sided: +0.01 and the nominal) under the deck's step limit (a) and a finer
    // one (b), taken once for the parameter, cell and corner in the noise deck
    double noise_plus_a = 0;
    double noise_minus_a = 0;
    double noise_plus_b = 0;
    double noise_minus_b = 0;
    // The nominal measure of the noise deck, which scales its integration error to this point's nominal
    double noise_nominal = 0;
};

struct UnseenCheck {
    double k = 0;
    double measured = 0;
    double predicted = 0;
    double error = 0;  // |measured - predicted| / |predicted|
    bool passes = false;
};

struct ParameterResult {
    std::string name;
    bool one_sided = false;
    double coefficient = 0;  // value per sigma, the tangent at nominal from the fit with its curvature column
    double linear = 0;       // value per sigma from a straight line through the nominal over the fit levels
    double curvature = 0;    // value per sigma squared, one-sided only
    double cubic = 0;        // value per sigma cubed, symmetric only
    double ratio = 0;        // contribution ratio from the linear slopes; 0 when not judged or not local
    double change = 0;       // change at 2 sigma
    double floor = 0;        // noise floor
    bool judged = false;     // change >= floor_ratio * floor
    std::vector<UnseenCheck> unseen;  // judged parameters only
};

struct RegressionFit {
    double nominal = 0;
    std::vector<ParameterResult> parameters;  // input order
    bool passes = true;                       // every judged parameter's unseen checks pass
};

// Resolution of a value printed with this many significant digits; for 0 the smallest positive double
double printed_resolution(double value, int digits = 10);

// Larger of the nominal's printed resolution and the integration error of a whole value: the greater change between
// the two step limits of the run at plus 0.01 sigma and of the run at minus 0.01 sigma (not the change between the
// levels, which is the parameter's slope), as a share of the noise deck's nominal, times this point's nominal
double noise_floor(const ParameterRuns& runs, double nominal, int digits = 10);

// Fit every parameter at once; throws naming the parameter on bad runs. A parameter's floor is the larger of its
// noise_floor and point_noise, the change of this point's nominal run between the two step limits.
RegressionFit fit_regression(double nominal, const std::vector<ParameterRuns>& parameters, double floor_ratio = 60,
                             double tolerance = 0.05, int digits = 10, double point_noise = 0);

// Whole parameters packed in order into decks of at most cap runs, each deck also holding the shared runs;
// throws when one parameter with the shared runs exceeds the cap
std::vector<std::vector<size_t>> pack_parameters(const std::vector<size_t>& runs, size_t shared, size_t cap);

}  // namespace etch
