// Process kit reader
#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "geom/geometry.hpp"

namespace ed {

// Raised for a missing, unreadable or garbled kit file; what() names the file and line
class KitError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A routing layer of the kit's technology LEF
struct RoutingLayer {
    std::string name;
    bool horizontal = true;
    Coord pitch = 0;
    Coord offset = 0;
    Coord width = 0;
    Coord spacing = 0;  // the first entry of the spacing table
    double min_area_um2 = 0;
};

// A site of the kit's technology or cell LEF
struct Site {
    std::string name;
    Coord width = 0;
    Coord height = 0;
};

// The files of one kit under PDK_ROOT
struct KitPaths {
    std::string layer_map;   // KLayout layer properties (.lyp): layer names with their GDS numbers
    std::string rule_table;  // the DRC rule table (.json)
    std::string tech_lef;    // the technology LEF
    std::string cell_lef;    // the kit's standard-cell LEF, for its sites
};

// $PDK_ROOT when it is set and not empty, else /opt/pdk
std::string default_pdk_root();

class Kit {
public:
    // Paths of a named kit under pdk_root; only "ihp-sg13g2" is known, any other name throws KitError.
    // An empty pdk_root stands for default_pdk_root().
    static KitPaths paths(const std::string& pdk_root, const std::string& kit_name);

    // Reads all files; throws KitError naming the file and line on any fault
    static Kit load(const KitPaths& paths);

    // GDS numbers of "Activ" "drawing", "Metal1" "pin" and so on; throws KitError for an unknown pair
    LayerKey layer(const std::string& name, const std::string& purpose = "drawing") const;

    // A rule value in microns (or the table's own unit) by its key in the rule table ("M1_b"); throws KitError
    double rule(const std::string& key) const;
    // The same in nanometres
    Coord rule_nm(const std::string& key) const;

    const RoutingLayer& routing(const std::string& name) const;
    const Site& site(const std::string& name) const;
    Coord manufacturing_grid() const { return grid_; }

    const std::map<std::pair<std::string, std::string>, LayerKey>& layers() const { return layers_; }

private:
    std::map<std::pair<std::string, std::string>, LayerKey> layers_;
    std::map<std::string, double> rules_;
    std::map<std::string, RoutingLayer> routing_;
    std::map<std::string, Site> sites_;
    Coord grid_ = 5;  // the rule table's "grid", else the tech LEF's MANUFACTURINGGRID, else 5 nm
    KitPaths paths_;   // the files read, for the messages of failed look-ups
};

}  // namespace ed
