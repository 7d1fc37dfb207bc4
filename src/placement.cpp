// Gate placement from Magic and KLayout
#include "placement.hpp"
#include "scope.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <sstream>

namespace etch {

namespace {

const double size_tolerance_um = 1e-3;
const double gate_limit_um = 10e-3;

// Limits are inclusive. A relative slack of 1e-9 lets a difference of decimal values that equals the limit pass.
bool within(double a, double b, double limit) { return std::abs(a - b) <= limit * (1 + 1e-9); }

// Distances are printed to 1e-6 nm, so rounding noise reads as 0
std::string nm(double um) { return format_g(std::round(um * 1e9) / 1e6, 6) + " nm"; }

// Centres are written to 1e-6 um, finer than the 5 nm grid of the layouts, so sums of units print plainly
double micrometres(double um) { return std::round(um * 1e6) / 1e6; }

std::string at_point(double x, double y) { return "(" + format_g(x, 8) + ", " + format_g(y, 8) + ") um"; }

std::string shell_quote(const std::string& text) {
    std::string out = "'";
    for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

std::string unquote(const std::string& word, const std::string& where) {
    if (word.size() < 3 || word.front() != '"' || word.back() != '"')
        throw Error(where + ": '" + word + "' is not a quoted node name");
    return word.substr(1, word.size() - 2);
}

// Parse one msubckt record: corner box, parameters, substrate, gate, then the diffusion terminals
ExtDevice parse_device(const std::vector<std::string>& words, const std::string& where, int line) {
    if (words.size() < 3) throw Error(where + ": device record too short");
    if (words[1] != "msubckt") throw Error(where + ": device class '" + words[1] + "' is not read (msubckt only)");
    if (words.size() < 7) throw Error(where + ": device record without its corner box");
    ExtDevice device;
    device.line = line;
    device.model = words[2];
    device.x = parse_number(words[3], where + " x");
    device.y = parse_number(words[4], where + " y");
    parse_number(words[5], where + " x");
    parse_number(words[6], where + " y");

    size_t at = 7;
    bool has_l = false, has_w = false;
    for (; at < words.size() && words[at][0] != '"'; ++at) {
        auto equal = words[at].find('=');
        if (equal == std::string::npos) throw Error(where + ": parameter without '=': " + words[at]);
        std::string key = words[at].substr(0, equal);
        if (key == "l") device.l = parse_number(words[at].substr(equal + 1), where + " l"), has_l = true;
        if (key == "w") device.w = parse_number(words[at].substr(equal + 1), where + " w"), has_w = true;
    }
    if (!has_l || !has_w || !(device.l > 0) || !(device.w > 0)) throw Error(where + ": device without positive l= and w=");

    if (words.size() < at + 4) throw Error(where + ": device record without substrate and gate");
    unquote(words[at], where);
    device.gate = unquote(words[at + 1], where);
    parse_number(words[at + 2], where + " gate length");
    at += 4;

    std::vector<std::string> terminals;
    for (; at < words.size(); at += 3) {
        if (at + 3 > words.size()) throw Error(where + ": terminal " + words[at] + " without length and attributes");
        terminals.push_back(unquote(words[at], where));
        parse_number(words[at + 1], where + " terminal length");
    }
    if (terminals.size() != 2)
        throw Error(where + ": transistor with " + std::to_string(terminals.size()) + " diffusion terminals, not 2");
    device.source = terminals[0];
    device.drain = terminals[1];
    return device;
}

}  // namespace

double ext_unit_um(const std::string& tech, const std::string& style, double length_scale) {
    if (tech != "sky130A") throw Error("tech '" + tech + "' is not sky130A, whose extract styles are the only ones known");
    if (!(length_scale > 0)) throw Error("length scale " + format_g(length_scale) + " is not positive");

    // The third scale number is the unit in centimicrons times the style's lambda value. sky130A sets that value to
    // 1E6 so that ext2spice's metres read as micrometres under the kit's .option scale, except in ngspice(si).
    double lambda;
    if (style == "ngspice(si)") lambda = 1;
    else if (style == "ngspice()" || style == "ngspice(orig)" || style == "ngspice(hrhc)" || style == "ngspice(lrhc)" ||
             style == "ngspice(hrlc)" || style == "ngspice(lrlc)")
        lambda = 1e6;
    else
        throw Error("extract style '" + style + "' is not one of sky130A's ngspice styles");
    return length_scale / (100 * lambda);
}

ExtFile read_ext(const fs::path& path) {
    std::istringstream in(read_text(path));
    ExtFile ext;
    ext.path = path;
    std::string tech, style, line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path.string() + ":" + std::to_string(number);
        auto words = split_words(line);
        if (words.empty()) continue;
        if (words[0] == "tech" && words.size() == 2) {
            tech = words[1];
        } else if (words[0] == "style" && words.size() == 2) {
            style = words[1];
        } else if (words[0] == "scale") {
            if (words.size() != 4) throw Error(where + ": scale line is not 'scale R C L'");
            if (ext.unit_um > 0) throw Error(where + ": a second scale line");
            double length_scale = parse_number(words[3], where + " length scale");
            try {
                ext.unit_um = ext_unit_um(tech, style, length_scale);
            } catch (const Error& failure) {
                throw Error(where + ": " + failure.what());
            }
        } else if (words[0] == "device") {
            if (!(ext.unit_um > 0)) throw Error(where + ": device record before the scale line, so its unit is unknown");
            ext.devices.push_back(parse_device(words, where, number));
        }
    }
    if (!(ext.unit_um > 0)) throw Error(path.string() + ": no scale line");
    if (ext.devices.empty()) throw Error(path.string() + ": no device records");
    return ext;
}

std::map<std::pair<double, double>, GateBox> read_gate_boxes(const fs::path& path) {
    std::istringstream in(read_text(path));
    std::map<std::pair<double, double>, GateBox> boxes;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path.string() + ":" + std::to_string(number);
        auto words = split_words(line);
        if (words.empty()) continue;
        if (words.size() != 6) throw Error(where + ": expected 'x y x0 y0 x1 y1'");
        std::vector<double> values;
        for (const auto& word : words) values.push_back(parse_number(word, where));
        GateBox box{values[2], values[3], values[4], values[5]};
        auto key = std::make_pair(values[0], values[1]);
        if (boxes.count(key)) throw Error(where + ": a second box at the same corner");
        boxes[key] = box;
    }
    if (boxes.empty()) throw Error(path.string() + ": no gate boxes");
    return boxes;
}

Point gate_centre(const ExtDevice& device, const GateBox& box, double unit_um, const std::string& where) {
    auto same = [](double a, double b) { return std::abs(a - b) < 1e-9; };
    double width = box.x1 - box.x0, height = box.y1 - box.y0;
    std::string corner = "(" + format_g(device.x) + ", " + format_g(device.y) + ")";
    if (!same(box.x0, device.x) || !same(box.y0, device.y))
        throw Error(where + ": the transistor paint at the gate corner " + corner + " starts at (" + format_g(box.x0) +
                    ", " + format_g(box.y0) + ")");

    // Poly running along y puts L along x, as in every sky130_fd_sc_hd cell
    bool vertical = same(width, device.l) && same(height, device.w);
    bool horizontal = same(width, device.w) && same(height, device.l);
    if (!vertical && !horizontal)
        throw Error(where + ": the gate at " + corner + " is " + format_g(width) + " by " + format_g(height) +
                    ", not L by W (" + format_g(device.l) + " by " + format_g(device.w) + "), so its centre is unknown");
    double along_x = vertical ? device.l : device.w;
    double along_y = vertical ? device.w : device.l;
    return {(device.x + along_x / 2) * unit_um, (device.y + along_y / 2) * unit_um};
}

std::string netlist_net(const std::string& node) {
    if (!node.empty() && node.back() == '#') return node.substr(0, node.size() - 1);
    return node;
}

std::vector<PlacedDevice> place_devices(const Netlist& netlist, const ExtFile& ext, const std::vector<Point>& centres) {
    if (centres.size() != ext.devices.size())
        throw Error(ext.path.string() + ": " + std::to_string(centres.size()) + " gate centres for " +
                    std::to_string(ext.devices.size()) + " devices");
    auto where = [&](size_t i) { return ext.path.string() + ":" + std::to_string(ext.devices[i].line); };

    // Find the instances each device could be
    std::vector<std::vector<size_t>> candidates(ext.devices.size());
    for (size_t i = 0; i < ext.devices.size(); ++i) {
        const ExtDevice& device = ext.devices[i];
        std::string gate = netlist_net(device.gate);
        auto channel = std::minmax(netlist_net(device.source), netlist_net(device.drain));
        double w_um = device.w * ext.unit_um, l_um = device.l * ext.unit_um;
        std::vector<std::string> other_size;
        for (size_t j = 0; j < netlist.devices.size(); ++j) {
            const Device& instance = netlist.devices[j];
            if (instance.model != device.model || instance.gate != gate) continue;
            if (std::minmax(instance.source, instance.drain) != channel) continue;
            if (within(w_um, instance.w_um, size_tolerance_um) && within(l_um, instance.l_um, size_tolerance_um))
                candidates[i].push_back(j);
            else
                other_size.push_back(instance.name + " (W " + format_g(instance.w_um) + " um, L " +
                                     format_g(instance.l_um) + " um)");
        }
        if (candidates[i].empty()) {
            std::string message = where(i) + ": " + device.model + " with gate " + gate + " between " + channel.first +
                                  " and " + channel.second + ", W " + format_g(w_um, 6) + " um and L " +
                                  format_g(l_um, 6) + " um, matches no instance of " + netlist.cell;
            if (!other_size.empty())
                message += "; by model and nets it is " + listing(other_size) +
                           ", more than 1 nm off in size (check the unit of the scale line)";
            throw Error(message);
        }
    }

    // Give identical fingers to their instances in netlist order, taking them in order of x, then y
    std::map<std::vector<size_t>, std::vector<size_t>> groups;
    for (size_t i = 0; i < ext.devices.size(); ++i) groups[candidates[i]].push_back(i);
    std::vector<long> claimed(netlist.devices.size(), -1);
    std::vector<PlacedDevice> placed(netlist.devices.size());
    for (auto& [instances, devices] : groups) {
        std::stable_sort(devices.begin(), devices.end(), [&](size_t a, size_t b) {
            if (centres[a].x != centres[b].x) return centres[a].x < centres[b].x;
            return centres[a].y < centres[b].y;
        });
        for (size_t k = 0; k < devices.size(); ++k) {
            size_t i = devices[k];
            size_t j = instances[std::min(k, instances.size() - 1)];
            if (k >= instances.size() || claimed[j] >= 0) {
                size_t other = k >= instances.size() ? devices[k - 1] : size_t(claimed[j]);
                throw Error(where(i) + " and " + where(other) + ": two devices claim " + netlist.devices[j].name +
                            " of " + netlist.cell);
            }
            claimed[j] = long(i);
            const Device& instance = netlist.devices[j];
            placed[j] = {instance.name, instance.model, instance.w_um, instance.l_um, centres[i].x, centres[i].y};
        }
    }

    for (size_t j = 0; j < netlist.devices.size(); ++j)
        if (claimed[j] < 0)
            throw Error(netlist.cell + ": instance " + netlist.devices[j].name + " has no device in " + ext.path.string());
    return placed;
}

std::vector<LayoutGate> read_layout_gates(const fs::path& path) {
    json value = read_json(path);
    std::vector<LayoutGate> gates;
    try {
        if (value.at("unit").get<std::string>() != "um") throw Error(path.string() + ": unit is not um");
        for (const auto& item : value.at("gates")) {
            LayoutGate gate{item.at("x").get<double>(), item.at("y").get<double>(), item.at("w_um").get<double>(),
                            item.at("l_um").get<double>(), item.at("well").get<std::string>()};
            if (!std::isfinite(gate.x) || !std::isfinite(gate.y) || !(gate.w_um > 0) || !(gate.l_um > 0))
                throw Error(path.string() + ": a gate without a finite centre and positive size");
            if (gate.well != "n" && gate.well != "p") throw Error(path.string() + ": well '" + gate.well + "' is neither n nor p");
            gates.push_back(gate);
        }
    } catch (const json::exception& failure) {
        throw Error(path.string() + " is garbled: " + failure.what());
    }
    return gates;
}

GateMatch check_gate_match(const std::string& cell, const std::vector<PlacedDevice>& magic,
                           const std::vector<LayoutGate>& klayout, double limit_um) {
    if (magic.size() != klayout.size())
        throw Error(cell + ": Magic gives " + std::to_string(magic.size()) + " devices and KLayout " +
                    std::to_string(klayout.size()) + " gates");
    auto distance = [&](size_t i, size_t j) { return std::hypot(magic[i].x - klayout[j].x, magic[i].y - klayout[j].y); };

    // Pair the closest device and gate first
    struct Pair {
        double distance;
        size_t device, gate;
    };
    std::vector<Pair> pairs;
    for (size_t i = 0; i < magic.size(); ++i)
        for (size_t j = 0; j < klayout.size(); ++j)
            if (within(distance(i, j), 0, limit_um)) pairs.push_back({distance(i, j), i, j});
    std::stable_sort(pairs.begin(), pairs.end(), [](const Pair& a, const Pair& b) { return a.distance < b.distance; });
    std::vector<long> gate_of(magic.size(), -1);
    std::vector<bool> taken(klayout.size(), false);
    for (const auto& pair : pairs) {
        if (gate_of[pair.device] >= 0 || taken[pair.gate]) continue;
        gate_of[pair.device] = long(pair.gate);
        taken[pair.gate] = true;
    }

    // Judge each device against its gate
    GateMatch match;
    for (size_t i = 0; i < magic.size(); ++i) {
        const PlacedDevice& device = magic[i];
        std::string name = cell + ": " + device.name + " at " + at_point(device.x, device.y);
        if (gate_of[i] < 0) {
            size_t nearest = 0;
            for (size_t j = 1; j < klayout.size(); ++j)
                if (distance(i, j) < distance(i, nearest)) nearest = j;
            std::string message = name + " has no KLayout gate within " + nm(limit_um);
            if (!klayout.empty()) {
                message += "; the nearest, at " + at_point(klayout[nearest].x, klayout[nearest].y) + ", is " +
                           nm(distance(i, nearest)) + " away";
                if (taken[nearest]) message += " and paired with another device";
            }
            throw Error(message);
        }
        const LayoutGate& gate = klayout[size_t(gate_of[i])];
        if (!within(gate.w_um, device.w_um, size_tolerance_um) || !within(gate.l_um, device.l_um, size_tolerance_um))
            throw Error(name + " is W " + format_g(device.w_um, 6) + " um and L " + format_g(device.l_um, 6) +
                        " um, but its KLayout gate is W " + format_g(gate.w_um, 6) + " um and L " +
                        format_g(gate.l_um, 6) + " um");
        std::string well = model_is_pmos(device.model) ? "n" : "p";
        if (gate.well != well)
            throw Error(name + " is " + device.model + ", but its KLayout gate sits in " + gate.well + " well");
        double apart = distance(i, size_t(gate_of[i]));
        if (match.farthest.empty() || apart > match.largest_um) match = {apart, device.name};
    }
    return match;
}

void stage_placement(Context& context) {
    const Kit& kit = context.kit;
    fs::path kit_folder = kit.pdk_root / kit.pdk;
    fs::path gds_in_kit = fs::path(kit.pdk) / "libs.ref" / kit.library / "gds" / (kit.library + ".gds");
    fs::path gds = kit.pdk_root / gds_in_kit;
    fs::path magicrc = kit_folder / "libs.tech" / "magic" / (kit.pdk + ".magicrc");
    fs::path script = fs::absolute("tcl/placement.tcl");
    fs::path reader = "tests/reference/gds_gates.py";
    const char* python = std::getenv("PYTHON_EXE");
    if (!python || !*python) throw Error("placement: PYTHON_EXE is not set, so the KLayout cross-check cannot run");
    for (const auto& path : {gds, magicrc, script, reader})
        if (!fs::exists(path)) throw Error("placement: " + path.string() + " does not exist");

    for (const auto& cell : context.scope.cells) {
        auto start = std::chrono::steady_clock::now();
        std::string full = kit.full_name(cell);
        fs::path placement = context.cell_dir(cell) / "placement.json";
        fs::path gates_file = context.cell_dir(cell) / "gds_gates.json";
        fs::remove(placement);
        fs::remove(gates_file);

        // Extract in an empty scratch folder
        fs::path scratch = context.build / "placement" / cell;
        fs::remove_all(scratch);
        fs::create_directories(scratch);
        std::cerr << "placement: " << cell << ": Magic extract of " << full << " in " << scratch.string() << "\n";
        std::string command = "cd " + shell_quote(scratch.string()) + " && ETCH_PLACEMENT_GDS=" +
                              shell_quote(fs::absolute(gds).string()) + " ETCH_PLACEMENT_CELL=" + shell_quote(full) +
                              " magic -dnull -noconsole -rcfile " + shell_quote(magicrc.string()) + " " +
                              shell_quote(script.string()) + " </dev/null";
        CommandResult magic = run_command(command);
        fs::path log = scratch / "magic.log";
        write_atomic(log, magic.output);
        bool finished = false, failed = false;
        std::istringstream lines(magic.output);
        for (std::string line; std::getline(lines, line);) {
            if (trim(line) == "PLACEMENT FINISHED") finished = true;
            if (starts_with(line, "Error")) failed = true;
        }
        if (magic.status != 0 || !finished || failed) {
            std::string tail = magic.output.size() > 2000 ? magic.output.substr(magic.output.size() - 2000) : magic.output;
            throw Error("placement: Magic failed on " + full + " (exit " + std::to_string(magic.status) + ", log " +
                        log.string() + "):\n" + tail);
        }

        // Gate centres of the .ext devices
        ExtFile ext = read_ext(scratch / (full + ".ext"));
        fs::path boxes_file = scratch / "gates.txt";
        auto boxes = read_gate_boxes(boxes_file);
        std::vector<Point> centres;
        for (const auto& device : ext.devices) {
            std::string where = ext.path.string() + ":" + std::to_string(device.line);
            auto found = boxes.find({device.x, device.y});
            if (found == boxes.end()) throw Error(where + ": " + boxes_file.string() + " has no box at this device's corner");
            centres.push_back(gate_centre(device, found->second, ext.unit_um, where));
        }

        // Match them to the netlist
        Netlist netlist = context.netlist(cell);
        if (netlist.cell != full)
            throw Error(context.netlist_path(cell).string() + " holds " + netlist.cell + ", not " + full);
        auto placed = place_devices(netlist, ext, centres);

        // Read the gates a second time with KLayout
        std::string second = shell_quote(python) + " " + reader.string() + " --gds " + shell_quote(gds.string()) +
                             " --cell " + shell_quote(full) + " --out " + shell_quote(gates_file.string());
        CommandResult klayout = run_command(second);
        if (klayout.status != 0)
            throw Error("placement: " + reader.string() + " failed on " + full + " (exit " +
                        std::to_string(klayout.status) + "):\n" + klayout.output);
        GateMatch match = check_gate_match(full, placed, read_layout_gates(gates_file), gate_limit_um);

        // Write the centres once both readers agree
        json devices = json::array();
        for (const auto& device : placed)
            devices.push_back({{"name", device.name}, {"model", device.model}, {"w_um", device.w_um},
                               {"l_um", device.l_um}, {"x", micrometres(device.x)}, {"y", micrometres(device.y)}});
        write_json(placement, {{"cell", full},
                               {"unit", "um"},
                               {"source", "tcl/placement.tcl (Magic extract all) on $PDK_ROOT/" + gds_in_kit.string()},
                               {"devices", devices}});
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cerr << "placement: " << cell << ": " << placed.size() << " devices, each within " << nm(gate_limit_um)
                  << " of a KLayout gate (largest " << nm(match.largest_um) << ", " << match.farthest << "), "
                  << format_g(seconds, 3) << " s\n";
    }
}

}  // namespace etch
