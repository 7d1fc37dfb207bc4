// Variation model: arc sigma as a quadratic form and each device's share
#include "sensitivity.hpp"

#include <cmath>
#include <iostream>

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

void stage_sigma(Context& context) {
    for (const auto& cell : context.scope.cells) {
        for (const auto& corner : context.scope.corners) {
            json sens = read_json(context.corner_dir(cell, corner) / "sensitivity.json");
            try {
                // Expand classes to devices; every finger of a class takes the class's slope
                std::vector<std::string> devices;
                std::vector<size_t> class_of;
                const auto& classes = sens.at("classes");
                for (size_t c = 0; c < classes.size(); ++c)
                    for (const auto& device : classes[c].at("devices")) {
                        devices.push_back(device.get<std::string>());
                        class_of.push_back(c);
                    }
                // Kit profile: every instance independent
                Eigen::MatrixXd R = Eigen::MatrixXd::Identity(devices.size(), devices.size());
                size_t n = sens.at("slew_ns").size(), m = sens.at("load_pf").size();
                json out = {{"cell", sens.at("cell")}, {"corner", corner}, {"profile", context.profile.name},
                            {"slew_ns", sens.at("slew_ns")}, {"load_pf", sens.at("load_pf")}, {"devices", devices},
                            {"arcs", json::array()}};
                for (const auto& arc : sens.at("arcs")) {
                    json edges;
                    for (const auto& [edge, data] : arc.at("edges").items()) {
                        json result;
                        for (const auto& kind : {"delay", "transition"}) {
                            const auto& slopes = data.at(std::string(kind) + "_slope_ns");
                            std::vector<std::vector<double>> sigma(n, std::vector<double>(m));
                            json shares = json::array();
                            for (size_t i = 0; i < n; ++i)
                                for (size_t j = 0; j < m; ++j) {
                                    Eigen::VectorXd s(devices.size());
                                    for (size_t d = 0; d < devices.size(); ++d) s[d] = slopes.at(i).at(j).at(class_of[d]).get<double>();
                                    sigma[i][j] = quadratic_sigma(s, R);
                                    if (i == middle(n) && j == middle(m)) {
                                        Eigen::VectorXd share = contributions(s, R);
                                        for (size_t d = 0; d < devices.size(); ++d)
                                            shares.push_back({{"device", devices[d]}, {"share", share[d]}, {"slope_ns", s[d]}});
                                        result[std::string(kind) + "_top_device"] = devices[largest(share)];
                                    }
                                }
                            result[std::string(kind) + "_sigma_ns"] = sigma;
                            result[std::string(kind) + "_shares_at_middle"] = shares;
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
