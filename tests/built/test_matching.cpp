// Matched outputs of the extracted cells
#include <catch2/catch_test_macros.hpp>

#include <iostream>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "char/config.hpp"
#include "draw/cell_template.hpp"
#include "extracted/matching.hpp"
#include "liberty/liberty.hpp"
#include "symbolic/source.hpp"
#include "views/verilog.hpp"

namespace {

const std::string kRoot = ED_SOURCE_DIR;
const char* const kCorners[] = {"typ_1p20V_25C", "slow_1p08V_125C"};

// Compares every output rail of a cell with its partner, net by net
void check_matching(const std::string& cell) {
    const ed::CellTemplate cell_template = ed::read_template(kRoot + "/cells/template.toml");
    const ed::CellSource source = ed::read_cell_source(kRoot + "/cells/" + cell + ".toml");
    std::vector<std::string> outputs;
    for (const ed::PinDeclaration& pin : source.pins)
        if (pin.direction == "OUTPUT") outputs.push_back(pin.name);

    const std::string netlist = kRoot + "/build/extracted/" + cell + ".spice";
    std::cout << "matching: " << netlist << "\n";
    const ed::Couplings couplings = ed::read_couplings(netlist, cell);
    const ed::Mismatch largest = ed::largest_mismatch(couplings, outputs);
    std::cout << "matching: " << cell << ": largest difference " << largest.difference() * 1e18 << " aF, " << largest.rail << " to "
              << largest.net << ", against " << cell_template.output_match * 1e18 << " aF\n";
    INFO(cell << ": " << largest.rail << " to " << largest.net << " is " << largest.rail_farads << " F, its partner "
              << largest.partner_farads << " F");
    CHECK(ed::output_mismatches(couplings, outputs, cell_template.output_match).empty());
}

}  // namespace

TEST_CASE("extracted: each output pair of ed_ecrl_buf_x1 matches within the template's limit", "[matching]") {
    check_matching("ed_ecrl_buf_x1");
}

TEST_CASE("extracted: each output pair of ed_ecrl_reg4 matches within the template's limit", "[matching]") {
    check_matching("ed_ecrl_reg4");
}

// A listed miss: the entry's inverter has no image on the other rail
TEST_CASE("extracted: each output pair of ed_cmos2ecrl matches within the template's limit", "[matching][!mayfail]") {
    check_matching("ed_cmos2ecrl");
}

namespace {

// Compares the nominal PC-to-output delays of a cell in the committed Liberty with ed_ecrl_buf_x1's,
// each true rail with Y and each complement rail with Y_N
void check_delays(const std::string& cell) {
    const ed::CellTemplate cell_template = ed::read_template(kRoot + "/cells/template.toml");
    const ed::LibertySetup setup = ed::read_liberty_setup(kRoot + "/cells/template.toml");
    const ed::views::Nominal nominal{setup.nominal_slew, setup.nominal_load};
    for (const char* corner : kCorners) {
        const std::string path = kRoot + "/lib/ed_" + corner + ".lib";
        const ed::liberty::Group library = ed::liberty::read_file(path);

        // Key each arc by its rail and edge
        std::map<std::string, double> reference;
        for (const ed::views::PathDelay& d : ed::views::path_delays(library, ed::views::find_cell(library, "ed_ecrl_buf_x1"), nominal)) {
            reference[d.to + " rise"] = d.rise * 1e-9;
            reference[d.to + " fall"] = d.fall * 1e-9;
        }
        std::vector<std::pair<std::string, double>> delays;
        for (const ed::views::PathDelay& d : ed::views::path_delays(library, ed::views::find_cell(library, cell), nominal)) {
            REQUIRE(d.from == "PC");
            const std::string rail = d.to.size() > 2 && d.to.compare(d.to.size() - 2, 2, "_N") == 0 ? "Y_N" : "Y";
            delays.push_back({rail + " rise", d.rise * 1e-9});
            delays.push_back({rail + " fall", d.fall * 1e-9});
        }
        const std::vector<ed::DelayMismatch> over = ed::delay_mismatches(delays, reference, cell_template.delay_match);
        std::cout << "matching: " << cell << " at " << corner << ": " << over.size() << " of " << delays.size() << " delays past "
                  << cell_template.delay_match * 1e12 << " ps from ed_ecrl_buf_x1's";
        if (!over.empty())
            std::cout << ", the largest " << over.front().arc << " " << over.front().delay * 1e12 << " ps against "
                      << over.front().reference * 1e12 << " ps";
        std::cout << "\n";
        CHECK(over.empty());
    }
}

}  // namespace

TEST_CASE("committed Liberty: each bit of ed_ecrl_reg4 has the delays of ed_ecrl_buf_x1 within the template's limit", "[matching]") {
    check_delays("ed_ecrl_reg4");
}

// A listed miss: the entry's D holds through recover, where the stage's dual rail returns to zero
TEST_CASE("committed Liberty: ed_cmos2ecrl has the delays of ed_ecrl_buf_x1 within the template's limit", "[matching][!mayfail]") {
    check_delays("ed_cmos2ecrl");
}
