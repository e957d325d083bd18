// Matched dual-rail outputs
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace ed {

// Raised for a missing or garbled netlist; what() names the file and line
class MatchError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The capacitors of one subcircuit of an extracted netlist, summed between each pair of nets. SPICE
// reads names without case, and Magic writes inner nets in lower case, so every name is upper case.
struct Couplings {
    std::set<std::string> nets;
    std::map<std::pair<std::string, std::string>, double> farads;  // the pair in name order

    double between(const std::string& a, const std::string& b) const;
};

// Reads every capacitor of the subcircuit; throws MatchError for a missing file or subcircuit, or a
// capacitor line that does not read as a name, two nets and a value
Couplings read_couplings(const std::string& path, const std::string& cell);

// The net that a dual-rail pair trades a net for: X and X_N swap where both are nets of the cell
std::string rail_image(const std::string& net, const std::set<std::string>& nets);

// A rail whose capacitance to a net differs from its partner's to that net's image
struct Mismatch {
    std::string rail;
    std::string net;
    double rail_farads = 0;     // rail to net
    double partner_farads = 0;  // partner of the rail to the image of net
    double difference() const;
};

// Every output with a partner, against each other net, where the two differ by more than the
// limit; the largest difference first
std::vector<Mismatch> output_mismatches(const Couplings& couplings, const std::vector<std::string>& outputs, double limit);

// The largest difference of any output pair to any net, whether or not it is within a limit
Mismatch largest_mismatch(const Couplings& couplings, const std::vector<std::string>& outputs);

// A nominal delay of a cell beside the delay of the reference cell's arc that it should match
struct DelayMismatch {
    std::string arc;
    double delay = 0;
    double reference = 0;
    double difference() const;
};

// Every arc of the cell, keyed as its reference arc is, against the reference; those that differ by
// more than the limit, largest first. Throws MatchError for an arc that the reference lacks, or for
// no arcs at all.
std::vector<DelayMismatch> delay_mismatches(const std::vector<std::pair<std::string, double>>& delays,
                                            const std::map<std::string, double>& reference, double limit);

}  // namespace ed
