// Placement tests
#include "helpers.hpp"
#include "placement.hpp"

#include <gtest/gtest.h>

namespace etch {
namespace {

const std::string nfet = "sky130_fd_pr__nfet_01v8";
const std::string pfet = "sky130_fd_pr__pfet_01v8_hvt";

// Netlist of the three devices in placement_good.ext
Netlist three_devices() {
    Netlist netlist;
    netlist.cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1";
    netlist.devices = {{"X1", "VPWR", "A", "a_74_47", "VPB", pfet, 0.42, 0.15},
                       {"X4", "VGND", "A", "a_74_47", "VNB", nfet, 0.42, 0.15},
                       {"X5", "VGND", "a_74_47", "X", "VNB", nfet, 0.65, 0.15}};
    return netlist;
}

// Two fingers of one nfet, source and drain exchanged in the second
Netlist two_fingers() {
    Netlist netlist;
    netlist.cell = "fingers";
    netlist.devices = {{"X0", "X", "A", "VGND", "VNB", nfet, 0.65, 0.15}, {"X1", "VGND", "A", "X", "VNB", nfet, 0.65, 0.15}};
    return netlist;
}

ExtDevice finger(double x, double y, int line) {
    ExtDevice device;
    device.model = nfet;
    device.x = x;
    device.y = y;
    device.l = 30;
    device.w = 130;
    device.gate = "A";
    device.source = line % 2 ? "VGND" : "X";
    device.drain = line % 2 ? "X" : "VGND";
    device.line = line;
    return device;
}

ExtFile ext_of(const std::vector<ExtDevice>& devices) {
    ExtFile ext;
    ext.path = "fingers.ext";
    ext.unit_um = 0.005;
    ext.devices = devices;
    return ext;
}

// Centre of each device as a vertical gate
std::vector<Point> centres_of(const ExtFile& ext) {
    std::vector<Point> centres;
    for (const auto& device : ext.devices)
        centres.push_back({(device.x + device.l / 2) * ext.unit_um, (device.y + device.w / 2) * ext.unit_um});
    return centres;
}

// .ext reader
TEST(PlacementExt, DevicesAndUnit) {
    ExtFile ext = read_ext(case_path("placement_good.ext"));
    EXPECT_DOUBLE_EQ(ext.unit_um, 0.005);
    ASSERT_EQ(ext.devices.size(), 3u);

    const ExtDevice& device = ext.devices[1];
    EXPECT_EQ(device.model, pfet);
    EXPECT_EQ(device.x, 127);
    EXPECT_EQ(device.y, 297);
    EXPECT_EQ(device.l, 30);
    EXPECT_EQ(device.w, 84);
    EXPECT_EQ(device.gate, "A");
    EXPECT_EQ(device.source, "a_74_47#");
    EXPECT_EQ(device.drain, "VPWR");
    EXPECT_EQ(device.line, 11);
    EXPECT_EQ(ext.devices[2].gate, "a_74_47#");
}

TEST(PlacementExt, UnitOfEachStyle) {
    EXPECT_DOUBLE_EQ(ext_unit_um("sky130A", "ngspice()", 500000), 0.005);
    EXPECT_DOUBLE_EQ(ext_unit_um("sky130A", "ngspice(si)", 0.5), 0.005);
    EXPECT_TRUE(mentions(failure([] { ext_unit_um("sky130A", "spice3", 500000); }), "spice3"));
    EXPECT_TRUE(mentions(failure([] { ext_unit_um("nokit", "ngspice()", 500000); }), "nokit"));
    EXPECT_TRUE(mentions(failure([] { ext_unit_um("sky130A", "ngspice()", 0); }), "not positive"));
}

TEST(PlacementExt, BadFilesNameFileAndLine) {
    auto read = [](const std::string& name) { return failure([&] { read_ext(case_path(name)); }); };

    std::string message = read("placement_no_scale.ext");
    EXPECT_TRUE(mentions(message, "placement_no_scale.ext:9: device record before the scale line")) << message;
    message = read("placement_garbled.ext");
    EXPECT_TRUE(mentions(message, "placement_garbled.ext:11 w: '8x4' is not a number")) << message;
    message = read("placement_missing.ext");
    EXPECT_TRUE(mentions(message, "placement_missing.ext")) << message;
}

TEST(PlacementBoxes, BadFilesNameFileAndLine) {
    std::string message = failure([] { read_gate_boxes(case_path("placement_boxes_garbled.txt")); });
    EXPECT_TRUE(mentions(message, "placement_boxes_garbled.txt:2")) << message;
    message = failure([] { read_gate_boxes(case_path("placement_boxes_missing.txt")); });
    EXPECT_TRUE(mentions(message, "placement_boxes_missing.txt")) << message;
}

// Gate centre
TEST(PlacementCentre, CornerPlusHalfOfLAndW) {
    ExtDevice device = read_ext(case_path("placement_good.ext")).devices[2];

    // Poly along y: (307 + 30/2, 47 + 130/2) in 5 nm units
    Point vertical = gate_centre(device, {307, 47, 337, 177}, 0.005, "here");
    EXPECT_NEAR(vertical.x, 1.61, 1e-12);
    EXPECT_NEAR(vertical.y, 0.56, 1e-12);

    // Poly along x: (307 + 130/2, 47 + 30/2)
    Point horizontal = gate_centre(device, {307, 47, 437, 77}, 0.005, "here");
    EXPECT_NEAR(horizontal.x, 1.86, 1e-12);
    EXPECT_NEAR(horizontal.y, 0.31, 1e-12);
}

TEST(PlacementCentre, OtherBoxesThrow) {
    ExtDevice device = read_ext(case_path("placement_good.ext")).devices[2];
    std::string message = failure([&] { gate_centre(device, {307, 47, 337, 176}, 0.005, "cell.ext:11"); });
    EXPECT_TRUE(mentions(message, "cell.ext:11: the gate at (307, 47) is 30 by 129")) << message;
    message = failure([&] { gate_centre(device, {306, 47, 336, 177}, 0.005, "cell.ext:11"); });
    EXPECT_TRUE(mentions(message, "starts at (306, 47)")) << message;
}

// Matching to the netlist
TEST(PlacementMatch, ThreeDevicesByModelSizeAndNets) {
    ExtFile ext = read_ext(case_path("placement_good.ext"));
    auto placed = place_devices(three_devices(), ext, centres_of(ext));
    ASSERT_EQ(placed.size(), 3u);
    EXPECT_EQ(placed[0].name, "X1");
    EXPECT_NEAR(placed[0].x, 0.71, 1e-12);
    EXPECT_NEAR(placed[0].y, 1.695, 1e-12);
    EXPECT_EQ(placed[1].name, "X4");
    EXPECT_NEAR(placed[1].x, 0.705, 1e-12);
    EXPECT_NEAR(placed[1].y, 0.445, 1e-12);
    EXPECT_EQ(placed[2].name, "X5");
    EXPECT_EQ(placed[2].model, nfet);
    EXPECT_DOUBLE_EQ(placed[2].w_um, 0.65);
    EXPECT_NEAR(placed[2].x, 1.61, 1e-12);
}

TEST(PlacementMatch, FingersInOrderOfXEitherWay) {
    for (bool reversed : {false, true}) {
        std::vector<ExtDevice> devices = {finger(100, 47, 1), finger(200, 47, 2)};
        if (reversed) std::swap(devices[0], devices[1]);
        ExtFile ext = ext_of(devices);
        auto placed = place_devices(two_fingers(), ext, centres_of(ext));
        EXPECT_NEAR(placed[0].x, 0.575, 1e-12) << reversed;
        EXPECT_NEAR(placed[1].x, 1.075, 1e-12) << reversed;
    }
}

TEST(PlacementMatch, FingersAtOneXInOrderOfYEitherWay) {
    for (bool reversed : {false, true}) {
        std::vector<ExtDevice> devices = {finger(100, 47, 1), finger(100, 300, 2)};
        if (reversed) std::swap(devices[0], devices[1]);
        ExtFile ext = ext_of(devices);
        auto placed = place_devices(two_fingers(), ext, centres_of(ext));
        EXPECT_NEAR(placed[0].y, 0.56, 1e-12) << reversed;
        EXPECT_NEAR(placed[1].y, 1.825, 1e-12) << reversed;
    }
}

TEST(PlacementMatch, SizeWithinOneNanometre) {
    // 130 units of 5 nm are 0.65 um; the netlist is 1 nm off, then just past
    Netlist netlist = two_fingers();
    for (auto& device : netlist.devices) device.w_um = 0.651;
    ExtFile ext = ext_of({finger(100, 47, 1), finger(200, 47, 2)});
    EXPECT_EQ(place_devices(netlist, ext, centres_of(ext)).size(), 2u);

    for (auto& device : netlist.devices) device.w_um = 0.651001;
    std::string message = failure([&] { place_devices(netlist, ext, centres_of(ext)); });
    EXPECT_TRUE(mentions(message, "fingers.ext:1: sky130_fd_pr__nfet_01v8 with gate A")) << message;
    EXPECT_TRUE(mentions(message, "more than 1 nm off in size")) << message;
}

TEST(PlacementMatch, UnmatchedAndDoublyClaimedThrow) {
    // A gate net the netlist lacks
    ExtDevice stray = finger(100, 47, 3);
    stray.gate = "B";
    ExtFile ext = ext_of({finger(200, 47, 2), stray});
    std::string message = failure([&] { place_devices(two_fingers(), ext, centres_of(ext)); });
    EXPECT_TRUE(mentions(message, "fingers.ext:3: sky130_fd_pr__nfet_01v8 with gate B")) << message;
    EXPECT_TRUE(mentions(message, "matches no instance of fingers")) << message;

    // Three fingers for two instances
    ext = ext_of({finger(100, 47, 1), finger(200, 47, 2), finger(300, 47, 3)});
    message = failure([&] { place_devices(two_fingers(), ext, centres_of(ext)); });
    EXPECT_TRUE(mentions(message, "fingers.ext:3 and fingers.ext:2: two devices claim X1 of fingers")) << message;

    // One finger for two instances
    ext = ext_of({finger(100, 47, 1)});
    message = failure([&] { place_devices(two_fingers(), ext, centres_of(ext)); });
    EXPECT_TRUE(mentions(message, "fingers: instance X1 has no device in fingers.ext")) << message;
}

// KLayout cross-check
std::vector<PlacedDevice> two_placed() {
    return {{"X0", nfet, 0.42, 0.15, 0.705, 0.445}, {"X1", pfet, 1, 0.15, 1.61, 1.985}};
}

LayoutGate layout_gate(double x, double y, double w_um, const std::string& well) { return {x, y, w_um, 0.15, well}; }

TEST(PlacementKlayout, TenNanometresPassJustPastFails) {
    // X1's gate 10 nm away along x, then 10.001 nm
    auto match = check_gate_match("cell", two_placed(), {layout_gate(0.705, 0.445, 0.42, "p"), layout_gate(1.62, 1.985, 1, "n")}, 0.01);
    EXPECT_NEAR(match.largest_um, 0.01, 1e-12);
    EXPECT_EQ(match.farthest, "X1");

    std::string message = failure([] {
        check_gate_match("cell", two_placed(), {layout_gate(0.705, 0.445, 0.42, "p"), layout_gate(1.620001, 1.985, 1, "n")}, 0.01);
    });
    EXPECT_TRUE(mentions(message, "cell: X1 at (1.61, 1.985) um has no KLayout gate within 10 nm")) << message;
    EXPECT_TRUE(mentions(message, "is 10.001 nm away")) << message;
}

TEST(PlacementKlayout, NearestPairingInBothOrders) {
    std::vector<LayoutGate> gates = {layout_gate(0.708, 0.441, 0.42, "p"), layout_gate(1.61, 1.987, 1, "n")};
    for (bool reversed : {false, true}) {
        if (reversed) std::swap(gates[0], gates[1]);
        auto match = check_gate_match("cell", two_placed(), gates, 0.01);
        EXPECT_NEAR(match.largest_um, 0.005, 1e-12) << reversed;
        EXPECT_EQ(match.farthest, "X0") << reversed;
    }
}

TEST(PlacementKlayout, CountAndUnpairedDeviceThrow) {
    std::string message = failure([] { check_gate_match("cell_a", two_placed(), {layout_gate(0.705, 0.445, 0.42, "p")}, 0.01); });
    EXPECT_TRUE(mentions(message, "cell_a: Magic gives 2 devices and KLayout 1 gates")) << message;

    // Both gates nearest X0, so X1 is left without one
    message = failure([] {
        check_gate_match("cell_b", two_placed(), {layout_gate(0.705, 0.445, 0.42, "p"), layout_gate(0.71, 0.445, 1, "n")}, 0.01);
    });
    EXPECT_TRUE(mentions(message, "cell_b: X1 at (1.61, 1.985) um has no KLayout gate within 10 nm")) << message;
}

TEST(PlacementKlayout, SizeAndWell) {
    // W 1 nm off passes, just past fails
    std::vector<LayoutGate> gates = {layout_gate(0.705, 0.445, 0.421, "p"), layout_gate(1.61, 1.985, 1, "n")};
    EXPECT_EQ(check_gate_match("cell", two_placed(), gates, 0.01).largest_um, 0);
    gates[0].w_um = 0.421001;
    std::string message = failure([&] { check_gate_match("cell", two_placed(), gates, 0.01); });
    EXPECT_TRUE(mentions(message, "cell: X0 at (0.705, 0.445) um is W 0.42 um and L 0.15 um, but its KLayout gate is W 0.421001 um"))
        << message;

    // A pfet outside nwell
    gates = {layout_gate(0.705, 0.445, 0.42, "p"), layout_gate(1.61, 1.985, 1, "p")};
    message = failure([&] { check_gate_match("cell", two_placed(), gates, 0.01); });
    EXPECT_TRUE(mentions(message, "X1 at (1.61, 1.985) um is sky130_fd_pr__pfet_01v8_hvt, but its KLayout gate sits in p well"))
        << message;
}

TEST(PlacementKlayoutFile, BadFilesNameFile) {
    std::string message = failure([] { read_layout_gates(case_path("placement_gates_garbled.json")); });
    EXPECT_TRUE(mentions(message, "placement_gates_garbled.json is garbled")) << message;
    message = failure([] { read_layout_gates(case_path("placement_gates_missing.json")); });
    EXPECT_TRUE(mentions(message, "placement_gates_missing.json")) << message;
}

}  // namespace
}  // namespace etch
