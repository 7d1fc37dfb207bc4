// Truth table and port tests
#include "arcs.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>
#include <unistd.h>

namespace etch {
namespace {

const std::vector<std::string> two_inputs = {"A", "SLEEP"};

// Truth tables
TEST(ArcsFromTruth, IsolationBuffer) {
    CellArcs arcs = arcs_from_truth("iso", two_inputs, {"X"}, {{0}, {1}, {0}, {0}});
    EXPECT_EQ(arcs.function.at("X"), "(A&!SLEEP)");
    ASSERT_EQ(arcs.arcs.size(), 2u);

    const Arc& a = arcs.arcs[0];
    EXPECT_EQ(a.from, "A");
    EXPECT_EQ(a.to, "X");
    EXPECT_EQ(a.sense, "positive_unate");
    ASSERT_EQ(a.states.size(), 1u);
    EXPECT_EQ(a.states[0].levels, (std::map<std::string, int>{{"SLEEP", 0}}));
    EXPECT_EQ(a.states[0].when(), "!SLEEP");
    EXPECT_EQ(a.state_senses, std::vector<int>{1});

    const Arc& sleep = arcs.arcs[1];
    EXPECT_EQ(sleep.from, "SLEEP");
    EXPECT_EQ(sleep.sense, "negative_unate");
    ASSERT_EQ(sleep.states.size(), 1u);
    EXPECT_EQ(sleep.states[0].levels, (std::map<std::string, int>{{"A", 1}}));
    EXPECT_EQ(sleep.state_senses, std::vector<int>{-1});
}

TEST(ArcsFromTruth, ExclusiveOrIsNonUnate) {
    CellArcs arcs = arcs_from_truth("xor", two_inputs, {"X"}, {{0}, {1}, {1}, {0}});
    ASSERT_EQ(arcs.arcs.size(), 2u);
    for (const auto& arc : arcs.arcs) {
        SCOPED_TRACE(arc.from);
        EXPECT_EQ(arc.sense, "non_unate");
        EXPECT_EQ(arc.states.size(), 2u);
        EXPECT_EQ(arc.state_senses, (std::vector<int>{1, -1}));
    }
}

TEST(ArcsFromTruth, ConstantHasNoArc) {
    CellArcs arcs = arcs_from_truth("tie", two_inputs, {"X"}, {{0}, {0}, {0}, {0}});
    EXPECT_TRUE(arcs.arcs.empty());
    EXPECT_EQ(arcs.function.at("X"), "0");
}

TEST(ArcsFromTruth, BadTablesThrow) {
    EXPECT_THROW(arcs_from_truth("short", two_inputs, {"X"}, {{0}, {1}, {0}}), Error);
    EXPECT_THROW(arcs_from_truth("level", two_inputs, {"X"}, {{0}, {2}, {0}, {0}}), Error);
}

// Port roles
TEST(ClassifyPorts, IsolationBuffer) {
    Netlist netlist = read_netlist(case_path("netlist_isobufsrc.spice"));
    std::vector<std::string> inputs, outputs;
    classify_ports(netlist, case_kit(), inputs, outputs);
    EXPECT_EQ(inputs, two_inputs);
    EXPECT_EQ(outputs, std::vector<std::string>{"X"});
}

TEST(ClassifyPorts, UnconnectedPortThrows) {
    Netlist netlist = read_netlist(case_path("netlist_isobufsrc.spice"));
    netlist.ports.push_back("NC");
    std::vector<std::string> inputs, outputs;
    try {
        classify_ports(netlist, case_kit(), inputs, outputs);
        ADD_FAILURE() << "a port that reaches no device was accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("NC"), std::string::npos) << error.what();
    }
}

// Stored arcs
TEST(ArcsJson, RoundTrip) {
    CellArcs arcs = arcs_from_truth("iso", two_inputs, {"X"}, {{0}, {1}, {0}, {0}});
    CellArcs back = arcs_from_json(arcs_to_json(arcs));
    EXPECT_EQ(back.cell, arcs.cell);
    EXPECT_EQ(back.inputs, arcs.inputs);
    EXPECT_EQ(back.outputs, arcs.outputs);
    EXPECT_EQ(back.function, arcs.function);
    ASSERT_EQ(back.arcs.size(), arcs.arcs.size());
    for (size_t k = 0; k < arcs.arcs.size(); ++k) {
        EXPECT_EQ(back.arcs[k].from, arcs.arcs[k].from);
        EXPECT_EQ(back.arcs[k].to, arcs.arcs[k].to);
        EXPECT_EQ(back.arcs[k].sense, arcs.arcs[k].sense);
        EXPECT_EQ(back.arcs[k].state_senses, arcs.arcs[k].state_senses);
        ASSERT_EQ(back.arcs[k].states.size(), arcs.arcs[k].states.size());
        for (size_t s = 0; s < arcs.arcs[k].states.size(); ++s)
            EXPECT_EQ(back.arcs[k].states[s].levels, arcs.arcs[k].states[s].levels);
    }
}

TEST(ArcsJson, MissingKeyThrows) {
    json value = arcs_to_json(arcs_from_truth("iso", two_inputs, {"X"}, {{0}, {1}, {0}, {0}}));
    value.erase("function");
    EXPECT_THROW(arcs_from_json(value), Error);

    value = arcs_to_json(arcs_from_truth("iso", two_inputs, {"X"}, {{0}, {1}, {0}, {0}}));
    value["arcs"][0].erase("side_states");
    EXPECT_THROW(arcs_from_json(value), Error);
}


// Arcs past the tables stage under a scope that names related pins
TEST(ScopedArcs, RelatedPinsKeepTheirArcs) {
    Context context;
    context.build = fs::temp_directory_path() / ("etch_scoped_arcs_" + std::to_string(getpid()));
    context.scope.file = "scope.toml";
    write_json(context.cell_dir("iso") / "arcs.json", arcs_to_json(arcs_from_truth("iso", two_inputs, {"X"}, {{0}, {1}, {0}, {0}})));
    EXPECT_EQ(scoped_arcs(context, "iso").arcs.size(), 2u);

    context.scope.related_pins = {"SLEEP"};
    CellArcs kept = scoped_arcs(context, "iso");
    ASSERT_EQ(kept.arcs.size(), 1u);
    EXPECT_EQ(kept.arcs[0].from, "SLEEP");
    EXPECT_EQ(kept.inputs.size(), 2u);

    context.scope.related_pins = {"SLEEP", "B"};
    EXPECT_TRUE(mentions(failure([&] { scoped_arcs(context, "iso"); }), "related pin B starts no arc of iso"));
    fs::remove_all(context.build);
}

}  // namespace
}  // namespace etch

// Minimal functions
TEST(MinimalFunction, MergesAdjacentRows) {
    // X = A | !SLEEP_B over A (bit 0) and SLEEP_B (bit 1): vectors 0, 1 and 3 are 1
    EXPECT_EQ(etch::minimal_function({"A", "SLEEP_B"}, {0, 1, 3}), "(!SLEEP_B|A)");
    EXPECT_EQ(etch::minimal_function({"A", "SLEEP"}, {1}), "(A&!SLEEP)");
    EXPECT_EQ(etch::minimal_function({"A", "B"}, {1, 2}), "(A&!B|!A&B)");
    EXPECT_EQ(etch::minimal_function({"A", "B"}, {}), "0");
    EXPECT_EQ(etch::minimal_function({"A", "B"}, {0, 1, 2, 3}), "1");
}

// Logic levels at the 10% and 90% limits
TEST(LogicLevel, JustInsideAndPastEachLimit) {
    EXPECT_EQ(etch::logic_level(0.099 * 1.8, 1.8), 0);
    EXPECT_EQ(etch::logic_level(0.101 * 1.8, 1.8), -1);
    EXPECT_EQ(etch::logic_level(0.899 * 1.8, 1.8), -1);
    EXPECT_EQ(etch::logic_level(0.901 * 1.8, 1.8), 1);
}
