#include "cells/parts.h"

#include <algorithm>

namespace amber::cells {

Bands bands(const Painter& paint, Coord n_width, Coord p_width) {
    const auto& row = paint.row();
    const auto& rules = paint.rules();
    if (n_width > row.n_active_max_width || p_width > row.p_active_max_width)
        throw geom::GeometryError(paint.name() + ": device wider than one finger allows in the template");
    Bands b;
    b.n_bottom = row.n_active_bottom;
    b.n_top = b.n_bottom + n_width;
    b.p_top = row.p_active_top;
    b.p_bottom = b.p_top - p_width;
    const Coord enclosure = rules.nm("Cnt.c"), endcap = rules.nm("M1.c1");
    b.n_contact_low = b.n_bottom + enclosure;
    b.n_drain_low = std::max(b.n_contact_low, row.lowest_free_metal1 + endcap);
    b.n_contact_high = b.n_top - enclosure;
    b.p_contact_low = b.p_bottom + enclosure;
    b.p_contact_high = b.p_top - enclosure;
    b.p_drain_high = std::min(b.p_contact_high, row.highest_free_metal1 - endcap);
    b.poly_low = b.n_bottom - rules.nm("Gat.c");
    b.poly_high = b.p_top + rules.nm("Gat.c");
    return b;
}

void rail_column(Painter& paint, Coord x, Coord low, Coord high, Coord rail_y) {
    const Box strap = paint.metal_over(paint.contact_column(x, low, high));
    paint.metal1(strap.joined(Box(strap.left(), rail_y, strap.right(), rail_y)));
}

Coord pad_half_width(const tech::Rules& rules) { return (rules.nm("V1.a") + 2 * rules.nm("V1.c")) / 2; }
Coord pad_half_length(const tech::Rules& rules) { return (rules.nm("V1.a") + 2 * rules.nm("V1.c1")) / 2; }

Box pin_bar(const Painter& paint, int metal2_track, int low_track, int high_track) {
    const auto& row = paint.row();
    const Coord x = row.metal2_track(metal2_track);
    const Coord half = pad_half_width(paint.rules()), length = pad_half_length(paint.rules());
    return Box(x - half, row.metal1_track(low_track) - length, x + half, row.metal1_track(high_track) + length);
}

Box gate_contact(Painter& paint, geom::Point centre) {
    paint.contact(centre.x, centre.y);
    const Coord half = paint.contact_size() / 2 + paint.rules().nm("Cnt.d");
    return Box::centred(centre, 2 * half, 2 * half);
}

SingleGate single_gate(Painter& paint, const Bands& b, Coord length) {
    const auto& row = paint.row();
    const auto& rules = paint.rules();
    const Coord half_contact = paint.contact_size() / 2;
    const Coord gate_space = rules.nm("Cnt.f"), enclosure = rules.nm("Cnt.c");
    const Coord drain_x = paint.width() - row.edge_clearance - enclosure - half_contact;
    const Coord gate_right = drain_x - half_contact - gate_space, gate_left = gate_right - length;
    const Coord source_x = gate_left - gate_space - half_contact;
    const Coord active_left = source_x - half_contact - enclosure, active_right = drain_x + half_contact + enclosure;
    if (gate_left < row.gate_clearance) throw geom::GeometryError(paint.name() + ": gate too near the cell side");

    paint.active(Box(active_left, b.n_bottom, active_right, b.n_top));
    paint.active(Box(active_left, b.p_bottom, active_right, b.p_top));
    paint.poly(Box(gate_left, b.poly_low, gate_right, b.poly_high));
    rail_column(paint, source_x, b.n_contact_low, b.n_contact_high, 0);
    rail_column(paint, source_x, b.p_contact_low, b.p_contact_high, row.row_height);
    const Box n_drain = paint.metal_over(paint.contact_column(drain_x, b.n_drain_low, b.n_contact_high));
    const Box p_drain = paint.metal_over(paint.contact_column(drain_x, b.p_contact_low, b.p_drain_high));
    return {gate_left, gate_right, n_drain, p_drain};
}

const Transistor& only(const Schematic& schematic, Channel channel, const std::string& gate) {
    const Transistor* found = nullptr;
    for (const auto& d : schematic.devices)
        if (d.channel == channel && d.gate == gate) {
            if (found) throw SchematicError(schematic.name + ": more than one device on gate " + gate);
            found = &d;
        }
    if (!found) throw SchematicError(schematic.name + ": no " + std::string(channel == Channel::N ? "n" : "p") +
                                     "MOS on gate " + gate);
    if (found->fingers != 1) throw SchematicError(schematic.name + ": " + found->name + " must have one finger");
    return *found;
}

Box MirroredHalf::box(Coord left, Coord bottom, Coord right, Coord top) const {
    const Coord a = x(left), b = x(right);
    return Box(std::min(a, b), bottom, std::max(a, b), top);
}

Box MirroredHalf::column(Coord measured_x, Coord low, Coord high) const {
    return paint.metal_over(paint.contact_column(x(measured_x), low, high));
}

void MirroredHalf::gate_pad(Coord measured_x, Coord y) const {
    const Coord pad_half = paint.contact_size() / 2 + paint.rules().nm("Cnt.d");
    paint.contact(x(measured_x), y);
    paint.poly(box(measured_x - pad_half, y - pad_half, measured_x + pad_half, y + pad_half));
}

void expect_ports(const Schematic& schematic, const std::vector<std::string>& ports) {
    if (schematic.ports == ports) return;
    auto joined = [](const std::vector<std::string>& names) {
        std::string text;
        for (const auto& name : names) text += (text.empty() ? "" : " ") + name;
        return text;
    };
    const std::string where = schematic.origin.empty() ? schematic.name : schematic.origin;
    throw SchematicError(where + ": .subckt " + schematic.name + " has the ports " + joined(schematic.ports) +
                         ", the recipe needs " + joined(ports));
}

}  // namespace amber::cells

namespace amber::cells {

void expect_device_count(const Schematic& schematic, std::size_t count) {
    if (schematic.devices.size() != count)
        throw SchematicError(schematic.origin + ": " + schematic.name + " has " + std::to_string(count) + " devices, found " +
                             std::to_string(schematic.devices.size()));
}

}  // namespace amber::cells
