// Datasheet writer
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "char/config.hpp"
#include "liberty/liberty.hpp"
#include "views/verilog.hpp"

namespace ed::views {

// Figures of other runs, read from lines "CORNER NAME VALUE"
struct Figures {
    std::string path;
    std::map<std::string, std::map<std::string, double>> values;  // corner, then name

    // The figure; throws ViewError naming the file when it is missing
    double at(const std::string& corner, const std::string& name) const;
};

// Reads a figures file, skipping blank lines and lines that start with #. Throws ViewError naming
// the file and line for a line that is not three words ending in a number, for a corner not in
// `corners`, and for a figure given twice; and naming the file when it cannot be read.
Figures read_figures(const std::string& path, const std::vector<std::string>& corners);

// Rows of the list of open items, "KEY reason" a line
struct OpenItems {
    std::string path;
    std::map<std::string, std::string> reasons;  // key, reason
};

// Reads the list of open items, skipping blank lines and lines that start with #. Throws ViewError
// naming the file and line for a row with no reason and for a key given twice, and naming the file
// when it cannot be read.
OpenItems read_open_items(const std::string& path);

// One corner's library as read
struct CornerLibrary {
    std::string name;  // typ_1p20V_25C
    std::string path;  // build/lib/ed_typ_1p20V_25C.lib
    liberty::Group library;
};

// The bench figure of the energy drawn through the phase on one data pattern
struct PhaseEnergy {
    std::string pattern;  // mixed, alternating or repeated, which the row names
    std::string figure;   // BENCH.NAME
    std::string about;    // what draws that energy, on which data, and where
};

// A bench figure of a switch, such as its on-resistance, quoted at each corner
struct SwitchFigure {
    std::string figure;  // BENCH.NAME
    std::string unit;    // ohm, ps, %, or empty for a count
    std::string about;   // what the figure is, and where the bench takes it
};

// The datasheet's own words, from [model] of the cell source
struct CellWords {
    std::string summary;
    std::map<std::string, std::string> pins;  // signal pin, what it does
    std::string unknown;                      // where the model is unknown and the circuit is not, if anywhere
    std::vector<PhaseEnergy> phase_energy;    // one a data pattern, in the order of the source
    std::vector<SwitchFigure> switch_figures; // a switch's bench figures, in the order of the source
    std::string sdc_path;                     // constraints that a timer needs beyond the Liberty, if any
    std::string sdc_about;                    // why, and where they go
    std::string sdc_text;                     // the lines of that file
    std::string measurement;                  // how the measured figures come about, where a reader would ask
    std::vector<std::pair<std::string, std::string>> open_items;  // key of each open item, and where the source names it
};

// Reads [model] summary, pins, phase_energy, open_items and the optional unknown, measurement and
// sdc, with the file that sdc names. Throws ViewError naming the file and line when either is missing or not text, when a signal
// pin has no description, when a description names no signal pin, and when the sdc file is missing
// or empty. phase_energy is a list of { pattern, figure, about }, and a pattern given twice fails. A
// switch has no phase_energy, and one that gives it fails. A switch that gates a clock has
// switch_figures, a list of { figure, unit, about }, and one without them fails.
CellWords read_cell_words(const CellModel& model);

// The bench that stands in for a switch's logic and arcs, from the sign-off configuration
struct SwitchBench {
    std::string config;  // signoff/ed.toml
    std::string name;    // pcg_tg_switch
    std::string deck;    // benches/pcg_tg_switch.sp
};

// The bench of the cell's [[cell]] and the deck of that [[bench]]; throws ViewError naming the
// configuration when the cell has no [[cell]], its [[cell]] no bench, or the bench no deck
SwitchBench switch_bench(const SignoffSetup& setup, const std::string& config, const std::string& cell);

// The SIZE of a LEF macro, width and height in um; throws ViewError naming the file
std::pair<double, double> lef_size(const std::string& path, const std::string& macro);

// The lines of the comments written directly inside a cell group, where ed-char puts its notes.
// Reads the group's file again, since the Liberty reader drops comments.
std::vector<std::string> cell_notes(const liberty::Group& cell);

// Three significant digits without an exponent: "72.9", "1230", "0.0252"
std::string three_digits(double value);

struct DatasheetInput {
    CellModel model;
    std::vector<CornerLibrary> corners;  // the typical corner first
    Nominal nominal;
    double constraint_load = 0;          // pF on each output at every setup and hold
    std::string template_path;           // where the nominal point is written
    std::string lef_path;
    const Figures* figures = nullptr;    // none is an error, except for a switch with no function
    SwitchBench bench;                   // the stand-in of a switch with no function, which it needs
    const OpenItems* open_items = nullptr;  // none is an error
};

// The reStructuredText datasheet of a cell. Throws ViewError, or the Liberty reader's error, for a
// missing source key, pin, table or figure, for an open item that the list does not hold, and for
// a nominal point outside a table. A switch's datasheet gives its pins, area and leakage states. A
// switch that gates a clock adds its function, delays and bench figures; one with no function
// names its bench in place of timing and energy.
std::string cell_datasheet(const DatasheetInput& input);

}  // namespace ed::views
