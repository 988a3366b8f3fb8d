#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geom.h"

namespace amber::cells {

class SchematicError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Channel { N, P };

struct Transistor {
    std::string name;
    std::string drain, gate, source, bulk;
    Channel channel = Channel::N;
    geom::Coord width = 0;   // nm, whole device
    geom::Coord length = 0;  // nm
    int fingers = 1;
};

// One .subckt of a hand-written schematic, with sg13_lv_nmos and sg13_lv_pmos devices
struct Schematic {
    std::string name;
    std::string origin;  // the file or text it was read from
    std::vector<std::string> ports;
    std::vector<Transistor> devices;

    const Transistor& device(const std::string& name) const;
    bool has_port(const std::string& port) const;
};

Schematic parse_schematic(const std::string& text, const std::string& origin);
Schematic read_schematic(const std::string& path);

// SPICE number with an optional scale suffix ("0.64u", "640n", "1.2e-6") in nm
geom::Coord spice_length_nm(const std::string& value, const std::string& where);

}  // namespace amber::cells
