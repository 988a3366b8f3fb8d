#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/geom.h"

namespace amber::geom {

struct Layer {
    int number = 0;
    int datatype = 0;
    friend bool operator<(const Layer& a, const Layer& b) {
        return a.number != b.number ? a.number < b.number : a.datatype < b.datatype;
    }
    friend bool operator==(const Layer& a, const Layer& b) {
        return a.number == b.number && a.datatype == b.datatype;
    }
};

struct Label {
    Layer layer;
    Point position;
    std::string text;
};

enum class PinDirection { Input, Output, Inout };
enum class PinUse { Signal, Power, Ground };

// A port of the cell and the Metal1 shapes that carry it
struct Pin {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
    std::vector<Box> shapes;
};

// One drawn cell: shapes by layer, port labels and pins, its outline
struct CellLayout {
    std::string name;
    Box outline;  // the placement boundary, from the origin
    std::map<Layer, std::vector<Polygon>> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;

    void add(Layer layer, const Box& box);
    void add(Layer layer, const Polygon& polygon);
    const Pin* pin(const std::string& name) const;
};

}  // namespace amber::geom
