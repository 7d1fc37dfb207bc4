// Explain tests
#include "explain.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <unistd.h>

namespace etch {
namespace {

json nldm() { return read_json(case_path("explain_nldm.json")); }
json sigma() { return read_json(case_path("explain_sigma.json")); }

ExplainRequest request(double slew, double load, const std::string& edge = "rise") {
    ExplainRequest out;
    out.pin = "A";
    out.output = "X";
    out.edge = edge;
    out.slew = slew;
    out.load = load;
    return out;
}

// Grid point
TEST(Explain, GridPointReadsTheTables) {
    Explanation out = explain(nldm(), sigma(), request(0.2, 0.05));
    EXPECT_TRUE(out.on_grid);
    EXPECT_DOUBLE_EQ(out.delay, 0.25);
    EXPECT_DOUBLE_EQ(out.transition, 0.19);
    EXPECT_DOUBLE_EQ(out.delay_sigma, 0.0095);
    EXPECT_DOUBLE_EQ(out.transition_sigma, 0.0049);
    ASSERT_EQ(out.delay_devices.size(), 2u);
    EXPECT_EQ(out.delay_devices[0].name, "X3");
    EXPECT_NEAR(out.delay_devices[0].share, 0.6, 1e-12);
    EXPECT_EQ(out.delay_devices[0].fingers, 2u);
    EXPECT_EQ(out.delay_devices[0].role, "SLEEP pull-down");
    EXPECT_EQ(out.transition_devices[0].name, "X0");
    EXPECT_NEAR(out.transition_devices[0].share, 0.55, 1e-12);
}

// Unequal shares in both orders
TEST(Explain, RanksTheGreaterShareFirstEitherWay) {
    Explanation first = explain(nldm(), sigma(), request(0.1, 0.01));
    EXPECT_EQ(first.delay_devices[0].name, "X0");
    EXPECT_NEAR(first.delay_devices[0].share, 0.8, 1e-12);
    Explanation last = explain(nldm(), sigma(), request(0.4, 0.05));
    EXPECT_EQ(last.delay_devices[0].name, "X3");
    EXPECT_NEAR(last.delay_devices[0].share, 0.7, 1e-12);
}

// Off the grid in both axes, in the last interval of each
TEST(Explain, BetweenGridPointsMatchesAHandInterpolation) {
    // Slew 0.35 ns is 0.75 of the way from 0.2 to 0.4; load 0.03 pF is 1/3 of the way from 0.02 to 0.05.
    // Delay: 0.16 + 0.09 / 3 = 0.19 and 0.22 + 0.11 / 3 = 0.256667, then 0.19 + 0.75 * 0.066667 = 0.24.
    // Transition: 0.10 + 0.09 / 3 = 0.13 and 0.13 + 0.11 / 3 = 0.166667, then 0.13 + 0.75 * 0.036667 = 0.1575.
    // Delay sigma: 0.006 + 0.0035 / 3 = 0.0071667 and 0.0078 + 0.0042 / 3 = 0.0092, then 0.0086917.
    // Transition sigma: 0.003 + 0.0019 / 3 = 0.0036333 and 0.0039 + 0.0022 / 3 = 0.0046333, then 0.0043833.
    Explanation out = explain(nldm(), sigma(), request(0.35, 0.03));
    EXPECT_FALSE(out.on_grid);
    EXPECT_NEAR(out.delay, 0.24, 1e-12);
    EXPECT_NEAR(out.transition, 0.1575, 1e-12);
    EXPECT_NEAR(out.delay_sigma, 0.0086916667, 1e-10);
    EXPECT_NEAR(out.transition_sigma, 0.0043833333, 1e-10);

    // X0's delay variance at the four corners, share times sigma squared: 2.34e-5, 3.61e-5 (load 0.05), 3.042e-5
    // (slew 0.4), 4.32e-5; bilinear 3.29183e-5. X3's: 1.26e-5, 5.415e-5, 3.042e-5, 1.008e-4; bilinear 4.70225e-5.
    // X0's share is 3.29183 / (3.29183 + 4.70225) = 0.411784, so X3 ranks first.
    ASSERT_EQ(out.delay_devices.size(), 2u);
    EXPECT_EQ(out.delay_devices[0].name, "X3");
    EXPECT_NEAR(out.delay_devices[1].share, 0.4117837, 1e-6);
    EXPECT_NEAR(out.delay_devices[0].share + out.delay_devices[1].share, 1, 1e-12);
}

// Library units
TEST(Explain, ScalesToTheLibraryUnits) {
    ExplainRequest in = request(350, 30);
    in.time_scale = 1000;  // ps
    in.cap_scale = 1000;   // fF
    Explanation out = explain(nldm(), sigma(), in);
    EXPECT_NEAR(out.delay, 240, 1e-9);
    EXPECT_NEAR(out.delay_sigma, 8.6916667, 1e-6);
}

// Just outside the grid
TEST(Explain, PointJustOutsideTheGridFails) {
    EXPECT_TRUE(mentions(failure([] { explain(nldm(), sigma(), request(0.4000001, 0.02)); }), "slew"));
    EXPECT_TRUE(mentions(failure([] { explain(nldm(), sigma(), request(0.2, 0.0099999)); }), "load"));
    EXPECT_TRUE(mentions(failure([] { explain(nldm(), sigma(), request(0.0999999, 0.02)); }), "slew"));
}

// Bad requests
TEST(Explain, UnknownArcOrEdgeFails) {
    ExplainRequest wrong_pin = request(0.2, 0.02);
    wrong_pin.pin = "SLEEP";
    EXPECT_TRUE(mentions(failure([&] { explain(nldm(), sigma(), wrong_pin); }), "arcs: A to X"));
    EXPECT_TRUE(mentions(failure([] { explain(nldm(), sigma(), request(0.2, 0.02, "up")); }), "neither rise nor fall"));
}

// Missing and garbled sigma files
TEST(Explain, MissingOrGarbledSigmaFails) {
    fs::path folder = fs::temp_directory_path() / ("etch_explain_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    fs::copy_file(case_path("explain_nldm.json"), folder / "nldm.json", fs::copy_options::overwrite_existing);
    std::string message = failure([&] { explain_folder(folder, request(0.2, 0.02)); });
    EXPECT_TRUE(mentions(message, "sigma.json not found")) << message;
    write_atomic(folder / "sigma.json", "{\"cell\": \"sky130_fd_sc_hd__lpflow_isobufsrc_1\", \"arcs\": [");
    message = failure([&] { explain_folder(folder, request(0.2, 0.02)); });
    EXPECT_TRUE(mentions(message, "sigma.json: not valid JSON")) << message;
    fs::copy_file(case_path("explain_sigma.json"), folder / "sigma.json", fs::copy_options::overwrite_existing);
    EXPECT_NEAR(explain_folder(folder, request(0.2, 0.02)).delay, 0.16, 1e-12);
    fs::remove_all(folder);

    json no_shares = sigma();
    no_shares["arcs"][0]["edges"]["rise"].erase("delay_shares");
    EXPECT_TRUE(mentions(failure([&] { explain(nldm(), no_shares, request(0.2, 0.02)); }), "garbled"));

    json short_row = sigma();
    short_row["arcs"][0]["edges"]["rise"]["delay_sigma_ns"][1].erase(2);
    EXPECT_TRUE(mentions(failure([&] { explain(nldm(), short_row, request(0.2, 0.02)); }), "a row holds 2 values"));

    json stranger = sigma();
    stranger["arcs"][0]["edges"]["rise"]["delay_shares"]["X9"] = stranger["arcs"][0]["edges"]["rise"]["delay_shares"]["X0"];
    EXPECT_TRUE(mentions(failure([&] { explain(nldm(), stranger, request(0.2, 0.02)); }), "drawn_devices lacks"));

    json out_of_range = sigma();
    out_of_range["arcs"][0]["edges"]["rise"]["delay_shares"]["X0"][0][0] = 1.5;
    EXPECT_TRUE(mentions(failure([&] { explain(nldm(), out_of_range, request(0.2, 0.02)); }), "outside 0 to 1"));

    json other_grid = sigma();
    other_grid["load_pf"][2] = 0.06;
    EXPECT_TRUE(mentions(failure([&] { explain(nldm(), other_grid, request(0.2, 0.02)); }), "different grids"));
}

}  // namespace
}  // namespace etch
