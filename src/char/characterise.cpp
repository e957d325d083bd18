// Cell characterisation in ngspice
#include "char/characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <mutex>
#include <numeric>
#include <set>
#include <sstream>
#include <tuple>

namespace ed {

namespace {

using liberty::Level;

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string node(const std::string& port) {
    std::string name = lower(port);
    for (char& c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
    return name;
}

std::string number(double value, int digits = 12) {
    char text[40];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string vector_text(const Vector& vector) {
    std::string text;
    for (const auto& [pin, level] : vector.levels) text += (text.empty() ? "" : " ") + pin + "=" + std::to_string(level);
    return text;
}

std::string levels_text(const OutputLevels& levels) {
    std::string text;
    for (const auto& [pin, level] : levels)
        text += (text.empty() ? "" : " ") + pin + "=" + (level < 0 ? std::string("?") : std::to_string(level));
    return text;
}

// An input edge of a transient: the pins that move together, when, and how fast (seconds)
struct Event {
    std::vector<std::string> pins;
    double offset = 0;
    double slew = 0;
};

// A transient: the vectors replayed one step apart, then the events; every output carries load
struct Plan {
    std::vector<Vector> path;
    std::vector<Event> events;
    double load = 0;
};

// What a plan comes to in time
struct Schedule {
    std::map<std::string, std::vector<spice::Edge>> edges;
    std::vector<double> event_times;
    double watch = 0;
    double end = 0;
    double longest = 0;
};

// The figures of one timing run
struct Measured {
    double delay = 0;
    double slew = 0;
    double energy = 0;
    double from = 0;
    double to = 0;
};

// Halves each pin's interval between a failing and a passing gap 14 times, all pins in the same
// runs, and gives the passing end of each
template <typename Passes>
std::vector<double> bisect(std::vector<double> failing, std::vector<double> passing, Passes passes) {
    for (int round = 0; round < 14; ++round) {
        std::vector<double> middle(failing.size());
        for (std::size_t k = 0; k < failing.size(); ++k) middle[k] = (failing[k] + passing[k]) / 2;
        const std::vector<bool> passed = passes(middle);
        for (std::size_t k = 0; k < failing.size(); ++k) (passed[k] ? passing[k] : failing[k]) = middle[k];
    }
    return passing;
}

// One constraint in a search: the output that stores its pin, and every output whose level the pin sets
struct ConstraintRun {
    std::size_t index = 0;  // in the model's constraints
    const ConstraintSpec* spec = nullptr;
    std::size_t clock_step = 0;
    std::string output;
    std::vector<std::string> owned;
};

// Adds each leakage state, W, and their mean to the cell in pW
void add_leakage(liberty::Cell& cell, const std::vector<std::string>& states, const std::vector<double>& watts) {
    double sum = 0;
    for (std::size_t k = 0; k < states.size(); ++k) {
        cell.leakage_states.push_back({states[k], watts[k] * 1e12});
        sum += watts[k] * 1e12;
    }
    if (!states.empty()) cell.leakage = sum / static_cast<double>(states.size());
}

// One arc's tables from its slowest start state at every point: delay and slew in ns, energy in
// pJ, and how many points each state was the slowest at. measured holds each state's points in turn.
struct ArcTables {
    std::vector<double> delays, transitions, energies;
    std::map<std::size_t, int> slowest_count;
};

ArcTables slowest_tables(const std::vector<Measured>& measured, std::size_t states, std::size_t slews, std::size_t loads) {
    ArcTables tables;
    for (std::size_t i = 0; i < slews; ++i)
        for (std::size_t j = 0; j < loads; ++j) {
            std::vector<double> candidates;
            for (std::size_t s = 0; s < states; ++s) candidates.push_back(measured[(s * slews + i) * loads + j].delay);
            const std::size_t s = greatest(candidates);
            ++tables.slowest_count[s];
            const Measured& m = measured[(s * slews + i) * loads + j];
            tables.delays.push_back(m.delay * 1e9);
            tables.transitions.push_back(m.slew * 1e9);
            tables.energies.push_back(m.energy * 1e12);
        }
    return tables;
}

class Characteriser {
public:
    explicit Characteriser(const CharJob& job) : job_(job) {
        const liberty::Thresholds& t = job.setup.thresholds;
        rise_ = {t.slew_lower_rise / 100, t.input_rise / 100, t.slew_upper_rise / 100};
        fall_ = {t.slew_lower_fall / 100, t.input_fall / 100, t.slew_upper_fall / 100};
        vdd_ = job.corner.vdd;

        // Take the step of the vectors, which a switch has none of; a gate's runs last its settle time
        if (!job.model.is_switch()) {
            if (job.signoff.step_ns <= 0) throw CharError(job.model.name + ": its [[cell]] in the sign-off configuration has no step_ns");
            step_ = job.signoff.step_ns * 1e-9;
        }
        if (job.model.is_gate()) step_ = job.model.settle;
        quick_ = std::max(job.setup.walk_slew * 1e-9, step_ / 200);

        // Sort the pins
        ports_ = subcircuit_ports(job.netlist, job.model.name);
        for (const auto& [pin, direction] : job.model.pins) {
            if (direction == "input") inputs_.push_back(pin);
            else outputs_.push_back(pin);
        }
        for (const std::string& pin : inputs_) sources_.push_back(pin);
        for (const std::string& supply : job.model.supplies) sources_.push_back(supply);
        for (const std::string& port : ports_)
            if (std::find(sources_.begin(), sources_.end(), port) == sources_.end() &&
                std::find(outputs_.begin(), outputs_.end(), port) == outputs_.end())
                throw CharError(job.netlist + ": the port " + port + " of " + job.model.name + " is no pin of its source");

        if (!job.model.is_switch()) vectors_ = parse_vectors(job.signoff.rows, inputs_, "the vectors of " + job.model.name);
        for (const std::string& pin : outputs_) {
            const auto stated = job.signoff.levels.find(pin);
            bounds_[pin] = stated == job.signoff.levels.end()
                               ? std::make_pair(0.1 * vdd_, 0.9 * vdd_)
                               : std::make_pair(volts_of(stated->second.first, vdd_), volts_of(stated->second.second, vdd_));
        }
    }

    liberty::Cell run(std::vector<std::string>& report);

private:
    void say(const std::string& text) const {
        if (job_.progress) job_.progress(job_.model.name + " " + job_.corner.name + ": " + text);
    }

    double supply_volts(const std::string& name) const {
        const std::string lowered = lower(name);
        return lowered.rfind("vdd", 0) == 0 || lowered.rfind("vcc", 0) == 0 ? vdd_ : 0.0;
    }

    int level_of(const std::string& pin, double volts) const {
        const auto& [low, high] = bounds_.at(pin);
        return volts <= low ? 0 : volts >= high ? 1 : -1;
    }

    std::string header(const std::string& title) const;
    Schedule schedule(const Plan& plan) const;
    std::string deck(const Plan& plan, const Schedule& times, bool fine, int points, const std::string& title) const;
    spice::Waves simulate(const Plan& plan, bool fine, int points, const std::string& label, Schedule& times) const;

    std::vector<OutputLevels> walk();
    // One run from a start state, measured for every arc that it shows
    std::vector<Measured> timing(const std::vector<const ArcSpec*>& arcs, const StartState& state, double slew, double load,
                                 const std::string& label) const;
    Measured measure(const ArcSpec& arc, const spice::Waves& waves, const Schedule& times, const std::string& label) const;
    double capacitance(const std::string& pin, const StartState& state, const std::string& label) const;
    // A switch pin's capacitance, with every other signal pin held by a source
    double held_capacitance(const HeldCapacitance& held, const std::string& label) const;
    // A leakage state's power, W; a switch has its outputs held by sources as well
    double leakage(const std::string& when, const std::string& label) const;
    // The Liberty of a switch: its pin capacitances and leakage, and a gate's arcs
    liberty::Cell run_switch(std::vector<std::string>& report);
    // Throws CharError where any run misses a threshold by less than the margin, and reports the least clearance
    void check_margins(const std::vector<std::vector<Measured>>& measured, std::vector<std::string>& report) const;
    // One run of a gate's arc from the side levels of the other inputs
    Measured gate_timing(const ArcSpec& arc, const Vector& side, double slew, double load, const std::string& label) const;
    // Searches the constraints of one group together, each pin with its own gap; gives each one's limit
    std::vector<double> constraints(const std::vector<ConstraintRun>& group, const OutputLevels& stored, double data_slew,
                                    double clock_slew, const std::string& label) const;
    // Searches a hold after the clock falls, judged by the output that each pin holds low until then
    std::vector<double> hold_after_fall(const std::vector<ConstraintRun>& group, double data_slew, double clock_slew,
                                        const std::string& label) const;

    const CharJob& job_;
    spice::EdgeShape rise_, fall_;
    double vdd_ = 0, step_ = 0, quick_ = 0;
    std::vector<std::string> ports_, inputs_, outputs_, sources_;
    std::vector<Vector> vectors_;
    std::map<std::string, std::pair<double, double>> bounds_;
};

Schedule Characteriser::schedule(const Plan& plan) const {
    Schedule times;
    double ramp = 0;
    double earliest = 0;
    for (std::size_t k = 0; k < plan.events.size(); ++k) {
        ramp = std::max(ramp, spice::ramp_length(plan.events[k].slew, rise_));
        earliest = k == 0 ? plan.events[k].offset : std::min(earliest, plan.events[k].offset);
    }

    // Replay the path one step apart
    double last = 0;
    for (std::size_t at = 1; at < plan.path.size(); ++at)
        for (const std::string& pin : inputs_)
            if (plan.path[at].levels.at(pin) != plan.path[at - 1].levels.at(pin)) {
                times.edges[pin].push_back({static_cast<double>(at) * step_, quick_});
                last = std::max(last, static_cast<double>(at) * step_);
            }

    // Place the events after the path has settled
    if (plan.events.empty()) {
        times.watch = 0;
        times.end = static_cast<double>(plan.path.size()) * step_;
        return times;
    }
    times.watch = (plan.path.size() > 1 ? static_cast<double>(plan.path.size()) : 0.02) * step_;
    const double start = times.watch + ramp - earliest;
    for (const Event& event : plan.events) {
        times.event_times.push_back(start + event.offset);
        last = std::max(last, start + event.offset);
        for (const std::string& pin : event.pins) times.edges[pin].push_back({start + event.offset, event.slew});
    }
    for (auto& [pin, edges] : times.edges)
        std::sort(edges.begin(), edges.end(), [](const spice::Edge& a, const spice::Edge& b) { return a.time < b.time; });
    times.end = last + ramp + step_;
    return times;
}

std::string Characteriser::header(const std::string& title) const {
    std::ostringstream out;
    out << "* ed-char " << job_.model.name << " at " << job_.corner.name << ": " << title << "\n";
    out << spice::model_lines(job_.corner, job_.pdk_root) << ".option seed=1\n.include \"" << job_.netlist << "\"\n";

    // Place the cell on its supplies
    out << "xdut";
    for (const std::string& port : ports_) out << " " << node(port);
    out << " " << job_.model.name << "\n";
    for (const std::string& supply : job_.model.supplies) out << "v" << node(supply) << " " << node(supply) << " 0 " << number(supply_volts(supply)) << "\n";
    return out.str();
}

std::string Characteriser::deck(const Plan& plan, const Schedule& times, bool fine, int points, const std::string& title) const {
    std::ostringstream out;
    out << header(title);

    // Drive the inputs and load the outputs
    const double tail = times.end + step_;
    for (const std::string& pin : inputs_) {
        const auto found = times.edges.find(pin);
        const std::vector<spice::Edge> none;
        const auto points_of = spice::pwl(plan.path.front().levels.at(pin) == 1, found == times.edges.end() ? none : found->second, 0,
                                          vdd_, rise_, fall_, tail);
        out << "v" << node(pin) << " " << node(pin) << " 0 pwl(";
        for (std::size_t k = 0; k < points_of.size(); ++k) out << (k ? "\n+ " : "") << number(points_of[k].first) << " " << number(points_of[k].second, 9);
        out << ")\n";
    }
    for (const std::string& pin : outputs_) out << "cload_" << node(pin) << " " << node(pin) << " 0 " << number(plan.load) << "\n";

    // Run the transient as sign-off runs its own
    const double amperes = job_.setup.walk_load * 1e-12 * vdd_ / step_;
    out << ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=" << (fine ? "0.15" : "0.5") << " abstol=" << number(amperes / 1000, 3)
        << "\n";
    std::string saved;
    for (const std::string& pin : inputs_) saved += " v(" + node(pin) + ")";
    for (const std::string& pin : outputs_) saved += " v(" + node(pin) + ")";
    for (const std::string& source : sources_) saved += " i(v" + node(source) + ")";
    const double longest = (times.end - times.watch) / points;
    out << ".control\nset wr_singlescale\nsave" << saved << "\n";
    out << "tran " << number(longest / 10, 6) << " " << number(times.end) << " " << number(std::max(0.0, times.watch - longest)) << " "
        << number(longest, 6) << "\n";
    out << "wrdata waves.txt" << saved << "\nquit\n.endc\n.end\n";
    return out.str();
}

spice::Waves Characteriser::simulate(const Plan& plan, bool fine, int points, const std::string& label, Schedule& times) const {
    times = schedule(plan);
    const std::string folder = job_.work + "/" + label;
    spice::run(folder, deck(plan, times, fine, points, label), job_.pdk_root);
    std::vector<std::string> names;
    for (const std::string& pin : inputs_) names.push_back(pin);
    for (const std::string& pin : outputs_) names.push_back(pin);
    for (const std::string& source : sources_) names.push_back("i " + source);
    return spice::Waves::read(folder + "/waves.txt", names, times.end);
}

std::vector<OutputLevels> Characteriser::walk() {
    Plan plan{vectors_, {}, job_.setup.walk_load * 1e-12};
    Schedule times;
    const spice::Waves waves = simulate(plan, false, 6 * static_cast<int>(vectors_.size()), "walk", times);
    std::vector<OutputLevels> levels;
    for (std::size_t at = 0; at < vectors_.size(); ++at) {
        OutputLevels row;
        for (const std::string& pin : outputs_) row[pin] = level_of(pin, waves.at(pin, (static_cast<double>(at) + 0.9) * step_));
        levels.push_back(row);
    }
    return levels;
}

std::vector<Measured> Characteriser::timing(const std::vector<const ArcSpec*>& arcs, const StartState& state, double slew,
                                            double load, const std::string& label) const {
    Plan plan{std::vector<Vector>(vectors_.begin(), vectors_.begin() + static_cast<long>(state.step)), {{state.moved, 0, slew}}, load};
    Schedule times;
    const spice::Waves waves = simulate(plan, true, 20, label, times);
    std::vector<Measured> found;
    for (const ArcSpec* arc : arcs) found.push_back(measure(*arc, waves, times, label));
    return found;
}

Measured Characteriser::measure(const ArcSpec& arc, const spice::Waves& waves, const Schedule& times, const std::string& label) const {
    const double reference = times.event_times.back();
    const spice::EdgeShape& shape = arc.rising ? rise_ : fall_;

    // Take the first crossing of each threshold
    Measured found;
    const auto middle = waves.crossings(arc.pin, shape.middle * vdd_, arc.rising);
    const auto lower_cross = waves.crossings(arc.pin, shape.lower * vdd_, arc.rising);
    const auto upper_cross = waves.crossings(arc.pin, shape.upper * vdd_, arc.rising);
    if (middle.empty() || lower_cross.empty() || upper_cross.empty())
        throw CharError(job_.work + "/" + label + ": " + arc.pin + " does not cross the thresholds");
    found.delay = middle.front() - reference;
    found.slew = std::fabs(upper_cross.front() - lower_cross.front());
    found.from = waves.column(arc.pin).front();
    found.to = waves.column(arc.pin).back();

    // Sum what the supplies deliver, less their standing currents
    for (const std::string& supply : job_.model.supplies) found.energy += supply_volts(supply) * -waves.charge("i " + supply);
    return found;
}

double Characteriser::capacitance(const std::string& pin, const StartState& state, const std::string& label) const {
    Plan plan{std::vector<Vector>(vectors_.begin(), vectors_.begin() + static_cast<long>(state.step)), {{{pin}, 0, quick_}},
              job_.setup.loads.front() * 1e-12};
    Schedule times;
    const spice::Waves waves = simulate(plan, true, 20, label, times);
    return std::fabs(waves.charge("i " + pin)) / vdd_;
}

double Characteriser::held_capacitance(const HeldCapacitance& held, const std::string& label) const {
    // Place a quiet ramp before the edge, and let the cell settle for a whole nominal ramp after it
    const double slew = job_.setup.walk_slew * 1e-9;
    const double ramp = spice::ramp_length(slew, rise_);
    const double edge = ramp + rise_.middle * ramp;
    const double end = 2 * ramp + spice::ramp_length(job_.setup.nominal_slew * 1e-9, rise_);

    // Hold every other signal pin, the outputs too, and ramp the pin
    std::ostringstream out;
    out << header("capacitance of " + held.pin + " with " + held.held);
    for (const auto& [pin, level] : held.levels) out << "v" << node(pin) << " " << node(pin) << " 0 " << number(level ? vdd_ : 0.0) << "\n";
    const auto points = spice::pwl(false, {{edge, slew}}, 0, vdd_, rise_, fall_, end);
    out << "v" << node(held.pin) << " " << node(held.pin) << " 0 pwl(";
    for (std::size_t k = 0; k < points.size(); ++k) out << (k ? " " : "") << number(points[k].first) << " " << number(points[k].second, 9);
    out << ")\n";

    // Sweep the pin first for the current that flows at each level, as through a clamp that is on.
    // Then sample the ramp finely, since the charge is the integral of its current. ngspice takes a
    // tenth of the largest step after each corner of the ramp, and the integral misses half of that step.
    const std::string saved = " v(" + node(held.pin) + ") i(v" + node(held.pin) + ")";
    out << ".option noinit klu method=gear reltol=1e-4 chgtol=1e-18\n.control\nset wr_singlescale\nsave" << saved << "\n";
    out << "dc v" << node(held.pin) << " 0 " << number(vdd_) << " " << number(vdd_ / 400) << "\n";
    out << "wrdata sweep.txt" << saved << "\n";
    out << "tran " << number(ramp / 200, 6) << " " << number(end) << " 0 " << number(ramp / 200, 6) << "\n";
    out << "wrdata waves.txt" << saved << "\nquit\n.endc\n.end\n";
    const std::string folder = job_.work + "/" + label;
    spice::run(folder, out.str(), job_.pdk_root);
    const spice::Waves sweep = spice::Waves::read(folder + "/sweep.txt", {held.pin, "i " + held.pin}, vdd_);
    const spice::Waves waves = spice::Waves::read(folder + "/waves.txt", {held.pin, "i " + held.pin}, end);

    // Take the charge that the source delivers, which flows out of its positive end, less the
    // current that the sweep gives at each level
    const std::vector<double>& time = waves.time();
    const std::vector<double>& volts = waves.column(held.pin);
    const std::vector<double>& amperes = waves.column("i " + held.pin);
    double charge = 0;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double before = amperes[k] - sweep.at("i " + held.pin, volts[k]);
        const double after = amperes[k + 1] - sweep.at("i " + held.pin, volts[k + 1]);
        charge += (before + after) / 2 * (time[k + 1] - time[k]);
    }
    const double farads = -charge / vdd_;
    if (!(farads > 0)) throw CharError(folder + "/deck.sp: the ramp on " + held.pin + " draws no charge from its source");
    return farads;
}

double Characteriser::leakage(const std::string& when, const std::string& label) const {
    // Read the state as a product of pins
    std::map<std::string, int> levels = product_levels(when, job_.model.source, "the leakage state");
    for (const auto& [pin, level] : levels)
        if (std::find(inputs_.begin(), inputs_.end(), pin) == inputs_.end() && std::find(outputs_.begin(), outputs_.end(), pin) == outputs_.end())
            throw CharError(job_.model.source + ": the leakage state '" + when + "' names " + pin + ", which is no pin");

    // Drive the outputs of a switch with no function too, since such an output floats while the
    // switch is off and has no DC state
    const bool held_outputs = job_.model.is_switch() && job_.model.functions.empty();
    std::vector<std::string> driven = inputs_;
    std::vector<std::string> powered = sources_;
    if (held_outputs) {
        driven.insert(driven.end(), outputs_.begin(), outputs_.end());
        powered.insert(powered.end(), outputs_.begin(), outputs_.end());
    }
    for (const std::string& pin : driven)
        if (!levels.count(pin)) throw CharError(job_.model.source + ": the leakage state '" + when + "' does not set " + pin);

    // Solve the operating point with the outputs started at their levels
    std::ostringstream out;
    out << header("leakage " + when);
    for (const std::string& pin : driven) out << "v" << node(pin) << " " << node(pin) << " 0 " << number(levels[pin] ? vdd_ : 0.0) << "\n";
    for (const std::string& pin : outputs_)
        if (levels.count(pin) && !held_outputs) out << ".nodeset v(" << node(pin) << ")=" << number(levels[pin] ? vdd_ : 0.0) << "\n";
    out << ".option klu abstol=1e-9 vntol=1e-5 itl1=1000\n.control\nop\nlet leakage_w = 0";
    for (const std::string& source : powered) out << " - v(" << node(source) << ") * i(v" << node(source) << ")";
    out << "\nprint leakage_w\n";
    for (std::size_t k = 0; k < outputs_.size(); ++k) out << "let level_" << k << " = v(" << node(outputs_[k]) << ")\nprint level_" << k << "\n";
    out << "quit\n.endc\n.end\n";
    const std::string folder = job_.work + "/" + label;
    const auto values = spice::printed_values(spice::run(folder, out.str(), job_.pdk_root), folder + "/deck.sp");

    // Check that the state held
    for (std::size_t k = 0; k < outputs_.size(); ++k) {
        const auto found = values.find("level_" + std::to_string(k));
        if (found == values.end()) throw CharError(folder + "/deck.sp: no level of " + outputs_[k] + " was printed");
        if (levels.count(outputs_[k]) && level_of(outputs_[k], found->second) != levels[outputs_[k]])
            throw CharError(folder + "/deck.sp: the state '" + when + "' does not hold, " + outputs_[k] + " settles at " + number(found->second, 4) + " V");
    }
    const auto watts = values.find("leakage_w");
    if (watts == values.end()) throw CharError(folder + "/deck.sp: no leakage was printed");
    return watts->second;
}

std::vector<double> Characteriser::constraints(const std::vector<ConstraintRun>& group, const OutputLevels& stored,
                                               double data_slew, double clock_slew, const std::string& label) const {
    const ConstraintSpec& first = *group.front().spec;
    const std::size_t clock_step = group.front().clock_step;
    const bool setup = first.type == "setup_rising";
    if (first.type == "hold_falling") return hold_after_fall(group, data_slew, clock_slew, label);

    // Build the run for each pin's gap between its data edge and the clock edge, each at its own middle crossing
    const auto plan_for = [&](const std::vector<double>& gaps) {
        Plan plan;
        plan.load = job_.setup.loads.front() * 1e-12;
        plan.events = {{{first.related}, 0, clock_slew}};
        if (setup) {
            plan.path.assign(vectors_.begin(), vectors_.begin() + static_cast<long>(clock_step - 1));
            if (plan.path.empty()) throw CharError(job_.model.name + ": the data step of " + first.pin + " has no vector before it");

            // Move the data step's other pins a step ahead of the data edges
            Vector others = vectors_[clock_step - 1];
            for (const ConstraintRun& run : group) others.levels[run.spec->pin] = plan.path.back().levels.at(run.spec->pin);
            if (others.levels != plan.path.back().levels) plan.path.push_back(others);
        } else {
            plan.path.assign(vectors_.begin(), vectors_.begin() + static_cast<long>(clock_step));
        }
        for (std::size_t k = 0; k < group.size(); ++k)
            plan.events.push_back({{group[k].spec->pin}, setup ? -gaps[k] : gaps[k], data_slew});
        return plan;
    };

    // Judge each pin by its stored level and the delay of its output; -1 where it did not store
    const auto owner = [&](const std::string& output) {
        for (std::size_t k = 0; k < group.size(); ++k)
            if (std::find(group[k].owned.begin(), group[k].owned.end(), output) != group[k].owned.end()) return static_cast<int>(k);
        return -1;
    };
    int count = 0;
    const auto delays_at = [&](const std::vector<double>& gaps) {
        Schedule times;
        const spice::Waves waves = simulate(plan_for(gaps), true, 20, label + "-" + std::to_string(count++), times);
        const double clock = times.event_times.front();

        // Require the outputs to settle where the vectors left them, each pin answering for its own
        std::vector<double> delays(group.size(), -1);
        bool shared_kept = true;
        std::vector<bool> kept(group.size(), true);
        for (const std::string& pin : outputs_) {
            const double end = waves.column(pin).back();
            const bool where = stored.at(pin) == 1 ? end >= bounds_.at(pin).second : end <= bounds_.at(pin).first;
            const int k = owner(pin);
            if (k < 0) shared_kept = shared_kept && where;
            else kept[static_cast<std::size_t>(k)] = kept[static_cast<std::size_t>(k)] && where;
        }
        for (std::size_t k = 0; k < group.size(); ++k) {
            if (!shared_kept || !kept[k]) continue;
            for (double time : waves.crossings(group[k].output, rise_.middle * vdd_, true))
                if (time > clock - step_) {
                    delays[k] = time - clock;
                    break;
                }
        }
        return delays;
    };

    // Take each pin's delay with a whole step of margin
    const std::size_t size = group.size();
    const std::vector<double> reference = delays_at(std::vector<double>(size, step_));
    for (std::size_t k = 0; k < size; ++k)
        if (reference[k] < 0)
            throw CharError(job_.work + "/" + label + ": " + group[k].spec->pin + " is not stored even with a whole step of margin");
    const auto passes = [&](const std::vector<double>& gaps) {
        const std::vector<double> delays = delays_at(gaps);
        std::vector<bool> passed(size);
        for (std::size_t k = 0; k < size; ++k) passed[k] = delays[k] >= 0 && delays[k] <= (1 + job_.setup.push_out) * reference[k];
        return passed;
    };

    // Search each pin between a failing and a passing gap, all in the same runs
    std::vector<double> failing(size, -step_);
    std::vector<double> passing(size, step_);
    const std::vector<bool> wrong_side = passes(failing);
    for (std::size_t k = 0; k < size; ++k)
        if (wrong_side[k])
            throw CharError(job_.work + "/" + label + ": " + group[k].spec->pin + " is still stored with its data a whole step on the wrong side");
    return bisect(failing, passing, passes);
}

std::vector<double> Characteriser::hold_after_fall(const std::vector<ConstraintRun>& group, double data_slew, double clock_slew,
                                                   const std::string& label) const {
    const ConstraintSpec& first = *group.front().spec;
    const std::size_t size = group.size();

    // Replay the vectors up to the fall, then move the clock and each data pin its gap after it
    const auto plan_for = [&](const std::vector<double>& gaps) {
        Plan plan;
        plan.load = job_.setup.loads.front() * 1e-12;
        plan.path.assign(vectors_.begin(), vectors_.begin() + static_cast<long>(group.front().clock_step));
        plan.events = {{{first.related}, 0, clock_slew}};
        for (std::size_t k = 0; k < size; ++k) plan.events.push_back({{group[k].spec->pin}, gaps[k], data_slew});
        return plan;
    };

    // Pass a pin while the output that it holds low stays at or below its 0 level after the path
    int count = 0;
    const auto passes = [&](const std::vector<double>& gaps) {
        Schedule times;
        const spice::Waves waves = simulate(plan_for(gaps), true, 20, label + "-" + std::to_string(count++), times);
        std::vector<bool> passed(size);
        for (std::size_t k = 0; k < size; ++k) {
            const std::vector<double>& volts = waves.column(group[k].output);
            double peak = -vdd_;
            for (std::size_t i = 0; i < volts.size(); ++i)
                if (waves.time()[i] >= times.watch) peak = std::max(peak, volts[i]);
            passed[k] = peak <= bounds_.at(group[k].output).first;
        }
        return passed;
    };

    // Search each pin between a failing and a passing gap, all in the same runs
    std::vector<double> failing(size, -step_);
    std::vector<double> passing(size, step_);
    const std::vector<bool> wrong_side = passes(failing);
    const std::vector<bool> right_side = passes(passing);
    for (std::size_t k = 0; k < size; ++k) {
        if (wrong_side[k])
            throw CharError(job_.work + "/" + label + ": " + group[k].output + " stays low although " + group[k].spec->pin +
                            " changes a whole step before " + first.related + " falls");
        if (!right_side[k])
            throw CharError(job_.work + "/" + label + ": " + group[k].output + " rises although " + group[k].spec->pin +
                            " changes a whole step after " + first.related + " falls");
    }
    return bisect(failing, passing, passes);
}

void Characteriser::check_margins(const std::vector<std::vector<Measured>>& measured, std::vector<std::string>& report) const {
    const CellModel& model = job_.model;
    const LibertySetup& setup = job_.setup;
    std::vector<std::string> misses;
    double least = 1;
    for (std::size_t a = 0; a < model.arcs.size(); ++a)
        for (std::size_t k = 0; k < measured[a].size(); ++k) {
            const Measured& m = measured[a][k];
            const std::string miss = margin_miss(m.from, m.to, model.arcs[a].rising, setup.thresholds, setup.margin, vdd_);
            if (!miss.empty()) misses.push_back(model.arcs[a].related + " to " + model.arcs[a].pin + " run " + std::to_string(k) + ": " + miss);
            const double lower = setup.thresholds.slew_lower_rise / 100, upper = setup.thresholds.slew_upper_rise / 100;
            const double low_end = model.arcs[a].rising ? m.from : m.to, high_end = model.arcs[a].rising ? m.to : m.from;
            least = std::min({least, lower - low_end / vdd_, high_end / vdd_ - upper});
        }
    if (!misses.empty()) throw CharError(model.name + " at " + job_.corner.name + ": " + std::to_string(misses.size()) + " runs miss a threshold by less than the margin; first " + misses.front());
    report.push_back("least clearance of a threshold: " + number(100 * least, 3) + "% of vdd, against a margin of " + number(100 * setup.margin, 3) + "%");
}

Measured Characteriser::gate_timing(const ArcSpec& arc, const Vector& side, double slew, double load, const std::string& label) const {
    Vector start = side;
    start.levels[arc.related] = arc.sense == "positive_unate" ? (arc.rising ? 0 : 1) : (arc.rising ? 1 : 0);
    Plan plan{{start}, {{{arc.related}, 0, slew}}, load};
    Schedule times;
    const spice::Waves waves = simulate(plan, true, 400, label, times);
    return measure(arc, waves, times, label);
}

liberty::Cell Characteriser::run_switch(std::vector<std::string>& report) {
    const CellModel& model = job_.model;
    const LibertySetup& setup = job_.setup;
    const std::vector<double>& load_index = model.loads.empty() ? setup.loads : model.loads;
    const std::size_t slews = setup.slews.size(), loads = load_index.size();

    // Queue one run for each pin's capacitance and each leakage state
    spice::Pool pool(job_.workers);
    std::vector<double> capacitances(model.capacitance.size());
    for (std::size_t k = 0; k < model.capacitance.size(); ++k)
        pool.add([&, k] { capacitances[k] = held_capacitance(model.capacitance[k], "capacitance-" + model.capacitance[k].pin); });
    std::vector<double> leakages(model.leakage.size());
    for (std::size_t k = 0; k < model.leakage.size(); ++k)
        pool.add([&, k] { leakages[k] = leakage(model.leakage[k], "leakage" + std::to_string(k)); });
    std::size_t runs = model.capacitance.size() + model.leakage.size();

    // Find the side levels under which each arc of a gate shows, and queue a run at each point
    std::vector<std::vector<Vector>> sides(model.arcs.size());
    std::vector<std::vector<Measured>> measured(model.arcs.size());
    for (std::size_t a = 0; a < model.arcs.size(); ++a) {
        sides[a] = sensitising(model, model.arcs[a], inputs_);
        if (sides[a].empty())
            throw CharError(model.source + ": no levels of the other inputs let " + model.arcs[a].related + " move " + model.arcs[a].pin + " as " +
                            model.arcs[a].sense);
        measured[a].resize(sides[a].size() * slews * loads);
        for (std::size_t s = 0; s < sides[a].size(); ++s)
            for (std::size_t i = 0; i < slews; ++i)
                for (std::size_t j = 0; j < loads; ++j) {
                    const std::string label = "arc" + std::to_string(a) + "-side" + std::to_string(s) + "-slew" + std::to_string(i) + "-load" + std::to_string(j);
                    pool.add([&, a, s, i, j, label] {
                        measured[a][(s * slews + i) * loads + j] = gate_timing(model.arcs[a], sides[a][s], setup.slews[i] * 1e-9, load_index[j] * 1e-12, label);
                    });
                    ++runs;
                }
    }
    say(std::to_string(runs) + " runs on " + std::to_string(job_.workers) + " workers");
    pool.wait();

    // Check every edge against the thresholds
    if (!model.arcs.empty()) check_margins(measured, report);

    // Build the cell, with each output's function where the switch gates a clock
    liberty::Cell cell;
    cell.name = model.name;
    cell.area = model.area;
    for (std::size_t k = 0; k < model.capacitance.size(); ++k) {
        const HeldCapacitance& held = model.capacitance[k];
        liberty::Pin entry;
        entry.name = held.pin;
        for (const auto& [pin, direction] : model.pins)
            if (pin == held.pin) entry.direction = direction;
        entry.capacitance = capacitances[k] * 1e12;
        const auto function = model.functions.find(held.pin);
        if (function != model.functions.end()) {
            entry.function = function->second;
            entry.max_capacitance = load_index.back();
        }
        cell.pins.push_back(entry);
        cell.notes.push_back("capacitance of " + held.pin + ": a ramp from 0 to vdd with " + held.held + " held");
        report.push_back("capacitance of " + held.pin + " with " + held.held + " held: " + number(capacitances[k] * 1e15, 4) + " fF");
    }

    // Tabulate each arc from its slowest side levels at every point, one timing group a related pin
    for (std::size_t a = 0; a < model.arcs.size(); ++a) {
        const ArcSpec& arc = model.arcs[a];
        const ArcTables tables = slowest_tables(measured[a], sides[a].size(), slews, loads);
        const std::string edge = arc.rising ? "rise" : "fall";
        liberty::Pin* pin = nullptr;
        for (liberty::Pin& entry : cell.pins)
            if (entry.name == arc.pin) pin = &entry;
        if (!pin) throw CharError(model.name + ": no pin " + arc.pin);
        liberty::Timing* timing = nullptr;
        for (liberty::Timing& group : pin->timing)
            if (group.related_pin == arc.related && group.timing_sense == arc.sense) timing = &group;
        if (!timing) {
            pin->timing.push_back({arc.related, arc.type, arc.sense, "", {}});
            timing = &pin->timing.back();
        }
        timing->tables["cell_" + edge] = {"ed_delay", setup.slews, load_index, tables.delays};
        timing->tables[edge + "_transition"] = {"ed_delay", setup.slews, load_index, tables.transitions};
        liberty::InternalPower* power = nullptr;
        for (liberty::InternalPower& group : pin->power)
            if (group.related_pin == arc.related) power = &group;
        if (!power) {
            pin->power.push_back({arc.related, "", {}});
            power = &pin->power.back();
        }
        power->tables[edge + "_power"] = {"ed_energy", setup.slews, load_index, tables.energies};

        // Note the side levels
        for (const Vector& side : sides[a]) {
            std::string levels;
            for (const auto& [name, level] : side.levels)
                if (name != arc.related) levels += (levels.empty() ? "" : " ") + name + "=" + std::to_string(level);
            const std::string note = arc.related + " to " + arc.pin + " " + edge + ": with " + levels;
            cell.notes.push_back(note);
            report.push_back(note);
        }
    }

    add_leakage(cell, model.leakage, leakages);
    for (std::size_t k = 0; k < model.leakage.size(); ++k)
        report.push_back("leakage with " + model.leakage[k] + ": " + number(leakages[k] * 1e12, 4) + " pW");
    return cell;
}

liberty::Cell Characteriser::run(std::vector<std::string>& report) {
    const CellModel& model = job_.model;
    const LibertySetup& setup = job_.setup;
    if (model.is_switch()) return run_switch(report);

    // Walk the vectors and find the start states
    say("walking " + std::to_string(vectors_.size()) + " vectors");
    const std::vector<OutputLevels> circuit = walk();
    const std::vector<bool> known = model_known(model, vectors_);
    const std::vector<StartState> states = start_states(vectors_, circuit, known);

    std::vector<std::vector<StartState>> arc_states;
    for (const ArcSpec& arc : model.arcs) {
        std::vector<StartState> shown;
        for (const StartState& state : states)
            if (shows(state, arc, vectors_)) shown.push_back(state);
        std::size_t least = shown.empty() ? 0 : shown.front().moved.size();
        for (const StartState& state : shown) least = std::min(least, state.moved.size());
        shown.erase(std::remove_if(shown.begin(), shown.end(), [&](const StartState& s) { return s.moved.size() != least; }), shown.end());
        if (shown.empty())
            throw CharError(model.name + ": no judged step of its vectors shows " + arc.related + " to " + arc.pin + (arc.rising ? " rise" : " fall"));
        arc_states.push_back(shown);
    }

    // Gather the arcs that each start state shows, since one run serves all of them
    const std::size_t slews = setup.slews.size(), loads = setup.loads.size();
    std::vector<std::vector<Measured>> measured(model.arcs.size());
    std::map<std::size_t, std::vector<std::pair<std::size_t, std::size_t>>> shown_by;  // step: arc and its state index
    std::map<std::size_t, const StartState*> state_at;
    for (std::size_t a = 0; a < model.arcs.size(); ++a) {
        measured[a].resize(arc_states[a].size() * slews * loads);
        for (std::size_t s = 0; s < arc_states[a].size(); ++s) {
            shown_by[arc_states[a][s].step].push_back({a, s});
            state_at[arc_states[a][s].step] = &arc_states[a][s];
        }
    }

    // Queue one timing run for each start state and point
    spice::Pool pool(job_.workers);
    std::size_t runs = 0;
    for (const auto& [step, shown] : shown_by)
        for (std::size_t i = 0; i < slews; ++i)
            for (std::size_t j = 0; j < loads; ++j) {
                const std::string label = "step" + std::to_string(step) + "-slew" + std::to_string(i) + "-load" + std::to_string(j);
                const StartState* state = state_at[step];
                pool.add([&, shown, state, i, j, label] {
                    std::vector<const ArcSpec*> arcs;
                    for (const auto& [a, s] : shown) arcs.push_back(&model.arcs[a]);
                    const std::vector<Measured> found = timing(arcs, *state, setup.slews[i] * 1e-9, setup.loads[j] * 1e-12, label);
                    for (std::size_t k = 0; k < shown.size(); ++k)
                        measured[shown[k].first][(shown[k].second * slews + i) * loads + j] = found[k];
                });
                ++runs;
            }

    // Queue the capacitance of each input on its first judged rise, alone where the vectors allow
    std::map<std::string, double> capacitances;
    std::mutex guard;
    for (const std::string& pin : inputs_) {
        auto first = states.end();
        for (auto s = states.begin(); s != states.end(); ++s) {
            const bool rises = std::find(s->moved.begin(), s->moved.end(), pin) != s->moved.end() && vectors_[s->step].levels.at(pin) == 1;
            if (rises && (first == states.end() || s->moved.size() < first->moved.size())) first = s;
        }
        if (first == states.end()) throw CharError(model.name + ": no judged step of its vectors raises " + pin);
        pool.add([&, pin, first] {
            const double farads = capacitance(pin, *first, "capacitance-" + pin);
            const std::lock_guard<std::mutex> lock(guard);
            capacitances[pin] = farads;
        });
        ++runs;
    }

    // Queue the leakage states
    std::vector<double> leakages(model.leakage.size());
    for (std::size_t k = 0; k < model.leakage.size(); ++k) {
        pool.add([&, k] { leakages[k] = leakage(model.leakage[k], "leakage" + std::to_string(k)); });
        ++runs;
    }

    // Find each constraint's first judged clock edge that its data edge leads or follows
    const std::size_t constraint_slews = setup.constraint_slews.size();
    std::vector<std::vector<double>> constraints(model.constraints.size(), std::vector<double>(constraint_slews * constraint_slews));
    std::vector<std::string> constraint_notes(model.constraints.size());
    std::vector<std::vector<ConstraintRun>> groups;
    std::vector<OutputLevels> group_levels;
    for (std::size_t c = 0; c < model.constraints.size(); ++c) {
        const ConstraintSpec& spec = model.constraints[c];
        const bool setup_kind = spec.type == "setup_rising";
        const bool after_fall = spec.type == "hold_falling";
        ConstraintRun found{c, &spec, 0, "", {}};
        OutputLevels stored;
        for (const StartState& state : states) {
            const std::size_t k = state.step;
            if (state.moved != std::vector<std::string>{spec.related} || vectors_[k].levels.at(spec.related) != (after_fall ? 0 : 1)) continue;
            const std::size_t data_step = setup_kind ? k - 1 : k + 1;
            if (data_step < 1 || data_step >= vectors_.size()) continue;
            const Vector& before = vectors_[data_step - 1];
            const Vector& after = vectors_[data_step];
            if (after.levels.at(spec.pin) != (spec.rising ? 1 : 0) || before.levels.at(spec.pin) == after.levels.at(spec.pin)) continue;

            // Judge a hold after the fall by the output that the pin set low at the rise before it
            if (after_fall) {
                std::size_t rise = k;
                while (rise > 0 && !(vectors_[rise].levels.at(spec.related) == 1 && vectors_[rise - 1].levels.at(spec.related) == 0)) --rise;
                if (rise == 0) continue;
                for (const std::string& pin : set_by(model, vectors_, rise, spec.pin))
                    if (found.output.empty() && state.before.at(pin) == 0) found.output = pin;
                if (!found.output.empty()) {
                    found.clock_step = k;
                    found.owned = {found.output};
                    stored = state.before;
                    break;
                }
                continue;
            }
            for (const std::string& pin : stored_by(model, vectors_, k, spec.pin))
                if (found.output.empty() && state.before.at(pin) == 0 && state.after.at(pin) == 1) found.output = pin;
            if (!found.output.empty()) {
                found.clock_step = k;
                found.owned = set_by(model, vectors_, k, spec.pin);
                stored = state.after;
                break;
            }
        }
        const std::string edge_word = after_fall ? "fall" : "rise";
        if (found.output.empty())
            throw CharError(model.name + ": no judged " + edge_word + " of " + spec.related + " whose data " + spec.pin + " changes next to it with a " +
                            (spec.rising ? "rise" : "fall"));
        constraint_notes[c] = spec.pin + " " + spec.type + " on " + found.output + ", about the " + edge_word + " of " + spec.related +
                              " at vector " + std::to_string(found.clock_step);

        // Join a group of the same kind at the same clock edge whose pins set other outputs
        bool joined = false;
        for (std::vector<ConstraintRun>& group : groups) {
            const ConstraintRun& head = group.front();
            bool apart = head.clock_step == found.clock_step && head.spec->type == spec.type && head.spec->related == spec.related;
            for (const ConstraintRun& member : group)
                for (const std::string& output : member.owned)
                    apart = apart && std::find(found.owned.begin(), found.owned.end(), output) == found.owned.end();
            if (apart) {
                group.push_back(found);
                joined = true;
                break;
            }
        }
        if (!joined) {
            groups.push_back({found});
            group_levels.push_back(stored);
        }
    }

    // Queue one search for each group at each pair of slews
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (std::size_t i = 0; i < constraint_slews; ++i)
            for (std::size_t j = 0; j < constraint_slews; ++j) {
                const std::string label = "constraints" + std::to_string(g) + "-data" + std::to_string(i) + "-clock" + std::to_string(j);
                pool.add([&, g, i, j, label] {
                    const std::vector<double> limits = this->constraints(groups[g], group_levels[g], setup.constraint_slews[i] * 1e-9,
                                                                         setup.constraint_slews[j] * 1e-9, label);
                    for (std::size_t k = 0; k < groups[g].size(); ++k) constraints[groups[g][k].index][i * constraint_slews + j] = limits[k];
                });
                ++runs;
            }
    say(std::to_string(runs) + " runs on " + std::to_string(job_.workers) + " workers");
    pool.wait();

    // Check every edge against the thresholds
    check_margins(measured, report);

    // Build the cell
    liberty::Cell cell;
    cell.name = model.name;
    cell.area = model.area;
    cell.statetables = model.statetables;
    const auto table = [&](const std::string& name, const std::vector<double>& one, const std::vector<double>& two, std::vector<double> values) {
        return liberty::Table{name, one, two, std::move(values)};
    };
    for (const auto& [pin, direction] : model.pins) {
        liberty::Pin entry;
        entry.name = pin;
        entry.direction = direction;
        if (direction == "input") {
            entry.clock = std::find(model.clocks.begin(), model.clocks.end(), pin) != model.clocks.end();
            entry.capacitance = capacitances.at(pin) * 1e12;
        } else {
            entry.state_function = model.functions.at(pin);
            entry.max_capacitance = setup.loads.back();
        }
        cell.pins.push_back(entry);
    }
    for (const liberty::Statetable& statetable : model.statetables) {
        std::istringstream nodes(statetable.nodes);
        for (std::string name; nodes >> name;) {
            liberty::Pin entry;
            entry.name = name;
            entry.direction = "internal";
            entry.internal_node = name;
            cell.pins.push_back(entry);
        }
    }
    const auto pin_named = [&](const std::string& name) -> liberty::Pin& {
        for (liberty::Pin& pin : cell.pins)
            if (pin.name == name) return pin;
        throw CharError(model.name + ": no pin " + name);
    };

    // Tabulate each arc from its slowest start state at every point
    std::map<std::pair<std::string, std::string>, liberty::InternalPower> powers;
    for (std::size_t a = 0; a < model.arcs.size(); ++a) {
        const ArcSpec& arc = model.arcs[a];
        ArcTables tables = slowest_tables(measured[a], arc_states[a].size(), slews, loads);
        const std::string edge = arc.rising ? "rise" : "fall";
        liberty::Timing timing;
        timing.related_pin = arc.related;
        timing.timing_type = arc.type;
        timing.timing_sense = arc.sense;
        timing.tables["cell_" + edge] = table("ed_delay", setup.slews, setup.loads, std::move(tables.delays));
        timing.tables[edge + "_transition"] = table("ed_delay", setup.slews, setup.loads, std::move(tables.transitions));
        pin_named(arc.pin).timing.push_back(timing);
        liberty::InternalPower& power = powers[{arc.pin, arc.related}];
        power.related_pin = arc.related;
        power.tables[edge + "_power"] = table("ed_energy", setup.slews, setup.loads, std::move(tables.energies));

        // Note where the arc starts
        for (std::size_t s = 0; s < arc_states[a].size(); ++s) {
            const StartState& state = arc_states[a][s];
            const std::string note = arc.related + " to " + arc.pin + " " + edge + ": from vector " + std::to_string(state.step - 1) + " (" +
                                     vector_text(vectors_[state.step - 1]) + ", " + levels_text(state.before) + "), slowest at " +
                                     std::to_string(tables.slowest_count[s]) + " of " + std::to_string(slews * loads) + " points";
            cell.notes.push_back(note);
            report.push_back(note);
        }
    }
    for (auto& [key, power] : powers) pin_named(key.first).power.push_back(power);

    // Tabulate the constraints
    for (std::size_t c = 0; c < model.constraints.size(); ++c) {
        const ConstraintSpec& spec = model.constraints[c];
        liberty::Timing timing;
        timing.related_pin = spec.related;
        timing.timing_type = spec.type;
        std::vector<double> values;
        for (double seconds : constraints[c]) values.push_back(seconds * 1e9);
        timing.tables[std::string(spec.rising ? "rise" : "fall") + "_constraint"] = table("ed_constraint", setup.constraint_slews, setup.constraint_slews, values);
        pin_named(spec.pin).timing.push_back(timing);
        cell.notes.push_back(constraint_notes[c]);
        report.push_back(constraint_notes[c]);
    }

    add_leakage(cell, model.leakage, leakages);

    // Check that sign-off's step covers the slowest edge at every load
    double slowest_edge = 0;
    for (const liberty::Pin& pin : cell.pins)
        for (const liberty::Timing& timing : pin.timing)
            for (const std::string edge : {"rise", "fall"}) {
                const auto delay = timing.tables.find("cell_" + edge);
                const auto transition = timing.tables.find(edge + "_transition");
                if (delay == timing.tables.end() || transition == timing.tables.end()) continue;
                for (std::size_t j = 0; j < loads; ++j)
                    slowest_edge = std::max(slowest_edge, 4 * delay->second.at(0, j) + 5 * transition->second.at(0, j));
            }
    if (slowest_edge > job_.signoff.step_ns)
        throw CharError(model.name + " at " + job_.corner.name + ": four delays and five slews come to " + number(slowest_edge, 4) +
                        " ns, beyond the step of " + number(job_.signoff.step_ns, 4) + " ns; raise step_ns");
    report.push_back("four delays and five slews at the first slew: " + number(slowest_edge, 4) + " ns, within the step of " + number(job_.signoff.step_ns, 4) + " ns");
    return cell;
}

}  // namespace

std::vector<std::string> subcircuit_ports(const std::string& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in) throw CharError(netlist + ": cannot open the netlist");
    std::string joined, line;
    std::vector<std::string> lines;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '+' && !lines.empty()) lines.back() += " " + line.substr(1);
        else lines.push_back(line);
    }
    for (const std::string& text : lines) {
        std::istringstream words(text);
        std::string first, name;
        words >> first >> name;
        if (lower(first) != ".subckt" || lower(name) != lower(cell)) continue;
        std::vector<std::string> ports;
        for (std::string word; words >> word;) {
            if (word.find('=') != std::string::npos) break;
            ports.push_back(word);
        }
        return ports;
    }
    throw CharError(netlist + ": no .subckt " + cell);
}

std::vector<StartState> start_states(const std::vector<Vector>& vectors, const std::vector<OutputLevels>& circuit,
                                     const std::vector<bool>& model_known) {
    if (circuit.size() != vectors.size() || model_known.size() != vectors.size())
        throw CharError("the circuit's levels, the model and the vectors differ in length");
    const auto all_known = [](const OutputLevels& levels) {
        return std::all_of(levels.begin(), levels.end(), [](const auto& entry) { return entry.second >= 0; });
    };
    std::set<std::tuple<std::map<std::string, int>, std::map<std::string, int>, OutputLevels, OutputLevels>> seen;
    std::vector<StartState> found;
    for (std::size_t at = 1; at < vectors.size(); ++at) {
        if (!vectors[at - 1].judged || !model_known[at - 1] || !all_known(circuit[at - 1]) || !all_known(circuit[at])) continue;
        if (!seen.insert({vectors[at - 1].levels, vectors[at].levels, circuit[at - 1], circuit[at]}).second) continue;
        StartState state;
        state.step = at;
        for (const auto& [pin, level] : vectors[at].levels)
            if (vectors[at - 1].levels.at(pin) != level) state.moved.push_back(pin);
        state.before = circuit[at - 1];
        state.after = circuit[at];
        found.push_back(state);
    }
    return found;
}

bool shows(const StartState& state, const ArcSpec& arc, const std::vector<Vector>& vectors) {
    if (std::find(state.moved.begin(), state.moved.end(), arc.related) == state.moved.end()) return false;
    const auto before = state.before.find(arc.pin), after = state.after.find(arc.pin);
    if (before == state.before.end() || after == state.after.end()) return false;
    if (before->second != (arc.rising ? 0 : 1) || after->second != (arc.rising ? 1 : 0)) return false;
    const int related = vectors.at(state.step).levels.at(arc.related);
    if (arc.type == "rising_edge") return related == 1;
    if (arc.type == "falling_edge") return related == 0;
    if (arc.sense == "positive_unate") return related == (arc.rising ? 1 : 0);
    if (arc.sense == "negative_unate") return related == (arc.rising ? 0 : 1);
    return true;
}

namespace {

liberty::Levels levels_of(const Vector& vector) {
    liberty::Levels levels;
    for (const auto& [pin, level] : vector.levels) levels[pin] = level ? Level::High : Level::Low;
    return levels;
}

// The inputs after a step, with the nodes that every statetable stores from the nodes before it
liberty::Levels model_step(const CellModel& model, const liberty::Levels& before, const liberty::Levels& after,
                           const liberty::Levels& nodes) {
    liberty::Levels all = after;
    for (const liberty::Statetable& statetable : model.statetables) {
        const liberty::Levels stored = liberty::next_state(statetable, before, after, nodes);
        all.insert(stored.begin(), stored.end());
    }
    return all;
}

// The inputs and nodes of the model after each vector, from unknown nodes
std::vector<liberty::Levels> model_walk(const CellModel& model, const std::vector<Vector>& vectors) {
    liberty::Levels nodes;
    for (const liberty::Statetable& statetable : model.statetables) {
        std::istringstream names(statetable.nodes);
        for (std::string name; names >> name;) nodes[name] = Level::Unknown;
    }
    std::vector<liberty::Levels> walked;
    for (std::size_t at = 0; at < vectors.size(); ++at) {
        const liberty::Levels after = levels_of(vectors[at]);
        walked.push_back(model_step(model, at ? levels_of(vectors[at - 1]) : after, after, nodes));
        nodes = walked.back();
    }
    return walked;
}

}  // namespace

std::vector<bool> model_known(const CellModel& model, const std::vector<Vector>& vectors) {
    std::vector<bool> known;
    for (const liberty::Levels& all : model_walk(model, vectors)) {
        bool every = true;
        for (const auto& [pin, function] : model.functions)
            if (liberty::evaluate(function, all) == Level::Unknown) every = false;
        known.push_back(every);
    }
    return known;
}

namespace {

// The model's inputs and nodes after a clock step as the vectors run, with the pin held at its
// other level through that step, and with the nodes kept from before the step
struct Outcomes {
    liberty::Levels normal;
    liberty::Levels held;
    liberty::Levels kept;
};

Outcomes with_and_without(const CellModel& model, const std::vector<Vector>& vectors, std::size_t clock_step,
                          const std::string& pin) {
    if (clock_step < 1 || clock_step >= vectors.size()) throw CharError(model.name + ": no clock step " + std::to_string(clock_step));
    const std::vector<liberty::Levels> walked = model_walk(model, vectors);
    liberty::Levels before = levels_of(vectors[clock_step - 1]);
    liberty::Levels after = levels_of(vectors[clock_step]);
    Outcomes outcomes;
    outcomes.normal = model_step(model, before, after, walked[clock_step - 1]);
    outcomes.kept = walked[clock_step - 1];
    for (const auto& [name, level] : after) outcomes.kept[name] = level;
    const Level other = after.at(pin) == Level::High ? Level::Low : Level::High;
    before[pin] = other;
    after[pin] = other;
    outcomes.held = model_step(model, before, after, walked[clock_step - 1]);
    return outcomes;
}

}  // namespace

std::vector<std::string> stored_by(const CellModel& model, const std::vector<Vector>& vectors, std::size_t clock_step,
                                   const std::string& pin) {
    const Outcomes outcomes = with_and_without(model, vectors, clock_step, pin);
    std::vector<std::string> outputs;
    for (const auto& [output, function] : model.functions)
        if (liberty::evaluate(function, outcomes.normal) == Level::High && liberty::evaluate(function, outcomes.held) != Level::High &&
            liberty::evaluate(function, outcomes.kept) != Level::High)
            outputs.push_back(output);
    return outputs;
}

std::vector<std::string> set_by(const CellModel& model, const std::vector<Vector>& vectors, std::size_t clock_step,
                                const std::string& pin) {
    const Outcomes outcomes = with_and_without(model, vectors, clock_step, pin);
    std::vector<std::string> outputs;
    for (const auto& [output, function] : model.functions)
        if (liberty::evaluate(function, outcomes.normal) != liberty::evaluate(function, outcomes.held)) outputs.push_back(output);
    return outputs;
}

std::string margin_miss(double from, double to, bool rising, const liberty::Thresholds& thresholds, double margin, double vdd) {
    const double lower = (rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100;
    const double upper = (rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100;
    const double low_end = rising ? from : to;
    const double high_end = rising ? to : from;
    std::ostringstream why;
    if (low_end > (lower - margin) * vdd)
        why << (rising ? "starts" : "ends") << " at " << number(low_end, 4) << " V, above " << number((lower - margin) * vdd, 4) << " V";
    else if (high_end < (upper + margin) * vdd)
        why << (rising ? "ends" : "starts") << " at " << number(high_end, 4) << " V, below " << number((upper + margin) * vdd, 4) << " V";
    return why.str();
}

std::vector<Vector> sensitising(const CellModel& model, const ArcSpec& arc, const std::vector<std::string>& inputs) {
    const auto function = model.functions.find(arc.pin);
    if (function == model.functions.end()) throw CharError(model.source + ": no function gives " + arc.pin);
    std::vector<std::string> others;
    for (const std::string& pin : inputs)
        if (pin != arc.related) others.push_back(pin);
    if (others.size() > 16) throw CharError(model.source + ": " + arc.pin + " has too many side inputs to try every level");

    // Try every level of the other inputs, and keep those under which the related pin moves the output
    std::vector<Vector> found;
    for (std::size_t code = 0; code < (std::size_t{1} << others.size()); ++code) {
        liberty::Levels levels;
        Vector side;
        for (std::size_t k = 0; k < others.size(); ++k) {
            side.levels[others[k]] = static_cast<int>((code >> k) & 1);
            levels[others[k]] = (code >> k) & 1 ? Level::High : Level::Low;
        }
        levels[arc.related] = Level::Low;
        const Level low = liberty::evaluate(function->second, levels);
        levels[arc.related] = Level::High;
        const Level high = liberty::evaluate(function->second, levels);
        const bool positive = low == Level::Low && high == Level::High;
        const bool negative = low == Level::High && high == Level::Low;
        if ((arc.sense == "positive_unate" && positive) || (arc.sense == "negative_unate" && negative)) {
            side.levels[arc.related] = 0;
            found.push_back(side);
        }
    }
    return found;
}

std::size_t greatest(const std::vector<double>& values) {
    if (values.empty()) throw CharError("no value to take the greatest of");
    return static_cast<std::size_t>(std::max_element(values.begin(), values.end()) - values.begin());
}

liberty::Cell characterise(const CharJob& job, std::vector<std::string>& report) { return Characteriser(job).run(report); }

}  // namespace ed
