// Cell template
#pragma once

#include <string>
#include <vector>

#include "geom/geometry.hpp"

namespace ed {

// The numbers of cells/template.toml in nanometres; rows and columns count grid pitches
struct CellTemplate {
    std::string site;
    Coord height = 0;
    Coord site_width = 0;
    Coord rail_width = 0;
    Coord tap_activ_half_height = 0;
    Coord tap_psd_half_height = 0;
    Coord nwell_lower_edge = 0;
    Coord nwell_side_overhang = 0;
    Coord psd_lower_edge = 0;
    Coord psd_upper_edge = 0;
    Coord psd_side_overhang = 0;
    Coord nmos_activ_bottom = 0;
    Coord pmos_activ_bottom = 0;
    int nmos_gate_row = 0;
    int pmos_gate_row = 0;
    int phase_track_row = 0;
    int strap_end_row = 0;  // where a switch's straps end, mirrored in the upper half
    int first_contact_column = 0;
    std::vector<int> blocked_rows;
    double output_match = 0;  // farads, the most that a rail's capacitance to a net may differ from its partner's
    double delay_match = 0;   // seconds, the most that a stage's nominal delay may differ from ed_ecrl_buf_x1's
};

// Reads the template; throws SourceError naming the file and line
CellTemplate read_template(const std::string& path);

}  // namespace ed
