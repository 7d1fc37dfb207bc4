// Truth table, arcs and deck set-up shared by the transient stages
#include "arcs.hpp"

#include <algorithm>

#include <iostream>
#include <set>

namespace etch {

std::string SideState::label() const {
    std::string out;
    for (const auto& [pin, level] : levels) out += (out.empty() ? "" : ",") + pin + "=" + std::to_string(level);
    for (const auto& [pin, level] : stored) out += (out.empty() ? "" : ",") + pin + "=" + std::to_string(level) + " stored";
    return out.empty() ? "none" : out;
}

std::string SideState::when() const {
    std::string out;
    for (const auto& [pin, level] : levels) out += (out.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    for (const auto& [pin, level] : stored) out += (out.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return out;
}

bool state_serves(const Arc& arc, size_t state, bool output_rise) {
    if (arc.timing_type == "combinational") return true;
    bool rises = arc.state_senses.at(state) > 0 ? output_rise : !output_rise;
    return rises == (arc.timing_type == "rising_edge");
}

void classify_ports(const Netlist& netlist, const Kit& kit, std::vector<std::string>& inputs,
                    std::vector<std::string>& outputs) {
    for (const auto& port : netlist.ports) {
        if (kit.supplies.count(port)) continue;
        bool gate = false, channel = false;
        for (const auto& device : netlist.devices) {
            gate |= device.gate == port;
            channel |= device.drain == port || device.source == port;
        }
        if (channel) outputs.push_back(port);
        else if (gate) inputs.push_back(port);
        else throw Error(netlist.cell + ": port " + port + " reaches no device");
    }
    if (inputs.empty() || outputs.empty()) throw Error(netlist.cell + ": needs at least one input and one output");
    if (inputs.size() > 12) throw Error(netlist.cell + ": more than 12 inputs would make the truth table too long");
}

std::string minimal_function(const std::vector<std::string>& inputs, const std::vector<size_t>& ones) {
    size_t count = size_t(1) << inputs.size();
    if (ones.empty()) return "0";
    if (ones.size() == count) return "1";

    // Merge implicants (value, care mask) until none combine
    using Term = std::pair<size_t, size_t>;
    size_t all = count - 1;
    std::set<Term> current, primes;
    for (size_t v : ones) current.insert({v, all});
    while (!current.empty()) {
        std::set<Term> next, merged;
        for (auto a = current.begin(); a != current.end(); ++a)
            for (auto b = std::next(a); b != current.end(); ++b) {
                if (a->second != b->second) continue;
                size_t differ = a->first ^ b->first;
                if (differ && !(differ & (differ - 1))) {
                    next.insert({a->first & ~differ, a->second & ~differ});
                    merged.insert(*a);
                    merged.insert(*b);
                }
            }
        for (const auto& term : current)
            if (!merged.count(term)) primes.insert(term);
        current = next;
    }

    // Cover the ones greedily, largest implicant first
    std::vector<Term> chosen;
    std::set<size_t> left(ones.begin(), ones.end());
    while (!left.empty()) {
        Term best{};
        size_t best_count = 0;
        for (const auto& term : primes) {
            size_t covered = 0;
            for (size_t v : left)
                if ((v & term.second) == term.first) ++covered;
            if (covered > best_count) {
                best = term;
                best_count = covered;
            }
        }
        chosen.push_back(best);
        for (auto it = left.begin(); it != left.end();)
            it = ((*it & best.second) == best.first) ? left.erase(it) : std::next(it);
    }

    // Write the terms in Liberty's syntax
    std::string function;
    for (const auto& [value, care] : chosen) {
        std::string term;
        for (size_t i = 0; i < inputs.size(); ++i)
            if ((care >> i) & 1) term += (term.empty() ? "" : "&") + std::string((value >> i) & 1 ? "" : "!") + inputs[i];
        function += (function.empty() ? "" : "|") + term;
    }
    return "(" + function + ")";
}

int logic_level(double volts, double vdd) {
    if (volts > 0.9 * vdd) return 1;
    if (volts < 0.1 * vdd) return 0;
    return -1;
}

CellArcs arcs_from_truth(const std::string& cell, const std::vector<std::string>& inputs,
                         const std::vector<std::string>& outputs, const std::vector<std::vector<int>>& rows) {
    size_t count = size_t(1) << inputs.size();
    if (rows.size() != count) throw Error(cell + ": truth table has " + std::to_string(rows.size()) + " rows, not " + std::to_string(count));
    CellArcs result;
    result.cell = cell;
    result.inputs = inputs;
    result.outputs = outputs;

    // Minimal sum of products over the rows where the output is 1
    for (size_t o = 0; o < outputs.size(); ++o) {
        std::vector<size_t> ones;
        for (size_t v = 0; v < count; ++v) {
            if (rows[v][o] != 0 && rows[v][o] != 1) throw Error(cell + ": truth table level is not 0 or 1");
            if (rows[v][o]) ones.push_back(v);
        }
        result.function[outputs[o]] = minimal_function(inputs, ones);
    }

    // An input is an arc where toggling it toggles the output under some side state
    for (size_t o = 0; o < outputs.size(); ++o) {
        for (size_t i = 0; i < inputs.size(); ++i) {
            Arc arc;
            arc.from = inputs[i];
            arc.to = outputs[o];
            std::set<int> senses;
            for (size_t v = 0; v < count; ++v) {
                if ((v >> i) & 1) continue;
                int low = rows[v][o], high = rows[v | (size_t(1) << i)][o];
                if (low == high) continue;
                SideState state;
                for (size_t k = 0; k < inputs.size(); ++k)
                    if (k != i) state.levels[inputs[k]] = (v >> k) & 1;
                arc.states.push_back(state);
                arc.state_senses.push_back(high ? 1 : -1);
                senses.insert(high ? 1 : -1);
            }
            if (arc.states.empty()) continue;
            arc.sense = senses.size() == 2 ? "non_unate" : (*senses.begin() > 0 ? "positive_unate" : "negative_unate");
            result.arcs.push_back(arc);
        }
    }
    return result;
}

CellArcs latch_arcs(const std::string& cell, const std::vector<std::string>& inputs, const std::string& output,
                    const LatchConfig& latch, const std::array<int, 2>& transparent, const std::array<std::array<int, 2>, 2>& held,
                    const std::array<std::map<std::string, int>, 2>& storage) {
    for (const auto& pin : {latch.data, latch.enable})
        if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end()) throw Error(cell + ": the latch's pin " + pin + " is no input of the netlist");
    if (inputs.size() != 2) throw Error(cell + ": a latch with inputs other than data and enable is not handled");
    int opaque = 1 - latch.transparent;

    // Check that the output follows data while transparent and holds either level while closed
    for (int d : {0, 1}) {
        if (transparent[d] < 0)
            throw Error(cell + ": " + output + " settles between the rails with " + latch.enable + "=" + std::to_string(latch.transparent) +
                        " and " + latch.data + "=" + std::to_string(d));
        for (int stored : {0, 1})
            if (held[d][stored] != stored)
                throw Error(cell + ": with " + latch.enable + "=" + std::to_string(opaque) + " and " + latch.data + "=" + std::to_string(d) + ", " +
                            output + " does not hold a stored " + std::to_string(stored) + " (it settles at " +
                            (held[d][stored] < 0 ? std::string("neither rail") : std::to_string(held[d][stored])) + ")");
    }
    if (transparent[0] == transparent[1]) throw Error(cell + ": " + output + " does not follow " + latch.data + " while transparent");
    bool inverting = transparent[1] == 0;
    for (int stored : {0, 1})
        if (storage[stored].empty()) throw Error(cell + ": no net holds a stored " + std::to_string(stored));

    CellArcs result;
    result.cell = cell;
    result.inputs = inputs;
    result.outputs = {output};
    LatchGroup group;
    group.enable = (latch.transparent ? "" : "!") + latch.enable;
    group.data_in = (inverting ? "!" : "") + latch.data;
    group.pin_enable = latch.enable;
    group.pin_data = latch.data;
    group.output = output;
    group.transparent = latch.transparent;
    group.storage = storage;
    result.latch = group;
    result.function[output] = group.variable;

    // Data to output while transparent
    Arc data;
    data.from = latch.data;
    data.to = output;
    data.sense = inverting ? "negative_unate" : "positive_unate";
    SideState open;
    open.levels[latch.enable] = latch.transparent;
    data.states.push_back(open);
    data.state_senses.push_back(inverting ? -1 : 1);
    result.arcs.push_back(data);

    // Enable to output on the opening edge, with the other level stored
    Arc enable;
    enable.from = latch.enable;
    enable.to = output;
    enable.sense = "non_unate";
    enable.timing_type = latch.transparent ? "rising_edge" : "falling_edge";
    for (int d : {0, 1}) {
        SideState state;
        state.levels[latch.data] = d;
        int after = transparent[d];
        state.stored[output] = 1 - after;
        state.nodesets = storage[1 - after];
        enable.states.push_back(state);
        // The opening edge moves the output up when it rises to 1, so the sense follows the edge
        int up = after == 1 ? 1 : -1;
        enable.state_senses.push_back(latch.transparent ? up : -up);
    }
    result.arcs.push_back(enable);
    return result;
}

json arcs_to_json(const CellArcs& arcs) {
    json out = {{"cell", arcs.cell}, {"inputs", arcs.inputs}, {"outputs", arcs.outputs}, {"function", arcs.function}};
    out["arcs"] = json::array();
    for (const auto& arc : arcs.arcs) {
        json states = json::array();
        for (size_t k = 0; k < arc.states.size(); ++k) {
            json state = {{"levels", arc.states[k].levels}, {"sense", arc.state_senses[k]}};
            if (!arc.states[k].stored.empty()) state["stored"] = arc.states[k].stored;
            if (!arc.states[k].nodesets.empty()) state["nodesets"] = arc.states[k].nodesets;
            states.push_back(state);
        }
        out["arcs"].push_back({{"from", arc.from}, {"to", arc.to}, {"sense", arc.sense}, {"timing_type", arc.timing_type}, {"side_states", states}});
    }
    if (arcs.latch)
        out["latch"] = {{"enable", arcs.latch->enable}, {"data_in", arcs.latch->data_in}, {"variable", arcs.latch->variable},
                        {"inverse", arcs.latch->inverse}, {"pin_enable", arcs.latch->pin_enable}, {"pin_data", arcs.latch->pin_data},
                        {"output", arcs.latch->output}, {"transparent", arcs.latch->transparent},
                        {"storage", {arcs.latch->storage[0], arcs.latch->storage[1]}}};
    return out;
}

CellArcs arcs_from_json(const json& value) {
    CellArcs arcs;
    try {
        arcs.cell = value.at("cell").get<std::string>();
        arcs.inputs = value.at("inputs").get<std::vector<std::string>>();
        arcs.outputs = value.at("outputs").get<std::vector<std::string>>();
        arcs.function = value.at("function").get<std::map<std::string, std::string>>();
        for (const auto& item : value.at("arcs")) {
            Arc arc;
            arc.from = item.at("from").get<std::string>();
            arc.to = item.at("to").get<std::string>();
            arc.sense = item.at("sense").get<std::string>();
            arc.timing_type = item.value("timing_type", std::string("combinational"));
            if (arc.timing_type != "combinational" && arc.timing_type != "rising_edge" && arc.timing_type != "falling_edge")
                throw Error("arcs file: timing_type " + arc.timing_type + " of " + arc.from + " to " + arc.to + " is not handled");
            for (const auto& state : item.at("side_states")) {
                SideState side;
                side.levels = state.at("levels").get<std::map<std::string, int>>();
                if (state.contains("stored")) side.stored = state.at("stored").get<std::map<std::string, int>>();
                if (state.contains("nodesets")) side.nodesets = state.at("nodesets").get<std::map<std::string, int>>();
                arc.states.push_back(side);
                arc.state_senses.push_back(state.at("sense").get<int>());
            }
            arcs.arcs.push_back(arc);
        }
        if (value.contains("latch")) {
            const json& item = value.at("latch");
            LatchGroup group;
            group.enable = item.at("enable").get<std::string>();
            group.data_in = item.at("data_in").get<std::string>();
            group.variable = item.at("variable").get<std::string>();
            group.inverse = item.at("inverse").get<std::string>();
            group.pin_enable = item.at("pin_enable").get<std::string>();
            group.pin_data = item.at("pin_data").get<std::string>();
            group.output = item.at("output").get<std::string>();
            group.transparent = item.at("transparent").get<int>();
            for (int level : {0, 1}) group.storage[level] = item.at("storage").at(level).get<std::map<std::string, int>>();
            arcs.latch = group;
        }
    } catch (const json::exception& failure) {
        throw Error(std::string("arcs file is garbled: ") + failure.what());
    }
    return arcs;
}

CellArcs load_arcs(const Context& context, const std::string& cell) {
    return arcs_from_json(read_json(context.cell_dir(cell) / "arcs.json"));
}

CellArcs scoped_arcs(const Context& context, const std::string& cell) {
    CellArcs arcs = load_arcs(context, cell);
    const auto& pins = context.scope.related_pins;
    if (pins.empty()) return arcs;
    std::vector<Arc> kept;
    for (const auto& arc : arcs.arcs)
        if (std::find(pins.begin(), pins.end(), arc.from) != pins.end()) kept.push_back(arc);
    for (const auto& pin : pins) {
        bool found = false;
        for (const auto& arc : arcs.arcs) found |= arc.from == pin;
        if (!found) throw Error(context.scope.file.string() + ": related pin " + pin + " starts no arc of " + cell);
    }
    arcs.arcs = kept;
    return arcs;
}

std::string supply_sources(const Netlist& netlist, const Kit& kit, const std::string& high) {
    std::string out;
    for (const auto& port : netlist.ports) {
        auto role = kit.supplies.find(port);
        if (role == kit.supplies.end()) continue;
        bool up = role->second == "power" || role->second == "nwell";
        out += "v_" + lower(port) + " " + lower(port) + " 0 " + (up ? high : "0") + "\n";
    }
    return out;
}

std::map<std::string, std::string> deck_values(const Context& context, const std::string& cell,
                                               const std::string& corner_name, bool mismatch) {
    const Corner& corner = context.kit.corner(corner_name);
    Netlist netlist = context.netlist(cell);
    std::string supplies = supply_sources(netlist, context.kit, format_g(corner.vdd));
    std::string ports;
    for (const auto& port : netlist.ports) ports += (ports.empty() ? "" : " ") + lower(port);
    return {{"cell", netlist.cell},
            {"corner", corner.name},
            {"models", context.models_path(corner.name, mismatch).string()},
            {"temp", format_g(corner.temp)},
            {"vdd", format_g(corner.vdd)},
            {"netlist", fs::absolute(context.netlist_path(cell)).string()},
            {"supplies", trim(supplies)},
            {"ports", ports}};
}

std::string nodeset_line(const SideState& state, const Netlist& netlist, double vdd) {
    if (state.nodesets.empty()) return "";
    std::string out = ".nodeset";
    for (const auto& [net, level] : state.nodesets) {
        bool port = std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
        out += " v(" + (port ? lower(net) : "xdut." + lower(net)) + ")=" + format_g(level ? vdd : 0.0);
    }
    return out + "\n";
}

namespace {

// Nets of a cell that no source drives: outputs and internal nets
std::vector<std::string> free_nets(const Netlist& netlist, const Kit& kit, const std::vector<std::string>& inputs) {
    std::set<std::string> nets;
    for (const auto& device : netlist.devices)
        for (const auto& net : {device.drain, device.gate, device.source}) nets.insert(net);
    std::vector<std::string> out;
    for (const auto& net : nets)
        if (!kit.supplies.count(net) && std::find(inputs.begin(), inputs.end(), net) == inputs.end()) out.push_back(net);
    return out;
}

std::string net_vector(const Netlist& netlist, const std::string& net) {
    bool port = std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
    return "v(" + (port ? lower(net) : "xdut." + lower(net)) + ")";
}

// Levels of a latch: first with the enable transparent, then closed with each level stored through nodesets of the
// nets that the transparent runs leave at a rail
CellArcs characterise_latch(Context& context, const std::string& cell, const LatchConfig& latch) {
    const std::string corner = context.scope.corners.front();
    Netlist netlist = context.netlist(cell);
    std::vector<std::string> inputs, outputs;
    classify_ports(netlist, context.kit, inputs, outputs);
    if (outputs.size() != 1 || outputs.front() != latch.output)
        throw Error(cell + ": config/cells/" + cell + ".toml names output " + latch.output + ", but the netlist's outputs are " + listing(outputs));
    double vdd = context.kit.corner(corner).vdd;
    auto nets = free_nets(netlist, context.kit, inputs);
    Pool pool(context.pool);

    auto sources = [&](int enable, int data) {
        return "v_" + lower(latch.enable) + " " + lower(latch.enable) + " 0 " + format_g(enable ? vdd : 0.0) + "\n" + "v_" +
               lower(latch.data) + " " + lower(latch.data) + " 0 " + format_g(data ? vdd : 0.0) + "\n";
    };
    auto job_for = [&](const std::string& name, const std::string& lines, bool every_net) {
        auto values = deck_values(context, cell, corner, false);
        Job job;
        values["sources"] = trim(lines);
        std::string points = "destroy all\nop\n";
        for (size_t k = 0; k < nets.size(); ++k) {
            if (!every_net && nets[k] != latch.output) continue;
            points += "let net" + std::to_string(k) + " = " + net_vector(netlist, nets[k]) + "\nprint net" + std::to_string(k) + "\n";
            job.measures.push_back("net" + std::to_string(k));
        }
        values["points"] = trim(points);
        job.name = cell + " " + name;
        job.deck = fill_template(read_text("decks/truth_table.sp"), values);
        return job;
    };
    auto output_index = size_t(std::find(nets.begin(), nets.end(), latch.output) - nets.begin());

    // Transparent: the output follows data, and each net at a rail is noted
    std::vector<Job> open_jobs;
    for (int d : {0, 1})
        open_jobs.push_back(job_for("truth table, " + latch.enable + "=" + std::to_string(latch.transparent) + " " + latch.data + "=" + std::to_string(d),
                                    sources(latch.transparent, d), true));
    auto open = pool.run(open_jobs, "arcs");
    // The nets that hold the state are those at opposite rails in the two transparent runs; the others follow the
    // enable, and a hint there from the transparent level would pull the closed solution away from the stored one
    std::array<int, 2> transparent{};
    std::array<std::map<std::string, int>, 2> storage;
    for (int d : {0, 1}) transparent[d] = logic_level(open[d].values.at("net" + std::to_string(output_index)), vdd);
    if (transparent[0] >= 0 && transparent[1] >= 0 && transparent[0] != transparent[1])
        for (size_t k = 0; k < nets.size(); ++k) {
            int low = logic_level(open[0].values.at("net" + std::to_string(k)), vdd);
            int high = logic_level(open[1].values.at("net" + std::to_string(k)), vdd);
            if (low < 0 || high < 0 || low == high) continue;
            storage[transparent[0]][nets[k]] = low;
            storage[transparent[1]][nets[k]] = high;
        }

    // Closed, with each level stored
    std::vector<Job> held_jobs;
    SideState hint[2];
    for (int stored : {0, 1}) {
        hint[stored].nodesets = storage[stored];
        for (int d : {0, 1})
            held_jobs.push_back(job_for("truth table, " + latch.enable + "=" + std::to_string(1 - latch.transparent) + " " + latch.data + "=" +
                                            std::to_string(d) + " " + latch.output + "=" + std::to_string(stored) + " stored",
                                        sources(1 - latch.transparent, d) + nodeset_line(hint[stored], netlist, vdd), false));
    }
    auto held_results = pool.run(held_jobs, "arcs");
    std::array<std::array<int, 2>, 2> held{};
    for (int stored : {0, 1})
        for (int d : {0, 1})
            held[d][stored] = logic_level(held_results[size_t(stored * 2 + d)].values.at("net" + std::to_string(output_index)), vdd);
    return latch_arcs(netlist.cell, inputs, latch.output, latch, transparent, held, storage);
}

}  // namespace

void stage_arcs(Context& context) {
    Pool pool(context.pool);
    std::vector<Job> jobs;
    std::vector<std::pair<std::string, std::string>> keys;  // cell, corner
    const std::string tt = context.scope.corners.front();
    std::vector<std::string> combinational;
    for (const auto& cell : context.scope.cells) {
        const auto& config = context.cells.at(cell);
        if (!config.latch) {
            combinational.push_back(cell);
            continue;
        }
        CellArcs arcs = characterise_latch(context, cell, *config.latch);
        write_json(context.cell_dir(cell) / "arcs.json", arcs_to_json(arcs));
        std::cerr << "arcs: " << cell << ": latch, " << arcs.latch->output << " = " << arcs.latch->variable << " with enable "
                  << arcs.latch->enable << " and data_in " << arcs.latch->data_in << ", " << arcs.arcs.size() << " arcs\n";
    }
    for (const auto& cell : combinational) {
        Netlist netlist = context.netlist(cell);
        std::vector<std::string> inputs, outputs;
        classify_ports(netlist, context.kit, inputs, outputs);
        auto values = deck_values(context, cell, tt, false);
        double vdd = context.kit.corner(tt).vdd;
        std::string sources, points;
        Job job;
        for (const auto& input : inputs) sources += "v_" + lower(input) + " " + lower(input) + " 0 0\n";
        for (size_t v = 0; v < (size_t(1) << inputs.size()); ++v) {
            points += "destroy all\n";
            for (size_t i = 0; i < inputs.size(); ++i)
                points += "alter @v_" + lower(inputs[i]) + "[dc] = " + format_g((v >> i) & 1 ? vdd : 0.0) + "\n";
            points += "op\n";
            for (const auto& output : outputs) {
                std::string name = "out" + std::to_string(v) + "_" + lower(output);
                points += "let " + name + " = v(" + lower(output) + ")\nprint " + name + "\n";
                job.measures.push_back(name);
            }
        }
        values["sources"] = trim(sources);
        values["points"] = trim(points);
        job.name = cell + " truth table";
        job.deck = fill_template(read_text("decks/truth_table.sp"), values);
        jobs.push_back(job);
    }
    auto results = pool.run(jobs, "arcs");

    for (size_t c = 0; c < combinational.size(); ++c) {
        const std::string& cell = combinational[c];
        Netlist netlist = context.netlist(cell);
        std::vector<std::string> inputs, outputs;
        classify_ports(netlist, context.kit, inputs, outputs);
        double vdd = context.kit.corner(tt).vdd;
        std::vector<std::vector<int>> rows;
        for (size_t v = 0; v < (size_t(1) << inputs.size()); ++v) {
            std::vector<int> row;
            for (const auto& output : outputs) {
                double level = results[c].values.at("out" + std::to_string(v) + "_" + lower(output));
                int logic = logic_level(level, vdd);
                if (logic < 0)
                    throw Error(cell + ": output " + output + " settles at " + format_g(level, 4) + " V for vector " + std::to_string(v));
                row.push_back(logic);
            }
            rows.push_back(row);
        }
        CellArcs arcs = arcs_from_truth(netlist.cell, inputs, outputs, rows);
        write_json(context.cell_dir(cell) / "arcs.json", arcs_to_json(arcs));
        std::cerr << "arcs: " << cell << ":";
        for (const auto& [output, function] : arcs.function) std::cerr << " " << output << " = " << function;
        std::cerr << ", " << arcs.arcs.size() << " arcs\n";
    }
}

}  // namespace etch
