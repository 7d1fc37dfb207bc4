// Netlists, the device inventory and sigma(Vth) from the kit's mismatch models
#include "devices.hpp"

#include <cmath>
#include <iostream>
#include <numeric>

namespace etch {

void stage_netlists(Context& context) {
    fs::path extracted = context.build / "extracted";
    std::string command = "signoff extract " + context.kit.extract_config;
    for (const auto& cell : context.scope.cells) command += " " + context.kit.full_name(cell);
    command += " --to " + extracted.string();
    std::cerr << "netlists: " << command << "\n";
    auto result = run_command(command);
    if (result.status != 0) throw Error("signoff extract failed:\n" + result.output);

    std::map<std::string, Netlist> netlists;
    for (const auto& cell : context.scope.cells) {
        fs::path from = extracted / (context.kit.full_name(cell) + ".spice");
        if (!fs::exists(from)) throw Error("signoff extract wrote no " + from.string());
        std::string text = read_text(from);
        fs::path to = context.netlist_path(cell);
        if (!fs::exists(to) || read_text(to) != text) write_atomic(to, text);
        netlists[cell] = read_netlist(to);
        std::cerr << "netlists: " << cell << " has " << netlists[cell].devices.size() << " devices and "
                  << format_g(netlists[cell].wiring_f * 1e15, 4) << " fF of extracted capacitance\n";
    }

    write_inventory(context);
}

void write_inventory(const Context& context) {
    std::map<std::string, Netlist> netlists;
    for (const auto& cell : context.scope.cells) netlists[cell] = context.netlist(cell);
    json inventory = json::array();
    for (const auto& entry : make_inventory(netlists))
        inventory.push_back({{"id", entry.size.id()}, {"model", entry.size.model}, {"w_um", entry.size.w_um},
                             {"l_um", entry.size.l_um}, {"devices", entry.devices}});
    write_json(context.build / "inventory.json", inventory);
    std::cerr << "inventory: " << inventory.size() << " device types and sizes in build/netlists\n";
}

std::vector<InventoryEntry> make_inventory(const std::map<std::string, Netlist>& netlists) {
    std::map<std::string, InventoryEntry> entries;
    for (const auto& [cell, netlist] : netlists)
        for (const auto& device : netlist.devices) {
            DeviceSize size{device.model, device.w_um, device.l_um};
            auto& entry = entries[size.id()];
            entry.size = size;
            entry.devices.push_back(cell + "/" + device.name);
        }
    std::vector<InventoryEntry> out;
    for (auto& [id, entry] : entries) out.push_back(entry);
    return out;
}

std::vector<InventoryEntry> load_inventory(const Context& context) {
    json value = read_json(context.build / "inventory.json");
    std::vector<InventoryEntry> out;
    try {
        for (const auto& item : value) {
            InventoryEntry entry;
            entry.size = {item.at("model").get<std::string>(), item.at("w_um").get<double>(), item.at("l_um").get<double>()};
            model_is_pmos(entry.size.model);
            entry.devices = item.at("devices").get<std::vector<std::string>>();
            out.push_back(entry);
        }
    } catch (const json::exception& failure) {
        throw Error(std::string("inventory.json is garbled: ") + failure.what());
    }
    return out;
}

double spread(const std::vector<double>& values, const std::string& what) {
    if (values.size() < 2) throw Error(what + ": fewer than two values");
    double mean = std::accumulate(values.begin(), values.end(), 0.0) / values.size();
    double sum = 0;
    for (double v : values) sum += (v - mean) * (v - mean);
    double sigma = std::sqrt(sum / (values.size() - 1));
    if (!(sigma > 0)) throw Error(what + ": the spread is zero, so the mismatch models did not vary this device");
    return sigma;
}

double neighbour_correlation(const std::vector<double>& values) {
    size_t pairs = values.size() / 2;
    if (pairs < 2) throw Error("too few values for a correlation");
    std::vector<double> a, b;
    for (size_t k = 0; k < pairs; ++k) {
        a.push_back(values[2 * k]);
        b.push_back(values[2 * k + 1]);
    }
    double ma = std::accumulate(a.begin(), a.end(), 0.0) / pairs, mb = std::accumulate(b.begin(), b.end(), 0.0) / pairs;
    double sab = 0, saa = 0, sbb = 0;
    for (size_t k = 0; k < pairs; ++k) {
        sab += (a[k] - ma) * (b[k] - mb);
        saa += (a[k] - ma) * (a[k] - ma);
        sbb += (b[k] - mb) * (b[k] - mb);
    }
    return sab / std::sqrt(saa * sbb);
}

namespace {

const int deck_count = 8;
const double gain_step_v = 0.02;
const int instances_per_deck = 250;

Job mismatch_job(const Context& context, const DeviceSize& size, const std::string& corner_name, int deck) {
    const Corner& corner = context.kit.corner(corner_name);
    bool pmos = model_is_pmos(size.model);
    std::string instances, measures;
    Job job;
    // Constant-current threshold: Id = 100 nA * W / L at |VDS| = VDD
    double target = 100e-9 * size.w_um / size.l_um;
    for (int k = 0; k < instances_per_deck; ++k) {
        std::string n = std::to_string(k);
        if (pmos) {
            instances += "vm" + n + " d" + n + " drain 0\n";
            instances += "xm" + n + " d" + n + " gate source source " + size.model + " w=" + format_g(size.w_um) +
                         " l=" + format_g(size.l_um) + "\n";
        } else {
            instances += "vm" + n + " drain d" + n + " 0\n";
            instances += "xm" + n + " d" + n + " gate source source " + size.model + " w=" + format_g(size.w_um) +
                         " l=" + format_g(size.l_um) + "\n";
        }
        measures += "meas dc vg" + n + " find v(gate) when i(vm" + n + ")=" + format_g(target) + "\nprint vg" + n + "\n";
        job.measures.push_back("vg" + n);
    }
    std::map<std::string, std::string> values = {
        {"device", size.id()}, {"corner", corner.name}, {"count", std::to_string(instances_per_deck)},
        {"seed", std::to_string(1 + deck)}, {"models", context.models_path(corner.name, true).string()},
        {"temp", format_g(corner.temp)}, {"vdd", format_g(corner.vdd)},
        {"vdrain", format_g(pmos ? 0.0 : corner.vdd)}, {"vsource", format_g(pmos ? corner.vdd : 0.0)},
        {"step", "0.002"}, {"instances", trim(instances)}, {"measures", trim(measures)}};
    job.deck = fill_template(read_text("decks/device_mismatch.sp"), values);
    job.name = size.id() + " " + corner.name + " mismatch deck " + std::to_string(deck + 1) + "/" + std::to_string(deck_count);
    return job;
}

// Constant-current threshold of one nominal device with its delvto moved by -step, 0 and +step
Job gain_job(const Context& context, const DeviceSize& size, const std::string& corner_name) {
    const Corner& corner = context.kit.corner(corner_name);
    bool pmos = model_is_pmos(size.model);
    double target = 100e-9 * size.w_um / size.l_um;
    std::string instance = std::string(pmos ? "vm d0 drain 0\n" : "vm drain d0 0\n") + "xm d0 gate source source " +
                           size.model + " w=" + format_g(size.w_um) + " l=" + format_g(size.l_um);
    std::string inner = "m.xm.m" + lower(size.model);
    std::string points;
    Job job;
    for (const auto& [tag, step] : {std::pair<std::string, double>{"m", -gain_step_v}, {"n", 0.0}, {"p", gain_step_v}}) {
        points += "destroy all\nlet dvp = dv0 + " + format_g(step) + "\nalter @" + inner + "[delvto] = $&dvp\n";
        points += "dc vgate 0 " + format_g(corner.vdd) + " 0.002\n";
        points += "meas dc vg_" + tag + " find v(gate) when i(vm)=" + format_g(target) + "\nprint vg_" + tag + "\n";
        job.measures.push_back("vg_" + tag);
    }
    std::map<std::string, std::string> values = {
        {"device", size.id()}, {"corner", corner.name}, {"models", context.models_path(corner.name, false).string()},
        {"temp", format_g(corner.temp)}, {"vdrain", format_g(pmos ? 0.0 : corner.vdd)},
        {"vsource", format_g(pmos ? corner.vdd : 0.0)}, {"instance", instance}, {"inner", inner}, {"points", trim(points)}};
    job.deck = fill_template(read_text("decks/device_gain.sp"), values);
    job.name = size.id() + " " + corner.name + " delvto gain";
    return job;
}

}  // namespace

double delvto_gain(const std::vector<double>& gates, bool pmos, double vdd, double step) {
    if (gates.size() != 3) throw Error("the gain needs three threshold points");
    double low = pmos ? vdd - gates[0] : gates[0], high = pmos ? vdd - gates[2] : gates[2];
    double gain = (high - low) / (2 * step);
    // A gain far from one means the step did not reach the device
    if (!(std::abs(gain) > 0.5 && std::abs(gain) < 1.5))
        throw Error("threshold moves " + format_g(gain, 3) + " V per volt of delvto, outside 0.5 to 1.5 in magnitude");
    return gain;
}

double delvto_step(const Context& context, const DeviceSize& size, const std::string& corner) {
    json value = read_json(context.build / "devices" / (size.id() + ".json"));
    try {
        return value.at("corners").at(corner).at("delvto_per_sigma_v").get<double>();
    } catch (const json::exception& failure) {
        throw Error("build/devices/" + size.id() + ".json has no delvto_per_sigma_v at " + corner);
    }
}

double sigma_vth(const Context& context, const DeviceSize& size, const std::string& corner) {
    json value = read_json(context.build / "devices" / (size.id() + ".json"));
    try {
        return value.at("corners").at(corner).at("sigma_vth_v").get<double>();
    } catch (const json::exception& failure) {
        throw Error("build/devices/" + size.id() + ".json has no sigma_vth_v at " + corner);
    }
}

void stage_devices(Context& context) {
    // The inventory follows the netlists as they stand in build/netlists
    write_inventory(context);
    auto inventory = load_inventory(context);
    Pool pool(context.pool);
    std::vector<Job> jobs;
    for (const auto& entry : inventory)
        for (const auto& corner : context.scope.corners)
        {
            for (int deck = 0; deck < deck_count; ++deck) jobs.push_back(mismatch_job(context, entry.size, corner, deck));
            jobs.push_back(gain_job(context, entry.size, corner));
        }
    auto results = pool.run(jobs, "devices");

    size_t at = 0;
    for (const auto& entry : inventory) {
        fs::path path = context.build / "devices" / (entry.size.id() + ".json");
        json device = fs::exists(path) ? read_json(path) : json::object();
        device["model"] = entry.size.model;
        device["w_um"] = entry.size.w_um;
        device["l_um"] = entry.size.l_um;
        device["units"] = {{"vth", "V"}, {"w", "um"}, {"l", "um"}};
        for (const auto& corner_name : context.scope.corners) {
            const Corner& corner = context.kit.corner(corner_name);
            bool pmos = model_is_pmos(entry.size.model);
            std::vector<double> vth;
            for (int deck = 0; deck < deck_count; ++deck, ++at)
                for (int k = 0; k < instances_per_deck; ++k) {
                    double gate = results[at].values.at("vg" + std::to_string(k));
                    vth.push_back(pmos ? corner.vdd - gate : gate);
                }
            const auto& gates = results[at++].values;
            double gain = delvto_gain({gates.at("vg_m"), gates.at("vg_n"), gates.at("vg_p")}, pmos, corner.vdd, gain_step_v);
            std::string what = entry.size.id() + " at " + corner_name;
            double sigma = spread(vth, what);
            double mean = std::accumulate(vth.begin(), vth.end(), 0.0) / vth.size();
            double correlation = neighbour_correlation(vth);
            // A step of delvto that moves |Vth| by one sigma; its sign follows the device's gain
            device["corners"][corner_name] = {{"sigma_vth_v", sigma}, {"mean_vth_v", mean}, {"instances", vth.size()},
                                              {"vth_per_delvto", gain}, {"delvto_per_sigma_v", sigma / gain},
                                              {"vds_v", corner.vdd}, {"neighbour_correlation", correlation},
                                              {"seeds", {1, deck_count}}};
            std::cerr << "devices: " << what << " sigma(Vth) " << format_g(sigma * 1e3, 4) << " mV over " << vth.size()
                      << " instances, neighbour correlation " << format_g(correlation, 3) << ", |Vth| moves "
                      << format_g(gain, 4) << " V per volt of delvto\n";
        }
        write_json(path, device);
    }
}

}  // namespace etch
