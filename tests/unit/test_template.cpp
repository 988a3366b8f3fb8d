#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>

#include "tech/template.h"

using amber::tech::Rules;
using amber::tech::Template;

using amber::testing::case_file;

TEST_CASE("template: numbers derived from the kit's rule file", "[template]") {
    const auto t = Template::derive(Rules::for_kit());
    CHECK(t.row_height == 8 * t.track_pitch);
    CHECK(t.nwell_top == 3060 + 310);
    CHECK(t.lowest_free_metal1 == 150 + 180);
    CHECK(t.highest_free_metal1 == 3360 - 150 - 180);
    CHECK(t.tie_inset == 105);
    CHECK(t.edge_clearance == 180);
    CHECK(t.nwell_overhang == 135);
    // 2 x 20 um less a two-site tap and a site on each side
    CHECK(t.tap_distance == 40000 - 960 - 960);
    CHECK(t.metal2_track(0) == 240);
    CHECK(t.metal2_track(2) == 1200);
    CHECK(t.metal1_track(t.first_pin_track) == 840);
    CHECK(t.metal1_track(t.last_pin_track) == 2520);
}

TEST_CASE("template: the tap distance takes the lesser of LU.a and LU.b", "[template]") {
    const auto a_smaller = Template::derive(Rules::load(case_file("template_lu_a_smaller.json")));
    const auto b_smaller = Template::derive(Rules::load(case_file("template_lu_b_smaller.json")));
    CHECK(a_smaller.tap_distance == 30000 - 1920);
    CHECK(b_smaller.tap_distance == 30000 - 1920);
}

TEST_CASE("template: a rule missing from the file stops the derivation", "[template]") {
    CHECK_THROWS_AS(Template::derive(Rules::load(case_file("rules_missing_key.json"))), amber::tech::RuleError);
}

TEST_CASE("template: the report names the rules it rests on", "[template]") {
    const auto rules = Rules::for_kit();
    std::string text;
    for (const auto& line : Template::derive(rules).report(rules)) text += line + "\n";
    for (const char* word : {"LU.a", "NW.c", "M1.b", "pSD.i", "38.080", "amber_a8t"}) {
        INFO(word);
        CHECK(text.find(word) != std::string::npos);
    }
}
