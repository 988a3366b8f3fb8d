#include "tech/template.h"

#include <algorithm>
#include <iomanip>
#include <sstream>

namespace amber::tech {

namespace {

std::string um(geom::Coord nm) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(3) << static_cast<double>(nm) / 1000.0;
    return out.str();
}

geom::Coord up_to_grid(geom::Coord value) { return (value + geom::kGrid - 1) / geom::kGrid * geom::kGrid; }

}  // namespace

Template Template::derive(const Rules& rules) {
    Template t;
    t.nwell_top = t.p_active_top + rules.nm("NW.c");
    t.tie_inset = up_to_grid((rules.nm("Act.b") + 1) / 2);
    // A tap has pSD only over its p tie, which reaches the tap's sides so that taps side by side share it
    t.edge_clearance = std::max({t.tie_inset, rules.nm("pSD.c"), rules.nm("pSD.d")});
    // Wide enough for NW.a on a one-site cell, and for NW.e around a tap's n tie
    t.nwell_overhang = up_to_grid(std::max((rules.nm("NW.a") - t.site_width + 1) / 2, rules.nm("NW.e") - t.tie_inset));
    t.gate_clearance = rules.nm("pSD.i");
    t.lowest_free_metal1 = t.rail_width / 2 + rules.nm("M1.b");
    t.highest_free_metal1 = t.row_height - t.rail_width / 2 - rules.nm("M1.b");
    // A tap serves the cells on both sides: each may reach LU.a (or LU.b) from the tie,
    // less the tap itself and one site of margin on each side.
    geom::Coord reach = std::min(rules.nm("LU.a"), rules.nm("LU.b"));
    t.tap_distance = 2 * reach - t.tap_width() - 2 * t.site_width;
    return t;
}

std::vector<std::string> Template::report(const Rules& rules) const {
    std::vector<std::string> lines;
    auto line = [&](const std::string& name, geom::Coord value, const std::string& basis) {
        std::ostringstream out;
        out << std::left << std::setw(22) << name << std::right << std::setw(9) << um(value) << " um  " << basis;
        lines.push_back(out.str());
    };
    lines.push_back("site " + site_name + " " + um(site_width) + " x " + um(row_height) + " um, CLASS CORE, SYMMETRY Y");
    lines.push_back("rule file " + rules.path());
    line("site_width", site_width, "plan");
    line("row_height", row_height, "plan, eight tracks");
    line("track_pitch", track_pitch, "plan, Metal1 and Metal3 horizontal");
    line("metal2_first_track", metal2_track(0), "site centre, Metal2 and Metal4 vertical");
    line("rail_width", rail_width, "plan, not wider than M1.e width " + um(rules.nm("M1.e.width")));
    line("lowest_free_metal1", lowest_free_metal1, "VSS rail edge + M1.b " + um(rules.nm("M1.b")));
    line("highest_free_metal1", highest_free_metal1, "VDD rail edge - M1.b");
    line("pin_track_low", metal1_track(first_pin_track), "track " + std::to_string(first_pin_track));
    line("pin_track_high", metal1_track(last_pin_track), "track " + std::to_string(last_pin_track));
    line("n_active_bottom", n_active_bottom, "plan");
    line("n_active_max_width", n_active_max_width, "plan, one finger");
    line("p_active_top", p_active_top, "plan");
    line("p_active_max_width", p_active_max_width, "plan, one finger");
    line("well_edge", well_edge, "NWell and pSD lower edge");
    line("nwell_top", nwell_top, "P active top + NW.c " + um(rules.nm("NW.c")));
    line("nwell_overhang", nwell_overhang, "past each side, NW.a " + um(rules.nm("NW.a")) + " on one site, NW.e " + um(rules.nm("NW.e")) + " at a tie");
    line("edge_clearance", edge_clearance, "device active from a cell side, pSD.c and pSD.d " + um(rules.nm("pSD.c")));
    line("tie_inset", tie_inset, "tap tie from a cell side, Act.b " + um(rules.nm("Act.b")) + " / 2");
    line("gate_clearance", gate_clearance, "gate from a cell side, pSD.i " + um(rules.nm("pSD.i")));
    line("tap_width", tap_width(), std::to_string(tap_sites) + " sites");
    line("tap_distance", tap_distance,
         "2 x min(LU.a, LU.b) " + um(std::min(rules.nm("LU.a"), rules.nm("LU.b"))) + " - tap width - 2 sites");
    return lines;
}

}  // namespace amber::tech
