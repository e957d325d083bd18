// Unit tests of the Liberty writer and reader
#include "liberty/liberty.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "scratch.hpp"

#ifndef ED_SOURCE_DIR
#define ED_SOURCE_DIR "."
#endif

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
namespace lib = ed::liberty;

namespace {

std::string liberty_case(const std::string& name) {
    return std::string(ED_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

// The message of the LibertyError that f throws; fails the test when f throws nothing or another error
std::string liberty_error(const std::function<void()>& f) {
    try {
        f();
    } catch (const lib::LibertyError& e) {
        return e.what();
    }
    FAIL("no LibertyError thrown");
    return {};
}

// A number as the writer leaves it: six significant digits
double six(double v) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", v);
    return std::stod(text);
}

std::vector<double> six(const std::vector<double>& values) {
    std::vector<double> out;
    for (double v : values) out.push_back(six(v));
    return out;
}

std::string write_text(const lib::Library& library) {
    std::ostringstream out;
    lib::write_library(out, library);
    return out.str();
}

// A 2 by 3 table of the delay template, with values that need rounding
lib::Table delay_table(double base) {
    lib::Table t;
    t.template_name = "delay_2x3";
    t.index_1 = {0.0123456789, 0.25};
    t.index_2 = {0.001, 0.0123456789, 0.2};
    for (int k = 0; k < 6; ++k) t.values.push_back(base + 0.0111111111 * k);
    return t;
}

// One ECRL-like cell with a statetable, a clock input, an output with two timing groups,
// internal power and leakage states
lib::Library sample_library() {
    lib::Library library;
    library.name = "ed_test_typ";
    library.header = {"eddy-phase test library", "written by tests/unit/test_liberty.cpp"};
    library.nom_process = 1;
    library.nom_voltage = 1.2;
    library.nom_temperature = 25;
    library.thresholds.slew_lower_rise = 10;
    library.thresholds.slew_upper_fall = 90;
    library.templates = {
        {"delay_2x3", false, "input_net_transition", "total_output_net_capacitance", {0.0123456789, 0.25}, {0.001, 0.0123456789, 0.2}},
        {"power_2x3", true, "input_transition_time", "total_output_net_capacitance", {0.0123456789, 0.25}, {0.001, 0.0123456789, 0.2}},
    };

    lib::Cell cell;
    cell.name = "ed_test_buf";
    cell.area = 18.1440004;
    cell.leakage = 123.4567891;
    cell.leakage_states = {{"PC & A & !A_N", 130.0000012}, {"!PC", 99.5}};
    cell.notes = {"a dual-rail ECRL stage", "evaluates on the rising PC"};

    lib::Pin pc;
    pc.name = "PC";
    pc.direction = "input";
    pc.clock = true;
    pc.capacitance = 0.00412345678;
    lib::InternalPower pc_power;
    pc_power.tables["rise_power"] = {"scalar", {}, {}, {0.0312345678}};
    pc_power.tables["fall_power"] = {"scalar", {}, {}, {0.0212345678}};
    pc.power = {pc_power};

    lib::Pin a;
    a.name = "A";
    a.direction = "input";
    a.capacitance = 0.002;
    lib::Pin a_n = a;
    a_n.name = "A_N";

    lib::Pin y;
    y.name = "Y";
    y.direction = "output";
    y.max_capacitance = 0.2;
    y.function = "IQ";
    y.internal_node = "IQ";
    lib::Timing edge;
    edge.related_pin = "PC";
    edge.timing_type = "rising_edge";
    edge.timing_sense = "non_unate";
    edge.tables["cell_rise"] = delay_table(0.1);
    edge.tables["cell_fall"] = delay_table(0.2);
    edge.tables["rise_transition"] = delay_table(0.3);
    edge.tables["fall_transition"] = delay_table(0.4);
    lib::Timing comb;
    comb.related_pin = "PC";
    comb.timing_type = "combinational";
    comb.timing_sense = "positive_unate";
    comb.when = "A & !A_N";
    comb.tables["cell_fall"] = delay_table(0.5);
    comb.tables["fall_transition"] = delay_table(0.6);
    y.timing = {edge, comb};
    lib::InternalPower y_power;
    y_power.related_pin = "PC";
    y_power.when = "A";
    lib::Table p = delay_table(0.01);
    p.template_name = "power_2x3";
    y_power.tables["rise_power"] = p;
    y_power.tables["fall_power"] = p;
    y.power = {y_power};

    lib::Pin y_n;
    y_n.name = "Y_N";
    y_n.direction = "output";
    y_n.function = "IQ'";

    cell.pins = {pc, a, a_n, y, y_n};
    cell.statetables.push_back(lib::Statetable{
        "PC A A_N", "IQ", {"R H L : - : H", "R L H : - : L", "R L L : - : X", "R H H : - : X", "~R - - : - : N"}});
    library.cells = {cell};
    return library;
}

// Index of a table group in its owner, by kind
const lib::Group& group(const lib::Group& owner, const std::string& kind, const std::string& name = "") {
    const lib::Group* g = owner.find(kind, name);
    INFO("group " << kind << " (" << name << ") in " << owner.kind);
    REQUIRE(g);
    return *g;
}

const std::vector<std::string>& complex_attribute(const lib::Group& g, const std::string& key) {
    const auto it = g.complex.find(key);
    INFO("complex attribute " << key << " of " << g.kind);
    REQUIRE(it != g.complex.end());
    return it->second;
}

double number_of(const lib::Group& g, const std::string& key) { return std::stod(g.attribute(key)); }

// Checks a table read back against the one written
void check_table(const lib::Group& library, const lib::Group& owner, const std::string& kind, const lib::Table& written) {
    INFO("table " << kind);
    const lib::Table read = lib::table_of(library, group(owner, kind));
    CHECK(read.template_name == written.template_name);
    CHECK(read.index_1 == six(written.index_1));
    CHECK(read.index_2 == six(written.index_2));
    CHECK(read.values == six(written.values));
}

}  // namespace

TEST_CASE("a written library reads back", "[liberty]") {
    std::cout << "liberty: write and read back\n";
    const lib::Library written = sample_library();
    const std::string text = write_text(written);

    // the header as one comment block before the library group
    CHECK_THAT(text, StartsWith("/*\n eddy-phase test library\n written by tests/unit/test_liberty.cpp\n*/\n"
                                "library (ed_test_typ) {\n  delay_model : table_lookup;\n"));
    // library attributes in their order
    const std::vector<std::string> order = {
        "delay_model", "time_unit", "voltage_unit", "current_unit", "capacitive_load_unit", "leakage_power_unit",
        "nom_process", "nom_temperature", "nom_voltage", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "operating_conditions", "default_operating_conditions", "lu_table_template",
        "power_lut_template", "cell (", "area", "cell_leakage_power", "leakage_power (", "a dual-rail ECRL stage",
        "pin (PC)", "pin (A)", "pin (A_N)", "pin (Y)", "pin (Y_N)", "statetable"};
    std::size_t at = 0;
    for (const std::string& key : order) {
        INFO("attribute " << key);
        const std::size_t found = text.find("  " + key, at);
        CHECK(found != std::string::npos);
        if (found != std::string::npos) at = found;
    }
    CHECK(text.find("nan") == std::string::npos);
    CHECK(text.find("inf") == std::string::npos);

    const lib::Group library = lib::read_text(text, "sample.lib");
    CHECK(library.kind == "library");
    CHECK(library.names == std::vector<std::string>{"ed_test_typ"});
    CHECK(library.file == "sample.lib");
    CHECK(library.line == 5);
    CHECK(library.attribute("delay_model") == "table_lookup");
    CHECK(library.attribute("time_unit") == "1ns");
    CHECK(library.attribute("voltage_unit") == "1V");
    CHECK(library.attribute("current_unit") == "1uA");
    CHECK(library.attribute("leakage_power_unit") == "1pW");
    CHECK(complex_attribute(library, "capacitive_load_unit") == std::vector<std::string>{"1", "pf"});
    CHECK(number_of(library, "nom_process") == 1);
    CHECK(number_of(library, "nom_temperature") == 25);
    CHECK(number_of(library, "nom_voltage") == 1.2);
    CHECK(number_of(library, "input_threshold_pct_rise") == 50);
    CHECK(number_of(library, "input_threshold_pct_fall") == 50);
    CHECK(number_of(library, "output_threshold_pct_rise") == 50);
    CHECK(number_of(library, "output_threshold_pct_fall") == 50);
    CHECK(number_of(library, "slew_lower_threshold_pct_rise") == 10);
    CHECK(number_of(library, "slew_lower_threshold_pct_fall") == 20);
    CHECK(number_of(library, "slew_upper_threshold_pct_rise") == 80);
    CHECK(number_of(library, "slew_upper_threshold_pct_fall") == 90);
    CHECK(library.attribute("slew_derate_from_library") == "1");
    const lib::Group& oc = group(library, "operating_conditions", "ed_test_typ");
    CHECK(number_of(oc, "process") == 1);
    CHECK(number_of(oc, "temperature") == 25);
    CHECK(number_of(oc, "voltage") == 1.2);
    CHECK(library.attribute("default_operating_conditions") == "ed_test_typ");

    const lib::Group& delay = group(library, "lu_table_template", "delay_2x3");
    CHECK(delay.attribute("variable_1") == "input_net_transition");
    CHECK(delay.attribute("variable_2") == "total_output_net_capacitance");
    CHECK(complex_attribute(delay, "index_1") == std::vector<std::string>{"0.0123457, 0.25"});
    CHECK(complex_attribute(delay, "index_2") == std::vector<std::string>{"0.001, 0.0123457, 0.2"});
    const lib::Group& power = group(library, "power_lut_template", "power_2x3");
    CHECK(power.attribute("variable_1") == "input_transition_time");
    CHECK(library.all("lu_table_template").size() == 1);

    const lib::Cell& wc = written.cells[0];
    REQUIRE(library.all("cell").size() == 1);
    const lib::Group& cell = group(library, "cell", "ed_test_buf");
    CHECK(number_of(cell, "area") == six(wc.area));
    CHECK(number_of(cell, "cell_leakage_power") == six(*wc.leakage));
    const std::vector<const lib::Group*> leakage = cell.all("leakage_power");
    REQUIRE(leakage.size() == 2);
    for (std::size_t k = 0; k < 2; ++k) {
        CHECK(leakage[k]->names.empty());
        CHECK(number_of(*leakage[k], "value") == six(wc.leakage_states[k].value));
        CHECK(leakage[k]->attribute("when") == wc.leakage_states[k].when);
    }
    CHECK(text.find("    /*\n     a dual-rail ECRL stage\n     evaluates on the rising PC\n    */\n") != std::string::npos);

    // pins in the given order
    const std::vector<const lib::Group*> pins = cell.all("pin");
    REQUIRE(pins.size() == wc.pins.size());
    for (std::size_t k = 0; k < pins.size(); ++k) CHECK(pins[k]->names == std::vector<std::string>{wc.pins[k].name});

    const lib::Group& pc = *pins[0];
    CHECK(pc.attribute("direction") == "input");
    CHECK(pc.attribute("clock") == "true");
    CHECK(number_of(pc, "capacitance") == six(*wc.pins[0].capacitance));
    CHECK(pc.attributes.count("max_capacitance") == 0);
    CHECK(pc.attributes.count("function") == 0);
    const lib::Group& pc_power = group(pc, "internal_power");
    CHECK(pc_power.attributes.count("related_pin") == 0);
    check_table(library, pc_power, "rise_power", wc.pins[0].power[0].tables.at("rise_power"));
    check_table(library, pc_power, "fall_power", wc.pins[0].power[0].tables.at("fall_power"));
    CHECK(group(pc_power, "rise_power").names == std::vector<std::string>{"scalar"});
    CHECK(complex_attribute(group(pc_power, "rise_power"), "values") == std::vector<std::string>{"0.0312346"});

    CHECK(pins[1]->attributes.count("clock") == 0);

    const lib::Pin& wy = wc.pins[3];
    const lib::Group& y = *pins[3];
    CHECK(y.attribute("direction") == "output");
    CHECK(number_of(y, "max_capacitance") == six(*wy.max_capacitance));
    CHECK(y.attribute("function") == "IQ");
    CHECK(y.attribute("internal_node") == "IQ");
    CHECK(y.attributes.count("capacitance") == 0);
    const std::vector<const lib::Group*> timing = y.all("timing");
    REQUIRE(timing.size() == 2);
    for (std::size_t k = 0; k < 2; ++k) {
        const lib::Timing& wt = wy.timing[k];
        CHECK(timing[k]->attribute("related_pin") == wt.related_pin);
        CHECK(timing[k]->attribute("timing_type") == wt.timing_type);
        CHECK(timing[k]->attribute("timing_sense") == wt.timing_sense);
        CHECK(timing[k]->attributes.count("when") == (wt.when.empty() ? 0u : 1u));
        CHECK(timing[k]->groups.size() == wt.tables.size());
        for (const auto& [kind, table] : wt.tables) check_table(library, *timing[k], kind, table);
    }
    CHECK(timing[1]->attribute("when") == "A & !A_N");
    const lib::Table rise = lib::table_of(library, group(*timing[0], "cell_rise"));
    CHECK(rise.index_1.size() == 2);
    CHECK(rise.index_2.size() == 3);
    CHECK(rise.at(1, 2) == six(0.1 + 0.0111111111 * 5));
    CHECK(rise.at(0, 1) == six(0.1 + 0.0111111111));
    CHECK_THAT(liberty_error([&] { rise.at(2, 0); }), ContainsSubstring("out of"));
    CHECK_THAT(liberty_error([&] { rise.at(0, 3); }), ContainsSubstring("out of"));
    const lib::Group& y_power = group(y, "internal_power");
    CHECK(y_power.attribute("related_pin") == "PC");
    CHECK(y_power.attribute("when") == "A");
    check_table(library, y_power, "rise_power", wy.power[0].tables.at("rise_power"));
    check_table(library, y_power, "fall_power", wy.power[0].tables.at("fall_power"));

    CHECK(pins[4]->attribute("function") == "IQ'");
    CHECK(pins[4]->groups.empty());

    // the statetable, one row a line
    const lib::Group& st = group(cell, "statetable");
    CHECK(st.names == std::vector<std::string>{"PC A A_N", "IQ"});
    CHECK(text.find("table : \"R H L : - : H, \\\nR L H : - : L, \\\nR L L : - : X, \\\nR H H : - : X, \\\n~R - - : - : N\";\n") !=
          std::string::npos);
    std::vector<std::string> rows;
    std::string row;
    for (char c : st.attribute("table") + ",") {
        if (c != ',') {
            row += c;
            continue;
        }
        const std::size_t b = row.find_first_not_of(' ');
        const std::size_t e = row.find_last_not_of(' ');
        rows.push_back(row.substr(b, e - b + 1));
        row.clear();
    }
    CHECK(rows == wc.statetables.front().rows);

    // same input, same bytes; the file equals the stream
    CHECK(write_text(written) == text);
    CHECK(write_text(sample_library()) == text);
    const auto path = ed::test::scratch("liberty") / "lib" / "ed_test_typ.lib";
    std::filesystem::remove_all(path.parent_path());
    lib::write_library(path.string(), written);
    std::ifstream file(path, std::ios::binary);
    std::ostringstream from_file;
    from_file << file.rdbuf();
    CHECK(from_file.str() == text);
    CHECK(lib::read_file(path.string()).names == library.names);
}

TEST_CASE("numbers are written with six significant digits", "[liberty]") {
    std::cout << "liberty: number format\n";
    lib::Library library = sample_library();
    library.nom_voltage = 1.0 / 3.0;
    library.nom_temperature = -40;
    library.cells[0].area = 1234567.0;
    library.cells[0].leakage = -0.0;
    const std::string text = write_text(library);
    CHECK_THAT(text, ContainsSubstring("nom_voltage : 0.333333;"));
    CHECK_THAT(text, ContainsSubstring("nom_temperature : -40;"));
    CHECK_THAT(text, ContainsSubstring("area : 1.23457e+06;"));
    CHECK_THAT(text, ContainsSubstring("cell_leakage_power : 0;"));
    CHECK_THAT(text, ContainsSubstring("nom_process : 1;"));
}

TEST_CASE("header and notes cannot close their comments early", "[liberty]") {
    std::cout << "liberty: comments\n";
    lib::Library library = sample_library();
    library.header = {"a */ in the header"};
    library.cells[0].notes = {"a */ in the notes"};
    const std::string text = write_text(library);
    CHECK_THAT(text, StartsWith("/*\n a * / in the header\n*/\n"));
    CHECK_THAT(text, ContainsSubstring("     a * / in the notes\n"));
    CHECK(lib::read_text(text).find("cell", "ed_test_buf") != nullptr);
}

TEST_CASE("a non-finite number fails naming cell, pin and table", "[liberty]") {
    std::cout << "liberty: non-finite numbers\n";
    lib::Library library = sample_library();
    library.cells[0].pins[3].timing[0].tables["cell_rise"].values[4] = std::numeric_limits<double>::quiet_NaN();
    std::string msg = liberty_error([&] { write_text(library); });
    CHECK_THAT(msg, ContainsSubstring("cell ed_test_buf"));
    CHECK_THAT(msg, ContainsSubstring("pin Y"));
    CHECK_THAT(msg, ContainsSubstring("table cell_rise"));
    CHECK_THAT(msg, ContainsSubstring("nan"));

    library = sample_library();
    library.cells[0].pins[3].timing[1].tables["fall_transition"].index_2[0] = std::numeric_limits<double>::infinity();
    msg = liberty_error([&] { write_text(library); });
    CHECK_THAT(msg, ContainsSubstring("pin Y"));
    CHECK_THAT(msg, ContainsSubstring("table fall_transition"));
    CHECK_THAT(msg, ContainsSubstring("infinite"));

    library = sample_library();
    library.cells[0].pins[0].capacitance = -std::numeric_limits<double>::infinity();
    msg = liberty_error([&] { write_text(library); });
    CHECK_THAT(msg, ContainsSubstring("pin PC"));
    CHECK_THAT(msg, ContainsSubstring("capacitance"));

    // a failed write names the file and leaves none behind
    const auto path = ed::test::scratch("liberty") / "failed.lib";
    std::filesystem::remove(path);
    library.cells[0].area = std::numeric_limits<double>::quiet_NaN();
    CHECK_THAT(liberty_error([&] { lib::write_library(path.string(), library); }), StartsWith(path.string() + ": "));
    CHECK_FALSE(std::filesystem::exists(path));
}

TEST_CASE("a table that does not fit its template fails naming its place", "[liberty]") {
    std::cout << "liberty: tables that do not fit\n";
    lib::Library library = sample_library();
    library.cells[0].pins[3].timing[0].tables["cell_fall"].values.pop_back();
    std::string msg = liberty_error([&] { write_text(library); });
    CHECK_THAT(msg, ContainsSubstring("cell ed_test_buf, pin Y"));
    CHECK_THAT(msg, ContainsSubstring("table cell_fall"));
    CHECK_THAT(msg, ContainsSubstring("5 values"));

    library = sample_library();
    library.cells[0].pins[3].timing[0].tables["cell_fall"].values.push_back(1);
    msg = liberty_error([&] { write_text(library); });
    CHECK_THAT(msg, ContainsSubstring("table cell_fall"));
    CHECK_THAT(msg, ContainsSubstring("7 values"));

    library = sample_library();
    library.cells[0].pins[0].power[0].tables["rise_power"].values.push_back(1);
    CHECK_THAT(liberty_error([&] { write_text(library); }), ContainsSubstring("pin PC, internal_power, table rise_power"));

    library = sample_library();
    library.cells[0].pins[3].power[0].tables["fall_power"].template_name = "power_9x9";
    msg = liberty_error([&] { write_text(library); });
    CHECK_THAT(msg, ContainsSubstring("pin Y"));
    CHECK_THAT(msg, ContainsSubstring("table fall_power"));
    CHECK_THAT(msg, ContainsSubstring("power_9x9"));

    library = sample_library();
    lib::Table& wide = library.cells[0].pins[3].timing[1].tables["cell_fall"];
    wide.index_2.push_back(0.4);
    wide.values = std::vector<double>(8, 0.1);
    msg = liberty_error([&] { write_text(library); });
    CHECK_THAT(msg, ContainsSubstring("table cell_fall"));
    CHECK_THAT(msg, ContainsSubstring("2 by 4 differ from template delay_2x3's 2 by 3"));

    library = sample_library();
    library.cells[0].pins[3].timing[1].tables["cell_fall"].index_2.clear();
    CHECK_THAT(liberty_error([&] { write_text(library); }), ContainsSubstring("differ from template"));
}

TEST_CASE("the reader takes Liberty's syntax", "[liberty]") {
    std::cout << "liberty: reader syntax\n";
    const std::string text =
        "/* a comment\n"
        "   over two lines */\n"
        "library (syntax) { // a line comment\n"
        "  comment : \"a // in a string, a /* too\";\n"
        "  long : \"first \\\n"
        "second\";\n"
        "  bare : 1.5 ;\n"
        "  nosemi : word\n"
        "  bare_function : !(A & B) | C ;\n"
        "  capacitive_load_unit (1,pf);\n"
        "  lu_table_template (t) {\n"
        "    variable_1 : input_net_transition;\n"
        "    index_1 (\"0.1, 0.2, 0.3, 0.4\");\n"
        "  }\n"
        "  cell (c1)\n"
        "  {\n"
        "    t (t) {\n"
        "      values ( \\\n"
        "        \"1, 2\", \\\n"
        "        \"3, 4\" \\\n"
        "      );\n"
        "    }\n"
        "    pair (\"1, 2\", \"3, 4\");\n"
        "    pair (a, b);\n"
        "    empty ();\n"
        "  }\n"
        "}\n";
    const lib::Group g = lib::read_text(text, "syntax.lib");
    CHECK(g.line == 3);
    CHECK(g.file == "syntax.lib");
    CHECK(g.attribute("comment") == "a // in a string, a /* too");
    CHECK(g.attribute("long") == "first second");
    CHECK(g.attribute("bare") == "1.5");
    CHECK(g.attribute("nosemi") == "word");
    CHECK(g.attribute("bare_function") == "!(A & B) | C");
    CHECK(complex_attribute(g, "capacitive_load_unit") == std::vector<std::string>{"1", "pf"});
    const lib::Group& cell = group(g, "cell", "c1");
    CHECK(cell.line == 15);
    CHECK(group(cell, "t").line == 17);
    CHECK(complex_attribute(group(cell, "t"), "values") == std::vector<std::string>{"1, 2", "3, 4"});
    const auto pairs = cell.complex.equal_range("pair");
    REQUIRE(std::distance(pairs.first, pairs.second) == 2);
    CHECK(pairs.first->second == std::vector<std::string>{"1, 2", "3, 4"});
    CHECK(std::next(pairs.first)->second == std::vector<std::string>{"a", "b"});
    CHECK(complex_attribute(cell, "empty").empty());
    CHECK(g.find("cell", "c2") == nullptr);
    CHECK(g.find("cell") == &cell);
    CHECK(g.all("pin").empty());

    // a one-axis table takes the template's index and fits a values list split over strings
    const lib::Table t = lib::table_of(g, group(cell, "t"));
    CHECK(t.template_name == "t");
    CHECK(t.index_1 == std::vector<double>{0.1, 0.2, 0.3, 0.4});
    CHECK(t.index_2.empty());
    CHECK(t.values == std::vector<double>{1, 2, 3, 4});
    CHECK(t.at(2) == 3);
    CHECK_THAT(liberty_error([&] { lib::table_of(g, group(cell, "t")).at(1, 1); }), ContainsSubstring("out of"));
    CHECK(group(cell, "t").complex.count("values") == 1);

    // a missing attribute names the group's kind, first name and line
    const std::string msg = liberty_error([&] { cell.attribute("area"); });
    CHECK_THAT(msg, StartsWith("syntax.lib:15: "));
    CHECK_THAT(msg, ContainsSubstring("cell (c1)"));
    CHECK_THAT(msg, ContainsSubstring("area"));

    // text after the library group, and a group that is not a library
    CHECK_THAT(liberty_error([] { lib::read_text("library (a) {\n}\n}\n", "extra.lib"); }),
               ContainsSubstring("extra.lib:3: text after the library group"));
    CHECK_THAT(liberty_error([] { lib::read_text("cell (a) {\n}\n", "cell.lib"); }),
               ContainsSubstring("cell.lib:1: the top group is cell"));
    CHECK_THAT(liberty_error([] { lib::read_text("\n/* nothing */\n", "empty.lib"); }),
               ContainsSubstring("empty.lib:"));
    CHECK_THAT(liberty_error([] { lib::read_text("library (a) {\n/* open\n}\n", "comment.lib"); }),
               ContainsSubstring("comment.lib:2: comment is not closed"));
    CHECK_THAT(liberty_error([] { lib::read_text("library (a) {\n  x : 1);\n}\n", "paren.lib"); }),
               ContainsSubstring("paren.lib:2: cannot read attribute x: ')'"));
    CHECK_THAT(liberty_error([] { lib::read_text("library (a) {\n  x : !(A;\n}\n", "paren.lib"); }),
               ContainsSubstring("paren.lib:2: '(' in the value of x is not closed"));
    CHECK_THAT(liberty_error([] { lib::read_text("library (a) {\n  x : \"open;\n}\n", "string.lib"); }),
               ContainsSubstring("string.lib:2: quoted string is not closed"));
}

TEST_CASE("a garbled Liberty file fails naming file and line", "[liberty]") {
    std::cout << "liberty: garbled files\n";
    const std::string missing = liberty_case("does-not-exist.lib");
    std::string msg = liberty_error([&] { lib::read_file(missing); });
    CHECK_THAT(msg, StartsWith(missing + ": "));
    CHECK_THAT(msg, ContainsSubstring("no such file"));

    std::string path = liberty_case("unclosed_group.lib");
    msg = liberty_error([&] { lib::read_file(path); });
    CHECK_THAT(msg, StartsWith(path + ":2: "));
    CHECK_THAT(msg, ContainsSubstring("library (unclosed_group) is still open"));

    path = liberty_case("unclosed_paren.lib");
    msg = liberty_error([&] { lib::read_file(path); });
    CHECK_THAT(msg, StartsWith(path + ":4: "));
    CHECK_THAT(msg, ContainsSubstring("'(' of index_1 is not closed"));

    path = liberty_case("no_colon.lib");
    msg = liberty_error([&] { lib::read_file(path); });
    CHECK_THAT(msg, StartsWith(path + ":4: "));
    CHECK_THAT(msg, ContainsSubstring("area"));
    CHECK_THAT(msg, ContainsSubstring("neither ':' nor '('"));

    path = liberty_case("two_libraries.lib");
    msg = liberty_error([&] { lib::read_file(path); });
    CHECK_THAT(msg, StartsWith(path + ":5: "));
    CHECK_THAT(msg, ContainsSubstring("second top-level group library (second)"));

    // tables read back fail with the file and the line of the table group
    const auto table_in = [](const lib::Group& library) -> const lib::Group& {
        const lib::Group& timing = group(group(group(library, "cell"), "pin"), "timing");
        return group(timing, "cell_rise");
    };
    path = liberty_case("short_table.lib");
    lib::Group library = lib::read_file(path);
    msg = liberty_error([&] { lib::table_of(library, table_in(library)); });
    CHECK_THAT(msg, StartsWith(path + ":13: "));
    CHECK_THAT(msg, ContainsSubstring("has 3 values where its index sizes 2 by 2 need 4"));

    path = liberty_case("bad_number.lib");
    library = lib::read_file(path);
    msg = liberty_error([&] { lib::table_of(library, table_in(library)); });
    CHECK_THAT(msg, StartsWith(path + ":11: "));
    CHECK_THAT(msg, ContainsSubstring("\"0.1x\""));
    CHECK_THAT(msg, ContainsSubstring("not a number"));

    path = liberty_case("missing_template.lib");
    library = lib::read_file(path);
    msg = liberty_error([&] { lib::table_of(library, table_in(library)); });
    CHECK_THAT(msg, StartsWith(path + ":11: "));
    CHECK_THAT(msg, ContainsSubstring("template \"t3\" is not in library (missing_template)"));
}

TEST_CASE("the kit's Liberty file reads", "[liberty]") {
    const std::string path =
        ed::default_pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
    std::cout << "liberty: " << path << "\n";
    const lib::Group library = lib::read_file(path);
    CHECK(library.names == std::vector<std::string>{"sg13g2_stdcell_typ_1p20V_25C"});
    CHECK(library.attribute("time_unit") == "1ns");
    const lib::Group& cell = group(library, "cell", "sg13g2_dlhq_1");
    const lib::Group& q = group(cell, "pin", "Q");
    const lib::Group* gate = nullptr;
    for (const lib::Group* t : q.all("timing"))
        if (t->attribute("related_pin") == "GATE" && t->attribute("timing_type") == "rising_edge") gate = t;
    REQUIRE(gate);
    const lib::Table rise = lib::table_of(library, group(*gate, "cell_rise"));
    CHECK(rise.template_name == "TIMING_DELAY_7x7ds1");
    CHECK(rise.index_1.size() == 7);
    CHECK(rise.index_2.size() == 7);
    CHECK(rise.values.size() == 49);
    CHECK(rise.at(0, 0) == 0.150504);
    CHECK(rise.index_1[0] == 0.0186);
    CHECK(rise.at(6, 6) == 1.24842);
}
