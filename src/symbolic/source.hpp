// Symbolic cell source
#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace ed {

// Raised for a garbled source, an unknown net or an undriven pin; what() reads "FILE:LINE: reason"
class SourceError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct PinDeclaration {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, CLOCK, POWER, GROUND
};

// One element of a strip: a diffusion net, a gate with its width, or a diffusion break
struct StripElement {
    enum class Kind { Diffusion, Gate, Break };
    Kind kind = Kind::Diffusion;
    std::string net;
    double width_um = 0;
};

struct Strip {
    std::vector<StripElement> elements;
    int line = 0;  // where the strip is written, for messages
};

struct Half {
    Strip pmos;
    Strip nmos;
};

struct CellSource;

// A multi-bit cell made of copies of one routed stage, side by side, bit 0 on the left
struct Copies {
    std::string stage_path;                   // resolved against the source's folder
    int count = 0;
    std::map<std::string, std::string> nets;  // stage net to cell net, "{bit}" standing for the copy's index
    std::shared_ptr<const CellSource> stage;

    // The cell net that a stage net becomes in one copy; nets not listed keep their names
    std::string net_of(const std::string& stage_net, int bit) const;
};

struct CellSource {
    std::string path;
    std::string name;
    int sites = 0;
    std::string template_path;  // resolved against the source's folder
    std::string phase;          // the power-clock net, drawn as the strap; empty in a switch
    std::map<std::string, int> straps;  // a switch's nets on vertical Metal2 straps, each at its column
    std::vector<PinDeclaration> pins;
    std::vector<std::string> internal_nets;
    Half lower;
    Half upper;
    std::shared_ptr<const Copies> copies;  // set in place of the halves for a multi-bit cell

    bool is_pin(const std::string& net) const;
    bool is_net(const std::string& net) const;
};

// Parses one strip such as "PC |Y_N 0.30| Y || PC |X 0.30| Z"; throws SourceError with the given place
Strip parse_strip(const std::string& text, const std::string& place);

// Reads and checks a cell source; throws SourceError and writes nothing
CellSource read_cell_source(const std::string& path);

}  // namespace ed
