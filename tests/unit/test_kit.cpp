// Unit tests of the kit reader
#include "kit/kit.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <functional>
#include <iostream>
#include <string>

#ifndef ED_SOURCE_DIR
#define ED_SOURCE_DIR "."
#endif

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

std::string kit_case(const std::string& name) { return std::string(ED_SOURCE_DIR) + "/tests/cases/kit/" + name; }

ed::KitPaths real_paths() { return ed::Kit::paths(ed::default_pdk_root(), "ihp-sg13g2"); }

// The small kit of tests/cases/kit
ed::KitPaths mini_paths() {
    ed::KitPaths p;
    p.layer_map = kit_case("mini.lyp");
    p.rule_table = kit_case("mini.json");
    p.tech_lef = kit_case("mini_tech.lef");
    p.cell_lef = kit_case("mini_cells.lef");
    return p;
}

// The message of the KitError that f throws; fails the test when f throws nothing or another error
std::string kit_error(const std::function<void()>& f) {
    try {
        f();
    } catch (const ed::KitError& e) {
        return e.what();
    }
    FAIL("no KitError thrown");
    return {};
}

const ed::Kit& real_kit() {
    static const ed::Kit kit = ed::Kit::load(real_paths());
    return kit;
}

}  // namespace

TEST_CASE("kit paths of ihp-sg13g2 under a PDK root", "[kit]") {
    std::cout << "kit: paths\n";
    const ed::KitPaths p = ed::Kit::paths("/some/pdk/", "ihp-sg13g2");
    CHECK(p.layer_map == "/some/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp");
    CHECK(p.rule_table == "/some/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    CHECK(p.tech_lef == "/some/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
    CHECK(p.cell_lef == "/some/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    const ed::KitPaths d = ed::Kit::paths("", "ihp-sg13g2");
    CHECK(d.layer_map == ed::default_pdk_root() + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp");
    CHECK_FALSE(ed::default_pdk_root().empty());
}

TEST_CASE("an unknown kit name fails", "[kit]") {
    std::cout << "kit: unknown kit name\n";
    const std::string msg = kit_error([] { ed::Kit::paths(ed::default_pdk_root(), "nokit"); });
    CHECK_THAT(msg, ContainsSubstring("unknown kit"));
    CHECK_THAT(msg, ContainsSubstring("nokit"));
}

TEST_CASE("the real kit loads", "[kit]") {
    std::cout << "kit: real kit under " << ed::default_pdk_root() << "\n";
    const ed::Kit& kit = real_kit();

    CHECK(kit.layer("Metal1") == ed::LayerKey{8, 0});
    CHECK(kit.layer("Metal1", "drawing") == ed::LayerKey{8, 0});
    CHECK(kit.layer("Metal1", "pin") == ed::LayerKey{8, 2});
    CHECK(kit.layer("Metal1", "text") == ed::LayerKey{8, 25});
    CHECK(kit.layer("Activ") == ed::LayerKey{1, 0});
    CHECK(kit.layer("Metal2") == ed::LayerKey{10, 0});
    CHECK(kit.layers().size() > 300);

    CHECK_THAT(kit.rule("M1_b"), WithinAbs(0.18, 1e-12));
    CHECK(kit.rule_nm("M1_b") == 180);
    CHECK(kit.manufacturing_grid() == 5);

    const ed::RoutingLayer& m1 = kit.routing("Metal1");
    CHECK(m1.horizontal);
    CHECK(m1.pitch == 420);
    CHECK(m1.width == 160);
    CHECK(m1.spacing == 180);
    CHECK_THAT(m1.min_area_um2, WithinAbs(0.09, 1e-12));

    const ed::RoutingLayer& m2 = kit.routing("Metal2");
    CHECK_FALSE(m2.horizontal);
    CHECK(m2.pitch == 480);
    CHECK(m2.offset == 0);
    CHECK(m2.width == 200);
    CHECK(m2.spacing == 210);
    CHECK_THAT(m2.min_area_um2, WithinAbs(0.144, 1e-12));

    // SPACING, then a SPACINGTABLE: the first one counts
    const ed::RoutingLayer& tm1 = kit.routing("TopMetal1");
    CHECK(tm1.offset == 1640);
    CHECK(tm1.spacing == 1640);
    CHECK(kit.routing("TopMetal2").spacing == 2000);

    const ed::Site& core = kit.site("CoreSite");
    CHECK(core.name == "CoreSite");
    CHECK(core.width == 480);
    CHECK(core.height == 3780);
}

TEST_CASE("an unknown layer, rule, routing layer or site fails naming it", "[kit]") {
    std::cout << "kit: unknown look-ups\n";
    const ed::Kit& kit = real_kit();
    CHECK_THAT(kit_error([&] { kit.layer("Metal9"); }), ContainsSubstring("Metal9.drawing"));
    CHECK_THAT(kit_error([&] { kit.layer("Metal1", "nopurpose"); }), ContainsSubstring("Metal1.nopurpose"));
    const std::string msg = kit_error([&] { kit.rule("NOPE"); });
    CHECK_THAT(msg, ContainsSubstring("NOPE"));
    CHECK_THAT(msg, ContainsSubstring("sg13g2_tech_default.json"));
    CHECK_THAT(kit_error([&] { kit.rule_nm("NOPE"); }), ContainsSubstring("NOPE"));
    // a key whose value is a string ("No value") is not a rule
    CHECK_THAT(kit_error([&] { kit.rule("LBE_h"); }), ContainsSubstring("LBE_h"));
    CHECK_THAT(kit_error([&] { kit.routing("Via1"); }), ContainsSubstring("Via1"));
    CHECK_THAT(kit_error([&] { kit.site("NoSite"); }), ContainsSubstring("NoSite"));
}

TEST_CASE("a missing kit file fails naming it", "[kit]") {
    std::cout << "kit: missing files\n";
    const std::string missing = kit_case("does-not-exist.file");
    for (int which = 0; which < 4; ++which) {
        ed::KitPaths p = real_paths();
        std::string* field[] = {&p.layer_map, &p.rule_table, &p.tech_lef, &p.cell_lef};
        *field[which] = missing;
        INFO("file " << which);
        CHECK_THAT(kit_error([&] { ed::Kit::load(p); }), ContainsSubstring(missing));
    }
    ed::KitPaths dir = real_paths();
    dir.tech_lef = kit_case("");
    CHECK_THAT(kit_error([&] { ed::Kit::load(dir); }), ContainsSubstring("is a directory"));
    const std::string root = kit_case("no-pdk");
    CHECK_THAT(kit_error([&] { ed::Kit::load(ed::Kit::paths(root, "ihp-sg13g2")); }), ContainsSubstring(root + "/ihp-sg13g2/"));
}

TEST_CASE("the small kit of the test cases", "[kit]") {
    std::cout << "kit: small kit\n";
    const ed::Kit kit = ed::Kit::load(mini_paths());

    // layer map: entries in a group, a display-only entry skipped, entities decoded, names of patterns ignored
    CHECK(kit.layer("Metal1") == ed::LayerKey{8, 0});
    CHECK(kit.layer("Metal1", "pin") == ed::LayerKey{8, 2});
    CHECK(kit.layer("Metal1", "text") == ed::LayerKey{8, 25});
    CHECK(kit.layer("Via1") == ed::LayerKey{19, 0});
    CHECK(kit.layer("Act&iv") == ed::LayerKey{1, 0});
    CHECK(kit.layers().size() == 5);
    CHECK_THAT(kit_error([&] { kit.layer("Comment"); }), ContainsSubstring("Comment.drawing"));

    // rule table: numbers only, rounded to the nanometre
    CHECK(kit.manufacturing_grid() == 5);
    CHECK(kit.rule_nm("M1_a") == 160);
    CHECK(kit.rule_nm("Up_r") == 124);
    CHECK(kit.rule_nm("Down_r") == 123);
    CHECK(kit.rule_nm("Odd_x") == 0);
    CHECK_THAT(kit.rule("Odd_x"), WithinAbs(0.0004, 1e-12));
    CHECK_THAT(kit_error([&] { kit.rule("NoNum"); }), ContainsSubstring("NoNum"));

    // tech LEF: the spacing that comes first, two-value pitches by direction, cut layers left out
    const ed::RoutingLayer& m1 = kit.routing("Metal1");
    CHECK(m1.horizontal);
    CHECK(m1.pitch == 420);
    CHECK(m1.width == 160);
    CHECK(m1.spacing == 180);
    CHECK_THAT(m1.min_area_um2, WithinAbs(0.09, 1e-12));
    const ed::RoutingLayer& m2 = kit.routing("Metal2");
    CHECK_FALSE(m2.horizontal);
    CHECK(m2.pitch == 480);
    CHECK(m2.offset == 240);
    CHECK(m2.spacing == 210);
    CHECK(m2.min_area_um2 == 0);
    const ed::RoutingLayer& m3 = kit.routing("Metal3");
    CHECK(m3.horizontal);
    CHECK(m3.pitch == 400);
    CHECK(m3.offset == 0);
    CHECK(m3.spacing == 250);
    CHECK_THAT(kit_error([&] { kit.routing("Cont"); }), ContainsSubstring("Cont"));

    // sites of both LEFs, none after the cell LEF's first MACRO
    CHECK(kit.site("TechSite").height == 1260);
    CHECK(kit.site("CoreSite").width == 480);
    CHECK(kit.site("CoreSite").height == 3780);
    CHECK(kit.site("IOSite").height == 180000);
    CHECK_THAT(kit_error([&] { kit.site("AfterMacro"); }), ContainsSubstring("AfterMacro"));
}

TEST_CASE("a kit file with nothing to read fails naming it", "[kit]") {
    std::cout << "kit: files with nothing to read\n";
    ed::KitPaths p = mini_paths();
    p.tech_lef = kit_case("mini_cells.lef");  // sites but no routing layer
    CHECK_THAT(kit_error([&] { ed::Kit::load(p); }), ContainsSubstring(p.tech_lef + ": no LAYER of TYPE ROUTING"));
    p = mini_paths();
    p.layer_map = kit_case("mini.json");  // no XML element at all
    CHECK_THAT(kit_error([&] { ed::Kit::load(p); }), ContainsSubstring(p.layer_map + ": no layer"));
}

TEST_CASE("without a grid rule the tech LEF's MANUFACTURINGGRID counts", "[kit]") {
    std::cout << "kit: grid from the tech LEF\n";
    ed::KitPaths p = mini_paths();
    p.rule_table = kit_case("nogrid.json");
    CHECK(ed::Kit::load(p).manufacturing_grid() == 10);
}

TEST_CASE("a garbled layer map fails naming file and line", "[kit]") {
    std::cout << "kit: garbled layer map\n";
    ed::KitPaths p = real_paths();

    p.layer_map = kit_case("garbled.lyp");
    std::string msg = kit_error([&] { ed::Kit::load(p); });
    CHECK_THAT(msg, ContainsSubstring(p.layer_map + ":9: "));
    CHECK_THAT(msg, ContainsSubstring("10/zero"));

    p.layer_map = kit_case("nodot.lyp");
    msg = kit_error([&] { ed::Kit::load(p); });
    CHECK_THAT(msg, ContainsSubstring(p.layer_map + ":8: "));
    CHECK_THAT(msg, ContainsSubstring("Metal2"));

    p.layer_map = kit_case("unclosed.lyp");
    CHECK_THAT(kit_error([&] { ed::Kit::load(p); }), ContainsSubstring(p.layer_map + ":6: "));
}

TEST_CASE("a garbled rule table fails naming file, line and column", "[kit]") {
    std::cout << "kit: garbled rule table\n";
    ed::KitPaths p = real_paths();

    p.rule_table = kit_case("garbled.json");
    const std::string msg = kit_error([&] { ed::Kit::load(p); });
    CHECK_THAT(msg, ContainsSubstring(p.rule_table + ":4: column 22:"));

    p.rule_table = kit_case("badgrid.json");
    CHECK_THAT(kit_error([&] { ed::Kit::load(p); }), ContainsSubstring(p.rule_table + ":4: grid"));

    // a file that is not JSON at all, and one that is JSON but no rule table
    p.rule_table = kit_case("mini.lyp");
    CHECK_THAT(kit_error([&] { ed::Kit::load(p); }), ContainsSubstring(p.rule_table + ":1: column "));
    p.rule_table = kit_case("norules.json");
    CHECK_THAT(kit_error([&] { ed::Kit::load(p); }), ContainsSubstring(p.rule_table + ":1: no \"drc_rules\""));
}

TEST_CASE("a garbled LEF number fails naming file and line", "[kit]") {
    std::cout << "kit: garbled LEF numbers\n";
    ed::KitPaths p = real_paths();

    p.tech_lef = kit_case("garbled_tech.lef");
    std::string msg = kit_error([&] { ed::Kit::load(p); });
    CHECK_THAT(msg, ContainsSubstring(p.tech_lef + ":14: "));
    CHECK_THAT(msg, ContainsSubstring("0.4B"));

    p.tech_lef = kit_case("garbled_table.lef");
    msg = kit_error([&] { ed::Kit::load(p); });
    CHECK_THAT(msg, ContainsSubstring(p.tech_lef + ":10: "));
    CHECK_THAT(msg, ContainsSubstring("wide"));

    p = real_paths();
    p.cell_lef = kit_case("garbled_site.lef");
    msg = kit_error([&] { ed::Kit::load(p); });
    CHECK_THAT(msg, ContainsSubstring(p.cell_lef + ":4: "));
    CHECK_THAT(msg, ContainsSubstring("3.7.8"));
}
