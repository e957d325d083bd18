// Matched dual-rail outputs
#include "extracted/matching.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace ed {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string upper(std::string text) {
    for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

// Reads a SPICE value with an optional scale suffix, such as 1.2e-16 or 0.12f
bool spice_value(const std::string& text, double& value) {
    std::size_t used = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    const std::string rest = lower(text.substr(used));
    static const std::map<std::string, double> scales{{"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                      {"u", 1e-6}, {"m", 1e-3},  {"ff", 1e-15}, {"pf", 1e-12}};
    const auto found = scales.find(rest);
    if (found == scales.end() || !std::isfinite(value)) return false;
    value *= found->second;
    return true;
}

// Every pair of a rail and a net that the comparison covers
std::vector<Mismatch> compare(const Couplings& couplings, const std::vector<std::string>& outputs) {
    std::vector<Mismatch> found;
    for (const std::string& rail : outputs) {
        const std::string partner = rail_image(rail, couplings.nets);
        if (partner == rail) continue;
        for (const std::string& net : couplings.nets) {
            if (net == rail || net == partner) continue;
            found.push_back({rail, net, couplings.between(rail, net), couplings.between(partner, rail_image(net, couplings.nets))});
        }
    }
    std::stable_sort(found.begin(), found.end(),
                     [](const Mismatch& a, const Mismatch& b) { return a.difference() > b.difference(); });
    return found;
}

}  // namespace

double Couplings::between(const std::string& a, const std::string& b) const {
    const auto found = farads.find(a < b ? std::make_pair(a, b) : std::make_pair(b, a));
    return found == farads.end() ? 0.0 : found->second;
}

double Mismatch::difference() const { return std::fabs(rail_farads - partner_farads); }

Couplings read_couplings(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw MatchError(path + ": cannot read the netlist");

    // Join continuation lines, keeping the number of each line's start
    std::vector<std::pair<int, std::string>> lines;
    std::string text;
    for (int number = 1; std::getline(in, text); ++number) {
        if (!text.empty() && text[0] == '+' && !lines.empty())
            lines.back().second += " " + text.substr(1);
        else
            lines.push_back({number, text});
    }

    Couplings couplings;
    bool inside = false;
    bool seen = false;
    for (const auto& [number, line] : lines) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first[0] == '*') continue;
        const std::string keyword = lower(first);

        // Find the subcircuit and take its ports as nets
        if (keyword == ".subckt") {
            std::string name;
            words >> name;
            inside = lower(name) == lower(cell);
            if (!inside) continue;
            seen = true;
            for (std::string port; words >> port;)
                if (port.find('=') == std::string::npos) couplings.nets.insert(upper(port));
            continue;
        }
        if (keyword == ".ends") {
            inside = false;
            continue;
        }
        if (!inside || std::tolower(static_cast<unsigned char>(first[0])) != 'c') continue;

        // Read a capacitor as a name, two nets and a value
        std::string a, b, value_text, extra;
        double value = 0;
        const std::string place = path + ":" + std::to_string(number);
        if (!(words >> a >> b >> value_text)) throw MatchError(place + ": the capacitor " + first + " lacks a net or its value");
        if (!spice_value(value_text, value) || value < 0) throw MatchError(place + ": the capacitor " + first + " has the value '" + value_text + "'");
        if (words >> extra && extra.find('=') == std::string::npos)
            throw MatchError(place + ": the capacitor " + first + " has more than two nets and a value");
        a = upper(a);
        b = upper(b);
        if (a == b) continue;
        couplings.nets.insert(a);
        couplings.nets.insert(b);
        couplings.farads[a < b ? std::make_pair(a, b) : std::make_pair(b, a)] += value;
    }
    if (!seen) throw MatchError(path + ": no .subckt " + cell);
    return couplings;
}

std::string rail_image(const std::string& net, const std::set<std::string>& nets) {
    const std::string mark = "_N";
    const bool complement = net.size() > mark.size() && net.compare(net.size() - mark.size(), mark.size(), mark) == 0;
    const std::string partner = complement ? net.substr(0, net.size() - mark.size()) : net + mark;
    return nets.count(partner) ? partner : net;
}

std::vector<Mismatch> output_mismatches(const Couplings& couplings, const std::vector<std::string>& outputs, double limit) {
    std::vector<Mismatch> over;
    for (const Mismatch& m : compare(couplings, outputs))
        if (m.difference() > limit) over.push_back(m);
    return over;
}

double DelayMismatch::difference() const { return std::fabs(delay - reference); }

std::vector<DelayMismatch> delay_mismatches(const std::vector<std::pair<std::string, double>>& delays,
                                            const std::map<std::string, double>& reference, double limit) {
    if (delays.empty()) throw MatchError("the cell has no delay to compare");
    std::vector<DelayMismatch> over;
    for (const auto& [arc, delay] : delays) {
        const auto found = reference.find(arc);
        if (found == reference.end()) throw MatchError("the reference has no arc " + arc);
        const DelayMismatch m{arc, delay, found->second};
        if (m.difference() > limit) over.push_back(m);
    }
    std::stable_sort(over.begin(), over.end(), [](const DelayMismatch& a, const DelayMismatch& b) { return a.difference() > b.difference(); });
    return over;
}

Mismatch largest_mismatch(const Couplings& couplings, const std::vector<std::string>& outputs) {
    const std::vector<Mismatch> all = compare(couplings, outputs);
    if (all.empty()) throw MatchError("no output of the cell has a partner rail");
    return all.front();
}

}  // namespace ed
