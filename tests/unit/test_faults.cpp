#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <algorithm>
#include <string>

#include "cells/schematic.h"
#include "faults/faults.h"

using namespace amber::faults;
using amber::testing::case_file;
using amber::testing::mentions;

namespace {

std::string failure(const std::string& text) {
    return amber::testing::message_of<ModelError>([&] { Circuit(parse_model(text, "case.gates")); });
}

Circuit circuit_of(const std::string& text) { return Circuit(parse_model(text, "case.gates")); }

Circuit case_circuit(const std::string& name) { return Circuit(read_model(case_file("gates/" + name))); }

const FaultRow& row_of(const Circuit& circuit, const Table& table, const std::string& node, Value stuck) {
    for (const auto& row : table.rows) {
        const auto& segment = circuit.segments()[row.fault.segment];
        if ((segment.label.empty() ? segment.name : segment.label) == node && row.fault.stuck == stuck) return row;
    }
    FAIL("no row " << node << (stuck == Value::Zero ? " SA0" : " SA1"));
    return table.rows.front();
}

std::string cell_file(const std::string& cell, const std::string& extension) {
    return std::string(AMBER_SOURCE_DIR) + "/cells/" + cell + extension;
}

// The cell's committed model with one piece of its text replaced, checked against the cell's schematic
std::string mismatch(const std::string& cell, const std::string& from, const std::string& to) {
    const auto schematic = amber::cells::read_schematic(cell_file(cell, ".spice"));
    std::ifstream in(cell_file(cell, ".gates"));
    REQUIRE(in);
    std::stringstream whole;
    whole << in.rdbuf();
    auto text = whole.str();
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    return amber::testing::message_of<ModelError>([&] { Circuit(parse_model(text, cell + ".gates")).check_against(schematic); });
}

struct Mismatch {
    std::string from, to, says;
};

void check_mismatches(const std::string& cell, const std::vector<Mismatch>& cases) {
    for (const auto& [from, to, says] : cases) {
        INFO(from << " replaced by " << to);
        CHECK(mentions(mismatch(cell, from, to), says));
    }
}

const std::string kNand =
    "cell one_nand\n"
    "input A=0 B=0\n"
    "output Y\n"
    "nand U A B -> Y\n";

const std::string kMutex =
    "cell mutex\n"
    "input R0=0 R1=0\n"
    "output G0 G1\n"
    "nand U1 R0 R1N -> R0N\n"
    "nand U2 R1 R0N -> R1N\n"
    "filter MF0 gate=R0N source=R1N -> G0\n"
    "filter MF1 gate=R1N source=R0N -> G1\n";

}  // namespace

TEST_CASE("faults: a model that cannot be read fails naming its line", "[faults]") {
    CHECK(mentions(failure(kNand + "nand V A Q -> Z\n"), "case.gates:5: net Q is read but driven by nothing"));
    CHECK(mentions(failure(kNand + "nor V A B -> Y\n"), "case.gates:5: net Y has a second driver; line 4"));
    CHECK(mentions(failure(kNand + "xor V A B -> Z\n"), "case.gates:5: unknown component or statement 'xor'"));
    CHECK(mentions(failure("cell c\ninput A=0\ninverter I A -> Y\n"), "no output port"));
    CHECK(mentions(failure("cell c\ninput A=0\noutput Y Z\ninverter I A -> Y\n"), "case.gates:3: net Z is read but driven by nothing"));
    CHECK(mentions(failure(kNand + "nand V A B Z\n"), "case.gates:5: nand takes NAME INPUT... -> OUTPUT"));
    CHECK(mentions(failure(kNand + "filter F A B -> Z\n"), "case.gates:5: filter takes NAME gate=NET source=NET"));
    CHECK(mentions(failure("cell c\ninput A=2\noutput Y\ninverter I A -> Y\n"), "case.gates:2: input A has reset value '2'"));
    CHECK(mentions(failure("cell c\ninput A=0\noutput Y\ninverter I A -> Y\x01\n"), "case.gates:4: not text"));
    CHECK(mentions(failure(kNand + "label e Q>U\n"), "case.gates:5: label e names no segment Q>U"));
    CHECK(mentions(failure(kNand + "label B A\n"), "case.gates:5: label B is the name of another segment"));
    CHECK(mentions(failure(kNand + "label e A\nlabel e B\n"), "case.gates:6: label e is given twice"));
    CHECK(mentions(failure(kNand + "pullup P Y Q\n"), "case.gates:5: net Q is read but driven by nothing"));
    CHECK(mentions(failure(kNand + "inverter I A -> Z\n"), "case.gates:5: net Z is read by nothing"));
    CHECK(mentions(amber::testing::message_of<ModelError>([] { read_model(case_file("gates/absent.gates")); }),
                   "absent.gates: cannot be read"));
}

TEST_CASE("faults: a fan-out has a stem and a branch a reader", "[faults]") {
    const auto circuit = circuit_of(kMutex);
    std::vector<std::string> names;
    for (const auto& segment : circuit.segments()) names.push_back(segment.name);
    CHECK(names == std::vector<std::string>{"R0", "R1", "R0N", "R0N>U2", "R0N>MF0", "R0N>MF1", "R1N", "R1N>U1",
                                            "R1N>MF0", "R1N>MF1", "G0", "G1"});
}

TEST_CASE("faults: one NAND collapses to three faults", "[faults]") {
    // Six faults on A, B and Y; A SA0, B SA0 and Y SA1 are one class; Y SA0 dominates A SA1
    const auto table = analyse(circuit_of(kNand), 3);
    CHECK(table.faults == 6);
    CHECK(table.after_equivalence == 4);
    REQUIRE(table.rows.size() == 3);
    CHECK(table.rows[0].fault.segment == 0);
    CHECK(table.rows[0].fault.stuck == Value::Zero);
    CHECK(table.rows[0].class_members.size() == 3);
    CHECK(table.detected() == 3);
}

TEST_CASE("faults: one NOR collapses to three faults", "[faults]") {
    // A SA1, B SA1 and Y SA0 are one class; Y SA1 dominates A SA0 and B SA0
    const auto circuit = circuit_of("cell one_nor\ninput A=0 B=0\noutput Y\nnor U A B -> Y\n");
    const auto table = analyse(circuit, 3);
    CHECK(table.faults == 6);
    CHECK(table.after_equivalence == 4);
    REQUIRE(table.rows.size() == 3);
    const auto y = circuit.segment("Y");
    CHECK(std::none_of(table.rows.begin(), table.rows.end(),
                       [&](const FaultRow& row) { return row.fault.segment == y && row.fault.stuck == Value::One; }));
}

TEST_CASE("faults: a test of three steps is found and one of four is beyond the limit", "[faults]") {
    const auto circuit = case_circuit("depth.gates");
    const auto table = analyse(circuit, 3);
    const auto& y3 = row_of(circuit, table, "Y3", Value::Zero);
    CHECK(y3.detected);
    CHECK(y3.test == Sequence{0, 1, 0});
    const auto& y4 = row_of(circuit, table, "Y4", Value::Zero);
    CHECK_FALSE(y4.detected);
    CHECK(mentions(table_text(circuit, table), "none within 3 steps"));

    const auto longer = analyse(circuit, 4);
    const auto& found = row_of(circuit, longer, "Y4", Value::Zero);
    CHECK(found.detected);
    CHECK(found.test == Sequence{0, 1, 0, 0});
}

TEST_CASE("faults: the shortest test is chosen whichever input comes first", "[faults]") {
    // Y is B and not A: raising B alone shows Y stuck at 0, and raising A first needs three steps
    for (const char* name : {"order_ab.gates", "order_ba.gates"}) {
        INFO(name);
        const auto circuit = case_circuit(name);
        const auto table = analyse(circuit, 3);
        const auto found = std::find_if(table.rows.begin(), table.rows.end(), [&](const FaultRow& row) {
            return std::any_of(row.class_members.begin(), row.class_members.end(), [&](const Fault& fault) {
                return fault.segment == circuit.segment("Y") && fault.stuck == Value::Zero;
            });
        });
        REQUIRE(found != table.rows.end());
        REQUIRE(found->detected);
        REQUIRE(found->test.size() == 1);
        CHECK(circuit.model().inputs[found->test[0]] == "B");
        CHECK(analyse(circuit, 1).rows.size() == table.rows.size());
    }
}

TEST_CASE("faults: a race that leaves an output unknown is no detection", "[faults]") {
    const auto circuit = case_circuit("race.gates");
    const Fault stuck{circuit.segment("K"), Value::Zero};
    const auto good = circuit.run({0}, std::nullopt);
    const auto bad = circuit.run({0}, stuck);
    CHECK(good.outputs.back() == std::vector<Value>{Value::One, Value::Zero});
    CHECK(bad.outputs.back() == std::vector<Value>{Value::Unknown, Value::Unknown});
    const auto table = analyse(circuit, 3);
    CHECK_FALSE(row_of(circuit, table, "K", Value::Zero).detected);
}

TEST_CASE("faults: the paper's first figure leaves c and c' stuck at 1 undetectable", "[faults]") {
    const auto circuit = case_circuit("paper_fc.gates");
    const auto table = analyse(circuit, 3);
    CHECK(table.faults == 24);
    CHECK(table.rows.size() == 18);
    std::vector<std::string> missed;
    for (const auto& row : table.rows)
        if (!row.detected)
            missed.push_back(circuit.segments()[row.fault.segment].label + (row.fault.stuck == Value::One ? " SA1" : " SA0"));
    CHECK(missed == std::vector<std::string>{"c SA1", "c' SA1"});
    CHECK(mentions(coverage_line(table), "coverage paper_fc: 16 of 18 collapsed faults detected, 88.9 %"));
}

TEST_CASE("faults: a pulled-up net holds 1 while its enable is 0", "[faults]") {
    const auto circuit = case_circuit("paper_dft.gates");
    // M low from reset pulls X0 and X1 up, so both filters see their gate input high
    const auto seen = circuit.run({2}, std::nullopt);
    CHECK(seen.outputs.back() == std::vector<Value>{Value::Zero, Value::Zero});
    // With U5's output stuck at 0 the pull-up still lifts X0; with X0 itself stuck it cannot
    const auto raised = circuit.run({1, 2}, Fault{circuit.segment("U5>X0"), Value::Zero});
    CHECK(raised.outputs.back() == std::vector<Value>{Value::Zero, Value::Zero});
    const auto held = circuit.run({1, 2}, Fault{circuit.segment("X0"), Value::Zero});
    CHECK(held.outputs.back() == std::vector<Value>{Value::Zero, Value::One});
}

TEST_CASE("faults: a cell model must match its schematic", "[faults]") {
    const auto schematic = amber::cells::read_schematic(cell_file("mutex2_fc", ".spice"));
    const auto model = read_model(cell_file("mutex2_fc", ".gates"));
    CHECK_NOTHROW(Circuit(model).check_against(schematic));

    check_mismatches("mutex2_fc", {
        {"terminals R0N>MF1 XMP1.s", "terminals R0N>MF1 XMP1.d", "XMP1.d, which sits on N1, not R0N"},
        {"terminals R0N>MF0 XMP2.g XMN1.g", "terminals R0N>MF0 XMP2.g", "XMN1.g on R0N is named by no segment"},
        {"terminals R0N>MF0 XMP2.g XMN1.g", "terminals R0N>MF0 XMP2.g XMN9.g", "XMN9.g, which"},
        {"terminals R0N>MF1 XMP1.s\n", "", "branch R0N>MF1 names no device terminals"},
        {"output G0 G1", "output G0 G1 G2\ninverter I2 G1N -> G2", "port G2 is not a signal port"},
        {"output G0 G1", "output G0", "net G1 is read by nothing"},
    });

    auto text = amber::testing::schematic_text("mutex2_fc");
    text.replace(text.find("G0 G1 VDD VSS"), 13, "G0 G1 M VDD VSS");
    const auto with_m = amber::cells::parse_schematic(text, "mutex2_m.spice");
    CHECK(mentions(amber::testing::message_of<ModelError>([&] { Circuit(model).check_against(with_m); }),
                   "lacks port M of mutex2_m.spice"));
}

TEST_CASE("faults: a pulled-up net names its driver's, its pull-up's and its enable's terminals", "[faults]") {
    const auto schematic = amber::cells::read_schematic(cell_file("mutex2_dft", ".spice"));
    const Circuit circuit(read_model(cell_file("mutex2_dft", ".gates")));
    CHECK_NOTHROW(circuit.check_against(schematic));
    const auto table = analyse(circuit, 3);
    CHECK(mentions(table_text(circuit, table), "net X0, pulled up at XMP5.d\n"));

    // The enable's branch stands for MP5's gate and U5's M-gated pull-down together, and MN4 sits on R0N
    // beside U5's gates
    check_mismatches("mutex2_dft", {
        {"M>PU1 XMP5.g XU5NM.g", "M>PU1 XMP5.g", "XU5NM.g on M is named by no segment"},
        {"M>PU2 XMP6.g XU6NM.g", "M>PU2 XMP6.g XU6NM.g XU5NM.g", "XU5NM.g is named twice on M"},
        {"M>PU1 XMP5.g XU5NM.g", "M>PU1 XMP5.g XU5NM.d", "XU5NM.d, which sits on U5S, not M"},
        {"terminals PU1>X0 XMP5.d\n", "", "XMP5.d on X0 is named by no segment"},
        {"PU1>X0 XMP5.d", "U5>X0 XMP5.d", "terminals of U5>X0 are given twice"},
        {"PU1>X0 XMP5.d", "PU1>X0 XMP5.g", "XMP5.g, which sits on M, not X0"},
        {"PU1>X0 XMP5.d", "PU9>X0 XMP5.d", "terminals of PU9>X0, which is no segment, driver or pull-up"},
        {"PU1>X0 XMP5.d", "PU1>X0 XMP5", "'XMP5' is not DEVICE.d, .g, .s or .b"},
        {"XU5NR.g XMN4.g", "XU5NR.g", "XMN4.g on R0N is named by no segment"},
    });
}
