// Cell characterisation in ngspice
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "char/config.hpp"
#include "liberty/liberty.hpp"
#include "liberty/logic.hpp"
#include "spice/spice.hpp"

namespace ed {

// Everything that one cell at one corner is characterised from
struct CharJob {
    CellModel model;
    SignoffCell signoff;
    LibertySetup setup;
    spice::Corner corner;
    std::string netlist;  // the extracted netlist that sign-off simulates
    std::string pdk_root;
    std::string work;     // a folder of this job's own, for the run folders
    int workers = 1;
    std::function<void(const std::string&)> progress;
};

// Levels of the outputs at one step, 0, 1, or -1 where the circuit stands between the bounds
using OutputLevels = std::map<std::string, int>;

// A step of the vectors from which an arc or a measurement starts: the inputs move from vector
// step - 1 to vector step, after the vectors before it have run
struct StartState {
    std::size_t step = 0;
    std::vector<std::string> moved;
    OutputLevels before;
    OutputLevels after;
};

// The steps at which the circuit makes a change for the first time, keyed by the two input
// vectors and the output levels on both sides; a step counts when the step before it is judged,
// the model knows every output there, and the circuit's outputs are known on both sides
std::vector<StartState> start_states(const std::vector<Vector>& vectors, const std::vector<OutputLevels>& circuit,
                                     const std::vector<bool>& model_known);

// Whether a start state shows the arc: its related pin moves as the arc's type and sense allow,
// and its output makes the arc's edge
bool shows(const StartState& state, const ArcSpec& arc, const std::vector<Vector>& vectors);

// The model's outputs known at each step, following the statetables from an unknown state
std::vector<bool> model_known(const CellModel& model, const std::vector<Vector>& vectors);

// The outputs that the model raises at a clock step, and would raise neither with the pin held at
// its other level through that step nor with the nodes kept from before it: the outputs that store
// the pin, where a late pin shows
std::vector<std::string> stored_by(const CellModel& model, const std::vector<Vector>& vectors, std::size_t clock_step,
                                   const std::string& pin);

// The outputs whose level after a clock step moves when the pin is held at its other level
std::vector<std::string> set_by(const CellModel& model, const std::vector<Vector>& vectors, std::size_t clock_step,
                                const std::string& pin);

// Where an output's swing misses the thresholds by less than the margin: empty when it clears
// them. from and to are the output's volts before and after the edge.
std::string margin_miss(double from, double to, bool rising, const liberty::Thresholds& thresholds, double margin, double vdd);

// The levels of the other inputs under which an arc's related pin moves its output in the arc's
// sense, each with the related pin at 0; throws CharError when the output has no function
std::vector<Vector> sensitising(const CellModel& model, const ArcSpec& arc, const std::vector<std::string>& inputs);

// The index of the greatest value; the first of equal ones. Throws CharError when values is empty.
std::size_t greatest(const std::vector<double>& values);

// Characterises the cell at the corner; report gathers the start states, the least margin and the
// step check. Throws CharError or spice::SpiceError naming the run that failed.
liberty::Cell characterise(const CharJob& job, std::vector<std::string>& report);

// The ports of a subcircuit in a netlist, in order; throws CharError when it is missing
std::vector<std::string> subcircuit_ports(const std::string& netlist, const std::string& cell);

}  // namespace ed
