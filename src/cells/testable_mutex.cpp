#include <algorithm>
#include <array>
#include <string>
#include <vector>

#include "cells/parts.h"
#include "tech/layers.h"

namespace amber::cells {

namespace {

namespace L = tech::layers;
using geom::PinDirection;

// The nets of one half, named from its request. Half 0 holds U1, U5, MP5 and the G0 filter; half 1 mirrors it.
struct HalfNets {
    std::string request, own, other, inverted, other_inverted, grant, stack, inverter_stack;
};

HalfNets half_nets(int side) {
    const std::string me = std::to_string(side), them = std::to_string(1 - side);
    const std::string nand = side == 0 ? "U1" : "U2", inverter = side == 0 ? "U5" : "U6";
    return {"R" + me, "R" + me + "N", "R" + them + "N", "X" + me, "X" + them, "G" + me, nand + "S", inverter + "S"};
}

bool joins(const Transistor& d, const std::string& a, const std::string& b) {
    return (d.drain == a && d.source == b) || (d.drain == b && d.source == a);
}

// Every device of a half, in the order of the n row and then the p row
struct HalfDevices {
    std::vector<const Transistor*> filter_n;  // two fingers on the other inverted net
    const Transistor *hold, *weak, *normal_top, *normal_bottom, *nand_n_bottom, *nand_n_top;
    const Transistor *filter_p, *inverter_p, *pull_up, *nand_p_request, *nand_p_feedback;
};

HalfDevices half_devices(const Schematic& s, const HalfNets& n) {
    auto find_all = [&](Channel channel, const std::string& gate, const std::string& a, const std::string& b) {
        std::vector<const Transistor*> found;
        for (const auto& d : s.devices)
            if (d.channel == channel && d.gate == gate && joins(d, a, b)) {
                if (d.fingers != 1) throw SchematicError(s.origin + ": " + d.name + " must have one finger");
                found.push_back(&d);
            }
        return found;
    };
    auto find = [&](Channel channel, const std::string& gate, const std::string& a, const std::string& b) {
        const auto found = find_all(channel, gate, a, b);
        if (found.size() != 1)
            throw SchematicError(s.origin + ": mutex2_dft needs one " + std::string(channel == Channel::N ? "n" : "p") +
                                 "MOS on gate " + gate + " between " + a + " and " + b + ", found " +
                                 std::to_string(found.size()));
        return found.front();
    };
    HalfDevices d{};
    d.filter_n = find_all(Channel::N, n.other_inverted, n.grant, "VSS");
    if (d.filter_n.size() != 2)
        throw SchematicError(s.origin + ": the " + n.grant + " filter nMOS must be two fingers on " + n.other_inverted);
    d.hold = find(Channel::N, n.own, n.grant, "VSS");
    d.weak = find(Channel::N, n.own, n.inverted, "VSS");
    d.normal_top = find(Channel::N, n.own, n.inverted, n.inverter_stack);
    d.normal_bottom = find(Channel::N, "M", n.inverter_stack, "VSS");
    d.nand_n_bottom = find(Channel::N, n.request, n.stack, "VSS");
    d.nand_n_top = find(Channel::N, n.other, n.own, n.stack);
    d.filter_p = find(Channel::P, n.other_inverted, n.grant, n.inverted);
    d.inverter_p = find(Channel::P, n.own, n.inverted, "VDD");
    d.pull_up = find(Channel::P, "M", n.inverted, "VDD");
    d.nand_p_request = find(Channel::P, n.request, n.own, "VDD");
    d.nand_p_feedback = find(Channel::P, n.other, n.own, "VDD");
    return d;
}

}  // namespace

// Both halves are mirror images about the cell's centre line. The n row of half 0 runs from the cell side
//   G0 | MN1A | VSS | MN1B | G0 | MN4 | VSS | U5N | X0 | U5NR | U5S | U5NM | VSS | U1NA | U1S | U1NB | R0N
// and the p row holds MP1 over MN1A, then U5P over U5N, the pull-up MP5 over U5NM and the NAND's pMOS over its
// nMOS, with a VDD diffusion shared by both halves at the centre. The gate nets of R0N and X1 are joined on
// poly, the NAND outputs cross the centre on poly as in mutex2_fc, and X0, X1 and M cross it on Metal2 lines
// above the request bars, where no pin track that a bar offers is lost.
geom::CellLayout draw_mutex2_dft(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    expect_ports(schematic, {"R0", "R1", "M", "G0", "G1", "VDD", "VSS"});
    expect_device_count(schematic, 26);
    const std::array<HalfNets, 2> nets{half_nets(0), half_nets(1)};
    const std::array<HalfDevices, 2> devices{half_devices(schematic, nets[0]), half_devices(schematic, nets[1])};
    const HalfDevices& d = devices[0];

    // Sizes of half 0; half 1 must match them, so that the halves balance
    auto sizes = [](const HalfDevices& h) {
        std::vector<Coord> all;
        for (const auto* t : {h.filter_n[0], h.filter_n[1], h.hold, h.weak, h.normal_top, h.normal_bottom, h.nand_n_bottom,
                              h.nand_n_top, h.filter_p, h.inverter_p, h.pull_up, h.nand_p_request, h.nand_p_feedback}) {
            all.push_back(t->width);
            all.push_back(t->length);
        }
        return all;
    };
    if (sizes(devices[0]) != sizes(devices[1]))
        throw SchematicError(schematic.origin + ": the two halves of mutex2_dft must have the same sizes");
    const Coord length = d.hold->length;
    for (const auto* t : {d.filter_n[0], d.filter_n[1], d.normal_top, d.normal_bottom, d.nand_n_bottom, d.nand_n_top, d.filter_p,
                          d.inverter_p, d.pull_up, d.nand_p_request, d.nand_p_feedback})
        if (t->length != length)
            throw SchematicError(schematic.origin + ": every device but U5N and U6N has the gate length of MN4");
    if (d.nand_p_request->width != d.nand_p_feedback->width || d.nand_n_bottom->width != d.nand_n_top->width)
        throw SchematicError(schematic.origin + ": the NAND's devices of one channel share one width");
    for (const auto* t : {d.filter_n[0], d.filter_n[1], d.hold, d.normal_top, d.normal_bottom, d.nand_n_bottom, d.nand_n_top})
        if (t->width > row.n_active_max_width)
            throw geom::GeometryError(schematic.name + ": " + t->name + " is wider than one finger allows");
    for (const auto* t : {d.filter_p, d.inverter_p, d.pull_up, d.nand_p_request})
        if (t->width > row.p_active_max_width)
            throw geom::GeometryError(schematic.name + ": " + t->name + " is wider than one finger allows");

    const Coord contact = rules.nm("Cnt.a"), half_contact = contact / 2;
    const Coord enclosure = rules.nm("Cnt.c"), gate_space = rules.nm("Cnt.f"), poly_enclosure = rules.nm("Cnt.d");
    const Coord poly_to_active = rules.nm("Cnt.e"), endcap = rules.nm("M1.c1"), metal_space = rules.nm("M1.b");
    const Coord poly_space = rules.nm("Gat.b"), poly_extension = rules.nm("Gat.c"), active_space = rules.nm("Act.b");
    const Coord poly_line = rules.nm("Gat.a"), gate_to_active = rules.nm("Gat.d");
    const Coord pad_half = half_contact + poly_enclosure;
    const Coord landing = pad_half_length(rules), landing_width = pad_half_width(rules);
    const Coord via_half = rules.nm("V1.a") / 2;
    const Coord metal2_half = rules.nm("M2.a") / 2, metal2_space = rules.nm("M2.b");
    const Coord contact_reach = half_contact + enclosure;  // contact centre to the end of its diffusion
    const Coord weak_length = d.weak->length;

    // Diffusion nodes of the n row from the cell side, contact centre to contact centre across one gate. MN4
    // and U5N may be narrower than the row; such a gate keeps Gat.d from the wider diffusion on both sides.
    const Coord row_n_width = d.nand_n_bottom->width;
    const Coord pitch = 2 * (half_contact + gate_space) + length;
    auto narrow_pitch = [&](const Transistor& t) {
        const Coord plain = pitch + t.length - length;
        return t.width < row_n_width ? std::max(plain, 2 * (contact_reach + gate_to_active) + t.length) : plain;
    };
    const Coord grant_bar_x = row.metal2_track(0);
    std::array<Coord, 9> k{};
    k[0] = std::max(row.edge_clearance + contact_reach, grant_bar_x + landing_width - half_contact);
    for (int i = 1; i <= 8; ++i) k[i] = k[i - 1] + (i == 3 ? narrow_pitch(*d.hold) : i == 4 ? narrow_pitch(*d.weak) : pitch);
    auto gate_x = [&](int i) { return (k[i] + k[i + 1]) / 2; };
    if (gate_x(0) - length / 2 < row.gate_clearance) throw geom::GeometryError(schematic.name + ": gate too near the cell side");
    const Coord half_width = k[8] + contact_reach + (active_space + 1) / 2;
    const int sites = static_cast<int>((2 * half_width + row.site_width - 1) / row.site_width);

    Painter paint(schematic.name, sites, rules, row);
    paint.frame(true);
    const Coord width = paint.width(), centre = width / 2;

    const Coord n_bottom = row.n_active_bottom, p_top = row.p_active_top;
    const Coord n_top = n_bottom + row_n_width;
    const Coord hold_top = n_bottom + d.hold->width;
    const Coord inner_top = n_bottom + d.weak->width;
    const Coord nand_p_bottom = p_top - d.nand_p_request->width;
    const Coord filter_p_bottom = p_top - d.filter_p->width;
    const Coord inverter_p_bottom = p_top - d.inverter_p->width;
    const Coord pull_up_bottom = p_top - d.pull_up->width;
    for (const auto* t : {d.filter_n[0], d.filter_n[1], d.normal_top, d.normal_bottom, d.nand_n_bottom})
        if (t->width != row_n_width)
            throw SchematicError(schematic.origin + ": the n row's devices other than MN4 and U5N share the NAND's nMOS width");
    for (const auto* t : {d.hold, d.weak})
        if (t->width > row_n_width || t->width < rules.nm("Act.a"))
            throw SchematicError(schematic.origin + ": " + t->name + " must be no wider than the NAND's nMOS and at least Act.a wide");
    if (d.pull_up->width > d.inverter_p->width || d.pull_up->width > d.nand_p_request->width)
        throw SchematicError(schematic.origin + ": MP5 may not be wider than U5P or the NAND's pMOS, whose diffusion it shares");

    // Heights in the gate band. Gate contacts sit just above the n row; the NAND output's line runs below the
    // NAND's pMOS with X1's contact under it, and MP1's source joins U5's strap higher up.
    const Coord n_metal_top = n_top - enclosure + endcap;
    const Coord low_y = std::max(row.metal1_track(row.first_pin_track + 1) - 10, n_top + poly_to_active + half_contact);
    const Coord own_y = nand_p_bottom + enclosure - endcap - metal_space - half_contact;
    const Coord cross_high_y = low_y + 2 * pad_half + poly_space;
    const Coord other_inverted_y = own_y - 120;
    const Coord inverted_bar_y = std::min(filter_p_bottom, inverter_p_bottom) + enclosure - endcap - metal_space - half_contact;
    const Coord pull_up_contact_y = pull_up_bottom - poly_to_active - half_contact;
    if (low_y - half_contact - endcap - n_metal_top < metal_space)
        throw geom::GeometryError(schematic.name + ": no room for the gate contacts above the n row");
    if (cross_high_y + half_contact + poly_to_active > nand_p_bottom ||
        own_y - half_contact - (low_y + half_contact + endcap) < metal_space)
        throw geom::GeometryError(schematic.name + ": the NAND's pMOS are too wide for the gate band");
    if (inverted_bar_y - half_contact - (other_inverted_y + half_contact + endcap) < metal_space)
        throw geom::GeometryError(schematic.name + ": U5P and MP1 are too wide for the gate band");

    // Metal2 lines, X0 lowest, then M and X1, all above the access stubs of the request and M bars
    const Coord x0_line_y = inverted_bar_y - 130;
    const Coord m_line_y = x0_line_y + 2 * metal2_half + metal2_space;
    const Coord x1_line_y = m_line_y + 2 * metal2_half + metal2_space;
    const Coord own_pad_x = gate_x(4) + 115;
    const Coord m_upper_x = gate_x(5) - 125;

    std::vector<Box> m_shapes;
    for (int side = 0; side < 2; ++side) {
        const HalfNets& n = nets[side];
        const MirroredHalf half{paint, side};
        auto x_of = [&](Coord x) { return half.x(x); };
        auto box = [&](Coord left, Coord bottom, Coord right, Coord top) { return half.box(left, bottom, right, top); };
        auto column = [&](Coord x, Coord low, Coord high) { return half.column(x, low, high); };
        auto strip = [&](Coord x, Coord gate_length, Coord low, Coord high) {
            paint.poly(box(x - gate_length / 2, low, x + gate_length / 2, high));
        };
        // Here every pad gets its own Metal1 with M1.c1 above and below the contact
        auto gate_pad = [&](Coord x, Coord y) {
            half.gate_pad(x, y);
            const Box metal = box(x - half_contact, y - half_contact - endcap, x + half_contact, y + half_contact + endcap);
            paint.metal1(metal);
            return metal;
        };
        // A Via1 with its Metal1 enclosure long in y, and its Metal2 enclosure long in x where asked. On a
        // small gate pad the landing is widened to meet M1.d.
        auto via = [&](Coord x, Coord y, bool metal2_along_x, bool on_pad) {
            const Coord end_m1 = via_half + rules.nm("V1.c1");
            Coord side_m1 = via_half + rules.nm("V1.c");
            if (on_pad) {
                const Coord least = ((rules.nm2("M1.d") + 2 * end_m1 - 1) / (2 * end_m1) + 1) / 2;
                side_m1 = std::max(side_m1, (least + geom::kGrid - 1) / geom::kGrid * geom::kGrid);
            }
            const Coord side_m2 = via_half + rules.nm("M2.c"), end_m2 = via_half + std::max(rules.nm("V1.c1"), rules.nm("M2.c"));
            paint.cell().add(L::Via1, box(x - via_half, y - via_half, x + via_half, y + via_half));
            paint.metal1(box(x - side_m1, y - end_m1, x + side_m1, y + end_m1));
            if (metal2_along_x)
                paint.cell().add(L::Metal2, box(x - end_m2, y - side_m2, x + end_m2, y + side_m2));
            else
                paint.cell().add(L::Metal2, box(x - side_m2, y - end_m2, x + side_m2, y + end_m2));
        };

        // n row
        const Coord n_contact_low = n_bottom + enclosure, n_contact_high = n_top - enclosure;
        const Coord n_drain_low = std::max(n_contact_low, row.lowest_free_metal1 + endcap);
        paint.active(box(k[0] - contact_reach, n_bottom, k[2] + contact_reach, n_top));
        paint.active(box(k[2], n_bottom, k[3], hold_top));
        paint.active(box(k[3] - contact_reach, n_bottom, k[3] + contact_reach, n_top));
        paint.active(box(k[3], n_bottom, k[4], inner_top));
        paint.active(box(k[4] - contact_reach, n_bottom, k[8] + contact_reach, n_top));
        for (int i : {1, 3, 6}) rail_column(paint, x_of(k[i]), n_contact_low, n_contact_high, 0);
        const Box grant_far = column(k[0], n_drain_low, n_contact_high);
        const Box grant_near = column(k[2], n_drain_low, n_contact_high);
        const Box inverted_n = column(k[4], n_drain_low, n_contact_high);
        const Box own_n = column(k[8], n_drain_low, n_contact_high);

        // p row: MP1 alone, then U5P, MP5 and the NAND in one diffusion that runs on into the other half. The
        // NAND's wider diffusion starts Gat.d past MP5's gate, so MP5's source contacts stay in its own width.
        const Coord p_contact_high = p_top - enclosure;
        const Coord p_drain_high = std::min(p_contact_high, row.highest_free_metal1 - endcap);
        paint.active(box(k[0] - contact_reach, filter_p_bottom, k[1] + contact_reach, p_top));
        paint.active(box(k[3] - contact_reach, inverter_p_bottom, k[4] + contact_reach, p_top));
        paint.active(box(k[4], pull_up_bottom, k[6] + contact_reach, p_top));
        paint.active(box(gate_x(5) + length / 2 + gate_to_active, nand_p_bottom, centre, p_top));
        const Box grant_p = column(k[0], filter_p_bottom + enclosure, p_drain_high);
        const Box source_p = column(k[1], filter_p_bottom + enclosure, p_drain_high);
        rail_column(paint, x_of(k[3]), inverter_p_bottom + enclosure, p_contact_high, row.row_height);
        const Box inverted_p = column(k[4], inverter_p_bottom + enclosure, p_drain_high);
        rail_column(paint, x_of(k[6]), pull_up_bottom + enclosure, p_contact_high, row.row_height);
        const Box own_p = column(k[7], nand_p_bottom + enclosure, p_drain_high);
        rail_column(paint, x_of(k[8]), nand_p_bottom + enclosure, p_contact_high, row.row_height);

        // Gates. Strips shared by both rows run from below the n row to above the p row; the others stop in
        // the band where poly joins them.
        const Coord n_low = n_bottom - poly_extension, p_high = p_top + poly_extension;
        strip(gate_x(0), length, n_low, p_high);                              // MN1A and MP1
        strip(gate_x(1), length, n_low, other_inverted_y + pad_half);         // MN1B
        strip(gate_x(2), length, n_low, own_y + poly_line / 2);               // MN4
        strip(gate_x(3), weak_length, n_low, inner_top + poly_extension);     // U5N
        strip(gate_x(3), length, n_low, p_high);                              // U5P
        strip(gate_x(4), length, n_low, own_y + poly_line / 2);               // U5NR
        strip(gate_x(5), length, n_low, p_high);                              // U5NM and MP5
        strip(gate_x(6), length, n_low, p_high);                              // the request
        strip(gate_x(7), length, n_low, p_high);                              // the feedback

        // Grant: the outer drains under a bar on the outermost Metal2 track; the inner drain joins it low
        const Box grant_bar = box(grant_bar_x - landing_width, grant_far.bottom(), k[0] + half_contact, grant_p.top());
        paint.metal1(box(k[2] - half_contact, grant_near.bottom(), k[2] + half_contact, low_y + half_contact));
        const Box grant_link = box(k[0], low_y - half_contact, k[2] + half_contact, low_y + half_contact);
        paint.pin(n.grant, PinDirection::Output, {grant_bar, grant_far, grant_p, grant_link});

        // Inverted request: the n and p drains in one strap, MP1's source joined to it by a bar under the p row
        paint.metal1(inverted_n.joined(inverted_p));
        paint.metal1(box(k[1] - half_contact, inverted_bar_y - half_contact, k[1] + half_contact, source_p.top()));
        paint.metal1(box(k[1] - half_contact, inverted_bar_y - half_contact, k[4] + half_contact, inverted_bar_y + half_contact));
        paint.cell().labels.push_back({L::Metal1Text, {x_of(k[4]), (low_y + own_y) / 2}, n.inverted});

        // Other inverted request: MN1B's contact and a poly bar to the strip of MN1A and MP1
        gate_pad(gate_x(1), other_inverted_y);
        paint.poly(box(gate_x(0), other_inverted_y - poly_line / 2, gate_x(1), other_inverted_y + poly_line / 2));

        // Own NAND output: p drain and n drain joined by a line below the pMOS, which runs on to a contact
        // beside U5NR. Poly joins that contact to U5NR, to U5N with U5P under the inverter's strap, and to MN4.
        paint.metal1(box(k[7] - half_contact, own_y - half_contact, k[7] + half_contact, own_p.top()));
        paint.metal1(box(k[8] - half_contact, own_n.bottom(), k[8] + half_contact, own_y + half_contact));
        gate_pad(own_pad_x, own_y);
        paint.metal1(box(own_pad_x - half_contact, own_y - half_contact, k[8] + half_contact, own_y + half_contact));
        paint.poly(box(gate_x(2), own_y - poly_line / 2, own_pad_x, own_y + poly_line / 2));

        // M: a contact on U5NM's strip beside a bar on the Metal2 track over U5S, pin tracks 2 and 3, and a
        // second contact under MP5 for the Metal2 line to the other half
        const Coord m_bar_x = row.metal2_track(static_cast<int>(k[5] / row.site_width));
        const Box m_pad = gate_pad(gate_x(5), low_y);
        const Box m_bar = box(m_bar_x - landing_width, row.metal1_track(row.first_pin_track) - landing, m_bar_x + landing_width,
                              row.metal1_track(row.first_pin_track + 1) + landing);
        const Box m_tab = box(m_bar_x, m_pad.bottom(), gate_x(5), m_pad.top());
        gate_pad(m_upper_x, pull_up_contact_y);
        paint.poly(box(m_upper_x, pull_up_contact_y - poly_line / 2, gate_x(5), pull_up_contact_y + poly_line / 2));
        // The stem reaches down toward the NAND output's line, so that it meets M1.d
        const Coord stem_half = via_half + rules.nm("V1.c");
        paint.metal1(box(m_upper_x - stem_half, own_y + half_contact + endcap + metal_space, m_upper_x + stem_half, m_line_y));
        via(m_upper_x, m_line_y, true, false);
        for (const Box& shape : {m_bar, m_tab, m_pad}) m_shapes.push_back(shape);

        // Request: a contact on its strip joined to a bar on the Metal2 track over the NAND's stack node
        const Coord request_bar_x = row.metal2_track(static_cast<int>(k[7] / row.site_width));
        const Box request_pad = gate_pad(gate_x(6), low_y);
        const Box request_bar = box(request_bar_x - landing_width, row.metal1_track(row.first_pin_track) - landing,
                                    request_bar_x + landing_width, row.metal1_track(row.first_pin_track + 1) + landing);
        const Box request_tab = box(gate_x(6), request_pad.bottom(), request_bar_x, request_pad.top());
        paint.pin(n.request, PinDirection::Input, {request_bar, request_tab, request_pad});

        // Crossing: this half's feedback gate reaches the other NAND's output on poly, under this half's own
        // strap, to a contact whose metal just meets the other half's own strap. Half 0 crosses low.
        const Coord cross_y = side == 0 ? low_y : cross_high_y;
        const Coord pad_x = width - k[8] - contact;
        gate_pad(pad_x, cross_y);
        paint.poly(box(gate_x(7), cross_y - poly_line / 2, pad_x, cross_y + poly_line / 2));
        paint.metal1(box(pad_x, cross_y - half_contact, width - k[8], cross_y + half_contact));

        // Metal2: this half's inverted request from its strap to the other half's contact on MN1B's strip
        const Coord line_y = side == 0 ? x0_line_y : x1_line_y;
        via(k[4], line_y, side == 1, false);
        const Coord far_x = width - gate_x(1);
        paint.cell().add(L::Metal2, box(k[4], line_y - metal2_half, far_x + metal2_half, line_y + metal2_half));
        paint.cell().add(L::Metal2, box(far_x - metal2_half, other_inverted_y, far_x + metal2_half, line_y + metal2_half));
        via(far_x, other_inverted_y, false, true);
    }
    paint.pin("M", PinDirection::Input, m_shapes);
    // M's line between the two halves' upper contacts
    paint.cell().add(L::Metal2, Box(m_upper_x, m_line_y - metal2_half, width - m_upper_x, m_line_y + metal2_half));
    return paint.finish(schematic.ports);
}

}  // namespace amber::cells
