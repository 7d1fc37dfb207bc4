// Supply and isolation pin tests
#include "helpers.hpp"
#include "netlist.hpp"
#include "pins.hpp"

#include <gtest/gtest.h>

#include <iostream>

namespace etch {
namespace {

Kit keep_alive_kit() {
    Kit kit = case_kit();
    kit.supplies["KAPWR"] = "power";
    return kit;
}

CellArcs arcs_of(const std::string& cell, const std::vector<std::string>& inputs, const std::string& output, const std::string& function) {
    CellArcs arcs;
    arcs.cell = cell;
    arcs.inputs = inputs;
    arcs.outputs = {output};
    arcs.function[output] = function;
    return arcs;
}

CellArcs inverter_arcs(const std::string& cell) { return arcs_of(cell, {"A"}, "Y", "(!A)"); }
CellArcs isobuf_arcs() { return arcs_of("nokit_isobuf", {"A", "SLEEP"}, "X", "(A&!SLEEP)"); }

CellHeader header_of(const std::string& cell, const std::string& file = "pins_nokit.lib") {
    return read_cell_header(case_path(file), cell);
}

CellPins pins_of(const std::string& netlist_file, const CellArcs& arcs, const CellHeader& header) {
    CellPins pins = cell_pins(read_netlist(case_path(netlist_file)), keep_alive_kit(), arcs, header);
    std::cout << "  " << netlist_file << ":\n" << is_isolation_cell(pins, "    ") << pg_pin_groups(pins, "    ");
    return pins;
}

using PgPins = std::vector<std::pair<std::string, std::string>>;

// Kit Liberty header
TEST(CellHeader, KeepAliveInverter) {
    CellHeader header = header_of("nokit_kapwr_first");
    EXPECT_EQ(header.cell, "nokit_kapwr_first");
    EXPECT_FALSE(header.isolation_cell);
    EXPECT_EQ(header.pg_pins, (PgPins{{"KAPWR", "backup_power"}, {"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"},
                                      {"VPWR", "primary_power"}}));
    ASSERT_EQ(header.pins.size(), 2u);
    const HeaderPin& a = header.pins.at("A");
    EXPECT_EQ(a.direction, "input");
    EXPECT_EQ(a.related_power, "KAPWR");
    EXPECT_EQ(a.related_ground, "VGND");
    EXPECT_TRUE(a.function.empty());
    const HeaderPin& y = header.pins.at("Y");
    EXPECT_EQ(y.direction, "output");
    EXPECT_EQ(y.function, "(!A)");
    EXPECT_EQ(y.power_down_function, "(!KAPWR+VGND)");
    EXPECT_FALSE(y.isolation_enable || y.isolation_data);
}

TEST(CellHeader, IsolationBooleansQuotedAndBare) {
    CellHeader header = header_of("nokit_isobuf");
    EXPECT_TRUE(header.isolation_cell);
    EXPECT_TRUE(header.pins.at("A").isolation_data);
    EXPECT_FALSE(header.pins.at("A").isolation_enable);
    EXPECT_TRUE(header.pins.at("SLEEP").isolation_enable);
    EXPECT_FALSE(header.pins.at("SLEEP").isolation_data);

    std::string message = failure([] { header_of("nokit_bad_boolean"); });
    EXPECT_TRUE(mentions(message, "pins_nokit.lib:")) << message;
    EXPECT_TRUE(mentions(message, "cell nokit_bad_boolean: is_isolation_cell is 'yes', not true or false")) << message;
}

TEST(CellHeader, MissingCellFails) {
    std::string message = failure([] { header_of("nokit_absent"); });
    EXPECT_TRUE(mentions(message, case_path("pins_nokit.lib").string() + ": no cell nokit_absent")) << message;

    // A cell whose name begins another's is still missing
    message = failure([] { header_of("nokit_kapwr"); });
    EXPECT_TRUE(mentions(message, "no cell nokit_kapwr")) << message;

    message = failure([] { header_of("nokit_twice"); });
    EXPECT_TRUE(mentions(message, "cell nokit_twice is declared more than once")) << message;
    message = failure([] { header_of("nokit_inverter", "pins_no_such_file.lib"); });
    EXPECT_TRUE(mentions(message, "pins_no_such_file.lib")) << message;
}

TEST(CellHeader, GarbledGroupsFail) {
    struct Case {
        const char* file;
        const char* part;
    };
    for (const Case& item : {Case{"pins_garbled_brace.lib", ":10: cell nokit_garbled: pin Y inside pin A (line 7), so a closing brace is missing"},
                             Case{"pins_garbled_semicolon.lib", ":5: cell nokit_garbled: attribute direction has no closing ';'"},
                             Case{"pins_garbled_extra_brace.lib", ":8: cell nokit_garbled: pin group after the end of the cell (line 3)"},
                             Case{"pins_garbled_end.lib", ":3: cell nokit_garbled: cell group is not closed"}}) {
        std::cout << "  reading " << item.file << "\n";
        std::string message = failure([&] { header_of("nokit_garbled", item.file); });
        EXPECT_TRUE(mentions(message, case_path(item.file).string() + item.part)) << message;
    }
    std::string message = failure([] { header_of("nokit_no_pg_type"); });
    EXPECT_TRUE(mentions(message, "cell nokit_no_pg_type: pg_pin VPWR has no pg_type")) << message;
    message = failure([] { header_of("nokit_attribute_twice"); });
    EXPECT_TRUE(mentions(message, "cell nokit_attribute_twice: related_power_pin is given twice in pin A (line ")) << message;
}

// Rails from the netlist
TEST(NetlistRails, KeepAliveInverter) {
    auto rails = netlist_rails(read_netlist(case_path("pins_kapwr_first.spice")), keep_alive_kit());
    ASSERT_EQ(rails.size(), 2u);
    for (const char* pin : {"A", "Y"}) {
        EXPECT_EQ(rails.at(pin).power, "KAPWR") << pin;
        EXPECT_EQ(rails.at(pin).ground, "VGND") << pin;
    }
}

TEST(NetlistRails, InputReachesThroughItsStages) {
    auto rails = netlist_rails(read_netlist(case_path("pins_isobuf.spice")), keep_alive_kit());
    for (const char* pin : {"A", "SLEEP", "X"}) {
        EXPECT_EQ(rails.at(pin).power, "VPWR") << pin;
        EXPECT_EQ(rails.at(pin).ground, "VGND") << pin;
    }
}

// One power rail passes; two and none fail
TEST(NetlistRails, TwoRailsOrNoneFail) {
    std::string message = failure([] { netlist_rails(read_netlist(case_path("pins_two_power_rails.spice")), keep_alive_kit()); });
    EXPECT_TRUE(mentions(message, "nokit_two_power_rails: the devices of pin A reach 2 power rails (KAPWR and VPWR)")) << message;
    message = failure([] { netlist_rails(read_netlist(case_path("pins_open_drain.spice")), keep_alive_kit()); });
    EXPECT_TRUE(mentions(message, "nokit_open_drain: the devices of pin A reach no power rail")) << message;
}

// Checked pins, with KAPWR first and last in port and pg_pin order
TEST(CellPins, KeepAliveRailInEitherOrder) {
    struct Case {
        const char* netlist;
        const char* cell;
        PgPins pg_pins;
    };
    for (const Case& item :
         {Case{"pins_kapwr_first.spice", "nokit_kapwr_first",
               {{"KAPWR", "backup_power"}, {"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}}},
          Case{"pins_kapwr_last.spice", "nokit_kapwr_last",
               {{"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}, {"KAPWR", "backup_power"}}}}) {
        SCOPED_TRACE(item.cell);
        CellPins pins = pins_of(item.netlist, inverter_arcs(item.cell), header_of(item.cell));
        EXPECT_EQ(pins.pg_pins, item.pg_pins);
        EXPECT_FALSE(pins.isolation.cell());
        EXPECT_EQ(is_isolation_cell(pins, ""), "");
        EXPECT_TRUE(mentions(pg_pin_groups(pins, ""), "pg_pin (\"KAPWR\") {\n    pg_type : \"backup_power\";\n    voltage_name : \"KAPWR\";\n}\n"));
        EXPECT_TRUE(mentions(pg_pin_groups(pins, ""), "pg_pin (\"VPWR\") {\n    pg_type : \"primary_power\";\n"));
        EXPECT_EQ(pin_attributes(pins, "A", ""), "related_power_pin : \"KAPWR\";\nrelated_ground_pin : \"VGND\";\n");
        EXPECT_EQ(pin_attributes(pins, "Y", ""),
                  "related_power_pin : \"KAPWR\";\nrelated_ground_pin : \"VGND\";\npower_down_function : \"(!KAPWR+VGND)\";\n");
    }
}

TEST(CellPins, PullUpOnVpwrFailsTheKeepAliveHeader) {
    std::string message = failure([] { pins_of("pins_kapwr_on_vpwr.spice", inverter_arcs("nokit_kapwr_on_vpwr"), header_of("nokit_kapwr_on_vpwr")); });
    EXPECT_TRUE(mentions(message, "pins_nokit.lib: cell nokit_kapwr_on_vpwr disagrees with the netlist")) << message;
    EXPECT_TRUE(mentions(message, "pin A has related_power_pin KAPWR in the header, but its devices reach VPWR")) << message;
    EXPECT_TRUE(mentions(message, "pin Y has related_power_pin KAPWR in the header, but its devices reach VPWR")) << message;
    EXPECT_TRUE(mentions(message, "pin Y has power_down_function (!KAPWR+VGND) in the header, not (!VPWR+VGND)")) << message;
}

TEST(CellPins, HeaderNamingVpwrFailsTheKeepAliveNetlist) {
    std::string message = failure(
        [] { pins_of("pins_kapwr_first.spice", inverter_arcs("nokit_kapwr_first"), header_of("nokit_kapwr_first", "pins_related_vpwr.lib")); });
    EXPECT_TRUE(mentions(message, "pins_related_vpwr.lib: cell nokit_kapwr_first")) << message;
    EXPECT_TRUE(mentions(message, "pin A has related_power_pin VPWR in the header, but its devices reach KAPWR")) << message;
    EXPECT_FALSE(mentions(message, "pin Y")) << message;
}

TEST(CellPins, PgPinsAgainstTheSupplyRoles) {
    CellHeader header = header_of("nokit_kapwr_first");
    header.pg_pins[0].second = "primary_ground";
    std::string message = failure([&] { pins_of("pins_kapwr_first.spice", inverter_arcs("nokit_kapwr_first"), header); });
    EXPECT_TRUE(mentions(message, "pg_pin KAPWR is primary_ground in the header, but the kit configuration gives KAPWR the role power "
                                  "(primary_power or backup_power)"))
        << message;

    header = header_of("nokit_kapwr_first");
    header.pg_pins.erase(header.pg_pins.begin() + 2);
    header.pg_pins.push_back({"LOWLVPWR", "primary_power"});
    message = failure([&] { pins_of("pins_kapwr_first.spice", inverter_arcs("nokit_kapwr_first"), header); });
    EXPECT_TRUE(mentions(message, "the header has no pg_pin VNB, a supply port of the netlist")) << message;
    EXPECT_TRUE(mentions(message, "the header has pg_pin LOWLVPWR, which is no supply port of the netlist")) << message;
}

TEST(CellPins, DirectionAndFunction) {
    CellHeader header = header_of("nokit_isobuf");
    header.pins.at("X").function = "(A|!SLEEP)";
    header.pins.at("SLEEP").direction = "output";
    std::string message = failure([&] { pins_of("pins_isobuf.spice", isobuf_arcs(), header); });
    EXPECT_TRUE(mentions(message, "pin SLEEP is output in the header and input in the netlist")) << message;
    EXPECT_TRUE(mentions(message, "pin X has function (A|!SLEEP) in the header and (A&!SLEEP) in the truth table")) << message;
}

// Isolation attributes
TEST(CellPins, IsolatingBuffer) {
    CellPins pins = pins_of("pins_isobuf.spice", isobuf_arcs(), header_of("nokit_isobuf"));
    EXPECT_EQ(pins.isolation.enable, "SLEEP");
    EXPECT_EQ(pins.isolation.level, 1);
    EXPECT_EQ(pins.isolation.data, std::vector<std::string>{"A"});
    EXPECT_EQ(is_isolation_cell(pins, "  "), "  is_isolation_cell : true;\n");
    EXPECT_EQ(pin_attributes(pins, "SLEEP", ""),
              "related_power_pin : \"VPWR\";\nrelated_ground_pin : \"VGND\";\nisolation_cell_enable_pin : true;\n");
    EXPECT_EQ(pin_attributes(pins, "A", ""), "related_power_pin : \"VPWR\";\nrelated_ground_pin : \"VGND\";\nisolation_cell_data_pin : true;\n");
    EXPECT_EQ(pin_attributes(pins, "X", ""),
              "related_power_pin : \"VPWR\";\nrelated_ground_pin : \"VGND\";\npower_down_function : \"(!VPWR+VGND)\";\n");
    EXPECT_THROW(pin_attributes(pins, "B", ""), Error);
}

TEST(CellPins, InverterIsNoIsolationCell) {
    CellPins pins = pins_of("pins_inverter.spice", inverter_arcs("nokit_inverter"), header_of("nokit_inverter"));
    EXPECT_FALSE(pins.isolation.cell());
    EXPECT_EQ(pin_attributes(pins, "A", ""), "related_power_pin : \"VPWR\";\nrelated_ground_pin : \"VGND\";\n");
}

TEST(CellPins, IsolationDifferencesFail) {
    CellHeader header = header_of("nokit_isobuf");
    header.isolation_cell = false;
    header.pins.at("A").isolation_data = false;
    header.pins.at("A").isolation_enable = true;
    std::string message = failure([&] { pins_of("pins_isobuf.spice", isobuf_arcs(), header); });
    EXPECT_TRUE(mentions(message, "is_isolation_cell is false in the header and true from the truth table (enable SLEEP)")) << message;
    EXPECT_TRUE(mentions(message, "pin A has isolation_cell_enable_pin true in the header and false from the truth table")) << message;
    EXPECT_TRUE(mentions(message, "pin A has isolation_cell_data_pin false in the header and true from the truth table")) << message;

    // An inverter the header calls an isolation cell
    header = header_of("nokit_inverter");
    header.isolation_cell = true;
    message = failure([&] { pins_of("pins_inverter.spice", inverter_arcs("nokit_inverter"), header); });
    EXPECT_TRUE(mentions(message, "is_isolation_cell is true in the header and false from the truth table")) << message;

    header = header_of("nokit_inverter");
    header.pins.at("Y").power_down_function.clear();
    message = failure([&] { pins_of("pins_inverter.spice", inverter_arcs("nokit_inverter"), header); });
    EXPECT_TRUE(mentions(message, "pin Y has power_down_function none in the header, not (!VPWR+VGND)")) << message;
}

TEST(IsolationOf, EnableInEitherInputOrder) {
    Kit kit = case_kit();
    for (const auto& inputs : {std::vector<std::string>{"A", "SLEEP"}, std::vector<std::string>{"SLEEP", "A"}}) {
        Isolation isolation = isolation_of(arcs_of("iso", inputs, "X", "(A&!SLEEP)"), kit);
        EXPECT_EQ(isolation.enable, "SLEEP");
        EXPECT_EQ(isolation.level, 1);
        EXPECT_EQ(isolation.data, std::vector<std::string>{"A"});
    }

    // Clamped high by SLEEP_B low
    Isolation high = isolation_of(arcs_of("iso1n", {"A", "SLEEP_B"}, "X", "(A|!SLEEP_B)"), kit);
    EXPECT_EQ(high.enable, "SLEEP_B");
    EXPECT_EQ(high.level, 0);
}

TEST(IsolationOf, EnableThatForcesNothingIsNotMarked) {
    Kit kit = case_kit();
    EXPECT_FALSE(isolation_of(arcs_of("xor", {"A", "SLEEP"}, "X", "(A&!SLEEP|!A&SLEEP)"), kit).cell());
    EXPECT_FALSE(isolation_of(arcs_of("inv", {"A"}, "Y", "(!A)"), kit).cell());

    // SLEEP holds X constant except on one vector
    EXPECT_FALSE(isolation_of(arcs_of("near", {"A", "B", "SLEEP"}, "X", "(A&!SLEEP|A&B)"), kit).cell());

    // A second output that SLEEP leaves free
    CellArcs two = arcs_of("two", {"A", "SLEEP"}, "X", "(A&!SLEEP)");
    two.outputs.push_back("Y");
    two.function["Y"] = "(A&!SLEEP|!A&SLEEP)";
    EXPECT_FALSE(isolation_of(two, kit).cell());

    // A clamping input that is no enable of the kit
    EXPECT_FALSE(isolation_of(arcs_of("and", {"A", "B"}, "X", "(A&B)"), kit).cell());
}

TEST(IsolationOf, AmbiguousEnablesFail) {
    Kit kit = case_kit();
    std::string message = failure([&] { isolation_of(arcs_of("both", {"SLEEP", "SLEEP_B"}, "X", "(!SLEEP&SLEEP_B)"), kit); });
    EXPECT_TRUE(mentions(message, "both: both SLEEP and SLEEP_B hold every output constant")) << message;
    message = failure([&] { isolation_of(arcs_of("only", {"A", "SLEEP"}, "X", "(!SLEEP)"), kit); });
    EXPECT_TRUE(mentions(message, "only: every output is constant at both levels of SLEEP")) << message;
}

// Liberty functions
TEST(FunctionValue, LibertySpellings) {
    std::map<std::string, int> levels = {{"A", 1}, {"B", 0}, {"SLEEP_B", 1}};
    EXPECT_TRUE(function_value("(A) | (!SLEEP_B)", levels));
    EXPECT_FALSE(function_value("A B", levels));
    EXPECT_FALSE(function_value("A*B", levels));
    EXPECT_TRUE(function_value("A' + !B", levels));
    EXPECT_TRUE(function_value("A^B", levels));
    EXPECT_FALSE(function_value("!(A|B)", levels));
    EXPECT_TRUE(function_value("A | B & 0", levels));
    EXPECT_TRUE(function_value("1", {}));

    std::string message = failure([&] { function_value("(A&B", levels); });
    EXPECT_TRUE(mentions(message, "function '(A&B': ')' is missing")) << message;
    message = failure([&] { function_value("A&IQ", levels); });
    EXPECT_TRUE(mentions(message, "names IQ, which is not one of its inputs")) << message;
    message = failure([&] { function_value("A&", levels); });
    EXPECT_TRUE(mentions(message, "the expression ends early")) << message;
}

}  // namespace
}  // namespace etch
