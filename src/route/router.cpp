// Grid router
#include "route/router.hpp"

#include <algorithm>
#include <cstddef>
#include <cstdlib>
#include <functional>
#include <limits>
#include <stdexcept>
#include <utility>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/property_map.hpp>

namespace ed {

namespace {

const std::set<GridNode> kNoNodes;

std::string describe(const GridNode& n) {
    return "(" + std::to_string(n.column) + ", " + std::to_string(n.row) + ", " +
           (n.layer == kMetal1 ? "Metal1" : n.layer == kMetal2 ? "Metal2" : "layer " + std::to_string(n.layer)) +
           ")";
}

std::pair<GridNode, GridNode> edge_key(const GridNode& a, const GridNode& b) {
    return a < b ? std::make_pair(a, b) : std::make_pair(b, a);
}

// Wire neighbours on one layer, or the two ends of a via
bool neighbours(const GridNode& a, const GridNode& b) {
    const int columns = std::abs(a.column - b.column);
    const int rows = std::abs(a.row - b.row);
    if (a.layer == b.layer) return columns + rows == 1;
    return columns == 0 && rows == 0;
}

}  // namespace

RoutingGrid::RoutingGrid(int columns, int rows) : columns_(columns), rows_(rows) {
    if (columns < 1 || rows < 1) {
        throw std::invalid_argument("routing grid needs at least one column and one row, got " +
                                    std::to_string(columns) + " by " + std::to_string(rows));
    }
}

bool RoutingGrid::inside(const GridNode& n) const {
    return n.column >= 0 && n.column < columns_ && n.row >= 0 && n.row < rows_ &&
           (n.layer == kMetal1 || n.layer == kMetal2);
}

void RoutingGrid::block(const GridNode& n) {
    if (!inside(n)) throw std::out_of_range("blocked node " + describe(n) + " is off the grid");
    blocked_.insert(n);
}

void RoutingGrid::reserve(const GridNode& n, const std::string& net) {
    if (!inside(n)) throw std::out_of_range("reserved node " + describe(n) + " is off the grid");
    if (net.empty()) throw std::invalid_argument("node " + describe(n) + " reserved to an unnamed net");

    // Close a node that two nets claim
    const auto found = reserved_.find(n);
    if (found != reserved_.end() && found->second != net) {
        reserved_.erase(found);
        blocked_.insert(n);
        return;
    }
    reserved_[n] = net;
}

void RoutingGrid::block_edge(const GridNode& a, const GridNode& b) {
    if (!inside(a) || !inside(b)) {
        throw std::out_of_range("blocked edge " + describe(a) + " to " + describe(b) + " is off the grid");
    }
    if (!neighbours(a, b)) {
        throw std::invalid_argument("blocked edge " + describe(a) + " to " + describe(b) + " joins no neighbours");
    }
    blocked_edges_.insert(edge_key(a, b));
}

void RoutingGrid::reserve_edge(const GridNode& a, const GridNode& b, const std::string& net) {
    if (!inside(a) || !inside(b)) {
        throw std::out_of_range("reserved edge " + describe(a) + " to " + describe(b) + " is off the grid");
    }
    if (!neighbours(a, b)) {
        throw std::invalid_argument("reserved edge " + describe(a) + " to " + describe(b) + " joins no neighbours");
    }
    if (net.empty()) {
        throw std::invalid_argument("edge " + describe(a) + " to " + describe(b) + " reserved to an unnamed net");
    }

    // Close an edge that two nets claim
    const auto key = edge_key(a, b);
    const auto found = reserved_edges_.find(key);
    if (found != reserved_edges_.end() && found->second != net) {
        reserved_edges_.erase(found);
        blocked_edges_.insert(key);
        return;
    }
    reserved_edges_[key] = net;
}

void RoutingGrid::add_conflict(const GridNode& a, const GridNode& b) {
    if (!inside(a) || !inside(b)) {
        throw std::out_of_range("conflict " + describe(a) + " with " + describe(b) + " is off the grid");
    }
    if (a == b) throw std::invalid_argument("node " + describe(a) + " put in conflict with itself");
    conflicts_[a].insert(b);
    conflicts_[b].insert(a);
}

void RoutingGrid::add_via_conflict(int column, int row, const GridNode& other) {
    const GridNode site{column, row, kMetal1};
    if (!inside(site) || !inside(other)) {
        throw std::out_of_range("via conflict at " + describe(site) + " with " + describe(other) +
                                " is off the grid");
    }
    via_conflicts_[{column, row}].insert(other);
}

bool RoutingGrid::usable(const GridNode& n, const std::string& net) const {
    if (!inside(n) || blocked_.count(n) != 0) return false;
    const auto found = reserved_.find(n);
    return found == reserved_.end() || found->second == net;
}

bool RoutingGrid::edge_usable(const GridNode& a, const GridNode& b, const std::string& net) const {
    if (!inside(a) || !inside(b) || !neighbours(a, b)) return false;
    const auto key = edge_key(a, b);
    if (blocked_edges_.count(key) != 0) return false;
    const auto found = reserved_edges_.find(key);
    return found == reserved_edges_.end() || found->second == net;
}

const std::set<GridNode>& RoutingGrid::conflicts(const GridNode& n) const {
    const auto found = conflicts_.find(n);
    return found == conflicts_.end() ? kNoNodes : found->second;
}

const std::set<GridNode>& RoutingGrid::via_conflicts(int column, int row) const {
    const auto found = via_conflicts_.find({column, row});
    return found == via_conflicts_.end() ? kNoNodes : found->second;
}

std::vector<std::string> shared_nets(const std::vector<RoutedNet>& nets, const RoutingGrid& grid) {
    // Collect the occupants of every node
    std::map<GridNode, std::set<std::string>> occupants;
    for (const RoutedNet& net : nets) {
        for (const GridNode& n : net.nodes) occupants[n].insert(net.name);
        for (const GridEdge& e : net.edges) {
            occupants[e.from].insert(net.name);
            occupants[e.to].insert(net.name);
        }
    }

    std::set<std::string> offenders;
    const auto clash = [&](const std::set<std::string>& here, const GridNode& other) {
        const auto found = occupants.find(other);
        if (found == occupants.end()) return;
        for (const std::string& a : here) {
            for (const std::string& b : found->second) {
                if (a == b) continue;
                offenders.insert(a);
                offenders.insert(b);
            }
        }
    };

    // Find shared nodes and broken node conflicts
    for (const auto& [node, names] : occupants) {
        if (names.size() > 1) offenders.insert(names.begin(), names.end());
        for (const GridNode& other : grid.conflicts(node)) clash(names, other);
    }

    // Find vias beside nodes of other nets
    for (const RoutedNet& net : nets) {
        const std::set<std::string> owner{net.name};
        for (const GridEdge& e : net.edges) {
            if (!e.is_via()) continue;
            for (const GridNode& other : grid.via_conflicts(e.from.column, e.from.row)) clash(owner, other);
        }
    }
    return {offenders.begin(), offenders.end()};
}

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                    boost::property<boost::edge_index_t, std::size_t>>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;
using Edge = boost::graph_traits<Graph>::edge_descriptor;
using EdgeIndexMap = boost::property_map<Graph, boost::edge_index_t>::const_type;

enum class Step { Source, Metal1Row, Metal1Column, Metal2Column, Via };

// Grid nodes as graph vertices, with one virtual source after them joined to every node
class GridGraph {
public:
    explicit GridGraph(const RoutingGrid& grid)
        : columns_(grid.columns()), rows_(grid.rows()), graph_(2 * sites() + 1) {
        for (std::size_t v = 0; v < 2 * sites(); ++v) {
            const GridNode n = node(v);

            // Add row steps on Metal1, column steps on both layers, and the via
            if (n.layer == kMetal1) {
                add(n, {n.column - 1, n.row, n.layer}, Step::Metal1Row);
                add(n, {n.column + 1, n.row, n.layer}, Step::Metal1Row);
            }
            const Step column_step = n.layer == kMetal1 ? Step::Metal1Column : Step::Metal2Column;
            add(n, {n.column, n.row - 1, n.layer}, column_step);
            add(n, {n.column, n.row + 1, n.layer}, column_step);
            add(n, {n.column, n.row, 1 - n.layer}, Step::Via);
        }

        // Join the source to every node; the search filter keeps only the tree
        for (std::size_t v = 0; v < 2 * sites(); ++v) {
            boost::add_edge(source(), v, steps_.size(), graph_);
            steps_.push_back(Step::Source);
        }
    }

    const Graph& graph() const { return graph_; }
    std::size_t sites() const { return static_cast<std::size_t>(columns_) * static_cast<std::size_t>(rows_); }
    std::size_t vertices() const { return 2 * sites() + 1; }
    Vertex source() const { return 2 * sites(); }
    std::size_t edges() const { return steps_.size(); }
    Step step(std::size_t edge) const { return steps_[edge]; }

    Vertex vertex(const GridNode& n) const {
        return (static_cast<std::size_t>(n.layer) * rows_ + n.row) * columns_ + n.column;
    }
    GridNode node(Vertex v) const {
        const int column = static_cast<int>(v % columns_);
        const int row = static_cast<int>(v / columns_ % rows_);
        const int layer = static_cast<int>(v / sites());
        return {column, row, layer};
    }
    // Index of the (column, row) of a node, shared by both layers
    std::size_t site(Vertex v) const { return v % sites(); }

private:
    void add(const GridNode& from, const GridNode& to, Step step) {
        if (to.column < 0 || to.column >= columns_ || to.row < 0 || to.row >= rows_) return;
        boost::add_edge(vertex(from), vertex(to), steps_.size(), graph_);
        steps_.push_back(step);
    }

    int columns_;
    int rows_;
    Graph graph_;
    std::vector<Step> steps_;  // by edge index
};

// What one search may enter and what it is looking for
struct Search {
    const std::vector<char>* open_node = nullptr;  // by vertex, hard limits of the net
    const std::vector<char>* open_edge = nullptr;  // by edge index, hard limits of the net
    std::vector<char> in_tree;                     // by vertex
    std::vector<char> goal;                        // by vertex
};

// Keeps source edges into the tree and grid edges the net may use
class OpenEdge {
public:
    OpenEdge() = default;
    OpenEdge(const GridGraph* grid, const Search* search)
        : grid_(grid), search_(search), index_(boost::get(boost::edge_index, grid->graph())) {}

    bool operator()(const Edge& e) const {
        const std::size_t index = index_[e];
        const Vertex to = boost::target(e, grid_->graph());
        if (grid_->step(index) == Step::Source) return search_->in_tree[to] != 0;
        return (*search_->open_edge)[index] != 0 && (*search_->open_node)[to] != 0;
    }

private:
    const GridGraph* grid_ = nullptr;
    const Search* search_ = nullptr;
    EdgeIndexMap index_;
};

using OpenGraph = boost::filtered_graph<Graph, OpenEdge>;

struct GoalReached {
    Vertex vertex;
};

// Stops the search at the first goal taken from the queue. astar_search has no goal of its own,
// so the visitor throws, as the Boost Graph examples do.
class GoalVisitor : public boost::default_astar_visitor {
public:
    explicit GoalVisitor(const Search* search) : search_(search) {}

    template <class G>
    void examine_vertex(Vertex v, const G&) {
        if (search_->goal[v] != 0) throw GoalReached{v};
    }

private:
    const Search* search_;
};

// Heuristic read from a table filled before each search
class TableHeuristic : public boost::astar_heuristic<OpenGraph, double> {
public:
    explicit TableHeuristic(const std::vector<double>* table) : table_(table) {}
    double operator()(Vertex v) const { return (*table_)[v]; }

private:
    const std::vector<double>* table_;
};

// Negotiated cost of each edge for the net being routed
class StepCost {
public:
    using key_type = Edge;
    using value_type = double;
    using reference = double;
    using category = boost::readable_property_map_tag;

    StepCost(const GridGraph* grid, std::function<double(std::size_t, Vertex)> price)
        : grid_(grid), price_(std::move(price)), index_(boost::get(boost::edge_index, grid->graph())) {}

    friend double get(const StepCost& cost, const Edge& e) {
        return cost.price_(cost.index_[e], boost::target(e, cost.grid_->graph()));
    }

private:
    const GridGraph* grid_;
    std::function<double(std::size_t, Vertex)> price_;
    EdgeIndexMap index_;
};

class Router {
public:
    Router(const RoutingGrid& grid, const std::vector<NetRequest>& nets, const RouterOptions& options)
        : grid_(grid), requests_(nets), options_(options), graph_(grid) {
        const std::size_t vertices = 2 * graph_.sites();
        users_.resize(vertices);
        via_users_.resize(graph_.sites());
        history_.assign(vertices, 0.0);
        via_history_.assign(graph_.sites(), 0.0);
        partners_.resize(vertices);
        near_vias_.resize(vertices);
        via_neighbours_.resize(graph_.sites());
        cheapest_step_ = std::min({options.metal1_step, options.metal1_vertical, options.metal2_step});

        // Index the conflicts of the grid by vertex and via site
        for (Vertex v = 0; v < vertices; ++v) {
            for (const GridNode& other : grid.conflicts(graph_.node(v))) partners_[v].push_back(graph_.vertex(other));
        }
        for (Vertex v = 0; v < graph_.sites(); ++v) {
            const GridNode site = graph_.node(v);
            for (const GridNode& other : grid.via_conflicts(site.column, site.row)) {
                via_neighbours_[v].push_back(graph_.vertex(other));
                near_vias_[graph_.vertex(other)].push_back(v);
            }
        }
    }

    RouteResult run() {
        RouteResult result;
        result.nets.resize(requests_.size());
        for (std::size_t i = 0; i < requests_.size(); ++i) result.nets[i].name = requests_[i].name;
        unroutable_.assign(requests_.size(), false);
        open_nodes_.assign(requests_.size(), {});
        open_edges_.assign(requests_.size(), {});

        std::vector<std::size_t> order(requests_.size());
        for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
        std::size_t fewest = requests_.size() + 1;  // colliding nets after the best pass so far

        for (int pass = 1; pass <= options_.max_iterations; ++pass) {
            result.iterations = pass;
            present_ = options_.present_factor * pass;

            // Rip up and reroute each net of the order in turn
            for (const std::size_t i : order) {
                lift(i, result.nets[i]);
                result.nets[i] = route_net(i);
                lay(i, result.nets[i]);
            }

            // Stop once no node is shared; a net without a path stays without one
            const std::vector<std::string> colliding = shared_nets(result.nets, grid_);
            if (colliding.empty()) break;
            raise_history();

            // Reroute the colliding nets while their count falls, and every net after a pass that stalls.
            // A net that collides with nothing can hold the only way apart for two that do.
            const bool clearing = colliding.size() < fewest;
            fewest = std::min(fewest, colliding.size());
            order.clear();
            for (std::size_t i = 0; i < requests_.size(); ++i) {
                if (!clearing || std::binary_search(colliding.begin(), colliding.end(), requests_[i].name)) {
                    order.push_back(i);
                }
            }
        }

        // Report every net that shares, breaks a conflict or has no path
        std::set<std::string> failed;
        for (const std::string& name : shared_nets(result.nets, grid_)) failed.insert(name);
        for (std::size_t i = 0; i < requests_.size(); ++i) {
            if (unroutable_[i]) failed.insert(requests_[i].name);
        }
        result.failed.assign(failed.begin(), failed.end());
        result.complete = result.failed.empty();
        return result;
    }

private:
    double base_cost(Step step) const {
        switch (step) {
            case Step::Metal1Row: return options_.metal1_step;
            case Step::Metal1Column: return options_.metal1_vertical;
            case Step::Metal2Column: return options_.metal2_step;
            case Step::Via: return options_.via_cost;
            case Step::Source: break;
        }
        return 0.0;
    }

    // Count the other nets that entering a vertex would collide with
    double crowd(Vertex v) const {
        double count = static_cast<double>(users_[v].size());
        for (const Vertex partner : partners_[v]) count += static_cast<double>(users_[partner].size());
        for (const std::size_t via : near_vias_[v]) count += static_cast<double>(via_users_[via].size());
        return count;
    }

    // Price a step as (base + history) times (1 + present factor times crowd)
    double price(std::size_t edge, Vertex to) const {
        const Step step = graph_.step(edge);
        if (step == Step::Source) return 0.0;
        double history = history_[to];
        double count = crowd(to);
        if (step == Step::Via) {
            const std::size_t site = graph_.site(to);
            history += via_history_[site];
            for (const Vertex other : via_neighbours_[site]) count += static_cast<double>(users_[other].size());
        }
        return (base_cost(step) + history) * (1.0 + present_ * count);
    }

    // Mark once the nodes and edges a net may use
    void mark_limits(std::size_t index) {
        if (!open_nodes_[index].empty()) return;
        const std::string& net = requests_[index].name;
        std::vector<char>& nodes = open_nodes_[index];
        nodes.assign(graph_.vertices(), 0);
        for (Vertex v = 0; v < 2 * graph_.sites(); ++v) nodes[v] = grid_.usable(graph_.node(v), net);

        std::vector<char>& edges = open_edges_[index];
        edges.assign(graph_.edges(), 0);
        const auto index_map = boost::get(boost::edge_index, graph_.graph());
        for (const Edge& e : boost::make_iterator_range(boost::edges(graph_.graph()))) {
            const std::size_t edge = index_map[e];
            if (graph_.step(edge) == Step::Source) continue;
            const GridNode from = graph_.node(boost::source(e, graph_.graph()));
            const GridNode to = graph_.node(boost::target(e, graph_.graph()));
            edges[edge] = grid_.edge_usable(from, to, net);
        }
    }

    // Grow the tree of one net from its first terminal, nearest terminal first
    RoutedNet route_net(std::size_t index) {
        const NetRequest& request = requests_[index];
        RoutedNet routed;
        routed.name = request.name;
        unroutable_[index] = false;

        mark_limits(index);
        Search search;
        search.open_node = &open_nodes_[index];
        search.open_edge = &open_edges_[index];

        // Keep the usable nodes of each terminal
        std::vector<std::vector<Vertex>> terminals;
        for (const std::vector<GridNode>& terminal : request.terminals) {
            std::vector<Vertex> open;
            for (const GridNode& n : terminal) {
                const Vertex v = graph_.vertex(n);
                if (open_nodes_[index][v] != 0) open.push_back(v);
            }
            terminals.push_back(open);
        }

        // Seed the tree with the first terminal
        search.in_tree.assign(graph_.vertices(), 0);
        std::vector<char> connected(terminals.size(), 0);
        connected[0] = 1;
        for (const Vertex v : terminals[0]) search.in_tree[v] = 1;

        std::set<std::pair<GridNode, GridNode>> seen_edges;
        while (std::find(connected.begin(), connected.end(), 0) != connected.end()) {
            // Aim at every node of the terminals still apart
            search.goal.assign(graph_.vertices(), 0);
            bool any_goal = false;
            for (std::size_t t = 0; t < terminals.size(); ++t) {
                if (connected[t] != 0) continue;
                for (const Vertex v : terminals[t]) {
                    search.goal[v] = 1;
                    any_goal = true;
                }
            }
            if (!any_goal || std::find(search.in_tree.begin(), search.in_tree.end(), 1) == search.in_tree.end()) {
                unroutable_[index] = true;
                break;
            }

            const Vertex reached = search_once(search);
            if (reached == graph_.source()) {
                unroutable_[index] = true;
                break;
            }

            // Walk the path back to the tree
            std::vector<Vertex> path;
            for (Vertex v = reached; v != graph_.source(); v = predecessors_[v]) path.push_back(v);
            std::reverse(path.begin(), path.end());
            for (std::size_t k = 0; k < path.size(); ++k) {
                const GridNode n = graph_.node(path[k]);
                routed.nodes.insert(n);
                search.in_tree[path[k]] = 1;
                if (k == 0) continue;
                const GridNode previous = graph_.node(path[k - 1]);
                if (seen_edges.insert(edge_key(previous, n)).second) routed.edges.push_back({previous, n});
            }

            // Join every terminal that holds the reached node
            for (std::size_t t = 0; t < terminals.size(); ++t) {
                if (connected[t] != 0) continue;
                if (std::find(terminals[t].begin(), terminals[t].end(), reached) == terminals[t].end()) continue;
                connected[t] = 1;
                for (const Vertex v : terminals[t]) search.in_tree[v] = 1;
            }
        }
        return routed;
    }

    // One A* search from the tree; returns the goal reached, or the source when there is none
    Vertex search_once(const Search& search) {
        // Tabulate the Manhattan distance to the nearest goal in the plane of sites
        const std::size_t columns = static_cast<std::size_t>(grid_.columns());
        const std::size_t sites = graph_.sites();
        const double far = static_cast<double>(sites);
        std::vector<double> plane(sites, far);
        for (Vertex v = 0; v < 2 * sites; ++v) {
            if (search.goal[v] != 0) plane[graph_.site(v)] = 0.0;
        }
        for (std::size_t s = 0; s < sites; ++s) {
            if (s % columns != 0) plane[s] = std::min(plane[s], plane[s - 1] + 1.0);
            if (s >= columns) plane[s] = std::min(plane[s], plane[s - columns] + 1.0);
        }
        for (std::size_t s = sites; s-- > 0;) {
            if (s % columns != columns - 1) plane[s] = std::min(plane[s], plane[s + 1] + 1.0);
            if (s + columns < sites) plane[s] = std::min(plane[s], plane[s + columns] + 1.0);
        }
        // Scale by the cheapest step so that the estimate never exceeds the cost still to come
        heuristic_.assign(graph_.vertices(), 0.0);
        for (Vertex v = 0; v < 2 * sites; ++v) heuristic_[v] = cheapest_step_ * plane[graph_.site(v)];

        // Search the graph the net may use, starting at the virtual source
        const OpenGraph open(graph_.graph(), OpenEdge(&graph_, &search));
        const std::size_t vertices = graph_.vertices();
        predecessors_.assign(vertices, 0);
        distances_.assign(vertices, 0.0);
        ranks_.assign(vertices, 0.0);
        colors_.assign(vertices, boost::white_color);
        const auto index = boost::get(boost::vertex_index, graph_.graph());
        const StepCost cost(&graph_, [this](std::size_t edge, Vertex to) { return price(edge, to); });
        try {
            boost::astar_search(open, graph_.source(), TableHeuristic(&heuristic_), GoalVisitor(&search),
                                boost::make_iterator_property_map(predecessors_.begin(), index),
                                boost::make_iterator_property_map(ranks_.begin(), index),
                                boost::make_iterator_property_map(distances_.begin(), index), cost, index,
                                boost::make_iterator_property_map(colors_.begin(), index), std::less<double>(),
                                boost::closed_plus<double>(), std::numeric_limits<double>::infinity(), 0.0);
        } catch (const GoalReached& goal) {
            return goal.vertex;
        }
        return graph_.source();
    }

    // Count a net on its nodes and via sites
    void lay(std::size_t index, const RoutedNet& routed) {
        for (const GridNode& n : routed.nodes) users_[graph_.vertex(n)].push_back(index);
        for (const GridEdge& e : routed.edges) {
            if (e.is_via()) via_users_[graph_.site(graph_.vertex(e.from))].push_back(index);
        }
    }

    // Take a net off its nodes and via sites
    void lift(std::size_t index, const RoutedNet& routed) {
        const auto drop = [index](std::vector<std::size_t>& list) {
            list.erase(std::remove(list.begin(), list.end(), index), list.end());
        };
        for (const GridNode& n : routed.nodes) drop(users_[graph_.vertex(n)]);
        for (const GridEdge& e : routed.edges) {
            if (e.is_via()) drop(via_users_[graph_.site(graph_.vertex(e.from))]);
        }
    }

    // Charge history to every node and via site that still collides
    void raise_history() {
        const double step = options_.history_increment;
        const auto differ = [](const std::vector<std::size_t>& a, const std::vector<std::size_t>& b) {
            for (const std::size_t x : a) {
                for (const std::size_t y : b) {
                    if (x != y) return true;
                }
            }
            return false;
        };
        for (Vertex v = 0; v < users_.size(); ++v) {
            bool collides = users_[v].size() > 1;
            for (const Vertex partner : partners_[v]) collides = collides || differ(users_[v], users_[partner]);
            for (const std::size_t via : near_vias_[v]) collides = collides || differ(users_[v], via_users_[via]);
            if (collides) history_[v] += step;
        }
        for (std::size_t site = 0; site < via_users_.size(); ++site) {
            bool collides = false;
            for (const Vertex other : via_neighbours_[site]) collides = collides || differ(via_users_[site], users_[other]);
            if (collides) via_history_[site] += step;
        }
    }

    const RoutingGrid& grid_;
    const std::vector<NetRequest>& requests_;
    const RouterOptions& options_;
    GridGraph graph_;
    double cheapest_step_ = 1.0;
    double present_ = 0.0;

    // Occupancy and congestion history
    std::vector<std::vector<std::size_t>> users_;      // by vertex, nets on the node
    std::vector<std::vector<std::size_t>> via_users_;  // by site, nets with a via there
    std::vector<double> history_;                      // by vertex
    std::vector<double> via_history_;                  // by site
    std::vector<bool> unroutable_;                     // by net
    std::vector<std::vector<char>> open_nodes_;        // by net, then vertex
    std::vector<std::vector<char>> open_edges_;        // by net, then edge index

    // Conflicts of the grid by vertex and site
    std::vector<std::vector<Vertex>> partners_;
    std::vector<std::vector<std::size_t>> near_vias_;       // by vertex, via sites in conflict with it
    std::vector<std::vector<Vertex>> via_neighbours_;       // by site, nodes in conflict with a via there

    // Work maps of the search
    std::vector<Vertex> predecessors_;
    std::vector<double> distances_;
    std::vector<double> ranks_;
    std::vector<boost::default_color_type> colors_;
    std::vector<double> heuristic_;
};

void check_request(const RoutingGrid& grid, const std::vector<NetRequest>& nets, const RouterOptions& options) {
    if (options.max_iterations < 1) {
        throw std::invalid_argument("max_iterations must be at least 1, got " + std::to_string(options.max_iterations));
    }
    if (!(options.metal1_step > 0) || !(options.metal1_vertical > 0) || !(options.metal2_step > 0)) {
        throw std::invalid_argument("step costs must be positive");
    }
    if (!(options.via_cost >= 0) || !(options.history_increment >= 0) || !(options.present_factor >= 0)) {
        throw std::invalid_argument("via cost, history increment and present factor must not be negative");
    }

    std::set<std::string> names;
    for (const NetRequest& net : nets) {
        if (net.name.empty()) throw std::invalid_argument("a net has no name");
        if (!names.insert(net.name).second) throw std::invalid_argument("net " + net.name + " is listed twice");
        if (net.terminals.empty()) throw std::invalid_argument("net " + net.name + " has no terminals");
        for (const std::vector<GridNode>& terminal : net.terminals) {
            if (terminal.empty()) throw std::invalid_argument("net " + net.name + " has an empty terminal");
            for (const GridNode& n : terminal) {
                if (!grid.inside(n)) {
                    throw std::invalid_argument("net " + net.name + " has terminal node " + describe(n) +
                                                " off the grid");
                }
            }
        }
    }
}

}  // namespace

RouteResult route(const RoutingGrid& grid, const std::vector<NetRequest>& nets, const RouterOptions& options) {
    check_request(grid, nets, options);
    Router router(grid, nets, options);
    return router.run();
}

}  // namespace ed
