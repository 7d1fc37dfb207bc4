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

inline bool mentions(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

}  // namespace etch
