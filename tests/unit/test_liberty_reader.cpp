#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>

#include "liberty/liberty_reader.h"

using amber::liberty::Group;
using amber::liberty::LibertyError;
using amber::liberty::parse;
using amber::testing::case_file;
using amber::testing::mentions;
using Catch::Approx;

namespace {

std::string failure_of(const std::string& text) {
    return amber::testing::message_of<LibertyError>([&] { parse(text, "probe.lib"); });
}

// A library with a template of three transitions by two loads, and one timing group of inv Y from A
// whose cell_rise body is given; the body starts on line 13
std::string with_table(const std::string& body) {
    return "library (probe) {\n"
           "  time_unit : \"1ns\";\n"
           "  lu_table_template (delay_3x2) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"0.01, 0.1, 1\");\n"
           "    index_2 (\"0.001, 0.01\");\n"
           "  }\n"
           "  cell (inv) {\n"
           "    pin (Y) {\n"
           "      timing () {\n"
           "        related_pin : \"A\";\n"
           "        cell_rise (delay_3x2) {\n" +
           body +
           "        }\n"
           "      }\n"
           "    }\n"
           "  }\n"
           "}\n";
}

std::string table_failure(const std::string& body) {
    return amber::testing::message_of<LibertyError>([&] {
        const Group library = parse(with_table(body), "probe.lib");
        amber::liberty::timing_arcs(library, "inv");
    });
}

}  // namespace

TEST_CASE("liberty reader: groups, simple and complex attributes, comments and continuations", "[liberty]") {
    const std::string text =
        "library (probe) {\n"
        "  time_unit : \"1ns\";\n"
        "  capacitive_load_unit (1,pf);\n"
        "  /* a comment\n"
        "     over two lines */\n"
        "  nom_voltage : 1.2; // a line comment\n"
        "  define (a, b, c)\n"
        "  cell (mutex) {\n"
        "    area : 25.8048;\n"
        "    statetable (\"R0 R1\", \"W0 W1\") {\n"
        "      table : \"L L : - - : L L, \\\n"
        "               H H : L L : H L\";\n"
        "    }\n"
        "    pin (G0) { direction : output; state_function : \"W0\"; }\n"
        "    pin (R0) { direction : input; }\n"
        "    values ( \\\n"
        "\"1, 2\", \\\n"
        "\"3, 4\" );\n"
        "  }\n"
        "}\n";
    const Group library = parse(text, "probe.lib");
    CHECK(library.type == "library");
    CHECK(library.name() == "probe");
    CHECK(library.at.text() == "probe.lib:1:1");
    REQUIRE(library.attribute("time_unit") != nullptr);
    CHECK(library.attribute("time_unit")->values.front().text == "1ns");
    CHECK(library.attribute("time_unit")->values.front().quoted);
    CHECK_FALSE(library.attribute("time_unit")->complex);
    CHECK(amber::liberty::time_unit(library) == "1ns");

    const auto* load = library.attribute("capacitive_load_unit");
    REQUIRE(load != nullptr);
    CHECK(load->complex);
    REQUIRE(load->values.size() == 2);
    CHECK(load->values[0].text == "1");
    CHECK(load->values[1].text == "pf");
    CHECK(library.attribute("nom_voltage")->values.front().text == "1.2");
    CHECK(library.attribute("define")->values.size() == 3);

    const Group* cell = library.child("cell", "mutex");
    REQUIRE(cell != nullptr);
    CHECK(cell->at.line == 8);
    CHECK(cell->children("pin").size() == 2);
    CHECK(library.child("cell", "other") == nullptr);
    const auto statetable = cell->children("statetable");
    REQUIRE(statetable.size() == 1);
    REQUIRE(statetable.front()->names.size() == 2);
    CHECK(statetable.front()->names[1].text == "W0 W1");
    const std::string table = statetable.front()->attribute("table")->values.front().text;
    CHECK(table == "L L : - - : L L,                H H : L L : H L");

    const auto* values = cell->attribute("values");
    REQUIRE(values != nullptr);
    REQUIRE(values->values.size() == 2);
    CHECK(values->values[1].text == "3, 4");
    CHECK(values->values[1].at.line == 18);
}

TEST_CASE("liberty reader: timing arcs and tables of the case file", "[liberty]") {
    const Group library = amber::liberty::read(case_file("liberty_typ.lib"));
    amber::liberty::check_tables(library);

    const auto inverter = amber::liberty::timing_arcs(library, "inv_x1");
    REQUIRE(inverter.size() == 1);
    CHECK(inverter[0].pin == "Y");
    CHECK(inverter[0].related_pin == "A");
    CHECK(inverter[0].timing_sense == "negative_unate");
    CHECK(inverter[0].timing_type == "combinational");
    REQUIRE(inverter[0].cell_rise.has_value());
    REQUIRE(inverter[0].cell_fall.has_value());
    const auto& rise = *inverter[0].cell_rise;
    CHECK(rise.template_name == "delay_7x7");
    CHECK(rise.variable_1 == "input_net_transition");
    REQUIRE(rise.index_1.size() == 7);
    REQUIRE(rise.index_2.size() == 7);
    CHECK(rise.index_1[1] == Approx(0.0966));
    CHECK(rise.index_2[1] == Approx(0.0234));
    REQUIRE(rise.values.size() == 7);
    CHECK(rise.values[0][0] == Approx(0.01901));
    CHECK(rise.values[1][1] == Approx(0.12275));
    CHECK(rise.values[6][6] == Approx(1.70775));
    CHECK(rise.values[1][2] == Approx(0.18359));
    CHECK(rise.values[2][1] == Approx(0.13900));

    const auto mutex = amber::liberty::timing_arcs(library, "mutex2_fc");
    REQUIRE(mutex.size() == 4);
    CHECK((mutex[0].pin + mutex[0].related_pin) == "G0R0");
    CHECK((mutex[1].pin + mutex[1].related_pin) == "G0R1");
    CHECK((mutex[2].pin + mutex[2].related_pin) == "G1R1");
    CHECK((mutex[3].pin + mutex[3].related_pin) == "G1R0");
    CHECK(mutex[1].timing_sense == "negative_unate");
    CHECK(mutex[1].cell_rise.has_value());
    CHECK_FALSE(mutex[1].cell_fall.has_value());

    CHECK(amber::liberty::timing_arcs(library, "tiehi").empty());
    CHECK(mentions(amber::testing::message_of<LibertyError>([&] { amber::liberty::timing_arcs(library, "fill1"); }),
                   "library amber_a8t_typ_1p20V_25C has no cell fill1"));

    // Power tables take their indices from the power template
    const Group* power = library.child("cell", "inv_x1")->child("pin", "Y")->children("internal_power").front();
    const auto rise_power = amber::liberty::read_table(library, *power->children("rise_power").front());
    CHECK(rise_power.index_1.size() == 7);
    CHECK(rise_power.values[6][6] == Approx(0.0063));
}

TEST_CASE("liberty reader: a related_pin of two pins gives an arc for each", "[liberty]") {
    const std::string body = "          values (\"1, 2\", \"3, 4\", \"5, 6\");\n";
    std::string text = with_table(body);
    text.replace(text.find("\"A\""), 3, "\"A B\"");
    const auto arcs = amber::liberty::timing_arcs(parse(text, "probe.lib"), "inv");
    REQUIRE(arcs.size() == 2);
    CHECK(arcs[0].related_pin == "A");
    CHECK(arcs[1].related_pin == "B");
    CHECK(arcs[1].cell_rise->values[2][1] == 6);
}

TEST_CASE("liberty reader: a garbled line names its position", "[liberty]") {
    CHECK(mentions(failure_of("library (probe) {\n  area 4.8;\n}\n"), "probe.lib:2:8: expected ':' or '(' after area, found '4.8'"));
    CHECK(mentions(failure_of("library (probe) {\n  area : ;\n}\n"), "probe.lib:2:10: expected a value after 'area :'"));
    CHECK(mentions(failure_of("library (probe) {\n  area : 4.8\n  cell (a) { }\n}\n"),
                   "probe.lib:3:3: expected ';' after the value of area, found 'cell'"));
    CHECK(mentions(failure_of("library (probe) {\n  index_1 (\"1\" \"2\");\n}\n"),
                   "probe.lib:2:16: expected ',' or ')' in the parentheses of index_1"));
    CHECK(mentions(failure_of("library (probe) {\n  ; area : 1;\n}\n"), "probe.lib:2:3: expected an attribute or group name"));
    CHECK(mentions(failure_of("library (probe) {\n  area : 1 \\ ;\n}\n"), "probe.lib:2:12: a backslash that does not end its line"));
    CHECK(mentions(failure_of("library probe {\n}\n"), "probe.lib:1:9: expected '(' after library, found 'probe'"));
    CHECK(mentions(failure_of(""), "probe.lib:1:1: the file holds no Liberty group"));
    CHECK(mentions(failure_of("/* only a comment */\n"), "probe.lib:2:1: the file holds no Liberty group"));
}

TEST_CASE("liberty reader: unbalanced braces", "[liberty]") {
    CHECK(mentions(failure_of("library (probe) {\n  cell (a) {\n    area : 1;\n}\n"),
                   "probe.lib:5:1: the file ends inside library (probe) from line 1: a '}' is missing"));
    CHECK(mentions(failure_of("library (probe) {\n  cell (a) {\n    pin (A) {\n"),
                   "probe.lib:4:1: the file ends inside pin (A) from line 3: a '}' is missing"));
    CHECK(mentions(failure_of("library (probe) {\n  cell (a) {\n  }\n  }\n}\n"), "probe.lib:5:1: '}' closes no group"));
    CHECK(mentions(failure_of("library (probe) {\n}\ncell (b) {\n}\n"), "probe.lib:3:1: text after the library group: 'cell'"));
    CHECK(mentions(failure_of("library (probe) \n  area : 1;\n}\n"), "probe.lib:2:3: expected '{' to open the library group"));
}

TEST_CASE("liberty reader: unterminated strings and comments", "[liberty]") {
    CHECK(mentions(failure_of("library (probe) {\n  time_unit : \"1ns;\n}\n"), "probe.lib:2:15: unterminated string"));
    CHECK(mentions(failure_of("library (probe) {\n  time_unit : \"1ns"), "probe.lib:2:15: unterminated string"));
    CHECK(mentions(failure_of("library (probe) {\n  /* open\n}\n"), "probe.lib:2:3: unterminated comment"));
    // A continued string is one string
    const Group library = parse("library (probe) {\n  note : \"a, \\\n b\";\n}\n", "probe.lib");
    CHECK(library.attribute("note")->values.front().text == "a,  b");
}

TEST_CASE("liberty reader: a table must fit its indices and hold numbers", "[liberty]") {
    const std::string good = "          values (\"1, 2\", \"3, 4\", \"5, 6\");\n";
    const auto arcs = amber::liberty::timing_arcs(parse(with_table(good), "probe.lib"), "inv");
    REQUIRE(arcs.size() == 1);
    CHECK(arcs[0].cell_rise->index_1.size() == 3);
    CHECK(arcs[0].cell_rise->values[2][0] == 5);
    CHECK_FALSE(arcs[0].cell_fall.has_value());
    CHECK(arcs[0].timing_type == "combinational");

    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, 4\");\n"),
                   "probe.lib:14:11: values of cell_rise (delay_3x2) hold 2 rows, and index_1 has 3 points"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, 4\", \"5, 6\", \"7, 8\");\n"),
                   "hold 4 rows, and index_1 has 3 points"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \\\n \"3, 4, 4.5\", \"5, 6\");\n"),
                   "probe.lib:15:2: row 2 of values of cell_rise (delay_3x2) holds 3 entries, and index_2 has 2 points"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3\", \"5, 6\");\n"), "row 2 of values"));
    CHECK(mentions(table_failure("          index_2 (\"0.001, 0.01, 0.1\");\n" + good),
                   "row 1 of values of cell_rise (delay_3x2) holds 2 entries, and index_2 has 3 points"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, x4\", \"5, 6\");\n"),
                   "probe.lib:14:27: 'x4' in row 2 of values of cell_rise (delay_3x2) is not a number"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, 4e\", \"5, 6\");\n"), "'4e' in row 2"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, nan\", \"5, 6\");\n"), "'nan' in row 2"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, 0x4\", \"5, 6\");\n"), "'0x4' in row 2"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, 1e999\", \"5, 6\");\n"), "'1e999' in row 2"));
    CHECK(mentions(table_failure("          values (\"1, 2\", \"3, 4,\", \"5, 6\");\n"), "an empty entry in row 2"));
    CHECK(mentions(table_failure("          index_1 (\"0.01, 0.1, 0.1\");\n" + good),
                   "probe.lib:14:11: index_1 of cell_rise (delay_3x2) does not rise at point 3"));
    CHECK(mentions(table_failure("          index_1 (\"0.01, 0.1, one\");\n" + good), "'one' in index_1"));
    CHECK(mentions(table_failure("          values : \"1\";\n"), "values must be written values (\"...\")"));
    CHECK(mentions(table_failure(""), "probe.lib:13:9: cell_rise (delay_3x2) has no values"));

    std::string other = with_table(good);
    other.replace(other.find("cell_rise (delay_3x2)"), 21, "cell_rise (delay_9x9)");
    CHECK(mentions(amber::testing::message_of<LibertyError>([&] {
                       amber::liberty::timing_arcs(parse(other, "probe.lib"), "inv");
                   }),
                   "probe.lib:13:9: cell_rise (delay_9x9) names a template that the library does not define"));
}

TEST_CASE("liberty reader: check_tables reads tables that no arc uses", "[liberty]") {
    std::string text = with_table("          values (\"1, 2\", \"3, 4\", \"5, 6\");\n");
    text.replace(text.find("      timing ()"), 0,
                 "      internal_power () {\n        rise_power (delay_3x2) {\n          values (\"1, 2\");\n        }\n      }\n");
    const Group library = parse(text, "probe.lib");
    CHECK(amber::liberty::timing_arcs(library, "inv").size() == 1);
    CHECK(mentions(amber::testing::message_of<LibertyError>([&] { amber::liberty::check_tables(library); }),
                   "probe.lib:13:11: values of rise_power (delay_3x2) hold 1 row, and index_1 has 3 points"));
}

TEST_CASE("liberty reader: a missing file and a missing time_unit", "[liberty]") {
    CHECK(mentions(amber::testing::message_of<LibertyError>([] { amber::liberty::read(case_file("liberty_absent.lib")); }),
                   "cannot read Liberty file"));
    CHECK(mentions(amber::testing::message_of<LibertyError>([] {
                       amber::liberty::time_unit(parse("library (probe) {\n}\n", "probe.lib"));
                   }),
                   "probe.lib:1:1: library probe has no time_unit"));
}
