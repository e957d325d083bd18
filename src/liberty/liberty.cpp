// Liberty library writer and reader
#include "liberty/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <locale>
#include <set>
#include <sstream>
#include <utility>

namespace ed::liberty {

namespace {

[[noreturn]] void fail(const std::string& place, const std::string& reason) { throw LibertyError(place + ": " + reason); }

std::string in_quotes(const std::string& s) { return "\"" + s + "\""; }

std::string trim(const std::string& s) {
    std::size_t b = 0;
    std::size_t e = s.size();
    while (b < e && std::isspace(static_cast<unsigned char>(s[b]))) ++b;
    while (e > b && std::isspace(static_cast<unsigned char>(s[e - 1]))) --e;
    return s.substr(b, e - b);
}

// ---------------------------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------------------------

// Six significant digits in the C locale, "0" for a negative zero
std::string number(double value) {
    if (value == 0) return "0";
    std::ostringstream s;
    s.imbue(std::locale::classic());
    s.precision(6);
    s << value;
    return s.str();
}

std::string number_list(const std::vector<double>& values, std::size_t from, std::size_t count) {
    std::string s;
    for (std::size_t k = 0; k < count; ++k) {
        if (k) s += ", ";
        s += number(values[from + k]);
    }
    return s;
}

// A comment's text with "*/" broken so that it cannot close the comment early
std::string comment_text(const std::string& s) {
    std::string out;
    for (std::size_t i = 0; i < s.size(); ++i) {
        out += s[i];
        if (s[i] == '*' && i + 1 < s.size() && s[i + 1] == '/') out += ' ';
    }
    return out;
}

class Writer {
public:
    explicit Writer(const Library& library) : lib_(library) {}

    std::string write() {
        check_name(lib_.name, "library", "library name");
        place_ = "library " + lib_.name;
        check_templates();

        if (!lib_.header.empty()) {
            out_ << "/*\n";
            for (const std::string& line : lib_.header) out_ << " " << comment_text(line) << "\n";
            out_ << "*/\n";
        }
        out_ << "library (" << lib_.name << ") {\n";
        simple(1, "delay_model", "table_lookup");
        simple(1, "time_unit", in_quotes("1ns"));
        simple(1, "voltage_unit", in_quotes("1V"));
        simple(1, "current_unit", in_quotes("1uA"));
        line(1, "capacitive_load_unit (1,pf);");
        simple(1, "leakage_power_unit", in_quotes("1pW"));
        value(1, "nom_process", lib_.nom_process);
        value(1, "nom_temperature", lib_.nom_temperature);
        value(1, "nom_voltage", lib_.nom_voltage);
        const Thresholds& t = lib_.thresholds;
        value(1, "input_threshold_pct_rise", t.input_rise);
        value(1, "input_threshold_pct_fall", t.input_fall);
        value(1, "output_threshold_pct_rise", t.output_rise);
        value(1, "output_threshold_pct_fall", t.output_fall);
        value(1, "slew_lower_threshold_pct_rise", t.slew_lower_rise);
        value(1, "slew_lower_threshold_pct_fall", t.slew_lower_fall);
        value(1, "slew_upper_threshold_pct_rise", t.slew_upper_rise);
        value(1, "slew_upper_threshold_pct_fall", t.slew_upper_fall);
        simple(1, "slew_derate_from_library", "1");
        line(1, "operating_conditions (" + lib_.name + ") {");
        value(2, "process", lib_.nom_process);
        value(2, "temperature", lib_.nom_temperature);
        value(2, "voltage", lib_.nom_voltage);
        line(1, "}");
        simple(1, "default_operating_conditions", lib_.name);

        for (const TableTemplate& tpl : lib_.templates) write_template(tpl);

        std::set<std::string> cells;
        for (const Cell& cell : lib_.cells) {
            check_name(cell.name, "library " + lib_.name, "cell name");
            if (!cells.insert(cell.name).second) fail("library " + lib_.name, "cell " + cell.name + " is given twice");
            write_cell(cell);
        }
        out_ << "}\n";
        return out_.str();
    }

private:
    void indent(int depth) {
        for (int k = 0; k < depth; ++k) out_ << "  ";
    }
    void line(int depth, const std::string& text) {
        indent(depth);
        out_ << text << "\n";
    }
    void simple(int depth, const std::string& key, const std::string& text) { line(depth, key + " : " + text + ";"); }
    void value(int depth, const std::string& key, double v) {
        finite(v, key);
        simple(depth, key, number(v));
    }
    // A quoted attribute, left out when empty
    void string_attribute(int depth, const std::string& key, const std::string& text) {
        if (text.empty()) return;
        check_string(text, key);
        simple(depth, key, in_quotes(text));
    }
    // An unquoted keyword attribute (timing_type, direction), left out when empty
    void keyword_attribute(int depth, const std::string& key, const std::string& text) {
        if (text.empty()) return;
        check_name(text, place_, key);
        simple(depth, key, text);
    }
    void comment(int depth, const std::vector<std::string>& lines) {
        if (lines.empty()) return;
        line(depth, "/*");
        for (const std::string& l : lines) line(depth, " " + comment_text(l));
        line(depth, "*/");
    }

    void finite(double v, const std::string& what) {
        if (!std::isfinite(v)) fail(place_, what + " is " + (std::isnan(v) ? "nan" : "infinite") + ", not a number");
    }

    // A name written bare: no blanks nor any of Liberty's own marks
    static void check_name(const std::string& name, const std::string& place, const std::string& what) {
        if (name.empty()) fail(place, what + " is empty");
        for (char c : name) {
            if (std::isspace(static_cast<unsigned char>(c)) || std::strchr("\"(){}:;,\\/", c))
                fail(place, what + " " + in_quotes(name) + " holds '" + std::string(1, c) + "', which Liberty cannot take in a name");
        }
    }
    void check_string(const std::string& text, const std::string& what) const {
        for (char c : text) {
            if (c == '"' || c == '\\' || c == '\n' || c == '\r')
                fail(place_, what + " " + in_quotes(text) + " holds a quote, backslash or line break");
        }
    }

    void check_templates() {
        std::set<std::string> names;
        for (const TableTemplate& tpl : lib_.templates) {
            const std::string place = "library " + lib_.name;
            check_name(tpl.name, place, "template name");
            if (tpl.name == "scalar") fail(place, "a template cannot be named scalar");
            if (!names.insert(tpl.name).second) fail(place, "template " + tpl.name + " is given twice");
            place_ = place + ", template " + tpl.name;
            if (tpl.variable_1.empty() || tpl.index_1.empty()) fail(place_, "template has no variable_1 or no index_1");
            if (tpl.variable_2.empty() != tpl.index_2.empty())
                fail(place_, "template has variable_2 without index_2, or index_2 without variable_2");
            check_name(tpl.variable_1, place_, "variable_1");
            if (!tpl.variable_2.empty()) check_name(tpl.variable_2, place_, "variable_2");
            check_index(tpl.index_1, "index_1");
            check_index(tpl.index_2, "index_2");
            templates_[tpl.name] = &tpl;
        }
    }
    void check_index(const std::vector<double>& index, const std::string& what) {
        for (std::size_t k = 0; k < index.size(); ++k) finite(index[k], what + " entry " + std::to_string(k));
    }

    void write_template(const TableTemplate& tpl) {
        line(1, std::string(tpl.power ? "power_lut_template" : "lu_table_template") + " (" + tpl.name + ") {");
        simple(2, "variable_1", tpl.variable_1);
        if (!tpl.variable_2.empty()) simple(2, "variable_2", tpl.variable_2);
        line(2, "index_1 (" + in_quotes(number_list(tpl.index_1, 0, tpl.index_1.size())) + ");");
        if (!tpl.index_2.empty()) line(2, "index_2 (" + in_quotes(number_list(tpl.index_2, 0, tpl.index_2.size())) + ");");
        line(1, "}");
    }

    void write_cell(const Cell& cell) {
        const std::string cell_place = "library " + lib_.name + ", cell " + cell.name;
        place_ = cell_place;
        line(1, "cell (" + cell.name + ") {");
        value(2, "area", cell.area);
        if (cell.leakage) value(2, "cell_leakage_power", *cell.leakage);
        for (const LeakageState& state : cell.leakage_states) {
            place_ = cell_place + ", leakage_power" + (state.when.empty() ? "" : " when " + in_quotes(state.when));
            line(2, "leakage_power () {");
            value(3, "value", state.value);
            string_attribute(3, "when", state.when);
            line(2, "}");
        }
        comment(2, cell.notes);

        std::set<std::string> pins;
        for (const Pin& pin : cell.pins) {
            check_name(pin.name, cell_place, "pin name");
            if (!pins.insert(pin.name).second) fail(cell_place, "pin " + pin.name + " is given twice");
            write_pin(cell_place + ", pin " + pin.name, pin);
        }

        for (const Statetable& st : cell.statetables) {
            place_ = cell_place + ", statetable";
            if (trim(st.inputs).empty() || trim(st.nodes).empty()) fail(place_, "statetable has no inputs or no nodes");
            if (st.rows.empty()) fail(place_, "statetable has no rows");
            check_string(st.inputs, "inputs");
            check_string(st.nodes, "nodes");
            line(2, "statetable (" + in_quotes(st.inputs) + ", " + in_quotes(st.nodes) + ") {");
            indent(3);
            out_ << "table : \"";
            for (std::size_t r = 0; r < st.rows.size(); ++r) {
                check_string(st.rows[r], "row");
                if (st.rows[r].find(',') != std::string::npos || trim(st.rows[r]).empty())
                    fail(place_, "row " + in_quotes(st.rows[r]) + " is empty or holds a comma");
                if (r) out_ << ", \\\n";
                out_ << trim(st.rows[r]);
            }
            out_ << "\";\n";
            line(2, "}");
        }
        line(1, "}");
    }

    void write_pin(const std::string& pin_place, const Pin& pin) {
        place_ = pin_place;
        line(2, "pin (" + pin.name + ") {");
        if (pin.direction.empty()) fail(place_, "pin has no direction");
        keyword_attribute(3, "direction", pin.direction);
        if (pin.clock) simple(3, "clock", "true");
        if (pin.capacitance) value(3, "capacitance", *pin.capacitance);
        if (pin.max_capacitance) value(3, "max_capacitance", *pin.max_capacitance);
        string_attribute(3, "function", pin.function);
        string_attribute(3, "state_function", pin.state_function);
        string_attribute(3, "internal_node", pin.internal_node);
        string_attribute(3, "three_state", pin.three_state);

        for (const Timing& timing : pin.timing) {
            place_ = pin_place + ", timing from " + (timing.related_pin.empty() ? "?" : timing.related_pin) +
                     (timing.timing_type.empty() ? "" : " (" + timing.timing_type + ")") +
                     (timing.when.empty() ? "" : " when " + in_quotes(timing.when));
            if (timing.related_pin.empty()) fail(place_, "timing group has no related_pin");
            line(3, "timing () {");
            string_attribute(4, "related_pin", timing.related_pin);
            keyword_attribute(4, "timing_type", timing.timing_type);
            keyword_attribute(4, "timing_sense", timing.timing_sense);
            string_attribute(4, "when", timing.when);
            write_tables(4, timing.tables);
            line(3, "}");
        }
        for (const InternalPower& power : pin.power) {
            place_ = pin_place + ", internal_power" +
                     (power.related_pin.empty() ? "" : " from " + power.related_pin) +
                     (power.when.empty() ? "" : " when " + in_quotes(power.when));
            line(3, "internal_power () {");
            string_attribute(4, "related_pin", power.related_pin);
            string_attribute(4, "when", power.when);
            write_tables(4, power.tables);
            line(3, "}");
        }
        line(2, "}");
    }

    void write_tables(int depth, const std::map<std::string, Table>& tables) {
        const std::string owner = place_;
        for (const auto& [kind, table] : tables) {
            place_ = owner;
            check_name(kind, place_, "table name");
            place_ = owner + ", table " + kind;
            write_table(depth, kind, table);
        }
        place_ = owner;
    }

    void write_table(int depth, const std::string& kind, const Table& t) {
        if (t.template_name == "scalar") {
            if (!t.index_1.empty() || !t.index_2.empty()) fail(place_, "a scalar table has an index");
            if (t.values.size() != 1)
                fail(place_, "a scalar table has " + std::to_string(t.values.size()) + " values where it needs 1");
            finite(t.values[0], "value");
            line(depth, kind + " (scalar) {");
            line(depth + 1, "values (" + in_quotes(number(t.values[0])) + ");");
            line(depth, "}");
            return;
        }
        const auto found = templates_.find(t.template_name);
        if (found == templates_.end())
            fail(place_, "template " + in_quotes(t.template_name) + " is not in the library");
        const TableTemplate& tpl = *found->second;
        if (t.index_1.size() != tpl.index_1.size() || t.index_2.size() != tpl.index_2.size())
            fail(place_, "index sizes " + std::to_string(t.index_1.size()) + " by " + std::to_string(t.index_2.size()) +
                             " differ from template " + tpl.name + "'s " + std::to_string(tpl.index_1.size()) +
                             " by " + std::to_string(tpl.index_2.size()));
        const std::size_t n1 = t.index_1.size();
        const std::size_t n2 = std::max<std::size_t>(t.index_2.size(), 1);
        if (t.values.size() != n1 * n2)
            fail(place_, "table has " + std::to_string(t.values.size()) + " values where its index sizes " +
                             std::to_string(n1) + " by " + std::to_string(t.index_2.size()) + " need " +
                             std::to_string(n1 * n2));
        check_index(t.index_1, "index_1");
        check_index(t.index_2, "index_2");
        for (std::size_t i1 = 0; i1 < n1; ++i1) {
            for (std::size_t i2 = 0; i2 < n2; ++i2)
                finite(t.values[i1 * n2 + i2], "value (" + std::to_string(i1) + ", " + std::to_string(i2) + ")");
        }

        line(depth, kind + " (" + tpl.name + ") {");
        line(depth + 1, "index_1 (" + in_quotes(number_list(t.index_1, 0, n1)) + ");");
        if (!t.index_2.empty()) {
            line(depth + 1, "index_2 (" + in_quotes(number_list(t.index_2, 0, n2)) + ");");
            line(depth + 1, "values ( \\");
            for (std::size_t i1 = 0; i1 < n1; ++i1)
                line(depth + 2, in_quotes(number_list(t.values, i1 * n2, n2)) + (i1 + 1 < n1 ? ", \\" : " \\"));
            line(depth + 1, ");");
        } else {
            line(depth + 1, "values (" + in_quotes(number_list(t.values, 0, n1)) + ");");
        }
        line(depth, "}");
    }

    const Library& lib_;
    std::ostringstream out_;
    std::string place_;
    std::map<std::string, const TableTemplate*> templates_;
};

// ---------------------------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------------------------

class Reader {
public:
    Reader(const std::string& text, const std::string& file) : text_(text), file_(file) {}

    Group read() {
        skip(true);
        if (at_end()) fail_at(line_, "no library group in the file");
        Group root;
        const int first_line = line_;
        statement(root);
        if (root.groups.empty()) fail_at(first_line, "the file starts with an attribute, not the library group");
        Group top = std::move(root.groups.front());

        skip(true);
        if (!at_end()) {
            const int after = line_;
            bool second = false;
            std::string second_name;
            try {
                Group extra;
                statement(extra);
                if (!extra.groups.empty()) {
                    second = true;
                    second_name = extra.groups.front().kind + " (" + names_of(extra.groups.front()) + ")";
                }
            } catch (const LibertyError&) {
            }
            if (second)
                fail_at(after, "a second top-level group " + second_name + " after " + top.kind + " (" +
                                   names_of(top) + ") of line " + std::to_string(top.line) +
                                   "; a file holds one library");
            fail_at(after, "text after the " + top.kind + " group of line " + std::to_string(top.line));
        }
        if (top.kind != "library") fail_at(top.line, "the top group is " + top.kind + ", not library");
        return top;
    }

    static std::string names_of(const Group& g) {
        std::string s;
        for (std::size_t k = 0; k < g.names.size(); ++k) s += (k ? ", " : "") + g.names[k];
        return s;
    }

private:
    [[noreturn]] void fail_at(int line, const std::string& reason) const {
        throw LibertyError(file_ + ":" + std::to_string(line) + ": " + reason);
    }

    bool at_end() const { return pos_ >= text_.size(); }
    char peek(std::size_t ahead = 0) const { return pos_ + ahead < text_.size() ? text_[pos_ + ahead] : '\0'; }
    void advance() {
        if (text_[pos_] == '\n') ++line_;
        ++pos_;
    }

    // The length of a continuation at pos_ (a backslash, blanks, a line break), 0 if there is none
    std::size_t continuation() const {
        if (peek() != '\\') return 0;
        std::size_t k = pos_ + 1;
        while (k < text_.size() && (text_[k] == ' ' || text_[k] == '\t' || text_[k] == '\r')) ++k;
        if (k == text_.size()) return k - pos_;
        return text_[k] == '\n' ? k + 1 - pos_ : 0;
    }
    void skip_chars(std::size_t count) {
        for (std::size_t k = 0; k < count && !at_end(); ++k) advance();
    }

    // Skips blanks, comments and continuations; line breaks too unless `across_lines` is false
    void skip(bool across_lines) {
        while (!at_end()) {
            const char c = peek();
            if (c == '\n') {
                if (!across_lines) return;
                advance();
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                advance();
            } else if (const std::size_t n = continuation()) {
                skip_chars(n);
            } else if (c == '/' && peek(1) == '*') {
                const int start = line_;
                const std::size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string::npos) fail_at(start, "comment is not closed");
                skip_chars(close + 2 - pos_);
            } else if (c == '/' && peek(1) == '/') {
                while (!at_end() && peek() != '\n') advance();
            } else {
                return;
            }
        }
    }

    // A name or bare value character; a ':' only inside parentheses, for a bus range ("A[8:0]")
    bool word_char(bool in_list) const {
        const char c = peek();
        if (c == '\0' || std::isspace(static_cast<unsigned char>(c)) || std::strchr("\"(){};,\\", c)) return false;
        if (c == ':') return in_list;
        if (c == '/' && (peek(1) == '*' || peek(1) == '/')) return false;
        return true;
    }
    std::string word(bool in_list = false) {
        const std::size_t start = pos_;
        while (word_char(in_list)) advance();
        return text_.substr(start, pos_ - start);
    }

    // A quoted string at pos_, without its quotes and with its continuations taken out
    std::string quoted_string() {
        const int start = line_;
        advance();
        std::string s;
        while (true) {
            if (at_end()) fail_at(start, "quoted string is not closed");
            const char c = peek();
            if (c == '"') {
                advance();
                return s;
            }
            if (const std::size_t n = continuation()) {
                skip_chars(n);
                continue;
            }
            if (c == '\\' && peek(1) == '"') {
                s += "\\\"";
                skip_chars(2);
                continue;
            }
            s += c;
            advance();
        }
    }

    // A group's body after its '{', up to and with its '}'
    void body(Group& g) {
        while (true) {
            skip(true);
            if (at_end())
                fail_at(g.line, g.kind + " (" + names_of(g) + ") is still open at the end of the file");
            if (peek() == '}') {
                advance();
                skip(false);
                if (peek() == ';') advance();
                return;
            }
            statement(g);
        }
    }

    // One attribute or group, added to `parent`
    void statement(Group& parent) {
        const int key_line = line_;
        const std::string key = word();
        if (key.empty()) fail_at(key_line, "cannot read a statement at '" + std::string(1, peek()) + "'");
        skip(false);
        if (peek() == ':') {
            advance();
            parent.attributes[key] = simple_value(key, key_line);
            return;
        }
        if (peek() != '(')
            fail_at(key_line, "cannot read statement " + key + ": it has neither ':' nor '('");

        const std::vector<std::string> values = value_list(key);
        skip(true);
        if (peek() == '{') {
            advance();
            Group g;
            g.kind = key;
            g.names = values;
            g.file = file_;
            g.line = key_line;
            body(g);
            parent.groups.push_back(std::move(g));
            return;
        }
        if (peek() == ';') advance();
        parent.complex.emplace(key, values);
    }

    // A simple attribute's value after its ':', up to and with its ';' where there is one
    std::string simple_value(const std::string& key, int key_line) {
        skip(false);
        std::string value;
        if (peek() == '"') {
            value = quoted_string();
        } else {
            // a bare value ("table_lookup", "!(A & B)") whose parentheses pair up
            int depth = 0;
            int open = 0;
            while (!at_end()) {
                const char c = peek();
                if (c == ';' || c == '\n' || c == '}' || c == '"') break;
                if (c == '/' && (peek(1) == '*' || peek(1) == '/')) break;
                if (c == ')' && depth == 0) break;
                if (const std::size_t n = continuation()) {
                    skip_chars(n);
                    value += ' ';
                    continue;
                }
                if (c == '(' && depth++ == 0) open = line_;
                if (c == ')') --depth;
                value += c;
                advance();
            }
            if (depth > 0) fail_at(open, "'(' in the value of " + key + " is not closed");
            value = trim(value);
            if (value.empty()) fail_at(key_line, "attribute " + key + " has no value");
        }
        skip(false);
        if (peek() == ';') {
            advance();
        } else if (!at_end() && peek() != '\n' && peek() != '}') {
            fail_at(line_, "cannot read attribute " + key + ": '" + std::string(1, peek()) + "' after its value");
        }
        return value;
    }

    // The list in parentheses at pos_, its entries quoted or bare
    std::vector<std::string> value_list(const std::string& key) {
        const int open = line_;
        const auto unclosed = [&](const std::string& found) {
            fail_at(open, "'(' of " + key + " is not closed" + (found.empty() ? "" : " before " + found));
        };
        advance();
        std::vector<std::string> values;
        skip(true);
        if (peek() == ')') {
            advance();
            return values;
        }
        while (true) {
            skip(true);
            if (at_end()) unclosed("the end of the file");
            const char c = peek();
            if (c == '"') {
                values.push_back(quoted_string());
            } else if (c == '{' || c == '}' || c == ';') {
                unclosed("'" + std::string(1, c) + "' on line " + std::to_string(line_));
            } else {
                const int at = line_;
                const std::string w = word(true);
                if (w.empty()) fail_at(at, "cannot read an entry of " + key + " at '" + std::string(1, c) + "'");
                values.push_back(w);
            }
            skip(true);
            if (at_end()) unclosed("the end of the file");
            if (peek() == ')') {
                advance();
                return values;
            }
            if (peek() == ',') {
                advance();
                continue;
            }
            if (peek() == '{' || peek() == '}' || peek() == ';')
                unclosed("'" + std::string(1, peek()) + "' on line " + std::to_string(line_));
            fail_at(line_, "entries of " + key + " need a ',' between them");
        }
    }

    const std::string& text_;
    std::string file_;
    std::size_t pos_ = 0;
    int line_ = 1;
};

std::string place_of(const Group& g) { return (g.file.empty() ? "<text>" : g.file) + ":" + std::to_string(g.line); }

std::string title_of(const Group& g) {
    return g.kind + " (" + (g.names.empty() ? std::string() : g.names.front()) + ")";
}

// A plain decimal number ("0.18", "-1", "3.49E-05"); no hex, inf or nan
bool parse_number(const std::string& s, double& value) {
    if (s.empty()) return false;
    bool digit = false;
    for (char c : s) {
        if (std::isdigit(static_cast<unsigned char>(c))) {
            digit = true;
        } else if (!std::strchr("+-.eE", c)) {
            return false;
        }
    }
    if (!digit) return false;
    std::istringstream in(s);
    in.imbue(std::locale::classic());
    in >> value;
    return in && in.peek() == std::char_traits<char>::eof() && std::isfinite(value);
}

// The numbers of a complex attribute's strings, split on commas and blanks
std::vector<double> numbers_of(const Group& table, const Group& owner, const std::vector<std::string>& strings,
                               const std::string& what) {
    std::vector<double> out;
    for (const std::string& s : strings) {
        std::string item;
        for (std::size_t k = 0; k <= s.size(); ++k) {
            const char c = k < s.size() ? s[k] : ' ';
            if (c == ',' || std::isspace(static_cast<unsigned char>(c))) {
                if (!item.empty()) {
                    double v = 0;
                    if (!parse_number(item, v))
                        fail(place_of(table), title_of(table) + ": " + in_quotes(item) + " in " + what +
                                                  (&owner == &table ? "" : " of " + title_of(owner) + " of line " +
                                                                                   std::to_string(owner.line)) +
                                                  " is not a number");
                    out.push_back(v);
                }
                item.clear();
            } else {
                item += c;
            }
        }
    }
    return out;
}

const std::vector<std::string>* complex_of(const Group& g, const std::string& key) {
    const auto it = g.complex.find(key);
    return it == g.complex.end() ? nullptr : &it->second;
}

bool ends_with(const std::string& s, const std::string& tail) {
    return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

}  // namespace

double Table::at(std::size_t i1, std::size_t i2) const {
    const std::size_t n1 = std::max<std::size_t>(index_1.size(), 1);
    const std::size_t n2 = std::max<std::size_t>(index_2.size(), 1);
    if (i1 >= n1 || i2 >= n2 || i1 * n2 + i2 >= values.size())
        throw LibertyError("table (" + template_name + "): entry (" + std::to_string(i1) + ", " + std::to_string(i2) +
                           ") is out of its " + std::to_string(index_1.size()) + " by " +
                           std::to_string(index_2.size()) + " index with " + std::to_string(values.size()) +
                           " values");
    return values[i1 * n2 + i2];
}

void write_library(std::ostream& out, const Library& library) {
    const std::string text = Writer(library).write();
    out << text;
    if (!out) throw LibertyError("library " + library.name + ": cannot write to the stream");
}

void write_library(const std::string& path, const Library& library) {
    std::string text;
    try {
        text = Writer(library).write();
    } catch (const LibertyError& e) {
        throw LibertyError(path + ": " + e.what());
    }
    const std::filesystem::path parent = std::filesystem::path(path).parent_path();
    std::error_code ec;
    if (!parent.empty()) std::filesystem::create_directories(parent, ec);
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) throw LibertyError(path + ": cannot write: " + std::strerror(errno));
    file << text;
    file.close();
    if (!file) throw LibertyError(path + ": cannot write: " + std::strerror(errno));
}

const Group* Group::find(const std::string& kind_wanted, const std::string& name) const {
    for (const Group& g : groups) {
        if (g.kind != kind_wanted) continue;
        if (name.empty() || (!g.names.empty() && g.names.front() == name)) return &g;
    }
    return nullptr;
}

std::vector<const Group*> Group::all(const std::string& kind_wanted) const {
    std::vector<const Group*> out;
    for (const Group& g : groups)
        if (g.kind == kind_wanted) out.push_back(&g);
    return out;
}

const std::string& Group::attribute(const std::string& key) const {
    const auto it = attributes.find(key);
    if (it == attributes.end()) fail(place_of(*this), title_of(*this) + " has no attribute " + key);
    return it->second;
}

Group read_file(const std::string& path) {
    std::error_code ec;
    const auto status = std::filesystem::status(path, ec);
    if (!std::filesystem::exists(status)) throw LibertyError(path + ": cannot open: no such file");
    if (std::filesystem::is_directory(status)) throw LibertyError(path + ": cannot open: is a directory");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw LibertyError(path + ": cannot open: " + std::strerror(errno));
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw LibertyError(path + ": cannot read: " + std::strerror(errno));
    return read_text(text.str(), path);
}

Group read_text(const std::string& text, const std::string& name) { return Reader(text, name).read(); }

Table table_of(const Group& library, const Group& table) {
    if (table.names.empty()) fail(place_of(table), table.kind + " names no template");
    Table t;
    t.template_name = table.names.front();
    if (complex_of(table, "index_3")) fail(place_of(table), title_of(table) + " has an index_3, which is not read");

    const Group* tpl = nullptr;
    if (t.template_name != "scalar") {
        for (const Group& g : library.groups) {
            if (ends_with(g.kind, "_template") && !g.names.empty() && g.names.front() == t.template_name) {
                tpl = &g;
                break;
            }
        }
        if (!tpl)
            fail(place_of(table), title_of(table) + ": template " + in_quotes(t.template_name) + " is not in " +
                                      title_of(library));
    }

    for (int axis = 1; axis <= 2; ++axis) {
        const std::string key = "index_" + std::to_string(axis);
        std::vector<double>& index = axis == 1 ? t.index_1 : t.index_2;
        if (const auto* own = complex_of(table, key)) {
            index = numbers_of(table, table, *own, key);
        } else if (tpl) {
            if (const auto* given = complex_of(*tpl, key)) index = numbers_of(table, *tpl, *given, key);
        }
    }
    if (t.template_name == "scalar" && (!t.index_1.empty() || !t.index_2.empty()))
        fail(place_of(table), title_of(table) + ": a scalar table has an index");
    if (t.index_1.empty() && !t.index_2.empty())
        fail(place_of(table), title_of(table) + " has an index_2 but no index_1");

    const auto* values = complex_of(table, "values");
    if (!values) fail(place_of(table), title_of(table) + " has no values");
    t.values = numbers_of(table, table, *values, "values");
    const std::size_t n1 = std::max<std::size_t>(t.index_1.size(), 1);
    const std::size_t n2 = std::max<std::size_t>(t.index_2.size(), 1);
    if (t.values.size() != n1 * n2)
        fail(place_of(table), title_of(table) + " has " + std::to_string(t.values.size()) +
                                  " values where its index sizes " + std::to_string(t.index_1.size()) + " by " +
                                  std::to_string(t.index_2.size()) + " need " + std::to_string(n1 * n2));
    return t;
}

}  // namespace ed::liberty
