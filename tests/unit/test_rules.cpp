#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <cstdlib>
#include <fstream>
#include <string>

#include <nlohmann/json.hpp>

#include "tech/rules.h"

using amber::tech::RuleError;
using amber::tech::Rules;

namespace {

using amber::testing::case_file;

template <typename Action>
std::string failure(Action action) { return amber::testing::message_of<RuleError>(action); }

using amber::testing::mentions;

}  // namespace

TEST_CASE("rules: every table key is a number in the kit file", "[rules]") {
    const Rules rules = Rules::for_kit();
    std::ifstream stream(rules.path());
    const auto table = nlohmann::json::parse(stream).at("drc_rules");
    for (const auto& [rule, key] : Rules::keys()) {
        INFO(rule << " -> " << key);
        REQUIRE(table.contains(key));
        CHECK(table[key].is_number());
        if (Rules::is_area(rule))
            CHECK(rules.nm2(rule) > 0);
        else
            CHECK(rules.nm(rule) >= 0);
    }
}

TEST_CASE("rules: area rules are in the table", "[rules]") {
    for (const char* rule : {"Act.d", "Gat.e", "pSD.k", "M1.d", "M2.d"}) {
        INFO(rule);
        CHECK(Rules::keys().count(rule) == 1);
        CHECK(Rules::is_area(rule));
    }
    CHECK_FALSE(Rules::is_area("M1.b"));
}

TEST_CASE("rules: M2.b reads the shared key Mn_b", "[rules]") {
    const Rules rules = Rules::for_kit();
    CHECK(Rules::keys().at("M2.b") == "Mn_b");
    CHECK(rules.nm("M2.b") == 210);
    CHECK(rules.nm("M1.b") == 180);
    CHECK(rules.nm("Act.c") == 230);
    CHECK(rules.nm("grid") == 5);
}

TEST_CASE("rules: unknown kit", "[rules]") {
    CHECK(mentions(failure([] { Rules::rule_file("/opt/pdk", "nokit"); }), "nokit"));
    CHECK(mentions(failure([] { Rules::for_kit("nokit"); }), "nokit"));
}

TEST_CASE("rules: unset PDK_ROOT", "[rules]") {
    const char* saved = std::getenv("PDK_ROOT");
    const std::string root = saved ? saved : "";
    unsetenv("PDK_ROOT");
    const std::string message = failure([] { Rules::for_kit(); });
    if (saved) setenv("PDK_ROOT", root.c_str(), 1);
    CHECK(mentions(message, "PDK_ROOT"));
}

TEST_CASE("rules: PDK_ROOT without the kit folder", "[rules]") {
    const char* saved = std::getenv("PDK_ROOT");
    const std::string root = saved ? saved : "";
    const std::string elsewhere = std::string(AMBER_SOURCE_DIR) + "/tests/cases";
    setenv("PDK_ROOT", elsewhere.c_str(), 1);
    const std::string message = failure([] { Rules::for_kit(); });
    if (saved) setenv("PDK_ROOT", root.c_str(), 1);
    else unsetenv("PDK_ROOT");
    CHECK(mentions(message, "has no kit folder ihp-sg13g2"));
    CHECK(mentions(message, elsewhere));
}

TEST_CASE("rules: missing file", "[rules]") {
    const std::string path = case_file("rules_absent.json");
    const std::string message = failure([&] { Rules::load(path); });
    CHECK(mentions(message, path));
    CHECK(mentions(message, "does not exist"));
    const std::string folder = std::string(AMBER_SOURCE_DIR) + "/tests/cases";
    CHECK(mentions(failure([&] { Rules::load(folder); }), folder));
}

TEST_CASE("rules: garbled file", "[rules]") {
    const std::string path = case_file("rules_garbled.json");
    const std::string message = failure([&] { Rules::load(path); });
    CHECK(mentions(message, path));
    CHECK(mentions(message, "not JSON"));
}

TEST_CASE("rules: file without drc_rules", "[rules]") {
    const std::string path = case_file("rules_no_table.json");
    const std::string message = failure([&] { Rules::load(path); });
    CHECK(mentions(message, path));
    CHECK(mentions(message, "drc_rules"));
}

TEST_CASE("rules: value that is not a number", "[rules]") {
    const Rules rules = Rules::load(case_file("rules_not_number.json"));
    CHECK(rules.nm("grid") == 5);
    const std::string message = failure([&] { rules.um("M1.b"); });
    CHECK(mentions(message, "M1.b"));
    CHECK(mentions(message, "M1_b"));
    CHECK(mentions(message, "No value"));
    CHECK(mentions(message, rules.path()));
}

TEST_CASE("rules: key missing from the file", "[rules]") {
    const Rules rules = Rules::load(case_file("rules_missing_key.json"));
    CHECK(rules.nm("M1.b") == 180);
    const std::string message = failure([&] { rules.um("M2.b"); });
    CHECK(mentions(message, "M2.b"));
    CHECK(mentions(message, "Mn_b"));
    CHECK(mentions(message, rules.path()));
}

TEST_CASE("rules: unknown rule name", "[rules]") {
    const Rules rules = Rules::load(case_file("rules_missing_key.json"));
    CHECK(mentions(failure([&] { rules.um("M9.z"); }), "M9.z"));
    CHECK(mentions(failure([&] { rules.nm2("M9.z"); }), "M9.z"));
}

TEST_CASE("rules: length must be a whole nm", "[rules]") {
    const Rules rules = Rules::load(case_file("rules_not_whole_nm.json"));
    CHECK(rules.nm("M1.a") == 160);
    CHECK(mentions(failure([&] { rules.nm("M1.b"); }), "M1.b"));
}

TEST_CASE("rules: area converts to nm2", "[rules]") {
    const Rules rules = Rules::for_kit();
    CHECK(rules.nm2("M1.d") == 90000);
    CHECK(rules.nm2("M2.d") == 144000);
    CHECK(mentions(failure([&] { rules.nm("M1.d"); }), "M1.d"));
    CHECK(mentions(failure([&] { rules.nm2("M1.b"); }), "M1.b"));
}
