#pragma once

#include <stdexcept>
#include <string>

#include "geom/layout.h"

namespace amber::lef {

class LefError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Site {
    std::string name;
    geom::Coord width;
    geom::Coord height;
    std::string symmetry = "Y";
    std::string site_class = "CORE";
};

// Nanometres as micrometres with three decimals, 3360 -> "3.360"
std::string microns(geom::Coord nanometres);

// VERSION, BUSBITCHARS, DIVIDERCHAR and UNITS
std::string header();

std::string site_text(const Site& site);

// The macro's pins from cell.pins in their order, and OBS for Metal1 outside the pins and for all Metal2.
// The outline must start at the origin and span whole sites.
std::string macro_text(const geom::CellLayout& cell, const Site& site, const std::string& macro_class);

}  // namespace amber::lef
