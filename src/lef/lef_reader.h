#pragma once

#include <string>
#include <vector>

#include "geom/layout.h"
#include "lef/lef_writer.h"

namespace amber::lef {

// One RECT of a PORT or of OBS, with the layer named before it
struct Shape {
    std::string layer;
    geom::Box box;
};

struct MacroPin {
    std::string name;
    geom::PinDirection direction = geom::PinDirection::Input;
    geom::PinUse use = geom::PinUse::Signal;
    std::vector<Shape> shapes;
};

struct Macro {
    std::string name;
    std::string macro_class;
    std::string site;  // empty when the macro names none
    geom::Coord width = 0;
    geom::Coord height = 0;
    std::vector<MacroPin> pins;
    std::vector<Shape> obstructions;

    const MacroPin* pin(const std::string& name) const;
};

// Reads the LEF that our writer emits and the kit's cell LEF: the header, UNITS, PROPERTYDEFINITIONS,
// SITE, and MACROs with SIZE, SITE, PROPERTY, PINs (DIRECTION, USE, SHAPE, NETEXPR, the kit's antenna
// statements, PORT with LAYER and RECT) and OBS. Each statement stands on one line, closed by its ';'.
// An unknown statement, a bad number, an off-grid coordinate or a missing END is a LefError
// that names the source and line.
std::vector<Macro> parse_lef(const std::string& text, const std::string& source);

// A missing or unreadable file is a LefError naming the path
std::vector<Macro> read_lef(const std::string& path);

// The macro of that name in the file; a file without it is a LefError
Macro read_macro(const std::string& path, const std::string& name);

}  // namespace amber::lef
