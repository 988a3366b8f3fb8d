#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "support.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/logic.h"
#include "liberty/liberty_writer.h"
#include "spice/session.h"

using namespace amber;
using namespace amber::characterise;
using amber::testing::mentions;
using amber::testing::message_of;

namespace {

Plan small_plan(const std::string& cell) {
    Plan plan;
    plan.corner = corner("typ_1p20V_25C");
    plan.grid = {{20e-12}, {1e-15}};
    plan.cells = {cell};
    return plan;
}

// A library at the typical corner on small_plan's grid, with no areas yet
liberty::LibraryInfo small_library() {
    liberty::LibraryInfo info;
    info.name = "amber_a8t_typ_1p20V_25C";
    info.origin = "a test";
    info.corner = corner("typ_1p20V_25C");
    info.grid = {{20e-12}, {1e-15}};
    return info;
}

// Log lines for inv_x1 on a one-point grid, as the session deck echoes them
std::string inv_log(const std::string& rise_delay = "2.5E-11", const std::string& rise_end = "1.19") {
    return "@m cell=inv_x1 state=0 i_vdd=-2.0E-11 i_early=-2.01E-11 v_y=1.2 i_a=0\n"
           "@m cell=inv_x1 state=1 i_vdd=-4.0E-11 i_early=-4.0E-11 v_y=0.0 i_a=-1.0E-12\n"
           "@m cell=inv_x1 event=0 slew=0 load=0 d0=2.0E-11 t0=3.0E-11 a0=1.2 b0=0.001 q_vdd=-1.0E-16 q_in=-3.0E-15\n"
           "@m cell=inv_x1 event=1 slew=0 load=0 d0=" + rise_delay + " t0=3.5E-11 a0=0.0 b0=" + rise_end +
           " q_vdd=-3.0E-15 q_in=3.1E-15\n";
}

EventResult event_with(const Event& event, double delay, double transition, double energy) {
    EventResult result;
    result.event = &event;
    EventPoint point;
    point.outputs.assign(event.outputs.size(), Measured{delay, transition, 1.2});
    point.energy = energy;
    result.points = {{point}};
    return result;
}

}  // namespace

TEST_CASE("Liberty functions evaluate as written") {
    const auto nand = Function::parse("!(A&B)");
    CHECK(nand({{"A", false}, {"B", true}}));
    CHECK_FALSE(nand({{"A", true}, {"B", true}}));
    const auto postfix = Function::parse("(A B)' + C");
    CHECK(postfix({{"A", true}, {"B", false}, {"C", false}}));
    CHECK_FALSE(postfix({{"A", true}, {"B", true}, {"C", false}}));
    CHECK(Function::parse("1")({}));
    CHECK(Function::parse("A^B")({{"A", true}, {"B", false}}));
}

TEST_CASE("A garbled function or a missing level fails") {
    CHECK(mentions(message_of<std::runtime_error>([] { Function::parse("A&"); }), "ends early"));
    CHECK(mentions(message_of<std::runtime_error>([] { Function::parse("(A|B"); }), "missing )"));
    CHECK(mentions(message_of<std::runtime_error>([] { Function::parse("A&#"); }), "unexpected"));
    CHECK(mentions(message_of<std::runtime_error>([] { Function::parse("A#B"); }), "trailing text"));
    CHECK(mentions(message_of<std::runtime_error>([] { Function::parse("A&B")({{"A", true}}); }), "no level for B"));
}

TEST_CASE("No event or cell name holds a comma, since events.csv is plain comma-separated") {
    for (const auto& name : library_cells()) {
        const auto& spec = cell_spec(name);
        CHECK(spec.name.find(',') == std::string::npos);
        for (const auto& event : spec.events) {
            INFO(name << ": " << event.name);
            CHECK(event.name.find(',') == std::string::npos);
        }
    }
}

TEST_CASE("A NAND's events are the sensitised input changes") {
    const auto& spec = cell_spec("nand2_x1");
    REQUIRE(spec.events.size() == 4);
    CHECK(spec.states.size() == 4);
    for (const auto& event : spec.events) {
        REQUIRE(event.outputs.size() == 1);
        CHECK(event.outputs[0].edge == (event.edge.level ? Edge::fall : Edge::rise));
        const auto& other = event.edge.pin == "A" ? "B" : "A";
        CHECK(event.setup.start.at(other));
    }
    CHECK(liberty::timing_sense(spec, "Y", "A") == "negative_unate");
}

TEST_CASE("A buffer's events follow its input") {
    const auto& spec = cell_spec("buf_x2");
    REQUIRE(spec.events.size() == 2);
    CHECK(spec.states.size() == 2);
    for (const auto& event : spec.events) {
        REQUIRE(event.outputs.size() == 1);
        CHECK(event.outputs[0].pin == "X");
        CHECK(event.outputs[0].edge == (event.edge.level ? Edge::rise : Edge::fall));
    }
    CHECK(liberty::timing_sense(spec, "X", "A") == "positive_unate");
}

TEST_CASE("The MUTEX's arcs include the hand-over in both directions") {
    const auto& spec = cell_spec("mutex2_fc");
    CHECK(spec.events.size() == 6);
    CHECK(spec.states.size() == 5);
    int handovers = 0;
    for (const auto& event : spec.events)
        if (event.outputs.size() == 2) {
            ++handovers;
            CHECK_FALSE(event.edge.level);
            CHECK(event.outputs[0].edge == Edge::fall);
            CHECK(event.outputs[1].edge == Edge::rise);
            CHECK(event.setup.steps.size() == 2);
        }
    CHECK(handovers == 2);
    CHECK(liberty::timing_sense(spec, "G0", "R0") == "positive_unate");
    CHECK(liberty::timing_sense(spec, "G1", "R0") == "negative_unate");
}

TEST_CASE("An unknown corner or cell is refused") {
    CHECK(mentions(message_of<std::runtime_error>([] { corner("nokit"); }), "no corner nokit"));
    CHECK(mentions(message_of<std::runtime_error>([] { cell_spec("nokit_inv"); }), "nokit_inv"));
}

TEST_CASE("The session log gives energies less standing current and the load's charge") {
    const auto plan = small_plan("inv_x1");
    const auto cells = read_session(plan, inv_log());
    REQUIRE(cells.size() == 1);
    const auto& cell = cells[0];
    CHECK_THAT(cell.state("!A").supply_current, Catch::Matchers::WithinRel(2.0e-11, 1e-9));
    // A high also draws the input source's gate current
    CHECK_THAT(cell.state("A").power, Catch::Matchers::WithinRel(1.2 * 4.1e-11, 1e-9));
    const auto& rise = cell.events[1];
    REQUIRE(rise.event->outputs[0].edge == Edge::rise);
    const auto& point = rise.points[0][0];
    const double window = point.window;
    const double expected = 1.2 * (3.0e-15 - 2.0e-11 * window - 1e-15 * 1.19);
    CHECK_THAT(point.energy, Catch::Matchers::WithinRel(expected, 1e-9));
    CHECK_THAT(point.input_charge, Catch::Matchers::WithinRel(3.1e-15, 1e-9));
}

TEST_CASE("The mean leakage is VDD times the supply current, while Liberty's counts every source") {
    auto plan = small_plan("inv_x1");
    const auto cells = read_session(plan, inv_log());
    REQUIRE(cells.size() == 1);
    const auto& cell = cells[0];
    CHECK_THAT(cell.state("A").supply_power, Catch::Matchers::WithinRel(1.2 * 4.0e-11, 1e-9));
    const auto summary = summarise(cell, 0, 0);
    CHECK(summary.states == 2);
    CHECK_THAT(summary.supply_leakage, Catch::Matchers::WithinRel(1.2 * 3.0e-11, 1e-9));

    auto info = small_library();
    info.areas["inv_x1"] = 4.8384;
    const auto text = liberty::write_library(info, cells);
    CHECK(mentions(text, "cell_leakage_power : 36.6;"));
    CHECK(mentions(text, "when : \"A\";\n      value : 49.2;"));
    CHECK(mentions(text, "when : \"!A\";\n      value : 24;"));
}

TEST_CASE("A failed or garbled measurement names the cell, event and point") {
    const auto plan = small_plan("inv_x1");
    const auto failed = message_of<std::runtime_error>([&] { read_session(plan, inv_log("")); });
    CHECK(mentions(failed, "inv_x1 A fall at"));
    CHECK(mentions(failed, "slew 0, load 0"));
    CHECK(mentions(failed, "d0 failed"));
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, inv_log("2.5E-1x")); }), "unparsed"));
    CHECK(mentions(message_of<std::runtime_error>([] { spice::records("@m cell=inv_x1 d0\n"); }), "garbled field"));
    CHECK(mentions(message_of<std::runtime_error>([] { spice::records("@m d0=1 d0=2\n"); }), "given twice"));
}

TEST_CASE("A missing record or an unsettled output fails") {
    const auto plan = small_plan("inv_x1");
    auto log = inv_log();
    log = log.substr(0, log.rfind("@m"));
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, log); }), "no measurement in the log"));
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, inv_log("2.5E-11", "1.1")); }),
                   "not settled"));
}

TEST_CASE("A static state whose current still moves fails") {
    const auto plan = small_plan("inv_x1");
    auto log = inv_log();
    const auto at = log.find("i_early=-2.01E-11");
    REQUIRE(at != std::string::npos);
    // 1 % of 20 pA plus the 0.1 pA floor is 0.3 pA: 20.29 pA passes and 20.31 pA fails
    CHECK_NOTHROW(read_session(plan, log.replace(at, 17, "i_early=-2.029E-11")));
    log = inv_log();
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, log.replace(at, 17, "i_early=-2.031E-11")); }),
                   "inv_x1 static state !A: supply current not settled"));
}

TEST_CASE("The table holds the slowest side state, in either order") {
    const auto& spec = cell_spec("mutex2_fc");
    const Event* alone = nullptr;
    const Event* handed = nullptr;
    for (const auto& event : spec.events)
        if (event.edge.pin == "R0" && !event.edge.level) (event.outputs.size() == 1 ? alone : handed) = &event;
    REQUIRE(alone);
    REQUIRE(handed);
    for (const bool swapped : {false, true}) {
        CellResult cell;
        cell.spec = &spec;
        auto slow = event_with(*handed, 300e-12, 40e-12, 30e-15);
        auto fast = event_with(*alone, 200e-12, 90e-12, 10e-15);
        if (swapped)
            cell.events = {slow, fast};
        else
            cell.events = {fast, slow};
        const auto tables = arc_tables(cell);
        const ArcTables* fall = nullptr;
        for (const auto& arc : tables)
            if (arc.output == "G0" && arc.related == "R0" && arc.edge == Edge::fall) fall = &arc;
        REQUIRE(fall);
        CHECK(fall->delay[0][0] == 300e-12);
        CHECK(fall->transition[0][0] == 40e-12);
        CHECK(fall->chosen[0][0] == handed->name);
        // The hand-over moves two grants, so each carries half of its energy
        CHECK_THAT(fall->energy[0][0], Catch::Matchers::WithinRel(15e-15, 1e-9));
    }
}

TEST_CASE("The plan is checked before the session") {
    auto plan = small_plan("inv_x1");
    plan.cells = {"inv_x1", "nand2_x1", "buf_x2", "tiehi", "tielo", "mutex2_fc", "tap", "fill1"};
    plan.netlists = std::string(AMBER_SOURCE_DIR) + "/cells";
    check_plan(plan);

    const auto refusal = [&](std::vector<std::string> cells) {
        plan.cells = std::move(cells);
        return message_of<std::runtime_error>([&] { check_plan(plan); });
    };
    CHECK(mentions(refusal({"inv_x1", "nokit_inv"}), "no characterisation entry for cell nokit_inv"));
    CHECK(mentions(refusal({"inv_x1", "tielo", "inv_x1"}), "cell inv_x1 is named twice"));
    CHECK(mentions(refusal({"kit_mutex2"}), "cells/sg13g2_nand2_1.spice does not exist"));
    plan.netlists = std::string(AMBER_SOURCE_DIR) + "/tests/cases";
    CHECK(mentions(refusal({"inv_x1"}), "cases/inv_x1.spice does not exist"));
    CHECK(spec_ports(cell_spec("mutex2_fc")) == std::vector<std::string>{"R0", "R1", "G0", "G1", "VDD", "VSS"});
}

TEST_CASE("The Liberty writer gives the MUTEX its statetable and refuses a cell without area") {
    const auto& spec = cell_spec("tiehi");
    CellResult cell;
    cell.spec = &spec;
    cell.states = {{"", 1e-11, 1.2e-11, 1.2e-11}};
    auto info = small_library();
    CHECK(mentions(message_of<std::runtime_error>([&] { liberty::write_library(info, {cell}); }), "no area for tiehi"));
    info.areas["tiehi"] = 3.2;
    const auto text = liberty::write_library(info, {cell});
    CHECK(mentions(text, "function : \"1\";"));
    CHECK(mentions(text, "cell_leakage_power : 12;"));

    const auto& mutex = cell_spec("mutex2_fc");
    CHECK(mutex.table_rows.size() == 6);
    CHECK(mutex.state_functions.at("G1") == "W1");
}

TEST_CASE("A timed output's largest load is its max_capacitance, and a tie output has none") {
    auto plan = small_plan("inv_x1");
    plan.grid = {{20e-12}, {1e-15}};
    const auto cells = read_session(plan, inv_log());
    auto info = small_library();
    info.areas["inv_x1"] = 4.8384;
    const auto timed = liberty::write_library(info, cells);
    CHECK(mentions(timed, "direction : output;\n      function : \"!A\";\n      max_capacitance : 0.001;"));

    const auto& spec = cell_spec("tiehi");
    CellResult tie;
    tie.spec = &spec;
    tie.states = {{"", 1e-11, 1.2e-11, 1.2e-11}};
    info.areas["tiehi"] = 4.8384;
    CHECK_FALSE(mentions(liberty::write_library(info, {tie}), "max_capacitance"));
}

namespace {

std::size_t event_index(const CellSpec& spec, const std::string& name) {
    for (std::size_t e = 0; e < spec.events.size(); ++e)
        if (spec.events[e].name == name) return e;
    FAIL("no event " << name);
    return 0;
}

// A grant's level in a static state of mutex2_dft: high where its request holds it in normal mode, 0.026 V in test
// mode and 0 V otherwise
std::string grant_level(const std::string& when, const std::string& grant) {
    std::vector<std::string> terms;
    for (std::size_t start = 0, end = 0; end != std::string::npos; start = end + 1) {
        end = when.find('&', start);
        terms.push_back(when.substr(start, end == std::string::npos ? end : end - start));
    }
    const auto has = [&](const std::string& term) { return std::count(terms.begin(), terms.end(), term) > 0; };
    if (has("!M")) return "0.026";
    const bool first = grant == "G0";
    const bool alone = has(first ? "R0" : "R1") && has(first ? "!R1" : "!R0");
    return alone || has(grant) ? "1.2" : "0.0";
}

// Log lines for mutex2_dft on a one-point grid: each normal-mode state draws 300 pA plus 10 pA for each state
// before it, each test-mode state 90 uA plus 1 uA for each, and every output starts at its start state's level and
// ends at its rail
std::string dft_log() {
    const auto& spec = cell_spec("mutex2_dft");
    std::string log;
    for (std::size_t s = 0; s < spec.states.size(); ++s) {
        const double current = spec.states[s].test_mode ? 90e-6 + 1e-6 * static_cast<double>(s)
                                                        : 300e-12 + 10e-12 * static_cast<double>(s);
        const auto text = spice::seconds(-current);
        const auto& when = spec.states[s].when;
        log += "@m cell=mutex2_dft state=" + std::to_string(s) + " i_vdd=" + text + " i_early=" + text + " v_g0=" +
               grant_level(when, "G0") + " v_g1=" + grant_level(when, "G1") + " i_r0=0 i_r1=0 i_m=0\n";
    }
    for (std::size_t e = 0; e < spec.events.size(); ++e) {
        log += "@m cell=mutex2_dft event=" + std::to_string(e) + " slew=0 load=0";
        const auto& event = spec.events[e];
        for (std::size_t o = 0; o < event.outputs.size(); ++o) {
            const auto k = std::to_string(o);
            const bool rise = event.outputs[o].edge == Edge::rise;
            log += " d" + k + "=1.5E-10 t" + k + "=9.0E-11 a" + k + "=" +
                   grant_level(event.start_state, event.outputs[o].pin) + " b" + k + "=" + (rise ? "1.2" : "0.001");
        }
        log += " q_vdd=-4.0E-15 q_in=2.0E-15\n";
    }
    return log;
}

// The log with one field of one event's line replaced
std::string dft_log_with(const std::string& event, const std::string& field, const std::string& value) {
    auto log = dft_log();
    const auto line = log.find("@m cell=mutex2_dft event=" + std::to_string(event_index(cell_spec("mutex2_dft"), event)) +
                               " ");
    const auto at = log.find(" " + field + "=", line);
    const auto end = log.find(' ', at + 1);
    return log.replace(at + 1, end - at - 1, field + "=" + value);
}

}  // namespace

TEST_CASE("The testable MUTEX adds M to mutex2_fc's arcs and keeps its latch as the state", "[dft]") {
    const auto& spec = cell_spec("mutex2_dft");
    const auto& plain = cell_spec("mutex2_fc");
    CHECK(spec.inputs == std::vector<std::string>{"R0", "R1", "M"});
    CHECK(spec.table_inputs == std::vector<std::string>{"R0", "R1"});
    CHECK(spec.table_rows == plain.table_rows);
    CHECK(spec.state_nodes == plain.state_nodes);
    CHECK(spec.state_functions.at("G0") == "W0&M");
    CHECK(spec.state_functions.at("G1") == "W1&M");
    CHECK(spec_ports(spec) == std::vector<std::string>{"R0", "R1", "M", "G0", "G1", "VDD", "VSS"});

    // mutex2_fc's events with M held high, then M falling and rising under each grant, alone and with a waiting request
    REQUIRE(spec.events.size() == 14);
    for (const auto& event : plain.events) {
        const auto& same = spec.events[event_index(spec, event.name)];
        CHECK(same.setup.steps.size() == event.setup.steps.size());
        CHECK(same.setup.start.at("M"));
        CHECK(same.end_state == event.end_state + "&M");
    }
    const auto& lowered = spec.events[event_index(spec, "M fall (R1 granted with R0 waiting)")];
    CHECK(lowered.setup.steps.size() == 2);
    CHECK(lowered.setup.steps[0].pin == "R1");
    CHECK(lowered.outputs.size() == 1);
    CHECK(lowered.outputs[0].pin == "G1");
    CHECK(lowered.outputs[0].edge == Edge::fall);
    CHECK(lowered.end_state == "R0&R1&!M&!W0&W1");
    const auto& raised = spec.events[event_index(spec, "M rise (R0 granted with R1 low)")];
    REQUIRE(raised.setup.steps.size() == 2);
    CHECK(raised.setup.steps[1].pin == "M");
    CHECK_FALSE(raised.setup.steps[1].level);
    CHECK(raised.outputs[0].pin == "G0");
    CHECK(raised.outputs[0].edge == Edge::rise);
    CHECK(raised.end_state == "R0&!R1&M");
    CHECK(liberty::timing_sense(spec, "G0", "M") == "positive_unate");
    CHECK(liberty::timing_sense(spec, "G1", "R0") == "negative_unate");

    // Every state of mutex2_fc in normal mode, then the same five with M low, where the latch names the winner
    REQUIRE(spec.states.size() == 10);
    for (std::size_t s = 0; s < 5; ++s) {
        CHECK_FALSE(spec.states[s].test_mode);
        CHECK(spec.states[s + 5].test_mode);
        CHECK(spec.states[s].sequence.steps.size() == plain.states[s].sequence.steps.size());
        CHECK(spec.states[s + 5].sequence.steps.back().pin == "M");
    }
    CHECK(spec.states[3].when == "R0&R1&M&G0&!G1");
    CHECK(spec.states[5].when == "!R0&!R1&!M");
    CHECK(spec.states[8].when == "R0&R1&!M&W0&!W1");
    CHECK(spec.states[9].when == "R0&R1&!M&!W0&W1");
    CHECK(plain.states[3].when == "R0&R1&G0&!G1");
}

TEST_CASE("The testable MUTEX's M tables hold the slower side state, in either order", "[dft]") {
    const auto& spec = cell_spec("mutex2_dft");
    for (const auto edge : {Edge::rise, Edge::fall}) {
        const std::string sense = edge == Edge::rise ? "rise" : "fall";
        const auto& alone = spec.events[event_index(spec, "M " + sense + " (R0 granted with R1 low)")];
        const auto& waiting = spec.events[event_index(spec, "M " + sense + " (R0 granted with R1 waiting)")];
        for (const bool waiting_slower : {false, true})
            for (const bool swapped : {false, true}) {
                INFO(sense << (waiting_slower ? ", waiting slower" : ", alone slower") << (swapped ? ", swapped" : ""));
                CellResult cell;
                cell.spec = &spec;
                auto slow = event_with(waiting_slower ? waiting : alone, 210e-12, 70e-12, 8e-15);
                auto fast = event_with(waiting_slower ? alone : waiting, 190e-12, 95e-12, 6e-15);
                cell.events = swapped ? std::vector<EventResult>{slow, fast} : std::vector<EventResult>{fast, slow};
                const ArcTables* chosen = nullptr;
                const auto tables = arc_tables(cell);
                for (const auto& arc : tables)
                    if (arc.output == "G0" && arc.related == "M" && arc.edge == edge) chosen = &arc;
                REQUIRE(chosen);
                CHECK(chosen->delay[0][0] == 210e-12);
                CHECK(chosen->transition[0][0] == 70e-12);
                CHECK(chosen->energy[0][0] == 8e-15);
                CHECK(chosen->chosen[0][0] == (waiting_slower ? waiting : alone).name);
            }
    }
}

TEST_CASE("The testable MUTEX's request fall holds the slower side state, in either order", "[dft]") {
    const auto& spec = cell_spec("mutex2_dft");
    const auto& alone = spec.events[event_index(spec, "R1 fall (R0 low)")];
    const auto& handed = spec.events[event_index(spec, "R1 fall (R0 waiting)")];
    for (const bool swapped : {false, true}) {
        CellResult cell;
        cell.spec = &spec;
        auto slow = event_with(alone, 260e-12, 50e-12, 12e-15);
        auto fast = event_with(handed, 240e-12, 60e-12, 20e-15);
        cell.events = swapped ? std::vector<EventResult>{slow, fast} : std::vector<EventResult>{fast, slow};
        const auto tables = arc_tables(cell);
        const auto fall = std::find_if(tables.begin(), tables.end(), [](const ArcTables& arc) {
            return arc.output == "G1" && arc.related == "R1" && arc.edge == Edge::fall;
        });
        REQUIRE(fall != tables.end());
        CHECK(fall->delay[0][0] == 260e-12);
        CHECK(fall->chosen[0][0] == alone.name);
        CHECK(fall->energy[0][0] == 12e-15);
    }
}

TEST_CASE("The testable MUTEX's mean leakage is over normal mode, and Liberty lists every state", "[dft]") {
    const auto plan = small_plan("mutex2_dft");
    const auto cells = read_session(plan, dft_log());
    REQUIRE(cells.size() == 1);
    const auto& cell = cells[0];
    CHECK(cell.state("R0&R1&!M&W0&!W1").test_mode);
    CHECK_FALSE(cell.state("R0&R1&M&G0&!G1").test_mode);
    const auto summary = summarise(cell, 0, 0);
    CHECK(summary.states == 5);
    CHECK(summary.events == 14);
    // 300 pA to 340 pA in steps of 10 pA
    CHECK_THAT(summary.supply_leakage, Catch::Matchers::WithinRel(1.2 * 320e-12, 1e-9));

    auto info = small_library();
    info.areas["mutex2_dft"] = 36.288;
    const auto text = liberty::write_library(info, cells);
    CHECK(mentions(text, "cell_leakage_power : 384;"));
    CHECK(mentions(text, "when : \"!R0&!R1&M\";\n      value : 360;"));
    CHECK(mentions(text, "when : \"R0&R1&!M&!W0&W1\";\n      value : 1.188e+08;"));
    CHECK(mentions(text, "statetable (\"R0 R1\", \"W0 W1\")"));
    CHECK(mentions(text, "state_function : \"W0&M\";"));
    CHECK(mentions(text, "pin (M) {\n      direction : input;"));
    CHECK(mentions(text, "related_pin : \"M\";\n        timing_sense : positive_unate;"));
    CHECK_FALSE(mentions(text, "timing () {\n        when"));
}

TEST_CASE("A grant falling into test mode may rest at 0.10 VDD, and a request's grant at 0.02 VDD", "[dft]") {
    const auto plan = small_plan("mutex2_dft");
    const std::string lowered = "M fall (R0 granted with R1 waiting)";
    CHECK_NOTHROW(read_session(plan, dft_log_with(lowered, "b0", "0.1199")));
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, dft_log_with(lowered, "b0", "0.1201")); }),
                   "mutex2_dft " + lowered + " at slew 0, load 0: G0 ends at 0.1201 V, not settled"));
    const std::string released = "R0 fall (R1 low)";
    CHECK_NOTHROW(read_session(plan, dft_log_with(released, "b0", "0.0239")));
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, dft_log_with(released, "b0", "0.0241")); }),
                   "G0 ends at 0.0241 V, not settled"));
    // A grant that rises out of test mode ends in normal mode, so it must still reach VDD
    CHECK(mentions(message_of<std::runtime_error>([&] {
                       read_session(plan, dft_log_with("M rise (R0 granted with R1 low)", "b0", "1.17"));
                   }),
                   "G0 ends at 1.17 V, not settled"));
}

TEST_CASE("A failed or garbled measurement of the testable MUTEX names its M event", "[dft]") {
    const auto plan = small_plan("mutex2_dft");
    CHECK_NOTHROW(read_session(plan, dft_log()));
    const std::string event = "M rise (R1 granted with R0 waiting)";
    const auto failed = message_of<std::runtime_error>([&] { read_session(plan, dft_log_with(event, "d0", "")); });
    CHECK(mentions(failed, "mutex2_dft " + event + " at slew 0, load 0"));
    CHECK(mentions(failed, "d0 failed"));
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, dft_log_with(event, "t0", "9.0E-1l")); }),
                   "unparsed"));
    auto log = dft_log();
    log.replace(log.find(" i_m=0"), 6, " i_m");
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, log); }), "garbled field"));
    log = dft_log();
    const auto state = log.find("@m cell=mutex2_dft state=8 ");
    log.erase(state, log.find('\n', state) + 1 - state);
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, log); }),
                   "mutex2_dft static state R0&R1&!M&W0&!W1: no measurement in the log"));
}

TEST_CASE("Each MUTEX event starts in the static state that its set-up reaches", "[dft]") {
    for (const char* name : {"mutex2_fc", "mutex2_dft"}) {
        const auto& spec = cell_spec(name);
        for (const auto& event : spec.events) {
            INFO(name << ": " << event.name);
            const auto reached = std::find_if(spec.states.begin(), spec.states.end(), [&](const StaticState& state) {
                return state.when == event.start_state;
            });
            REQUIRE(reached != spec.states.end());
            CHECK(reached->sequence.steps.size() == event.setup.steps.size());
            for (std::size_t k = 0; k < event.setup.steps.size(); ++k) {
                CHECK(reached->sequence.steps[k].pin == event.setup.steps[k].pin);
                CHECK(reached->sequence.steps[k].level == event.setup.steps[k].level);
            }
        }
    }
    const auto& spec = cell_spec("mutex2_dft");
    CHECK(spec.events[event_index(spec, "M rise (R0 granted with R1 waiting)")].start_state == "R0&R1&!M&W0&!W1");
    CHECK(spec.events[event_index(spec, "R1 fall (R0 waiting)")].start_state == "R0&R1&M&!G0&G1");
    CHECK(cell_spec("nand2_x1").events.front().start_state == "!A&B");
}

TEST_CASE("The step that lowers M is held two settling times, so the grant reaches its test-mode level", "[dft]") {
    const auto& spec = cell_spec("mutex2_dft");
    for (const auto& event : spec.events)
        for (const auto& step : event.setup.steps) {
            INFO(event.name << ": " << step.pin);
            CHECK(step.hold == (step.pin == "M" ? 2 : 1));
        }
    const auto& raised = spec.events[event_index(spec, "M rise (R1 granted with R0 waiting)")];
    CHECK(raised.setup.held(raised.setup.steps.size()) == 4);
    CHECK(raised.setup.held(2) == 2);

    auto plan = small_plan("mutex2_dft");
    plan.netlists = std::string(AMBER_SOURCE_DIR) + "/cells";
    plan.folder = std::filesystem::temp_directory_path() / "amber_unit_session";
    std::filesystem::remove_all(plan.folder);
    write_session(plan);
    std::ifstream in(plan.folder / ("mutex2_dft.event" + std::to_string(event_index(spec, raised.name)) + ".cir"));
    std::stringstream fixture;
    fixture << in.rdbuf();
    CHECK(mentions(fixture.str(), "vm m 0 pwl(0 {vdd} {5e-11+2*settle} {vdd} {5e-11+2*settle+5e-11} {0} "
                                  "{5e-11+4*settle} {0} {5e-11+4*settle+slew*1.66667} {vdd})"));
    std::filesystem::remove_all(plan.folder);
}

TEST_CASE("An output whose start away from its static level moves its crossing past 1 % of the delay fails",
          "[dft]") {
    // The log's grant rises in 90 ps with a delay of 150 ps, so the crossing may move 1.5 ps, which an offset of
    // 1.5 ps / 90 ps * 0.6 * 1.2 V = 12 mV does
    const auto plan = small_plan("mutex2_dft");
    const std::string raised = "M rise (R0 granted with R1 low)";
    for (const char* inside : {"0.0379", "0.0141"}) {
        INFO(inside);
        CHECK_NOTHROW(read_session(plan, dft_log_with(raised, "a0", inside)));
    }
    for (const char* outside : {"0.0381", "0.0139"}) {
        INFO(outside);
        CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, dft_log_with(raised, "a0", outside)); }),
                       "mutex2_dft " + raised + " at slew 0, load 0: G0 stands at " + outside +
                           " V as the edge starts, against 0.026 V in the static state R0&!R1&!M, which moves its 50 "
                           "% crossing by about"));
    }
    // A delay before the input's crossing counts by its size
    const auto early = dft_log_with(raised, "d0", "-1.5E-10");
    const auto at = early.find("a0=0.026", early.find("event=" + std::to_string(event_index(cell_spec("mutex2_dft"), raised)) + " "));
    REQUIRE(at != std::string::npos);
    CHECK_NOTHROW(read_session(plan, std::string(early).replace(at, 8, "a0=0.0379")));
    CHECK_THROWS(read_session(plan, std::string(early).replace(at, 8, "a0=0.0381")));
}

TEST_CASE("Below 40 ps of delay the crossing may move 0.4 ps", "[dft]") {
    // inv_x1's output falls in 30 ps with a delay of 20 ps: 0.4 ps / 30 ps * 0.6 * 1.2 V is 9.6 mV below VDD
    const auto inverter = small_plan("inv_x1");
    auto log = inv_log();
    const auto at = log.find("a0=1.2 ");
    REQUIRE(at != std::string::npos);
    CHECK_NOTHROW(read_session(inverter, std::string(log).replace(at, 6, "a0=1.1905")));
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(inverter, log.replace(at, 6, "a0=1.1903")); }),
                   "inv_x1 A rise at slew 0, load 0: Y stands at 1.1903 V"));
}

TEST_CASE("A static state without an output's level fails", "[dft]") {
    const auto plan = small_plan("mutex2_dft");
    auto log = dft_log();
    const auto state = log.find("@m cell=mutex2_dft state=6 ");
    const auto level = log.find(" v_g1=", state);
    log.erase(level, log.find(' ', level + 1) - level);
    CHECK(mentions(message_of<std::runtime_error>([&] { read_session(plan, log); }),
                   "mutex2_dft static state R0&!R1&!M: no measurement v_g1"));
}
