#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace amber::faults {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Kind { Nand, Nor, Inverter, Filter };

struct Component {
    std::string name;
    Kind kind = Kind::Nand;
    std::vector<std::string> inputs;  // a filter's are its gate input, then its source input
    std::string output;
    int line = 0;
};

// Holds its net at 1 while the enable input is 0. It is an attribute of the net, not a driver, so the
// net stays one fault site after the pull-up point.
struct Pullup {
    std::string name;
    std::string net;
    std::string enable;
    int line = 0;
};

// A wire label of the paper or a device-terminal mapping, kept with its line until the segments exist
struct SegmentNote {
    std::string segment;
    std::string label;                   // for a label line
    std::vector<std::string> terminals;  // for a terminals line, as DEVICE.d, .g, .s or .b
    int line = 0;
};

// A gate-level model of one cell, as read from a .gates file
struct Model {
    std::string name;
    std::string origin;
    std::vector<std::string> inputs;
    std::vector<int> reset;  // each input's value in the reset state
    std::vector<std::string> outputs;
    std::vector<Component> components;
    std::vector<Pullup> pullups;
    std::vector<SegmentNote> labels;
    std::vector<SegmentNote> terminals;

    // "file:line"
    std::string where(int line) const;
};

Model parse_model(const std::string& text, const std::string& origin);
Model read_model(const std::string& path);

const char* kind_name(Kind kind);

}  // namespace amber::faults
