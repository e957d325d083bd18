// Grid router
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace ed {

// Grid layers: 0 is Metal1 (both directions, horizontal preferred), 1 is Metal2 (vertical only)
constexpr int kMetal1 = 0;
constexpr int kMetal2 = 1;

struct GridNode {
    int column = 0;
    int row = 0;
    int layer = kMetal1;
    bool operator==(const GridNode& o) const {
        return column == o.column && row == o.row && layer == o.layer;
    }
    bool operator<(const GridNode& o) const {
        if (layer != o.layer) return layer < o.layer;
        if (row != o.row) return row < o.row;
        return column < o.column;
    }
};

// One step of a routed path: a wire between neighbours on one layer, or a Via1 at one column and row
struct GridEdge {
    GridNode from;
    GridNode to;
    bool is_via() const { return from.layer != to.layer; }
};

// The routing grid of one cell: columns times rows on two layers, with blockages, reservations and conflicts.
// The constructor refuses a grid without columns or rows.
// The setters throw std::out_of_range for a node off the grid and std::invalid_argument for an edge
// between nodes that are not neighbours, an empty net name or a node in conflict with itself.
class RoutingGrid {
public:
    RoutingGrid(int columns, int rows);

    int columns() const { return columns_; }
    int rows() const { return rows_; }
    bool inside(const GridNode& n) const;

    // Forbid a node to every net
    void block(const GridNode& n);
    // Let only one net use a node (terminal access, or metal of that net nearby).
    // A node reserved to two different nets is open to neither.
    void reserve(const GridNode& n, const std::string& net);
    // Forbid the wire or via between two neighbouring nodes to every net, or to all nets but one.
    // An edge reserved to two different nets is open to neither.
    void block_edge(const GridNode& a, const GridNode& b);
    void reserve_edge(const GridNode& a, const GridNode& b, const std::string& net);
    // Nodes that two different nets may not use at once (landing pads that come too close)
    void add_conflict(const GridNode& a, const GridNode& b);
    // A via at (column, row) may not stand beside a node that another net uses
    void add_via_conflict(int column, int row, const GridNode& other);

    bool usable(const GridNode& n, const std::string& net) const;
    bool edge_usable(const GridNode& a, const GridNode& b, const std::string& net) const;
    const std::set<GridNode>& conflicts(const GridNode& n) const;
    const std::set<GridNode>& via_conflicts(int column, int row) const;

private:
    int columns_;
    int rows_;
    std::set<GridNode> blocked_;
    std::map<GridNode, std::string> reserved_;
    std::set<std::pair<GridNode, GridNode>> blocked_edges_;
    std::map<std::pair<GridNode, GridNode>, std::string> reserved_edges_;
    std::map<GridNode, std::set<GridNode>> conflicts_;
    std::map<std::pair<int, int>, std::set<GridNode>> via_conflicts_;
};

// One net: each terminal is a set of nodes, any one of which connects it (the terminal's own metal joins them)
struct NetRequest {
    std::string name;
    std::vector<std::vector<GridNode>> terminals;
};

struct RouterOptions {
    int max_iterations = 50;      // rip-up and reroute passes, a count
    double metal1_step = 1.0;     // cost of one horizontal Metal1 step
    double metal1_vertical = 3.0; // cost of one vertical Metal1 step
    double metal2_step = 1.0;     // cost of one Metal2 step
    double via_cost = 2.0;
    double history_increment = 1.0;
    double present_factor = 2.0;  // growth of the cost of a shared node per pass, times the pass number
};

struct RoutedNet {
    std::string name;
    std::vector<GridEdge> edges;
    std::set<GridNode> nodes;  // every node the net occupies, terminal access nodes it uses included
};

// A net without a path keeps the part of its tree that was connected before the search failed
struct RouteResult {
    bool complete = false;
    int iterations = 0;
    std::vector<RoutedNet> nets;
    std::vector<std::string> failed;  // sorted, nets that still share, break a conflict or have no path
};

// Routes every net with A* (Boost Graph astar_search) and negotiated rip-up and reroute.
// A pass after the first reroutes only the nets that collide, or every net when the pass before it
// left no fewer colliding nets than an earlier pass did.
// Throws std::invalid_argument for a garbled request: an unnamed or repeated net, a net without
// terminals, an empty terminal, a terminal node off the grid, or options out of range.
RouteResult route(const RoutingGrid& grid, const std::vector<NetRequest>& nets,
                  const RouterOptions& options = {});

// Names, sorted, of the nets that share a node with another net or break a conflict of the grid.
// A net occupies its nodes and both ends of each of its edges. Parts with one name are one net.
std::vector<std::string> shared_nets(const std::vector<RoutedNet>& nets, const RoutingGrid& grid);

}  // namespace ed
