#pragma once

#include <cstdint>
#include <optional>
#include <string>
#include <vector>

#include "cells/schematic.h"
#include "faults/model.h"

namespace amber::faults {

// Three-valued logic
enum class Value : std::uint8_t { Zero, One, Unknown };

char value_char(Value value);

enum class SegmentKind {
    Stem,    // the whole net, or its part after the pull-up point
    Branch,  // from a fan-out point to one reader
    Driver,  // a pulled-up net's part from its driver to the pull-up point
};

// A wire segment: each net with more than one reader has a stem and a branch a reader. Names are
// "R0N" for a stem, "R0N>U2" for a branch to U2 and "U5>X0" for a driver's part of a pulled-up net.
struct Segment {
    std::string name;
    std::string net;
    SegmentKind kind = SegmentKind::Stem;
    std::string label;                   // the paper's wire label, if any
    std::vector<std::string> terminals;  // device terminals it stands for, in a cell model
};

struct Fault {
    int segment = 0;
    Value stuck = Value::Zero;
};

// One input change a step, from the reset state; the vector after each step, in the model's input order
using Sequence = std::vector<int>;

struct Observation {
    std::vector<std::vector<Value>> vectors;  // inputs after the reset state and after each step
    std::vector<std::vector<Value>> outputs;  // outputs at the same points
};

struct FaultRow {
    Fault fault;
    std::vector<Fault> class_members;  // equivalent faults, the row's fault first
    bool detected = false;
    Sequence test;
    Observation fault_free, faulty;
};

struct Table {
    std::string cell;
    std::string origin;
    int length = 3;
    int segments = 0;
    int faults = 0;
    int after_equivalence = 0;
    std::vector<FaultRow> rows;  // after dominance

    int detected() const;
};

// The model's nets, segments and the readers' view of them
class Circuit {
public:
    explicit Circuit(Model model);

    const Model& model() const { return model_; }
    const std::vector<Segment>& segments() const { return segments_; }
    int segment(const std::string& name) const;  // -1 when there is none

    // Applies the reset state to a circuit of unknown values, then each step
    Observation run(const Sequence& steps, const std::optional<Fault>& fault) const;

    // Every device terminal that a mapped segment names must sit on its net in the schematic, and the
    // driver and branches of a net with fan-out must name all of that net's terminals between them
    void check_against(const cells::Schematic& schematic) const;

    struct Part {
        Kind kind;
        std::vector<int> inputs;  // segments read
        int output_net;
    };
    struct Net {
        std::string name;
        int input = -1;          // the input port that drives it
        int driver = -1;         // or the component
        int stem = -1;           // segment
        int driver_segment = -1; // segment before the pull-up point, or -1
        int pullup_enable = -1;  // segment the pull-up reads, or -1
        int pullup = -1;
        std::vector<std::string> driver_terminals, pullup_terminals;
    };
    const std::vector<Part>& parts() const { return parts_; }
    const std::vector<Net>& nets() const { return nets_; }
    const std::vector<int>& output_segments() const { return output_segments_; }

private:
    Model model_;
    std::vector<Segment> segments_;
    std::vector<Net> nets_;
    std::vector<Part> parts_;
    std::vector<int> output_segments_;
    std::vector<int> segment_net_;

    int net_index(const std::string& name) const;
    Value read(int segment, const std::vector<Value>& driven, const std::vector<Value>& inputs,
               const std::optional<Fault>& fault) const;
    void settle(std::vector<Value>& driven, const std::vector<Value>& inputs, const std::optional<Fault>& fault,
                bool toward_unknown) const;
};

// Every fault, collapsed by equivalence and dominance, each with its shortest test of up to length steps
Table analyse(const Circuit& circuit, int length);

// Plain text for the terminal and the CI log
std::string table_text(const Circuit& circuit, const Table& table);
// reStructuredText tables for the faults document
std::string table_rst(const Circuit& circuit, const Table& table);

std::string coverage_line(const Table& table);

}  // namespace amber::faults
