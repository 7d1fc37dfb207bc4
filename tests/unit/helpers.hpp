// Shared test helpers
#pragma once

#include "kit.hpp"
#include "util.hpp"

#include <gtest/gtest.h>

namespace etch {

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
