#include <algorithm>

#include "cells/painter.h"
#include "cells/parts.h"
#include "tech/layers.h"

namespace amber::cells {

using geom::PinDirection;

namespace {

// The output device sits in the band of output_channel, the diode-connected device in the other
struct Tie {
    std::string output;
    Channel output_channel;
};

std::string rail_of(Channel channel) { return channel == Channel::N ? "VSS" : "VDD"; }
std::string kind_of(Channel channel) { return channel == Channel::N ? "nMOS" : "pMOS"; }

struct TieDevices {
    const Transistor* diode = nullptr;
    const Transistor* output = nullptr;
};

// Refuses every schematic but one diode-connected device on an inner net and one output device gated by that net
TieDevices expect_tie(const Schematic& schematic, const Tie& tie) {
    expect_ports(schematic, {tie.output, "VDD", "VSS"});
    const std::string where = schematic.origin.empty() ? schematic.name : schematic.origin;
    const Channel diode_channel = tie.output_channel == Channel::N ? Channel::P : Channel::N;
    auto refuse = [&](const std::string& what) { throw SchematicError(where + ": " + schematic.name + " " + what); };

    if (schematic.devices.size() != 2)
        refuse("needs two devices, a diode-connected " + kind_of(diode_channel) + " and an output " +
               kind_of(tie.output_channel) + ", and has " + std::to_string(schematic.devices.size()));
    TieDevices found;
    for (const auto& device : schematic.devices) (device.channel == diode_channel ? found.diode : found.output) = &device;
    const Transistor* diode = found.diode;
    const Transistor* output = found.output;
    if (!diode || !output) refuse("needs one " + kind_of(Channel::N) + " and one " + kind_of(Channel::P));

    for (const auto* device : {diode, output})
        if (schematic.has_port(device->gate))
            refuse("ties the gate of " + device->name + " straight to " + device->gate + "; gates must sit on an inner net");
    const std::string inner = diode->gate;
    if (diode->drain != inner)
        refuse("needs " + diode->name + " diode-connected, with its drain on its gate net " + inner);
    if (diode->source != rail_of(diode_channel))
        refuse("needs the source of " + diode->name + " on " + rail_of(diode_channel));
    if (output->gate != inner) refuse("needs the gate of " + output->name + " on the diode's net " + inner);
    if (output->drain != tie.output || output->source != rail_of(tie.output_channel))
        refuse("needs " + output->name + " to join " + tie.output + " to " + rail_of(tie.output_channel));
    for (const auto* device : {diode, output})
        if (device->fingers != 1) refuse("needs one finger on " + device->name);
    if (diode->length != output->length) refuse("draws both gates from one poly strip, so they share one length");
    return found;
}

geom::CellLayout draw_tie(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row, const Tie& tie) {
    const TieDevices devices = expect_tie(schematic, tie);
    const bool output_low = tie.output_channel == Channel::N;
    const Transistor& n = output_low ? *devices.output : *devices.diode;
    const Transistor& p = output_low ? *devices.diode : *devices.output;

    Painter paint(schematic.name, 3, rules, row);
    paint.frame(true);
    const Bands b = bands(paint, n.width, p.width);
    const Coord contact = paint.contact_size(), half_contact = contact / 2;

    // Columns as in inv_x1, with the drains as far right as the side clearance allows, beside Metal2 track 2
    const SingleGate pair = single_gate(paint, b, n.length);
    const Coord gate_left = pair.gate_left, gate_right = pair.gate_right;
    const Box n_drain = pair.n_drain, p_drain = pair.p_drain;
    const Box& diode_drain = output_low ? p_drain : n_drain;
    const Box& output_drain = output_low ? n_drain : p_drain;

    // Gate contact on a pad that abuts the gate on its drain side, in the gate band next to the diode's active
    const Coord pad_enclosure = rules.nm("Cnt.d");
    const Coord contact_x = gate_right + pad_enclosure + half_contact;
    const Coord from_active = std::max(rules.nm("Cnt.e"), rules.nm("Gat.d") + pad_enclosure) + half_contact;
    const Coord contact_y = output_low ? b.p_bottom - from_active : b.n_top + from_active;
    Box pad = gate_contact(paint, {contact_x, contact_y});
    paint.poly(pad.joined(Box(gate_left, pad.bottom(), gate_right, pad.top())));
    const Box inner = diode_drain.joined(paint.metal_over(Box::centred({contact_x, contact_y}, contact, contact)));
    paint.metal1(inner);

    // Output bar on Metal2 track 2 over every pin track whose landing keeps M1.b from the inner net
    const Coord space = rules.nm("M1.b"), length = pad_half_length(rules);
    int low = row.first_pin_track, high = row.last_pin_track;
    if (output_low)
        while (high >= low && row.metal1_track(high) + length > inner.bottom() - space) --high;
    else
        while (low <= high && row.metal1_track(low) - length < inner.top() + space) ++low;
    if (high - low < 1)
        throw geom::GeometryError(schematic.name + ": fewer than two pin tracks clear of the inner net for " + tie.output);
    Box bar = pin_bar(paint, 2, low, high);
    bar = Box(bar.left(), std::min(bar.bottom(), output_drain.bottom()), bar.right(), std::max(bar.top(), output_drain.top()));
    if (!bar.overlaps(output_drain)) throw geom::GeometryError(schematic.name + ": the " + tie.output + " bar misses its drain");

    paint.pin(tie.output, PinDirection::Output, {bar, output_drain});
    return paint.finish(schematic.ports);
}

}  // namespace

geom::CellLayout draw_tiehi(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    return draw_tie(schematic, rules, row, {"L_HI", Channel::P});
}

geom::CellLayout draw_tielo(const Schematic& schematic, const tech::Rules& rules, const tech::Template& row) {
    return draw_tie(schematic, rules, row, {"L_LO", Channel::N});
}

}  // namespace amber::cells
