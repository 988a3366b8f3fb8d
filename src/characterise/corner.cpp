#include "characterise/corner.h"

#include <stdexcept>

namespace amber::characterise {

const std::vector<Corner>& corners() {
    static const std::vector<Corner> table = {
        {"typ_1p20V_25C", "tt", 1.20, 25},
        {"slow_1p08V_125C", "ss", 1.08, 125},
    };
    return table;
}

const Corner& corner(const std::string& name) {
    std::string known;
    for (const auto& entry : corners()) {
        if (entry.name == name) return entry;
        known += (known.empty() ? "" : ", ") + entry.name;
    }
    throw std::runtime_error("no corner " + name + " (known: " + known + ")");
}

}  // namespace amber::characterise
