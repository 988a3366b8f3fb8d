#include <algorithm>
#include <array>
#include <string>

#include "cells/parts.h"
#include "tech/layers.h"

namespace amber::cells {

namespace {

using geom::PinDirection;

// The nets of one half, named from that half's request
struct HalfNets {
    std::string request, own, other, node, inner, grant;
};

HalfNets half_nets(int side) {
    const std::string me = std::to_string(side), them = std::to_string(1 - side);
    // Each half holds its own NAND and the filter and output stage of the other grant, whose pMOS source is
    // this half's NAND output, so that the output needs no wire across the cell
    return {"R" + me, "R" + me + "N", "R" + them + "N", "N" + them, "G" + them + "N", "G" + them};
}

// The devices of one half, found by their terminals
struct HalfDevices {
    const Transistor *nand_n_top, *nand_n_bottom, *nand_p_request, *nand_p_feedback;
    const Transistor *filter_n, *filter_p;
    const Transistor *first_n, *first_p, *second_n, *second_p;
};

bool joins(const Transistor& d, const std::string& a, const std::string& b) {
    return (d.drain == a && d.source == b) || (d.drain == b && d.source == a);
}

const Transistor& find(const Schematic& schematic, Channel channel, const std::string& gate, const std::string& a,
                       const std::string& b) {
    const Transistor* found = nullptr;
    for (const auto& d : schematic.devices)
        if (d.channel == channel && d.gate == gate && joins(d, a, b)) {
            if (found) throw SchematicError(schematic.origin + ": two devices on gate " + gate + " join " + a + " and " + b);
            found = &d;
        }
    if (!found)
        throw SchematicError(schematic.origin + ": no " + std::string(channel == Channel::N ? "n" : "p") + "MOS on gate " +
                             gate + " between " + a + " and " + b);
    if (found->fingers != 1) throw SchematicError(schematic.origin + ": " + found->name + " must have one finger");
    return *found;
}

HalfDevices half_devices(const Schematic& s, const HalfNets& n) {
    HalfDevices d{};
    // The stack's inner node is whatever joins the bottom device to the top one
    const Transistor* bottom = nullptr;
    for (const auto& t : s.devices)
        if (t.channel == Channel::N && t.gate == n.request && (t.source == "VSS" || t.drain == "VSS")) {
            if (bottom) throw SchematicError(s.origin + ": two nMOS on " + n.request + " reach VSS");
            bottom = &t;
        }
    if (!bottom) throw SchematicError(s.origin + ": no nMOS on gate " + n.request + " at the bottom of the stack");
    const std::string inner = bottom->source == "VSS" ? bottom->drain : bottom->source;
    d.nand_n_bottom = &find(s, Channel::N, n.request, inner, "VSS");
    d.nand_n_top = &find(s, Channel::N, n.other, n.own, inner);
    d.nand_p_request = &find(s, Channel::P, n.request, n.own, "VDD");
    d.nand_p_feedback = &find(s, Channel::P, n.other, n.own, "VDD");
    d.filter_n = &find(s, Channel::N, n.other, n.node, "VSS");
    d.filter_p = &find(s, Channel::P, n.other, n.node, n.own);
    d.first_n = &find(s, Channel::N, n.node, n.inner, "VSS");
    d.first_p = &find(s, Channel::P, n.node, n.inner, "VDD");
    d.second_n = &find(s, Channel::N, n.inner, n.grant, "VSS");
    d.second_p = &find(s, Channel::P, n.inner, n.grant, "VDD");
    return d;
}

std::array<const Transistor*, 10> listed(const HalfDevices& d) {
    return {d.nand_n_top,  d.nand_n_bottom, d.nand_p_request, d.nand_p_feedback, d.filter_n,
            d.filter_p,    d.first_n,       d.first_p,        d.second_n,        d.second_p};
}

// Horizontal positions of one half, measured from the cell's outer side
struct Columns {
    Coord grant, second_gate, supply, first_gate, inner;       // output stage
    Coord node, filter_gate, shared, request_gate, stack, feedback_gate, own;  // filter and NAND
    Coord node_strap;  // the node's strap through the gate band, beside its drain column
};

}  // namespace

// Both halves are mirror images about the cell's centre line, so that the NAND pair and its loads balance.
// Only the two wires that cross the centre differ: each crosses on poly under the other half's output strap,
// R1N at the height of the feedback contacts and R0N one poly pad lower.
geom::CellLayout draw_mutex2_fc(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    expect_ports(schematic, {"R0", "R1", "G0", "G1", "VDD", "VSS"});
    expect_device_count(schematic, 20);
    const std::array<HalfNets, 2> nets{half_nets(0), half_nets(1)};
    const std::array<HalfDevices, 2> devices{half_devices(schematic, nets[0]), half_devices(schematic, nets[1])};

    const auto& d = devices[0];
    const Coord length = d.nand_n_top->length;
    const Coord logic_n = d.nand_n_top->width, logic_p = d.nand_p_request->width;
    const Coord output_n = d.first_n->width, output_p = d.first_p->width;
    for (const auto& half : devices) {
        for (const auto* t : listed(half))
            if (t->length != length) throw SchematicError(schematic.origin + ": every device has one gate length");
        for (const auto* t : {half.nand_n_top, half.nand_n_bottom, half.filter_n})
            if (t->width != logic_n) throw SchematicError(schematic.origin + ": the NAND and filter nMOS share one active and one width");
        for (const auto* t : {half.nand_p_request, half.nand_p_feedback, half.filter_p})
            if (t->width != logic_p) throw SchematicError(schematic.origin + ": the NAND and filter pMOS share one active and one width");
        for (const auto* t : {half.first_n, half.second_n})
            if (t->width != output_n) throw SchematicError(schematic.origin + ": the output stage nMOS share one active and one width");
        for (const auto* t : {half.first_p, half.second_p})
            if (t->width != output_p) throw SchematicError(schematic.origin + ": the output stage pMOS share one active and one width");
    }

    Painter paint(schematic.name, 16, rules, row);
    paint.frame(true);
    const Coord width = paint.width(), centre = width / 2;
    const Bands logic = bands(paint, logic_n, logic_p);
    const Bands output = bands(paint, output_n, output_p);

    const Coord contact = paint.contact_size(), half_contact = contact / 2;
    const Coord gate_space = rules.nm("Cnt.f"), enclosure = rules.nm("Cnt.c");
    const Coord metal_space = rules.nm("M1.b"), endcap = rules.nm("M1.c1");
    const Coord active_space = rules.nm("Act.b"), poly_space = rules.nm("Gat.b");
    const Coord pad_half = half_contact + rules.nm("Cnt.d");
    const Coord poly_line = rules.nm("Gat.a");
    const Coord to_gate = half_contact + gate_space + length / 2;  // contact centre to gate centre
    const Coord widest = rules.nm("M1.e.width");
    const Coord landing = pad_half_length(rules), landing_width = pad_half_width(rules);

    // Columns from the centre outwards: the NAND's output at the centre, where the two halves' actives break
    Columns c{};
    c.own = centre - (half_contact + enclosure + active_space / 2);
    c.feedback_gate = c.own - (2 * half_contact + metal_space + endcap);  // its contact clears the output strap
    c.stack = c.feedback_gate - to_gate;
    c.request_gate = c.stack - to_gate;
    c.shared = c.request_gate - to_gate;
    c.filter_gate = c.shared - to_gate;
    c.node = c.filter_gate - to_gate;
    // The node's strap runs beside its drain column so that the filter's gate contact clears it, and the two
    // together stay within M1.e's width
    c.node_strap = c.node - (widest - contact);

    // The output stage from the outer side: the grant's bar sits on the outermost Metal2 track over its drains
    const Coord grant_bar_x = row.metal2_track(0);
    c.grant = std::max(row.edge_clearance + enclosure + half_contact, grant_bar_x + landing_width - half_contact);
    if (c.grant + half_contact - (grant_bar_x - landing_width) > widest)
        throw geom::GeometryError(schematic.name + ": the grant's bar and drain column are wider than M1.e allows");
    c.second_gate = std::max(c.grant + to_gate, grant_bar_x + landing_width + metal_space + half_contact);
    c.supply = c.second_gate + to_gate;
    c.first_gate = c.supply + to_gate;
    c.inner = c.first_gate + to_gate;
    const Coord active_break = 2 * (half_contact + enclosure) + active_space;
    if (c.node - c.inner < active_break ||
        c.node_strap - half_contact - (c.inner + half_contact) < metal_space)
        throw geom::GeometryError(schematic.name + ": the output stage does not fit beside the filter in 8 sites");
    if (c.second_gate - length / 2 < row.gate_clearance)
        throw geom::GeometryError(schematic.name + ": gate too near the cell side");

    // Heights in the gate band. The request's bar spans pin tracks 2 and 3; the feedback line runs above it and
    // the own output's line above that, below the p contacts.
    const Coord track2 = row.metal1_track(row.first_pin_track), track3 = row.metal1_track(row.first_pin_track + 1);
    const Coord request_bar_low = track2 - landing, request_bar_high = track3 + landing;
    const Coord feedback_y = request_bar_high + metal_space + half_contact;
    const Coord own_y = feedback_y + contact + metal_space;
    if (logic.p_contact_low - endcap - (own_y + half_contact) < metal_space)
        throw geom::GeometryError(schematic.name + ": the NAND pMOS are too wide for the wiring below them");
    const Coord cross_low_y = feedback_y - (2 * pad_half + poly_space);
    const Coord contact_to_active = rules.nm("Cnt.e");
    if (cross_low_y - half_contact - logic.n_top < contact_to_active)
        throw geom::GeometryError(schematic.name + ": the NAND nMOS are too wide for the lower crossing");
    // A contact beside a drain column clears it diagonally when its metal starts M1.b above the column's end
    const Coord request_y = std::max(track3, logic.n_contact_high + endcap + metal_space + half_contact);
    if (request_y + half_contact + metal_space > feedback_y - half_contact)
        throw geom::GeometryError(schematic.name + ": no room for the request's gate contact");
    const Coord inner_y = row.metal1_track(row.first_pin_track + 2);
    const Coord node_y = logic.n_top + contact_to_active + half_contact;
    if (inner_y - half_contact - endcap - (output.n_contact_high + endcap) < metal_space ||
        output.p_contact_low - endcap - (inner_y + half_contact + endcap) < metal_space)
        throw geom::GeometryError(schematic.name + ": the output stage leaves no room for its inner wire");
    if (node_y - half_contact - logic.n_top < contact_to_active || logic.p_bottom - (node_y + half_contact) < contact_to_active)
        throw geom::GeometryError(schematic.name + ": no room for the node's gate contact");
    // The node's pad lies beside the filter gate's pad, so it keeps Gat.b below it
    if (feedback_y - pad_half - (node_y + pad_half) < poly_space)
        throw geom::GeometryError(schematic.name + ": the node's gate contact comes too near the filter gate's");

    // The request's bar takes the Metal2 track between the request and feedback gates
    const Coord request_track_x = row.metal2_track(static_cast<int>((c.stack + c.feedback_gate) / 2 / row.site_width));
    if (request_track_x - landing_width - (c.shared + half_contact) < metal_space ||
        c.own - half_contact - (request_track_x + landing_width) < metal_space)
        throw geom::GeometryError(schematic.name + ": the request's bar does not clear the columns beside it");
    const Coord pad_clear = width - c.feedback_gate - length / 2 - (width - c.own - contact + pad_half);
    if (pad_clear < poly_space)
        throw geom::GeometryError(schematic.name + ": the crossing contact comes too near the other feedback gate");

    // Side 0 is drawn as measured, side 1 mirrored about the centre line
    for (int side = 0; side < 2; ++side) {
        const HalfNets& n = nets[side];
        const MirroredHalf half{paint, side};
        auto x_of = [&](Coord x) { return half.x(x); };
        auto box = [&](Coord left, Coord bottom, Coord right, Coord top) { return half.box(left, bottom, right, top); };
        auto column = [&](Coord x, Coord low, Coord high) { return half.column(x, low, high); };
        auto gate = [&](Coord x, const Bands& b) {
            paint.poly(box(x - length / 2, b.poly_low, x + length / 2, b.poly_high));
        };
        auto gate_pad = [&](Coord x, Coord y) { half.gate_pad(x, y); };

        // Actives: the output stage, and the filter with the NAND
        paint.active(box(c.grant - half_contact - enclosure, output.n_bottom, c.inner + half_contact + enclosure, output.n_top));
        paint.active(box(c.grant - half_contact - enclosure, output.p_bottom, c.inner + half_contact + enclosure, output.p_top));
        paint.active(box(c.node - half_contact - enclosure, logic.n_bottom, c.own + half_contact + enclosure, logic.n_top));
        paint.active(box(c.node - half_contact - enclosure, logic.p_bottom, c.own + half_contact + enclosure, logic.p_top));
        for (Coord x : {c.second_gate, c.first_gate}) gate(x, output);
        for (Coord x : {c.filter_gate, c.request_gate, c.feedback_gate}) gate(x, logic);

        // Supplies: the output stage's middle column, the filter's nMOS source and the NAND's pMOS
        for (Coord x : {c.supply, c.shared}) rail_column(paint, x_of(x), logic.n_contact_low, x == c.supply ? output.n_contact_high : logic.n_contact_high, 0);
        for (Coord x : {c.supply, c.stack})
            rail_column(paint, x_of(x), x == c.supply ? output.p_contact_low : logic.p_contact_low, logic.p_contact_high, row.row_height);

        // Grant: drains under a bar on the outermost Metal2 track, pin tracks 2 to 6
        const Box grant_n = column(c.grant, output.n_drain_low, output.n_contact_high);
        const Box grant_p = column(c.grant, output.p_contact_low, output.p_drain_high);
        const Box grant_bar = box(grant_bar_x - landing_width, std::min(grant_n.bottom(), track2 - landing),
                                  grant_bar_x + landing_width,
                                  std::max(grant_p.top(), row.metal1_track(row.last_pin_track) + landing));
        paint.pin(n.grant, PinDirection::Output, {grant_bar, grant_n, grant_p});

        // Inner net of the output stage: drain strap, then a line to the second gate's contact
        const Box inner_n = column(c.inner, output.n_drain_low, output.n_contact_high);
        const Box inner_p = column(c.inner, output.p_contact_low, output.p_drain_high);
        paint.metal1(inner_n.joined(inner_p));
        gate_pad(c.second_gate, inner_y);
        paint.metal1(box(c.second_gate - half_contact, inner_y - half_contact - endcap, c.second_gate + half_contact,
                         inner_y + half_contact + endcap));
        paint.metal1(box(c.second_gate - half_contact, inner_y - half_contact, c.inner + half_contact, inner_y + half_contact));

        // Filter node: drains, a strap beside them, and the first gate reached on poly under the inner strap
        const Box node_n = column(c.node, logic.n_drain_low, logic.n_contact_high);
        const Box node_p = column(c.node, logic.p_contact_low, logic.p_drain_high);
        paint.metal1(box(c.node_strap - half_contact, node_n.bottom(), c.node_strap + half_contact, node_p.top()));
        paint.metal1(box(c.node_strap - half_contact, node_n.bottom(), c.node + half_contact, node_n.top()));
        paint.metal1(box(c.node_strap - half_contact, node_p.bottom(), c.node + half_contact, node_p.top()));
        gate_pad(c.node_strap, node_y);
        paint.poly(box(c.first_gate - length / 2, node_y - poly_line / 2, c.node_strap, node_y + poly_line / 2));

        // Own NAND output: drains at the centre, the shared p column between the NAND's pMOS, one line joining them
        const Box own_n = column(c.own, logic.n_drain_low, logic.n_contact_high);
        const Box own_p = column(c.own, logic.p_contact_low, logic.p_drain_high);
        paint.metal1(own_n.joined(own_p));
        const Box shared_p = column(c.shared, logic.p_contact_low, logic.p_drain_high);
        paint.metal1(box(c.shared - half_contact, own_y - half_contact, c.shared + half_contact, shared_p.top()));
        paint.metal1(box(c.shared - half_contact, own_y - half_contact, c.own + half_contact, own_y + half_contact));

        // Other NAND's output: feedback gate and filter gate joined by a line, with contacts at both ends
        gate_pad(c.filter_gate, feedback_y);
        gate_pad(c.feedback_gate, feedback_y);
        paint.metal1(box(c.filter_gate - half_contact - endcap, feedback_y - half_contact, c.feedback_gate + half_contact + endcap,
                         feedback_y + half_contact));

        // Request: a bar on the Metal2 track between the request and feedback gates, pin tracks 2 and 3
        const Coord request_bar_x = request_track_x;
        const Box request_bar = box(request_bar_x - landing_width, request_bar_low, request_bar_x + landing_width, request_bar_high);
        gate_pad(c.request_gate, request_y);
        const Box request_tab = box(c.request_gate - half_contact - endcap, request_y - half_contact, request_bar_x + landing_width,
                                    request_y + half_contact);
        paint.pin(n.request, PinDirection::Input, {request_bar, request_tab});

        // Crossing: this half's feedback gate reaches the other NAND's output on poly, under this half's output
        // strap, to a contact whose metal just meets the other half's output strap
        const Coord cross_y = side == 0 ? feedback_y : cross_low_y;
        const Coord pad_x = width - c.own - contact;
        gate_pad(pad_x, cross_y);
        paint.poly(box(c.feedback_gate, cross_y - poly_line / 2, pad_x, cross_y + poly_line / 2));
        paint.metal1(box(pad_x - half_contact, cross_y - half_contact - endcap, width - c.own, cross_y + half_contact + endcap));
    }
    return paint.finish(schematic.ports);
}

}  // namespace amber::cells
