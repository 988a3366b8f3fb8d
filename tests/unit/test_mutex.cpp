#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>

#include "cells/painter.h"
#include "cells/schematic.h"
#include "tech/layers.h"

using namespace amber;
namespace L = tech::layers;

using testing::kit_rules;
using testing::layer;
using testing::row;
using testing::with;

namespace {

geom::CellLayout draw_text(const std::string& text) { return testing::draw_case("mutex2_fc", text); }

}  // namespace

TEST_CASE("mutex2_fc: the halves mirror each other except where R0N and R1N cross", "[mutex]") {
    const auto cell = draw_text(testing::schematic_text("mutex2_fc"));
    const geom::Coord width = cell.outline.width();
    REQUIRE(width == 16 * row().site_width);
    const geom::Transform mirror(geom::Orientation::FN, {width, 0});

    // The crossing lies between the two feedback gates, which stand 0.39 um from the output columns at the centre
    const auto& feedback = cells::parse_schematic(testing::schematic_text("mutex2_fc"), "committed").device("XU1NB");
    const geom::Coord reach = 2 * 80 + 180 + 50 + 255 + feedback.length / 2;  // Cnt.a + M1.b + M1.c1 + half a break
    const geom::Box crossing(width / 2 - reach, 0, width / 2 + reach, row().row_height);
    for (const auto& [which, polygons] : cell.shapes) {
        INFO("layer " << which.number << "/" << which.datatype);
        const auto region = layer(cell, which);
        const auto asymmetric = region ^ region.transformed(mirror);
        if (which == L::GatPoly || which == L::Cont || which == L::Metal1)
            CHECK((asymmetric - geom::Region(crossing)).empty());
        else
            CHECK(asymmetric.empty());
    }
}

TEST_CASE("mutex2_fc: the crossing differs between the halves only in height", "[mutex]") {
    const auto cell = draw_text(testing::schematic_text("mutex2_fc"));
    const auto contacts = layer(cell, L::Cont);
    const geom::Coord centre = cell.outline.width() / 2;
    // Contacts of the crossing pads lie within a contact's width of the centre line
    std::vector<geom::Box> near_centre;
    for (const auto& box : contacts.boxes())
        if (box.left() > centre - 200 && box.right() < centre + 200) near_centre.push_back(box);
    REQUIRE(near_centre.size() == 2);
    CHECK(near_centre[0].centre().x + near_centre[1].centre().x == 2 * centre);
    CHECK(near_centre[0].centre().y != near_centre[1].centre().y);
}

TEST_CASE("mutex2_fc: requests and grants sit on Metal2 tracks", "[mutex]") {
    const auto cell = draw_text(testing::schematic_text("mutex2_fc"));
    for (const std::string name : {"R0", "R1", "G0", "G1"}) {
        INFO(name);
        const auto* pin = cell.pin(name);
        REQUIRE(pin != nullptr);
        const auto bar = pin->shapes.front();
        CHECK((bar.centre().x - row().site_width / 2) % row().site_width == 0);
        CHECK(bar.width() == kit_rules().nm("V1.a") + 2 * kit_rules().nm("V1.c"));
    }
}

TEST_CASE("mutex2_fc: a schematic the recipe cannot mirror is refused", "[mutex]") {
    const std::string text = testing::schematic_text("mutex2_fc");
    CHECK_NOTHROW(draw_text(text));

    SECTION("unequal halves") {
        const auto message = testing::message_of<cells::SchematicError>(
            [&] { draw_text(with(text, "XU2PA", "w=0.60u", "w=0.65u")); });
        CHECK(testing::mentions(message, "case.spice"));
        CHECK(testing::mentions(message, "share one active"));
    }
    SECTION("a filter pMOS with its source on the wrong NAND output") {
        const auto message = testing::message_of<cells::SchematicError>(
            [&] { draw_text(with(text, "XMP2", "R1N VDD", "R0N VDD")); });
        CHECK(testing::mentions(message, "no pMOS on gate R0N between N0 and R1N"));
    }
    SECTION("a missing device") {
        std::string missing = text;
        missing.erase(missing.find("XI1BN"), missing.find('\n', missing.find("XI1BN")) - missing.find("XI1BN") + 1);
        const auto message = testing::message_of<cells::SchematicError>([&] { draw_text(missing); });
        CHECK(testing::mentions(message, "20 devices, found 19"));
    }
    SECTION("two fingers") {
        const auto message = testing::message_of<cells::SchematicError>(
            [&] { draw_text(with(text, "XMN1", "ng=1", "ng=2")); });
        CHECK(testing::mentions(message, "one finger"));
    }
    SECTION("swapped ports") {
        std::string swapped = text;
        swapped.replace(swapped.find("R0 R1 G0 G1"), 11, "R1 R0 G0 G1");
        const auto message = testing::message_of<cells::SchematicError>([&] { draw_text(swapped); });
        CHECK(testing::mentions(message, "case.spice"));
        CHECK(testing::mentions(message, "R1 R0 G0 G1 VDD VSS"));
    }
}

TEST_CASE("mutex2_fc: NAND pMOS too wide for the gate band wiring are refused", "[mutex]") {
    std::string text = testing::schematic_text("mutex2_fc");
    for (const std::string device : {"XU1PA", "XU1PB", "XU2PA", "XU2PB", "XMP1", "XMP2"})
        text = with(text, device, "w=0.60u", "w=0.90u");
    const auto message = testing::message_of<geom::GeometryError>([&] { draw_text(text); });
    CHECK(testing::mentions(message, "too wide"));
}
