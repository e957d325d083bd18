// Liberty functions and statetables in three-valued logic
#include "liberty/logic.hpp"

#include <cctype>
#include <set>
#include <sstream>

namespace ed::liberty {

namespace {

std::string in_quotes(const std::string& s) { return "\"" + s + "\""; }

// ---------------------------------------------------------------------------------------------
// Expressions
// ---------------------------------------------------------------------------------------------

struct Token {
    std::string text;  // a name, "0", "1", or one operator character
    int column = 0;    // from 1
    bool name = false;
};

// A node of the parsed expression; operands index into the node list
struct Node {
    enum class Kind { Name, Constant, Not, And, Xor, Or } kind = Kind::Constant;
    std::string name;
    Level value = Level::Low;
    int a = -1;
    int b = -1;
};

bool name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']'; }

class Expression {
public:
    explicit Expression(const std::string& text) : text_(text) {
        tokenize();
        if (tokens_.empty()) fail("the expression is empty");
        root_ = parse_or();
        if (at_ < tokens_.size()) {
            const Token& t = tokens_[at_];
            if (t.text == ")") fail("')' at column " + std::to_string(t.column) + " closes no '('");
            fail("'" + t.text + "' at column " + std::to_string(t.column) + " follows an operand without an operator");
        }
    }

    Level evaluate(const Levels& levels) const { return value(root_, levels); }

    std::vector<std::string> names() const {
        std::vector<std::string> out;
        std::set<std::string> seen;
        for (const Token& t : tokens_)
            if (t.name && t.text != "0" && t.text != "1" && seen.insert(t.text).second) out.push_back(t.text);
        return out;
    }

private:
    [[noreturn]] void fail(const std::string& reason) const {
        throw LibertyError("expression " + in_quotes(text_) + ": " + reason);
    }

    void tokenize() {
        std::size_t i = 0;
        while (i < text_.size()) {
            const char c = text_[i];
            const int column = static_cast<int>(i) + 1;
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++i;
            } else if (name_char(c)) {
                const std::size_t start = i;
                while (i < text_.size() && name_char(text_[i])) ++i;
                tokens_.push_back({text_.substr(start, i - start), column, true});
            } else if (std::string("!'&*^|+()").find(c) != std::string::npos) {
                tokens_.push_back({std::string(1, c), column, false});
                ++i;
            } else {
                fail("'" + std::string(1, c) + "' at column " + std::to_string(column) + " is no name nor operator");
            }
        }
    }

    const Token* peek() const { return at_ < tokens_.size() ? &tokens_[at_] : nullptr; }
    bool next_is(const char* ops) const {
        const Token* t = peek();
        return t && !t->name && std::string(ops).find(t->text[0]) != std::string::npos;
    }
    int add(Node node) {
        nodes_.push_back(std::move(node));
        return static_cast<int>(nodes_.size()) - 1;
    }
    int binary(Node::Kind kind, int a, int b) {
        Node n;
        n.kind = kind;
        n.a = a;
        n.b = b;
        return add(n);
    }

    int parse_or() {
        int left = parse_xor();
        while (next_is("|+")) {
            ++at_;
            left = binary(Node::Kind::Or, left, parse_xor());
        }
        return left;
    }
    int parse_xor() {
        int left = parse_and();
        while (next_is("^")) {
            ++at_;
            left = binary(Node::Kind::Xor, left, parse_and());
        }
        return left;
    }
    int parse_and() {
        int left = parse_unary();
        while (next_is("&*")) {
            ++at_;
            left = binary(Node::Kind::And, left, parse_unary());
        }
        return left;
    }
    int parse_unary() {
        if (next_is("!")) {
            ++at_;
            return binary(Node::Kind::Not, parse_unary(), -1);
        }
        int operand = parse_primary();
        while (next_is("'")) {
            ++at_;
            operand = binary(Node::Kind::Not, operand, -1);
        }
        return operand;
    }
    int parse_primary() {
        const Token* t = peek();
        if (!t) fail("an operand is missing at the end");
        if (t->name) {
            ++at_;
            Node n;
            if (t->text == "0" || t->text == "1") {
                n.kind = Node::Kind::Constant;
                n.value = t->text == "1" ? Level::High : Level::Low;
            } else {
                n.kind = Node::Kind::Name;
                n.name = t->text;
            }
            return add(n);
        }
        if (t->text == "(") {
            const int column = t->column;
            ++at_;
            const int inner = parse_or();
            if (!next_is(")")) fail("'(' at column " + std::to_string(column) + " is not closed");
            ++at_;
            return inner;
        }
        fail("an operand is missing before '" + t->text + "' at column " + std::to_string(t->column));
    }

    Level value(int index, const Levels& levels) const {
        const Node& n = nodes_[static_cast<std::size_t>(index)];
        switch (n.kind) {
        case Node::Kind::Constant:
            return n.value;
        case Node::Kind::Name: {
            const auto it = levels.find(n.name);
            if (it == levels.end()) fail("name " + n.name + " has no level");
            return it->second;
        }
        case Node::Kind::Not: {
            const Level a = value(n.a, levels);
            return a == Level::Unknown ? Level::Unknown : (a == Level::High ? Level::Low : Level::High);
        }
        case Node::Kind::And: {
            const Level a = value(n.a, levels);
            const Level b = value(n.b, levels);
            if (a == Level::Low || b == Level::Low) return Level::Low;
            return a == Level::High && b == Level::High ? Level::High : Level::Unknown;
        }
        case Node::Kind::Or: {
            const Level a = value(n.a, levels);
            const Level b = value(n.b, levels);
            if (a == Level::High || b == Level::High) return Level::High;
            return a == Level::Low && b == Level::Low ? Level::Low : Level::Unknown;
        }
        case Node::Kind::Xor: {
            const Level a = value(n.a, levels);
            const Level b = value(n.b, levels);
            if (a == Level::Unknown || b == Level::Unknown) return Level::Unknown;
            return a != b ? Level::High : Level::Low;
        }
        }
        return Level::Unknown;
    }

    std::string text_;
    std::vector<Token> tokens_;
    std::size_t at_ = 0;
    std::vector<Node> nodes_;
    int root_ = -1;
};

// ---------------------------------------------------------------------------------------------
// Statetables
// ---------------------------------------------------------------------------------------------

struct Row {
    std::vector<std::string> inputs;
    std::vector<std::string> nodes;
    std::vector<std::string> next;
};

// Splits and checks a row; what names the row in a message, as "statetable row 3 "R H L : - : H""
Row parse_row(const std::string& row, const std::string& what, std::size_t inputs, std::size_t nodes) {
    const std::string place = what + ": ";
    std::vector<std::string> parts(1);
    for (char c : row) {
        if (c == ':') parts.emplace_back();
        else parts.back() += c;
    }
    if (parts.size() != 3) throw LibertyError(place + "needs inputs, nodes and next levels parted by two ':'");
    Row r{words(parts[0]), words(parts[1]), words(parts[2])};
    if (r.inputs.size() != inputs || r.nodes.size() != nodes || r.next.size() != nodes)
        throw LibertyError(place + "has " + std::to_string(r.inputs.size()) + " : " + std::to_string(r.nodes.size()) +
                           " : " + std::to_string(r.next.size()) + " entries where the table needs " +
                           std::to_string(inputs) + " : " + std::to_string(nodes) + " : " + std::to_string(nodes));
    const auto check = [&](const std::vector<std::string>& entries, const std::set<std::string>& known,
                           const std::string& what) {
        for (const std::string& e : entries)
            if (!known.count(e)) throw LibertyError(place + "unknown " + what + " entry " + in_quotes(e));
    };
    check(r.inputs, {"L", "H", "-", "R", "F", "~R", "~F"}, "input");
    check(r.nodes, {"L", "H", "-"}, "node");
    check(r.next, {"L", "H", "N", "X", "-"}, "next");
    return r;
}

Level level_of(const Levels& levels, const std::string& name, const std::string& what) {
    const auto it = levels.find(name);
    if (it == levels.end()) throw LibertyError("statetable: " + what + " " + name + " has no level");
    return it->second;
}

bool input_fits(const std::string& entry, Level before, Level after) {
    if (entry == "-") return true;
    if (entry == "L") return after == Level::Low;
    if (entry == "H") return after == Level::High;
    if (before == Level::Unknown || after == Level::Unknown) return false;
    const bool rise = before == Level::Low && after == Level::High;
    const bool fall = before == Level::High && after == Level::Low;
    if (entry == "R") return rise;
    if (entry == "F") return fall;
    if (entry == "~R") return !rise;
    return !fall;  // ~F
}

bool node_fits(const std::string& entry, Level present) {
    if (entry == "-") return true;
    return entry == "L" ? present == Level::Low : present == Level::High;
}

}  // namespace

Level evaluate(const std::string& expression, const Levels& levels) { return Expression(expression).evaluate(levels); }

std::vector<std::string> names_in(const std::string& expression) { return Expression(expression).names(); }

Levels next_state(const Statetable& table, const Levels& before, const Levels& after, const Levels& nodes) {
    const std::vector<std::string> inputs = words(table.inputs);
    const std::vector<std::string> node_names = words(table.nodes);
    if (inputs.empty() || node_names.empty()) throw LibertyError("statetable: no inputs or no nodes");

    std::vector<Row> rows;
    for (std::size_t k = 0; k < table.rows.size(); ++k)
        rows.push_back(parse_row(table.rows[k], "statetable row " + std::to_string(k + 1) + " " + in_quotes(table.rows[k]),
                                 inputs.size(), node_names.size()));

    std::vector<Level> was;
    std::vector<Level> now;
    std::vector<Level> present;
    for (const std::string& name : inputs) {
        was.push_back(level_of(before, name, "input"));
        now.push_back(level_of(after, name, "input"));
    }
    for (const std::string& name : node_names) present.push_back(level_of(nodes, name, "node"));

    Levels next;
    for (const Row& row : rows) {
        bool fits = true;
        for (std::size_t k = 0; k < inputs.size() && fits; ++k) fits = input_fits(row.inputs[k], was[k], now[k]);
        for (std::size_t k = 0; k < node_names.size() && fits; ++k) fits = node_fits(row.nodes[k], present[k]);
        if (!fits) continue;
        for (std::size_t k = 0; k < node_names.size(); ++k) {
            const std::string& e = row.next[k];
            next[node_names[k]] = e == "L" ? Level::Low : e == "H" ? Level::High : e == "X" ? Level::Unknown : present[k];
        }
        return next;
    }
    for (const std::string& name : node_names) next[name] = Level::Unknown;
    return next;
}

std::vector<std::string> words(const std::string& s) {
    std::istringstream in(s);
    std::vector<std::string> out;
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

void check_row(const Statetable& table, const std::string& row) {
    parse_row(row, "statetable row " + in_quotes(row), words(table.inputs).size(), words(table.nodes).size());
}

}  // namespace ed::liberty
