// Characterisation settings
#include "char/config.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "liberty/logic.hpp"

namespace ed {

namespace {

std::string place_of(const std::string& path, const toml::node* node) {
    const int line = node ? static_cast<int>(node->source().begin.line) : 1;
    return path + ":" + std::to_string(line);
}

[[noreturn]] void fail(const std::string& place, const std::string& reason) { throw CharError(place + ": " + reason); }

toml::table parse(const std::string& path) {
    if (!std::filesystem::exists(path)) fail(path, "no such file");
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
    }
}

const toml::table& table_at(const toml::table& root, const std::string& key, const std::string& path) {
    const toml::node* node = root.get(key);
    if (!node || !node->is_table()) fail(place_of(path, node ? node : nullptr), "missing table [" + key + "]");
    return *node->as_table();
}

double number_at(const toml::table& table, const std::string& key, const std::string& path) {
    const toml::node* node = table.get(key);
    if (!node) fail(place_of(path, nullptr), "missing key '" + key + "'");
    if (const auto whole = node->value_exact<int64_t>()) return static_cast<double>(*whole);
    if (const auto real = node->value_exact<double>()) return *real;
    fail(place_of(path, node), "'" + key + "' is not a number");
}

std::string string_at(const toml::table& table, const std::string& key, const std::string& path,
                      const toml::node* owner = nullptr) {
    const toml::node* node = table.get(key);
    if (!node) fail(place_of(path, owner), "missing key '" + key + "'");
    const auto text = node->value<std::string>();
    if (!text) fail(place_of(path, node), "'" + key + "' is not a string");
    return *text;
}

std::vector<double> numbers_at(const toml::table& table, const std::string& key, const std::string& path) {
    const toml::node* node = table.get(key);
    const toml::array* list = node ? node->as_array() : nullptr;
    if (!list || list->empty()) fail(place_of(path, node), "'" + key + "' is not a list of numbers");
    std::vector<double> found;
    for (const toml::node& item : *list) {
        if (const auto whole = item.value_exact<int64_t>()) found.push_back(static_cast<double>(*whole));
        else if (const auto real = item.value_exact<double>()) found.push_back(*real);
        else fail(place_of(path, &item), "'" + key + "' holds something that is not a number");
        if (found.size() > 1 && found.back() <= found[found.size() - 2]) fail(place_of(path, &item), "'" + key + "' does not rise");
    }
    return found;
}

std::vector<std::string> strings_at(const toml::table& table, const std::string& key, const std::string& path) {
    const toml::node* node = table.get(key);
    if (!node) return {};
    const toml::array* list = node->as_array();
    if (!list) fail(place_of(path, node), "'" + key + "' is not a list of strings");
    std::vector<std::string> found;
    for (const toml::node& item : *list) {
        const auto text = item.value<std::string>();
        if (!text) fail(place_of(path, &item), "'" + key + "' holds something that is not a string");
        found.push_back(*text);
    }
    return found;
}

// The array at a key, or an empty one. This hands back the parsed array itself, since toml++ leaves
// the source lines out of a copy.
const toml::array& array_at(const toml::table& table, const std::string& key) {
    static const toml::array none;
    const toml::node* node = table.get(key);
    const toml::array* found = node ? node->as_array() : nullptr;
    return found ? *found : none;
}

bool edge_of(const std::string& word, const std::string& place) {
    if (word == "rise") return true;
    if (word == "fall") return false;
    fail(place, "edge is rise or fall, not '" + word + "'");
}

bool is_pin(const CellModel& model, const std::string& name) {
    return std::any_of(model.pins.begin(), model.pins.end(), [&](const auto& pin) { return pin.first == name; });
}

bool is_input(const CellModel& model, const std::string& name) {
    return std::any_of(model.pins.begin(), model.pins.end(), [&](const auto& pin) { return pin.first == name && pin.second == "input"; });
}

// Checks each leakage state as the characteriser reads it, a product of signal pins that sets every
// input, and every output too in a switch with no function
void check_leakage(const CellModel& model, const toml::table& table, const std::string& path) {
    const toml::array& states = array_at(table, "leakage");
    for (std::size_t k = 0; k < states.size(); ++k) {
        const std::string place = place_of(path, states.get(k));
        const std::string& when = model.leakage[k];
        const std::map<std::string, int> levels = product_levels(when, place, "the leakage state");
        for (const auto& [pin, level] : levels)
            if (!is_pin(model, pin)) fail(place, "the leakage state '" + when + "' names " + pin + ", which is no pin");
        for (const auto& [pin, direction] : model.pins)
            if ((direction == "input" || (model.is_switch() && model.functions.empty())) && !levels.count(pin))
                fail(place, "the leakage state '" + when + "' does not set " + pin);
    }
}

// Checks a statetable as the characteriser steps it, each part against its own line: inputs that
// are input pins, nodes that are no pins and that no other statetable stores, and rows that fit
void check_statetable(const liberty::Statetable& statetable, const toml::table& entry, const std::string& path,
                      const CellModel& model, std::set<std::string>& nodes) {
    const std::string inputs_place = place_of(path, entry.get("inputs"));
    const std::string inputs_text = "statetable inputs \"" + statetable.inputs + "\"";
    const std::vector<std::string> inputs = liberty::words(statetable.inputs);
    if (inputs.empty()) fail(inputs_place, inputs_text + " name no pin");
    for (const std::string& name : inputs)
        if (!is_input(model, name)) fail(inputs_place, inputs_text + ": " + name + " is no input pin");

    const std::string nodes_place = place_of(path, entry.get("nodes"));
    const std::string nodes_text = "statetable nodes \"" + statetable.nodes + "\"";
    const std::vector<std::string> names = liberty::words(statetable.nodes);
    if (names.empty()) fail(nodes_place, nodes_text + " name no node");
    for (const std::string& name : names) {
        if (is_pin(model, name)) fail(nodes_place, nodes_text + ": " + name + " is a pin");
        if (!nodes.insert(name).second) fail(nodes_place, nodes_text + ": " + name + " is stored by another statetable");
    }

    // Check each row on its own line
    for (const toml::node& row : *entry.get("rows")->as_array()) {
        try {
            liberty::check_row(statetable, *row.value<std::string>());
        } catch (const liberty::LibertyError& error) {
            fail(place_of(path, &row), error.what());
        }
    }
}

// Reads a switch's [model]: a held state for each signal pin's capacitance, the leakage states and
// the Verilog body, and nothing of a cell with logic
// Reads each output's function, of input pins and the given statetable nodes
void read_functions(CellModel& model, const toml::table& table, const std::string& source_path, const std::set<std::string>& nodes) {
    const toml::node* function_node = table.get("functions");
    const toml::table* functions = function_node ? function_node->as_table() : nullptr;
    if (!functions) fail(place_of(source_path, &table), "[model] has no functions");
    for (const auto& [key, text] : *functions) {
        const std::string pin(key.str());
        const std::string place = place_of(source_path, &text);
        const auto expression = text.value<std::string>();
        if (!expression) fail(place, "a function is not a string");
        if (!is_pin(model, pin)) fail(place, "a function names an unknown pin " + pin);
        if (is_input(model, pin)) fail(place, "a function gives the input pin " + pin);
        std::vector<std::string> names;
        try {
            names = liberty::names_in(*expression);
        } catch (const liberty::LibertyError& error) {
            fail(place, "function " + pin + ": " + error.what());
        }
        for (const std::string& name : names)
            if (!is_input(model, name) && !nodes.count(name))
                fail(place, "function " + pin + ": expression \"" + *expression + "\": " + name + " is no input pin nor statetable node");
        model.functions[pin] = *expression;
    }
    for (const auto& [pin, direction] : model.pins)
        if (direction != "input" && !model.functions.count(pin)) fail(place_of(source_path, function_node), "no function gives the output " + pin);
}

// Reads the arcs, each from an input pin or a clock to an output
void read_arcs(CellModel& model, const toml::table& table, const std::string& source_path) {
    const std::set<std::string> arc_types{"rising_edge", "falling_edge", "combinational"};
    for (const toml::node& node : array_at(table, "arcs")) {
        const toml::table* entry = node.as_table();
        if (!entry) fail(place_of(source_path, &node), "an arc is not a table");
        ArcSpec arc{string_at(*entry, "pin", source_path, &node), string_at(*entry, "related", source_path, &node),
                    string_at(*entry, "type", source_path, &node), string_at(*entry, "sense", source_path, &node),
                    edge_of(string_at(*entry, "edge", source_path, &node), place_of(source_path, &node))};
        if (!arc_types.count(arc.type)) fail(place_of(source_path, &node), "unknown arc type " + arc.type);
        for (const std::string& pin : {arc.pin, arc.related})
            if (!is_pin(model, pin)) fail(place_of(source_path, &node), "an arc names an unknown pin " + pin);
        model.arcs.push_back(arc);
    }
}

void read_switch(CellModel& model, const toml::table& table, const std::string& source_path) {
    for (const char* key : {"statetable", "constraints"})
        if (table.get(key))
            fail(place_of(source_path, table.get(key)),
                 std::string("[model] holds capacitance, so it is a switch and has no ") + key);
    if (table.get("arcs") && !table.get("functions"))
        fail(place_of(source_path, table.get("arcs")), "a switch with arcs needs functions, of its inputs alone");
    const toml::node* node = table.get("capacitance");
    const toml::table* states = node->as_table();
    if (!states) fail(place_of(source_path, node), "capacitance is not a table of each pin and the state of the others");
    const std::string place = place_of(source_path, node);

    // Check each pin's state against the signal pins
    const auto known = [&](const std::string& name) {
        return std::any_of(model.pins.begin(), model.pins.end(), [&](const auto& pin) { return pin.first == name; });
    };
    for (const auto& [key, value] : *states) {
        const std::string pin(key.str());
        if (!known(pin)) fail(place_of(source_path, &value), "capacitance names " + pin + ", which is no signal pin");
    }
    for (const auto& [pin, direction] : model.pins) {
        const toml::node* value = states->get(pin);
        if (!value) fail(place, "capacitance gives no state for " + pin);
        const auto text = value->value<std::string>();
        if (!text) fail(place_of(source_path, value), "the state of " + pin + " is not a string");
        const std::string what = "the capacitance state of " + pin;
        HeldCapacitance held{pin, *text, product_levels(*text, place_of(source_path, value), what)};
        for (const auto& [other, level] : held.levels) {
            if (other == pin) fail(place_of(source_path, value), what + " sets " + pin + " itself");
            if (!known(other)) fail(place_of(source_path, value), what + " names " + other + ", which is no signal pin");
        }
        for (const auto& [other, other_direction] : model.pins)
            if (other != pin && !held.levels.count(other)) fail(place_of(source_path, value), what + " does not set " + other);
        model.capacitance.push_back(held);
    }

    // Read a clock gate's function, its arcs and the grid and time of its timing runs
    if (table.get("functions")) {
        read_functions(model, table, source_path, {});
        read_arcs(model, table, source_path);
        for (const toml::node& node : array_at(table, "arcs")) {
            const toml::table& entry = *node.as_table();
            const std::string type = string_at(entry, "type", source_path, &node);
            const std::string sense = string_at(entry, "sense", source_path, &node);
            if (type != "combinational") fail(place_of(source_path, &node), "a switch's arcs are combinational, not " + type);
            if (sense != "positive_unate" && sense != "negative_unate")
                fail(place_of(source_path, &node), "a switch's arcs are positive_unate or negative_unate, not " + sense);
        }
        for (const ArcSpec& arc : model.arcs)
            if (!is_input(model, arc.related) || is_input(model, arc.pin))
                fail(place_of(source_path, table.get("arcs")), "the arc from " + arc.related + " to " + arc.pin + " does not run from an input to an output");
        if (!model.arcs.empty()) {
            model.settle = number_at(table, "settle_ns", source_path) * 1e-9;
            if (model.settle <= 0) fail(place_of(source_path, table.get("settle_ns")), "settle_ns must be above 0");
        }
        if (table.get("loads_pf")) {
            model.loads = numbers_at(table, "loads_pf", source_path);
            if (model.loads.front() <= 0) fail(place_of(source_path, table.get("loads_pf")), "loads_pf must be above 0");
        }
        if (table.get("nominal_load_pf")) {
            model.nominal_load = number_at(table, "nominal_load_pf", source_path);
            if (model.loads.empty() || model.nominal_load < model.loads.front() || model.nominal_load > model.loads.back())
                fail(place_of(source_path, table.get("nominal_load_pf")), "nominal_load_pf lies outside the switch's loads_pf");
        }
    }

    model.leakage = strings_at(table, "leakage", source_path);
    check_leakage(model, table, source_path);
    if (table.get("verilog")) model.verilog = string_at(table, "verilog", source_path);
}

// Arithmetic parser
class Arithmetic {
public:
    Arithmetic(const std::string& text, double vdd) : text_(text), vdd_(vdd) {}

    double whole() {
        const double value = sum();
        skip();
        if (at_ < text_.size()) bad();
        return value;
    }

private:
    [[noreturn]] void bad() const { throw CharError("'" + text_ + "' is not arithmetic on numbers and vdd"); }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    double sum() {
        double value = product();
        for (skip(); at_ < text_.size() && (text_[at_] == '+' || text_[at_] == '-'); skip()) {
            const char op = text_[at_++];
            const double right = product();
            value = op == '+' ? value + right : value - right;
        }
        return value;
    }

    double product() {
        double value = factor();
        for (skip(); at_ < text_.size() && (text_[at_] == '*' || text_[at_] == '/'); skip()) {
            const char op = text_[at_++];
            const double right = factor();
            if (op == '/' && right == 0) bad();
            value = op == '*' ? value * right : value / right;
        }
        return value;
    }

    double factor() {
        skip();
        if (at_ >= text_.size()) bad();
        if (text_[at_] == '-') {
            ++at_;
            return -factor();
        }
        if (text_[at_] == '(') {
            ++at_;
            const double value = sum();
            skip();
            if (at_ >= text_.size() || text_[at_] != ')') bad();
            ++at_;
            return value;
        }
        if (text_.compare(at_, 3, "vdd") == 0) {
            at_ += 3;
            return vdd_;
        }
        const char* begin = text_.c_str() + at_;
        char* end = nullptr;
        const double value = std::strtod(begin, &end);
        if (end == begin || !std::isfinite(value)) bad();
        at_ += static_cast<std::size_t>(end - begin);
        return value;
    }

    std::string text_;
    double vdd_;
    std::size_t at_ = 0;
};

}  // namespace

double volts_of(const std::string& expression, double vdd) { return Arithmetic(expression, vdd).whole(); }

std::map<std::string, int> product_levels(const std::string& text, const std::string& place, const std::string& what) {
    std::map<std::string, int> levels;
    std::string words = text;
    for (char& c : words)
        if (c == '&') c = ' ';
    std::istringstream in(words);
    for (std::string word; in >> word;) {
        const bool inverted = word[0] == '!';
        const std::string pin = inverted ? word.substr(1) : word;
        if (!levels.emplace(pin, inverted ? 0 : 1).second) fail(place, what + " '" + text + "' sets " + pin + " twice");
    }
    if (levels.empty()) fail(place, what + " '" + text + "' sets no pin");
    return levels;
}

LibertySetup read_liberty_setup(const std::string& template_path) {
    const toml::table root = parse(template_path);
    const toml::table& table = table_at(root, "liberty", template_path);
    LibertySetup setup;

    // Read the thresholds, the same for both edges
    const double input = number_at(table, "delay_threshold_pct", template_path);
    const double lower = number_at(table, "slew_lower_pct", template_path);
    const double upper = number_at(table, "slew_upper_pct", template_path);
    if (!(0 < lower && lower < input && input < upper && upper < 100))
        fail(place_of(template_path, &table), "thresholds must rise from slew_lower_pct through delay_threshold_pct to slew_upper_pct");
    setup.thresholds = {input, input, input, input, lower, lower, upper, upper};
    setup.margin = number_at(table, "margin_pct", template_path) / 100;
    if (setup.margin <= 0 || lower / 100 - setup.margin <= 0 || upper / 100 + setup.margin > 1)
        fail(place_of(template_path, &table), "margin_pct leaves no room below slew_lower_pct or above slew_upper_pct");

    // Read the grids
    setup.slews = numbers_at(table, "slews_ns", template_path);
    setup.loads = numbers_at(table, "loads_pf", template_path);
    setup.constraint_slews = numbers_at(table, "constraint_slews_ns", template_path);
    setup.walk_load = number_at(table, "walk_load_pf", template_path);
    setup.walk_slew = number_at(table, "walk_slew_ns", template_path);
    setup.push_out = number_at(table, "push_out_pct", template_path) / 100;
    setup.nominal_slew = number_at(table, "nominal_slew_ns", template_path);
    setup.nominal_load = number_at(table, "nominal_load_pf", template_path);
    for (double value : setup.slews)
        if (value <= 0) fail(place_of(template_path, &table), "slews_ns must be above 0");
    if (setup.loads.front() <= 0) fail(place_of(template_path, &table), "loads_pf must be above 0");
    return setup;
}

SignoffSetup read_signoff_setup(const std::string& config_path) {
    SignoffSetup setup;
    toml::table root = parse(config_path);

    // Follow the include for the corners of the specification
    std::vector<std::pair<std::string, toml::table>> files;
    if (const toml::node* include = root.get("include")) {
        const auto name = include->value<std::string>();
        if (!name) fail(place_of(config_path, include), "include is not a path");
        const std::filesystem::path root_folder = std::filesystem::path(config_path).parent_path().parent_path();
        const std::string included = (root_folder / *name).string();
        files.emplace_back(included, parse(included));
    }
    files.emplace_back(config_path, std::move(root));

    for (const auto& [path, table] : files) {
        for (const toml::node& node : array_at(table, "corner")) {
            const toml::table* entry = node.as_table();
            if (!entry) fail(place_of(path, &node), "[[corner]] is not a table");
            const std::string name = string_at(*entry, "name", path, &node);
            if (!entry->get("process")) continue;  // a later entry that adds the corner's lib
            spice::Corner corner{name, string_at(*entry, "process", path, &node), number_at(*entry, "vdd", path),
                                 number_at(*entry, "temp", path)};
            for (const spice::Corner& other : setup.corners)
                if (other.name == name) fail(place_of(path, &node), "corner " + name + " is given twice");
            setup.corners.push_back(corner);
        }

        for (const toml::node& node : array_at(table, "cell")) {
            const toml::table* entry = node.as_table();
            if (!entry) fail(place_of(path, &node), "[[cell]] is not a table");
            SignoffCell cell;
            cell.name = string_at(*entry, "name", path, &node);
            if (entry->get("step_ns")) cell.step_ns = number_at(*entry, "step_ns", path);
            if (const toml::table* levels = entry->get("levels") ? entry->get("levels")->as_table() : nullptr) {
                for (const auto& [pin, pair] : *levels) {
                    const toml::array* bounds = pair.as_array();
                    if (!bounds || bounds->size() != 2) fail(place_of(path, &pair), "levels." + std::string(pin.str()) + " is not [low, high]");
                    std::string words[2];
                    for (std::size_t k = 0; k < 2; ++k) {
                        const toml::node& item = (*bounds)[k];
                        if (const auto text = item.value_exact<std::string>()) words[k] = *text;
                        else if (const auto real = item.value<double>()) {
                            std::ostringstream out;
                            out << *real;
                            words[k] = out.str();
                        } else fail(place_of(path, &item), "a level is a number or arithmetic on vdd");
                    }
                    cell.levels[std::string(pin.str())] = {words[0], words[1]};
                }
            }
            cell.rows = strings_at(*entry, "vectors", path);
            cell.place = place_of(path, entry->get("vectors") ? entry->get("vectors") : &node);
            if (entry->get("bench")) cell.bench = string_at(*entry, "bench", path, &node);
            setup.cells[cell.name] = cell;
        }

        // Keep the deck of each bench, for a switch's datasheet
        for (const toml::node& node : array_at(table, "bench")) {
            const toml::table* entry = node.as_table();
            if (!entry) fail(place_of(path, &node), "[[bench]] is not a table");
            if (entry->get("deck")) setup.benches[string_at(*entry, "name", path, &node)] = string_at(*entry, "deck", path, &node);
        }
    }
    if (setup.corners.empty()) fail(config_path, "no [[corner]] gives a process, vdd and temp");
    return setup;
}

std::vector<Vector> parse_vectors(const std::vector<std::string>& rows, const std::vector<std::string>& inputs,
                                  const std::string& place) {
    std::map<std::string, int> levels;
    for (const std::string& input : inputs) levels[input] = 0;
    std::vector<Vector> found;
    for (const std::string& row : rows) {
        std::string text = row;
        Vector vector;
        if (!text.empty() && text[0] == '?') {
            vector.judged = false;
            text = text.substr(1);
        }
        for (char& c : text)
            if (c == ',') c = ' ';
        std::istringstream words(text);
        for (std::string word; words >> word;) {
            const std::size_t equal = word.find('=');
            const std::string pin = word.substr(0, equal);
            const std::string level = equal == std::string::npos ? "" : word.substr(equal + 1);
            if (!levels.count(pin) || (level != "0" && level != "1"))
                fail(place, "vectors hold '" + word + "'; write PIN=0 or PIN=1 for an input");
            levels[pin] = level == "1";
        }
        vector.levels = levels;
        found.push_back(vector);
    }
    if (found.size() < 2) fail(place, "vectors need two rows or more");
    return found;
}

CellModel read_cell_model(const std::string& source_path) {
    const toml::table root = parse(source_path);
    CellModel model;
    model.source = source_path;

    // Read the name, size and pins
    const toml::table& cell = table_at(root, "cell", source_path);
    model.name = string_at(cell, "name", source_path);
    const std::string template_name = string_at(cell, "template", source_path);
    const std::string template_path = (std::filesystem::path(source_path).parent_path() / template_name).string();
    if (!std::filesystem::exists(template_path)) fail(place_of(source_path, cell.get("template")), "no such template " + template_path);
    const toml::table template_root = parse(template_path);
    const toml::table& frame = table_at(template_root, "template", template_path);
    model.area = number_at(cell, "sites", source_path) * number_at(frame, "site_width", template_path) *
                 number_at(frame, "height", template_path);
    const toml::table& nets = table_at(root, "nets", source_path);
    const toml::array* pins = nets.get("pins") ? nets.get("pins")->as_array() : nullptr;
    if (!pins) fail(place_of(source_path, &nets), "[nets] has no pins");
    for (const toml::node& node : *pins) {
        const toml::table* pin = node.as_table();
        if (!pin) fail(place_of(source_path, &node), "a pin is not a table");
        const std::string name = string_at(*pin, "name", source_path, &node);
        const std::string direction = string_at(*pin, "direction", source_path, &node);
        const std::string use = pin->get("use") ? string_at(*pin, "use", source_path, &node) : "SIGNAL";
        if (use == "POWER" || use == "GROUND") {
            model.supplies.push_back(name);
            continue;
        }
        std::string lower_direction = direction;
        for (char& c : lower_direction) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        model.pins.emplace_back(name, lower_direction);
        if (use == "CLOCK") model.clocks.push_back(name);
    }

    // Read the model
    const toml::table& table = table_at(root, "model", source_path);
    if (table.get("capacitance")) {
        read_switch(model, table, source_path);
        return model;
    }

    // Read one statetable, or an array of them for a multi-bit cell
    const toml::node* state = table.get("statetable");
    std::vector<const toml::node*> states;
    if (state && state->is_table()) states.push_back(state);
    if (state && state->is_array())
        for (const toml::node& each : *state->as_array()) states.push_back(&each);
    if (states.empty()) fail(place_of(source_path, &table), "[model] has no statetable");
    std::set<std::string> nodes;
    for (const toml::node* each : states) {
        if (!each->is_table()) fail(place_of(source_path, each), "each statetable is a table { inputs, nodes, rows }");
        const toml::table& entry = *each->as_table();
        liberty::Statetable statetable;
        statetable.inputs = string_at(entry, "inputs", source_path, each);
        statetable.nodes = string_at(entry, "nodes", source_path, each);
        statetable.rows = strings_at(entry, "rows", source_path);
        if (statetable.rows.empty()) fail(place_of(source_path, each), "the statetable has no rows");
        check_statetable(statetable, entry, source_path, model, nodes);
        model.statetables.push_back(statetable);
    }

    // Read each output's function, of input pins and statetable nodes, and the arcs
    read_functions(model, table, source_path, nodes);
    read_arcs(model, table, source_path);
    for (const toml::node& node : array_at(table, "constraints")) {
        const toml::table* entry = node.as_table();
        if (!entry) fail(place_of(source_path, &node), "a constraint is not a table");
        ConstraintSpec constraint{string_at(*entry, "pin", source_path, &node), string_at(*entry, "related", source_path, &node),
                                  string_at(*entry, "type", source_path, &node),
                                  edge_of(string_at(*entry, "edge", source_path, &node), place_of(source_path, &node))};
        if (constraint.type != "setup_rising" && constraint.type != "hold_rising" && constraint.type != "hold_falling")
            fail(place_of(source_path, &node), "unknown constraint type " + constraint.type);
        for (const std::string& pin : {constraint.pin, constraint.related})
            if (!is_pin(model, pin)) fail(place_of(source_path, &node), "a constraint names an unknown pin " + pin);
        model.constraints.push_back(constraint);
    }
    model.leakage = strings_at(table, "leakage", source_path);
    check_leakage(model, table, source_path);
    if (table.get("verilog")) model.verilog = string_at(table, "verilog", source_path);
    return model;
}

}  // namespace ed
