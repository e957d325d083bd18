// SVG picture writer
#pragma once

#include <string>

#include "geom/geometry.hpp"

namespace ed {

// Pixels per micron of the picture
constexpr int kSvgPixelsPerMicron = 100;

// Draws the cell's shapes, one translucent colour per layer in order of first appearance, with
// the outline dashed and the labels as text. The y axis points up as in the layout. A note, where
// given, is written as a comment below the XML declaration.
// Throws std::runtime_error naming the path when the file cannot be written.
void write_svg(const std::string& path, const CellLayout& cell, const std::string& note = "");

}  // namespace ed
