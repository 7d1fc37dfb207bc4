// Liberty writer
#include "liberty.hpp"
#include "leakage.hpp"

#include "arcs.hpp"
#include "constraints.hpp"
#include "pins.hpp"
#include "tables.hpp"

#include <iostream>
#include <regex>
#include <set>
#include <sstream>

namespace etch {

double time_unit_seconds(const std::string& text) {
    static const std::regex pattern(R"(^\"?\s*(1|10|100)\s*(ps|ns|us)\s*\"?$)");
    std::smatch match;
    if (!std::regex_match(text, match, pattern)) throw Error("time_unit '" + text + "' is not one of 1, 10 or 100 ps, ns or us");
    double scale = match[2] == "ps" ? 1e-12 : match[2] == "ns" ? 1e-9 : 1e-6;
    return std::stod(match[1]) * scale;
}

double cap_unit_farads(const std::string& text) {
    static const std::regex pattern(R"(^\s*([0-9.]+)\s*,\s*\"?(ff|pf)\"?\s*$)", std::regex::icase);
    std::smatch match;
    if (!std::regex_match(text, match, pattern)) throw Error("capacitive_load_unit '" + text + "' is not (N, ff) or (N, pf)");
    return parse_number(match[1], "capacitive_load_unit") * (lower(match[2]) == "ff" ? 1e-15 : 1e-12);
}

bool withheld(const fs::path& pending, const std::string& full_cell, const std::string& corner) {
    return withholding_row(pending, full_cell, corner).has_value();
}

std::optional<PendingRow> withholding_row(const fs::path& pending, const std::string& full_cell, const std::string& corner) {
    for (const auto& row : read_pending(pending, "the liberty stage reads which cells it withholds from it")) {
        auto colon = row.key.find(':');
        if (colon != std::string::npos && row.key.substr(colon) == ":liberty:" + full_cell + "/" + corner + "/present") return row;
    }
    return std::nullopt;
}

std::string liberty_path(const Context& context, const std::string& cell, const std::string& corner) {
    bool out = withheld(context.pending, context.kit.full_name(cell), corner);
    return (context.build / (out ? "withheld" : "lib") / corner / (cell + ".lib")).string();
}

fs::path study_liberty_path(const Context& context, const Profile& profile, const std::string& cell, const std::string& corner) {
    return context.build / "study" / profile.name / corner / (cell + ".lib");
}

namespace {

std::string number(double value) { return format_g(value, 8); }

std::string axis(const std::vector<double>& values, double scale) {
    std::string out;
    for (double v : values) out += (out.empty() ? "" : ", ") + number(v * scale);
    return "\"" + out + "\"";
}

void table(std::ostringstream& out, const std::string& group, const std::string& template_name,
           const std::vector<double>& slew, const std::vector<double>& load, const std::vector<std::vector<double>>& values,
           double time_scale, double cap_scale, bool sigma) {
    out << "        " << group << " (\"" << template_name << "\") {\n";
    if (sigma) out << "          sigma_type : \"early_and_late\";\n";
    out << "          index_1(" << axis(slew, time_scale) << ");\n";
    out << "          index_2(" << axis(load, cap_scale) << ");\n";
    out << "          values(";
    for (size_t i = 0; i < values.size(); ++i) {
        out << (i ? ", \\\n            " : "") << axis(values[i], time_scale);
    }
    out << ");\n        }\n";
}

}  // namespace

void stage_liberty(Context& context) {
    for (const auto& corner_name : context.scope.corners) {
        const Corner& corner = context.kit.corner(corner_name);
        fs::path kit_liberty = context.kit.liberty_path(corner);
        std::string kit_text = read_text(kit_liberty);
        LibertyHeader header = liberty_header_from_text(kit_text, kit_liberty);
        double time_scale = 1e-9 / time_unit_seconds(header.attributes.at("time_unit"));
        double cap_scale = 1e-12 / cap_unit_farads(header.attributes.at("capacitive_load_unit"));
        double max_transition = header.attribute("default_max_transition");

        std::vector<const Profile*> profiles = {&context.profile};
        for (const auto& study : context.study_profiles) profiles.push_back(&study);
        for (const auto& cell : context.scope.cells) {
            Netlist netlist = context.netlist(cell);
            CellArcs arcs = load_arcs(context, cell);
            CellPins pins = cell_pins(netlist, context.kit, arcs, cell_header_from_text(kit_text, kit_liberty, netlist.cell));
            std::cerr << "liberty: " << cell << " at " << corner_name << ": pg_pins, related rails and isolation attributes agree with "
                      << kit_liberty.filename().string() << "\n";
            // Timing groups of the scope's arcs; a scope that names related pins writes a library of those arcs alone
            CellArcs written = scoped_arcs(context, cell);
            CellTables tables = tables_from_json(read_json(context.corner_dir(cell, corner_name) / "nldm.json"));
            std::string template_name = "etch_" + std::to_string(tables.slew_ns.size()) + "x" + std::to_string(tables.load_pf.size());

            // The scope's profile, then every study profile, beside the same mean tables
            for (const Profile* profile : profiles) {
                json sigma = read_json(context.sigma_path(*profile, cell, corner_name));
                std::ostringstream out;
                out << "/* Generated by etch-sigma liberty from its own ngspice runs; " << cell << " at " << corner.liberty << " */\n";
                if (profile->study)
                    out << "/* Sigma tables of the study profile " << profile->name << " (correlated ratio " << format_g(profile->correlated_ratio)
                        << ", lambda " << format_g(profile->lambda_um) << " um): " << profile->source << ". Not a library for timing. */\n";
                if (!context.scope.related_pins.empty() || context.scope.output_edges.size() < 2) {
                    out << "/* Only the arcs from";
                    for (const auto& pin : context.scope.related_pins) out << " " << pin;
                    if (context.scope.related_pins.empty()) out << " every input";
                    out << " to the output edges";
                    for (const auto& edge : context.scope.output_edges) out << " " << edge;
                    out << ", as the scope " << context.scope.file.string() << " names; not a whole library of the cell */\n";
                    std::cerr << "liberty: " << cell << " at " << corner_name << " holds only the scope's arcs and edges\n";
                }
                out << "library (\"etch_sigma_" << cell << "_" << corner.liberty << (profile->study ? "_" + profile->name : "") << "\") {\n";

                // Header attributes taken from the kit's Liberty of this corner
                for (const char* name : {"technology", "delay_model", "time_unit", "voltage_unit", "current_unit",
                                         "leakage_power_unit", "pulling_resistance_unit", "default_max_transition",
                                         "default_operating_conditions", "input_threshold_pct_fall", "input_threshold_pct_rise",
                                         "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                                         "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                                         "slew_upper_threshold_pct_rise", "slew_derate_from_library", "nom_process",
                                         "nom_temperature", "nom_voltage"}) {
                    auto found = header.attributes.find(name);
                    if (found != header.attributes.end()) out << "    " << name << " : " << found->second << ";\n";
                }
                out << "    capacitive_load_unit(" << header.attributes.at("capacitive_load_unit") << ");\n";
                out << header.operating_conditions;
                std::set<std::string> used_supplies(netlist.ports.begin(), netlist.ports.end());
                std::set<std::string> mapped;
                for (const auto& line : header.voltage_maps) {
                    std::smatch match;
                    static const std::regex name(R"(voltage_map\s*\(\s*\"?(\w+)\"?)");
                    if (std::regex_search(line, match, name) && used_supplies.count(match[1])) {
                        out << "    " << line << "\n";
                        mapped.insert(match[1]);
                    }
                }
                for (const auto& [port, type] : pins.pg_pins)
                    if (!mapped.count(port)) throw Error(kit_liberty.string() + ": the header has no voltage_map for " + port + ", a pg_pin of " + cell);
                out << "    lu_table_template (\"" << template_name << "\") {\n"
                    << "        variable_1 : \"input_net_transition\";\n"
                    << "        variable_2 : \"total_output_net_capacitance\";\n"
                    << "        index_1(" << axis(tables.slew_ns, time_scale) << ");\n"
                    << "        index_2(" << axis(tables.load_pf, cap_scale) << ");\n    }\n";
                // A latch's setup, hold and pulse width from the constraints stage
                ConstraintLiberty constraints;
                if (arcs.latch) {
                    constraints = constraint_liberty(context.corner_dir(cell, corner_name) / "constraints.json", header.attributes.at("time_unit"));
                    out << constraints.templates;
                }

                out << "    cell (\"" << netlist.cell << "\") {\n";
                out << "        area : " << number(lef_area(context.kit.lef_path(), netlist.cell)) << ";\n";
                out << is_isolation_cell(pins, "        ");
                if (arcs.latch)
                    out << "        latch (\"" << arcs.latch->variable << "\", \"" << arcs.latch->inverse << "\") {\n"
                        << "            enable : \"" << arcs.latch->enable << "\";\n"
                        << "            data_in : \"" << arcs.latch->data_in << "\";\n        }\n";

                // Leakage of each input state from the leakage stage's DC runs
                out << leakage_groups(read_leakage(context.corner_dir(cell, corner_name) / "leakage.json"),
                                      leakage_unit_watts(header.attributes.at("leakage_power_unit")));
                out << pg_pin_groups(pins, "        ");

                for (const auto& input : arcs.inputs) {
                    auto pin = tables.pins.find(input);
                    if (pin == tables.pins.end() || !pin->second.count("rise_capacitance_pf") || !pin->second.count("fall_capacitance_pf"))
                        throw Error(cell + ": no capacitance measured for pin " + input);
                    double rise = pin->second.at("rise_capacitance_pf"), fall = pin->second.at("fall_capacitance_pf");
                    out << "        pin (\"" << input << "\") {\n            direction : \"input\";\n"
                        << "            capacitance : " << number((rise + fall) / 2 * cap_scale) << ";\n"
                        << "            rise_capacitance : " << number(rise * cap_scale) << ";\n"
                        << "            fall_capacitance : " << number(fall * cap_scale) << ";\n"
                        << "            max_transition : " << number(max_transition) << ";\n";
                    if (arcs.latch && arcs.latch->pin_enable == input) out << "            clock : true;\n";
                    out << pin_attributes(pins, input, "            ");
                    if (arcs.latch && arcs.latch->pin_data == input) out << constraints.data_pin;
                    if (arcs.latch && arcs.latch->pin_enable == input) out << constraints.enable_pin;
                    out << "        }\n";
                }
                for (const auto& output : arcs.outputs) {
                    out << "        pin (\"" << output << "\") {\n            direction : \"output\";\n"
                        << "            function : \"" << arcs.function.at(output) << "\";\n"
                        << "            max_capacitance : " << number(tables.load_pf.back() * cap_scale) << ";\n"
                        << "            max_transition : " << number(max_transition) << ";\n"
                        << pin_attributes(pins, output, "            ");
                    for (const ArcTable& arc : tables.arcs) {
                        if (arc.to != output) continue;
                        bool scoped = false;
                        for (const auto& kept : written.arcs) scoped |= kept.from == arc.from && kept.to == arc.to;
                        if (!scoped) continue;
                        const json* found_sigma = nullptr;
                        for (const auto& candidate : sigma.at("arcs"))
                            if (candidate.at("from") == arc.from && candidate.at("to") == arc.to) found_sigma = &candidate;
                        if (!found_sigma) throw Error(cell + ": sigma.json has no arc " + arc.from + " to " + arc.to);
                        const json& arc_sigma = *found_sigma;
                        const Arc* behaviour = nullptr;
                        for (const auto& candidate : arcs.arcs)
                            if (candidate.from == arc.from && candidate.to == arc.to) behaviour = &candidate;
                        if (!behaviour) throw Error(cell + ": arcs.json has no arc " + arc.from + " to " + arc.to);
                        out << "            timing () {\n                related_pin : \"" << arc.from << "\";\n"
                            << "                timing_sense : \"" << arc.sense << "\";\n"
                            << "                timing_type : \"" << behaviour->timing_type << "\";\n";
                        // A latch's arcs carry no when. OpenSTA takes a combinational D to Q arc of a latch as its
                        // transparent path, and a when on it (SLEEP_B) makes OpenSTA warn that the kit's cell and the
                        // written one have different D to Q groups whichever library is read first.
                        for (const auto& edge : context.scope.output_edges) {
                            const json& s = arc_sigma.at("edges").at(edge);
                            out << "                /* " << edge << " delay sigma at the middle point mostly from "
                                << s.at("delay_top_device").get<std::string>() << " */\n";
                        }
                        std::ostringstream tables_text;
                        for (const auto& edge : context.scope.output_edges) {
                            const EdgeTable& t = arc.edges.at(edge);
                            const json& s = arc_sigma.at("edges").at(edge);
                            table(tables_text, std::string("cell_") + edge, template_name, tables.slew_ns, tables.load_pf, t.delay_ns, time_scale, cap_scale, false);
                            table(tables_text, std::string(edge) + "_transition", template_name, tables.slew_ns, tables.load_pf, t.transition_ns, time_scale, cap_scale, false);
                            table(tables_text, std::string("ocv_sigma_cell_") + edge, template_name, tables.slew_ns, tables.load_pf,
                                  s.at("delay_sigma_ns").get<std::vector<std::vector<double>>>(), time_scale, cap_scale, true);
                            table(tables_text, std::string("ocv_sigma_") + edge + "_transition", template_name, tables.slew_ns, tables.load_pf,
                                  s.at("transition_sigma_ns").get<std::vector<std::vector<double>>>(), time_scale, cap_scale, true);
                        }
                        // Indent the tables one level deeper inside the timing group
                        std::istringstream lines(tables_text.str());
                        std::string line;
                        while (std::getline(lines, line)) out << "        " << line << "\n";
                        out << "            }\n";
                    }
                    out << "        }\n";
                }
                out << "    }\n}\n";
                if (profile->study) {
                    fs::path path = study_liberty_path(context, *profile, cell, corner_name);
                    write_atomic(path, out.str());
                    context.reports.push_back(path);
                    std::cerr << "liberty: wrote " << path.string() << " (study profile " << profile->name << ", not a library for timing)\n";
                    continue;
                }
                // A withheld cell is still written, apart, because its sigma rows read it
                fs::path path = liberty_path(context, cell, corner_name);
                for (const char* folder : {"lib", "withheld"}) fs::remove(context.build / folder / corner_name / (cell + ".lib"));
                write_atomic(path, out.str());
                context.libraries.push_back({cell, corner_name, path, withholding_row(context.pending, context.kit.full_name(cell), corner_name)});
                std::cerr << "liberty: wrote " << path.string()
                          << (path.parent_path().parent_path().filename() == "withheld" ? " (withheld: signoff/pending leaves it out of the library)" : "")
                          << "\n";
            }
        }
    }
}

}  // namespace etch
