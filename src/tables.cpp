// Arc decks and the mean delay and transition tables
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

namespace etch {

Thresholds read_thresholds(const LibertyHeader& header) {
    Thresholds t;
    t.input_rise = header.attribute("input_threshold_pct_rise");
    t.input_fall = header.attribute("input_threshold_pct_fall");
    t.output_rise = header.attribute("output_threshold_pct_rise");
    t.output_fall = header.attribute("output_threshold_pct_fall");
    t.slew_lower_rise = header.attribute("slew_lower_threshold_pct_rise");
    t.slew_upper_rise = header.attribute("slew_upper_threshold_pct_rise");
    t.slew_lower_fall = header.attribute("slew_lower_threshold_pct_fall");
    t.slew_upper_fall = header.attribute("slew_upper_threshold_pct_fall");
    double derate = header.attributes.count("slew_derate_from_library") ? header.attribute("slew_derate_from_library") : 1.0;
    if (derate != 1.0) throw Error("slew_derate_from_library is " + format_g(derate) + "; only 1 is handled");
    return t;
}

bool input_rises(const Arc& arc, size_t state, bool output_rise) {
    return arc.state_senses.at(state) > 0 ? output_rise : !output_rise;
}

size_t middle(size_t count) { return count / 2; }

ArcDeck make_arc_deck(const std::string& cell, const std::string& corner, const Arc* arc, size_t state, bool output_rise,
                      int steps, const std::string& options) {
    ArcDeck deck;
    deck.cell = cell;
    deck.corner = corner;
    deck.arc = arc;
    deck.state = state;
    deck.output_rise = output_rise;
    deck.steps = steps;
    deck.options = options;
    return deck;
}

double settle_window_ns(double slew_ns, double delay_ns, double transition_ns) {
    return 0.02 + slew_ns / 0.6 + 2 * (std::max(delay_ns, 0.0) + 2 * transition_ns) + 0.05;
}

// Gear integration with a tight truncation limit; against a 1 ps fixed-step run it agreed within 0.2%
const char* table_options = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15";
const int table_steps = 20;

const ArcTable& arc_table(const CellTables& tables, const Arc& arc, const std::string& cell) {
    for (const auto& candidate : tables.arcs)
        if (candidate.from == arc.from && candidate.to == arc.to) return candidate;
    throw Error(cell + ": nldm.json has no arc " + arc.from + " to " + arc.to);
}

const size_t deck_point_cap = 200;

void check_deck_points(size_t count, const std::string& name) {
    if (count == 0 || count > deck_point_cap)
        throw Error(name + ": a deck holds 1 to " + std::to_string(deck_point_cap) + " points, not " + std::to_string(count));
}

namespace {

std::string perturbation_target(const Perturbation& perturbation, const std::string& device) {
    return "@" + device + "[" + perturbation.parameter + "]";
}

std::string perturbation_alter(const Perturbation& perturbation) { return perturbation.model ? "altermod " : "alter "; }

}  // namespace

std::string perturbation_nominals(const std::vector<const Perturbation*>& all, std::map<std::string, std::string>& names) {
    std::string out;
    for (const Perturbation* perturbation : all)
        for (const auto& device : perturbation->devices) {
            std::string target = perturbation_target(*perturbation, device);
            if (names.count(target)) continue;
            std::string var = "dv0_" + std::to_string(names.size());
            names[target] = var;
            out += "let " + var + " = " + target + "\n";
        }
    return out;
}

namespace {

// Set every target of a perturbation to its nominal plus offset. The value is written as an expression of the nominal
// vector, because $& would round it to six significant digits.
std::string perturbation_set(const Perturbation& perturbation, const std::map<std::string, std::string>& names, double offset) {
    std::string out;
    for (const auto& device : perturbation.devices) {
        std::string target = perturbation_target(perturbation, device);
        auto found = names.find(target);
        if (found == names.end()) throw Error("no nominal value was read for " + target);
        std::string change = offset == 0 ? "" : (offset > 0 ? " + " : " - ") + format_g(std::abs(offset), 12);
        out += perturbation_alter(perturbation) + target + " = " + found->second + change + "\n";
    }
    return out;
}

}  // namespace

std::string perturbation_apply(const Perturbation& perturbation, const std::map<std::string, std::string>& names) {
    return perturbation_set(perturbation, names, perturbation.delta);
}

std::string perturbation_restore(const Perturbation& perturbation, const std::map<std::string, std::string>& names) {
    return perturbation_set(perturbation, names, 0);
}

Job arc_job(const Context& context, const ArcDeck& spec, const std::vector<DeckPoint>& points, const std::string& name) {
    const Corner& corner = context.kit.corner(spec.corner);
    Thresholds t = read_thresholds(read_liberty_header(context.kit.liberty_path(corner)));
    const Arc& arc = *spec.arc;
    const SideState& state = arc.states.at(spec.state);
    bool in_rise = input_rises(arc, spec.state, spec.output_rise);
    double vdd = corner.vdd;
    std::string in = lower(arc.from), out = lower(arc.to);
    double slew_share = ((in_rise ? t.slew_upper_rise - t.slew_lower_rise : t.slew_upper_fall - t.slew_lower_fall)) / 100;
    const double delay_start_ns = 0.02;
    check_deck_points(points.size(), name);

    auto values = deck_values(context, spec.cell, spec.corner, false);
    std::string sources = "v_" + in + " " + in + " 0 " + format_g(in_rise ? 0.0 : vdd) + "\n";
    for (const auto& [pin, level] : state.levels)
        sources += "v_" + lower(pin) + " " + lower(pin) + " 0 " + format_g(level ? vdd : 0.0) + "\n";
    // A latch's stored level comes from nodesets on the nets that hold it
    if (!state.nodesets.empty()) sources += nodeset_line(state, context.netlist(spec.cell), vdd);

    // Nominal value of every perturbed target, read once
    std::map<std::string, std::string> nominal_names;
    std::vector<const Perturbation*> perturbations;
    for (const auto& point : points) perturbations.push_back(&point.perturbation);
    std::string nominal = perturbation_nominals(perturbations, nominal_names);

    std::string body;
    Job job;
    job.name = name;
    double in_mid = vdd * (in_rise ? t.input_rise : t.input_fall) / 100;
    double out_mid = vdd * (spec.output_rise ? t.output_rise : t.output_fall) / 100;
    double low = vdd * (spec.output_rise ? t.slew_lower_rise : t.slew_lower_fall) / 100;
    double high = vdd * (spec.output_rise ? t.slew_upper_rise : t.slew_upper_fall) / 100;
    std::string in_dir = in_rise ? "rise=1" : "fall=1", out_dir = spec.output_rise ? "rise=1" : "fall=1";
    std::map<std::string, double> current = spec.parameter_values;
    for (const auto& point : points) {
        double ramp = point.slew_ns / slew_share;
        body += "* point " + point.tag + "\n";

        // Parameters change the netlist, so they go first: reset drops every earlier alter. Reset runs only when the
        // parameters differ from the previous point's, because it costs as much as a short transient.
        std::map<std::string, double> wanted = spec.parameter_values;
        for (const auto& [parameter, value] : point.parameters) {
            if (!spec.parameter_values.count(parameter)) throw Error(name + ": no netlist parameter " + parameter);
            wanted[parameter] = value;
        }
        if (wanted != current) {
            for (const auto& [parameter, value] : wanted)
                if (current.at(parameter) != value) body += "alterparam " + parameter + " = " + format_g(value, 12) + "\n";
            body += "reset\n";
            current = wanted;
        }
        body += "destroy all\n";
        body += "alter @v_" + in + "[pulse] = [ " + format_g(in_rise ? 0.0 : vdd) + " " + format_g(in_rise ? vdd : 0.0) +
                " " + format_g(delay_start_ns) + "n " + format_g(ramp) + "n " + format_g(ramp) + "n 1 2 ]\n";
        body += "alter cload = " + format_g(point.load_pf) + "p\n";
        body += perturbation_apply(point.perturbation, nominal_names);
        for (const auto& change : point.alters) body += "alter " + change.target + " = " + format_g(change.value, 12) + "\n";
        if (point.trtol > 0) body += "option trtol=" + format_g(point.trtol) + "\n";
        double longest = point.stop_ns / spec.steps;
        body += "tran " + format_g(longest / 10) + "n " + format_g(point.stop_ns) + "n 0 " + format_g(longest) + "n\n";
        std::string d = "d_" + point.tag, tr = "t_" + point.tag;
        if (point.charge_only) {
            std::string q = "q_" + point.tag;
            body += "meas tran " + q + " integ i(v_" + in + ") from=0 to=" + format_g(point.stop_ns) + "n\nprint " + q + "\n";
            job.measures.push_back(q);
            continue;
        }
        body += "meas tran " + d + " trig v(" + in + ") val=" + format_g(in_mid) + " " + in_dir + " targ v(" + out +
                ") val=" + format_g(out_mid) + " " + out_dir + "\n";
        if (spec.output_rise)
            body += "meas tran " + tr + " trig v(" + out + ") val=" + format_g(low) + " rise=1 targ v(" + out + ") val=" +
                    format_g(high) + " rise=1\n";
        else
            body += "meas tran " + tr + " trig v(" + out + ") val=" + format_g(high) + " fall=1 targ v(" + out +
                    ") val=" + format_g(low) + " fall=1\n";
        body += "print " + d + "\nprint " + tr + "\n";
        job.measures.push_back(d);
        job.measures.push_back(tr);
        if (!spec.swing_node.empty()) {
            std::string s = "s_" + point.tag, node = "v(" + spec.swing_node + ")";
            std::string first = format_g(vdd * (spec.swing_rise ? 0.1 : 0.9)), last = format_g(vdd * (spec.swing_rise ? 0.9 : 0.1));
            std::string way = spec.swing_rise ? " rise=1" : " fall=1";
            body += "meas tran " + s + " trig " + node + " val=" + first + way + " targ " + node + " val=" + last + way + "\nprint " + s + "\n";
            job.measures.push_back(s);
        }
        if (point.charge) {
            std::string q = "q_" + point.tag;
            body += "meas tran " + q + " integ i(v_" + in + ") from=0 to=" + format_g(point.stop_ns) + "n\nprint " + q + "\n";
            job.measures.push_back(q);
        }
        body += perturbation_restore(point.perturbation, nominal_names);
        for (const auto& change : point.alters) body += "alter " + change.target + " = " + format_g(change.nominal, 12) + "\n";
        if (point.trtol > 0) {
            if (!(spec.trtol > 0)) throw Error(name + ": a point sets trtol but the deck names none to return to");
            body += "option trtol=" + format_g(spec.trtol) + "\n";
        }
    }
    values["from"] = arc.from;
    values["to"] = arc.to;
    values["edge"] = spec.output_rise ? "rise" : "fall";
    values["state"] = state.label();
    values["sources"] = trim(sources);
    if (spec.options.empty()) throw Error(name + ": no simulator options");
    values["options"] = spec.options;
    values["nominal"] = trim(nominal);
    values["points"] = trim(body);
    if (!spec.netlist.empty()) values["netlist"] = fs::absolute(spec.netlist).string();
    job.deck = fill_template(read_text("decks/arc.sp"), values);
    return job;
}

void record_capacitance(std::map<std::string, std::map<std::string, double>>& pins, const std::string& pin, bool rise,
                        double charge, double vdd) {
    if (!(vdd > 0)) throw Error("pin capacitance needs a positive supply");
    double farads = std::abs(charge) / vdd;
    if (!(farads > 0)) throw Error("pin " + pin + " drew no charge, so its capacitance cannot be measured");
    auto& slot = pins[pin][rise ? "rise_capacitance_pf" : "fall_capacitance_pf"];
    slot = std::max(slot, farads * 1e12);
}

EdgeTable slowest_state(const std::vector<EdgeTable>& per_state) {
    if (per_state.empty()) throw Error("no side state to choose from");
    EdgeTable out = per_state.front();
    for (size_t s = 1; s < per_state.size(); ++s)
        for (size_t i = 0; i < out.delay_ns.size(); ++i)
            for (size_t j = 0; j < out.delay_ns[i].size(); ++j)
                if (per_state[s].delay_ns[i][j] > out.delay_ns[i][j]) {
                    out.delay_ns[i][j] = per_state[s].delay_ns[i][j];
                    out.transition_ns[i][j] = per_state[s].transition_ns[i][j];
                    out.state[i][j] = per_state[s].state[i][j];
                }
    return out;
}

const double max_load_tolerance = 0.02;

MaxLoadCheck check_max_load(const CellTables& tables, double max_transition_ns) {
    if (!(max_transition_ns > 0)) throw Error("max-load check: max_transition must be positive");
    size_t n = tables.slew_ns.size(), m = tables.load_pf.size();
    if (n < 1 || m < 2) throw Error("max-load check: the grid needs a slew and two loads");
    MaxLoadCheck out;
    const EdgeTable* slowest = nullptr;
    for (const auto& arc : tables.arcs)
        for (const auto& [edge, table] : arc.edges) {
            double value = table.transition_ns.at(n - 1).at(m - 1);
            if (!std::isfinite(value) || !(value > 0)) throw Error("max-load check: " + arc.from + " to " + arc.to + " " + edge + " has no transition");
            if (slowest && !(value > out.transition_ns)) continue;
            slowest = &table;
            out.arc = arc.from + " to " + arc.to;
            out.edge = edge;
            out.transition_ns = value;
        }
    if (!slowest) throw Error("max-load check: the tables hold no arc");

    // Linear through the last two loads of the slowest edge
    double low = slowest->transition_ns[n - 1][m - 2], high = out.transition_ns;
    if (!(high > low)) throw Error("max-load check: the transition of " + out.arc + " " + out.edge + " does not grow with the load");
    out.load_pf = tables.load_pf[m - 2] + (max_transition_ns - low) * (tables.load_pf[m - 1] - tables.load_pf[m - 2]) / (high - low);
    out.passes = std::abs(out.transition_ns - max_transition_ns) <= max_load_tolerance * max_transition_ns;
    return out;
}

json tables_to_json(const CellTables& tables) {
    json out = {{"cell", tables.cell}, {"corner", tables.corner}, {"slew_ns", tables.slew_ns},
                {"load_pf", tables.load_pf}, {"pins", tables.pins}, {"arcs", json::array()}};
    for (const auto& arc : tables.arcs) {
        json edges;
        for (const auto& [edge, table] : arc.edges)
            edges[edge] = {{"delay_ns", table.delay_ns}, {"transition_ns", table.transition_ns}, {"state", table.state}};
        out["arcs"].push_back({{"from", arc.from}, {"to", arc.to}, {"sense", arc.sense}, {"edges", edges}});
    }
    return out;
}

CellTables tables_from_json(const json& value) {
    CellTables tables;
    try {
        tables.cell = value.at("cell").get<std::string>();
        tables.corner = value.at("corner").get<std::string>();
        tables.slew_ns = value.at("slew_ns").get<std::vector<double>>();
        tables.load_pf = value.at("load_pf").get<std::vector<double>>();
        tables.pins = value.at("pins").get<std::map<std::string, std::map<std::string, double>>>();
        for (const auto& item : value.at("arcs")) {
            ArcTable arc;
            arc.from = item.at("from").get<std::string>();
            arc.to = item.at("to").get<std::string>();
            arc.sense = item.at("sense").get<std::string>();
            for (const auto& [edge, table] : item.at("edges").items()) {
                EdgeTable edge_table;
                edge_table.delay_ns = table.at("delay_ns").get<std::vector<std::vector<double>>>();
                edge_table.transition_ns = table.at("transition_ns").get<std::vector<std::vector<double>>>();
                edge_table.state = table.at("state").get<std::vector<std::vector<int>>>();
                // Every table must be slew rows by load columns
                auto check = [&](size_t rows, const std::vector<size_t>& columns, const std::string& what) {
                    if (rows != tables.slew_ns.size()) throw Error(what + " rows do not match the slew axis");
                    for (size_t width : columns)
                        if (width != tables.load_pf.size()) throw Error(what + " columns do not match the load axis");
                };
                auto widths = [](const auto& rows) {
                    std::vector<size_t> out;
                    for (const auto& row : rows) out.push_back(row.size());
                    return out;
                };
                std::string where = arc.from + " to " + arc.to + " " + edge;
                check(edge_table.delay_ns.size(), widths(edge_table.delay_ns), where + " delay");
                check(edge_table.transition_ns.size(), widths(edge_table.transition_ns), where + " transition");
                check(edge_table.state.size(), widths(edge_table.state), where + " state");
                arc.edges[edge] = edge_table;
            }
            tables.arcs.push_back(arc);
        }
    } catch (const json::exception& failure) {
        throw Error(std::string("tables file is garbled: ") + failure.what());
    }
    return tables;
}

void stage_tables(Context& context) {
    Pool pool(context.pool);
    struct Key {
        std::string cell, corner;
        size_t arc, state;
        bool rise;
    };
    std::vector<Job> jobs;
    std::vector<Key> keys;
    std::vector<std::pair<std::string, size_t>> closing_jobs;  // cell/corner/pin, job index
    std::map<std::string, CellArcs> all_arcs;
    for (const auto& cell : context.scope.cells) {
        all_arcs[cell] = load_arcs(context, cell);
        const CellConfig& config = context.cells.at(cell);
        if (!config.max_load_corner.empty() &&
            std::find(context.scope.corners.begin(), context.scope.corners.end(), config.max_load_corner) == context.scope.corners.end())
            throw Error(cell + ": config/cells/" + cell + ".toml sets its greatest load at " + config.max_load_corner +
                        ", which the scope " + context.scope.file.string() + " does not characterise, so the max-load check cannot run");
        for (const auto& corner : context.scope.corners) {
            double max_transition = read_liberty_header(context.kit.liberty_path(context.kit.corner(corner))).attribute("default_max_transition");
            for (size_t a = 0; a < all_arcs[cell].arcs.size(); ++a) {
                const Arc& arc = all_arcs[cell].arcs[a];
                for (size_t s = 0; s < arc.states.size(); ++s)
                    for (bool rise : {true, false}) {
                        if (!state_serves(arc, s, rise)) continue;
                        ArcDeck spec = make_arc_deck(cell, corner, &arc, s, rise, table_steps, table_options);
                        std::vector<DeckPoint> points;
                        for (size_t i = 0; i < config.slew_ns.size(); ++i)
                            for (size_t j = 0; j < config.load_pf.size(); ++j) {
                                DeckPoint point;
                                point.tag = std::to_string(i) + "_" + std::to_string(j);
                                point.slew_ns = config.slew_ns[i];
                                point.load_pf = config.load_pf[j];
                                // Ramp, then room for a delay and a full transition at the library's limit
                                point.stop_ns = 0.02 + config.slew_ns[i] / 0.6 + 4 * max_transition;
                                point.charge = true;
                                points.push_back(point);
                            }
                        jobs.push_back(arc_job(context, spec, points,
                                               cell + " " + corner + " " + arc.from + "->" + arc.to + " " +
                                                   (rise ? "rise" : "fall") + " " + arc.states[s].label()));
                        keys.push_back({cell, corner, a, s, rise});
                    }

                // The other edge of a latch's enable moves no output, so its charge is measured alone
                if (arc.timing_type == "combinational") continue;
                bool opening_rises = arc.timing_type == "rising_edge";
                for (size_t s = 0; s < arc.states.size(); ++s) {
                    bool output_rise = input_rises(arc, s, true) == opening_rises;
                    if (!state_serves(arc, s, output_rise)) continue;
                    ArcDeck spec = make_arc_deck(cell, corner, &arc, s, !output_rise, table_steps, table_options);
                    DeckPoint point;
                    size_t i = middle(config.slew_ns.size());
                    point.tag = "closing";
                    point.slew_ns = config.slew_ns[i];
                    point.load_pf = config.load_pf[middle(config.load_pf.size())];
                    point.stop_ns = 0.02 + config.slew_ns[i] / 0.6 + 4 * max_transition;
                    point.charge_only = true;
                    closing_jobs.push_back({cell + "/" + corner + "/" + arc.from, jobs.size()});
                    jobs.push_back(arc_job(context, spec, {point}, cell + " " + corner + " " + arc.from + " closing edge charge"));
                    keys.push_back({cell, corner, a, s, !output_rise});
                    break;
                }
            }
        }
    }
    auto results = pool.run(jobs, "tables");

    for (const auto& cell : context.scope.cells) {
        const CellConfig& config = context.cells.at(cell);
        const CellArcs& arcs = all_arcs[cell];
        for (const auto& corner : context.scope.corners) {
            double vdd = context.kit.corner(corner).vdd;
            CellTables tables;
            tables.cell = arcs.cell;
            tables.corner = corner;
            tables.slew_ns = config.slew_ns;
            tables.load_pf = config.load_pf;
            size_t mid_i = middle(config.slew_ns.size()), mid_j = middle(config.load_pf.size());
            for (size_t a = 0; a < arcs.arcs.size(); ++a) {
                ArcTable arc_table{arcs.arcs[a].from, arcs.arcs[a].to, arcs.arcs[a].sense, {}};
                for (bool rise : {true, false}) {
                    std::vector<EdgeTable> per_state;
                    for (size_t k = 0; k < keys.size(); ++k) {
                        if (keys[k].cell != cell || keys[k].corner != corner || keys[k].arc != a || keys[k].rise != rise) continue;
                        if (results[k].values.count("q_closing")) continue;
                        EdgeTable table;
                        size_t n = config.slew_ns.size(), m = config.load_pf.size();
                        table.delay_ns.assign(n, std::vector<double>(m));
                        table.transition_ns.assign(n, std::vector<double>(m));
                        table.state.assign(n, std::vector<int>(m, int(keys[k].state)));
                        for (size_t i = 0; i < n; ++i)
                            for (size_t j = 0; j < m; ++j) {
                                std::string tag = std::to_string(i) + "_" + std::to_string(j);
                                table.delay_ns[i][j] = results[k].values.at("d_" + tag) * 1e9;
                                table.transition_ns[i][j] = results[k].values.at("t_" + tag) * 1e9;
                            }
                        per_state.push_back(table);

                        // Pin capacitance as charge over swing, at the middle of the grid
                        const Arc& arc = arcs.arcs[a];
                        bool in_rise = input_rises(arc, keys[k].state, rise);
                        double charge = results[k].values.at("q_" + std::to_string(mid_i) + "_" + std::to_string(mid_j));
                        record_capacitance(tables.pins, arc.from, in_rise, charge, vdd);
                    }
                    arc_table.edges[rise ? "rise" : "fall"] = slowest_state(per_state);
                }
                tables.arcs.push_back(arc_table);
            }
            for (const auto& [where, k] : closing_jobs) {
                if (where.rfind(cell + "/" + corner + "/", 0) != 0) continue;
                const Arc& arc = arcs.arcs[keys[k].arc];
                record_capacitance(tables.pins, arc.from, input_rises(arc, keys[k].state, keys[k].rise), results[k].values.at("q_closing"), vdd);
            }
            write_json(context.corner_dir(cell, corner) / "nldm.json", tables_to_json(tables));
            std::cerr << "tables: " << cell << " " << corner << " written\n";

            // The greatest load is the one where the output transition reaches the library's limit
            if (config.max_load_corner == corner) {
                double max_transition = read_liberty_header(context.kit.liberty_path(context.kit.corner(corner))).attribute("default_max_transition");
                MaxLoadCheck check = check_max_load(tables, max_transition);
                std::string said = cell + " " + corner + ": the slowest output transition at the greatest slew and load (" +
                                   format_g(tables.slew_ns.back()) + " ns, " + format_g(tables.load_pf.back()) + " pF) is " +
                                   format_g(check.transition_ns, 4) + " ns (" + check.arc + " " + check.edge + "), against max_transition " +
                                   format_g(max_transition, 4) + " ns; " + format_g(check.load_pf, 4) + " pF would put it there";
                if (!check.passes)
                    throw Error(said + ", so set the last load of config/cells/" + cell + ".toml to it (the check allows " +
                                format_g(max_load_tolerance * 100) + "%)");
                std::cerr << "tables: " << said << ", within " << format_g(max_load_tolerance * 100) << "%\n";
            }
        }
    }
}

}  // namespace etch
