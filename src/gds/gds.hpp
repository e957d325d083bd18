// GDSII stream writer and reader
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "geom/geometry.hpp"

namespace ed {

// Maps a kit layer name and purpose to GDS numbers, as Kit::layer does
using LayerLookup = std::function<LayerKey(const std::string& layer, const std::string& purpose)>;

// Writes one library with a structure per cell. Each shape becomes a BOUNDARY, each pin shape a
// BOUNDARY on the "pin" purpose of its layer, each label a TEXT, and the outline a BOUNDARY on
// ("prBoundary", "boundary"). Timestamps are zero, so equal input gives equal bytes.
// Throws std::runtime_error naming the path when the file cannot be written or a cell cannot be
// expressed (empty or duplicate name, empty rectangle, coordinate beyond 32 bits).
void write_gds(const std::string& path, const std::vector<CellLayout>& cells,
               const LayerLookup& layer_of, const std::string& library_name);

struct GdsBoundary {
    int layer = 0;
    int datatype = 0;
    std::vector<Point> points;  // closed: the last point repeats the first
};

struct GdsText {
    int layer = 0;
    int texttype = 0;
    Point at;
    std::string text;
};

struct GdsStructure {
    std::string name;
    std::vector<GdsBoundary> boundaries;
    std::vector<GdsText> texts;
};

struct GdsLibrary {
    std::string name;
    double user_units_per_database_unit = 0;  // first UNITS value
    double metres_per_database_unit = 0;      // second UNITS value
    std::vector<GdsStructure> structures;
};

// Reads the BOUNDARY and TEXT elements of every structure. A truncated file, a record of odd
// length or shorter than 4 bytes, a record out of order, a wrong data type or an element this
// reader does not take (PATH, SREF, AREF, NODE, BOX) throws std::runtime_error naming the path
// and the byte offset of the record.
GdsLibrary read_gds(const std::string& path);

// The bounding box of a boundary's points
Rect bounding_box(const GdsBoundary& boundary);

// True when the boundary is a closed axis-parallel rectangle of five points
bool is_rectangle(const GdsBoundary& boundary);

// The 8-byte GDS real: sign bit, excess-64 base-16 exponent, 56-bit mantissa.
// Encoding throws std::out_of_range for a value beyond the format's exponent range or not finite.
std::array<std::uint8_t, 8> encode_gds_real(double value);
double decode_gds_real(const std::array<std::uint8_t, 8>& bytes);

}  // namespace ed
