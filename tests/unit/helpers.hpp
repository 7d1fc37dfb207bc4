// Shared test helpers
#pragma once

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

inline bool mentions(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

}  // namespace etch
