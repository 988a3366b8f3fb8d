#pragma once

#include <string>
#include <vector>

#include "geom/geom.h"
#include "tech/rules.h"

namespace amber::tech {

// The amber_a8t row template; all lengths in nm from the row's lower left corner
struct Template {
    std::string site_name = "amber_a8t";
    geom::Coord site_width = 480;
    geom::Coord row_height = 3360;
    geom::Coord track_pitch = 420;
    geom::Coord rail_width = 300;
    int first_pin_track = 2;
    int last_pin_track = 6;

    geom::Coord n_active_bottom = 300;
    geom::Coord n_active_max_width = 660;
    geom::Coord p_active_top = 3060;
    geom::Coord p_active_max_width = 1000;
    geom::Coord well_edge = 1620;  // NWell and pSD start here
    int tap_sites = 2;

    // Derived from the rule file
    geom::Coord nwell_top = 0;       // P active top plus NW.c
    geom::Coord nwell_overhang = 0;  // past the cell sides, so a one-site cell meets NW.a
    geom::Coord edge_clearance = 0;  // least distance of device active from a cell side
    geom::Coord tie_inset = 0;       // least distance of a tap's tie from its side
    geom::Coord gate_clearance = 0;  // least distance of any gate from a cell side, pSD.i
    geom::Coord lowest_free_metal1 = 0;   // VSS rail edge plus M1.b
    geom::Coord highest_free_metal1 = 0;  // VDD rail edge less M1.b
    geom::Coord tap_distance = 0;    // largest gap between taps in a row, from LU.a and LU.b

    static Template derive(const Rules& rules);

    geom::Coord metal1_track(int index) const { return index * track_pitch; }
    geom::Coord metal2_track(int index) const { return site_width / 2 + index * site_width; }
    geom::Coord tap_width() const { return tap_sites * site_width; }

    // Each fact with the rule it rests on, for the template command
    std::vector<std::string> report(const Rules& rules) const;
};

}  // namespace amber::tech
