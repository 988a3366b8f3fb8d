#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace amber::spice {

class NetlistError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;  // with those of its '+' lines
    int line = 0;
};

// The subcircuits of a SPICE netlist, in order. Every byte must be printable ASCII, a tab or a line end,
// since ngspice drops a line that it cannot read and the run then fails far from the cause. A .subckt
// without a name, inside another, given twice, with a port twice or without its .ends is a NetlistError
// that names the source and line.
std::vector<Subcircuit> parse_subcircuits(const std::string& text, const std::string& source);

// A missing or unreadable file is a NetlistError naming the path
std::vector<Subcircuit> read_subcircuits(const std::filesystem::path& path);

// The subcircuit of that name in the file; a file without it is a NetlistError
Subcircuit read_subcircuit(const std::filesystem::path& path, const std::string& name);

}  // namespace amber::spice
