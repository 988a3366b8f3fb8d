#include "characterise/results.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise/catalogue.h"
#include "characterise/corner.h"
#include "lef/lef_reader.h"
#include "spice/session.h"

namespace amber::characterise {

namespace fs = std::filesystem;

// The leakage column was leakage_pw while it held the power of every source, so a summary of that time is refused
const char* const kSummaryHeader =
    "cell,corner,slew_ps,load_ff,delay_ps,transition_ps,energy_fj,supply_leakage_pw,arcs,events,states";

namespace {

std::string read_text(const fs::path& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + what + " " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string at_line(const std::string& source, int line) { return source + " line " + std::to_string(line) + ": "; }

std::vector<std::string> split(const std::string& line, char separator) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, separator)) fields.push_back(field);
    if (!line.empty() && line.back() == separator) fields.emplace_back();
    return fields;
}

double number_field(const std::string& text, const std::string& name, const std::string& where) {
    try {
        return spice::parse_number(text);
    } catch (const std::exception&) {
        throw std::runtime_error(where + name + " is not a number (\"" + text + "\")");
    }
}

int count_field(const std::string& text, const std::string& name, const std::string& where) {
    const bool digits = !text.empty() && text.size() < 9 &&
                        std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; });
    if (!digits) throw std::runtime_error(where + name + " is not a count (\"" + text + "\")");
    return std::stoi(text);
}

std::string fixed(double value, int decimals) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

}  // namespace

std::vector<SummaryRow> parse_summary(const std::string& text, const std::string& source) {
    std::istringstream lines(text);
    std::string line;
    if (!std::getline(lines, line)) throw std::runtime_error(source + " is empty");
    if (line != kSummaryHeader) throw std::runtime_error(at_line(source, 1) + "not the header of a summary (\"" + line + "\")");
    std::vector<SummaryRow> rows;
    std::set<std::string> seen;
    int number = 1;
    while (std::getline(lines, line)) {
        ++number;
        const auto where = at_line(source, number);
        const auto fields = split(line, ',');
        if (fields.size() != 11)
            throw std::runtime_error(where + std::to_string(fields.size()) + " fields, not 11 (\"" + line + "\")");
        SummaryRow row;
        row.cell = fields[0];
        row.corner = fields[1];
        if (row.cell.empty() || row.corner.empty()) throw std::runtime_error(where + "no cell or corner");
        row.slew_ps = number_field(fields[2], "slew_ps", where);
        row.load_ff = number_field(fields[3], "load_ff", where);
        row.delay_ps = number_field(fields[4], "delay_ps", where);
        row.transition_ps = number_field(fields[5], "transition_ps", where);
        row.energy_fj = number_field(fields[6], "energy_fj", where);
        row.supply_leakage_pw = number_field(fields[7], "supply_leakage_pw", where);
        row.arcs = count_field(fields[8], "arcs", where);
        row.events = count_field(fields[9], "events", where);
        row.states = count_field(fields[10], "states", where);
        if (!seen.insert(row.cell).second) throw std::runtime_error(where + row.cell + " is given twice");
        rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(source + " holds no cell");
    return rows;
}

std::vector<SummaryRow> read_summary(const fs::path& path) {
    return parse_summary(read_text(path, "summary"), path.string());
}

const SummaryRow& pick_row(const std::vector<SummaryRow>& rows, const std::string& cell, const std::string& corner,
                           const std::string& source) {
    const auto found = std::find_if(rows.begin(), rows.end(), [&](const SummaryRow& row) { return row.cell == cell; });
    if (found == rows.end()) throw std::runtime_error(source + " has no row for " + cell);
    if (found->corner != corner)
        throw std::runtime_error(source + ": " + cell + " was characterised at " + found->corner + ", not " + corner);
    return *found;
}

RunRecord parse_run(const std::string& text, const std::string& source) {
    RunRecord record;
    std::map<std::string, std::string*> slots = {{"command", &record.command},
                                                 {"started", &record.started},
                                                 {"finished", &record.finished},
                                                 {"ngspice", &record.ngspice}};
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const auto where = at_line(source, number);
        const auto equals = line.find(" = ");
        if (equals == std::string::npos) throw std::runtime_error(where + "not KEY = VALUE (\"" + line + "\")");
        const auto key = line.substr(0, equals);
        const auto value = line.substr(equals + 3);
        const auto slot = slots.find(key);
        if (slot == slots.end()) throw std::runtime_error(where + "unknown key " + key);
        if (!slot->second->empty()) throw std::runtime_error(where + key + " is given twice");
        if (value.find_first_not_of(' ') == std::string::npos) throw std::runtime_error(where + key + " has no value");
        *slot->second = value;
    }
    for (const auto& [key, value] : slots)
        if (value->empty()) throw std::runtime_error(source + " records no " + key);
    return record;
}

RunRecord read_run(const fs::path& path) { return parse_run(read_text(path, "run record"), path.string()); }

std::map<std::string, double> macro_areas(const std::string& text, const std::string& source) {
    struct Block {
        std::string kind;
        std::string name;
        int line = 0;
    };
    std::vector<Block> open;
    std::map<std::string, double> areas;
    bool sized = false;
    bool ended = false;
    std::istringstream lines(text);
    std::string raw;
    int number = 0;
    while (std::getline(lines, raw)) {
        ++number;
        if (const auto hash = raw.find('#'); hash != std::string::npos) raw.erase(hash);
        std::istringstream stream(raw);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty()) continue;
        const auto where = at_line(source, number);
        if (ended) throw std::runtime_error(where + "text after END LIBRARY");
        const auto& key = words[0];
        const auto inside = open.empty() ? std::string() : open.back().kind;

        if (key == "END") {
            if (open.empty()) {
                if (words.size() != 2 || words[1] != "LIBRARY") throw std::runtime_error(where + "END outside any block");
                ended = true;
                continue;
            }
            const auto& block = open.back();
            const std::string closes = block.kind == "PROPERTYDEFINITIONS" ? block.kind : block.name;
            const bool matches = closes.empty() ? words.size() == 1 : words.size() == 2 && words[1] == closes;
            if (!matches) throw std::runtime_error(where + "END does not close the " + block.kind + " of line " +
                                                   std::to_string(block.line));
            if (block.kind == "MACRO") {
                if (!sized) throw std::runtime_error(where + "MACRO " + block.name + " has no SIZE");
                sized = false;
            }
            open.pop_back();
            continue;
        }

        if (words.back().back() == ';') {
            if (key == "SIZE" && inside == "MACRO" && open.size() == 1) {
                const auto& macro = open.back().name;
                if (sized) throw std::runtime_error(where + "second SIZE of MACRO " + macro);
                if (words.size() != 5 || words[2] != "BY" || words[4] != ";")
                    throw std::runtime_error(where + "SIZE of " + macro + " is not WIDTH BY HEIGHT ;");
                const double width = number_field(words[1], "the width", where);
                const double height = number_field(words[3], "the height", where);
                if (width <= 0 || height <= 0) throw std::runtime_error(where + "SIZE of " + macro + " is not positive");
                areas[macro] = width * height;
                sized = true;
            }
            continue;
        }

        const bool named = words.size() == 2;
        if (key == "MACRO" && open.empty() && named) {
            if (areas.count(words[1])) throw std::runtime_error(where + "MACRO " + words[1] + " is given twice");
            open.push_back({key, words[1], number});
        } else if ((key == "SITE" && open.empty() && named) || (key == "PIN" && inside == "MACRO" && named)) {
            open.push_back({key, words[1], number});
        } else if ((key == "PROPERTYDEFINITIONS" && open.empty()) || (key == "OBS" && inside == "MACRO") ||
                   (key == "PORT" && (inside == "PIN" || inside == "OBS"))) {
            if (words.size() != 1) throw std::runtime_error(where + key + " takes no name");
            open.push_back({key, "", number});
        } else {
            throw std::runtime_error(where + "unparsed line (\"" + raw + "\")");
        }
    }
    if (!open.empty())
        throw std::runtime_error(source + " ends inside " + open.back().kind + " " + open.back().name + " of line " +
                                 std::to_string(open.back().line));
    if (!ended) throw std::runtime_error(source + " has no END LIBRARY");
    if (areas.empty()) throw std::runtime_error(source + " holds no MACRO");
    return areas;
}

std::map<std::string, double> read_macro_areas(const fs::path& path) {
    return macro_areas(read_text(path, "LEF"), path.string());
}

double cell_area(const std::string& cell, const fs::path& lef_dir, const std::map<std::string, double>& kit_areas) {
    const auto& ours = library_cells();
    if (std::find(ours.begin(), ours.end(), cell) != ours.end()) {
        const auto macro = lef::read_macro((lef_dir / (cell + ".lef")).string(), cell);
        return static_cast<double>(macro.width) * static_cast<double>(macro.height) / 1e6;
    }
    const auto found = kit_areas.find(cell);
    if (found != kit_areas.end()) return found->second;
    const auto& spec = cell_spec(cell);
    if (spec.parts.empty()) throw std::runtime_error("no area for " + cell + ": not in the kit's LEF and built of no parts");
    double area = 0;
    for (const auto& part : spec.parts) area += cell_area(part.cell, lef_dir, kit_areas);
    return area;
}

const std::vector<std::string>& result_cells() {
    static const std::vector<std::string> names = {"inv_x1",    "sg13g2_inv_1", "nand2_x1",   "sg13g2_nand2_1",
                                                   "sg13g2_nor4_1", "mutex2_fc", "mutex2_dft", "kit_mutex2",
                                                   "tiehi",     "tielo"};
    return names;
}

namespace {

// A run from before mutex2_dft was drawn holds no row for it, and the document is written without it
bool optional_result(const std::string& cell) { return cell == "mutex2_dft"; }

}  // namespace

ResultsInput gather_results(const fs::path& runs, const fs::path& lef_dir, const fs::path& kit_lef) {
    ResultsInput input;
    const auto kit_areas = read_macro_areas(kit_lef);
    std::vector<std::pair<std::string, std::vector<SummaryRow>>> summaries;
    for (const auto& corner : corners()) {
        const auto summary = runs / corner.name / "summary.csv";
        summaries.emplace_back(summary.string(), read_summary(summary));
    }
    std::vector<std::string> cells;
    for (const auto& cell : result_cells()) {
        if (optional_result(cell)) {
            std::vector<std::string> lacking;
            for (const auto& [source, rows] : summaries)
                if (std::none_of(rows.begin(), rows.end(), [&](const SummaryRow& row) { return row.cell == cell; }))
                    lacking.push_back(source);
            if (lacking.size() == summaries.size()) continue;
            if (!lacking.empty())
                throw std::runtime_error(lacking.front() + " has no row for " + cell + ", which another corner's holds");
        }
        cells.push_back(cell);
    }
    for (const auto& cell : cells) input.areas[cell] = cell_area(cell, lef_dir, kit_areas);
    for (std::size_t i = 0; i < corners().size(); ++i) {
        const auto& corner = corners()[i];
        const auto& [source, rows] = summaries[i];
        CornerResults entry;
        entry.corner = corner.name;
        entry.run = read_run(runs / corner.name / "run.txt");
        for (const auto& cell : cells) entry.rows.push_back(pick_row(rows, cell, corner.name, source));
        input.corners.push_back(std::move(entry));
    }
    return input;
}

namespace {

std::vector<std::string> cell_names(const CornerResults& corner) {
    std::vector<std::string> names;
    for (const auto& row : corner.rows) names.push_back(row.cell);
    return names;
}

const SummaryRow& row_of(const CornerResults& corner, const std::string& cell) {
    for (const auto& row : corner.rows)
        if (row.cell == cell) return row;
    throw std::runtime_error("no " + corner.corner + " figures for " + cell);
}

double area_of(const ResultsInput& input, const std::string& cell) {
    const auto found = input.areas.find(cell);
    if (found == input.areas.end()) throw std::runtime_error("no area for " + cell);
    return found->second;
}

void table_row(std::ostringstream& out, const std::vector<std::string>& cells) {
    for (std::size_t i = 0; i < cells.size(); ++i) out << (i == 0 ? "   * - " : "     - ") << cells[i] << "\n";
}

std::string ratio(double ours, double kit, int decimals) {
    if (!(kit > 0) || !(ours > 0)) throw std::runtime_error("a MUTEX ratio of a figure that is not positive");
    return fixed(ours / kit, decimals);
}

}  // namespace

std::string results_document(const ResultsInput& input) {
    if (input.corners.empty()) throw std::runtime_error("no corner to write results for");
    const auto& first_corner = input.corners.front();
    const auto& first = first_corner.rows.at(0);
    for (const auto& corner : input.corners) {
        if (cell_names(corner) != cell_names(first_corner))
            throw std::runtime_error(corner.corner + " holds other cells than " + first_corner.corner);
        for (const auto& row : corner.rows) {
            if (row.slew_ps != first.slew_ps || row.load_ff != first.load_ff)
                throw std::runtime_error(corner.corner + " " + row.cell + " was summarised at another grid point than " +
                                         first.cell);
            if (row.states == 0) throw std::runtime_error(corner.corner + " " + row.cell + " has no static state");
            // The catalogue is asked only about an untimed row, so that a run may hold a cell it does not list
            if ((row.events == 0 || row.arcs == 0) && cell_spec(row.cell).kind != CellKind::tie)
                throw std::runtime_error(corner.corner + " " + row.cell + " has no timing arc");
        }
    }
    std::vector<std::string> ours = {"mutex2_fc"};
    const auto names = cell_names(first_corner);
    if (std::find(names.begin(), names.end(), "mutex2_dft") != names.end()) ours.push_back("mutex2_dft");
    const bool testable = ours.size() > 1;

    std::ostringstream out;
    out << ".. Generated by amber-arbiter results from the runs of make results; edit the generator, not this file.\n\n";
    out << "Results\n=======\n\n";
    out << "Our cells are set here beside the kit's cells of the same function: inv_x1 beside sg13g2_inv_1,\n"
           "nand2_x1 beside sg13g2_nand2_1, and mutex2_fc beside the tied-NOR4 MUTEX that interconnect teams\n"
           "build today from two sg13g2_nand2_1 and two sg13g2_nor4_1, named kit_mutex2 in the tables.\n";
    if (testable) out << "mutex2_dft, the testable MUTEX, is set beside mutex2_fc and kit_mutex2 in the same way.\n";
    out << "sg13g2_nor4_1 is listed on its own as well. tiehi and tielo have no kit counterpart among these cells\n"
           "and no timing arc, so only their area and leakage are given.\n\n";
    out << "Every cell, the kit's as well as ours, was characterised by ``amber-arbiter characterise`` on the\n"
           "netlist that ``signoff extract`` writes from its layout, with the parasitic capacitance that Magic\n"
           "extracts. kit_mutex2's netlist joins the extracted netlists of its four parts, so the wires between\n"
           "them are left out, which favours the kit MUTEX. At each corner a single ngspice session held every\n"
           "cell of the tables, so all of them saw the same models, sources, loads and simulator options.\n\n";
    out << "The figures are taken at one point of the characterisation grid, an input transition of "
        << fixed(first.slew_ps, 1) << " ps\n(20 % to 80 %) and an output load of " << fixed(first.load_ff, 1)
        << " fF. Delay runs from the input's 50 % to the output's 50 %,\n"
           "and transition is the output's 20 % to 80 % time. Both are means over every output change of every\n"
           "input change measured, which covers each timing arc under each state of the other inputs. Energy\n"
           "per transition is the energy drawn from VDD over the window of an input change, less the standing\n"
           "current's part and the charge that a rising output leaves on its load, averaged over the input\n"
           "changes. Leakage is VDD times the current drawn from the supply in each static state, averaged\n"
           "over the static states, as the paper on testable mutual exclusion elements defines it (section\n"
           "IV.B). It leaves out the power drawn through inputs held high, which the Liberty files' leakage\n"
           "includes. Areas are LEF sizes, ours from the committed LEF and the kit's from its standard-cell\n"
           "LEF, and kit_mutex2's is the sum of its four parts.\n\n";
    if (testable)
        out << "mutex2_dft's leakage is averaged over its normal-mode states only, those with M high, as in the\n"
               "specification's comparison with the kit MUTEX (design review case R3). Its supply current in test\n"
               "mode is a figure of its own and is not given here. Its other means take in the arcs from M along\n"
               "with those from the requests, so they differ from the figures of the vs_kit_dft bench, which holds\n"
               "M high throughout.\n\n";

    for (const auto& corner : input.corners) {
        const auto& entry = characterise::corner(corner.corner);
        const std::string title = corner.corner + " (" + entry.process + ", " + fixed(entry.vdd, 2) + " V, " +
                                  fixed(entry.temperature, 0) + " C)";
        out << title << "\n" << std::string(title.size(), '-') << "\n\n";
        out << ".. list-table::\n   :header-rows: 1\n\n";
        table_row(out, {"cell", "area (um2)", "mean delay (ps)", "mean transition (ps)", "energy per transition (fJ)",
                        "mean leakage (pW)"});
        for (const auto& row : corner.rows) {
            const bool timed = row.events > 0;
            table_row(out, {row.cell, fixed(area_of(input, row.cell), 2), timed ? fixed(row.delay_ps, 1) : "none",
                            timed ? fixed(row.transition_ps, 1) : "none", timed ? fixed(row.energy_fj, 2) : "none",
                            fixed(row.supply_leakage_pw, 1)});
        }
        out << "\n";
    }

    if (testable)
        out << "Our MUTEXes against the kit's\n-----------------------------\n\n"
               "Each ratio is the figure of mutex2_fc or of mutex2_dft over kit_mutex2's at the same corner, so a\n"
               "ratio below 1 favours ours. This document reports the ratios and judges none of them, since the\n"
               "specification's limits on them are judged by signoff.\n\n";
    else
        out << "The MUTEX pair\n--------------\n\n"
               "Each ratio is mutex2_fc's figure over kit_mutex2's at the same corner, so a ratio below 1 favours\n"
               "mutex2_fc. This document reports the ratios and judges none of them, since the specification's\n"
               "limits on them are judged by signoff.\n\n";
    out << ".. list-table::\n   :header-rows: 1\n\n";
    std::vector<std::string> cells = {"figure"};
    for (const auto& corner : input.corners)
        for (const auto& mutex : ours) cells.push_back(testable ? mutex + " at " + corner.corner : corner.corner);
    table_row(out, cells);
    cells = {"area"};
    for (std::size_t i = 0; i < input.corners.size(); ++i)
        for (const auto& mutex : ours) cells.push_back(ratio(area_of(input, mutex), area_of(input, "kit_mutex2"), 2));
    table_row(out, cells);
    struct Figure {
        const char* name;
        double SummaryRow::*field;
    };
    const Figure figures[] = {{"mean delay", &SummaryRow::delay_ps},
                              {"mean transition", &SummaryRow::transition_ps},
                              {"energy per transition", &SummaryRow::energy_fj},
                              {"mean leakage", &SummaryRow::supply_leakage_pw}};
    for (const auto& figure : figures) {
        cells = {figure.name};
        for (const auto& corner : input.corners)
            for (const auto& mutex : ours)
                cells.push_back(ratio(row_of(corner, mutex).*figure.field, row_of(corner, "kit_mutex2").*figure.field, 2));
        table_row(out, cells);
    }
    out << "\n";

    out << "Runs\n----\n\n";
    out << "``make results`` ran one characterisation session for each corner, the two side by side, and\n"
           "recorded each session's command, its start and end in UTC and the machine's ngspice version.\n\n";
    out << ".. list-table::\n   :header-rows: 1\n\n";
    table_row(out, {"corner", "started", "finished", "ngspice"});
    for (const auto& corner : input.corners)
        table_row(out, {corner.corner, corner.run.started, corner.run.finished, corner.run.ngspice});
    out << "\n";
    for (const auto& corner : input.corners)
        out << "The " << corner.corner << " session ran::\n\n   " << corner.run.command << "\n\n";
    std::string text = out.str();
    text.pop_back();
    return text;
}

}  // namespace amber::characterise
