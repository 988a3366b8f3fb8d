#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace amber::characterise {

// The first line of summary.csv
extern const char* const kSummaryHeader;

// One line of a session's summary.csv, in its units
struct SummaryRow {
    std::string cell;
    std::string corner;
    double slew_ps = 0;
    double load_ff = 0;
    double delay_ps = 0;
    double transition_ps = 0;
    double energy_fj = 0;
    double supply_leakage_pw = 0;  // VDD times the supply current, mean over static states
    int arcs = 0;
    int events = 0;
    int states = 0;
};

// A missing file, another header, a short or long line, an unparsed number or a cell given twice throws,
// naming the file and line
std::vector<SummaryRow> read_summary(const std::filesystem::path& path);
std::vector<SummaryRow> parse_summary(const std::string& text, const std::string& source);

// The cell's row, which must be of that corner
const SummaryRow& pick_row(const std::vector<SummaryRow>& rows, const std::string& cell, const std::string& corner,
                           const std::string& source);

// What the make rule records beside each session
struct RunRecord {
    std::string command;
    std::string started;
    std::string finished;
    std::string ngspice;
};

RunRecord read_run(const std::filesystem::path& path);
RunRecord parse_run(const std::string& text, const std::string& source);

// SIZE of each MACRO of a LEF file, as um2. Statements must each end on their line with ';'; an unknown
// block, a MACRO without SIZE or with two, a bad number or an unclosed block throws
std::map<std::string, double> macro_areas(const std::string& text, const std::string& source);
std::map<std::string, double> read_macro_areas(const std::filesystem::path& path);

// Our cells from LEF_DIR/CELL.lef, kit cells from the kit's sizes, and a cell built of kit cells as the sum
// of its parts; a cell found nowhere throws
double cell_area(const std::string& cell, const std::filesystem::path& lef_dir,
                 const std::map<std::string, double>& kit_areas);

// The cells of the document in table order, ours beside the kit's. mutex2_dft is left out of a run that holds
// no row for it at any corner.
const std::vector<std::string>& result_cells();

struct CornerResults {
    std::string corner;
    RunRecord run;
    std::vector<SummaryRow> rows;  // in the order of result_cells(), the same cells at every corner
};

struct ResultsInput {
    std::vector<CornerResults> corners;
    std::map<std::string, double> areas;  // um2
};

// Reads RUNS/CORNER/summary.csv and RUNS/CORNER/run.txt for each corner and every area, failing on anything missing
// but a mutex2_dft that no corner holds
ResultsInput gather_results(const std::filesystem::path& runs, const std::filesystem::path& lef_dir,
                            const std::filesystem::path& kit_lef);

std::string results_document(const ResultsInput& input);

}  // namespace amber::characterise
