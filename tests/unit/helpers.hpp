// Shared test helpers
#pragma once

#include "kit.hpp"
#include "util.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <sys/types.h>

namespace etch {

// One process as /proc/PID/stat gives it
struct Process {
    pid_t pid = 0;
    std::string name;
    char state = '?';
    pid_t parent = 0;
    pid_t group = 0;
};

inline std::vector<Process> processes() {
    std::vector<Process> found;
    for (const auto& entry : fs::directory_iterator("/proc")) {
        std::string number = entry.path().filename().string();
        if (number.find_first_not_of("0123456789") != std::string::npos) continue;
        std::ifstream in(entry.path() / "stat");
        std::string line;
        // A process that ended since the listing has no stat left to read
        if (!std::getline(in, line)) continue;
        size_t open = line.find('('), close = line.rfind(')');
        if (open == std::string::npos || close == std::string::npos || close + 2 > line.size())
            throw Error("unparsed /proc stat line: " + line);
        Process process;
        process.pid = std::stoi(number);
        process.name = line.substr(open + 1, close - open - 1);
        std::istringstream rest(line.substr(close + 2));
        rest >> process.state >> process.parent >> process.group;
        if (!rest) throw Error("unparsed /proc stat line: " + line);
        found.push_back(process);
    }
    return found;
}

inline fs::path case_path(const std::string& name) { return fs::path(ETCH_SOURCE_DIR) / "tests/cases" / name; }

// Run a call that must fail and return its message
template <typename Call>
std::string failure(Call call) {
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error";
    return "";
}

// A kit with the four supplies of the family and its enables, for tests that need no installed kit
inline Kit case_kit() {
    Kit kit;
    kit.supplies = {{"VPWR", "power"}, {"VGND", "ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};
    kit.enables = {"SLEEP", "SLEEP_B"};
    return kit;
}

// An inverter cell that no kit holds, for the stage tests
inline void write_nokit_inverter(const fs::path& path) {
    write_atomic(path, ".subckt nokit_cell A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                       ".ends nokit_cell\n");
}

inline bool mentions(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

}  // namespace etch
