// Layout geometry
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace ed {

// Coordinates are integer nanometres (database unit 1 nm, user unit 1 um).
using Coord = std::int64_t;

constexpr Coord kNanometresPerMicron = 1000;

inline Coord to_nm(double microns) {
    return static_cast<Coord>(microns * kNanometresPerMicron + (microns >= 0 ? 0.5 : -0.5));
}

inline double to_um(Coord nm) { return static_cast<double>(nm) / kNanometresPerMicron; }

// Microns with up to three decimals and no trailing zeros, 480 as "0.48"
std::string format_microns(Coord nm);

struct Point {
    Coord x = 0;
    Coord y = 0;
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool overlaps(const Rect& other) const {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    bool touches(const Rect& other) const {
        return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
    }
    bool contains(const Rect& other) const {
        return x0 <= other.x0 && other.x1 <= x1 && y0 <= other.y0 && other.y1 <= y1;
    }
    Rect grown(Coord by) const { return {x0 - by, y0 - by, x1 + by, y1 + by}; }
};

// Euclidean gap between two rectangles, 0 when they touch or overlap
double gap(const Rect& a, const Rect& b);

// A GDS layer and datatype pair
struct LayerKey {
    int layer = 0;
    int datatype = 0;
    bool operator==(const LayerKey& o) const { return layer == o.layer && datatype == o.datatype; }
    bool operator<(const LayerKey& o) const {
        return layer < o.layer || (layer == o.layer && datatype < o.datatype);
    }
};

// A drawn rectangle; name is the kit's layer name ("Metal1"), purpose its purpose ("drawing", "pin")
struct Shape {
    std::string layer;
    std::string purpose = "drawing";
    Rect rect;
    std::string net;  // empty for shapes that belong to no net
};

struct Label {
    std::string layer;  // kit layer name of the metal that the label marks
    std::string purpose = "text";
    Point at;
    std::string text;
};

struct PinShape {
    std::string net;
    std::string layer;
    Rect rect;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND, CLOCK
    std::vector<PinShape> shapes;
};

// One cell as drawn: shapes, labels, pins and its outline
struct CellLayout {
    std::string name;
    Rect outline;  // the placement boundary (prBoundary), origin at the lower left
    std::string site;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;
};

}  // namespace ed
