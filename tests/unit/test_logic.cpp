// Unit tests of Liberty functions and statetables in three-valued logic
#include "liberty/logic.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <functional>
#include <iostream>
#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
namespace lib = ed::liberty;

namespace {

constexpr lib::Level L = lib::Level::Low;
constexpr lib::Level H = lib::Level::High;
constexpr lib::Level X = lib::Level::Unknown;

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

lib::Level eval(const std::string& expression, lib::Level a, lib::Level b = L, lib::Level c = L) {
    return lib::evaluate(expression, {{"A", a}, {"B", b}, {"C", c}});
}

// The ECRL stage's statetable
lib::Statetable ecrl() {
    return {"PC A A_N", "IQ", {"R H L : - : H", "R L H : - : L", "R L L : - : X", "R H H : - : X", "~R - - : - : N"}};
}

lib::Levels inputs(lib::Level pc, lib::Level a, lib::Level a_n) { return {{"PC", pc}, {"A", a}, {"A_N", a_n}}; }

}  // namespace

TEST_CASE("not, and, xor and or in three-valued logic", "[logic]") {
    std::cout << "logic: operators\n";
    // not, prefix and postfix
    CHECK(eval("!A", L) == H);
    CHECK(eval("!A", H) == L);
    CHECK(eval("!A", X) == X);
    CHECK(eval("A'", H) == L);
    CHECK(eval("A'", X) == X);
    CHECK(eval("A''", H) == H);
    CHECK(eval("!!A", L) == L);
    CHECK(eval("(A & B)'", H, H) == L);

    // and: a low operand decides
    for (const char* e : {"A & B", "A * B", "A&B", "A*B"}) {
        INFO(e);
        CHECK(eval(e, H, H) == H);
        CHECK(eval(e, H, L) == L);
        CHECK(eval(e, L, L) == L);
        CHECK(eval(e, L, X) == L);
        CHECK(eval(e, X, L) == L);
        CHECK(eval(e, H, X) == X);
        CHECK(eval(e, X, X) == X);
    }

    // or: a high operand decides
    for (const char* e : {"A | B", "A + B", "A|B", "A+B"}) {
        INFO(e);
        CHECK(eval(e, L, L) == L);
        CHECK(eval(e, H, L) == H);
        CHECK(eval(e, H, H) == H);
        CHECK(eval(e, H, X) == H);
        CHECK(eval(e, X, H) == H);
        CHECK(eval(e, L, X) == X);
        CHECK(eval(e, X, X) == X);
    }

    // exclusive or: an unknown operand never decides
    CHECK(eval("A ^ B", H, L) == H);
    CHECK(eval("A ^ B", L, H) == H);
    CHECK(eval("A ^ B", H, H) == L);
    CHECK(eval("A ^ B", L, L) == L);
    CHECK(eval("A ^ B", X, L) == X);
    CHECK(eval("A ^ B", H, X) == X);

    // constants, parentheses, and names of letters, digits, underscores and brackets
    CHECK(eval("1 & A", H) == H);
    CHECK(eval("0 & A", X) == L);
    CHECK(eval("1 | A", X) == H);
    CHECK(eval("0 | A", X) == X);
    CHECK(eval("!0", X) == H);
    CHECK(eval("!(A | B)", L, L) == H);
    CHECK(eval("((A))", H) == H);
    CHECK(lib::evaluate("D[0] & in_1 & 2x", {{"D[0]", H}, {"in_1", H}, {"2x", H}}) == H);
    CHECK(lib::evaluate("1", {}) == H);
    CHECK(lib::evaluate(" 0 ", {}) == L);
}

TEST_CASE("not binds tightest, then and, then xor, then or", "[logic]") {
    std::cout << "logic: precedence\n";
    // and before or: A | (B & C), not (A | B) & C
    CHECK(eval("A | B & C", H, L, L) == H);
    CHECK(eval("B & C | A", H, L, L) == H);
    CHECK(eval("(A | B) & C", H, L, L) == L);
    // and before xor: A ^ (B & C)
    CHECK(eval("A ^ B & C", H, H, L) == H);
    CHECK(eval("(A ^ B) & C", H, H, L) == L);
    // xor before or: A | (B ^ C)
    CHECK(eval("A | B ^ C", H, H, H) == H);
    CHECK(eval("(A | B) ^ C", H, H, H) == L);
    CHECK(eval("A + B ^ C", H, H, H) == H);
    // not before and: (!A) & B
    CHECK(eval("!A & B", L, L) == L);
    CHECK(eval("!(A & B)", L, L) == H);
    CHECK(eval("A' * B", L, L) == L);
    // left to right within a level
    CHECK(eval("A ^ B ^ C", H, H, H) == H);
    // an unknown that the rest decides, and one it does not
    CHECK(eval("A & B | C", X, H, H) == H);
    CHECK(eval("A & B | C", X, H, L) == X);
    CHECK(eval("A & B | C", X, L, L) == L);
}

TEST_CASE("a missing name or a garbled expression fails", "[logic]") {
    std::cout << "logic: failures\n";
    std::string msg = liberty_error([] { lib::evaluate("A & D", {{"A", L}}); });
    CHECK_THAT(msg, ContainsSubstring("D"));
    CHECK_THAT(msg, ContainsSubstring("no level"));
    // a missing name fails even where the known operands decide
    CHECK_THAT(liberty_error([] { lib::evaluate("A & D", {{"A", L}}); }), ContainsSubstring("A & D"));
    for (const char* garbled : {"A &", "(A", "A B", "&A", "", "A )", "A & | B", "A $ B", "()", "!"}) {
        INFO("expression \"" << garbled << "\"");
        msg = liberty_error([&] { lib::evaluate(garbled, {{"A", H}, {"B", H}}); });
        CHECK_THAT(msg, ContainsSubstring(std::string("\"") + garbled + "\""));
        CHECK_THROWS_AS(lib::names_in(garbled), lib::LibertyError);
    }
    CHECK_THAT(liberty_error([] { lib::evaluate("(A", {{"A", H}}); }), ContainsSubstring("not closed"));
    CHECK_THAT(liberty_error([] { lib::evaluate("A B", {{"A", H}, {"B", H}}); }), ContainsSubstring("column 3"));
}

TEST_CASE("names_in lists each name once in order of first use", "[logic]") {
    std::cout << "logic: names_in\n";
    CHECK(lib::names_in("B & !A | (A ^ C[1]) + B' * 1 | 0") == std::vector<std::string>{"B", "A", "C[1]"});
    CHECK(lib::names_in("IQ") == std::vector<std::string>{"IQ"});
    CHECK(lib::names_in("!1").empty());
}

TEST_CASE("the ECRL statetable through a four-phase sequence", "[logic]") {
    std::cout << "logic: ECRL statetable\n";
    const lib::Statetable table = ecrl();
    lib::Levels iq = {{"IQ", X}};

    // A high as PC rises: the node goes high
    iq = lib::next_state(table, inputs(L, H, L), inputs(H, H, L), iq);
    CHECK(iq == lib::Levels{{"IQ", H}});
    // the inputs fall while PC is high, then PC falls: the node keeps its level
    iq = lib::next_state(table, inputs(H, H, L), inputs(H, L, L), iq);
    CHECK(iq.at("IQ") == H);
    iq = lib::next_state(table, inputs(H, L, L), inputs(L, L, L), iq);
    CHECK(iq.at("IQ") == H);
    // A_N rises while PC is low, then PC rises: the node goes low
    iq = lib::next_state(table, inputs(L, L, L), inputs(L, L, H), iq);
    CHECK(iq.at("IQ") == H);
    iq = lib::next_state(table, inputs(L, L, H), inputs(H, L, H), iq);
    CHECK(iq.at("IQ") == L);
    // PC falls: kept low
    iq = lib::next_state(table, inputs(H, L, L), inputs(L, L, L), iq);
    CHECK(iq.at("IQ") == L);
    // both inputs low as PC rises: unknown, and kept unknown when PC falls
    iq = lib::next_state(table, inputs(L, L, L), inputs(H, L, L), iq);
    CHECK(iq.at("IQ") == X);
    iq = lib::next_state(table, inputs(H, L, L), inputs(L, L, L), iq);
    CHECK(iq.at("IQ") == X);
    // both inputs high as PC rises: unknown too
    CHECK(lib::next_state(table, inputs(L, H, H), inputs(H, H, H), {{"IQ", L}}).at("IQ") == X);
    // an unknown input on the edge fits no row
    CHECK(lib::next_state(table, inputs(L, X, L), inputs(H, X, L), {{"IQ", L}}).at("IQ") == X);
    // PC unknown before or after: neither R nor ~R fits, so no row fits
    CHECK(lib::next_state(table, inputs(X, H, L), inputs(H, H, L), {{"IQ", H}}).at("IQ") == X);
    CHECK(lib::next_state(table, inputs(L, H, L), inputs(X, H, L), {{"IQ", H}}).at("IQ") == X);
}

TEST_CASE("statetable entries: edges, node levels and next levels", "[logic]") {
    std::cout << "logic: statetable entries\n";
    // a toggle on the falling clock, with a reset on R high
    const lib::Statetable toggle{"C R", "Q", {"- H : - : L", "F L : L : H", "F L : H : L", "~F L : - : -"}};
    const auto next = [&](lib::Level c0, lib::Level c1, lib::Level r, lib::Level q) {
        return lib::next_state(toggle, {{"C", c0}, {"R", r}}, {{"C", c1}, {"R", r}}, {{"Q", q}}).at("Q");
    };
    CHECK(next(H, L, L, L) == H);
    CHECK(next(H, L, L, H) == L);
    CHECK(next(L, H, L, H) == H);  // ~F keeps
    CHECK(next(L, L, L, L) == L);
    CHECK(next(H, H, L, H) == H);
    CHECK(next(H, L, H, H) == L);  // the first fitting row wins
    CHECK(next(H, L, X, L) == X);  // R unknown matches only "-": no row fits
    CHECK(next(H, L, L, X) == X);  // Q unknown matches only "-": no row fits
    CHECK(next(X, L, L, L) == X);  // an unknown before level fits neither F nor ~F

    // a node that follows an input's after level, and X as a next entry
    const lib::Statetable follow{"D E", "Q", {"H L : - : H", "L L : - : L", "- H : - : X", "~R - : - : N"}};
    const auto follow_next = [&](lib::Level d, lib::Level e) {
        return lib::next_state(follow, {{"D", L}, {"E", L}}, {{"D", d}, {"E", e}}, {{"Q", L}}).at("Q");
    };
    CHECK(follow_next(H, L) == H);
    CHECK(follow_next(L, L) == L);
    CHECK(follow_next(H, H) == X);
    CHECK(follow_next(X, L) == X);  // no row fits: ~R needs a known before and after

    // two nodes, each with its own next entry
    const lib::Statetable two{"C", "P Q", {"R : - - : H N", "~R : - - : L X"}};
    CHECK(lib::next_state(two, {{"C", L}}, {{"C", H}}, {{"P", L}, {"Q", L}}) == lib::Levels{{"P", H}, {"Q", L}});
    CHECK(lib::next_state(two, {{"C", H}}, {{"C", H}}, {{"P", H}, {"Q", H}}) == lib::Levels{{"P", L}, {"Q", X}});
}

TEST_CASE("check_row names the row by its text, as a cell source's reader quotes it", "[logic]") {
    std::cout << "logic: check_row\n";
    for (const std::string& row : ecrl().rows) CHECK_NOTHROW(lib::check_row(ecrl(), row));
    CHECK(liberty_error([] { lib::check_row(ecrl(), "R H Q : - : H"); }) == "statetable row \"R H Q : - : H\": unknown input entry \"Q\"");
    CHECK_THAT(liberty_error([] { lib::check_row(ecrl(), "R H : - : H"); }), ContainsSubstring("has 2 : 1 : 1 entries"));
    CHECK_THAT(liberty_error([] { lib::check_row(ecrl(), "R H L : - H"); }), ContainsSubstring("two ':'"));
}

TEST_CASE("a statetable with a garbled row, or no fitting row", "[logic]") {
    std::cout << "logic: statetable failures\n";
    const lib::Levels before = inputs(L, H, L);
    const lib::Levels after = inputs(H, H, L);
    const lib::Levels iq = {{"IQ", L}};

    lib::Statetable table = ecrl();
    table.rows.push_back("R H : - : H");
    std::string msg = liberty_error([&] { lib::next_state(table, before, after, iq); });
    CHECK_THAT(msg, ContainsSubstring("row 6"));
    CHECK_THAT(msg, ContainsSubstring("R H : - : H"));

    table = ecrl();
    table.rows[1] = "R L H : - ";
    CHECK_THAT(liberty_error([&] { lib::next_state(table, before, after, iq); }), ContainsSubstring("row 2"));
    table.rows[1] = "R L H : - : L L";
    CHECK_THAT(liberty_error([&] { lib::next_state(table, before, after, iq); }), ContainsSubstring("row 2"));

    table = ecrl();
    table.rows[2] = "R Q L : - : H";
    msg = liberty_error([&] { lib::next_state(table, before, after, iq); });
    CHECK_THAT(msg, ContainsSubstring("row 3"));
    CHECK_THAT(msg, ContainsSubstring("\"Q\""));
    table.rows[2] = "R H L : R : H";
    CHECK_THAT(liberty_error([&] { lib::next_state(table, before, after, iq); }), ContainsSubstring("node entry \"R\""));
    table.rows[2] = "R H L : - : F";
    CHECK_THAT(liberty_error([&] { lib::next_state(table, before, after, iq); }), ContainsSubstring("next entry \"F\""));

    // an input or a node with no level
    CHECK_THAT(liberty_error([&] { lib::next_state(ecrl(), {{"PC", L}}, after, iq); }), ContainsSubstring("input A has no level"));
    CHECK_THAT(liberty_error([&] { lib::next_state(ecrl(), before, after, {}); }), ContainsSubstring("node IQ has no level"));

    // no fitting row: every node unknown
    const lib::Statetable edges_only{"PC A A_N", "IQ", {"R H L : - : H", "R L H : - : L"}};
    CHECK(lib::next_state(edges_only, inputs(H, H, L), inputs(L, H, L), iq) == lib::Levels{{"IQ", X}});
    const lib::Statetable two{"C", "P Q", {"R : - - : H H"}};
    CHECK(lib::next_state(two, {{"C", H}}, {{"C", L}}, {{"P", L}, {"Q", H}}) == lib::Levels{{"P", X}, {"Q", X}});
}
