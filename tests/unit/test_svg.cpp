// SVG writer tests
#include <catch2/catch_test_macros.hpp>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <stdexcept>

#include "svg/svg.hpp"
#include "scratch.hpp"

namespace {

using ed::CellLayout;

std::filesystem::path scratch() { return ed::test::scratch("svg"); }

// A small cell with a rail below the origin and a label that needs escaping
CellLayout sample_cell() {
    CellLayout cell;
    cell.name = "ed_test_inv";
    cell.outline = {0, 0, 1920, 3780};
    cell.site = "CoreSite";
    cell.shapes = {
        {"Activ", "drawing", {200, 400, 1700, 1200}, ""},
        {"Metal1", "drawing", {0, -150, 1920, 150}, "VSS"},
        {"Metal1", "drawing", {0, 3630, 1920, 3930}, "VDD"},
        {"Metal1", "drawing", {705, 1500, 1100, 1660}, "n1"},
        {"Metal2", "drawing", {780, 1200, 1010, 2400}, "n1"},
    };
    cell.labels = {
        {"Metal1", "text", {960, 3780}, "VDD"},
        {"Metal1", "text", {960, 0}, "VSS"},
        {"Metal1", "text", {900, 1580}, "a<b&c"},
    };
    return cell;
}

std::string read_text(const std::filesystem::path& path) {
    std::ifstream file(path);
    return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
    return found;
}

}  // namespace

TEST_CASE("SVG holds a rectangle per shape and the outline", "[svg]") {
    std::cout << "[svg] picture of a small cell" << std::endl;
    const auto path = scratch() / "cell.svg";
    const CellLayout cell = sample_cell();
    ed::write_svg(path.string(), cell);
    const std::string text = read_text(path);
    INFO(text);

    // Count elements
    CHECK(text.rfind("<?xml", 0) == 0);
    CHECK(count(text, "<rect ") == cell.shapes.size() + 1);
    CHECK(count(text, "<rect id=\"outline\"") == 1);
    CHECK(count(text, "<text ") == cell.labels.size());
    CHECK(count(text, "<g id=\"layer-") == 3);
    CHECK(text.find("a&lt;b&amp;c") != std::string::npos);
    CHECK(text.find("</svg>") != std::string::npos);

    // Check the extent, 1920 by 4080 nm with a margin of 20 pixels each side
    CHECK(text.find("width=\"232\" height=\"448\"") != std::string::npos);

    // Put the top rail at the top and the bottom rail at the bottom, 100 pixels per micron
    CHECK(text.find("<rect x=\"20\" y=\"20\" width=\"192\" height=\"30\"/>") != std::string::npos);
    CHECK(text.find("<rect x=\"20\" y=\"398\" width=\"192\" height=\"30\"/>") != std::string::npos);
    CHECK(text.find("<rect x=\"90.5\" y=\"247\" width=\"39.5\" height=\"16\"/>") != std::string::npos);
}

TEST_CASE("SVG writer refuses what it cannot write", "[svg]") {
    std::cout << "[svg] unwritable path and empty outline" << std::endl;
    const std::string missing = "/nonexistent-ed-folder/cell.svg";
    try {
        ed::write_svg(missing, sample_cell());
        FAIL("write_svg wrote into a missing folder");
    } catch (const std::runtime_error& error) {
        CHECK(std::string(error.what()).find(missing) != std::string::npos);
    }

    CellLayout cell = sample_cell();
    cell.outline = {};
    CHECK_THROWS_AS(ed::write_svg((scratch() / "empty.svg").string(), cell), std::runtime_error);
}
