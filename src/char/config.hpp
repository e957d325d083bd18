// Characterisation settings
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "liberty/liberty.hpp"
#include "spice/spice.hpp"

namespace ed {

// Raised for a missing, garbled or inconsistent setting; what() names the file and line
class CharError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The library's thresholds and grids, from the [liberty] table of cells/template.toml
struct LibertySetup {
    liberty::Thresholds thresholds;     // percent of the swing
    double margin = 0;                  // share of vdd that every crossing clears
    std::vector<double> slews;          // ns, index of the delay and power tables
    std::vector<double> loads;          // pF, index of the delay and power tables
    std::vector<double> constraint_slews;  // ns, both axes of the constraint tables
    double walk_load = 0;               // pF on each output while the vectors run
    double walk_slew = 0;               // ns, the least slew of the edges that lead up to a measurement
    double push_out = 0;                // share by which a late input may slow an output at its setup or hold
    double nominal_slew = 0;            // ns, the point that datasheets and Verilog delays quote
    double nominal_load = 0;            // pF
};

// One input vector of a cell, and whether its outputs are judged
struct Vector {
    std::map<std::string, int> levels;  // every input, 0 or 1
    bool judged = true;
};

// A cell's settings in the sign-off configuration ([[cell]] of signoff/ed.toml)
struct SignoffCell {
    std::string name;
    std::vector<std::string> rows;  // the vectors as written, parsed once the inputs are known
    std::string place;              // file and line of the vectors, for messages
    double step_ns = 0;
    std::string bench;              // the [[bench]] that stands in for logic and arcs, if any
    std::map<std::string, std::pair<std::string, std::string>> levels;  // output: highest 0, least 1, as arithmetic on vdd
};

// The corners and cells of the sign-off configuration and the file that it includes
struct SignoffSetup {
    std::vector<spice::Corner> corners;
    std::map<std::string, SignoffCell> cells;
    std::map<std::string, std::string> benches;  // name: deck, for the benches that have one
};

struct ArcSpec {
    std::string pin;
    std::string related;
    std::string type;   // rising_edge, falling_edge, combinational
    std::string sense;  // positive_unate, negative_unate, non_unate
    bool rising = true; // the output edge
};

struct ConstraintSpec {
    std::string pin;
    std::string related;
    std::string type;    // setup_rising, hold_rising, hold_falling
    bool rising = true;  // the edge of the constrained pin
};

// A switch pin whose capacitance is measured with every other signal pin held at a level
struct HeldCapacitance {
    std::string pin;
    std::string held;                   // as written, "!EN & !PC_OUT"
    std::map<std::string, int> levels;  // every other signal pin, 0 or 1
};

// A cell's model, from the [model] table of its source, with its pins and area. A switch's model
// holds capacitance in place of a statetable and constraints. A switch that gates a clock also has
// functions of its inputs alone and combinational arcs, on a load index of its own.
struct CellModel {
    std::string name;
    std::string source;
    double area = 0;  // um2
    std::vector<std::pair<std::string, std::string>> pins;  // name and direction (input, output, inout)
    std::vector<std::string> clocks;
    std::vector<std::string> supplies;
    std::vector<liberty::Statetable> statetables;
    std::map<std::string, std::string> functions;  // output: state_function
    std::vector<ArcSpec> arcs;
    std::vector<ConstraintSpec> constraints;
    std::vector<HeldCapacitance> capacitance;  // a switch's signal pins, in pin order
    std::vector<std::string> leakage;  // when, as a product of every input and output
    std::string verilog;               // behaviour, in the module body
    std::vector<double> loads;         // pF, a switch's load index, where the library's does not serve
    double settle = 0;                 // s, how long a switch's timing run goes on after its input edge
    double nominal_load = 0;           // pF, a switch's nominal load for its views, 0 for the library's

    bool is_switch() const { return !capacitance.empty(); }
    bool is_gate() const { return is_switch() && !arcs.empty(); }
};

LibertySetup read_liberty_setup(const std::string& template_path);
SignoffSetup read_signoff_setup(const std::string& config_path);
CellModel read_cell_model(const std::string& source_path);

// Parses "? A=1 PC=0" rows in turn from all inputs at 0, as the sign-off vectors are written
std::vector<Vector> parse_vectors(const std::vector<std::string>& rows, const std::vector<std::string>& inputs,
                                  const std::string& place);

// The level of each pin in a product of pins, "!EN & PC_IN"; throws CharError naming the place and
// what the product is for when it sets no pin or one pin twice
std::map<std::string, int> product_levels(const std::string& text, const std::string& place, const std::string& what);

// Arithmetic on numbers and vdd (+ - * / and parentheses); throws CharError for anything else
double volts_of(const std::string& expression, double vdd);

}  // namespace ed
