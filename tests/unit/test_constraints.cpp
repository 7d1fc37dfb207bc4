// Setup, hold and pulse-width rules, the boundary search and the constraint Liberty text
#include "constraints.hpp"
#include "helpers.hpp"
#include "libread.hpp"

#include <cmath>
#include <functional>

#include <gtest/gtest.h>

namespace etch {
namespace {

const double vdd = 1.8;

Thresholds half_thresholds() { return Thresholds(); }

// A run that holds Q at the new level over the tail, with the given delay
ConstraintRun stored_run(bool rise, double delay_s) {
    double level = rise ? vdd : 0;
    return {level, level - 0.01, level + 0.01, delay_s};
}

// A run whose Q leaves its old rail by excursion volts and returns to it
ConstraintRun glitch_run(bool rise, double excursion) {
    double old = rise ? 0 : vdd, toward = rise ? excursion : -excursion;
    ConstraintRun run{old, std::min(old, old + toward), std::max(old, old + toward), 0};
    return run;
}

TEST(ConstraintRule, SetupRejectsTwelvePercentLateAndTakesEight) {
    for (bool rise : {true, false}) {
        double relaxed = 300e-12;
        auto late = judge_run(ConstraintKind::setup, stored_run(rise, relaxed * 1.12), relaxed, rise, vdd, constraint_rule, "case");
        EXPECT_TRUE(late.stored);
        EXPECT_FALSE(late.passes);
        EXPECT_NEAR(late.margin, -0.02, 1e-12);
        auto early = judge_run(ConstraintKind::setup, stored_run(rise, relaxed * 1.08), relaxed, rise, vdd, constraint_rule, "case");
        EXPECT_TRUE(early.passes);
        EXPECT_NEAR(early.margin, 0.02, 1e-12);
    }
}

TEST(ConstraintRule, SetupAtExactlyTenPercentPasses) {
    // 0.25 ns and 0.275 ns are exact in binary, so the margin is exactly zero
    auto verdict = judge_run(ConstraintKind::setup, stored_run(true, 0.275), 0.25, true, vdd, constraint_rule, "case");
    EXPECT_DOUBLE_EQ(verdict.margin, 0);
    EXPECT_TRUE(verdict.passes);
}

TEST(ConstraintRule, PulseRejectsTwelvePercentLateAndTakesEight) {
    for (bool rise : {true, false}) {
        double relaxed = 400e-12;
        EXPECT_FALSE(judge_run(ConstraintKind::pulse, stored_run(rise, relaxed * 1.12), relaxed, rise, vdd, constraint_rule, "case").passes);
        EXPECT_TRUE(judge_run(ConstraintKind::pulse, stored_run(rise, relaxed * 1.08), relaxed, rise, vdd, constraint_rule, "case").passes);
    }
}

TEST(ConstraintRule, CaptureAloneNeverPasses) {
    // Q ends at the new level but leaves the band during the tail
    ConstraintRun run = stored_run(true, 300e-12);
    run.low_v = 1.5;
    auto verdict = judge_run(ConstraintKind::setup, run, 300e-12, true, vdd, constraint_rule, "case");
    EXPECT_FALSE(verdict.stored);
    EXPECT_FALSE(verdict.passes);

    // Q never leaves its old level: the guarded delay is the end of the window, and the run fails
    ConstraintRun missed{0, 0, 0.01, 5e-9};
    EXPECT_FALSE(judge_run(ConstraintKind::setup, missed, 300e-12, true, vdd, constraint_rule, "case").passes);
}

TEST(ConstraintRule, HoldGlitchJustInsideAndJustOutside) {
    for (bool rise : {true, false}) {
        auto inside = judge_run(ConstraintKind::hold, glitch_run(rise, 0.099 * vdd), 0, rise, vdd, constraint_rule, "case");
        EXPECT_TRUE(inside.passes);
        EXPECT_NEAR(inside.margin, 0.001, 1e-12);
        auto outside = judge_run(ConstraintKind::hold, glitch_run(rise, 0.101 * vdd), 0, rise, vdd, constraint_rule, "case");
        EXPECT_TRUE(outside.stored);
        EXPECT_FALSE(outside.passes);
        EXPECT_NEAR(outside.margin, -0.001, 1e-12);
    }
}

TEST(ConstraintRule, HoldGlitchExactlyAtTheLimitPasses) {
    // A supply of 2 V and a glitch of 0.2 V are exact in binary
    auto verdict = judge_run(ConstraintKind::hold, {0, 0, 0.2, 0}, 0, true, 2.0, constraint_rule, "case");
    EXPECT_DOUBLE_EQ(verdict.margin, 0);
    EXPECT_TRUE(verdict.passes);
}

TEST(ConstraintRule, HoldFailsWhenQTakesTheNewValue) {
    auto verdict = judge_run(ConstraintKind::hold, {vdd, 0, vdd, 0}, 0, true, vdd, constraint_rule, "case");
    EXPECT_FALSE(verdict.stored);
    EXPECT_FALSE(verdict.passes);
}

TEST(ConstraintRule, MissingOrGarbledMeasureFails) {
    ConstraintRun run = stored_run(true, 300e-12);
    run.delay_s = std::nan("");
    EXPECT_TRUE(mentions(failure([&] { judge_run(ConstraintKind::setup, run, 300e-12, true, vdd, constraint_rule, "deck 1 r4"); }),
                         "deck 1 r4: measure D to Q delay is missing or not a number"));
    EXPECT_TRUE(mentions(failure([&] {
                             judge_run(ConstraintKind::setup, stored_run(true, 3e-10), std::nan(""), true, vdd, constraint_rule, "deck 1 r4");
                         }),
                         "relaxed delay is missing"));
    EXPECT_TRUE(mentions(failure([&] { judge_run(ConstraintKind::setup, stored_run(true, 3e-10), 0, true, vdd, constraint_rule, "r4"); }),
                         "relaxed delay 0 s is not positive"));
    ConstraintRun hold{std::nan(""), 0, 0, 0};
    EXPECT_TRUE(mentions(failure([&] { judge_run(ConstraintKind::hold, hold, 0, true, vdd, constraint_rule, "r5"); }), "r5: measure Q at the end"));

    std::map<std::string, double> values = {{"e_r0", 1.8}, {"l_r0", 1.79}, {"h_r0", 1.81}};
    EXPECT_TRUE(mentions(failure([&] { read_run(values, "r0", true, "round 2 deck 1"); }), "round 2 deck 1: measure d_r0 is missing"));
    EXPECT_NO_THROW(read_run(values, "r0", false, "round 2 deck 1"));
    values["d_r0"] = std::nan("");
    EXPECT_TRUE(mentions(failure([&] { read_run(values, "r0", true, "round 2 deck 1"); }), "measure d_r0 is missing or not a number"));
}

TEST(ConstraintRule, GreaterOfTwoValuesInBothOrders) {
    EXPECT_DOUBLE_EQ(greater_constraint(0.21, 0.27), 0.27);
    EXPECT_DOUBLE_EQ(greater_constraint(0.27, 0.21), 0.27);
    EXPECT_DOUBLE_EQ(greater_constraint(-0.1, -0.3), -0.1);
    EXPECT_DOUBLE_EQ(greater_constraint(-0.3, -0.1), -0.1);
    EXPECT_TRUE(mentions(failure([] { greater_constraint(std::nan(""), 0.1); }), "not a number"));
}

TEST(ConstraintRule, PulseAtExactlyTenPercentPasses) {
    auto verdict = judge_run(ConstraintKind::pulse, stored_run(false, 0.275), 0.25, false, vdd, constraint_rule, "case");
    EXPECT_DOUBLE_EQ(verdict.margin, 0);
    EXPECT_TRUE(verdict.passes);
}

TEST(ConstraintSigma, SlopesCountedOnceForEveryFinger) {
    // Slopes 0.2 and -0.1 ns, the second class of four fingers: 0.04 + 4 (0.01)
    ConstraintSigma result = constraint_sigma({1.0, 0.3}, {0.6, 0.5}, {1, 4}, "case");
    ASSERT_EQ(result.slopes.size(), 2u);
    EXPECT_NEAR(result.slopes[0], 0.2, 1e-15);
    EXPECT_NEAR(result.slopes[1], -0.1, 1e-15);
    EXPECT_NEAR(result.sigma, std::sqrt(0.08), 1e-15);
    EXPECT_TRUE(mentions(failure([] { constraint_sigma({1.0}, {0.6, 0.5}, {1, 1}, "setup rise"); }), "setup rise: 1 values under +1 sigma, 2"));
    EXPECT_TRUE(mentions(failure([] { constraint_sigma({1.0, std::nan("")}, {0.6, 0.5}, {1, 1}, "hold fall"); }), "hold fall: entry 1 has no stepped value"));
    EXPECT_TRUE(mentions(failure([] { constraint_sigma({1.0}, {0.6}, {0}, "case"); }), "has no finger"));
}

// Run a search against a synthetic rule until it finishes
double search_to_end(BoundarySearch& search, const std::function<ConstraintVerdict(double)>& rule) {
    while (!search.finished()) {
        std::vector<ConstraintVerdict> verdicts;
        for (double x : search.proposals()) verdicts.push_back(rule(x));
        search.record(verdicts);
    }
    return search.value();
}

// Setup-like margin: stored above a cliff at 0.1 ns, delay pushed out as the skew shrinks
ConstraintVerdict pushed_out(double x, double cliff, double boundary) {
    ConstraintVerdict verdict;
    verdict.stored = x > cliff;
    verdict.margin = verdict.stored ? 0.1 - 0.1 * std::pow((boundary - cliff) / (x - cliff), 1.5) : -1;
    verdict.passes = verdict.stored && verdict.margin >= 0;
    return verdict;
}

TEST(BoundarySearch, FindsASmoothBoundaryWithinTolerance) {
    SearchLimits limits;
    BoundarySearch search(-2.0, 3.0, limits, "case");
    double value = search_to_end(search, [](double x) { return pushed_out(x, 0.1, 0.1234567); });
    EXPECT_NEAR(value, 0.1234567, 1e-6);
    EXPECT_LE(search.high() - search.low(), limits.tolerance_ns);
    EXPECT_LT(search.rounds(), 30);
}

TEST(BoundarySearch, LinearMarginClosesInAFewRounds) {
    // False position lands on the root, the next estimate agrees with it, and a point of the pair closes the bracket
    SearchLimits limits;
    BoundarySearch search(-0.002, 0.002, limits, "case", true, -1, 1);
    double value = search_to_end(search, [](double x) {
        double margin = 3.0 * (x - 0.000437);
        return ConstraintVerdict{true, margin >= 0, margin};
    });
    EXPECT_NEAR(value, 0.000437, 1e-9);
    EXPECT_LE(search.high() - search.low(), limits.tolerance_ns);
    EXPECT_EQ(search.rounds(), 3);
}

TEST(BoundarySearch, TakesThePassingEndAtACliff) {
    // Every stored run passes, so the boundary is the cliff itself and no margin can be interpolated
    SearchLimits limits;
    BoundarySearch search(-1.0, 1.0, limits, "case");
    double value = search_to_end(search, [](double x) {
        ConstraintVerdict verdict;
        verdict.stored = verdict.passes = x >= 0.25;
        verdict.margin = verdict.passes ? 0.1 : -1;
        return verdict;
    });
    EXPECT_GE(value, 0.25);
    EXPECT_LE(value - 0.25, limits.tolerance_ns);
    EXPECT_DOUBLE_EQ(value, search.high());
}

TEST(BoundarySearch, BracketThatDoesNotHoldFails) {
    SearchLimits limits;
    auto all_pass = [](double) { return ConstraintVerdict{true, true, 0.1}; };
    BoundarySearch low_passes(-1.0, 1.0, limits, "setup D rise at 0.5 ns");
    EXPECT_TRUE(mentions(failure([&] { search_to_end(low_passes, all_pass); }),
                         "setup D rise at 0.5 ns: the bracket does not hold: the run at -1 ns passes"));
    auto all_fail = [](double) { return ConstraintVerdict{false, false, -1}; };
    BoundarySearch high_fails(-1.0, 1.0, limits, "hold");
    EXPECT_TRUE(mentions(failure([&] { search_to_end(high_fails, all_fail); }), "and the one at 1 ns fails"));
    auto reversed = [](double x) { return x < 0 ? ConstraintVerdict{true, true, 0.1} : ConstraintVerdict{false, false, -1}; };
    BoundarySearch inverted(-1.0, 1.0, limits, "inverted", true, -2, 2);
    EXPECT_TRUE(mentions(failure([&] { search_to_end(inverted, reversed); }), "the bracket does not hold"));
}

TEST(BoundarySearch, LeastOfTwoPassingEndsBecomesTheUpperEnd) {
    SearchLimits limits;
    BoundarySearch search(-0.002, 0.002, limits, "stepped", true, -1, 1);
    search.record({{true, true, 0.01}, {true, true, 0.02}});
    EXPECT_DOUBLE_EQ(search.high(), -0.002);
    ASSERT_EQ(search.proposals().size(), 1u);
    EXPECT_DOUBLE_EQ(search.proposals()[0], -0.002 - 0.008);

    // Both fail: the greater becomes the lower end and the bracket grows upwards
    BoundarySearch rising(-0.002, 0.002, limits, "stepped", true, -1, 1);
    rising.record({{true, false, -0.02}, {true, false, -0.01}});
    EXPECT_DOUBLE_EQ(rising.low(), 0.002);
    EXPECT_DOUBLE_EQ(rising.proposals()[0], 0.002 + 0.008);
}

TEST(BoundarySearch, WidensEitherWayUntilItHolds) {
    SearchLimits limits;
    for (double boundary : {-0.0137, 0.0291}) {
        BoundarySearch search(-0.002, 0.002, limits, "stepped", true, -1, 1);
        double value = search_to_end(search, [&](double x) { return pushed_out(x, boundary - 0.05, boundary); });
        EXPECT_NEAR(value, boundary, 1e-6);
    }
}

TEST(BoundarySearch, WideningStopsAtItsCountAndAtItsBounds) {
    SearchLimits limits;
    limits.widenings = 2;
    auto far = [](double x) { return pushed_out(x, 0.4, 0.5); };
    BoundarySearch counted(-0.002, 0.002, limits, "counted", true, -1, 1);
    EXPECT_TRUE(mentions(failure([&] { search_to_end(counted, far); }), "counted: no bracket within 2 widenings"));

    limits.widenings = 40;
    BoundarySearch bounded(-0.002, 0.002, limits, "bounded", true, -0.01, 0.01);
    EXPECT_TRUE(mentions(failure([&] { search_to_end(bounded, far); }), "the run at the relaxed end of the nominal search, 0.01 ns, fails"));
}

TEST(BoundarySearch, RoundsAreCounted) {
    SearchLimits limits;
    limits.rounds = 5;
    BoundarySearch search(-2.0, 3.0, limits, "short");
    EXPECT_TRUE(mentions(failure([&] { search_to_end(search, [](double x) { return pushed_out(x, 0.1, 0.1234567); }); }),
                         "short: no bracket of 0.01 ps within 5 rounds"));
}

// Time at which straight piecewise-linear points cross a level, going the given way
double crossing(const std::vector<std::pair<double, double>>& points, double level, bool rise) {
    for (size_t k = 1; k < points.size(); ++k) {
        double a = points[k - 1].second, b = points[k].second;
        if ((rise && a < level && b >= level) || (!rise && a > level && b <= level))
            return points[k - 1].first + (level - a) / (b - a) * (points[k].first - points[k - 1].first);
    }
    return std::nan("");
}

TEST(ConstraintTimeline, SkewIsEnableCrossingMinusDataCrossingForSetup) {
    Thresholds t = half_thresholds();
    for (bool rise : {true, false}) {
        auto line = constraint_timeline(ConstraintKind::setup, rise, true, 0.5, 1.5, t);
        for (double x : {line.failing, -0.1, 0.0, 0.25, line.relaxed}) {
            Waveforms waves = constraint_waveforms(line, x, vdd);
            double data = crossing(waves.data, vdd / 2, rise), enable = crossing(waves.enable, vdd / 2, false);
            EXPECT_NEAR(enable - data, x, 1e-12);
        }
        // 20% to 80% of each ramp takes the slew
        Waveforms waves = constraint_waveforms(line, 0.1, vdd);
        EXPECT_NEAR(std::abs(crossing(waves.data, 0.8 * vdd, rise) - crossing(waves.data, 0.2 * vdd, rise)), 1.5, 1e-12);
        EXPECT_NEAR(crossing(waves.enable, 0.2 * vdd, false) - crossing(waves.enable, 0.8 * vdd, false), 0.5, 1e-12);
        EXPECT_GT(line.tail, line.enable_cross - line.failing + line.data_ramp - line.data_before);
    }
}

TEST(ConstraintTimeline, SkewIsDataCrossingMinusEnableCrossingForHold) {
    Thresholds t = half_thresholds();
    auto line = constraint_timeline(ConstraintKind::hold, false, true, 1.5, 0.01, t);
    for (double x : {line.failing, -0.2, 0.13, line.relaxed}) {
        Waveforms waves = constraint_waveforms(line, x, vdd);
        EXPECT_NEAR(crossing(waves.data, vdd / 2, false) - crossing(waves.enable, vdd / 2, false), x, 1e-12);
        EXPECT_GT(waves.data[1].first, 0);
    }
    EXPECT_DOUBLE_EQ(line.judged_from, 0.05);
}

TEST(ConstraintTimeline, PulseWidthFromOpeningToClosingCrossing) {
    Thresholds t = half_thresholds();
    auto line = constraint_timeline(ConstraintKind::pulse, true, true, 1.5, 0.01, t);
    // Narrow pulses meet at a peak short of the rail, wide ones have a flat top
    for (double width : {0.001, 0.2, 1.0, 2.5, line.relaxed}) {
        Waveforms waves = constraint_waveforms(line, width, vdd);
        std::vector<std::pair<double, double>> pulse(waves.enable.begin() + 3, waves.enable.end());
        EXPECT_NEAR(crossing(pulse, vdd / 2, false) - crossing(pulse, vdd / 2, true), width, 1e-9) << width;
        EXPECT_NEAR(crossing(waves.enable, vdd / 2, false), line.close_cross, 1e-12);
        EXPECT_LT(crossing(waves.data, vdd / 2, true), crossing(pulse, vdd / 2, true));
    }
    EXPECT_TRUE(mentions(failure([&] { constraint_waveforms(line, 0, vdd); }), "needs a positive width"));
}

// constraints.json of a 3 by 3 grid whose values all differ
fs::path tables_case() { return case_path("constraint_tables.json"); }

TEST(ConstraintLiberty, GroupsReadBackThroughTheLibertyReader) {
    ConstraintLiberty text = constraint_liberty(tables_case(), "1ns");
    EXPECT_TRUE(mentions(text.templates, "variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";"));
    EXPECT_TRUE(mentions(text.data_pin, "rise_constraint (\"etch_constraint_3x3\")"));
    EXPECT_TRUE(mentions(text.data_pin, "ocv_sigma_fall_constraint (\"etch_constraint_3x3\") {\n                  sigma_type : \"early_and_late\";"));
    EXPECT_TRUE(mentions(text.data_pin, "values(\"-0.101, -0.102, -0.103\", \\"));
    EXPECT_TRUE(mentions(text.enable_pin, "timing_type : \"min_pulse_width\";"));
    EXPECT_TRUE(mentions(text.enable_pin, "rise_constraint (\"etch_pulse_3\")"));
    EXPECT_TRUE(mentions(text.enable_pin, "values(\"0.27, 0.31, 0.45\");"));

    // Read the pieces back inside a library of one latch cell
    std::string library = "library (\"case\") {\n    time_unit : \"1ns\";\n    capacitive_load_unit(1, \"pf\");\n" + text.templates +
                          "    cell (\"latch\") {\n        pin (\"D\") {\n            direction : \"input\";\n" + text.data_pin +
                          "        }\n        pin (\"SLEEP_B\") {\n            direction : \"input\";\n" + text.enable_pin + "        }\n    }\n}\n";
    fs::path path = fs::temp_directory_path() / ("constraint_liberty_" + std::to_string(::getpid()) + ".lib");
    write_atomic(path, library);
    auto read = liberty_read::read(path.string());
    fs::remove(path);
    const auto& data = read.cells.at("latch").pins.at("D");
    ASSERT_EQ(data.timings.size(), 2u);
    EXPECT_EQ(data.timings[0].related_pin, "SLEEP_B");
    EXPECT_EQ(data.timings[0].timing_type, "setup_falling");
    EXPECT_EQ(data.timings[1].timing_type, "hold_falling");

    // Every table at a point off the diagonal: SLEEP_B at 0.5 ns (index 1), D at 1.5 ns (index 2)
    json tables = read_json(tables_case());
    for (size_t t = 0; t < 2; ++t) {
        const std::string kind = t == 0 ? "setup" : "hold";
        for (const std::string edge : {"rise", "fall"}) {
            const auto& timing = data.timings[t];
            double value = liberty_read::at_constraint(timing.tables.at(edge + "_constraint"), 0.5e-9, 1.5e-9);
            double sigma = liberty_read::at_constraint(timing.tables.at("ocv_sigma_" + edge + "_constraint"), 0.5e-9, 1.5e-9);
            EXPECT_NEAR(value, tables[kind][edge]["value_ns"][1][2].get<double>() * 1e-9, 1e-18) << kind << " " << edge;
            EXPECT_NEAR(sigma, tables[kind][edge]["sigma_ns"][1][2].get<double>() * 1e-9, 1e-18) << kind << " " << edge;
            EXPECT_EQ(timing.tables.at("ocv_sigma_" + edge + "_constraint").attributes.at("sigma_type"), "early_and_late");
        }
    }
    const auto& enable = read.cells.at("latch").pins.at("SLEEP_B");
    ASSERT_EQ(enable.timings.size(), 1u);
    EXPECT_EQ(enable.timings[0].timing_type, "min_pulse_width");
    EXPECT_NEAR(liberty_read::at_constraint(enable.timings[0].tables.at("rise_constraint"), 1.5e-9, 0), 0.45e-9, 1e-18);
}

TEST(ConstraintLiberty, TimeUnitScalesValuesAndAxes) {
    ConstraintLiberty text = constraint_liberty(tables_case(), "1ps");
    EXPECT_TRUE(mentions(text.templates, "index_1(\"10, 500, 1500\");"));
    EXPECT_TRUE(mentions(text.enable_pin, "values(\"270, 310, 450\");"));
}

TEST(ConstraintLiberty, UnsteppedScopeWritesValuesWithoutSigma) {
    ConstraintLiberty text = constraint_liberty(case_path("constraint_unstepped.json"), "1ns");
    EXPECT_TRUE(mentions(text.data_pin, "rise_constraint (\"etch_constraint_3x3\")"));
    EXPECT_FALSE(mentions(text.data_pin, "ocv_sigma"));
    EXPECT_TRUE(mentions(text.data_pin, "setup and hold sigma not stepped in the scope that wrote this file"));
    // Without the flag a missing sigma is an error, as before
    EXPECT_TRUE(mentions(failure([] { constraint_liberty(case_path("constraint_no_sigma.json"), "1ns"); }), "is garbled"));
}

TEST(ConstraintLiberty, MissingOrGarbledFileIsNamed) {
    EXPECT_TRUE(mentions(failure([] { constraint_liberty(case_path("constraint_no_sigma.json"), "1ns"); }), "constraint_no_sigma.json is garbled"));
    EXPECT_TRUE(mentions(failure([] { constraint_liberty(case_path("constraint_short_row.json"), "1ns"); }),
                         "constraint_short_row.json: a row of hold rise value_ns has 2 entries, not 3"));
    EXPECT_TRUE(mentions(failure([] { constraint_liberty(case_path("constraint_not_json.json"), "1ns"); }), "constraint_not_json.json: not valid JSON"));
    EXPECT_TRUE(mentions(failure([] { constraint_liberty(case_path("constraint_absent.json"), "1ns"); }), "constraint_absent.json"));
    EXPECT_TRUE(mentions(failure([] { constraint_liberty(tables_case(), "1 fortnight"); }), "time_unit"));
}

}  // namespace
}  // namespace etch
