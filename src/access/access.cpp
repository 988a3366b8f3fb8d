#include "access/access.h"

#include <algorithm>

#include "lef/lef_writer.h"

namespace amber::access {

namespace {

geom::Coord up_to_grid(geom::Coord value) { return (value + geom::kGrid - 1) / geom::kGrid * geom::kGrid; }

// Euclidean, as the deck measures V1.b and M2.b; touching or overlapping shapes never clear
bool clears(const geom::Box& a, const geom::Box& b, geom::Coord space) {
    const geom::Coord dx = geom::Box::gap_x(a, b);
    const geom::Coord dy = geom::Box::gap_y(a, b);
    if (dx == 0 && dy == 0) return false;
    return dx * dx + dy * dy >= space * space;
}

bool clears_all(const geom::Box& box, const std::vector<geom::Box>& others, geom::Coord space) {
    return std::all_of(others.begin(), others.end(), [&](const geom::Box& other) { return clears(box, other, space); });
}

// Shapes on one layer from every pin and from OBS
std::vector<geom::Box> layer_shapes(const lef::Macro& macro, const std::string& layer) {
    std::vector<geom::Box> boxes;
    for (const auto& pin : macro.pins)
        for (const auto& shape : pin.shapes)
            if (shape.layer == layer) boxes.push_back(shape.box);
    for (const auto& shape : macro.obstructions)
        if (shape.layer == layer) boxes.push_back(shape.box);
    return boxes;
}

}  // namespace

ViaStack ViaStack::from_rules(const tech::Rules& rules) {
    ViaStack via;
    via.cut = rules.nm("V1.a");
    via.cut_space = rules.nm("V1.b");
    via.metal1_side = rules.nm("V1.c");
    via.metal1_end = rules.nm("V1.c1");
    via.stub_width = rules.nm("M2.a");
    via.metal2_space = rules.nm("M2.b");
    via.metal2_enclosure = rules.nm("M2.c");
    if (via.stub_width - via.cut < 2 * via.metal2_enclosure)
        throw tech::RuleError("a Metal2 track of M2.a " + lef::microns(via.stub_width) +
                              " um cannot enclose a Via1 cut of V1.a " + lef::microns(via.cut) + " um by M2.c " +
                              lef::microns(via.metal2_enclosure) + " um");
    // Long enough for M2.d, with each half on the grid so the centred stub stays on it. With the
    // kit's M2.d the endcap over the cut is 0.265 um, far above the 0.05 um of the deck's M2.c1,
    // which the rule file lacks (no Mn_c1 key), so M2.c1 is not read.
    const geom::Coord area = rules.nm2("M2.d");
    const geom::Coord length = (area + via.stub_width - 1) / via.stub_width;
    via.stub_length = 2 * up_to_grid((std::max(length, via.cut + 2 * via.metal2_enclosure) + 1) / 2);
    return via;
}

geom::Box ViaStack::cut_at(geom::Point centre) const { return geom::Box::centred(centre, cut, cut); }

std::array<geom::Box, 2> ViaStack::landings_at(geom::Point centre) const {
    const geom::Coord narrow = cut + 2 * metal1_side;
    const geom::Coord long_side = cut + 2 * metal1_end;
    return {geom::Box::centred(centre, narrow, long_side), geom::Box::centred(centre, long_side, narrow)};
}

geom::Box ViaStack::stub_at(geom::Point centre) const { return geom::Box::centred(centre, stub_width, stub_length); }

void check_pins(const lef::Macro& macro, const std::string& lef_source, const std::vector<std::string>& ports,
                const std::string& port_source) {
    const auto listed = [](const std::vector<std::string>& names) {
        std::string text;
        for (std::size_t i = 0; i < names.size(); ++i)
            text += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
        return text;
    };
    const auto pins = [](std::size_t count) { return count == 1 ? "PIN " : "PINs "; };
    const std::string cell = macro.name + ": ";

    std::vector<std::string> missing, extra, misused;
    for (const auto& port : ports)
        if (!macro.pin(port)) missing.push_back(port);
    for (const auto& pin : macro.pins) {
        if (std::find(ports.begin(), ports.end(), pin.name) == ports.end()) {
            extra.push_back(pin.name);
            continue;
        }
        const auto use = pin.name == "VDD" ? geom::PinUse::Power : pin.name == "VSS" ? geom::PinUse::Ground
                                                                                    : geom::PinUse::Signal;
        if (pin.use != use) misused.push_back(pin.name);
    }
    if (!missing.empty())
        throw AccessError(cell + lef_source + " has no " + pins(missing.size()) + listed(missing) + ", which " +
                          port_source + " gives the cell");
    if (!extra.empty())
        throw AccessError(cell + lef_source + " has " + pins(extra.size()) + listed(extra) + ", which " + port_source +
                          " does not give the cell");
    if (!misused.empty())
        throw AccessError(cell + "the USE of " + pins(misused.size()) + listed(misused) + " in " + lef_source +
                          " is not the one its port in " + port_source +
                          " needs (POWER for VDD, GROUND for VSS, SIGNAL for the others)");
}

CellPoints find_points(const lef::Macro& macro, const tech::Template& row, const ViaStack& via) {
    if ((!macro.site.empty() && macro.site != row.site_name) || macro.height != row.row_height)
        throw AccessError("MACRO " + macro.name + " is " + lef::microns(macro.height) + " um tall" +
                          (macro.site.empty() ? "" : " on SITE " + macro.site) + ", where a row of the template is " +
                          lef::microns(row.row_height) + " um tall on SITE " + row.site_name +
                          ": its pins follow the tracks of its own rows, not the template's pin tracks, so no access "
                          "points are counted");
    std::vector<geom::Point> crossings;
    for (int column = 0; row.metal2_track(column) < macro.width; ++column)
        for (int track = row.first_pin_track; track <= row.last_pin_track; ++track)
            crossings.push_back({row.metal2_track(column), row.metal1_track(track)});

    const auto metal2 = layer_shapes(macro, "Metal2");
    const auto via1 = layer_shapes(macro, "Via1");

    CellPoints cell{macro.name, {}};
    for (const auto& pin : macro.pins) {
        geom::Region metal1;
        for (const auto& shape : pin.shapes)
            if (shape.layer == "Metal1") metal1.insert(shape.box);
        PinPoints found{pin.name, pin.use, {}};
        for (const auto& crossing : crossings) {
            const auto landings = via.landings_at(crossing);
            const bool lands = metal1.covers(landings[0]) || metal1.covers(landings[1]);
            if (lands && clears_all(via.stub_at(crossing), metal2, via.metal2_space) &&
                clears_all(via.cut_at(crossing), via1, via.cut_space))
                found.points.push_back(crossing);
        }
        std::sort(found.points.begin(), found.points.end());
        cell.pins.push_back(std::move(found));
    }
    return cell;
}

std::optional<WeakestPin> weakest_pin(const std::vector<CellPoints>& cells) {
    std::optional<WeakestPin> weakest;
    for (const auto& cell : cells)
        for (const auto& pin : cell.pins)
            if (pin.judged() && (!weakest || pin.points.size() < weakest->points))
                weakest = WeakestPin{cell.cell, pin.pin, pin.points.size()};
    return weakest;
}

std::vector<WeakestPin> short_pins(const std::vector<CellPoints>& cells) {
    std::vector<WeakestPin> found;
    for (const auto& cell : cells)
        for (const auto& pin : cell.pins)
            if (pin.judged() && pin.points.size() < kLeastPoints)
                found.push_back({cell.cell, pin.pin, pin.points.size()});
    return found;
}

std::string report_line(const CellPoints& cell, const PinPoints& pin) {
    std::string line = cell.cell + " " + pin.pin + " " + std::to_string(pin.points.size());
    for (const auto& point : pin.points) line += " " + lef::microns(point.x) + "," + lef::microns(point.y);
    return line;
}

}  // namespace amber::access
