// Leakage power per input state
#include "leakage.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

namespace etch {

const double balance_share = 0.01;
const double balance_floor_a = 1e-12;

namespace {

// Keep gmin and abstol far below the currents measured. At ngspice's default gmin of 1 pS each reverse-biased junction
// carries an extra 1.8 pA at 1.8 V, which made the VPWR current of lpflow_isobufsrc_1 (A=1, SLEEP=0) 16 times too
// large. KLU is left out because it returned currents that broke the balance by 2 pA on the same state.
const char* leakage_options = "gmin=1e-18 abstol=1e-16 reltol=1e-6";

// Measure names: i for a source's current, v for an output's voltage
std::string measure(char kind, size_t state, const std::string& port) {
    return std::string(1, kind) + std::to_string(state) + "_" + lower(port);
}

std::string amperes(double value) { return format_g(value, 6) + " A"; }

double finite_number(const json& value, const std::string& what) {
    if (!value.is_number() || !std::isfinite(value.get<double>())) throw Error(what + " is not a finite number");
    return value.get<double>();
}

struct Plan {
    std::string cell, corner;
    double vdd = 0;
    std::vector<std::string> inputs, outputs;
    std::vector<SourceReading> supplies;
    std::optional<LatchGroup> latch;
    std::vector<SideState> states;
    std::vector<size_t> jobs, vectors;  // each state's job, and its input vector, which numbers its measures
};

// States of one deck, to name the one a failed job lacks
struct DeckStates {
    std::string where;
    std::vector<std::pair<std::string, std::vector<std::string>>> measures;  // state label, its measure names
};

// Run the jobs; a failed job names the first state whose currents its log lacks
std::vector<JobResult> run_jobs(Pool& pool, const std::vector<Job>& jobs, const std::vector<DeckStates>& decks) {
    try {
        return pool.run(jobs, "leakage");
    } catch (const Interrupted&) {
        throw;
    } catch (const Error& failure) {
        std::string message = failure.what();
        static const std::regex kept(R"(\(deck and log in (.+)\)$)");
        std::istringstream lines(failure.what());
        std::string line;
        while (std::getline(lines, line)) {
            for (size_t k = 0; k < jobs.size(); ++k) {
                std::smatch match;
                if (!starts_with(line, "  " + jobs[k].name + ": ") || !std::regex_search(line, match, kept)) continue;
                fs::path log = fs::path(match[1].str()) / "ngspice.log";
                const std::string& where = decks[k].where;
                if (!fs::exists(log)) {
                    message += "\nleakage: " + where + ": no log at " + log.string() + " to name the failed state";
                    continue;
                }
                std::string state = first_unprinted_state(read_text(log), decks[k].measures);
                message += "\nleakage: " + where + ": " +
                           (state.empty() ? "every state printed its currents, so the failure is not tied to one state"
                                          : "state " + state + " has no operating point (its currents were not printed)");
            }
        }
        throw Error(message);
    }
}

// Read a latch's pins and storage nets from the arcs stage, checked against the netlist's ports
LatchGroup latch_of(const Context& context, const std::string& cell, const std::vector<std::string>& inputs,
                    const std::vector<std::string>& outputs) {
    fs::path path = context.cell_dir(cell) / "arcs.json";
    if (!fs::is_regular_file(path)) throw Error(path.string() + " not found: run the arcs stage first");
    CellArcs arcs = load_arcs(context, cell);
    if (!arcs.latch) throw Error(path.string() + " has no latch, but config/cells/" + cell + ".toml describes one: run the arcs stage again");
    const LatchGroup& latch = *arcs.latch;
    if (std::find(inputs.begin(), inputs.end(), latch.pin_enable) == inputs.end())
        throw Error(path.string() + ": the latch's enable " + latch.pin_enable + " is not an input of the netlist (" + listing(inputs) + ")");
    if (std::find(outputs.begin(), outputs.end(), latch.output) == outputs.end())
        throw Error(path.string() + ": the latch's output " + latch.output + " is not an output of the netlist (" + listing(outputs) + ")");
    for (int level : {0, 1})
        if (latch.storage[level].empty()) throw Error(path.string() + ": no net holds a stored " + std::to_string(level));
    return latch;
}

}  // namespace

double leakage_unit_watts(const std::string& text) {
    static const std::regex pattern(R"(^\s*("?)\s*(1|10|100)\s*([munp])W\s*\1\s*$)");
    std::smatch match;
    if (!std::regex_match(text, match, pattern))
        throw Error("leakage_power_unit '" + text + "' is not one of 1, 10 or 100 mW, uW, nW or pW");
    static const std::map<std::string, double> prefix = {{"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}};
    return std::stod(match[2].str()) * prefix.at(match[3].str());
}

Balance current_balance(const std::vector<SourceReading>& supplies, const std::vector<SourceReading>& inputs) {
    Balance balance;
    for (const auto& source : supplies) {
        if (source.volts > 0) balance.drawn_a += source.current_a;
        else balance.returned_a -= source.current_a;
    }
    for (const auto& source : inputs) balance.returned_a -= source.current_a;
    balance.allowed_a = std::max(balance_share * std::abs(balance.drawn_a), balance_floor_a);
    balance.holds = std::abs(balance.drawn_a - balance.returned_a) <= balance.allowed_a;
    return balance;
}

json leakage_state(const SideState& state, const std::vector<SourceReading>& supplies,
                   const std::vector<SourceReading>& inputs, const std::map<std::string, double>& outputs_v,
                   const std::string& where) {
    std::string named = where + ", state " + state.label();
    Balance balance = current_balance(supplies, inputs);
    if (!balance.holds)
        throw Error(named + ": the sources at the supply voltage deliver " + amperes(balance.drawn_a) + " but " +
                    amperes(balance.returned_a) + " returns to the ground, well and input sources, more apart than " +
                    amperes(balance.allowed_a) + " (1% or 1 pA)");

    // Sum volts times current of each source; one at 0 V adds nothing
    auto records = [](const std::vector<SourceReading>& sources, bool roles, double& total) {
        json out = json::object();
        for (const auto& source : sources) {
            double power = source.volts == 0 ? 0.0 : source.volts * source.current_a;
            total += power;
            out[source.port] = {{"volts", source.volts}, {"current_a", source.current_a}, {"power_w", power}};
            if (roles) out[source.port]["role"] = source.role;
        }
        return out;
    };
    double power = 0, input_power = 0;
    json record = {{"levels", state.levels}, {"when", state.when()}};
    if (!state.stored.empty()) record["stored"] = state.stored;
    record["supplies"] = records(supplies, true, power);
    record["inputs"] = records(inputs, false, input_power);
    if (!(power > 0)) throw Error(named + ": the supplies deliver " + format_g(power, 6) + " W, so the cell takes no power from them");
    record["power_w"] = power;
    record["input_power_w"] = input_power;
    record["outputs_v"] = outputs_v;
    record["balance"] = {{"drawn_a", balance.drawn_a}, {"returned_a", balance.returned_a}, {"allowed_a", balance.allowed_a}};
    return record;
}

void check_output_level(const SideState& state, const std::string& output, double volts, double vdd, const std::string& where) {
    int settled = logic_level(volts, vdd);
    auto stored = state.stored.find(output);
    if (stored != state.stored.end() && settled != stored->second)
        throw Error(where + ", state " + state.label() + ": output " + output + " settles at " + format_g(volts, 4) +
                    " V and does not hold the stored " + std::to_string(stored->second));
    if (settled < 0)
        throw Error(where + ", state " + state.label() + ": output " + output + " settles at " + format_g(volts, 4) +
                    " V, away from both rails, so the operating point is not trusted");
}

LeakageStates leakage_from_json(const json& leakage) {
    LeakageStates out;
    try {
        out.cell = leakage.at("cell").get<std::string>();
        out.corner = leakage.at("corner").get<std::string>();
        if (leakage.contains("latch")) {
            const json& item = leakage.at("latch");
            LeakageLatch latch;
            latch.output = item.at("output").get<std::string>();
            latch.enable = item.at("enable").get<std::string>();
            const json& transparent = item.at("transparent");
            if (!transparent.is_number_integer() || (transparent != 0 && transparent != 1)) throw Error("latch transparent is not 0 or 1");
            latch.transparent = transparent.get<int>();
            out.latch = latch;
        }
        const json& states = leakage.at("states");
        if (!states.is_array() || states.empty()) throw Error("states is not a list of states");
        std::set<std::pair<std::map<std::string, int>, std::map<std::string, int>>> seen;
        for (size_t k = 0; k < states.size(); ++k) {
            std::string which = "state " + std::to_string(k);
            const json& levels = states[k].at("levels");
            if (!levels.is_object() || levels.empty()) throw Error(which + ": levels is not a table of input levels");
            SideState state;
            for (const auto& [pin, level] : levels.items()) {
                if (!level.is_number_integer() || (level != 0 && level != 1)) throw Error(which + ": level of " + pin + " is not 0 or 1");
                state.levels[pin] = level.get<int>();
            }
            if (k > 0) {
                for (const auto& [pin, level] : out.states.front().levels)
                    if (!state.levels.count(pin)) throw Error(which + " has no level for " + pin);
                if (state.levels.size() != out.states.front().levels.size()) throw Error(which + " names other inputs than state 0");
            }

            // Read the stored level of a closed latch
            if (states[k].contains("stored")) {
                const json& stored = states[k].at("stored");
                if (!stored.is_object()) throw Error(which + ": stored is not a table of stored levels");
                for (const auto& [pin, level] : stored.items()) {
                    if (!level.is_number_integer() || (level != 0 && level != 1)) throw Error(which + ": stored level of " + pin + " is not 0 or 1");
                    state.stored[pin] = level.get<int>();
                }
            }
            if (!out.latch && !state.stored.empty()) throw Error(which + " stores " + state.label() + ", but the file describes no latch");
            if (out.latch) {
                const LeakageLatch& latch = *out.latch;
                if (!state.levels.count(latch.enable)) throw Error(which + " has no level for the latch's enable " + latch.enable);
                if (state.levels.count(latch.output)) throw Error(which + " gives the latch's output " + latch.output + " as an input level");
                for (const auto& [pin, level] : state.stored)
                    if (pin != latch.output) throw Error(which + ": stored names " + pin + ", which is not the latch's output " + latch.output);
                bool open = state.levels.at(latch.enable) == latch.transparent;
                if (open && !state.stored.empty())
                    throw Error(which + " stores a level of " + latch.output + ", but the latch is transparent with " + latch.enable + "=" +
                                std::to_string(latch.transparent));
                if (!open && state.stored.empty())
                    throw Error(which + " stores no level of " + latch.output + ", but the latch is closed with " + latch.enable + "=" +
                                std::to_string(1 - latch.transparent));
            }
            if (!seen.insert({state.levels, state.stored}).second) throw Error(which + " repeats the levels " + state.label());
            std::string when = states[k].at("when").get<std::string>();
            if (when != state.when()) throw Error(which + ": when \"" + when + "\" is not that of its levels, \"" + state.when() + "\"");
            out.states.push_back(state);
            out.power_w.push_back(finite_number(states[k].at("power_w"), which + " power_w"));
        }

        // Check for every input vector once, or with a latch every closed one once with each stored level
        size_t inputs = out.states.front().levels.size();
        if (inputs >= 16) throw Error(std::to_string(inputs) + " inputs are too many for every input vector");
        if (!out.latch && out.states.size() != (size_t(1) << inputs))
            throw Error(std::to_string(out.states.size()) + " states for " + std::to_string(inputs) + " inputs, not every input vector once");
        if (out.latch) {
            std::vector<std::string> pins;
            for (const auto& [pin, level] : out.states.front().levels) pins.push_back(pin);
            for (size_t v = 0; v < (size_t(1) << inputs); ++v) {
                SideState vector;
                for (size_t i = 0; i < inputs; ++i) vector.levels[pins[i]] = (v >> i) & 1;
                if (vector.levels.at(out.latch->enable) == out.latch->transparent) {
                    if (!seen.count({vector.levels, {}}))
                        throw Error("transparent vector " + vector.label() + " has no state, so the states are not every transparent vector once");
                    continue;
                }
                for (int level : {0, 1})
                    if (!seen.count({vector.levels, {{out.latch->output, level}}}))
                        throw Error("closed vector " + vector.label() + " has no state with " + out.latch->output + "=" + std::to_string(level) +
                                    " stored, so the states are not every closed vector once with each stored level");
            }
        }

        // Equal probability of every state
        out.cell_leakage_power_w = finite_number(leakage.at("cell_leakage_power_w"), "cell_leakage_power_w");
        double mean = 0;
        for (double power : out.power_w) mean += power / double(out.power_w.size());
        if (std::abs(mean - out.cell_leakage_power_w) > 1e-9 * std::abs(mean))
            throw Error("cell_leakage_power_w " + format_g(out.cell_leakage_power_w) + " W is not the mean of the states, " + format_g(mean) + " W");
    } catch (const json::exception& failure) {
        throw Error(std::string("garbled: ") + failure.what());
    }
    return out;
}

LeakageStates read_leakage(const fs::path& path) {
    if (!fs::is_regular_file(path)) throw Error(path.string() + " not found: run the leakage stage first");
    try {
        return leakage_from_json(read_json(path));
    } catch (const Error& failure) {
        std::string what = failure.what();
        throw Error(starts_with(what, path.string()) ? what : path.string() + ": " + what);
    }
}

std::string leakage_groups(const LeakageStates& states, double watts_per_unit) {
    if (!std::isfinite(watts_per_unit) || watts_per_unit <= 0) throw Error("leakage unit of " + format_g(watts_per_unit) + " W is not positive");
    std::ostringstream out;
    if (states.latch)
        out << "        /* cell_leakage_power is the mean over the " << states.states.size()
            << " states, each taken as equally likely, where each input vector with " << states.latch->enable << "="
            << 1 - states.latch->transparent << " is one state with " << states.latch->output << " stored at 0 and one at 1 */\n";
    else
        out << "        /* cell_leakage_power is the mean over the " << states.states.size()
            << " input states, each taken as equally likely */\n";
    out << "        cell_leakage_power : " << format_g(states.cell_leakage_power_w / watts_per_unit, 8) << ";\n";
    for (size_t k = 0; k < states.states.size(); ++k)
        out << "        leakage_power () {\n"
            << "            value : " << format_g(states.power_w[k] / watts_per_unit, 8) << ";\n"
            << "            when : \"" << states.states[k].when() << "\";\n"
            << "        }\n";
    return out.str();
}

LeakageExtremes leakage_extremes(const LeakageStates& leakage) {
    if (leakage.power_w.empty()) throw Error("leakage of " + leakage.cell + " has no states");
    LeakageExtremes extremes;
    for (size_t k = 1; k < leakage.power_w.size(); ++k) {
        if (leakage.power_w[k] > leakage.power_w[extremes.greatest]) extremes.greatest = k;
        if (leakage.power_w[k] < leakage.power_w[extremes.least]) extremes.least = k;
    }
    return extremes;
}

std::string first_unprinted_state(const std::string& log,
                                  const std::vector<std::pair<std::string, std::vector<std::string>>>& states) {
    for (const auto& [label, names] : states) {
        try {
            parse_measures(log, names);
        } catch (const Error&) {
            return label;
        }
    }
    return "";
}

void stage_leakage(Context& context) {
    Pool pool(context.pool);
    std::vector<Plan> plans;
    std::vector<Job> jobs;
    std::vector<DeckStates> decks;
    std::string deck = read_text("decks/leakage.sp");
    for (const auto& cell : context.scope.cells) {
        Netlist netlist = context.netlist(cell);
        std::vector<std::string> inputs, outputs;
        classify_ports(netlist, context.kit, inputs, outputs);
        std::optional<LatchGroup> latch;
        if (context.cells.at(cell).latch) latch = latch_of(context, cell, inputs, outputs);
        for (const auto& corner_name : context.scope.corners) {
            auto values = deck_values(context, cell, corner_name, false);
            Plan plan;
            plan.cell = cell;
            plan.corner = corner_name;
            plan.vdd = context.kit.corner(corner_name).vdd;
            plan.inputs = inputs;
            plan.outputs = outputs;
            plan.latch = latch;
            std::string where = cell + " " + corner_name;

            // Take each supply's level from the deck's own source line
            std::istringstream lines(values.at("supplies"));
            std::string line;
            while (std::getline(lines, line)) {
                auto words = split_words(line);
                if (words.size() != 4) throw Error(cell + ": supply line '" + line + "' is not NAME NODE 0 VOLTS");
                std::string port;
                for (const auto& candidate : netlist.ports)
                    if (lower(candidate) == words[1]) port = candidate;
                if (port.empty() || !context.kit.supplies.count(port)) throw Error(cell + ": supply line '" + line + "' names no supply port");
                plan.supplies.push_back({port, context.kit.supplies.at(port), parse_number(words[3], cell + " supply " + port), 0});
            }
            if (plan.supplies.empty()) throw Error(cell + ": no supply port to measure leakage from");

            // List the states: every input vector (bit i for input i), and a closed latch's once with each level stored
            for (size_t v = 0; v < (size_t(1) << inputs.size()); ++v) {
                SideState state;
                for (size_t i = 0; i < inputs.size(); ++i) state.levels[inputs[i]] = (v >> i) & 1;
                if (latch && state.levels.at(latch->pin_enable) != latch->transparent) {
                    for (int level : {0, 1}) {
                        SideState closed = state;
                        closed.stored[latch->output] = level;
                        closed.nodesets = latch->storage[level];
                        plan.states.push_back(closed);
                        plan.vectors.push_back(v);
                    }
                    continue;
                }
                plan.states.push_back(state);
                plan.vectors.push_back(v);
            }

            // Group the states by their nodesets, one deck each, because a .nodeset card holds for the whole deck
            std::vector<std::vector<size_t>> groups;
            for (size_t k = 0; k < plan.states.size(); ++k) {
                auto group = std::find_if(groups.begin(), groups.end(), [&](const std::vector<size_t>& members) {
                    return plan.states[members.front()].nodesets == plan.states[k].nodesets;
                });
                if (group == groups.end()) groups.push_back({k});
                else group->push_back(k);
            }
            plan.jobs.resize(plan.states.size());

            // Write one operating point per state
            for (const auto& group : groups) {
                const SideState& first = plan.states[group.front()];
                std::string sources, points;
                Job job;
                DeckStates named;
                named.where = where;
                for (const auto& input : inputs) sources += "v_" + lower(input) + " " + lower(input) + " 0 0\n";
                sources += nodeset_line(first, netlist, plan.vdd);
                for (size_t k : group) {
                    const SideState& state = plan.states[k];
                    size_t v = plan.vectors[k];
                    std::string spoken = state.label();
                    std::replace(spoken.begin(), spoken.end(), ',', ' ');
                    points += "destroy all\necho state " + std::to_string(v) + ": " + spoken + "\n";
                    for (size_t i = 0; i < inputs.size(); ++i)
                        points += "alter @v_" + lower(inputs[i]) + "[dc] = " + format_g((v >> i) & 1 ? plan.vdd : 0.0) + "\n";
                    points += "op\n";
                    std::vector<std::string> sourced, names;
                    for (const auto& source : plan.supplies) sourced.push_back(source.port);
                    sourced.insert(sourced.end(), inputs.begin(), inputs.end());
                    for (const auto& port : sourced) {
                        names.push_back(measure('i', v, port));
                        points += "let " + names.back() + " = i(v_" + lower(port) + ")\nprint " + names.back() + "\n";
                    }
                    for (const auto& output : outputs) {
                        names.push_back(measure('v', v, output));
                        points += "let " + names.back() + " = v(" + lower(output) + ")\nprint " + names.back() + "\n";
                    }
                    job.measures.insert(job.measures.end(), names.begin(), names.end());
                    named.measures.push_back({state.label(), names});
                    plan.jobs[k] = jobs.size();
                }
                auto filled = values;
                filled["options"] = leakage_options;
                filled["sources"] = trim(sources);
                filled["points"] = trim(points);
                job.name = where + " leakage";
                if (latch) {
                    std::string held;
                    for (const auto& [pin, level] : first.stored) held += ", " + pin + "=" + std::to_string(level) + " stored";
                    job.name += held.empty() ? ", transparent" : held;
                }
                job.deck = fill_template(deck, filled);
                jobs.push_back(job);
                decks.push_back(named);
            }
            plans.push_back(plan);
        }
    }
    auto results = run_jobs(pool, jobs, decks);

    for (const Plan& plan : plans) {
        std::string where = plan.cell + " " + plan.corner;
        json states = json::array();
        double total = 0;

        // Turn each source's current, which ngspice gives into its positive node, into the current it drives into the cell
        for (size_t k = 0; k < plan.states.size(); ++k) {
            const SideState& state = plan.states[k];
            const auto& printed = results[plan.jobs[k]].values;
            size_t v = plan.vectors[k];
            std::vector<SourceReading> supplies = plan.supplies, inputs;
            for (auto& source : supplies) source.current_a = -printed.at(measure('i', v, source.port));
            for (const auto& input : plan.inputs)
                inputs.push_back({input, "input", state.levels.at(input) ? plan.vdd : 0.0, -printed.at(measure('i', v, input))});

            std::map<std::string, double> outputs_v;
            for (const auto& output : plan.outputs) {
                outputs_v[output] = printed.at(measure('v', v, output));
                check_output_level(state, output, outputs_v[output], plan.vdd, where);
            }
            states.push_back(leakage_state(state, supplies, inputs, outputs_v, where));
            total += states.back()["power_w"].get<double>();
        }

        std::string weighting = "cell_leakage_power_w is the mean over the states, each input state taken as equally likely";
        if (plan.latch)
            weighting = "cell_leakage_power_w is the mean over the states, each taken as equally likely, where each input vector with " +
                        plan.latch->pin_enable + "=" + std::to_string(1 - plan.latch->transparent) + " is one state with " +
                        plan.latch->output + " stored at 0 and one at 1";
        json leakage = {{"cell", context.kit.full_name(plan.cell)},
                        {"corner", plan.corner},
                        {"vdd_v", plan.vdd},
                        {"temp_c", context.kit.corner(plan.corner).temp},
                        {"inputs", plan.inputs},
                        {"options", leakage_options},
                        {"weighting", weighting},
                        {"current_sign", "current_a is the current a source drives into its port, negative where current leaves the cell"},
                        {"cell_leakage_power_w", total / double(plan.states.size())},
                        {"states", states}};
        if (plan.latch)
            leakage["latch"] = {{"output", plan.latch->output}, {"enable", plan.latch->pin_enable}, {"transparent", plan.latch->transparent}};

        // Read the file's content back as the Liberty writer will
        LeakageStates written = leakage_from_json(leakage);
        write_json(context.corner_dir(plan.cell, plan.corner) / "leakage.json", leakage);
        LeakageExtremes extremes = leakage_extremes(written);
        auto nanowatts = [](double watts) { return format_g(watts * 1e9, 4) + " nW"; };
        std::cerr << "leakage: " << where << ": mean " << nanowatts(written.cell_leakage_power_w) << " over "
                  << written.states.size() << " states, greatest " << written.states[extremes.greatest].when() << " "
                  << nanowatts(written.power_w[extremes.greatest]) << ", least " << written.states[extremes.least].when()
                  << " " << nanowatts(written.power_w[extremes.least]) << "\n";
    }
}

}  // namespace etch
