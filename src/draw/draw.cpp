// Cell drawer
#include "draw/draw.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace ed {

namespace {

Coord round_to(Coord value, Coord grid) {
    const Coord half = grid / 2;
    return value >= 0 ? (value + half) / grid * grid : -((-value + half) / grid * grid);
}

Coord ceil_to(Coord value, Coord grid) {
    return value >= 0 ? (value + grid - 1) / grid * grid : -((-value) / grid * grid);
}

Rect centred(Point at, Coord width, Coord height) {
    return {at.x - width / 2, at.y - height / 2, at.x - width / 2 + width, at.y - height / 2 + height};
}

// A fixed shape seen by the grid set-up
struct Fixed {
    Rect rect;
    std::string net;
};

// What a candidate wire, pad or cut may do beside the fixed shapes
struct Verdict {
    bool blocked = false;
    std::string owner;  // empty: free for every net
};

Verdict judge(const Rect& candidate, const std::vector<Fixed>& fixed, Coord space) {
    std::set<std::string> touched;
    std::set<std::string> near;
    for (const Fixed& f : fixed) {
        if (candidate.touches(f.rect))
            touched.insert(f.net);
        else if (gap(candidate, f.rect) < static_cast<double>(space))
            near.insert(f.net);
    }
    Verdict v;
    if (touched.size() > 1) {
        v.blocked = true;
        return v;
    }
    if (touched.empty()) {
        v.blocked = !near.empty();
        return v;
    }
    v.owner = *touched.begin();
    for (const std::string& n : near)
        if (n != v.owner) v.blocked = true;
    return v;
}

Verdict combine(const Verdict& a, const Verdict& b) {
    if (a.blocked || b.blocked) return {true, ""};
    if (!a.owner.empty() && !b.owner.empty() && a.owner != b.owner) return {true, ""};
    return {false, a.owner.empty() ? b.owner : a.owner};
}

// One device strip laid out along x
struct LaidStrip {
    struct Contact {
        std::string net;
        Coord x = 0;
    };
    struct Gate {
        std::string net;
        Coord left = 0;
        Coord right_contact = 0;  // x of the diffusion to its right
        Coord width = 0;          // channel width
    };
    struct Run {
        Coord x0 = 0;
        Coord x1 = 0;
        Coord width = 0;
        std::vector<Contact> contacts;
    };
    std::vector<Run> runs;
    std::vector<Gate> gates;
};

// Draws the rails, tap strips, wells and implants of a cell of the given width
void draw_rows(CellLayout& layout, const CellTemplate& t, const DrawRules& rules, Coord width, int sites) {
    const auto add = [&](const std::string& layer, const Rect& rect, const std::string& net = "") {
        layout.shapes.push_back({layer, "drawing", rect, net});
    };
    const Coord h = t.height;
    const Coord rail = t.rail_width / 2;

    // Draw the rails
    add("Metal1", {0, -rail, width, rail}, "VSS");
    add("Metal1", {0, h / 2 - rail, width, h / 2 + rail}, "VDD");
    add("Metal1", {0, h - rail, width, h + rail}, "VSS");

    // Draw the tap strips with a contact in every site
    const Coord tap = t.tap_activ_half_height;
    for (const Coord y : {Coord{0}, h / 2, h}) {
        add("Activ", {0, y - tap, width, y + tap});
        for (int site = 0; site < sites; ++site) {
            const Point at{site * t.site_width + t.site_width / 2, y};
            add("Cont", centred(at, rules.contact, rules.contact), y == h / 2 ? "VDD" : "VSS");
        }
    }

    // Draw the wells and implants
    const Coord psd = t.tap_psd_half_height;
    const Coord side = t.psd_side_overhang;
    add("pSD", {-side, -psd, width + side, psd});
    add("pSD", {-side, h - psd, width + side, h + psd});
    add("pSD", {-side, t.psd_lower_edge, width + side, t.psd_upper_edge});
    add("pSD", {-side, h - t.psd_upper_edge, width + side, h - t.psd_lower_edge});
    add("NWell", {-t.nwell_side_overhang, t.nwell_lower_edge, width + t.nwell_side_overhang, h - t.nwell_lower_edge});
}

class Drawer {
public:
    Drawer(const CellSource& source, const CellTemplate& t, const Kit& kit)
        : source_(source), t_(t), kit_(kit) {
        cell_.rules = DrawRules::from_kit(kit);
        r_ = cell_.rules;
    }

    DrawnCell run();

private:
    const CellSource& source_;
    const CellTemplate& t_;
    const Kit& kit_;
    DrawnCell cell_;
    DrawRules r_;
    std::set<int> phase_columns_;

    Coord width() const { return cell_.width; }
    Coord height() const { return t_.height; }
    Coord row_y(int row) const { return row * r_.row_pitch; }
    Coord column_x(int column) const { return column * r_.column_pitch; }
    int nearest_column(Coord x) const {
        return static_cast<int>(std::llround(static_cast<double>(x) / r_.column_pitch));
    }

    // Turn a rectangle of the upper half about the cell's centre
    Rect place(const Rect& r, bool upper) const {
        return upper ? Rect{width() - r.x1, height() - r.y1, width() - r.x0, height() - r.y0} : r;
    }

    void add(const std::string& layer, const Rect& rect, const std::string& net = "") {
        cell_.layout.shapes.push_back({layer, "drawing", rect, net});
    }

    std::string where(bool upper, bool pmos) const {
        return std::string(upper ? "upper " : "lower ") + (pmos ? "pmos" : "nmos");
    }

    void draw_frame();
    LaidStrip lay_strip(const Strip& strip, bool upper, bool pmos);
    Point gate_pad_point(const LaidStrip::Gate& gate, bool pmos) const;
    Rect gate_pad(const LaidStrip::Gate& gate, bool pmos) const;
    void draw_strip(const LaidStrip& laid, bool upper, bool pmos);
    void draw_phase();
    void draw_straps();
    void build_grid();
    void find_images();
};

void Drawer::draw_frame() {
    draw_rows(cell_.layout, t_, r_, width(), source_.sites);
    cell_.frame_shapes = cell_.layout.shapes.size();
}

LaidStrip Drawer::lay_strip(const Strip& strip, bool upper, bool pmos) {
    LaidStrip laid;
    Coord x = column_x(t_.first_contact_column);
    bool new_run = true;
    Coord run_width = 0;
    const std::string place = source_.path + ":" + std::to_string(strip.line);

    // Find the channel width of each run
    std::vector<Coord> widths;
    for (std::size_t i = 0; i < strip.elements.size(); ++i) {
        if (i == 0 || strip.elements[i].kind == StripElement::Kind::Break) widths.push_back(0);
        const StripElement& e = strip.elements[i];
        if (e.kind != StripElement::Kind::Gate) continue;
        const Coord w = round_to(to_nm(e.width_um), r_.grid);
        if (widths.back() != 0 && widths.back() != w)
            throw DrawError(place + ": gates of one diffusion run must share a width (" + where(upper, pmos) + ")");
        widths.back() = w;
    }

    std::size_t run_index = 0;
    for (std::size_t i = 0; i < strip.elements.size(); ++i) {
        const StripElement& e = strip.elements[i];
        if (e.kind == StripElement::Kind::Break) {
            // Start the next run a diffusion space away, on a column past the last pad and a crossing column
            const Coord least = laid.runs.back().x1 + r_.activ_space + r_.activ_over_contact + r_.contact / 2;
            int column = static_cast<int>((least + r_.column_pitch - 1) / r_.column_pitch);
            if (!laid.gates.empty()) column = std::max(column, nearest_column(laid.gates.back().right_contact) + 3);
            x = column_x(column);
            new_run = true;
            ++run_index;
            continue;
        }
        if (e.kind == StripElement::Kind::Diffusion) {
            if (new_run) {
                run_width = widths[run_index];
                laid.runs.push_back({x - r_.contact / 2 - r_.activ_over_contact, 0, run_width, {}});
                new_run = false;
            }
            laid.runs.back().contacts.push_back({e.net, x});
            laid.runs.back().x1 = x + r_.contact / 2 + r_.activ_over_contact;
            if (!laid.gates.empty() && laid.gates.back().right_contact == 0) laid.gates.back().right_contact = x;
            continue;
        }

        // Place a gate and the contact after it
        LaidStrip::Gate gate;
        gate.net = e.net;
        gate.left = x + r_.contact / 2 + r_.contact_to_gate;
        gate.width = run_width;
        laid.gates.push_back(gate);
        x = gate.left + r_.gate_length + r_.contact_to_gate + r_.contact / 2;
    }

    // Check that every contact reaches a column
    for (const LaidStrip::Run& run : laid.runs) {
        for (const LaidStrip::Contact& c : run.contacts) {
            const Coord off = std::llabs(c.x - column_x(nearest_column(c.x)));
            if (off > r_.column_reach())
                throw DrawError(place + ": " + where(upper, pmos) + " diffusion " + c.net + " at x = " +
                                format_microns(c.x) + " um has no Metal2 column within reach (" +
                                format_microns(off) + " um off, reach " + format_microns(r_.column_reach()) +
                                " um); close the run with a diffusion break");
        }
        if (run.x1 > width() - r_.activ_space / 2)
            throw DrawError(place + ": " + where(upper, pmos) + " strip does not fit in " + std::to_string(source_.sites) + " sites");
    }
    return laid;
}

Point Drawer::gate_pad_point(const LaidStrip::Gate& gate, bool pmos) const {
    return {column_x(nearest_column(gate.right_contact) + 1), row_y(pmos ? t_.pmos_gate_row : t_.nmos_gate_row)};
}

// Size a gate's Metal1 pad for a via and for the least area, in the lower half
Rect Drawer::gate_pad(const LaidStrip::Gate& gate, bool pmos) const {
    const Point at = gate_pad_point(gate, pmos);
    const Rect via_pad = r_.via_pad_metal1(at);
    const Coord width = std::max(via_pad.width(), r_.contact);
    Coord pad_height = std::max(via_pad.height(), r_.contact + 2 * r_.metal1_endcap);
    const double least = r_.metal1_area * 1e6;
    if (static_cast<double>(width) * pad_height < least) pad_height = ceil_to(static_cast<Coord>(std::ceil(least / width)), 2 * r_.grid);
    return centred(at, width, pad_height);
}

void Drawer::draw_strip(const LaidStrip& laid, bool upper, bool pmos) {
    const Coord bottom = pmos ? t_.pmos_activ_bottom : t_.nmos_activ_bottom;
    const std::string rail_net = pmos ? "VDD" : "VSS";
    const Coord rail_y = pmos ? height() / 2 : 0;

    for (const LaidStrip::Run& run : laid.runs) {
        const Coord top = bottom + run.width;
        add("Activ", place({run.x0, bottom, run.x1, top}, upper));

        // Fit the contacts of each diffusion into the channel width
        const Coord pitch = r_.contact + r_.contact_space;
        const Coord room = run.width - 2 * r_.activ_over_contact;
        const int count = std::max<int>(1, static_cast<int>((room + r_.contact_space) / pitch));
        const Coord stack = count * r_.contact + (count - 1) * r_.contact_space;
        const Coord first = round_to(bottom + (run.width - stack) / 2, r_.grid);

        // Lengthen a strip to the least Metal1 area, downwards first, keeping clear of the rails and of
        // the gate pads on its column, and widen it when its room between them is too short
        const auto lengthen = [&](Rect& strip, const std::string& net) {
            Coord floor = pmos ? row_y(t_.phase_track_row) + r_.metal1_width / 2 + r_.metal1_space
                               : t_.rail_width / 2 + r_.metal1_space;
            Coord ceiling = pmos ? height() / 2 - t_.rail_width / 2 - r_.metal1_space
                                 : row_y(t_.nmos_gate_row) - r_.metal1_width - r_.metal1_space;
            for (const LaidStrip::Gate& g : laid.gates) {
                const Rect pad = gate_pad(g, pmos);
                if (pad.x0 - strip.x1 >= r_.metal1_space || strip.x0 - pad.x1 >= r_.metal1_space) continue;
                if (pmos) floor = std::max(floor, pad.y1 + r_.metal1_space);
                else ceiling = std::min(ceiling, pad.y0 - r_.metal1_space);
            }
            const std::string what = source_.path + ": " + where(upper, pmos) + " diffusion " + net;
            if (strip.y0 < floor || strip.y1 > ceiling) throw DrawError(what + " comes too close to a gate pad or a rail");
            const Coord least = ceil_to(static_cast<Coord>(std::ceil(r_.metal1_area * 1e6 / strip.width())), r_.grid);
            if (strip.height() < least) strip.y0 = std::max(floor, strip.y1 - least);
            if (strip.height() < least) strip.y1 = std::min(ceiling, strip.y0 + least);

            // Carry a PMOS strip's lower end across the grid row that it stops inside, since a wire that
            // meets a drifted strip there from below would overlap it by less than Metal1's width
            for (int row = 0; pmos && row * r_.row_pitch <= height(); ++row) {
                const Coord low = row_y(row) - r_.metal1_width / 2, high = row_y(row) + r_.metal1_width / 2;
                if (strip.y0 > low && strip.y0 < high && low >= floor) strip.y0 = low;
            }
            if (strip.height() < least) {
                const Coord wide = ceil_to(static_cast<Coord>(std::ceil(r_.metal1_area * 1e6 / strip.height())), 2 * r_.grid);
                if (wide > r_.via_pad_metal1({0, 0}).width()) throw DrawError(what + " has no room for the least Metal1 area");
                const Coord grow = (wide - strip.width()) / 2;
                strip.x0 -= grow;
                strip.x1 += grow;
            }
        };

        for (const LaidStrip::Contact& c : run.contacts) {
            for (int k = 0; k < count; ++k)
                add("Cont", place({c.x - r_.contact / 2, first + k * pitch, c.x + r_.contact / 2, first + k * pitch + r_.contact}, upper), c.net);
            Rect strip{c.x - r_.contact / 2, first - r_.metal1_endcap, c.x + r_.contact / 2, first + stack + r_.metal1_endcap};

            // Tie a rail net to its rail
            if (c.net == rail_net) {
                strip.y0 = std::min(strip.y0, rail_y);
                strip.y1 = std::max(strip.y1, rail_y);
                add("Metal1", place(strip, upper), c.net);
                continue;
            }

            // Run the phase down to its track
            if (c.net == source_.phase) {
                if (!pmos)
                    throw DrawError(source_.path + ": the phase " + c.net + " may feed only PMOS sources");
                strip.y0 = std::min(strip.y0, row_y(t_.phase_track_row) - r_.metal1_width / 2);
                add("Metal1", place(strip, upper), c.net);
                const int column = nearest_column(c.x);
                phase_columns_.insert(upper ? source_.sites - column : column);
                continue;
            }

            // Stretch the strip over its nearest Metal1 row
            const Coord centre = (strip.y0 + strip.y1) / 2;
            const Coord row = row_y(static_cast<int>(std::llround(static_cast<double>(centre) / r_.row_pitch)));
            strip.y0 = std::min(strip.y0, row - r_.metal1_width / 2);
            strip.y1 = std::max(strip.y1, row + r_.metal1_width / 2);

            lengthen(strip, c.net);
            add("Metal1", place(strip, upper), c.net);
            cell_.terminals.push_back({c.net, place(strip, upper), where(upper, pmos) + " diffusion " + c.net, true});
        }
    }

    // Draw each gate with its poly jog and contact pad on the gate row
    std::set<int> pad_columns;
    for (const LaidStrip::Gate& g : laid.gates) {
        const Coord top = bottom + g.width;
        const int pad_row = pmos ? t_.pmos_gate_row : t_.nmos_gate_row;
        const int pad_column = nearest_column(g.right_contact) + 1;
        const std::string what = where(upper, pmos) + " gate " + g.net;
        if (!pad_columns.insert(pad_column).second)
            throw DrawError(source_.path + ": " + what + " has no free pad column; close the run with a diffusion break");
        if (pad_column >= source_.sites)
            throw DrawError(source_.path + ": " + what + " has its pad column on the cell side; widen the cell");

        const Point pad_at = gate_pad_point(g, pmos);
        const Rect contact = centred(pad_at, r_.contact, r_.contact);
        const Coord clearance = pmos ? bottom - contact.y1 : contact.y0 - top;
        if (clearance < r_.poly_contact_to_activ)
            throw DrawError(source_.path + ": " + what + " pad on row " + std::to_string(pad_row) +
                            " is too close to its diffusion");

        const Coord poly_low = std::min(bottom - r_.gate_endcap, pad_at.y - r_.gate_length / 2);
        const Coord poly_high = std::max(top + r_.gate_endcap, pad_at.y + r_.gate_length / 2);
        add("GatPoly", place({g.left, poly_low, g.left + r_.gate_length, poly_high}, upper), g.net);
        add("GatPoly", place({g.left, pad_at.y - r_.gate_length / 2, pad_at.x, pad_at.y - r_.gate_length / 2 + r_.gate_length}, upper), g.net);
        const Coord poly_pad = r_.contact + 2 * r_.poly_over_contact;
        add("GatPoly", place(centred(pad_at, poly_pad, poly_pad), upper), g.net);
        add("Cont", place(contact, upper), g.net);

        const Rect pad = place(gate_pad(g, pmos), upper);
        add("Metal1", pad, g.net);
        cell_.terminals.push_back({g.net, pad, what, false});
    }
}

void Drawer::draw_phase() {
    if (phase_columns_.empty())
        throw DrawError(source_.path + ": the phase " + source_.phase + " feeds no PMOS source");
    const Coord low = row_y(t_.phase_track_row);
    const Coord high = height() - low;
    const Coord left = column_x(*phase_columns_.begin());
    const Coord right = column_x(*phase_columns_.rbegin());

    // Draw a Metal1 track in each half across every source
    for (const Coord y : {low, high}) {
        const Rect track{left - r_.metal1_width / 2, y - r_.metal1_width / 2, right + r_.metal1_width / 2,
                         y + r_.metal1_width / 2};
        add("Metal1", track, source_.phase);
        cell_.phase_pieces.push_back({source_.phase, "Metal1", track});
    }

    // Join the tracks with a Metal2 strap on each source column
    for (const int column : phase_columns_) {
        const Coord x = column_x(column);
        const Rect strap{x - r_.metal2_width / 2, r_.via_pad_metal2({x, low}).y0, x + r_.metal2_width / 2,
                         r_.via_pad_metal2({x, high}).y1};
        add("Metal2", strap, source_.phase);
        cell_.phase_pieces.push_back({source_.phase, "Metal2", strap});
        for (const Point at : {Point{x, low}, Point{x, high}}) {
            add("Via1", r_.via_cut(at), source_.phase);
            add("Metal1", r_.via_pad_metal1(at), source_.phase);
            add("Metal2", r_.via_pad_metal2(at), source_.phase);
        }
    }
}

void Drawer::draw_straps() {
    const Coord low = row_y(t_.strap_end_row);
    const Coord high = height() - low;
    for (const auto& [net, column] : source_.straps) {
        const Coord x = column_x(column);
        const Rect strap{x - r_.metal2_width / 2, r_.via_pad_metal2({x, low}).y0, x + r_.metal2_width / 2,
                         r_.via_pad_metal2({x, high}).y1};
        add("Metal2", strap, net);
        cell_.straps[net] = strap;
    }
}

void Drawer::build_grid() {
    const int columns = source_.sites + 1;
    const int rows = static_cast<int>(height() / r_.row_pitch) + 1;
    cell_.grid = RoutingGrid(columns, rows);
    RoutingGrid& grid = cell_.grid;

    // Collect the fixed metal by layer
    std::vector<Fixed> metal1, metal2, via1;
    for (const Shape& s : cell_.layout.shapes) {
        if (s.layer == "Metal1") metal1.push_back({s.rect, s.net});
        if (s.layer == "Metal2") metal2.push_back({s.rect, s.net});
        if (s.layer == "Via1") via1.push_back({s.rect, s.net});
    }

    const auto node_rect = [&](const GridNode& n) {
        const Point p = cell_.node_point(n);
        const Coord w = n.layer == kMetal1 ? r_.metal1_width : r_.metal2_width;
        return centred(p, w, w);
    };
    const auto edge_rect = [&](const GridNode& a, const GridNode& b) {
        const Rect ra = node_rect(a);
        const Rect rb = node_rect(b);
        return Rect{std::min(ra.x0, rb.x0), std::min(ra.y0, rb.y0), std::max(ra.x1, rb.x1), std::max(ra.y1, rb.y1)};
    };
    const auto apply_node = [&](const GridNode& n, const Verdict& v) {
        if (v.blocked) grid.block(n);
        else if (!v.owner.empty()) grid.reserve(n, v.owner);
    };
    const auto apply_edge = [&](const GridNode& a, const GridNode& b, const Verdict& v) {
        if (v.blocked) grid.block_edge(a, b);
        else if (!v.owner.empty()) grid.reserve_edge(a, b, v.owner);
    };

    for (int c = 0; c < columns; ++c) {
        for (int r = 0; r < rows; ++r) {
            const GridNode m1{c, r, kMetal1};
            const GridNode m2{c, r, kMetal2};

            // Block the cell sides and the rows beside the rails
            const int mirrored = rows - 1 - r;
            const bool side = c == 0 || c == columns - 1;
            const bool beside_rail =
                std::find(t_.blocked_rows.begin(), t_.blocked_rows.end(), std::min(r, mirrored)) != t_.blocked_rows.end();
            if (side) {
                grid.block(m1);
                grid.block(m2);
            }
            if (beside_rail) grid.block(m1);

            // Judge nodes, wires and vias against the fixed metal
            apply_node(m1, judge(node_rect(m1), metal1, r_.metal1_space));
            apply_node(m2, judge(node_rect(m2), metal2, r_.metal2_space));
            if (c + 1 < columns) {
                const GridNode right{c + 1, r, kMetal1};
                apply_edge(m1, right, judge(edge_rect(m1, right), metal1, r_.metal1_space));
            }
            if (r + 1 < rows) {
                const GridNode up1{c, r + 1, kMetal1};
                const GridNode up2{c, r + 1, kMetal2};
                apply_edge(m1, up1, judge(edge_rect(m1, up1), metal1, r_.metal1_space));
                apply_edge(m2, up2, judge(edge_rect(m2, up2), metal2, r_.metal2_space));
            }
            const Point at = cell_.node_point(m1);
            Verdict via = combine(judge(r_.via_pad_metal1(at), metal1, r_.metal1_space),
                                  judge(r_.via_pad_metal2(at), metal2, r_.metal2_space));
            via = combine(via, judge(r_.via_cut(at), via1, r_.via1_space));
            apply_edge(m1, m2, via);

            // Keep another net's wires clear of a via's landing pads
            for (int dc = -1; dc <= 1; ++dc) {
                for (int dr = -1; dr <= 1; ++dr) {
                    if (dc == 0 && dr == 0) continue;
                    const GridNode n1{c + dc, r + dr, kMetal1};
                    const GridNode n2{c + dc, r + dr, kMetal2};
                    if (!grid.inside(n1)) continue;
                    if (gap(r_.via_pad_metal1(at), node_rect(n1)) < r_.metal1_space) grid.add_via_conflict(c, r, n1);
                    if (gap(r_.via_pad_metal2(at), node_rect(n2)) < r_.metal2_space) grid.add_via_conflict(c, r, n2);
                }
            }
        }
    }

    // Start each strap net from its strap, which the router may join on any row it spans
    std::map<std::string, NetRequest> requests;
    for (const auto& [net, column] : source_.straps) {
        std::vector<GridNode> access;
        for (int r = t_.strap_end_row; r < rows - t_.strap_end_row; ++r) {
            const GridNode n{column, r, kMetal2};
            if (grid.usable(n, net)) access.push_back(n);
        }
        if (access.empty()) throw DrawError(source_.path + ": the strap of " + net + " has no grid node free to it");
        requests[net].name = net;
        requests[net].terminals.push_back(access);
    }

    // Gather each net's terminals as the grid nodes that touch them
    for (const Terminal& t : cell_.terminals) {
        std::vector<GridNode> access;
        for (int c = 0; c < columns; ++c)
            for (int r = 0; r < rows; ++r) {
                const GridNode n{c, r, kMetal1};
                if (node_rect(n).touches(t.metal1) && grid.usable(n, t.net)) access.push_back(n);
            }
        if (access.empty())
            throw DrawError(source_.path + ": " + t.name + " has no grid node within reach");

        // Keep Metal2 over an input pin free, so that the block's router can drop a via on it
        const auto declared = std::find_if(source_.pins.begin(), source_.pins.end(),
                                           [&](const PinDeclaration& p) { return p.name == t.net; });
        if (declared != source_.pins.end() && declared->direction == "INPUT")
            for (const GridNode& n : access) grid.reserve({n.column, n.row, kMetal2}, t.net);

        NetRequest& request = requests[t.net];
        request.name = t.net;
        request.terminals.push_back(access);
    }

    // Leave the phase straps apart: each is a pin piece that the block's router joins
    for (auto& [name, request] : requests)
        if (request.terminals.size() > 1) cell_.nets.push_back(request);
}

void Drawer::find_images() {
    // Pair the nets of the two halves element by element
    std::map<std::string, std::string> images;
    const auto pair = [&](const Strip& lower, const Strip& upper) {
        if (lower.elements.size() != upper.elements.size()) return false;
        for (std::size_t i = 0; i < lower.elements.size(); ++i) {
            const StripElement& a = lower.elements[i];
            const StripElement& b = upper.elements[i];
            if (a.kind != b.kind || a.width_um != b.width_um) return false;
            if (a.kind == StripElement::Kind::Break) continue;
            const auto [at_a, new_a] = images.emplace(a.net, b.net);
            const auto [at_b, new_b] = images.emplace(b.net, a.net);
            if (at_a->second != b.net || at_b->second != a.net) return false;
        }
        return true;
    };
    if (!pair(source_.lower.pmos, source_.upper.pmos) || !pair(source_.lower.nmos, source_.upper.nmos)) return;

    // Keep the nets that turn into another net
    for (const auto& [net, image] : images)
        if (net != image) cell_.images[net] = image;
}

DrawnCell Drawer::run() {
    if (t_.site_width != r_.column_pitch)
        throw DrawError(source_.template_path + ": the site width differs from the Metal2 pitch");
    if (t_.height % r_.row_pitch != 0 || (t_.height / 2) % r_.row_pitch != 0)
        throw DrawError(source_.template_path + ": the half height is not a whole number of Metal1 pitches");

    cell_.width = source_.sites * t_.site_width;
    cell_.phase = source_.phase;
    cell_.pin_declarations = source_.pins;
    cell_.layout.name = source_.name;
    cell_.layout.outline = {0, 0, cell_.width, t_.height};
    cell_.layout.site = t_.site;

    draw_frame();
    for (const bool upper : {false, true}) {
        const Half& half = upper ? source_.upper : source_.lower;
        draw_strip(lay_strip(half.nmos, upper, false), upper, false);
        draw_strip(lay_strip(half.pmos, upper, true), upper, true);
    }
    if (!source_.phase.empty()) draw_phase();
    draw_straps();
    build_grid();
    find_images();
    return cell_;
}

}  // namespace

DrawRules DrawRules::from_kit(const Kit& kit) {
    DrawRules r;
    r.contact = kit.rule_nm("Cnt_a");
    r.contact_space = kit.rule_nm("Cnt_b");
    r.activ_over_contact = kit.rule_nm("Cnt_c");
    r.poly_over_contact = kit.rule_nm("Cnt_d");
    r.poly_contact_to_activ = kit.rule_nm("Cnt_e");
    r.contact_to_gate = kit.rule_nm("Cnt_f");
    r.gate_length = kit.rule_nm("Gat_a");
    r.gate_endcap = kit.rule_nm("Gat_c");
    r.activ_space = kit.rule_nm("Act_b");
    r.metal1_width = kit.rule_nm("M1_a");
    r.metal1_space = kit.rule_nm("M1_b");
    r.metal1_endcap = kit.rule_nm("M1_c1");
    r.metal1_area = kit.rule("M1_d");
    r.via1 = kit.rule_nm("V1_a");
    r.via1_space = kit.rule_nm("V1_b");
    r.metal1_over_via = kit.rule_nm("V1_c");
    r.metal1_endcap_over_via = kit.rule_nm("V1_c1");
    r.metal2_width = kit.rule_nm("Mn_a");
    r.metal2_space = kit.rule_nm("Mn_b");
    r.metal2_over_via = kit.rule_nm("Mn_c");
    // M2.c1 has no key of its own in the rule table; Vn_c1 carries the same endcap value
    r.metal2_endcap_over_via = kit.rule_nm("Vn_c1");
    r.metal2_area = kit.rule("Mn_d");
    r.row_pitch = kit.routing("Metal1").pitch;
    r.column_pitch = kit.routing("Metal2").pitch;
    r.grid = kit.manufacturing_grid();
    return r;
}

Rect DrawRules::via_pad_metal1(Point at) const {
    return centred(at, via1 + 2 * metal1_endcap_over_via, via1 + 2 * metal1_over_via);
}

Rect DrawRules::via_pad_metal2(Point at) const {
    return centred(at, via1 + 2 * metal2_over_via, via1 + 2 * metal2_endcap_over_via);
}

Rect DrawRules::via_cut(Point at) const { return centred(at, via1, via1); }

Coord DrawRules::column_reach() const {
    return (via1 + 2 * metal1_endcap_over_via - metal1_width) / 2;
}

GridNode DrawnCell::image_of(const GridNode& node) const {
    return {grid.columns() - 1 - node.column, grid.rows() - 1 - node.row, node.layer};
}

void route_as_images(const DrawnCell& cell, RouteResult& routes) {
    const auto find = [&](const std::string& name) -> RoutedNet* {
        for (RoutedNet& net : routes.nets)
            if (net.name == name) return &net;
        return nullptr;
    };
    const auto turned = [&](const RoutedNet& net, const std::string& name) {
        RoutedNet image{name, {}, {}};
        for (const GridEdge& e : net.edges) image.edges.push_back({cell.image_of(e.from), cell.image_of(e.to)});
        for (const GridNode& n : net.nodes) image.nodes.insert(cell.image_of(n));
        return image;
    };

    const auto fits = [&](const RoutedNet& net) {
        for (const GridNode& n : net.nodes)
            if (!cell.grid.usable(n, net.name)) return false;
        for (const GridEdge& e : net.edges)
            if (!cell.grid.edge_usable(e.from, e.to, net.name)) return false;
        return shared_nets(routes.nets, cell.grid).empty();
    };

    for (const auto& [net, partner] : cell.images) {
        if (net > partner) continue;
        RoutedNet* first = find(net);
        RoutedNet* second = find(partner);
        if (!first || !second) continue;

        // Turn the first net's route over, and else the second's
        const RoutedNet kept_first = *first;
        const RoutedNet kept_second = *second;
        *second = turned(kept_first, partner);
        if (fits(*second)) continue;
        *second = kept_second;
        *first = turned(kept_second, net);
        if (fits(*first)) continue;
        *first = kept_first;
        throw DrawError(cell.layout.name + ": " + net + " and " + partner + " cannot be routed as images of each other");
    }
}

Point DrawnCell::node_point(const GridNode& node) const {
    return {node.column * rules.column_pitch, node.row * rules.row_pitch};
}

DrawnCell draw_cell(const CellSource& source, const CellTemplate& cell_template, const Kit& kit) {
    Drawer drawer(source, cell_template, kit);
    return drawer.run();
}

double union_area(const std::vector<Rect>& rects) {
    std::vector<Coord> xs, ys;
    for (const Rect& r : rects) {
        xs.push_back(r.x0);
        xs.push_back(r.x1);
        ys.push_back(r.y0);
        ys.push_back(r.y1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    double area = 0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            const Rect cell{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            for (const Rect& r : rects)
                if (r.contains(cell)) {
                    area += static_cast<double>(cell.width()) * cell.height();
                    break;
                }
        }
    return area;
}

std::vector<std::vector<Rect>> connected_pieces(const std::vector<Rect>& rects) {
    std::vector<int> parent(rects.size());
    for (std::size_t i = 0; i < rects.size(); ++i) parent[i] = static_cast<int>(i);
    const auto find = [&](int i) {
        while (parent[i] != i) i = parent[i] = parent[parent[i]];
        return i;
    };
    for (std::size_t i = 0; i < rects.size(); ++i)
        for (std::size_t j = i + 1; j < rects.size(); ++j)
            if (rects[i].touches(rects[j])) parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
    std::map<int, std::vector<Rect>> groups;
    for (std::size_t i = 0; i < rects.size(); ++i) groups[find(static_cast<int>(i))].push_back(rects[i]);
    std::vector<std::vector<Rect>> out;
    for (auto& [root, group] : groups) out.push_back(group);
    return out;
}

}  // namespace ed

namespace ed {

namespace {

// Straight runs of wire steps, each step joined to the next that shares its width and touches it end on
std::vector<Rect> joined_runs(std::vector<Rect> rects) {
    for (bool joined = true; joined;) {
        joined = false;
        for (std::size_t i = 0; i < rects.size() && !joined; ++i)
            for (std::size_t j = i + 1; j < rects.size() && !joined; ++j) {
                Rect& a = rects[i];
                const Rect& b = rects[j];
                const bool column = a.x0 == b.x0 && a.x1 == b.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
                const bool row = a.y0 == b.y0 && a.y1 == b.y1 && a.x0 <= b.x1 && b.x0 <= a.x1;
                if (!column && !row) continue;
                a = {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
                rects.erase(rects.begin() + static_cast<std::ptrdiff_t>(j));
                joined = true;
            }
    }
    return rects;
}

// Makes pins from the rails, the phase pieces and each signal net's terminals, labels those, and adds the
// rest of each pin's metal
void make_pins(DrawnCell& cell) {
    std::vector<Pin> pins;
    std::vector<Label> labels;
    for (const PinDeclaration& declared : cell.pin_declarations) {
        Pin pin{declared.name, declared.direction, declared.use, {}};
        if (declared.use == "POWER" || declared.use == "GROUND") {
            for (const Shape& s : cell.layout.shapes)
                if (s.layer == "Metal1" && s.net == declared.name && s.rect.width() == cell.width)
                    pin.shapes.push_back({declared.name, "Metal1", s.rect});
        } else if (declared.name == cell.phase) {
            pin.shapes = cell.phase_pieces;
        } else if (cell.straps.count(declared.name)) {
            pin.shapes = {{declared.name, "Metal2", cell.straps.at(declared.name)}};
        } else {
            for (const Terminal& t : cell.terminals)
                if (t.net == declared.name) pin.shapes.push_back({declared.name, "Metal1", t.metal1});
        }
        if (pin.shapes.empty()) throw DrawError(cell.layout.name + ": pin " + declared.name + " has no metal");

        // Label each of these shapes, so that the rails in separate pieces each carry their name
        for (const PinShape& p : pin.shapes)
            labels.push_back({p.layer, "text", {(p.rect.x0 + p.rect.x1) / 2, (p.rect.y0 + p.rect.y1) / 2}, declared.name});

        // Add the rest of the net's metal, so that the abstract holds none of it as OBS
        for (const Shape& s : cell.layout.shapes) {
            if (s.net != declared.name || s.purpose != "drawing" || (s.layer != "Metal1" && s.layer != "Metal2")) continue;
            const bool held = std::any_of(pin.shapes.begin(), pin.shapes.end(), [&](const PinShape& p) {
                return p.layer == s.layer && p.rect.contains(s.rect);
            });
            if (!held) pin.shapes.push_back({declared.name, s.layer, s.rect});
        }

        // Join the shapes of each layer into fewer rectangles of the same union, so that the abstract
        // lists each wire once with its pads
        std::vector<PinShape> joined;
        for (const std::string layer : {"Metal1", "Metal2"}) {
            std::vector<Rect> rects;
            for (const PinShape& p : pin.shapes)
                if (p.layer == layer) rects.push_back(p.rect);
            rects = joined_runs(rects);
            for (std::size_t i = 0; i < rects.size(); ++i) {
                bool inside = false;
                for (std::size_t j = 0; j < rects.size(); ++j) inside = inside || (j != i && rects[j].contains(rects[i]));
                if (!inside) joined.push_back({declared.name, layer, rects[i]});
            }
        }
        pin.shapes = joined;
        pins.push_back(pin);
    }
    cell.layout.pins = pins;
    cell.layout.labels = labels;
}

}  // namespace

void finish_cell(DrawnCell& cell, const RouteResult& routes) {
    const DrawRules& r = cell.rules;

    // Draw each routed wire and via, joining the steps of a straight run into one wire
    for (const RoutedNet& net : routes.nets) {
        std::map<std::string, std::vector<Rect>> wires;
        for (const GridEdge& e : net.edges) {
            const Point a = cell.node_point(e.from);
            const Point b = cell.node_point(e.to);
            if (e.is_via()) {
                cell.layout.shapes.push_back({"Via1", "drawing", r.via_cut(a), net.name});
                cell.layout.shapes.push_back({"Metal1", "drawing", r.via_pad_metal1(a), net.name});
                cell.layout.shapes.push_back({"Metal2", "drawing", r.via_pad_metal2(a), net.name});
                continue;
            }
            const bool metal1 = e.from.layer == kMetal1;
            const Coord half = (metal1 ? r.metal1_width : r.metal2_width) / 2;
            wires[metal1 ? "Metal1" : "Metal2"].push_back(
                {std::min(a.x, b.x) - half, std::min(a.y, b.y) - half, std::max(a.x, b.x) + half, std::max(a.y, b.y) + half});
        }
        for (auto& [layer, rects] : wires)
            for (const Rect& wire : joined_runs(rects)) cell.layout.shapes.push_back({layer, "drawing", wire, net.name});
    }

    // Stretch any piece of metal under the least area along its layer's direction
    for (const auto& [layer, least_um2] : {std::pair<std::string, double>{"Metal1", r.metal1_area},
                                           std::pair<std::string, double>{"Metal2", r.metal2_area}}) {
        std::map<std::string, std::vector<Rect>> by_net;
        for (const Shape& s : cell.layout.shapes)
            if (s.layer == layer) by_net[s.net].push_back(s.rect);
        for (const auto& [net, rects] : by_net) {
            for (const std::vector<Rect>& piece : connected_pieces(rects)) {
                const double least = least_um2 * 1e6;
                const double area = union_area(piece);
                if (area >= least) continue;
                Rect box = piece.front();
                for (const Rect& p : piece)
                    box = {std::min(box.x0, p.x0), std::min(box.y0, p.y0), std::max(box.x1, p.x1), std::max(box.y1, p.y1)};
                const bool tall = layer == "Metal2";
                const Coord across = tall ? box.width() : box.height();
                const Coord grow = ((static_cast<Coord>(std::ceil((least - area) / across)) + 2 * r.grid - 1) /
                                    (2 * r.grid)) * r.grid;
                const Rect longer = tall ? Rect{box.x0, box.y0 - grow, box.x1, box.y1 + grow}
                                         : Rect{box.x0 - grow, box.y0, box.x1 + grow, box.y1};
                // Stretch only the narrowest strip of the piece, so the added metal stays on its track
                Rect core = piece.front();
                for (const Rect& p : piece)
                    if ((tall ? p.height() : p.width()) > (tall ? core.height() : core.width())) core = p;
                const Rect stretched = tall ? Rect{core.x0, longer.y0, core.x1, longer.y1}
                                            : Rect{longer.x0, core.y0, longer.x1, core.y1};
                cell.layout.shapes.push_back({layer, "drawing", stretched, net});
            }
        }
    }

    make_pins(cell);
}

DrawnCell repeat_stage(const CellSource& source, const DrawnCell& stage, const CellTemplate& cell_template) {
    const Copies& copies = *source.copies;
    DrawnCell cell;
    cell.rules = stage.rules;
    cell.phase = source.phase;
    cell.pin_declarations = source.pins;
    cell.width = copies.count * stage.width;
    cell.layout.name = source.name;
    cell.layout.outline = {0, 0, cell.width, cell_template.height};
    cell.layout.site = cell_template.site;

    // Draw the rows across the whole cell
    draw_rows(cell.layout, cell_template, cell.rules, cell.width, source.sites);
    cell.frame_shapes = cell.layout.shapes.size();

    // Copy the stage's devices, wiring and terminals, renaming each copy's nets
    const auto moved = [](const Rect& r, Coord dx) { return Rect{r.x0 + dx, r.y0, r.x1 + dx, r.y1}; };
    for (int bit = 0; bit < copies.count; ++bit) {
        const Coord dx = bit * stage.width;
        for (std::size_t i = stage.frame_shapes; i < stage.layout.shapes.size(); ++i) {
            Shape shape = stage.layout.shapes[i];
            shape.rect = moved(shape.rect, dx);
            if (!shape.net.empty()) shape.net = copies.net_of(shape.net, bit);
            cell.layout.shapes.push_back(shape);
        }
        for (Terminal terminal : stage.terminals) {
            terminal.metal1 = moved(terminal.metal1, dx);
            terminal.net = copies.net_of(terminal.net, bit);
            terminal.name = "copy " + std::to_string(bit) + " " + terminal.name;
            cell.terminals.push_back(terminal);
        }
        for (PinShape shape : stage.phase_pieces)
            if (shape.layer == "Metal2") {
                shape.net = source.phase;
                shape.rect = moved(shape.rect, dx);
                cell.phase_pieces.push_back(shape);
            }
    }

    // Join the copies' phase tracks into one track in each half
    for (const PinShape& shape : stage.phase_pieces)
        if (shape.layer == "Metal1") {
            const Rect track{shape.rect.x0, shape.rect.y0, shape.rect.x1 + (copies.count - 1) * stage.width, shape.rect.y1};
            cell.layout.shapes.push_back({"Metal1", "drawing", track, source.phase});
            cell.phase_pieces.push_back({source.phase, "Metal1", track});
        }
    if (cell.phase_pieces.empty()) throw DrawError(source.name + ": stage " + stage.layout.name + " has no phase pin");

    make_pins(cell);
    return cell;
}

}  // namespace ed
