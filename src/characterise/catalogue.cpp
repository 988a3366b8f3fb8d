#include "characterise/catalogue.h"

#include <stdexcept>

namespace amber::characterise {

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

double Sequence::held(std::size_t count) const {
    double total = 0;
    for (std::size_t k = 0; k < count; ++k) total += steps.at(k).hold;
    return total;
}

namespace {

Levels all_low(const std::vector<std::string>& pins) {
    Levels levels;
    for (const auto& pin : pins) levels[pin] = false;
    return levels;
}

std::string side_text(const std::vector<std::string>& inputs, const std::string& pin, const Levels& levels) {
    std::string text;
    for (const auto& other : inputs)
        if (other != pin) text += (text.empty() ? "" : " ") + other + "=" + (levels.at(other) ? "1" : "0");
    return text.empty() ? text : " (" + text + ")";
}

}  // namespace

CellSpec combinational_spec(const std::string& name, const std::vector<std::string>& inputs,
                            const std::map<std::string, std::string>& functions) {
    CellSpec spec;
    spec.name = name;
    spec.kind = inputs.empty() ? CellKind::tie : CellKind::combinational;
    spec.inputs = inputs;
    spec.functions = functions;
    std::map<std::string, Function> parsed;
    for (const auto& [output, text] : functions) {
        spec.outputs.push_back(output);
        parsed.emplace(output, Function::parse(text));
    }

    const std::size_t count = std::size_t{1} << inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        Levels levels;
        for (std::size_t i = 0; i < inputs.size(); ++i) levels[inputs[i]] = ((code >> (inputs.size() - 1 - i)) & 1) != 0;
        spec.states.push_back({inputs.empty() ? std::string() : when_of(inputs, levels), {levels, {}}});
    }

    for (const auto& pin : inputs) {
        for (std::size_t code = 0; code < count; ++code) {
            Levels before;
            for (std::size_t i = 0; i < inputs.size(); ++i)
                before[inputs[i]] = ((code >> (inputs.size() - 1 - i)) & 1) != 0;
            Levels after = before;
            after[pin] = !before[pin];
            Event event;
            for (const auto& output : spec.outputs) {
                const bool from = parsed.at(output)(before);
                const bool to = parsed.at(output)(after);
                if (from != to) event.outputs.push_back({output, to ? Edge::rise : Edge::fall});
            }
            if (event.outputs.empty()) continue;
            event.name = pin + (after[pin] ? " rise" : " fall") + side_text(inputs, pin, before);
            event.setup = {before, {}};
            event.edge = {pin, after[pin]};
            event.start_state = when_of(inputs, before);
            event.end_state = when_of(inputs, after);
            spec.events.push_back(event);
        }
    }
    return spec;
}

// Two requests and two grants; the state is the latch, which a statetable names W0 and W1
CellSpec mutex_spec(const std::string& name, const std::string& mode) {
    CellSpec spec;
    spec.name = name;
    spec.kind = CellKind::state;
    spec.inputs = {"R0", "R1"};
    spec.table_inputs = spec.inputs;
    if (!mode.empty()) spec.inputs.push_back(mode);
    spec.outputs = {"G0", "G1"};
    spec.state_nodes = {"W0", "W1"};
    // Requests that rise together from rest go to R0, as the functional model's default winner does
    spec.table_rows = {"L L : - - : L L", "H L : - - : H L", "L H : - - : L H",
                       "H H : L L : H L", "H H : H L : H L", "H H : L H : L H"};
    const std::string gate = mode.empty() ? "" : "&" + mode;
    spec.state_functions = {{"G0", "W0" + gate}, {"G1", "W1" + gate}};

    Levels rest = all_low(spec.inputs);
    if (!mode.empty()) rest[mode] = true;
    // A grant falls into test mode through MN1 with its gate near mid-rail. Into 300 fF at tt it takes 1.5 settling
    // times to come within 1e-4 VDD of its rest level, so the step that lowers M is held for two.
    const Step test_mode = {mode, false, 2};
    // A state's `when` names the winner by its grant, or in test mode, where both grants are low, by its latch node
    const auto when = [&](const std::vector<Step>& requests, bool test) {
        Levels levels = rest;
        for (const auto& step : requests) levels[step.pin] = step.level;
        std::string text = when_of(spec.table_inputs, levels);
        if (!mode.empty()) text += std::string(test ? "&!" : "&") + mode;
        if (requests.size() == 2) {
            const bool first = requests.front().pin == "R0";
            const std::string node = test ? "W" : "G";
            text += "&" + std::string(first ? "" : "!") + node + "0&" + (first ? "!" : "") + node + "1";
        }
        return text;
    };
    const std::vector<std::vector<Step>> held = {
        {}, {{"R0", true}}, {{"R1", true}}, {{"R0", true}, {"R1", true}}, {{"R1", true}, {"R0", true}}};
    for (const bool test : {false, true}) {
        if (test && mode.empty()) break;
        for (auto steps : held) {
            const auto text = when(steps, test);
            if (test) steps.push_back(test_mode);
            spec.states.push_back({text, {rest, steps}, test});
        }
    }

    for (int side = 0; side < 2; ++side) {
        const std::string request = side == 0 ? "R0" : "R1";
        const std::string other = side == 0 ? "R1" : "R0";
        const std::string grant = side == 0 ? "G0" : "G1";
        const std::string other_grant = side == 0 ? "G1" : "G0";
        const std::vector<Step> alone = {{request, true}};
        const std::vector<Step> waiting = {{request, true}, {other, true}};
        spec.events.push_back({request + " rise (" + other + " low)", {rest, {}}, {request, true},
                               {{grant, Edge::rise}}, when({}, false), when(alone, false)});
        spec.events.push_back({request + " fall (" + other + " low)", {rest, alone}, {request, false},
                               {{grant, Edge::fall}}, when(alone, false), when({}, false)});
        spec.events.push_back({request + " fall (" + other + " waiting)", {rest, waiting}, {request, false},
                               {{grant, Edge::fall}, {other_grant, Edge::rise}}, when(waiting, false),
                               when({{other, true}}, false)});
        if (mode.empty()) continue;
        for (const auto& steps : {alone, waiting}) {
            const std::string side_state =
                " (" + request + " granted with " + other + (steps.size() == 1 ? " low)" : " waiting)");
            auto lowered = steps;
            lowered.push_back(test_mode);
            spec.events.push_back({mode + " fall" + side_state, {rest, steps}, {mode, false}, {{grant, Edge::fall}},
                                   when(steps, false), when(steps, true)});
            spec.events.push_back({mode + " rise" + side_state, {rest, lowered}, {mode, true}, {{grant, Edge::rise}},
                                   when(steps, true), when(steps, false)});
        }
    }
    return spec;
}

const std::vector<std::string>& library_cells() {
    static const std::vector<std::string> names = {"inv_x1", "nand2_x1", "buf_x2", "tiehi", "tielo",
                                                   "mutex2_fc", "mutex2_dft", "tap", "fill1"};
    return names;
}

const CellSpec& cell_spec(const std::string& name) {
    static const std::map<std::string, CellSpec> specs = [] {
        std::map<std::string, CellSpec> table;
        auto add = [&](CellSpec spec) { table.emplace(spec.name, std::move(spec)); };
        add(combinational_spec("inv_x1", {"A"}, {{"Y", "!A"}}));
        add(combinational_spec("nand2_x1", {"A", "B"}, {{"Y", "!(A&B)"}}));
        add(combinational_spec("buf_x2", {"A"}, {{"X", "A"}}));
        add(combinational_spec("tiehi", {}, {{"L_HI", "1"}}));
        add(combinational_spec("tielo", {}, {{"L_LO", "0"}}));
        add(mutex_spec("mutex2_fc"));
        // G0 rises through U5's pMOS and MP1 in series, about three times slower than mutex2_fc's grant
        auto testable = mutex_spec("mutex2_dft", "M");
        testable.settle_scale = 3;
        add(testable);
        for (const char* physical : {"tap", "fill1"}) {
            CellSpec spec;
            spec.name = physical;
            spec.kind = CellKind::physical;
            add(spec);
        }
        add(combinational_spec("sg13g2_inv_1", {"A"}, {{"Y", "!A"}}));
        add(combinational_spec("sg13g2_nand2_1", {"A", "B"}, {{"Y", "!(A&B)"}}));
        // Four pMOS in series rise about three times slower than our x1 outputs
        auto nor4 = combinational_spec("sg13g2_nor4_1", {"A", "B", "C", "D"}, {{"Y", "!(A|B|C|D)"}});
        nor4.settle_scale = 3;
        add(nor4);
        // The tied-NOR4 MUTEX that the interconnect teams build from kit cells today
        auto kit = mutex_spec("kit_mutex2");
        const std::map<std::string, std::string> supplies = {{"VDD", "VDD"}, {"VSS", "VSS"}};
        auto with = [&](std::map<std::string, std::string> nets) {
            nets.insert(supplies.begin(), supplies.end());
            return nets;
        };
        kit.parts = {
            {"sg13g2_nand2_1", with({{"A", "R0"}, {"B", "R1N"}, {"Y", "R0N"}})},
            {"sg13g2_nand2_1", with({{"A", "R1"}, {"B", "R0N"}, {"Y", "R1N"}})},
            {"sg13g2_nor4_1", with({{"A", "R0N"}, {"B", "R0N"}, {"C", "R0N"}, {"D", "R0N"}, {"Y", "G0"}})},
            {"sg13g2_nor4_1", with({{"A", "R1N"}, {"B", "R1N"}, {"C", "R1N"}, {"D", "R1N"}, {"Y", "G1"}})},
        };
        kit.settle_scale = 3;
        add(kit);
        return table;
    }();
    const auto found = specs.find(name);
    if (found == specs.end()) throw std::runtime_error("no characterisation entry for cell " + name);
    return found->second;
}

}  // namespace amber::characterise
