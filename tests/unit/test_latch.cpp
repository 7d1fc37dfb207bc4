// Latch arcs, stored states and nodesets
#include "arcs.hpp"
#include "tables.hpp"

#include <gtest/gtest.h>

namespace etch {
namespace {

const std::vector<std::string> latch_inputs = {"D", "SLEEP_B"};

LatchConfig latch_config(int transparent = 1) {
    LatchConfig latch;
    latch.data = "D";
    latch.enable = "SLEEP_B";
    latch.output = "Q";
    latch.transparent = transparent;
    return latch;
}

const std::array<std::map<std::string, int>, 2> storage = {std::map<std::string, int>{{"Q", 0}, {"a_476_47", 1}},
                                                          std::map<std::string, int>{{"Q", 1}, {"a_476_47", 0}}};

// Levels of a latch that works: follows D while open, holds either level while closed
const std::array<int, 2> follows = {0, 1};
const std::array<std::array<int, 2>, 2> holds = {std::array<int, 2>{0, 1}, std::array<int, 2>{0, 1}};

TEST(LatchArcs, DataArcWhileTransparentAndEnableArcOnTheOpeningEdge) {
    CellArcs arcs = latch_arcs("latch", latch_inputs, "Q", latch_config(), follows, holds, storage);
    ASSERT_TRUE(arcs.latch);
    EXPECT_EQ(arcs.latch->enable, "SLEEP_B");
    EXPECT_EQ(arcs.latch->data_in, "D");
    EXPECT_EQ(arcs.function.at("Q"), "IQ");
    ASSERT_EQ(arcs.arcs.size(), 2u);

    const Arc& data = arcs.arcs[0];
    EXPECT_EQ(data.from, "D");
    EXPECT_EQ(data.sense, "positive_unate");
    EXPECT_EQ(data.timing_type, "combinational");
    ASSERT_EQ(data.states.size(), 1u);
    EXPECT_EQ(data.states[0].when(), "SLEEP_B");
    EXPECT_TRUE(data.states[0].stored.empty());

    const Arc& enable = arcs.arcs[1];
    EXPECT_EQ(enable.from, "SLEEP_B");
    EXPECT_EQ(enable.timing_type, "rising_edge");
    EXPECT_EQ(enable.sense, "non_unate");
    ASSERT_EQ(enable.states.size(), 2u);
    // D=0 opens onto a stored 1 and pulls Q down; D=1 opens onto a stored 0
    EXPECT_EQ(enable.states[0].label(), "D=0,Q=1 stored");
    EXPECT_EQ(enable.states[0].when(), "!D&Q");
    EXPECT_EQ(enable.states[0].nodesets, storage[1]);
    EXPECT_EQ(enable.states[1].nodesets, storage[0]);
}

TEST(LatchArcs, EachEnableStateServesOneOutputEdgeOnTheRisingEnable) {
    CellArcs arcs = latch_arcs("latch", latch_inputs, "Q", latch_config(), follows, holds, storage);
    const Arc& enable = arcs.arcs[1];
    EXPECT_TRUE(state_serves(enable, 0, false));
    EXPECT_FALSE(state_serves(enable, 0, true));
    EXPECT_TRUE(state_serves(enable, 1, true));
    EXPECT_FALSE(state_serves(enable, 1, false));
    for (size_t state : {0, 1})
        for (bool rise : {true, false})
            if (state_serves(enable, state, rise)) EXPECT_TRUE(input_rises(enable, state, rise));

    // Every state serves both edges of a combinational arc
    const Arc& data = arcs.arcs[0];
    EXPECT_TRUE(state_serves(data, 0, true));
    EXPECT_TRUE(state_serves(data, 0, false));
}

TEST(LatchArcs, TransparentLowOpensOnTheFallingEdge) {
    CellArcs arcs = latch_arcs("latch", latch_inputs, "Q", latch_config(0), follows, holds, storage);
    EXPECT_EQ(arcs.latch->enable, "!SLEEP_B");
    const Arc& enable = arcs.arcs[1];
    EXPECT_EQ(enable.timing_type, "falling_edge");
    for (size_t state : {0, 1})
        for (bool rise : {true, false})
            if (state_serves(enable, state, rise)) EXPECT_FALSE(input_rises(enable, state, rise));
}

TEST(LatchArcs, InvertingDataGivesNegatedDataIn) {
    CellArcs arcs = latch_arcs("latch", latch_inputs, "Q", latch_config(), {1, 0}, holds, storage);
    EXPECT_EQ(arcs.latch->data_in, "!D");
    EXPECT_EQ(arcs.arcs[0].sense, "negative_unate");
}

TEST(LatchArcs, OutputThatLosesAStoredLevelFails) {
    auto lost = holds;
    lost[0][0] = 1;  // D=0 closed with 0 stored settles at 1
    EXPECT_THROW(latch_arcs("latch", latch_inputs, "Q", latch_config(), follows, lost, storage), Error);
    auto between = holds;
    between[1][1] = -1;
    EXPECT_THROW(latch_arcs("latch", latch_inputs, "Q", latch_config(), follows, between, storage), Error);
}

TEST(LatchArcs, OutputThatDoesNotFollowDataFails) {
    EXPECT_THROW(latch_arcs("latch", latch_inputs, "Q", latch_config(), {1, 1}, holds, storage), Error);
    EXPECT_THROW(latch_arcs("latch", latch_inputs, "Q", latch_config(), {-1, 1}, holds, storage), Error);
}

TEST(LatchArcs, MissingPinOrStorageFails) {
    EXPECT_THROW(latch_arcs("latch", {"D", "EN"}, "Q", latch_config(), follows, holds, storage), Error);
    EXPECT_THROW(latch_arcs("latch", {"D", "SLEEP_B", "R"}, "Q", latch_config(), follows, holds, storage), Error);
    auto empty = storage;
    empty[1].clear();
    EXPECT_THROW(latch_arcs("latch", latch_inputs, "Q", latch_config(), follows, holds, empty), Error);
}

TEST(LatchArcs, JsonRoundTripKeepsStoredStatesAndTimingType) {
    CellArcs arcs = latch_arcs("latch", latch_inputs, "Q", latch_config(), follows, holds, storage);
    CellArcs back = arcs_from_json(arcs_to_json(arcs));
    ASSERT_TRUE(back.latch);
    EXPECT_EQ(back.latch->storage[1], storage[1]);
    EXPECT_EQ(back.arcs[1].timing_type, "rising_edge");
    EXPECT_EQ(back.arcs[1].states[0].stored, (std::map<std::string, int>{{"Q", 1}}));
    EXPECT_EQ(back.arcs[1].states[1].nodesets, storage[0]);

    json garbled = arcs_to_json(arcs);
    garbled["arcs"][1]["timing_type"] = "setup_falling";
    EXPECT_THROW(arcs_from_json(garbled), Error);
}

TEST(LatchArcs, NodesetNamesPortsAtTopAndInnerNetsInsideTheCell) {
    Netlist netlist;
    netlist.cell = "latch";
    netlist.ports = {"D", "SLEEP_B", "VGND", "VPWR", "Q"};
    SideState state;
    state.nodesets = storage[1];
    EXPECT_EQ(nodeset_line(state, netlist, 1.8), ".nodeset v(q)=1.8 v(xdut.a_476_47)=0\n");
    EXPECT_EQ(nodeset_line(SideState{}, netlist, 1.8), "");
}

}  // namespace
}  // namespace etch
