#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>

#include "cells/painter.h"
#include "cells/schematic.h"
#include "tech/layers.h"

using namespace amber;
using cells::Schematic;

using testing::kit_rules;
using testing::row;

namespace {

Schematic committed(const std::string& name) {
    return cells::read_schematic(std::string(AMBER_SOURCE_DIR) + "/cells/" + name + ".spice");
}

std::string inverter(const std::string& n_width, const std::string& p_width, const std::string& length = "0.13u") {
    return ".subckt inv_x1 A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=" + n_width + " l=" + length +
           "\nXMP Y A VDD VDD sg13_lv_pmos w=" + p_width + " l=" + length + "\n.ends\n";
}

geom::CellLayout draw(const Schematic& schematic) {
    return cells::recipe(schematic.name).draw(schematic, kit_rules(), row());
}

// Heights of the active boxes below and above the well edge
std::pair<geom::Coord, geom::Coord> active_heights(const geom::CellLayout& cell) {
    geom::Coord n = 0, p = 0;
    for (const auto& polygon : cell.shapes.at(tech::layers::Activ)) {
        const auto box = polygon.bbox();
        (box.top() < row().well_edge ? n : p) = box.height();
    }
    return {n, p};
}

}  // namespace

TEST_CASE("cells: every recipe draws its committed schematic", "[cells]") {
    for (const auto& entry : cells::recipes()) {
        INFO(entry.name);
        const auto schematic = committed(entry.name);
        const auto cell = draw(schematic);
        CHECK(cell.outline.height() == row().row_height);
        CHECK(cell.outline.width() % row().site_width == 0);
        REQUIRE(cell.pins.size() == schematic.ports.size());
        for (std::size_t i = 0; i < schematic.ports.size(); ++i) CHECK(cell.pins[i].name == schematic.ports[i]);
    }
}

TEST_CASE("cells: every port is labelled on Metal1 text inside its pin", "[cells]") {
    for (const auto& entry : cells::recipes()) {
        const auto cell = draw(committed(entry.name));
        for (const auto& pin : cell.pins) {
            INFO(entry.name << " " << pin.name);
            int found = 0;
            for (const auto& label : cell.labels) {
                if (label.text != pin.name) continue;
                CHECK(label.layer == tech::layers::Metal1Text);
                bool inside = false;
                for (const auto& shape : pin.shapes) inside = inside || shape.contains(label.position);
                CHECK(inside);
                ++found;
            }
            CHECK(found == 1);
        }
    }
}

TEST_CASE("cells: the inverter's active follows the schematic's widths", "[cells]") {
    const auto narrow = draw(cells::parse_schematic(inverter("0.50u", "0.80u"), "narrow"));
    CHECK(active_heights(narrow) == std::pair<geom::Coord, geom::Coord>{500, 800});
    CHECK(active_heights(draw(committed("inv_x1"))) == std::pair<geom::Coord, geom::Coord>{650, 1000});
}

TEST_CASE("cells: the gate length follows the schematic", "[cells]") {
    const auto cell = draw(cells::parse_schematic(inverter("0.65u", "1.00u", "0.15u"), "long"));
    geom::Coord widest = 0;
    for (const auto& polygon : cell.shapes.at(tech::layers::GatPoly))
        if (polygon.bbox().height() > row().row_height / 2) widest = std::max(widest, polygon.bbox().width());
    CHECK(widest == 150);
}

TEST_CASE("cells: a device just past the template's band is refused", "[cells]") {
    CHECK_NOTHROW(draw(cells::parse_schematic(inverter("0.66u", "1.00u"), "widest")));
    for (const auto& [n, p] : {std::pair<std::string, std::string>{"0.665u", "1.00u"}, {"0.66u", "1.005u"}}) {
        INFO(n << " " << p);
        const auto message = amber::testing::message_of<geom::GeometryError>(
            [&] { draw(cells::parse_schematic(inverter(n, p), "too wide")); });
        CHECK(amber::testing::mentions(message, "wider than one finger"));
    }
}

TEST_CASE("cells: a schematic that does not fit the recipe is refused", "[cells]") {
    std::string swapped_ports = inverter("0.65u", "1.00u");
    swapped_ports.replace(swapped_ports.find("A Y"), 3, "Y A");
    CHECK_THROWS_AS(draw(cells::parse_schematic(swapped_ports, "ports")), cells::SchematicError);
    const std::string unequal_stack = ".subckt nand2_x1 A B Y VDD VSS\n"
                                      "XMNA Y A N1 VSS sg13_lv_nmos w=0.65u l=0.13u\n"
                                      "XMNB N1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u\n"
                                      "XMPA Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u\n"
                                      "XMPB Y B VDD VDD sg13_lv_pmos w=1.00u l=0.13u\n.ends\n";
    CHECK_THROWS_AS(draw(cells::parse_schematic(unequal_stack, "stack")), cells::SchematicError);
    const std::string device_in_tap = ".subckt tap VDD VSS\nXM VDD VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
    CHECK_THROWS_AS(draw(cells::parse_schematic(device_in_tap, "tap")), cells::SchematicError);
    CHECK_THROWS_AS(cells::recipe("no_such_cell"), cells::SchematicError);
}

namespace {

const std::string tiehi_text = ".subckt tiehi L_HI VDD VSS\n"
                               "XMN NET_LOW NET_LOW VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1\n"
                               "XMP L_HI NET_LOW VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1\n.ends\n";
const std::string tielo_text = ".subckt tielo L_LO VDD VSS\n"
                               "XMP NET_HIGH NET_HIGH VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1\n"
                               "XMN L_LO NET_HIGH VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1\n.ends\n";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

std::string refusal(const std::string& text, const std::string& origin) {
    return amber::testing::message_of<cells::SchematicError>([&] { draw(cells::parse_schematic(text, origin)); });
}

}  // namespace

TEST_CASE("cells: the tie recipes draw their reference schematics", "[cells][tie]") {
    CHECK_NOTHROW(draw(cells::parse_schematic(tiehi_text, "tiehi reference")));
    CHECK_NOTHROW(draw(cells::parse_schematic(tielo_text, "tielo reference")));
}

TEST_CASE("cells: a tie cell with a gate straight on a rail is refused", "[cells][tie]") {
    // The output device's gate on the opposite rail, with the diode still present
    const auto high = refusal(replaced(tiehi_text, "L_HI NET_LOW VDD", "L_HI VSS VDD"), "tiehi_gate_on_vss.spice");
    CHECK(amber::testing::mentions(high, "tiehi_gate_on_vss.spice"));
    CHECK(amber::testing::mentions(high, "straight to VSS"));
    const auto low = refusal(replaced(tielo_text, "L_LO NET_HIGH VSS", "L_LO VDD VSS"), "tielo_gate_on_vdd.spice");
    CHECK(amber::testing::mentions(low, "tielo_gate_on_vdd.spice"));
    CHECK(amber::testing::mentions(low, "straight to VDD"));
    // The diode's own gate on the rail
    const auto diode = refusal(replaced(tiehi_text, "NET_LOW NET_LOW VSS", "NET_LOW VSS VSS"), "diode_on_rail.spice");
    CHECK(amber::testing::mentions(diode, "straight to VSS"));
}

TEST_CASE("cells: a tie cell needs its diode connection", "[cells][tie]") {
    // Drain on another net than the gate, in each cell
    const auto high = refusal(replaced(tiehi_text, "XMN NET_LOW NET_LOW", "XMN VDD NET_LOW"), "tiehi_no_diode.spice");
    CHECK(amber::testing::mentions(high, "tiehi_no_diode.spice"));
    CHECK(amber::testing::mentions(high, "diode-connected"));
    const auto low = refusal(replaced(tielo_text, "XMP NET_HIGH NET_HIGH", "XMP VSS NET_HIGH"), "tielo_no_diode.spice");
    CHECK(amber::testing::mentions(low, "diode-connected"));
    // The output gated by a net other than the diode's
    const auto apart = refusal(replaced(tiehi_text, "L_HI NET_LOW VDD", "L_HI NET_OTHER VDD"), "tiehi_apart.spice");
    CHECK(amber::testing::mentions(apart, "diode's net NET_LOW"));
}

TEST_CASE("cells: a tie schematic of another shape is refused, naming its file", "[cells][tie]") {
    const auto ports = refusal(replaced(tiehi_text, "L_HI VDD VSS", "VDD VSS L_HI"), "tiehi_ports.spice");
    CHECK(amber::testing::mentions(ports, "tiehi_ports.spice"));
    CHECK(amber::testing::mentions(ports, "the recipe needs L_HI VDD VSS"));
    const auto swapped = refusal(replaced(replaced(tielo_text, "sg13_lv_pmos", "sg13_lv_nmos"), "VSS sg13_lv_nmos w=0.40u",
                                          "VSS sg13_lv_pmos w=0.40u"),
                                 "tielo_swapped.spice");
    CHECK(amber::testing::mentions(swapped, "tielo_swapped.spice"));
    const auto third = refusal(replaced(tiehi_text, ".ends", "XMX L_HI NET_LOW VDD VDD sg13_lv_pmos w=0.60u l=0.13u\n.ends"),
                               "tiehi_three.spice");
    CHECK(amber::testing::mentions(third, "has 3"));
    const auto fingers = refusal(replaced(tielo_text, "w=0.40u l=0.13u ng=1\nXMN", "w=0.40u l=0.13u ng=2\nXMN"),
                                 "tielo_fingers.spice");
    CHECK(amber::testing::mentions(fingers, "one finger on XMP"));
}

TEST_CASE("cells: each tie output offers two Via1 landings on Metal2 and pin tracks", "[cells][tie]") {
    const auto& rules = kit_rules();
    const geom::Coord across = rules.nm("V1.a") + 2 * rules.nm("V1.c"), along = rules.nm("V1.a") + 2 * rules.nm("V1.c1");
    for (const auto& [name, port] : {std::pair<std::string, std::string>{"tiehi", "L_HI"}, {"tielo", "L_LO"}}) {
        INFO(name);
        const auto cell = draw(committed(name));
        const auto* pin = cell.pin(port);
        REQUIRE(pin);
        geom::Region metal;
        for (const auto& shape : pin->shapes) metal.insert(shape);
        int landings = 0;
        for (int k = 0; row().metal2_track(k) < cell.outline.width(); ++k)
            for (int j = row().first_pin_track; j <= row().last_pin_track; ++j)
                if (metal.covers(geom::Box::centred({row().metal2_track(k), row().metal1_track(j)}, across, along))) ++landings;
        CHECK(landings >= 2);
    }
}

TEST_CASE("cells: each tie gate contact sits beside its gate", "[cells][tie]") {
    for (const std::string name : {"tiehi", "tielo"}) {
        INFO(name);
        const auto cell = draw(committed(name));
        geom::Region active;
        for (const auto& polygon : cell.shapes.at(tech::layers::Activ)) active.insert(polygon);
        geom::Box gate;
        for (const auto& polygon : cell.shapes.at(tech::layers::GatPoly))
            if (polygon.bbox().height() > row().row_height / 2) gate = polygon.bbox();
        REQUIRE(!gate.empty());
        int on_poly = 0;
        for (const auto& polygon : cell.shapes.at(tech::layers::Cont)) {
            const auto box = polygon.bbox();
            if (active.overlaps(box)) continue;
            ++on_poly;
            const geom::Coord from_gate = std::max(gate.left() - box.centre().x, box.centre().x - gate.right());
            CHECK(from_gate <= 170);  // the kit's cells place theirs 0.17 um from the gate
        }
        CHECK(on_poly == 1);
    }
}
