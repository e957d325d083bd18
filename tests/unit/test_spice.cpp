// Unit tests of the ngspice runner and waveform reader
#include "spice/spice.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <atomic>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>

#include "scratch.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

std::string folder() { return ed::test::scratch("spice").string(); }

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

void write(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
}

// The message of the SpiceError that f throws
std::string spice_error(const std::function<void()>& f) {
    try {
        f();
    } catch (const ed::spice::SpiceError& e) {
        return e.what();
    }
    FAIL("no SpiceError thrown");
    return {};
}

const ed::spice::EdgeShape kShape{0.55, 0.70, 0.85};

}  // namespace

TEST_CASE("a ramp takes its slew over the share between its thresholds", "[spice]") {
    std::cout << "spice: ramp length" << std::endl;
    CHECK_THAT(ed::spice::ramp_length(0.45e-9, kShape), WithinRel(1.5e-9, 1e-12));
    CHECK_THROWS_AS(ed::spice::ramp_length(1e-9, {0.8, 0.5, 0.2}), ed::spice::SpiceError);
}

TEST_CASE("an input edge crosses its middle share on time", "[spice]") {
    std::cout << "spice: PWL of a rise and a fall" << std::endl;
    const auto points = ed::spice::pwl(false, {{5e-9, 0.45e-9}, {20e-9, 0.45e-9}}, 0, 1.2, kShape, kShape, 40e-9);

    // Find the volts at a time on the PWL
    const auto at = [&](double time) {
        for (std::size_t k = 1; k < points.size(); ++k)
            if (points[k].first >= time) {
                const auto& [t0, v0] = points[k - 1];
                const auto& [t1, v1] = points[k];
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
            }
        return points.back().second;
    };
    CHECK_THAT(at(5e-9), WithinAbs(0.84, 1e-9));
    CHECK_THAT(at(20e-9), WithinAbs(0.84, 1e-9));
    CHECK_THAT(at(5e-9 - 0.7 * 1.5e-9), WithinAbs(0, 1e-9));
    CHECK_THAT(at(5e-9 + 0.3 * 1.5e-9), WithinAbs(1.2, 1e-9));
    CHECK_THAT(at(20e-9 - 0.3 * 1.5e-9), WithinAbs(1.2, 1e-9));
    CHECK_THAT(at(20e-9 + 0.7 * 1.5e-9), WithinAbs(0, 1e-9));
    for (std::size_t k = 1; k < points.size(); ++k) CHECK(points[k].first > points[k - 1].first);
    CHECK(points.back().first == 40e-9);

    // Start high and fall
    const auto falling = ed::spice::pwl(true, {{1e-9, 0.1e-9}}, 0, 1.2, kShape, kShape, 3e-9);
    CHECK(falling.front().second == 1.2);
    CHECK(falling.back().second == 0);
}

TEST_CASE("waveforms read, cross and integrate", "[spice]") {
    std::cout << "spice: waveform table" << std::endl;
    const std::string path = folder() + "/waves.txt";
    write(path, " 0 0 1e-6\n 1e-9 0.6 1e-6\n 2e-9 1.2 3e-6\n 3e-9 0.6 1e-6\n 4e-9 0 1e-6\n");
    const auto waves = ed::spice::Waves::read(path, {"Y", "i VDD"}, 4e-9);
    CHECK_THAT(waves.at("Y", 0.5e-9), WithinAbs(0.3, 1e-12));
    const auto up = waves.crossings("Y", 0.84, true);
    const auto down = waves.crossings("Y", 0.84, false);
    REQUIRE(up.size() == 1);
    REQUIRE(down.size() == 1);
    CHECK_THAT(up.front(), WithinAbs(1.4e-9, 1e-18));
    CHECK_THAT(down.front(), WithinAbs(2.6e-9, 1e-18));

    // Integrate less the standing current of 1 uA: a triangle of 2 uA over 2 ns
    CHECK_THAT(waves.charge("i VDD"), WithinAbs(2e-15, 1e-24));
    CHECK_THROWS_AS(waves.column("Y_N"), ed::spice::SpiceError);
}

TEST_CASE("a missing or garbled waveform table fails", "[spice]") {
    std::cout << "spice: bad waveform tables" << std::endl;
    const std::string base = folder();
    CHECK_THAT(spice_error([&] { ed::spice::Waves::read(base + "/none.txt", {"Y"}, 1e-9); }), ContainsSubstring("no waveforms"));
    write(base + "/garbled.txt", "0 0\n1e-9 0.6x\n");
    CHECK_THAT(spice_error([&] { ed::spice::Waves::read(base + "/garbled.txt", {"Y"}, 1e-9); }), ContainsSubstring("not a number"));
    write(base + "/ragged.txt", "0 0\n1e-9\n");
    CHECK_THAT(spice_error([&] { ed::spice::Waves::read(base + "/ragged.txt", {"Y"}, 1e-9); }), ContainsSubstring("rows of 2"));
    write(base + "/short.txt", "0 0\n1e-9 0.6\n");
    CHECK_THAT(spice_error([&] { ed::spice::Waves::read(base + "/short.txt", {"Y"}, 2e-9); }), ContainsSubstring("before"));
    write(base + "/backwards.txt", "0 0\n2e-9 0.6\n1e-9 0.6\n");
    CHECK_THAT(spice_error([&] { ed::spice::Waves::read(base + "/backwards.txt", {"Y"}, 1e-9); }), ContainsSubstring("backwards"));
}

TEST_CASE("ngspice output is judged by its errors and printed values", "[spice]") {
    std::cout << "spice: output lines" << std::endl;
    CHECK(ed::spice::errors_in("Circuit: x\nNote: fine\n delay = 1e-10\n").empty());
    CHECK(ed::spice::errors_in("Error: unknown subckt\n").size() == 1);
    CHECK(ed::spice::errors_in("doAnalyses: TRAN:  Timestep too small\n").size() == 1);
    CHECK(ed::spice::errors_in(" meas tran delay trig v(a) val=1 rise=1 targ v(b) val=1 rise=1 failed!\n").size() == 1);

    const auto values = ed::spice::printed_values("delay               =  1.500000e-10\nLeakage_W = -2e-12\n", "deck");
    CHECK(values.at("delay") == 1.5e-10);
    CHECK(values.at("leakage_w") == -2e-12);
    CHECK_THAT(spice_error([] { ed::spice::printed_values("delay = failed\n", "deck"); }), ContainsSubstring("failed"));
    CHECK_THAT(spice_error([] { ed::spice::printed_values("delay = 1.5e-1x\n", "deck"); }), ContainsSubstring("not a number"));
}

TEST_CASE("ngspice runs a deck in its own folder, and a broken deck fails", "[spice]") {
    std::cout << "spice: runs of a small deck" << std::endl;
    const std::string base = folder();
    const std::string deck = "* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\nop\nlet current = -i(v1)\nprint current\nquit\n.endc\n.end\n";
    const auto values = ed::spice::printed_values(ed::spice::run(base + "/good", deck, pdk_root()), "good");
    CHECK_THAT(values.at("current"), WithinAbs(0, 1e-9));

    const std::string broken = "* broken\nv1 a 0 1\nx1 a nosuchcell\n.control\nop\nquit\n.endc\n.end\n";
    CHECK_THAT(spice_error([&] { ed::spice::run(base + "/broken", broken, pdk_root()); }), ContainsSubstring("broken/deck.sp"));
    CHECK_THAT(spice_error([&] { ed::spice::spiceinit(base + "/nokit"); }), ContainsSubstring("no compiled device models"));
}

TEST_CASE("the pool runs every task and then gives the first failure", "[spice]") {
    std::cout << "spice: worker pool" << std::endl;
    std::atomic<int> done{0};
    ed::spice::Pool pool(3);
    for (int k = 0; k < 20; ++k) pool.add([&] { ++done; });
    pool.wait();
    CHECK(done == 20);

    pool.add([&] { ++done; });
    pool.add([] { throw std::runtime_error("task failed"); });
    pool.add([&] { ++done; });
    CHECK_THROWS_WITH(pool.wait(), "task failed");
    CHECK(done == 22);
}
