// Netlist, kit and helper tests
#include "benches.hpp"
#include "helpers.hpp"
#include "devices.hpp"
#include "liberty.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdlib>
#include <functional>

#include <gtest/gtest.h>

namespace etch {
namespace {

const std::string iso_cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1";

void use_pdk_root() { setenv("PDK_ROOT", "/opt/pdk", 0); }

// Netlists
TEST(ReadNetlist, MagicSubcircuit) {
    Netlist netlist = read_netlist(case_path("netlist_isobufsrc.spice"));
    EXPECT_EQ(netlist.cell, iso_cell);
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"}));
    ASSERT_EQ(netlist.devices.size(), 6u);

    const Device& device = netlist.devices[1];
    EXPECT_EQ(device.name, "X1");
    EXPECT_EQ(device.drain, "VPWR");
    EXPECT_EQ(device.gate, "A");
    EXPECT_EQ(device.source, "a_74_47");
    EXPECT_EQ(device.body, "VPB");
    EXPECT_EQ(device.model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_DOUBLE_EQ(device.w_um, 0.42);
    EXPECT_DOUBLE_EQ(device.l_um, 0.15);
    EXPECT_TRUE(device.pmos());
    EXPECT_FALSE(netlist.devices[3].pmos());

    double wiring = 4.491e-17 + 2.34e-18 + 1.7543e-16;
    EXPECT_NEAR(netlist.wiring_f, wiring, 1e-12 * wiring);
}

TEST(ReadNetlist, BadFilesThrow) {
    auto read = [](const std::string& name) { return failure([&] { read_netlist(case_path(name)); }); };

    std::string message = read("netlist_nokit_model.spice");
    EXPECT_TRUE(mentions(message, "sky130_fd_pr__nokit_fet")) << message;
    message = read("netlist_no_width.spice");
    EXPECT_TRUE(mentions(message, "X3 has no w or l")) << message;
    message = read("netlist_outside.spice");
    EXPECT_TRUE(mentions(message, "outside the subcircuit")) << message;
    message = read("netlist_bad_capacitor.spice");
    EXPECT_TRUE(mentions(message, "4.4.91e-17")) << message;
    message = read("netlist_missing.spice");
    EXPECT_TRUE(mentions(message, "netlist_missing.spice")) << message;
}

TEST(MakeInventory, EachSizeOnce) {
    Netlist first, second;
    first.devices = {{"X0", "X", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15},
                     {"X1", "X", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1, 0.15}};
    second.devices = {{"X4", "VGND", "SLEEP", "X", "VNB", "sky130_fd_pr__nfet_01v8", 0.65, 0.15}};
    auto inventory = make_inventory({{"cell_a", first}, {"cell_b", second}});

    ASSERT_EQ(inventory.size(), 2u);
    EXPECT_EQ(inventory[0].size.id(), "nfet_01v8_w0.65_l0.15");
    EXPECT_EQ(inventory[0].devices, (std::vector<std::string>{"cell_a/X0", "cell_b/X4"}));
    EXPECT_EQ(inventory[1].size.id(), "pfet_01v8_hvt_w1_l0.15");
    EXPECT_EQ(inventory[1].devices, std::vector<std::string>{"cell_a/X1"});
}

// Kit configuration
TEST(LoadKit, ProjectKit) {
    use_pdk_root();
    Kit kit = load_kit(fs::path(ETCH_SOURCE_DIR) / "config/kit.toml");
    EXPECT_EQ(kit.pdk, "sky130A");
    EXPECT_EQ(kit.corner("tt").vdd, 1.8);
    EXPECT_EQ(kit.supplies.size(), 5u);
    EXPECT_EQ(kit.supplies.at("KAPWR"), "power");
    EXPECT_EQ(kit.cells.size(), 6u);
    EXPECT_EQ(kit.enables, (std::vector<std::string>{"SLEEP", "SLEEP_B"}));
}

TEST(LoadKit, BadConfigsThrow) {
    use_pdk_root();
    std::string message = failure([] { load_kit(case_path("kit_nokit.toml")); });
    EXPECT_TRUE(mentions(message, "kit nokit is not installed")) << message;
    message = failure([] { load_kit(case_path("kit_no_vdd.toml")); });
    EXPECT_TRUE(mentions(message, "corner tt needs")) << message;
    message = failure([] { load_kit(case_path("kit_no_enables.toml")); });
    EXPECT_TRUE(mentions(message, "enables must list the isolation enable pins")) << message;
}

TEST(LoadKit, GarbledAndMissingFiles) {
    use_pdk_root();
    std::string message = failure([] { load_kit(case_path("kit_garbled.toml")); });
    EXPECT_TRUE(mentions(message, "kit_garbled.toml:6:11: ")) << message;
    message = failure([] { load_kit(case_path("kit_missing.toml")); });
    EXPECT_TRUE(mentions(message, "kit_missing.toml does not exist")) << message;
    message = failure([] { load_kit(case_path("kit_corner_not_table.toml")); });
    EXPECT_TRUE(mentions(message, "kit_corner_not_table.toml: corner.tt must be a table")) << message;
}

TEST(KitCorner, UnknownCornerListsTheKitCorners) {
    use_pdk_root();
    Kit kit = load_kit(fs::path(ETCH_SOURCE_DIR) / "config/kit.toml");
    EXPECT_EQ(kit.corner_names(), "ff, ss and tt");
    std::string message = failure([&] { kit.corner("TT"); });
    EXPECT_TRUE(mentions(message, "corner TT is not in " + (fs::path(ETCH_SOURCE_DIR) / "config/kit.toml").string() +
                                      ", whose corners are ff, ss and tt"))
        << message;

    // One corner alone, and none
    Kit single = case_kit();
    single.corners["tt"].name = "tt";
    EXPECT_EQ(single.corner_names(), "tt");
    message = failure([&] { single.corner("ss"); });
    EXPECT_TRUE(mentions(message, "corner ss is not in the kit configuration, whose corners are tt")) << message;
    EXPECT_EQ(case_kit().corner_names(), "none");
}

// Liberty header and LEF
TEST(ReadLibertyHeader, Attributes) {
    LibertyHeader header = read_liberty_header(case_path("liberty_header.lib"));
    EXPECT_EQ(header.attributes.at("time_unit"), "\"1ns\"");
    EXPECT_DOUBLE_EQ(time_unit_seconds(header.attributes.at("time_unit")), 1e-9);
    EXPECT_EQ(header.attributes.at("capacitive_load_unit"), "1.0000000000, \"pf\"");
    EXPECT_DOUBLE_EQ(cap_unit_farads(header.attributes.at("capacitive_load_unit")), 1e-12);
    EXPECT_EQ(header.attribute("default_max_transition"), 1.5);
    EXPECT_EQ(header.voltage_maps.size(), 2u);

    Thresholds t = read_thresholds(header);
    EXPECT_EQ(t.input_rise, 50);
    EXPECT_EQ(t.output_fall, 50);
    EXPECT_EQ(t.slew_lower_fall, 20);
    EXPECT_EQ(t.slew_upper_rise, 80);

    EXPECT_TRUE(starts_with(header.operating_conditions, "    operating_conditions (\"tt_025C_1v80\") {\n"));
    EXPECT_TRUE(mentions(header.operating_conditions, "voltage : 1.8000000000;"));
    EXPECT_TRUE(mentions(header.operating_conditions, "temperature : 25.000000000;"));
    EXPECT_EQ(header.operating_conditions.substr(header.operating_conditions.size() - 6), "    }\n");
}

TEST(ReadLibertyHeader, MissingMaxTransitionThrows) {
    std::string message = failure([] { read_liberty_header(case_path("liberty_header_no_max_transition.lib")); });
    EXPECT_TRUE(mentions(message, "default_max_transition")) << message;
}

TEST(LefArea, SizeProduct) {
    EXPECT_NEAR(lef_area(case_path("lef_isobufsrc.lef"), iso_cell), 6.256, 1e-12);
    EXPECT_THROW(lef_area(case_path("lef_isobufsrc.lef"), "sky130_fd_sc_hd__lpflow_isobufsrc_2"), Error);
    EXPECT_THROW(lef_area(case_path("lef_isobufsrc.lef"), "sky130_fd_sc_hd__lpflow_isobufsrc"), Error);
}

// Device statistics
TEST(Spread, SampleSigma) {
    EXPECT_NEAR(spread({1, 2, 3, 4}, "test"), std::sqrt(5.0 / 3), 1e-12);
    EXPECT_THROW(spread({0.5, 0.5, 0.5}, "test"), Error);
    EXPECT_THROW(spread({0.5}, "test"), Error);
}

TEST(DelvtoGain, Polarity) {
    EXPECT_NEAR(delvto_gain({0.50, 0.52, 0.54}, false, 1.8, 0.02), 1.0, 1e-9);
    EXPECT_NEAR(delvto_gain({1.30, 1.28, 1.26}, true, 1.8, 0.02), 1.0, 1e-9);
    EXPECT_NEAR(delvto_gain({1.28, 1.30, 1.32}, true, 1.8, 0.02), -1.0, 1e-9);
}

TEST(DelvtoGain, Limits) {
    EXPECT_NEAR(delvto_gain({0.50, 0.52, 0.5596}, false, 1.8, 0.02), 1.49, 1e-9);
    EXPECT_THROW(delvto_gain({0.50, 0.52, 0.5604}, false, 1.8, 0.02), Error);
    EXPECT_NEAR(delvto_gain({0.50, 0.51, 0.5204}, false, 1.8, 0.02), 0.51, 1e-9);
    EXPECT_THROW(delvto_gain({0.50, 0.51, 0.5196}, false, 1.8, 0.02), Error);
    EXPECT_THROW(delvto_gain({0.50, 0.54}, false, 1.8, 0.02), Error);
}

// Bench bounds
TEST(SigmaBounds, Bands) {
    struct Row {
        double sigma, low, high;
    };
    // Take rows either side of 2 ps and 3 ps, where the upper and the lower bands cross
    for (const Row& row : {Row{10, 10 / 1.2, 12.5}, Row{1, 0.5, 1.5}, Row{0.3, 0, 0.8}, Row{1.9, 1.4, 2.4},
                           Row{2.1, 1.6, 2.625}, Row{2.4, 1.9, 3.0}, Row{2.5, 2.0, 3.125}, Row{2.6, 2.1, 3.25},
                           Row{2.9, 2.4, 2.9 / 0.8}, Row{3.1, 3.1 / 1.2, 3.875}}) {
        SCOPED_TRACE(row.sigma);
        auto [low, high] = sigma_bounds_ps(row.sigma);
        EXPECT_NEAR(low, row.low, 1e-12);
        EXPECT_NEAR(high, row.high, 1e-12);
    }
    EXPECT_THROW(sigma_bounds_ps(0), Error);
    EXPECT_THROW(sigma_bounds_ps(-1), Error);
}

// Liberty units and withheld cells
TEST(LibertyUnits, TimeAndCapacitance) {
    EXPECT_DOUBLE_EQ(time_unit_seconds("\"1ns\""), 1e-9);
    EXPECT_DOUBLE_EQ(time_unit_seconds("\"1ps\""), 1e-12);
    EXPECT_THROW(time_unit_seconds("\"1fs\""), Error);
    EXPECT_DOUBLE_EQ(cap_unit_farads("1.0000000000, \"pf\""), 1e-12);
    EXPECT_DOUBLE_EQ(cap_unit_farads("1.0000000000, \"ff\""), 1e-15);
    EXPECT_THROW(cap_unit_farads("1.0000000000, \"nf\""), Error);
}

TEST(Withheld, PendingRows) {
    fs::path pending = case_path("liberty_pending");
    EXPECT_TRUE(withheld(pending, iso_cell, "tt"));
    EXPECT_FALSE(withheld(pending, iso_cell, "ss"));
    EXPECT_FALSE(withheld(pending, "sky130_fd_sc_hd__lpflow_inputiso1n_1", "tt"));
}

// A missing list must not read as nothing withheld
TEST(Withheld, MissingPendingFileFails) {
    EXPECT_TRUE(mentions(failure([] { withheld(case_path("liberty_no_such_pending"), iso_cell, "tt"); }), "liberty_no_such_pending not found"));
}

TEST(Withheld, RowKeyAndReason) {
    auto row = withholding_row(case_path("liberty_pending"), iso_cell, "tt");
    ASSERT_TRUE(row);
    EXPECT_EQ(row->key, "etch_sigma:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_1/tt/present");
    EXPECT_EQ(row->reason, "kit median above the gate at tt");
    row = withholding_row(case_path("liberty_pending_summary"), "sky130_fd_sc_hd__lpflow_inputiso1n_1", "tt");
    ASSERT_TRUE(row);
    EXPECT_EQ(row->reason, "one two three four five six seven eight nine");
    EXPECT_FALSE(withholding_row(case_path("liberty_pending"), "sky130_fd_sc_hd__lpflow_inputiso1n_1", "tt"));
    EXPECT_FALSE(withholding_row(case_path("liberty_pending"), iso_cell, "ff"));
}

// Text helpers
TEST(FillTemplate, Values) {
    EXPECT_EQ(fill_template("vdd {{vdd}} temp {{temp}}", {{"vdd", "1.8"}, {"temp", "25"}}), "vdd 1.8 temp 25");
    std::string message = failure([] { fill_template("vdd {{vdd}} temp {{temp}}", {{"vdd", "1.8"}}); });
    EXPECT_TRUE(mentions(message, "{{temp}}")) << message;
}

TEST(ParseSpiceNumber, Suffixes) {
    EXPECT_DOUBLE_EQ(parse_spice_number("5f", "test"), 5e-15);
    EXPECT_DOUBLE_EQ(parse_spice_number("0.42", "test"), 0.42);
    EXPECT_DOUBLE_EQ(parse_spice_number("1meg", "test"), 1e6);
    EXPECT_THROW(parse_spice_number("abc", "test"), Error);
}

}  // namespace
}  // namespace etch

namespace etch {
namespace {

// Cells of the family by short or whole name
TEST(FamilyCell, ShortWholeAndUnknown) {
    Kit kit;
    kit.library = "sky130_fd_sc_hd";
    kit.cells = {"lpflow_isobufsrc_1", "lpflow_inputiso1n_1"};
    EXPECT_EQ(kit.family_cell("lpflow_isobufsrc_1"), "lpflow_isobufsrc_1");
    EXPECT_EQ(kit.family_cell("sky130_fd_sc_hd__lpflow_inputiso1n_1"), "lpflow_inputiso1n_1");
    std::string message = failure([&] { kit.family_cell("lpflow_isobufsrc_2"); });
    EXPECT_TRUE(mentions(message, "unknown cell lpflow_isobufsrc_2")) << message;
    EXPECT_TRUE(mentions(message, "lpflow_isobufsrc_1 and lpflow_inputiso1n_1")) << message;
    EXPECT_TRUE(mentions(failure([&] { kit.family_cell("nokit__lpflow_isobufsrc_1"); }), "unknown cell")) ;
}

}  // namespace
}  // namespace etch
