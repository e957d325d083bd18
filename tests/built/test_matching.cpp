// Matched outputs of the extracted cells
#include <catch2/catch_test_macros.hpp>

#include <iostream>
#include <string>
#include <vector>

#include "draw/cell_template.hpp"
#include "extracted/matching.hpp"
#include "symbolic/source.hpp"

TEST_CASE("extracted: each output pair matches within the template's limit", "[matching]") {
    const std::string root = ED_SOURCE_DIR;
    const ed::CellTemplate cell_template = ed::read_template(root + "/cells/template.toml");
    for (const char* cell : {"ed_ecrl_buf_x1", "ed_ecrl_reg4"}) {
        const ed::CellSource source = ed::read_cell_source(root + "/cells/" + cell + ".toml");
        std::vector<std::string> outputs;
        for (const ed::PinDeclaration& pin : source.pins)
            if (pin.direction == "OUTPUT") outputs.push_back(pin.name);

        // Compare every rail with its partner, net by net
        const std::string netlist = root + "/build/extracted/" + cell + ".spice";
        std::cout << "matching: " << netlist << "\n";
        const ed::Couplings couplings = ed::read_couplings(netlist, cell);
        const ed::Mismatch largest = ed::largest_mismatch(couplings, outputs);
        std::cout << "matching: " << cell << ": largest difference " << largest.difference() * 1e18 << " aF, " << largest.rail
                  << " to " << largest.net << ", against " << cell_template.output_match * 1e18 << " aF\n";
        INFO(cell << ": " << largest.rail << " to " << largest.net << " is " << largest.rail_farads << " F, its partner "
                  << largest.partner_farads << " F");
        CHECK(ed::output_mismatches(couplings, outputs, cell_template.output_match).empty());
    }
}
