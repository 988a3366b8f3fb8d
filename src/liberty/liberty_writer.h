#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/characterise.h"

namespace amber::liberty {

struct LibraryInfo {
    std::string name;     // amber_a8t_typ_1p20V_25C
    std::string origin;   // the command and netlists it came from, for the first line
    characterise::Corner corner;
    characterise::Grid grid;
    std::map<std::string, double> areas;  // um2, from the LEF
};

std::string write_library(const LibraryInfo& info, const std::vector<characterise::CellResult>& cells);

// Liberty's sense of one timing group from the edges that its events pair
std::string timing_sense(const characterise::CellSpec& spec, const std::string& output, const std::string& related);

}  // namespace amber::liberty
