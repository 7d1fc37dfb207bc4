// Netlists, the device inventory and sigma(Vth) from the kit's mismatch models
#include "devices.hpp"
#include "mismatch.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <numeric>
#include <sstream>

namespace etch {

void stage_netlists(Context& context) {
    fs::path extracted = context.build / "extracted";
    // Every cell of the family, so that the inventory covers them all
    std::string command = "signoff extract " + context.kit.extract_config;
    for (const auto& cell : context.kit.cells) command += " " + context.kit.full_name(cell);
    command += " --to " + extracted.string();
    std::cerr << "netlists: " << command << "\n";
    auto result = run_command(command);
    if (result.status != 0) throw Error("signoff extract failed:\n" + result.output);

    std::map<std::string, Netlist> netlists;
    for (const auto& cell : context.kit.cells) {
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
    for (const auto& cell : context.kit.cells) netlists[cell] = context.netlist(cell);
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

// Measures vg<tag>, the gate voltage of the constant-current threshold, and Idsat is<tag>, through source
std::string threshold_measures(const std::string& tag, const std::string& source, bool pmos, double w_um, double l_um, double vdd) {
    // Constant-current threshold: Id = 100 nA * W / L at |VDS| = VDD
    double target = 100e-9 * w_um / l_um;
    std::string out = "meas dc vg" + tag + " find v(gate) when i(" + source + ")=" + format_g(target) + "\nprint vg" + tag + "\n";

    // Idsat at |VGS| = VDD: the gate at VDD for NMOS, at 0 for PMOS
    out += "meas dc is" + tag + " find i(" + source + ") at=" + format_g(pmos ? 0.0 : vdd) + "\nprint is" + tag + "\n";
    return out;
}

}  // namespace

ThresholdInstances threshold_instances(const std::string& model, const std::vector<double>& widths, double l_um, double vdd) {
    bool pmos = model_is_pmos(model);
    ThresholdInstances out;
    for (size_t k = 0; k < widths.size(); ++k) {
        std::string n = std::to_string(k);
        out.instances += pmos ? "vm" + n + " d" + n + " drain 0\n" : "vm" + n + " drain d" + n + " 0\n";
        out.instances += "xm" + n + " d" + n + " gate source source " + model + " w=" + format_g(widths[k], 12) + " l=" + format_g(l_um) + "\n";
        out.measures += threshold_measures(n, "vm" + n, pmos, widths[k], l_um, vdd);
        out.measures_printed.push_back("vg" + n);
        out.measures_printed.push_back("is" + n);
    }
    return out;
}

namespace {

const int deck_count = 8;
const double gain_step_v = 0.02;
const int instances_per_deck = 250;

Job mismatch_job(const Context& context, const DeviceSize& size, const std::string& corner_name, int deck) {
    const Corner& corner = context.kit.corner(corner_name);
    bool pmos = model_is_pmos(size.model);
    Job job;
    ThresholdInstances block = threshold_instances(size.model, std::vector<double>(instances_per_deck, size.w_um), size.l_um, corner.vdd);
    std::string instances = block.instances, measures = block.measures;
    job.measures = block.measures_printed;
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

// One nominal device, xm, with its current through vm
std::string nominal_instance(const DeviceSize& size) {
    bool pmos = model_is_pmos(size.model);
    return std::string(pmos ? "vm d0 drain 0\n" : "vm drain d0 0\n") + "xm d0 gate source source " + size.model +
           " w=" + format_g(size.w_um) + " l=" + format_g(size.l_um);
}

// Constant-current threshold of one nominal device with its delvto moved by -step, 0 and +step
Job gain_job(const Context& context, const DeviceSize& size, const std::string& corner_name) {
    const Corner& corner = context.kit.corner(corner_name);
    bool pmos = model_is_pmos(size.model);
    double target = 100e-9 * size.w_um / size.l_um;
    std::string instance = nominal_instance(size);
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

// Target of a random variable on the nominal device xm, as @TARGET[PARAMETER]
std::string nominal_target(const DeviceSize& size, const RandomVariable& variable, const std::string& card) {
    std::string target = variable.model ? "xm:" + lower(card) : "m.xm.m" + lower(size.model);
    return "@" + target + "[" + variable.name + "]";
}

// Vth and Idsat of one nominal device with each random variable stepped alone by -1 and +1 sigma
Job variables_job(const Context& context, const DeviceSize& size, const std::string& corner_name,
                  const std::vector<RandomVariable>& variables, const std::string& card) {
    const Corner& corner = context.kit.corner(corner_name);
    bool pmos = model_is_pmos(size.model);
    std::string sweep = "destroy all\ndc vgate 0 " + format_g(corner.vdd) + " 0.002\n";
    std::string nominals, points = sweep + threshold_measures("_n", "vm", pmos, size.w_um, size.l_um, corner.vdd);
    Job job;
    job.measures = {"vg_n", "is_n"};
    for (size_t k = 0; k < variables.size(); ++k) {
        const auto& variable = variables[k];
        std::string target = nominal_target(size, variable, card);
        std::string nominal = "nominal_" + std::to_string(k);
        std::string alter = variable.model ? "altermod " : "alter ";
        nominals += "let " + nominal + " = " + target + "\n";
        for (const auto& [sign, factor] : {std::pair<std::string, double>{"m", -1.0}, {"p", 1.0}}) {
            std::string tag = "_" + variable.name + "_" + sign;

            // Write the change as an expression, because $& would round the value to six digits
            points += alter + target + " = " + nominal + " + " + format_g(factor * variable.step, 12) + "\n";
            points += "let set" + tag + " = " + target + " - " + nominal + "\nprint set" + tag + "\n";
            points += sweep + threshold_measures(tag, "vm", pmos, size.w_um, size.l_um, corner.vdd);
            points += alter + target + " = " + nominal + "\n";
            job.measures.insert(job.measures.end(), {"set" + tag, "vg" + tag, "is" + tag});
        }
    }
    std::map<std::string, std::string> values = {
        {"device", size.id()}, {"corner", corner.name}, {"models", context.models_path(corner.name, false).string()},
        {"temp", format_g(corner.temp)}, {"vdrain", format_g(pmos ? 0.0 : corner.vdd)},
        {"vsource", format_g(pmos ? corner.vdd : 0.0)}, {"instance", nominal_instance(size)},
        {"nominals", trim(nominals)}, {"points", trim(points)}};
    job.deck = fill_template(read_text("decks/device_variables.sp"), values);
    job.name = size.id() + " " + corner.name + " random variables";
    return job;
}

// Symmetric changes of each stepped variable, after checking that every step reached the device
std::vector<VariableStep> variable_steps(const std::vector<RandomVariable>& variables, const std::map<std::string, double>& values,
                                         bool pmos, double vdd, const std::string& what) {
    std::vector<VariableStep> steps;
    for (const auto& variable : variables) {
        for (const auto& [sign, factor] : {std::pair<std::string, double>{"m", -1.0}, {"p", 1.0}}) {
            double set = values.at("set_" + variable.name + "_" + sign);
            if (!(std::abs(set - factor * variable.step) <= 1e-6 * std::abs(variable.step)))
                throw Error(what + ": " + variable.name + " moved by " + format_g(set) + " where the deck stepped it by " +
                            format_g(factor * variable.step) + ", so the step did not reach the device");
        }
        auto vth = [&](const std::string& sign) {
            double gate = values.at("vg_" + variable.name + "_" + sign);
            return pmos ? vdd - gate : gate;
        };
        VariableStep step;
        step.variable = variable;
        step.vth_change_v = (vth("p") - vth("m")) / 2;
        step.idsat_change_a = (values.at("is_" + variable.name + "_p") - values.at("is_" + variable.name + "_m")) / 2;
        steps.push_back(step);
    }
    return steps;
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

namespace {

const double sweep_step_v = 0.05;
const std::vector<double> sweep_temps_c = {-40, 25, 100};

// Points of a sweep from 0 to vdd in whole steps; a supply off the step grid is refused
std::vector<double> sweep_axis(double vdd) {
    long steps = std::lround(vdd / sweep_step_v);
    if (std::abs(steps * sweep_step_v - vdd) > 1e-9) throw Error("supply " + format_g(vdd) + " V is not a whole number of 50 mV steps");
    std::vector<double> axis;
    for (long k = 0; k <= steps; ++k) axis.push_back(k * sweep_step_v);
    return axis;
}

std::vector<double> sweep_temperatures(const Corner& corner) {
    std::vector<double> temps = sweep_temps_c;
    temps.push_back(corner.temp);
    std::sort(temps.begin(), temps.end());
    temps.erase(std::unique(temps.begin(), temps.end()), temps.end());
    return temps;
}

// Id and Cgg over VGS and VDS, and the constant-current threshold at each VDS, at one temperature
Job sweep_job(const Context& context, const DeviceSize& size, const Corner& corner, double temp) {
    bool pmos = model_is_pmos(size.model);
    auto axis = sweep_axis(corner.vdd);
    double polarity = pmos ? -1 : 1;
    std::string inner = "m.xm.m" + lower(size.model);
    double target = 100e-9 * size.w_um / size.l_um;
    Job job;
    job.measures.push_back("points");
    for (size_t k = 0; k < axis.size() * axis.size(); ++k) {
        job.measures.push_back("id_" + std::to_string(k));
        job.measures.push_back("cgg_" + std::to_string(k));
    }

    // PMOS runs with negative gate and drain, and every value is written as a magnitude
    std::string thresholds;
    for (size_t j = 1; j < axis.size(); ++j) {
        std::string name = "vth_" + std::to_string(j);
        thresholds += "destroy all\nalter vds dc = " + format_g(polarity * axis[j]) + "\n";
        thresholds += "dc vgs 0 " + format_g(polarity * corner.vdd) + " " + format_g(polarity * 0.002) + "\n";
        thresholds += "meas dc " + name + " find v(gate) when i(vm)=" + format_g(polarity * target) + "\n";
        thresholds += "let " + name + " = " + (pmos ? "-" : "") + name + "\nprint " + name + "\n";
        job.measures.push_back(name);
    }
    std::map<std::string, std::string> values = {
        {"device", size.id()}, {"corner", corner.name}, {"temp", format_g(temp)},
        {"models", context.models_path(corner.name, false).string()},
        {"instance", "xm inner gate 0 0 " + size.model + " w=" + format_g(size.w_um) + " l=" + format_g(size.l_um)},
        {"inner", inner}, {"sign", pmos ? "-1 *" : ""},
        {"vgs_end", format_g(polarity * corner.vdd)}, {"vgs_step", format_g(polarity * sweep_step_v)},
        {"vds_end", format_g(polarity * corner.vdd)}, {"vds_step", format_g(polarity * sweep_step_v)},
        {"thresholds", trim(thresholds)}};
    job.deck = fill_template(read_text("decks/device_iv.sp"), values);
    job.name = size.id() + " " + corner.name + " sweep at " + format_g(temp) + " C";
    return job;
}

json axis_table(const std::vector<std::string>& names, const std::vector<std::vector<double>>& axes, const json& values) {
    json table = {{"axes", names}, {"values", values}};
    for (size_t a = 0; a < names.size(); ++a) table[names[a]] = axes[a];
    return table;
}

}  // namespace

std::vector<std::string> device_cells(const Context& context) {
    return context.scope.device_cells.empty() ? context.scope.cells : context.scope.device_cells;
}

void stage_devices(Context& context) {
    // The inventory follows the netlists as they stand in build/netlists
    write_inventory(context);
    std::vector<InventoryEntry> inventory;
    auto cells = device_cells(context);
    for (const auto& entry : load_inventory(context)) {
        bool used = false;
        for (const auto& device : entry.devices)
            for (const auto& cell : cells) used |= starts_with(device, cell + "/");
        if (used) inventory.push_back(entry);
    }

    // Read the card draws first, so that a card and a kit list that disagree stop the stage before any run
    std::map<std::pair<std::string, std::string>, CardDraws> card_variables;
    for (const auto& entry : inventory)
        for (const auto& corner : context.scope.sigma_corners) {
            auto listed = context.kit.card_mismatch.find(entry.size.model);
            card_variables[{entry.size.id(), corner}] = listed_card_draws(
                context.models_path(corner, true), entry.size.model, entry.size.w_um, entry.size.l_um,
                listed == context.kit.card_mismatch.end() ? std::vector<std::string>{} : listed->second);
        }

    // Sweeps at every device corner and temperature, mismatch at every sigma corner
    Pool pool(context.pool);
    std::vector<Job> jobs;
    for (const auto& entry : inventory) {
        for (const auto& corner_name : context.scope.device_corners) {
            const Corner& corner = context.kit.corner(corner_name);
            for (double temp : sweep_temperatures(corner)) jobs.push_back(sweep_job(context, entry.size, corner, temp));
        }
        for (const auto& corner : context.scope.sigma_corners) {
            for (int deck = 0; deck < deck_count; ++deck) jobs.push_back(mismatch_job(context, entry.size, corner, deck));
            jobs.push_back(gain_job(context, entry.size, corner));
        }
    }
    auto results = pool.run(jobs, "devices");

    size_t at = 0;
    std::vector<json> devices;
    for (const auto& entry : inventory) {
        fs::path path = context.build / "devices" / (entry.size.id() + ".json");
        json device = fs::exists(path) ? read_json(path) : json::object();
        bool pmos = model_is_pmos(entry.size.model);
        device["model"] = entry.size.model;
        device["w_um"] = entry.size.w_um;
        device["l_um"] = entry.size.l_um;
        device["pmos"] = pmos;
        device["units"] = {{"id_a", "A"}, {"idsat_a", "A"}, {"cgg_f", "F"}, {"vth_v", "V"}, {"vgs_v", "V"}, {"vds_v", "V"},
                           {"temp_c", "C"}, {"w_um", "um"}, {"l_um", "um"}, {"sign", "PMOS values are magnitudes"}};
        device["threshold"] = "constant current, Id = 100 nA * W / L";

        // Sweep tables
        for (const auto& corner_name : context.scope.device_corners) {
            const Corner& corner = context.kit.corner(corner_name);
            auto axis = sweep_axis(corner.vdd);
            auto temps = sweep_temperatures(corner);
            size_t n = axis.size();
            json id = json::array(), cgg = json::array(), vth = json::array(), idsat = json::array();
            for (size_t t = 0; t < temps.size(); ++t, ++at) {
                const auto& values = results[at].values;
                if (values.at("points") != double(n * n))
                    throw Error(entry.size.id() + " at " + corner_name + ": the sweep gave " + format_g(values.at("points")) +
                                " points, not " + std::to_string(n * n));
                json id_rows = json::array(), cgg_rows = json::array(), vth_row = json::array();
                for (size_t d = 0; d < n; ++d) {
                    json id_row = json::array(), cgg_row = json::array();
                    // The VGS sweep is the inner loop of ngspice's two-source dc
                    for (size_t g = 0; g < n; ++g) {
                        id_row.push_back(values.at("id_" + std::to_string(d * n + g)));
                        cgg_row.push_back(values.at("cgg_" + std::to_string(d * n + g)));
                    }
                    id_rows.push_back(id_row);
                    cgg_rows.push_back(cgg_row);
                    if (d > 0) vth_row.push_back(values.at("vth_" + std::to_string(d)));
                }
                double saturation = id_rows[n - 1][n - 1].get<double>();
                if (!(saturation > 0)) throw Error(entry.size.id() + " at " + corner_name + ": Idsat is not positive, so a terminal is swapped");
                id.push_back(id_rows);
                cgg.push_back(cgg_rows);
                vth.push_back(vth_row);
                idsat.push_back(saturation);
            }
            std::vector<double> vds_axis(axis.begin() + 1, axis.end());
            json& out = device["corners"][corner_name];
            out["vdd_v"] = corner.vdd;
            out["corner_temp_c"] = corner.temp;
            out["id_a"] = axis_table({"temp_c", "vds_v", "vgs_v"}, {temps, axis, axis}, id);
            out["cgg_f"] = axis_table({"temp_c", "vds_v", "vgs_v"}, {temps, axis, axis}, cgg);
            out["vth_v"] = axis_table({"temp_c", "vds_v"}, {temps, vds_axis}, vth);
            out["idsat_a"] = axis_table({"temp_c"}, {temps}, idsat);
        }

        // Mismatch
        for (const auto& corner_name : context.scope.sigma_corners) {
            const Corner& corner = context.kit.corner(corner_name);
            std::vector<double> vth, saturation;
            for (int deck = 0; deck < deck_count; ++deck, ++at)
                for (int k = 0; k < instances_per_deck; ++k) {
                    double gate = results[at].values.at("vg" + std::to_string(k));
                    vth.push_back(pmos ? corner.vdd - gate : gate);
                    saturation.push_back(results[at].values.at("is" + std::to_string(k)));
                }
            const auto& gates = results[at++].values;
            double gain = delvto_gain({gates.at("vg_m"), gates.at("vg_n"), gates.at("vg_p")}, pmos, corner.vdd, gain_step_v);
            std::string what = entry.size.id() + " at " + corner_name;
            double sigma = spread(vth, what);
            double sigma_idsat = spread(saturation, what + " Idsat");
            double mean = std::accumulate(vth.begin(), vth.end(), 0.0) / vth.size();
            double mean_idsat = std::accumulate(saturation.begin(), saturation.end(), 0.0) / saturation.size();
            double correlation = neighbour_correlation(vth);
            json& out = device["corners"][corner_name];
            // A step of delvto that moves |Vth| by one sigma; its sign follows the device's gain
            for (auto [key, value] : std::vector<std::pair<std::string, json>>{
                     {"sigma_vth_v", sigma}, {"mean_vth_v", mean}, {"sigma_idsat_a", sigma_idsat}, {"mean_idsat_a", mean_idsat},
                     {"instances", vth.size()}, {"vth_per_delvto", gain}, {"delvto_per_sigma_v", sigma / gain},
                     {"mismatch_vds_v", corner.vdd}, {"neighbour_correlation", correlation}, {"seeds", {1, deck_count}}})
                out[key] = value;
            std::cerr << "devices: " << what << " sigma(Vth) " << format_g(sigma * 1e3, 4) << " mV, sigma(Idsat) "
                      << format_g(sigma_idsat / mean_idsat * 100, 3) << "% over " << vth.size()
                      << " instances, neighbour correlation " << format_g(correlation, 3) << ", |Vth| moves "
                      << format_g(gain, 4) << " V per volt of delvto\n";
        }
        devices.push_back(device);
    }

    // Step every random variable alone, which for delvto needs the gain above
    std::vector<Job> variable_jobs;
    std::vector<std::vector<RandomVariable>> variable_lists;
    for (size_t e = 0; e < inventory.size(); ++e)
        for (const auto& corner : context.scope.sigma_corners) {
            const CardDraws& draws = card_variables.at({inventory[e].size.id(), corner});
            std::vector<RandomVariable> variables;
            for (const auto& variable : draws.variables) variables.push_back({variable.name, true, variable.sigma});
            if (variables.empty())
                variables.push_back({"delvto", false, devices[e].at("corners").at(corner).at("delvto_per_sigma_v").get<double>()});
            variable_jobs.push_back(variables_job(context, inventory[e].size, corner, variables, draws.card));
            variable_lists.push_back(variables);
        }
    auto variable_results = pool.run(variable_jobs, "devices");

    std::vector<std::string> failures;
    at = 0;
    for (size_t e = 0; e < inventory.size(); ++e) {
        const DeviceSize& size = inventory[e].size;
        bool pmos = model_is_pmos(size.model);
        for (const auto& corner_name : context.scope.sigma_corners) {
            const Corner& corner = context.kit.corner(corner_name);
            std::string what = size.id() + " (" + size.model + ", W = " + format_g(size.w_um) + " um, L = " + format_g(size.l_um) +
                               " um) at " + corner_name;
            const auto& variables = variable_lists[at];
            auto steps = variable_steps(variables, variable_results[at++].values, pmos, corner.vdd, what);
            json& out = devices[e]["corners"][corner_name];
            VariablesCheck check = check_variables(steps, out.at("sigma_vth_v").get<double>(), out.at("sigma_idsat_a").get<double>(), what);
            json listed = json::array();
            for (const auto& step : steps)
                listed.push_back({{"name", step.variable.name}, {"model", step.variable.model}, {"step", step.variable.step},
                                  {"vth_change_v", step.vth_change_v}, {"idsat_change_a", step.idsat_change_a}});
            out["random_variables"] = listed;
            out["variables_check"] = {{"sigma_vth_ratio", check.sigma_vth_ratio}, {"sigma_idsat_ratio", check.sigma_idsat_ratio},
                                      {"passes", check.passes}};
            std::cerr << "devices: " << size.id() << " at " << corner_name << " steps " << steps.size()
                      << " random variable" << (steps.size() == 1 ? "" : "s") << " (";
            for (size_t k = 0; k < steps.size(); ++k) std::cerr << (k ? ", " : "") << steps[k].variable.name;
            std::cerr << "), sigma(Vth) ratio " << format_g(check.sigma_vth_ratio, 4) << ", sigma(Idsat) ratio "
                      << format_g(check.sigma_idsat_ratio, 4) << (check.passes ? ", accepted\n" : ", rejected\n");
            if (!check.passes) failures.push_back(check.message);
        }
        write_json(context.build / "devices" / (size.id() + ".json"), devices[e]);
    }
    write_device_report(context, inventory);
    context.reports.push_back(context.build / "reports" / "devices.md");

    // Write every file first, so that the ratios of a rejected class can be read
    if (!failures.empty()) {
        std::string message = "the random variables of " + std::to_string(failures.size()) + " device class" +
                              (failures.size() == 1 ? "" : "es") + " miss the 2,000-instance run:";
        for (const auto& failure : failures) message += "\n  " + failure;
        throw Error(message);
    }
}

void write_device_report(const Context& context, const std::vector<InventoryEntry>& inventory) {
    std::string commit = source_commit();
    std::ostringstream out;
    out << "# Device tables\n\nMade by `etch-sigma devices --scope " << context.scope.file.string() << "` on commit " << commit
        << ". Idsat, the constant-current Vth (Id = 100 nA W/L) and Cgg are read at |VGS| = |VDS| = VDD and the corner's "
           "temperature from each device's tables in build/devices. sigma(Vth) and sigma(Idsat) come from 2,000 instances under the "
           "kit's mismatch models at |VDS| = VDD. The last two columns give the root sum of squares of the changes that "
           "each random variable of the device (delvto, or each parameter its model card draws) makes when it is stepped "
           "alone by one sigma on a nominal device, over the 2,000-instance sigma. A class is accepted when both lie within "
           "5% of 1. PMOS values are magnitudes.\n\n"
        << "| Device | Corner | Idsat (uA) | Vth (V) | Cgg (fF) | sigma(Vth) (mV) | sigma(Idsat) (%) | Steps' sigma(Vth) ratio | "
           "Steps' sigma(Idsat) ratio |\n"
        << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& entry : inventory) {
        json device = read_json(context.build / "devices" / (entry.size.id() + ".json"));
        for (const auto& corner_name : context.scope.device_corners) {
            const json& data = device.at("corners").at(corner_name);
            auto temps = data.at("idsat_a").at("temp_c").get<std::vector<double>>();
            size_t t = std::find(temps.begin(), temps.end(), data.at("corner_temp_c").get<double>()) - temps.begin();
            if (t == temps.size()) throw Error(entry.size.id() + ": no table at the corner's own temperature");
            double idsat = data.at("idsat_a").at("values").at(t).get<double>();
            double vth = data.at("vth_v").at("values").at(t).back().get<double>();
            double cgg = data.at("cgg_f").at("values").at(t).back().back().get<double>();
            out << "| " << entry.size.id() << " | " << corner_name << " | " << format_g(idsat * 1e6, 4) << " | "
                << format_g(vth, 4) << " | " << format_g(cgg * 1e15, 4) << " | ";
            if (data.contains("sigma_vth_v"))
                out << format_g(data.at("sigma_vth_v").get<double>() * 1e3, 4) << " | "
                    << format_g(data.at("sigma_idsat_a").get<double>() / data.at("mean_idsat_a").get<double>() * 100, 3) << " | ";
            else
                out << "not run at this corner | not run at this corner | ";
            if (data.contains("variables_check"))
                out << format_g(data.at("variables_check").at("sigma_vth_ratio").get<double>(), 4) << " | "
                    << format_g(data.at("variables_check").at("sigma_idsat_ratio").get<double>(), 4) << " |\n";
            else
                out << "not run at this corner | not run at this corner |\n";
        }
    }
    write_atomic(context.build / "reports" / "devices.md", out.str());
    std::cerr << "devices: wrote " << (context.build / "reports" / "devices.md").string() << "\n";
}

}  // namespace etch
