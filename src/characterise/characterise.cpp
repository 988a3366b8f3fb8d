#include "characterise/characterise.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "spice/netlist.h"
#include "spice/session.h"

namespace amber::characterise {

namespace fs = std::filesystem;
using spice::seconds;

const Grid& kit_grid() {
    static const Grid grid = {
        {0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9},
        {0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12},
    };
    return grid;
}

const StateResult& CellResult::state(const std::string& when) const {
    for (const auto& entry : states)
        if (entry.when == when) return entry;
    throw std::runtime_error(spec->name + ": no result for static state " + when);
}

namespace {

constexpr double kLead = 50e-12;        // rest before the first change
constexpr double kSetupRamp = 50e-12;   // full swing of a set-up step
constexpr double kFullSwing = 1 / 0.6;  // a straight ramp's full time over its 20 % to 80 % time
// A static state is held this long before its current is read, since the inner node of an off stack can take
// microseconds to leak to its level after the last edge
constexpr double kHold = 50e-6;
constexpr double kSettled = 0.02;       // share of VDD an output may lack at the window's end
// An output that starts away from its level in the static state that the set-up reaches moves its 50 % crossing by
// about that offset over its 20 % to 80 % slope. The shift may be 1 % of the delay or 0.4 ps, whichever is more, a
// fifth of the 5 % or 2 ps to which signoff holds a table.
constexpr double kStartShift = 0.01;
constexpr double kStartShiftFloor = 0.4e-12;
// In test mode a grant rests at its filter's ratioed low, which the midrail_grant row bounds at 0.10 VDD, so an
// output change that ends in a test-mode state is held to that bound in place of kSettled
constexpr double kTestModeLow = 0.10;
constexpr double kSettledCurrent = 0.01;  // change of a static state's current over the hold's second half
constexpr double kCurrentFloor = 1e-13;

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string number(double value) { return seconds(value); }

std::string node_of(const CellSpec& spec, const std::string& port) {
    if (port == "VDD") return "vdd";
    if (port == "VSS") return "0";
    const bool known = std::count(spec.inputs.begin(), spec.inputs.end(), port) ||
                       std::count(spec.outputs.begin(), spec.outputs.end(), port);
    if (!known) throw std::runtime_error(spec.name + ": port " + port + " is neither an input, an output nor a supply");
    return lower(port);
}

// Start of the sequence's step at the index, or of the measured edge after the last step
std::string step_time(const Sequence& sequence, std::size_t index) {
    return number(kLead) + "+" + number(sequence.held(index)) + "*settle";
}

// A source's waveform over the set-up steps and, when it is the measured pin, the edge at tm
std::string waveform(const std::string& pin, const Sequence& sequence, const Step* edge) {
    const auto start = sequence.start.find(pin);
    bool level = start != sequence.start.end() && start->second;
    std::string text = "pwl(0 {" + std::string(level ? "vdd" : "0") + "}";
    for (std::size_t k = 0; k < sequence.steps.size(); ++k) {
        const auto& step = sequence.steps[k];
        if (step.pin != pin) continue;
        if (step.level == level) throw std::runtime_error("set-up step " + pin + " does not change the level");
        text += " {" + step_time(sequence, k) + "} {" + (level ? "vdd" : "0") + "} {" + step_time(sequence, k) + "+" +
                number(kSetupRamp) + "} {" + (step.level ? "vdd" : "0") + "}";
        level = step.level;
    }
    if (edge && edge->pin == pin) {
        if (edge->level == level) throw std::runtime_error("measured edge " + pin + " does not change the level");
        const auto at = step_time(sequence, sequence.steps.size());
        text += " {" + at + "} {" + (level ? "vdd" : "0") + "} {" + at + "+slew*" + number(kFullSwing) + "} {" +
                (edge->level ? "vdd" : "0") + "}";
    }
    return text + ")";
}

std::string fixture(const Plan& plan, const CellSpec& spec, const fs::path& netlist, const std::vector<std::string>& ports,
                    const Sequence& sequence,
                    const Step* edge, const std::string& title, bool leakage) {
    std::ostringstream out;
    out << "* " << spec.name << ": " << title << "\n";
    out << spice::model_lines(plan.corner.process);
    out << ".include \"" << fs::absolute(netlist).string() << "\"\n";
    out << ".temp " << plan.corner.temperature << "\n";
    out << ".param vdd=" << plan.corner.vdd << " slew=" << number(plan.grid.slews.front())
        << " load=" << number(plan.grid.loads.front()) << " settle=" << number(settle_time(plan.corner, spec, 0)) << "\n";
    out << "xdut";
    for (const auto& port : ports) out << " " << node_of(spec, port);
    out << " " << spec.name << "\n";
    out << "vvdd vdd 0 {vdd}\n";
    for (const auto& pin : spec.inputs) out << "v" << lower(pin) << " " << lower(pin) << " 0 " << waveform(pin, sequence, edge) << "\n";
    for (const auto& pin : spec.outputs) out << "c" << lower(pin) << " " << lower(pin) << " 0 {load}\n";
    // Leakage currents are picoamperes, below the default absolute tolerance and gmin
    if (leakage)
        out << ".option method=gear reltol=1e-4 abstol=1e-16 gmin=1e-15\n";
    else
        out << ".option method=gear reltol=1e-4 trtol=0.15\n";
    out << ".end\n";
    return out.str();
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::string event_file(const CellSpec& spec, std::size_t index) { return spec.name + ".event" + std::to_string(index) + ".cir"; }
std::string state_file(const CellSpec& spec, std::size_t index) { return spec.name + ".state" + std::to_string(index) + ".cir"; }

struct Window {
    double edge = 0, stop = 0, step = 0, settle = 0;
};

Window window_of(const Plan& plan, const CellSpec& spec, const Event& event, double slew, double load) {
    Window window;
    window.settle = settle_time(plan.corner, spec, load);
    window.edge = kLead + event.setup.held(event.setup.steps.size()) * window.settle;
    const double span = slew * kFullSwing + window.settle;
    window.stop = window.edge + span;
    window.step = span / 200;
    return window;
}

}  // namespace

double settle_time(const Corner& corner, const CellSpec& spec, double load) {
    // Long enough for an x1 output driving 300 fF to come within 2 % of its rail
    const double scale = (corner.process == "ss" ? 1.8 : 1.0) * spec.settle_scale;
    return scale * (0.4e-9 + 16e3 * load);
}

std::vector<std::string> spec_ports(const CellSpec& spec) {
    std::vector<std::string> ports = spec.inputs;
    ports.insert(ports.end(), spec.outputs.begin(), spec.outputs.end());
    ports.push_back("VDD");
    ports.push_back("VSS");
    return ports;
}

namespace {

void check_netlist(const fs::path& netlist, const CellSpec& spec) {
    const auto subcircuit = spice::read_subcircuit(netlist, spec.name);
    const auto wanted = spec_ports(spec);
    const auto at = netlist.string() + ":" + std::to_string(subcircuit.line) + ": .subckt " + spec.name;
    for (const auto& port : wanted)
        if (!std::count(subcircuit.ports.begin(), subcircuit.ports.end(), port))
            throw std::runtime_error(at + " lacks the port " + port + ", which the cell's spec expects");
    for (const auto& port : subcircuit.ports)
        if (!std::count(wanted.begin(), wanted.end(), port))
            throw std::runtime_error(at + " has the port " + port + ", which the cell's spec does not expect");
}

}  // namespace

void check_plan(const Plan& plan) {
    for (std::size_t i = 0; i < plan.cells.size(); ++i) {
        const auto& name = plan.cells[i];
        if (std::count(plan.cells.begin(), plan.cells.begin() + static_cast<long>(i), name))
            throw std::runtime_error("cell " + name + " is named twice");
        const auto& spec = cell_spec(name);
        if (spec.kind == CellKind::physical) continue;
        if (spec.parts.empty()) check_netlist(plan.netlists / (name + ".spice"), spec);
        for (const auto& part : spec.parts) check_netlist(plan.netlists / (part.cell + ".spice"), cell_spec(part.cell));
    }
}

namespace {

// A built cell's netlist goes in the run folder: its parts' netlists and one subcircuit of them
fs::path netlist_of(const Plan& plan, const CellSpec& spec) {
    if (spec.parts.empty()) return plan.netlists / (spec.name + ".spice");
    std::ostringstream out;
    out << "* " << spec.name << ", built by amber-arbiter characterise from the netlists of its parts\n";
    std::vector<std::string> included;
    for (const auto& part : spec.parts)
        if (std::find(included.begin(), included.end(), part.cell) == included.end()) {
            included.push_back(part.cell);
            out << ".include \"" << fs::absolute(plan.netlists / (part.cell + ".spice")).string() << "\"\n";
        }
    out << ".subckt " << spec.name;
    for (const auto& port : spec_ports(spec)) out << " " << port;
    out << "\n";
    for (std::size_t k = 0; k < spec.parts.size(); ++k) {
        const auto& part = spec.parts[k];
        out << "x" << k;
        for (const auto& port : spice::read_subcircuit(plan.netlists / (part.cell + ".spice"), part.cell).ports) {
            const auto net = part.nets.find(port);
            if (net == part.nets.end()) throw std::runtime_error(spec.name + ": port " + port + " of " + part.cell + " is not connected");
            out << " " << net->second;
        }
        out << " " << part.cell << "\n";
    }
    out << ".ends " << spec.name << "\n";
    const auto path = fs::absolute(plan.folder / (spec.name + ".spice"));
    write_file(path, out.str());
    return path;
}

}  // namespace

std::string write_session(const Plan& plan) {
    check_plan(plan);
    fs::create_directories(plan.folder);
    spice::write_spiceinit(plan.folder);
    const double vdd = plan.corner.vdd;
    std::ostringstream control;
    control << "* amber-arbiter characterise at " << plan.corner.name << "\n.control\n";
    for (const auto& name : plan.cells) {
        const auto& spec = cell_spec(name);
        if (spec.kind == CellKind::physical) continue;
        const auto netlist = netlist_of(plan, spec);
        const auto ports = spice::read_subcircuit(netlist, name).ports;
        for (std::size_t s = 0; s < spec.states.size(); ++s) {
            const auto& state = spec.states[s];
            write_file(plan.folder / state_file(spec, s),
                       fixture(plan, spec, netlist, ports, state.sequence, nullptr, "static state " + state.when, true));
            const double settle = settle_time(plan.corner, spec, plan.grid.loads.front());
            const double hold = kLead + state.sequence.held(state.sequence.steps.size()) * settle + kHold;
            control << "source " << state_file(spec, s) << "\n";
            control << "tran " << number(kHold / 1000) << " " << number(hold) << "\n";
            control << "meas tran i_vdd avg i(vvdd) from=" << number(hold - kHold / 10) << " to=" << number(hold) << "\n";
            control << "meas tran i_early avg i(vvdd) from=" << number(hold - kHold / 2) << " to="
                    << number(hold - kHold / 4) << "\n";
            std::string fields = "i_vdd=$&i_vdd i_early=$&i_early";
            for (const auto& pin : spec.outputs) {
                control << "meas tran v_" << lower(pin) << " avg v(" << lower(pin) << ") from=" << number(hold - kHold / 10)
                        << " to=" << number(hold) << "\n";
                fields += " v_" + lower(pin) + "=$&v_" + lower(pin);
            }
            for (const auto& pin : spec.inputs) {
                control << "meas tran i_" << lower(pin) << " avg i(v" << lower(pin) << ") from=" << number(hold - kHold / 10)
                        << " to=" << number(hold) << "\n";
                fields += " i_" + lower(pin) + "=$&i_" + lower(pin);
            }
            control << "echo \"@m cell=" << name << " state=" << s << " " << fields << "\"\ndestroy all\n";
        }
        for (std::size_t e = 0; e < spec.events.size(); ++e) {
            const auto& event = spec.events[e];
            write_file(plan.folder / event_file(spec, e),
                       fixture(plan, spec, netlist, ports, event.setup, &event.edge, event.name, false));
            control << "source " << event_file(spec, e) << "\n";
            const std::string input = lower(event.edge.pin);
            const char* input_sense = event.edge.level ? "rise" : "fall";
            for (std::size_t i = 0; i < plan.grid.slews.size(); ++i)
                for (std::size_t j = 0; j < plan.grid.loads.size(); ++j) {
                    const double slew = plan.grid.slews[i];
                    const double load = plan.grid.loads[j];
                    const auto window = window_of(plan, spec, event, slew, load);
                    const auto from = number(window.edge);
                    control << "alterparam slew=" << number(slew) << "\nalterparam load=" << number(load)
                            << "\nalterparam settle=" << number(window.settle) << "\nreset\n";
                    control << "tran " << number(window.step) << " " << number(window.stop) << " 0 " << number(window.step)
                            << "\n";
                    std::string fields;
                    for (std::size_t o = 0; o < event.outputs.size(); ++o) {
                        const auto& change = event.outputs[o];
                        const std::string out = lower(change.pin);
                        const char* sense = change.edge == Edge::rise ? "rise" : "fall";
                        const double first = change.edge == Edge::rise ? 0.2 * vdd : 0.8 * vdd;
                        const double second = change.edge == Edge::rise ? 0.8 * vdd : 0.2 * vdd;
                        const auto k = std::to_string(o);
                        control << "meas tran d" << k << " trig v(" << input << ") val=" << number(vdd / 2) << " "
                                << input_sense << "=1 td=" << from << " targ v(" << out << ") val=" << number(vdd / 2) << " "
                                << sense << "=1 td=" << from << "\n";
                        control << "meas tran t" << k << " trig v(" << out << ") val=" << number(first) << " " << sense
                                << "=1 td=" << from << " targ v(" << out << ") val=" << number(second) << " " << sense
                                << "=1 td=" << from << "\n";
                        control << "meas tran a" << k << " find v(" << out << ") at=" << from << "\n";
                        control << "meas tran b" << k << " find v(" << out << ") at=" << number(window.stop - window.step) << "\n";
                        fields += " d" + k + "=$&d" + k + " t" + k + "=$&t" + k + " a" + k + "=$&a" + k + " b" + k + "=$&b" + k;
                    }
                    control << "meas tran q_vdd integ i(vvdd) from=" << from << " to=" << number(window.stop) << "\n";
                    control << "meas tran q_in integ i(v" << input << ") from=" << from << " to=" << number(window.stop) << "\n";
                    control << "echo \"@m cell=" << name << " event=" << e << " slew=" << i << " load=" << j << fields
                            << " q_vdd=$&q_vdd q_in=$&q_in\"\ndestroy all\n";
                }
        }
    }
    control << ".endc\n.end\n";
    const std::string deck = "session.sp";
    write_file(plan.folder / deck, control.str());
    return deck;
}

std::vector<CellResult> read_session(const Plan& plan, const std::string& log) {
    const auto found = spice::records(log);
    std::map<std::string, std::vector<const spice::Record*>> by_cell;
    for (const auto& record : found) by_cell[record.field("cell")].push_back(&record);

    const double vdd = plan.corner.vdd;
    std::vector<CellResult> results;
    for (const auto& name : plan.cells) {
        const auto& spec = cell_spec(name);
        CellResult result;
        result.spec = &spec;
        if (spec.kind == CellKind::physical) {
            results.push_back(result);
            continue;
        }
        std::map<std::string, const spice::Record*> states;
        std::map<std::string, const spice::Record*> points;
        for (const auto* record : by_cell[name]) {
            std::string key;
            if (record->fields.count("state"))
                key = record->field("state");
            else
                key = record->field("event") + "/" + record->field("slew") + "/" + record->field("load");
            auto& slot = record->fields.count("state") ? states[key] : points[key];
            if (slot) throw std::runtime_error(record->label() + ": measured twice");
            slot = record;
        }

        for (std::size_t s = 0; s < spec.states.size(); ++s) {
            const auto& state = spec.states[s];
            const auto found_state = states.find(std::to_string(s));
            if (found_state == states.end())
                throw std::runtime_error(name + " static state " + (state.when.empty() ? "(only)" : state.when) +
                                         ": no measurement in the log");
            const auto& record = *found_state->second;
            const auto where = name + " static state " + state.when;
            const auto value = [&](const std::string& key) { return record.number(key, where); };
            StateResult entry;
            entry.when = state.when;
            entry.supply_current = -value("i_vdd");
            const double early = -value("i_early");
            if (std::fabs(early - entry.supply_current) > kSettledCurrent * std::fabs(entry.supply_current) + kCurrentFloor)
                throw std::runtime_error(where + ": supply current not settled (" + number(early) + " A, then " +
                                         number(entry.supply_current) + " A)");
            entry.supply_power = vdd * entry.supply_current;
            entry.test_mode = state.test_mode;
            for (const auto& pin : spec.outputs) entry.levels[pin] = value("v_" + lower(pin));
            entry.power = entry.supply_power;
            Levels levels = state.sequence.start;
            for (const auto& step : state.sequence.steps) levels[step.pin] = step.level;
            for (const auto& pin : spec.inputs)
                if (levels[pin]) entry.power += -vdd * value("i_" + lower(pin));
            result.states.push_back(entry);
        }

        for (std::size_t e = 0; e < spec.events.size(); ++e) {
            const auto& event = spec.events[e];
            EventResult entry;
            entry.event = &event;
            const auto& start_state = result.state(event.start_state);
            const auto& end_state = result.state(event.end_state);
            const double standing = end_state.supply_current;
            entry.points.assign(plan.grid.slews.size(), std::vector<EventPoint>(plan.grid.loads.size()));
            for (std::size_t i = 0; i < plan.grid.slews.size(); ++i)
                for (std::size_t j = 0; j < plan.grid.loads.size(); ++j) {
                    const std::string key = std::to_string(e) + "/" + std::to_string(i) + "/" + std::to_string(j);
                    const auto where = name + " " + event.name + " at slew " + std::to_string(i) + ", load " +
                                       std::to_string(j);
                    const auto found_point = points.find(key);
                    if (found_point == points.end()) throw std::runtime_error(where + ": no measurement in the log");
                    const auto& record = *found_point->second;
                    const auto value = [&](const std::string& key) { return record.number(key, where); };
                    const double load = plan.grid.loads[j];
                    const auto window = window_of(plan, spec, event, plan.grid.slews[i], load);
                    EventPoint point;
                    point.window = window.stop - window.edge;
                    point.supply_charge = -value("q_vdd");
                    point.input_charge = std::fabs(value("q_in"));
                    double loads_charge = 0;
                    for (std::size_t o = 0; o < event.outputs.size(); ++o) {
                        const auto k = std::to_string(o);
                        Measured measured;
                        measured.delay = value("d" + k);
                        measured.transition = value("t" + k);
                        const double start = value("a" + k);
                        const double end = value("b" + k);
                        const auto& pin = event.outputs[o].pin;
                        const double level = start_state.levels.at(pin);
                        const double shift = std::fabs(start - level) / vdd * kFullSwing * measured.transition;
                        if (shift > std::max(kStartShift * std::fabs(measured.delay), kStartShiftFloor))
                            throw std::runtime_error(where + ": " + pin + " stands at " + number(start) +
                                                     " V as the edge starts, against " + number(level) +
                                                     " V in the static state " + event.start_state +
                                                     ", which moves its 50 % crossing by about " + number(shift) +
                                                     " s; its set-up has not settled");
                        measured.swing = end - start;
                        const bool rise = event.outputs[o].edge == Edge::rise;
                        const double rail = rise ? vdd : 0;
                        const double share = end_state.test_mode ? kTestModeLow : kSettled;
                        if (std::fabs(end - rail) > share * vdd)
                            throw std::runtime_error(where + ": " + event.outputs[o].pin + " ends at " + number(end) +
                                                     " V, not settled within the window");
                        if (rise) loads_charge += load * measured.swing;
                        point.outputs.push_back(measured);
                    }
                    point.energy = vdd * (point.supply_charge - standing * point.window - loads_charge);
                    entry.points[i][j] = point;
                }
            result.events.push_back(std::move(entry));
        }
        results.push_back(std::move(result));
    }
    return results;
}

std::vector<CellResult> characterise(const Plan& plan) {
    const auto deck = write_session(plan);
    const auto log = spice::run(plan.folder, deck, "session.log");
    return read_session(plan, log);
}

std::vector<ArcTables> arc_tables(const CellResult& cell) {
    std::vector<ArcTables> tables;
    for (const auto& output : cell.spec->outputs)
        for (const auto& related : cell.spec->inputs)
            for (Edge edge : {Edge::rise, Edge::fall}) {
                std::vector<std::pair<const EventResult*, std::size_t>> sources;
                for (const auto& event : cell.events)
                    for (std::size_t o = 0; o < event.event->outputs.size(); ++o)
                        if (event.event->edge.pin == related && event.event->outputs[o].pin == output &&
                            event.event->outputs[o].edge == edge)
                            sources.emplace_back(&event, o);
                if (sources.empty()) continue;
                ArcTables arc;
                arc.output = output;
                arc.related = related;
                arc.edge = edge;
                const auto rows = sources.front().first->points.size();
                const auto columns = sources.front().first->points.front().size();
                auto blank = std::vector<std::vector<double>>(rows, std::vector<double>(columns));
                arc.delay = arc.transition = arc.energy = blank;
                arc.chosen.assign(rows, std::vector<std::string>(columns));
                for (std::size_t i = 0; i < rows; ++i)
                    for (std::size_t j = 0; j < columns; ++j) {
                        const std::pair<const EventResult*, std::size_t>* slowest = nullptr;
                        for (const auto& source : sources)
                            if (!slowest || source.first->points[i][j].outputs[source.second].delay >
                                                slowest->first->points[i][j].outputs[slowest->second].delay)
                                slowest = &source;
                        const auto& point = slowest->first->points[i][j];
                        arc.delay[i][j] = point.outputs[slowest->second].delay;
                        arc.transition[i][j] = point.outputs[slowest->second].transition;
                        // An event that moves two grants is shared between them, so a power tool counts it once
                        arc.energy[i][j] = point.energy / static_cast<double>(point.outputs.size());
                        arc.chosen[i][j] = slowest->first->event->name;
                    }
                tables.push_back(std::move(arc));
            }
    return tables;
}

Summary summarise(const CellResult& cell, std::size_t slew, std::size_t load) {
    Summary summary;
    for (const auto& event : cell.events) {
        const auto& point = event.points.at(slew).at(load);
        summary.energy += point.energy;
        ++summary.events;
        for (const auto& output : point.outputs) {
            summary.delay += output.delay;
            summary.transition += output.transition;
            ++summary.arcs;
        }
    }
    for (const auto& state : cell.states) {
        if (state.test_mode) continue;
        summary.supply_leakage += state.supply_power;
        ++summary.states;
    }
    if (summary.events) summary.energy /= summary.events;
    if (summary.arcs) {
        summary.delay /= summary.arcs;
        summary.transition /= summary.arcs;
    }
    if (summary.states) summary.supply_leakage /= summary.states;
    return summary;
}

}  // namespace amber::characterise
