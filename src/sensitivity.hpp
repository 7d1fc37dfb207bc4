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
    double sigma_vth_v = 0;
    double delvto_step_v = 0;  // moves |Vth| by one sigma
};
std::vector<DeviceClass> device_classes(const Netlist& netlist);

void stage_sensitivity(Context& context);

// sigma^2 = s^T R s; R must be square, symmetric and match s
double quadratic_sigma(const Eigen::VectorXd& s, const Eigen::MatrixXd& R);
// Share of each device in the variance, s_i (R s)_i / sigma^2
Eigen::VectorXd contributions(const Eigen::VectorXd& s, const Eigen::MatrixXd& R);
// Index of the greatest value; on a tie the first
size_t largest(const Eigen::VectorXd& values);

void stage_sigma(Context& context);

}  // namespace etch
