#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "characterise/catalogue.h"
#include "characterise/corner.h"

namespace amber::characterise {

// Input transition (20 % to 80 %, s) and output load (F) of the 7 x 7 tables
struct Grid {
    std::vector<double> slews;
    std::vector<double> loads;
};

// The kit's index ranges, so that our tables sit beside sg13g2_inv_1's
const Grid& kit_grid();

struct Measured {
    double delay = 0;       // s, input 50 % to output 50 %
    double transition = 0;  // s, output 20 % to 80 %
    double swing = 0;       // V, output end less start
};

struct EventPoint {
    std::vector<Measured> outputs;  // as the event lists them
    double supply_charge = 0;       // C drawn from VDD over the window
    double input_charge = 0;        // C through the switching input's source, absolute
    double window = 0;              // s
    double energy = 0;              // J, internal: less standing current and the loads' charge
};

struct EventResult {
    const Event* event = nullptr;
    std::vector<std::vector<EventPoint>> points;  // [slew][load]
};

struct StateResult {
    std::string when;
    double supply_current = 0;  // A drawn from VDD
    double supply_power = 0;    // W, VDD times the supply current
    double power = 0;           // W from every source, as Liberty's leakage_power
    bool test_mode = false;
    std::map<std::string, double> levels;  // V at each output
};

struct CellResult {
    const CellSpec* spec = nullptr;
    std::vector<StateResult> states;
    std::vector<EventResult> events;

    const StateResult& state(const std::string& when) const;
};

struct Plan {
    Corner corner;
    Grid grid;
    std::vector<std::string> cells;
    std::filesystem::path netlists;  // CELL.spice from signoff extract
    std::filesystem::path folder;    // the session's own run folder
};

// Window after an edge for a given load: long enough for a grant into the largest load to settle
double settle_time(const Corner& corner, const CellSpec& spec, double load);

// The ports that a cell's subcircuit must have: its inputs, its outputs, VDD and VSS
std::vector<std::string> spec_ports(const CellSpec& spec);

// What the session needs that can be found wrong before ngspice starts: each cell known and named once,
// and each netlist that the session includes readable text with the cell's subcircuit and the ports of
// its spec. Throws naming the file and, where a line is at fault, the line.
void check_plan(const Plan& plan);

// Checks the plan, then writes the session deck and one fixture per event and static state; returns the
// deck's name
std::string write_session(const Plan& plan);
std::vector<CellResult> read_session(const Plan& plan, const std::string& log);
std::vector<CellResult> characterise(const Plan& plan);

// One timing group's tables: at each point the side state with the longest delay, as signoff judges it
struct ArcTables {
    std::string output;
    std::string related;
    Edge edge = Edge::rise;
    std::vector<std::vector<double>> delay, transition, energy;
    std::vector<std::vector<std::string>> chosen;  // event names
};

std::vector<ArcTables> arc_tables(const CellResult& cell);

// Paper's figures: means over timing arcs at one grid point, and over the static states of normal mode. Its
// leakage is VDD times the supply current, so unlike Liberty's it leaves out the power of inputs held high
struct Summary {
    double delay = 0, transition = 0, energy = 0, supply_leakage = 0;
    int arcs = 0, events = 0, states = 0;
};

Summary summarise(const CellResult& cell, std::size_t slew, std::size_t load);

}  // namespace amber::characterise
