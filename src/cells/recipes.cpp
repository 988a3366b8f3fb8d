#include "cells/painter.h"

namespace amber::cells {

geom::CellLayout draw_tap(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_fill1(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_inv_x1(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_nand2_x1(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_buf_x2(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_tiehi(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_tielo(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_mutex2_fc(const Schematic&, const tech::Rules&, const tech::Template&);
geom::CellLayout draw_mutex2_dft(const Schematic&, const tech::Rules&, const tech::Template&);

const std::vector<RecipeEntry>& recipes() {
    static const std::vector<RecipeEntry> all{
        {"inv_x1", draw_inv_x1, "CORE"},
        {"nand2_x1", draw_nand2_x1, "CORE"},
        {"buf_x2", draw_buf_x2, "CORE"},
        {"tiehi", draw_tiehi, "CORE"},
        {"tielo", draw_tielo, "CORE"},
        {"mutex2_fc", draw_mutex2_fc, "CORE"},
        {"mutex2_dft", draw_mutex2_dft, "CORE"},
        {"tap", draw_tap, "CORE WELLTAP"},
        {"fill1", draw_fill1, "CORE SPACER"},
    };
    return all;
}

const RecipeEntry& recipe(const std::string& name) {
    for (const auto& entry : recipes())
        if (entry.name == name) return entry;
    throw SchematicError("no recipe for cell " + name);
}

}  // namespace amber::cells
