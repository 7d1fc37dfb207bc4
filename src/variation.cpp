// Variation model: arc sigma as a quadratic form and each device's share
#include "roles.hpp"
#include "sensitivity.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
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

double length_unit_um(const std::string& unit) {
    if (unit == "nm") return 1e-3;
    if (unit == "um") return 1.0;
    throw Error("placement unit '" + unit + "' is neither nm nor um");
}

Eigen::MatrixXd delvto_covariance(const std::vector<GatePosition>& positions, double unit_um, const Eigen::VectorXd& m,
                                  double ratio, double lambda_um) {
    Eigen::Index n = m.size();
    if (Eigen::Index(positions.size()) != n)
        throw Error("covariance: " + std::to_string(positions.size()) + " positions for " + std::to_string(n) + " devices");
    if (!(ratio >= 0) || !std::isfinite(ratio)) throw Error("covariance: correlated ratio " + format_g(ratio) + " is not a ratio");
    if (ratio > 0 && !(lambda_um > 0)) throw Error("covariance: a correlated component needs a positive lambda");
    if (!(unit_um > 0)) throw Error("covariance: the placement unit is not a length");
    for (Eigen::Index i = 0; i < n; ++i)
        if (!(m[i] > 0) || !std::isfinite(m[i])) throw Error("covariance: device " + std::to_string(i) + " has no positive sigma");

    // Independent part, then the correlated part over gate distance
    Eigen::MatrixXd covariance = m.cwiseAbs2().asDiagonal();
    if (ratio == 0) return covariance;
    Eigen::VectorXd c = ratio * m;
    for (Eigen::Index i = 0; i < n; ++i)
        for (Eigen::Index j = 0; j < n; ++j) {
            double dx = positions[size_t(i)].x - positions[size_t(j)].x, dy = positions[size_t(i)].y - positions[size_t(j)].y;
            double distance_um = std::hypot(dx, dy) * unit_um;
            covariance(i, j) += c[i] * c[j] * std::exp(-distance_um / lambda_um);
        }
    return covariance;
}

Eigen::MatrixXd correlation_matrix(const Eigen::MatrixXd& covariance, Eigen::VectorXd& total_sigma) {
    if (covariance.rows() != covariance.cols()) throw Error("correlation: the covariance is not square");
    total_sigma = covariance.diagonal().cwiseSqrt();
    for (Eigen::Index i = 0; i < total_sigma.size(); ++i)
        if (!(total_sigma[i] > 0)) throw Error("correlation: variable " + std::to_string(i) + " has no positive variance");
    Eigen::VectorXd inverse = total_sigma.cwiseInverse();
    return inverse.asDiagonal() * covariance * inverse.asDiagonal();
}

std::vector<GatePosition> placement_positions(const fs::path& path, const std::vector<std::string>& instances, double& unit_um) {
    json placement = read_json(path);
    try {
        unit_um = length_unit_um(placement.at("unit").get<std::string>());
        std::map<std::string, GatePosition> by_name;
        for (const auto& device : placement.at("devices")) {
            GatePosition position{device.at("x").get<double>(), device.at("y").get<double>()};
            if (!std::isfinite(position.x) || !std::isfinite(position.y))
                throw Error(path.string() + ": " + device.at("name").get<std::string>() + " has no finite gate centre");
            by_name[device.at("name").get<std::string>()] = position;
        }
        std::vector<GatePosition> out;
        for (const auto& name : instances) {
            auto found = by_name.find(name);
            if (found == by_name.end()) throw Error(path.string() + " has no gate centre for " + name);
            out.push_back(found->second);
        }
        return out;
    } catch (const json::exception& failure) {
        throw Error(path.string() + " is garbled: " + failure.what());
    }
}

namespace {

json matrix_json(const Eigen::MatrixXd& matrix) {
    json rows = json::array();
    for (Eigen::Index i = 0; i < matrix.rows(); ++i) {
        json row = json::array();
        for (Eigen::Index j = 0; j < matrix.cols(); ++j) row.push_back(matrix(i, j));
        rows.push_back(row);
    }
    return rows;
}

// Sigma, shares and top device of every arc of one cell and corner under one profile
void write_sigma(Context& context, const Profile& profile, const std::string& cell, const std::string& corner,
                 const Netlist& netlist, const std::map<std::string, std::string>& roles) {
    json sens = read_json(context.corner_dir(cell, corner) / "sensitivity.json");
    fs::path path = context.sigma_path(profile, cell, corner);
    try {
        // Expand drawn devices to their fingers; every finger takes its class's slope and draws its own mismatch, and
        // a device whose model draws several card parameters gets one instance of s for each
        std::vector<std::string> instances, finger_names;
        std::vector<size_t> drawn_of;
        std::vector<std::string> drawn_names;
        std::vector<double> step_of;  // the step of one sigma, signed
        std::vector<bool> on_card;
        std::map<std::string, size_t> drawn_index;
        json drawn = json::array();
        const auto& classes = sens.at("classes");
        for (size_t c = 0; c < classes.size(); ++c) {
            std::string name = classes[c].at("name").get<std::string>();
            std::string owner = classes[c].value("class", name);
            std::string variable = classes[c].value("variable", std::string("delvto"));
            const Device* first = nullptr;
            for (const auto& device : netlist.devices)
                if (device.name == owner) first = &device;
            if (!first) throw Error(cell + " " + corner + ": sensitivity.json names " + owner + ", which the netlist lacks");
            double step = classes[c].contains("step") ? classes[c].at("step").get<double>() : classes[c].at("delvto_step_v").get<double>();
            if (!(std::abs(step) > 0) || !std::isfinite(step)) throw Error(cell + " " + corner + ": entry " + name + " has no step");
            auto fingers = classes[c].at("devices").get<std::vector<std::string>>();
            if (!drawn_index.count(owner)) {
                drawn_index[owner] = drawn_names.size();
                drawn_names.push_back(owner);
                drawn.push_back({{"name", owner}, {"instances", fingers}, {"model", first->model}, {"w_um", first->w_um},
                                 {"l_um", first->l_um}, {"fingers", fingers.size()}, {"gate", first->gate}, {"role", roles.at(owner)},
                                 {"variables", json::array()}});
            }
            drawn[drawn_index[owner]]["variables"].push_back(variable);
            for (const auto& device : fingers) {
                instances.push_back(variable == "delvto" ? device : device + ":" + variable);
                finger_names.push_back(device);
                drawn_of.push_back(drawn_index[owner]);
                step_of.push_back(step);
                on_card.push_back(variable != "delvto");
            }
        }
        std::vector<size_t> entry_of;  // entry index of each instance of s
        for (size_t c = 0; c < classes.size(); ++c)
            for (size_t f = 0; f < classes[c].at("devices").size(); ++f) entry_of.push_back(c);

        // Covariance of the draws and its correlation matrix; the kit profile has no correlated part, so R = I. A
        // study's correlated part goes on the delvto draws alone, never on a model card's parameters.
        size_t count = instances.size();
        Eigen::VectorXd m(Eigen::Index(count), 1);
        for (size_t d = 0; d < count; ++d) m[Eigen::Index(d)] = std::abs(step_of[d]);
        std::vector<GatePosition> positions(count);
        double unit_um = 1;
        if (profile.correlated_ratio > 0) positions = placement_positions(context.placement_path(cell), finger_names, unit_um);
        Eigen::MatrixXd covariance = delvto_covariance(positions, unit_um, m, profile.correlated_ratio, profile.lambda_um);
        for (size_t d = 0; d < count; ++d)
            if (on_card[d]) {
                covariance.row(Eigen::Index(d)).setZero();
                covariance.col(Eigen::Index(d)).setZero();
                covariance(Eigen::Index(d), Eigen::Index(d)) = m[Eigen::Index(d)] * m[Eigen::Index(d)];
            }
        Eigen::VectorXd total_sigma;
        Eigen::MatrixXd R = correlation_matrix(covariance, total_sigma);

        size_t n = sens.at("slew_ns").size(), m_points = sens.at("load_pf").size();
        json out = {{"cell", sens.at("cell")}, {"corner", corner}, {"profile", profile.name},
                    {"slew_ns", sens.at("slew_ns")}, {"load_pf", sens.at("load_pf")}, {"devices", instances},
                    {"drawn_devices", drawn}, {"arcs", json::array()}};
        if (profile.correlated_ratio > 0) {
            json centres = json::array();
            for (const auto& position : positions) centres.push_back({position.x * unit_um, position.y * unit_um});
            out["correlated_ratio"] = profile.correlated_ratio;
            out["lambda_um"] = profile.lambda_um;
            out["gate_centres_um"] = centres;
            out["covariance_v2"] = matrix_json(covariance);
            out["total_sigma_v"] = std::vector<double>(total_sigma.data(), total_sigma.data() + total_sigma.size());
        }
        for (const auto& arc : sens.at("arcs")) {
            json edges;
            for (const auto& [edge, data] : arc.at("edges").items()) {
                json result;
                for (const std::string kind : {"delay", "transition"}) {
                    const auto& slopes = data.at(kind + "_slope_ns");
                    std::vector<std::vector<double>> sigma(n, std::vector<double>(m_points));
                    std::vector<std::vector<std::vector<double>>> shares(
                        drawn_names.size(), std::vector<std::vector<double>>(n, std::vector<double>(m_points)));
                    for (size_t i = 0; i < n; ++i)
                        for (size_t j = 0; j < m_points; ++j) {
                            // Slope per volt of delvto, scaled by the total sigma of each draw
                            Eigen::VectorXd s(Eigen::Index(count), 1);
                            for (size_t d = 0; d < count; ++d)
                                s[Eigen::Index(d)] = slopes.at(i).at(j).at(entry_of[d]).get<double>() / step_of[d] * total_sigma[Eigen::Index(d)];
                            sigma[i][j] = quadratic_sigma(s, R);
                            auto point = drawn_shares(contributions(s, R), drawn_of, drawn_names.size());
                            for (size_t c = 0; c < drawn_names.size(); ++c) shares[c][i][j] = point[c];
                        }
                    json by_device;
                    std::vector<double> at_middle;
                    for (size_t c = 0; c < drawn_names.size(); ++c) {
                        by_device[drawn_names[c]] = shares[c];
                        at_middle.push_back(shares[c][middle(n)][middle(m_points)]);
                    }
                    result[kind + "_sigma_ns"] = sigma;
                    result[kind + "_shares"] = by_device;
                    result[kind + "_top_device"] = drawn_names[rank_shares(at_middle).front()];
                }
                edges[edge] = result;
            }
            out["arcs"].push_back({{"from", arc.at("from")}, {"to", arc.at("to")}, {"edges", edges}});
        }
        write_json(path, out);
        std::cerr << "sigma: " << cell << " " << corner << " " << profile.name << " written to " << path.string() << "\n";
    } catch (const json::exception& failure) {
        throw Error(cell + " " + corner + ": sensitivity.json is garbled: " + failure.what());
    }
}

}  // namespace

void stage_sigma(Context& context) {
    std::vector<const Profile*> profiles = {&context.profile};
    for (const auto& study : context.study_profiles) profiles.push_back(&study);
    for (const auto& cell : context.scope.cells) {
        Netlist netlist = context.netlist(cell);
        auto roles = device_roles(netlist, context.kit);
        for (const auto& corner : context.scope.corners)
            for (const auto* profile : profiles) write_sigma(context, *profile, cell, corner, netlist, roles);
    }
}

}  // namespace etch
