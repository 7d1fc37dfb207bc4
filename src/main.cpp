// etch-sigma command line
#include "arcs.hpp"
#include "benches.hpp"
#include "devices.hpp"
#include "liberty.hpp"
#include "sensitivity.hpp"
#include "tables.hpp"

#include <chrono>
#include <functional>
#include <iostream>
#include <thread>

using namespace etch;

namespace {

const char* usage =
    "usage: etch-sigma STAGE [--scope FILE] [-j N] [--command TEMPLATE]\n"
    "stages, in order: netlists devices arcs tables sensitivity sigma liberty benches; run does them all\n"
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
        {"netlists", stage_netlists}, {"devices", stage_devices},         {"arcs", stage_arcs},
        {"tables", stage_tables},     {"sensitivity", stage_sensitivity}, {"sigma", stage_sigma},
        {"liberty", stage_liberty},   {"benches", stage_benches}};

    try {
        if (!fs::exists("config/kit.toml")) throw Error("run etch-sigma from the project's root (config/kit.toml not found)");
        Context context = make_context(scope, workers);
        context.pool.command = command;
        write_model_files(context);
        bool found = false;
        for (const auto& [name, function] : stages) {
            if (stage != "run" && stage != name) continue;
            found = true;
            auto start = std::chrono::steady_clock::now();
            std::cerr << "== " << name << "\n";
            function(context);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::cerr << "== " << name << " finished in " << format_g(seconds, 3) << " s\n";
        }
        if (!found) {
            std::cerr << "etch-sigma: unknown stage " << stage << "\n" << usage;
            return 2;
        }
    } catch (const std::exception& failure) {
        std::cerr << "etch-sigma: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
