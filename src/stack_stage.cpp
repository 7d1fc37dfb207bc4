// Stack stage: width sweeps, the fit and the report
#include "bins.hpp"
#include "contributions.hpp"
#include "devices.hpp"
#include "lookup.hpp"
#include "stack.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

namespace etch {

namespace {

const double width_step = 0.02;  // share of the width
const double load_step = 0.02;   // share of the node's counted capacitance
const size_t sweep_count = 8;
// Tight truncation tolerance, because a 2% width step moves the swing by about 1%
const char* stack_options = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.03";
const double stack_trtol = 0.03;
const int stack_steps = 200;
const double threshold_step_v = 0.002;

Stepped stepped(const ModelBin& bin, const fs::path& cards, const std::string& model, double w_um, double l_um) {
    Stepped out{w_um, width_step * w_um, Difference::central};
    WidthRoom near = width_room(bin, w_um, out.step_um), far = width_room(bin, w_um, 2 * out.step_um);
    if (near.up && near.down) out.kind = Difference::central;
    else if (far.up) out.kind = Difference::forward;
    else if (far.down) out.kind = Difference::backward;
    else throw Error(model + " at " + format_g(w_um, 6) + " um: no room for a width step inside card " + bin.card);

    // The width decks write numbers and the transient decks expressions, so both must bind to the card
    std::vector<double> widths = out.widths();
    widths.push_back(w_um);
    for (double w : widths)
        for (SizeText sizes : {SizeText::numbers, SizeText::expressions}) {
            std::string card = model_bin(cards, model, w, l_um, sizes).card;
            if (card != bin.card)
                throw Error(model + ": " + format_g(w, 6) + " um leaves card " + bin.card + " for " + card);
        }
    return out;
}

struct GroupRun {
    ModelBin bin;
    std::vector<Stepped> widths;  // the series sweep, or the drawn width alone
    size_t deck = 0;              // width deck
};

struct StackRun {
    std::string cell, corner;
    Stack stack;
    std::vector<PulledEdge> edges;
    size_t modelled = 0;  // index into edges
    GroupRun series, drive;
    size_t drawn = 0;     // sweep index of the drawn width
    double reference_w_um = 0, drive_w_um = 0;  // width parameters' defaults
    std::vector<size_t> held_out;
    double load_pf = 0, slew_ns = 0;
    double wiring_f = 0, gates_f = 0, load_f = 0, capacitance_f = 0;
    std::string load_element;
    std::vector<size_t> transients;  // one deck per sweep width
};

std::string number_tag(size_t k) { return std::to_string(k); }

// Idsat and constant-current threshold of one model at many widths
Job width_job(const Context& context, const std::string& corner_name, const StackGroup& group, const std::vector<double>& widths,
              const std::string& name) {
    const Corner& corner = context.kit.corner(corner_name);
    bool pmos = model_is_pmos(group.model);
    ThresholdInstances block = threshold_instances(group.model, widths, group.l_um, corner.vdd);
    Job job;
    job.name = name;
    job.measures = block.measures_printed;
    std::string instances = block.instances, measures = block.measures;
    std::map<std::string, std::string> values = {
        {"model", group.model}, {"count", std::to_string(widths.size())}, {"corner", corner.name},
        {"models", context.models_path(corner.name, false).string()}, {"temp", format_g(corner.temp)},
        {"vdd", format_g(corner.vdd)}, {"vdrain", format_g(pmos ? 0.0 : corner.vdd)}, {"vsource", format_g(pmos ? corner.vdd : 0.0)},
        {"step", format_g(threshold_step_v)}, {"instances", trim(instances)}, {"measures", trim(measures)}};
    job.deck = fill_template(read_text("decks/device_width.sp"), values);
    return job;
}

// All widths a group's deck holds: each width and its two steps
std::vector<double> deck_widths(const GroupRun& run) {
    std::vector<double> out;
    for (const auto& item : run.widths) {
        out.push_back(item.w_um);
        for (double w : item.widths()) out.push_back(w);
    }
    return out;
}

struct Measured {
    double idsat = 0, vth = 0;
};

// Idsat and |Vth| of one finger at deck slot k
Measured measured(const JobResult& result, size_t k, bool pmos, double vdd) {
    double gate = result.values.at("vg" + number_tag(k));
    return {std::abs(result.values.at("is" + number_tag(k))), pmos ? vdd - gate : gate};
}

// Device table values at the corner's temperature and |VDS| = VDD
struct TableDevice {
    double idsat = 0, vth = 0;
};
TableDevice table_device(const Context& context, const std::string& model, double w_um, double l_um, const std::string& corner_name) {
    const Corner& corner = context.kit.corner(corner_name);
    fs::path file = context.build / "devices" / (DeviceSize{model, w_um, l_um}.id() + ".json");
    return {device_grid(file, corner_name, "idsat_a").at({corner.temp}), device_grid(file, corner_name, "vth_v").at({corner.temp, corner.vdd})};
}

double gate_capacitance(const Context& context, const Device& device, const std::string& corner_name) {
    const Corner& corner = context.kit.corner(corner_name);
    fs::path file = context.build / "devices" / (DeviceSize{device.model, device.w_um, device.l_um}.id() + ".json");
    return device_grid(file, corner_name, "cgg_f").at({corner.temp, corner.vdd / 2, corner.vdd / 2});
}

std::string join(const std::vector<std::string>& items, const std::string& separator = " ") {
    std::string out;
    for (const auto& item : items) out += (out.empty() ? "" : separator) + item;
    return out;
}

std::string percent(double value) { return format_g(value * 100, 3) + "%"; }
std::string relative_error(double model, double simulated) { return percent((model - simulated) / simulated); }


// Thesis's 0.6 um factors, section 3.3: odd bits discharge through NMOS, even bits charge through PMOS
struct ThesisFactors {
    double series, drive, load, slope, intercept;
};
const ThesisFactors thesis_nmos{1.5, 1.0, 2.7, 2.50, -1.40};
const ThesisFactors thesis_pmos{1.3, 1.1, 4.0, 1.45, -0.45};

std::string picoseconds(const json& value) {
    return value.is_number() ? format_g(value.get<double>() * 1e12, 4) + " ps" : value.get<std::string>();
}
std::string per_milliamp(double value) { return format_g(value * 1e-3, 4) + " /mA"; }
std::string per_femtofarad(double value) { return format_g(value * 1e-15, 4) + " /fF"; }

// Writes the report and returns every stack and corner it judged, keyed CELL/STACK/CORNER
// Cells whose stacks are modelled: a latch's stacks are listed, but the model is not built for them
std::vector<std::string> modelled_cells(const Context& context) {
    std::vector<std::string> out;
    for (const auto& cell : context.scope.cells)
        if (!context.cells.at(cell).latch) out.push_back(cell);
    return out;
}

std::map<std::string, StackRecord> write_stack_report(const Context& context) {
    std::map<std::string, StackRecord> judged;
    std::ostringstream out;
    out << "# Stack model\n\nMade by `etch-sigma stack --scope " << context.scope.file.string() << "` on commit " << source_commit()
        << ". The model is that of the thesis \"Relationship between manufacturing variation and error rate in a time-domain "
           "minimum-distance search associative memory\" (sections 3.2 and 3.3), applied to each SLEEP-gated series stack with "
           "the device tables of build/devices at the corner's temperature. The simulated delay is the pulled node's swing from "
           "10% to 90% of VDD on the extracted netlist, driven by the arc's input at the grid's smallest slew. The simulated "
           "coefficient a = (1/T) dT/dI comes from 2% width steps and the width decks' Idsat at each step. The series "
           "device's width is swept at " << sweep_count << " widths inside its model card, and two are held out of the fit. "
           "The fitted model is T = T0 + K ((1 / (f_s I_s))^q + (1 / (f_d I_d))^q)^(1/q), where K is the factor of equation 3.19 "
           "at the drawn widths, f_s and f_d correct the two currents, q combines the two resistances (the thesis adds them, q = 1) "
           "and T0 is the part of the delay that neither current sets. The four are fitted by least squares to the delays and "
           "both coefficients of the fit widths together, and the load factor to their load coefficients. At each held-out width "
           "the delay ratio, the delay, and the coefficients of the series device, the drive device and the load must lie within "
           << format_g(held_out_limit * 100, 3) << "% of the direct run (a delay may instead lie within "
           << format_g(held_out_delay_floor_s * 1e12, 3) << " ps). A stack and corner that miss are printed as a miss and fail the "
           "stage. The thesis's factors are printed for comparison only.\n";

    // Stacks of the whole family
    out << "\n## Stacks found\n\n| Cell | Stack | Series (SLEEP-gated) | Drive (data) | Pulls | Node | Arc edges pulled |\n"
           "|---|---|---|---|---|---|---|\n";
    for (const auto& cell : context.kit.cells) {
        Netlist netlist = context.netlist(cell);
        auto stacks = find_stacks(netlist, context.kit, context.kit.enables);
        bool built = fs::exists(context.cell_dir(cell) / "arcs.json");
        if (stacks.empty()) out << "| " << cell << " | none | | | | | |\n";
        for (const auto& stack : stacks) {
            auto group = [](const StackGroup& g) {
                return join(g.devices) + " (" + g.model.substr(g.model.find("__") + 2) + ", W " + format_g(g.w_um, 4) + " um, gate " + g.gate + ")";
            };
            std::string edges = "arcs not built yet";
            if (built) {
                edges.clear();
                CellArcs arcs = load_arcs(context, cell);
                for (const auto& edge : pulled_edges(stack, netlist, context.kit, arcs))
                    edges += (edges.empty() ? "" : ", ") + edge.from + " " + (edge.input_rise ? "rise" : "fall") + " to " + edge.to + " " +
                             (edge.output_rise ? "rise" : "fall");
                if (edges.empty()) edges = "none";
            }
            out << "| " << cell << " | " << stack.name() << " | " << group(stack.series) << " | " << group(stack.drive) << " | "
                << (stack.pmos ? "up from " : "down to ") << stack.rail << " | " << stack.node << (stack.series_on_top ? " (series on top)" : " (drive on top)")
                << " | " << edges << " |\n";
        }
    }

    for (const auto& cell : context.scope.cells)
        if (context.cells.at(cell).latch)
            out << "\n" << cell << " is a latch. Its stacks are listed above, but the model is not fitted for them, as plan:stack:" << cell
                << " in signoff/pending says.\n";

    // Held-out errors of every stack
    std::ostringstream summary, detail;
    summary << "\n## Held-out errors\n\n| Cell | Stack | Corner | Verdict | Width (um) | Delay ratio | Delay | a series | a drive | a load |\n"
               "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& cell : modelled_cells(context))
        for (const auto& corner : context.scope.device_corners) {
            fs::path path = context.corner_dir(cell, corner) / "stack.json";
            auto records = read_stack_records(path);
            json file = read_json(path);
            for (size_t index = 0; index < records.size(); ++index) {
                const StackRecord& record = records[index];
                judged[cell + "/" + record.name + "/" + corner] = record;
                const json& stack = file.at("stacks").at(index);
                std::string name = record.name;
                for (const auto& row : record.rows)
                    summary << "| " << cell << " | " << name << " | " << corner << " | " << (record.modelled ? "modelled" : "**miss**") << " | "
                            << format_g(row.w_um, 4) << " | " << percent(row.error.ratio) << " | " << percent(row.error.delay) << " | "
                            << percent(row.error.a_series) << " | " << percent(row.error.a_drive) << " | " << percent(row.error.a_load) << " |\n";

                const json& drawn = stack.at("drawn");
                const json& fit = stack.at("fit");
                const json& capacitance = stack.at("capacitance_f");
                const json& modelled = stack.at("modelled");
                bool pmos = stack.at("pulls") == "up";
                const ThesisFactors& thesis = pmos ? thesis_pmos : thesis_nmos;
                double simulated = drawn.at("simulated_s").get<double>();
                auto against = [&](const json& model) {
                    return model.is_number() ? relative_error(model.get<double>(), simulated) : std::string("");
                };
                detail << "\n## " << cell << " " << name << " at " << corner << " (" << file.at("liberty_corner").get<std::string>() << ")\n\n"
                       << "Series " << join(stack.at("series").at("devices").get<std::vector<std::string>>()) << " (W "
                       << format_g(stack.at("series").at("w_um").get<double>(), 4) << " um, card " << stack.at("series").at("bin").get<std::string>()
                       << "), drive " << join(stack.at("drive").at("devices").get<std::vector<std::string>>()) << " (W "
                       << format_g(stack.at("drive").at("w_um").get<double>(), 4) << " um)";
                std::vector<std::string> moved;
                double moved_to = 0, moved_from = 0;
                for (const auto* group : {"series", "drive"}) {
                    double drawn_w = stack.at(group).at("w_um").get<double>();
                    double simulated_w = stack.at(std::string(group) == "series" ? "reference_w_um" : "drive_w_um").get<double>();
                    if (simulated_w == drawn_w) continue;
                    moved.push_back(group);
                    moved_to = simulated_w;
                    moved_from = drawn_w;
                }
                if (!moved.empty())
                    detail << ". The " << join(moved, " and ") << (moved.size() > 1 ? " widths are" : " width is") << " simulated at "
                           << format_g(moved_to, 6) << " um, inside the card that ngspice gives the drawn device, because a width parameter at "
                           << format_g(moved_from, 6) << " um binds to the neighbouring card";
                detail << ". The " << stack.at("top").get<std::string>()
                       << " device is at node " << stack.at("node").get<std::string>() << ", which it pulls " << stack.at("pulls").get<std::string>()
                       << ". Modelled on " << modelled.at("from").get<std::string>() << " to " << modelled.at("to").get<std::string>() << " "
                       << modelled.at("output_edge").get<std::string>() << " at " << format_g(modelled.at("slew_ns").get<double>() * 1e3, 4)
                       << " ps slew and " << format_g(modelled.at("load_pf").get<double>() * 1e3, 4) << " fF load. Counted capacitance "
                       << format_g(capacitance.at("total").get<double>() * 1e15, 4) << " fF (wiring " << format_g(capacitance.at("wiring").get<double>() * 1e15, 4)
                       << ", load " << format_g(capacitance.at("load").get<double>() * 1e15, 4) << ", gates " << format_g(capacitance.at("gates").get<double>() * 1e15, 4)
                       << "; junctions are not counted).\n\n"
                       << "| Quantity at the drawn widths | Model | Simulated | Model error |\n|---|---|---|---|\n"
                       << "| alpha, equation 3.12 | " << format_g(drawn.at("alpha").get<double>(), 4) << " | | |\n"
                       << "| Delay, log form from equation 3.13 | " << picoseconds(drawn.at("log_form_s")) << " | " << picoseconds(simulated) << " | "
                       << against(drawn.at("log_form_s")) << " |\n"
                       << "| Delay, saturation-current form, equation 3.19 (A0 " << format_g(drawn.at("a0").get<double>(), 4) << ") | "
                       << picoseconds(drawn.at("saturation_form_s")) << " | " << picoseconds(simulated) << " | " << against(drawn.at("saturation_form_s")) << " |\n"
                       << "| a series, equation 3.23 | " << per_milliamp(drawn.at("a_series_equation_per_a").get<double>()) << " | "
                       << per_milliamp(drawn.at("a_series_simulated_per_a").get<double>()) << " | "
                       << relative_error(drawn.at("a_series_equation_per_a").get<double>(), drawn.at("a_series_simulated_per_a").get<double>()) << " |\n"
                       << "| a drive, equation 3.24 | " << per_milliamp(drawn.at("a_drive_equation_per_a").get<double>()) << " | "
                       << per_milliamp(drawn.at("a_drive_simulated_per_a").get<double>()) << " | "
                       << relative_error(drawn.at("a_drive_equation_per_a").get<double>(), drawn.at("a_drive_simulated_per_a").get<double>()) << " |\n"
                       << "| a load, 1/C | " << per_femtofarad(1 / capacitance.at("total").get<double>()) << " | "
                       << per_femtofarad(drawn.at("a_load_simulated_per_f").get<double>()) << " | "
                       << relative_error(1 / capacitance.at("total").get<double>(), drawn.at("a_load_simulated_per_f").get<double>()) << " |\n\n";
                if (fit.is_null()) {
                    detail << "No model was fitted:";
                    for (const auto& miss : stack.at("misses")) detail << " " << miss.get<std::string>() << ".";
                    detail << " The stack stands in signoff/pending by name.\n";
                    continue;
                }
                detail << "| Factor | Fitted over " << fit.at("points").get<size_t>() << " widths | Thesis, " << (pmos ? "PMOS (even bit)" : "NMOS (odd bit)") << " |\n|---|---|---|\n"
                       << "| Series current f_s | " << format_g(fit.at("series_factor").get<double>(), 4) << " | " << format_g(thesis.series, 3) << " |\n"
                       << "| Drive current f_d | " << format_g(fit.at("drive_factor").get<double>(), 4) << " | " << format_g(thesis.drive, 3) << " |\n"
                       << "| Series over drive | " << format_g(fit.at("series_factor").get<double>() / fit.at("drive_factor").get<double>(), 4) << " | "
                       << format_g(thesis.series / thesis.drive, 3) << " |\n"
                       << "| Combining exponent q | " << format_g(fit.at("exponent").get<double>(), 4) << " | 1 |\n"
                       << "| Fixed part T0 | " << picoseconds(fit.at("fixed_s")) << " | 0 |\n"
                       << "| Load | " << format_g(fit.at("load_factor").get<double>(), 4) << " | " << format_g(thesis.load, 3) << " |\n"
                       << "| Mean-ratio slope | " << format_g(fit.at("ratio_slope").get<double>(), 4) << " | " << format_g(thesis.slope, 3) << " |\n"
                       << "| Mean-ratio intercept | " << format_g(fit.at("ratio_intercept").get<double>(), 4) << " | " << format_g(thesis.intercept, 3) << " |\n\n"
                       << "K is " << format_g(fit.at("prefactor_s_a").get<double>() * 1e12 * 1e3, 4) << " ps mA. The mean-ratio line is the one the model "
                          "gives at the reference width (slope K H / T and intercept T0 / T there), so its slope and intercept sum to 1.\n\n"
                       << "| Held-out width (um) | Delay ratio, simulated | Delay ratio, model | Error | Delay, simulated | Delay, model | Error | "
                          "a series error | a drive error | a load error |\n|---|---|---|---|---|---|---|---|---|---|\n";
                for (const auto& row : stack.at("held_out"))
                    detail << "| " << format_g(row.at("w_um").get<double>(), 4) << " | " << format_g(row.at("ratio_simulated").get<double>(), 5) << " | "
                           << format_g(row.at("ratio_model").get<double>(), 5) << " | " << percent(row.at("ratio_error").get<double>()) << " | "
                           << picoseconds(row.at("delay_simulated_s")) << " | " << picoseconds(row.at("delay_model_s")) << " | "
                           << percent(row.at("delay_error").get<double>()) << " | "
                           << percent(row.at("a_series_error").get<double>()) << " | " << percent(row.at("a_drive_error").get<double>()) << " | "
                           << percent(row.at("a_load_error").get<double>()) << " |\n";
                if (!record.modelled) {
                    detail << "\nThis stack misses the limit at this corner, so it is not claimed as modelled:";
                    for (const auto& miss : stack.at("misses")) detail << " " << miss.get<std::string>() << ";";
                    detail << " it stands in signoff/pending by name.\n";
                }
            }
        }
    out << summary.str() << detail.str();
    write_atomic(context.build / "reports" / "stack.md", out.str());
    std::cerr << "stack: wrote " << (context.build / "reports" / "stack.md").string() << "\n";
    return judged;
}

}  // namespace

void stage_stack(Context& context) {
    Pool pool(context.pool);
    std::vector<Job> jobs;
    std::vector<StackRun> runs;
    std::map<std::string, std::map<std::string, double>> cell_defaults;
    std::map<std::string, std::map<std::string, std::string>> cell_loads;
    std::map<std::string, fs::path> cell_netlists;
    std::map<std::string, CellArcs> cell_arcs;

    for (const auto& cell : context.scope.cells) {
        if (context.cells.at(cell).latch) {
            // The latch's stacks go unmodelled only while signoff/pending says so
            bool listed = false;
            for (const auto& row : read_pending(context.pending, "the stack stage reads whether a latch's stacks may go unmodelled"))
                listed |= row.key == "plan:stack:" + cell && !row.reason.empty();
            if (!listed)
                throw Error(cell + " is a latch, whose stacks are not modelled, but " + context.pending.string() + " has no plan:stack:" + cell +
                            " row with a reason");
            std::string names;
            for (const auto& stack : find_stacks(context.netlist(cell), context.kit, context.kit.enables)) names += " " + stack.name();
            std::cerr << "stack: " << cell << " is a latch; its SLEEP-gated stacks (" << trim(names)
                      << ") are not modelled, as plan:stack:" << cell << " in signoff/pending says\n";
        }
    }
    for (const auto& cell : modelled_cells(context)) {
        Netlist netlist = context.netlist(cell);
        cell_arcs[cell] = load_arcs(context, cell);
        cell_netlists[cell] = write_parameter_netlist(context, cell, cell_defaults[cell], cell_loads[cell]);
        auto stacks = find_stacks(netlist, context.kit, context.kit.enables);
        std::cerr << "stack: " << cell << " has " << stacks.size() << " SLEEP-gated stacks\n";
        for (const auto& stack : stacks) {
            auto edges = pulled_edges(stack, netlist, context.kit, cell_arcs[cell]);
            if (edges.empty()) throw Error(cell + ": stack " + stack.name() + " pulls no arc edge of arcs.json");

            // Model the data arc, where the series device holds still
            size_t modelled = 0;
            while (modelled < edges.size() &&
                   std::find(context.kit.enables.begin(), context.kit.enables.end(), edges[modelled].from) != context.kit.enables.end())
                ++modelled;
            if (modelled == edges.size()) modelled = 0;
            const PulledEdge& edge = edges[modelled];

            for (const auto& corner_name : context.scope.device_corners) {
                const Corner& corner = context.kit.corner(corner_name);
                fs::path cards = context.models_path(corner_name, false);
                StackRun run;
                run.cell = cell;
                run.corner = corner_name;
                run.stack = stack;
                run.edges = edges;
                run.modelled = modelled;
                const CellConfig& config = context.cells.at(cell);
                run.slew_ns = config.slew_ns.front();
                run.load_pf = config.load_pf[middle(config.load_pf.size())];

                // Series sweep and drive steps inside their model bins
                // Sweep around the width parameter's default, which binds to the drawn device's card
                run.reference_w_um = cell_defaults[cell].at(parameter_name("w_", stack.series.devices.front()));
                run.drive_w_um = cell_defaults[cell].at(parameter_name("w_", stack.drive.devices.front()));
                run.series.bin = model_bin(cards, stack.series.model, stack.series.w_um, stack.series.l_um);
                for (double w : sweep_widths(run.series.bin.wmin_um, run.series.bin.wmax_um, run.reference_w_um, sweep_count, run.drawn))
                    run.series.widths.push_back(stepped(run.series.bin, cards, stack.series.model, w, stack.series.l_um));
                run.held_out = held_out_indices(sweep_count, run.drawn);
                run.drive.bin = model_bin(cards, stack.drive.model, stack.drive.w_um, stack.drive.l_um);
                run.drive.widths.push_back(stepped(run.drive.bin, cards, stack.drive.model, run.drive_w_um, stack.drive.l_um));

                // Counted capacitance of the pulled node: wiring, the load if it is the output, and the gates it drives
                auto wiring = netlist.node_wiring_f.find(stack.node);
                run.wiring_f = wiring == netlist.node_wiring_f.end() ? 0 : wiring->second;
                run.load_f = stack.node == edge.to ? run.load_pf * 1e-12 : 0;
                for (const auto& device : netlist.devices)
                    if (device.gate == stack.node) run.gates_f += gate_capacitance(context, device, corner_name);
                run.capacitance_f = run.wiring_f + run.load_f + run.gates_f;
                if (!(run.capacitance_f > 0)) throw Error(cell + ": node " + stack.node + " has no counted capacitance");
                auto element = cell_loads[cell].find(stack.node);
                if (element == cell_loads[cell].end()) throw Error(cell + ": node " + stack.node + " has no added load capacitor");
                run.load_element = "@c.xdut." + lower(element->second) + "[capacitance]";

                std::string label = cell + " " + corner_name + " stack " + stack.name();
                run.series.deck = jobs.size();
                jobs.push_back(width_job(context, corner_name, stack.series, deck_widths(run.series), label + " series widths"));
                run.drive.deck = jobs.size();
                jobs.push_back(width_job(context, corner_name, stack.drive, deck_widths(run.drive), label + " drive widths"));

                // One transient deck per sweep width: nominal, two series steps, two drive steps, two load steps
                const Arc& arc = cell_arcs[cell].arcs.at(edge.arc);
                double max_transition = read_liberty_header(context.kit.liberty_path(corner)).attribute("default_max_transition");
                for (size_t k = 0; k < run.series.widths.size(); ++k) {
                    const Stepped& series = run.series.widths[k];
                    const Stepped& drive = run.drive.widths.front();
                    auto widths = [&](double series_w, double drive_w) {
                        std::vector<std::pair<std::string, double>> parameters;
                        for (const auto& device : stack.series.devices) parameters.push_back({parameter_name("w_", device), series_w});
                        for (const auto& device : stack.drive.devices) parameters.push_back({parameter_name("w_", device), drive_w});
                        return parameters;
                    };
                    DeckPoint base;
                    base.slew_ns = run.slew_ns;
                    base.load_pf = run.load_pf;
                    base.stop_ns = 0.02 + run.slew_ns / 0.6 + 4 * max_transition;
                    std::vector<DeckPoint> points;
                    auto add = [&](const std::string& tag, double series_w, double drive_w, double added_f) {
                        DeckPoint point = base;
                        point.tag = tag;
                        point.parameters = widths(series_w, drive_w);
                        if (added_f != 0) point.alters = {{run.load_element, added_f, 0}};
                        points.push_back(point);
                    };
                    add("n", series.w_um, drive.w_um, 0);
                    add("s1", series.widths()[0], drive.w_um, 0);
                    add("s2", series.widths()[1], drive.w_um, 0);
                    add("d1", series.w_um, drive.widths()[0], 0);
                    add("d2", series.w_um, drive.widths()[1], 0);
                    add("c1", series.w_um, drive.w_um, -load_step * run.capacitance_f);
                    add("c2", series.w_um, drive.w_um, load_step * run.capacitance_f);
                    ArcDeck spec = make_arc_deck(cell, corner_name, &arc, edge.state, edge.output_rise, stack_steps, stack_options);
                    spec.netlist = cell_netlists[cell];
                    spec.parameter_values = cell_defaults[cell];
                    spec.trtol = stack_trtol;
                    spec.swing_node = (std::find(netlist.ports.begin(), netlist.ports.end(), stack.node) != netlist.ports.end() ? "" : "xdut.") + lower(stack.node);
                    spec.swing_rise = stack.pmos;
                    run.transients.push_back(jobs.size());
                    jobs.push_back(arc_job(context, spec, points, label + " at " + format_g(series.w_um, 4) + " um"));
                }
                runs.push_back(run);
            }
        }
    }
    auto results = pool.run(jobs, "stack");

    // Assemble each stack's sweep, fit it and compare the held-out widths
    std::map<std::string, json> outputs;
    for (const auto& cell : modelled_cells(context))
        for (const auto& corner : context.scope.device_corners)
            outputs[cell + "/" + corner] = {{"cell", cell_arcs[cell].cell}, {"corner", corner}, {"liberty_corner", context.kit.corner(corner).liberty},
                                            {"vdd_v", context.kit.corner(corner).vdd}, {"temp_c", context.kit.corner(corner).temp},
                                            {"stacks", json::array()}};
    std::vector<std::string> summary;
    for (const auto& run : runs) {
        const Corner& corner = context.kit.corner(run.corner);
        const Stack& stack = run.stack;
        double vdd = corner.vdd;
        size_t series_count = stack.series.devices.size(), drive_count = stack.drive.devices.size();
        bool series_pmos = model_is_pmos(stack.series.model), drive_pmos = model_is_pmos(stack.drive.model);
        const auto& series_deck = results[run.series.deck];
        const auto& drive_deck = results[run.drive.deck];
        std::string label = run.cell + " " + run.corner + " stack " + stack.name();

        // Drive widths: the drawn one and its steps
        Measured drive_at = measured(drive_deck, 0, drive_pmos, vdd);
        Measured drive_first = measured(drive_deck, 1, drive_pmos, vdd), drive_second = measured(drive_deck, 2, drive_pmos, vdd);
        const Stepped& drive_step = run.drive.widths.front();
        double drive_idsat = drive_count * drive_at.idsat;
        double drive_slope = drive_count * drive_step.slope(drive_at.idsat, drive_first.idsat, drive_second.idsat);

        std::vector<SweepPoint> sweep;
        json sweep_json = json::array();
        for (size_t k = 0; k < run.series.widths.size(); ++k) {
            const Stepped& series = run.series.widths[k];
            Measured at = measured(series_deck, 3 * k, series_pmos, vdd);
            Measured first = measured(series_deck, 3 * k + 1, series_pmos, vdd), second = measured(series_deck, 3 * k + 2, series_pmos, vdd);
            const auto& values = results[run.transients[k]].values;
            double delay = values.at("s_n");
            double series_slope = series_count * series.slope(at.idsat, first.idsat, second.idsat);
            SweepPoint point;
            point.w_um = series.w_um;
            point.series_idsat = series_count * at.idsat;
            point.drive_idsat = drive_idsat;
            point.delay = delay;
            point.a_series = series.slope(delay, values.at("s_s1"), values.at("s_s2")) / series_slope / delay;
            point.a_drive = drive_step.slope(delay, values.at("s_d1"), values.at("s_d2")) / drive_slope / delay;
            point.a_load = (values.at("s_c2") - values.at("s_c1")) / (2 * load_step * run.capacitance_f) / delay;
            point.held_out = std::find(run.held_out.begin(), run.held_out.end(), k) != run.held_out.end();
            sweep.push_back(point);
            sweep_json.push_back({{"w_um", point.w_um}, {"series_idsat_a", point.series_idsat}, {"series_vth_v", at.vth},
                                  {"drive_idsat_a", point.drive_idsat}, {"delay_s", point.delay}, {"a_series_per_a", point.a_series},
                                  {"a_drive_per_a", point.a_drive}, {"a_load_per_f", point.a_load}, {"held_out", point.held_out},
                                  {"difference", series.kind == Difference::central ? "central" : "one-sided"}});
        }
        const SweepPoint& drawn = sweep.at(run.drawn);
        Measured series_drawn = measured(series_deck, 3 * run.drawn, series_pmos, vdd);

        // The width decks must reproduce the device tables at the drawn widths
        TableDevice series_table = table_device(context, stack.series.model, stack.series.w_um, stack.series.l_um, run.corner);
        TableDevice drive_table = table_device(context, stack.drive.model, stack.drive.w_um, stack.drive.l_um, run.corner);
        check_against_table(label + " series", series_drawn.idsat, series_drawn.vth, series_table.idsat, series_table.vth);
        check_against_table(label + " drive", drive_at.idsat, drive_at.vth, drive_table.idsat, drive_table.vth);

        // Model at the drawn widths from the device tables
        StackDevice series_device{vdd - series_table.vth, series_count * series_table.idsat};
        StackDevice drive_device{vdd - drive_table.vth, drive_count * drive_table.idsat};
        const StackDevice& top = stack.series_on_top ? series_device : drive_device;
        const StackDevice& bottom = stack.series_on_top ? drive_device : series_device;
        double alpha = pinch_off_alpha(top, bottom);
        json log_form;
        try {
            log_form = log_form_delay(run.capacitance_f, alpha, top, vdd);
        } catch (const Error& failure) {
            log_form = std::string("not applicable: ") + failure.what();
        }
        double a0 = integral_coefficient(top.vp, vdd);
        double saturation = saturation_form_delay(run.capacitance_f, vdd, top, series_device.idsat, drive_device.idsat);
        Coefficients equation = relative_coefficients(series_device.idsat, drive_device.idsat);

        // Fit and held-out comparison
        double prefactor = saturation_form_prefactor(run.capacitance_f, vdd, top);
        // A sweep that the model cannot take is a miss with its reason, not a stop before the report
        StackFit fit;
        json held = json::array();
        std::vector<std::string> misses;
        double worst = 0;
        bool fitted = true;
        try {
            fit = fit_stack(sweep, run.reference_w_um, run.capacitance_f, prefactor);
        } catch (const Error& failure) {
            fitted = false;
            misses.push_back(std::string("cannot be fitted: ") + failure.what());
        }
        for (size_t k : run.held_out) {
            if (!fitted) break;
            StackPrediction model = predict_stack(fit, sweep[k], drawn, run.capacitance_f);
            HeldOutError error = held_out_error(model, sweep[k], drawn);
            if (std::abs(error.worst()) > std::abs(worst)) worst = error.worst();
            for (const auto& miss : held_out_misses(error)) misses.push_back(miss + " at " + format_g(sweep[k].w_um, 4) + " um");
            held.push_back({{"w_um", sweep[k].w_um}, {"ratio_simulated", sweep[k].delay / drawn.delay}, {"ratio_model", model.ratio},
                            {"ratio_error", error.ratio}, {"delay_simulated_s", sweep[k].delay}, {"delay_model_s", model.delay},
                            {"delay_error", error.delay}, {"delay_difference_s", error.delay_difference_s},
                            {"a_series_simulated", sweep[k].a_series}, {"a_series_model", model.a_series},
                            {"a_series_error", error.a_series}, {"a_drive_simulated", sweep[k].a_drive}, {"a_drive_model", model.a_drive},
                            {"a_drive_error", error.a_drive}, {"a_load_simulated", sweep[k].a_load}, {"a_load_model", model.a_load},
                            {"a_load_error", error.a_load}});
        }
        if (misses.empty()) summary.push_back(label + ": modelled, worst held-out error " + percent(worst));
        else summary.push_back(label + ": MISS, " + join(misses, ", "));

        const PulledEdge& edge = run.edges[run.modelled];
        json edges = json::array();
        for (const auto& pulled : run.edges)
            edges.push_back({{"from", pulled.from}, {"to", pulled.to}, {"output_edge", pulled.output_rise ? "rise" : "fall"},
                             {"input_edge", pulled.input_rise ? "rise" : "fall"}, {"state", cell_arcs[run.cell].arcs[pulled.arc].states[pulled.state].label()}});
        auto group_json = [&](const StackGroup& group, const ModelBin& bin) {
            return json{{"devices", group.devices}, {"model", group.model}, {"w_um", group.w_um}, {"l_um", group.l_um},
                        {"gate", group.gate}, {"bin", bin.card}, {"bin_w_um", {bin.wmin_um, bin.wmax_um}}};
        };
        json out = {
            {"name", stack.name()}, {"series", group_json(stack.series, run.series.bin)}, {"drive", group_json(stack.drive, run.drive.bin)},
            {"node", stack.node}, {"middle", stack.middle}, {"rail", stack.rail}, {"pulls", stack.pmos ? "up" : "down"},
            {"top", stack.series_on_top ? "series" : "drive"}, {"edges", edges},
            {"modelled", {{"from", edge.from}, {"to", edge.to}, {"output_edge", edge.output_rise ? "rise" : "fall"},
                          {"slew_ns", run.slew_ns}, {"load_pf", run.load_pf}}},
            {"capacitance_f", {{"wiring", run.wiring_f}, {"load", run.load_f}, {"gates", run.gates_f}, {"total", run.capacitance_f}}},
            {"drawn", {{"series_vp_v", series_device.vp}, {"series_idsat_a", series_device.idsat}, {"drive_vp_v", drive_device.vp},
                       {"drive_idsat_a", drive_device.idsat}, {"alpha", alpha}, {"a0", a0}, {"log_form_s", log_form},
                       {"saturation_form_s", saturation}, {"simulated_s", drawn.delay},
                       {"a_series_equation_per_a", equation.series}, {"a_drive_equation_per_a", equation.drive},
                       {"a_series_simulated_per_a", drawn.a_series}, {"a_drive_simulated_per_a", drawn.a_drive},
                       {"a_load_simulated_per_f", drawn.a_load}}},
            {"reference_w_um", run.reference_w_um}, {"drive_w_um", run.drive_w_um},
            {"sweep", sweep_json},
            {"fit", fitted ? json{{"series_factor", fit.series_factor}, {"drive_factor", fit.drive_factor}, {"exponent", fit.exponent},
                                  {"fixed_s", fit.fixed_s}, {"prefactor_s_a", fit.prefactor}, {"load_factor", fit.load_factor},
                                  {"ratio_slope", fit.ratio_slope}, {"ratio_intercept", fit.ratio_intercept}, {"points", fit.points},
                                  {"iterations", fit.iterations}}
                           : json(nullptr)},
            {"held_out", held}, {"verdict", misses.empty() ? "modelled" : "miss"}, {"misses", misses}};
        outputs.at(run.cell + "/" + run.corner)["stacks"].push_back(out);
    }
    for (const auto& [key, out] : outputs) {
        auto slash = key.find('/');
        write_json(context.corner_dir(key.substr(0, slash), key.substr(slash + 1)) / "stack.json", out);
    }
    std::map<std::string, StackRecord> judged = write_stack_report(context);
    context.reports.push_back(context.build / "reports" / "stack.md");
    for (const auto& line : summary) std::cerr << "stack: " << line << "\n";

    // Gate on the held-out widths of every stack and corner of this run, as the report read them back
    auto failures = stack_gate_failures(judged, context.pending);
    if (!failures.empty()) {
        std::string message = "the stack gate fails:";
        for (const auto& failure : failures) message += "\n  " + failure;
        throw Error(message);
    }
    std::cerr << "stack: every one of " << judged.size() << " stacks and corners is within " << format_g(held_out_limit * 100, 3)
              << "% (2 ps for a delay) at its held-out widths\n";
}

}  // namespace etch
