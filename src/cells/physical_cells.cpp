#include <algorithm>

#include "cells/painter.h"
#include "tech/layers.h"

namespace amber::cells {

namespace {

void expect_rails_only(const Schematic& schematic) {
    if (schematic.ports != std::vector<std::string>{"VDD", "VSS"} || !schematic.devices.empty())
        throw SchematicError(schematic.name + ": a tap or filler has the ports VDD VSS and no device");
}

}  // namespace

// Ties sit inside the device bands, so no tie crosses a row edge that a flipped neighbour's pSD may reach
geom::CellLayout draw_tap(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    expect_rails_only(schematic);
    Painter paint(schematic.name, row.tap_sites, rules, row);
    paint.frame(false);
    const Coord enclosure = rules.nm("Cnt.c"), height = paint.contact_size() + 2 * enclosure;
    const Coord endcap = rules.nm("M1.c1");

    // A pSD strip along the upper edge keeps a row's pSD joined across the tap. Without it, taps staggered
    // by their own width in flipped rows leave two pSD holes that meet only at a corner (pSD.a, pSD.b).
    const Box upper_strip(0, row.row_height - rules.nm("pSD.a"), paint.width(), row.row_height);
    paint.psd(upper_strip);

    // n tie in the p band: in NWell, no pSD; NW.e is met through the well's overhang
    const Coord n_inset = std::max({row.tie_inset, rules.nm("NW.e") - row.nwell_overhang, rules.nm("pSD.d1")});
    const Coord n_top = std::min(row.p_active_top, upper_strip.bottom() - rules.nm("pSD.d1"));
    Box n_tie(n_inset, n_top - height, paint.width() - n_inset, n_top);
    paint.active(n_tie);
    Box n_contacts = paint.contact_row(n_tie.centre().y, n_tie.left() + enclosure, n_tie.right() - enclosure);
    Box n_metal = n_contacts.enlarged(endcap, rules.nm("M1.c"));
    paint.metal1(n_metal.joined(Box(n_metal.left(), row.row_height, n_metal.right(), row.row_height)));

    // p tie in the n band: its pSD spans the tap, so taps side by side share it
    const Coord p_inset = std::max(row.tie_inset, rules.nm("pSD.c1"));
    Box p_tie(p_inset, row.n_active_bottom, paint.width() - p_inset, row.n_active_bottom + height);
    paint.active(p_tie);
    const Coord psd_margin = rules.nm("pSD.c1");
    paint.psd(Box(0, p_tie.bottom() - psd_margin, paint.width(), p_tie.top() + psd_margin));
    Box p_contacts = paint.contact_row(p_tie.centre().y, p_tie.left() + enclosure, p_tie.right() - enclosure);
    Box p_metal = p_contacts.enlarged(endcap, rules.nm("M1.c"));
    paint.metal1(p_metal.joined(Box(p_metal.left(), 0, p_metal.right(), 0)));
    return paint.finish(schematic.ports);
}

geom::CellLayout draw_fill1(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    expect_rails_only(schematic);
    Painter paint(schematic.name, 1, rules, row);
    paint.frame(true);
    return paint.finish(schematic.ports);
}

}  // namespace amber::cells
