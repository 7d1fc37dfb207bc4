// Truth table, arcs and deck set-up shared by the transient stages
#include "arcs.hpp"

#include <algorithm>

#include <iostream>
#include <set>

namespace etch {

std::string SideState::label() const {
    std::string out;
    for (const auto& [pin, level] : levels) out += (out.empty() ? "" : ",") + pin + "=" + std::to_string(level);
    return out.empty() ? "none" : out;
}

std::string SideState::when() const {
    std::string out;
    for (const auto& [pin, level] : levels) out += (out.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return out;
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

json arcs_to_json(const CellArcs& arcs) {
    json out = {{"cell", arcs.cell}, {"inputs", arcs.inputs}, {"outputs", arcs.outputs}, {"function", arcs.function}};
    out["arcs"] = json::array();
    for (const auto& arc : arcs.arcs) {
        json states = json::array();
        for (size_t k = 0; k < arc.states.size(); ++k)
            states.push_back({{"levels", arc.states[k].levels}, {"sense", arc.state_senses[k]}});
        out["arcs"].push_back({{"from", arc.from}, {"to", arc.to}, {"sense", arc.sense}, {"side_states", states}});
    }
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
            for (const auto& state : item.at("side_states")) {
                SideState side;
                side.levels = state.at("levels").get<std::map<std::string, int>>();
                arc.states.push_back(side);
                arc.state_senses.push_back(state.at("sense").get<int>());
            }
            arcs.arcs.push_back(arc);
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

std::map<std::string, std::string> deck_values(const Context& context, const std::string& cell,
                                               const std::string& corner_name, bool mismatch) {
    const Corner& corner = context.kit.corner(corner_name);
    Netlist netlist = context.netlist(cell);
    std::string supplies;
    for (const auto& port : netlist.ports) {
        auto role = context.kit.supplies.find(port);
        if (role == context.kit.supplies.end()) continue;
        bool high = role->second == "power" || role->second == "nwell";
        supplies += "v_" + lower(port) + " " + lower(port) + " 0 " + (high ? format_g(corner.vdd) : "0") + "\n";
    }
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

void stage_arcs(Context& context) {
    Pool pool(context.pool);
    std::vector<Job> jobs;
    std::vector<std::pair<std::string, std::string>> keys;  // cell, corner
    const std::string tt = context.scope.corners.front();
    for (const auto& cell : context.scope.cells) {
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

    for (size_t c = 0; c < context.scope.cells.size(); ++c) {
        const std::string& cell = context.scope.cells[c];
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
