// GDSII writer and reader tests
#include <catch2/catch_test_macros.hpp>

#include <unistd.h>

#include <algorithm>
#include <array>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>

#include "gds/gds.hpp"
#include "kit/kit.hpp"
#include "scratch.hpp"

namespace {

using ed::CellLayout;
using ed::LayerKey;
using ed::Rect;

// A scratch folder of this process
std::filesystem::path scratch() { return ed::test::scratch("gds"); }

// Made-up GDS numbers, so that these cases do not lean on the kit reader
LayerKey test_layer(const std::string& layer, const std::string& purpose) {
    static const std::map<std::pair<std::string, std::string>, LayerKey> numbers = {
        {{"Activ", "drawing"}, {101, 0}},     {{"Metal1", "drawing"}, {111, 0}},
        {{"Metal1", "pin"}, {111, 2}},        {{"Metal1", "text"}, {111, 5}},
        {{"Via1", "drawing"}, {112, 0}},      {{"Metal2", "drawing"}, {113, 0}},
        {{"prBoundary", "boundary"}, {190, 7}},
    };
    const auto found = numbers.find({layer, purpose});
    if (found == numbers.end()) throw std::runtime_error("no test layer " + layer + "." + purpose);
    return found->second;
}

// A small cell with rails, two signal pins and one internal net
CellLayout sample_cell() {
    CellLayout cell;
    cell.name = "ed_test_inv";
    cell.outline = {0, 0, 1920, 3780};
    cell.site = "CoreSite";
    cell.shapes = {
        {"Activ", "drawing", {200, 400, 1700, 1200}, ""},
        {"Metal1", "drawing", {0, -150, 1920, 150}, "VSS"},
        {"Metal1", "drawing", {0, 3630, 1920, 3930}, "VDD"},
        {"Metal1", "drawing", {300, 1000, 460, 2000}, "A"},
        {"Metal1", "drawing", {1300, 800, 1460, 2800}, "Y"},
        {"Metal1", "drawing", {700, 1500, 1100, 1660}, "n1"},
        {"Via1", "drawing", {810, 1485, 1000, 1675}, "n1"},
        {"Metal2", "drawing", {780, 1200, 1010, 2400}, "n1"},
    };
    cell.labels = {
        {"Metal1", "text", {380, 1500}, "A"},
        {"Metal1", "text", {1380, 1800}, "Y"},
        {"Metal1", "text", {960, 3780}, "VDD"},
        {"Metal1", "text", {960, 0}, "VSS"},
    };
    cell.pins = {
        {"A", "INPUT", "SIGNAL", {{"A", "Metal1", {300, 1000, 460, 2000}}}},
        {"Y", "OUTPUT", "SIGNAL", {{"Y", "Metal1", {1300, 800, 1460, 2800}}}},
        {"VDD", "INOUT", "POWER", {{"VDD", "Metal1", {0, 3630, 1920, 3930}}}},
        {"VSS", "INOUT", "GROUND", {{"VSS", "Metal1", {0, -150, 1920, 150}}}},
    };
    return cell;
}

std::vector<char> read_bytes(const std::filesystem::path& path) {
    std::ifstream file(path, std::ios::binary);
    return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

void write_bytes(const std::filesystem::path& path, const std::vector<char>& bytes) {
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
}

// Offsets of every record header, walked from the start
std::vector<std::size_t> record_offsets(const std::vector<char>& bytes) {
    std::vector<std::size_t> offsets;
    for (std::size_t at = 0; at + 4 <= bytes.size();) {
        offsets.push_back(at);
        const std::size_t length = (static_cast<unsigned char>(bytes[at]) << 8) | static_cast<unsigned char>(bytes[at + 1]);
        if (length < 4) break;
        at += length;
    }
    return offsets;
}

// One hand-made record
std::vector<char> record(int type, int data, const std::vector<unsigned char>& payload) {
    const std::size_t length = payload.size() + 4;
    std::vector<char> out = {static_cast<char>(length >> 8), static_cast<char>(length & 0xFF),
                             static_cast<char>(type), static_cast<char>(data)};
    out.insert(out.end(), payload.begin(), payload.end());
    return out;
}

// Expects read_gds to fail with a message naming the path and the byte
void expect_read_failure(const std::filesystem::path& path, std::size_t offset, const std::string& words) {
    try {
        ed::read_gds(path.string());
        FAIL("read_gds accepted " << path);
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        INFO(message);
        CHECK(message.find(path.string()) != std::string::npos);
        CHECK(message.find("byte " + std::to_string(offset) + ":") != std::string::npos);
        CHECK(message.find(words) != std::string::npos);
    }
}

std::array<std::uint8_t, 8> bytes_of(std::initializer_list<int> values) {
    std::array<std::uint8_t, 8> out{};
    std::copy(values.begin(), values.end(), out.begin());
    return out;
}

}  // namespace

TEST_CASE("GDS real converts both ways", "[gds]") {
    std::cout << "[gds] 8-byte real conversion" << std::endl;

    // Reference bytes as KLayout writes them for its UNITS record
    const std::vector<std::pair<double, std::array<std::uint8_t, 8>>> known = {
        {0.0, bytes_of({0, 0, 0, 0, 0, 0, 0, 0})},
        {1.0, bytes_of({0x41, 0x10, 0, 0, 0, 0, 0, 0})},
        {-2.5, bytes_of({0xC1, 0x28, 0, 0, 0, 0, 0, 0})},
        {0.001, bytes_of({0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0})},
        {1e-9, bytes_of({0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54})},
    };
    for (const auto& [value, bytes] : known) {
        INFO("value " << value);
        CHECK(ed::encode_gds_real(value) == bytes);
        CHECK(ed::decode_gds_real(bytes) == value);
    }

    // Round-trip values of several magnitudes exactly
    for (double value : {0.5, 0.0625, 1.0 / 3.0, 123456.789, -7.25e-7, 1e75, 1e-78}) {
        INFO("value " << value);
        CHECK(ed::decode_gds_real(ed::encode_gds_real(value)) == value);
    }

    // Reject values just past the exponent range
    CHECK_THROWS_AS(ed::encode_gds_real(1e76), std::out_of_range);
    CHECK_THROWS_AS(ed::encode_gds_real(1e-79), std::out_of_range);
}

TEST_CASE("GDS cell reads back as written", "[gds]") {
    std::cout << "[gds] write and read back a small cell" << std::endl;
    const auto path = scratch() / "round_trip.gds";
    const CellLayout cell = sample_cell();
    ed::write_gds(path.string(), {cell}, test_layer, "EDTEST");

    // Check the library header
    const ed::GdsLibrary library = ed::read_gds(path.string());
    CHECK(library.name == "EDTEST");
    CHECK(library.user_units_per_database_unit == 1e-3);
    CHECK(library.metres_per_database_unit == 1e-9);
    REQUIRE(library.structures.size() == 1);
    const ed::GdsStructure& structure = library.structures[0];
    CHECK(structure.name == "ed_test_inv");

    // Expect shapes, then pin shapes, then the outline, all as rectangles
    std::vector<std::pair<LayerKey, Rect>> expected;
    for (const auto& shape : cell.shapes) expected.push_back({test_layer(shape.layer, shape.purpose), shape.rect});
    for (const auto& pin : cell.pins) {
        for (const auto& pin_shape : pin.shapes) expected.push_back({test_layer(pin_shape.layer, "pin"), pin_shape.rect});
    }
    expected.push_back({test_layer("prBoundary", "boundary"), cell.outline});
    REQUIRE(structure.boundaries.size() == expected.size());
    for (std::size_t i = 0; i < expected.size(); ++i) {
        INFO("boundary " << i);
        const auto& boundary = structure.boundaries[i];
        CHECK(boundary.layer == expected[i].first.layer);
        CHECK(boundary.datatype == expected[i].first.datatype);
        CHECK(ed::is_rectangle(boundary));
        const Rect box = ed::bounding_box(boundary);
        CHECK(box.x0 == expected[i].second.x0);
        CHECK(box.y0 == expected[i].second.y0);
        CHECK(box.x1 == expected[i].second.x1);
        CHECK(box.y1 == expected[i].second.y1);
    }

    // Expect the labels in order
    REQUIRE(structure.texts.size() == cell.labels.size());
    for (std::size_t i = 0; i < cell.labels.size(); ++i) {
        INFO("text " << i);
        CHECK(structure.texts[i].layer == 111);
        CHECK(structure.texts[i].texttype == 5);
        CHECK(structure.texts[i].at.x == cell.labels[i].at.x);
        CHECK(structure.texts[i].at.y == cell.labels[i].at.y);
        CHECK(structure.texts[i].text == cell.labels[i].text);
    }
}

TEST_CASE("GDS output is reproducible", "[gds]") {
    std::cout << "[gds] equal input gives equal bytes with zero timestamps" << std::endl;
    const auto first = scratch() / "first.gds";
    const auto second = scratch() / "second.gds";
    ed::write_gds(first.string(), {sample_cell()}, test_layer, "EDTEST");
    ed::write_gds(second.string(), {sample_cell()}, test_layer, "EDTEST");
    const auto bytes = read_bytes(first);
    CHECK(bytes == read_bytes(second));

    // Check HEADER version 600, then a BGNLIB of 24 zero bytes
    REQUIRE(bytes.size() > 34);
    CHECK(std::vector<char>(bytes.begin(), bytes.begin() + 6) == std::vector<char>{0, 6, 0, 2, 0x02, 0x58});
    CHECK(std::vector<char>(bytes.begin() + 6, bytes.begin() + 10) == std::vector<char>{0, 28, 1, 2});
    CHECK(std::all_of(bytes.begin() + 10, bytes.begin() + 34, [](char c) { return c == 0; }));
}

TEST_CASE("GDS strings are padded to even length", "[gds]") {
    std::cout << "[gds] odd strings get one NUL" << std::endl;
    const auto path = scratch() / "padding.gds";
    CellLayout cell = sample_cell();
    cell.name = "odd";
    ed::write_gds(path.string(), {cell}, test_layer, "LIB");

    // Find LIBNAME and STRNAME, each "3 letters + NUL"
    const auto bytes = read_bytes(path);
    const std::vector<char> libname = {0, 8, 2, 6, 'L', 'I', 'B', 0};
    const std::vector<char> strname = {0, 8, 6, 6, 'o', 'd', 'd', 0};
    CHECK(std::search(bytes.begin(), bytes.end(), libname.begin(), libname.end()) != bytes.end());
    CHECK(std::search(bytes.begin(), bytes.end(), strname.begin(), strname.end()) != bytes.end());
    CHECK(ed::read_gds(path.string()).structures.at(0).name == "odd");
}

TEST_CASE("GDS pin shapes are not doubled", "[gds]") {
    std::cout << "[gds] a pin rectangle the cell already holds is written once" << std::endl;
    const auto path = scratch() / "pins.gds";
    CellLayout cell = sample_cell();
    cell.shapes.push_back({"Metal1", "pin", {300, 1000, 460, 2000}, "A"});
    ed::write_gds(path.string(), {cell}, test_layer, "EDTEST");

    const auto structure = ed::read_gds(path.string()).structures.at(0);
    const auto pin_boundaries = std::count_if(structure.boundaries.begin(), structure.boundaries.end(),
                                              [](const ed::GdsBoundary& b) { return b.layer == 111 && b.datatype == 2; });
    CHECK(pin_boundaries == 4);
    CHECK(structure.boundaries.size() == cell.shapes.size() + 3 + 1);
}

TEST_CASE("GDS writer holds several cells in order", "[gds]") {
    std::cout << "[gds] two structures in the given order, duplicates refused" << std::endl;
    const auto path = scratch() / "two.gds";
    CellLayout second = sample_cell();
    second.name = "ed_test_second";
    ed::write_gds(path.string(), {sample_cell(), second}, test_layer, "EDTEST");
    const auto library = ed::read_gds(path.string());
    REQUIRE(library.structures.size() == 2);
    CHECK(library.structures[0].name == "ed_test_inv");
    CHECK(library.structures[1].name == "ed_test_second");

    // Refuse a name that appears twice
    CHECK_THROWS_AS(ed::write_gds(path.string(), {sample_cell(), sample_cell()}, test_layer, "EDTEST"),
                    std::runtime_error);
}

TEST_CASE("GDS writer refuses what it cannot write", "[gds]") {
    std::cout << "[gds] unwritable path, unknown layer, empty rectangle, wide coordinate" << std::endl;
    const std::string missing = "/nonexistent-ed-folder/cell.gds";
    try {
        ed::write_gds(missing, {sample_cell()}, test_layer, "EDTEST");
        FAIL("write_gds wrote into a missing folder");
    } catch (const std::runtime_error& error) {
        CHECK(std::string(error.what()).find(missing) != std::string::npos);
    }

    // Name the path and the layer for a layer without GDS numbers
    const auto path = (scratch() / "refused.gds").string();
    CellLayout cell = sample_cell();
    cell.shapes.push_back({"Metal5", "drawing", {0, 0, 100, 100}, ""});
    try {
        ed::write_gds(path, {cell}, test_layer, "EDTEST");
        FAIL("write_gds accepted an unknown layer");
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        CHECK(message.find(path) != std::string::npos);
        CHECK(message.find("Metal5.drawing") != std::string::npos);
    }

    // Refuse an empty rectangle and an empty outline
    cell = sample_cell();
    cell.shapes.push_back({"Metal1", "drawing", {500, 500, 500, 900}, ""});
    CHECK_THROWS_AS(ed::write_gds(path, {cell}, test_layer, "EDTEST"), std::runtime_error);
    cell = sample_cell();
    cell.outline = {};
    CHECK_THROWS_AS(ed::write_gds(path, {cell}, test_layer, "EDTEST"), std::runtime_error);

    // Take the largest 32-bit coordinate, refuse one past it
    cell = sample_cell();
    cell.shapes.push_back({"Metal1", "drawing", {0, 0, 2147483647, 100}, ""});
    CHECK_NOTHROW(ed::write_gds(path, {cell}, test_layer, "EDTEST"));
    cell.shapes.back().rect.x1 = 2147483648LL;
    CHECK_THROWS_AS(ed::write_gds(path, {cell}, test_layer, "EDTEST"), std::runtime_error);
}

TEST_CASE("GDS reader names the byte of a broken record", "[gds]") {
    std::cout << "[gds] truncated, odd, short and misplaced records fail" << std::endl;
    const auto good = scratch() / "good.gds";
    ed::write_gds(good.string(), {sample_cell()}, test_layer, "EDTEST");
    const auto bytes = read_bytes(good);
    const auto offsets = record_offsets(bytes);
    REQUIRE(offsets.size() > 10);

    // Cut inside the first XY record, the tenth
    const auto cut = scratch() / "cut.gds";
    REQUIRE(bytes[offsets[9] + 2] == 0x10);
    write_bytes(cut, std::vector<char>(bytes.begin(), bytes.begin() + offsets[9] + 5));
    expect_read_failure(cut, offsets[9], "truncated");

    // Cut inside the last record header
    write_bytes(cut, std::vector<char>(bytes.begin(), bytes.end() - 2));
    expect_read_failure(cut, bytes.size() - 4, "truncated");

    // Drop ENDLIB entirely
    write_bytes(cut, std::vector<char>(bytes.begin(), bytes.end() - 4));
    expect_read_failure(cut, bytes.size() - 4, "before ENDLIB");

    // Make the LIBNAME length odd, then under 4
    const auto odd = scratch() / "odd.gds";
    auto changed = bytes;
    REQUIRE(offsets[2] == 34);
    changed[35] = static_cast<char>(changed[35] + 1);
    write_bytes(odd, changed);
    expect_read_failure(odd, 34, "odd");
    changed[34] = 0;
    changed[35] = 2;
    write_bytes(odd, changed);
    expect_read_failure(odd, 34, "under 4");

    // Accept zero padding after ENDLIB, refuse anything else
    const auto padded = scratch() / "padded.gds";
    changed = bytes;
    changed.resize(bytes.size() + 6, 0);
    write_bytes(padded, changed);
    CHECK(ed::read_gds(padded.string()).structures.size() == 1);
    changed.back() = 1;
    write_bytes(padded, changed);
    expect_read_failure(padded, changed.size() - 1, "after ENDLIB");
}

TEST_CASE("GDS reader refuses records out of order", "[gds]") {
    std::cout << "[gds] XY outside an element, missing HEADER, unsupported element" << std::endl;

    // Build a library header and one open structure by hand
    std::vector<char> head;
    auto append = [](std::vector<char>& to, const std::vector<char>& more) { to.insert(to.end(), more.begin(), more.end()); };
    append(head, record(0x00, 2, {0x02, 0x58}));
    append(head, record(0x01, 2, std::vector<unsigned char>(24, 0)));
    append(head, record(0x02, 6, {'L', 'B'}));
    append(head, record(0x03, 5, {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,
                                   0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54}));
    append(head, record(0x05, 2, std::vector<unsigned char>(24, 0)));
    append(head, record(0x06, 6, {'C', 'L'}));
    const auto path = scratch() / "order.gds";

    // Put an XY straight into the structure
    auto stream = head;
    append(stream, record(0x10, 3, {0, 0, 0, 1, 0, 0, 0, 2}));
    write_bytes(path, stream);
    expect_read_failure(path, head.size(), "outside an element");

    // Put a PATH element into the structure
    stream = head;
    append(stream, record(0x09, 0, {}));
    write_bytes(path, stream);
    expect_read_failure(path, head.size(), "not taken");

    // Close a BOUNDARY that has no XY
    stream = head;
    append(stream, record(0x08, 0, {}));
    append(stream, record(0x0D, 2, {0, 1}));
    append(stream, record(0x0E, 2, {0, 0}));
    append(stream, record(0x11, 0, {}));
    write_bytes(path, stream);
    expect_read_failure(path, head.size(), "lacks");

    // Start without HEADER
    stream.assign(head.begin() + 6, head.end());
    write_bytes(path, stream);
    expect_read_failure(path, 0, "HEADER");

    // Give LAYER the wrong data type
    stream = head;
    append(stream, record(0x08, 0, {}));
    append(stream, record(0x0D, 3, {0, 0, 0, 1}));
    write_bytes(path, stream);
    expect_read_failure(path, head.size() + 4, "data type");

    // Fail naming the path for a missing file
    const auto absent = (scratch() / "absent.gds").string();
    try {
        ed::read_gds(absent);
        FAIL("read_gds read a missing file");
    } catch (const std::runtime_error& error) {
        CHECK(std::string(error.what()).find(absent) != std::string::npos);
    }
}

TEST_CASE("GDS structure matches KLayout's reading", "[gds]") {
    std::cout << "[gds] compare with klayout.db using the kit's layer map" << std::endl;
    const char* python = std::getenv("PYTHON_EXE");
    if (python == nullptr || *python == '\0') FAIL("PYTHON_EXE is not set");

    // Write the cell with the kit's GDS numbers
    const ed::Kit kit = ed::Kit::load(ed::Kit::paths("", "ihp-sg13g2"));
    auto kit_layer = [&kit](const std::string& layer, const std::string& purpose) { return kit.layer(layer, purpose); };
    const CellLayout cell = sample_cell();
    const auto gds = scratch() / "klayout.gds";
    ed::write_gds(gds.string(), {cell}, kit_layer, "EDTEST");

    // Let KLayout list every shape
    const auto script = scratch() / "list_shapes.py";
    std::ofstream(script) << "import sys\n"
                             "import klayout.db as db\n"
                             "layout = db.Layout()\n"
                             "layout.read(sys.argv[1])\n"
                             "print('dbu %.12g' % layout.dbu)\n"
                             "for cell in layout.each_cell():\n"
                             "    print('cell ' + cell.name)\n"
                             "    for index in layout.layer_indexes():\n"
                             "        info = layout.get_info(index)\n"
                             "        for shape in cell.shapes(index).each():\n"
                             "            if shape.is_text():\n"
                             "                t = shape.text\n"
                             "                print('text %d %d %d %d %s' % (info.layer, info.datatype, t.x, t.y, t.string))\n"
                             "            elif shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):\n"
                             "                b = shape.bbox()\n"
                             "                print('box %d %d %d %d %d %d' % (info.layer, info.datatype, b.left, b.bottom, b.right, b.top))\n"
                             "            else:\n"
                             "                print('other %d %d' % (info.layer, info.datatype))\n";
    const auto listing = scratch() / "klayout.txt";
    const std::string command = std::string("'") + python + "' '" + script.string() + "' '" + gds.string() + "' > '" +
                                listing.string() + "' 2>&1";
    const int status = std::system(command.c_str());
    std::ifstream listed(listing);
    std::vector<std::string> lines;
    for (std::string line; std::getline(listed, line);) lines.push_back(line);
    if (status != 0) {
        std::string output;
        for (const auto& line : lines) output += line + "\n";
        FAIL("KLayout listing failed with status " << status << ":\n" << output);
    }

    // Build the expected listing from the input
    auto box_line = [](LayerKey key, const Rect& r) {
        std::ostringstream s;
        s << "box " << key.layer << " " << key.datatype << " " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1;
        return s.str();
    };
    std::vector<std::string> expected;
    for (const auto& shape : cell.shapes) expected.push_back(box_line(kit.layer(shape.layer, shape.purpose), shape.rect));
    for (const auto& pin : cell.pins) {
        for (const auto& pin_shape : pin.shapes) expected.push_back(box_line(kit.layer(pin_shape.layer, "pin"), pin_shape.rect));
    }
    expected.push_back(box_line(kit.layer("prBoundary", "boundary"), cell.outline));
    for (const auto& label : cell.labels) {
        const LayerKey key = kit.layer(label.layer, label.purpose);
        std::ostringstream s;
        s << "text " << key.layer << " " << key.datatype << " " << label.at.x << " " << label.at.y << " " << label.text;
        expected.push_back(s.str());
    }
    std::sort(expected.begin(), expected.end());

    // Compare header lines, then the shapes as sorted lists
    REQUIRE(lines.size() >= 2);
    CHECK(lines[0] == "dbu 0.001");
    CHECK(lines[1] == "cell ed_test_inv");
    std::vector<std::string> shapes(lines.begin() + 2, lines.end());
    std::sort(shapes.begin(), shapes.end());
    CHECK(shapes == expected);
}
