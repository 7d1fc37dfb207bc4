// Device table lookup tests
#include "lookup.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

namespace etch {
namespace {

// The 3-axis table, as in lookup_device.json:
//   temp_c -40:  vds 0: {1, 2, 4}   vds 0.9: {3, 7, 15}   vds 1.8: {5, 11, 30}   (vgs 0, 0.5, 1.8)
//   temp_c 100:  vds 0: {6, 8, 13}  vds 0.9: {9, 17, 28}  vds 1.8: {10, 20, 41}
Grid id_table() { return device_grid(case_path("lookup_device.json"), "tt", "id_ua"); }

json two_axis_table() {
    return json::parse(R"({"axes": ["vds_v", "vgs_v"], "vds_v": [0, 1.8], "vgs_v": [0, 0.9, 1.8],
                           "values": [[0.5, 0.8, 1.4], [0.6, 0.7, 1.1]]})");
}

// Reading
TEST(DeviceGrid, ReadsAxesAndFlatValues) {
    Grid id = id_table();
    EXPECT_EQ(id.names, (std::vector<std::string>{"temp_c", "vds_v", "vgs_v"}));
    EXPECT_EQ(id.axes[1], (std::vector<double>{0, 0.9, 1.8}));
    EXPECT_EQ(id.values, (std::vector<double>{1, 2, 4, 3, 7, 15, 5, 11, 30, 6, 8, 13, 9, 17, 28, 10, 20, 41}));
    EXPECT_TRUE(mentions(id.what, "lookup_device.json tt id_ua"));
}

// Three axes
TEST(GridAt, OffGridInTheLastIntervalOfEveryAxis) {
    // temp 65: (65 + 40) / 140 = 0.75; vds 1.17: (1.17 - 0.9) / 0.9 = 0.3; vgs 1.54: (1.54 - 0.5) / 1.3 = 0.8
    // -40 C: 0.7 * (0.2 * 7 + 0.8 * 15) + 0.3 * (0.2 * 11 + 0.8 * 30) = 0.7 * 13.4 + 0.3 * 26.2 = 17.24
    // 100 C: 0.7 * (0.2 * 17 + 0.8 * 28) + 0.3 * (0.2 * 20 + 0.8 * 41) = 0.7 * 25.8 + 0.3 * 36.8 = 29.10
    // 0.25 * 17.24 + 0.75 * 29.10 = 26.135
    EXPECT_NEAR(id_table().at({65, 1.17, 1.54}), 26.135, 1e-12);
}

TEST(GridAt, OffGridInTheFirstInterval) {
    // temp -5: 35 / 140 = 0.25; vds 0.27: 0.27 / 0.9 = 0.3; vgs 0.1: 0.1 / 0.5 = 0.2
    // -40 C: 0.7 * (0.8 * 1 + 0.2 * 2) + 0.3 * (0.8 * 3 + 0.2 * 7) = 0.7 * 1.2 + 0.3 * 3.8 = 1.98
    // 100 C: 0.7 * (0.8 * 6 + 0.2 * 8) + 0.3 * (0.8 * 9 + 0.2 * 17) = 0.7 * 6.4 + 0.3 * 10.6 = 7.66
    // 0.75 * 1.98 + 0.25 * 7.66 = 3.4
    EXPECT_NEAR(id_table().at({-5, 0.27, 0.1}), 3.4, 1e-12);
}

TEST(GridAt, TopEndOfEachAxisIsInside) {
    Grid id = id_table();
    // temp 100, so only the 100 C sum above: 29.10
    EXPECT_NEAR(id.at({100, 1.17, 1.54}), 29.10, 1e-12);
    // vds 1.8: 0.25 * (0.2 * 11 + 0.8 * 30) + 0.75 * (0.2 * 20 + 0.8 * 41) = 0.25 * 26.2 + 0.75 * 36.8 = 34.15
    EXPECT_NEAR(id.at({65, 1.8, 1.54}), 34.15, 1e-12);
    // vgs 1.8: 0.25 * (0.7 * 15 + 0.3 * 30) + 0.75 * (0.7 * 28 + 0.3 * 41) = 0.25 * 19.5 + 0.75 * 31.9 = 28.8
    EXPECT_NEAR(id.at({65, 1.17, 1.8}), 28.8, 1e-12);
    EXPECT_EQ(id.at({100, 1.8, 1.8}), 41);
}

TEST(GridAt, GridPointsAreExact) {
    Grid id = id_table();
    EXPECT_EQ(id.at({-40, 0, 0}), 1);
    EXPECT_EQ(id.at({100, 0.9, 0.5}), 17);
    EXPECT_EQ(id.at({-40, 1.8, 0.5}), 11);
}

// One and two axes
TEST(GridAt, OneAxis) {
    Grid vth = device_grid(case_path("lookup_device.json"), "tt", "vth_v");
    // temp 45.25: (45.25 - 27) / 73 = 0.25; 0.75 * 0.47 + 0.25 * 0.43 = 0.46
    EXPECT_NEAR(vth.at({45.25}), 0.46, 1e-12);
    EXPECT_EQ(vth.at({100}), 0.43);
    EXPECT_EQ(vth.at({27}), 0.47);
}

TEST(GridAt, TwoAxes) {
    Grid cgg = grid_from_json(two_axis_table(), "cgg");
    // vds 0.45: 0.45 / 1.8 = 0.25; vgs 1.08: (1.08 - 0.9) / 0.9 = 0.2
    // 0.75 * (0.8 * 0.8 + 0.2 * 1.4) + 0.25 * (0.8 * 0.7 + 0.2 * 1.1) = 0.75 * 0.92 + 0.25 * 0.78 = 0.885
    EXPECT_NEAR(cgg.at({0.45, 1.08}), 0.885, 1e-12);
    EXPECT_EQ(cgg.at({1.8, 1.8}), 1.1);
}

// Outside the axes
TEST(GridAt, JustPastEitherEndFails) {
    Grid id = id_table();
    const double up = std::numeric_limits<double>::infinity();
    struct Case {
        std::vector<double> point;
        std::string axis;
    };
    std::vector<Case> cases = {
        {{std::nextafter(-40.0, -up), 0.9, 0.5}, "temp_c"}, {{std::nextafter(100.0, up), 0.9, 0.5}, "temp_c"},
        {{27, std::nextafter(0.0, -up), 0.5}, "vds_v"},      {{27, std::nextafter(1.8, up), 0.5}, "vds_v"},
        {{27, 0.9, std::nextafter(0.0, -up)}, "vgs_v"},      {{27, 0.9, std::nextafter(1.8, up)}, "vgs_v"},
    };
    for (const auto& item : cases) {
        std::string message = failure([&] { id.at(item.point); });
        EXPECT_TRUE(mentions(message, item.axis + " = ")) << message;
        EXPECT_TRUE(mentions(message, "outside")) << message;
    }
    EXPECT_TRUE(mentions(failure([&] { id.at({27, 0.9, 1.9}); }), "vgs_v = 1.9 is outside the axis range [0, 1.8]"));
}

TEST(GridAt, WrongPointCountFails) {
    Grid id = id_table();
    EXPECT_TRUE(mentions(failure([&] { id.at({27, 0.9}); }), "2 coordinates given for 3 axes"));
    EXPECT_THROW(id.at({27, 0.9, 0.5, 1}), Error);
}

// Malformed tables
TEST(GridFromJson, AxisNotStrictlyIncreasingFails) {
    json table = two_axis_table();
    table["vgs_v"] = {0, 0.9, 0.9};
    EXPECT_TRUE(mentions(failure([&] { grid_from_json(table, "cgg"); }), "axis vgs_v is not strictly increasing"));
    table["vgs_v"] = {1.8, 0.9, 0};
    EXPECT_TRUE(mentions(failure([&] { grid_from_json(table, "cgg"); }), "axis vgs_v"));
    table = two_axis_table();
    table["vds_v"] = {0};
    table["values"] = {{0.5, 0.8, 1.4}};
    EXPECT_TRUE(mentions(failure([&] { grid_from_json(table, "cgg"); }), "axis vds_v needs at least two points, not 1"));
}

TEST(GridFromJson, WrongShapeFails) {
    json table = two_axis_table();
    table["values"][1] = {0.6, 0.7};
    std::string message = failure([&] { grid_from_json(table, "cgg file"); });
    EXPECT_TRUE(mentions(message, "cgg file")) << message;
    EXPECT_TRUE(mentions(message, "values[1] has 2 entries along axis vgs_v")) << message;

    table = two_axis_table();
    table["values"].push_back({0.1, 0.2, 0.3});
    EXPECT_TRUE(mentions(failure([&] { grid_from_json(table, "cgg"); }), "axis vds_v"));
    table = two_axis_table();
    table["values"] = {0.5, 0.8};
    EXPECT_TRUE(mentions(failure([&] { grid_from_json(table, "cgg"); }), "axis vgs_v"));
}

TEST(GridFromJson, NonFiniteValueFails) {
    json table = two_axis_table();
    table["values"][0][2] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_TRUE(mentions(failure([&] { grid_from_json(table, "cgg"); }), "value at [0][2] is not finite"));
    table["values"][0][2] = std::numeric_limits<double>::infinity();
    EXPECT_TRUE(mentions(failure([&] { grid_from_json(table, "cgg"); }), "value at [0][2] is not finite"));
}

// Device files
TEST(DeviceGrid, BadFilesNameTheFile) {
    struct Case {
        std::string file, corner, quantity;
    };
    std::vector<Case> cases = {
        {"lookup_absent.json", "tt", "id_ua"},  {"lookup_truncated.json", "tt", "id_ua"}, {"lookup_garbled.json", "tt", "id_ua"},
        {"lookup_device.json", "ff", "id_ua"},  {"lookup_device.json", "tt", "idsat_ua"},
    };
    for (const auto& item : cases) {
        std::string message = failure([&] { device_grid(case_path(item.file), item.corner, item.quantity); });
        EXPECT_TRUE(mentions(message, item.file)) << message;
    }
    EXPECT_TRUE(mentions(failure([&] { device_grid(case_path("lookup_garbled.json"), "tt", "id_ua"); }), "value at [1][0] is a string"));
    EXPECT_TRUE(mentions(failure([&] { device_grid(case_path("lookup_device.json"), "ff", "id_ua"); }), "no corner ff"));
    EXPECT_TRUE(mentions(failure([&] { device_grid(case_path("lookup_device.json"), "tt", "idsat_ua"); }), "has no idsat_ua"));
}

}  // namespace
}  // namespace etch
