// Vth sensitivities of every arc and the variation model
#pragma once

#include "tables.hpp"

#include <Eigen/Dense>

namespace etch {

// Electrically identical devices: same type, size, gate, body and channel nets
struct DeviceClass {
    std::string name;                  // first device of the class
    std::vector<std::string> devices;  // X0, X3
    DeviceSize size;
};
std::vector<DeviceClass> device_classes(const Netlist& netlist);

// One entry of s: a random variable of one device class, stepped by +1 sigma on the class's first device (negate
// delta for -1 sigma); the other fingers reuse its slope. The name is the class (X3) for delvto and the class and
// variable (X3:vth0) for a model parameter.
struct VariationEntry {
    std::string name;
    std::string device_class;
    std::string variable;
    Perturbation step;
};
std::vector<VariationEntry> variation_entries(const Context& context, const Netlist& netlist, const std::string& corner);

// Devices held off through an arc: the switching input reaches neither their gate net nor, through any channel,
// a net that feeds it, and their gate sits at the level that turns them off under the side state
std::vector<std::string> held_off_devices(const Netlist& netlist, const Kit& kit, const Arc& arc, size_t state);

// Share of the arc's slope that a held-off class may have at its check point: its slope over the root sum of
// squares of the stepped classes' slopes, so its share of the variance stays under the square of this
extern const double held_off_limit;
struct HeldOffCheck {
    std::string name;
    double slope = 0;  // per sigma
    double ratio = 0;  // |slope| / root sum of squares of the stepped slopes
    bool passes = false;
};
// Judge each held-off slope against the stepped classes' slopes; throws on non-finite values or no stepped slope
std::vector<HeldOffCheck> check_held_off(const std::vector<double>& stepped,
                                         const std::vector<std::pair<std::string, double>>& held_off, double limit);

// Devices (every finger) of the held-off classes that failed their check and were stepped at every point, for one
// arc, output edge and side state of a sensitivity.json
std::vector<std::string> stepped_everywhere(const json& sensitivity, const std::string& from, const std::string& to,
                                            const std::string& edge, const std::string& state);

void stage_sensitivity(Context& context);

// sigma^2 = s^T R s; R must be square, symmetric and match s
double quadratic_sigma(const Eigen::VectorXd& s, const Eigen::MatrixXd& R);
// Share of each device in the variance, s_i (R s)_i / sigma^2
Eigen::VectorXd contributions(const Eigen::VectorXd& s, const Eigen::MatrixXd& R);
// Gate centre of an instance, in the unit of its placement file
struct GatePosition {
    double x = 0, y = 0;
};
// Length of one placement unit in um: nm or um
double length_unit_um(const std::string& unit);
// Covariance of the instances' delvto draws, diag(m^2) + diag(c) E diag(c) with c = ratio m and E_ij = exp(-d_ij / lambda):
// m in V, positions in units of unit_um, lambda in um
Eigen::MatrixXd delvto_covariance(const std::vector<GatePosition>& positions, double unit_um, const Eigen::VectorXd& m,
                                  double ratio, double lambda_um);
// Correlation matrix of a covariance; total_sigma receives the square root of its diagonal
Eigen::MatrixXd correlation_matrix(const Eigen::MatrixXd& covariance, Eigen::VectorXd& total_sigma);
// Gate centres of the named instances from placement.json, in that order, and the file's unit in um
std::vector<GatePosition> placement_positions(const fs::path& path, const std::vector<std::string>& instances, double& unit_um);
// Index of the greatest value; on a tie the first
size_t largest(const Eigen::VectorXd& values);
// Shares of each drawn device: the shares of its fingers summed, wherever they stand in the instance order
std::vector<double> drawn_shares(const Eigen::VectorXd& instance_shares, const std::vector<size_t>& drawn_of, size_t drawn);
// Indices by share, greatest first; equal shares keep their order
std::vector<size_t> rank_shares(const std::vector<double>& shares);

void stage_sigma(Context& context);

}  // namespace etch
