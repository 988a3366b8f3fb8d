#pragma once

#include <array>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/layout.h"

namespace amber::gds {

class GdsError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One database unit is 1 nm and one user unit is 1 um
inline constexpr double kUserUnit = 1e-3;
inline constexpr double kDatabaseUnitMetres = 1e-9;
inline constexpr const char* kLibraryName = "amber_a8t";

// The GDS excess-64 base-16 form of a double, exact for every double in range
std::array<std::uint8_t, 8> real8(double value);

// A library holding the one cell, with fixed timestamps so equal cells give equal bytes
std::vector<std::uint8_t> encode(const geom::CellLayout& cell);

void write(const geom::CellLayout& cell, const std::string& path);

// JSON of what the cell was meant to hold, for comparison with the GDS read back
void write_intent(const geom::CellLayout& cell, const std::string& path);

}  // namespace amber::gds
