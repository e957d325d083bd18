// Layout geometry
#include "geom/geometry.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace ed {

double gap(const Rect& a, const Rect& b) {
    const Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
    const Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
    return std::hypot(static_cast<double>(dx), static_cast<double>(dy));
}

std::string format_microns(Coord nm) {
    const bool negative = nm < 0;
    const Coord magnitude = negative ? -nm : nm;
    std::string text = std::to_string(magnitude / kNanometresPerMicron);

    // Append the fraction without trailing zeros
    Coord fraction = magnitude % kNanometresPerMicron;
    if (fraction != 0) {
        std::string digits = std::to_string(fraction);
        digits.insert(0, 3 - digits.size(), '0');
        while (digits.back() == '0') digits.pop_back();
        text += "." + digits;
    }
    return negative ? "-" + text : text;
}

}  // namespace ed
