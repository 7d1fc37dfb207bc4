// Roles of a cell's devices
#include "roles.hpp"

#include "stack.hpp"

#include <algorithm>
#include <functional>
#include <numeric>
#include <optional>
#include <set>

namespace etch {

namespace {

// Series-parallel network of one polarity, each leaf holding the fingers of one gate
struct Network {
    enum Kind { leaf, series, parallel };
    Kind kind = leaf;
    std::string gate;
    std::vector<std::string> devices;
    std::vector<Network> children;

    std::string signature() const {
        if (kind == leaf) return gate;
        std::string out = kind == series ? "S(" : "P(";
        for (const auto& child : children) out += child.signature() + ",";
        return out + ")";
    }
};

// Add the fingers of an equal network into another
void merge_fingers(Network& into, const Network& from) {
    into.devices.insert(into.devices.end(), from.devices.begin(), from.devices.end());
    for (size_t i = 0; i < into.children.size(); ++i) merge_fingers(into.children[i], from.children[i]);
}

Network combine(Network::Kind kind, const Network& first, const Network& second) {
    Network out;
    out.kind = kind;
    for (const auto* part : {&first, &second}) {
        if (part->kind == kind) out.children.insert(out.children.end(), part->children.begin(), part->children.end());
        else out.children.push_back(*part);
    }

    // Fold equal parallel branches into one, as they are fingers of one function
    if (kind == Network::parallel) {
        std::vector<Network> unique;
        for (const auto& child : out.children) {
            auto same = std::find_if(unique.begin(), unique.end(), [&](const Network& n) { return n.signature() == child.signature(); });
            if (same == unique.end()) unique.push_back(child);
            else merge_fingers(*same, child);
        }
        out.children = unique;
        if (out.children.size() == 1) return out.children.front();
    }
    std::stable_sort(out.children.begin(), out.children.end(),
                     [](const Network& a, const Network& b) { return a.signature() < b.signature(); });
    return out;
}

struct Edge {
    std::string from, to;
    Network network;
};

bool same_ends(const Edge& a, const Edge& b) {
    return (a.from == b.from && a.to == b.to) || (a.from == b.to && a.to == b.from);
}

// Reduce a network between the output and the rail (the empty net) to one expression, if it is series-parallel
std::optional<Network> reduce(std::vector<Edge> edges, const std::string& output) {
    if (edges.empty()) return std::nullopt;
    for (const auto& edge : edges)
        if (edge.from == edge.to) return std::nullopt;
    for (bool changed = true; changed && edges.size() > 1;) {
        changed = false;

        // Merge two edges on the same nets
        for (size_t i = 0; i < edges.size() && !changed; ++i)
            for (size_t j = i + 1; j < edges.size() && !changed; ++j)
                if (same_ends(edges[i], edges[j])) {
                    edges[i].network = combine(Network::parallel, edges[i].network, edges[j].network);
                    edges.erase(edges.begin() + j);
                    changed = true;
                }
        if (changed) continue;

        // Merge two edges through an inner net that nothing else touches
        std::map<std::string, std::vector<size_t>> at;
        for (size_t i = 0; i < edges.size(); ++i) {
            at[edges[i].from].push_back(i);
            at[edges[i].to].push_back(i);
        }
        for (const auto& [net, touching] : at) {
            if (net == output || net.empty() || touching.size() != 2) continue;
            Edge& first = edges[touching[0]];
            const Edge& second = edges[touching[1]];
            std::string near = first.from == net ? first.to : first.from;
            std::string far = second.from == net ? second.to : second.from;
            first = {near, far, combine(Network::series, first.network, second.network)};
            edges.erase(edges.begin() + touching[1]);
            changed = true;
            break;
        }
    }
    Edge whole{output, "", {}};
    if (edges.size() != 1 || !same_ends(edges.front(), whole)) return std::nullopt;
    return edges.front().network;
}

// Find whether a device sits under a series node of the network
std::optional<bool> in_series(const Network& network, const std::string& device, bool below_series = false) {
    if (network.kind == Network::leaf) {
        if (std::find(network.devices.begin(), network.devices.end(), device) != network.devices.end()) return below_series;
        return std::nullopt;
    }
    for (const auto& child : network.children)
        if (auto found = in_series(child, device, below_series || network.kind == Network::series)) return found;
    return std::nullopt;
}

// Collect the distinct gates of a network made of leaves under one node of this kind
std::set<std::string> flat_gates(const Network& network, Network::Kind kind) {
    if (network.kind != kind) return {};
    std::set<std::string> gates;
    for (const auto& child : network.children) {
        if (child.kind != Network::leaf || !gates.insert(child.gate).second) return {};
    }
    return gates;
}

struct Stage {
    std::vector<const Device*> devices;
    std::set<std::string> nets;
    std::vector<std::string> outputs;
    std::vector<std::string> driven_ports;
    std::optional<Network> pull_down, pull_up;
    std::string kind;   // inverter, NAND, NOR, or empty where the networks are not of a simple gate
    std::string input;  // gate of an inverter
    bool feedback = false;
};

}  // namespace

std::map<std::string, std::string> device_roles(const Netlist& netlist, const Kit& kit) {
    if (netlist.devices.empty()) throw Error(netlist.cell + ": no devices to give roles to");
    for (const auto& device : netlist.devices) model_is_pmos(device.model);
    auto supply = [&](const std::string& net) { return kit.supplies.count(net) > 0; };
    auto rail_of = [&](const std::string& net) { return supply(net) ? kit.supplies.at(net) : std::string(); };

    // Sort the ports into gate-only inputs and channel outputs
    std::set<std::string> inputs, outputs;
    for (const auto& port : netlist.ports) {
        if (supply(port)) continue;
        bool gate = false, channel = false;
        for (const auto& device : netlist.devices) {
            gate |= device.gate == port;
            channel |= device.drain == port || device.source == port;
        }
        if (channel) outputs.insert(port);
        else if (gate) inputs.insert(port);
    }
    if (outputs.empty()) throw Error(netlist.cell + ": no output port, so no stage can be named");

    // Find transmission gates: an NMOS and a PMOS on the same two signal nets
    std::set<const Device*> passes;
    for (const auto& device : netlist.devices) {
        if (supply(device.drain) || supply(device.source) || device.drain == device.source) continue;
        for (const auto& other : netlist.devices) {
            bool same = (other.drain == device.drain && other.source == device.source) ||
                        (other.drain == device.source && other.source == device.drain);
            if (same && other.pmos() != device.pmos()) passes.insert(&device);
        }
    }

    // Join the other devices into channel-connected stages
    std::vector<size_t> parent(netlist.devices.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<size_t(size_t)> root = [&](size_t i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    std::map<std::string, size_t> first_on;
    for (size_t i = 0; i < netlist.devices.size(); ++i) {
        const Device& device = netlist.devices[i];
        if (passes.count(&device)) continue;
        for (const auto& net : {device.drain, device.source}) {
            if (supply(net)) continue;
            auto [found, fresh] = first_on.emplace(net, i);
            if (!fresh) parent[root(i)] = root(found->second);
        }
    }
    std::map<size_t, Stage> by_root;
    std::map<std::string, size_t> stage_of_device;
    for (size_t i = 0; i < netlist.devices.size(); ++i) {
        const Device& device = netlist.devices[i];
        if (passes.count(&device)) continue;
        Stage& stage = by_root[root(i)];
        stage.devices.push_back(&device);
        for (const auto& net : {device.drain, device.source})
            if (!supply(net)) stage.nets.insert(net);
        stage_of_device[device.name] = root(i);
    }

    // Mark the nets a stage drives: output ports, gates and transmission gates
    for (auto& [key, stage] : by_root)
        for (const auto& net : stage.nets) {
            bool driven = outputs.count(net) > 0;
            for (const auto& device : netlist.devices)
                driven |= device.gate == net || (passes.count(&device) && (device.drain == net || device.source == net));
            if (driven) stage.outputs.push_back(net);
            if (outputs.count(net)) stage.driven_ports.push_back(net);
        }

    // Reduce the pull-down and pull-up networks of single-output stages
    for (auto& [key, stage] : by_root) {
        if (stage.outputs.size() != 1) continue;
        const std::string& output = stage.outputs.front();
        bool clean = true;
        std::vector<Edge> down, up;
        for (const auto* device : stage.devices) {
            const char* rail = device->pmos() ? "power" : "ground";
            Edge edge{device->drain, device->source, {Network::leaf, device->gate, {device->name}, {}}};
            for (auto* end : {&edge.from, &edge.to})
                if (supply(*end)) {
                    clean &= rail_of(*end) == rail;
                    end->clear();
                }
            (device->pmos() ? up : down).push_back(edge);
        }
        for (const auto& net : stage.nets) {
            if (net == output) continue;
            bool nmos = false, pmos = false;
            for (const auto* device : stage.devices)
                if (device->drain == net || device->source == net) (device->pmos() ? pmos : nmos) = true;
            clean &= !(nmos && pmos);
        }
        if (!clean) continue;
        stage.pull_down = reduce(down, output);
        stage.pull_up = reduce(up, output);
        if (!stage.pull_down || !stage.pull_up) {
            stage.pull_down.reset();
            stage.pull_up.reset();
            continue;
        }

        // Name simple gates from the shape of the two networks
        const Network& low = *stage.pull_down;
        const Network& high = *stage.pull_up;
        if (low.kind == Network::leaf && high.kind == Network::leaf && low.gate == high.gate) {
            stage.kind = "inverter";
            stage.input = low.gate;
        }
        auto low_series = flat_gates(low, Network::series), high_parallel = flat_gates(high, Network::parallel);
        auto low_parallel = flat_gates(low, Network::parallel), high_series = flat_gates(high, Network::series);
        if (!low_series.empty() && low_series == high_parallel) stage.kind = "NAND";
        if (!low_parallel.empty() && low_parallel == high_series) stage.kind = "NOR";
    }

    // Call an internal inverter feedback when all it gates leads back to its own input
    for (auto& [key, stage] : by_root) {
        if (stage.kind != "inverter" || inputs.count(stage.input) || outputs.count(stage.outputs.front())) continue;
        bool gates_any = false, all_return = true;
        for (const auto& device : netlist.devices) {
            if (device.gate != stage.outputs.front()) continue;
            gates_any = true;
            std::set<std::string> seeds;
            for (const auto& net : {device.drain, device.source})
                if (!supply(net)) seeds.insert(net);
            all_return &= fan_out(netlist, kit, seeds).count(stage.input) > 0;
        }
        stage.feedback = gates_any && all_return;
    }

    // Name each gate signal
    std::map<std::string, std::string> inverted;
    for (const auto& [key, stage] : by_root)
        if (stage.kind == "inverter" && inputs.count(stage.input)) inverted[stage.outputs.front()] = "inverted " + stage.input;
    auto signal = [&](const std::string& net) {
        auto found = inverted.find(net);
        return found == inverted.end() ? net : found->second;
    };

    // Name each stage by what it drives
    std::map<size_t, std::string> phrases;
    auto join = [](const std::vector<std::string>& names, const std::string& between) {
        std::string out;
        for (const auto& name : names) out += (out.empty() ? "" : between) + name;
        return out;
    };
    for (const auto& [key, stage] : by_root) {
        std::string& phrase = phrases[key];
        if (!stage.driven_ports.empty()) {
            phrase = "output " + (stage.kind.empty() ? std::string("stage") : stage.kind) + " (" + join(stage.driven_ports, ", ") + ")";
        } else if (stage.kind == "inverter" && inputs.count(stage.input)) {
            phrase = "input inverter (" + stage.input + " to " + stage.outputs.front() + ")";
        } else if (!stage.kind.empty()) {
            phrase = (stage.feedback ? "feedback " : "") + stage.kind + " (" + stage.outputs.front() + ")";
        } else if (stage.outputs.empty()) {
            phrase = "stage with no output";
        } else {
            phrase = "stage driving " + join(stage.outputs, " and ");
        }
    }

    // Word each device's role
    std::map<std::string, std::string> roles;
    for (const auto& device : netlist.devices) {
        std::string type = device.pmos() ? "PMOS" : "NMOS";
        std::string ends[2] = {device.drain, device.source};
        if (ends[1] < ends[0]) std::swap(ends[0], ends[1]);
        if (passes.count(&device)) {
            roles[device.name] = "pass device between " + ends[0] + " and " + ends[1] + " gated by " + signal(device.gate);
            continue;
        }
        const Stage& stage = by_root.at(stage_of_device.at(device.name));
        if (stage.nets.empty()) {
            roles[device.name] = type + " between " + ends[0] + " and " + ends[1] + " gated by " + signal(device.gate);
            continue;
        }
        std::string pull = device.pmos() ? "pull-up" : "pull-down";
        std::string series;
        if (stage.pull_down) {
            auto found = in_series(device.pmos() ? *stage.pull_up : *stage.pull_down, device.name);
            if (!found) throw Error(netlist.cell + ": device " + device.name + " is missing from its stage's network");
            if (*found) series = ", in series,";
        } else {
            bool on_rail = rail_of(device.drain) == (device.pmos() ? "power" : "ground") ||
                           rail_of(device.source) == (device.pmos() ? "power" : "ground");
            if (!on_rail) pull = type;
        }
        roles[device.name] = signal(device.gate) + " " + pull + series + " of the " + phrases.at(stage_of_device.at(device.name));
    }
    return roles;
}

}  // namespace etch
