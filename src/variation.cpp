// Variation model: arc sigma as a quadratic form and each device's share
#include "roles.hpp"
#include "sensitivity.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <numeric>

namespace etch {

double quadratic_sigma(const Eigen::VectorXd& s, const Eigen::MatrixXd& R) {
    if (R.rows() != R.cols() || R.rows() != s.size()) throw Error("correlation matrix does not match the sensitivities");
    if (!R.isApprox(R.transpose(), 1e-12)) throw Error("correlation matrix is not symmetric");
    double variance = s.dot(R * s);
    if (variance < 0) throw Error("negative variance: the correlation matrix is not positive semidefinite");
    return std::sqrt(variance);
}

Eigen::VectorXd contributions(const Eigen::VectorXd& s, const Eigen::MatrixXd& R) {
    double sigma = quadratic_sigma(s, R);
    Eigen::VectorXd share = s.cwiseProduct(R * s);
    if (sigma == 0) return Eigen::VectorXd::Zero(s.size());
    return share / (sigma * sigma);
}

size_t largest(const Eigen::VectorXd& values) {
    if (values.size() == 0) throw Error("no values to choose from");
    size_t best = 0;
    for (Eigen::Index i = 1; i < values.size(); ++i)
        if (values[i] > values[best]) best = size_t(i);
    return best;
}

std::vector<double> drawn_shares(const Eigen::VectorXd& instance_shares, const std::vector<size_t>& drawn_of, size_t drawn) {
    if (size_t(instance_shares.size()) != drawn_of.size())
        throw Error("drawn shares: " + std::to_string(instance_shares.size()) + " instance shares for " +
                    std::to_string(drawn_of.size()) + " instances");
    std::vector<double> shares(drawn, 0.0);
    for (size_t i = 0; i < drawn_of.size(); ++i) {
        if (drawn_of[i] >= drawn) throw Error("drawn shares: instance " + std::to_string(i) + " belongs to no drawn device");
        if (!std::isfinite(instance_shares[Eigen::Index(i)])) throw Error("drawn shares: instance " + std::to_string(i) + " has no finite share");
        shares[drawn_of[i]] += instance_shares[Eigen::Index(i)];
    }
    return shares;
}

std::vector<size_t> rank_shares(const std::vector<double>& shares) {
    for (double share : shares)
        if (!std::isfinite(share)) throw Error("ranking: a share is not finite");
    std::vector<size_t> order(shares.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return shares[a] > shares[b]; });
    return order;
}

void stage_sigma(Context& context) {
    for (const auto& cell : context.scope.cells) {
        Netlist netlist = context.netlist(cell);
        auto roles = device_roles(netlist, context.kit);
        for (const auto& corner : context.scope.corners) {
            json sens = read_json(context.corner_dir(cell, corner) / "sensitivity.json");
            try {
                // Expand drawn devices to their fingers; every finger takes its class's slope and draws its own mismatch
                std::vector<std::string> instances;
                std::vector<size_t> drawn_of;
                std::vector<std::string> drawn_names;
                json drawn = json::array();
                const auto& classes = sens.at("classes");
                for (size_t c = 0; c < classes.size(); ++c) {
                    std::string name = classes[c].at("name").get<std::string>();
                    const Device* first = nullptr;
                    for (const auto& device : netlist.devices)
                        if (device.name == name) first = &device;
                    if (!first) throw Error(cell + " " + corner + ": sensitivity.json names " + name + ", which the netlist lacks");
                    auto fingers = classes[c].at("devices").get<std::vector<std::string>>();
                    for (const auto& device : fingers) {
                        instances.push_back(device);
                        drawn_of.push_back(c);
                    }
                    drawn_names.push_back(name);
                    drawn.push_back({{"name", name}, {"instances", fingers}, {"model", first->model}, {"w_um", first->w_um},
                                     {"l_um", first->l_um}, {"fingers", fingers.size()}, {"gate", first->gate},
                                     {"role", roles.at(name)}});
                }

                // Kit profile: every instance independent
                Eigen::MatrixXd R = Eigen::MatrixXd::Identity(instances.size(), instances.size());
                size_t n = sens.at("slew_ns").size(), m = sens.at("load_pf").size();
                json out = {{"cell", sens.at("cell")}, {"corner", corner}, {"profile", context.profile.name},
                            {"slew_ns", sens.at("slew_ns")}, {"load_pf", sens.at("load_pf")}, {"devices", instances},
                            {"drawn_devices", drawn}, {"arcs", json::array()}};
                for (const auto& arc : sens.at("arcs")) {
                    json edges;
                    for (const auto& [edge, data] : arc.at("edges").items()) {
                        json result;
                        for (const std::string kind : {"delay", "transition"}) {
                            const auto& slopes = data.at(kind + "_slope_ns");
                            std::vector<std::vector<double>> sigma(n, std::vector<double>(m));
                            std::vector<std::vector<std::vector<double>>> shares(
                                classes.size(), std::vector<std::vector<double>>(n, std::vector<double>(m)));
                            for (size_t i = 0; i < n; ++i)
                                for (size_t j = 0; j < m; ++j) {
                                    Eigen::VectorXd s(instances.size());
                                    for (size_t d = 0; d < instances.size(); ++d) s[Eigen::Index(d)] = slopes.at(i).at(j).at(drawn_of[d]).get<double>();
                                    sigma[i][j] = quadratic_sigma(s, R);
                                    auto point = drawn_shares(contributions(s, R), drawn_of, classes.size());
                                    for (size_t c = 0; c < classes.size(); ++c) shares[c][i][j] = point[c];
                                }
                            json by_device;
                            std::vector<double> at_middle;
                            for (size_t c = 0; c < classes.size(); ++c) {
                                by_device[drawn_names[c]] = shares[c];
                                at_middle.push_back(shares[c][middle(n)][middle(m)]);
                            }
                            result[kind + "_sigma_ns"] = sigma;
                            result[kind + "_shares"] = by_device;
                            result[kind + "_top_device"] = drawn_names[rank_shares(at_middle).front()];
                        }
                        edges[edge] = result;
                    }
                    out["arcs"].push_back({{"from", arc.at("from")}, {"to", arc.at("to")}, {"edges", edges}});
                }
                write_json(context.corner_dir(cell, corner) / "sigma.json", out);
                std::cerr << "sigma: " << cell << " " << corner << " written\n";
            } catch (const json::exception& failure) {
                throw Error(cell + " " + corner + ": sensitivity.json is garbled: " + failure.what());
            }
        }
    }
}

}  // namespace etch
