#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>

#include "cells/painter.h"
#include "cells/schematic.h"
#include "tech/layers.h"

using namespace amber;
using cells::Schematic;

namespace {

const tech::Rules& kit_rules() {
    static const auto rules = tech::Rules::for_kit();
    return rules;
}

const tech::Template& row() {
    static const auto t = tech::Template::derive(kit_rules());
    return t;
}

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
