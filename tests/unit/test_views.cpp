// Unit tests of the Verilog and datasheet writers
#include "views/datasheet.hpp"
#include "views/verilog.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "char/config.hpp"
#include "liberty/liberty.hpp"
#include "scratch.hpp"

#ifndef ED_SOURCE_DIR
#define ED_SOURCE_DIR "."
#endif

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
namespace lib = ed::liberty;
namespace views = ed::views;

namespace {

std::string views_case(const std::string& name) { return std::string(ED_SOURCE_DIR) + "/tests/cases/views/" + name; }

// The nominal point of tests/cases/views/template.toml
const views::Nominal kNominal{0.3, 0.002};

// The least load of the same template, pF
const double kConstraintLoad = 0.001;

const std::vector<std::string> kCorners{"typ_1p20V_25C", "slow_1p08V_125C"};

// The message of the error that f throws; fails the test when f throws nothing
std::string error_of(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception& e) {
        return e.what();
    }
    FAIL("nothing thrown");
    return {};
}

// Text with each run of blanks made one blank
std::string squeezed(const std::string& text) {
    std::string out;
    for (char c : text)
        if (c != ' ' || out.empty() || out.back() != ' ') out += c;
    return out;
}

const lib::Group& stage_cell(const lib::Group& library) { return views::find_cell(library, "vw_stage"); }

// The list of open items of the views tests
const views::OpenItems& case_open_items() {
    static const views::OpenItems list = views::read_open_items(views_case("pending"));
    return list;
}

// A case's datasheet input with its typical and slow library and its LEF
views::DatasheetInput case_datasheet(const std::string& source, const std::string& typical, const std::string& slow,
                                     const std::string& lef) {
    views::DatasheetInput input;
    input.model = ed::read_cell_model(views_case(source));
    input.corners = {{"typ_1p20V_25C", views_case(typical), lib::read_file(views_case(typical))},
                     {"slow_1p08V_125C", views_case(slow), lib::read_file(views_case(slow))}};
    input.nominal = kNominal;
    input.constraint_load = kConstraintLoad;
    input.template_path = views_case("template.toml");
    input.lef_path = views_case(lef);
    input.open_items = &case_open_items();
    return input;
}

// The small case with the typical corner read from rise_first.lib and the slow one from fall_first.lib
views::DatasheetInput small_datasheet(const std::string& source, const views::Figures* figures) {
    views::DatasheetInput input = case_datasheet(source, "rise_first.lib", "fall_first.lib", "vw_stage.lef");
    input.figures = figures;
    return input;
}

// The switch case with a bench of the tests' own
views::DatasheetInput switch_datasheet(const std::string& source) {
    views::DatasheetInput input = case_datasheet(source, "switch_typ.lib", "switch_slow.lib", "vw_switch.lef");
    input.bench = {"cases.toml", "vw_switch_bench", "benches/vw_switch.sp"};
    return input;
}

}  // namespace

TEST_CASE("interpolation at a grid point, between points, and just past the last index", "[views]") {
    std::cout << "views: interpolation\n";
    lib::Table table;
    table.template_name = "t2x3";
    table.index_1 = {0.1, 0.5};
    table.index_2 = {0.001, 0.002, 0.004};
    table.values = {1, 2, 4, 3, 5, 9};

    // On grid points the value is the entry itself
    CHECK(views::interpolate(table, 0.1, 0.001, "t") == 1);
    CHECK(views::interpolate(table, 0.5, 0.002, "t") == 5);
    CHECK(views::interpolate(table, 0.5, 0.004, "t") == 9);

    // Between points it is bilinear
    CHECK_THAT(views::interpolate(table, 0.3, 0.001, "t"), WithinAbs(2, 1e-12));
    CHECK_THAT(views::interpolate(table, 0.1, 0.003, "t"), WithinAbs(3, 1e-12));
    CHECK_THAT(views::interpolate(table, 0.2, 0.003, "t"), WithinAbs(0.75 * 3 + 0.25 * 7, 1e-12));

    // Just past either end of either index it fails, naming the place
    CHECK_THAT(error_of([&] { views::interpolate(table, 0.5 + 1e-6, 0.002, "here"); }),
               ContainsSubstring("here: 0.500001 lies outside index_1"));
    CHECK_THAT(error_of([&] { views::interpolate(table, 0.3, 0.004001, "here"); }), ContainsSubstring("outside index_2"));
    CHECK_THAT(error_of([&] { views::interpolate(table, 0.1 - 1e-6, 0.002, "here"); }), ContainsSubstring("outside index_1"));

    // A table of one axis reads index_1 alone
    lib::Table line;
    line.template_name = "t2";
    line.index_1 = {0.1, 0.5};
    line.values = {2, 4};
    CHECK_THAT(views::interpolate(line, 0.2, 99, "t"), WithinAbs(2.5, 1e-12));

    // An index that does not rise fails
    table.index_1 = {0.5, 0.1};
    CHECK_THAT(error_of([&] { views::interpolate(table, 0.3, 0.002, "t"); }), ContainsSubstring("index_1 does not rise"));
}

TEST_CASE("a path delay takes rise from cell_rise and fall from cell_fall in either order of the timing groups", "[views]") {
    std::cout << "views: path delays from two timing groups\n";
    for (const char* file : {"rise_first.lib", "fall_first.lib"}) {
        INFO(file);
        const lib::Group library = lib::read_file(views_case(file));
        const std::vector<views::PathDelay> delays = views::path_delays(library, stage_cell(library), kNominal);
        REQUIRE(delays.size() == 2);
        CHECK(delays[0].from == "PC");
        CHECK(delays[0].to == "Y");
        CHECK_THAT(delays[0].rise, WithinAbs(0.4, 1e-12));
        CHECK_THAT(delays[0].fall, WithinAbs(0.08, 1e-12));
        CHECK(views::path_line(delays[0]) == "(PC => Y) = (0.400, 0.080);");

        // Y_N has no cell_fall, so its fall takes the rise
        CHECK(views::path_line(delays[1]) == "(PC => Y_N) = (0.450, 0.450);");
    }
}

TEST_CASE("a pair with two cell_rise tables fails naming the second", "[views]") {
    std::cout << "views: two cell_rise tables of one pair\n";
    const std::string text = R"(library (two) {
  cell (c1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "A";
        cell_rise (scalar) { values ("0.2"); }
      }
    }
  }
}
)";
    const lib::Group library = lib::read_text(text, "two.lib");
    const std::string message = error_of([&] { views::path_delays(library, views::find_cell(library, "c1"), kNominal); });
    CHECK_THAT(message, ContainsSubstring("two.lib:11: a second cell_rise from A to Y"));
}

TEST_CASE("a setup and a hold about one clock edge make one $setuphold of the largest of each", "[views]") {
    std::cout << "views: timing check lines of rise_first.lib\n";
    const lib::Group library = lib::read_file(views_case("rise_first.lib"));
    const std::vector<views::TimingCheck> checks = views::timing_checks(library, stage_cell(library), kNominal);

    // A has setups of 0.25 (rise) and 0.2 (fall) and holds of -0.25 (rise) and 0.05 (fall) about
    // the rise of PC, and A_N a setup and a hold about its fall
    const std::vector<std::string> expected{
        "$setuphold(posedge PC, A, 0.250, 0.050);",
        "$setuphold(negedge PC, A_N, 0.300, 0.020);",
    };
    CHECK(views::timing_check_lines(checks) == expected);
}

TEST_CASE("checks about opposite clock edges keep their edges, no negative limit, and $nochange", "[views]") {
    std::cout << "views: timing check lines of a pin held while its clock is high\n";
    const auto check = [](bool clock_rising, bool data_rising, bool setup, double limit) {
        views::TimingCheck made{"PC", clock_rising, "D", data_rising, 0, 0, setup};
        (setup ? made.setup : made.hold) = limit;
        return made;
    };

    // Setups about the rise and holds about the fall, the largest setup second and the largest hold
    // first, then the other way round
    const std::vector<views::TimingCheck> first{check(true, true, true, -0.126), check(true, false, true, 3.475),
                                                check(false, true, false, 0.444), check(false, false, false, -1.175)};
    CHECK(views::timing_check_lines(first) == std::vector<std::string>{
                                                  "$setup(posedge D, posedge PC, 0.000);",
                                                  "$setup(negedge D, posedge PC, 3.475);",
                                                  "$hold(negedge PC, posedge D, 0.444);",
                                                  "$hold(negedge PC, negedge D, 0.000);",
                                                  "$nochange(posedge PC, D, 3.475, 0.444);",
                                              });
    const std::vector<views::TimingCheck> second{check(true, true, true, 3.475), check(true, false, true, -0.126),
                                                 check(false, true, false, -1.175), check(false, false, false, 0.444)};
    CHECK(views::timing_check_lines(second).back() == "$nochange(posedge PC, D, 3.475, 0.444);");

    // A pin whose every limit is negative gets an empty window, never a negative offset
    const std::vector<views::TimingCheck> early{check(true, true, true, -0.2), check(false, true, false, -0.3)};
    CHECK(views::timing_check_lines(early).back() == "$nochange(posedge PC, D, 0.000, 0.000);");

    // Setups about both edges leave no level to hold the pin still over
    const std::vector<views::TimingCheck> both{check(true, true, true, 0.1), check(false, true, true, 0.2),
                                               check(false, true, false, 0.3)};
    const std::vector<std::string> lines = views::timing_check_lines(both);
    CHECK(lines == std::vector<std::string>{"$setup(posedge D, posedge PC, 0.100);", "$setuphold(negedge PC, D, 0.200, 0.300);"});
    CHECK(std::none_of(lines.begin(), lines.end(), [](const std::string& l) { return l.rfind("$nochange", 0) == 0; }));
}

TEST_CASE("a nominal point outside a table fails naming the file and line", "[views]") {
    std::cout << "views: nominal point outside a table\n";
    const lib::Group library = lib::read_file(views_case("rise_first.lib"));
    const lib::Group& cell = stage_cell(library);
    std::string message = error_of([&] { views::path_delays(library, cell, {0.6, 0.002}); });
    CHECK_THAT(message, ContainsSubstring("rise_first.lib:99: cell_rise (vw_delay): 0.6 lies outside index_1"));
    message = error_of([&] { views::path_delays(library, cell, {0.3, 0.0005}); });
    CHECK_THAT(message, ContainsSubstring("rise_first.lib:99: cell_rise (vw_delay): 0.0005 lies outside index_2"));
    message = error_of([&] { views::timing_checks(library, cell, {0.05, 0.002}); });
    CHECK_THAT(message, ContainsSubstring("rise_first.lib:"));
    CHECK_THAT(message, ContainsSubstring("rise_constraint (vw_constraint): 0.05 lies outside index_1"));
}

TEST_CASE("a library in other units fails", "[views]") {
    std::cout << "views: library units\n";
    const std::string text = R"(library (other) {
  time_unit : "1ps";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
}
)";
    CHECK_THAT(error_of([&] { views::check_units(lib::read_text(text, "other.lib")); }),
               ContainsSubstring("other.lib:1: time_unit is 1ps"));
    std::string ff = text;
    ff.replace(ff.find("1ps"), 3, "1ns");
    ff.replace(ff.find("(1,pf)"), 6, "(1,ff)");
    CHECK_THAT(error_of([&] { views::check_units(lib::read_text(ff, "other.lib")); }),
               ContainsSubstring("capacitive_load_unit is not (1,pf)"));
}

TEST_CASE("the Verilog of the small case compiles with iverilog", "[views]") {
    std::cout << "views: Verilog of vw_stage\n";
    const ed::CellModel model = ed::read_cell_model(views_case("vw_stage.toml"));
    const lib::Group library = lib::read_file(views_case("rise_first.lib"));
    const std::string verilog = views::cell_verilog(model, library, "rise_first.lib", kNominal);

    // Header, ports and the body as written
    CHECK(verilog.rfind("// vw_stage\n// Generated by ed-views from " + views_case("vw_stage.toml") +
                            " and rise_first.lib; do not edit.\n`timescale 1ns/1ps\n",
                        0) == 0);
    CHECK_THAT(verilog, ContainsSubstring("module vw_stage (A, A_N, PC, Y, Y_N);\n  input A, A_N, PC;\n  output Y, Y_N;\n"));
    CHECK_THAT(verilog, ContainsSubstring(model.verilog));
    CHECK_THAT(verilog, ContainsSubstring("  specify\n    (PC => Y) = (0.400, 0.080);\n"));
    CHECK_THAT(verilog, ContainsSubstring("endspecify\nendmodule\n"));
    CHECK_THAT(verilog, !ContainsSubstring("VDD"));

    // Compile it with the specify block and without
    const auto path = ed::test::scratch("views") / "vw_stage.v";
    std::ofstream(path) << verilog;
    for (const char* flags : {"-g2012", "-g2012 -gspecify"}) {
        const std::string command = std::string("iverilog ") + flags + " -o /dev/null " + path.string();
        std::cout << "views: running " << command << "\n";
        CHECK(std::system(command.c_str()) == 0);
    }
}

TEST_CASE("a source without a verilog body or a library without the cell fails", "[views]") {
    std::cout << "views: missing verilog body, cell or pin\n";
    const lib::Group library = lib::read_file(views_case("rise_first.lib"));
    const ed::CellModel bare = ed::read_cell_model(views_case("no_verilog.toml"));
    CHECK_THAT(error_of([&] { views::cell_verilog(bare, library, "rise_first.lib", kNominal); }),
               ContainsSubstring("no_verilog.toml: [model] has no verilog"));

    ed::CellModel other = ed::read_cell_model(views_case("vw_stage.toml"));
    other.name = "vw_missing";
    CHECK_THAT(error_of([&] { views::cell_verilog(other, library, "rise_first.lib", kNominal); }),
               ContainsSubstring("rise_first.lib:6: library (vw_typ) has no cell vw_missing"));

    ed::CellModel extra = ed::read_cell_model(views_case("vw_stage.toml"));
    extra.pins.emplace_back("B", "input");
    CHECK_THAT(error_of([&] { views::cell_verilog(extra, library, "rise_first.lib", kNominal); }),
               ContainsSubstring("rise_first.lib:34: cell (vw_stage) has no pin B"));
}

TEST_CASE("the figures reader on a good file", "[views]") {
    std::cout << "views: figures file\n";
    const views::Figures figures = views::read_figures(views_case("figures.txt"), kCorners);
    CHECK(figures.at("typ_1p20V_25C", "ecrl_chain.energy_fj") == 2.93);
    CHECK(figures.at("slow_1p08V_125C", "ecrl_chain.energy_fj") == 3.41);
    CHECK(figures.at("slow_1p08V_125C", "ecrl_chain.alternating_energy_fj") == 4.56);
    CHECK(figures.at("slow_1p08V_125C", "ecrl_chain.residual_v") == 0.388);
    CHECK_THAT(error_of([&] { figures.at("typ_1p20V_25C", "ecrl_chain.residual_v"); }),
               ContainsSubstring("figures.txt: no ecrl_chain.residual_v for corner typ_1p20V_25C"));
}

TEST_CASE("a garbled, misplaced or missing figure fails naming the file and line", "[views]") {
    std::cout << "views: bad figures files\n";
    CHECK_THAT(error_of([] { views::read_figures(views_case("garbled_figure.txt"), kCorners); }),
               ContainsSubstring("garbled_figure.txt:3: 'slow_1p08V_125C ecrl_chain.energy_fj 3.4l' is not CORNER NAME VALUE"));
    CHECK_THAT(error_of([] { views::read_figures(views_case("two_words.txt"), kCorners); }),
               ContainsSubstring("two_words.txt:2: "));
    const std::string unknown = error_of([] { views::read_figures(views_case("unknown_corner.txt"), kCorners); });
    CHECK_THAT(unknown, ContainsSubstring("unknown_corner.txt:3: corner nocorner has no library"));
    CHECK_THAT(error_of([] { views::read_figures(views_case("given_twice.txt"), kCorners); }),
               ContainsSubstring("given_twice.txt:3: ecrl_chain.energy_fj of typ_1p20V_25C is given again after line 1"));
    const std::string missing = views_case("no_such_figures.txt");
    CHECK_THAT(error_of([&] { views::read_figures(missing, kCorners); }), ContainsSubstring(missing + ": cannot open"));
}

TEST_CASE("numbers with three significant digits", "[views]") {
    std::cout << "views: number formats\n";
    CHECK(views::three_digits(72.9245) == "72.9");
    CHECK(views::three_digits(1234) == "1230");
    CHECK(views::three_digits(-1583.25) == "-1580");
    CHECK(views::three_digits(0.0251748) == "0.0252");
    CHECK(views::three_digits(9.996) == "10.0");
    CHECK(views::three_digits(0) == "0");
    CHECK(views::nanoseconds(0.0729245) == "0.073");
    CHECK(views::nanoseconds(-1.58325) == "-1.583");
    CHECK(views::nanoseconds(-0.0004) == "0.000");
}

TEST_CASE("the LEF size and the notes of a cell", "[views]") {
    std::cout << "views: LEF size and Liberty notes\n";
    const auto [width, height] = views::lef_size(views_case("vw_stage.lef"), "vw_stage");
    CHECK(width == 1.92);
    CHECK(height == 7.56);
    CHECK_THAT(error_of([] { views::lef_size(views_case("no_size.lef"), "vw_stage"); }),
               ContainsSubstring("no_size.lef:5: MACRO vw_stage has no SIZE"));
    CHECK_THAT(error_of([] { views::lef_size(views_case("vw_stage.lef"), "vw_missing"); }),
               ContainsSubstring("vw_stage.lef: no MACRO vw_missing"));
    CHECK_THAT(error_of([] { views::lef_size(views_case("no_such.lef"), "vw_stage"); }), ContainsSubstring("no_such.lef: cannot open"));

    const lib::Group library = lib::read_file(views_case("rise_first.lib"));
    const std::vector<std::string> notes = views::cell_notes(stage_cell(library));
    const std::vector<std::string> expected{
        "PC to Y rise: from vector 4 (A=1 A_N=0 PC=0, Y=0 Y_N=0), slowest at 4 of 4 points",
        "PC to Y fall: from vector 6 (A=0 A_N=0 PC=1, Y=1 Y_N=0), slowest at 4 of 4 points",
    };
    CHECK(notes == expected);
}

TEST_CASE("the datasheet of the small case", "[views]") {
    std::cout << "views: datasheet of vw_stage\n";
    const views::Figures figures = views::read_figures(views_case("figures.txt"), kCorners);
    const std::string sheet = views::cell_datasheet(small_datasheet("vw_stage.toml", &figures));

    // Title, note and summary come first, then the sections in order
    CHECK(sheet.rfind("vw_stage\n========\n\n.. Generated by ed-views from ", 0) == 0);
    CHECK_THAT(sheet, ContainsSubstring("; do not edit.\n\nvw_stage is a small dual-rail stage for the tests."));
    std::size_t at = 0;
    for (const char* part : {".. image:: vw_stage.svg", "\nPins\n", "\nFunction\n", "\nArea\n", "\nDelays\n",
                             "\nSetup and hold\n", "\nLeakage\n", "\nEnergy\n", "\nStart states\n"}) {
        INFO(part);
        const std::size_t found = sheet.find(part, at);
        REQUIRE(found != std::string::npos);
        at = found;
    }

    // Numbers at the nominal point, ps, fF, pW and fJ, in rows read with single blanks
    const std::string rows = squeezed(sheet);
    CHECK_THAT(rows, ContainsSubstring("\nA_N input 1.20 1.20 complement rail of the input\n"));
    CHECK_THAT(rows, ContainsSubstring("\nY output true rail of the output\n"));
    CHECK_THAT(rows, ContainsSubstring("\nPC to Y rise 400 70.0 400 70.0\n"));
    CHECK_THAT(rows, ContainsSubstring("\nPC to Y fall 80.0 50.0 80.0 50.0\n"));
    CHECK_THAT(rows, ContainsSubstring("\nA hold after PC rises rise -250 -250\n"));
    CHECK_THAT(rows, ContainsSubstring("\nA_N setup before PC falls rise 300 300\n"));
    CHECK_THAT(rows, ContainsSubstring("\ntyp_1p20V_25C 12.5\n"));
    CHECK_THAT(rows, ContainsSubstring("\ntyp_1p20V_25C Liberty, from VDD and VSS 1.10\n"));
    CHECK_THAT(rows, ContainsSubstring("\ntyp_1p20V_25C Liberty, from VDD and VSS 1.10\ntyp_1p20V_25C phase, mixed data, through PC per cycle 2.93\n"
                                       "typ_1p20V_25C phase, alternating data, through PC per cycle 4.12\nslow_1p08V_125C Liberty"));
    CHECK_THAT(rows, ContainsSubstring("\nslow_1p08V_125C phase, mixed data, through PC per cycle 3.41\n"
                                       "slow_1p08V_125C phase, alternating data, through PC per cycle 4.56\n"));
    CHECK_THAT(sheet, ContainsSubstring("The cell is 1.92 um by 7.56 um"));
    CHECK_THAT(sheet, ContainsSubstring("   statetable (\"PC A A_N\", \"IQ\")\n     R H L : - : H\n"));
    CHECK_THAT(sheet, ContainsSubstring("- PC to Y fall: from vector 6 (A=0 A_N=0 PC=1, Y=1 Y_N=0), slowest at 4 of 4 points\n"));

    // The setup and hold name their output load, read across the wrapped lines
    std::string prose = sheet;
    std::replace(prose.begin(), prose.end(), '\n', ' ');
    CHECK_THAT(prose, ContainsSubstring("Each time holds at a slew of 0.300 ns on both pins and a load of 1.00 fF on each output,"));
    CHECK_THAT(prose, ContainsSubstring("a stage that drives more than 1.00 fF needs a longer setup and hold"));

    // The energy section names each pattern with its bench before the rows
    CHECK_THAT(rows, ContainsSubstring("\nPattern Bench Drawn by\n"));
    CHECK_THAT(rows, ContainsSubstring("\nmixed ``ecrl_chain`` one stage of the test chain\n"
                                       "alternating ``ecrl_chain`` one stage of the test chain on the bits 1 0 1 0\n"));
    CHECK(sheet.find("\nPattern ") > sheet.find("\nEnergy\n"));
    CHECK(sheet.find("\nPattern ") < sheet.find("Liberty, from VDD and VSS"));

    // The energy section says what OpenSTA's power report leaves out
    CHECK(sheet.find("\nOpenSTA's report_power does not model the power clock.") > sheet.find("\nEnergy\n"));
    CHECK(sheet.find("\nOpenSTA's report_power does not model the power clock.") < sheet.find("\nStart states\n"));
}

TEST_CASE("a datasheet quotes the constraints file that its source names", "[views]") {
    std::cout << "views: datasheet with constraints\n";
    const views::Figures figures = views::read_figures(views_case("figures.txt"), kCorners);
    const std::string sheet = views::cell_datasheet(small_datasheet("with_sdc.toml", &figures));
    CHECK_THAT(sheet, ContainsSubstring("\nConstraints\n-----------\n\nThe timer needs one more check. The lines are those of "
                                        "``tests/cases/views/rule.sdc``.\n\n::\n\n   # A constraint for the datasheet test\n"
                                        "   set_data_check -fall_from [get_pins u1/PC] -to [get_pins u1/A] -setup -12.0\n\n"));
    CHECK(sheet.find("\nConstraints\n") > sheet.find("\nFunction\n"));
    CHECK(sheet.find("\nConstraints\n") < sheet.find("\nArea\n"));

    // A source without constraints has no such section
    CHECK(views::cell_datasheet(small_datasheet("vw_stage.toml", &figures)).find("\nConstraints\n") == std::string::npos);

    // A missing file, and constraints without words, fail
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("sdc_missing_file.toml", &figures)); }),
               ContainsSubstring("tests/cases/views/none.sdc: cannot open"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("sdc_no_about.toml", &figures)); }),
               ContainsSubstring("sdc_no_about.toml:47: sdc.about is not text"));
}

TEST_CASE("a datasheet without a summary, a pin description or a list of phase energies fails", "[views]") {
    std::cout << "views: datasheet inputs that are missing\n";
    const views::Figures figures = views::read_figures(views_case("figures.txt"), kCorners);
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("no_summary.toml", &figures)); }),
               ContainsSubstring("no_summary.toml:21: [model] has no summary"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("no_description.toml", &figures)); }),
               ContainsSubstring("no_description.toml:42: pins has no description of Y_N"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("stray_description.toml", &figures)); }),
               ContainsSubstring("stray_description.toml:47: pins describes VDD, which is no signal pin"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("unknown_not_text.toml", &figures)); }),
               ContainsSubstring("unknown is not text"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("no_phase_energy.toml", &figures)); }),
               ContainsSubstring("no_phase_energy.toml") && ContainsSubstring("[model] has no phase_energy"));

    // A phase energy in the single-table form of before, a pattern given twice, and one of two words
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("phase_energy_table.toml", &figures)); }),
               ContainsSubstring("phase_energy_table.toml:41: phase_energy is not a list of { pattern, figure, about }"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("pattern_twice.toml", &figures)); }),
               ContainsSubstring("pattern_twice.toml:43: phase_energy gives the pattern mixed twice"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("pattern_words.toml", &figures)); }),
               ContainsSubstring("pattern_words.toml:43: phase_energy.pattern is not one word of small letters"));

    // A corner without its phase energy, and no figures at all
    const views::Figures typical_only = views::read_figures(views_case("typical_only.txt"), kCorners);
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("vw_stage.toml", &typical_only)); }),
               ContainsSubstring("typical_only.txt: no ecrl_chain.energy_fj for corner slow_1p08V_125C"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("vw_stage.toml", nullptr)); }),
               ContainsSubstring("needs a figures file"));

    // A setup and hold without the load that they hold at
    views::DatasheetInput no_load = small_datasheet("vw_stage.toml", &figures);
    no_load.constraint_load = 0;
    CHECK_THAT(error_of([&] { views::cell_datasheet(no_load); }),
               ContainsSubstring("template.toml: the output load of the setup and hold is not above 0"));

    // A LEF without the size
    views::DatasheetInput no_size = small_datasheet("vw_stage.toml", &figures);
    no_size.lef_path = views_case("no_size.lef");
    CHECK_THAT(error_of([&] { views::cell_datasheet(no_size); }), ContainsSubstring("no_size.lef:5: MACRO vw_stage has no SIZE"));
}

TEST_CASE("the Verilog of a switch is its body with no specify block", "[views]") {
    std::cout << "views: Verilog of vw_switch\n";
    const ed::CellModel model = ed::read_cell_model(views_case("vw_switch.toml"));
    const lib::Group library = lib::read_file(views_case("switch_typ.lib"));
    const std::string verilog = views::cell_verilog(model, library, "switch_typ.lib", kNominal);
    CHECK(verilog == "// vw_switch\n// Generated by ed-views from " + views_case("vw_switch.toml") +
                         " and switch_typ.lib; do not edit.\n`timescale 1ns/1ps\n"
                         "module vw_switch (PC_IN, PC_OUT, EN);\n  input PC_IN, EN;\n  output PC_OUT;\n\n"
                         "  // Pass the phase while EN is high\n  bufif1 pass (PC_OUT, PC_IN, EN);\nendmodule\n");

    // Compile it
    const auto path = ed::test::scratch("views") / "vw_switch.v";
    std::ofstream(path) << verilog;
    const std::string command = "iverilog -g2012 -o /dev/null " + path.string();
    std::cout << "views: running " << command << "\n";
    CHECK(std::system(command.c_str()) == 0);
}

TEST_CASE("the datasheet of a switch", "[views]") {
    std::cout << "views: datasheet of vw_switch\n";
    const std::string sheet = views::cell_datasheet(switch_datasheet("vw_switch.toml"));

    // Title, note and summary come first, then the sections of a switch in order
    CHECK(sheet.rfind("vw_switch\n=========\n\n.. Generated by ed-views from ", 0) == 0);
    CHECK_THAT(sheet, ContainsSubstring("vw_switch.lef and cases.toml; do not edit.\n\nvw_switch is a switch slice for the tests."));
    std::size_t at = 0;
    for (const char* part : {".. image:: vw_switch.svg", "\nPins\n", "\nSwitching\n", "\nArea\n", "\nLeakage\n"}) {
        INFO(part);
        const std::size_t found = sheet.find(part, at);
        REQUIRE(found != std::string::npos);
        at = found;
    }
    for (const char* part : {"\nFunction\n", "\nDelays\n", "\nSetup and hold\n", "\nEnergy\n", "\nStart states\n"}) {
        INFO(part);
        CHECK(sheet.find(part) == std::string::npos);
    }

    // Capacitances in fF with the held levels, and leakage in pW, typical corner first
    const std::string rows = squeezed(sheet);
    CHECK_THAT(rows, ContainsSubstring("\nPC_IN input 4.20 4.60 PC_OUT low, EN low the ungated phase\n"));
    CHECK_THAT(rows, ContainsSubstring("\nPC_OUT output 3.10 3.30 PC_IN high, EN low the gated phase\n"));
    CHECK_THAT(rows, ContainsSubstring("\nEN input 2.50 2.40 PC_IN low, PC_OUT low enable, high to pass\n"));
    CHECK_THAT(rows, ContainsSubstring("\n!EN & !PC_IN & !PC_OUT 10.0 100\n"));
    CHECK_THAT(rows, ContainsSubstring("\nEN & PC_IN & PC_OUT 30.0 200\n"));
    CHECK_THAT(rows, ContainsSubstring("\nmean, cell_leakage_power 20.0 150\n"));
    CHECK_THAT(sheet, ContainsSubstring("The cell is 1.92 um by 7.56 um"));

    // The bench in place of timing, and the Verilog body
    CHECK_THAT(rows, ContainsSubstring("no function and no timing arcs"));
    CHECK_THAT(sheet, ContainsSubstring("``benches/vw_switch.sp``"));
    CHECK_THAT(sheet, ContainsSubstring("``signoff sim cases.toml vw_switch_bench``"));
    CHECK_THAT(sheet, ContainsSubstring("::\n\n   // Pass the phase while EN is high\n   bufif1 pass (PC_OUT, PC_IN, EN);\n\n"));
}

TEST_CASE("a switch's datasheet without its bench, or with a phase energy, fails", "[views]") {
    std::cout << "views: switch datasheet inputs that are missing or stray\n";
    views::DatasheetInput no_bench = switch_datasheet("vw_switch.toml");
    no_bench.bench = {};
    CHECK_THAT(error_of([&] { views::cell_datasheet(no_bench); }), ContainsSubstring("needs the bench that stands in for its logic"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(switch_datasheet("switch_phase_energy.toml")); }),
               ContainsSubstring("switch_phase_energy.toml:29: phase_energy is given for a switch"));

    // Find the bench through the [[cell]] and its deck through the [[bench]]
    ed::SignoffSetup setup;
    setup.cells["vw_switch"].bench = "vw_switch_bench";
    setup.benches["vw_switch_bench"] = "benches/vw_switch.sp";
    const views::SwitchBench found = views::switch_bench(setup, "cases.toml", "vw_switch");
    CHECK(found.config == "cases.toml");
    CHECK(found.name == "vw_switch_bench");
    CHECK(found.deck == "benches/vw_switch.sp");
    CHECK_THAT(error_of([&] { views::switch_bench(setup, "cases.toml", "vw_other"); }), ContainsSubstring("cases.toml: no [[cell]] for vw_other"));
    setup.benches.clear();
    CHECK_THAT(error_of([&] { views::switch_bench(setup, "cases.toml", "vw_switch"); }),
               ContainsSubstring("no [[bench]] vw_switch_bench with a deck"));
    setup.cells["vw_switch"].bench.clear();
    CHECK_THAT(error_of([&] { views::switch_bench(setup, "cases.toml", "vw_switch"); }),
               ContainsSubstring("the [[cell]] of vw_switch names no bench"));
}

namespace {

// The clock-gate case at its own nominal load, with its bench figures
const views::Nominal kGateNominal{1.5, 0.05};

views::DatasheetInput gate_datasheet(const std::string& source, const views::Figures* figures) {
    views::DatasheetInput input = case_datasheet(source, "gate_typ.lib", "gate_slow.lib", "vw_gate.lef");
    input.nominal = kGateNominal;
    input.figures = figures;
    return input;
}

const views::Figures& gate_figures() {
    static const views::Figures figures = views::read_figures(views_case("gate_figures.txt"), {"typ_1p20V_25C", "slow_1p08V_125C"});
    return figures;
}

}  // namespace

TEST_CASE("the Verilog of a clock gate is its body with the delays at its own nominal load", "[views]") {
    std::cout << "views: Verilog of vw_gate\n";
    const ed::CellModel model = ed::read_cell_model(views_case("vw_gate.toml"));
    const lib::Group library = lib::read_file(views_case("gate_typ.lib"));
    const std::string verilog = views::cell_verilog(model, library, "gate_typ.lib", kGateNominal);

    // Each delay lies four ninths of the way from 10 fF to 100 fF on the row of 1.5 ns
    CHECK_THAT(verilog, ContainsSubstring("  // Pass the phase while EN is high\n  and gate (PC_OUT, PC_IN, EN);\n"));
    CHECK_THAT(verilog, ContainsSubstring("  specify\n    (PC_IN => PC_OUT) = (0.056, 0.057);\n    (EN => PC_OUT) = (-0.211, 1.556);\n  endspecify\n"));

    // At the library's nominal load of 2 fF, below the switch's loads, it fails
    CHECK_THAT(error_of([&] { views::cell_verilog(model, library, "gate_typ.lib", kNominal); }), ContainsSubstring("gate_typ.lib"));

    // Compile it
    const auto path = ed::test::scratch("views") / "vw_gate.v";
    std::ofstream(path) << verilog;
    const std::string command = "iverilog -g2012 -o /dev/null " + path.string();
    std::cout << "views: running " << command << "\n";
    CHECK(std::system(command.c_str()) == 0);
}

TEST_CASE("the datasheet of a clock gate", "[views]") {
    std::cout << "views: datasheet of vw_gate\n";
    const std::string sheet = views::cell_datasheet(gate_datasheet("vw_gate.toml", &gate_figures()));

    // The sections of a clock gate in order, and none of a stage's
    std::size_t at = 0;
    for (const char* part : {".. image:: vw_gate.svg", "\nPins\n", "\nFunction\n", "\nArea\n", "\nDelays\n", "\nOn and off\n", "\nLeakage\n",
                             "\nOpen items\n"}) {
        INFO(part);
        const std::size_t found = sheet.find(part, at);
        REQUIRE(found != std::string::npos);
        at = found;
    }
    for (const char* part : {"\nSwitching\n", "\nSetup and hold\n", "\nEnergy\n", "\nStart states\n"}) {
        INFO(part);
        CHECK(sheet.find(part) == std::string::npos);
    }
    std::string note = sheet.substr(0, sheet.find("; do not edit.") + 14);
    for (std::size_t at = note.find("\n   "); at != std::string::npos; at = note.find("\n   ", at)) note.replace(at, 4, " ");
    CHECK_THAT(note, ContainsSubstring(views_case("vw_gate.lef") + " and " + views_case("gate_figures.txt") + "; do not edit."));

    // The function, the body, and the delays at 1.5 ns and 50 fF, typical then slow
    const std::string rows = squeezed(sheet);
    CHECK_THAT(sheet, ContainsSubstring("::\n\n   PC_OUT = PC_IN & EN\n\n::\n\n   // Pass the phase while EN is high\n   and gate (PC_OUT, PC_IN, EN);\n"));
    CHECK_THAT(rows, ContainsSubstring("an input slew of 1.50 ns and a load of 50.0 fF on one slice"));
    CHECK_THAT(rows, ContainsSubstring("\nPC_IN to PC_OUT rise 55.6 1540 111 1540\n"));
    CHECK_THAT(rows, ContainsSubstring("\nPC_IN to PC_OUT fall 56.7 1540 113 1540\n"));
    CHECK_THAT(rows, ContainsSubstring("\nEN to PC_OUT rise -211 1540 -422 1540\n"));
    CHECK_THAT(rows, ContainsSubstring("\nEN to PC_OUT fall 1560 1540 3110 1540\n"));

    // The bench figures, each with its unit and bench
    CHECK_THAT(rows, ContainsSubstring("\non-resistance (ohm) ``vw_bench`` 1170 2190\n"));
    CHECK_THAT(rows, ContainsSubstring("\nslices in front of the load ``vw_load`` 86 86\n"));

    // Capacitances with the levels held, and the leakage of each state
    CHECK_THAT(rows, ContainsSubstring("\nPC_OUT output 6.10 12.2 PC_IN low, EN low the gated phase\n"));
    CHECK_THAT(rows, ContainsSubstring("\nEN & PC_IN 30.0 200\n"));
    CHECK_THAT(rows, ContainsSubstring("the output left to the cell"));
}

TEST_CASE("a clock gate's datasheet without its figures file, a figure or its switch_figures fails", "[views]") {
    std::cout << "views: clock-gate datasheet inputs that are missing\n";
    CHECK_THAT(error_of([&] { views::cell_datasheet(gate_datasheet("vw_gate.toml", nullptr)); }),
               ContainsSubstring("needs a figures file with its switch_figures"));
    const views::Figures partial = views::read_figures(views_case("figures.txt"), {"typ_1p20V_25C", "slow_1p08V_125C"});
    CHECK_THAT(error_of([&] { views::cell_datasheet(gate_datasheet("vw_gate.toml", &partial)); }),
               ContainsSubstring("figures.txt: no vw_bench.on_resistance_ohm for corner typ_1p20V_25C"));
    CHECK_THAT(error_of([&] { views::cell_datasheet(gate_datasheet("gate_no_figures.toml", &gate_figures())); }),
               ContainsSubstring("[model] has no switch_figures"));
}

TEST_CASE("a datasheet links the power clock and ends with the open items of its cell", "[views]") {
    std::cout << "views: open items of vw_stage and vw_switch\n";
    const views::Figures figures = views::read_figures(views_case("figures.txt"), kCorners);
    const std::string sheet = views::cell_datasheet(small_datasheet("vw_stage.toml", &figures));

    // Link the power clock right after the summary
    CHECK_THAT(sheet, ContainsSubstring("power clock section of the cell template <../template.rst#power-clock>`_."));
    CHECK(sheet.find("#power-clock") < sheet.find(".. image:: vw_stage.svg"));

    // List the cell's rows in the source's order, each with its reason, and no other row
    const std::size_t open = sheet.find("\nOpen items\n");
    REQUIRE(open != std::string::npos);
    CHECK(open > sheet.find("\nStart states\n"));
    const std::size_t spread = sheet.find("- ``todo:case:stage_spread``: the spread of the test stage is 310 ps against 100 ps\n");
    const std::size_t energy = sheet.find("- ``todo:case:stage_energy``: the test stage has no second simulation of its energy\n");
    CHECK(spread != std::string::npos);
    CHECK(energy != std::string::npos);
    CHECK(spread < energy);
    CHECK(sheet.find("todo:case:other") == std::string::npos);
    CHECK(sheet.find("switch_off") == std::string::npos);

    // Give the switch its own row
    const std::string switch_sheet = views::cell_datasheet(switch_datasheet("vw_switch.toml"));
    CHECK_THAT(switch_sheet, ContainsSubstring("\nOpen items\n"));
    CHECK_THAT(switch_sheet, ContainsSubstring("- ``ed:spec:switch_off``: the test switch lifts its line to 57% against 10%\n"));
    CHECK(switch_sheet.find("stage_spread") == std::string::npos);
}

TEST_CASE("an open item that the list lacks, and a list without a reason or with a key twice, fail", "[views]") {
    std::cout << "views: open items that fail\n";
    const views::Figures figures = views::read_figures(views_case("figures.txt"), kCorners);
    CHECK_THAT(error_of([&] { views::cell_datasheet(small_datasheet("open_item_missing.toml", &figures)); }),
               ContainsSubstring("open_item_missing.toml:50: open_items names todo:case:stage_gone, which"));
    CHECK_THAT(views::cell_datasheet(small_datasheet("with_sdc.toml", &figures)),
               ContainsSubstring("\nOpen items\n----------\n\n``" + views_case("pending") + "`` holds no row that concerns vw_stage.\n"));
    CHECK_THAT(error_of([] { views::read_open_items(views_case("pending_no_reason")); }),
               ContainsSubstring("pending_no_reason:3: the row todo:case:stage_energy gives no reason"));
    CHECK_THAT(error_of([] { views::read_open_items(views_case("pending_twice")); }),
               ContainsSubstring("pending_twice:4: todo:case:stage_spread is given again after line 2"));
    const std::string missing = views_case("no_such_pending");
    CHECK_THAT(error_of([&] { views::read_open_items(missing); }), ContainsSubstring(missing + ": cannot open"));

    // Fail without a list at all
    views::DatasheetInput input = small_datasheet("vw_stage.toml", &figures);
    input.open_items = nullptr;
    CHECK_THAT(error_of([&] { views::cell_datasheet(input); }), ContainsSubstring("needs the list of open items"));
}
