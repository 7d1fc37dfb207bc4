// Device role tests
#include "helpers.hpp"
#include "netlist.hpp"
#include "roles.hpp"

#include <gtest/gtest.h>

#include <iostream>
#include <set>

namespace etch {
namespace {

using Roles = std::map<std::string, std::string>;

Roles roles_of(const std::string& name) {
    Roles roles = device_roles(read_netlist(case_path(name)), case_kit());
    for (const auto& [device, role] : roles) std::cout << "  " << name << " " << device << ": " << role << "\n";
    return roles;
}

// Extracted cells
TEST(Roles, IsolatingBuffer) {
    Roles expected = {
        {"X0", "inverted A pull-up, in series, of the output NOR (X)"},
        {"X1", "A pull-up of the input inverter (A to a_74_47)"},
        {"X2", "SLEEP pull-up, in series, of the output NOR (X)"},
        {"X3", "SLEEP pull-down of the output NOR (X)"},
        {"X4", "A pull-down of the input inverter (A to a_74_47)"},
        {"X5", "inverted A pull-down of the output NOR (X)"},
    };
    EXPECT_EQ(roles_of("roles_isobufsrc_1.spice"), expected);
}

TEST(Roles, InputIsolationOnSleepBar) {
    Roles expected = {
        {"X0", "inverted SLEEP_B pull-down of the NOR (a_219_297)"},
        {"X1", "SLEEP_B pull-down of the input inverter (SLEEP_B to a_27_53)"},
        {"X2", "A pull-up, in series, of the NOR (a_219_297)"},
        {"X3", "a_219_297 pull-down of the output inverter (X)"},
        {"X4", "inverted SLEEP_B pull-up, in series, of the NOR (a_219_297)"},
        {"X5", "a_219_297 pull-up of the output inverter (X)"},
        {"X6", "SLEEP_B pull-up of the input inverter (SLEEP_B to a_27_53)"},
        {"X7", "A pull-down of the NOR (a_219_297)"},
    };
    EXPECT_EQ(roles_of("roles_inputiso1n_1.spice"), expected);
}

TEST(Roles, EveryRoleOfACellIsDistinctAndShort) {
    for (const char* name : {"roles_isobufsrc_1.spice", "roles_inputiso1n_1.spice", "roles_transmission_gate.spice"}) {
        std::set<std::string> seen;
        for (const auto& [device, role] : roles_of(name)) {
            EXPECT_TRUE(seen.insert(role).second) << name << " " << device << ": " << role;
            EXPECT_LE(role.size(), 60u) << role;
        }
    }
}

// Latch: feedback and a stage that is no simple gate
TEST(Roles, LatchFeedbackAndStorageStage) {
    auto roles = roles_of("roles_inputisolatch_1.spice");
    ASSERT_EQ(roles.size(), 16u);
    for (const auto& [device, role] : roles) EXPECT_FALSE(role.empty()) << device;
    EXPECT_EQ(roles["X13"], "SLEEP_B pull-up of the input inverter (SLEEP_B to a_27_47)");
    EXPECT_EQ(roles["X7"], "inverted SLEEP_B pull-down of the inverter (a_193_47)");
    EXPECT_EQ(roles["X9"], "a_476_47 pull-down of the feedback inverter (a_629_21)");
    EXPECT_EQ(roles["X5"], "a_476_47 pull-down of the output inverter (Q)");
    EXPECT_EQ(roles["X12"], "D pull-down, in series, of the stage driving a_476_47");
    EXPECT_EQ(roles["X4"], "a_629_21 pull-down, in series, of the stage driving a_476_47");
}

// Fingers
TEST(Roles, FingersListedApartShareOneRole) {
    auto roles = roles_of("roles_fingers.spice");
    EXPECT_EQ(roles["X0"], "inverted A pull-down of the output NOR (X)");
    EXPECT_EQ(roles["X1"], roles["X0"]);
    EXPECT_EQ(roles["X3"], roles["X0"]);
    EXPECT_EQ(roles["X2"], "SLEEP pull-down of the output NOR (X)");

    // Two series branches, each on its own middle net
    EXPECT_EQ(roles["X4"], "SLEEP pull-up, in series, of the output NOR (X)");
    EXPECT_EQ(roles["X8"], roles["X4"]);
    EXPECT_EQ(roles["X5"], "inverted A pull-up, in series, of the output NOR (X)");
    EXPECT_EQ(roles["X9"], roles["X5"]);
}

// NAND against NOR
TEST(Roles, SeriesPullDownMakesANand) {
    Roles expected = {
        {"X0", "A pull-down, in series, of the output NAND (Y)"},
        {"X1", "B pull-down, in series, of the output NAND (Y)"},
        {"X2", "A pull-up of the output NAND (Y)"},
        {"X3", "B pull-up of the output NAND (Y)"},
    };
    EXPECT_EQ(roles_of("roles_nand.spice"), expected);
}

TEST(Roles, SeriesPullUpMakesANor) {
    Roles expected = {
        {"X0", "A pull-down of the output NOR (Y)"},
        {"X1", "B pull-down of the output NOR (Y)"},
        {"X2", "A pull-up, in series, of the output NOR (Y)"},
        {"X3", "B pull-up, in series, of the output NOR (Y)"},
    };
    EXPECT_EQ(roles_of("roles_nor.spice"), expected);
}

TEST(Roles, TwoSeriesNetworksAreNoSimpleGate) {
    auto roles = roles_of("roles_both_series.spice");
    EXPECT_EQ(roles["X0"], "A pull-down, in series, of the output stage (Y)");
    EXPECT_EQ(roles["X3"], "B pull-up, in series, of the output stage (Y)");
}

// Transmission gate
TEST(Roles, TransmissionGatePassDevices) {
    auto roles = roles_of("roles_transmission_gate.spice");
    EXPECT_EQ(roles["X0"], "A pull-down of the input inverter (A to near)");
    EXPECT_EQ(roles["X4"], "pass device between far and near gated by CLK");
    EXPECT_EQ(roles["X5"], "pass device between far and near gated by inverted CLK");
    EXPECT_EQ(roles["X6"], "far pull-down of the output inverter (Y)");
}

TEST(Roles, LonePassDeviceLeavesAPlainStage) {
    auto roles = roles_of("roles_pass_nmos.spice");
    EXPECT_EQ(roles["X0"], "A pull-down of the stage driving far");
    EXPECT_EQ(roles["X1"], "A pull-up of the stage driving far");
    EXPECT_EQ(roles["X2"], "CLK NMOS of the stage driving far");
    EXPECT_EQ(roles["X3"], "far pull-down of the output inverter (Y)");
    EXPECT_EQ(roles["X5"], "NMOS between VGND and VGND gated by VPWR");
}

// Inputs that must fail
TEST(Roles, EmptyNetlistFails) {
    Netlist netlist;
    netlist.cell = "nokit_empty";
    netlist.ports = {"A", "VGND", "VPWR", "X"};
    EXPECT_TRUE(mentions(failure([&] { device_roles(netlist, case_kit()); }), "no devices"));
}

TEST(Roles, UnknownModelFails) {
    Netlist netlist = read_netlist(case_path("roles_isobufsrc_1.spice"));
    netlist.devices.back().model = "nokit_nfet";
    EXPECT_TRUE(mentions(failure([&] { device_roles(netlist, case_kit()); }), "unknown device model nokit_nfet"));
}

TEST(Roles, CellWithoutOutputPortFails) {
    auto message = failure([] { device_roles(read_netlist(case_path("roles_no_output.spice")), case_kit()); });
    EXPECT_TRUE(mentions(message, "nokit_no_output: no output port")) << message;
}

TEST(Roles, GarbledNetlistFails) {
    EXPECT_TRUE(mentions(failure([] { read_netlist(case_path("roles_garbled.spice")); }), "device line too short"));
}

}  // namespace
}  // namespace etch
