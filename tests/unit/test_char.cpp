// Unit tests of the characteriser's settings and rules
#include "char/characterise.hpp"
#include "char/config.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <functional>
#include <iostream>
#include <string>
#include <vector>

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
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("unknown_arc_pin.toml")); }), ContainsSubstring("unknown pin"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("no_statetable.toml")); }), ContainsSubstring("no statetable"));
    CHECK_THAT(char_error([] { ed::read_cell_model(char_case("unknown_constraint_type.toml")); }),
               ContainsSubstring("unknown constraint type hold_sideways"));

    // Read a hold against the fall of the clock
    const ed::CellModel entry = ed::read_cell_model(kSource + "/cells/ed_cmos2ecrl.toml");
    REQUIRE(entry.constraints.size() == 4);
    CHECK(entry.constraints[2].type == "hold_falling");
    CHECK(entry.constraints[2].rising);
    CHECK_FALSE(entry.constraints[3].rising);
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
