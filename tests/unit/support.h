#pragma once

#include <catch2/catch_test_macros.hpp>

#include <string>

namespace amber::testing {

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

inline bool mentions(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace amber::testing
