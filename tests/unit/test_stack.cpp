// Stack finder, stack model and fit tests
#include "bins.hpp"
#include "contributions.hpp"
#include "helpers.hpp"
#include "stack.hpp"

#include <algorithm>
#include <cmath>
#include <gtest/gtest.h>

namespace etch {
namespace {

std::vector<Stack> stacks_of(const std::string& name) { return find_stacks(read_netlist(case_path(name)), case_kit(), case_kit().enables); }

Arc arc(const std::string& from, const std::string& to, const std::string& pin, int level, int sense) {
    Arc out;
    out.from = from;
    out.to = to;
    out.states.push_back(SideState{{{pin, level}}});
    out.state_senses.push_back(sense);
    return out;
}

// Finder on the case netlists
TEST(FindStacks, DataDeviceAtTheOutput) {
    auto stacks = stacks_of("stack_drive_on_top.spice");
    ASSERT_EQ(stacks.size(), 1u);
    EXPECT_EQ(stacks[0].name(), "X2+X0");
    EXPECT_EQ(stacks[0].series.gate, "SLEEP");
    EXPECT_EQ(stacks[0].drive.gate, "inv_a");
    EXPECT_EQ(stacks[0].node, "X");
    EXPECT_EQ(stacks[0].middle, "mid");
    EXPECT_EQ(stacks[0].rail, "VPWR");
    EXPECT_TRUE(stacks[0].pmos);
    EXPECT_FALSE(stacks[0].series_on_top);
}

TEST(FindStacks, DerivedEnableOnTop) {
    auto stacks = stacks_of("stack_series_on_top.spice");
    ASSERT_EQ(stacks.size(), 1u);
    EXPECT_EQ(stacks[0].name(), "X4+X2");
    EXPECT_EQ(stacks[0].series.gate, "sleep");
    EXPECT_EQ(stacks[0].drive.gate, "A");
    EXPECT_EQ(stacks[0].node, "node");
    EXPECT_TRUE(stacks[0].series_on_top);
}

TEST(FindStacks, ParallelFingersFormOneGroup) {
    auto stacks = stacks_of("stack_fingers.spice");
    ASSERT_EQ(stacks.size(), 1u);
    EXPECT_EQ(stacks[0].series.devices, (std::vector<std::string>{"X0", "X1"}));
    EXPECT_EQ(stacks[0].drive.devices, (std::vector<std::string>{"X2", "X3"}));
    EXPECT_TRUE(stacks[0].series_on_top);
    EXPECT_EQ(stacks[0].node, "X");
}

TEST(FindStacks, LatchInputAndFeedbackStacks) {
    auto stacks = stacks_of("stack_latch.spice");
    std::vector<std::string> names;
    for (const auto& stack : stacks) names.push_back(stack.name() + "@" + stack.node);
    std::sort(names.begin(), names.end());
    EXPECT_EQ(names, (std::vector<std::string>{"X1+X4@state", "X14+X8@state", "X2+X0@state", "X3+X12@state"}));
    for (const auto& stack : stacks) EXPECT_TRUE(stack.series_on_top) << stack.name();
}

TEST(FindStacks, EnablesInSeriesAreNoStack) { EXPECT_TRUE(stacks_of("stack_enables_only.spice").empty()); }

TEST(FindStacks, NoEnableMeansNoStack) {
    Kit kit = case_kit();
    kit.enables = {"ISO"};
    EXPECT_TRUE(find_stacks(read_netlist(case_path("stack_drive_on_top.spice")), kit, kit.enables).empty());
}

TEST(FindStacks, ThreeHighIsRefused) {
    std::string message = failure([] { stacks_of("stack_three_high.spice"); });
    EXPECT_TRUE(mentions(message, "three or more devices")) << message;
}

TEST(FindStacks, MissingNetlistFails) {
    std::string message = failure([] { stacks_of("stack_no_such_cell.spice"); });
    EXPECT_FALSE(message.empty());
}

// Switch levels and pulled edges
TEST(SwitchLevels, BufferLevels) {
    Netlist netlist = read_netlist(case_path("stack_drive_on_top.spice"));
    auto levels = switch_levels(netlist, case_kit(), {{"A", 1}, {"SLEEP", 0}});
    EXPECT_EQ(levels.at("inv_a"), 0);
    EXPECT_EQ(levels.at("X"), 1);
    EXPECT_EQ(levels.at("mid"), 1);
    levels = switch_levels(netlist, case_kit(), {{"A", 1}, {"SLEEP", 1}});
    EXPECT_EQ(levels.at("X"), 0);
    levels = switch_levels(netlist, case_kit(), {{"A", 0}});
    EXPECT_EQ(levels.at("inv_a"), 1);
    EXPECT_EQ(levels.at("X"), 0);
    EXPECT_EQ(levels.at("mid"), -1);
}

TEST(PulledEdges, DataDeviceAtTheOutput) {
    Netlist netlist = read_netlist(case_path("stack_drive_on_top.spice"));
    auto stacks = find_stacks(netlist, case_kit(), case_kit().enables);
    CellArcs arcs;
    arcs.arcs = {arc("A", "X", "SLEEP", 0, 1), arc("SLEEP", "X", "A", 1, -1)};
    auto edges = pulled_edges(stacks.at(0), netlist, case_kit(), arcs);
    ASSERT_EQ(edges.size(), 2u);
    EXPECT_EQ(edges[0].from, "A");
    EXPECT_TRUE(edges[0].input_rise);
    EXPECT_TRUE(edges[0].output_rise);
    EXPECT_EQ(edges[1].from, "SLEEP");
    EXPECT_FALSE(edges[1].input_rise);
    EXPECT_TRUE(edges[1].output_rise);
}

TEST(PulledEdges, DerivedEnableOnTop) {
    Netlist netlist = read_netlist(case_path("stack_series_on_top.spice"));
    auto stacks = find_stacks(netlist, case_kit(), case_kit().enables);
    CellArcs arcs;
    arcs.arcs = {arc("A", "X", "SLEEP_B", 1, 1), arc("SLEEP_B", "X", "A", 0, -1)};
    auto edges = pulled_edges(stacks.at(0), netlist, case_kit(), arcs);
    ASSERT_EQ(edges.size(), 2u);
    EXPECT_EQ(edges[0].from, "A");
    EXPECT_FALSE(edges[0].input_rise);
    EXPECT_FALSE(edges[0].output_rise);
    EXPECT_EQ(edges[1].from, "SLEEP_B");
    EXPECT_TRUE(edges[1].input_rise);
    EXPECT_FALSE(edges[1].output_rise);
}

// Model against hand calculations
TEST(StackModel, AlphaAtOnePoint) {
    // R_top = 1.2 V / 100 uA = 12 kohm, R_bottom = 1.4 V / 200 uA = 7 kohm, alpha = 12 / 19
    EXPECT_NEAR(pinch_off_alpha({1.2, 100e-6}, {1.4, 200e-6}), 12.0 / 19.0, 1e-12);
    // Swapping the devices gives the other share
    EXPECT_NEAR(pinch_off_alpha({1.4, 200e-6}, {1.2, 100e-6}), 7.0 / 19.0, 1e-12);
    EXPECT_FALSE(failure([] { pinch_off_alpha({0, 100e-6}, {1.4, 200e-6}); }).empty());
}

TEST(StackModel, LogFormReducesToTheInverter) {
    // alpha = 1 and Vth = 0.1 VDD: T = C / (beta 0.9 VDD) ln 17 = 3.148 C / (beta VDD), the thesis's 2 x 1.574
    double vdd = 1.8, capacitance = 10e-15, idsat = 100e-6, vp = 0.9 * vdd;
    double beta = 2 * idsat / (vp * vp);
    double delay = log_form_delay(capacitance, 1.0, {vp, idsat}, vdd);
    EXPECT_NEAR(delay / (capacitance / (beta * vdd)), 3.148014827, 1e-8);
    EXPECT_NEAR(delay / (3 * capacitance / (beta * vdd)), 1, 0.05);
    EXPECT_NEAR(integral_coefficient(vp, vdd), 3.148014827, 1e-8);
}

TEST(StackModel, LogFormAtASky130Point) {
    // Vp = 1.4 V, VDD = 1.8 V, alpha = 0.5, Idsat = 100 uA, C = 10 fF: k = 0.75, beta = 102.04 uA/V^2,
    // C / (alpha beta Vp) = 140 ps, ln(9 x 1.265 / 0.185) = 4.11971, T = 576.76 ps
    EXPECT_NEAR(log_form_delay(10e-15, 0.5, {1.4, 100e-6}, 1.8), 576.7574615e-12, 1e-17);
}

TEST(StackModel, LogFormConditionJustMetAndJustMissed) {
    // alpha = 0.5 at 1.8 V puts 0.9 k VDD at 1.215 V
    EXPECT_GT(log_form_delay(10e-15, 0.5, {1.2151, 100e-6}, 1.8), 0);
    std::string message = failure([] { log_form_delay(10e-15, 0.5, {1.2149, 100e-6}, 1.8); });
    EXPECT_TRUE(mentions(message, "Vp3 > 0.9 k VDD")) << message;
    EXPECT_TRUE(mentions(message, "1.215")) << message;
}

TEST(StackModel, SaturationFormAtOnePoint) {
    // A0 at Vp = 1.4 V: (1.8 / 1.4) ln(9 x 1.31 / 0.59) = 3.850566; T = A0 C Vp^2 / (2 VDD) (150 + 100) / (150 x 100) uA
    EXPECT_NEAR(saturation_form_delay(10e-15, 1.8, {1.4, 100e-6}, 150e-6, 100e-6), 349.4031866e-12, 1e-17);
    // A series device far stronger than the drive leaves the inverter's A0 C / (beta VDD)
    double beta = 2 * 100e-6 / (1.4 * 1.4);
    EXPECT_NEAR(saturation_form_delay(10e-15, 1.8, {1.4, 100e-6}, 1e3, 100e-6) / (3.850566 * 10e-15 / (beta * 1.8)), 1, 1e-6);
}

TEST(StackModel, RelativeCoefficientsAtOnePoint) {
    // Equations 3.23 and 3.24 with no parallel device: a_s = -I_d / (I_s (I_s + I_d)), a_d = -I_s / (I_d (I_s + I_d))
    Coefficients a = relative_coefficients(100e-6, 200e-6);
    EXPECT_NEAR(a.series, -200e-6 / (100e-6 * 300e-6), 1e-6);
    EXPECT_NEAR(a.drive, -100e-6 / (200e-6 * 300e-6), 1e-6);
    // A series factor of 1.5: a_s = -(1 / 100 uA) x 200 / 350
    a = relative_coefficients(100e-6, 200e-6, 1.5, 1.0);
    EXPECT_NEAR(a.series, -1e4 * 200.0 / 350.0, 1e-6);
    EXPECT_NEAR(a.series * 100e-6 + a.drive * 200e-6, -1, 1e-12);
}

// Fit on synthetic sweeps
struct FitCase {
    const char* file;
    double series, drive, exponent, fixed_s, load;
};

struct Loaded {
    std::vector<SweepPoint> sweep;
    double capacitance = 0, reference_w = 0, prefactor = 0;
};

Loaded load_case(const std::string& file) {
    json value = read_json(case_path(file));
    return {sweep_from_json(value, file), value.at("capacitance_f").get<double>(), value.at("reference_w_um").get<double>(),
            value.at("prefactor_s_a").get<double>()};
}

void check_recovery(const FitCase& item) {
    Loaded loaded = load_case(item.file);
    StackFit fit = fit_stack(loaded.sweep, loaded.reference_w, loaded.capacitance, loaded.prefactor);
    EXPECT_EQ(fit.points, 6u);
    EXPECT_NEAR(fit.series_factor, item.series, 1e-6 * item.series) << item.file;
    EXPECT_NEAR(fit.drive_factor, item.drive, 1e-6 * item.drive) << item.file;
    EXPECT_NEAR(fit.exponent, item.exponent, 1e-6) << item.file;
    EXPECT_NEAR(fit.fixed_s, item.fixed_s, 1e-17) << item.file;
    EXPECT_NEAR(fit.load_factor, item.load, 1e-9 * item.load) << item.file;
    EXPECT_NEAR(fit.ratio_slope + fit.ratio_intercept, 1, 1e-12);

    // The held-out points come back exactly
    const SweepPoint& reference = loaded.sweep.back();
    for (const auto& point : loaded.sweep) {
        if (!point.held_out) continue;
        HeldOutError error = held_out_error(predict_stack(fit, point, reference, loaded.capacitance), point, reference);
        EXPECT_NEAR(error.worst(), 0, 1e-6) << item.file << " at " << point.w_um;
        EXPECT_TRUE(held_out_misses(error).empty());
    }
}

TEST(StackFit, RecoversAStrongSeriesFactorWithQAndAFixedPart) {
    check_recovery({"stack_fit_series_strong.json", 1.5, 1.0, 1.2, 20e-12, 2.7});
}

TEST(StackFit, RecoversAStrongDriveFactorWithTheThesisSum) { check_recovery({"stack_fit_drive_strong.json", 0.7, 1.1, 1.0, 0.0, 4.0}); }

TEST(StackFit, ModelAtOnePointByHand) {
    // q = 1, T0 = 5 ps, K = 20 ps mA, f_s I_s = 0.1 mA, f_d I_d = 0.2 mA: T = 5 + 20 (10 + 5) = 305 ps
    StackFit fit;
    fit.series_factor = 0.5;
    fit.drive_factor = 2;
    fit.exponent = 1;
    fit.fixed_s = 5e-12;
    fit.prefactor = 20e-15;
    EXPECT_NEAR(stack_delay(fit, 0.2e-3, 0.1e-3), 305e-12, 1e-18);
    // a_s = -(300 / 305) (10 / 15) / 0.2 mA
    Coefficients a = stack_coefficients(fit, 0.2e-3, 0.1e-3);
    EXPECT_NEAR(a.series, -(300.0 / 305) * (10.0 / 15) / 0.2e-3, 1e-6);
    EXPECT_NEAR(a.drive, -(300.0 / 305) * (5.0 / 15) / 0.1e-3, 1e-6);
    // q = 2: the resistances combine as sqrt(10^2 + 5^2) mA^-1
    fit.exponent = 2;
    EXPECT_NEAR(stack_delay(fit, 0.2e-3, 0.1e-3), 5e-12 + 20e-12 * std::sqrt(125.0), 1e-18);
}

TEST(StackFit, HeldOutPointsDoNotMoveTheFit) {
    Loaded loaded = load_case("stack_fit_series_strong.json");
    StackFit clean = fit_stack(loaded.sweep, loaded.reference_w, loaded.capacitance, loaded.prefactor);
    auto sweep = loaded.sweep;
    sweep[2].delay *= 1.3;
    sweep[5].a_series *= 2;
    StackFit moved = fit_stack(sweep, loaded.reference_w, loaded.capacitance, loaded.prefactor);
    EXPECT_DOUBLE_EQ(moved.series_factor, clean.series_factor);
    EXPECT_DOUBLE_EQ(moved.drive_factor, clean.drive_factor);
    EXPECT_DOUBLE_EQ(moved.exponent, clean.exponent);
    EXPECT_DOUBLE_EQ(moved.ratio_slope, clean.ratio_slope);
}

TEST(StackFit, MissingOrGarbledCasesFail) {
    for (const char* name : {"stack_fit_missing_field.json", "stack_fit_garbled.json"}) {
        std::string message = failure([&] { sweep_from_json(read_json(case_path(name)), name); });
        EXPECT_TRUE(mentions(message, "garbled")) << message;
    }
    EXPECT_FALSE(failure([] { read_json(case_path("stack_fit_absent.json")); }).empty());
}

TEST(StackFit, RefusesBadSweeps) {
    Loaded loaded = load_case("stack_fit_series_strong.json");
    auto fit = [&](const std::vector<SweepPoint>& sweep, double reference_w) {
        return failure([&] { fit_stack(sweep, reference_w, loaded.capacitance, loaded.prefactor); });
    };

    // A current step that slows the delay
    auto wrong_sign = loaded.sweep;
    wrong_sign[1].a_series = -wrong_sign[1].a_series;
    EXPECT_TRUE(mentions(fit(wrong_sign, 1.0), "must fall")) << "sign";

    // Too few points left to fit
    auto few = loaded.sweep;
    for (size_t k = 0; k + 2 < few.size(); ++k) few[k].held_out = true;
    EXPECT_TRUE(mentions(fit(few, 1.0), "at least three")) << "count";

    // The reference width held out or absent
    auto held = loaded.sweep;
    held.back().held_out = true;
    EXPECT_TRUE(mentions(fit(held, 1.0), "held out")) << "reference";
    EXPECT_TRUE(mentions(fit(loaded.sweep, 0.97), "no point at the reference width")) << "absent";

    // No prefactor
    EXPECT_TRUE(mentions(failure([&] { fit_stack(loaded.sweep, 1.0, loaded.capacitance, 0); }), "prefactor")) << "prefactor";
}

TEST(HeldOutError, WorstKeepsItsSignInEitherOrder) {
    EXPECT_DOUBLE_EQ((HeldOutError{0.01, 0.0, -0.05, 0.02, 0.0}).worst(), -0.05);
    EXPECT_DOUBLE_EQ((HeldOutError{0.01, 0.0, 0.02, -0.05, 0.0}).worst(), -0.05);
    EXPECT_DOUBLE_EQ((HeldOutError{0.03, 0.0, 0.0, 0.0, -0.02}).worst(), 0.03);
    EXPECT_DOUBLE_EQ((HeldOutError{-0.02, 0.0, 0.0, 0.0, 0.03}).worst(), 0.03);
    EXPECT_DOUBLE_EQ((HeldOutError{0.0, -0.04, 0.0, 0.0, 0.03}).worst(), -0.04);
    EXPECT_DOUBLE_EQ((HeldOutError{0.0, 0.03, 0.0, 0.0, -0.04}).worst(), -0.04);
}

// The 5% gate on the held-out widths
TEST(HeldOutGate, JustInsideAndJustPastInBothSigns) {
    for (double sign : {1.0, -1.0})
        for (double HeldOutError::*quantity : {&HeldOutError::ratio, &HeldOutError::a_series, &HeldOutError::a_drive, &HeldOutError::a_load}) {
            HeldOutError error;
            error.*quantity = sign * 0.0499;
            EXPECT_TRUE(held_out_misses(error).empty()) << sign;
            error.*quantity = sign * 0.0501;
            EXPECT_EQ(held_out_misses(error).size(), 1u) << sign;
        }
}

TEST(HeldOutGate, ADelayMayInsteadLieWithinTwoPicoseconds) {
    // 6.3% of 30 ps is 1.9 ps, within; 7% is 2.1 ps, a miss
    for (double sign : {1.0, -1.0}) {
        HeldOutError error;
        error.delay = sign * 0.063;
        error.delay_difference_s = sign * 1.9e-12;
        EXPECT_TRUE(held_out_misses(error).empty()) << sign;
        error.delay = sign * 0.07;
        error.delay_difference_s = sign * 2.1e-12;
        ASSERT_EQ(held_out_misses(error).size(), 1u) << sign;
        EXPECT_TRUE(mentions(held_out_misses(error).front(), "delay")) << sign;
        // 4.9% of 400 ps is 19.6 ps, within through the 5%
        error.delay = sign * 0.049;
        error.delay_difference_s = sign * 19.6e-12;
        EXPECT_TRUE(held_out_misses(error).empty()) << sign;
    }
}

TEST(HeldOutGate, FailsOnACoefficientFivePointOnePercentOff) {
    Loaded loaded = load_case("stack_fit_series_strong.json");
    StackFit fit = fit_stack(loaded.sweep, loaded.reference_w, loaded.capacitance, loaded.prefactor);
    const SweepPoint& reference = loaded.sweep.back();
    double model_drive = predict_stack(fit, loaded.sweep[2], reference, loaded.capacitance).a_drive;
    for (double off : {0.051, -0.051, 0.049, -0.049}) {
        // Move the direct run's drive coefficient so that the model lies off it by exactly this share
        SweepPoint point = loaded.sweep[2];
        point.a_drive = model_drive / (1 + off);
        HeldOutError error = held_out_error(predict_stack(fit, point, reference, loaded.capacitance), point, reference);
        EXPECT_NEAR(error.a_drive, off, 1e-12);
        auto misses = held_out_misses(error);
        if (std::abs(off) < 0.05) {
            EXPECT_TRUE(misses.empty()) << off;
            continue;
        }
        ASSERT_EQ(misses.size(), 1u) << off;
        EXPECT_TRUE(mentions(misses.front(), off > 0 ? "a drive +5.1%" : "a drive -5.1%")) << misses.front();
    }
}

TEST(HeldOutGate, StackRecordsAndTheirFailures) {
    fs::path pending = case_path("stack_pending");
    std::map<std::string, StackRecord> judged;
    for (const auto& record : read_stack_records(case_path("stack_record_modelled.json"))) judged["nokit_buf_1/" + record.name + "/tt"] = record;
    ASSERT_EQ(judged.size(), 1u);
    EXPECT_TRUE(judged.begin()->second.modelled);
    EXPECT_TRUE(stack_gate_failures(judged, case_path("stack_pending_empty")).empty());

    // A miss fails and names the quantity, its error and its width
    auto missed = read_stack_records(case_path("stack_record_miss.json"));
    ASSERT_EQ(missed.size(), 1u);
    EXPECT_FALSE(missed.front().modelled);
    std::map<std::string, StackRecord> with_miss = {{"nokit_buf_1/X2+X0/ss", missed.front()}};
    auto failures = stack_gate_failures(with_miss, case_path("stack_pending_empty"));
    ASSERT_EQ(failures.size(), 1u);
    EXPECT_TRUE(mentions(failures.front(), "a drive +5.1% at 1.625 um")) << failures.front();

    // A listed miss still fails, and a row for a stack that passes is stale
    EXPECT_EQ(stack_gate_failures(with_miss, pending).size(), 1u);
    auto stale = stack_gate_failures(judged, pending);
    ASSERT_EQ(stale.size(), 1u);
    EXPECT_TRUE(mentions(stale.front(), "plan:stack:nokit_buf_1/X2+X0/tt")) << stale.front();
    EXPECT_TRUE(mentions(failure([&] { stack_gate_failures(judged, case_path("stack_pending_absent")); }), "not found"));
}

TEST(HeldOutGate, MissingOrGarbledStackFilesFail) {
    EXPECT_TRUE(mentions(failure([] { read_stack_records(case_path("stack_record_absent.json")); }), "stack_record_absent.json"));
    for (const char* name : {"stack_record_missing_field.json", "stack_record_garbled.json"}) {
        std::string message = failure([&] { read_stack_records(case_path(name)); });
        EXPECT_TRUE(mentions(message, "garbled") && mentions(message, name)) << message;
    }
    std::string message = failure([] { read_stack_records(case_path("stack_record_false_verdict.json")); });
    EXPECT_TRUE(mentions(message, "says modelled")) << message;
    message = failure([] { read_stack_records(case_path("stack_record_empty.json")); });
    EXPECT_TRUE(mentions(message, "no held-out width and no reason")) << message;
}

TEST(HeldOutGate, AStackThatCannotBeFittedIsAMiss) {
    auto records = read_stack_records(case_path("stack_record_unfitted.json"));
    ASSERT_EQ(records.size(), 1u);
    EXPECT_FALSE(records.front().modelled);
    auto failures = stack_gate_failures({{"nokit_buf_1/X2+X0/ff", records.front()}}, case_path("stack_pending_empty"));
    ASSERT_EQ(failures.size(), 1u);
    EXPECT_TRUE(mentions(failures.front(), "cannot be fitted")) << failures.front();
}

// Sweep widths and the held-out choice
TEST(SweepWidths, DrawnWidthAtTheTopOfTheCard) {
    size_t drawn = 99;
    auto widths = sweep_widths(0.55, 1.0, 1.0, 8, drawn);
    ASSERT_EQ(widths.size(), 8u);
    EXPECT_EQ(drawn, 7u);
    EXPECT_DOUBLE_EQ(widths[7], 1.0);
    EXPECT_NEAR(widths[0], 0.55 + 0.45 / 16, 1e-12);
    for (size_t k = 1; k < widths.size(); ++k) EXPECT_GT(widths[k], widths[k - 1]);
    EXPECT_EQ(held_out_indices(8, drawn), (std::vector<size_t>{2, 5}));
}

TEST(SweepWidths, DrawnWidthInsideTheCard) {
    size_t drawn = 99;
    auto widths = sweep_widths(0.42, 0.55, 0.46, 8, drawn);
    EXPECT_EQ(drawn, 2u);
    EXPECT_DOUBLE_EQ(widths[2], 0.46);
    EXPECT_EQ(held_out_indices(8, drawn), (std::vector<size_t>{3, 5}));
}

TEST(SweepWidths, LimitsOfTheSweep) {
    size_t drawn = 0;
    EXPECT_EQ(sweep_widths(0.42, 0.55, 0.42, 6, drawn).size(), 6u);
    EXPECT_TRUE(mentions(failure([&] { sweep_widths(0.42, 0.55, 0.42, 5, drawn); }), "six or more")) << "count";
    EXPECT_EQ(sweep_widths(0.42, 0.55, 0.5509, 8, drawn).size(), 8u);
    EXPECT_TRUE(mentions(failure([&] { sweep_widths(0.42, 0.55, 0.5511, 8, drawn); }), "outside the card")) << "above";
    EXPECT_TRUE(mentions(failure([&] { sweep_widths(0.42, 0.55, 0.4189, 8, drawn); }), "outside the card")) << "below";
}

TEST(CheckAgainstTable, JustInsideAndJustPast) {
    check_against_table("inside", 100.49e-6, 0.5009, 100e-6, 0.5);
    check_against_table("inside below", 99.51e-6, 0.4991, 100e-6, 0.5);
    EXPECT_TRUE(mentions(failure([] { check_against_table("idsat above", 100.51e-6, 0.5, 100e-6, 0.5); }), "device table"));
    EXPECT_TRUE(mentions(failure([] { check_against_table("idsat below", 99.49e-6, 0.5, 100e-6, 0.5); }), "device table"));
    EXPECT_TRUE(mentions(failure([] { check_against_table("vth above", 100e-6, 0.5011, 100e-6, 0.5); }), "device table"));
    EXPECT_TRUE(mentions(failure([] { check_against_table("vth below", 100e-6, 0.4989, 100e-6, 0.5); }), "device table"));
}

// Finite differences, exact on a quadratic
TEST(Stepped, AllThreeFormsAreExactOnAQuadratic) {
    auto value = [](double w) { return 3 * w * w - 2 * w + 5; };
    for (Difference kind : {Difference::central, Difference::forward, Difference::backward}) {
        Stepped step{0.8, 0.016, kind};
        auto widths = step.widths();
        EXPECT_NEAR(step.slope(value(0.8), value(widths[0]), value(widths[1])), 6 * 0.8 - 2, 1e-9);
    }
    auto forward = (Stepped{0.8, 0.016, Difference::forward}).widths();
    auto backward = (Stepped{0.8, 0.016, Difference::backward}).widths();
    EXPECT_NEAR(forward[0], 0.816, 1e-12);
    EXPECT_NEAR(forward[1], 0.832, 1e-12);
    EXPECT_NEAR(backward[0], 0.784, 1e-12);
    EXPECT_NEAR(backward[1], 0.768, 1e-12);
    EXPECT_FALSE(failure([] { (Stepped{0.8, 0, Difference::central}).slope(1, 1, 1); }).empty());
}

// Width parameters of devices on a card edge
TEST(BoundLikeDrawn, MovesOnlyWhereTheRulesDisagree) {
    Device device;
    device.name = "X1";
    device.model = "nokit_fet";
    device.w_um = 0.42;
    device.l_um = 0.15;

    // Cards defined upper last: both rules give the upper card at 0.42 um
    EXPECT_DOUBLE_EQ(bound_like_drawn(case_path("bins_nokit_inner.spice"), device), 0.42);

    // Upper card defined first: an expression at 0.42 um takes the lower card, so the parameter moves 2 nm up
    fs::path reversed = case_path("bins_nokit_inner_reversed.spice");
    double moved = bound_like_drawn(reversed, device);
    EXPECT_DOUBLE_EQ(moved, 0.42 + edge_shift_um);
    EXPECT_EQ(model_bin(reversed, "nokit_fet", moved, 0.15, SizeText::expressions).card,
              model_bin(reversed, "nokit_fet", 0.42, 0.15, SizeText::numbers).card);

    // Inside a card nothing moves
    device.w_um = 0.65;
    EXPECT_DOUBLE_EQ(bound_like_drawn(reversed, device), 0.65);

    // A drawn card narrower than the move is refused
    device.w_um = 0.42;
    std::string message = failure([&] { bound_like_drawn(case_path("bins_nokit_inner_narrow.spice"), device); });
    EXPECT_TRUE(mentions(message, "binds to nokit_model.2 as drawn")) << message;
}

}  // namespace
}  // namespace etch
