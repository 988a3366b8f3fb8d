#pragma once

#include <string>
#include <vector>

#include "cells/schematic.h"
#include "geom/layout.h"
#include "tech/rules.h"
#include "tech/template.h"

namespace amber::cells {

using geom::Box;
using geom::Coord;

// Drawing steps shared by the recipes; every spacing comes from the rule file
class Painter {
public:
    Painter(const std::string& name, int sites, const tech::Rules& rules, const tech::Template& row);

    const tech::Rules& rules() const { return rules_; }
    const tech::Template& row() const { return row_; }
    Coord width() const { return width_; }
    geom::CellLayout& cell() { return cell_; }
    const std::string& name() const { return cell_.name; }
    // Pins follow the schematic's port order
    geom::CellLayout finish(const std::vector<std::string>& port_order);

    // Outline, boundary, both rails with their pins, NWell and, where asked, the pSD band
    void frame(bool psd_band);

    void active(const Box& box);
    void poly(const Box& box);
    void metal1(const Box& box);
    void psd(const Box& box);
    void contact(Coord x_centre, Coord y_centre);
    // As many contacts as fit between low and high (their outer edges), centred; returns their extent
    Box contact_column(Coord x_centre, Coord low, Coord high);
    Box contact_row(Coord y_centre, Coord left, Coord right);

    // A signal pin: its Metal1 shapes, the pin layer and a label on the first shape
    void pin(const std::string& name, geom::PinDirection direction, const std::vector<Box>& shapes);

    Coord contact_size() const;
    // Metal1 box around a contact column with endcaps at both ends
    Box metal_over(const Box& contacts) const;

private:
    // Contacts between two outer edges: first edge, count, pitch, extent
    struct Spread {
        Coord start, count, pitch, extent;
    };
    Spread spread(Coord low, Coord high) const;
    void power_pin(const std::string& name, geom::PinUse use, const Box& rail);

    const tech::Rules& rules_;
    const tech::Template& row_;
    Coord width_;
    geom::CellLayout cell_;
};

// A recipe draws one cell from its schematic
using Recipe = geom::CellLayout (*)(const Schematic&, const tech::Rules&, const tech::Template&);

struct RecipeEntry {
    std::string name;
    Recipe draw;
    std::string macro_class;  // LEF CLASS
};

const std::vector<RecipeEntry>& recipes();
const RecipeEntry& recipe(const std::string& name);

}  // namespace amber::cells
