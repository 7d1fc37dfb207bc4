// Spatial correlation model tests
#include "helpers.hpp"
#include "liberty.hpp"
#include "sensitivity.hpp"

#include <cmath>
#include <unistd.h>

#include <gtest/gtest.h>

namespace etch {
namespace {

// Three gates at unequal distances: 0.3 um, 0.8 um and sqrt(0.73) = 0.8544 um apart
std::vector<GatePosition> three_gates() { return {{0, 0}, {0.3, 0}, {0, 0.8}}; }

Eigen::VectorXd three_sigmas() {
    Eigen::VectorXd m(3);
    m << 0.01, 0.02, 0.04;
    return m;
}

// Hand values: E01 = exp(-0.3) = 0.740818, E02 = exp(-0.8) = 0.449329, E12 = exp(-0.8544) = 0.425538. With c = m each
// total variance is 2 m^2, so R_ij = E_ij / 2 off the diagonal.
Eigen::MatrixXd hand_correlation() {
    Eigen::MatrixXd R(3, 3);
    R << 1, 0.370409, 0.224664, 0.370409, 1, 0.212769, 0.224664, 0.212769, 1;
    return R;
}

TEST(SpatialCovariance, ThreeGatesByHand) {
    Eigen::MatrixXd covariance = delvto_covariance(three_gates(), 1.0, three_sigmas(), 1.0, 1.0);
    EXPECT_NEAR(covariance(0, 0), 2e-4, 1e-12);
    EXPECT_NEAR(covariance(2, 2), 3.2e-3, 1e-12);
    EXPECT_NEAR(covariance(0, 1), 0.01 * 0.02 * 0.740818, 1e-9);
    EXPECT_NEAR(covariance(1, 2), 0.02 * 0.04 * 0.425538, 1e-9);

    Eigen::VectorXd total;
    Eigen::MatrixXd R = correlation_matrix(covariance, total);
    EXPECT_NEAR(total[1], std::sqrt(2.0) * 0.02, 1e-12);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) EXPECT_NEAR(R(i, j), hand_correlation()(i, j), 1e-6) << i << " " << j;

    // 1 + 4 + 0.25 - 4 (0.370409) + (0.224664) - 2 (0.212769) = 3.567490
    Eigen::VectorXd s(3);
    s << 1, -2, 0.5;
    EXPECT_NEAR(quadratic_sigma(s, R), std::sqrt(3.567490), 1e-6);
}

TEST(SpatialCovariance, BothDeviceOrders) {
    // The same gates listed as 2, 0, 1 give the same matrix with rows and columns permuted
    std::vector<GatePosition> gates = three_gates();
    std::vector<GatePosition> reordered = {gates[2], gates[0], gates[1]};
    Eigen::VectorXd m = three_sigmas(), m_reordered(3);
    m_reordered << m[2], m[0], m[1];
    Eigen::VectorXd total;
    Eigen::MatrixXd R = correlation_matrix(delvto_covariance(reordered, 1.0, m_reordered, 1.0, 1.0), total);
    std::vector<int> was = {2, 0, 1};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) EXPECT_NEAR(R(i, j), hand_correlation()(was[i], was[j]), 1e-6) << i << " " << j;
    EXPECT_NEAR(R(0, 1), 0.224664, 1e-6);
    EXPECT_NEAR(R(1, 2), 0.370409, 1e-6);
}

TEST(SpatialCovariance, UnitsAgree) {
    std::vector<GatePosition> in_nm = {{0, 0}, {300, 0}, {0, 800}};
    Eigen::MatrixXd from_um = delvto_covariance(three_gates(), length_unit_um("um"), three_sigmas(), 1.0, 1.0);
    Eigen::MatrixXd from_nm = delvto_covariance(in_nm, length_unit_um("nm"), three_sigmas(), 1.0, 1.0);
    EXPECT_LT((from_um - from_nm).cwiseAbs().maxCoeff(), 1e-15);
    EXPECT_TRUE(mentions(failure([] { length_unit_um("mm"); }), "'mm'"));
    EXPECT_TRUE(mentions(failure([] { length_unit_um(""); }), "neither nm nor um"));
}

TEST(SpatialCovariance, ShortLambdaGivesIdentity) {
    Eigen::VectorXd total;
    Eigen::MatrixXd R = correlation_matrix(delvto_covariance(three_gates(), 1.0, three_sigmas(), 1.0, 1e-6), total);
    EXPECT_LT((R - Eigen::MatrixXd::Identity(3, 3)).cwiseAbs().maxCoeff(), 1e-15);

    // The kit profile (ratio 0) is the identity whatever the distances
    R = correlation_matrix(delvto_covariance(three_gates(), 1.0, three_sigmas(), 0.0, 0.0), total);
    EXPECT_EQ(R, Eigen::MatrixXd::Identity(3, 3));
    EXPECT_NEAR(total[2], 0.04, 1e-15);
}

TEST(SpatialCovariance, BadInputsFail) {
    Eigen::VectorXd m = three_sigmas();
    EXPECT_TRUE(mentions(failure([&] { delvto_covariance(three_gates(), 1.0, m, 1.0, 0.0); }), "positive lambda"));
    EXPECT_TRUE(mentions(failure([&] { delvto_covariance({{0, 0}, {1, 1}}, 1.0, m, 1.0, 1.0); }), "2 positions for 3 devices"));
    EXPECT_TRUE(mentions(failure([&] { delvto_covariance(three_gates(), 1.0, m, -1.0, 1.0); }), "not a ratio"));
    Eigen::VectorXd zero = m;
    zero[1] = 0;
    EXPECT_TRUE(mentions(failure([&] { delvto_covariance(three_gates(), 1.0, zero, 1.0, 1.0); }), "device 1"));
    Eigen::MatrixXd empty_row = Eigen::MatrixXd::Zero(2, 2);
    empty_row(0, 0) = 1;
    Eigen::VectorXd total;
    EXPECT_TRUE(mentions(failure([&] { correlation_matrix(empty_row, total); }), "variable 1"));
}

// Placement file reader
struct Scratch {
    fs::path folder = fs::temp_directory_path() / ("etch_spatial_" + std::to_string(::getpid()));
    ~Scratch() { fs::remove_all(folder); }
};

TEST(PlacementPositions, ReadsInOrderAndFails) {
    Scratch scratch;
    fs::path path = scratch.folder / "placement.json";
    write_atomic(path, R"({"unit": "nm", "devices": [{"name": "X0", "x": 100, "y": 200}, {"name": "X1", "x": 300, "y": 50}]})");
    double unit_um = 0;
    auto positions = placement_positions(path, {"X1", "X0"}, unit_um);
    EXPECT_EQ(unit_um, 1e-3);
    EXPECT_EQ(positions[0].x, 300);
    EXPECT_EQ(positions[1].y, 200);

    EXPECT_TRUE(mentions(failure([&] { placement_positions(path, {"X0", "X2"}, unit_um); }), "no gate centre for X2"));
    EXPECT_TRUE(mentions(failure([&] { placement_positions(scratch.folder / "none.json", {"X0"}, unit_um); }), "none.json"));
    write_atomic(path, R"({"unit": "nm", "devices": [{"name": "X0", "x": 100}]})");
    EXPECT_TRUE(mentions(failure([&] { placement_positions(path, {"X0"}, unit_um); }), "garbled"));
    write_atomic(path, R"({"unit": "nm", "devices": [)");
    EXPECT_THROW(placement_positions(path, {"X0"}, unit_um), Error);
}

// The made-up inverter with a study of c/m = 1 and lambda = 1 um, its two gates 1 um apart
Context study_context(const Scratch& scratch) {
    Context context;
    context.build = scratch.folder;
    context.scope.cells = {"nokit_cell"};
    context.scope.corners = {"tt"};
    context.profile.name = "kit_mismatch";
    Profile study;
    study.name = "nokit_study";
    study.study = true;
    study.correlated_ratio = 1;
    study.lambda_um = 1;
    context.study_profiles = {study};
    context.kit = case_kit();
    write_nokit_inverter(context.build / "netlists" / "nokit_cell.spice");
    write_atomic(context.placement_path("nokit_cell"),
                 R"({"unit": "um", "devices": [{"name": "X0", "x": 1.0, "y": 0.5}, {"name": "X1", "x": 1.0, "y": 1.5}]})");
    return context;
}

// The study's sigma at one point against a hand calculation, through the sigma stage
TEST(SigmaStage, StudyProfileByHand) {
    Scratch scratch;
    Context context = study_context(scratch);
    // X0 slows by 3 ps and X1 speeds up by 2 ps per sigma of |Vth|; the pfet's step lowers delvto
    write_atomic(context.corner_dir("nokit_cell", "tt") / "sensitivity.json", R"({
        "cell": "nokit_cell", "slew_ns": [0.1, 0.2], "load_pf": [0.01, 0.02],
        "classes": [{"name": "X0", "devices": ["X0"], "delvto_step_v": 0.05},
                    {"name": "X1", "devices": ["X1"], "delvto_step_v": -0.02}],
        "arcs": [{"from": "A", "to": "Y", "edges": {"fall": {
            "delay_slope_ns": [[[0.003, -0.002], [0.003, -0.002]], [[0.003, -0.002], [0.003, -0.002]]],
            "transition_slope_ns": [[[0.001, 0.001], [0.001, 0.001]], [[0.001, 0.001], [0.001, 0.001]]]}}}]})");
    stage_sigma(context);

    // Kit profile: sqrt(3^2 + 2^2) = 3.605551 ps
    json kit = read_json(context.corner_dir("nokit_cell", "tt") / "sigma.json");
    EXPECT_NEAR(kit["arcs"][0]["edges"]["fall"]["delay_sigma_ns"][1][1].get<double>(), 3.605551e-3, 1e-9);

    // Study: per volt of delvto the slopes are 0.06 and 0.1 ns/V with total sigmas 0.05 sqrt 2 and 0.02 sqrt 2, so
    // s = (4.242641, 2.828427) ps and R01 = exp(-1) / 2 = 0.183940, giving 18 + 8 + 2 (12)(0.183940) = 30.414553 ps^2
    fs::path study_file = context.build / "study" / "nokit_study" / "cells" / "nokit_cell" / "tt" / "sigma.json";
    json spatial = read_json(study_file);
    EXPECT_NEAR(spatial["arcs"][0]["edges"]["fall"]["delay_sigma_ns"][0][1].get<double>(), std::sqrt(30.414553) * 1e-3, 1e-9);
    EXPECT_NEAR(spatial["covariance_v2"][0][1].get<double>(), 0.05 * 0.02 * std::exp(-1.0), 1e-12);

    // A study without placement fails naming the file
    fs::remove(context.placement_path("nokit_cell"));
    EXPECT_TRUE(mentions(failure([&] { stage_sigma(context); }), "placement.json"));
}

// Card parameters of one device are entries of their own: the kit sigma sums their squares, the device's share sums
// their shares, and the study correlates only the delvto draws
TEST(SigmaStage, CardEntriesByHand) {
    Scratch scratch;
    Context context = study_context(scratch);
    // X0 by delvto (3 ps per sigma); X1 by two card parameters (2 ps and 1 ps per sigma), toxe's step in metres
    write_atomic(context.corner_dir("nokit_cell", "tt") / "sensitivity.json", R"({
        "cell": "nokit_cell", "slew_ns": [0.1, 0.2], "load_pf": [0.01, 0.02],
        "classes": [{"name": "X0", "class": "X0", "variable": "delvto", "devices": ["X0"], "step": 0.05, "delvto_step_v": 0.05},
                    {"name": "X1:vth0", "class": "X1", "variable": "vth0", "devices": ["X1"], "step": 0.014},
                    {"name": "X1:toxe", "class": "X1", "variable": "toxe", "devices": ["X1"], "step": 6.1e-11}],
        "arcs": [{"from": "A", "to": "Y", "edges": {"fall": {
            "delay_slope_ns": [[[0.003, 0.002, -0.001], [0.003, 0.002, -0.001]], [[0.003, 0.002, -0.001], [0.003, 0.002, -0.001]]],
            "transition_slope_ns": [[[0.001, 0.001, 0.001], [0.001, 0.001, 0.001]], [[0.001, 0.001, 0.001], [0.001, 0.001, 0.001]]]}}}]})");
    stage_sigma(context);

    // Kit profile: sqrt(9 + 4 + 1) = 3.741657 ps; X1 holds 5/14 of the variance, X0 9/14
    json kit = read_json(context.corner_dir("nokit_cell", "tt") / "sigma.json");
    const json& fall = kit["arcs"][0]["edges"]["fall"];
    EXPECT_NEAR(fall["delay_sigma_ns"][0][1].get<double>(), std::sqrt(14.0) * 1e-3, 1e-9);
    EXPECT_NEAR(fall["delay_shares"]["X1"][1][0].get<double>(), 5.0 / 14, 1e-9);
    EXPECT_NEAR(fall["delay_shares"]["X0"][1][0].get<double>(), 9.0 / 14, 1e-9);
    EXPECT_EQ(fall["delay_top_device"], "X0");
    EXPECT_EQ(kit["devices"], json({"X0", "X1:vth0", "X1:toxe"}));
    ASSERT_EQ(kit["drawn_devices"].size(), 2u);
    EXPECT_EQ(kit["drawn_devices"][1]["variables"], json({"vth0", "toxe"}));

    // Study: the card entries keep their own variance and no correlation, so only X0's delvto gains its correlated
    // part: (3 sqrt 2)^2 + 4 + 1 = 23 ps^2
    json spatial = read_json(context.build / "study" / "nokit_study" / "cells" / "nokit_cell" / "tt" / "sigma.json");
    EXPECT_NEAR(spatial["arcs"][0]["edges"]["fall"]["delay_sigma_ns"][0][0].get<double>(), std::sqrt(23.0) * 1e-3, 1e-9);
    EXPECT_NEAR(spatial["covariance_v2"][0][1].get<double>(), 0.0, 1e-18);
    EXPECT_NEAR(spatial["covariance_v2"][1][1].get<double>(), 0.014 * 0.014, 1e-12);
}

// A study profile's files stay under build/study, apart from the libraries
TEST(StudyPaths, NeverInTheLibrary) {
    Context context;
    Profile kit, study;
    kit.name = "kit_mismatch";
    study.name = "spatial_study";
    study.study = true;
    EXPECT_EQ(context.sigma_path(kit, "lpflow_isobufsrc_1", "tt"), fs::path("build/cells/lpflow_isobufsrc_1/tt/sigma.json"));
    EXPECT_EQ(context.sigma_path(study, "lpflow_isobufsrc_1", "tt"),
              fs::path("build/study/spatial_study/cells/lpflow_isobufsrc_1/tt/sigma.json"));
    EXPECT_EQ(study_liberty_path(context, study, "lpflow_isobufsrc_1", "tt"), fs::path("build/study/spatial_study/tt/lpflow_isobufsrc_1.lib"));
}

}  // namespace
}  // namespace etch
