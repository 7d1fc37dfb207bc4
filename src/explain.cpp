// Mean, sigma and device shares of an arc at any point of its grid
#include "explain.hpp"

#include "arcs.hpp"
#include "lookup.hpp"
#include "sensitivity.hpp"
#include "tables.hpp"

#include <cmath>
#include <iomanip>
#include <sstream>

namespace etch {

namespace {

using Table = std::vector<std::vector<double>>;

// Table in library units as a grid over slew and load
Grid library_grid(const std::vector<double>& slew_ns, const std::vector<double>& load_pf, const Table& values, double value_scale,
                  const ExplainRequest& request, const std::string& what) {
    if (values.size() != slew_ns.size()) throw Error(what + ": " + std::to_string(values.size()) + " rows for " + std::to_string(slew_ns.size()) + " slews");
    json table = {{"axes", {"slew", "load"}}, {"slew", json::array()}, {"load", json::array()}, {"values", json::array()}};
    for (double slew : slew_ns) table["slew"].push_back(slew * request.time_scale);
    for (double load : load_pf) table["load"].push_back(load * request.cap_scale);
    for (const auto& row : values) {
        if (row.size() != load_pf.size()) throw Error(what + ": a row holds " + std::to_string(row.size()) + " values for " + std::to_string(load_pf.size()) + " loads");
        json scaled = json::array();
        for (double value : row) scaled.push_back(value * value_scale);
        table["values"].push_back(scaled);
    }
    return grid_from_json(table, what);
}

bool on_axis(const std::vector<double>& axis, double value, double scale) {
    for (double point : axis)
        if (std::abs(point * scale - value) <= 1e-12 * std::max(1.0, std::abs(value))) return true;
    return false;
}

// Split each card device's share among the parameters its card draws, by each parameter's own variance at the point:
// its fingers times its squared slope, bilinear like the shares
void split_card_shares(std::vector<ExplainedDevice>& devices, const json& sensitivity, const json& slopes, const std::vector<double>& slew_ns,
                       const std::vector<double>& load_pf, const ExplainRequest& request, const std::string& what) {
    const json& classes = sensitivity.at("classes");
    for (auto& device : devices) {
        bool card = false;
        for (const auto& variable : device.variables) card |= variable != "delvto";
        if (!card) continue;
        std::vector<double> variances;
        for (const auto& variable : device.variables) {
            size_t found = classes.size();
            for (size_t c = 0; c < classes.size(); ++c)
                if (classes[c].value("class", classes[c].at("name").get<std::string>()) == device.name &&
                    classes[c].value("variable", std::string("delvto")) == variable)
                    found = c;
            if (found == classes.size()) throw Error(what + ": sensitivity.json has no entry " + device.name + ":" + variable);
            double fingers = double(classes[found].at("devices").size());
            Table variance(slew_ns.size(), std::vector<double>(load_pf.size()));
            for (size_t i = 0; i < slew_ns.size(); ++i)
                for (size_t j = 0; j < load_pf.size(); ++j) {
                    double slope = slopes.at(i).at(j).at(found).get<double>();
                    variance[i][j] = fingers * slope * slope;
                }
            variances.push_back(library_grid(slew_ns, load_pf, variance, 1, request, what + " variance of " + device.name + ":" + variable)
                                    .at({request.slew, request.load}));
        }
        double total = 0;
        for (double variance : variances) total += variance;
        device.variable_shares.clear();
        for (double variance : variances) device.variable_shares.push_back(total > 0 ? device.share * variance / total : 0);
    }
}

// Ranked shares of one measure at the point
std::vector<ExplainedDevice> ranked_devices(const json& sigma, const json& edge, const std::string& kind, const std::vector<double>& slew_ns,
                                            const std::vector<double>& load_pf, const ExplainRequest& request, const std::string& what) {
    const json& shares = edge.at(kind + "_shares");
    Table sigma_table = edge.at(kind + "_sigma_ns").get<Table>();
    std::vector<ExplainedDevice> devices;
    std::vector<double> variances;
    for (const auto& drawn : sigma.at("drawn_devices")) {
        ExplainedDevice device;
        device.name = drawn.at("name").get<std::string>();
        device.model = drawn.at("model").get<std::string>();
        device.gate = drawn.at("gate").get<std::string>();
        device.role = drawn.at("role").get<std::string>();
        device.w_um = drawn.at("w_um").get<double>();
        device.l_um = drawn.at("l_um").get<double>();
        device.fingers = drawn.at("fingers").get<size_t>();
        if (drawn.contains("variables")) device.variables = drawn.at("variables").get<std::vector<std::string>>();
        if (device.variables.empty()) throw Error(what + ": " + device.name + " lists no random variable");
        if (!shares.contains(device.name)) throw Error(what + ": no " + kind + " shares for " + device.name);
        Table share = shares.at(device.name).get<Table>();
        if (share.size() != sigma_table.size()) throw Error(what + ": the " + kind + " shares of " + device.name + " do not match the sigma table");
        Table variance = share;
        for (size_t i = 0; i < share.size(); ++i) {
            if (share[i].size() != sigma_table[i].size()) throw Error(what + ": the " + kind + " shares of " + device.name + " do not match the sigma table");
            for (size_t j = 0; j < share[i].size(); ++j) {
                if (share[i][j] < 0 || share[i][j] > 1 + 1e-9)
                    throw Error(what + ": the " + kind + " share of " + device.name + " is " + format_g(share[i][j]) + ", outside 0 to 1");
                variance[i][j] = share[i][j] * sigma_table[i][j] * sigma_table[i][j];
            }
        }
        variances.push_back(library_grid(slew_ns, load_pf, variance, 1, request, what + " " + kind + " variance of " + device.name)
                                .at({request.slew, request.load}));
        devices.push_back(device);
    }
    if (shares.size() != devices.size()) throw Error(what + ": " + kind + " shares name a device that drawn_devices lacks");
    double total = 0;
    for (double variance : variances) total += variance;
    for (size_t d = 0; d < devices.size(); ++d) devices[d].share = total > 0 ? variances[d] / total : 0;
    std::vector<double> values;
    for (const auto& device : devices) values.push_back(device.share);
    std::vector<ExplainedDevice> ranked;
    for (size_t index : rank_shares(values)) ranked.push_back(devices[index]);
    return ranked;
}

}  // namespace

Explanation explain(const json& nldm, const json& sigma, const ExplainRequest& request, const json* arcs, const json* sensitivity) {
    if (request.edge != "rise" && request.edge != "fall") throw Error("edge '" + request.edge + "' is neither rise nor fall");
    if (!std::isfinite(request.slew) || !std::isfinite(request.load)) throw Error("slew and load must be finite numbers");
    Explanation out;
    out.request = request;
    try {
        CellTables tables = tables_from_json(nldm);
        out.cell = tables.cell;
        out.corner = tables.corner;
        out.profile = sigma.at("profile").get<std::string>();
        if (sigma.at("cell").get<std::string>() != tables.cell || sigma.at("corner").get<std::string>() != tables.corner)
            throw Error("sigma.json is of " + sigma.at("cell").get<std::string>() + " " + sigma.at("corner").get<std::string>() +
                        " but nldm.json of " + tables.cell + " " + tables.corner);
        if (sigma.at("slew_ns").get<std::vector<double>>() != tables.slew_ns || sigma.at("load_pf").get<std::vector<double>>() != tables.load_pf)
            throw Error(tables.cell + " " + tables.corner + ": sigma.json and nldm.json have different grids");

        // Find the arc and edge
        const ArcTable* arc = nullptr;
        std::string arcs_text;
        for (const auto& candidate : tables.arcs) {
            arcs_text += (arcs_text.empty() ? "" : ", ") + candidate.from + " to " + candidate.to;
            if (candidate.from == request.pin && candidate.to == request.output) arc = &candidate;
        }
        if (!arc) throw Error(tables.cell + " has no arc from " + request.pin + " to " + request.output + " (arcs: " + arcs_text + ")");
        if (!arc->edges.count(request.edge)) throw Error(tables.cell + " " + request.pin + " to " + request.output + " has no " + request.edge + " edge in nldm.json");
        const json* arc_sigma = nullptr;
        for (const auto& candidate : sigma.at("arcs"))
            if (candidate.at("from") == request.pin && candidate.at("to") == request.output) arc_sigma = &candidate;
        if (!arc_sigma || !arc_sigma->at("edges").contains(request.edge))
            throw Error(tables.cell + " " + tables.corner + ": sigma.json has no " + request.pin + " to " + request.output + " " + request.edge);
        const json& edge_sigma = arc_sigma->at("edges").at(request.edge);
        const EdgeTable& edge = arc->edges.at(request.edge);

        // Mean and sigma
        std::string what = tables.cell + " " + tables.corner + " " + request.pin + " to " + request.output + " " + request.edge;
        std::vector<double> point = {request.slew, request.load};
        out.delay = library_grid(tables.slew_ns, tables.load_pf, edge.delay_ns, request.time_scale, request, what + " delay").at(point);
        out.transition = library_grid(tables.slew_ns, tables.load_pf, edge.transition_ns, request.time_scale, request, what + " transition").at(point);
        out.delay_sigma = library_grid(tables.slew_ns, tables.load_pf, edge_sigma.at("delay_sigma_ns").get<Table>(), request.time_scale, request,
                                       what + " delay sigma").at(point);
        out.transition_sigma = library_grid(tables.slew_ns, tables.load_pf, edge_sigma.at("transition_sigma_ns").get<Table>(), request.time_scale,
                                            request, what + " transition sigma").at(point);
        out.on_grid = on_axis(tables.slew_ns, request.slew, request.time_scale) && on_axis(tables.load_pf, request.load, request.cap_scale);

        // Ranked shares, a card device's split among its parameters
        out.delay_devices = ranked_devices(sigma, edge_sigma, "delay", tables.slew_ns, tables.load_pf, request, what);
        out.transition_devices = ranked_devices(sigma, edge_sigma, "transition", tables.slew_ns, tables.load_pf, request, what);
        if (sensitivity) {
            if (sensitivity->at("slew_ns").get<std::vector<double>>() != tables.slew_ns ||
                sensitivity->at("load_pf").get<std::vector<double>>() != tables.load_pf)
                throw Error(tables.cell + " " + tables.corner + ": sensitivity.json and nldm.json have different grids");
            const json* arc_slopes = nullptr;
            for (const auto& candidate : sensitivity->at("arcs"))
                if (candidate.at("from") == request.pin && candidate.at("to") == request.output) arc_slopes = &candidate;
            if (!arc_slopes || !arc_slopes->at("edges").contains(request.edge))
                throw Error(tables.cell + " " + tables.corner + ": sensitivity.json has no " + request.pin + " to " + request.output + " " + request.edge);
            const json& slopes = arc_slopes->at("edges").at(request.edge);
            split_card_shares(out.delay_devices, *sensitivity, slopes.at("delay_slope_ns"), tables.slew_ns, tables.load_pf, request, what);
            split_card_shares(out.transition_devices, *sensitivity, slopes.at("transition_slope_ns"), tables.slew_ns, tables.load_pf, request, what);
        }

        // The side state that serves an edge-triggered arc's edge, with its stored level
        if (arcs) {
            CellArcs cell_arcs = arcs_from_json(*arcs);
            const Arc* arc_states = nullptr;
            for (const auto& candidate : cell_arcs.arcs)
                if (candidate.from == request.pin && candidate.to == request.output) arc_states = &candidate;
            if (!arc_states) throw Error(tables.cell + ": arcs.json has no arc from " + request.pin + " to " + request.output);
            out.timing_type = arc_states->timing_type;
            if (out.timing_type != "combinational") {
                std::vector<std::string> serving;
                for (size_t s = 0; s < arc_states->states.size(); ++s)
                    if (state_serves(*arc_states, s, request.edge == "rise")) serving.push_back(arc_states->states[s].label());
                if (serving.size() != 1)
                    throw Error(what + ": " + std::to_string(serving.size()) + " side states of arcs.json serve the edge, not one");
                out.state = serving.front();
            }
        }
    } catch (const json::exception& failure) {
        throw Error("nldm.json, sigma.json, sensitivity.json or arcs.json is garbled: " + std::string(failure.what()));
    }
    return out;
}

Explanation explain_folder(const fs::path& folder, const ExplainRequest& request) {
    for (const fs::path& file : {folder / "nldm.json", folder / "sigma.json", folder / "sensitivity.json", folder.parent_path() / "arcs.json"})
        if (!fs::is_regular_file(file))
            throw Error(file.string() + " not found: characterise the cell at this corner first (stages up to sigma)");
    json arcs = read_json(folder.parent_path() / "arcs.json");
    json sensitivity = read_json(folder / "sensitivity.json");
    return explain(read_json(folder / "nldm.json"), read_json(folder / "sigma.json"), request, &arcs, &sensitivity);
}

std::string explanation_text(const Explanation& explanation) {
    const ExplainRequest& request = explanation.request;
    std::ostringstream out;
    std::string rise = request.edge;
    out << explanation.cell << " " << explanation.corner << ", " << request.pin << " to " << request.output << " " << request.edge
        << ", at input slew " << format_g(request.slew, 6) << " " << request.time_unit << " and load " << format_g(request.load, 6) << " "
        << request.cap_unit << (explanation.on_grid ? " (a grid point)" : " (interpolated between grid points)") << ", profile "
        << explanation.profile << "\n";
    if (explanation.timing_type != "combinational")
        out << request.pin << " to " << request.output << " is a " << explanation.timing_type << " arc, and its " << request.edge
            << " edge is taken in side state " << explanation.state << ".\n";
    out << "\n";
    out << std::left << std::setw(28) << "Quantity" << std::setw(16) << "Mean" << "Sigma\n";
    out << std::setw(28) << ("cell_" + rise) << std::setw(16) << format_g(explanation.delay, 6) << format_g(explanation.delay_sigma, 6) << "\n";
    out << std::setw(28) << (rise + "_transition") << std::setw(16) << format_g(explanation.transition, 6)
        << format_g(explanation.transition_sigma, 6) << "\n";
    out << "Times in " << request.time_unit << "; sigma as in ocv_sigma_cell_" << rise << " and ocv_sigma_" << rise << "_transition.\n";
    // The model column takes the longest model name with two spaces after it
    int model_width = 30;
    for (const auto* devices : {&explanation.delay_devices, &explanation.transition_devices})
        for (const auto& device : *devices) model_width = std::max(model_width, int(device.model.size()) + 2);
    auto fixed = [](double value) {
        std::ostringstream text;
        text << std::fixed << std::setprecision(4) << value;
        return text.str();
    };
    for (const auto& [title, devices] : {std::pair<std::string, const std::vector<ExplainedDevice>*>{"delay", &explanation.delay_devices},
                                         {"transition", &explanation.transition_devices}}) {
        out << "\nShare of the " << title << " variance by drawn device\n";
        out << std::setw(6) << "Rank" << std::setw(8) << "Device" << std::setw(10) << "Share" << std::setw(model_width) << "Model" << std::setw(8) << "W um"
            << std::setw(8) << "L um" << std::setw(9) << "Fingers" << std::setw(12) << "Gate" << "Role\n";
        for (size_t d = 0; d < devices->size(); ++d) {
            const auto& device = (*devices)[d];
            out << std::setw(6) << (d + 1) << std::setw(8) << device.name << std::setw(10) << fixed(device.share) << std::setw(model_width)
                << device.model << std::setw(8) << format_g(device.w_um, 4) << std::setw(8) << format_g(device.l_um, 4) << std::setw(9)
                << device.fingers << std::setw(12) << device.gate << device.role << "\n";
        }

        // Card devices draw several parameters, each its own entry of s
        for (const auto& device : *devices) {
            if (device.variable_shares.empty()) continue;
            std::string parts;
            for (size_t v = 0; v < device.variables.size(); ++v)
                parts += std::string(v ? ", " : "") + device.variables[v] + " " + fixed(device.variable_shares[v]);
            out << device.name << "'s share splits among the parameters its model card draws: " << parts << ".\n";
        }
    }
    return out.str();
}

}  // namespace etch
