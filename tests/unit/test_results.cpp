#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "support.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "characterise/results.h"
#include "lef/lef_writer.h"

using namespace amber::characterise;
using amber::testing::case_file;
using amber::testing::mentions;
using Catch::Matchers::WithinAbs;

namespace fs = std::filesystem;

namespace {

template <typename Action>
std::string failure(Action action) { return amber::testing::message_of<std::runtime_error>(action); }

const fs::path kRuns = case_file("results");
const fs::path kOurLef = fs::path(AMBER_SOURCE_DIR) / "lef";
const std::string kTyp = "typ_1p20V_25C";
const std::string kHeader =
    "cell,corner,slew_ps,load_ff,delay_ps,transition_ps,energy_fj,supply_leakage_pw,arcs,events,states\n";

fs::path typ_summary() { return kRuns / kTyp / "summary.csv"; }

std::string kit_lef(const std::string& body) { return "VERSION 5.7 ;\n" + body + "END LIBRARY\n"; }

std::string lef_failure(const std::string& text) {
    return failure([&] { macro_areas(text, "kit.lef"); });
}

// The row of the first table under HEADING whose first cell is CELL, one line per column
std::string document_row(const std::string& text, const std::string& heading, const std::string& cell) {
    const auto section = text.find(heading + "\n");
    REQUIRE(section != std::string::npos);
    const auto start = text.find("   * - " + cell + "\n", section);
    REQUIRE(start != std::string::npos);
    const auto end = std::min(text.find("   * - ", start + 1), text.find("\n\n", start) + 1);
    return text.substr(start, end - start);
}

std::string file_text(const fs::path& path) {
    std::ifstream in(path);
    REQUIRE(in);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// A copy of the case's runs in a scratch folder of its own, with LINE added to the summary of each corner named
fs::path runs_with(const std::string& folder_name, const std::map<std::string, std::string>& lines) {
    const auto folder = fs::temp_directory_path() / folder_name;
    fs::remove_all(folder);
    fs::copy(kRuns, folder, fs::copy_options::recursive);
    for (const auto& [corner, line] : lines) std::ofstream(folder / corner / "summary.csv", std::ios::app) << line;
    return folder;
}

// The case's input with a mutex2_dft row beside mutex2_fc's at each corner
ResultsInput with_dft() {
    auto input = gather_results(kRuns, kOurLef, case_file("results_kit.lef"));
    const SummaryRow typ = {"mutex2_dft", kTyp, 96.6, 23.4, 72, 66, 4.4, 260, 10, 10, 5};
    const SummaryRow slow = {"mutex2_dft", "slow_1p08V_125C", 96.6, 23.4, 66, 90, 4, 1200, 10, 10, 5};
    for (auto& corner : input.corners) {
        auto& rows = corner.rows;
        const auto fc = std::find_if(rows.begin(), rows.end(), [](const SummaryRow& row) { return row.cell == "mutex2_fc"; });
        REQUIRE(fc != rows.end());
        rows.insert(fc + 1, corner.corner == kTyp ? typ : slow);
    }
    input.areas["mutex2_dft"] = 33.0;
    return input;
}

}  // namespace

TEST_CASE("results: a summary's rows are read in their units", "[results]") {
    const auto rows = read_summary(typ_summary());
    REQUIRE(rows.size() == 9);
    CHECK(rows[0].cell == "kit_mutex2");
    CHECK(rows[0].corner == kTyp);
    CHECK(rows[0].slew_ps == 96.6);
    CHECK(rows[0].load_ff == 23.4);
    CHECK(rows[0].delay_ps == 80);
    CHECK(rows[0].transition_ps == 60);
    CHECK(rows[0].energy_fj == 4);
    CHECK(rows[0].supply_leakage_pw == 200);
    CHECK(rows[0].arcs == 8);
    CHECK(rows[0].events == 6);
    CHECK(rows[0].states == 5);
}

TEST_CASE("results: each cell's own row is picked, whatever the order", "[results]") {
    const auto rows = read_summary(typ_summary());
    const auto source = typ_summary().string();
    CHECK(pick_row(rows, "inv_x1", kTyp, source).delay_ps == 18);
    CHECK(pick_row(rows, "sg13g2_inv_1", kTyp, source).delay_ps == 20);
    CHECK(pick_row(rows, "mutex2_fc", kTyp, source).supply_leakage_pw == 100);
    CHECK(pick_row(rows, "kit_mutex2", kTyp, source).supply_leakage_pw == 200);
    CHECK(pick_row(rows, "tiehi", kTyp, source).supply_leakage_pw == 12);
    CHECK(pick_row(rows, "tielo", kTyp, source).supply_leakage_pw == 15);
    CHECK(mentions(failure([&] { pick_row(rows, "buf_x2", kTyp, source); }), "no row for buf_x2"));
    CHECK(mentions(failure([&] { pick_row(rows, "inv_x1", "slow_1p08V_125C", source); }),
                   "inv_x1 was characterised at typ_1p20V_25C, not slow_1p08V_125C"));
}

TEST_CASE("results: a missing or garbled summary fails", "[results]") {
    CHECK(mentions(failure([] { read_summary(case_file("results_none.csv")); }), "cannot read summary"));
    CHECK(mentions(failure([] { read_summary(case_file("results_summary_garbled.csv")); }),
                   "line 2: transition_ps is not a number (\"6O\")"));
    CHECK(mentions(failure([] { read_summary(case_file("results_summary_short.csv")); }), "line 4: 10 fields, not 11"));
    CHECK(mentions(failure([] { parse_summary("", "empty.csv"); }), "empty.csv is empty"));
    CHECK(mentions(failure([] { parse_summary(kHeader, "bare.csv"); }), "bare.csv holds no cell"));
    CHECK(mentions(failure([] { parse_summary("cell,corner,delay_ps\ninv_x1,typ_1p20V_25C,18\n", "old.csv"); }),
                   "line 1: not the header"));
    // The former leakage column held the power of every source
    CHECK(mentions(failure([] {
                       parse_summary("cell,corner,slew_ps,load_ff,delay_ps,transition_ps,energy_fj,leakage_pw,arcs,events,"
                                     "states\ninv_x1,typ_1p20V_25C,96.6,23.4,18,22,0.4,18,2,2,2\n",
                                     "former.csv");
                   }),
                   "line 1: not the header"));
    const std::string row = "inv_x1,typ_1p20V_25C,96.6,23.4,18,22,0.4,18,2,2,2\n";
    CHECK(mentions(failure([&] { parse_summary(kHeader + row + row, "twice.csv"); }), "line 3: inv_x1 is given twice"));
    CHECK(mentions(failure([] { parse_summary(kHeader + "inv_x1,typ_1p20V_25C,96.6,23.4,18,22,0.4,18,2,2,-2\n", "c.csv"); }),
                   "states is not a count"));
    CHECK(mentions(failure([] { parse_summary(kHeader + "inv_x1,typ_1p20V_25C,96.6,23.4,nan,22,0.4,18,2,2,2\n", "n.csv"); }),
                   "delay_ps is not a number"));
    CHECK(mentions(failure([] { parse_summary(kHeader + "inv_x1,typ_1p20V_25C,96.6,23.4,18,22,0.4,18,2,2,2,\n", "l.csv"); }),
                   "12 fields, not 11"));
    CHECK(mentions(failure([] { parse_summary(kHeader + "\n", "blank.csv"); }), "line 2: 0 fields"));
}

TEST_CASE("results: a run record needs every key once", "[results]") {
    const auto record = read_run(kRuns / kTyp / "run.txt");
    CHECK(mentions(record.command, "--corner typ_1p20V_25C"));
    CHECK(record.started == "start of the typ_1p20V_25C case");
    CHECK(record.ngspice == "ngspice of the case");
    const std::string whole = "command = c\nstarted = s\nfinished = f\nngspice = n\n";
    CHECK(parse_run(whole, "run.txt").finished == "f");
    CHECK(mentions(failure([] { read_run(case_file("results_none.txt")); }), "cannot read run record"));
    CHECK(mentions(failure([] { parse_run("command = c\nstarted = s\nfinished = f\n", "run.txt"); }),
                   "run.txt records no ngspice"));
    CHECK(mentions(failure([&] { parse_run(whole + "started = t\n", "run.txt"); }), "line 5: started is given twice"));
    CHECK(mentions(failure([&] { parse_run(whole + "host = h\n", "run.txt"); }), "unknown key host"));
    CHECK(mentions(failure([] { parse_run("command=c\n", "run.txt"); }), "line 1: not KEY = VALUE"));
    CHECK(mentions(failure([] { parse_run("command =  \n", "run.txt"); }), "command has no value"));
}

TEST_CASE("results: the kit's sizes are read from each MACRO, not from the SITE", "[results]") {
    const auto areas = read_macro_areas(case_file("results_kit.lef"));
    REQUIRE(areas.size() == 3);
    CHECK_THAT(areas.at("sg13g2_inv_1"), WithinAbs(4.5, 1e-12));
    CHECK_THAT(areas.at("sg13g2_nand2_1"), WithinAbs(6.0, 1e-12));
    CHECK_THAT(areas.at("sg13g2_nor4_1"), WithinAbs(9.0, 1e-12));
    CHECK(areas.count("CoreSite") == 0);
}

TEST_CASE("results: the kit's own LEF gives sg13g2_inv_1 its 1.44 um by 3.78 um", "[results]") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    const auto areas =
        read_macro_areas(fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    CHECK_THAT(areas.at("sg13g2_inv_1"), WithinAbs(1.44 * 3.78, 1e-9));
    CHECK(areas.count("sg13g2_nand2_1") == 1);
    CHECK(areas.count("sg13g2_nor4_1") == 1);
    CHECK(areas.count("CoreSite") == 0);
}

TEST_CASE("results: a garbled kit LEF fails with its line", "[results]") {
    CHECK(mentions(failure([] { read_macro_areas(case_file("results_none.lef")); }), "cannot read LEF"));
    const std::string size = "  SIZE 1.5 BY 3.0 ;\n";
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n  CLASS CORE ;\nEND a\n")), "line 4: MACRO a has no SIZE"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n" + size + size + "END a\n")), "line 4: second SIZE of MACRO a"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n  SIZE 1.5 BY x ;\nEND a\n")), "line 3: the height is not a number"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n  SIZE 1.5 3.0 ;\nEND a\n")), "is not WIDTH BY HEIGHT"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n  SIZE 0 BY 3.0 ;\nEND a\n")), "is not positive"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n" + size + "END b\n")), "line 4: END does not close the MACRO"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n" + size + "  PIN A\n    USE SIGNAL ;\nEND a\n")),
                   "END does not close the PIN"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n" + size + "  FOO\nEND a\n")), "line 4: unparsed line"));
    CHECK(mentions(lef_failure(kit_lef("MACRO a\n" + size + "END a\nMACRO a\n" + size + "END a\n")),
                   "line 5: MACRO a is given twice"));
    CHECK(mentions(lef_failure("VERSION 5.7 ;\nMACRO a\n" + size), "ends inside MACRO a of line 2"));
    CHECK(mentions(lef_failure("VERSION 5.7 ;\nMACRO a\n" + size + "END a\n"), "has no END LIBRARY"));
    CHECK(mentions(lef_failure(kit_lef("") + "MACRO b\n"), "line 3: text after END LIBRARY"));
    CHECK(mentions(lef_failure(kit_lef("")), "holds no MACRO"));
}

TEST_CASE("results: areas come from our LEF, the kit's sizes, or the sum of the parts", "[results]") {
    const auto kit = read_macro_areas(case_file("results_kit.lef"));
    CHECK_THAT(cell_area("mutex2_fc", kOurLef, kit), WithinAbs(25.8048, 1e-9));
    CHECK_THAT(cell_area("inv_x1", kOurLef, kit), WithinAbs(4.8384, 1e-9));
    CHECK_THAT(cell_area("sg13g2_nand2_1", kOurLef, kit), WithinAbs(6.0, 1e-12));
    CHECK_THAT(cell_area("kit_mutex2", kOurLef, kit), WithinAbs(2 * 6.0 + 2 * 9.0, 1e-12));
}

TEST_CASE("results: a cell with no area fails", "[results]") {
    const auto kit = read_macro_areas(case_file("results_kit_no_nor4.lef"));
    CHECK(mentions(failure([&] { cell_area("sg13g2_nor4_1", kOurLef, kit); }), "no area for sg13g2_nor4_1"));
    CHECK(mentions(failure([&] { cell_area("kit_mutex2", kOurLef, kit); }), "no area for sg13g2_nor4_1"));
    CHECK(mentions(amber::testing::message_of<amber::lef::LefError>(
                       [&] { cell_area("inv_x1", fs::path(AMBER_SOURCE_DIR) / "tests" / "cases", kit); }),
                   "inv_x1.lef"));
    CHECK(mentions(failure([&] { gather_results(kRuns, kOurLef, case_file("results_kit_no_nor4.lef")); }),
                   "no area for sg13g2_nor4_1"));
}

TEST_CASE("results: the document tables each corner's rows and the MUTEX pair's ratios", "[results]") {
    const auto input = gather_results(kRuns, kOurLef, case_file("results_kit.lef"));
    REQUIRE(input.corners.size() == 2);
    CHECK(input.corners[0].corner == kTyp);
    const auto text = results_document(input);
    CHECK(text.rfind(".. Generated by amber-arbiter results", 0) == 0);
    CHECK(mentions(text, "an input transition of 96.6 ps"));
    CHECK(mentions(text, "an output load of 23.4 fF"));

    const std::string typ = "typ_1p20V_25C (tt, 1.20 V, 25 C)";
    const std::string slow = "slow_1p08V_125C (ss, 1.08 V, 125 C)";
    CHECK(document_row(text, typ, "inv_x1") ==
          "   * - inv_x1\n     - 4.84\n     - 18.0\n     - 22.0\n     - 0.40\n     - 18.0\n");
    CHECK(document_row(text, typ, "sg13g2_inv_1") ==
          "   * - sg13g2_inv_1\n     - 4.50\n     - 20.0\n     - 25.0\n     - 0.50\n     - 20.0\n");
    CHECK(document_row(text, typ, "kit_mutex2") ==
          "   * - kit_mutex2\n     - 30.00\n     - 80.0\n     - 60.0\n     - 4.00\n     - 200.0\n");
    CHECK(document_row(text, typ, "tiehi") ==
          "   * - tiehi\n     - 4.84\n     - none\n     - none\n     - none\n     - 12.0\n");
    CHECK(document_row(text, slow, "mutex2_fc") ==
          "   * - mutex2_fc\n     - 25.80\n     - 90.0\n     - 80.0\n     - 4.50\n     - 3000.0\n");
    CHECK(document_row(text, slow, "tielo") ==
          "   * - tielo\n     - 4.84\n     - none\n     - none\n     - none\n     - 750.0\n");

    // Ours below the kit's at one corner and above it at the other, for each figure
    CHECK(document_row(text, "The MUTEX pair", "area") == "   * - area\n     - 0.86\n     - 0.86\n");
    CHECK(document_row(text, "The MUTEX pair", "mean delay") == "   * - mean delay\n     - 0.50\n     - 1.50\n");
    CHECK(document_row(text, "The MUTEX pair", "mean transition") == "   * - mean transition\n     - 0.75\n     - 0.80\n");
    CHECK(document_row(text, "The MUTEX pair", "energy per transition") ==
          "   * - energy per transition\n     - 1.25\n     - 0.90\n");
    CHECK(mentions(text, "   * - mean leakage\n     - 0.50\n     - 2.00\n\n"));

    CHECK(mentions(text, "   * - typ_1p20V_25C\n     - start of the typ_1p20V_25C case\n     - end of the typ_1p20V_25C "
                         "case\n     - ngspice of the case\n"));
    CHECK(mentions(text, "The slow_1p08V_125C session ran::\n\n   build/bin/amber-arbiter characterise --corner "
                         "slow_1p08V_125C"));
}

TEST_CASE("results: a summary point or a missing arc that does not fit the tables fails", "[results]") {
    auto input = gather_results(kRuns, kOurLef, case_file("results_kit.lef"));
    auto shifted = input;
    shifted.corners[1].rows[3].load_ff = 39.0;
    CHECK(mentions(failure([&] { results_document(shifted); }), "sg13g2_nand2_1 was summarised at another grid point"));
    auto untimed = input;
    untimed.corners[0].rows[5].events = 0;
    CHECK(mentions(failure([&] { results_document(untimed); }), "typ_1p20V_25C mutex2_fc has no timing arc"));
    auto stateless = input;
    stateless.corners[0].rows[7].states = 0;
    CHECK(mentions(failure([&] { results_document(stateless); }), "tiehi has no static state"));
    auto zero = input;
    zero.corners[1].rows[6].supply_leakage_pw = 0;
    CHECK(mentions(failure([&] { results_document(zero); }), "not positive"));
}

TEST_CASE("results: runs without mutex2_dft write the document as before mutex2_dft was listed", "[results]") {
    const auto input = gather_results(kRuns, kOurLef, case_file("results_kit.lef"));
    for (const auto& corner : input.corners)
        for (const auto& row : corner.rows) CHECK(row.cell != "mutex2_dft");
    // Written by amber-arbiter results from these runs before mutex2_dft was added to the result cells
    CHECK(results_document(input) == file_text(case_file("results_document_fc_only.rst")));
}

TEST_CASE("results: mutex2_dft stands beside mutex2_fc and kit_mutex2 where the runs hold it", "[results]") {
    const auto text = results_document(with_dft());
    CHECK(mentions(text, "kit_mutex2 in the tables.\nmutex2_dft, the testable MUTEX, is set beside mutex2_fc and "
                         "kit_mutex2 in the same way.\n"));
    CHECK(mentions(text, "mutex2_dft's leakage is averaged over its normal-mode states only, those with M high"));
    CHECK(document_row(text, "typ_1p20V_25C (tt, 1.20 V, 25 C)", "mutex2_dft") ==
          "   * - mutex2_dft\n     - 33.00\n     - 72.0\n     - 66.0\n     - 4.40\n     - 260.0\n");
    CHECK(mentions(text, "   * - mutex2_fc\n     - 25.80\n     - 90.0\n     - 80.0\n     - 4.50\n     - 3000.0\n"
                         "   * - mutex2_dft\n     - 33.00\n     - 66.0\n     - 90.0\n     - 4.00\n     - 1200.0\n"
                         "   * - kit_mutex2\n"));

    // mutex2_dft below the kit's at one corner and above it at the other, for each figure
    const std::string table = "Our MUTEXes against the kit's";
    CHECK(text.find("The MUTEX pair") == std::string::npos);
    CHECK(document_row(text, table, "figure") ==
          "   * - figure\n     - mutex2_fc at typ_1p20V_25C\n     - mutex2_dft at typ_1p20V_25C\n"
          "     - mutex2_fc at slow_1p08V_125C\n     - mutex2_dft at slow_1p08V_125C\n");
    CHECK(document_row(text, table, "area") == "   * - area\n     - 0.86\n     - 1.10\n     - 0.86\n     - 1.10\n");
    CHECK(document_row(text, table, "mean delay") ==
          "   * - mean delay\n     - 0.50\n     - 0.90\n     - 1.50\n     - 1.10\n");
    CHECK(document_row(text, table, "mean transition") ==
          "   * - mean transition\n     - 0.75\n     - 1.10\n     - 0.80\n     - 0.90\n");
    CHECK(document_row(text, table, "energy per transition") ==
          "   * - energy per transition\n     - 1.25\n     - 1.10\n     - 0.90\n     - 0.80\n");
    CHECK(mentions(text, "   * - mean leakage\n     - 0.50\n     - 1.30\n     - 2.00\n     - 0.80\n\n"));
}

TEST_CASE("results: mutex2_dft at one corner only, or a missing cell of ours, fails", "[results]") {
    const auto kit = case_file("results_kit.lef");
    const std::string typ_row = "mutex2_dft,typ_1p20V_25C,96.6,23.4,72,66,4.4,260,10,10,5\n";
    const std::string slow_row = "mutex2_dft,slow_1p08V_125C,96.6,23.4,66,90,4,1200,10,10,5\n";
    CHECK(mentions(failure([&] { gather_results(runs_with("amber_test_results_typ_dft", {{kTyp, typ_row}}), kOurLef, kit); }),
                   "slow_1p08V_125C/summary.csv has no row for mutex2_dft, which another corner's holds"));
    CHECK(mentions(failure([&] {
                       gather_results(runs_with("amber_test_results_slow_dft", {{"slow_1p08V_125C", slow_row}}), kOurLef, kit);
                   }),
                   "typ_1p20V_25C/summary.csv has no row for mutex2_dft, which another corner's holds"));

    const auto folder = runs_with("amber_test_results_no_fc", {});
    const auto summary = folder / kTyp / "summary.csv";
    auto text = file_text(summary);
    const auto line = text.find("mutex2_fc,");
    REQUIRE(line != std::string::npos);
    text.erase(line, text.find('\n', line) + 1 - line);
    std::ofstream(summary) << text;
    CHECK(mentions(failure([&] { gather_results(folder, kOurLef, kit); }), "has no row for mutex2_fc"));

    auto uneven = with_dft();
    auto& slow = uneven.corners[1].rows;
    slow.erase(std::find_if(slow.begin(), slow.end(), [](const SummaryRow& row) { return row.cell == "mutex2_dft"; }));
    CHECK(mentions(failure([&] { results_document(uneven); }), "slow_1p08V_125C holds other cells than typ_1p20V_25C"));
}
