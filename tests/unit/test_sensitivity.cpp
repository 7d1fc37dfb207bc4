// Held-off devices and their check
#include "helpers.hpp"
#include "sensitivity.hpp"

#include <cmath>
#include <limits>

namespace etch {
namespace {

Arc arc_with(const std::string& from, const std::string& to, const std::map<std::string, int>& side) {
    Arc arc;
    arc.from = from;
    arc.to = to;
    arc.states = {SideState{side}};
    arc.state_senses.push_back(1);
    return arc;
}

TEST(HeldOff, IsobufsrcBothArcs) {
    Netlist netlist = read_netlist(case_path("netlist_isobufsrc.spice"));
    // A to X with SLEEP at 0: only the SLEEP-gated pull-down X3 is off
    EXPECT_EQ(held_off_devices(netlist, case_kit(), arc_with("A", "X", {{"SLEEP", 0}}), 0), std::vector<std::string>({"X3"}));
    // SLEEP to X with A at 1: the A-gated pull-up X1 and X5, whose gate a_74_47 is held low by X4
    EXPECT_EQ(held_off_devices(netlist, case_kit(), arc_with("SLEEP", "X", {{"A", 1}}), 0), std::vector<std::string>({"X1", "X5"}));
    // With A at 0 (an arc the cell's function does not have) X4 is off and a_74_47 is high, so X0 is off too
    EXPECT_EQ(held_off_devices(netlist, case_kit(), arc_with("SLEEP", "X", {{"A", 0}}), 0), std::vector<std::string>({"X0", "X4"}));
}

TEST(HeldOff, ChannelFromTheInputMovesTheGate) {
    Netlist netlist = read_netlist(case_path("held_off_nokit.spice"));
    // B at 1: nb is low, so X4 is off, and X1 is off; X3's gate p follows A through X2 and is never held
    EXPECT_EQ(held_off_devices(netlist, case_kit(), arc_with("A", "Y", {{"B", 1}}), 0), std::vector<std::string>({"X1", "X4"}));
    // B at 0: X0 and the pass device X2 are off; p is still reached from A through X2's channel
    EXPECT_EQ(held_off_devices(netlist, case_kit(), arc_with("A", "Y", {{"B", 0}}), 0), std::vector<std::string>({"X0", "X2"}));
}

TEST(HeldOff, MissingStateFails) {
    Netlist netlist = read_netlist(case_path("netlist_isobufsrc.spice"));
    EXPECT_TRUE(mentions(failure([&] { held_off_devices(netlist, case_kit(), arc_with("A", "X", {{"SLEEP", 0}}), 1); }), "no side state 1"));
}

TEST(SteppedEverywhere, FingersOfTheLateClassesOnly) {
    json value = read_json(case_path("sensitivity_late.json"));
    EXPECT_EQ(stepped_everywhere(value, "SLEEP", "X", "fall", "A=1"), (std::vector<std::string>{"X0", "X1", "X3"}));
    EXPECT_TRUE(stepped_everywhere(value, "SLEEP", "X", "rise", "A=1").empty());
    EXPECT_TRUE(stepped_everywhere(value, "SLEEP", "X", "fall", "A=0").empty());
    EXPECT_TRUE(stepped_everywhere(value, "A", "X", "fall", "A=1").empty());
    EXPECT_THROW(stepped_everywhere(read_json(case_path("sensitivity_late_garbled.json")), "SLEEP", "X", "fall", "A=1"), Error);
    EXPECT_THROW(stepped_everywhere(read_json(case_path("sensitivity_late_unknown.json")), "SLEEP", "X", "fall", "A=1"), Error);
}

TEST(HeldOffCheck, JustInsideAndJustPastTheLimit) {
    // Stepped slopes 3 and -4 have a root sum of squares of 5, so 1% is 0.05
    auto checks = check_held_off({3, -4}, {{"X1", 0.0499}, {"X2", -0.0501}}, 0.01);
    ASSERT_EQ(checks.size(), 2u);
    EXPECT_NEAR(checks[0].ratio, 0.00998, 1e-12);
    EXPECT_TRUE(checks[0].passes);
    EXPECT_NEAR(checks[1].ratio, 0.01002, 1e-12);
    EXPECT_FALSE(checks[1].passes);
}

TEST(HeldOffCheck, EachSlopeKeepsItsNameInBothOrders) {
    auto forward = check_held_off({5}, {{"X1", 0.2}, {"X2", 0.01}}, 0.01);
    auto backward = check_held_off({5}, {{"X2", 0.01}, {"X1", 0.2}}, 0.01);
    EXPECT_EQ(forward[0].name, "X1");
    EXPECT_FALSE(forward[0].passes);
    EXPECT_TRUE(forward[1].passes);
    EXPECT_EQ(backward[1].name, "X1");
    EXPECT_FALSE(backward[1].passes);
    EXPECT_TRUE(backward[0].passes);
}

TEST(HeldOffCheck, ZeroStepSlopesAndBadInput) {
    // Every stepped slope zero: a zero held-off slope passes and any other fails
    EXPECT_TRUE(check_held_off({0, 0}, {{"X1", 0}}, 0.01)[0].passes);
    EXPECT_FALSE(check_held_off({0, 0}, {{"X1", 1e-15}}, 0.01)[0].passes);
    EXPECT_TRUE(mentions(failure([] { check_held_off({}, {{"X1", 0}}, 0.01); }), "no stepped class"));
    EXPECT_TRUE(mentions(failure([] { check_held_off({1, std::nan("")}, {{"X1", 0}}, 0.01); }), "not finite"));
    EXPECT_TRUE(mentions(failure([] { check_held_off({1}, {{"X1", std::numeric_limits<double>::infinity()}}, 0.01); }), "X1"));
    EXPECT_TRUE(mentions(failure([] { check_held_off({1}, {{"X1", 0}}, 0); }), "positive"));
}

}  // namespace
}  // namespace etch
