// Cell drawer
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "draw/cell_template.hpp"
#include "geom/geometry.hpp"
#include "kit/kit.hpp"
#include "route/router.hpp"
#include "symbolic/source.hpp"

namespace ed {

// Raised when a source cannot be drawn: a terminal out of reach of any column, or a cell too narrow
class DrawError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A device terminal or gate pad: fixed Metal1 that the router must reach
struct Terminal {
    std::string net;
    Rect metal1;
    std::string name;  // for messages, e.g. "lower nmos diffusion 2"
    bool diffusion = false;
};

// The rule values that the drawer uses, read once from the kit
struct DrawRules {
    Coord contact = 0;               // Cnt.a
    Coord contact_space = 0;         // Cnt.b
    Coord activ_over_contact = 0;    // Cnt.c
    Coord poly_over_contact = 0;     // Cnt.d
    Coord poly_contact_to_activ = 0; // Cnt.e
    Coord contact_to_gate = 0;       // Cnt.f
    Coord gate_length = 0;           // Gat.a
    Coord gate_endcap = 0;           // Gat.c
    Coord activ_space = 0;           // Act.b
    Coord metal1_width = 0;          // M1.a
    Coord metal1_space = 0;          // M1.b
    Coord metal1_endcap = 0;         // M1.c1
    double metal1_area = 0;          // M1.d, um2
    Coord via1 = 0;                  // V1.a
    Coord via1_space = 0;            // V1.b
    Coord metal1_over_via = 0;       // V1.c
    Coord metal1_endcap_over_via = 0;// V1.c1
    Coord metal2_width = 0;          // M2.a
    Coord metal2_space = 0;          // M2.b
    Coord metal2_over_via = 0;       // M2.c
    Coord metal2_endcap_over_via = 0;// M2.c1
    double metal2_area = 0;          // M2.d, um2
    Coord row_pitch = 0;             // Metal1 pitch of the technology LEF
    Coord column_pitch = 0;          // Metal2 pitch of the technology LEF
    Coord grid = 5;

    static DrawRules from_kit(const Kit& kit);
    Rect via_pad_metal1(Point at) const;
    Rect via_pad_metal2(Point at) const;
    Rect via_cut(Point at) const;
    // How far a diffusion contact may sit from a Metal2 column and still land a via
    Coord column_reach() const;
};

struct DrawnCell {
    CellLayout layout;
    std::vector<Terminal> terminals;
    std::vector<NetRequest> nets;
    RoutingGrid grid{1, 1};
    DrawRules rules;
    std::string phase;
    std::vector<PinDeclaration> pin_declarations;
    Coord width = 0;
    std::size_t frame_shapes = 0;  // the rails, taps, wells and implants come first in the layout
    std::vector<PinShape> phase_pieces;  // the phase tracks and straps, which make the phase pin
    std::map<std::string, Rect> straps;  // a switch's Metal2 strap of each strap net, which makes its pin
    std::map<std::string, std::string> images;  // net to net under the half turn, where the halves are images

    // The grid node that a half turn about the cell's centre takes a node to
    GridNode image_of(const GridNode& node) const;

    Point node_point(const GridNode& node) const;
};

// Draws devices, taps, rails, wells, implants, terminals, the phase strap or a switch's straps, and sets up
// the routing grid
DrawnCell draw_cell(const CellSource& source, const CellTemplate& cell_template, const Kit& kit);

// Turns routes into wires and vias, meets the minimum areas, and adds pins and labels
void finish_cell(DrawnCell& cell, const RouteResult& routes);

// Routes each net of an image pair as the half turn of its partner's route, where the halves are images.
// Throws DrawError when neither net's route turned over fits beside the others.
void route_as_images(const DrawnCell& cell, RouteResult& routes);

// Builds a multi-bit cell from copies of its finished stage, with one phase track through all of them
DrawnCell repeat_stage(const CellSource& source, const DrawnCell& stage, const CellTemplate& cell_template);

// Area of the union of rectangles, in nm2
double union_area(const std::vector<Rect>& rects);

// Groups rectangles into the pieces whose rectangles touch one another
std::vector<std::vector<Rect>> connected_pieces(const std::vector<Rect>& rects);

}  // namespace ed
