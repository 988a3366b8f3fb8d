#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "access/access.h"
#include "characterise/characterise.h"
#include "characterise/results.h"
#include "faults/faults.h"
#include "cells/painter.h"
#include "cells/schematic.h"
#include "gds/gds_writer.h"
#include "lef/lef_reader.h"
#include "lef/lef_writer.h"
#include "liberty/liberty_reader.h"
#include "liberty/liberty_writer.h"
#include "spice/netlist.h"
#include "tech/rules.h"
#include "tech/template.h"
#include "verilog/verilog_writer.h"

namespace fs = std::filesystem;
using namespace amber;

namespace {

const char* kUsage =
    "usage: amber-arbiter COMMAND [options]\n"
    "\n"
    "commands:\n"
    "  template                         print the a8t template and the tap distance from the rule file\n"
    "  draw [--cells DIR] [--out DIR] [CELL...]\n"
    "                                   draw cells from DIR/CELL.spice (default: cells, every recipe)\n"
    "                                   into OUT/gds and OUT/lef (default: build)\n"
    "  access [--figures] [--lef DIR] [--cells DIR] [CELL... | --netlist FILE]\n"
    "                                   Metal2 access points of each pin of DIR/CELL.lef (default: build/lef,\n"
    "                                   every recipe, or the subcircuits of FILE) as CELL PIN N x,y ...;\n"
    "                                   exits 1 when a signal pin has fewer than two, or when the pins differ\n"
    "                                   from the ports of DIR/CELL.spice (default: cells) or of FILE;\n"
    "                                   --figures prints points = N for each signal pin, for signoff\n"
    "  characterise --corner NAME [--netlists DIR] [--run DIR] [--lef DIR] [--lib FILE] [CELL...]\n"
    "                                   one ngspice session over every cell (default: the library) on the\n"
    "                                   netlists DIR/CELL.spice (default: build/extracted), run in DIR\n"
    "                                   (default: build/characterise/NAME); prints each cell's mean figures\n"
    "                                   and writes Liberty to FILE, with areas from DIR/CELL.lef (default: lef)\n"
    "  verilog [--cells DIR] [--liberty FILE] [--out FILE]\n"
    "                                   the functional models DIR/CELL.v (default: cells) with specify paths\n"
    "                                   from the Liberty FILE (default: lib/amber_a8t_typ_1p20V_25C.lib),\n"
    "                                   as one file OUT (default: build/verilog/amber_a8t.v)\n"
    "  results [--runs DIR] [--lef DIR] [--kit-lef FILE] [--out FILE]\n"
    "                                   writes the results document (default: doc/results.rst) from\n"
    "                                   DIR/CORNER/summary.csv and run.txt (default: build/results), with our\n"
    "                                   areas from DIR/CELL.lef (default: lef) and the kit's from FILE\n"
    "                                   (default: the kit's standard-cell LEF under PDK_ROOT)\n"
    "  faults [--cells DIR] [--length N] [--rst] MODEL...\n"
    "                                   collapsed stuck-at faults of each gate model and the shortest test of\n"
    "                                   each, sequences of up to N single-input changes from reset (default 3);\n"
    "                                   MODEL is a cell, read from DIR/CELL.gates and checked against\n"
    "                                   DIR/CELL.spice (default: cells), or a .gates file; --rst writes the\n"
    "                                   faults document's tables\n"
    "  help                             this text\n";

struct Arguments {
    std::vector<std::string> words;
    // Takes a word that stands alone, such as --rst
    bool flag(const std::string& name) {
        const auto found = std::find(words.begin(), words.end(), name);
        if (found == words.end()) return false;
        words.erase(found);
        return true;
    }
    // The words left once every option is taken; any other word that starts with '-' is an error
    std::vector<std::string> names() const {
        for (const auto& word : words)
            if (!word.empty() && word[0] == '-') throw std::runtime_error("unknown option " + word);
        return words;
    }
    std::string option(const std::string& name, const std::string& fallback) {
        for (std::size_t i = 0; i < words.size(); ++i)
            if (words[i] == name) {
                if (i + 1 >= words.size()) throw std::runtime_error(name + " needs a value");
                std::string value = words[i + 1];
                words.erase(words.begin() + static_cast<long>(i), words.begin() + static_cast<long>(i) + 2);
                return value;
            }
        return fallback;
    }
};

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

// DIR/NAME.spice, which must hold the subcircuit NAME
cells::Schematic schematic_of(const fs::path& dir, const std::string& name) {
    const std::string path = (dir / (name + ".spice")).string();
    auto schematic = cells::read_schematic(path);
    if (schematic.name != name) throw std::runtime_error(path + " holds " + schematic.name + ", not " + name);
    return schematic;
}

lef::Site site_of(const tech::Template& row) { return {row.site_name, row.site_width, row.row_height, "Y", "CORE"}; }

int command_template(const Arguments& args) {
    if (!args.words.empty()) throw std::runtime_error("unknown word '" + args.words.front() + "': template takes no options or cells");
    const auto rules = tech::Rules::for_kit("ihp-sg13g2");
    const auto row = tech::Template::derive(rules);
    for (const auto& line : row.report(rules)) std::cout << line << "\n";
    return 0;
}

int command_draw(Arguments args) {
    const fs::path cells_dir = args.option("--cells", "cells");
    const fs::path out = args.option("--out", "build");
    std::vector<std::string> names = args.names();
    if (names.empty())
        for (const auto& entry : cells::recipes()) names.push_back(entry.name);

    // Every name and schematic is checked before anything is written, so a bad name leaves no files behind
    std::vector<std::pair<const cells::RecipeEntry*, cells::Schematic>> jobs;
    for (const auto& name : names) {
        const auto& entry = cells::recipe(name);
        jobs.emplace_back(&entry, schematic_of(cells_dir, name));
    }

    const auto rules = tech::Rules::for_kit("ihp-sg13g2");
    const auto row = tech::Template::derive(rules);
    std::vector<geom::CellLayout> layouts;
    std::vector<std::string> lef_texts;
    for (const auto& [entry, schematic] : jobs) {
        layouts.push_back(entry->draw(schematic, rules, row));
        lef_texts.push_back(lef::header() + lef::macro_text(layouts.back(), site_of(row), entry->macro_class) +
                            "END LIBRARY\n");
    }

    fs::create_directories(out / "gds");
    fs::create_directories(out / "lef");
    write_text(out / "lef" / (row.site_name + "_site.lef"),
               lef::header() + lef::site_text(site_of(row)) + "END LIBRARY\n");
    for (std::size_t i = 0; i < jobs.size(); ++i) {
        const auto& layout = layouts[i];
        const auto& name = layout.name;
        gds::write(layout, (out / "gds" / (name + ".gds")).string());
        gds::write_intent(layout, (out / "gds" / (name + ".json")).string());
        write_text(out / "lef" / (name + ".lef"), lef_texts[i]);
        std::cout << "drew " << name << ": " << layout.outline.width() / row.site_width << " sites, "
                  << static_cast<double>(layout.outline.area()) / 1e6 << " um2\n";
    }
    return 0;
}

int command_access(Arguments args) {
    const fs::path lef_dir = args.option("--lef", (fs::path("build") / "lef").string());
    const bool from_netlist = std::count(args.words.begin(), args.words.end(), "--netlist") != 0;
    const bool from_cells = std::count(args.words.begin(), args.words.end(), "--cells") != 0;
    const std::string netlist = args.option("--netlist", "");
    const fs::path cells_dir = args.option("--cells", "cells");
    const bool figures = args.flag("--figures");
    auto names = args.names();

    // Each cell with the ports that its LEF must have as pins, and where they come from
    struct Expected {
        std::string cell;
        std::vector<std::string> ports;
        std::string source;
    };
    std::vector<Expected> expected;
    if (from_netlist) {
        if (!names.empty()) throw std::runtime_error("give cells or --netlist, not both");
        if (from_cells) throw std::runtime_error("give --cells or --netlist, not both");
        const auto subcircuits = spice::read_subcircuits(netlist);
        if (subcircuits.empty()) throw std::runtime_error("netlist " + netlist + " holds no .subckt");
        for (const auto& subcircuit : subcircuits) expected.push_back({subcircuit.name, subcircuit.ports, netlist});
    } else {
        if (names.empty())
            for (const auto& entry : cells::recipes()) names.push_back(entry.name);
        for (const auto& name : names) expected.push_back({name, {}, (cells_dir / (name + ".spice")).string()});
    }

    const auto rules = tech::Rules::for_kit("ihp-sg13g2");
    const auto row = tech::Template::derive(rules);
    const auto via = access::ViaStack::from_rules(rules);
    std::vector<access::CellPoints> counted;
    for (const auto& cell : expected) {
        const std::string lef_path = (lef_dir / (cell.cell + ".lef")).string();
        const auto macro = lef::read_macro(lef_path, cell.cell);
        const auto ports = from_netlist ? cell.ports : schematic_of(cells_dir, cell.cell).ports;
        access::check_pins(macro, lef_path, ports, cell.source);
        counted.push_back(access::find_points(macro, row, via));
    }

    // A count below two still exits 0 here: the specification row judges the figure
    if (figures) {
        for (const auto& cell : counted)
            for (const auto& pin : cell.pins)
                if (pin.judged()) std::cout << "* " << cell.cell << " " << pin.pin << "\npoints = " << pin.points.size() << "\n";
        return 0;
    }

    for (const auto& cell : counted)
        for (const auto& pin : cell.pins) std::cout << access::report_line(cell, pin) << "\n";
    const auto weakest = access::weakest_pin(counted);
    if (!weakest || weakest->points >= access::kLeastPoints) return 0;
    for (const auto& pin : access::short_pins(counted))
        std::cerr << "amber-arbiter access: " << pin.cell << " " << pin.pin << " has " << pin.points
                  << (pin.points == 1 ? " access point" : " access points") << ", fewer than "
                  << access::kLeastPoints << "\n";
    return 1;
}

int command_characterise(Arguments args) {
    const std::string corner_name = args.option("--corner", "");
    if (corner_name.empty()) throw std::runtime_error("--corner is required");
    characterise::Plan plan;
    plan.corner = characterise::corner(corner_name);
    plan.grid = characterise::kit_grid();
    plan.netlists = args.option("--netlists", (fs::path("build") / "extracted").string());
    plan.folder = args.option("--run", (fs::path("build") / "characterise" / corner_name).string());
    const fs::path lef_dir = args.option("--lef", "lef");
    const std::string lib = args.option("--lib", "");
    plan.cells = args.names();
    if (plan.cells.empty()) plan.cells = characterise::library_cells();
    for (const auto& name : args.words)
        if (characterise::cell_spec(name).kind == characterise::CellKind::physical)
            throw std::runtime_error(name + " is a physical cell and has no logic to characterise; a run over the whole "
                                            "library gives it its Liberty entry, with its area alone");
    // Areas are read before the session, so that a wrong --lef fails at once
    std::map<std::string, double> areas;
    if (!lib.empty())
        for (const auto& name : plan.cells) {
            const auto macro = lef::read_macro((lef_dir / (name + ".lef")).string(), name);
            areas[name] = static_cast<double>(macro.width) * static_cast<double>(macro.height) / 1e6;
        }

    const auto start = std::chrono::steady_clock::now();
    const auto results = characterise::characterise(plan);
    const auto seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    const auto& grid = plan.grid;
    std::printf("characterised %zu cells at %s in %.0f s\n", results.size(), corner_name.c_str(), seconds);
    std::printf("means over timing arcs at %.1f ps and %.1f fF, and over normal-mode static states of VDD times its "
                "current:\n",
                grid.slews[1] * 1e12, grid.loads[1] * 1e15);
    std::string table = std::string(characterise::kSummaryHeader) + "\n";
    std::string events = "cell,corner,event,slew_ps,load_ff,energy_fj,delays_ps\n";
    char line[512];
    for (const auto& cell : results) {
        if (cell.spec->kind == characterise::CellKind::physical) continue;
        const auto summary = characterise::summarise(cell, 1, 1);
        if (summary.events)
            std::printf("  %-14s delay %7.2f ps  transition %7.2f ps  energy %7.3f fJ per transition (%d events)  "
                        "leakage %8.2f pW (%d states)\n",
                        cell.spec->name.c_str(), summary.delay * 1e12, summary.transition * 1e12, summary.energy * 1e15,
                        summary.events, summary.supply_leakage * 1e12, summary.states);
        else
            std::printf("  %-14s leakage %8.2f pW (%d states)\n", cell.spec->name.c_str(), summary.supply_leakage * 1e12,
                        summary.states);
        std::snprintf(line, sizeof line, "%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%d,%d,%d\n", cell.spec->name.c_str(),
                      corner_name.c_str(), grid.slews[1] * 1e12, grid.loads[1] * 1e15, summary.delay * 1e12,
                      summary.transition * 1e12, summary.energy * 1e15, summary.supply_leakage * 1e12, summary.arcs,
                      summary.events, summary.states);
        table += line;
        for (const auto& event : cell.events) {
            const auto& point = event.points[1][1];
            std::string delays;
            for (const auto& output : point.outputs) {
                std::snprintf(line, sizeof line, "%s%.6g", delays.empty() ? "" : " ", output.delay * 1e12);
                delays += line;
            }
            std::snprintf(line, sizeof line, "%s,%s,%s,%.6g,%.6g,%.6g,%s\n", cell.spec->name.c_str(), corner_name.c_str(),
                          event.event->name.c_str(), grid.slews[1] * 1e12, grid.loads[1] * 1e15, point.energy * 1e15,
                          delays.c_str());
            events += line;
        }
    }
    write_text(plan.folder / "summary.csv", table);
    write_text(plan.folder / "events.csv", events);

    if (!lib.empty()) {
        liberty::LibraryInfo info;
        info.name = "amber_a8t_" + corner_name;
        info.origin = "amber-arbiter characterise --corner " + corner_name + " on the netlists of signoff extract";
        info.corner = plan.corner;
        info.grid = grid;
        info.areas = areas;
        const fs::path path = lib;
        if (path.has_parent_path()) fs::create_directories(path.parent_path());
        write_text(path, liberty::write_library(info, results));
        std::printf("wrote %s\n", lib.c_str());
    }
    return 0;
}

// Tap and filler cells (LEF class CORE WELLTAP and CORE SPACER) have no function and so no model
bool has_model(const cells::RecipeEntry& entry) { return entry.macro_class == "CORE"; }

int command_verilog(Arguments args) {
    const fs::path cells_dir = args.option("--cells", "cells");
    const std::string liberty_path = args.option("--liberty", "lib/amber_a8t_typ_1p20V_25C.lib");
    const fs::path out = args.option("--out", (fs::path("build") / "verilog" / "amber_a8t.v").string());
    if (!args.words.empty()) throw std::runtime_error("unknown option or word " + args.words.front());

    std::vector<verilog::Model> models;
    std::string sources;
    for (const auto& entry : cells::recipes())
        if (has_model(entry)) {
            const std::string path = (cells_dir / (entry.name + ".v")).generic_string();
            models.push_back(verilog::read_model(path, entry.name));
            sources += path + ", ";
        }
    const auto library = liberty::read(liberty_path);
    liberty::check_tables(library);
    // The Liberty file's folder and the output path stay out of the first line, so that a copy written from
    // the rebuilt Liberty equals the committed file
    const std::string first_line = "// Generated by amber-arbiter verilog from " + sources.substr(0, sources.size() - 2) +
                                   " and the Liberty file " + fs::path(liberty_path).filename().generic_string() +
                                   "; edit those, not this file";
    const std::string text = verilog::library_text(library, models, first_line);

    if (out.has_parent_path()) fs::create_directories(out.parent_path());
    write_text(out, text);
    std::cout << "wrote " << out.generic_string() << ": " << models.size() << " models\n";
    return 0;
}

int command_results(Arguments args) {
    const fs::path runs = args.option("--runs", (fs::path("build") / "results").string());
    const fs::path lef_dir = args.option("--lef", "lef");
    const std::string kit_lef = args.option("--kit-lef", "");
    const fs::path out = args.option("--out", (fs::path("doc") / "results.rst").string());
    if (!args.words.empty()) throw std::runtime_error("unknown argument " + args.words.front());
    fs::path kit = kit_lef;
    if (kit.empty()) {
        const char* root = std::getenv("PDK_ROOT");
        if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set, and no --kit-lef is given");
        kit = fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
    }
    const auto text = characterise::results_document(characterise::gather_results(runs, lef_dir, kit));
    if (out.has_parent_path()) fs::create_directories(out.parent_path());
    write_text(out, text);
    std::printf("wrote %s\n", out.string().c_str());
    return 0;
}

int command_faults(Arguments args) {
    const fs::path cells_dir = args.option("--cells", "cells");
    const std::string length_word = args.option("--length", "3");
    const bool rst = args.flag("--rst");
    const auto names = args.names();
    if (names.empty()) throw std::runtime_error("name a cell or a .gates file");
    std::size_t used = 0;
    int length = -1;
    try {
        length = std::stoi(length_word, &used);
    } catch (const std::exception&) {
    }
    if (used != length_word.size() || length < 0 || length > 8)
        throw std::runtime_error("--length takes a whole number from 0 to 8, not '" + length_word + "'");

    // Every model is read and checked before any is analysed
    std::vector<faults::Circuit> circuits;
    for (const auto& name : names) {
        const bool file = fs::path(name).extension() == ".gates";
        const std::string path = file ? name : (cells_dir / (name + ".gates")).generic_string();
        faults::Circuit circuit(faults::read_model(path));
        if (file) {
            if (!circuit.model().terminals.empty())
                throw faults::ModelError(path + ": device terminals need the cell's schematic; name the cell instead");
        } else {
            if (circuit.model().name != name) throw faults::ModelError(path + " holds " + circuit.model().name + ", not " + name);
            circuit.check_against(cells::read_schematic((cells_dir / (name + ".spice")).generic_string()));
        }
        circuits.push_back(std::move(circuit));
    }
    for (std::size_t i = 0; i < circuits.size(); ++i) {
        const auto table = faults::analyse(circuits[i], length);
        std::cout << (i ? "\n" : "") << (rst ? faults::table_rst(circuits[i], table) : faults::table_text(circuits[i], table));
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << kUsage;
        return 2;
    }
    const std::string command = argv[1];
    Arguments args{std::vector<std::string>(argv + 2, argv + argc)};
    try {
        if (command == "template") return command_template(args);
        if (command == "draw") return command_draw(args);
        if (command == "access") return command_access(args);
        if (command == "characterise") return command_characterise(args);
        if (command == "verilog") return command_verilog(args);
        if (command == "results") return command_results(args);
        if (command == "faults") return command_faults(args);
        if (command == "help" || command == "--help" || command == "-h") {
            std::cout << kUsage;
            return 0;
        }
        std::cerr << "amber-arbiter: unknown command " << command << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "amber-arbiter " << command << ": " << error.what() << "\n";
        return 1;
    }
}
