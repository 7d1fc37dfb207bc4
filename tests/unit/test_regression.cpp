// Regression tests
#include "regression.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>

namespace etch {
namespace {

std::vector<Level> levels(const json& pairs) {
    std::vector<Level> result;
    for (const auto& pair : pairs) result.push_back({pair.at(0).get<double>(), pair.at(1).get<double>()});
    return result;
}

std::vector<ParameterRuns> synthetic_runs() {
    json data = read_json(case_path("regression_synthetic.json"));
    std::vector<ParameterRuns> result;
    for (const auto& entry : data.at("parameters")) {
        ParameterRuns runs;
        runs.name = entry.at("name").get<std::string>();
        runs.one_sided = entry.at("one_sided").get<bool>();
        runs.fit = levels(entry.at("fit"));
        runs.unseen = levels(entry.at("unseen"));
        const auto& noise = entry.at("noise");
        runs.noise_plus_a = noise.at("plus_a").get<double>();
        runs.noise_minus_a = noise.at("minus_a").get<double>();
        runs.noise_plus_b = noise.at("plus_b").get<double>();
        runs.noise_minus_b = noise.at("minus_b").get<double>();
        runs.noise_nominal = noise.at("nominal").get<double>();
        result.push_back(runs);
    }
    return result;
}

// Symmetric runs about 100: fit runs on 100 + slope k, unseen runs on 100 + unseen_slope k
ParameterRuns symmetric(const std::string& name, double slope, double unseen_slope, double jitter = 0) {
    ParameterRuns runs;
    runs.name = name;
    for (double k : {-2.0, -1.0, 1.0, 2.0}) runs.fit.push_back({k, 100 + slope * k});
    for (double k : {-1.5, -0.5, 0.5, 1.5}) runs.unseen.push_back({k, 100 + unseen_slope * k});
    // Noise runs spread by exactly the jitter
    runs.noise_plus_a = 100;
    runs.noise_minus_a = 100;
    runs.noise_plus_b = 100 + jitter;
    runs.noise_minus_b = 100;
    runs.noise_nominal = 100;
    return runs;
}

// One-sided runs on 100 + slope k + curvature k^2, the unseen change scaled by unseen_scale
ParameterRuns one_sided(const std::string& name, double slope, double curvature, double unseen_scale) {
    ParameterRuns runs;
    runs.name = name;
    runs.one_sided = true;
    for (double k : {1.0, 2.0}) runs.fit.push_back({k, 100 + slope * k + curvature * k * k});
    for (double k : {0.5, 1.5}) runs.unseen.push_back({k, 100 + unseen_scale * (slope * k + curvature * k * k)});
    runs.noise_plus_a = 100 + 0.01 * slope;
    runs.noise_minus_a = 100;
    runs.noise_plus_b = runs.noise_plus_a;
    runs.noise_minus_b = 100;
    runs.noise_nominal = 100;
    return runs;
}

const ParameterResult& named(const RegressionFit& fit, const std::string& name) {
    for (const auto& result : fit.parameters)
        if (result.name == name) return result;
    throw Error("no result for " + name);
}

// Synthetic case
TEST(FitRegression, RecoversKnownCoefficients) {
    // Symmetric: d = 100 + b k + 1e-12 k^3 at k = -2, -1, 1, 2 with b = 3, -1, 0.5
    // The odd cubic leaks into the slope by 1e-12 * sum(k^4) / sum(k^2) = 1e-12 * 34 / 10, far under 1e-9
    // One-sided: d = 100 + 2 k + 0.4 k^2 gives 102.4 and 105.6 at k = 1, 2; the symmetric rows pin the intercept at 100
    RegressionFit fit = fit_regression(100, synthetic_runs());
    ASSERT_EQ(fit.parameters.size(), 4u);
    EXPECT_EQ(fit.parameters[0].name, "vth:X3");
    EXPECT_NEAR(named(fit, "vth:X3").coefficient, 3, 1e-9);
    EXPECT_NEAR(named(fit, "vth:X5").coefficient, -1, 1e-9);
    EXPECT_NEAR(named(fit, "load:a_74_47").coefficient, 0.5, 1e-9);
    EXPECT_NEAR(named(fit, "idsat:X4").coefficient, 2, 1e-9);
    EXPECT_NEAR(named(fit, "idsat:X4").curvature, 0.4, 1e-9);
    EXPECT_EQ(named(fit, "vth:X3").curvature, 0);

    // Change at 2 sigma: (106 - 94) / 2 = 6 and |105.6 - 100| = 5.6; the two step limits differ by 2e-9 at plus
    // 0.01 sigma, under the 1e-7 resolution of 100, which is the floor
    EXPECT_NEAR(named(fit, "vth:X3").change, 6, 1e-9);
    EXPECT_NEAR(named(fit, "idsat:X4").change, 5.6, 1e-9);
    EXPECT_DOUBLE_EQ(named(fit, "vth:X3").floor, 1e-7);
    EXPECT_TRUE(named(fit, "vth:X3").judged);

    // Ratios from the linear slopes: the one-sided line through 100 gives (1 * 2.4 + 2 * 5.6) / (1 + 4) = 2.72, so
    // the sum is 3 + 1 + 0.5 + 2.72 = 7.22
    EXPECT_NEAR(named(fit, "idsat:X4").linear, 2.72, 1e-9);
    EXPECT_NEAR(named(fit, "vth:X3").linear, 3, 1e-9);
    double sum = 0;
    for (const auto& result : fit.parameters) {
        EXPECT_TRUE(result.judged) << result.name;
        EXPECT_EQ(result.unseen.size(), 2u) << result.name;
        sum += result.ratio;
    }
    EXPECT_NEAR(named(fit, "vth:X3").ratio, 3 / 7.22, 1e-9);
    EXPECT_NEAR(named(fit, "vth:X5").ratio, 1 / 7.22, 1e-9);
    EXPECT_NEAR(named(fit, "load:a_74_47").ratio, 0.5 / 7.22, 1e-9);
    EXPECT_NEAR(named(fit, "idsat:X4").ratio, 2.72 / 7.22, 1e-9);
    EXPECT_NEAR(sum, 1, 1e-12);

    // One-sided at 0.5: (101.1 - 100) / 0.5 = 2.2 against 2 + 0.4 * 0.5 = 2.2
    EXPECT_NEAR(named(fit, "idsat:X4").unseen[0].measured, 2.2, 1e-9);
    EXPECT_NEAR(named(fit, "idsat:X4").unseen[0].predicted, 2.2, 1e-9);
    EXPECT_TRUE(fit.passes);
}

TEST(FitRegression, ReversedOrderGivesTheSameNumbers) {
    std::vector<ParameterRuns> runs = synthetic_runs();
    RegressionFit forward = fit_regression(100, runs);
    std::reverse(runs.begin(), runs.end());
    RegressionFit backward = fit_regression(100, runs);

    EXPECT_EQ(backward.parameters[0].name, "idsat:X4");
    for (const auto& result : forward.parameters) {
        const ParameterResult& other = named(backward, result.name);
        EXPECT_NEAR(other.coefficient, result.coefficient, 1e-12) << result.name;
        EXPECT_NEAR(other.curvature, result.curvature, 1e-12) << result.name;
        EXPECT_NEAR(other.ratio, result.ratio, 1e-12) << result.name;
    }
}

// Slope gate
TEST(SlopeGate, SymmetricJustInsideAndJustOutside) {
    // Fit runs on 100 + k give a coefficient of 1; unseen runs on 100 + 1.049 k measure 1.049, 4.9% off
    RegressionFit inside = fit_regression(100, {symmetric("vth:X3", 1, 1.049)});
    const auto& checks = inside.parameters[0].unseen;
    ASSERT_EQ(checks.size(), 2u);
    EXPECT_EQ(checks[0].k, 0.5);
    EXPECT_EQ(checks[1].k, 1.5);
    EXPECT_NEAR(checks[1].error, 0.049, 1e-9);
    EXPECT_TRUE(checks[0].passes && checks[1].passes);
    EXPECT_TRUE(inside.passes);

    // Measure 1.051 instead, 5.1% off
    RegressionFit outside = fit_regression(100, {symmetric("vth:X3", 1, 1.051)});
    EXPECT_NEAR(outside.parameters[0].unseen[0].error, 0.051, 1e-9);
    EXPECT_FALSE(outside.parameters[0].unseen[0].passes);
    EXPECT_FALSE(outside.passes);
}

TEST(SlopeGate, OneSidedAddsTheCurvature) {
    // 100 + 2 k + 0.4 k^2 predicts 2 + 0.4 * 0.5 = 2.2 at 0.5 and 2 + 0.4 * 1.5 = 2.6 at 1.5
    // Scale the unseen change by 1.051: 2.3122 and 2.7326, both 5.1% off
    RegressionFit outside = fit_regression(100, {one_sided("idsat:X4", 2, 0.4, 1.051)});
    const auto& checks = outside.parameters[0].unseen;
    EXPECT_NEAR(checks[0].predicted, 2.2, 1e-9);
    EXPECT_NEAR(checks[1].predicted, 2.6, 1e-9);
    EXPECT_NEAR(checks[1].measured, 2.7326, 1e-9);
    EXPECT_FALSE(outside.passes);

    EXPECT_TRUE(fit_regression(100, {one_sided("idsat:X4", 2, 0.4, 1.049)}).passes);
}

// Noise floor
TEST(FitRegression, JudgesAgainstSixtyFloors) {
    // Jitter 1e-3 beats the 1e-7 resolution of 100, so the bar is 60 * 1e-3 = 0.06
    // Slope 0.0299 changes by 2 * 0.0299 = 0.0598 at 2 sigma, under the bar; 0.0301 changes by 0.0602, over it
    // The quiet parameter's unseen runs are off by 100% and must not fail the fit
    RegressionFit fit = fit_regression(100, {symmetric("load:a_74_47", 0.0299, 0.0598, 1e-3),
                                             symmetric("vth:X3", 0.0301, 0.0301, 1e-3)});
    const auto& quiet = fit.parameters[0];
    EXPECT_NEAR(quiet.floor, 1e-3, 1e-12);
    EXPECT_NEAR(quiet.change, 0.0598, 1e-12);
    EXPECT_FALSE(quiet.judged);
    EXPECT_EQ(quiet.ratio, 0);
    EXPECT_TRUE(quiet.unseen.empty());

    const auto& loud = fit.parameters[1];
    EXPECT_NEAR(loud.change, 0.0602, 1e-12);
    EXPECT_TRUE(loud.judged);
    EXPECT_NEAR(loud.ratio, 1, 1e-12);
    EXPECT_EQ(loud.unseen.size(), 2u);
    EXPECT_TRUE(fit.passes);
}

TEST(NoiseFloor, PrintedResolution) {
    // floor(log10 1.234e-10) = -10, so the tenth digit is 10^(-10 - 10 + 1)
    EXPECT_DOUBLE_EQ(printed_resolution(1.234e-10, 10), 1e-19);
    EXPECT_DOUBLE_EQ(printed_resolution(100, 10), 1e-7);
    EXPECT_EQ(printed_resolution(0), std::numeric_limits<double>::denorm_min());
}

TEST(NoiseFloor, TakesTheLargerTerm) {
    // The step limits differ by 0.01 at plus 0.01 sigma and by 0.03 at minus 0.01 sigma; the 0.06 between the levels
    // is the slope's and stays out
    ParameterRuns runs;
    runs.noise_nominal = 100;
    runs.noise_plus_a = 100.03;
    runs.noise_minus_a = 99.97;
    runs.noise_plus_b = 100.02;
    runs.noise_minus_b = 100.00;
    EXPECT_NEAR(noise_floor(runs, 100), 0.03, 1e-12);

    // The greater difference may sit at either level
    runs.noise_plus_a = 100.03;
    runs.noise_minus_a = 99.97;
    runs.noise_plus_b = 100.00;
    runs.noise_minus_b = 99.98;
    EXPECT_NEAR(noise_floor(runs, 100), 0.03, 1e-12);

    // Differences of 1e-9 lose to the resolution
    runs.noise_plus_a = 100.000000001;
    runs.noise_minus_a = 100;
    runs.noise_plus_b = 100.000000002;
    runs.noise_minus_b = 100.000000001;
    EXPECT_DOUBLE_EQ(noise_floor(runs, 100), 1e-7);

    // A noise run that is not finite fails, and so does a zero nominal of the noise deck
    runs.name = "vth:X3";
    runs.noise_minus_b = std::nan("");
    EXPECT_TRUE(mentions(failure([&] { noise_floor(runs, 100); }), "vth:X3: a noise run is not finite"));
    runs.noise_minus_b = 100;
    runs.noise_nominal = 0;
    EXPECT_TRUE(mentions(failure([&] { noise_floor(runs, 100); }), "vth:X3: the noise deck's nominal is zero"));
}

TEST(NoiseFloor, ScalesToThePointsNominal) {
    // 0.03 of integration error on a nominal of 1000 is 3e-5 of it, so 3e-3 at a point whose nominal is 100
    ParameterRuns runs;
    runs.noise_nominal = 1000;
    runs.noise_plus_a = 1000.03;
    runs.noise_plus_b = 1000.00;
    runs.noise_minus_a = 999.99;
    runs.noise_minus_b = 999.99;
    EXPECT_NEAR(noise_floor(runs, 100), 3e-3, 1e-12);
    // A negative nominal scales by its magnitude
    EXPECT_NEAR(noise_floor(runs, -100), 3e-3, 1e-12);
    // At the noise deck's own point the floor is the change itself
    EXPECT_NEAR(noise_floor(runs, 1000), 0.03, 1e-9);
}

TEST(NoiseFloor, PointNoiseWinsWhenLarger) {
    // The parameter's own floor is 1e-3 (jitter); the point's nominal moves 2e-3 between the step limits
    ParameterRuns runs = symmetric("vth:X3", 0.0301, 0.0301, 1e-3);
    EXPECT_NEAR(fit_regression(100, {runs}, 60, 0.05, 10, 2e-3).parameters[0].floor, 2e-3, 1e-12);
    // and the other way round
    EXPECT_NEAR(fit_regression(100, {runs}, 60, 0.05, 10, 5e-4).parameters[0].floor, 1e-3, 1e-12);
    // With the point's 2e-3 the bar is 0.12, so a change of 0.0602 is no longer judged
    EXPECT_FALSE(fit_regression(100, {runs}, 60, 0.05, 10, 2e-3).parameters[0].judged);
    EXPECT_TRUE(mentions(failure([&] { fit_regression(100, {runs}, 60, 0.05, 10, -1); }), "point's noise"));
    EXPECT_TRUE(mentions(failure([&] { fit_regression(100, {runs}, 60, 0.05, 10, std::nan("")); }), "point's noise"));
}

// Decks split by whole parameters
TEST(PackParameters, ExactlyTheCapAndOneOver) {
    // 2 shared runs and 22 + 22 + 22 + 22 + 22 + 22 + 22 + 22 + 22 = 198 fill a deck of 200 exactly
    std::vector<size_t> runs(9, 22);
    auto decks = pack_parameters(runs, 2, 200);
    ASSERT_EQ(decks.size(), 1u);
    EXPECT_EQ(decks[0].size(), 9u);

    // One run more spills the last parameter into a second deck
    runs.back() = 23;
    decks = pack_parameters(runs, 2, 200);
    ASSERT_EQ(decks.size(), 2u);
    EXPECT_EQ(decks[0].size(), 8u);
    EXPECT_EQ(decks[1], std::vector<size_t>({8}));
}

TEST(PackParameters, NoDeckPastTheCapAndEveryParameterOnce) {
    std::vector<size_t> runs = {8, 4, 8, 8, 4, 8, 8, 8, 4, 8, 8, 8, 8, 4, 8, 8, 8, 8, 8, 8, 4, 8, 8, 8, 8, 8, 8, 4, 8, 8};
    auto decks = pack_parameters(runs, 2, 50);
    std::vector<size_t> seen;
    for (const auto& deck : decks) {
        size_t used = 2;
        for (size_t p : deck) {
            used += runs[p];
            seen.push_back(p);
        }
        EXPECT_LE(used, 50u);
    }
    ASSERT_EQ(seen.size(), runs.size());
    for (size_t p = 0; p < runs.size(); ++p) EXPECT_EQ(seen[p], p);
}

TEST(PackParameters, OneParameterPastTheCapFails) {
    // 2 shared runs and 198 fit; 199 does not
    EXPECT_EQ(pack_parameters({198}, 2, 200).size(), 1u);
    EXPECT_TRUE(mentions(failure([] { pack_parameters({8, 199}, 2, 200); }), "parameter 1 needs 199 runs"));
    EXPECT_TRUE(mentions(failure([] { pack_parameters({8, 0}, 2, 200); }), "no runs"));
}

// Bad runs
TEST(FitRegression, BadRunsNameTheParameter) {
    ParameterRuns missing = symmetric("vth:X3", 1, 1);
    missing.unseen.erase(missing.unseen.begin() + 1);
    std::string message = failure([&] { fit_regression(100, {missing}); });
    EXPECT_TRUE(mentions(message, "vth:X3") && mentions(message, "-0.5")) << message;

    ParameterRuns garbled = symmetric("vth:X5", 1, 1);
    garbled.fit[1].value = std::numeric_limits<double>::quiet_NaN();
    message = failure([&] { fit_regression(100, {garbled}); });
    EXPECT_TRUE(mentions(message, "vth:X5") && mentions(message, "non-finite")) << message;

    ParameterRuns twice = symmetric("load:a_74_47", 1, 1);
    message = failure([&] { fit_regression(100, {twice, twice}); });
    EXPECT_TRUE(mentions(message, "load:a_74_47") && mentions(message, "twice")) << message;

    // Without -2 and -1 a symmetric parameter has no runs to cancel its curvature
    ParameterRuns upward = symmetric("idsat:X3", 1, 1);
    upward.fit = {{1, 101}, {2, 102}};
    message = failure([&] { fit_regression(100, {upward}); });
    EXPECT_TRUE(mentions(message, "idsat:X3") && mentions(message, "-2 sigma")) << message;
}

}  // namespace
}  // namespace etch

namespace etch {
namespace {

// An even response of one parameter leaves the others alone
TEST(FitRegression, EvenResponseDoesNotMoveOtherSlopes) {
    ParameterRuns bowed;
    bowed.name = "load:x";
    for (double k : {-2.0, -1.0, 1.0, 2.0}) bowed.fit.push_back({k, 100 + 3 * k + 0.8 * k * k});
    for (double k : {-1.5, -0.5, 0.5, 1.5}) bowed.unseen.push_back({k, 100 + 3 * k + 0.8 * k * k});
    bowed.noise_plus_a = bowed.noise_plus_b = 100.03;
    bowed.noise_minus_a = bowed.noise_minus_b = 99.97;
    bowed.noise_nominal = 100;

    ParameterRuns upward;
    upward.name = "idsat:X4";
    upward.one_sided = true;
    for (double k : {1.0, 2.0}) upward.fit.push_back({k, 100 + 2 * k + 0.4 * k * k});
    for (double k : {0.5, 1.5}) upward.unseen.push_back({k, 100 + 2 * k + 0.4 * k * k});
    upward.noise_plus_a = upward.noise_plus_b = 100.02;
    upward.noise_minus_a = upward.noise_minus_b = 100;
    upward.noise_nominal = 100;

    // Slopes 3 and 2, curvature 0.4, whatever the first parameter's 0.8 k^2 does
    RegressionFit fit = fit_regression(100, {bowed, upward});
    EXPECT_NEAR(fit.parameters[0].coefficient, 3, 1e-9);
    EXPECT_NEAR(fit.parameters[1].coefficient, 2, 1e-9);
    EXPECT_NEAR(fit.parameters[1].curvature, 0.4, 1e-9);
}

}  // namespace
}  // namespace etch

namespace etch {
namespace {

// A cubic response keeps its linear coefficient and predicts the unseen slopes
TEST(FitRegression, CubicTermFollowsTheCurvature) {
    // d = 100 - 7.6 k - 0.25 k^3: the secant slope at k is -7.6 - 0.25 k^2, so a linear fit alone would give
    // -7.6 - 3.4 * 0.25 = -8.45 and miss the slope at 0.5 sigma (-7.6625) by 10%
    ParameterRuns runs;
    runs.name = "vth:X7";
    auto response = [](double k) { return 100 - 7.6 * k - 0.25 * k * k * k; };
    for (double k : {-2.0, -1.0, 1.0, 2.0}) runs.fit.push_back({k, response(k)});
    for (double k : {-1.5, -0.5, 0.5, 1.5}) runs.unseen.push_back({k, response(k)});
    runs.noise_plus_a = runs.noise_plus_b = response(0.01);
    runs.noise_minus_a = runs.noise_minus_b = response(-0.01);
    runs.noise_nominal = response(0);

    RegressionFit fit = fit_regression(100, {runs});
    EXPECT_NEAR(fit.parameters[0].coefficient, -7.6, 1e-9);
    EXPECT_NEAR(fit.parameters[0].cubic, -0.25, 1e-9);
    ASSERT_EQ(fit.parameters[0].unseen.size(), 2u);
    EXPECT_NEAR(fit.parameters[0].unseen[0].predicted, -7.6 - 0.25 * 0.25, 1e-9);
    EXPECT_TRUE(fit.passes);
}

}  // namespace
}  // namespace etch

namespace etch {
namespace {

// Symmetric runs about 100 on a cubic response, noise-free
ParameterRuns cubic_runs(const std::string& name, double slope, double cubic, bool local) {
    ParameterRuns runs;
    runs.name = name;
    runs.local = local;
    auto response = [&](double k) { return 100 + slope * k + cubic * k * k * k; };
    for (double k : {-2.0, -1.0, 1.0, 2.0}) runs.fit.push_back({k, response(k)});
    for (double k : {-1.5, -0.5, 0.5, 1.5}) runs.unseen.push_back({k, response(k)});
    runs.noise_plus_a = runs.noise_plus_b = response(0.01);
    runs.noise_minus_a = runs.noise_minus_b = response(-0.01);
    runs.noise_nominal = 100;
    return runs;
}

// The contribution ratio takes a straight line over the fit levels, as the thesis fits it
TEST(FitRegression, LinearRatioMatchesAHandFit) {
    // By hand, sum(k * change) / sum(k^2) over k = -2, -1, 1, 2 with sum(k^2) = 10 and sum(k^4) = 34:
    // 100 + 2 k + 0.5 k^3 gives (20 + 17) / 10 = 3.7, and 100 - k + 0.1 k^3 gives (-10 + 3.4) / 10 = -0.66.
    // The load is no local variable, so it takes no ratio and leaves the others' sum at 4.36.
    RegressionFit fit = fit_regression(100, {cubic_runs("vth:X1", 2, 0.5, true), cubic_runs("vth:X2", -1, 0.1, true),
                                             cubic_runs("load:X", 5, 0, false)});
    EXPECT_NEAR(named(fit, "vth:X1").linear, 3.7, 1e-9);
    EXPECT_NEAR(named(fit, "vth:X2").linear, -0.66, 1e-9);
    EXPECT_NEAR(named(fit, "load:X").linear, 5, 1e-9);
    EXPECT_NEAR(named(fit, "vth:X1").ratio, 3.7 / 4.36, 1e-9);
    EXPECT_NEAR(named(fit, "vth:X2").ratio, 0.66 / 4.36, 1e-9);
    EXPECT_EQ(named(fit, "load:X").ratio, 0);
    EXPECT_TRUE(named(fit, "load:X").judged);

    // The tangent stays with the slope gate
    EXPECT_NEAR(named(fit, "vth:X1").coefficient, 2, 1e-9);
    EXPECT_NEAR(named(fit, "vth:X2").coefficient, -1, 1e-9);
}

}  // namespace
}  // namespace etch
