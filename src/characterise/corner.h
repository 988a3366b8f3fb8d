#pragma once

#include <string>
#include <vector>

namespace amber::characterise {

// The locked corners of the specification; the models are the kit's MOS corner sections
struct Corner {
    std::string name;
    std::string process;  // tt or ss
    double vdd = 0;       // V
    double temperature = 0;  // C
};

const std::vector<Corner>& corners();
const Corner& corner(const std::string& name);

}  // namespace amber::characterise
