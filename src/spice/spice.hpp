// ngspice decks, runs and waveforms
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace ed::spice {

// Raised for a failed run, a missing or garbled output, or a measure that cannot be taken;
// what() names the deck or the file
class SpiceError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A corner of the specification
struct Corner {
    std::string name;
    std::string process;  // tt, ss, ff, sf, fs
    double vdd = 0;
    double temp = 0;
};

// The lines that load the kit's lv MOS models at the corner, and set its temperature
std::string model_lines(const Corner& corner, const std::string& pdk_root);

// The start-up file of a run: one thread, and the kit's compiled device models
std::string spiceinit(const std::string& pdk_root);

// Crossing shares of an input edge, as fractions of the swing
struct EdgeShape {
    double lower = 0.2;
    double middle = 0.5;
    double upper = 0.8;
};

// A straight-ramp edge of an input: it crosses its middle share at time, and takes slew from its
// lower to its upper share
struct Edge {
    double time = 0;
    double slew = 0;
};

// How long a whole straight ramp lasts for a slew between the lower and upper shares
double ramp_length(double slew, const EdgeShape& shape);

// PWL points (time, volts) of an input that starts at start_high and turns over at each edge, in
// time order, between low and high volts; rise and fall give the shares of each direction
std::vector<std::pair<double, double>> pwl(bool start_high, const std::vector<Edge>& edges, double low, double high,
                                           const EdgeShape& rise, const EdgeShape& fall, double end);

// A table of waveforms written by ngspice's wrdata with a single time scale
class Waves {
public:
    // Reads the file for the named columns, in the order they were saved; throws SpiceError for a
    // missing file, a garbled number, a row count that does not fit, or a run that ends before end
    static Waves read(const std::string& path, const std::vector<std::string>& names, double end);

    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& column(const std::string& name) const;

    // Linear interpolation at a time within the table
    double at(const std::string& name, double time) const;

    // Times at which the column crosses level, upward when rising, else downward
    std::vector<double> crossings(const std::string& name, double level, bool rising) const;

    // Integral of the column less its last value (the standing current), over the whole table
    double charge(const std::string& name) const;

private:
    std::vector<double> time_;
    std::map<std::string, std::vector<double>> columns_;
};

// Runs ngspice in batch on deck.sp in its own folder, which it creates and fills with the deck and
// a start-up file; returns the printed output. Throws SpiceError naming the deck when ngspice
// cannot start, exits with an error, or prints an error or a failed measure.
std::string run(const std::string& folder, const std::string& deck, const std::string& pdk_root);

// The lines of an ngspice output that make its results worthless
std::vector<std::string> errors_in(const std::string& output);

// The values printed as "name = number" by print and meas, by lower-case name; throws SpiceError
// for a name printed as failed or with a value that is not a number
std::map<std::string, double> printed_values(const std::string& output, const std::string& where);

// Runs tasks on a fixed number of worker threads; wait() returns once all are done and rethrows the
// first task's failure, after the rest have finished
class Pool {
public:
    explicit Pool(int workers);
    void add(std::function<void()> task);
    void wait();

private:
    int workers_;
    std::vector<std::function<void()>> tasks_;
};

}  // namespace ed::spice
