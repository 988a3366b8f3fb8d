#pragma once

#include <catch2/catch_test_macros.hpp>

#include <fstream>
#include <sstream>
#include <string>

#include "geom/geom.h"
#include "cells/painter.h"
#include "cells/schematic.h"
#include "geom/layout.h"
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

// The committed schematic cells/CELL.spice
inline std::string schematic_text(const std::string& cell) {
    std::ifstream in(std::string(AMBER_SOURCE_DIR) + "/cells/" + cell + ".spice");
    REQUIRE(in);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// The text with one device line's parameter replaced
inline std::string with(std::string text, const std::string& device, const std::string& from, const std::string& to) {
    const auto line = text.find("\n" + device + " ");
    REQUIRE(line != std::string::npos);
    const auto at = text.find(from, line);
    REQUIRE(at != std::string::npos);
    REQUIRE(at < text.find('\n', line + 1));
    return text.replace(at, from.size(), to);
}

// The cell's shapes on one layer
inline geom::Region layer(const geom::CellLayout& cell, const geom::Layer& which) {
    geom::Region region;
    if (auto found = cell.shapes.find(which); found != cell.shapes.end())
        for (const auto& polygon : found->second) region.insert(polygon);
    return region;
}

// The cell drawn by its recipe from schematic text, which errors name as case.spice
inline geom::CellLayout draw_case(const std::string& cell, const std::string& text) {
    return cells::recipe(cell).draw(cells::parse_schematic(text, "case.spice"), kit_rules(), row());
}

inline bool mentions(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace amber::testing
