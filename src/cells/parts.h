#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "cells/painter.h"

// Drawing steps that several recipes share
namespace amber::cells {

// Vertical extents of the two device bands and of their contact columns
struct Bands {
    Coord n_bottom, n_top, p_bottom, p_top;
    Coord n_contact_low, n_drain_low, n_contact_high;  // a drain column keeps M1.b from the rail
    Coord p_contact_low, p_contact_high, p_drain_high;
    Coord poly_low, poly_high;
};

Bands bands(const Painter& paint, Coord n_width, Coord p_width);

// A source column strapped to the rail at rail_y
void rail_column(Painter& paint, Coord x, Coord low, Coord high, Coord rail_y);

// Half sizes of a Via1 landing on Metal1: across and along the pad
Coord pad_half_width(const tech::Rules& rules);
Coord pad_half_length(const tech::Rules& rules);

// A vertical pin bar on a Metal2 track spanning the given pin tracks
Box pin_bar(const Painter& paint, int metal2_track, int low_track, int high_track);

// A gate contact with its poly pad; the pad is joined to the gate by the caller
Box gate_contact(Painter& paint, geom::Point centre);

// One n and one p device on a single gate: sources on the rails at the left, drains as far right as the
// side clearance allows. Draws actives, gate, rail columns and drain columns.
struct SingleGate {
    Coord gate_left, gate_right;
    Box n_drain, p_drain;  // Metal1 over each drain column
};
SingleGate single_gate(Painter& paint, const Bands& b, Coord length);

// The one device of a channel on a gate net, with one finger
const Transistor& only(const Schematic& schematic, Channel channel, const std::string& gate);

// One half of a cell whose halves are mirror images about its centre line. Side 0 is drawn as measured
// from the left side, side 1 from the right side.
struct MirroredHalf {
    Painter& paint;
    int side;

    Coord x(Coord measured) const { return side == 0 ? measured : paint.width() - measured; }
    Box box(Coord left, Coord bottom, Coord right, Coord top) const;
    // Metal1 over a column of contacts, which the caller paints
    Box column(Coord measured_x, Coord low, Coord high) const;
    // A gate contact with its poly pad, Cnt.d around the contact
    void gate_pad(Coord measured_x, Coord y) const;
};

// Refuses a schematic whose ports differ from the recipe's, naming its file and the ports found
void expect_ports(const Schematic& schematic, const std::vector<std::string>& ports);

// Refuses a schematic with another number of devices than the recipe draws
void expect_device_count(const Schematic& schematic, std::size_t count);

}  // namespace amber::cells
