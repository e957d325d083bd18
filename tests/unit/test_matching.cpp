// Matched dual-rail outputs
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "extracted/matching.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kCases = std::string(ED_SOURCE_DIR) + "/tests/cases/matching/";
const std::vector<std::string> kOutputs{"Y", "Y_N"};
const double kLimit = 1e-17;

ed::Couplings pair_case(const std::string& name) {
    std::cout << "matching: tests/cases/matching/" << name << "\n";
    return ed::read_couplings(kCases + name, "pair");
}

std::string match_error(const std::string& name, const std::string& cell = "pair") {
    try {
        ed::read_couplings(kCases + name, cell);
    } catch (const ed::MatchError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

TEST_CASE("matching: rails within the limit either way round pass", "[matching]") {
    const ed::Couplings couplings = pair_case("inside.spice");
    CHECK(couplings.between("PC", "Y_N") == Approx(7.8e-16));
    CHECK(couplings.between("Y_N", "PC") == Approx(7.8e-16));
    CHECK(ed::output_mismatches(couplings, kOutputs, kLimit).empty());

    // Report the larger of the two near misses
    const ed::Mismatch largest = ed::largest_mismatch(couplings, kOutputs);
    CHECK(largest.difference() == Approx(9.9e-18));
}

TEST_CASE("matching: a rail just past the limit fails, whichever rail is larger", "[matching]") {
    for (const char* name : {"past_true_rail.spice", "past_complement_rail.spice"}) {
        INFO(name);
        const std::vector<ed::Mismatch> over = ed::output_mismatches(pair_case(name), kOutputs, kLimit);
        REQUIRE(over.size() == 2);
        CHECK(over.front().net == "VSS");
        CHECK(over.front().difference() == Approx(1.01e-17));
    }

    // Pick the largest of unequal differences in both orders
    const ed::Couplings couplings = pair_case("past_true_rail.spice");
    CHECK(ed::largest_mismatch(couplings, kOutputs).net == "VSS");
    CHECK(ed::largest_mismatch(pair_case("past_complement_rail.spice"), kOutputs).net == "VSS");
    CHECK(ed::largest_mismatch(couplings, {"Y_N", "Y"}).difference() == Approx(1.01e-17));
}

TEST_CASE("matching: each net is compared with its own image", "[matching]") {
    const ed::Couplings couplings = pair_case("unmirrored.spice");
    CHECK(ed::rail_image("A", couplings.nets) == "A_N");
    CHECK(ed::rail_image("A_N", couplings.nets) == "A");
    CHECK(ed::rail_image("PC", couplings.nets) == "PC");
    const std::vector<ed::Mismatch> over = ed::output_mismatches(couplings, kOutputs, kLimit);
    REQUIRE(over.size() == 2);
    for (const ed::Mismatch& m : over) CHECK(m.difference() == Approx(3e-17));
    CHECK(((over[0].rail == "Y" && over[0].net == "A") || (over[0].rail == "Y_N" && over[0].net == "A_N")));
}

TEST_CASE("matching: names are read without case, as SPICE reads them", "[matching]") {
    const ed::Couplings couplings = pair_case("inner_lower_case.spice");
    CHECK(couplings.between("Y", "D_N") == Approx(8e-17));
    CHECK(ed::rail_image("D_N", couplings.nets) == "D");
    const std::vector<ed::Mismatch> over = ed::output_mismatches(couplings, kOutputs, kLimit);
    REQUIRE(over.size() == 2);
    CHECK(over.front().difference() == Approx(3e-17));
    CHECK(((over[0].rail == "Y" && over[0].net == "D_N") || (over[0].rail == "Y_N" && over[0].net == "D")));
}

TEST_CASE("matching: a missing, garbled or foreign netlist fails", "[matching]") {
    std::cout << "matching: bad netlists must fail\n";
    CHECK_THAT(match_error("no_such.spice"), ContainsSubstring("cannot read"));
    CHECK_THAT(match_error("garbled.spice"), ContainsSubstring("garbled.spice:4") && ContainsSubstring("'two'"));
    CHECK_THAT(match_error("short_line.spice"), ContainsSubstring("short_line.spice:3") && ContainsSubstring("lacks"));
    CHECK_THAT(match_error("other_cell.spice"), ContainsSubstring("no .subckt pair"));
    CHECK_THROWS_AS(ed::largest_mismatch(ed::read_couplings(kCases + "other_cell.spice", "other"), {"Y"}), ed::MatchError);
}

TEST_CASE("matching: a delay just past the limit fails, whether slower or faster", "[matching]") {
    const std::map<std::string, double> reference{{"Y rise", 80e-12}, {"Y fall", 30e-12}};

    // Take cases 0.1 ps inside and past the limit, both ways round
    CHECK(ed::delay_mismatches({{"Y rise", 89.9e-12}, {"Y fall", 20.1e-12}}, reference, 1e-11).empty());
    for (const double rise : {90.1e-12, 69.9e-12}) {
        const std::vector<ed::DelayMismatch> over = ed::delay_mismatches({{"Y rise", rise}, {"Y fall", 30e-12}}, reference, 1e-11);
        REQUIRE(over.size() == 1);
        CHECK(over.front().arc == "Y rise");
        CHECK(over.front().difference() == Approx(10.1e-12));
    }

    // Put the larger miss first in either order
    const auto over = ed::delay_mismatches({{"Y rise", 95e-12}, {"Y fall", 50e-12}}, reference, 1e-11);
    REQUIRE(over.size() == 2);
    CHECK(over.front().arc == "Y fall");
    const auto swapped = ed::delay_mismatches({{"Y fall", 50e-12}, {"Y rise", 95e-12}}, reference, 1e-11);
    CHECK(swapped.front().arc == "Y fall");
}

TEST_CASE("matching: an arc with no reference, or no arc at all, fails", "[matching]") {
    const std::map<std::string, double> reference{{"Y rise", 80e-12}};
    CHECK_THROWS_AS(ed::delay_mismatches({{"Z rise", 80e-12}}, reference, 1e-11), ed::MatchError);
    CHECK_THROWS_AS(ed::delay_mismatches({}, reference, 1e-11), ed::MatchError);
}
