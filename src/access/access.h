#pragma once

#include <array>
#include <cstddef>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geom.h"
#include "geom/layout.h"
#include "lef/lef_reader.h"
#include "tech/rules.h"
#include "tech/template.h"

namespace amber::access {

class AccessError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A signal pin needs this many access points
inline constexpr std::size_t kLeastPoints = 2;

// The Via1 cut, its Metal1 landing and the Metal2 stub over it, all centred on one point
struct ViaStack {
    geom::Coord cut = 0;               // V1.a
    geom::Coord cut_space = 0;         // V1.b
    geom::Coord metal1_side = 0;       // V1.c
    geom::Coord metal1_end = 0;        // V1.c1
    geom::Coord stub_width = 0;        // M2.a, the Metal2 track width
    geom::Coord stub_length = 0;       // from M2.d
    geom::Coord metal2_space = 0;      // M2.b
    geom::Coord metal2_enclosure = 0;  // M2.c

    // Throws tech::RuleError when the track width cannot enclose the cut by M2.c
    static ViaStack from_rules(const tech::Rules& rules);

    geom::Box cut_at(geom::Point centre) const;
    // The Metal1 landing, V1.c1 at the ends along y, then along x
    std::array<geom::Box, 2> landings_at(geom::Point centre) const;
    geom::Box stub_at(geom::Point centre) const;
};

struct PinPoints {
    std::string pin;
    geom::PinUse use = geom::PinUse::Signal;
    std::vector<geom::Point> points;  // sorted by x, then y

    bool judged() const { return use == geom::PinUse::Signal; }
};

struct CellPoints {
    std::string cell;
    std::vector<PinPoints> pins;  // in the macro's order
};

// The macro's pins must be the PORTS that PORT_SOURCE, a schematic or netlist, gives the cell: VDD of USE
// POWER, VSS of USE GROUND and every other port of USE SIGNAL. A pin missing, one too many or one of
// another use is an AccessError that names the pins and both files.
void check_pins(const lef::Macro& macro, const std::string& lef_source, const std::vector<std::string>& ports,
                const std::string& port_source);

// Candidates are the crossings of the Metal2 tracks whose centre lies inside the macro with the pin tracks.
// A crossing is an access point of a pin when a landing in either orientation lies inside the pin's Metal1,
// the stub keeps M2.b from every Metal2 shape of the macro and the cut keeps V1.b from every Via1 shape.
// A macro on another site or of another height than the template's row is an AccessError, as its pins
// follow other tracks.
CellPoints find_points(const lef::Macro& macro, const tech::Template& row, const ViaStack& via);

struct WeakestPin {
    std::string cell;
    std::string pin;
    std::size_t points = 0;
};

// The signal pin with the fewest points, the first in order among equals; none without a signal pin
std::optional<WeakestPin> weakest_pin(const std::vector<CellPoints>& cells);

// Signal pins with fewer than kLeastPoints points, in order
std::vector<WeakestPin> short_pins(const std::vector<CellPoints>& cells);

// "inv_x1 A 2 0.240,1.260 0.240,1.680"
std::string report_line(const CellPoints& cell, const PinPoints& pin);

}  // namespace amber::access
