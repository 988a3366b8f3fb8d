#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>
#include <vector>

#include "access/access.h"
#include "lef/lef_reader.h"
#include "tech/rules.h"
#include "tech/template.h"

using namespace amber;
using geom::Box;
using geom::Point;
using geom::PinUse;

using testing::kit_rules;
using testing::row;

namespace {

using amber::testing::mentions;

std::string source(const std::string& path) { return std::string(AMBER_SOURCE_DIR) + "/" + path; }

const access::ViaStack& via() {
    static const auto stack = access::ViaStack::from_rules(kit_rules());
    return stack;
}

lef::Macro case_macro(const std::string& name) { return lef::read_macro(source("tests/cases/" + name + ".lef"), name); }
lef::Macro committed_macro(const std::string& name) { return lef::read_macro(source("lef/" + name + ".lef"), name); }

std::vector<Point> points_of(const lef::Macro& macro, const std::string& pin) {
    for (const auto& found : access::find_points(macro, row(), via()).pins)
        if (found.pin == pin) return found.points;
    FAIL("no pin " << pin << " in " << macro.name);
    return {};
}

// A two-site macro with pin A alone
lef::Macro macro_with_pin(const Box& metal1) {
    lef::Macro macro;
    macro.name = "probe";
    macro.width = 960;
    macro.height = 3360;
    macro.pins.push_back({"A", geom::PinDirection::Input, PinUse::Signal, {{"Metal1", metal1}}});
    return macro;
}

access::CellPoints cell_with(const std::string& name, const std::vector<std::pair<std::string, std::size_t>>& counts,
                             PinUse use = PinUse::Signal) {
    access::CellPoints cell{name, {}};
    for (const auto& [pin, count] : counts)
        cell.pins.push_back({pin, use, std::vector<Point>(count, Point{240, 1260})});
    return cell;
}

}  // namespace

TEST_CASE("access: the via stack from the kit's rules", "[access]") {
    const auto& stack = via();
    CHECK(stack.cut == 190);
    CHECK(stack.cut_space == 220);
    CHECK(stack.metal2_space == 210);
    CHECK(stack.stub_width == 200);
    // M2.d 0.144 um2 over the 0.2 um track width
    CHECK(stack.stub_length == 720);
    CHECK(stack.stub_at({240, 1260}) == Box(140, 900, 340, 1620));
    CHECK(stack.cut_at({240, 1260}) == Box(145, 1165, 335, 1355));
    // V1.c 0.01 on two sides and V1.c1 0.05 on the other two
    CHECK(stack.landings_at({240, 1260})[0] == Box(135, 1115, 345, 1405));
    CHECK(stack.landings_at({240, 1260})[1] == Box(95, 1155, 385, 1365));
}

TEST_CASE("access: a track too narrow to enclose the cut by M2.c", "[access]") {
    const auto rules = tech::Rules::load(source("tests/cases/access_rules_narrow_track.json"));
    const std::string message =
        amber::testing::message_of<tech::RuleError>([&] { access::ViaStack::from_rules(rules); });
    CHECK(mentions(message, "M2.c"));
    CHECK(mentions(message, "0.195"));
}

TEST_CASE("access: the stub's halves round up to the grid", "[access]") {
    // M2.d 0.145 um2 over 0.2 um needs 725 nm, so each half takes 365 nm
    const auto stack = access::ViaStack::from_rules(tech::Rules::load(source("tests/cases/access_rules_odd_area.json")));
    CHECK(stack.stub_length == 730);
    CHECK(stack.stub_at({240, 1260}) == Box(140, 895, 340, 1625));
}

TEST_CASE("access: a pin with two points passes and one with one fails", "[access]") {
    const auto two = access::find_points(case_macro("access_two_points"), row(), via());
    CHECK(two.pins[0].points == std::vector<Point>{{240, 1260}, {240, 1680}});
    CHECK(access::short_pins({two}).empty());
    CHECK(access::weakest_pin({two})->points == 2);

    const auto one = access::find_points(case_macro("access_one_point"), row(), via());
    CHECK(one.pins[0].points == std::vector<Point>{{240, 1260}});
    const auto short_ones = access::short_pins({one});
    REQUIRE(short_ones.size() == 1);
    CHECK(short_ones[0].cell == "access_one_point");
    CHECK(short_ones[0].pin == "A");
    CHECK(short_ones[0].points == 1);
}

TEST_CASE("access: a stub within M2.b of other Metal2 is not counted", "[access]") {
    auto macro = case_macro("access_metal2_near");
    CHECK(points_of(macro, "A").empty());
    REQUIRE(macro.obstructions.size() == 1);
    macro.obstructions[0].box.move(5, 0);
    CHECK(points_of(macro, "A") == std::vector<Point>{{240, 1260}});
}

TEST_CASE("access: a cut within V1.b of another Via1 is not counted", "[access]") {
    auto macro = case_macro("access_via1_near");
    CHECK(points_of(macro, "A").empty());
    REQUIRE(macro.obstructions.size() == 1);
    macro.obstructions[0].box.move(5, 0);
    CHECK(points_of(macro, "A") == std::vector<Point>{{240, 1260}});
}

TEST_CASE("access: spacing is measured corner to corner", "[access]") {
    // The stub's upper right corner is at 0.340,1.620 and the cut's at 0.335,1.355
    auto metal2_at = [](geom::Coord offset) {
        auto macro = macro_with_pin(Box(135, 1115, 345, 1405));
        macro.obstructions.push_back({"Metal2", Box(340 + offset, 1620 + offset, 540 + offset, 1820 + offset)});
        return points_of(macro, "A").size();
    };
    CHECK(metal2_at(145) == 0);  // 0.205 um apart
    CHECK(metal2_at(150) == 1);  // 0.212 um

    auto via1_at = [](geom::Coord offset) {
        auto macro = macro_with_pin(Box(135, 1115, 345, 1405));
        macro.obstructions.push_back({"Via1", Box(335 + offset, 1355 + offset, 525 + offset, 1545 + offset)});
        return points_of(macro, "A").size();
    };
    CHECK(via1_at(155) == 0);  // 0.219 um
    CHECK(via1_at(160) == 1);  // 0.226 um
}

TEST_CASE("access: Metal2 and Via1 of pins count as well as OBS", "[access]") {
    auto macro = macro_with_pin(Box(135, 1115, 345, 1405));
    macro.pins.push_back({"B", geom::PinDirection::Input, PinUse::Signal, {{"Metal2", Box(545, 900, 745, 1620)}}});
    CHECK(points_of(macro, "A").empty());
    macro.pins[1].shapes[0] = {"Via1", Box(550, 1165, 740, 1355)};
    CHECK(points_of(macro, "A").empty());
    macro.pins[1].shapes[0] = {"Metal1", Box(545, 900, 745, 1620)};
    CHECK(points_of(macro, "A").size() == 1);
}

TEST_CASE("access: a landing may lie either way", "[access]") {
    CHECK(points_of(macro_with_pin(Box(95, 1155, 385, 1365)), "A").size() == 1);
    CHECK(points_of(macro_with_pin(Box(135, 1115, 345, 1405)), "A").size() == 1);
    CHECK(points_of(macro_with_pin(Box(100, 1155, 385, 1365)), "A").empty());
    CHECK(points_of(macro_with_pin(Box(135, 1120, 345, 1405)), "A").empty());
}

TEST_CASE("access: Metal2 tracks whose centre lies inside the macro, pin tracks 2 to 6", "[access]") {
    auto macro = macro_with_pin(Box(0, 0, 960, 3360));
    // Tracks at 0.24 and 0.72 cross five pin tracks each; 0.24 + 0.48 x 2 lies outside
    CHECK(points_of(macro, "A").size() == 10);
    macro.width = 720;
    CHECK(points_of(macro, "A").size() == 5);
    macro.width = 725;
    CHECK(points_of(macro, "A").size() == 10);
    const auto points = points_of(macro, "A");
    CHECK(points.front() == Point{240, 840});
    CHECK(points.back() == Point{720, 2520});
}

TEST_CASE("access: the weakest signal pin, whichever comes first", "[access]") {
    const auto weak = cell_with("inv_x1", {{"A", 1}});
    const auto strong = cell_with("nand2_x1", {{"A", 3}, {"B", 2}});
    const auto rails = cell_with("tap", {{"VDD", 0}, {"VSS", 0}}, PinUse::Power);

    const auto first = access::weakest_pin({weak, strong, rails});
    REQUIRE(first);
    CHECK(first->cell == "inv_x1");
    CHECK(first->points == 1);

    const auto last = access::weakest_pin({rails, strong, weak});
    REQUIRE(last);
    CHECK(last->cell == "inv_x1");
    CHECK(last->points == 1);

    const auto within = access::weakest_pin({cell_with("nand2_x1", {{"A", 3}, {"B", 2}, {"Y", 4}})});
    CHECK(within->pin == "B");
    const auto pin_first = access::weakest_pin({cell_with("nand2_x1", {{"B", 2}, {"A", 3}, {"Y", 4}})});
    CHECK(pin_first->pin == "B");

    const auto tie = access::weakest_pin({cell_with("nand2_x1", {{"A", 2}, {"B", 2}})});
    CHECK(tie->pin == "A");

    CHECK_FALSE(access::weakest_pin({rails}).has_value());
    CHECK(access::short_pins({rails}).empty());
}

TEST_CASE("access: the committed inv_x1 Y and nand2_x1 A", "[access]") {
    // inv_x1 Y is Metal1 from x 1.095 to 1.305 over y 0.330 to 3.025, with two narrower tabs to its left.
    // Only the Metal2 track at x 1.200 meets it. The upright landing (0.210 wide, 0.290 tall) spans
    // x 1.095 to 1.305, exactly the column, and lies inside it at every pin track, 0.840 to 2.520.
    // The flat landing (0.290 wide) would reach x 1.345, past the column, whichever track.
    CHECK(points_of(committed_macro("inv_x1"), "Y") ==
          std::vector<Point>{{1200, 840}, {1200, 1260}, {1200, 1680}, {1200, 2100}, {1200, 2520}});

    // nand2_x1 A is one rectangle, x 0.135 to 0.345 and y 1.115 to 1.825, under the track at x 0.240.
    // The upright landing fits it exactly at y 1.260 (1.115 to 1.405) and 1.680 (1.535 to 1.825);
    // at 0.840 and 2.100 it would leave the pin.
    CHECK(points_of(committed_macro("nand2_x1"), "A") == std::vector<Point>{{240, 1260}, {240, 1680}});
}

TEST_CASE("access: report lines", "[access]") {
    const auto cell = access::find_points(case_macro("access_two_points"), row(), via());
    CHECK(access::report_line(cell, cell.pins[0]) == "access_two_points A 2 0.240,1.260 0.240,1.680");
    CHECK(access::report_line(cell, cell.pins[1]) == "access_two_points VDD 0");
    CHECK_FALSE(cell.pins[1].judged());
    CHECK_FALSE(cell.pins[2].judged());
}

TEST_CASE("access: the pins must be the ports of the schematic or netlist", "[access]") {
    const auto tielo = committed_macro("tielo");
    const auto failure = [&](const lef::Macro& macro, const std::vector<std::string>& ports) {
        return amber::testing::message_of<access::AccessError>(
            [&] { access::check_pins(macro, "tielo.lef", ports, "tielo.spice"); });
    };
    access::check_pins(tielo, "tielo.lef", {"L_LO", "VDD", "VSS"}, "tielo.spice");
    access::check_pins(tielo, "tielo.lef", {"VSS", "VDD", "L_LO"}, "tielo.spice");

    auto without_output = tielo;
    without_output.pins.erase(without_output.pins.begin());
    CHECK(failure(without_output, {"L_LO", "VDD", "VSS"}) ==
          "tielo: tielo.lef has no PIN L_LO, which tielo.spice gives the cell");
    CHECK(failure(tielo, {"VDD", "VSS"}) == "tielo: tielo.lef has PIN L_LO, which tielo.spice does not give the cell");
    CHECK(failure(tielo, {"L_LO", "L_HI", "A", "VDD", "VSS"}) ==
          "tielo: tielo.lef has no PINs L_HI and A, which tielo.spice gives the cell");
    CHECK(mentions(failure(without_output, {"VDD", "VSS", "L_HI", "L_LO"}), "no PINs L_HI and L_LO,"));
    CHECK(mentions(failure(tielo, {"VSS"}), "has PINs L_LO and VDD,"));

    auto swapped = tielo;
    std::swap(swapped.pins[1].use, swapped.pins[2].use);
    CHECK(mentions(failure(swapped, {"L_LO", "VDD", "VSS"}), "the USE of PINs VDD and VSS in tielo.lef"));
    auto grounded = tielo;
    grounded.pins[0].use = PinUse::Ground;
    CHECK(mentions(failure(grounded, {"L_LO", "VDD", "VSS"}), "the USE of PIN L_LO in tielo.lef"));
}

TEST_CASE("access: a macro off the template's rows is refused", "[access]") {
    const auto refusal = [](const lef::Macro& macro) {
        return amber::testing::message_of<access::AccessError>([&] { access::find_points(macro, row(), via()); });
    };
    auto macro = macro_with_pin(Box(135, 1115, 345, 1825));
    macro.site = "amber_a8t";
    CHECK(access::find_points(macro, row(), via()).pins[0].points.size() == 2);

    macro.height = 3365;
    CHECK(mentions(refusal(macro), "MACRO probe is 3.365 um tall on SITE amber_a8t, where a row of the template is "
                                   "3.360 um tall on SITE amber_a8t"));
    macro.height = 3355;
    CHECK(mentions(refusal(macro), "3.355 um tall"));
    macro.height = 3360;
    macro.site = "CoreSite";
    CHECK(mentions(refusal(macro), "3.360 um tall on SITE CoreSite"));
    macro.site.clear();
    macro.height = 3780;
    CHECK(mentions(refusal(macro), "MACRO probe is 3.780 um tall, where"));
}

TEST_CASE("access: a cell in the kit's LEF form is counted", "[access]") {
    CHECK(points_of(case_macro("access_kit_form"), "A") == std::vector<Point>{{240, 1260}, {240, 1680}});
}
