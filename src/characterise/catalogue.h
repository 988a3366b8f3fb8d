#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/logic.h"

namespace amber::characterise {

enum class Edge { rise, fall };

const char* edge_name(Edge edge);

struct Step {
    std::string pin;
    bool level = false;
    double hold = 1;  // settling times before the next change
};

// Input levels at time zero, then changes that each get time to settle
struct Sequence {
    Levels start;
    std::vector<Step> steps;

    double held(std::size_t count) const;  // settling times that the first count steps are held
};

struct OutputChange {
    std::string pin;
    Edge edge = Edge::rise;
};

// One measured input change, from a settled state reached by its set-up sequence
struct Event {
    std::string name;
    Sequence setup;
    Step edge;
    std::vector<OutputChange> outputs;
    std::string start_state;  // the `when` of the static state its set-up reaches
    std::string end_state;    // the `when` of the static state it ends in

    Edge input_edge() const { return edge.level ? Edge::rise : Edge::fall; }
};

struct StaticState {
    std::string when;
    Sequence sequence;
    bool test_mode = false;  // left out of the mean leakage
};

struct Instance {
    std::string cell;
    std::map<std::string, std::string> nets;  // port to net
};

enum class CellKind { combinational, tie, state, physical };

struct CellSpec {
    std::string name;
    CellKind kind = CellKind::combinational;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;        // combinational and tie outputs
    std::vector<std::string> state_nodes;                 // statetable cells
    std::vector<std::string> table_inputs;
    std::vector<std::string> table_rows;
    std::map<std::string, std::string> state_functions;  // output to node
    std::vector<Event> events;
    std::vector<StaticState> states;
    std::vector<Instance> parts;  // a cell built of other cells' netlists, as the kit MUTEX is
    double settle_scale = 1;      // for cells with a weaker output than an x1 inverter's
};

// The library's cells in the order of signoff's [library] list, and the kit cells compared with them
const std::vector<std::string>& library_cells();
const CellSpec& cell_spec(const std::string& name);

// Exposed for the tests
CellSpec combinational_spec(const std::string& name, const std::vector<std::string>& inputs,
                            const std::map<std::string, std::string>& functions);
// With a mode pin, the grants are the latch's nodes gated by it, and the pin's low level is test mode
CellSpec mutex_spec(const std::string& name, const std::string& mode = "");

}  // namespace amber::characterise
