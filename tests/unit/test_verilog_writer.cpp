#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <string>
#include <vector>

#include "liberty/liberty_reader.h"
#include "verilog/verilog_writer.h"

using amber::liberty::LibertyError;
using amber::liberty::Table;
using amber::liberty::TimingArc;
using amber::testing::case_file;
using amber::testing::mentions;
using amber::verilog::VerilogError;

namespace {

// Entry i,j is 10 (i + 1) + (j + 1), so that each entry names its place
Table numbered(std::size_t transitions, std::size_t loads) {
    Table table;
    table.kind = "cell_rise";
    table.template_name = "delay";
    table.variable_1 = "input_net_transition";
    table.variable_2 = "total_output_net_capacitance";
    table.at = {"probe.lib", 7, 9};
    for (std::size_t i = 0; i < transitions; ++i) table.index_1.push_back(0.01 * static_cast<double>(i + 1));
    for (std::size_t j = 0; j < loads; ++j) table.index_2.push_back(0.001 * static_cast<double>(j + 1));
    for (std::size_t i = 0; i < transitions; ++i) {
        table.values.emplace_back();
        for (std::size_t j = 0; j < loads; ++j) table.values.back().push_back(10.0 * static_cast<double>(i + 1) + static_cast<double>(j + 1));
    }
    return table;
}

std::string delay_failure(const Table& table) {
    return amber::testing::message_of<LibertyError>([&] { amber::verilog::path_delay(table, "inv Y from A"); });
}

TimingArc arc(const std::string& sense, bool rise, bool fall) {
    TimingArc made;
    made.pin = "G0";
    made.related_pin = "R1";
    made.timing_sense = sense;
    made.timing_type = "combinational";
    made.at = {"probe.lib", 12, 7};
    if (rise) made.cell_rise = numbered(3, 3);
    if (fall) {
        made.cell_fall = numbered(3, 3);
        made.cell_fall->kind = "cell_fall";
        made.cell_fall->values[1][1] = 0.125;
    }
    return made;
}

std::string line_failure(const TimingArc& made) {
    return amber::testing::message_of<LibertyError>([&] { amber::verilog::specify_line(made, "mutex"); });
}

std::string model_failure(const std::string& text, const std::string& cell) {
    return amber::testing::message_of<VerilogError>([&] { amber::verilog::parse_model(text, "probe.v", cell); });
}

std::vector<amber::verilog::Model> committed_models() {
    std::vector<amber::verilog::Model> models;
    for (const std::string cell : {"inv_x1", "nand2_x1", "buf_x2", "tiehi", "tielo", "mutex2_fc"})
        models.push_back(amber::verilog::read_model(std::string(AMBER_SOURCE_DIR) + "/cells/" + cell + ".v", cell));
    return models;
}

}  // namespace

TEST_CASE("verilog: a path delay is the entry at the second transition and the second load", "[verilog]") {
    CHECK(amber::verilog::path_delay(numbered(7, 7), "inv Y from A") == 22);
    CHECK(amber::verilog::path_delay(numbered(2, 2), "inv Y from A") == 22);
    CHECK(amber::verilog::path_delay(numbered(2, 5), "inv Y from A") == 22);
    CHECK(amber::verilog::path_delay(numbered(5, 2), "inv Y from A") == 22);

    // A template with the load first still gives the second point of each
    Table swapped = numbered(3, 4);
    std::swap(swapped.variable_1, swapped.variable_2);
    CHECK(amber::verilog::path_delay(swapped, "inv Y from A") == 22);
}

TEST_CASE("verilog: a table without a second point, of other variables or with no positive entry fails", "[verilog]") {
    CHECK(mentions(delay_failure(numbered(1, 7)),
                   "probe.lib:7:9: cell_rise of inv Y from A has 1 by 7 points, and the path delay is taken at index_1[1], index_2[1]"));
    CHECK(mentions(delay_failure(numbered(7, 1)), "has 7 by 1 points"));

    Table other = numbered(3, 3);
    other.variable_1 = "related_pin_transition";
    CHECK(mentions(delay_failure(other), "is not a table over input_net_transition and total_output_net_capacitance"));
    Table both_loads = numbered(3, 3);
    both_loads.variable_1 = both_loads.variable_2;
    CHECK(mentions(delay_failure(both_loads), "is not a table over"));

    Table zero = numbered(3, 3);
    zero.values[1][1] = 0;
    CHECK(mentions(delay_failure(zero), "cell_rise of inv Y from A is 0 at index_1[1], index_2[1], and a path delay must be positive"));
    Table negative = numbered(3, 3);
    negative.values[1][1] = -0.01;
    CHECK(mentions(delay_failure(negative), "is -0.01 at index_1[1]"));
    // Only the chosen entry is judged
    Table corner = numbered(3, 3);
    corner.values[0][0] = 0;
    CHECK(amber::verilog::path_delay(corner, "inv Y from A") == 22);
}

TEST_CASE("verilog: numbers are written as they read back", "[verilog]") {
    CHECK(amber::verilog::number_text(0.12275) == "0.12275");
    CHECK(amber::verilog::number_text(22) == "22");
    CHECK(amber::verilog::number_text(0.1 + 0.2) == "0.30000000000000004");
}

TEST_CASE("verilog: the path of each kind of arc", "[verilog]") {
    CHECK(amber::verilog::specify_line(arc("negative_unate", true, true), "mutex") == "(R1 => G0) = (22, 0.125);");
    CHECK(amber::verilog::specify_line(arc("non_unate", true, true), "mutex") == "(R1 => G0) = (22, 0.125);");
    CHECK(amber::verilog::specify_line(arc("negative_unate", true, false), "mutex") == "(negedge R1 => (G0 : 1'b1)) = 22;");
    CHECK(amber::verilog::specify_line(arc("positive_unate", true, false), "mutex") == "(posedge R1 => (G0 : 1'b1)) = 22;");
    CHECK(amber::verilog::specify_line(arc("negative_unate", false, true), "mutex") == "(posedge R1 => (G0 : 1'b0)) = 0.125;");
    CHECK(amber::verilog::specify_line(arc("positive_unate", false, true), "mutex") == "(negedge R1 => (G0 : 1'b0)) = 0.125;");

    CHECK(mentions(line_failure(arc("non_unate", true, false)),
                   "probe.lib:12:7: mutex G0 from R1 has only cell_rise and timing_sense 'non_unate', so no input edge can be named"));
    CHECK(mentions(line_failure(arc("", false, true)), "has only cell_fall and timing_sense ''"));
    CHECK(mentions(line_failure(arc("negative_unate", false, false)), "mutex G0 from R1 has neither cell_rise nor cell_fall"));
    TimingArc setup = arc("non_unate", true, true);
    setup.timing_type = "setup_rising";
    CHECK(mentions(line_failure(setup), "timing_type setup_rising of mutex G0 from R1 has no Verilog path here"));
}

TEST_CASE("verilog: the specify block", "[verilog]") {
    CHECK(amber::verilog::specify_block({}, "tiehi").empty());
    const std::string block = amber::verilog::specify_block({arc("negative_unate", true, true)}, "mutex");
    CHECK(block == "  specify\n    (R1 => G0) = (22, 0.125);\n  endspecify\n");

    TimingArc second = arc("negative_unate", true, true);
    second.pin = "G1";
    CHECK(amber::verilog::specify_block({arc("negative_unate", true, true), second}, "mutex").find("(R1 => G1)") != std::string::npos);
}

TEST_CASE("verilog: a second timing group of the same two pins fails", "[verilog]") {
    CHECK(mentions(amber::testing::message_of<LibertyError>([] {
                       amber::verilog::specify_block({arc("negative_unate", true, true), arc("negative_unate", true, false)}, "mutex");
                   }),
                   "a second timing group of mutex G0 from R1"));
}

TEST_CASE("verilog: timescale from the time unit", "[verilog]") {
    CHECK(amber::verilog::timescale("1ns") == "`timescale 1ns/1ps");
    CHECK(amber::verilog::timescale("100ps") == "`timescale 100ps/1fs");
    CHECK(mentions(amber::testing::message_of<VerilogError>([] { amber::verilog::timescale("1us"); }),
                   "time_unit \"1us\" is not one of 1, 10 or 100 ns or ps"));
}

TEST_CASE("verilog: the hand-written model and where its paths go", "[verilog]") {
    const std::string text = "// one module per file\n/* module other (X); */\nmodule inv (A, Y);\n  input A;\n  output Y;\n"
                             "  assign Y = ~A;\nendmodule\n";
    const auto model = amber::verilog::parse_model(text, "probe.v", "inv");
    CHECK(model.ports == std::vector<std::string>{"A", "Y"});
    CHECK(amber::verilog::with_specify(model, "  specify\n  endspecify\n") ==
          "// one module per file\n/* module other (X); */\nmodule inv (A, Y);\n  input A;\n  output Y;\n"
          "  assign Y = ~A;\n  specify\n  endspecify\nendmodule\n");

    const auto ansi = amber::verilog::parse_model("module inv (input A, output Y); assign Y = ~A; endmodule", "probe.v", "inv");
    CHECK(ansi.ports == std::vector<std::string>{"A", "Y"});
    CHECK(amber::verilog::with_specify(ansi, "  specify\n  endspecify\n") ==
          "module inv (input A, output Y); assign Y = ~A; \n  specify\n  endspecify\nendmodule\n");
    CHECK(amber::verilog::with_specify(ansi, "") == "module inv (input A, output Y); assign Y = ~A; endmodule\n");

    CHECK(mentions(model_failure(text, "inv_x1"), "probe.v:3: the module is not named inv_x1"));
    CHECK(mentions(model_failure(text + "module inv2 (A);\nendmodule\n", "inv"), "probe.v:8: a second module"));
    CHECK(mentions(model_failure("// nothing\n", "inv"), "no module ... endmodule of inv"));
    CHECK(mentions(model_failure("module inv (A, Y);\n  specify\n  endspecify\nendmodule\n", "inv"),
                   "probe.v:2: the model has a specify block already"));
    CHECK(mentions(model_failure("module inv;\nendmodule\n", "inv"), "module inv has no port list"));
    CHECK(mentions(model_failure("module inv (A, Y;\nendmodule\n", "inv"), "the port list of inv is not closed"));
    CHECK(mentions(model_failure("module inv (A, , Y);\nendmodule\n", "inv"), "is not a list of names"));
    CHECK(mentions(amber::testing::message_of<VerilogError>([] { amber::verilog::read_model(case_file("absent.v"), "inv"); }),
                   "cannot read the model of inv"));
}

TEST_CASE("verilog: the library file from the case Liberty and the committed models", "[verilog]") {
    const auto library = amber::liberty::read(case_file("liberty_typ.lib"));
    const std::string text = amber::verilog::library_text(library, committed_models(), "// first line");
    CHECK(text.rfind("// first line\n`timescale 1ns/1ps\n\nmodule inv_x1 (A, Y);\n", 0) == 0);
    CHECK(mentions(text, "    (A => Y) = (0.12275, 0.08666);\n  endspecify\nendmodule\n"));
    CHECK(mentions(text, "    (A => Y) = (0.12465, 0.09296);\n    (B => Y) = (0.12535, 0.09216);\n"));
    CHECK(mentions(text, "  assign X = A;\n  specify\n    (A => X) = (0.11076, 0.11158);\n  endspecify\nendmodule\n"));
    CHECK(mentions(text, "  assign L_HI = 1'b1;\nendmodule\n"));
    CHECK(mentions(text, "    (R0 => G0) = (0.15285, 0.10596);\n"
                         "    (negedge R1 => (G0 : 1'b1)) = 0.14696;\n"
                         "    (R1 => G1) = (0.15345, 0.10636);\n"
                         "    (negedge R0 => (G1 : 1'b1)) = 0.14786;\n"
                         "  endspecify\nendmodule\n"));
    CHECK(mentions(text, "`define AMBER_MUTEX_WINNER 0"));

    auto renamed = committed_models();
    renamed[0] = amber::verilog::parse_model("module inv_x1 (I, ZN);\nendmodule\n", "probe.v", "inv_x1");
    CHECK(mentions(amber::testing::message_of<VerilogError>([&] { amber::verilog::library_text(library, renamed, "//"); }),
                   "inv_x1 Y from A names Y, which is not a port of the model in probe.v"));
}

TEST_CASE("verilog: the testable MUTEX's model takes plain paths from M", "[verilog]") {
    const auto library = amber::liberty::read(case_file("liberty_typ.lib"));
    const auto model = amber::verilog::read_model(std::string(AMBER_SOURCE_DIR) + "/cells/mutex2_dft.v", "mutex2_dft");
    CHECK(model.ports == std::vector<std::string>{"R0", "R1", "M", "G0", "G1"});
    const std::string text = amber::verilog::library_text(library, {model}, "// first line");
    CHECK(mentions(text, "  assign G1 = W1 & M;\n"));
    CHECK(mentions(text, "  specify\n"
                         "    (R0 => G0) = (0.18626, 0.12275);\n"
                         "    (negedge R1 => (G0 : 1'b1)) = 0.20097;\n"
                         "    (M => G0) = (0.1741, 0.08612);\n"
                         "    (R1 => G1) = (0.18666, 0.12315);\n"
                         "    (negedge R0 => (G1 : 1'b1)) = 0.20137;\n"
                         "    (M => G1) = (0.1745, 0.08652);\n"
                         "  endspecify\nendmodule\n"));
}
