// Grid router tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <deque>
#include <fstream>
#include <iostream>
#include <map>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "route/router.hpp"

using namespace ed;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kSource = ED_SOURCE_DIR;

void progress(const std::string& text) { std::cout << "[router] " << text << std::endl; }

GridNode metal1(int column, int row) { return {column, row, kMetal1}; }
GridNode metal2(int column, int row) { return {column, row, kMetal2}; }

NetRequest two_point(const std::string& name, const GridNode& a, const GridNode& b) {
    return {name, {{a}, {b}}};
}

const RoutedNet& find_net(const RouteResult& result, const std::string& name) {
    for (const RoutedNet& net : result.nets) {
        if (net.name == name) return net;
    }
    throw std::runtime_error("no routed net " + name);
}

// Count the nets on each node by walking nodes and edge ends, independently of the router
std::map<GridNode, std::set<std::string>> walk_occupancy(const std::vector<RoutedNet>& nets) {
    std::map<GridNode, std::set<std::string>> users;
    for (const RoutedNet& net : nets) {
        for (const GridNode& n : net.nodes) users[n].insert(net.name);
        for (const GridEdge& e : net.edges) {
            users[e.from].insert(net.name);
            users[e.to].insert(net.name);
        }
    }
    return users;
}

int most_users(const std::vector<RoutedNet>& nets) {
    int most = 0;
    for (const auto& [node, names] : walk_occupancy(nets)) most = std::max(most, static_cast<int>(names.size()));
    return most;
}

// A row step on Metal1, a column step on either layer, or a via
bool legal_step(const GridEdge& e) {
    const int columns = std::abs(e.from.column - e.to.column);
    const int rows = std::abs(e.from.row - e.to.row);
    if (e.is_via()) return columns == 0 && rows == 0;
    if (e.from.layer == kMetal2) return columns == 0 && rows == 1;
    return columns + rows == 1;
}

bool has_step(const RoutedNet& net, const GridNode& a, const GridNode& b) {
    for (const GridEdge& e : net.edges) {
        if ((e.from == a && e.to == b) || (e.from == b && e.to == a)) return true;
    }
    return false;
}

// Flood the net's edges from its first terminal; a terminal reached at one node joins all its nodes
bool connected(const RoutedNet& net, const NetRequest& request) {
    std::map<GridNode, std::vector<GridNode>> links;
    for (const GridEdge& e : net.edges) {
        links[e.from].push_back(e.to);
        links[e.to].push_back(e.from);
    }

    std::set<GridNode> reached;
    std::vector<bool> joined(request.terminals.size(), false);
    std::deque<GridNode> queue;
    const auto join = [&](std::size_t t) {
        if (joined[t]) return;
        joined[t] = true;
        for (const GridNode& n : request.terminals[t]) {
            if (reached.insert(n).second) queue.push_back(n);
        }
    };
    join(0);
    while (!queue.empty()) {
        const GridNode n = queue.front();
        queue.pop_front();
        for (std::size_t t = 0; t < request.terminals.size(); ++t) {
            const auto& terminal = request.terminals[t];
            if (std::find(terminal.begin(), terminal.end(), n) != terminal.end()) join(t);
        }
        for (const GridNode& next : links[n]) {
            if (reached.insert(next).second) queue.push_back(next);
        }
    }
    return std::all_of(joined.begin(), joined.end(), [](bool j) { return j; });
}

// Every node and step of the net is open to it, and every step end is among its nodes
bool within_rules(const RoutedNet& net, const RoutingGrid& grid) {
    for (const GridNode& n : net.nodes) {
        if (!grid.usable(n, net.name)) return false;
    }
    for (const GridEdge& e : net.edges) {
        if (!legal_step(e) || !grid.edge_usable(e.from, e.to, net.name)) return false;
        if (net.nodes.count(e.from) == 0 || net.nodes.count(e.to) == 0) return false;
    }
    return true;
}

void reserve_terminals(RoutingGrid& grid, const std::vector<NetRequest>& nets) {
    for (const NetRequest& net : nets) {
        for (const auto& terminal : net.terminals) {
            for (const GridNode& n : terminal) grid.reserve(n, net.name);
        }
    }
}

// A wall down one column on both layers with Metal1 gaps at the given rows
void build_wall(RoutingGrid& grid, int column, const std::set<int>& gaps) {
    for (int row = 0; row < grid.rows(); ++row) {
        grid.block(metal2(column, row));
        if (gaps.count(row) == 0) grid.block(metal1(column, row));
    }
}

// One case of the random test, drawn from its generator
struct RandomCase {
    RoutingGrid grid;
    std::vector<NetRequest> nets;
};

// Draw the generator's next case, which is case `number` when the cases are drawn in order from 0
RandomCase draw_random_case(std::mt19937& random, int number) {
    const int columns = std::uniform_int_distribution<int>(5, 9)(random);
    const int rows = std::uniform_int_distribution<int>(4, 8)(random);
    const int net_count = std::uniform_int_distribution<int>(3, 6)(random);
    const bool reserve = number % 2 == 0;
    RandomCase drawn{RoutingGrid(columns, rows), {}};

    // Pick distinct Metal1 terminal nodes, some of them two nodes wide
    std::set<GridNode> taken;
    const auto free_node = [&]() {
        for (;;) {
            const GridNode n = metal1(std::uniform_int_distribution<int>(0, columns - 1)(random),
                                      std::uniform_int_distribution<int>(0, rows - 1)(random));
            if (taken.insert(n).second) return n;
        }
    };
    for (int i = 0; i < net_count; ++i) {
        NetRequest net{"n" + std::to_string(i), {}};
        for (int t = 0; t < 2; ++t) {
            std::vector<GridNode> terminal{free_node()};
            const GridNode beside = metal1(terminal[0].column + 1, terminal[0].row);
            if (std::uniform_int_distribution<int>(0, 3)(random) == 0 && drawn.grid.inside(beside) &&
                taken.insert(beside).second) {
                terminal.push_back(beside);
            }
            net.terminals.push_back(terminal);
        }
        drawn.nets.push_back(net);
    }
    if (reserve) reserve_terminals(drawn.grid, drawn.nets);

    // Block a few other nodes
    for (int column = 0; column < columns; ++column) {
        for (int row = 0; row < rows; ++row) {
            for (const GridNode& n : {metal1(column, row), metal2(column, row)}) {
                if (taken.count(n) == 0 && std::uniform_int_distribution<int>(0, 11)(random) == 0) drawn.grid.block(n);
            }
        }
    }
    return drawn;
}

// A grid, its nets and one routing of them, from a file of tests/cases/router
struct RouterCase {
    RoutingGrid grid{1, 1};
    std::vector<NetRequest> nets;
    std::vector<RoutedNet> witness;  // in the order of the nets
};

std::string router_case(const std::string& name) { return kSource + "/tests/cases/router/" + name; }

int read_number(std::istringstream& words, const std::string& where) {
    std::string word;
    if (!(words >> word)) throw std::runtime_error(where + "a number is missing");
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != word.size()) throw std::runtime_error(where + "'" + word + "' is not a number");
    return value;
}

GridNode read_node(std::istringstream& words, const RoutingGrid& grid, const std::string& where) {
    const int column = read_number(words, where);
    const int row = read_number(words, where);
    std::string layer;
    if (!(words >> layer)) throw std::runtime_error(where + "a layer is missing");
    if (layer != "Metal1" && layer != "Metal2") throw std::runtime_error(where + "unknown layer " + layer);
    const GridNode n{column, row, layer == "Metal1" ? kMetal1 : kMetal2};
    if (!grid.inside(n)) throw std::runtime_error(where + "node off the grid");
    return n;
}

std::string read_name(std::istringstream& words, const std::string& where) {
    std::string name;
    if (!(words >> name)) throw std::runtime_error(where + "a net name is missing");
    return name;
}

// Read a case file; a missing file, a garbled line or a net without terminals throws std::runtime_error
RouterCase read_router_case(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + " is missing");

    RouterCase read;
    bool has_grid = false;
    std::map<std::string, std::size_t> index;
    const auto find = [&](const std::string& name, const std::string& where) {
        const auto found = index.find(name);
        if (found == index.end()) throw std::runtime_error(where + "net " + name + " has no net line before it");
        return found->second;
    };

    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        const std::string where = path + ":" + std::to_string(number) + ": ";
        std::istringstream words(line);
        std::string keyword;
        if (!(words >> keyword) || keyword[0] == '#') continue;
        if (keyword != "grid" && !has_grid) throw std::runtime_error(where + keyword + " before the grid line");

        // Take each kind of line
        if (keyword == "grid") {
            if (has_grid) throw std::runtime_error(where + "a second grid line");
            const int columns = read_number(words, where);
            const int rows = read_number(words, where);
            if (columns < 1 || rows < 1) throw std::runtime_error(where + "a grid without columns or rows");
            read.grid = RoutingGrid(columns, rows);
            has_grid = true;
        } else if (keyword == "block") {
            read.grid.block(read_node(words, read.grid, where));
        } else if (keyword == "reserve") {
            const GridNode n = read_node(words, read.grid, where);
            read.grid.reserve(n, read_name(words, where));
        } else if (keyword == "net") {
            const std::string name = read_name(words, where);
            if (!index.emplace(name, read.nets.size()).second) throw std::runtime_error(where + "net " + name + " twice");
            read.nets.push_back({name, {}});
            read.witness.push_back({name, {}, {}});
        } else if (keyword == "terminal") {
            NetRequest& net = read.nets[find(read_name(words, where), where)];
            std::vector<GridNode> terminal{read_node(words, read.grid, where)};
            while (words >> std::ws && !words.eof()) terminal.push_back(read_node(words, read.grid, where));
            net.terminals.push_back(terminal);
        } else if (keyword == "step") {
            RoutedNet& net = read.witness[find(read_name(words, where), where)];
            const GridNode from = read_node(words, read.grid, where);
            const GridNode to = read_node(words, read.grid, where);
            net.edges.push_back({from, to});
            net.nodes.insert(from);
            net.nodes.insert(to);
        } else {
            throw std::runtime_error(where + "unknown line " + keyword);
        }

        // Refuse anything left on the line
        std::string rest;
        if (words >> rest) throw std::runtime_error(where + "'" + rest + "' left over");
    }

    if (!has_grid) throw std::runtime_error(path + " has no grid line");
    if (read.nets.empty()) throw std::runtime_error(path + " has no nets");
    for (const NetRequest& net : read.nets) {
        if (net.terminals.empty()) throw std::runtime_error(path + ": net " + net.name + " has no terminals");
    }
    return read;
}

// The case files drawn from the random generator, by case number
const std::vector<std::pair<int, std::string>> kRandomCaseFiles{{257, "random_257.txt"}, {1830, "random_1830.txt"}};

std::vector<NetRequest> parallel_rows() {
    return {two_point("A", metal1(0, 0), metal1(4, 0)), two_point("B", metal1(0, 1), metal1(4, 1))};
}

}  // namespace

TEST_CASE("a lone net takes the cheapest path", "[router]") {
    progress("lone nets on an open grid");
    RoutingGrid grid(5, 5);

    // Run along a row on Metal1
    const RouteResult across = route(grid, {two_point("A", metal1(0, 2), metal1(4, 2))});
    REQUIRE(across.complete);
    const RoutedNet& a = find_net(across, "A");
    CHECK(a.edges.size() == 4);
    CHECK(a.nodes.size() == 5);
    for (const GridEdge& e : a.edges) CHECK(e.from.layer == kMetal1);

    // Climb a column on Metal2, two vias and four steps being cheaper than four vertical Metal1 steps
    const RouteResult up = route(grid, {two_point("B", metal1(2, 0), metal1(2, 4))});
    REQUIRE(up.complete);
    const RoutedNet& b = find_net(up, "B");
    const auto vias = std::count_if(b.edges.begin(), b.edges.end(), [](const GridEdge& e) { return e.is_via(); });
    CHECK(vias == 2);
    CHECK(b.edges.size() == 6);
    CHECK(b.nodes.count(metal2(2, 2)) == 1);
}

TEST_CASE("nets that would cross on one layer route apart", "[router]") {
    progress("crossing nets");
    RoutingGrid grid(5, 5);
    const std::vector<NetRequest> nets{two_point("A", metal1(0, 2), metal1(4, 2)),
                                       two_point("B", metal1(2, 0), metal1(2, 4))};
    reserve_terminals(grid, nets);

    // With vertical Metal1 as cheap as Metal2, B alone would run straight through A's row
    RouterOptions flat;
    flat.metal1_vertical = 1.0;
    const RouteResult alone = route(grid, {nets[1]}, flat);
    REQUIRE(alone.complete);
    REQUIRE(alone.nets[0].nodes.count(metal1(2, 2)) == 1);

    for (const RouterOptions& options : {RouterOptions{}, flat}) {
        const RouteResult result = route(grid, nets, options);
        REQUIRE(result.complete);
        CHECK(result.failed.empty());
        CHECK(shared_nets(result.nets, grid).empty());
        CHECK(most_users(result.nets) == 1);
        CHECK(connected(find_net(result, "A"), nets[0]));
        CHECK(connected(find_net(result, "B"), nets[1]));
        CHECK(find_net(result, "A").nodes.count(metal1(2, 2)) + find_net(result, "B").nodes.count(metal1(2, 2)) <= 1);
    }
}

TEST_CASE("congestion costs steer later nets around earlier ones", "[router]") {
    progress("congestion costs");
    // B may climb straight through A's row on Metal1 or hop over it on Metal2 for slightly more
    RoutingGrid grid(5, 3);
    const std::vector<NetRequest> nets{two_point("A", metal1(0, 1), metal1(4, 1)),
                                       two_point("B", metal1(2, 0), metal1(2, 2))};
    reserve_terminals(grid, nets);
    RouterOptions options;
    options.metal1_vertical = 1.0;
    options.via_cost = 0.5;

    // Steer within the first pass by the present cost alone
    options.max_iterations = 1;
    const RouteResult steered = route(grid, nets, options);
    CHECK(steered.complete);
    CHECK(steered.iterations == 1);
    CHECK(find_net(steered, "B").nodes.count(metal2(2, 1)) == 1);

    options.present_factor = 0.0;
    const RouteResult blind = route(grid, nets, options);
    CHECK_FALSE(blind.complete);
    CHECK(blind.failed == std::vector<std::string>{"A", "B"});

    // Settle on later passes by the history cost alone, and never without either cost
    options.max_iterations = 10;
    const RouteResult remembered = route(grid, nets, options);
    CHECK(remembered.complete);
    CHECK(remembered.iterations > 1);

    options.history_increment = 0.0;
    const RouteResult stuck = route(grid, nets, options);
    CHECK_FALSE(stuck.complete);
    CHECK(stuck.iterations == 10);
}

TEST_CASE("random small grids keep complete nets apart and connected", "[router]") {
    std::mt19937 random(20417);
    const int cases = 40;
    int complete = 0;

    for (int c = 0; c < cases; ++c) {
        const RandomCase drawn = draw_random_case(random, c);
        const RoutingGrid& grid = drawn.grid;
        const std::vector<NetRequest>& nets = drawn.nets;
        const RouteResult result = route(grid, nets);
        INFO("case " << c << ", " << grid.columns() << " by " << grid.rows() << ", " << nets.size() << " nets");
        CHECK(result.iterations >= 1);
        CHECK(result.iterations <= RouterOptions{}.max_iterations);
        CHECK(std::is_sorted(result.failed.begin(), result.failed.end()));
        CHECK(std::adjacent_find(result.failed.begin(), result.failed.end()) == result.failed.end());
        CHECK(result.complete == result.failed.empty());
        REQUIRE(result.nets.size() == nets.size());
        for (const RoutedNet& net : result.nets) CHECK(within_rules(net, grid));

        if (!result.complete) continue;
        ++complete;
        CHECK(shared_nets(result.nets, grid).empty());
        CHECK(most_users(result.nets) == 1);
        for (std::size_t i = 0; i < nets.size(); ++i) CHECK(connected(result.nets[i], nets[i]));
    }

    progress("random grids: " + std::to_string(complete) + " of " + std::to_string(cases) + " complete");
    // Keep the property from holding only vacuously, and every case that completes now.
    // An exhaustive search outside the project found no legal routing for any of the other 16.
    CHECK(complete >= 24);
}

TEST_CASE("router case files hold the cases the random generator draws", "[router]") {
    for (const auto& [number, name] : kRandomCaseFiles) {
        progress("case file " + name + " against random case " + std::to_string(number));
        const RouterCase read = read_router_case(router_case(name));

        // Draw the generator up to the case of the file
        std::mt19937 random(20417);
        for (int c = 0; c < number; ++c) draw_random_case(random, c);
        const RandomCase drawn = draw_random_case(random, number);

        // Compare the nets, and every node for each net and for a net of neither
        REQUIRE(read.grid.columns() == drawn.grid.columns());
        REQUIRE(read.grid.rows() == drawn.grid.rows());
        REQUIRE(read.nets.size() == drawn.nets.size());
        std::vector<std::string> names{"outsider"};
        for (std::size_t i = 0; i < read.nets.size(); ++i) {
            CHECK(read.nets[i].name == drawn.nets[i].name);
            CHECK(read.nets[i].terminals == drawn.nets[i].terminals);
            names.push_back(read.nets[i].name);
        }
        for (int column = 0; column < read.grid.columns(); ++column) {
            for (int row = 0; row < read.grid.rows(); ++row) {
                for (const GridNode& n : {metal1(column, row), metal2(column, row)}) {
                    for (const std::string& net : names) CHECK(read.grid.usable(n, net) == drawn.grid.usable(n, net));
                }
            }
        }
    }
}

TEST_CASE("the witness of each router case file is a complete legal routing", "[router]") {
    for (const auto& [number, name] : kRandomCaseFiles) {
        progress("witness of " + name);
        const RouterCase read = read_router_case(router_case(name));
        REQUIRE(read.witness.size() == read.nets.size());
        for (std::size_t i = 0; i < read.nets.size(); ++i) {
            INFO("net " << read.nets[i].name);
            CHECK_FALSE(read.witness[i].edges.empty());
            CHECK(within_rules(read.witness[i], read.grid));
            CHECK(connected(read.witness[i], read.nets[i]));
        }
        CHECK(shared_nets(read.witness, read.grid).empty());
        CHECK(most_users(read.witness) == 1);

        // Spoil copies of the witness and expect the checks to catch each
        std::vector<RoutedNet> shared = read.witness;
        shared[0].nodes.insert(*read.witness[1].nodes.begin());
        CHECK_FALSE(shared_nets(shared, read.grid).empty());
        CHECK(most_users(shared) == 2);
        RoutedNet cut = read.witness[0];
        cut.edges.pop_back();
        CHECK_FALSE(connected(cut, read.nets[0]));
        std::vector<GridNode> unusable;
        for (int column = 0; column < read.grid.columns(); ++column) {
            for (int row = 0; row < read.grid.rows(); ++row) {
                for (const GridNode& n : {metal1(column, row), metal2(column, row)}) {
                    if (!read.grid.usable(n, read.nets[0].name)) unusable.push_back(n);
                }
            }
        }
        REQUIRE_FALSE(unusable.empty());
        RoutedNet closed = read.witness[0];
        closed.nodes.insert(unusable.front());
        CHECK_FALSE(within_rules(closed, read.grid));
    }
}

TEST_CASE("the router completes the routable cases it once missed", "[router]") {
    for (const auto& [number, name] : kRandomCaseFiles) {
        const RouterCase read = read_router_case(router_case(name));
        const RouteResult result = route(read.grid, read.nets);
        progress(name + ": " + (result.complete ? "complete" : "incomplete") + " in " +
                 std::to_string(result.iterations) + " passes");
        CHECK(result.complete);
        CHECK(result.failed.empty());
        CHECK(shared_nets(result.nets, read.grid).empty());
        CHECK(most_users(result.nets) == 1);
        REQUIRE(result.nets.size() == read.nets.size());
        for (std::size_t i = 0; i < read.nets.size(); ++i) {
            CHECK(within_rules(result.nets[i], read.grid));
            CHECK(connected(result.nets[i], read.nets[i]));
        }
    }
}

TEST_CASE("a missing or garbled router case file is refused", "[router]") {
    progress("missing and garbled case files");
    CHECK_THROWS_WITH(read_router_case(router_case("none.txt")), ContainsSubstring("none.txt is missing"));
    CHECK_THROWS_WITH(read_router_case(router_case("garbled.txt")),
                      ContainsSubstring("garbled.txt:8: a layer is missing"));
    CHECK_THROWS_WITH(read_router_case(router_case("off_grid.txt")),
                      ContainsSubstring("off_grid.txt:4: node off the grid"));
    CHECK_THROWS_WITH(read_router_case(router_case("undeclared_net.txt")),
                      ContainsSubstring("undeclared_net.txt:8: net n1 has no net line before it"));
}

TEST_CASE("a walled-in terminal is reported on the first pass", "[router]") {
    progress("walled-in terminal");
    RoutingGrid grid(7, 5);
    for (const GridNode& n : {metal1(0, 2), metal1(2, 2), metal1(1, 1), metal1(1, 3), metal2(1, 2)}) grid.block(n);

    for (const int limit : {1, 50}) {
        for (const bool walled_first : {true, false}) {
            const NetRequest walled = walled_first ? two_point("A", metal1(1, 2), metal1(5, 2))
                                                   : two_point("A", metal1(5, 2), metal1(1, 2));
            const std::vector<NetRequest> nets{two_point("B", metal1(0, 0), metal1(6, 0)), walled,
                                               two_point("C", metal1(0, 4), metal1(6, 4))};
            RouterOptions options;
            options.max_iterations = limit;
            const RouteResult result = route(grid, nets, options);
            CHECK_FALSE(result.complete);
            CHECK(result.failed == std::vector<std::string>{"A"});
            CHECK(result.iterations == 1);
            CHECK(connected(find_net(result, "B"), nets[0]));
            CHECK(connected(find_net(result, "C"), nets[2]));
        }
    }
}

TEST_CASE("two nets forced through a one-node gap are both reported", "[router]") {
    progress("one-node gap");
    RoutingGrid grid(7, 7);
    build_wall(grid, 3, {3});
    const std::vector<NetRequest> nets{two_point("A", metal1(0, 2), metal1(6, 2)),
                                       two_point("B", metal1(0, 4), metal1(6, 4)),
                                       two_point("C", metal1(0, 6), metal1(2, 6))};
    reserve_terminals(grid, nets);

    RouterOptions options;
    options.max_iterations = 8;
    const RouteResult result = route(grid, nets, options);
    CHECK_FALSE(result.complete);
    CHECK(result.failed == std::vector<std::string>{"A", "B"});
    CHECK(shared_nets(result.nets, grid) == std::vector<std::string>{"A", "B"});
    CHECK(result.iterations == 8);
    CHECK(find_net(result, "A").nodes.count(metal1(3, 3)) == 1);
    CHECK(find_net(result, "B").nodes.count(metal1(3, 3)) == 1);
}

TEST_CASE("grid rules answer as they were set", "[router]") {
    progress("grid rules");
    RoutingGrid grid(4, 3);

    // Check blocking and reservation of nodes
    grid.block(metal1(0, 0));
    grid.reserve(metal1(1, 0), "A");
    CHECK_FALSE(grid.usable(metal1(0, 0), "A"));
    CHECK(grid.usable(metal1(1, 0), "A"));
    CHECK_FALSE(grid.usable(metal1(1, 0), "B"));
    CHECK(grid.usable(metal2(1, 0), "B"));
    CHECK_FALSE(grid.usable(metal1(4, 0), "A"));
    CHECK_FALSE(grid.usable({0, 0, 2}, "A"));

    // Close a node claimed by two nets, in both orders
    grid.reserve(metal1(2, 0), "A");
    grid.reserve(metal1(2, 0), "B");
    grid.reserve(metal1(3, 0), "B");
    grid.reserve(metal1(3, 0), "A");
    for (const std::string net : {"A", "B"}) {
        CHECK_FALSE(grid.usable(metal1(2, 0), net));
        CHECK_FALSE(grid.usable(metal1(3, 0), net));
    }

    // Check blocking and reservation of edges, either way round
    grid.block_edge(metal1(0, 1), metal1(1, 1));
    grid.reserve_edge(metal1(1, 1), metal2(1, 1), "A");
    CHECK_FALSE(grid.edge_usable(metal1(1, 1), metal1(0, 1), "A"));
    CHECK(grid.edge_usable(metal2(1, 1), metal1(1, 1), "A"));
    CHECK_FALSE(grid.edge_usable(metal1(1, 1), metal2(1, 1), "B"));
    CHECK(grid.edge_usable(metal1(2, 1), metal1(3, 1), "B"));
    CHECK_FALSE(grid.edge_usable(metal1(0, 1), metal1(2, 1), "B"));

    // Check conflicts both ways
    grid.add_conflict(metal1(0, 2), metal1(1, 2));
    grid.add_via_conflict(2, 2, metal1(3, 2));
    CHECK(grid.conflicts(metal1(1, 2)).count(metal1(0, 2)) == 1);
    CHECK(grid.conflicts(metal1(0, 2)).count(metal1(1, 2)) == 1);
    CHECK(grid.conflicts(metal1(2, 2)).empty());
    CHECK(grid.via_conflicts(2, 2).count(metal1(3, 2)) == 1);
    CHECK(grid.via_conflicts(3, 2).empty());

    // Refuse garbled settings
    CHECK_THROWS_AS(RoutingGrid(0, 3), std::invalid_argument);
    CHECK_THROWS_AS(RoutingGrid(3, 0), std::invalid_argument);
    CHECK_THROWS_AS(grid.block(metal1(-1, 0)), std::out_of_range);
    CHECK_THROWS_AS(grid.block(metal2(0, 3)), std::out_of_range);
    CHECK_THROWS_AS(grid.reserve(metal1(0, 1), ""), std::invalid_argument);
    CHECK_THROWS_AS(grid.block_edge(metal1(0, 1), metal1(2, 1)), std::invalid_argument);
    CHECK_THROWS_AS(grid.block_edge(metal1(0, 1), metal2(1, 1)), std::invalid_argument);
    CHECK_THROWS_AS(grid.reserve_edge(metal1(3, 1), metal1(4, 1), "A"), std::out_of_range);
    CHECK_THROWS_AS(grid.add_conflict(metal1(0, 1), metal1(0, 1)), std::invalid_argument);
    CHECK_THROWS_AS(grid.add_via_conflict(4, 0, metal1(3, 0)), std::out_of_range);
}

TEST_CASE("a node reserved to another net is avoided", "[router]") {
    progress("node reserved to another net");
    RoutingGrid grid(5, 3);
    grid.reserve(metal1(2, 1), "B");
    const NetRequest request = two_point("A", metal1(0, 1), metal1(4, 1));
    const RouteResult result = route(grid, {request});
    REQUIRE(result.complete);
    CHECK(find_net(result, "A").nodes.count(metal1(2, 1)) == 0);
    CHECK(connected(find_net(result, "A"), request));
    CHECK(within_rules(find_net(result, "A"), grid));
}

TEST_CASE("a node reserved to the net itself is used", "[router]") {
    progress("node reserved to its own net");
    RoutingGrid grid(5, 3);
    grid.reserve(metal1(2, 1), "A");
    const RouteResult result = route(grid, {two_point("A", metal1(0, 1), metal1(4, 1))});
    REQUIRE(result.complete);
    CHECK(find_net(result, "A").nodes.count(metal1(2, 1)) == 1);
    CHECK(find_net(result, "A").edges.size() == 4);
}

TEST_CASE("blocked edges and edges reserved to another net are avoided", "[router]") {
    progress("blocked and reserved edges");
    const NetRequest request = two_point("A", metal1(0, 1), metal1(4, 1));
    RoutingGrid reserved(5, 3);
    reserved.reserve_edge(metal1(1, 1), metal1(2, 1), "B");
    RoutingGrid blocked(5, 3);
    blocked.block_edge(metal1(2, 1), metal1(1, 1));

    for (const RoutingGrid* grid : {&reserved, &blocked}) {
        const RouteResult result = route(*grid, {request});
        REQUIRE(result.complete);
        CHECK_FALSE(has_step(find_net(result, "A"), metal1(1, 1), metal1(2, 1)));
        CHECK(connected(find_net(result, "A"), request));
        CHECK(within_rules(find_net(result, "A"), *grid));
    }
}

TEST_CASE("an edge reserved to the net itself is used", "[router]") {
    progress("edge reserved to its own net");
    RoutingGrid grid(5, 3);
    grid.reserve_edge(metal1(1, 1), metal1(2, 1), "A");
    const RouteResult result = route(grid, {two_point("A", metal1(0, 1), metal1(4, 1))});
    REQUIRE(result.complete);
    CHECK(has_step(find_net(result, "A"), metal1(1, 1), metal1(2, 1)));
}

TEST_CASE("a net whose only way is reserved to another has no path", "[router]") {
    progress("only way reserved to another net");
    RoutingGrid grid(5, 1);
    grid.block(metal2(1, 0));
    grid.reserve_edge(metal1(1, 0), metal1(2, 0), "B");
    const RouteResult result = route(grid, {two_point("A", metal1(0, 0), metal1(4, 0))});
    CHECK_FALSE(result.complete);
    CHECK(result.failed == std::vector<std::string>{"A"});
    CHECK(result.iterations == 1);
}

TEST_CASE("a conflict pair keeps two nets apart when another way exists", "[router]") {
    progress("conflict pair with another way");
    const std::vector<NetRequest> nets = parallel_rows();
    RoutingGrid grid(5, 4);
    reserve_terminals(grid, nets);
    grid.add_conflict(metal1(2, 0), metal1(2, 1));

    const RouteResult result = route(grid, nets);
    REQUIRE(result.complete);
    CHECK(shared_nets(result.nets, grid).empty());
    const bool a_on_pair = find_net(result, "A").nodes.count(metal1(2, 0)) == 1;
    const bool b_on_pair = find_net(result, "B").nodes.count(metal1(2, 1)) == 1;
    CHECK_FALSE((a_on_pair && b_on_pair));
    CHECK(connected(find_net(result, "A"), nets[0]));
    CHECK(connected(find_net(result, "B"), nets[1]));
}

TEST_CASE("a conflict pair with no other way is reported", "[router]") {
    progress("conflict pair without another way");
    const std::vector<NetRequest> nets = parallel_rows();
    RoutingGrid grid(5, 2);
    for (int column = 0; column < 5; ++column) {
        grid.reserve(metal1(column, 0), "A");
        grid.reserve(metal1(column, 1), "B");
        grid.block(metal2(column, 0));
        grid.block(metal2(column, 1));
    }
    const RouteResult apart = route(grid, nets);
    CHECK(apart.complete);

    grid.add_conflict(metal1(2, 0), metal1(2, 1));
    const RouteResult result = route(grid, nets);
    CHECK_FALSE(result.complete);
    CHECK(result.failed == std::vector<std::string>{"A", "B"});
}

TEST_CASE("a via conflict keeps a via away from another net", "[router]") {
    progress("via conflict");
    // B has to come down from Metal2 at row 4, beside the Metal1 row that A would take
    RoutingGrid grid(5, 5);
    const std::vector<NetRequest> nets{two_point("A", metal1(0, 3), metal1(4, 3)),
                                       two_point("B", metal2(2, 0), metal1(2, 4))};
    reserve_terminals(grid, nets);
    const RouteResult free = route(grid, nets);
    REQUIRE(free.complete);
    REQUIRE(has_step(find_net(free, "B"), metal1(2, 4), metal2(2, 4)));
    REQUIRE(find_net(free, "A").nodes.count(metal1(2, 3)) == 1);

    grid.add_via_conflict(2, 4, metal1(2, 3));
    const RouteResult result = route(grid, nets);
    REQUIRE(result.complete);
    CHECK(shared_nets(result.nets, grid).empty());
    const bool via_there = has_step(find_net(result, "B"), metal1(2, 4), metal2(2, 4));
    const bool node_there = find_net(result, "A").nodes.count(metal1(2, 3)) == 1;
    CHECK_FALSE((via_there && node_there));
    CHECK(connected(find_net(result, "A"), nets[0]));
    CHECK(connected(find_net(result, "B"), nets[1]));
}

TEST_CASE("the iteration limit is a count of passes", "[router]") {
    // A may take either gap; B only has the near one in reach, so they share it on the first pass
    RoutingGrid grid(7, 10);
    build_wall(grid, 3, {2, 9});
    const std::vector<NetRequest> nets{two_point("A", metal1(0, 2), metal1(6, 2)),
                                       two_point("B", metal1(2, 1), metal1(4, 1))};
    reserve_terminals(grid, nets);

    const RouteResult settled = route(grid, nets);
    const int needed = settled.iterations;
    progress("iteration limit, " + std::to_string(needed) + " passes to settle");
    REQUIRE(settled.complete);
    CHECK(needed > 1);

    RouterOptions options;
    options.max_iterations = 1;
    const RouteResult first = route(grid, nets, options);
    CHECK_FALSE(first.complete);
    CHECK(first.iterations == 1);
    CHECK(first.failed == std::vector<std::string>{"A", "B"});

    options.max_iterations = needed - 1;
    const RouteResult short_of = route(grid, nets, options);
    CHECK_FALSE(short_of.complete);
    CHECK(short_of.iterations == needed - 1);

    options.max_iterations = needed;
    const RouteResult enough = route(grid, nets, options);
    CHECK(enough.complete);
    CHECK(enough.iterations == needed);

    options.max_iterations = 0;
    CHECK_THROWS_AS(route(grid, nets, options), std::invalid_argument);
}

TEST_CASE("the occupancy check finds shared nodes", "[router]") {
    progress("occupancy check");
    RoutingGrid grid(6, 6);
    const RoutedNet a{"A", {{metal1(0, 0), metal1(1, 0)}}, {metal1(0, 0), metal1(1, 0)}};
    const RoutedNet b{"B", {{metal1(1, 0), metal1(2, 0)}}, {metal1(1, 0), metal1(2, 0)}};
    const RoutedNet c{"C", {{metal1(4, 4), metal1(5, 4)}}, {metal1(4, 4), metal1(5, 4)}};
    const RoutedNet d{"D", {}, {metal1(0, 5), metal1(1, 5)}};

    // Report a shared node in both orders of the nets
    const std::vector<std::string> pair{"A", "B"};
    CHECK(shared_nets({a, b}, grid) == pair);
    CHECK(shared_nets({b, a}, grid) == pair);
    CHECK(shared_nets({c, b, a}, grid) == pair);

    // Pass disjoint nets, and one net on both layers of one site
    CHECK(shared_nets({a, c}, grid).empty());
    CHECK(shared_nets({c, a, d}, grid).empty());
    const RoutedNet upper{"E", {}, {metal2(1, 0)}};
    CHECK(shared_nets({a, upper}, grid).empty());
    CHECK(shared_nets({}, grid).empty());

    // Treat two parts with one name as one net
    const RoutedNet a_again{"A", {}, {metal1(1, 0), metal1(1, 1)}};
    CHECK(shared_nets({a, a_again}, grid).empty());

    // Count the ends of an edge even when the node list misses them
    const RoutedNet bare{"F", {{metal1(2, 0), metal1(2, 1)}}, {}};
    CHECK(shared_nets({b, bare}, grid) == std::vector<std::string>{"B", "F"});

    // Report a broken conflict pair and a via beside another net, in both orders
    RoutingGrid ruled(6, 6);
    ruled.add_conflict(metal1(4, 3), metal1(4, 4));
    const RoutedNet near{"G", {}, {metal1(4, 3)}};
    CHECK(shared_nets({c, near}, ruled) == std::vector<std::string>{"C", "G"});
    CHECK(shared_nets({near, c}, ruled) == std::vector<std::string>{"C", "G"});
    CHECK(shared_nets({c, near}, grid).empty());

    ruled.add_via_conflict(0, 3, metal1(1, 3));
    const RoutedNet via{"H", {{metal1(0, 3), metal2(0, 3)}}, {metal1(0, 3), metal2(0, 3)}};
    const RoutedNet beside{"I", {}, {metal1(1, 3)}};
    CHECK(shared_nets({via, beside}, ruled) == std::vector<std::string>{"H", "I"});
    CHECK(shared_nets({beside, via}, ruled) == std::vector<std::string>{"H", "I"});
    const RoutedNet wire{"H", {{metal1(0, 3), metal1(0, 2)}}, {metal1(0, 3), metal1(0, 2)}};
    CHECK(shared_nets({wire, beside}, ruled).empty());
}

TEST_CASE("multi-terminal nets grow one tree", "[router]") {
    progress("multi-terminal nets");
    RoutingGrid grid(7, 7);

    // Swap the later terminals and expect the same tree
    const std::vector<GridNode> first{metal1(0, 3)};
    const std::vector<GridNode> near{metal1(2, 6)};
    const std::vector<GridNode> far{metal1(6, 0)};
    const NetRequest forward{"A", {first, near, far}};
    const NetRequest backward{"A", {first, far, near}};
    const RouteResult one = route(grid, {forward});
    const RouteResult two = route(grid, {backward});
    REQUIRE(one.complete);
    REQUIRE(two.complete);
    CHECK(connected(one.nets[0], forward));
    CHECK(connected(two.nets[0], backward));
    CHECK(one.nets[0].nodes == two.nets[0].nodes);

    // Reach a wide terminal at its nearest node only
    const NetRequest wide{"W", {{metal1(0, 0)}, {metal1(3, 0), metal1(6, 6)}}};
    const RouteResult reached = route(grid, {wide});
    REQUIRE(reached.complete);
    CHECK(reached.nets[0].nodes.count(metal1(3, 0)) == 1);
    CHECK(reached.nets[0].nodes.count(metal1(6, 6)) == 0);
    CHECK(reached.nets[0].edges.size() == 3);

    // Route nothing for a single terminal
    const RouteResult single = route(grid, {NetRequest{"S", {{metal1(1, 1)}}}});
    CHECK(single.complete);
    CHECK(single.nets[0].edges.empty());
}

TEST_CASE("garbled route requests are refused", "[router]") {
    progress("garbled requests");
    RoutingGrid grid(4, 4);
    const NetRequest good = two_point("A", metal1(0, 0), metal1(3, 0));

    CHECK_THROWS_AS(route(grid, {two_point("A", metal1(0, 0), metal1(4, 0))}), std::invalid_argument);
    CHECK_THROWS_AS(route(grid, {two_point("A", metal1(0, 0), {0, 0, 2})}), std::invalid_argument);
    CHECK_THROWS_AS(route(grid, {NetRequest{"A", {{metal1(0, 0)}, {}}}}), std::invalid_argument);
    CHECK_THROWS_AS(route(grid, {NetRequest{"A", {}}}), std::invalid_argument);
    CHECK_THROWS_AS(route(grid, {two_point("", metal1(0, 0), metal1(3, 0))}), std::invalid_argument);
    CHECK_THROWS_AS(route(grid, {good, good}), std::invalid_argument);

    RouterOptions options;
    options.metal2_step = 0.0;
    CHECK_THROWS_AS(route(grid, {good}, options), std::invalid_argument);
    options = {};
    options.via_cost = -1.0;
    CHECK_THROWS_AS(route(grid, {good}, options), std::invalid_argument);
    options = {};
    options.max_iterations = -1;
    CHECK_THROWS_AS(route(grid, {good}, options), std::invalid_argument);

    // Accept no nets at all
    const RouteResult empty = route(grid, {});
    CHECK(empty.complete);
    CHECK(empty.iterations == 1);
}
