// Variation model tests
#include "helpers.hpp"
#include "sensitivity.hpp"

#include <cmath>
#include <unistd.h>

#include <gtest/gtest.h>

namespace etch {
namespace {

Eigen::VectorXd vector2(double a, double b) {
    Eigen::VectorXd v(2);
    v << a, b;
    return v;
}

Eigen::MatrixXd correlated() {
    Eigen::MatrixXd R(2, 2);
    R << 1, 0.5, 0.5, 1;
    return R;
}

Device nfet(const std::string& name, const std::string& drain, const std::string& gate, const std::string& source,
            double w_um) {
    return {name, drain, gate, source, "VNB", "sky130_fd_pr__nfet_01v8", w_um, 0.15};
}

// Quadratic form
TEST(QuadraticSigma, Independent) {
    EXPECT_DOUBLE_EQ(quadratic_sigma(vector2(3, 4), Eigen::MatrixXd::Identity(2, 2)), 5.0);
}

TEST(QuadraticSigma, CorrelatedAndInverse) {
    EXPECT_DOUBLE_EQ(quadratic_sigma(vector2(1, 2), correlated()), std::sqrt(7.0));

    // Take the inverse, which gives 4/3 + 16/3 - 8/3 = 4, so a swapped matrix shows
    Eigen::MatrixXd inverse = correlated().inverse();
    EXPECT_NEAR(quadratic_sigma(vector2(1, 2), inverse), 2.0, 1e-12);
}

TEST(QuadraticSigma, BadMatrixThrows) {
    EXPECT_THROW(quadratic_sigma(vector2(1, 2), Eigen::MatrixXd::Identity(3, 3)), Error);
    EXPECT_THROW(quadratic_sigma(vector2(1, 2), Eigen::MatrixXd::Identity(2, 3)), Error);
    Eigen::MatrixXd skew(2, 2);
    skew << 1, 0.5, 0.2, 1;
    EXPECT_THROW(quadratic_sigma(vector2(1, 2), skew), Error);
}

// Variance shares
TEST(Contributions, IndependentShares) {
    Eigen::VectorXd share = contributions(vector2(3, 4), Eigen::MatrixXd::Identity(2, 2));
    EXPECT_NEAR(share.sum(), 1.0, 1e-12);
    EXPECT_NEAR(share[0], 9.0 / 25, 1e-12);
    EXPECT_NEAR(share[1], 16.0 / 25, 1e-12);
}

TEST(Contributions, CorrelatedSumToOne) {
    EXPECT_NEAR(contributions(vector2(1, 2), correlated()).sum(), 1.0, 1e-12);
}

TEST(Largest, Index) {
    EXPECT_EQ(largest(vector2(1, 2)), 1u);
    EXPECT_EQ(largest(vector2(2, 1)), 0u);
    Eigen::VectorXd tie(3);
    tie << 1, 3, 3;
    EXPECT_EQ(largest(tie), 1u);
    EXPECT_THROW(largest(Eigen::VectorXd()), Error);
}

// Finger classes
TEST(DeviceClasses, FingersGroup) {
    Netlist netlist;
    netlist.devices = {nfet("X0", "X", "A", "VGND", 0.65), nfet("X3", "VGND", "A", "X", 0.65)};
    auto classes = device_classes(netlist);
    ASSERT_EQ(classes.size(), 1u);
    EXPECT_EQ(classes[0].name, "X0");
    EXPECT_EQ(classes[0].devices, (std::vector<std::string>{"X0", "X3"}));
    EXPECT_EQ(classes[0].size.w_um, 0.65);
}

TEST(DeviceClasses, WidthOrGateSeparate) {
    Netlist width;
    width.devices = {nfet("X0", "X", "A", "VGND", 0.65), nfet("X1", "X", "A", "VGND", 0.42)};
    EXPECT_EQ(device_classes(width).size(), 2u);

    Netlist gate;
    gate.devices = {nfet("X0", "X", "A", "VGND", 0.65), nfet("X1", "X", "SLEEP", "VGND", 0.65)};
    EXPECT_EQ(device_classes(gate).size(), 2u);
}

}  // namespace
}  // namespace etch

namespace etch {
namespace {

// A missing or garbled sensitivity file stops the sigma stage
TEST(SigmaStage, MissingOrGarbledSensitivityFails) {
    Context context;
    context.build = fs::temp_directory_path() / ("etch_sigma_stage_" + std::to_string(::getpid()));
    context.scope.cells = {"nokit_cell"};
    context.scope.corners = {"tt"};
    context.profile.name = "kit_mismatch";
    context.kit = case_kit();
    write_nokit_inverter(context.build / "netlists" / "nokit_cell.spice");
    EXPECT_TRUE(mentions(failure([&] { stage_sigma(context); }), "sensitivity.json"));

    write_atomic(context.corner_dir("nokit_cell", "tt") / "sensitivity.json", "{\"cell\": \"nokit_cell\", \"classes\": [");
    EXPECT_THROW(stage_sigma(context), Error);

    write_atomic(context.corner_dir("nokit_cell", "tt") / "sensitivity.json", "{\"cell\": \"nokit_cell\", \"arcs\": []}");
    try {
        stage_sigma(context);
        ADD_FAILURE() << "a sensitivity file without classes passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("garbled"), std::string::npos) << error.what();
    }
    fs::remove_all(context.build);
}

}  // namespace
}  // namespace etch

namespace etch {
namespace {

// Fingers of one drawn device summed, wherever they stand in the instance order
TEST(DrawnShares, FingersSummedAcrossAClassBoundary) {
    // X0 and X1 are fingers of one device, X2 another device, X3 a further finger of the first
    Netlist netlist;
    netlist.devices = {nfet("X0", "Y", "A", "VGND", 0.65), nfet("X1", "VGND", "A", "Y", 0.65), nfet("X2", "Y", "B", "VGND", 0.65),
                       nfet("X3", "Y", "A", "VGND", 0.65)};
    auto classes = device_classes(netlist);
    ASSERT_EQ(classes.size(), 2u);
    EXPECT_EQ(classes[0].devices, (std::vector<std::string>{"X0", "X1", "X3"}));

    std::vector<size_t> drawn_of = {0, 0, 1, 0};
    Eigen::VectorXd instance_shares(4);
    instance_shares << 0.1, 0.2, 0.3, 0.4;
    auto shares = drawn_shares(instance_shares, drawn_of, 2);
    EXPECT_NEAR(shares[0], 0.7, 1e-12);
    EXPECT_NEAR(shares[1], 0.3, 1e-12);

    // Three fingers of one slope each take a third of their device's variance
    Eigen::VectorXd s(4);
    s << 2, 2, 1, 2;
    auto by_device = drawn_shares(contributions(s, Eigen::MatrixXd::Identity(4, 4)), drawn_of, 2);
    EXPECT_NEAR(by_device[0], 12.0 / 13, 1e-12);
    EXPECT_NEAR(by_device[1], 1.0 / 13, 1e-12);
}

TEST(DrawnShares, GarbledInputsFail) {
    Eigen::VectorXd two(2);
    two << 0.5, 0.5;
    EXPECT_THROW(drawn_shares(two, {0, 0, 1}, 2), Error);
    EXPECT_THROW(drawn_shares(two, {0, 2}, 2), Error);
    two[1] = std::nan("");
    EXPECT_THROW(drawn_shares(two, {0, 1}, 2), Error);
}

// Unequal shares in both orders
TEST(RankShares, GreatestFirstEitherWay) {
    EXPECT_EQ(rank_shares({0.2, 0.7, 0.1}), (std::vector<size_t>{1, 0, 2}));
    EXPECT_EQ(rank_shares({0.7, 0.2, 0.1}), (std::vector<size_t>{0, 1, 2}));
    EXPECT_EQ(rank_shares({0.1, 0.2, 0.7}), (std::vector<size_t>{2, 1, 0}));
    EXPECT_EQ(rank_shares({0.5, 0.5}), (std::vector<size_t>{0, 1}));
    EXPECT_THROW(rank_shares({0.5, std::nan("")}), Error);
}

}  // namespace
}  // namespace etch
