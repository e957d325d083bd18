// Layout geometry
#include "geom/geometry.hpp"

#include <algorithm>
#include <cmath>

namespace ed {

double gap(const Rect& a, const Rect& b) {
    const Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
    const Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
    return std::hypot(static_cast<double>(dx), static_cast<double>(dy));
}

}  // namespace ed
