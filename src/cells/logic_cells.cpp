#include <algorithm>

#include "cells/painter.h"
#include "cells/parts.h"
#include "tech/layers.h"

namespace amber::cells {

using geom::PinDirection;

geom::CellLayout draw_inv_x1(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    expect_ports(schematic, {"A", "Y", "VDD", "VSS"});
    const auto& mn = only(schematic, Channel::N, "A");
    const auto& mp = only(schematic, Channel::P, "A");
    if (mn.length != mp.length) throw SchematicError(schematic.name + ": both devices share one gate and one length");
    if (mn.drain != "Y" || mn.source != "VSS" || mp.drain != "Y" || mp.source != "VDD")
        throw SchematicError(schematic.name + ": drains must be on Y and sources on the rails");

    Painter paint(schematic.name, 3, rules, row);
    paint.frame(true);
    const Bands b = bands(paint, mn.width, mp.width);

    // Drain column as far right as the side clearance allows, under the Y bar
    const SingleGate pair = single_gate(paint, b, mn.length);
    const Coord gate_left = pair.gate_left, gate_right = pair.gate_right;
    const Box n_drain = pair.n_drain, p_drain = pair.p_drain;

    // Y: one bar over both drain columns, on the rightmost Metal2 track
    Box y_bar = pin_bar(paint, 2, row.first_pin_track, row.last_pin_track);
    y_bar = Box(y_bar.left(), n_drain.bottom(), y_bar.right(), p_drain.top());
    if (!y_bar.overlaps(n_drain) || !y_bar.overlaps(p_drain))
        throw geom::GeometryError(schematic.name + ": the Y bar misses a drain column");

    // A: gate contact on the leftmost Metal2 track, between tracks 3 and 4
    Box a_bar = pin_bar(paint, 0, 3, 4);
    Box pad = gate_contact(paint, {row.metal2_track(0), row.metal1_track(3)});
    paint.poly(pad.joined(Box(gate_left, pad.bottom(), gate_right, pad.top())));

    paint.pin("A", PinDirection::Input, {a_bar});
    paint.pin("Y", PinDirection::Output, {y_bar, n_drain, p_drain});
    return paint.finish(schematic.ports);
}

geom::CellLayout draw_nand2_x1(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    expect_ports(schematic, {"A", "B", "Y", "VDD", "VSS"});
    const auto& na = only(schematic, Channel::N, "A");
    const auto& nb = only(schematic, Channel::N, "B");
    const auto& pa = only(schematic, Channel::P, "A");
    const auto& pb = only(schematic, Channel::P, "B");
    if (na.width != nb.width || pa.width != pb.width)
        throw SchematicError(schematic.name + ": devices of one stack share one active and one width");
    if (na.length != pa.length || nb.length != pb.length)
        throw SchematicError(schematic.name + ": devices on one gate share one length");
    // Stack order, left to right: N is Y, A, inner node, B, VSS; P is VDD, A, Y, B, VDD
    if (na.drain != "Y" || na.source != nb.drain || nb.source != "VSS" || na.source == "Y" || na.source == "VSS")
        throw SchematicError(schematic.name + ": the n stack must run from Y through A and B to VSS");
    if (pa.drain != "Y" || pb.drain != "Y" || pa.source != "VDD" || pb.source != "VDD")
        throw SchematicError(schematic.name + ": the p devices must join Y to VDD");

    Painter paint(schematic.name, 4, rules, row);
    paint.frame(true);
    const Bands b = bands(paint, na.width, pa.width);
    const Coord contact = paint.contact_size(), half_contact = contact / 2;
    const Coord gate_space = rules.nm("Cnt.f"), enclosure = rules.nm("Cnt.c");

    // Columns from the left: contact, gate A, contact, gate B, contact
    const Coord first_x = row.edge_clearance + enclosure + half_contact;
    const Coord a_left = first_x + half_contact + gate_space, a_right = a_left + na.length;
    const Coord middle_x = a_right + gate_space + half_contact;
    const Coord b_left = middle_x + half_contact + gate_space, b_right = b_left + nb.length;
    const Coord last_x = b_right + gate_space + half_contact;
    const Coord active_left = first_x - half_contact - enclosure, active_right = last_x + half_contact + enclosure;
    if (a_left < row.gate_clearance || active_right > paint.width() - row.edge_clearance)
        throw geom::GeometryError(schematic.name + ": devices too near the cell side");

    paint.active(Box(active_left, b.n_bottom, active_right, b.n_top));
    paint.active(Box(active_left, b.p_bottom, active_right, b.p_top));
    paint.poly(Box(a_left, b.poly_low, a_right, b.poly_high));
    paint.poly(Box(b_left, b.poly_low, b_right, b.poly_high));

    // Rails: VSS at the right of the n stack, VDD on both outer p columns
    rail_column(paint, last_x, b.n_contact_low, b.n_contact_high, 0);
    for (Coord x : {first_x, last_x}) rail_column(paint, x, b.p_contact_low, b.p_contact_high, row.row_height);

    // Y: n drain at the left, p drain in the middle, joined by a bar on Metal2 track 1
    const Coord half = pad_half_width(rules), length = pad_half_length(rules);
    Box n_drain = paint.metal_over(paint.contact_column(first_x, b.n_drain_low, b.n_contact_high));
    Box p_drain = paint.metal_over(paint.contact_column(middle_x, b.p_contact_low, b.p_drain_high));
    const Coord bar_x = row.metal2_track(1);
    const Coord link_bottom = std::min(n_drain.top() - 2 * half, row.metal1_track(row.first_pin_track) - length);
    Box y_link(n_drain.left(), link_bottom, bar_x + half, n_drain.top());
    // The bar overlaps the p drain strip only over one pad width, so no part of Y is wider than M1.e's width
    Box y_bar(bar_x - half, link_bottom, bar_x + half, p_drain.bottom() + 2 * half);
    if (y_bar.top() < row.metal1_track(5) + length) y_bar = Box(y_bar.left(), y_bar.bottom(), y_bar.right(), row.metal1_track(5) + length);

    // A and B: gate contacts on Metal2 tracks 0 and 2, at tracks 3 and 4
    Box a_pad = gate_contact(paint, {row.metal2_track(0), row.metal1_track(3)});
    paint.poly(a_pad.joined(Box(a_left, a_pad.bottom(), a_right, a_pad.top())));
    Box b_pad = gate_contact(paint, {row.metal2_track(2), row.metal1_track(4)});
    paint.poly(b_pad.joined(Box(b_left, b_pad.bottom(), b_right, b_pad.top())));

    paint.pin("A", PinDirection::Input, {pin_bar(paint, 0, 3, 4)});
    paint.pin("B", PinDirection::Input, {pin_bar(paint, 2, 3, 4)});
    paint.pin("Y", PinDirection::Output, {y_bar, n_drain, y_link, p_drain});
    return paint.finish(schematic.ports);
}

}  // namespace amber::cells
