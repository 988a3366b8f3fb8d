#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "access/access.h"
#include "cells/painter.h"
#include "cells/schematic.h"
#include "gds/gds_writer.h"
#include "lef/lef_reader.h"
#include "lef/lef_writer.h"
#include "tech/rules.h"
#include "tech/template.h"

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
    "  access [--lef DIR] [--figures] [--netlist FILE | CELL...]\n"
    "                                   Metal2 access points of each pin of DIR/CELL.lef (default: build/lef,\n"
    "                                   every recipe, or the subcircuits of FILE) as CELL PIN N x,y ...;\n"
    "                                   exits 1 when a signal pin has fewer than two; --figures prints\n"
    "                                   points = N for each signal pin, for signoff\n"
    "  help                             this text\n";

struct Arguments {
    std::vector<std::string> words;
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

lef::Site site_of(const tech::Template& row) { return {row.site_name, row.site_width, row.row_height, "Y", "CORE"}; }

int command_template() {
    const auto rules = tech::Rules::for_kit("ihp-sg13g2");
    const auto row = tech::Template::derive(rules);
    for (const auto& line : row.report(rules)) std::cout << line << "\n";
    return 0;
}

int command_draw(Arguments args) {
    const fs::path cells_dir = args.option("--cells", "cells");
    const fs::path out = args.option("--out", "build");
    for (const auto& word : args.words)
        if (!word.empty() && word[0] == '-') throw std::runtime_error("unknown option " + word);
    std::vector<std::string> names = args.words;
    if (names.empty())
        for (const auto& entry : cells::recipes()) names.push_back(entry.name);

    // Every name and schematic is checked before anything is written, so a bad name leaves no files behind
    std::vector<std::pair<const cells::RecipeEntry*, cells::Schematic>> jobs;
    for (const auto& name : names) {
        const auto& entry = cells::recipe(name);
        const std::string path = (cells_dir / (name + ".spice")).string();
        auto schematic = cells::read_schematic(path);
        if (schematic.name != name) throw std::runtime_error(path + " holds " + schematic.name + ", not " + name);
        jobs.emplace_back(&entry, std::move(schematic));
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
    const std::string netlist = args.option("--netlist", "");
    bool figures = false;
    std::vector<std::string> names;
    for (const auto& word : args.words) {
        if (word == "--figures")
            figures = true;
        else if (!word.empty() && word[0] == '-')
            throw std::runtime_error("unknown option " + word);
        else
            names.push_back(word);
    }
    if (from_netlist) {
        if (!names.empty()) throw std::runtime_error("give cells or --netlist, not both");
        names = access::netlist_cells(netlist);
    }
    if (names.empty())
        for (const auto& entry : cells::recipes()) names.push_back(entry.name);

    const auto rules = tech::Rules::for_kit("ihp-sg13g2");
    const auto row = tech::Template::derive(rules);
    const auto via = access::ViaStack::from_rules(rules);
    std::vector<access::CellPoints> counted;
    for (const auto& name : names)
        counted.push_back(access::find_points(lef::read_macro((lef_dir / (name + ".lef")).string(), name), row, via));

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

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << kUsage;
        return 2;
    }
    const std::string command = argv[1];
    Arguments args{std::vector<std::string>(argv + 2, argv + argc)};
    try {
        if (command == "template") return command_template();
        if (command == "draw") return command_draw(args);
        if (command == "access") return command_access(args);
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
