#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>

#include "cells/schematic.h"

using namespace amber::cells;

namespace {

std::string failure(const std::string& text) {
    return amber::testing::message_of<SchematicError>([&] { parse_schematic(text, "case.spice"); });
}

using amber::testing::mentions;

}  // namespace

TEST_CASE("schematic: devices, ports and sizes", "[schematic]") {
    const auto s = parse_schematic(
        "* comment\n"
        ".subckt cell A Y VDD VSS\n"
        "XMN Y A VSS VSS sg13_lv_nmos w=0.65u l=130n ng=1\n"
        "XMP Y A VDD VDD sg13_lv_pmos\n"
        "+ w=1e-6 l=0.13u\n"
        ".ends\n",
        "case.spice");
    CHECK(s.name == "cell");
    CHECK(s.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
    REQUIRE(s.devices.size() == 2);
    CHECK(s.device("XMN").width == 650);
    CHECK(s.device("XMN").length == 130);
    CHECK(s.device("XMN").channel == Channel::N);
    CHECK(s.device("XMP").width == 1000);
    CHECK(s.device("XMP").channel == Channel::P);
    CHECK(s.device("XMP").drain == "Y");
    CHECK(s.device("XMP").bulk == "VDD");
}

TEST_CASE("schematic: the committed cells read", "[schematic]") {
    for (const char* name : {"inv_x1", "nand2_x1", "buf_x2", "tap", "fill1"}) {
        INFO(name);
        const auto s = read_schematic(std::string(AMBER_SOURCE_DIR) + "/cells/" + name + ".spice");
        CHECK(s.name == name);
    }
}

TEST_CASE("schematic: lengths in nanometres", "[schematic]") {
    CHECK(spice_length_nm("0.13u", "here") == 130);
    CHECK(spice_length_nm("130n", "here") == 130);
    CHECK(spice_length_nm("1.3e-7", "here") == 130);
    CHECK(mentions(amber::testing::message_of<SchematicError>([] { spice_length_nm("0.1301u", "here"); }), "whole number"));
    CHECK_THROWS_AS(spice_length_nm("wide", "here"), SchematicError);
    CHECK_THROWS_AS(spice_length_nm("1meg", "here"), SchematicError);
    CHECK_THROWS_AS(spice_length_nm("-1u", "here"), SchematicError);
}

TEST_CASE("schematic: garbled input fails naming the line", "[schematic]") {
    CHECK(mentions(failure(".subckt c A\nXM A A A A sg13_lv_nmos w=1u l=0.13u\n"), "no .ends"));
    CHECK(mentions(failure(".subckt c A\nXM A A A A nfet w=1u l=0.13u\n.ends\n"), "model nfet"));
    CHECK(mentions(failure(".subckt c A\nXM A A A A sg13_lv_nmos w=1u\n.ends\n"), "needs w and l"));
    CHECK(mentions(failure(".subckt c A\nXM A A A A sg13_lv_nmos w=1u l=0.13u m=2\n.ends\n"), "use ng"));
    CHECK(mentions(failure(".subckt c A\nXM A A A A sg13_lv_nmos w=1u l=0.13u ng=0\n.ends\n"), "ng must"));
    CHECK(mentions(failure(".subckt c A\nXM A A A A sg13_lv_nmos w=1u l=0.13u ad=1p\n.ends\n"), "ad"));
    CHECK(mentions(failure(".subckt c A\nR1 A B 1k\n.ends\n"), "not a transistor"));
    CHECK(mentions(failure("XM A A A A sg13_lv_nmos w=1u l=0.13u\n"), "outside"));
    CHECK(mentions(failure(".subckt c A\n.ends\n.subckt d B\n.ends\n"), "only one"));
    CHECK(mentions(failure("* nothing\n"), "no .subckt"));
    CHECK(mentions(failure("+ w=1u\n"), "continuation"));
}

TEST_CASE("schematic: a missing file fails naming it", "[schematic]") {
    CHECK(mentions(amber::testing::message_of<SchematicError>([] { read_schematic("/nonexistent/cell.spice"); }),
                   "/nonexistent/cell.spice"));
}
