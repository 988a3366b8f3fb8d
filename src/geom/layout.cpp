#include "geom/layout.h"

namespace amber::geom {

void CellLayout::add(Layer layer, const Box& box) {
    if (box.empty() || box.area() == 0) throw GeometryError("cell " + name + ": empty box on layer " +
                                                             std::to_string(layer.number) + "/" +
                                                             std::to_string(layer.datatype));
    shapes[layer].emplace_back(box);
}

void CellLayout::add(Layer layer, const Polygon& polygon) { shapes[layer].push_back(polygon); }

const Pin* CellLayout::pin(const std::string& pin_name) const {
    for (const auto& p : pins)
        if (p.name == pin_name) return &p;
    return nullptr;
}

}  // namespace amber::geom
