// Leakage tests
#include "helpers.hpp"
#include "leakage.hpp"

#include <gtest/gtest.h>
#include <unistd.h>

namespace etch {
namespace {

json case_leakage() { return read_json(case_path("leakage_isobufsrc.json")); }

// Unit of the kit's header
TEST(LeakageUnit, EachPrefixAndMultiplier) {
    EXPECT_DOUBLE_EQ(leakage_unit_watts("1nW"), 1e-9);
    EXPECT_DOUBLE_EQ(leakage_unit_watts("\"1nW\""), 1e-9);
    EXPECT_DOUBLE_EQ(leakage_unit_watts(" \"10 pW\" "), 10e-12);
    EXPECT_DOUBLE_EQ(leakage_unit_watts("100uW"), 100e-6);
    EXPECT_DOUBLE_EQ(leakage_unit_watts("1mW"), 1e-3);
}

TEST(LeakageUnit, UnknownUnitsRefused) {
    for (const char* text : {"1kW", "2nW", "nW", "1nA", "1 n W", "\"1nW", "1MW", "", "1nW;"})
        EXPECT_TRUE(mentions(failure([&] { leakage_unit_watts(text); }), "leakage_power_unit")) << text;
}

// Liberty groups of a small case in nW
TEST(LeakageGroups, ValuesWhenAndMean) {
    std::string text = leakage_groups(leakage_from_json(case_leakage()), 1e-9);
    EXPECT_TRUE(mentions(text, "        cell_leakage_power : 3;\n")) << text;
    EXPECT_TRUE(mentions(text, "mean over the 4 input states, each taken as equally likely")) << text;
    EXPECT_TRUE(mentions(text, "        leakage_power () {\n            value : 1;\n            when : \"!A&!SLEEP\";\n        }\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 6;\n            when : \"A&!SLEEP\";\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 2;\n            when : \"!A&SLEEP\";\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 3;\n            when : \"A&SLEEP\";\n")) << text;

    // The same case in pW
    EXPECT_TRUE(mentions(leakage_groups(leakage_from_json(case_leakage()), 1e-12), "cell_leakage_power : 3000;"));
    EXPECT_THROW(leakage_groups(leakage_from_json(case_leakage()), 0), Error);
}

TEST(LeakageGroups, InconsistentFilesRefused) {
    json leakage = case_leakage();
    leakage["cell_leakage_power_w"] = 3.1e-9;
    EXPECT_TRUE(mentions(failure([&] { leakage_groups(leakage_from_json(leakage), 1e-9); }), "not the mean"));

    leakage = case_leakage();
    leakage["states"].erase(3);
    leakage["cell_leakage_power_w"] = 3e-9;
    EXPECT_TRUE(mentions(failure([&] { leakage_groups(leakage_from_json(leakage), 1e-9); }), "not every input vector once"));

    leakage = case_leakage();
    leakage["states"][3]["levels"]["A"] = 0;
    EXPECT_TRUE(mentions(failure([&] { leakage_groups(leakage_from_json(leakage), 1e-9); }), "state 3 repeats"));

    leakage = case_leakage();
    leakage["states"][1]["levels"]["SLEEP"] = 2;
    EXPECT_TRUE(mentions(failure([&] { leakage_groups(leakage_from_json(leakage), 1e-9); }), "level of SLEEP is not 0 or 1"));

    leakage = case_leakage();
    leakage["states"][2]["power_w"] = "2e-9";
    EXPECT_TRUE(mentions(failure([&] { leakage_groups(leakage_from_json(leakage), 1e-9); }), "state 2 power_w"));

    leakage = case_leakage();
    leakage["states"][0].erase("when");
    EXPECT_TRUE(mentions(failure([&] { leakage_groups(leakage_from_json(leakage), 1e-9); }), "garbled"));
}

// Reader on files
TEST(ReadLeakage, GarbledMissingOrSwappedFailsNamingTheFile) {
    EXPECT_EQ(read_leakage(case_path("leakage_isobufsrc.json")).states.size(), 4u);

    std::string garbled = failure([] { read_leakage(case_path("leakage_garbled.json")); });
    EXPECT_TRUE(mentions(garbled, "leakage_garbled.json")) << garbled;

    std::string swapped = failure([] { read_leakage(case_path("leakage_when_swapped.json")); });
    EXPECT_TRUE(mentions(swapped, "leakage_when_swapped.json")) << swapped;
    EXPECT_TRUE(mentions(swapped, "state 1: when \"!A&SLEEP\" is not that of its levels, \"A&!SLEEP\"")) << swapped;

    std::string missing = failure([] { read_leakage(case_path("leakage_none.json")); });
    EXPECT_TRUE(mentions(missing, "leakage_none.json")) << missing;
}

// Latch files
json latch_leakage() { return read_json(case_path("leakage_latch.json")); }

TEST(LatchLeakage, SixStatesReadBack) {
    LeakageStates read = read_leakage(case_path("leakage_latch.json"));
    ASSERT_EQ(read.states.size(), 6u);
    ASSERT_TRUE(read.latch.has_value());
    EXPECT_EQ(read.latch->output, "Q");
    EXPECT_EQ(read.latch->enable, "SLEEP_B");
    EXPECT_EQ(read.latch->transparent, 1);
    EXPECT_EQ(read.states[1].when(), "!D&!SLEEP_B&Q");
    EXPECT_EQ(read.states[2].stored, (std::map<std::string, int>{{"Q", 0}}));
    EXPECT_TRUE(read.states[4].stored.empty());
    EXPECT_DOUBLE_EQ(read.cell_leakage_power_w, 3e-9);
    EXPECT_EQ(leakage_extremes(read).greatest, 2u);
    EXPECT_EQ(leakage_extremes(read).least, 4u);

    // A combinational file has no latch
    EXPECT_FALSE(read_leakage(case_path("leakage_isobufsrc.json")).latch.has_value());
}

TEST(LatchLeakage, ClosedVectorWithoutAStoredLevelRefused) {
    std::string message = failure([] { read_leakage(case_path("leakage_latch_missing_stored.json")); });
    EXPECT_TRUE(mentions(message, "leakage_latch_missing_stored.json")) << message;
    EXPECT_TRUE(mentions(message, "closed vector D=1,SLEEP_B=0 has no state with Q=0 stored")) << message;

    // Each stored level missing in turn
    for (size_t k : {0, 1, 2, 3}) {
        json leakage = latch_leakage();
        leakage["states"].erase(k);
        message = failure([&] { leakage_from_json(leakage); });
        EXPECT_TRUE(mentions(message, "not every closed vector once with each stored level")) << k << ": " << message;
    }

    // A transparent vector missing
    json leakage = latch_leakage();
    leakage["states"].erase(5);
    leakage["cell_leakage_power_w"] = 3.2e-9;
    message = failure([&] { leakage_from_json(leakage); });
    EXPECT_TRUE(mentions(message, "transparent vector D=1,SLEEP_B=1 has no state")) << message;
}

TEST(LatchLeakage, StoredLevelTwiceRefused) {
    json leakage = latch_leakage();
    leakage["states"][2]["stored"]["Q"] = 1;
    leakage["states"][2]["when"] = "D&!SLEEP_B&Q";
    std::string message = failure([&] { leakage_from_json(leakage); });
    EXPECT_TRUE(mentions(message, "state 3 repeats the levels D=1,SLEEP_B=0,Q=1 stored")) << message;

    // The same state listed twice
    leakage = latch_leakage();
    leakage["states"].push_back(leakage["states"][0]);
    message = failure([&] { leakage_from_json(leakage); });
    EXPECT_TRUE(mentions(message, "state 6 repeats the levels D=0,SLEEP_B=0,Q=0 stored")) << message;
}

TEST(LatchLeakage, StoredPinOtherThanTheOutputRefused) {
    json leakage = latch_leakage();
    leakage["states"][0]["stored"] = {{"QN", 0}};
    leakage["states"][0]["when"] = "!D&!SLEEP_B&!QN";
    std::string message = failure([&] { leakage_from_json(leakage); });
    EXPECT_TRUE(mentions(message, "state 0: stored names QN, which is not the latch's output Q")) << message;

    // An input named as stored
    leakage = latch_leakage();
    leakage["states"][3]["stored"] = {{"Q", 1}, {"D", 1}};
    message = failure([&] { leakage_from_json(leakage); });
    EXPECT_TRUE(mentions(message, "state 3: stored names D, which is not the latch's output Q")) << message;
}

TEST(LatchLeakage, StoredLevelsThatDoNotFitTheEnableRefused) {
    json leakage = latch_leakage();
    leakage["states"][4]["stored"] = {{"Q", 0}};
    leakage["states"][4]["when"] = "!D&SLEEP_B&!Q";
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "state 4 stores a level of Q, but the latch is transparent with SLEEP_B=1"));

    leakage = latch_leakage();
    leakage["states"][1].erase("stored");
    leakage["states"][1]["when"] = "!D&!SLEEP_B";
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "state 1 stores no level of Q, but the latch is closed with SLEEP_B=0"));

    // The when string must name the stored level
    leakage = latch_leakage();
    leakage["states"][1]["when"] = "!D&!SLEEP_B";
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "state 1: when \"!D&!SLEEP_B\" is not that of its levels, \"!D&!SLEEP_B&Q\""));

    leakage = latch_leakage();
    leakage["states"][1]["stored"]["Q"] = 2;
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "state 1: stored level of Q is not 0 or 1"));

    // Stored levels in a file without a latch, and a latch whose enable is no input
    leakage = latch_leakage();
    leakage.erase("latch");
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "state 0 stores D=0,SLEEP_B=0,Q=0 stored, but the file describes no latch"));

    leakage = latch_leakage();
    leakage["latch"]["enable"] = "SLEEP";
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "state 0 has no level for the latch's enable SLEEP"));

    leakage = latch_leakage();
    leakage["latch"]["transparent"] = 2;
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "latch transparent is not 0 or 1"));

    leakage = latch_leakage();
    leakage["latch"].erase("output");
    EXPECT_TRUE(mentions(failure([&] { leakage_from_json(leakage); }), "garbled"));
}

// Liberty groups of the latch in nW, the when strings naming Q
TEST(LatchLeakage, LibertyGroupsNameTheStoredLevel) {
    std::string text = leakage_groups(leakage_from_json(latch_leakage()), 1e-9);
    EXPECT_TRUE(mentions(text, "        cell_leakage_power : 3;\n")) << text;
    EXPECT_TRUE(mentions(text, "mean over the 6 states, each taken as equally likely, where each input vector with SLEEP_B=0 is one "
                               "state with Q stored at 0 and one at 1")) << text;
    EXPECT_TRUE(mentions(text, "            value : 2;\n            when : \"!D&!SLEEP_B&!Q\";\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 3;\n            when : \"!D&!SLEEP_B&Q\";\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 6;\n            when : \"D&!SLEEP_B&!Q\";\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 4;\n            when : \"D&!SLEEP_B&Q\";\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 1;\n            when : \"!D&SLEEP_B\";\n")) << text;
    EXPECT_TRUE(mentions(text, "            value : 2;\n            when : \"D&SLEEP_B\";\n")) << text;
}

// Greatest and least states
LeakageStates powers(std::vector<double> values) {
    LeakageStates leakage;
    leakage.cell = "case";
    leakage.power_w = values;
    leakage.states.resize(values.size());
    return leakage;
}

TEST(LeakageExtremes, BothOrdersAndTies) {
    LeakageExtremes rising = leakage_extremes(powers({1e-12, 5e-12}));
    EXPECT_EQ(rising.greatest, 1u);
    EXPECT_EQ(rising.least, 0u);
    LeakageExtremes falling = leakage_extremes(powers({5e-12, 1e-12}));
    EXPECT_EQ(falling.greatest, 0u);
    EXPECT_EQ(falling.least, 1u);

    // A tie keeps the first state
    LeakageExtremes tie = leakage_extremes(powers({2e-12, 4e-12, 4e-12, 2e-12}));
    EXPECT_EQ(tie.greatest, 1u);
    EXPECT_EQ(tie.least, 0u);

    LeakageExtremes read = leakage_extremes(leakage_from_json(case_leakage()));
    EXPECT_EQ(read.greatest, 1u);
    EXPECT_EQ(read.least, 0u);
    EXPECT_THROW(leakage_extremes(powers({})), Error);
}

// Current balance
std::vector<SourceReading> supplies(double vpwr_a, double vpb_a, double vgnd_a, double vnb_a) {
    return {{"VPWR", "power", 1.8, vpwr_a}, {"VPB", "nwell", 1.8, vpb_a}, {"VGND", "ground", 0, vgnd_a}, {"VNB", "pwell", 0, vnb_a}};
}

TEST(CurrentBalance, OnePercentEitherSide) {
    // 100 pA drawn, so 1 pA is allowed; the ground side takes the rest
    Balance inside = current_balance(supplies(60e-12, 40e-12, -99.01e-12, 0), {});
    EXPECT_TRUE(inside.holds);
    EXPECT_NEAR(inside.allowed_a, 1e-12, 1e-24);
    EXPECT_FALSE(current_balance(supplies(60e-12, 40e-12, -98.99e-12, 0), {}).holds);
    EXPECT_TRUE(current_balance(supplies(60e-12, 40e-12, -100.99e-12, 0), {}).holds);
    EXPECT_FALSE(current_balance(supplies(60e-12, 40e-12, -101.01e-12, 0), {}).holds);

    // 1 nA drawn allows 10 pA, through the pwell and an input source as well
    std::vector<SourceReading> low_input = {{"A", "input", 0, -5e-12}};
    EXPECT_TRUE(current_balance(supplies(1e-9, 0, -0.9e-9, -0.0851e-9), low_input).holds);
    EXPECT_FALSE(current_balance(supplies(1e-9, 0, -0.9e-9, -0.0849e-9), low_input).holds);
}

TEST(CurrentBalance, OnePicoampereFloor) {
    // Exactly at the floor, then past it
    EXPECT_TRUE(current_balance(supplies(0, 0, -1e-12, 0), {}).holds);
    EXPECT_TRUE(current_balance(supplies(3e-12, 0, -2.0001e-12, 0), {}).holds);
    EXPECT_FALSE(current_balance(supplies(3e-12, 0, -1.9999e-12, 0), {}).holds);
    EXPECT_FALSE(current_balance(supplies(0, 0, -1.0001e-12, 0), {}).holds);
}

TEST(LeakageState, PowerFromSuppliesAlone) {
    SideState state;
    state.levels = {{"A", 1}, {"SLEEP", 0}};
    // The high input delivers 2 pA, which the ground returns too
    std::vector<SourceReading> inputs = {{"A", "input", 1.8, 2e-12}, {"SLEEP", "input", 0, 0}};
    json record = leakage_state(state, supplies(10e-12, 5e-12, -17e-12, 0), inputs, {{"X", 1.8}}, "case tt");
    EXPECT_EQ(record["when"], "A&!SLEEP");
    EXPECT_NEAR(record["power_w"].get<double>(), 1.8 * 15e-12, 1e-24);
    EXPECT_NEAR(record["input_power_w"].get<double>(), 1.8 * 2e-12, 1e-24);
    EXPECT_EQ(record["supplies"]["VGND"]["power_w"].get<double>(), 0.0);
    EXPECT_EQ(record["supplies"]["VPB"]["role"], "nwell");

    // A balance past its limit names the state
    std::string message = failure([&] { leakage_state(state, supplies(10e-12, 5e-12, -14e-12, 0), inputs, {}, "case tt"); });
    EXPECT_TRUE(mentions(message, "case tt, state A=1,SLEEP=0")) << message;
    EXPECT_TRUE(mentions(message, "1% or 1 pA")) << message;

    // A closed latch's record carries its stored level
    SideState closed;
    closed.levels = {{"D", 1}, {"SLEEP_B", 0}};
    closed.stored = {{"Q", 0}};
    record = leakage_state(closed, supplies(10e-12, 5e-12, -17e-12, 0), {{"D", "input", 1.8, 2e-12}}, {{"Q", 0}}, "case tt");
    EXPECT_EQ(record["when"], "D&!SLEEP_B&!Q");
    EXPECT_EQ(record["stored"], json({{"Q", 0}}));
    EXPECT_FALSE(leakage_state(state, supplies(10e-12, 5e-12, -17e-12, 0), inputs, {}, "case tt").contains("stored"));

    // A cell that takes no power from its supplies
    message = failure([&] { leakage_state(state, supplies(0, 0, 0, 0), {}, {}, "case tt"); });
    EXPECT_TRUE(mentions(message, "takes no power")) << message;
}

// Output levels at 1 V, where 10% and 90% are exact
TEST(OutputLevel, RailsAndStoredLevel) {
    SideState open;
    open.levels = {{"D", 1}, {"SLEEP_B", 1}};
    check_output_level(open, "Q", 0.9001, 1.0, "case tt");
    check_output_level(open, "Q", 0.0999, 1.0, "case tt");
    std::string message = failure([&] { check_output_level(open, "Q", 0.9, 1.0, "case tt"); });
    EXPECT_TRUE(mentions(message, "case tt, state D=1,SLEEP_B=1: output Q settles at 0.9 V, away from both rails")) << message;
    EXPECT_TRUE(mentions(failure([&] { check_output_level(open, "Q", 0.1, 1.0, "case tt"); }), "away from both rails"));

    // A stored 1 must stay above 90% and a stored 0 below 10%
    SideState high = open, low = open;
    high.levels["SLEEP_B"] = low.levels["SLEEP_B"] = 0;
    high.stored = {{"Q", 1}};
    low.stored = {{"Q", 0}};
    check_output_level(high, "Q", 0.9001, 1.0, "case tt");
    check_output_level(low, "Q", 0.0999, 1.0, "case tt");
    message = failure([&] { check_output_level(high, "Q", 0.9, 1.0, "case tt"); });
    EXPECT_TRUE(mentions(message, "case tt, state D=1,SLEEP_B=0,Q=1 stored: output Q settles at 0.9 V and does not hold the stored 1")) << message;
    message = failure([&] { check_output_level(high, "Q", 0.0, 1.0, "case tt"); });
    EXPECT_TRUE(mentions(message, "does not hold the stored 1")) << message;
    message = failure([&] { check_output_level(low, "Q", 0.1, 1.0, "case tt"); });
    EXPECT_TRUE(mentions(message, "settles at 0.1 V and does not hold the stored 0")) << message;
    message = failure([&] { check_output_level(low, "Q", 1.0, 1.0, "case tt"); });
    EXPECT_TRUE(mentions(message, "does not hold the stored 0")) << message;

    // A stored level names only its own output
    check_output_level(high, "QN", 0.0, 1.0, "case tt");
}

// A failed job's log names the state that printed no currents
TEST(FirstUnprintedState, NamesTheFailedState) {
    std::string log = read_text(case_path("leakage_failed_log.txt"));
    std::vector<std::pair<std::string, std::vector<std::string>>> states;
    for (int v : {0, 1, 2}) {
        std::string n = std::to_string(v);
        states.push_back({"state" + n, {"i" + n + "_vgnd", "i" + n + "_vpwr", "i" + n + "_a", "v" + n + "_x"}});
    }
    EXPECT_EQ(first_unprinted_state(log, states), "state1");
    states.erase(states.begin() + 1);
    EXPECT_EQ(first_unprinted_state(log, states), "");
}

}  // namespace
}  // namespace etch
