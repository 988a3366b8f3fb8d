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

geom::CellLayout draw_text(const std::string& text) { return testing::draw_case("mutex2_dft", text); }

}  // namespace

TEST_CASE("mutex2_dft: the halves mirror each other but for the crossings", "[mutex]") {
    const auto cell = draw_text(testing::schematic_text("mutex2_dft"));
    const geom::Coord width = cell.outline.width();
    REQUIRE(width == 21 * row().site_width);
    const geom::Transform mirror(geom::Orientation::FN, {width, 0});

    // The NAND outputs cross on poly within a micron of the centre line. The Metal2 lines run at three
    // heights, so their vias and landings differ between the halves too.
    const geom::Box centre(width / 2 - 1000, 0, width / 2 + 1000, row().row_height);
    const auto vias = layer(cell, L::Via1).sized(200);
    const auto landings = vias | vias.transformed(mirror);
    for (const auto& [which, polygons] : cell.shapes) {
        INFO("layer " << which.number << "/" << which.datatype);
        const auto region = layer(cell, which);
        const auto asymmetric = region ^ region.transformed(mirror);
        if (which == L::GatPoly || which == L::Cont)
            CHECK((asymmetric - geom::Region(centre)).empty());
        else if (which == L::Metal1)
            CHECK((asymmetric - geom::Region(centre) - landings).empty());
        else if (!(which == L::Metal2) && !(which == L::Via1))
            CHECK(asymmetric.empty());
    }
}

TEST_CASE("mutex2_dft: every signal pin sits on a Metal2 track and the filter inputs are labelled", "[mutex]") {
    const auto cell = draw_text(testing::schematic_text("mutex2_dft"));
    for (const std::string name : {"R0", "R1", "M", "G0", "G1"}) {
        INFO(name);
        const auto* pin = cell.pin(name);
        REQUIRE(pin != nullptr);
        const auto bar = pin->shapes.front();
        const geom::Coord half = kit_rules().nm("V1.a") / 2 + kit_rules().nm("V1.c");
        const geom::Coord track = (bar.left() + half - row().site_width / 2 + row().site_width - 1) / row().site_width;
        CHECK(row().metal2_track(static_cast<int>(track)) + half <= bar.right());
    }
    int labelled = 0;
    for (const auto& label : cell.labels)
        if (label.text == "X0" || label.text == "X1") ++labelled;
    CHECK(labelled == 2);
}

TEST_CASE("mutex2_dft: a schematic the recipe cannot draw is refused", "[mutex]") {
    const std::string text = testing::schematic_text("mutex2_dft");
    CHECK_NOTHROW(draw_text(text));

    SECTION("unequal halves") {
        const auto message = testing::message_of<cells::SchematicError>(
            [&] { draw_text(with(text, "XMP6", "w=0.50u", "w=0.45u")); });
        CHECK(testing::mentions(message, "case.spice"));
        CHECK(testing::mentions(message, "same sizes"));
    }
    SECTION("one filter finger") {
        std::string missing = text;
        const auto at = missing.find("XMN1B");
        missing.erase(at, missing.find('\n', at) - at + 1);
        const auto message = testing::message_of<cells::SchematicError>([&] { draw_text(missing); });
        CHECK(testing::mentions(message, "26 devices, found 25"));
    }
    SECTION("a weak pull-down wider than the NAND's nMOS") {
        const auto wide = with(with(text, "XU5N", "w=0.30u", "w=0.70u"), "XU6N", "w=0.30u", "w=0.70u");
        const auto message = testing::message_of<cells::SchematicError>([&] { draw_text(wide); });
        CHECK(testing::mentions(message, "XU5N must be no wider than the NAND's nMOS"));
    }
    SECTION("a hold device below Act.a") {
        const auto thin = with(with(text, "XMN4", "w=0.15u", "w=0.10u"), "XMN5", "w=0.15u", "w=0.10u");
        const auto message = testing::message_of<cells::SchematicError>([&] { draw_text(thin); });
        CHECK(testing::mentions(message, "at least Act.a wide"));
    }
    SECTION("the second pull-down on the wrong gate") {
        const auto message = testing::message_of<cells::SchematicError>(
            [&] { draw_text(with(text, "XU5NM", "U5S M VSS", "U5S R0N VSS")); });
        CHECK(testing::mentions(message, "on gate M between U5S and VSS"));
    }
    SECTION("swapped ports") {
        std::string swapped = text;
        swapped.replace(swapped.find("R0 R1 M"), 7, "R1 R0 M");
        const auto message = testing::message_of<cells::SchematicError>([&] { draw_text(swapped); });
        CHECK(testing::mentions(message, "R1 R0 M G0 G1 VDD VSS"));
    }
}
