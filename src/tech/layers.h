#pragma once

#include "geom/layout.h"

// The kit's GDS layer numbers
namespace amber::tech::layers {

inline constexpr geom::Layer Activ{1, 0};
inline constexpr geom::Layer GatPoly{5, 0};
inline constexpr geom::Layer Cont{6, 0};
inline constexpr geom::Layer nSD{7, 0};
inline constexpr geom::Layer Metal1{8, 0};
inline constexpr geom::Layer Metal1Pin{8, 2};
inline constexpr geom::Layer Metal1Text{8, 25};
inline constexpr geom::Layer Metal2{10, 0};
inline constexpr geom::Layer Metal2Pin{10, 2};
inline constexpr geom::Layer pSD{14, 0};
inline constexpr geom::Layer Via1{19, 0};
inline constexpr geom::Layer NWell{31, 0};
inline constexpr geom::Layer Boundary{189, 4};

}  // namespace amber::tech::layers
