#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <algorithm>
#include <cstdlib>
#include <string>

#include "lef/lef_reader.h"
#include "lef/lef_writer.h"
#include "tech/layers.h"

using amber::lef::LefError;
using amber::lef::Macro;
using amber::lef::parse_lef;
using namespace amber::geom;
namespace layers = amber::tech::layers;

namespace {

template <typename Action>
std::string failure(Action action) { return amber::testing::message_of<LefError>(action); }

using amber::testing::mentions;

using amber::testing::case_file;
std::string committed(const std::string& cell) { return std::string(AMBER_SOURCE_DIR) + "/lef/" + cell + ".lef"; }

// Header lines 1 to 6, MACRO probe on line 7, SIZE on line 8, the body from line 9
std::string with_macro(const std::string& body) {
    return amber::lef::header() + "MACRO probe\n  SIZE 0.960 BY 3.360 ;\n" + body + "END probe\nEND LIBRARY\n";
}

std::string pin_a(const std::string& inside) {
    return "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n" + inside + "  END A\n";
}

const std::string kPort = "    PORT\n      LAYER Metal1 ;\n        RECT 0.135 1.115 0.345 1.825 ;\n    END\n";

std::string parse_failure(const std::string& text) {
    return failure([&] { parse_lef(text, "probe.lef"); });
}

}  // namespace

TEST_CASE("lef reader: reads back what the writer emits", "[lef_reader]") {
    CellLayout cell;
    cell.name = "probe";
    cell.outline = Box(0, 0, 960, 3360);
    cell.add(layers::Metal1, Box(100, 1000, 300, 2000));
    cell.add(layers::Metal1, Box(500, 1000, 700, 2000));
    cell.add(layers::Metal1, Box(0, -150, 960, 150));
    cell.add(layers::Metal2, Box(400, 500, 600, 1500));
    cell.pins.push_back({"A", PinDirection::Input, PinUse::Signal, {Box(100, 1000, 300, 1500)}});
    cell.pins.push_back({"Y", PinDirection::Output, PinUse::Signal, {Box(500, 1000, 700, 2000)}});
    cell.pins.push_back({"VSS", PinDirection::Inout, PinUse::Ground, {Box(0, -150, 960, 150)}});
    const std::string text = amber::lef::header() +
                             amber::lef::macro_text(cell, {"amber_a8t", 480, 3360}, "CORE WELLTAP") + "END LIBRARY\n";

    const auto macros = parse_lef(text, "probe.lef");
    REQUIRE(macros.size() == 1);
    const Macro& macro = macros[0];
    CHECK(macro.name == "probe");
    CHECK(macro.macro_class == "CORE WELLTAP");
    CHECK(macro.width == 960);
    CHECK(macro.height == 3360);
    REQUIRE(macro.pins.size() == 3);
    CHECK(macro.pins[0].name == "A");
    CHECK(macro.pins[0].direction == PinDirection::Input);
    CHECK(macro.pins[1].direction == PinDirection::Output);
    CHECK(macro.pins[2].direction == PinDirection::Inout);
    CHECK(macro.pins[0].use == PinUse::Signal);
    CHECK(macro.pins[2].use == PinUse::Ground);
    REQUIRE(macro.pins[2].shapes.size() == 1);
    CHECK(macro.pins[2].shapes[0].layer == "Metal1");
    CHECK(macro.pins[2].shapes[0].box == Box(0, -150, 960, 150));
    REQUIRE(macro.pin("Y") != nullptr);
    CHECK(macro.pin("Y")->shapes[0].box == Box(500, 1000, 700, 2000));
    CHECK(macro.pin("Z") == nullptr);

    Region metal1, metal2;
    for (const auto& shape : macro.obstructions) (shape.layer == "Metal1" ? metal1 : metal2).insert(shape.box);
    CHECK((metal1 ^ Region(Box(100, 1500, 300, 2000))).empty());
    CHECK((metal2 ^ Region(Box(400, 500, 600, 1500))).empty());
}

TEST_CASE("lef reader: the committed LEF of inv_x1 and tap", "[lef_reader]") {
    const Macro inverter = amber::lef::read_macro(committed("inv_x1"), "inv_x1");
    CHECK(inverter.width == 1440);
    CHECK(inverter.height == 3360);
    REQUIRE(inverter.pins.size() == 4);
    CHECK(inverter.pins[0].name == "A");
    CHECK(inverter.pins[1].name == "Y");
    CHECK(inverter.pins[1].shapes.size() == 3);
    CHECK(inverter.pin("VDD")->use == PinUse::Power);
    CHECK(inverter.pin("VSS")->use == PinUse::Ground);
    CHECK(inverter.obstructions.size() == 2);

    const Macro tap = amber::lef::read_macro(committed("tap"), "tap");
    CHECK(tap.macro_class == "CORE WELLTAP");
    CHECK(mentions(failure([] { amber::lef::read_macro(committed("tap"), "inv_x1"); }), "no MACRO inv_x1"));
}

TEST_CASE("lef reader: numbers", "[lef_reader]") {
    const auto rect = [](const std::string& numbers) {
        return parse_lef(with_macro(pin_a("    PORT\n      LAYER Metal1 ;\n        RECT " + numbers + " ;\n    END\n")),
                         "probe.lef")[0]
            .pins[0]
            .shapes[0]
            .box;
    };
    CHECK(rect("0.135 1.115 0.345 1.825") == Box(135, 1115, 345, 1825));
    CHECK(rect("-0.150 0 1 2.5") == Box(-150, 0, 1000, 2500));
    CHECK(rect("0.1350 1.115 0.345 1.825") == Box(135, 1115, 345, 1825));

    const auto bad = [](const std::string& numbers) {
        return parse_failure(with_macro(pin_a("    PORT\n      LAYER Metal1 ;\n        RECT " + numbers + " ;\n    END\n")));
    };
    CHECK(mentions(bad("0.135 1.115 0.3x5 1.825"), "probe.lef:14: bad number '0.3x5'"));
    CHECK(mentions(bad("0.135 1.115 0.345 1."), "bad number '1.'"));
    CHECK(mentions(bad(".135 1.115 0.345 1.825"), "bad number '.135'"));
    CHECK(mentions(bad("0.1351 1.115 0.345 1.825"), "not a whole nanometre"));
    CHECK(mentions(bad("0.137 1.115 0.345 1.825"), "off the 5 nm grid"));
    CHECK(mentions(bad("0.135 1.115 0.345"), "RECT takes four numbers"));
    CHECK(mentions(bad("0.345 1.115 0.135 1.825"), "RECT has no area"));
}

TEST_CASE("lef reader: garbled and truncated files name the file and line", "[lef_reader]") {
    const std::string garbled = failure([] { amber::lef::read_lef(case_file("access_garbled.lef")); });
    CHECK(mentions(garbled, "access_garbled.lef:20:"));
    CHECK(mentions(garbled, "0.3x5"));

    const std::string truncated = failure([] { amber::lef::read_lef(case_file("access_truncated.lef")); });
    CHECK(mentions(truncated, "access_truncated.lef:23:"));
    CHECK(mentions(truncated, "PIN VDD"));
    CHECK(mentions(truncated, "END VDD is missing"));

    CHECK(mentions(failure([] { amber::lef::read_lef(case_file("access_absent.lef")); }), "does not exist"));
    CHECK(mentions(failure([] { amber::lef::read_lef(case_file("")); }), "not a regular file"));
    CHECK(mentions(parse_failure(""), "probe.lef:1: the file holds no LEF statement"));
}

TEST_CASE("lef reader: a missing END", "[lef_reader]") {
    // Each END of the macro's own blocks taken out in turn
    CHECK(mentions(parse_failure(with_macro(pin_a("    PORT\n      LAYER Metal1 ;\n        RECT 0.135 1.115 0.345 1.825 ;\n"))),
                   "END A does not close PORT of PIN A from line 12"));
    CHECK(mentions(parse_failure(with_macro("  PIN A\n    USE SIGNAL ;\n" + kPort)),
                   "END probe does not close PIN A from line 9, END A expected"));
    CHECK(mentions(parse_failure(amber::lef::header() + "MACRO probe\n  SIZE 0.960 BY 3.360 ;\nEND LIBRARY\n"),
                   "END LIBRARY does not close MACRO probe"));
    CHECK(mentions(parse_failure(amber::lef::header() + "MACRO probe\n  SIZE 0.960 BY 3.360 ;\nEND probe\n"),
                   "probe.lef:9: the file ends inside the library from line 1, whose END LIBRARY is missing"));
    CHECK(mentions(parse_failure("UNITS\n  DATABASE MICRONS 1000 ;\n"), "the file ends inside UNITS from line 1"));
}

TEST_CASE("lef reader: unknown and malformed statements", "[lef_reader]") {
    CHECK(mentions(parse_failure(with_macro(pin_a("    ANTENNAPARTIALMETALSIDEAREA 0.1\n" + kPort))),
                   "probe.lef:12: unknown statement ANTENNAPARTIALMETALSIDEAREA in PIN A"));
    CHECK(mentions(parse_failure(with_macro(pin_a("    MUSTJOIN B ;\n" + kPort))),
                   "probe.lef:12: unknown statement MUSTJOIN in PIN A"));
    CHECK(mentions(parse_failure(with_macro("  EEQ other ;\n")), "probe.lef:9: unknown statement EEQ in MACRO probe"));
    CHECK(mentions(parse_failure("MANUFACTURINGGRID 0.005 ;\n"), "probe.lef:1: unknown statement MANUFACTURINGGRID in the library"));
    CHECK(mentions(parse_failure(with_macro("  OBS\n    POLYGON 0 0 1 1 ;\n  END\n")),
                   "unknown statement POLYGON in OBS of MACRO probe"));
    CHECK(mentions(parse_failure(with_macro("  OBS\n    RECT 0 0 1 1 ;\n  END\n")), "RECT before any LAYER"));
    CHECK(mentions(parse_failure(with_macro("  CLASS CORE\n")), "probe.lef:9: CLASS statement does not end with ' ;'"));
    CHECK(mentions(parse_failure(with_macro("  CLASS CORE ; SITE x ;\n")), "more than one statement on the line"));
    CHECK(mentions(parse_failure(with_macro(pin_a("    DIRECTION SIDEWAYS ;\n" + kPort))), "DIRECTION INPUT, OUTPUT or INOUT"));
    CHECK(mentions(parse_failure(with_macro(pin_a("    USE CLOCK ;\n" + kPort))), "USE SIGNAL, POWER or GROUND"));
    CHECK(mentions(parse_failure(with_macro(pin_a(""))), "PIN A has no PORT"));
    CHECK(mentions(parse_failure(with_macro(pin_a(kPort) + pin_a(kPort))), "PIN A appears twice in MACRO probe"));
    CHECK(mentions(parse_failure(with_macro("  ORIGIN 0.480 0 ;\n")), "ORIGIN other than 0 0"));
    CHECK(mentions(parse_failure(amber::lef::header() + "MACRO probe\nEND probe\nEND LIBRARY\n"),
                   "probe.lef:7: MACRO probe has no SIZE"));
    CHECK(mentions(parse_failure(with_macro("") + "MACRO other\n"), "text after END LIBRARY"));
    CHECK(mentions(parse_failure("UNITS\n  DATABASE MICRONS 1k ;\nEND UNITS\nEND LIBRARY\n"), "bad number '1k'"));
}

TEST_CASE("lef reader: comments and blank lines are skipped", "[lef_reader]") {
    const auto macros = parse_lef("# a note\n\n" + with_macro(pin_a(kPort + "    # inside\n")), "probe.lef");
    REQUIRE(macros.size() == 1);
    CHECK(macros[0].pins[0].shapes.size() == 1);
}

TEST_CASE("lef reader: the statements of the kit's cell LEF", "[lef_reader]") {
    const Macro macro = amber::lef::read_macro(case_file("access_kit_form.lef"), "access_kit_form");
    CHECK(macro.site == "amber_a8t");
    CHECK(macro.width == 960);
    CHECK(macro.height == 3360);
    REQUIRE(macro.pins.size() == 3);
    CHECK(macro.pin("A")->shapes[0].box == Box(135, 1115, 345, 1825));
    CHECK(macro.pin("VDD")->use == PinUse::Power);
    CHECK(macro.pin("VSS")->shapes[0].box == Box(0, -150, 960, 150));

    // A '#' inside quotes is no comment
    const auto quoted = parse_lef(with_macro(pin_a("    NETEXPR \"A #0\" ;\n" + kPort)), "probe.lef");
    CHECK(quoted[0].pins[0].shapes.size() == 1);
    CHECK(parse_lef(with_macro(pin_a("    ANTENNAGATEAREA 2 ;\n" + kPort)), "probe.lef").size() == 1);
}

TEST_CASE("lef reader: the kit's own cell LEF", "[lef_reader]") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    const auto macros = amber::lef::read_lef(std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    CHECK(macros.size() == 84);
    const auto tielo = std::find_if(macros.begin(), macros.end(), [](const Macro& m) { return m.name == "sg13g2_tielo"; });
    REQUIRE(tielo != macros.end());
    CHECK(tielo->site == "CoreSite");
    CHECK(tielo->width == 1920);
    CHECK(tielo->height == 3780);
    REQUIRE(tielo->pin("L_LO") != nullptr);
    CHECK(tielo->pin("L_LO")->shapes.size() == 2);
    CHECK(tielo->pin("VSS")->use == PinUse::Ground);
}

TEST_CASE("lef reader: malformed statements of the kit's form", "[lef_reader]") {
    const auto in_pin = [](const std::string& line) { return parse_failure(with_macro(pin_a("    " + line + "\n" + kPort))); };
    CHECK(mentions(in_pin("NETEXPR VDD ;"), "probe.lef:12: NETEXPR takes one quoted string"));
    CHECK(mentions(in_pin("NETEXPR \"VDD VDD! ;"), "probe.lef:12: a quoted string is not closed on its line"));
    CHECK(mentions(in_pin("ANTENNAMODEL OXIDE5 ;"), "ANTENNAMODEL OXIDE1 to OXIDE4 expected"));
    CHECK(mentions(in_pin("ANTENNAGATEAREA 0.2x LAYER Metal1 ;"), "probe.lef:12: bad number '0.2x'"));
    CHECK(mentions(in_pin("ANTENNAGATEAREA -0.2 ;"), "bad number '-0.2'"));
    CHECK(mentions(in_pin("ANTENNAGATEAREA 0.2 Metal1 ;"), "ANTENNAGATEAREA VALUE [LAYER NAME] ; expected"));
    CHECK(mentions(in_pin("ANTENNAMAXAREACAR 1.2 ;"), "ANTENNAMAXAREACAR VALUE LAYER NAME ; expected"));
    CHECK(mentions(parse_failure(with_macro("  PROPERTY CatenaDesignType ;\n")), "PROPERTY takes names each with a value"));
    CHECK(mentions(parse_failure("PROPERTYDEFINITIONS\n  MACRO x TEXT ;\nEND PROPERTYDEFINITIONS\nEND LIBRARY\n"),
                   "probe.lef:2: MACRO NAME INTEGER, REAL or STRING ; expected"));
    CHECK(mentions(parse_failure("PROPERTYDEFINITIONS\n  ROW x STRING ;\nEND PROPERTYDEFINITIONS\nEND LIBRARY\n"),
                   "probe.lef:2: unknown object ROW in PROPERTYDEFINITIONS"));
    CHECK(mentions(parse_failure("SITE core\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\nEND LIBRARY\n"),
                   "probe.lef:4: END LIBRARY does not close SITE core from line 1, END core expected"));
    CHECK(mentions(parse_failure("SITE core\n  CLASS BLOCK ;\nEND core\nEND LIBRARY\n"), "CLASS CORE or PAD expected"));
    CHECK(mentions(parse_failure("SITE core\n  ROWPATTERN a N ;\nEND core\nEND LIBRARY\n"),
                   "probe.lef:2: unknown statement ROWPATTERN in SITE core"));
    CHECK(mentions(parse_failure("SITE core\n  SIZE 0.48 BY 0 ;\nEND core\nEND LIBRARY\n"), "SIZE must be positive"));
}
