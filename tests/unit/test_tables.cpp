// Delay table tests
#include "tables.hpp"

#include <gtest/gtest.h>

namespace etch {
namespace {

EdgeTable edge(std::vector<std::vector<double>> delay, std::vector<std::vector<double>> transition, int state) {
    EdgeTable table;
    table.delay_ns = delay;
    table.transition_ns = transition;
    table.state.assign(delay.size(), std::vector<int>(delay.front().size(), state));
    return table;
}

CellTables one_arc_tables() {
    CellTables tables;
    tables.cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1";
    tables.corner = "tt";
    tables.slew_ns = {0.01, 0.1};
    tables.load_pf = {0.001, 0.01};
    tables.pins["A"] = {{"rise_capacitance_pf", 0.0016}, {"fall_capacitance_pf", 0.0015}};
    ArcTable arc{"A", "X", "positive_unate", {}};
    arc.edges["rise"] = edge({{0.1, 0.2}, {0.3, 0.4}}, {{0.01, 0.02}, {0.03, 0.04}}, 0);
    tables.arcs.push_back(arc);
    return tables;
}

// Max-load check on a grid of two slews and two loads, two arcs whose last corners differ
CellTables max_load_tables(double a_last, double sleep_last) {
    CellTables tables = one_arc_tables();
    tables.load_pf = {0.1, 0.2};
    tables.arcs[0].edges["rise"] = edge({{0.1, 0.2}, {0.3, 0.4}}, {{0.5, 1.0}, {0.6, a_last}}, 0);
    ArcTable sleep{"SLEEP", "X", "negative_unate", {}};
    sleep.edges["fall"] = edge({{0.1, 0.2}, {0.3, 0.4}}, {{0.4, 0.9}, {0.7, sleep_last}}, 0);
    tables.arcs.push_back(sleep);
    return tables;
}

TEST(MaxLoad, JustInsideAndJustPastBothWays) {
    // 2% of 1.5 ns is 0.03 ns
    EXPECT_TRUE(check_max_load(max_load_tables(1.529, 1.0), 1.5).passes);
    EXPECT_FALSE(check_max_load(max_load_tables(1.531, 1.0), 1.5).passes);
    EXPECT_TRUE(check_max_load(max_load_tables(1.471, 1.0), 1.5).passes);
    EXPECT_FALSE(check_max_load(max_load_tables(1.469, 1.0), 1.5).passes);
}

TEST(MaxLoad, SlowestEdgeInEitherOrder) {
    MaxLoadCheck first = check_max_load(max_load_tables(1.2, 1.4), 1.5);
    EXPECT_EQ(first.arc, "SLEEP to X");
    EXPECT_EQ(first.edge, "fall");
    EXPECT_DOUBLE_EQ(first.transition_ns, 1.4);
    MaxLoadCheck second = check_max_load(max_load_tables(1.4, 1.2), 1.5);
    EXPECT_EQ(second.arc, "A to X");
    EXPECT_DOUBLE_EQ(second.transition_ns, 1.4);
}

TEST(MaxLoad, LoadByHandOnTheLastInterval) {
    // A to X rise at the greatest slew runs from 0.6 ns at 0.1 pF to 1.4 ns at 0.2 pF: 1.5 ns at 0.1 + 0.9 / 8 pF
    MaxLoadCheck check = check_max_load(max_load_tables(1.4, 1.0), 1.5);
    EXPECT_NEAR(check.load_pf, 0.1 + 0.9 / 8.0, 1e-12);
    // SLEEP to X fall from 0.7 to 1.6 ns: 1.5 ns at 0.1 + 0.8 / 9 pF
    check = check_max_load(max_load_tables(1.0, 1.6), 1.5);
    EXPECT_NEAR(check.load_pf, 0.1 + 0.8 / 9.0, 1e-12);
}

TEST(MaxLoad, RefusesFlatOrMissingTransitions) {
    CellTables flat = max_load_tables(0.6, 0.5);
    EXPECT_THROW(check_max_load(flat, 1.5), Error);
    CellTables empty = one_arc_tables();
    empty.arcs.clear();
    EXPECT_THROW(check_max_load(empty, 1.5), Error);
    EXPECT_THROW(check_max_load(max_load_tables(1.4, 1.0), 0), Error);
    CellTables broken = max_load_tables(1.4, 1.0);
    broken.arcs[1].edges["fall"].transition_ns[1][1] = std::nan("");
    EXPECT_THROW(check_max_load(broken, 1.5), Error);
}

// Slowest side state
TEST(SlowestState, GreaterDelayAtEveryPoint) {
    EdgeTable first = edge({{1.0, 3.0}}, {{0.1, 0.3}}, 0);
    EdgeTable second = edge({{2.0, 2.0}}, {{0.2, 0.4}}, 1);
    for (const auto& order : {std::vector<EdgeTable>{first, second}, std::vector<EdgeTable>{second, first}}) {
        EdgeTable out = slowest_state(order);
        EXPECT_EQ(out.delay_ns, (std::vector<std::vector<double>>{{2.0, 3.0}}));
        EXPECT_EQ(out.transition_ns, (std::vector<std::vector<double>>{{0.2, 0.3}}));
        EXPECT_EQ(out.state, (std::vector<std::vector<int>>{{1, 0}}));
    }
}

TEST(SlowestState, TieKeepsFirst) {
    EdgeTable first = edge({{1.0}}, {{0.1}}, 0);
    EdgeTable second = edge({{1.0}}, {{0.2}}, 1);
    EdgeTable out = slowest_state({first, second});
    EXPECT_EQ(out.state[0][0], 0);
    EXPECT_EQ(out.transition_ns[0][0], 0.1);

    out = slowest_state({second, first});
    EXPECT_EQ(out.state[0][0], 1);
    EXPECT_EQ(out.transition_ns[0][0], 0.2);
}

TEST(SlowestState, EmptyThrows) { EXPECT_THROW(slowest_state({}), Error); }

// Input edge
TEST(InputRises, FollowsStateSense) {
    Arc arc;
    arc.states.resize(2);
    arc.state_senses = {1, -1};
    EXPECT_TRUE(input_rises(arc, 0, true));
    EXPECT_FALSE(input_rises(arc, 0, false));
    EXPECT_FALSE(input_rises(arc, 1, true));
    EXPECT_TRUE(input_rises(arc, 1, false));
}

TEST(Middle, Index) {
    EXPECT_EQ(middle(9), 4u);
    EXPECT_EQ(middle(2), 1u);
}

// Stored tables
TEST(TablesJson, RoundTrip) {
    CellTables back = tables_from_json(tables_to_json(one_arc_tables()));
    EXPECT_EQ(back.slew_ns, one_arc_tables().slew_ns);
    ASSERT_EQ(back.arcs.size(), 1u);
    EXPECT_EQ(back.arcs[0].edges.at("rise").delay_ns, one_arc_tables().arcs[0].edges.at("rise").delay_ns);
    EXPECT_EQ(back.pins, one_arc_tables().pins);
}

TEST(TablesJson, MissingKeyThrows) {
    json value = tables_to_json(one_arc_tables());
    value["arcs"][0]["edges"]["rise"].erase("transition_ns");
    EXPECT_THROW(tables_from_json(value), Error);
}

TEST(TablesJson, MissingRowThrows) {
    json value = tables_to_json(one_arc_tables());
    value["arcs"][0]["edges"]["rise"]["delay_ns"].erase(1);
    EXPECT_THROW(tables_from_json(value), Error);
}

TEST(TablesJson, MissingColumnThrows) {
    json value = tables_to_json(one_arc_tables());
    value["arcs"][0]["edges"]["rise"]["delay_ns"][1].erase(1);
    EXPECT_THROW(tables_from_json(value), Error);
}

TEST(TablesJson, ShortTransitionThrows) {
    json value = tables_to_json(one_arc_tables());
    value["arcs"][0]["edges"]["rise"]["transition_ns"].erase(1);
    EXPECT_THROW(tables_from_json(value), Error);
}

// Thresholds from the header
LibertyHeader threshold_header() {
    LibertyHeader header;
    header.attributes = {{"input_threshold_pct_rise", "50.000000000"},      {"input_threshold_pct_fall", "45.000000000"},
                         {"output_threshold_pct_rise", "55.000000000"},     {"output_threshold_pct_fall", "60.000000000"},
                         {"slew_lower_threshold_pct_rise", "20.000000000"}, {"slew_upper_threshold_pct_rise", "80.000000000"},
                         {"slew_lower_threshold_pct_fall", "10.000000000"}, {"slew_upper_threshold_pct_fall", "90.000000000"}};
    return header;
}

TEST(ReadThresholds, EachAttribute) {
    Thresholds t = read_thresholds(threshold_header());
    EXPECT_EQ(t.input_rise, 50);
    EXPECT_EQ(t.input_fall, 45);
    EXPECT_EQ(t.output_rise, 55);
    EXPECT_EQ(t.output_fall, 60);
    EXPECT_EQ(t.slew_lower_rise, 20);
    EXPECT_EQ(t.slew_upper_rise, 80);
    EXPECT_EQ(t.slew_lower_fall, 10);
    EXPECT_EQ(t.slew_upper_fall, 90);
}

TEST(ReadThresholds, SlewDerate) {
    LibertyHeader header = threshold_header();
    header.attributes["slew_derate_from_library"] = "1.0000000000";
    EXPECT_NO_THROW(read_thresholds(header));
    header.attributes["slew_derate_from_library"] = "0.5000000000";
    EXPECT_THROW(read_thresholds(header), Error);
}

TEST(ReadThresholds, MissingAttributeThrows) {
    LibertyHeader header = threshold_header();
    header.attributes.erase("output_threshold_pct_fall");
    EXPECT_THROW(read_thresholds(header), Error);
}

}  // namespace
}  // namespace etch

// Pin capacitance from several arcs
TEST(RecordCapacitance, GreaterChargeStandsInBothOrders) {
    std::map<std::string, std::map<std::string, double>> first, second;
    etch::record_capacitance(first, "A", true, -2.7e-15, 1.8);
    etch::record_capacitance(first, "A", true, -3.6e-15, 1.8);
    etch::record_capacitance(second, "A", true, -3.6e-15, 1.8);
    etch::record_capacitance(second, "A", true, -2.7e-15, 1.8);
    EXPECT_NEAR(first["A"]["rise_capacitance_pf"], 0.002, 1e-12);
    EXPECT_NEAR(second["A"]["rise_capacitance_pf"], 0.002, 1e-12);
    EXPECT_EQ(first["A"].count("fall_capacitance_pf"), 0u);
    EXPECT_THROW(etch::record_capacitance(first, "A", false, 0.0, 1.8), etch::Error);
    EXPECT_THROW(etch::record_capacitance(first, "A", false, 1e-15, 0.0), etch::Error);
}

// The deck cap: exactly the cap passes, one over and an empty deck fail
TEST(DeckCap, ExactlyTheCapAndOneOver) {
    EXPECT_NO_THROW(etch::check_deck_points(etch::deck_point_cap, "full deck"));
    EXPECT_NO_THROW(etch::check_deck_points(1, "one point"));
    try {
        etch::check_deck_points(etch::deck_point_cap + 1, "deck one over");
        ADD_FAILURE() << "a deck one over the cap passed";
    } catch (const etch::Error& error) {
        EXPECT_NE(std::string(error.what()).find("deck one over: a deck holds 1 to 200 points, not 201"), std::string::npos) << error.what();
    }
    EXPECT_THROW(etch::check_deck_points(0, "empty deck"), etch::Error);
}

// An arc's tables by its pins; an arc that nldm.json lacks is an error naming the cell
TEST(ArcTable, FoundByPinsOrNamed) {
    etch::CellTables tables;
    tables.arcs.push_back({"A", "X", "positive_unate", {}});
    tables.arcs.push_back({"SLEEP", "X", "negative_unate", {}});
    etch::Arc sleep;
    sleep.from = "SLEEP";
    sleep.to = "X";
    EXPECT_EQ(etch::arc_table(tables, sleep, "iso").sense, "negative_unate");
    etch::Arc missing;
    missing.from = "B";
    missing.to = "X";
    try {
        etch::arc_table(tables, missing, "iso");
        ADD_FAILURE() << "an arc that nldm.json lacks was found";
    } catch (const etch::Error& error) {
        EXPECT_NE(std::string(error.what()).find("iso: nldm.json has no arc B to X"), std::string::npos) << error.what();
    }
}
