// Extracted cell netlists and the device inventory
#include "netlist.hpp"

#include <sstream>

namespace etch {

bool model_is_pmos(const std::string& model) {
    static const std::map<std::string, bool> known = {
        {"sky130_fd_pr__nfet_01v8", false},      {"sky130_fd_pr__nfet_01v8_lvt", false},
        {"sky130_fd_pr__special_nfet_01v8", false}, {"sky130_fd_pr__pfet_01v8", true},
        {"sky130_fd_pr__pfet_01v8_hvt", true},   {"sky130_fd_pr__pfet_01v8_lvt", true},
        {"sky130_fd_pr__special_pfet_01v8_hvt", true}};
    auto found = known.find(model);
    if (found == known.end()) throw Error("unknown device model " + model);
    return found->second;
}

bool Device::pmos() const { return model_is_pmos(model); }

std::string Device::inner(const std::string& instance) const {
    return "m." + lower(instance) + "." + lower(name) + ".m" + lower(model);
}

std::string DeviceSize::id() const {
    std::string type = model;
    if (starts_with(type, "sky130_fd_pr__")) type = type.substr(14);
    return type + "_w" + format_g(w_um, 6) + "_l" + format_g(l_um, 6);
}

Netlist read_netlist(const fs::path& path) {
    std::istringstream in(read_text(path));
    Netlist netlist;
    std::string line;
    bool inside = false;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path.string() + ":" + std::to_string(number);
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '*') continue;
        std::string card = lower(words[0]);
        if (card == ".subckt") {
            if (inside) throw Error(where + ": nested .subckt");
            if (words.size() < 3) throw Error(where + ": .subckt without ports");
            inside = true;
            netlist.cell = words[1];
            netlist.ports.assign(words.begin() + 2, words.end());
        } else if (card == ".ends") {
            inside = false;
        } else if (!inside) {
            throw Error(where + ": a line outside the subcircuit");
        } else if (card[0] == 'x') {
            if (words.size() < 6) throw Error(where + ": device line too short");
            Device device;
            device.name = words[0];
            device.drain = words[1];
            device.gate = words[2];
            device.source = words[3];
            device.body = words[4];
            device.model = words[5];
            model_is_pmos(device.model);
            for (size_t i = 6; i < words.size(); ++i) {
                auto equal = words[i].find('=');
                if (equal == std::string::npos) throw Error(where + ": parameter without '=': " + words[i]);
                std::string key = lower(words[i].substr(0, equal));
                // Magic writes w and l in micrometres without a unit
                if (key == "w") device.w_um = parse_number(words[i].substr(equal + 1), where + " w");
                if (key == "l") device.l_um = parse_number(words[i].substr(equal + 1), where + " l");
            }
            if (device.w_um <= 0 || device.l_um <= 0) throw Error(where + ": device " + device.name + " has no w or l");
            netlist.devices.push_back(device);
        } else if (card[0] == 'c') {
            if (words.size() != 4) throw Error(where + ": capacitor line is not 'C n1 n2 value'");
            double farads = parse_spice_number(words[3], where + " capacitance");
            netlist.wiring_f += farads;
            netlist.node_wiring_f[words[1]] += farads;
            netlist.node_wiring_f[words[2]] += farads;
        } else {
            throw Error(where + ": unexpected element " + words[0]);
        }
    }
    if (netlist.cell.empty()) throw Error(path.string() + ": no .subckt");
    if (inside) throw Error(path.string() + ": .subckt not closed");
    if (netlist.devices.empty()) throw Error(path.string() + ": no devices");
    return netlist;
}

}  // namespace etch
