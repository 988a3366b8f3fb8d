#include <algorithm>
#include <cstdlib>
#include <string>
#include <vector>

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

namespace {

// The first inverter on A, and the output fingers on its drain net
struct BufferDevices {
    const Transistor* first_n = nullptr;
    const Transistor* first_p = nullptr;
    std::vector<const Transistor*> output_n, output_p;
};

BufferDevices expect_buffer(const Schematic& schematic) {
    expect_ports(schematic, {"A", "X", "VDD", "VSS"});
    const std::string where = schematic.origin.empty() ? schematic.name : schematic.origin;
    auto refuse = [&](const std::string& what) { throw SchematicError(where + ": " + schematic.name + " " + what); };

    BufferDevices found;
    found.first_n = &only(schematic, Channel::N, "A");
    found.first_p = &only(schematic, Channel::P, "A");
    const std::string inner = found.first_n->drain;
    if (schematic.has_port(inner)) refuse("needs the drains of the first inverter on an inner net, not on " + inner);
    if (found.first_p->drain != inner)
        refuse("needs both drains of the first inverter on one net, and has " + inner + " and " + found.first_p->drain);
    if (found.first_n->source != "VSS" || found.first_p->source != "VDD")
        refuse("needs the sources of the first inverter on the rails");

    for (const auto& device : schematic.devices) {
        if (&device == found.first_n || &device == found.first_p) continue;
        const bool n = device.channel == Channel::N;
        const std::string rail = n ? "VSS" : "VDD";
        if (device.gate != inner) refuse("needs the gate of " + device.name + " on " + inner + ", not on " + device.gate);
        if (device.drain != "X" || device.source != rail) refuse("needs " + device.name + " to join X to " + rail);
        if (device.fingers != 1) refuse("needs one finger on " + device.name);
        (n ? found.output_n : found.output_p).push_back(&device);
    }
    if (found.output_n.size() != 2 || found.output_p.size() != 2)
        refuse("needs two output fingers of each channel, and has " + std::to_string(found.output_n.size()) + " nMOS and " +
               std::to_string(found.output_p.size()) + " pMOS");
    for (const auto& device : schematic.devices) {
        const Transistor& first = device.channel == Channel::N ? *found.first_n : *found.first_p;
        if (device.width != first.width) refuse("draws each channel in one active, so " + device.name + " must be as wide as " + first.name);
        if (device.length != found.first_n->length) refuse("draws every gate at one length, and " + device.name + " differs");
    }
    return found;
}

}  // namespace

// Three gates in one active per band: the first inverter shares its supply column with the first output finger,
// and the two output fingers share the X column between them
geom::CellLayout draw_buf_x2(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    const BufferDevices devices = expect_buffer(schematic);
    const std::string inner = devices.first_n->drain;
    const Coord length = devices.first_n->length;

    Painter paint(schematic.name, 5, rules, row);
    paint.frame(true);
    const Bands b = bands(paint, devices.first_n->width, devices.first_p->width);
    const Coord contact = paint.contact_size(), half_contact = contact / 2;
    const Coord gate_space = rules.nm("Cnt.f"), enclosure = rules.nm("Cnt.c"), endcap = rules.nm("M1.c1");
    const Coord metal_space = rules.nm("M1.b"), widest = rules.nm("M1.e.width");
    const Coord poly_space = rules.nm("Gat.b"), poly_line = rules.nm("Gat.a");
    const Coord half = pad_half_width(rules), landing = pad_half_length(rules);
    auto fail = [&](const std::string& what) { throw geom::GeometryError(schematic.name + ": " + what); };

    // Columns from the left: inner net, gate A, supply, first finger, X, second finger, supply, with the last
    // supply column as far right as the side clearance allows
    const Coord pitch = contact + 2 * gate_space + length;
    const Coord supply_right = paint.width() - row.edge_clearance - enclosure - half_contact;
    const Coord output_x = supply_right - pitch, supply_left = output_x - pitch, inner_x = supply_left - pitch;
    auto gate_after = [&](Coord column) { return column + half_contact + gate_space; };
    const Coord a_left = gate_after(inner_x), first_left = gate_after(supply_left), second_left = gate_after(output_x);
    const Coord active_left = inner_x - half_contact - enclosure, active_right = supply_right + half_contact + enclosure;
    if (active_left < row.edge_clearance || a_left < row.gate_clearance) fail("devices too near the cell side");

    paint.active(Box(active_left, b.n_bottom, active_right, b.n_top));
    paint.active(Box(active_left, b.p_bottom, active_right, b.p_top));
    for (Coord left : {a_left, first_left, second_left}) paint.poly(Box(left, b.poly_low, left + length, b.poly_high));
    for (Coord x : {supply_left, supply_right}) {
        rail_column(paint, x, b.n_contact_low, b.n_contact_high, 0);
        rail_column(paint, x, b.p_contact_low, b.p_contact_high, row.row_height);
    }
    const Box inner_n = paint.metal_over(paint.contact_column(inner_x, b.n_drain_low, b.n_contact_high));
    const Box inner_p = paint.metal_over(paint.contact_column(inner_x, b.p_contact_low, b.p_drain_high));
    const Box output_n = paint.metal_over(paint.contact_column(output_x, b.n_drain_low, b.n_contact_high));
    const Box output_p = paint.metal_over(paint.contact_column(output_x, b.p_contact_low, b.p_drain_high));

    // A: gate contact on the leftmost Metal2 track, between the drain columns of the inner net, reached on a poly
    // line under the inner net's strap
    const Box a_bar = pin_bar(paint, 0, 3, 4);
    if (a_bar.bottom() - inner_n.top() < metal_space || inner_p.bottom() - a_bar.top() < metal_space)
        fail("the A bar does not clear the drain columns of " + inner);
    const Coord a_y = row.metal1_track(3);
    const Box a_pad = gate_contact(paint, {row.metal2_track(0), a_y});
    paint.poly(a_pad);
    paint.poly(Box(a_pad.left(), a_y - poly_line / 2, a_left + length, a_y + poly_line / 2));

    // Inner net: a strap M1.b right of the A bar joins both drain columns, and a line on track 4 reaches the
    // contact of the output gates, whose pad keeps Gat.b from gate A and meets the first finger
    const Box strap(std::max(inner_n.left(), a_bar.right() + metal_space), inner_n.bottom(),
                    std::max(inner_n.left(), a_bar.right() + metal_space) + contact, inner_p.top());
    if (!strap.overlaps(inner_n) || strap.right() - inner_n.left() > widest)
        fail("the strap of " + inner + " misses its drain columns or is wider than M1.e allows");
    if (supply_left - half_contact - strap.right() < metal_space) fail("the strap of " + inner + " comes too near the supply column");
    const Coord inner_y = row.metal1_track(4);
    const Coord contact_x = a_left + length + poly_space + rules.nm("Cnt.d") + half_contact;
    const Box inner_pad = gate_contact(paint, {contact_x, inner_y});
    if (inner_pad.right() < first_left) fail("the pad of " + inner + " does not reach the first finger");
    if (inner_pad.bottom() - b.n_top < rules.nm("Gat.d") || b.p_bottom - inner_pad.top() < rules.nm("Gat.d"))
        fail("the pad of " + inner + " comes too near the active");
    paint.poly(inner_pad.joined(Box(first_left, inner_pad.bottom(), first_left + length, inner_pad.top())));
    paint.poly(Box(first_left, inner_y - poly_line / 2, second_left + length, inner_y + poly_line / 2));
    const Box inner_contact = paint.metal_over(Box::centred({contact_x, inner_y}, contact, contact));
    const Box inner_line(strap.left(), inner_y - half_contact, contact_x + half_contact, inner_y + half_contact);
    if (b.p_contact_low - endcap - inner_contact.top() < metal_space)
        fail("the line of " + inner + " comes too near the supply column above it");
    for (const auto& box : {inner_n, inner_p, strap, inner_line, inner_contact}) paint.metal1(box);

    // X: a bar on the Metal2 track nearest the X column. Bar and column side by side are wider than M1.e's width,
    // so the bar overlaps each drain column over no more than that width in height, and no part of X is a wide line.
    int track = 0;
    while (std::abs(row.metal2_track(track + 1) - output_x) < std::abs(row.metal2_track(track) - output_x)) ++track;
    const Coord bar_x = row.metal2_track(track);
    if (bar_x - half - (supply_left + half_contact) < metal_space || supply_right - half_contact - (bar_x + half) < metal_space ||
        bar_x - half - inner_contact.right() < metal_space)
        fail("the X bar does not clear the columns beside it");
    int low = row.first_pin_track, high = row.last_pin_track;
    while (low <= high && output_n.top() - (row.metal1_track(low) - landing) > widest) ++low;
    while (high >= low && row.metal1_track(high) + landing - output_p.bottom() > widest) --high;
    if (high - low < 1) fail("fewer than two pin tracks for X");
    Box x_bar = pin_bar(paint, track, low, high);
    x_bar = Box(x_bar.left(), std::min(x_bar.bottom(), output_n.top() - 2 * half), x_bar.right(),
                std::max(x_bar.top(), output_p.bottom() + 2 * half));
    if (!x_bar.overlaps(output_n) || !x_bar.overlaps(output_p)) fail("the X bar misses a drain column");

    paint.pin("A", PinDirection::Input, {a_bar});
    paint.pin("X", PinDirection::Output, {x_bar, output_n, output_p});
    return paint.finish(schematic.ports);
}

}  // namespace amber::cells
