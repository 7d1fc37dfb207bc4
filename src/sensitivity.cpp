// Vth sensitivities of every arc
#include "sensitivity.hpp"

#include "devices.hpp"
#include "mismatch.hpp"
#include "stack.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <set>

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
            classes.push_back({device.name, {device.name}, {device.model, device.w_um, device.l_um}});
        } else {
            classes[found->second].devices.push_back(device.name);
        }
    }
    return classes;
}

std::vector<VariationEntry> variation_entries(const Context& context, const Netlist& netlist, const std::string& corner) {
    std::vector<VariationEntry> entries;
    for (const auto& item : device_classes(netlist)) {
        const Device* first = nullptr;
        for (const auto& device : netlist.devices)
            if (device.name == item.name) first = &device;
        for (const auto& variable : random_variables(context, item.size, corner)) {
            VariationEntry entry;
            entry.name = variable.model ? item.name + ":" + variable.name : item.name;
            entry.device_class = item.name;
            entry.variable = variable.name;
            entry.step.devices = {variable_target(context, *first, "xdut", variable)};
            entry.step.delta = variable.step;
            entry.step.parameter = variable.name;
            entry.step.model = variable.model;
            entries.push_back(entry);
        }
    }
    return entries;
}

std::vector<std::string> held_off_devices(const Netlist& netlist, const Kit& kit, const Arc& arc, size_t state) {
    if (state >= arc.states.size()) throw Error(netlist.cell + ": arc " + arc.from + " to " + arc.to + " has no side state " + std::to_string(state));
    // Nets that the switching input can move
    std::set<std::string> moved = fan_out(netlist, kit, {arc.from});

    std::map<std::string, int> inputs = arc.states[state].levels;
    std::vector<std::map<std::string, int>> levels;
    for (int level : {0, 1}) {
        inputs[arc.from] = level;
        levels.push_back(switch_levels(netlist, kit, inputs));
    }
    std::vector<std::string> held;
    for (const auto& device : netlist.devices) {
        if (moved.count(device.gate)) continue;
        int off = device.pmos() ? 1 : 0;
        if (levels[0].at(device.gate) == off && levels[1].at(device.gate) == off) held.push_back(device.name);
    }
    return held;
}

const double held_off_limit = 0.01;

std::vector<HeldOffCheck> check_held_off(const std::vector<double>& stepped,
                                         const std::vector<std::pair<std::string, double>>& held_off, double limit) {
    if (stepped.empty()) throw Error("held-off check: no stepped class to compare with");
    if (!(limit > 0)) throw Error("held-off check: the limit must be positive");
    double sum = 0;
    for (double slope : stepped) {
        if (!std::isfinite(slope)) throw Error("held-off check: a stepped slope is not finite");
        sum += slope * slope;
    }
    double root = std::sqrt(sum);
    std::vector<HeldOffCheck> checks;
    for (const auto& [name, slope] : held_off) {
        if (!std::isfinite(slope)) throw Error("held-off check: the slope of " + name + " is not finite");
        HeldOffCheck check;
        check.name = name;
        check.slope = slope;
        if (root > 0) check.ratio = std::abs(slope) / root;
        else check.ratio = slope == 0 ? 0 : std::numeric_limits<double>::infinity();
        check.passes = check.ratio <= limit;
        checks.push_back(check);
    }
    return checks;
}

std::vector<std::string> stepped_everywhere(const json& sensitivity, const std::string& from, const std::string& to,
                                            const std::string& edge, const std::string& state) {
    std::vector<std::string> out;
    try {
        std::map<std::string, std::vector<std::string>> fingers;
        for (const auto& item : sensitivity.at("classes"))
            fingers[item.at("name").get<std::string>()] = item.at("devices").get<std::vector<std::string>>();
        for (const auto& arc : sensitivity.at("arcs")) {
            if (arc.at("from") != from || arc.at("to") != to) continue;
            for (const auto& entry : arc.at("edges").at(edge).at("held_off")) {
                if (entry.at("state") != state) continue;
                for (const auto& item : entry.at("classes"))
                    if (item.at("stepped_everywhere").get<bool>())
                        for (const auto& device : fingers.at(item.at("class").get<std::string>())) out.push_back(device);
            }
        }
    } catch (const json::exception& failure) {
        throw Error(std::string("sensitivity.json is garbled: ") + failure.what());
    } catch (const std::out_of_range&) {
        throw Error("sensitivity.json names a held-off class that its classes lack");
    }
    return out;
}

// Tighter than the tables, because a slope is a small difference of two delays
const char* sensitivity_options = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15";
const int sensitivity_steps = 20;

namespace {

std::string point_tag(size_t i, size_t j) { return std::to_string(i) + "_" + std::to_string(j); }

}  // namespace

void stage_sensitivity(Context& context) {
    Pool pool(context.pool);
    const size_t max_points = 195;
    struct Group {
        std::string cell, corner;
        size_t arc;
        std::string edge;
        int state;
        std::vector<size_t> stepped, held;  // class indices
        std::pair<size_t, size_t> check;    // the point where the held-off classes are stepped too
        std::vector<size_t> late;           // held-off classes that failed the check, stepped everywhere after it
    };
    struct Slot {
        size_t group;
        std::vector<std::pair<size_t, size_t>> grid;
        bool late = false;  // a deck of the second round
    };
    std::vector<Group> groups;
    std::vector<Job> jobs;
    std::vector<Slot> slots;
    std::map<std::string, Netlist> netlists;
    std::map<std::string, std::vector<VariationEntry>> cell_entries;  // cell/corner
    std::map<std::string, CellArcs> cell_arcs;
    std::map<std::string, CellTables> cell_tables;

    // Decks of one group in chunks of whole grid points. The first round steps the stepped classes everywhere and the
    // held-off ones at the check point; the second steps the late classes everywhere but the check point.
    auto add_decks = [&](size_t g, bool late) {
        const Group& group = groups[g];
        const Netlist& netlist = netlists.at(group.cell);
        const auto& entries = cell_entries.at(group.cell + "/" + group.corner);
        const CellTables& tables = cell_tables.at(group.cell + "/" + group.corner);
        const Arc& arc = cell_arcs.at(group.cell).arcs[group.arc];
        const EdgeTable& table = arc_table(tables, arc, group.cell).edges.at(group.edge);
        std::vector<std::pair<size_t, size_t>> grid;
        for (size_t i = 0; i < tables.slew_ns.size(); ++i)
            for (size_t j = 0; j < tables.load_pf.size(); ++j)
                if (table.state[i][j] == group.state && !(late && std::make_pair(i, j) == group.check)) grid.push_back({i, j});
        auto classes_at = [&](std::pair<size_t, size_t> at) {
            if (late) return group.late;
            std::vector<size_t> out = group.stepped;
            if (at == group.check) out.insert(out.end(), group.held.begin(), group.held.end());
            return out;
        };
        size_t begin = 0, deck = 0;
        while (begin < grid.size()) {
            Slot slot{g, {}, late};
            std::vector<DeckPoint> points;
            size_t end = begin;
            while (end < grid.size() && points.size() + 2 * classes_at(grid[end]).size() <= max_points) {
                auto [i, j] = grid[end];
                slot.grid.push_back({i, j});
                DeckPoint base;
                base.slew_ns = tables.slew_ns[i];
                base.load_pf = tables.load_pf[j];
                base.stop_ns = settle_window_ns(tables.slew_ns[i], table.delay_ns[i][j], table.transition_ns[i][j]);
                for (size_t c : classes_at(grid[end]))
                    for (int sign : {1, -1}) {
                        DeckPoint point = base;
                        point.tag = point_tag(i, j) + "_c" + std::to_string(c) + (sign > 0 ? "_p" : "_m");
                        point.perturbation = entries[c].step;
                        point.perturbation.delta = sign * entries[c].step.delta;
                        points.push_back(point);
                    }
                ++end;
            }
            if (end == begin) throw Error(group.cell + ": one grid point needs more than " + std::to_string(max_points) + " runs");
            ArcDeck spec = make_arc_deck(group.cell, group.corner, &arc, size_t(group.state), group.edge == "rise", sensitivity_steps,
                                         sensitivity_options);
            jobs.push_back(arc_job(context, spec, points,
                                   group.cell + " " + group.corner + " " + arc.from + "->" + arc.to + " " + group.edge + " sensitivity " +
                                       (late ? "late " : "") + std::to_string(++deck)));
            slots.push_back(slot);
            begin = end;
        }
    };

    for (const auto& cell : context.scope.cells) {
        Netlist netlist = context.netlist(cell);
        CellArcs arcs = scoped_arcs(context, cell);
        netlists[cell] = netlist;
        cell_arcs[cell] = arcs;
        for (const auto& corner : context.scope.corners) {
            const auto& entries = cell_entries[cell + "/" + corner] = variation_entries(context, netlist, corner);
            CellTables tables = tables_from_json(read_json(context.corner_dir(cell, corner) / "nldm.json"));
            cell_tables[cell + "/" + corner] = tables;
            for (size_t a = 0; a < arcs.arcs.size(); ++a) {
                const Arc& arc = arcs.arcs[a];
                for (const auto& [edge, table] : arc_table(tables, arc, cell).edges) {
                    if (!context.scope.edge_in_scope(edge)) continue;
                    // One deck run per side state, in chunks of whole grid points
                    std::map<int, std::vector<std::pair<size_t, size_t>>> by_state;
                    for (size_t i = 0; i < tables.slew_ns.size(); ++i)
                        for (size_t j = 0; j < tables.load_pf.size(); ++j) by_state[table.state[i][j]].push_back({i, j});
                    for (const auto& [state, grid] : by_state) {
                        Group group{cell, corner, a, edge, state, {}, {}, grid.front()};
                        auto held = held_off_devices(netlist, context.kit, arc, size_t(state));
                        for (size_t c = 0; c < entries.size(); ++c)
                            (std::find(held.begin(), held.end(), entries[c].device_class) != held.end() ? group.held : group.stepped).push_back(c);
                        if (group.stepped.empty()) throw Error(cell + ": every device is held off through " + arc.from + " to " + arc.to);
                        std::pair<size_t, size_t> centre = {middle(tables.slew_ns.size()), middle(tables.load_pf.size())};
                        if (std::find(grid.begin(), grid.end(), centre) != grid.end()) group.check = centre;
                        size_t g = groups.size();
                        groups.push_back(group);

                        add_decks(g, false);
                    }
                }
            }
        }
    }
    auto results = pool.run(jobs, "sensitivity");
    auto slope_in = [](const std::map<std::string, double>& values, const std::string& letter, const std::string& tag, size_t c) {
        std::string p = tag + "_c" + std::to_string(c) + "_p", q = tag + "_c" + std::to_string(c) + "_m";
        // Central difference over plus and minus one sigma, per sigma
        return (values.at(letter + "_" + p) - values.at(letter + "_" + q)) / 2 * 1e9;
    };

    // A held-off class that fails its check is stepped at every other point of its group as well
    std::vector<std::string> late_notes;
    for (size_t k = 0; k < slots.size(); ++k) {
        Group& group = groups[slots[k].group];
        if (group.held.empty()) continue;
        for (auto [i, j] : slots[k].grid) {
            if (std::make_pair(i, j) != group.check) continue;
            std::string tag = point_tag(i, j);
            for (const std::string letter : {"d", "t"}) {
                std::vector<double> stepped;
                std::vector<std::pair<std::string, double>> held;
                for (size_t c : group.stepped) stepped.push_back(slope_in(results[k].values, letter, tag, c));
                for (size_t c : group.held) held.push_back({cell_entries.at(group.cell + "/" + group.corner)[c].name, slope_in(results[k].values, letter, tag, c)});
                auto checks = check_held_off(stepped, held, held_off_limit);
                for (size_t h = 0; h < checks.size(); ++h) {
                    if (checks[h].passes || std::find(group.late.begin(), group.late.end(), group.held[h]) != group.late.end()) continue;
                    group.late.push_back(group.held[h]);
                    const Arc& arc = cell_arcs.at(group.cell).arcs[group.arc];
                    late_notes.push_back(group.cell + " " + group.corner + " " + arc.from + "->" + arc.to + " " + group.edge + " " +
                                         arc.states.at(size_t(group.state)).label() + ": held-off " + checks[h].name + " has " +
                                         format_g(checks[h].ratio * 100, 3) + "% of the stepped slopes' root sum of squares in " +
                                         (letter == "d" ? "delay" : "transition") + " at " + tag + ", so it is stepped at every point");
                }
            }
        }
    }
    size_t first_round = jobs.size();
    for (size_t g = 0; g < groups.size(); ++g)
        if (!groups[g].late.empty()) add_decks(g, true);
    for (const auto& note : late_notes) std::cerr << "sensitivity: " << note << "\n";
    if (jobs.size() > first_round) {
        auto more = pool.run(std::vector<Job>(jobs.begin() + long(first_round), jobs.end()), "sensitivity, late classes");
        results.insert(results.end(), more.begin(), more.end());
    }

    std::vector<std::string> misses;
    for (const auto& cell : context.scope.cells) {
        Netlist netlist = context.netlist(cell);
        CellArcs arcs = scoped_arcs(context, cell);
        auto device_class = device_classes(netlist);
        for (const auto& corner : context.scope.corners) {
            CellTables tables = tables_from_json(read_json(context.corner_dir(cell, corner) / "nldm.json"));
            size_t n = tables.slew_ns.size(), m = tables.load_pf.size();
            const auto& classes = cell_entries.at(cell + "/" + corner);
            json out = {{"cell", arcs.cell}, {"corner", corner}, {"slew_ns", tables.slew_ns}, {"load_pf", tables.load_pf},
                        {"step", "each random variable of the kit's mismatch model for a device stepped alone by plus and minus one "
                                 "sigma: delvto moving |Vth| by one sigma(Vth), or a model card parameter by its own sigma"},
                        {"held_off_limit", held_off_limit}, {"classes", json::array()}, {"arcs", json::array()}};
            // One entry of s each: the device class and the random variable stepped
            for (const auto& entry : classes) {
                const DeviceClass* item = nullptr;
                for (const auto& candidate : device_class)
                    if (candidate.name == entry.device_class) item = &candidate;
                if (!item) throw Error(cell + ": no device class " + entry.device_class);
                json record = {{"name", entry.name}, {"class", entry.device_class}, {"variable", entry.variable},
                               {"devices", item->devices}, {"model", item->size.model}, {"w_um", item->size.w_um},
                               {"l_um", item->size.l_um}, {"sigma_vth_v", sigma_vth(context, item->size, corner)},
                               {"step", entry.step.delta}, {"on_model_card", entry.step.model}};
                if (entry.variable == "delvto") record["delvto_step_v"] = entry.step.delta;
                out["classes"].push_back(record);
            }
            for (size_t a = 0; a < arcs.arcs.size(); ++a) {
                const Arc& arc = arcs.arcs[a];
                json edges;
                for (const auto& edge_name : context.scope.output_edges) {
                    using Cube = std::vector<std::vector<std::vector<double>>>;
                    Cube delay(n, std::vector<std::vector<double>>(m, std::vector<double>(classes.size(), 0.0)));
                    Cube transition = delay;
                    std::vector<std::vector<int>> seen(n, std::vector<int>(m, 0));
                    json held_off = json::array();
                    for (size_t k = 0; k < slots.size(); ++k) {
                        const Group& group = groups[slots[k].group];
                        if (group.cell != cell || group.corner != corner || group.arc != a || group.edge != edge_name) continue;
                        const auto& values = results[k].values;
                        auto slope = [&](const std::string& letter, const std::string& tag, size_t c) { return slope_in(values, letter, tag, c); };
                        for (auto [i, j] : slots[k].grid) {
                            std::string tag = point_tag(i, j);
                            if (slots[k].late) {
                                for (size_t c : group.late) {
                                    delay[i][j][c] = slope("d", tag, c);
                                    transition[i][j][c] = slope("t", tag, c);
                                }
                                continue;
                            }
                            for (size_t c : group.stepped) {
                                delay[i][j][c] = slope("d", tag, c);
                                transition[i][j][c] = slope("t", tag, c);
                            }
                            ++seen[i][j];
                            if (std::make_pair(i, j) != group.check || group.held.empty()) continue;
                            for (size_t c : group.late) {
                                delay[i][j][c] = slope("d", tag, c);
                                transition[i][j][c] = slope("t", tag, c);
                            }

                            // The held-off classes, stepped at this point only, against the stepped ones
                            json entry = {{"state", arc.states.at(size_t(group.state)).label()}, {"check_slew_index", i},
                                          {"check_load_index", j}, {"classes", json::array()}};
                            std::map<std::string, std::vector<HeldOffCheck>> measures;
                            for (const auto& [measure, letter] : {std::pair<std::string, std::string>{"delay", "d"}, {"transition", "t"}}) {
                                std::vector<double> stepped;
                                std::vector<std::pair<std::string, double>> held;
                                for (size_t c : group.stepped) stepped.push_back(slope(letter, tag, c));
                                for (size_t c : group.held) held.push_back({classes[c].name, slope(letter, tag, c)});
                                measures[measure] = check_held_off(stepped, held, held_off_limit);
                            }
                            for (size_t h = 0; h < group.held.size(); ++h) {
                                bool late = std::find(group.late.begin(), group.late.end(), group.held[h]) != group.late.end();
                                json item = {{"class", classes[group.held[h]].name}, {"stepped_everywhere", late}};
                                for (const auto& [measure, checks] : measures) {
                                    item[measure + "_slope_ns"] = checks[h].slope;
                                    item[measure + "_ratio"] = checks[h].ratio;
                                    if (!checks[h].passes && !late)
                                        misses.push_back(cell + " " + corner + " " + arc.from + "->" + arc.to + " " + edge_name + " " +
                                                         measure + ": held-off " + checks[h].name + " has " + format_g(checks[h].ratio * 100, 3) +
                                                         "% of the stepped slopes' root sum of squares at " + tag + ", but was not stepped");
                                }
                                entry["classes"].push_back(item);
                            }
                            held_off.push_back(entry);
                        }
                    }
                    for (size_t i = 0; i < n; ++i)
                        for (size_t j = 0; j < m; ++j)
                            if (seen[i][j] != 1) throw Error(cell + ": grid point " + std::to_string(i) + "," + std::to_string(j) + " has no sensitivity run");
                    edges[edge_name] = {{"delay_slope_ns", delay}, {"transition_slope_ns", transition}, {"held_off", held_off}};
                }
                out["arcs"].push_back({{"from", arc.from}, {"to", arc.to}, {"edges", edges}});
            }
            write_json(context.corner_dir(cell, corner) / "sensitivity.json", out);
            std::cerr << "sensitivity: " << cell << " " << corner << " written\n";
        }
    }
    if (!misses.empty()) {
        std::string message = "sensitivity: " + std::to_string(misses.size()) + " held-off slopes exceed " +
                              format_g(held_off_limit * 100) + "% of the stepped slopes";
        for (const auto& miss : misses) message += "\n  " + miss;
        throw Error(message);
    }
}

}  // namespace etch
