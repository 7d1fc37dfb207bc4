// Vth sensitivities of every arc
#include "sensitivity.hpp"

#include "devices.hpp"

#include <algorithm>
#include <iostream>

namespace etch {

std::vector<DeviceClass> device_classes(const Netlist& netlist) {
    std::vector<DeviceClass> classes;
    std::map<std::string, size_t> index;
    for (const auto& device : netlist.devices) {
        std::string a = device.drain, b = device.source;
        if (b < a) std::swap(a, b);
        std::string key = device.model + "|" + format_g(device.w_um) + "|" + format_g(device.l_um) + "|" + device.gate +
                          "|" + device.body + "|" + a + "|" + b;
        auto found = index.find(key);
        if (found == index.end()) {
            index[key] = classes.size();
            classes.push_back({device.name, {device.name}, {device.model, device.w_um, device.l_um}, 0, 0});
        } else {
            classes[found->second].devices.push_back(device.name);
        }
    }
    return classes;
}

// Tighter than the tables, because a slope is a small difference of two delays
const char* sensitivity_options = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15";
const int sensitivity_steps = 20;

void stage_sensitivity(Context& context) {
    Pool pool(context.pool);
    const size_t max_points = 195;
    struct Slot {
        std::string cell, corner;
        size_t arc;
        std::string edge;
        std::vector<std::pair<size_t, size_t>> grid;
    };
    std::vector<Job> jobs;
    std::vector<Slot> slots;
    for (const auto& cell : context.scope.cells) {
        Netlist netlist = context.netlist(cell);
        CellArcs arcs = load_arcs(context, cell);
        auto classes = device_classes(netlist);
        for (const auto& corner : context.scope.corners) {
            for (auto& item : classes) item.delvto_step_v = delvto_step(context, item.size, corner);
            CellTables tables = tables_from_json(read_json(context.corner_dir(cell, corner) / "nldm.json"));
            if (tables.arcs.size() != arcs.arcs.size()) throw Error(cell + ": nldm.json and arcs.json disagree");
            for (size_t a = 0; a < arcs.arcs.size(); ++a) {
                for (const auto& [edge, table] : tables.arcs[a].edges) {
                    // One deck run per side state, in chunks of whole grid points
                    std::map<int, std::vector<std::pair<size_t, size_t>>> by_state;
                    for (size_t i = 0; i < tables.slew_ns.size(); ++i)
                        for (size_t j = 0; j < tables.load_pf.size(); ++j) by_state[table.state[i][j]].push_back({i, j});
                    for (const auto& [state, grid] : by_state) {
                        size_t per_deck = max_points / (1 + 2 * classes.size());
                        if (per_deck == 0) throw Error(cell + ": too many device classes for one deck");
                        for (size_t start = 0; start < grid.size(); start += per_deck) {
                            Slot slot{cell, corner, a, edge, {}};
                            std::vector<DeckPoint> points;
                            for (size_t g = start; g < std::min(grid.size(), start + per_deck); ++g) {
                                auto [i, j] = grid[g];
                                slot.grid.push_back({i, j});
                                DeckPoint base;
                                base.slew_ns = tables.slew_ns[i];
                                base.load_pf = tables.load_pf[j];
                                base.stop_ns = settle_window_ns(tables.slew_ns[i], table.delay_ns[i][j], table.transition_ns[i][j]);
                                std::string tag = std::to_string(i) + "_" + std::to_string(j);
                                DeckPoint nominal = base;
                                nominal.tag = tag + "_n";
                                points.push_back(nominal);
                                for (size_t c = 0; c < classes.size(); ++c)
                                    for (int sign : {1, -1}) {
                                        DeckPoint point = base;
                                        point.tag = tag + "_c" + std::to_string(c) + (sign > 0 ? "_p" : "_m");
                                        for (const auto& device : netlist.devices)
                                            if (device.name == classes[c].name)
                                                point.perturbation.devices.push_back(device.inner("xdut"));
                                        point.perturbation.delta_v = sign * classes[c].delvto_step_v;
                                        points.push_back(point);
                                    }
                            }
                            ArcDeck spec{cell, corner, &arcs.arcs[a], size_t(state), edge == "rise", sensitivity_steps, sensitivity_options};
                            jobs.push_back(arc_job(context, spec, points,
                                                   cell + " " + corner + " " + arcs.arcs[a].from + "->" + arcs.arcs[a].to +
                                                       " " + edge + " sensitivity " + std::to_string(start / per_deck + 1)));
                            slots.push_back(slot);
                        }
                    }
                }
            }
        }
    }
    auto results = pool.run(jobs, "sensitivity");

    for (const auto& cell : context.scope.cells) {
        Netlist netlist = context.netlist(cell);
        CellArcs arcs = load_arcs(context, cell);
        auto classes = device_classes(netlist);
        for (const auto& corner : context.scope.corners) {
            CellTables tables = tables_from_json(read_json(context.corner_dir(cell, corner) / "nldm.json"));
            size_t n = tables.slew_ns.size(), m = tables.load_pf.size();
            json out = {{"cell", arcs.cell}, {"corner", corner}, {"slew_ns", tables.slew_ns}, {"load_pf", tables.load_pf},
                        {"step", "delvto moving |Vth| by plus and minus one sigma(Vth)"}, {"classes", json::array()}, {"arcs", json::array()}};
            for (auto& item : classes) {
                item.sigma_vth_v = sigma_vth(context, item.size, corner);
                item.delvto_step_v = delvto_step(context, item.size, corner);
                out["classes"].push_back({{"name", item.name}, {"devices", item.devices}, {"model", item.size.model},
                                          {"w_um", item.size.w_um}, {"l_um", item.size.l_um}, {"sigma_vth_v", item.sigma_vth_v},
                                          {"delvto_step_v", item.delvto_step_v}});
            }
            for (size_t a = 0; a < arcs.arcs.size(); ++a) {
                json edges;
                for (const auto& edge_name : {"rise", "fall"}) {
                    using Cube = std::vector<std::vector<std::vector<double>>>;
                    Cube delay(n, std::vector<std::vector<double>>(m, std::vector<double>(classes.size())));
                    Cube transition = delay;
                    std::vector<std::vector<double>> nominal(n, std::vector<double>(m)), nominal_transition = nominal;
                    std::vector<std::vector<int>> seen(n, std::vector<int>(m, 0));
                    for (size_t k = 0; k < slots.size(); ++k) {
                        const Slot& slot = slots[k];
                        if (slot.cell != cell || slot.corner != corner || slot.arc != a || slot.edge != edge_name) continue;
                        const auto& values = results[k].values;
                        for (auto [i, j] : slot.grid) {
                            std::string tag = std::to_string(i) + "_" + std::to_string(j);
                            nominal[i][j] = values.at("d_" + tag + "_n") * 1e9;
                            nominal_transition[i][j] = values.at("t_" + tag + "_n") * 1e9;
                            for (size_t c = 0; c < classes.size(); ++c) {
                                std::string p = tag + "_c" + std::to_string(c) + "_p", q = tag + "_c" + std::to_string(c) + "_m";
                                // Central difference over plus and minus one sigma, per sigma
                                delay[i][j][c] = (values.at("d_" + p) - values.at("d_" + q)) / 2 * 1e9;
                                transition[i][j][c] = (values.at("t_" + p) - values.at("t_" + q)) / 2 * 1e9;
                            }
                            ++seen[i][j];
                        }
                    }
                    for (size_t i = 0; i < n; ++i)
                        for (size_t j = 0; j < m; ++j)
                            if (seen[i][j] != 1) throw Error(cell + ": grid point " + std::to_string(i) + "," + std::to_string(j) + " has no sensitivity run");
                    edges[edge_name] = {{"nominal_delay_ns", nominal}, {"nominal_transition_ns", nominal_transition},
                                        {"delay_slope_ns", delay}, {"transition_slope_ns", transition}};
                }
                out["arcs"].push_back({{"from", arcs.arcs[a].from}, {"to", arcs.arcs[a].to}, {"edges", edges}});
            }
            write_json(context.corner_dir(cell, corner) / "sensitivity.json", out);
            std::cerr << "sensitivity: " << cell << " " << corner << " written\n";
        }
    }
}

}  // namespace etch
