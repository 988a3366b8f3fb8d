#pragma once

#include <catch2/catch_test_macros.hpp>

#include <string>

#include "tech/rules.h"
#include "tech/template.h"

namespace amber::testing {

// The rule file of the kit under PDK_ROOT and the template derived from it, read once
inline const tech::Rules& kit_rules() {
    static const auto rules = tech::Rules::for_kit();
    return rules;
}

inline const tech::Template& row() {
    static const auto derived = tech::Template::derive(kit_rules());
    return derived;
}

// The message of the Error that action throws; a test failure when it throws none
template <typename Error, typename Action>
std::string message_of(Action action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    FAIL("no exception of the expected kind was thrown");
    return {};
}

// A file of tests/cases
inline std::string case_file(const std::string& name) {
    return std::string(AMBER_SOURCE_DIR) + "/tests/cases/" + name;
}

inline bool mentions(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace amber::testing
