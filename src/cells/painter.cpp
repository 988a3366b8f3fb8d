#include "cells/painter.h"

#include <algorithm>

#include "tech/layers.h"

namespace amber::cells {

namespace L = tech::layers;

Painter::Painter(const std::string& name, int sites, const tech::Rules& rules, const tech::Template& row)
    : rules_(rules), row_(row), width_(sites * row.site_width) {
    cell_.name = name;
    cell_.outline = Box(0, 0, width_, row.row_height);
}

geom::CellLayout Painter::finish(const std::vector<std::string>& port_order) {
    auto rank = [&](const geom::Pin& pin) {
        auto at = std::find(port_order.begin(), port_order.end(), pin.name);
        if (at == port_order.end()) throw geom::GeometryError(cell_.name + ": pin " + pin.name + " is no port of the schematic");
        return at - port_order.begin();
    };
    if (port_order.size() != cell_.pins.size())
        throw geom::GeometryError(cell_.name + ": the layout has " + std::to_string(cell_.pins.size()) + " pins and the schematic " +
                                  std::to_string(port_order.size()) + " ports");
    std::stable_sort(cell_.pins.begin(), cell_.pins.end(),
                     [&](const geom::Pin& a, const geom::Pin& b) { return rank(a) < rank(b); });
    return cell_;
}

Coord Painter::contact_size() const { return rules_.nm("Cnt.a"); }

void Painter::frame(bool psd_band) {
    cell_.add(L::Boundary, cell_.outline);
    const Coord half = row_.rail_width / 2;
    power_pin("VDD", geom::PinUse::Power, Box(0, row_.row_height - half, width_, row_.row_height + half));
    power_pin("VSS", geom::PinUse::Ground, Box(0, -half, width_, half));
    cell_.add(L::NWell, Box(-row_.nwell_overhang, row_.well_edge, width_ + row_.nwell_overhang, row_.nwell_top));
    if (psd_band) psd(Box(0, row_.well_edge, width_, row_.row_height));
}

void Painter::power_pin(const std::string& name, geom::PinUse use, const Box& rail) {
    metal1(rail);
    cell_.add(L::Metal1Pin, rail);
    cell_.labels.push_back({L::Metal1Text, rail.centre(), name});
    cell_.pins.push_back({name, geom::PinDirection::Inout, use, {rail}});
}

void Painter::active(const Box& box) { cell_.add(L::Activ, box); }
void Painter::poly(const Box& box) { cell_.add(L::GatPoly, box); }
void Painter::metal1(const Box& box) { cell_.add(L::Metal1, box); }
void Painter::psd(const Box& box) { cell_.add(L::pSD, box); }

void Painter::contact(Coord x_centre, Coord y_centre) {
    cell_.add(L::Cont, Box::centred({x_centre, y_centre}, contact_size(), contact_size()));
}

Painter::Spread Painter::spread(Coord low, Coord high) const {
    const Coord size = contact_size(), space = rules_.nm("Cnt.b"), pitch = size + space;
    const Coord count = (high - low + space) / pitch;
    if (count < 1) throw geom::GeometryError(cell_.name + ": no contact fits between " + std::to_string(low) + " and " +
                                             std::to_string(high) + " nm");
    const Coord extent = count * pitch - space;
    Coord start = low + (high - low - extent) / 2;
    start -= ((start % geom::kGrid) + geom::kGrid) % geom::kGrid;
    return {start, count, pitch, extent};
}

Box Painter::contact_column(Coord x_centre, Coord low, Coord high) {
    const auto s = spread(low, high);
    for (Coord i = 0; i < s.count; ++i) contact(x_centre, s.start + i * s.pitch + contact_size() / 2);
    return Box(x_centre - contact_size() / 2, s.start, x_centre + contact_size() / 2, s.start + s.extent);
}

Box Painter::contact_row(Coord y_centre, Coord left, Coord right) {
    const auto s = spread(left, right);
    for (Coord i = 0; i < s.count; ++i) contact(s.start + i * s.pitch + contact_size() / 2, y_centre);
    return Box(s.start, y_centre - contact_size() / 2, s.start + s.extent, y_centre + contact_size() / 2);
}

Box Painter::metal_over(const Box& contacts) const {
    return contacts.enlarged(rules_.nm("M1.c"), rules_.nm("M1.c1"));
}

void Painter::pin(const std::string& name, geom::PinDirection direction, const std::vector<Box>& shapes) {
    for (const auto& shape : shapes) {
        metal1(shape);
        cell_.add(L::Metal1Pin, shape);
    }
    cell_.labels.push_back({L::Metal1Text, shapes.front().centre(), name});
    cell_.pins.push_back({name, direction, geom::PinUse::Signal, shapes});
}

}  // namespace amber::cells
