// Unit tests of the characteriser's settings and rules
#include "char/characterise.hpp"
#include "char/config.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/liberty.hpp"
#include "scratch.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

const std::string kSource = ED_SOURCE_DIR;

std::string char_case(const std::string& name) { return kSource + "/tests/cases/char/" + name; }

// The message of the CharError that f throws
std::string char_error(const std::function<void()>& f) {
    try {
        f();
    } catch (const ed::CharError& e) {
        return e.what();
    }
    FAIL("no CharError thrown");
    return {};
}

ed::Vector vector(int pc, int a, int a_n, bool judged = true) { return {{{"PC", pc}, {"A", a}, {"A_N", a_n}}, judged}; }

ed::OutputLevels levels(int y, int y_n) { return {{"Y", y}, {"Y_N", y_n}}; }

const ed::liberty::Thresholds kThresholds{70, 70, 70, 70, 55, 55, 85, 85};

}  // namespace

TEST_CASE("levels are arithmetic on vdd", "[char]") {
    std::cout << "char: arithmetic of levels" << std::endl;
    CHECK_THAT(ed::volts_of("0.45 * vdd", 1.2), WithinAbs(0.54, 1e-12));
    CHECK_THAT(ed::volts_of("vdd - 0.06", 1.08), WithinAbs(1.02, 1e-12));
    CHECK_THAT(ed::volts_of("(1 + 2) * vdd / 2", 1.0), WithinAbs(1.5, 1e-12));
    CHECK_THAT(ed::volts_of("0.5", 1.2), WithinAbs(0.5, 1e-12));
    CHECK_THROWS_AS(ed::volts_of("vdd *", 1.2), ed::CharError);
    CHECK_THROWS_AS(ed::volts_of("0.5 * vss", 1.2), ed::CharError);
    CHECK_THROWS_AS(ed::volts_of("vdd / 0", 1.2), ed::CharError);
}

TEST_CASE("vectors are read as sign-off reads them", "[char]") {
    std::cout << "char: vector rows" << std::endl;
    const auto vectors = ed::parse_vectors({"? A_N=1", "PC=1, A=0", "A_N=0"}, {"PC", "A", "A_N"}, "case");
    REQUIRE(vectors.size() == 3);
    CHECK_FALSE(vectors[0].judged);
    CHECK(vectors[0].levels.at("A_N") == 1);
    CHECK(vectors[0].levels.at("PC") == 0);
    CHECK(vectors[1].judged);
    CHECK(vectors[1].levels.at("PC") == 1);
    CHECK(vectors[1].levels.at("A_N") == 1);
    CHECK(vectors[2].levels.at("A_N") == 0);
    CHECK_THAT(char_error([] { ed::parse_vectors({"B=1", "A=1"}, {"A"}, "case"); }), ContainsSubstring("B=1"));
    CHECK_THAT(char_error([] { ed::parse_vectors({"A=2", "A=1"}, {"A"}, "case"); }), ContainsSubstring("A=2"));
    CHECK_THAT(char_error([] { ed::parse_vectors({"A=1"}, {"A"}, "case"); }), ContainsSubstring("two rows"));
}

TEST_CASE("the template's thresholds and grids read, and bad ones fail", "[char]") {
    std::cout << "char: [liberty] of the template" << std::endl;
    const ed::LibertySetup setup = ed::read_liberty_setup(kSource + "/cells/template.toml");
    CHECK(setup.thresholds.slew_lower_rise < setup.thresholds.input_rise);
    CHECK(setup.thresholds.input_rise < setup.thresholds.slew_upper_fall);
    CHECK(setup.slews.size() <= 5);
    CHECK(setup.loads.size() <= 5);
    CHECK_THAT(char_error([] { ed::read_liberty_setup(char_case("thresholds_out_of_order.toml")); }), ContainsSubstring("thresholds must rise"));
    CHECK_THAT(char_error([] { ed::read_liberty_setup(char_case("margin_too_wide.toml")); }), ContainsSubstring("margin_pct"));
    CHECK_THAT(char_error([] { ed::read_liberty_setup(char_case("slews_not_rising.toml")); }), ContainsSubstring("does not rise"));
    CHECK_THAT(char_error([] { ed::read_liberty_setup(char_case("no_liberty.toml")); }), ContainsSubstring("[liberty]"));
    CHECK_THAT(char_error([] { ed::read_liberty_setup(char_case("garbled.toml")); }), ContainsSubstring("garbled.toml:"));
    CHECK_THAT(char_error([] { ed::read_liberty_setup(char_case("none.toml")); }), ContainsSubstring("no such file"));
}

TEST_CASE("the sign-off levels sit at the thresholds less and plus the margin", "[char]") {
    std::cout << "char: levels of signoff/ed.toml against the template" << std::endl;
    const ed::LibertySetup setup = ed::read_liberty_setup(kSource + "/cells/template.toml");
    const ed::SignoffSetup signoff = ed::read_signoff_setup(kSource + "/signoff/ed.toml");
    REQUIRE(signoff.corners.size() == 2);
    for (const auto& [name, cell] : signoff.cells) {
        INFO(name);

        // Check that a bench standing in for the logic has a deck, and that its cell has no vectors
        if (!cell.bench.empty()) {
            CHECK(signoff.benches.count(cell.bench) == 1);
            CHECK(cell.step_ns == 0);
            CHECK(cell.rows.empty());
            continue;
        }
        CHECK(cell.step_ns > 0);
        CHECK_FALSE(cell.rows.empty());
        for (const auto& [pin, pair] : cell.levels)
            for (const ed::spice::Corner& corner : signoff.corners) {
                INFO(pin << " at " << corner.name);
                const double vdd = corner.vdd;
                CHECK_THAT(ed::volts_of(pair.first, vdd), WithinAbs((setup.thresholds.slew_lower_fall / 100 - setup.margin) * vdd, 1e-9));
                CHECK_THAT(ed::volts_of(pair.second, vdd), WithinAbs((setup.thresholds.slew_upper_rise / 100 + setup.margin) * vdd, 1e-9));
            }
    }
    CHECK_THAT(char_error([] { ed::read_signoff_setup(char_case("none.toml")); }), ContainsSubstring("no such file"));

    // Name the line of a cell's vectors, which ed-char quotes for a garbled row
    const std::string& place = signoff.cells.at("ed_ecrl_buf_x1").place;
    INFO(place);
    CHECK(place.rfind(kSource + "/signoff/ed.toml:", 0) == 0);
    CHECK(place.substr(place.rfind(':')) != ":0");
}

TEST_CASE("a cell's model reads, and one naming a missing pin fails", "[char]") {
    std::cout << "char: [model] of a cell source" << std::endl;
    const ed::CellModel model = ed::read_cell_model(kSource + "/cells/ed_ecrl_buf_x1.toml");
    CHECK(model.name == "ed_ecrl_buf_x1");
    CHECK_THAT(model.area, WithinAbs(18.144, 1e-9));
    CHECK(model.clocks == std::vector<std::string>{"PC"});
    CHECK(model.supplies == std::vector<std::string>{"VDD", "VSS"});
    CHECK(model.arcs.size() == 4);
    CHECK(model.constraints.size() == 4);
    CHECK(model.functions.at("Y") == "IQ & PC");
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("unknown_arc_pin.toml")); }),
               ContainsSubstring("unknown_arc_pin.toml:20: an arc names an unknown pin Z"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("no_statetable.toml")); }), ContainsSubstring("no statetable"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("unknown_constraint_type.toml")); }),
               ContainsSubstring("unknown_constraint_type.toml:20: unknown constraint type hold_sideways"));

    // Read a hold against the fall of the clock
    const ed::CellModel entry = ed::read_cell_model(kSource + "/cells/ed_cmos2ecrl.toml");
    REQUIRE(entry.constraints.size() == 4);
    CHECK(entry.constraints[2].type == "hold_falling");
    CHECK(entry.constraints[2].rising);
    CHECK_FALSE(entry.constraints[3].rising);
}

namespace {

// The error of reading tests/cases/errors/function_typo.toml with its typo mended and one more line
// changed, written to a scratch file with the template's path made whole; empty when it reads
std::string stage_error(const std::string& from, const std::string& to) {
    std::ifstream in(kSource + "/tests/cases/errors/function_typo.toml");
    std::stringstream whole;
    whole << in.rdbuf();
    std::string text = whole.str();
    const auto change = [&](const std::string& old_text, const std::string& new_text) {
        const std::size_t at = text.find(old_text);
        REQUIRE(at != std::string::npos);
        text.replace(at, old_text.size(), new_text);
    };
    change("../../../cells/template.toml", kSource + "/cells/template.toml");
    change("\"!IQ & PCC\"", "\"!IQ & PC\"");
    if (!from.empty()) change(from, to);
    const std::filesystem::path path = ed::test::scratch("char") / "stage.toml";
    std::ofstream(path) << text;
    try {
        ed::read_cell_model(path.string());
    } catch (const ed::CharError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

TEST_CASE("a typo in a cell's logic fails at its line as the source is read", "[char]") {
    std::cout << "char: typos in statetables, functions and leakage states" << std::endl;
    const std::string cases = kSource + "/tests/cases/errors/";
    CHECK_THAT(char_error([&] { ed::read_cell_model(cases + "statetable_typo.toml"); }),
               ContainsSubstring("statetable_typo.toml:24: statetable row \"R H Q : - : X\": unknown input entry \"Q\""));
    CHECK_THAT(char_error([&] { ed::read_cell_model(cases + "function_typo.toml"); }),
               ContainsSubstring("function_typo.toml:26: function Y_N: expression \"!IQ & PCC\": PCC is no input pin nor statetable node"));
    CHECK_THAT(char_error([&] { ed::read_cell_model(cases + "missing_template.toml"); }),
               ContainsSubstring("missing_template.toml:5: no such template"));

    // Change one line at a time of a stage that reads
    CHECK(stage_error("", "") == "");
    const std::vector<std::pair<std::vector<std::string>, std::string>> typos{
        {{"\"PC A A_N\"", "\"PC A A_M\""}, "stage.toml:21: statetable inputs \"PC A A_M\": A_M is no input pin"},
        {{"\"PC A A_N\"", "\"PC A Y\""}, "stage.toml:21: statetable inputs \"PC A Y\": Y is no input pin"},
        {{"\"IQ\"", "\"Y\""}, "stage.toml:21: statetable nodes \"Y\": Y is a pin"},
        {{"\"R L H : - : L\"", "\"R L H : L\""}, "stage.toml:23: statetable row \"R L H : L\": needs inputs, nodes and next levels"},
        {{"\"R L H : - : L\"", "\"R L : - : L\""}, "stage.toml:23: statetable row \"R L : - : L\": has 2 : 1 : 1 entries"},
        {{"Y = \"IQ & PC\"", "Y = \"IQ & & PC\""}, "stage.toml:26: function Y: expression \"IQ & & PC\": an operand is missing"},
        {{"Y_N = \"!IQ & PC\"", "Y_N = \"!Y & PC\""}, "stage.toml:26: function Y_N: expression \"!Y & PC\": Y is no input pin"},
        {{"Y = \"IQ & PC\", ", ""}, "stage.toml:26: no function gives the output Y"},
        {{"Y = \"IQ & PC\"", "A = \"IQ & PC\""}, "stage.toml:26: a function gives the input pin A"},
        {{"!A_N & ", ""}, "stage.toml:27: the leakage state '!PC & !A & !Y & !Y_N' does not set A_N"},
        {{"!A_N", "!A_M"}, "stage.toml:27: the leakage state '!PC & !A & !A_M & !Y & !Y_N' names A_M, which is no pin"},
        {{"!A_N", "!A"}, "stage.toml:27: the leakage state '!PC & !A & !A & !Y & !Y_N' sets A twice"},
    };
    for (const auto& [change, message] : typos) {
        INFO(change[0] << " made " << change[1]);
        CHECK_THAT(stage_error(change[0], change[1]), ContainsSubstring(message));
    }
}

TEST_CASE("start states are the first judged showing of each change", "[char]") {
    std::cout << "char: start states" << std::endl;
    const std::vector<ed::Vector> vectors = {vector(0, 1, 0, false), vector(1, 1, 0), vector(0, 1, 0), vector(1, 1, 0),
                                             vector(0, 1, 0), vector(1, 1, 0)};
    const std::vector<ed::OutputLevels> circuit = {levels(0, 0), levels(1, 0), levels(0, 0), levels(1, 0), levels(0, 0), levels(-1, 0)};

    // Skip the step after an unjudged one, and keep the first of two equal changes
    const auto states = ed::start_states(vectors, circuit, std::vector<bool>(6, true));
    REQUIRE(states.size() == 2);
    CHECK(states[0].step == 2);
    CHECK(states[0].moved == std::vector<std::string>{"PC"});
    CHECK(states[1].step == 3);

    // Skip a step after one that the model does not know, so that the second showing counts
    std::vector<bool> known(6, true);
    known[1] = false;
    const auto later = ed::start_states(vectors, circuit, known);
    REQUIRE(later.size() == 2);
    CHECK(later[0].step == 3);
    CHECK(later[1].step == 4);
    CHECK_THROWS_AS(ed::start_states(vectors, circuit, std::vector<bool>(5, true)), ed::CharError);
}

TEST_CASE("a start state shows an arc by its related pin and output edge", "[char]") {
    std::cout << "char: arcs shown by a change" << std::endl;
    const std::vector<ed::Vector> vectors = {vector(0, 1, 0), vector(1, 1, 0), vector(0, 0, 0)};
    const ed::StartState rise{1, {"PC"}, levels(0, 0), levels(1, 0)};
    const ed::StartState fall{2, {"PC", "A"}, levels(1, 0), levels(0, 0)};
    const ed::ArcSpec clocked{"Y", "PC", "rising_edge", "non_unate", true};
    const ed::ArcSpec follows{"Y", "PC", "combinational", "positive_unate", false};
    const ed::ArcSpec inverted{"Y", "PC", "combinational", "negative_unate", false};
    CHECK(ed::shows(rise, clocked, vectors));
    CHECK_FALSE(ed::shows(rise, follows, vectors));
    CHECK(ed::shows(fall, follows, vectors));
    CHECK_FALSE(ed::shows(fall, inverted, vectors));
    CHECK_FALSE(ed::shows(fall, clocked, vectors));
    CHECK_FALSE(ed::shows(rise, {"Y_N", "PC", "rising_edge", "non_unate", true}, vectors));
}

TEST_CASE("the model knows its outputs except after equal rails at the rising edge", "[char]") {
    std::cout << "char: model of ed_ecrl_buf_x1 over its vectors" << std::endl;
    const ed::CellModel model = ed::read_cell_model(kSource + "/cells/ed_ecrl_buf_x1.toml");
    const std::vector<ed::Vector> vectors = {vector(0, 0, 0), vector(1, 0, 0), vector(0, 0, 0), vector(0, 1, 0),
                                             vector(1, 1, 0), vector(1, 0, 0), vector(0, 0, 0), vector(1, 0, 0)};
    const auto known = ed::model_known(model, vectors);
    CHECK(known == std::vector<bool>{true, false, true, true, true, true, true, false});
}

TEST_CASE("an edge must clear each threshold by the margin", "[char]") {
    std::cout << "char: threshold margins" << std::endl;
    const double vdd = 1.2, margin = 0.1;

    // Clear every end by a hair
    CHECK(ed::margin_miss(0.539, 1.141, true, kThresholds, margin, vdd).empty());
    CHECK(ed::margin_miss(1.141, 0.539, false, kThresholds, margin, vdd).empty());

    // Miss each end just past the margin
    CHECK_THAT(ed::margin_miss(0.541, 1.2, true, kThresholds, margin, vdd), ContainsSubstring("starts at 0.541"));
    CHECK_THAT(ed::margin_miss(0.0, 1.139, true, kThresholds, margin, vdd), ContainsSubstring("ends at 1.139"));
    CHECK_THAT(ed::margin_miss(1.139, 0.0, false, kThresholds, margin, vdd), ContainsSubstring("starts at 1.139"));
    CHECK_THAT(ed::margin_miss(1.2, 0.541, false, kThresholds, margin, vdd), ContainsSubstring("ends at 0.541"));
}

TEST_CASE("the greatest value is found in either order", "[char]") {
    std::cout << "char: greatest of unequal values" << std::endl;
    CHECK(ed::greatest({0.2, 0.7}) == 1);
    CHECK(ed::greatest({0.7, 0.2}) == 0);
    CHECK(ed::greatest({-0.3, -0.1, -0.2}) == 1);
    CHECK(ed::greatest({0.5, 0.5}) == 0);
    CHECK_THROWS_AS(ed::greatest({}), ed::CharError);
}

TEST_CASE("subcircuit ports follow continuation lines", "[char]") {
    std::cout << "char: ports of an extracted netlist" << std::endl;
    const auto ports = ed::subcircuit_ports(char_case("ports.spice"), "ed_case");
    CHECK(ports == std::vector<std::string>{"A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"});
    CHECK_THAT(char_error([] { ed::subcircuit_ports(char_case("ports.spice"), "ed_other"); }), ContainsSubstring("no .subckt ed_other"));
    CHECK_THAT(char_error([] { ed::subcircuit_ports(char_case("none.spice"), "ed_case"); }), ContainsSubstring("cannot open"));
}

TEST_CASE("a switch's model reads its held states, and a garbled one fails", "[char]") {
    std::cout << "char: [model] of a switch" << std::endl;
    const ed::CellModel model = ed::read_cell_model(char_case("switch.toml"));
    CHECK(model.is_switch());
    CHECK(model.statetables.empty());
    CHECK(model.functions.empty());
    CHECK(model.arcs.empty());
    CHECK(model.leakage == std::vector<std::string>{"!EN & !IN & !OUT", "EN & IN & OUT", "!EN & IN & !OUT"});

    // Keep the pins' order, and read each state as the levels of the other pins
    REQUIRE(model.capacitance.size() == 3);
    CHECK(model.capacitance[0].pin == "IN");
    CHECK(model.capacitance[0].held == "!EN & !OUT");
    CHECK(model.capacitance[0].levels == std::map<std::string, int>{{"EN", 0}, {"OUT", 0}});
    CHECK(model.capacitance[1].pin == "OUT");
    CHECK(model.capacitance[1].levels == std::map<std::string, int>{{"EN", 0}, {"IN", 1}});
    CHECK(model.capacitance[2].pin == "EN");
    CHECK_FALSE(ed::read_cell_model(kSource + "/cells/ed_ecrl_buf_x1.toml").is_switch());

    // Read the library's own switch, a clock gate
    const ed::CellModel slice = ed::read_cell_model(kSource + "/cells/ed_pcg_tg.toml");
    CHECK(slice.is_switch());
    CHECK(slice.is_gate());
    CHECK(slice.capacitance.size() == slice.pins.size());
    CHECK_FALSE(model.is_gate());

    // Fail on a stray pin, an unset pin, a missing state, a state of the pin itself, and an arc
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("switch_stray_pin.toml")); }),
               ContainsSubstring("the capacitance state of EN names OUTPUT, which is no signal pin"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("switch_unset_pin.toml")); }),
               ContainsSubstring("the capacitance state of IN does not set OUT"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("switch_no_state.toml")); }),
               ContainsSubstring("capacitance gives no state for OUT"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("switch_self.toml")); }),
               ContainsSubstring("the capacitance state of EN sets EN itself"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("switch_with_arcs.toml")); }),
               ContainsSubstring("a switch with arcs needs functions, of its inputs alone"));
}

TEST_CASE("a clock gate's model reads its function, arcs and load index, and a garbled one fails", "[char]") {
    std::cout << "char: [model] of a clock gate" << std::endl;
    const ed::CellModel model = ed::read_cell_model(char_case("gate.toml"));
    CHECK(model.is_gate());
    CHECK(model.functions == std::map<std::string, std::string>{{"OUT", "IN & EN"}});
    REQUIRE(model.arcs.size() == 4);
    CHECK(model.arcs[2].related == "EN");
    CHECK(model.arcs[2].rising);
    CHECK_FALSE(model.arcs[3].rising);
    CHECK(model.loads == std::vector<double>{0.005, 0.02, 0.05, 0.1, 0.2});
    CHECK_THAT(model.settle, WithinAbs(10e-9, 1e-15));
    CHECK_THAT(model.nominal_load, WithinAbs(0.05, 1e-12));

    // Fail on an edge arc, an arc that does not run from an input, no settle time and a nominal load past the index
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("gate_edge_arc.toml")); }),
               ContainsSubstring("a switch's arcs are combinational, not rising_edge"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("gate_side_input.toml")); }),
               ContainsSubstring("the arc from OUT to OUT does not run from an input to an output"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("gate_no_settle.toml")); }), ContainsSubstring("missing key 'settle_ns'"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("gate_nominal_outside.toml")); }),
               ContainsSubstring("nominal_load_pf lies outside the switch's loads_pf"));
}

TEST_CASE("the levels that let an arc through are found for either input, and none for a sense the function lacks", "[char]") {
    std::cout << "char: side levels of a clock gate's arcs" << std::endl;
    const ed::CellModel model = ed::read_cell_model(char_case("gate.toml"));
    const std::vector<std::string> inputs{"IN", "EN"};
    const auto from_in = ed::sensitising(model, model.arcs[0], inputs);
    REQUIRE(from_in.size() == 1);
    CHECK(from_in[0].levels == std::map<std::string, int>{{"EN", 1}, {"IN", 0}});
    const auto from_en = ed::sensitising(model, model.arcs[3], inputs);
    REQUIRE(from_en.size() == 1);
    CHECK(from_en[0].levels == std::map<std::string, int>{{"EN", 0}, {"IN", 1}});

    // An or gives the falling arc from IN only with EN low, and an and lowers nothing as EN rises
    ed::CellModel either = model;
    either.functions["OUT"] = "IN | EN";
    const auto from_in_or = ed::sensitising(either, model.arcs[1], inputs);
    REQUIRE(from_in_or.size() == 1);
    CHECK(from_in_or[0].levels.at("EN") == 0);
    const ed::CellModel lowering = ed::read_cell_model(char_case("gate_no_sense.toml"));
    CHECK(ed::sensitising(lowering, lowering.arcs[3], inputs).empty());
}

namespace {

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

// A job at the typical corner on the netlist of tests/cases/char, with no [[cell]] entry
ed::CharJob switch_job(const ed::CellModel& model, const std::string& label) {
    const ed::LibertySetup setup = ed::read_liberty_setup(kSource + "/cells/template.toml");
    const std::filesystem::path work = ed::test::scratch("char") / label;
    std::filesystem::remove_all(work);
    ed::SignoffCell absent;
    absent.name = model.name;
    return {model, absent, setup, {"typ_1p20V_25C", "tt", 1.2, 25}, char_case("switch.spice"), pdk_root(), work.string(), 2,
            [](const std::string& text) { std::cout << "char: " << text << std::endl; }};
}

}  // namespace

TEST_CASE("a switch is characterised by held ramps and leakage, and written with no arc", "[char]") {
    std::cout << "char: switch of capacitors and resistors in ngspice" << std::endl;
    const ed::CellModel model = ed::read_cell_model(char_case("switch.toml"));
    std::vector<std::string> report;
    const ed::liberty::Cell cell = ed::characterise(switch_job(model, "switch"), report);

    // Compare each pin with its capacitors, and each state with its resistors
    const std::map<std::string, std::pair<std::string, double>> expected{
        {"IN", {"input", 0.0045}}, {"OUT", {"output", 0.005}}, {"EN", {"input", 0.0025}}};
    REQUIRE(cell.pins.size() == 3);
    for (const ed::liberty::Pin& pin : cell.pins) {
        INFO(pin.name);
        REQUIRE(expected.count(pin.name));
        const auto& [direction, picofarads] = expected.at(pin.name);
        CHECK(pin.direction == direction);
        REQUIRE(pin.capacitance);
        CHECK_THAT(*pin.capacitance, WithinAbs(picofarads, 0.001 * picofarads));
        CHECK(pin.function.empty());
        CHECK(pin.state_function.empty());
        CHECK_FALSE(pin.max_capacitance);
        CHECK_FALSE(pin.clock);
        CHECK(pin.timing.empty());
        CHECK(pin.power.empty());
    }
    // The last state holds OUT low against IN, which would pull a floating OUT high
    REQUIRE(cell.leakage_states.size() == 3);
    CHECK(cell.leakage_states[0].when == "!EN & !IN & !OUT");
    CHECK_THAT(cell.leakage_states[0].value, WithinAbs(1200, 1.2));
    CHECK_THAT(cell.leakage_states[1].value, WithinAbs(1800, 1.8));
    CHECK_THAT(cell.leakage_states[2].value, WithinAbs(3240, 3.2));
    REQUIRE(cell.leakage);
    CHECK_THAT(*cell.leakage, WithinAbs(2080, 2.1));
    CHECK(cell.statetables.empty());

    // Write the cell, and read back pins with a direction and a capacitance and nothing more
    ed::liberty::Library library;
    library.name = "ed_case";
    library.cells.push_back(cell);
    std::ostringstream written;
    ed::liberty::write_library(written, library);
    const std::string text = written.str();
    std::cout << "char: the written cell\n" << text.substr(text.find("  cell (")) << std::flush;
    for (const char* absent : {"function", "timing", "clock", "max_capacitance", "internal_power", "statetable"}) {
        INFO(absent);
        CHECK(text.find(absent) == std::string::npos);
    }
    const ed::liberty::Group read = ed::liberty::read_text(text, "switch.lib");
    const ed::liberty::Group* read_cell = read.find("cell", "ed_case_switch");
    REQUIRE(read_cell);
    CHECK(read_cell->all("leakage_power").size() == 3);
    CHECK_THAT(std::stod(read_cell->attribute("cell_leakage_power")), WithinAbs(2080, 2.1));
    for (const ed::liberty::Group* pin : read_cell->all("pin")) {
        const auto& [direction, picofarads] = expected.at(pin->names.front());
        INFO(pin->names.front());
        CHECK(pin->attributes.size() == 2);
        CHECK(pin->attribute("direction") == direction);
        CHECK_THAT(std::stod(pin->attribute("capacitance")), WithinAbs(picofarads, 0.001 * picofarads));
        CHECK(pin->groups.empty());
    }
}

namespace {

// The time at which a ramp of length ramp from 0 to vdd, passed through a resistor into a
// capacitor with time constant tau, brings the capacitor to share of vdd
double rc_crossing(double ramp, double tau, double share) {
    const auto volts = [&](double t) {
        if (t <= ramp) return (t - tau * (1 - std::exp(-t / tau))) / ramp;
        const double at_end = (ramp - tau * (1 - std::exp(-ramp / tau))) / ramp;
        return 1 - (1 - at_end) * std::exp(-(t - ramp) / tau);
    };
    double low = 0, high = ramp + 50 * tau;
    for (int round = 0; round < 200; ++round) {
        const double middle = (low + high) / 2;
        (volts(middle) < share ? low : high) = middle;
    }
    return low;
}

// A job at the typical corner on the clock gate of tests/cases/char
ed::CharJob gate_job(const ed::CellModel& model, const std::string& label) {
    ed::CharJob job = switch_job(model, label);
    job.netlist = char_case("gate.spice");
    return job;
}

}  // namespace

TEST_CASE("a clock gate is characterised against the closed form of its switches and written with its function", "[char]") {
    std::cout << "char: clock gate of ideal switches in ngspice" << std::endl;
    const ed::CellModel model = ed::read_cell_model(char_case("gate.toml"));
    std::vector<std::string> report;
    const ed::liberty::Cell cell = ed::characterise(gate_job(model, "gate"), report);

    // Compare each pin with its capacitors; OUT's clamp conducts while it is measured
    const std::map<std::string, double> picofarads{{"IN", 0.003}, {"OUT", 0.01}, {"EN", 0.002}};
    REQUIRE(cell.pins.size() == 3);
    const ed::liberty::Pin* out = nullptr;
    for (const ed::liberty::Pin& pin : cell.pins) {
        INFO(pin.name);
        REQUIRE(pin.capacitance);
        CHECK_THAT(*pin.capacitance, WithinAbs(picofarads.at(pin.name), 0.005 * picofarads.at(pin.name)));
        CHECK_FALSE(pin.clock);
        if (pin.name == "OUT") out = &pin;
    }
    REQUIRE(out);
    CHECK(out->function == "IN & EN");
    CHECK(out->state_function.empty());
    REQUIRE(out->max_capacitance);
    CHECK_THAT(*out->max_capacitance, WithinAbs(0.2, 1e-12));

    // Find one timing group a related pin, each with both edges
    REQUIRE(out->timing.size() == 2);
    CHECK(out->timing[0].related_pin == "IN");
    CHECK(out->timing[1].related_pin == "EN");
    for (const ed::liberty::Timing& timing : out->timing) {
        INFO(timing.related_pin);
        CHECK(timing.timing_type == "combinational");
        CHECK(timing.timing_sense == "positive_unate");
        for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            INFO(table);
            REQUIRE(timing.tables.count(table));
            CHECK(timing.tables.at(table).index_2 == model.loads);
        }
    }
    REQUIRE(out->power.size() == 2);

    // IN rising at a slew of 0.45 ns, 1.5 ns from 0 to vdd between 55% and 85%, into 10 fF and a load of 20 fF
    const double ramp = 0.45e-9 / 0.3;
    const double tau = 1e3 * 30e-15;
    const double delay = rc_crossing(ramp, tau, 0.7) - 0.7 * ramp;
    std::cout << "char: IN to OUT rise " << out->timing[0].tables.at("cell_rise").at(2, 1) * 1e3 << " ps against " << delay * 1e12
              << " ps by the closed form" << std::endl;
    CHECK_THAT(out->timing[0].tables.at("cell_rise").at(2, 1) * 1e-9, WithinAbs(delay, 0.01 * delay));
    const double slew = rc_crossing(ramp, tau, 0.85) - rc_crossing(ramp, tau, 0.55);
    CHECK_THAT(out->timing[0].tables.at("rise_transition").at(2, 1) * 1e-9, WithinAbs(slew, 0.01 * slew));

    // EN rising at the same slew closes s_pass at vdd/2, after which OUT charges from IN alone
    const double closed = 0.5 * ramp;
    const double en_delay = closed + tau * std::log(1 / 0.3) - 0.7 * ramp;
    std::cout << "char: EN to OUT rise " << out->timing[1].tables.at("cell_rise").at(2, 1) * 1e3 << " ps against " << en_delay * 1e12
              << " ps by the closed form" << std::endl;
    CHECK_THAT(out->timing[1].tables.at("cell_rise").at(2, 1) * 1e-9, WithinAbs(en_delay, 0.01 * std::fabs(en_delay) + 1e-12));

    // Leakage of r_leak in each state, with IN's source adding nothing of note
    REQUIRE(cell.leakage_states.size() == 2);
    CHECK_THAT(cell.leakage_states[0].value, WithinAbs(1200, 1.2));
    CHECK_THAT(cell.leakage_states[1].value, WithinAbs(1200, 1.2));

    // Write and read back the function and both timing groups
    ed::liberty::Library library;
    library.name = "ed_case";
    library.templates = {{"ed_delay", false, "input_net_transition", "total_output_net_capacitance", {0.03, 0.15, 0.45, 0.9, 1.5}, model.loads},
                         {"ed_energy", true, "input_transition_time", "total_output_net_capacitance", {0.03, 0.15, 0.45, 0.9, 1.5}, model.loads}};
    library.cells.push_back(cell);
    std::ostringstream written;
    ed::liberty::write_library(written, library);
    const ed::liberty::Group read = ed::liberty::read_text(written.str(), "gate.lib");
    const ed::liberty::Group* read_cell = read.find("cell", "ed_case_gate");
    REQUIRE(read_cell);
    const ed::liberty::Group* read_out = read_cell->find("pin", "OUT");
    REQUIRE(read_out);
    CHECK(read_out->attribute("function") == "IN & EN");
    CHECK(read_out->all("timing").size() == 2);
}

TEST_CASE("a clock gate's arc that its function cannot show fails before a timing run", "[char]") {
    std::cout << "char: clock gate with an arc of the wrong sense" << std::endl;
    const ed::CellModel model = ed::read_cell_model(char_case("gate_no_sense.toml"));
    std::vector<std::string> report;
    CHECK_THAT(char_error([&] { ed::characterise(gate_job(model, "gate-no-sense"), report); }),
               ContainsSubstring("no levels of the other inputs let EN move OUT as negative_unate"));
}

TEST_CASE("a switch pin that draws no charge or an unset output fails, and a cell with logic still needs its step", "[char]") {
    std::cout << "char: switch with an open pin or an unset output, and a stage without step_ns" << std::endl;
    ed::CellModel open = ed::read_cell_model(char_case("switch.toml"));
    open.name = "ed_case_switch_open";
    std::vector<std::string> report;
    CHECK_THAT(char_error([&] { ed::characterise(switch_job(open, "switch-open"), report); }),
               ContainsSubstring("the ramp on EN draws no charge from its source"));

    // A leakage state of a switch must set its output, which it holds
    ed::CellModel unset = ed::read_cell_model(char_case("switch.toml"));
    unset.leakage = {"!EN & !IN"};
    CHECK_THAT(char_error([&] { ed::characterise(switch_job(unset, "switch-unset"), report); }),
               ContainsSubstring("the leakage state '!EN & !IN' does not set OUT"));

    // A stage without its [[cell]] entry stops before any run
    const ed::CellModel stage = ed::read_cell_model(kSource + "/cells/ed_ecrl_buf_x1.toml");
    CHECK_THAT(char_error([&] { ed::characterise(switch_job(stage, "stage"), report); }), ContainsSubstring("has no step_ns"));
}
