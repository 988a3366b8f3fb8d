#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>
#include <utility>
#include <vector>

#include "cells/painter.h"
#include "cells/schematic.h"
#include "tech/layers.h"

using namespace amber;
namespace L = tech::layers;

using testing::kit_rules;
using testing::layer;
using testing::mentions;
using testing::row;
using testing::with;

namespace {

geom::CellLayout draw_text(const std::string& text) {
    return cells::recipe("buf_x2").draw(cells::parse_schematic(text, "case.spice"), kit_rules(), row());
}

std::string with_widths(std::string text, const std::string& n, const std::string& p) {
    for (const std::string device : {"XMNA", "XMN1", "XMN2"}) text = with(text, device, "w=0.65u", "w=" + n);
    for (const std::string device : {"XMPA", "XMP1", "XMP2"}) text = with(text, device, "w=1.00u", "w=" + p);
    return text;
}

std::string refusal(const std::string& text) {
    return testing::message_of<cells::SchematicError>([&] { draw_text(text); });
}

// Pin tracks at which a Via1 landing, upright, lies inside the pin's Metal1 on one of the cell's Metal2 tracks
std::vector<geom::Point> landings(const geom::CellLayout& cell, const std::string& port) {
    const auto& rules = kit_rules();
    const geom::Coord across = rules.nm("V1.a") + 2 * rules.nm("V1.c"), along = rules.nm("V1.a") + 2 * rules.nm("V1.c1");
    const auto* pin = cell.pin(port);
    REQUIRE(pin);
    geom::Region metal;
    for (const auto& shape : pin->shapes) metal.insert(shape);
    std::vector<geom::Point> found;
    for (int k = 0; row().metal2_track(k) < cell.outline.width(); ++k)
        for (int j = row().first_pin_track; j <= row().last_pin_track; ++j) {
            const geom::Point at{row().metal2_track(k), row().metal1_track(j)};
            if (metal.covers(geom::Box::centred(at, across, along))) found.push_back(at);
        }
    return found;
}

}  // namespace

TEST_CASE("buf_x2: five sites, with the schematic's widths in one active per band", "[buffer]") {
    auto heights = [](const geom::CellLayout& cell) {
        std::pair<geom::Coord, geom::Coord> found{0, 0};
        const auto actives = layer(cell, L::Activ).boxes();
        REQUIRE(actives.size() == 2);
        for (const auto& box : actives) (box.top() < row().well_edge ? found.first : found.second) = box.height();
        return found;
    };
    const auto cell = draw_text(testing::schematic_text("buf_x2"));
    CHECK(cell.outline.width() == 5 * row().site_width);
    CHECK(heights(cell) == std::pair<geom::Coord, geom::Coord>{650, 1000});
    CHECK(heights(draw_text(with_widths(testing::schematic_text("buf_x2"), "0.50u", "0.80u"))) == std::pair<geom::Coord, geom::Coord>{500, 800});
}

TEST_CASE("buf_x2: three gates of the schematic's length cross each active", "[buffer]") {
    std::string text = testing::schematic_text("buf_x2");
    for (const std::string device : {"XMNA", "XMPA", "XMN1", "XMN2", "XMP1", "XMP2"}) text = with(text, device, "l=0.13u", "l=0.15u");
    const auto gates = (layer(draw_text(text), L::GatPoly) & layer(draw_text(text), L::Activ)).boxes();
    CHECK(gates.size() == 6);
    for (const auto& box : gates) CHECK(box.width() == 150);
}

TEST_CASE("buf_x2: A and X offer Via1 landings on Metal2 and pin tracks", "[buffer]") {
    const auto cell = draw_text(testing::schematic_text("buf_x2"));
    const auto a = landings(cell, "A");
    const auto x = landings(cell, "X");
    CHECK(a == std::vector<geom::Point>{{240, 1260}, {240, 1680}});
    CHECK(x == std::vector<geom::Point>{{1680, 840}, {1680, 1260}, {1680, 1680}, {1680, 2100}});
}

TEST_CASE("buf_x2: no Metal1 is wider than M1.e's width", "[buffer]") {
    const auto& rules = kit_rules();
    const geom::Coord half = rules.nm("M1.e.width") / 2;
    const auto metal = layer(draw_text(testing::schematic_text("buf_x2")), L::Metal1).merged();
    CHECK(metal.sized(-half).empty());
    // The X bar beside its drain columns is just wider than that, over less than that height
    const geom::Region rails(std::vector<geom::Box>{{0, -half, 5 * row().site_width, half},
                                                    {0, row().row_height - half, 5 * row().site_width, row().row_height + half}});
    CHECK(!(metal - rails).sized(-half, 0).empty());
}

TEST_CASE("buf_x2: devices at the template's band widths are drawn, and just past them refused", "[buffer]") {
    CHECK_NOTHROW(draw_text(with_widths(testing::schematic_text("buf_x2"), "0.66u", "1.00u")));
    for (const auto& [n, p] : {std::pair<std::string, std::string>{"0.665u", "1.00u"}, {"0.66u", "1.005u"}}) {
        INFO(n << " " << p);
        const auto message = testing::message_of<geom::GeometryError>([&] { draw_text(with_widths(testing::schematic_text("buf_x2"), n, p)); });
        CHECK(mentions(message, "wider than one finger"));
    }
}

TEST_CASE("buf_x2: the inner net is read from the schematic", "[buffer]") {
    std::string text = testing::schematic_text("buf_x2");
    for (auto at = text.find("XN "); at != std::string::npos; at = text.find("XN ", at)) text.replace(at, 3, "NET1 ");
    const auto cell = draw_text(text);
    CHECK(landings(cell, "X").size() == 4);
}

TEST_CASE("buf_x2: a schematic of another shape is refused, naming its file", "[buffer]") {
    const std::string text = testing::schematic_text("buf_x2");
    CHECK_NOTHROW(draw_text(text));

    SECTION("swapped ports") {
        std::string swapped = text;
        swapped.replace(swapped.find("A X VDD"), 7, "X A VDD");
        const auto message = refusal(swapped);
        CHECK(mentions(message, "case.spice"));
        CHECK(mentions(message, "the recipe needs A X VDD VSS"));
    }
    SECTION("one output finger missing") {
        std::string missing = text;
        const auto at = missing.find("XMN2");
        missing.erase(at, missing.find('\n', at) - at + 1);
        const auto message = refusal(missing);
        CHECK(mentions(message, "case.spice"));
        CHECK(mentions(message, "two output fingers of each channel, and has 1 nMOS and 2 pMOS"));
    }
    SECTION("a third output finger") {
        const auto third = text.substr(0, text.find(".ends")) + "XMP3 X XN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1\n.ends\n";
        CHECK(mentions(refusal(third), "has 2 nMOS and 3 pMOS"));
    }
    SECTION("the first inverter driving X") {
        const auto message = refusal(with(with(text, "XMNA", "XN A", "X A"), "XMPA", "XN A", "X A"));
        CHECK(mentions(message, "inner net, not on X"));
    }
    SECTION("first-stage drains on two nets") {
        CHECK(mentions(refusal(with(text, "XMPA", "XN A", "XP A")), "has XN and XP"));
    }
    SECTION("an output finger gated by A") {
        CHECK(mentions(refusal(with(text, "XMN2", "X XN VSS", "X A VSS")), "more than one device on gate A"));
    }
    SECTION("an output finger to the wrong rail") {
        CHECK(mentions(refusal(with(text, "XMP1", "X XN VDD", "X XN VSS")), "XMP1 to join X to VDD"));
    }
    SECTION("an output finger of another width") {
        CHECK(mentions(refusal(with(text, "XMN1", "w=0.65u", "w=0.60u")), "XMN1 must be as wide as XMNA"));
        CHECK(mentions(refusal(with(text, "XMPA", "w=1.00u", "w=0.90u")), "XMP1 must be as wide as XMPA"));
    }
    SECTION("a gate of another length") {
        CHECK(mentions(refusal(with(text, "XMP2", "l=0.13u", "l=0.15u")), "XMP2 differs"));
    }
    SECTION("two fingers on one device") {
        CHECK(mentions(refusal(with(text, "XMN1", "ng=1", "ng=2")), "one finger on XMN1"));
    }
}
