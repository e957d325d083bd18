// Symbolic sources, drawing and cell routing
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <string>

#include "draw/cell_template.hpp"
#include "draw/draw.hpp"
#include "kit/kit.hpp"
#include "route/router.hpp"
#include "symbolic/source.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kSource = ED_SOURCE_DIR;

const ed::Kit& kit() {
    static const ed::Kit loaded = ed::Kit::load(ed::Kit::paths("", "ihp-sg13g2"));
    return loaded;
}

std::string source_error(const std::string& path) {
    try {
        ed::read_cell_source(path);
    } catch (const ed::SourceError& e) {
        return e.what();
    }
    return "";
}

struct Built {
    ed::DrawnCell cell;
    ed::RouteResult routes;
};

Built build(const std::string& path) {
    const ed::CellSource source = ed::read_cell_source(path);
    const ed::CellTemplate cell_template = ed::read_template(source.template_path);
    Built built{ed::draw_cell(source, cell_template, kit()), {}};
    built.routes = ed::route(built.cell.grid, built.cell.nets);
    return built;
}

}  // namespace

TEST_CASE("cell source: the buffer stage reads with its strips and pins", "[symbolic]") {
    std::cout << "symbolic: reading cells/ed_ecrl_buf_x1.toml\n";
    const ed::CellSource cell = ed::read_cell_source(kSource + "/cells/ed_ecrl_buf_x1.toml");
    CHECK(cell.name == "ed_ecrl_buf_x1");
    CHECK(cell.sites == 5);
    CHECK(cell.pins.size() == 7);
    REQUIRE(cell.lower.pmos.elements.size() == 3);
    CHECK(cell.lower.pmos.elements[1].kind == ed::StripElement::Kind::Gate);
    CHECK(cell.lower.pmos.elements[1].net == "Y_N");
    CHECK(cell.lower.pmos.elements[1].width_um == 0.30);
}

TEST_CASE("cell source: strips parse breaks and refuse bad grammar", "[symbolic]") {
    std::cout << "symbolic: strip grammar\n";
    const ed::Strip strip = ed::parse_strip("PC |X 0.3| Y || PC |Z 0.3| W", "here");
    REQUIRE(strip.elements.size() == 7);
    CHECK(strip.elements[3].kind == ed::StripElement::Kind::Break);
    CHECK_THROWS_WITH(ed::parse_strip("|X 0.3| Y", "here:1"), ContainsSubstring("here:1"));
    CHECK_THROWS_AS(ed::parse_strip("PC Y", "here"), ed::SourceError);
    CHECK_THROWS_AS(ed::parse_strip("PC |X 0.3|", "here"), ed::SourceError);
    CHECK_THROWS_AS(ed::parse_strip("PC |X 0| Y", "here"), ed::SourceError);
    CHECK_THROWS_AS(ed::parse_strip("PC |X 0.3 0.4| Y", "here"), ed::SourceError);
    CHECK_THROWS_AS(ed::parse_strip("PC || |X 0.3| Y", "here"), ed::SourceError);
    CHECK_THROWS_AS(ed::parse_strip("", "here"), ed::SourceError);
}

TEST_CASE("cell source: faults stop the reader with file, line and reason", "[symbolic]") {
    const std::string cases = kSource + "/tests/cases/symbolic/";
    const std::map<std::string, std::string> expected{
        {"garbled.toml", "garbled.toml:4:"},
        {"unknown_net.toml", "unknown_net.toml:22: unknown net B_N"},
        {"undriven_pin.toml", "pin Z is not connected to any device"},
        {"gate_only_output.toml", "output Y_N is driven by no diffusion"},
        {"bad_width.toml", "bad_width.toml:21: gate Y_N has a bad width 'wide'"},
        {"unclosed_gate.toml", "unclosed_gate.toml:25: gate opened at column 4 is not closed"},
        {"missing.toml", "missing.toml:0: no such cell source"},
        {"strap_on_side.toml", "strap PC_IN on column 0 is not clear of the cell sides"},
        {"strap_shared.toml", "strap PC_OUT shares column 5 with another strap"},
        {"strap_not_pin.toml", "strap PC_MID is not a pin"},
    };
    for (const auto& [file, message] : expected) {
        std::cout << "symbolic: " << file << " must fail\n";
        CHECK_THAT(source_error(cases + file), ContainsSubstring(message));
    }
}

TEST_CASE("cell source: a missing template or stage fails at the line that names it", "[symbolic]") {
    const std::string cases = kSource + "/tests/cases/errors/";
    std::cout << "symbolic: missing_template.toml and missing_stage.toml must fail\n";
    CHECK_THAT(source_error(cases + "missing_template.toml"),
               ContainsSubstring("missing_template.toml:5: no such template") && ContainsSubstring("errors/no_template.toml"));
    CHECK_THAT(source_error(cases + "missing_stage.toml"),
               ContainsSubstring("missing_stage.toml:24: no such stage") && ContainsSubstring("errors/no_stage.toml"));
}

TEST_CASE("template: a missing key fails naming the file", "[symbolic]") {
    std::cout << "symbolic: template without a key\n";
    const std::filesystem::path folder = std::filesystem::temp_directory_path() / "ed-unit-template";
    std::filesystem::create_directories(folder);
    const std::string path = (folder / "short.toml").string();
    std::filesystem::copy_file(kSource + "/cells/template.toml", path, std::filesystem::copy_options::overwrite_existing);
    CHECK_NOTHROW(ed::read_template(path));
    {
        std::string text;
        std::ifstream in(path);
        for (std::string line; std::getline(in, line);)
            if (line.rfind("phase_track_row", 0) != 0) text += line + "\n";
        std::ofstream(path) << text;
    }
    CHECK_THROWS_WITH(ed::read_template(path), ContainsSubstring("short.toml") && ContainsSubstring("phase_track_row"));
}

TEST_CASE("layout: the buffer stage routes with no node shared", "[layout]") {
    std::cout << "layout: ed_ecrl_buf_x1\n";
    Built built = build(kSource + "/cells/ed_ecrl_buf_x1.toml");
    REQUIRE(built.routes.complete);
    CHECK(ed::shared_nets(built.routes.nets, built.cell.grid).empty());

    // Check each node is used by one net only
    std::map<ed::GridNode, std::string> owner;
    for (const ed::RoutedNet& net : built.routes.nets)
        for (const ed::GridNode& node : net.nodes) {
            const auto [it, fresh] = owner.emplace(node, net.name);
            CHECK((fresh || it->second == net.name));
        }
}

TEST_CASE("layout: every finished piece of Metal1 and Metal2 meets the least area", "[layout]") {
    std::cout << "layout: least metal areas of ed_ecrl_buf_x1\n";
    Built built = build(kSource + "/cells/ed_ecrl_buf_x1.toml");
    ed::finish_cell(built.cell, built.routes);
    for (const auto& [layer, least] : {std::pair<std::string, double>{"Metal1", kit().rule("M1_d")},
                                       std::pair<std::string, double>{"Metal2", kit().rule("Mn_d")}}) {
        std::map<std::string, std::vector<ed::Rect>> by_net;
        for (const ed::Shape& s : built.cell.layout.shapes)
            if (s.layer == layer) by_net[s.net].push_back(s.rect);
        for (const auto& [net, rects] : by_net) {
            for (const std::vector<ed::Rect>& piece : ed::connected_pieces(rects)) {
                INFO(layer << " piece of " << net);
                CHECK(ed::union_area(piece) >= least * 1e6);
            }
        }
    }
}

TEST_CASE("layout: touching rectangles form one piece, in either order", "[layout]") {
    std::cout << "layout: connected pieces\n";
    const ed::Rect a{0, 0, 10, 10}, b{10, 0, 20, 10}, c{30, 0, 40, 10}, d{15, 5, 35, 8};
    CHECK(ed::connected_pieces({a, b, c}).size() == 2);
    CHECK(ed::connected_pieces({c, b, a}).size() == 2);
    CHECK(ed::connected_pieces({a, c, b, d}).size() == 1);
    CHECK(ed::connected_pieces({d, b, c, a}).size() == 1);
    CHECK(ed::connected_pieces({}).empty());
}

TEST_CASE("layout: union area counts overlaps once", "[layout]") {
    std::cout << "layout: union area\n";
    CHECK(ed::union_area({{0, 0, 10, 10}}) == 100.0);
    CHECK(ed::union_area({{0, 0, 10, 10}, {5, 0, 15, 10}}) == 150.0);
    CHECK(ed::union_area({{5, 0, 15, 10}, {0, 0, 10, 10}}) == 150.0);
    CHECK(ed::union_area({{0, 0, 10, 10}, {20, 20, 30, 30}}) == 200.0);
    CHECK(ed::union_area({}) == 0.0);
}

// Listed miss: one strip of four stages no longer routes, since the upper half turns about the
// cell's centre and puts each stage's halves at opposite ends. Multi-bit cells are copies of a stage.
TEST_CASE("layout: the eight cross-half nets of a four-stage strip route (listed miss)", "[layout][!mayfail]") {
    std::cout << "layout: tests/cases/four_stage.toml, a listed miss\n";
    Built built = build(kSource + "/tests/cases/four_stage.toml");
    CHECK(built.routes.complete);
    CHECK(built.routes.failed.empty());
}

TEST_CASE("layout: the eight cross-half nets of ed_ecrl_reg4 route as copies of one stage (R1)", "[layout]") {
    std::cout << "layout: ed_ecrl_reg4 from four copies of ed_ecrl_buf_x1\n";
    const ed::CellSource source = ed::read_cell_source(kSource + "/cells/ed_ecrl_reg4.toml");
    REQUIRE(source.copies);
    const ed::CellTemplate cell_template = ed::read_template(source.template_path);
    Built stage = build(source.copies->stage_path);
    REQUIRE(stage.routes.complete);
    ed::route_as_images(stage.cell, stage.routes);
    ed::finish_cell(stage.cell, stage.routes);
    const ed::DrawnCell cell = ed::repeat_stage(source, stage.cell, cell_template);

    // Find each rail's metal on both sides of the middle rail
    const ed::Coord middle = cell_template.height / 2;
    for (int bit = 0; bit < 4; ++bit)
        for (const std::string& rail : {"Y" + std::to_string(bit), "Y" + std::to_string(bit) + "_N"}) {
            bool below = false, above = false;
            for (const ed::Shape& s : cell.layout.shapes) {
                if (s.net != rail || (s.layer != "Metal1" && s.layer != "Metal2")) continue;
                below = below || s.rect.y0 < middle;
                above = above || s.rect.y1 > middle;
            }
            INFO(rail);
            CHECK((below && above));
        }

    // Check that the cell has one phase pin whose pieces touch
    int phase_pins = 0;
    for (const ed::Pin& pin : cell.layout.pins) {
        if (pin.name != "PC") continue;
        ++phase_pins;
        std::vector<ed::Rect> metal1, straps;
        for (const ed::PinShape& shape : pin.shapes) {
            if (shape.layer == "Metal1") metal1.push_back(shape.rect);
            if (shape.layer == "Metal2" && shape.rect.y0 < middle && shape.rect.y1 > middle) straps.push_back(shape.rect);
        }
        const std::vector<std::vector<ed::Rect>> halves = ed::connected_pieces(metal1);
        CHECK(halves.size() == 2);
        CHECK(straps.size() == 8);
        for (const ed::Rect& strap : straps) {
            int reached = 0;
            for (const std::vector<ed::Rect>& half : halves)
                reached += std::any_of(half.begin(), half.end(), [&](const ed::Rect& r) { return strap.touches(r); }) ? 1 : 0;
            CHECK(reached == 2);
        }
    }
    CHECK(phase_pins == 1);
}

TEST_CASE("layout: every piece of metal of a pin's net lies in that pin (U1)", "[layout]") {
    for (const char* name : {"ed_ecrl_buf_x1", "ed_ecrl_reg4", "ed_cmos2ecrl", "ed_pcg_tg"}) {
        std::cout << "layout: pins of " << name << " hold all of their nets' metal\n";

        // Finish the cell, or its stage and then its copies
        const ed::CellSource source = ed::read_cell_source(kSource + "/cells/" + name + ".toml");
        const ed::CellTemplate cell_template = ed::read_template(source.template_path);
        Built built = build(source.copies ? source.copies->stage_path : source.path);
        REQUIRE(built.routes.complete);
        ed::route_as_images(built.cell, built.routes);
        ed::finish_cell(built.cell, built.routes);
        const ed::DrawnCell cell = source.copies ? ed::repeat_stage(source, built.cell, cell_template) : built.cell;

        // Look for each shape of a pin's net in that pin
        std::map<std::string, const ed::Pin*> pins;
        for (const ed::Pin& pin : cell.layout.pins) pins[pin.name] = &pin;
        int outside = 0, held = 0;
        for (const ed::Shape& s : cell.layout.shapes) {
            if ((s.layer != "Metal1" && s.layer != "Metal2") || !pins.count(s.net)) continue;
            bool found = false;
            for (const ed::PinShape& p : pins.at(s.net)->shapes) found = found || (p.layer == s.layer && p.rect.contains(s.rect));
            INFO(name << ": " << s.layer << " of " << s.net);
            CHECK(found);
            (found ? held : outside) += 1;
        }
        CHECK(outside == 0);
        CHECK(held > 0);
    }
}

TEST_CASE("layout: the buffer stage is its own image under a half turn, rails exchanged", "[layout]") {
    std::cout << "layout: half turn of ed_ecrl_buf_x1\n";
    Built built = build(kSource + "/cells/ed_ecrl_buf_x1.toml");
    REQUIRE(built.routes.complete);
    CHECK(built.cell.images == std::map<std::string, std::string>{{"A", "A_N"}, {"A_N", "A"}, {"Y", "Y_N"}, {"Y_N", "Y"}});
    ed::route_as_images(built.cell, built.routes);
    ed::finish_cell(built.cell, built.routes);

    // Compare each layer and net with the turned layer of its image net
    const ed::Coord width = built.cell.width, height = built.cell.layout.outline.y1;
    std::map<std::pair<std::string, std::string>, std::vector<ed::Rect>> drawn;
    for (const ed::Shape& s : built.cell.layout.shapes) drawn[{s.layer, s.net}].push_back(s.rect);
    for (const auto& [key, rects] : drawn) {
        const auto image = built.cell.images.count(key.second) ? built.cell.images.at(key.second) : key.second;
        std::vector<ed::Rect> turned;
        for (const ed::Rect& r : rects) turned.push_back({width - r.x1, height - r.y1, width - r.x0, height - r.y0});
        const std::vector<ed::Rect>& other = drawn[{key.first, image}];
        std::vector<ed::Rect> both = turned;
        both.insert(both.end(), other.begin(), other.end());
        INFO(key.first << " of " << key.second);
        CHECK(ed::union_area(turned) == ed::union_area(other));
        CHECK(ed::union_area(both) == ed::union_area(other));
    }
}

TEST_CASE("layout: a route whose image is blocked on both sides is refused", "[layout]") {
    std::cout << "layout: blocked images of Y and Y_N must fail\n";
    Built built = build(kSource + "/cells/ed_ecrl_buf_x1.toml");
    REQUIRE(built.routes.complete);

    // Block the image of one Metal2 node of each route, where the other route would turn onto it
    for (const ed::RoutedNet& net : built.routes.nets)
        for (const ed::GridNode& node : net.nodes)
            if (node.layer == ed::kMetal2) {
                built.cell.grid.block(built.cell.image_of(node));
                break;
            }
    CHECK_THROWS_WITH(ed::route_as_images(built.cell, built.routes), ContainsSubstring("cannot be routed as images"));
}

TEST_CASE("layout: a contact with no Metal2 column within reach is rejected (R9)", "[layout]") {
    std::cout << "layout: tests/cases/symbolic/unreachable.toml must fail\n";
    CHECK_THROWS_WITH(build(kSource + "/tests/cases/symbolic/unreachable.toml"),
                      ContainsSubstring("unreachable.toml:22") && ContainsSubstring("diffusion N3") &&
                          ContainsSubstring("no Metal2 column within reach"));
}

TEST_CASE("layout: a cell too narrow to route reports its nets", "[layout]") {
    std::cout << "layout: tests/cases/symbolic/too_narrow.toml must fail\n";
    const Built built = build(kSource + "/tests/cases/symbolic/too_narrow.toml");
    CHECK_FALSE(built.routes.complete);
    CHECK(built.routes.failed == std::vector<std::string>{"Y", "Y_N"});
}

TEST_CASE("ed-layout: a faulty source stops the program and writes nothing", "[layout]") {
    const std::filesystem::path out = std::filesystem::temp_directory_path() / "ed-unit-layout-out";
    for (const char* name : {"unknown_net.toml", "too_narrow.toml"}) {
        std::cout << "ed-layout: " << name << " must stop\n";
        std::filesystem::remove_all(out);
        const std::string command = std::string(ED_LAYOUT_PROGRAM) + " --out " + out.string() + " " + kSource +
                                    "/tests/cases/symbolic/" + name + " > /dev/null 2>&1";
        CHECK(std::system(command.c_str()) != 0);
        CHECK_FALSE(std::filesystem::exists(out / "gds"));
    }
}

TEST_CASE("layout: a switch's straps are its phase pins, clear of the cell sides", "[layout]") {
    std::cout << "layout: drawing cells/ed_pcg_tg.toml\n";
    Built built = build(kSource + "/cells/ed_pcg_tg.toml");
    REQUIRE(built.routes.complete);
    ed::finish_cell(built.cell, built.routes);
    const ed::DrawnCell& cell = built.cell;
    REQUIRE(cell.straps.size() == 2);
    for (const auto& [net, strap] : cell.straps) {
        INFO(net);
        CHECK(strap.x0 > 0);
        CHECK(strap.x1 < cell.width);
        const auto pin = std::find_if(cell.layout.pins.begin(), cell.layout.pins.end(), [&](const ed::Pin& p) { return p.name == net; });
        REQUIRE(pin != cell.layout.pins.end());
        const bool held = std::any_of(pin->shapes.begin(), pin->shapes.end(),
                                      [&](const ed::PinShape& p) { return p.layer == "Metal2" && p.rect.contains(strap); });
        CHECK(held);
    }
}

TEST_CASE("layout: no PMOS strip of a switch ends inside a grid row", "[layout]") {
    // A wire that met a drifted strip inside the row would leave a notch narrower than Metal1
    std::cout << "layout: strip ends of cells/ed_pcg_tg.toml\n";
    const ed::CellSource source = ed::read_cell_source(kSource + "/cells/ed_pcg_tg.toml");
    const ed::Coord height = ed::read_template(source.template_path).height;
    const Built built = build(source.path);
    const ed::DrawRules& r = built.cell.rules;
    int strips = 0;
    for (const ed::Terminal& t : built.cell.terminals) {
        if (!t.diffusion || t.name.find("pmos") == std::string::npos) continue;
        ++strips;
        for (int row = 0; row * r.row_pitch <= height; ++row) {
            const ed::Coord low = row * r.row_pitch - r.metal1_width / 2, high = row * r.row_pitch + r.metal1_width / 2;
            // Check the end toward the gate row, the lower end in the lower half and the upper one turned
            INFO(t.name << " from " << t.metal1.y0 << " to " << t.metal1.y1 << ", row " << row);
            if (t.metal1.y1 < height / 2) CHECK_FALSE((t.metal1.y0 > low && t.metal1.y0 < high));
            else CHECK_FALSE((t.metal1.y1 > low && t.metal1.y1 < high));
        }
    }
    CHECK(strips > 0);
}
