// Liberty library model, writer and reader
#pragma once

#include <map>
#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace ed::liberty {

// Raised for a missing or garbled file and for a table that does not fit its template;
// what() reads "FILE:LINE: reason" where a place is known
class LibertyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Library units are fixed: time ns, capacitance pF, voltage V, energy pJ (pF times V squared),
// leakage pW

// A lookup table; values run over index_1 first, then index_2 (values[i1 * index_2.size() + i2])
struct Table {
    std::string template_name;  // "scalar" for a single value with no template
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<double> values;

    // The entry at (i1, i2); throws LibertyError when out of range
    double at(std::size_t i1, std::size_t i2 = 0) const;
};

// lu_table_template or power_lut_template
struct TableTemplate {
    std::string name;
    bool power = false;
    std::string variable_1;  // input_net_transition, total_output_net_capacitance, related_pin_transition ...
    std::string variable_2;  // empty for a one-axis template
    std::vector<double> index_1;
    std::vector<double> index_2;
};

// A timing group; tables are keyed by their group name (cell_rise, rise_transition, rise_constraint ...)
struct Timing {
    std::string related_pin;
    std::string timing_type;   // combinational, rising_edge, setup_rising, hold_rising ...
    std::string timing_sense;  // positive_unate, negative_unate, non_unate, or empty
    std::string when;          // empty for none
    std::map<std::string, Table> tables;
};

// An internal_power group; tables are keyed rise_power and fall_power
struct InternalPower {
    std::string related_pin;
    std::string when;
    std::map<std::string, Table> tables;
};

struct Pin {
    std::string name;
    std::string direction;  // input, output, inout, internal
    bool clock = false;
    std::optional<double> capacitance;      // pF
    std::optional<double> max_capacitance;  // pF
    std::string function;
    std::string state_function;
    std::string internal_node;
    std::string three_state;
    std::vector<Timing> timing;
    std::vector<InternalPower> power;
};

struct LeakageState {
    std::string when;
    double value = 0;  // pW
};

// statetable ("PC A A_N", "IQ") with its rows, each "R H L : - : H"
struct Statetable {
    std::string inputs;
    std::string nodes;
    std::vector<std::string> rows;
};

struct Cell {
    std::string name;
    double area = 0;  // um2
    std::optional<double> leakage;  // cell_leakage_power, pW
    std::vector<LeakageState> leakage_states;
    std::vector<Statetable> statetables;  // one a stored bit, each with nodes of its own
    std::vector<Pin> pins;
    std::vector<std::string> notes;  // written as a comment block inside the cell group
};

// Delay and slew thresholds in percent of the swing
struct Thresholds {
    double input_rise = 50;
    double input_fall = 50;
    double output_rise = 50;
    double output_fall = 50;
    double slew_lower_rise = 20;
    double slew_lower_fall = 20;
    double slew_upper_rise = 80;
    double slew_upper_fall = 80;
};

struct Library {
    std::string name;
    std::vector<std::string> header;  // comment lines written before the library group
    double nom_process = 1;
    double nom_voltage = 0;      // V
    double nom_temperature = 0;  // C
    Thresholds thresholds;
    std::vector<TableTemplate> templates;
    std::vector<Cell> cells;
};

// Writes the library with fixed units and an operating_conditions group named as the library,
// which is also the default; numbers get six significant digits. Throws LibertyError for a table
// whose size or index does not fit its template.
void write_library(std::ostream& out, const Library& library);
void write_library(const std::string& path, const Library& library);

// A group of a Liberty file as read: kind ("cell"), names ("ed_ecrl_buf_x1"), simple attributes
// (value without quotes), complex attributes (each value list, in order), and the inner groups
struct Group {
    std::string kind;
    std::vector<std::string> names;
    std::map<std::string, std::string> attributes;
    std::multimap<std::string, std::vector<std::string>> complex;
    std::vector<Group> groups;
    std::string file;  // the file read (or read_text's name), for messages
    int line = 0;

    // The first inner group of this kind and, where given, this first name; nullptr if none
    const Group* find(const std::string& kind, const std::string& name = "") const;
    // Every inner group of this kind
    std::vector<const Group*> all(const std::string& kind) const;
    // A simple attribute; throws LibertyError naming the group when it is missing
    const std::string& attribute(const std::string& key) const;
};

// Parses a whole file into its top group (kind "library"); throws LibertyError with the file and
// line for a missing file, unbalanced braces, a statement it cannot read, or more than one library
Group read_file(const std::string& path);
Group read_text(const std::string& text, const std::string& name = "<text>");

// A table group read back (cell_rise and so on), with its indices from the group or its template
// in the library; throws LibertyError when the template is missing or the values do not fit
Table table_of(const Group& library, const Group& table);

}  // namespace ed::liberty
