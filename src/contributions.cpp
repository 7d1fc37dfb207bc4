// Standardised regression of every arc on Vth, Idsat and node load
#include "contributions.hpp"

#include "bins.hpp"
#include "devices.hpp"
#include "regression.hpp"
#include "sensitivity.hpp"
#include "mismatch.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

namespace etch {

namespace {

struct Parameter {
    std::string name;  // vth:X3, idsat:X3, load:a_74_47
    std::string kind;
    std::string device;  // inner BSIM4 name or the instance's model card, for vth
    double delvto_per_sigma = 0;  // the step of one sigma, in the variable's unit
    std::string variable = "delvto";
    bool on_model = false;
    std::string netlist_parameter;  // w_x3 or c_a_74_47
    double nominal = 0, per_sigma = 0;
    bool one_sided = false;
    double direction = 1;  // a one-sided parameter steps this way: +1 up, -1 down
    std::string about;
};

const std::vector<double> fit_levels = {-2, -1, 1, 2};
const std::vector<double> unseen_levels = {-1.5, -0.5, 0.5, 1.5};
const double noise_level = 0.01;
const int regression_steps = 20;
// A tighter truncation tolerance than the sensitivity decks', because the unseen-level slopes are small differences.
// The step sequence follows the truncation error rather than the longest step here, so the noise runs repeat the
// perturbation under a second time-step limit set by half this tolerance.
const double regression_trtol = 0.03;
const double noise_trtol = 0.015;
const char* regression_options = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.03";

std::vector<double> levels_of(const Parameter& parameter, const std::vector<double>& levels) {
    std::vector<double> out;
    for (double k : levels)
        if (!parameter.one_sided || k > 0) out.push_back(k);
    return out;
}

// Perturbation of one parameter by k sigma on a base point
DeckPoint perturbed(const DeckPoint& base, const Parameter& parameter, double k, const std::string& tag) {
    k *= parameter.direction;
    DeckPoint point = base;
    point.tag = tag;
    if (parameter.kind == "vth") {
        point.perturbation.devices = {parameter.device};
        point.perturbation.delta = k * parameter.delvto_per_sigma;
        point.perturbation.parameter = parameter.variable;
        point.perturbation.model = parameter.on_model;
    } else if (parameter.kind == "load") {
        point.alters = {{parameter.netlist_parameter, parameter.nominal + k * parameter.per_sigma, parameter.nominal}};
    } else {
        point.parameters = {{parameter.netlist_parameter, parameter.nominal + k * parameter.per_sigma}};
    }
    return point;
}

std::vector<Parameter> cell_parameters(const Context& context, const std::string& cell, const std::string& corner,
                                       const std::map<std::string, double>& defaults,
                                       const std::map<std::string, std::string>& loads) {
    Netlist netlist = context.netlist(cell);
    std::vector<Parameter> parameters;
    auto classes = device_classes(netlist);
    fs::path cards = context.models_path(corner, false);

    // Threshold and drive of one device of each class
    for (const auto& item : classes) {
        const Device* device = nullptr;
        for (const auto& candidate : netlist.devices)
            if (candidate.name == item.name) device = &candidate;
        // Each random variable that the kit draws for the device, a model card's parameters each on their own
        for (const auto& variable : random_variables(context, item.size, corner)) {
            Parameter vth;
            vth.name = "vth:" + item.name + (variable.model ? ":" + variable.name : "");
            vth.kind = "vth";
            vth.device = variable_target(context, *device, "xdut", variable);
            vth.delvto_per_sigma = variable.step;
            vth.variable = variable.name;
            vth.on_model = variable.model;
            vth.about = variable.model ? variable.name + " " + format_g(variable.step, 4) + " per sigma on the model card"
                                       : "delvto " + format_g(vth.delvto_per_sigma * 1e3, 4) + " mV per sigma";
            parameters.push_back(vth);
        }

        json file = read_json(context.build / "devices" / (item.size.id() + ".json"));
        double sigma_idsat = 0, mean_idsat = 0;
        try {
            sigma_idsat = file.at("corners").at(corner).at("sigma_idsat_a").get<double>();
            mean_idsat = file.at("corners").at(corner).at("mean_idsat_a").get<double>();
        } catch (const json::exception&) {
            throw Error("build/devices/" + item.size.id() + ".json has no sigma(Idsat) at " + corner);
        }
        // Idsat is taken as proportional to W, which the device tables bear out within a few percent
        Parameter idsat;
        idsat.name = "idsat:" + item.name;
        idsat.kind = "idsat";
        idsat.netlist_parameter = parameter_name("w_", item.name);
        idsat.nominal = defaults.at(idsat.netlist_parameter);
        idsat.per_sigma = idsat.nominal * sigma_idsat / mean_idsat;
        // Bind as ngspice reads the parameterised netlist, whose widths are expressions such as {w_x0}
        ModelBin bin = model_bin(cards, item.size.model, idsat.nominal, item.size.l_um, SizeText::expressions);
        WidthRoom room = width_room(bin, idsat.nominal, 2 * idsat.per_sigma);
        if (!room.up && !room.down)
            throw Error(cell + " " + item.name + ": a 2 sigma width step leaves model card " + bin.card + " in both directions");
        idsat.one_sided = !(room.up && room.down);
        idsat.direction = room.up ? 1 : -1;
        idsat.about = "W " + format_g(idsat.nominal, 4) + " um, " + format_g(idsat.per_sigma * 1e3, 4) + " nm per sigma, card " +
                      bin.card + " (" + format_g(bin.wmin_um, 4) + " to " + format_g(bin.wmax_um, 4) + " um)" +
                      (idsat.one_sided ? (room.up ? ", stepped upward only" : ", stepped downward only") : "");
        parameters.push_back(idsat);
    }

    // Load of each net with extracted capacitance, through its added capacitor
    for (const auto& [net, farads] : netlist.node_wiring_f) {
        std::string element = loads.count(net) ? loads.at(net) : "";
        if (element.empty()) continue;
        Parameter load;
        load.name = "load:" + net;
        load.kind = "load";
        load.netlist_parameter = "@c.xdut." + lower(element) + "[capacitance]";
        load.nominal = 0;
        load.per_sigma = context.profile.load_sigma_rel * farads;
        load.about = format_g(farads * 1e15, 4) + " fF extracted, " + format_g(load.per_sigma * 1e18, 4) + " aF per sigma";
        parameters.push_back(load);
    }
    return parameters;
}

}  // namespace

namespace {

std::string ps(double ns) { return format_g(ns * 1e3, 3); }

// Regression point of an edge at grid indices i, j, or null
const json* regression_at(const json& points, size_t i, size_t j) {
    for (const auto& point : points)
        if (point.at("slew_index").get<size_t>() == i && point.at("load_index").get<size_t>() == j) return &point;
    return nullptr;
}

// Linear slope per sigma and ratio of one parameter at a regression point
const json* parameter_at(const json* point, const std::string& name) {
    if (!point) return nullptr;
    for (const auto& parameter : point->at("delay").at("parameters"))
        if (parameter.at("name") == name) return &parameter;
    return nullptr;
}

}  // namespace

void write_contribution_report(const Context& context) {
    std::string commit = source_commit();
    std::ostringstream out, summary, sections;
    out << "# Contributions\n\nMade by `etch-sigma regression --scope " << context.scope.file.string() << "` on commit " << commit
        << ", from the sigma.json and regression.json of the same run. Each arc's delay sigma is the written ocv_sigma_cell "
           "table, and a transistor's share is its share of that sigma's variance under the " << context.profile.name
        << " profile, summed over the fingers of each drawn device. Devices are ranked by their share at the middle grid point "
           "and also shown at the greatest-slew, greatest-load corner. The role of each device comes from the netlist graph.\n\n"
           "The ratio column is the contribution ratio of the thesis \"Relationship between manufacturing variation and error "
           "rate in a time-domain minimum-distance search associative memory\", section 3.1.2: each transistor's Vth was stepped "
           "alone by plus and minus 1 and 2 sigma, a straight line through the nominal was fitted over those four levels, and the "
           "ratio is its slope's share of the sum of absolute slopes of the judged Vth parameters. It ranks like the share but "
           "weighs slopes, not variances. Width and load steps are reported apart as sensitivities outside the local sigma, "
           "because the kit's mismatch of these models is a delvto term alone (a width step sized by sigma(Idsat) is the same "
           "random variable as the Vth step) and the load sigma is a global process spread, " << context.profile.load_sigma_source
        << ".\n\nThe slope gate ran at the scope's regression points (";
    for (size_t p = 0; p < context.scope.regression_points.size(); ++p) out << (p ? ", " : "") << context.scope.regression_points[p];
    out << "): a judged parameter's slope at 0.5 and 1.5 sigma must lie within 5% of the fit with its curvature column. A "
           "parameter whose change at 2 sigma is under 60 times its noise floor is not judged and takes no ratio; the floor is "
           "measured once for each parameter, cell and corner (noise_point in regression.json).\n\n";
    summary << "## Top device of every arc\n\n"
            << "| Cell | Corner | Arc | Edge | Delay sigma at middle (ps) | Top device | Role | Share | Delay sigma at greatest corner (ps) | Top device | Role | Share |\n"
            << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";

    for (const auto& cell : context.scope.cells)
        for (const auto& corner : context.scope.corners) {
            json sigma = read_json(context.corner_dir(cell, corner) / "sigma.json");
            // A cell that the scope's regression leaves out keeps its shares, with no ratio and no slope gate
            const auto& regressed = context.scope.regression_cells;
            bool ran = std::find(regressed.begin(), regressed.end(), cell) != regressed.end();
            json regression = {{"parameters", json::array()}, {"arcs", json::array()}};
            if (ran) regression = read_json(context.corner_dir(cell, corner) / "regression.json");
            else
                for (const auto& arc : sigma.at("arcs")) {
                    json edges = json::object();
                    for (const auto& [edge, data] : arc.at("edges").items()) edges[edge] = json::array();
                    regression["arcs"].push_back({{"from", arc.at("from")}, {"to", arc.at("to")}, {"edges", edges}});
                }
            size_t n = sigma.at("slew_ns").size(), m = sigma.at("load_pf").size();
            std::vector<std::pair<size_t, size_t>> points = {{middle(n), middle(m)}, {n - 1, m - 1}};
            std::map<std::string, json> drawn;
            for (const auto& device : sigma.at("drawn_devices")) drawn[device.at("name").get<std::string>()] = device;
            std::map<std::string, std::string> about;
            for (const auto& parameter : regression.at("parameters"))
                about[parameter.at("name").get<std::string>()] = parameter.at("about").get<std::string>();

            for (const auto& [index, arc] : regression.at("arcs").items()) {
                const json* sigma_arc = nullptr;
                for (const auto& candidate : sigma.at("arcs"))
                    if (candidate.at("from") == arc.at("from") && candidate.at("to") == arc.at("to")) sigma_arc = &candidate;
                if (!sigma_arc) throw Error(cell + " " + corner + ": sigma.json has no arc " + arc.at("from").get<std::string>());
                for (const auto& [edge, regression_points] : arc.at("edges").items()) {
                    const json& shares = sigma_arc->at("edges").at(edge).at("delay_shares");
                    const auto sigma_table = sigma_arc->at("edges").at(edge).at("delay_sigma_ns").get<std::vector<std::vector<double>>>();
                    std::string title = cell + " " + corner + ", " + arc.at("from").get<std::string>() + " to " + arc.at("to").get<std::string>() + " " + edge;

                    // Shares at both points, ranked at the middle
                    std::vector<std::string> names;
                    std::vector<std::vector<double>> at(points.size());
                    for (const auto& [name, table] : shares.items()) {
                        names.push_back(name);
                        for (size_t p = 0; p < points.size(); ++p) at[p].push_back(table.at(points[p].first).at(points[p].second).get<double>());
                    }
                    auto order = rank_shares(at[0]);
                    std::vector<const json*> regression_point = {regression_at(regression_points, points[0].first, points[0].second),
                                                                 regression_at(regression_points, points[1].first, points[1].second)};

                    summary << "| " << cell << " | " << corner << " | " << arc.at("from").get<std::string>() << " to "
                            << arc.at("to").get<std::string>() << " | " << edge;
                    for (size_t p = 0; p < points.size(); ++p) {
                        size_t top = rank_shares(at[p]).front();
                        summary << " | " << ps(sigma_table[points[p].first][points[p].second]) << " | " << names[top] << " | "
                                << drawn.at(names[top]).at("role").get<std::string>() << " | " << format_g(at[p][top], 3);
                    }
                    summary << " |\n";

                    sections << "\n## " << title << "\n\nDelay sigma " << ps(sigma_table[points[0].first][points[0].second])
                             << " ps at the middle point (slew " << format_g(sigma.at("slew_ns").at(points[0].first).get<double>(), 4) << " ns, load "
                             << format_g(sigma.at("load_pf").at(points[0].second).get<double>(), 4) << " pF) and "
                             << ps(sigma_table[points[1].first][points[1].second]) << " ps at the greatest corner (slew "
                             << format_g(sigma.at("slew_ns").at(points[1].first).get<double>(), 4) << " ns, load "
                             << format_g(sigma.at("load_pf").at(points[1].second).get<double>(), 4) << " pF).\n\n";
                    sections << "| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |\n"
                             << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
                    for (size_t r = 0; r < order.size(); ++r) {
                        const std::string& name = names[order[r]];
                        const json& device = drawn.at(name);
                        std::string model = device.at("model").get<std::string>();
                        sections << "| " << r + 1 << " | " << name;
                        auto instances = device.at("instances").get<std::vector<std::string>>();
                        if (instances.size() > 1) {
                            sections << " (";
                            for (size_t f = 0; f < instances.size(); ++f) sections << (f ? ", " : "") << instances[f];
                            sections << ")";
                        }
                        sections << " | " << model.substr(model.find("__") == std::string::npos ? 0 : model.find("__") + 2) << " | "
                                 << format_g(device.at("w_um").get<double>(), 4) << " | " << format_g(device.at("l_um").get<double>(), 4) << " | "
                                 << device.at("fingers").get<size_t>() << " | " << device.at("gate").get<std::string>() << " | "
                                 << device.at("role").get<std::string>() << " | " << format_g(at[0][order[r]], 3) << " | "
                                 << format_g(at[1][order[r]], 3);
                        // A device whose model card draws several parameters shows the ratio of each
                        std::vector<std::string> variables;
                        for (const auto& item : device.value("variables", json::array())) variables.push_back(item.get<std::string>());
                        bool card = !variables.empty() && variables.front() != "delvto";
                        for (const json* point : regression_point) {
                            sections << " | ";
                            if (!point) {
                                sections << "not run";
                                continue;
                            }
                            std::vector<std::string> names = {"vth:" + name};
                            if (card) {
                                names.clear();
                                for (const auto& variable : variables) names.push_back("vth:" + name + ":" + variable);
                            }
                            std::string cell_text;
                            for (const auto& parameter_name : names) {
                                const json* parameter = parameter_at(point, parameter_name);
                                std::string text = !parameter ? "held off"
                                                   : !parameter->at("judged").get<bool>() ? "not judged"
                                                                                           : format_g(parameter->at("ratio").get<double>(), 3);
                                cell_text += (cell_text.empty() ? "" : ", ") + (card ? parameter_name.substr(parameter_name.rfind(':') + 1) + " " : "") + text;
                            }
                            sections << cell_text;
                        }
                        sections << " |\n";
                    }

                    // Width and load, outside the local sigma
                    sections << "\nOutside the local sigma, the delay's change per sigma of each width and load step (a straight "
                                "line over the four levels):\n\n| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |\n|---|---|---|---|\n";
                    for (const auto& [name, text] : about) {
                        if (starts_with(name, "vth:")) continue;
                        sections << "| " << name << " | " << text;
                        for (const json* point : regression_point) {
                            const json* parameter = parameter_at(point, name);
                            sections << " | " << (parameter ? ps(parameter->at("linear_ns").get<double>()) : std::string("not run"));
                        }
                        sections << " |\n";
                    }

                    // Slope gate
                    double worst = 0;
                    std::string worst_name;
                    std::vector<std::string> quiet;
                    for (const auto& point : regression_points)
                        for (const auto& measure : {"delay", "transition"})
                            for (const auto& parameter : point.at(measure).at("parameters")) {
                                for (const auto& check : parameter.at("unseen"))
                                    if (check.at("error").get<double>() >= worst) {
                                        worst = check.at("error").get<double>();
                                        worst_name = parameter.at("name").get<std::string>() + " " + measure + " at " + point.at("point").get<std::string>();
                                    }
                                if (std::string(measure) == "delay" && !parameter.at("judged").get<bool>() && point.at("point") == "middle")
                                    quiet.push_back(parameter.at("name").get<std::string>() + " (" + ps(parameter.at("change_ns").get<double>()) + " ps)");
                            }
                    if (!ran) {
                        sections << "\nThe regression and its slope gate did not run for this cell in this scope (regression_cells of "
                                 << context.scope.file.string() << ").\n";
                        continue;
                    }
                    sections << "\nSlope gate: the worst unseen-level slope error over " << regression_points.size() << " points and both measures is "
                             << format_g(worst * 100, 3) << "% (" << (worst_name.empty() ? "no judged parameter" : worst_name) << "). ";
                    sections << "Not judged at the middle point, with the change at 2 sigma: ";
                    for (size_t q = 0; q < quiet.size(); ++q) sections << (q ? ", " : "") << quiet[q];
                    sections << (quiet.empty() ? "none" : "") << ".";
                    const json* middle_regression = regression_point[0];
                    if (middle_regression && !middle_regression->at("held_off").empty()) {
                        sections << " Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in "
                                    "sensitivity.json): ";
                        const json& held = middle_regression->at("held_off");
                        for (size_t h = 0; h < held.size(); ++h) sections << (h ? ", " : "") << held[h].get<std::string>();
                        sections << ".";
                    }
                    sections << "\n";
                }
            }
        }
    out << summary.str() << sections.str();
    write_atomic(context.build / "reports" / "contributions.md", out.str());
    std::cerr << "regression: wrote " << (context.build / "reports" / "contributions.md").string() << "\n";
}

std::string parameter_name(const std::string& prefix, const std::string& net) {
    std::string out = prefix;
    for (char c : lower(net)) out += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    return out;
}

double bound_like_drawn(const fs::path& cards, const Device& device) {
    ModelBin drawn = model_bin(cards, device.model, device.w_um, device.l_um, SizeText::numbers);
    if (model_bin(cards, device.model, device.w_um, device.l_um, SizeText::expressions).card == drawn.card) return device.w_um;

    // Move 2 nm inside the drawn card, past the 1 nm that ngspice allows an expression at either end of a card
    double moved = device.w_um + (device.w_um - drawn.wmin_um < drawn.wmax_um - device.w_um ? edge_shift_um : -edge_shift_um);
    std::string card = model_bin(cards, device.model, moved, device.l_um, SizeText::expressions).card;
    if (card != drawn.card)
        throw Error(device.name + " (" + device.model + ", W " + format_g(device.w_um, 6) + " um) binds to " + drawn.card +
                    " as drawn, but a width parameter near it binds to " + card);
    return moved;
}

std::string level_code(double k) {
    long hundredths = std::lround(std::abs(k) * 100);
    return std::string(k < 0 ? "m" : "p") + std::to_string(hundredths);
}

fs::path write_parameter_netlist(const Context& context, const std::string& cell, std::map<std::string, double>& defaults,
                                 std::map<std::string, std::string>& loads) {
    Netlist netlist = context.netlist(cell);
    std::string ground;
    for (const auto& port : netlist.ports)
        if (context.kit.supplies.count(port) && context.kit.supplies.at(port) == "ground") ground = port;
    if (ground.empty()) throw Error(cell + ": no ground port for the added load capacitors");

    std::istringstream in(read_text(context.netlist_path(cell)));
    std::string line, body, nudged;
    fs::path cards = context.models_path(context.scope.corners.front(), false);
    static const std::regex width(R"((\sw=)([0-9.eE+-]+))");
    while (std::getline(in, line)) {
        auto words = split_words(line);
        if (!words.empty() && lower(words[0]) == ".ends") {
            // Added load on every net that carries extracted capacitance, apart from the supplies and inputs
            for (const auto& [net, farads] : netlist.node_wiring_f) {
                bool skip = context.kit.supplies.count(net) > 0;
                bool input = std::find(netlist.ports.begin(), netlist.ports.end(), net) != netlist.ports.end();
                bool drives = false;
                for (const auto& device : netlist.devices) drives |= device.drain == net || device.source == net;
                if (skip || (input && !drives) || !(farads > 0)) continue;
                std::string element = "Cadd_" + parameter_name("", net);
                loads[net] = element;
                body += element + " " + net + " " + ground + " 0\n";
            }
        }
        if (!words.empty() && (words[0][0] == 'X' || words[0][0] == 'x')) {
            std::smatch match;
            if (!std::regex_search(line, match, width)) throw Error(cell + ": device line without w=: " + line);
            std::string name = parameter_name("w_", words[0]);
            double drawn = parse_number(match[2].str(), cell + " " + words[0] + " width");
            defaults[name] = drawn;
            for (const auto& device : netlist.devices)
                if (device.name == words[0]) defaults[name] = bound_like_drawn(cards, device);
            if (defaults[name] != drawn) nudged += " " + words[0] + " " + format_g(drawn, 6) + " to " + format_g(defaults[name], 6) + " um;";
            line = std::regex_replace(line, width, "$1{" + name + "}");
        }
        body += line + "\n";
    }

    std::string header = "* " + cell + " with widths and added loads as parameters, written by etch-sigma for the regression and stack stages\n";
    if (!nudged.empty()) header += "* widths moved onto the drawn device's model card:" + nudged + "\n";
    header += ".param";
    for (const auto& [name, value] : defaults) header += " " + name + "=" + format_g(value, 12);
    fs::path path = context.cell_dir(cell) / "parameterised.spice";
    std::string text = header + "\n" + body;
    if (!fs::exists(path) || read_text(path) != text) write_atomic(path, text);
    return path;
}

void stage_regression(Context& context) {
    Pool pool(context.pool);
    // A deck: the nominal under both step limits, then the fit and unseen runs of some parameters
    struct Slot {
        std::string cell, corner;
        size_t arc;
        std::string edge;
        size_t i, j;
        std::vector<size_t> parameters;
        std::string point;                    // its name in the scope
        std::vector<size_t> kept;             // every parameter of the point's decks
        std::vector<std::string> held_off;    // Vth parameters of devices the arc holds off
        size_t job = 0;                       // its deck among the stage's jobs
    };
    // The noise deck of one cell and corner
    struct Noise {
        std::string cell, corner;
        size_t job;
        std::string arc, edge;
        size_t i, j;
    };
    std::vector<Job> jobs;
    std::vector<Slot> slots;
    std::vector<Noise> noises;
    std::map<std::string, std::vector<Parameter>> all_parameters;
    std::map<std::string, CellArcs> cell_arcs;

    for (const auto& cell : context.scope.regression_cells) {
        std::map<std::string, double> defaults;
        std::map<std::string, std::string> loads;
        fs::path netlist = write_parameter_netlist(context, cell, defaults, loads);
        CellArcs arcs = scoped_arcs(context, cell);
        cell_arcs[cell] = arcs;
        for (const auto& corner : context.scope.corners) {
            auto parameters = cell_parameters(context, cell, corner, defaults, loads);
            all_parameters[cell + "/" + corner] = parameters;
            CellTables tables = tables_from_json(read_json(context.corner_dir(cell, corner) / "nldm.json"));
            size_t n = tables.slew_ns.size(), m = tables.load_pf.size();
            auto table_of = [&](const Arc& arc) -> const ArcTable& { return arc_table(tables, arc, cell); };
            auto base_point = [&](const EdgeTable& table, size_t i, size_t j) {
                DeckPoint base;
                base.slew_ns = tables.slew_ns[i];
                base.load_pf = tables.load_pf[j];
                base.stop_ns = settle_window_ns(tables.slew_ns[i], table.delay_ns[i][j], table.transition_ns[i][j]);
                return base;
            };
            auto deck_spec = [&](const Arc& arc, const EdgeTable& table, const std::string& edge, size_t i, size_t j) {
                ArcDeck spec = make_arc_deck(cell, corner, &arc, size_t(table.state[i][j]), edge == "rise", regression_steps, regression_options);
                spec.netlist = netlist;
                spec.parameter_values = defaults;
                spec.trtol = regression_trtol;
                return spec;
            };
            auto nominal_pair = [](const DeckPoint& base) {
                std::vector<DeckPoint> points;
                DeckPoint nominal = base;
                nominal.tag = "n";
                points.push_back(nominal);
                nominal.tag = "n_b";
                nominal.trtol = noise_trtol;
                points.push_back(nominal);
                return points;
            };

            // The noise deck: every parameter at plus and minus 0.01 sigma under both step limits, once for the cell and
            // corner, at the greatest-slew, greatest-load point of the arc and edge with the longest window, where the
            // integration error of a whole value is greatest
            {
                const Arc* widest = nullptr;
                std::string widest_edge;
                double window = -1;
                for (const auto& arc : arcs.arcs)
                    for (const auto& [edge, table] : table_of(arc).edges) {
                        if (!context.scope.edge_in_scope(edge)) continue;
                        double stop = base_point(table, n - 1, m - 1).stop_ns;
                        if (stop > window) {
                            window = stop;
                            widest = &arc;
                            widest_edge = edge;
                        }
                    }
                if (!widest) throw Error(cell + ": no arc for the noise deck");
                const EdgeTable& table = table_of(*widest).edges.at(widest_edge);
                DeckPoint base = base_point(table, n - 1, m - 1);
                std::vector<DeckPoint> points = nominal_pair(base);
                for (size_t p = 0; p < parameters.size(); ++p) {
                    std::string prefix = "p" + std::to_string(p) + "_";
                    for (double k : {noise_level, -noise_level}) {
                        if (parameters[p].one_sided && k < 0) continue;
                        points.push_back(perturbed(base, parameters[p], k, prefix + level_code(k)));
                        DeckPoint fine = perturbed(base, parameters[p], k, prefix + level_code(k) + "_b");
                        fine.trtol = noise_trtol;
                        points.push_back(fine);
                    }
                }
                noises.push_back({cell, corner, jobs.size(), widest->from + "->" + widest->to, widest_edge, n - 1, m - 1});
                jobs.push_back(arc_job(context, deck_spec(*widest, table, widest_edge, n - 1, m - 1), points,
                                       cell + " " + corner + " regression noise at " + widest->from + "->" + widest->to + " " + widest_edge));
            }

            // The slope gate's decks, split by whole parameters under the deck cap. The Vth of a device that the arc
            // holds off is left out, as in the sensitivity decks, whose check covers it; its width and loads stay. A
            // held-off class that failed the check was stepped everywhere, so its Vth stays in.
            Netlist cell_netlist = context.netlist(cell);
            json sensitivity = read_json(context.corner_dir(cell, corner) / "sensitivity.json");
            for (size_t a = 0; a < arcs.arcs.size(); ++a)
                for (const auto& [edge, table] : table_of(arcs.arcs[a]).edges)
                    for (const auto& point_name : context.scope.regression_points) {
                        if (!context.scope.edge_in_scope(edge)) break;
                        auto [i, j] = regression_point(point_name, n, m);
                        // On a two-point axis the middle is the greatest point; it is run once
                        bool again = false;
                        for (const auto& earlier : context.scope.regression_points) {
                            if (earlier == point_name) break;
                            again |= regression_point(earlier, n, m) == std::make_pair(i, j);
                        }
                        if (again) continue;
                        auto held = held_off_devices(cell_netlist, context.kit, arcs.arcs[a], size_t(table.state[i][j]));
                        auto late = stepped_everywhere(sensitivity, arcs.arcs[a].from, arcs.arcs[a].to, edge,
                                                       arcs.arcs[a].states.at(size_t(table.state[i][j])).label());
                        held.erase(std::remove_if(held.begin(), held.end(),
                                                  [&](const std::string& device) { return std::find(late.begin(), late.end(), device) != late.end(); }),
                                   held.end());
                        std::vector<size_t> kept, runs;
                        std::vector<std::string> held_names;
                        for (size_t p = 0; p < parameters.size(); ++p) {
                            bool off = false;
                            for (const auto& device : held)
                                off |= parameters[p].name == "vth:" + device || starts_with(parameters[p].name, "vth:" + device + ":");
                            if (off) {
                                held_names.push_back(parameters[p].name);
                                continue;
                            }
                            kept.push_back(p);
                            runs.push_back(levels_of(parameters[p], fit_levels).size() + levels_of(parameters[p], unseen_levels).size());
                        }
                        auto groups = pack_parameters(runs, 2, deck_point_cap);
                        for (auto& group : groups)
                            for (auto& index : group) index = kept[index];
                        DeckPoint base = base_point(table, i, j);
                        for (size_t g = 0; g < groups.size(); ++g) {
                            std::vector<DeckPoint> points = nominal_pair(base);
                            for (size_t p : groups[g]) {
                                std::string prefix = "p" + std::to_string(p) + "_";
                                for (double k : levels_of(parameters[p], fit_levels)) points.push_back(perturbed(base, parameters[p], k, prefix + level_code(k)));
                                for (double k : levels_of(parameters[p], unseen_levels)) points.push_back(perturbed(base, parameters[p], k, prefix + level_code(k)));
                            }
                            slots.push_back({cell, corner, a, edge, i, j, groups[g], point_name, kept, held_names, jobs.size()});
                            jobs.push_back(arc_job(context, deck_spec(arcs.arcs[a], table, edge, i, j), points,
                                                   cell + " " + corner + " " + arcs.arcs[a].from + "->" + arcs.arcs[a].to + " " + edge +
                                                       " regression at " + point_name + " deck " + std::to_string(g + 1) + " of " +
                                                       std::to_string(groups.size())));
                        }
                    }
        }
    }
    auto results = pool.run(jobs, "regression");

    // Fit each arc, edge, point and measure over all of its decks
    std::map<std::string, json> outputs;
    std::vector<std::string> misses;
    std::map<std::string, std::pair<size_t, size_t>> slot_ranges;  // first slot and count of each arc, edge and point
    for (size_t s = 0; s < slots.size();) {
        size_t e = s;
        while (e < slots.size() && slots[e].cell == slots[s].cell && slots[e].corner == slots[s].corner && slots[e].arc == slots[s].arc &&
               slots[e].edge == slots[s].edge && slots[e].i == slots[s].i && slots[e].j == slots[s].j)
            ++e;
        const Slot& slot = slots[s];
        const auto& parameters = all_parameters.at(slot.cell + "/" + slot.corner);
        const Noise* noise = nullptr;
        for (const auto& candidate : noises)
            if (candidate.cell == slot.cell && candidate.corner == slot.corner) noise = &candidate;
        const auto& noise_values = results.at(noise->job).values;
        json& out = outputs[slot.cell + "/" + slot.corner];
        const CellArcs& arcs = cell_arcs.at(slot.cell);
        json point = {{"point", slot.point}, {"slew_index", slot.i}, {"load_index", slot.j}, {"decks", e - s}, {"held_off", slot.held_off}};
        for (const auto& [measure, letter] : {std::pair<std::string, std::string>{"delay", "d"}, {"transition", "t"}}) {
            // Each deck's runs are taken against its own nominal and placed on the first deck's
            double nominal = results[slots[s].job].values.at(letter + "_n");
            double nominal_b = results[slots[s].job].values.at(letter + "_n_b");
            std::map<size_t, size_t> row_of;
            for (size_t r = 0; r < slot.kept.size(); ++r) row_of[slot.kept[r]] = r;
            std::vector<ParameterRuns> runs(slot.kept.size());
            std::vector<bool> filled(slot.kept.size(), false);
            for (size_t d = s; d < e; ++d) {
                const auto& values = results[slots[d].job].values;
                double shift = nominal - values.at(letter + "_n");
                auto value = [&](const std::string& tag) { return values.at(letter + "_" + tag) + shift; };
                for (size_t p : slots[d].parameters) {
                    const Parameter& parameter = parameters[p];
                    std::string prefix = "p" + std::to_string(p) + "_";
                    ParameterRuns& run = runs.at(row_of.at(p));
                    run.name = parameter.name;
                    run.one_sided = parameter.one_sided;
                    run.local = parameter.kind == "vth";
                    for (double k : levels_of(parameter, fit_levels)) run.fit.push_back({k, value(prefix + level_code(k))});
                    for (double k : levels_of(parameter, unseen_levels)) run.unseen.push_back({k, value(prefix + level_code(k))});
                    auto noise_value = [&](const std::string& tag) { return noise_values.at(letter + "_" + tag); };
                    run.noise_plus_a = noise_value(prefix + level_code(noise_level));
                    run.noise_plus_b = noise_value(prefix + level_code(noise_level) + "_b");
                    run.noise_minus_a = parameter.one_sided ? noise_value("n") : noise_value(prefix + level_code(-noise_level));
                    run.noise_minus_b = parameter.one_sided ? noise_value("n_b") : noise_value(prefix + level_code(-noise_level) + "_b");
                    run.noise_nominal = noise_value("n");
                    filled[row_of.at(p)] = true;
                }
            }
            for (size_t r = 0; r < slot.kept.size(); ++r)
                if (!filled[r]) throw Error("regression: no deck ran " + parameters[slot.kept[r]].name);
            // ngspice prints a measure with seven significant digits, which sets its resolution
            RegressionFit fit = fit_regression(nominal, runs, 60, 0.05, 7, std::abs(nominal - nominal_b));
            json list = json::array();
            for (const auto& result : fit.parameters) {
                json checks = json::array();
                for (const auto& check : result.unseen) {
                    checks.push_back({{"k", check.k}, {"measured_ns", check.measured * 1e9}, {"predicted_ns", check.predicted * 1e9},
                                      {"error", check.error}, {"passes", check.passes}});
                    if (!check.passes)
                        misses.push_back(slot.cell + " " + slot.corner + " " + arcs.arcs[slot.arc].from + "->" + arcs.arcs[slot.arc].to +
                                         " " + slot.edge + " " + measure + " at " + std::to_string(slot.i) + "," + std::to_string(slot.j) +
                                         " " + result.name + " k=" + format_g(check.k) + ": " + format_g(check.error * 100, 3) + "%");
                }
                // A downward-only parameter was fitted against -k, so its slope turns back here
                size_t row = size_t(&result - &fit.parameters[0]);
                double direction = parameters[slot.kept[row]].direction;
                json fit_runs = json::array();
                for (const auto& level : runs[row].fit) fit_runs.push_back({direction * level.k, level.value * 1e9});
                list.push_back({{"name", result.name}, {"one_sided", result.one_sided}, {"fit_runs_ns", fit_runs},
                                {"coefficient_ns", direction * result.coefficient * 1e9},
                                {"curvature_ns", result.curvature * 1e9}, {"cubic_ns", direction * result.cubic * 1e9},
                                {"linear_ns", direction * result.linear * 1e9}, {"ratio", result.ratio}, {"change_ns", result.change * 1e9},
                                {"floor_ns", result.floor * 1e9}, {"judged", result.judged}, {"unseen", checks}});
            }
            point[measure] = {{"nominal_ns", nominal * 1e9}, {"nominal_step_limits_ns", std::abs(nominal - nominal_b) * 1e9},
                              {"passes", fit.passes}, {"parameters", list}};
        }
        out["cell"] = arcs.cell;
        out["corner"] = slot.corner;
        out["noise_point"] = {{"arc", noise->arc}, {"edge", noise->edge}, {"slew_index", noise->i}, {"load_index", noise->j}};
        out["arcs"][std::to_string(slot.arc)]["from"] = arcs.arcs[slot.arc].from;
        out["arcs"][std::to_string(slot.arc)]["to"] = arcs.arcs[slot.arc].to;
        out["arcs"][std::to_string(slot.arc)]["edges"][slot.edge].push_back(point);
        s = e;
    }

    // Parameters and their sigmas
    for (auto& [key, out] : outputs) {
        json list = json::array();
        for (const auto& parameter : all_parameters.at(key))
            list.push_back({{"name", parameter.name}, {"one_sided", parameter.one_sided}, {"direction", parameter.direction},
                            {"about", parameter.about}});
        out["parameters"] = list;
        out["points"] = context.scope.regression_points;
        out["load_sigma_source"] = context.profile.load_sigma_source;
        auto slash = key.find('/');
        write_json(context.corner_dir(key.substr(0, slash), key.substr(slash + 1)) / "regression.json", out);
        std::cerr << "regression: " << key << " written\n";
    }
    write_contribution_report(context);
    context.reports.push_back(context.build / "reports" / "contributions.md");
    if (!misses.empty()) {
        std::string message = "regression: " + std::to_string(misses.size()) + " unseen-level slopes miss the fit by more than 5%";
        for (const auto& miss : misses) message += "\n  " + miss;
        throw Error(message);
    }
    std::cerr << "regression: every judged parameter's slope at 0.5 and 1.5 sigma is within 5% of the fit\n";
}

}  // namespace etch
