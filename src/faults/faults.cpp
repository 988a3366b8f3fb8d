#include "faults/faults.h"

#include <algorithm>
#include <cstdio>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>

namespace amber::faults {

namespace {

Value lub(Value a, Value b) { return a == b ? a : Value::Unknown; }

Value evaluate(Kind kind, const std::vector<Value>& in) {
    const auto has = [&](Value v) { return std::find(in.begin(), in.end(), v) != in.end(); };
    switch (kind) {
        case Kind::Nand:
            if (has(Value::Zero)) return Value::One;
            return has(Value::Unknown) ? Value::Unknown : Value::Zero;
        case Kind::Nor:
            if (has(Value::One)) return Value::Zero;
            return has(Value::Unknown) ? Value::Unknown : Value::One;
        case Kind::Inverter:
            return in[0] == Value::Unknown ? Value::Unknown : in[0] == Value::Zero ? Value::One : Value::Zero;
        case Kind::Filter:
            if (in[0] == Value::One || in[1] == Value::Zero) return Value::Zero;
            if (in[0] == Value::Zero && in[1] == Value::One) return Value::One;
            return Value::Unknown;
    }
    return Value::Unknown;
}

struct Reader {
    enum { Pin, Pullup, Output } kind;
    int index;  // component, pull-up or output port
    int pin = 0;
};

class Classes {
public:
    explicit Classes(std::size_t size) : parent(size) { std::iota(parent.begin(), parent.end(), 0); }
    int find(int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); }
    void join(int a, int b) { parent[find(a)] = find(b); }

private:
    std::vector<int> parent;
};

int fault_index(int segment, Value stuck) { return 2 * segment + (stuck == Value::One); }

std::string vector_text(const std::vector<Value>& values) {
    std::string text = "{";
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i) text += ",";
        text += value_char(values[i]);
    }
    return text + "}";
}

// The vectors from the first step on; the reset vector alone for a test of no steps
std::string sequence_text(const std::vector<std::vector<Value>>& vectors) {
    if (vectors.size() == 1) return vector_text(vectors[0]);
    std::string text;
    for (std::size_t i = 1; i < vectors.size(); ++i) text += (i > 1 ? "->" : "") + vector_text(vectors[i]);
    return text;
}

using Grid = std::vector<std::vector<std::string>>;

std::vector<std::size_t> column_widths(const Grid& grid) {
    std::vector<std::size_t> widths(grid[0].size(), 0);
    for (const auto& row : grid)
        for (std::size_t c = 0; c < row.size(); ++c) widths[c] = std::max(widths[c], row[c].size());
    return widths;
}

std::string grid_line(const std::vector<std::string>& row, const std::vector<std::size_t>& widths) {
    std::string line;
    for (std::size_t c = 0; c < row.size(); ++c)
        line += row[c] + (c + 1 < row.size() ? std::string(widths[c] - row[c].size() + 2, ' ') : "");
    return line + "\n";
}

std::string grid_text(const Grid& grid) {
    const auto widths = column_widths(grid);
    std::string text;
    for (const auto& row : grid) text += grid_line(row, widths);
    return text;
}

std::string grid_rst(const Grid& grid) {
    const auto widths = column_widths(grid);
    std::vector<std::string> rules;
    for (const auto width : widths) rules.push_back(std::string(width, '='));
    const auto rule = grid_line(rules, widths);
    std::string text = rule + grid_line(grid[0], widths) + rule;
    for (std::size_t r = 1; r < grid.size(); ++r) text += grid_line(grid[r], widths);
    return text + rule;
}

Grid fault_grid(const Circuit& circuit, const Table& table) {
    Grid grid{{"node", "fault", "detectable", "test", "fault-free", "faulty"}};
    for (const auto& row : table.rows) {
        const auto& segment = circuit.segments()[row.fault.segment];
        const std::string node = segment.label.empty() ? segment.name : segment.label;
        const std::string fault = row.fault.stuck == Value::Zero ? "SA0" : "SA1";
        if (row.detected)
            grid.push_back({node, fault, "yes", sequence_text(row.fault_free.vectors),
                            sequence_text(row.fault_free.outputs), sequence_text(row.faulty.outputs)});
        else
            grid.push_back({node, fault, "no", "none within " + std::to_string(table.length) + " steps", "-", "-"});
    }
    return grid;
}

bool has_terminals(const Circuit& circuit) {
    for (const auto& segment : circuit.segments())
        if (!segment.terminals.empty()) return true;
    return false;
}

Grid segment_grid(const Circuit& circuit) {
    Grid grid{{"segment", "label", "stands for"}};
    const auto joined = [](const std::vector<std::string>& words) {
        std::string text;
        for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
        return text;
    };
    for (const auto& segment : circuit.segments()) {
        std::string stands = joined(segment.terminals);
        if (segment.kind == SegmentKind::Stem) {
            stands = "net " + segment.net;
            for (const auto& net : circuit.nets()) {
                if (net.name != segment.net) continue;
                if (!net.driver_terminals.empty()) stands += ", driven at " + joined(net.driver_terminals);
                if (!net.pullup_terminals.empty()) stands += ", pulled up at " + joined(net.pullup_terminals);
            }
        }
        grid.push_back({segment.name, segment.label.empty() ? "-" : segment.label, stands});
    }
    return grid;
}

std::string reset_text(const Model& model) {
    std::string names = "{";
    std::vector<Value> values;
    for (std::size_t i = 0; i < model.inputs.size(); ++i) {
        names += (i ? "," : "") + model.inputs[i];
        values.push_back(model.reset[i] ? Value::One : Value::Zero);
    }
    return names + "} = " + vector_text(values);
}

std::string counts_text(const Table& table) {
    return std::to_string(table.segments) + " segments, " + std::to_string(table.faults) + " faults, " +
           std::to_string(table.after_equivalence) + " after equivalence, " + std::to_string(table.rows.size()) +
           " after dominance";
}

}  // namespace

char value_char(Value value) { return value == Value::Zero ? '0' : value == Value::One ? '1' : 'X'; }

int Table::detected() const {
    return static_cast<int>(std::count_if(rows.begin(), rows.end(), [](const FaultRow& row) { return row.detected; }));
}

Circuit::Circuit(Model model) : model_(std::move(model)) {
    for (std::size_t i = 0; i < model_.inputs.size(); ++i) {
        Net net;
        net.name = model_.inputs[i];
        net.input = static_cast<int>(i);
        nets_.push_back(net);
    }
    for (std::size_t i = 0; i < model_.components.size(); ++i) {
        Net net;
        net.name = model_.components[i].output;
        net.driver = static_cast<int>(i);
        nets_.push_back(net);
    }

    std::vector<std::vector<Reader>> readers(nets_.size());
    for (std::size_t c = 0; c < model_.components.size(); ++c)
        for (std::size_t p = 0; p < model_.components[c].inputs.size(); ++p)
            readers[net_index(model_.components[c].inputs[p])].push_back({Reader::Pin, static_cast<int>(c), static_cast<int>(p)});
    std::vector<int> pullup_of(nets_.size(), -1);
    for (std::size_t u = 0; u < model_.pullups.size(); ++u) {
        readers[net_index(model_.pullups[u].enable)].push_back({Reader::Pullup, static_cast<int>(u)});
        pullup_of[net_index(model_.pullups[u].net)] = static_cast<int>(u);
    }
    for (std::size_t o = 0; o < model_.outputs.size(); ++o)
        readers[net_index(model_.outputs[o])].push_back({Reader::Output, static_cast<int>(o)});

    parts_.resize(model_.components.size());
    for (std::size_t c = 0; c < model_.components.size(); ++c) {
        parts_[c].kind = model_.components[c].kind;
        parts_[c].inputs.assign(model_.components[c].inputs.size(), -1);
        parts_[c].output_net = net_index(model_.components[c].output);
    }
    std::vector<int> pullup_segment(model_.pullups.size(), -1);
    output_segments_.assign(model_.outputs.size(), -1);

    const auto add = [&](const std::string& name, const std::string& net, SegmentKind kind) {
        segments_.push_back({name, net, kind, {}, {}});
        return static_cast<int>(segments_.size()) - 1;
    };
    for (std::size_t n = 0; n < nets_.size(); ++n) {
        auto& net = nets_[n];
        if (pullup_of[n] >= 0) {
            net.driver_segment = add(model_.components[net.driver].name + ">" + net.name, net.name, SegmentKind::Driver);
            net.pullup = pullup_of[n];
        }
        net.stem = add(net.name, net.name, SegmentKind::Stem);
        const auto& list = readers[n];
        for (const auto& reader : list) {
            int segment = net.stem;
            if (list.size() > 1) {
                std::string name;
                if (reader.kind == Reader::Pin) {
                    const auto& part = model_.components[reader.index];
                    name = net.name + ">" + part.name;
                    if (std::count(part.inputs.begin(), part.inputs.end(), net.name) > 1)
                        name += "." + std::to_string(reader.pin + 1);
                } else if (reader.kind == Reader::Pullup) {
                    name = net.name + ">" + model_.pullups[reader.index].name;
                } else {
                    name = net.name + ">output";
                }
                segment = add(name, net.name, SegmentKind::Branch);
            }
            if (reader.kind == Reader::Pin)
                parts_[reader.index].inputs[reader.pin] = segment;
            else if (reader.kind == Reader::Pullup)
                pullup_segment[reader.index] = segment;
            else
                output_segments_[reader.index] = segment;
        }
    }
    for (std::size_t n = 0; n < nets_.size(); ++n)
        if (pullup_of[n] >= 0) nets_[n].pullup_enable = pullup_segment[pullup_of[n]];
    for (const auto& piece : segments_) segment_net_.push_back(net_index(piece.net));

    std::set<int> labelled;
    std::set<std::string> labels;
    for (const auto& note : model_.labels) {
        const int s = segment(note.segment);
        if (s < 0) throw ModelError(model_.where(note.line) + ": label " + note.label + " names no segment " + note.segment);
        if (!labelled.insert(s).second)
            throw ModelError(model_.where(note.line) + ": segment " + segments_[s].name + " has a label already");
        if (!labels.insert(note.label).second)
            throw ModelError(model_.where(note.line) + ": label " + note.label + " is given twice");
        const int named = segment(note.label);
        if (named >= 0 && named != s)
            throw ModelError(model_.where(note.line) + ": label " + note.label + " is the name of another segment");
        segments_[s].label = note.label;
    }
    std::set<std::string> mapped;
    for (const auto& note : model_.terminals) {
        const auto where = model_.where(note.line) + ": ";
        if (!mapped.insert(note.segment).second) throw ModelError(where + "terminals of " + note.segment + " are given twice");
        const int s = segment(note.segment);
        if (s >= 0 && segments_[s].kind == SegmentKind::Stem)
            throw ModelError(where + note.segment + " is the whole net " + segments_[s].net +
                             ", which needs no terminals; name a branch, or the driver as DRIVER>NET");
        if (s >= 0) {
            segments_[s].terminals = note.terminals;
            continue;
        }
        // DRIVER>NET or PULLUP>NET names the terminals of a driver or pull-up that is no segment of its own
        const auto arrow = note.segment.find('>');
        bool found = false;
        if (arrow != std::string::npos)
            for (auto& net : nets_) {
                if (net.name != note.segment.substr(arrow + 1)) continue;
                const auto source = note.segment.substr(0, arrow);
                if (net.driver >= 0 && model_.components[net.driver].name == source) {
                    net.driver_terminals = note.terminals;
                    found = true;
                } else if (net.pullup >= 0 && model_.pullups[net.pullup].name == source) {
                    net.pullup_terminals = note.terminals;
                    found = true;
                }
            }
        if (!found) throw ModelError(where + "terminals of " + note.segment + ", which is no segment, driver or pull-up");
    }
}

int Circuit::net_index(const std::string& name) const {
    for (std::size_t n = 0; n < nets_.size(); ++n)
        if (nets_[n].name == name) return static_cast<int>(n);
    throw ModelError(model_.origin + ": no net " + name);
}

int Circuit::segment(const std::string& name) const {
    for (std::size_t s = 0; s < segments_.size(); ++s)
        if (segments_[s].name == name) return static_cast<int>(s);
    return -1;
}

Value Circuit::read(int segment, const std::vector<Value>& driven, const std::vector<Value>& inputs,
                    const std::optional<Fault>& fault) const {
    if (fault && fault->segment == segment) return fault->stuck;
    const auto& piece = segments_[segment];
    const auto& net = nets_[segment_net_[segment]];
    const auto driver_value = [&] { return net.input >= 0 ? inputs[net.input] : driven[net.driver]; };
    switch (piece.kind) {
        case SegmentKind::Branch:
            return read(net.stem, driven, inputs, fault);
        case SegmentKind::Driver:
            return driver_value();
        case SegmentKind::Stem:
            break;
    }
    if (net.driver_segment < 0) return driver_value();
    const Value base = read(net.driver_segment, driven, inputs, fault);
    const Value enable = read(net.pullup_enable, driven, inputs, fault);
    if (enable == Value::Zero) return Value::One;
    if (enable == Value::One) return base;
    return base == Value::One ? Value::One : Value::Unknown;
}

// Gauss-Seidel passes to a fixed point. Toward unknown, a value may only move to X (the first half of
// Eichelberger's ternary simulation, with the changing input at X); otherwise the values left unknown by
// that half settle or stay X.
void Circuit::settle(std::vector<Value>& driven, const std::vector<Value>& inputs, const std::optional<Fault>& fault,
                     bool toward_unknown) const {
    const std::size_t limit = 2 * parts_.size() + 4;
    for (std::size_t pass = 0; pass < limit; ++pass) {
        bool changed = false;
        for (std::size_t c = 0; c < parts_.size(); ++c) {
            std::vector<Value> in;
            for (const int segment : parts_[c].inputs) in.push_back(read(segment, driven, inputs, fault));
            Value next = evaluate(parts_[c].kind, in);
            if (toward_unknown) next = lub(driven[c], next);
            if (next != driven[c]) {
                driven[c] = next;
                changed = true;
            }
        }
        if (!changed) return;
    }
    throw std::logic_error(model_.origin + ": ternary simulation did not reach a fixed point");
}

Observation Circuit::run(const Sequence& steps, const std::optional<Fault>& fault) const {
    std::vector<Value> inputs;
    for (const int value : model_.reset) inputs.push_back(value ? Value::One : Value::Zero);
    std::vector<Value> driven(parts_.size(), Value::Unknown);
    Observation seen;
    const auto observe = [&] {
        std::vector<Value> outputs;
        for (const int segment : output_segments_) outputs.push_back(read(segment, driven, inputs, fault));
        seen.vectors.push_back(inputs);
        seen.outputs.push_back(outputs);
    };
    settle(driven, inputs, fault, false);
    observe();
    for (const int input : steps) {
        const Value next = inputs[input] == Value::One ? Value::Zero : Value::One;
        inputs[input] = Value::Unknown;
        settle(driven, inputs, fault, true);
        inputs[input] = next;
        settle(driven, inputs, fault, false);
        observe();
    }
    return seen;
}

void Circuit::check_against(const cells::Schematic& schematic) const {
    const auto& origin = model_.origin;
    std::set<std::string> signal_ports;
    for (const auto& port : schematic.ports)
        if (port != "VDD" && port != "VSS") signal_ports.insert(port);
    std::set<std::string> model_ports(model_.inputs.begin(), model_.inputs.end());
    model_ports.insert(model_.outputs.begin(), model_.outputs.end());
    for (const auto& port : signal_ports)
        if (!model_ports.count(port)) throw ModelError(origin + " lacks port " + port + " of " + schematic.origin);
    for (const auto& port : model_ports)
        if (!signal_ports.count(port)) throw ModelError(origin + ": port " + port + " is not a signal port of " + schematic.origin);

    // Terminal name to its node in the schematic; the bulk stays out, as it sits on a rail
    std::map<std::string, std::string> node_of;
    std::map<std::string, std::set<std::string>> on_net;
    for (const auto& device : schematic.devices)
        for (const auto& [letter, node] : {std::pair<char, std::string>{'d', device.drain}, {'g', device.gate}, {'s', device.source}}) {
            const std::string terminal = device.name + "." + letter;
            node_of[terminal] = node;
            on_net[node].insert(terminal);
        }
    for (const auto& net : nets_)
        if (!on_net.count(net.name) && !signal_ports.count(net.name))
            throw ModelError(origin + ": net " + net.name + " is not a node of " + schematic.origin);

    std::map<std::string, std::set<std::string>> claimed;
    const auto claim = [&](const std::string& owner, const std::string& net, const std::vector<std::string>& terminals) {
        for (const auto& terminal : terminals) {
            const auto found = node_of.find(terminal);
            if (found == node_of.end())
                throw ModelError(origin + ": " + owner + " names " + terminal + ", which " + schematic.origin + " lacks");
            if (found->second != net)
                throw ModelError(origin + ": " + owner + " names " + terminal + ", which sits on " + found->second + ", not " + net);
            if (!claimed[net].insert(terminal).second)
                throw ModelError(origin + ": " + terminal + " is named twice on " + net);
        }
    };
    for (const auto& segment : segments_) claim(segment.name, segment.net, segment.terminals);
    for (const auto& net : nets_) {
        if (net.driver >= 0) claim(model_.components[net.driver].name + ">" + net.name, net.name, net.driver_terminals);
        if (net.pullup >= 0) claim(model_.pullups[net.pullup].name + ">" + net.name, net.name, net.pullup_terminals);
    }
    // A net with fan-out or a pull-up must have each of its terminals named once, so that a branch tied at
    // transistor level stands for every device terminal it reaches
    for (const auto& net : nets_) {
        const bool split = std::any_of(segments_.begin(), segments_.end(), [&](const Segment& segment) {
            return segment.net == net.name && segment.kind != SegmentKind::Stem;
        });
        if (!split) continue;
        for (const auto& segment : segments_)
            if (segment.net == net.name && segment.kind == SegmentKind::Branch && segment.terminals.empty())
                throw ModelError(origin + ": branch " + segment.name + " names no device terminals");
        for (const auto& terminal : on_net[net.name])
            if (!claimed[net.name].count(terminal))
                throw ModelError(origin + ": " + terminal + " on " + net.name + " is named by no segment, driver or pull-up");
    }
}

Table analyse(const Circuit& circuit, int length) {
    if (length < 0) throw std::invalid_argument("a test length must not be negative");
    const auto& segments = circuit.segments();
    const auto& model = circuit.model();
    Table table;
    table.cell = model.name;
    table.origin = model.origin;
    table.length = length;
    table.segments = static_cast<int>(segments.size());
    table.faults = 2 * table.segments;

    // Port segments rank first, inputs then outputs, so that a class of equivalent faults is named by a port
    std::vector<int> rank(segments.size());
    std::iota(rank.begin(), rank.end(), static_cast<int>(segments.size()));
    int next = 0;
    for (const auto& name : model.inputs) rank[circuit.segment(name)] = next++;
    for (const int segment : circuit.output_segments()) rank[segment] = next++;

    Classes classes(2 * segments.size());
    const auto output_segment = [&](const Circuit::Part& part) {
        const auto& net = circuit.nets()[part.output_net];
        return net.driver_segment >= 0 ? net.driver_segment : net.stem;
    };
    for (const auto& part : circuit.parts()) {
        const int out = output_segment(part);
        for (const int in : part.inputs) {
            if (part.kind == Kind::Nand || part.kind == Kind::Inverter)
                classes.join(fault_index(in, Value::Zero), fault_index(out, Value::One));
            if (part.kind == Kind::Nor || part.kind == Kind::Inverter)
                classes.join(fault_index(in, Value::One), fault_index(out, Value::Zero));
        }
    }
    std::map<int, std::vector<int>> members;
    for (int f = 0; f < table.faults; ++f) members[classes.find(f)].push_back(f);
    table.after_equivalence = static_cast<int>(members.size());

    // An output SA0 of a NAND dominates each input SA1, and an output SA1 of a NOR each input SA0
    std::set<int> dropped;
    for (const auto& part : circuit.parts()) {
        if (part.kind != Kind::Nand && part.kind != Kind::Nor) continue;
        const Value at_output = part.kind == Kind::Nand ? Value::Zero : Value::One;
        const Value at_input = part.kind == Kind::Nand ? Value::One : Value::Zero;
        const int dominant = classes.find(fault_index(output_segment(part), at_output));
        for (const int in : part.inputs)
            if (classes.find(fault_index(in, at_input)) != dominant) dropped.insert(dominant);
    }

    std::vector<std::vector<int>> kept;
    for (auto& [root, list] : members) {
        if (dropped.count(root)) continue;
        std::sort(list.begin(), list.end(), [&](int a, int b) {
            return rank[a / 2] != rank[b / 2] ? rank[a / 2] < rank[b / 2] : a < b;
        });
        kept.push_back(list);
    }
    std::sort(kept.begin(), kept.end(), [&](const std::vector<int>& a, const std::vector<int>& b) {
        return rank[a[0] / 2] != rank[b[0] / 2] ? rank[a[0] / 2] < rank[b[0] / 2] : a[0] < b[0];
    });

    // Every sequence in order of length, then of the inputs changed
    std::vector<Sequence> sequences{{}};
    for (std::size_t start = 0; start < sequences.size(); ++start) {
        if (static_cast<int>(sequences[start].size()) == length) continue;
        for (std::size_t input = 0; input < model.inputs.size(); ++input) {
            auto longer = sequences[start];
            longer.push_back(static_cast<int>(input));
            sequences.push_back(longer);
        }
    }
    std::vector<Observation> fault_free;
    for (const auto& sequence : sequences) fault_free.push_back(circuit.run(sequence, std::nullopt));

    for (const auto& list : kept) {
        FaultRow row;
        for (const int f : list) row.class_members.push_back({f / 2, f % 2 ? Value::One : Value::Zero});
        row.fault = row.class_members.front();
        for (std::size_t s = 0; s < sequences.size() && !row.detected; ++s) {
            const auto faulty = circuit.run(sequences[s], row.fault);
            const auto& good = fault_free[s].outputs.back();
            const auto& bad = faulty.outputs.back();
            for (std::size_t o = 0; o < good.size(); ++o)
                if (good[o] != Value::Unknown && bad[o] != Value::Unknown && good[o] != bad[o]) row.detected = true;
            if (row.detected) {
                row.test = sequences[s];
                row.fault_free = fault_free[s];
                row.faulty = faulty;
            }
        }
        table.rows.push_back(row);
    }
    return table;
}

// "88.9", to one decimal
std::string coverage_percent(const Table& table) {
    char percent[32];
    std::snprintf(percent, sizeof percent, "%.1f",
                  table.rows.empty() ? 0.0 : 100.0 * table.detected() / static_cast<double>(table.rows.size()));
    return percent;
}

std::string coverage_line(const Table& table) {
    return "coverage " + table.cell + ": " + std::to_string(table.detected()) + " of " + std::to_string(table.rows.size()) +
           " collapsed faults detected, " + coverage_percent(table) + " %";
}

std::string table_text(const Circuit& circuit, const Table& table) {
    std::string text = table.cell + " (" + table.origin + "): " + counts_text(table) + "\n";
    text += "tests: sequences of up to " + std::to_string(table.length) +
            " single-input changes from the reset state " + reset_text(circuit.model()) + "\n\n";
    text += grid_text(fault_grid(circuit, table)) + "\n";
    if (has_terminals(circuit)) text += grid_text(segment_grid(circuit)) + "\n";
    return text + coverage_line(table) + "\n";
}

std::string table_rst(const Circuit& circuit, const Table& table) {
    std::string text = table.cell + "\n" + std::string(table.cell.size(), '~') + "\n\n";
    text += "The model ``" + table.origin + "`` has " + counts_text(table) + ". Its tests are sequences of up to " +
            std::to_string(table.length) + " single-input changes from the reset state " + reset_text(circuit.model()) +
            ".\n\n";
    text += grid_rst(fault_grid(circuit, table)) + "\n";
    text += "The coverage is " + std::to_string(table.detected()) + " of " + std::to_string(table.rows.size()) +
            " collapsed faults, " + coverage_percent(table) + " %.\n\n";
    if (has_terminals(circuit)) {
        text += "Each segment stands for these nets and device terminals of the schematic.\n\n";
        text += grid_rst(segment_grid(circuit)) + "\n";
    }
    return text;
}

}  // namespace amber::faults
