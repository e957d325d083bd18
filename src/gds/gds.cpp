// GDSII stream writer and reader
#include "gds/gds.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <fstream>
#include <iterator>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace ed {

namespace {

// Record types
enum RecordType : std::uint8_t {
    kHeader = 0x00,
    kBgnLib = 0x01,
    kLibName = 0x02,
    kUnits = 0x03,
    kEndLib = 0x04,
    kBgnStr = 0x05,
    kStrName = 0x06,
    kEndStr = 0x07,
    kBoundary = 0x08,
    kPath = 0x09,
    kSref = 0x0A,
    kAref = 0x0B,
    kText = 0x0C,
    kLayer = 0x0D,
    kDatatype = 0x0E,
    kWidth = 0x0F,
    kXy = 0x10,
    kEndEl = 0x11,
    kNode = 0x15,
    kTexttype = 0x16,
    kPresentation = 0x17,
    kString = 0x19,
    kStrans = 0x1A,
    kMag = 0x1B,
    kAngle = 0x1C,
    kRefLibs = 0x1F,
    kFonts = 0x20,
    kPathtype = 0x21,
    kGenerations = 0x22,
    kAttrTable = 0x23,
    kElFlags = 0x26,
    kPropAttr = 0x2B,
    kPropValue = 0x2C,
    kBox = 0x2D,
    kPlex = 0x2F,
    kFormat = 0x36,
    kMask = 0x37,
    kEndMasks = 0x38,
};

// Data types
enum DataType : std::uint8_t {
    kNoData = 0,
    kBitArray = 1,
    kInt16 = 2,
    kInt32 = 3,
    kReal8 = 5,
    kAscii = 6,
};

constexpr int kStreamVersion = 600;
constexpr double kUserUnitsPerDatabaseUnit = 1e-3;
constexpr double kMetresPerDatabaseUnit = 1e-9;
constexpr std::size_t kLongestRecord = 65534;

// Record type as two hex digits, as dump tools print it
std::string hex(std::uint8_t value) {
    std::ostringstream s;
    s << "0x" << std::hex << (value < 16 ? "0" : "") << static_cast<int>(value);
    return s.str();
}

// Byte image of a stream, built in memory before the file is touched
class RecordWriter {
public:
    explicit RecordWriter(const std::string& path) : path_(path) {}

    const std::string& bytes() const { return bytes_; }

    void empty(RecordType type) { begin(type, kNoData, 0); }

    void int16s(RecordType type, const std::vector<int>& values) {
        begin(type, kInt16, values.size() * 2);
        for (int v : values) put16(static_cast<std::uint16_t>(v));
    }

    void int32s(RecordType type, const std::vector<Coord>& values) {
        begin(type, kInt32, values.size() * 4);
        for (Coord v : values) put32(static_cast<std::uint32_t>(static_cast<std::int32_t>(v)));
    }

    void reals(RecordType type, const std::vector<double>& values) {
        begin(type, kReal8, values.size() * 8);
        for (double v : values) {
            const auto real = encode_gds_real(v);
            bytes_.append(reinterpret_cast<const char*>(real.data()), real.size());
        }
    }

    // Pads odd-length text with one NUL
    void text(RecordType type, const std::string& value) {
        const std::size_t padded = value.size() + (value.size() % 2);
        begin(type, kAscii, padded);
        bytes_ += value;
        if (padded != value.size()) bytes_.push_back('\0');
    }

private:
    void begin(RecordType type, DataType data, std::size_t payload) {
        if (payload + 4 > kLongestRecord) {
            throw std::runtime_error(path_ + ": record of " + std::to_string(payload + 4) +
                                     " bytes is longer than GDSII allows");
        }
        put16(static_cast<std::uint16_t>(payload + 4));
        bytes_.push_back(static_cast<char>(type));
        bytes_.push_back(static_cast<char>(data));
    }

    void put16(std::uint16_t v) {
        bytes_.push_back(static_cast<char>(v >> 8));
        bytes_.push_back(static_cast<char>(v & 0xFF));
    }

    void put32(std::uint32_t v) {
        put16(static_cast<std::uint16_t>(v >> 16));
        put16(static_cast<std::uint16_t>(v & 0xFFFF));
    }

    std::string path_;
    std::string bytes_;
};

// Adds one structure to the byte image, checking each value on the way
class CellWriter {
public:
    CellWriter(const std::string& path, const LayerLookup& layer_of, RecordWriter& out)
        : path_(path), layer_of_(layer_of), out_(out) {}

    void write(const CellLayout& cell) {
        cell_ = cell.name;
        if (cell.outline.empty()) fail("has an empty outline");

        // Open the structure
        out_.int16s(kBgnStr, std::vector<int>(12, 0));
        out_.text(kStrName, cell.name);

        // Write drawn shapes in the given order
        std::set<std::tuple<std::string, std::string, Coord, Coord, Coord, Coord>> drawn;
        for (const Shape& shape : cell.shapes) {
            boundary(shape.layer, shape.purpose, shape.rect);
            drawn.insert({shape.layer, shape.purpose, shape.rect.x0, shape.rect.y0,
                          shape.rect.x1, shape.rect.y1});
        }

        // Add pin shapes unless the cell already holds the same pin rectangle
        for (const Pin& pin : cell.pins) {
            for (const PinShape& pin_shape : pin.shapes) {
                const auto key = std::make_tuple(pin_shape.layer, std::string("pin"),
                                                 pin_shape.rect.x0, pin_shape.rect.y0,
                                                 pin_shape.rect.x1, pin_shape.rect.y1);
                if (!drawn.insert(key).second) continue;
                boundary(pin_shape.layer, "pin", pin_shape.rect);
            }
        }

        // Write labels
        for (const Label& label : cell.labels) {
            if (label.text.empty()) fail("has a label without text");
            const LayerKey key = lookup(label.layer, label.purpose);
            out_.empty(kText);
            out_.int16s(kLayer, {key.layer});
            out_.int16s(kTexttype, {key.datatype});
            out_.int32s(kXy, {coordinate(label.at.x), coordinate(label.at.y)});
            out_.text(kString, label.text);
            out_.empty(kEndEl);
        }

        // Close with the placement boundary
        boundary("prBoundary", "boundary", cell.outline);
        out_.empty(kEndStr);
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error(path_ + ": cell '" + cell_ + "' " + what);
    }

    LayerKey lookup(const std::string& layer, const std::string& purpose) const {
        LayerKey key;
        try {
            key = layer_of_(layer, purpose);
        } catch (const std::exception& error) {
            fail("uses " + layer + "." + purpose + ", which has no GDS number: " + error.what());
        }
        if (key.layer < 0 || key.layer > 0xFFFF || key.datatype < 0 || key.datatype > 0xFFFF) {
            fail("maps " + layer + "." + purpose + " outside the GDS layer range");
        }
        return key;
    }

    Coord coordinate(Coord value) const {
        if (value < std::numeric_limits<std::int32_t>::min() ||
            value > std::numeric_limits<std::int32_t>::max()) {
            fail("has coordinate " + std::to_string(value) + " beyond 32 bits");
        }
        return value;
    }

    void boundary(const std::string& layer, const std::string& purpose, const Rect& r) {
        if (r.empty()) fail("has an empty rectangle on " + layer + "." + purpose);
        const LayerKey key = lookup(layer, purpose);
        const Coord x0 = coordinate(r.x0), y0 = coordinate(r.y0);
        const Coord x1 = coordinate(r.x1), y1 = coordinate(r.y1);
        out_.empty(kBoundary);
        out_.int16s(kLayer, {key.layer});
        out_.int16s(kDatatype, {key.datatype});
        out_.int32s(kXy, {x0, y0, x1, y0, x1, y1, x0, y1, x0, y0});
        out_.empty(kEndEl);
    }

    const std::string& path_;
    const LayerLookup& layer_of_;
    RecordWriter& out_;
    std::string cell_;
};

// Sequential reader of one stream held in memory
class RecordReader {
public:
    RecordReader(const std::string& path, std::vector<std::uint8_t> bytes)
        : path_(path), bytes_(std::move(bytes)) {}

    [[noreturn]] void fail(std::size_t offset, const std::string& what) const {
        throw std::runtime_error(path_ + ": byte " + std::to_string(offset) + ": " + what);
    }

    GdsLibrary read();

private:
    struct Record {
        std::size_t offset = 0;
        std::uint8_t type = 0;
        std::uint8_t data = 0;
        const std::uint8_t* payload = nullptr;
        std::size_t size = 0;
    };

    enum class Place { Start, Header, BgnLib, LibName, Library, StrBegin, Structure, Boundary, Text };

    Record next();
    void check(const Record& r, DataType data, std::size_t size) const;
    void check_multiple(const Record& r, DataType data, std::size_t unit) const;
    int uint16_at(const Record& r, std::size_t index) const;
    Coord int32_at(const Record& r, std::size_t index) const;
    std::string text_of(const Record& r) const;

    std::string path_;
    std::vector<std::uint8_t> bytes_;
    std::size_t offset_ = 0;
};

RecordReader::Record RecordReader::next() {
    // Check the four header bytes fit
    Record r;
    r.offset = offset_;
    if (bytes_.size() - offset_ < 4) fail(offset_, "file ends inside a record header (truncated)");

    // Check the length
    const std::size_t length = (static_cast<std::size_t>(bytes_[offset_]) << 8) | bytes_[offset_ + 1];
    if (length < 4) fail(offset_, "record length " + std::to_string(length) + " is under 4");
    if (length % 2 != 0) fail(offset_, "record length " + std::to_string(length) + " is odd");
    if (length > bytes_.size() - offset_) {
        fail(offset_, "record of " + std::to_string(length) + " bytes runs past the end of the file (truncated)");
    }

    r.type = bytes_[offset_ + 2];
    r.data = bytes_[offset_ + 3];
    r.payload = bytes_.data() + offset_ + 4;
    r.size = length - 4;
    offset_ += length;
    return r;
}

void RecordReader::check(const Record& r, DataType data, std::size_t size) const {
    if (r.data != data || r.size != size) {
        fail(r.offset, "record type " + hex(r.type) + " has data type " + std::to_string(r.data) +
                           " and " + std::to_string(r.size) + " payload bytes, expected " +
                           std::to_string(data) + " and " + std::to_string(size));
    }
}

void RecordReader::check_multiple(const Record& r, DataType data, std::size_t unit) const {
    if (r.data != data || r.size == 0 || r.size % unit != 0) {
        fail(r.offset, "record type " + hex(r.type) + " has data type " + std::to_string(r.data) + " and " +
                           std::to_string(r.size) + " payload bytes, expected " +
                           std::to_string(data) + " and a multiple of " + std::to_string(unit));
    }
}

int RecordReader::uint16_at(const Record& r, std::size_t index) const {
    return (r.payload[2 * index] << 8) | r.payload[2 * index + 1];
}

Coord RecordReader::int32_at(const Record& r, std::size_t index) const {
    const std::uint8_t* p = r.payload + 4 * index;
    const std::uint32_t u = (static_cast<std::uint32_t>(p[0]) << 24) |
                            (static_cast<std::uint32_t>(p[1]) << 16) |
                            (static_cast<std::uint32_t>(p[2]) << 8) | p[3];
    return static_cast<std::int32_t>(u);
}

std::string RecordReader::text_of(const Record& r) const {
    if (r.data != kAscii) fail(r.offset, "text record has data type " + std::to_string(r.data));
    std::string s(reinterpret_cast<const char*>(r.payload), r.size);
    while (!s.empty() && s.back() == '\0') s.pop_back();
    return s;
}

GdsLibrary RecordReader::read() {
    GdsLibrary library;
    Place place = Place::Start;
    GdsBoundary boundary;
    GdsText text;
    std::set<std::uint8_t> seen;  // fields of the open element
    std::size_t element_offset = 0;

    // Note a field of the open element, once only
    auto field = [&](const Record& r) {
        if (!seen.insert(r.type).second) fail(r.offset, "field repeated within one element");
    };

    for (;;) {
        if (offset_ == bytes_.size()) fail(offset_, "file ends before ENDLIB (truncated)");
        const Record r = next();

        switch (place) {
        case Place::Start:
            if (r.type != kHeader) fail(r.offset, "file does not begin with a HEADER record");
            check(r, kInt16, 2);
            place = Place::Header;
            continue;

        case Place::Header:
            if (r.type != kBgnLib) fail(r.offset, "expected BGNLIB after HEADER");
            check(r, kInt16, 24);
            place = Place::BgnLib;
            continue;

        case Place::BgnLib:
            if (r.type != kLibName) fail(r.offset, "expected LIBNAME after BGNLIB");
            library.name = text_of(r);
            place = Place::LibName;
            continue;

        case Place::LibName:
            if (r.type == kRefLibs || r.type == kFonts || r.type == kAttrTable ||
                r.type == kGenerations || r.type == kFormat || r.type == kMask ||
                r.type == kEndMasks) {
                continue;
            }
            if (r.type != kUnits) fail(r.offset, "expected UNITS in the library header");
            check(r, kReal8, 16);
            {
                std::array<std::uint8_t, 8> real{};
                std::copy(r.payload, r.payload + 8, real.begin());
                library.user_units_per_database_unit = decode_gds_real(real);
                std::copy(r.payload + 8, r.payload + 16, real.begin());
                library.metres_per_database_unit = decode_gds_real(real);
            }
            place = Place::Library;
            continue;

        case Place::Library:
            if (r.type == kEndLib) {
                check(r, kNoData, 0);

                // Allow the zero padding that some writers add to fill a tape block
                for (std::size_t i = offset_; i < bytes_.size(); ++i) {
                    if (bytes_[i] != 0) fail(i, "data after ENDLIB");
                }
                return library;
            }
            if (r.type != kBgnStr) fail(r.offset, "record type " + hex(r.type) + " outside a structure, expected BGNSTR or ENDLIB");
            check(r, kInt16, 24);
            place = Place::StrBegin;
            continue;

        case Place::StrBegin:
            if (r.type != kStrName) fail(r.offset, "expected STRNAME after BGNSTR");
            library.structures.push_back({text_of(r), {}, {}});
            place = Place::Structure;
            continue;

        case Place::Structure:
            seen.clear();
            element_offset = r.offset;
            if (r.type == kEndStr) {
                check(r, kNoData, 0);
                place = Place::Library;
            } else if (r.type == kBoundary) {
                check(r, kNoData, 0);
                boundary = GdsBoundary{};
                place = Place::Boundary;
            } else if (r.type == kText) {
                check(r, kNoData, 0);
                text = GdsText{};
                place = Place::Text;
            } else if (r.type == kPath || r.type == kSref || r.type == kAref ||
                       r.type == kNode || r.type == kBox) {
                fail(r.offset, "element type " + hex(r.type) +
                                   " is not taken by this reader (only BOUNDARY and TEXT)");
            } else {
                fail(r.offset, "record type " + hex(r.type) + " outside an element, expected an element or ENDSTR");
            }
            continue;

        case Place::Boundary:
            if (r.type == kEndEl) {
                check(r, kNoData, 0);
                if (!seen.count(kLayer) || !seen.count(kDatatype) || !seen.count(kXy)) {
                    fail(element_offset, "BOUNDARY lacks LAYER, DATATYPE or XY");
                }
                const auto& pts = boundary.points;
                if (pts.size() < 4 || pts.front().x != pts.back().x || pts.front().y != pts.back().y) {
                    fail(element_offset, "BOUNDARY is not a closed polygon of at least four points");
                }
                library.structures.back().boundaries.push_back(boundary);
                place = Place::Structure;
                continue;
            }
            field(r);
            if (r.type == kLayer) {
                check(r, kInt16, 2);
                boundary.layer = uint16_at(r, 0);
            } else if (r.type == kDatatype) {
                check(r, kInt16, 2);
                boundary.datatype = uint16_at(r, 0);
            } else if (r.type == kXy) {
                check_multiple(r, kInt32, 8);
                for (std::size_t i = 0; i < r.size / 8; ++i) {
                    boundary.points.push_back({int32_at(r, 2 * i), int32_at(r, 2 * i + 1)});
                }
            } else if (r.type == kElFlags) {
                check(r, kBitArray, 2);
            } else if (r.type == kPlex) {
                check(r, kInt32, 4);
            } else if (r.type == kPropAttr || r.type == kPropValue) {
                seen.erase(r.type);
            } else {
                fail(r.offset, "record type " + hex(r.type) + " not allowed in a BOUNDARY");
            }
            continue;

        case Place::Text:
            if (r.type == kEndEl) {
                check(r, kNoData, 0);
                if (!seen.count(kLayer) || !seen.count(kTexttype) || !seen.count(kXy) ||
                    !seen.count(kString)) {
                    fail(element_offset, "TEXT lacks LAYER, TEXTTYPE, XY or STRING");
                }
                library.structures.back().texts.push_back(text);
                place = Place::Structure;
                continue;
            }
            field(r);
            if (r.type == kLayer) {
                check(r, kInt16, 2);
                text.layer = uint16_at(r, 0);
            } else if (r.type == kTexttype) {
                check(r, kInt16, 2);
                text.texttype = uint16_at(r, 0);
            } else if (r.type == kXy) {
                check(r, kInt32, 8);
                text.at = {int32_at(r, 0), int32_at(r, 1)};
            } else if (r.type == kString) {
                text.text = text_of(r);
            } else if (r.type == kPresentation || r.type == kStrans || r.type == kElFlags) {
                check(r, kBitArray, 2);
            } else if (r.type == kMag || r.type == kAngle) {
                check(r, kReal8, 8);
            } else if (r.type == kPathtype) {
                check(r, kInt16, 2);
            } else if (r.type == kWidth || r.type == kPlex) {
                check(r, kInt32, 4);
            } else if (r.type == kPropAttr || r.type == kPropValue) {
                seen.erase(r.type);
            } else {
                fail(r.offset, "record type " + hex(r.type) + " not allowed in a TEXT");
            }
            continue;
        }
    }
}

}  // namespace

std::array<std::uint8_t, 8> encode_gds_real(double value) {
    std::array<std::uint8_t, 8> bytes{};
    if (value == 0) return bytes;
    if (!std::isfinite(value)) throw std::out_of_range("GDS real: value is not finite");

    // Find the base-16 exponent that puts the mantissa in [1/16, 1)
    const bool negative = value < 0;
    const double magnitude = std::fabs(value);
    int binary_exponent = 0;
    std::frexp(magnitude, &binary_exponent);  // magnitude = f * 2^binary_exponent, f in [0.5, 1)
    int exponent = binary_exponent >= 0 ? (binary_exponent + 3) / 4 : -((-binary_exponent) / 4);
    if (exponent + 64 < 0 || exponent + 64 > 127) {
        throw std::out_of_range("GDS real: " + std::to_string(value) + " is beyond the exponent range");
    }

    // Scale to 56 bits; a double's 53 bits always fit, so this is exact
    const double fraction = std::ldexp(magnitude, -4 * exponent);
    std::uint64_t mantissa = static_cast<std::uint64_t>(std::ldexp(fraction, 56));

    bytes[0] = static_cast<std::uint8_t>((negative ? 0x80 : 0) | (exponent + 64));
    for (int i = 7; i >= 1; --i) {
        bytes[i] = static_cast<std::uint8_t>(mantissa & 0xFF);
        mantissa >>= 8;
    }
    return bytes;
}

double decode_gds_real(const std::array<std::uint8_t, 8>& bytes) {
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i) mantissa = (mantissa << 8) | bytes[i];
    const int exponent = (bytes[0] & 0x7F) - 64;
    const double magnitude = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return (bytes[0] & 0x80) ? -magnitude : magnitude;
}

Rect bounding_box(const GdsBoundary& boundary) {
    if (boundary.points.empty()) return {};
    Rect box{boundary.points[0].x, boundary.points[0].y, boundary.points[0].x, boundary.points[0].y};
    for (const Point& p : boundary.points) {
        box.x0 = std::min(box.x0, p.x);
        box.y0 = std::min(box.y0, p.y);
        box.x1 = std::max(box.x1, p.x);
        box.y1 = std::max(box.y1, p.y);
    }
    return box;
}

bool is_rectangle(const GdsBoundary& boundary) {
    const auto& p = boundary.points;
    if (p.size() != 5 || p[0].x != p[4].x || p[0].y != p[4].y) return false;

    // Require each edge to run along one axis and every corner to sit on the box
    const Rect box = bounding_box(boundary);
    if (box.empty()) return false;
    for (int i = 0; i < 4; ++i) {
        const bool axis = p[i].x == p[i + 1].x || p[i].y == p[i + 1].y;
        const bool corner = (p[i].x == box.x0 || p[i].x == box.x1) && (p[i].y == box.y0 || p[i].y == box.y1);
        if (!axis || !corner) return false;
    }
    return true;
}

void write_gds(const std::string& path, const std::vector<CellLayout>& cells,
               const LayerLookup& layer_of, const std::string& library_name) {
    if (library_name.empty()) throw std::runtime_error(path + ": library name is empty");

    // Write the library header with zero timestamps
    RecordWriter out(path);
    out.int16s(kHeader, {kStreamVersion});
    out.int16s(kBgnLib, std::vector<int>(12, 0));
    out.text(kLibName, library_name);
    out.reals(kUnits, {kUserUnitsPerDatabaseUnit, kMetresPerDatabaseUnit});

    // Write each cell under a unique name
    std::set<std::string> names;
    CellWriter cell_writer(path, layer_of, out);
    for (const CellLayout& cell : cells) {
        if (cell.name.empty()) throw std::runtime_error(path + ": a cell has no name");
        if (!names.insert(cell.name).second) {
            throw std::runtime_error(path + ": cell name '" + cell.name + "' appears twice");
        }
        cell_writer.write(cell);
    }
    out.empty(kEndLib);

    // Store the bytes
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) throw std::runtime_error(path + ": cannot open for writing: " + std::strerror(errno));
    file.write(out.bytes().data(), static_cast<std::streamsize>(out.bytes().size()));
    file.close();
    if (!file) throw std::runtime_error(path + ": write failed");
}

GdsLibrary read_gds(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error(path + ": cannot open for reading: " + std::strerror(errno));
    std::vector<std::uint8_t> bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (file.bad()) throw std::runtime_error(path + ": read failed");
    return RecordReader(path, std::move(bytes)).read();
}

}  // namespace ed
