// etch-sigma command line
#include "arcs.hpp"
#include "benches.hpp"
#include "constraints.hpp"
#include "contributions.hpp"
#include "devices.hpp"
#include "explain.hpp"
#include "kit.hpp"
#include "leakage.hpp"
#include "liberty.hpp"
#include "lookup.hpp"
#include "placement.hpp"
#include "sensitivity.hpp"
#include "stack.hpp"
#include "tables.hpp"

#include <chrono>
#include <functional>
#include <iostream>
#include <memory>
#include <thread>

using namespace etch;

namespace {

const char* usage =
    "usage: etch-sigma STAGE [--scope FILE] [-j N] [--command TEMPLATE]\n"
    "stages, in order: netlists placement devices arcs tables leakage sensitivity sigma constraints liberty benches regression stack; run does them all\n"
    "       etch-sigma device-lookup DEVICE CORNER QUANTITY AXIS=VALUE ...\n"
    "  reads build/devices/DEVICE.json, e.g. nfet_01v8_w0.42_l0.15 tt id_a temp_c=25 vds_v=1.8 vgs_v=0.9\n"
    "       etch-sigma explain CELL PIN OUTPUT EDGE --slew S --load C [--corner CORNER]\n"
    "  mean, sigma and ranked device shares of an arc at any point of its grid, in the library's units, e.g.\n"
    "  lpflow_isobufsrc_1 SLEEP X fall --slew 0.1 --load 0.005 (corner tt by default; EDGE is the output's)\n"
    "  --scope FILE      scope to characterise (default scopes/full.toml)\n"
    "  -j N              ngspice workers (default: the number of cores)\n"
    "  --command T       hand each deck to a command such as \"srun -n1 -c1 ngspice -b {deck}\"\n";

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "-h" || args[0] == "--help") {
        std::cerr << usage;
        return args.empty() ? 2 : 0;
    }
    std::string stage = args[0];

    // Device lookup
    if (stage == "device-lookup") {
        try {
            if (args.size() < 4) throw Error("device-lookup needs DEVICE CORNER QUANTITY and one AXIS=VALUE per axis");
            Grid grid = device_grid(fs::path("build/devices") / (args[1] + ".json"), args[2], args[3]);
            std::map<std::string, double> given;
            for (size_t i = 4; i < args.size(); ++i) {
                auto equal = args[i].find('=');
                if (equal == std::string::npos) throw Error("'" + args[i] + "' is not AXIS=VALUE");
                std::string axis = args[i].substr(0, equal);
                if (given.count(axis)) throw Error("axis " + axis + " is given twice");
                given[axis] = parse_number(args[i].substr(equal + 1), axis);
            }
            std::vector<double> point;
            for (const auto& name : grid.names) {
                auto found = given.find(name);
                if (found == given.end()) throw Error(grid.what + " needs a value for axis " + name);
                point.push_back(found->second);
                given.erase(found);
            }
            if (!given.empty()) throw Error(grid.what + " has no axis " + given.begin()->first);
            std::cout << format_g(grid.at(point), 10) << "\n";
        } catch (const std::exception& failure) {
            std::cerr << "etch-sigma: " << failure.what() << "\n";
            return 1;
        }
        return 0;
    }
    // Arc at one point
    if (stage == "explain") {
        try {
            if (args.size() < 5) throw Error("explain needs CELL PIN OUTPUT EDGE, then --slew S and --load C");
            ExplainRequest request;
            request.pin = args[2];
            request.output = args[3];
            request.edge = args[4];
            std::string corner_name = "tt";
            bool slew = false, load = false;
            for (size_t i = 5; i < args.size(); ++i) {
                auto value = [&](const std::string& flag) {
                    if (i + 1 >= args.size()) throw Error(flag + " needs a value");
                    return args[++i];
                };
                if (args[i] == "--slew") request.slew = parse_number(value("--slew"), "--slew"), slew = true;
                else if (args[i] == "--load") request.load = parse_number(value("--load"), "--load"), load = true;
                else if (args[i] == "--corner") corner_name = value("--corner");
                else throw Error("unknown argument " + args[i]);
            }
            if (!slew || !load) throw Error("explain needs both --slew and --load");
            if (!fs::exists("config/kit.toml")) throw Error("run etch-sigma from the project's root (config/kit.toml not found)");
            Kit kit = load_kit("config/kit.toml");
            std::string cell = kit.family_cell(args[1]);
            const Corner& corner = kit.corner(corner_name);
            LibertyHeader header = read_liberty_header(kit.liberty_path(corner));
            request.time_scale = 1e-9 / time_unit_seconds(header.attributes.at("time_unit"));
            request.cap_scale = 1e-12 / cap_unit_farads(header.attributes.at("capacitive_load_unit"));
            // Unit names as the library states them, such as 1ns and 1 pf
            request.time_unit = header.attributes.at("time_unit");
            request.time_unit.erase(std::remove(request.time_unit.begin(), request.time_unit.end(), '"'), request.time_unit.end());
            if (starts_with(request.time_unit, "1") && request.time_unit.find_first_of("0.") != 1) request.time_unit = request.time_unit.substr(1);
            request.cap_unit = request.cap_scale == 1 ? "pF" : request.cap_scale == 1000 ? "fF" : format_g(1 / request.cap_scale, 6) + " pF";
            Explanation explanation = explain_folder(fs::path("build/cells") / cell / corner_name, request);
            std::cout << explanation_text(explanation);
        } catch (const std::exception& failure) {
            std::cerr << "etch-sigma: " << failure.what() << "\n";
            return 1;
        }
        return 0;
    }
    fs::path scope = "scopes/full.toml";
    int workers = int(std::max(1u, std::thread::hardware_concurrency()));
    std::string command;
    for (size_t i = 1; i < args.size(); ++i) {
        auto value = [&](const std::string& flag) {
            if (i + 1 >= args.size()) throw std::invalid_argument(flag + " needs a value");
            return args[++i];
        };
        try {
            if (args[i] == "--scope") scope = value("--scope");
            else if (args[i] == "-j") workers = std::stoi(value("-j"));
            else if (args[i] == "--command") command = value("--command");
            else throw std::invalid_argument("unknown argument " + args[i]);
        } catch (const std::exception& failure) {
            std::cerr << "etch-sigma: " << failure.what() << "\n" << usage;
            return 2;
        }
    }

    const std::vector<std::pair<std::string, std::function<void(Context&)>>> stages = {
        {"netlists", stage_netlists}, {"placement", stage_placement},     {"devices", stage_devices},
        {"arcs", stage_arcs},         {"tables", stage_tables},           {"leakage", stage_leakage},
        {"sensitivity", stage_sensitivity},
        {"sigma", stage_sigma},       {"constraints", stage_constraints}, {"liberty", stage_liberty},         {"benches", stage_benches},
        {"regression", stage_regression}, {"stack", stage_stack}};

    bool known = stage == "run";
    for (const auto& item : stages) known = known || item.first == stage;
    if (!known) {
        std::cerr << "etch-sigma: unknown stage " << stage << "\n" << usage;
        return 2;
    }

    // Give every stop signal the same end, also outside the simulation stages
    catch_stop_signals();

    std::unique_ptr<Context> context;
    std::string where = "before the first stage";
    std::string problem;
    int status = 0;
    try {
        if (!fs::exists("config/kit.toml")) throw Error("run etch-sigma from the project's root (config/kit.toml not found)");
        context = std::make_unique<Context>(make_context(scope, workers));
        context->pool.command = command;
        for (const auto& notice : signoff_notices(*context)) std::cerr << "etch-sigma: " << notice << "\n";

        // Remove what writers killed before their rename left, outside the build tool's own folders
        for (const auto& path : remove_stale_temporaries(context->build, {"cmake", "ccache"}))
            std::cerr << "etch-sigma: removed " << path.string() << ", left by a process that has ended\n";
        write_model_files(*context);

        for (const auto& [name, function] : stages) {
            if (stage != "run" && stage != name) continue;
            if (int number = stop_signal()) throw Interrupted("interrupted by " + signal_name(number) + " " + where, number);
            where = "in stage " + name;
            auto start = std::chrono::steady_clock::now();
            std::cerr << "== " << name << "\n";
            function(*context);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::cerr << "== " << name << " finished in " << format_g(seconds, 3) << " s\n";
            where = "after stage " + name;
        }
        if (int number = stop_signal()) throw Interrupted("interrupted by " + signal_name(number) + " " + where, number);
    } catch (const Interrupted& stop) {
        problem = stop.what();
        status = 128 + stop.signal;
    } catch (const std::exception& failure) {
        problem = failure.what();
        status = 1;
    }
    if (status != 0) std::cerr << "etch-sigma: " << problem << "\n";

    // Summarise what a run or the liberty stage wrote, also when a stage failed
    if (context && (stage == "run" || stage == "liberty")) {
        try {
            std::cerr << run_summary(*context);
        } catch (const std::exception& failure) {
            std::cerr << "etch-sigma: no run summary: " << failure.what() << "\n";
            if (status == 0) status = 1;
        }
        if (status != 0) std::cerr << "== stopped " << where << ": " << problem.substr(0, problem.find('\n')) << "\n";
    }
    return status;
}
