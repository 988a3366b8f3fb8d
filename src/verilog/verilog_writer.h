#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/liberty_reader.h"

namespace amber::verilog {

class VerilogError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Each path delay is the table entry at the second input transition and the second load
constexpr std::size_t kTransitionPoint = 1;
constexpr std::size_t kLoadPoint = 1;

// The entry of a delay table over input_net_transition and total_output_net_capacitance (in either
// order); a LibertyError at the table when it has too few points, other variables, or an entry of
// zero or less
double path_delay(const liberty::Table& table, const std::string& arc);

// Shortest text that reads back as the same double
std::string number_text(double value);

// One path per arc: (A => Y) = (rise, fall) with both tables. An arc with one table is edge-sensitive,
// e.g. (negedge R1 => (G0 : 1'b1)) = rise, so that the other edge of the input takes no delay from it.
std::string specify_line(const liberty::TimingArc& arc, const std::string& cell);

// The specify block of a cell, empty when it has no arcs
std::string specify_block(const std::vector<liberty::TimingArc>& arcs, const std::string& cell);

// `timescale for the library's time_unit, e.g. 1ns/1ps
std::string timescale(const std::string& time_unit);

// A hand-written functional model: one module named as its cell, with no specify block
struct Model {
    std::string cell;
    std::string source;
    std::string text;
    std::vector<std::string> ports;
};

Model parse_model(const std::string& text, const std::string& source, const std::string& cell);
Model read_model(const std::string& path, const std::string& cell);

// The model with the block placed before its endmodule
std::string with_specify(const Model& model, const std::string& block);

// The library file: first_line, the timescale, then each model with its cell's paths from the Liberty.
// An arc whose pins are not ports of the model is a VerilogError.
std::string library_text(const liberty::Group& library, const std::vector<Model>& models, const std::string& first_line);

}  // namespace amber::verilog
