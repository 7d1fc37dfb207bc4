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

// Missing and garbled files of a cell's folders
TEST(Explain, MissingOrGarbledSigmaFails) {
    fs::path cell = fs::temp_directory_path() / ("etch_explain_" + std::to_string(::getpid()));
    fs::path folder = cell / "tt";
    fs::create_directories(folder);
    fs::copy_file(case_path("explain_nldm.json"), folder / "nldm.json", fs::copy_options::overwrite_existing);
    std::string message = failure([&] { explain_folder(folder, request(0.2, 0.02)); });
    EXPECT_TRUE(mentions(message, "sigma.json not found")) << message;
    write_atomic(folder / "sigma.json", "{\"cell\": \"sky130_fd_sc_hd__lpflow_isobufsrc_1\", \"arcs\": [");
    write_atomic(folder / "sensitivity.json", read_text(case_path("explain_latch_sensitivity.json")));
    message = failure([&] { explain_folder(folder, request(0.2, 0.02)); });
    EXPECT_TRUE(mentions(message, "arcs.json not found")) << message;
    write_atomic(cell / "arcs.json", read_text(case_path("explain_latch_arcs.json")));
    message = failure([&] { explain_folder(folder, request(0.2, 0.02)); });
    EXPECT_TRUE(mentions(message, "sigma.json: not valid JSON")) << message;
    fs::copy_file(case_path("explain_sigma.json"), folder / "sigma.json", fs::copy_options::overwrite_existing);
    fs::remove(folder / "sensitivity.json");
    message = failure([&] { explain_folder(folder, request(0.2, 0.02)); });
    EXPECT_TRUE(mentions(message, "sensitivity.json not found")) << message;

    // The folder of the latch case reads all four files
    for (const char* file : {"nldm", "sigma", "sensitivity"})
        write_atomic(folder / (std::string(file) + ".json"), read_text(case_path(std::string("explain_latch_") + file + ".json")));
    ExplainRequest enable = request(0.4, 0.05);
    enable.pin = "SLEEP_B";
    enable.output = "Q";
    Explanation out = explain_folder(folder, enable);
    EXPECT_EQ(out.state, "D=1,Q=0 stored");
    EXPECT_EQ(out.delay_devices[0].variable_shares.size(), 2u);
    write_atomic(cell / "arcs.json", "{\"arcs\": [");
    message = failure([&] { explain_folder(folder, enable); });
    EXPECT_TRUE(mentions(message, "arcs.json: not valid JSON")) << message;
    fs::remove_all(cell);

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

// The latch case: SLEEP_B to Q is a rising_edge arc whose states store Q, and X3's model card draws vth0 and toxe
json latch(const std::string& name) { return read_json(case_path("explain_latch_" + name + ".json")); }

Explanation latch_explain(const std::string& pin, const std::string& edge, double slew, double load) {
    ExplainRequest in = request(slew, load, edge);
    in.pin = pin;
    in.output = "Q";
    json arcs = latch("arcs"), sensitivity = latch("sensitivity");
    return explain(latch("nldm"), latch("sigma"), in, &arcs, &sensitivity);
}

// Each edge of the enable arc is taken in the state that serves it
TEST(Explain, LatchEnableArcNamesTheStateThatServesTheEdge) {
    Explanation rise = latch_explain("SLEEP_B", "rise", 0.1, 0.01);
    EXPECT_EQ(rise.timing_type, "rising_edge");
    EXPECT_EQ(rise.state, "D=1,Q=0 stored");
    EXPECT_EQ(latch_explain("SLEEP_B", "fall", 0.1, 0.01).state, "D=0,Q=1 stored");
    std::string text = explanation_text(rise);
    EXPECT_TRUE(mentions(text, "SLEEP_B to Q is a rising_edge arc, and its rise edge is taken in side state D=1,Q=0 stored.\n")) << text;

    // The data arc is combinational and names no state
    Explanation data = latch_explain("D", "rise", 0.1, 0.01);
    EXPECT_EQ(data.timing_type, "combinational");
    EXPECT_TRUE(data.state.empty());
    EXPECT_FALSE(mentions(explanation_text(data), "is a rising_edge arc"));

    // Both states serving one edge, or none, is an error
    json both = latch("arcs");
    both["arcs"][1]["side_states"][0]["sense"] = 1;
    json sensitivity = latch("sensitivity");
    ExplainRequest in = request(0.1, 0.01);
    in.pin = "SLEEP_B";
    in.output = "Q";
    std::string message = failure([&] { explain(latch("nldm"), latch("sigma"), in, &both, &sensitivity); });
    EXPECT_TRUE(mentions(message, "2 side states of arcs.json serve the edge")) << message;
    json none = latch("arcs");
    none["arcs"][1]["side_states"][1]["sense"] = -1;
    message = failure([&] { explain(latch("nldm"), latch("sigma"), in, &none, &sensitivity); });
    EXPECT_TRUE(mentions(message, "0 side states of arcs.json serve the edge")) << message;
}

// A card device's share splits by each parameter's own variance, on and between grid points
TEST(Explain, CardDeviceShareSplitsAmongItsParameters) {
    // At the greatest corner X0's variance is 144 and X3's 81 + 144 (1e-6 ns^2), so X3 takes 225 / 369
    Explanation corner = latch_explain("SLEEP_B", "rise", 0.4, 0.05);
    ASSERT_EQ(corner.delay_devices.size(), 2u);
    EXPECT_EQ(corner.delay_devices[0].name, "X3");
    EXPECT_NEAR(corner.delay_devices[0].share, 225.0 / 369, 1e-12);
    ASSERT_EQ(corner.delay_devices[0].variables, (std::vector<std::string>{"vth0", "toxe"}));
    EXPECT_NEAR(corner.delay_devices[0].variable_shares[0], 81.0 / 369, 1e-12);
    EXPECT_NEAR(corner.delay_devices[0].variable_shares[1], 144.0 / 369, 1e-12);
    EXPECT_TRUE(corner.delay_devices[1].variable_shares.empty());

    // At the greatest slew and least load X0 leads, 16 against 9, and X3's share is toxe alone
    Explanation other = latch_explain("SLEEP_B", "rise", 0.4, 0.01);
    EXPECT_EQ(other.delay_devices[0].name, "X0");
    EXPECT_NEAR(other.delay_devices[1].variable_shares[0], 0, 1e-12);
    EXPECT_NEAR(other.delay_devices[1].variable_shares[1], 9.0 / 25, 1e-12);

    // Half way along both axes the variances are X0 51.25, vth0 33.25 and toxe 54.25, so the total is 138.75
    Explanation middle = latch_explain("SLEEP_B", "rise", 0.25, 0.03);
    EXPECT_NEAR(middle.delay_devices[0].share, 87.5 / 138.75, 1e-12);
    EXPECT_NEAR(middle.delay_devices[0].variable_shares[0], 33.25 / 138.75, 1e-12);
    EXPECT_NEAR(middle.delay_devices[0].variable_shares[1], 54.25 / 138.75, 1e-12);

    // The text gives the split under each table, and the model column makes room for special_nfet_01v8
    std::string text = explanation_text(corner);
    EXPECT_TRUE(mentions(text, "X3's share splits among the parameters its model card draws: vth0 0.2195, toxe 0.3902.\n")) << text;
    EXPECT_TRUE(mentions(text, "sky130_fd_pr__special_nfet_01v8  0.36")) << text;

    // A parameter that sensitivity.json lacks is an error naming the entry
    json short_of_one = latch("sensitivity");
    short_of_one["classes"].erase(2);
    json arcs = latch("arcs");
    ExplainRequest in = request(0.4, 0.05);
    in.pin = "SLEEP_B";
    in.output = "Q";
    std::string message = failure([&] { explain(latch("nldm"), latch("sigma"), in, &arcs, &short_of_one); });
    EXPECT_TRUE(mentions(message, "no entry X3:toxe")) << message;
}

// A combinational cell prints no state line and no split, and keeps its model column
TEST(Explain, CombinationalTextIsUnchanged) {
    std::string text = explanation_text(explain(nldm(), sigma(), request(0.2, 0.05)));
    EXPECT_FALSE(mentions(text, " arc, and its "));
    EXPECT_FALSE(mentions(text, "model card draws"));
    EXPECT_TRUE(mentions(text, "sky130_fd_pr__pfet_01v8_hvt   1 ")) << text;
}

}  // namespace
}  // namespace etch
