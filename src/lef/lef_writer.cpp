#include "lef/lef_writer.h"

#include <algorithm>
#include <set>
#include <sstream>

#include "tech/layers.h"

namespace amber::lef {

namespace {

std::string direction_name(geom::PinDirection direction) {
    switch (direction) {
        case geom::PinDirection::Input: return "INPUT";
        case geom::PinDirection::Output: return "OUTPUT";
        case geom::PinDirection::Inout: return "INOUT";
    }
    throw LefError("unknown pin direction");
}

std::string use_name(geom::PinUse use) {
    switch (use) {
        case geom::PinUse::Signal: return "SIGNAL";
        case geom::PinUse::Power: return "POWER";
        case geom::PinUse::Ground: return "GROUND";
    }
    throw LefError("unknown pin use");
}

std::string rect_line(const geom::Box& box, const std::string& indent) {
    return indent + "RECT " + microns(box.left()) + " " + microns(box.bottom()) + " " + microns(box.right()) +
           " " + microns(box.top()) + " ;\n";
}

geom::Region layer_region(const geom::CellLayout& cell, const geom::Layer& layer) {
    geom::Region region;
    const auto found = cell.shapes.find(layer);
    if (found != cell.shapes.end())
        for (const auto& polygon : found->second) region.insert(polygon);
    return region;
}

std::vector<geom::Box> sorted_boxes(const geom::Region& region) {
    auto boxes = region.boxes();
    std::sort(boxes.begin(), boxes.end(), [](const geom::Box& a, const geom::Box& b) {
        if (a.bottom() != b.bottom()) return a.bottom() < b.bottom();
        if (a.left() != b.left()) return a.left() < b.left();
        if (a.top() != b.top()) return a.top() < b.top();
        return a.right() < b.right();
    });
    return boxes;
}

void check_site(const Site& site) {
    if (site.name.empty()) throw LefError("a site needs a name");
    if (site.width <= 0 || site.height <= 0)
        throw LefError("site " + site.name + ": width and height must be positive");
}

}  // namespace

std::string microns(geom::Coord nanometres) {
    const geom::Coord magnitude = nanometres < 0 ? -nanometres : nanometres;
    std::string fraction = std::to_string(magnitude % 1000);
    fraction.insert(0, 3 - fraction.size(), '0');
    return (nanometres < 0 ? "-" : "") + std::to_string(magnitude / 1000) + "." + fraction;
}

std::string header() {
    return "VERSION 5.8 ;\n"
           "BUSBITCHARS \"[]\" ;\n"
           "DIVIDERCHAR \"/\" ;\n"
           "UNITS\n"
           "  DATABASE MICRONS 1000 ;\n"
           "END UNITS\n";
}

std::string site_text(const Site& site) {
    check_site(site);
    std::ostringstream out;
    out << "SITE " << site.name << "\n"
        << "  CLASS " << site.site_class << " ;\n"
        << "  SYMMETRY " << site.symmetry << " ;\n"
        << "  SIZE " << microns(site.width) << " BY " << microns(site.height) << " ;\n"
        << "END " << site.name << "\n";
    return out.str();
}

std::string macro_text(const geom::CellLayout& cell, const Site& site, const std::string& macro_class) {
    check_site(site);
    if (cell.name.empty()) throw LefError("a cell without a name cannot be written to LEF");
    if (macro_class.empty()) throw LefError("cell " + cell.name + ": no macro class given");
    const geom::Box& outline = cell.outline;
    if (outline.empty() || outline.area() == 0) throw LefError("cell " + cell.name + ": no outline");
    if (outline.left() != 0 || outline.bottom() != 0)
        throw LefError("cell " + cell.name + ": outline starts at (" + microns(outline.left()) + ", " +
                       microns(outline.bottom()) + "), not at the origin");
    if (outline.width() % site.width != 0 || outline.height() % site.height != 0)
        throw LefError("cell " + cell.name + ": size " + microns(outline.width()) + " by " +
                       microns(outline.height()) + " is not a whole number of " + site.name + " sites");

    const geom::Region metal1 = layer_region(cell, tech::layers::Metal1);
    geom::Region pin_area;
    std::set<std::string> pin_names;
    for (const auto& pin : cell.pins) {
        if (!pin_names.insert(pin.name).second)
            throw LefError("cell " + cell.name + ": pin " + pin.name + " appears twice");
        if (pin.shapes.empty()) throw LefError("cell " + cell.name + ": pin " + pin.name + " has no shape");
        for (const auto& box : pin.shapes) {
            // A pin rectangle without drawn metal under it would route to nothing
            if (!metal1.covers(box))
                throw LefError("cell " + cell.name + ": pin " + pin.name + " rectangle " + microns(box.left()) +
                               " " + microns(box.bottom()) + " " + microns(box.right()) + " " +
                               microns(box.top()) + " is not covered by Metal1");
            pin_area.insert(box);
        }
    }

    std::ostringstream out;
    out << "MACRO " << cell.name << "\n"
        << "  CLASS " << macro_class << " ;\n"
        << "  ORIGIN 0 0 ;\n"
        << "  FOREIGN " << cell.name << " 0 0 ;\n"
        << "  SIZE " << microns(outline.width()) << " BY " << microns(outline.height()) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE " << site.name << " ;\n";

    for (const auto& pin : cell.pins) {
        out << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << direction_name(pin.direction) << " ;\n"
            << "    USE " << use_name(pin.use) << " ;\n";
        if (pin.use != geom::PinUse::Signal) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n"
            << "      LAYER Metal1 ;\n";
        for (const auto& box : pin.shapes) out << rect_line(box, "        ");
        out << "    END\n"
            << "  END " << pin.name << "\n";
    }

    const auto metal1_obstruction = sorted_boxes(metal1 - pin_area);
    const auto metal2_obstruction = sorted_boxes(layer_region(cell, tech::layers::Metal2));
    if (!metal1_obstruction.empty() || !metal2_obstruction.empty()) {
        out << "  OBS\n";
        if (!metal1_obstruction.empty()) {
            out << "    LAYER Metal1 ;\n";
            for (const auto& box : metal1_obstruction) out << rect_line(box, "      ");
        }
        if (!metal2_obstruction.empty()) {
            out << "    LAYER Metal2 ;\n";
            for (const auto& box : metal2_obstruction) out << rect_line(box, "      ");
        }
        out << "  END\n";
    }
    out << "END " << cell.name << "\n";
    return out.str();
}

}  // namespace amber::lef
