// Process kit reader
#include "kit/kit.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

namespace ed {

namespace {

const char* const kKnownKit = "ihp-sg13g2";

// "PATH:LINE: what"
[[noreturn]] void fail(const std::string& path, int line, const std::string& what) {
    throw KitError(path + ":" + std::to_string(line) + ": " + what);
}

std::string quoted(const std::string& s) { return "\"" + s + "\""; }

std::string trim(const std::string& s) {
    std::size_t b = 0;
    std::size_t e = s.size();
    while (b < e && std::isspace(static_cast<unsigned char>(s[b]))) ++b;
    while (e > b && std::isspace(static_cast<unsigned char>(s[e - 1]))) --e;
    return s.substr(b, e - b);
}

std::string upper(std::string s) {
    for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return s;
}

// Fails naming the path when the file is missing or cannot be read
void check_readable(const std::string& path) {
    std::error_code ec;
    const auto status = std::filesystem::status(path, ec);
    if (!std::filesystem::exists(status)) throw KitError(path + ": cannot open: no such file");
    if (std::filesystem::is_directory(status)) throw KitError(path + ": cannot open: is a directory");
}

std::ifstream open_file(const std::string& path) {
    check_readable(path);
    std::ifstream in(path, std::ios::binary);
    if (!in) throw KitError(path + ": cannot open: " + std::strerror(errno));
    return in;
}

std::string read_all(const std::string& path) {
    std::ifstream in = open_file(path);
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw KitError(path + ": cannot read: " + std::strerror(errno));
    return text.str();
}

// A plain decimal number ("0.18", "-1", "3.49E-05"); no hex, inf or nan
std::optional<double> parse_number(const std::string& s) {
    if (s.empty()) return std::nullopt;
    bool digit = false;
    for (char c : s) {
        if (std::isdigit(static_cast<unsigned char>(c))) {
            digit = true;
        } else if (!std::strchr("+-.eE", c)) {
            return std::nullopt;
        }
    }
    if (!digit) return std::nullopt;
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(s.c_str(), &end);
    if (end != s.c_str() + s.size() || errno == ERANGE || !std::isfinite(value)) return std::nullopt;
    return value;
}

// ---------------------------------------------------------------------------------------------
// Layer map: KLayout layer properties (.lyp)
// ---------------------------------------------------------------------------------------------

std::string decode_entities(const std::string& s) {
    std::string out;
    out.reserve(s.size());
    for (std::size_t i = 0; i < s.size(); ++i) {
        if (s[i] != '&') {
            out += s[i];
            continue;
        }
        const std::size_t semi = s.find(';', i);
        if (semi == std::string::npos || semi - i > 10) {
            out += s[i];
            continue;
        }
        const std::string ent = s.substr(i + 1, semi - i - 1);
        std::string rep;
        if (ent == "lt") rep = "<";
        else if (ent == "gt") rep = ">";
        else if (ent == "amp") rep = "&";
        else if (ent == "quot") rep = "\"";
        else if (ent == "apos") rep = "'";
        else if (ent.size() > 1 && ent[0] == '#') {
            const bool hex = ent[1] == 'x' || ent[1] == 'X';
            const std::string digits = ent.substr(hex ? 2 : 1);
            char* end = nullptr;
            const long code = std::strtol(digits.c_str(), &end, hex ? 16 : 10);
            if (!digits.empty() && *end == '\0' && code > 0 && code < 128) rep = std::string(1, static_cast<char>(code));
        }
        if (rep.empty()) {
            out += s[i];
            continue;
        }
        out += rep;
        i = semi;
    }
    return out;
}

// "8/2", "8/2@1": layer and datatype; nullopt when the text is anything else
std::optional<LayerKey> parse_source(const std::string& text) {
    const std::string s = trim(text);
    std::size_t i = 0;
    auto number = [&](int& value) {
        const std::size_t start = i;
        long v = 0;
        while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) {
            v = v * 10 + (s[i] - '0');
            if (v > 65535) return false;
            ++i;
        }
        value = static_cast<int>(v);
        return i > start;
    };
    LayerKey key;
    if (!number(key.layer)) return std::nullopt;
    if (i >= s.size() || s[i] != '/') return std::nullopt;
    ++i;
    if (!number(key.datatype)) return std::nullopt;
    if (i == s.size()) return key;
    if (s[i] != '@') return std::nullopt;
    ++i;
    const std::size_t start = i;
    while (i < s.size() && (std::isdigit(static_cast<unsigned char>(s[i])) || s[i] == '*')) ++i;
    if (i == start || i != s.size()) return std::nullopt;
    return key;
}

// A KLayout wildcard source ("*/*@*", "8/*"): names no single layer
bool is_wildcard_source(const std::string& text) { return text.find('*') != std::string::npos && text.find('/') != std::string::npos; }

// One <properties> (or nested <group-members>) entry of the layer properties
struct LypEntry {
    int line = 0;
    std::string name;
    int name_line = 0;
    bool has_name = false;
    std::string source;
    int source_line = 0;
    bool has_source = false;
};

bool is_entry_tag(const std::string& tag) { return tag == "properties" || tag == "group-members"; }

std::map<std::pair<std::string, std::string>, LayerKey> read_layer_map(const std::string& path) {
    const std::string text = read_all(path);
    std::map<std::pair<std::string, std::string>, LayerKey> layers;
    std::map<std::pair<std::string, std::string>, int> defined_on;

    struct Open {
        std::string tag;
        int line;
    };
    std::vector<Open> stack;
    std::vector<LypEntry> entries;  // the open entries, innermost last
    std::string content;             // text of the innermost element since it opened
    int line = 1;
    std::size_t pos = 0;

    // Advances to just past `end`, counting lines; fails naming the line where the construct began
    auto skip_past = [&](const char* end, const char* what) {
        const int start_line = line;
        const std::size_t found = text.find(end, pos);
        if (found == std::string::npos) fail(path, start_line, std::string("unterminated ") + what);
        const std::size_t stop = found + std::strlen(end);
        for (std::size_t k = pos; k < stop; ++k)
            if (text[k] == '\n') ++line;
        const std::size_t from = pos;
        pos = stop;
        return text.substr(from, found - from);
    };

    auto finish_entry = [&](const LypEntry& e) {
        if (!e.has_source || trim(e.source).empty()) return;  // a group or a display-only entry
        if (is_wildcard_source(e.source)) return;              // a group's wildcard source
        const std::optional<LayerKey> key = parse_source(e.source);
        if (!key)
            fail(path, e.source_line, "layer source " + quoted(trim(e.source)) + " is not LAYER/DATATYPE (like 8/0)");
        if (!e.has_name) return;  // shown by its numbers only: nothing to map
        const std::string name = trim(e.name);
        const std::size_t dot = name.find('.');
        if (dot == std::string::npos || dot == 0 || dot + 1 == name.size())
            fail(path, e.name_line, "layer name " + quoted(name) + " is not LAYER.PURPOSE (like Metal1.drawing)");
        const std::pair<std::string, std::string> pair{name.substr(0, dot), name.substr(dot + 1)};
        const auto seen = layers.find(pair);
        if (seen != layers.end() && !(seen->second == *key))
            fail(path, e.source_line,
                 "layer " + name + " given again with another source (first on line " +
                     std::to_string(defined_on[pair]) + ")");
        layers[pair] = *key;
        defined_on.emplace(pair, e.source_line);
    };

    while (pos < text.size()) {
        const char c = text[pos];
        if (c != '<') {
            if (c == '\n') ++line;
            content += c;
            ++pos;
            continue;
        }
        if (text.compare(pos, 4, "<!--") == 0) {
            pos += 4;
            skip_past("-->", "comment");
        } else if (text.compare(pos, 9, "<![CDATA[") == 0) {
            pos += 9;
            content += skip_past("]]>", "CDATA section");
        } else if (text.compare(pos, 2, "<?") == 0) {
            pos += 2;
            skip_past("?>", "processing instruction");
        } else if (text.compare(pos, 2, "<!") == 0) {
            pos += 2;
            skip_past(">", "declaration");
        } else {
            const int tag_line = line;
            ++pos;
            std::string inside = skip_past(">", "tag");
            const bool closing = !inside.empty() && inside[0] == '/';
            const bool empty_element = !closing && !inside.empty() && inside.back() == '/';
            if (closing) inside.erase(0, 1);
            if (empty_element) inside.pop_back();
            std::size_t name_end = 0;
            while (name_end < inside.size() && !std::isspace(static_cast<unsigned char>(inside[name_end]))) ++name_end;
            const std::string tag = inside.substr(0, name_end);
            if (tag.empty()) fail(path, tag_line, "garbled tag <" + inside + ">");

            if (closing) {
                if (stack.empty()) fail(path, tag_line, "</" + tag + "> closes no open element");
                if (stack.back().tag != tag)
                    fail(path, tag_line,
                         "</" + tag + "> found where <" + stack.back().tag + "> of line " +
                             std::to_string(stack.back().line) + " should close");
                const bool in_entry = stack.size() >= 2 && is_entry_tag(stack[stack.size() - 2].tag) && !entries.empty();
                if (in_entry && tag == "name") {
                    entries.back().name = decode_entities(content);
                    entries.back().name_line = stack.back().line;
                    entries.back().has_name = true;
                } else if (in_entry && tag == "source") {
                    entries.back().source = decode_entities(content);
                    entries.back().source_line = stack.back().line;
                    entries.back().has_source = true;
                }
                if (is_entry_tag(tag)) {
                    const LypEntry done = entries.back();
                    entries.pop_back();
                    finish_entry(done);
                }
                stack.pop_back();
            } else if (!empty_element) {
                stack.push_back({tag, tag_line});
                if (is_entry_tag(tag)) {
                    entries.emplace_back();
                    entries.back().line = tag_line;
                }
            }
            content.clear();
        }
    }
    if (!stack.empty())
        fail(path, line, "end of file with <" + stack.back().tag + "> of line " + std::to_string(stack.back().line) + " still open");
    return layers;
}

// ---------------------------------------------------------------------------------------------
// Rule table (.json)
// ---------------------------------------------------------------------------------------------

// Line of the first occurrence of "key" in a JSON text, 1 when not found
int json_key_line(const std::string& text, const std::string& key) {
    const std::size_t at = text.find("\"" + key + "\"");
    if (at == std::string::npos) return 1;
    int line = 1;
    for (std::size_t k = 0; k < at; ++k)
        if (text[k] == '\n') ++line;
    return line;
}

struct RuleTable {
    std::map<std::string, double> rules;
    int grid_line = 1;
};

RuleTable read_rule_table(const std::string& path) {
    const std::string text = read_all(path);
    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(text);
    } catch (const nlohmann::json::parse_error& e) {
        // The exception's own "at line L, column C"; else reckoned from e.byte, the count of
        // characters read with the faulty one
        std::string detail = e.what();
        long line = 0;
        long column = 0;
        const std::size_t at_line = detail.find("at line ");
        const bool told = at_line != std::string::npos &&
                          std::sscanf(detail.c_str() + at_line, "at line %ld, column %ld", &line, &column) == 2;
        if (!told) {
            line = 1;
            std::size_t line_start = 0;
            const std::size_t at = std::min<std::size_t>(e.byte > 0 ? e.byte - 1 : 0, text.size());
            for (std::size_t k = 0; k < at; ++k) {
                if (text[k] == '\n') {
                    ++line;
                    line_start = k + 1;
                }
            }
            column = static_cast<long>(at - line_start + 1);
        }
        const std::size_t col_at = detail.find("column ");
        const std::size_t colon = col_at == std::string::npos ? std::string::npos : detail.find(": ", col_at);
        if (colon != std::string::npos) detail = detail.substr(colon + 2);
        fail(path, static_cast<int>(line), "column " + std::to_string(column) + ": JSON parse error: " + detail);
    }
    if (!doc.is_object() || !doc.contains("drc_rules") || !doc["drc_rules"].is_object())
        fail(path, 1, "no \"drc_rules\" object");
    RuleTable table;
    for (const auto& [key, value] : doc["drc_rules"].items()) {
        if (value.is_number()) table.rules[key] = value.get<double>();  // strings such as "No value" are left out
    }
    table.grid_line = json_key_line(text, "grid");
    return table;
}

// ---------------------------------------------------------------------------------------------
// LEF: the technology LEF's routing layers and grid, the sites of both LEFs
// ---------------------------------------------------------------------------------------------

struct Token {
    std::string text;
    int line = 0;
    bool quoted = false;
};

// Reads a LEF file a line at a time and splits it into tokens: ';' stands alone, '#' starts a
// comment, a quoted string (which may span lines) is one token
class LefTokens {
public:
    explicit LefTokens(const std::string& path) : path_(path), in_(open_file(path)) {}

    const std::string& path() const { return path_; }
    int line() const { return line_; }

    bool next(Token& t) {
        if (!fill()) return false;
        t = std::move(pending_.front());
        pending_.pop_front();
        return true;
    }
    const Token* peek() { return fill() ? &pending_.front() : nullptr; }

private:
    bool fill() {
        std::string text;
        while (pending_.empty()) {
            if (!std::getline(in_, text)) {
                if (in_string_) fail(path_, string_.line, "unterminated quoted string");
                return false;
            }
            ++line_;
            split(text);
        }
        return true;
    }

    void split(const std::string& s) {
        std::size_t i = 0;
        while (i < s.size()) {
            if (in_string_) {
                const std::size_t close = s.find('"', i);
                if (close == std::string::npos) {
                    string_.text += s.substr(i) + "\n";
                    return;
                }
                string_.text += s.substr(i, close - i);
                pending_.push_back(std::move(string_));
                string_ = Token{};
                in_string_ = false;
                i = close + 1;
                continue;
            }
            const char c = s[i];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++i;
            } else if (c == '#') {
                return;
            } else if (c == ';') {
                pending_.push_back({";", line_, false});
                ++i;
            } else if (c == '"') {
                in_string_ = true;
                string_ = Token{"", line_, true};
                ++i;
            } else {
                const std::size_t start = i;
                while (i < s.size() && !std::isspace(static_cast<unsigned char>(s[i])) && s[i] != ';') ++i;
                pending_.push_back({s.substr(start, i - start), line_, false});
            }
        }
    }

    std::string path_;
    std::ifstream in_;
    int line_ = 0;
    std::deque<Token> pending_;
    bool in_string_ = false;
    Token string_;
};

struct LefData {
    std::map<std::string, RoutingLayer> routing;
    std::map<std::string, Site> sites;
    std::optional<double> grid_um;
    int grid_line = 0;
};

class LefReader {
public:
    LefReader(const std::string& path, LefData& data) : tokens_(path), data_(data) {}

    // Reads the whole file, or up to its first MACRO
    void read(bool stop_at_macro) {
        Token t;
        while (tokens_.next(t)) {
            const std::string key = upper(t.text);
            if (key == ";") continue;
            if (key == "END") {
                const Token* after = tokens_.peek();
                if (after && upper(after->text) == "LIBRARY") return;
                fail(path(), t.line, "END without a block to close");
            }
            if (key == "MACRO" && stop_at_macro) return;
            if (key == "MANUFACTURINGGRID") {
                const std::vector<Token> st = statement(t);
                need(st, 2, "MANUFACTURINGGRID needs a value");
                data_.grid_um = number(st[1], "MANUFACTURINGGRID");
                data_.grid_line = t.line;
            } else if (key == "LAYER") {
                const Token name = block_name(t);
                if (!name.text.empty()) layer_block(t, name);
            } else if (key == "SITE") {
                const Token name = block_name(t);
                if (!name.text.empty()) site_block(t, name);
            } else if (key == "UNITS" || key == "PROPERTYDEFINITIONS" || key == "SPACING" || key == "NOISETABLE" ||
                       key == "CORRECTIONTABLE" || key == "IRDROP" || key == "DIELECTRIC") {
                skip_to_end(t, t.text);
            } else if (key == "BEGINEXT") {
                skip_to_end(t, "");
            } else if (key == "VIA" || key == "VIARULE" || key == "NONDEFAULTRULE" || key == "MACRO" ||
                       key == "ARRAY") {
                const Token name = block_name(t);
                if (!name.text.empty()) skip_to_end(t, name.text);
            } else {
                statement(t);  // VERSION, BUSBITCHARS, CLEARANCEMEASURE and the like
            }
        }
    }

private:
    const std::string& path() const { return tokens_.path(); }

    // The name after a block keyword; empty when the keyword was a one-line statement ("LAYER Metal1 ;")
    Token block_name(const Token& keyword) {
        Token name;
        if (!tokens_.next(name) || name.text == ";")
            fail(path(), keyword.line, keyword.text + " without a name");
        const Token* after = tokens_.peek();
        if (after && after->text == ";") {
            Token semi;
            tokens_.next(semi);
            return Token{};
        }
        return name;
    }

    // The tokens of a statement from `first` up to its ';' (left out)
    std::vector<Token> statement(const Token& first) {
        std::vector<Token> st{first};
        Token t;
        while (tokens_.next(t)) {
            if (t.text == ";" && !t.quoted) return st;
            st.push_back(std::move(t));
        }
        fail(path(), first.line, "statement " + first.text + " ends without ';'");
    }

    // Skips to "END name" (to ENDEXT when name is empty)
    void skip_to_end(const Token& start, const std::string& name) {
        Token t;
        while (tokens_.next(t)) {
            if (t.quoted) continue;
            if (name.empty()) {
                if (upper(t.text) == "ENDEXT") return;
                continue;
            }
            if (upper(t.text) != "END") continue;
            const Token* after = tokens_.peek();
            if (after && !after->quoted && after->text == name) {
                tokens_.next(t);
                return;
            }
        }
        fail(path(), start.line, start.text + " " + name + " has no END " + name);
    }

    void need(const std::vector<Token>& st, std::size_t count, const std::string& what) {
        if (st.size() < count) fail(path(), st.front().line, what);
    }

    double number(const Token& t, const std::string& what) {
        const std::optional<double> v = parse_number(t.text);
        if (!v) fail(path(), t.line, what + ": " + quoted(t.text) + " is not a number");
        return *v;
    }

    void layer_block(const Token& keyword, const Token& name) {
        std::string type;
        std::optional<bool> horizontal;
        std::vector<double> pitch, offset;
        std::optional<double> width, area, spacing;
        Token t;
        while (true) {
            if (!tokens_.next(t)) fail(path(), keyword.line, "LAYER " + name.text + " has no END " + name.text);
            if (t.text == ";") continue;
            const std::string key = upper(t.text);
            if (key == "END") {
                const Token* after = tokens_.peek();
                if (after && after->text == name.text) {
                    tokens_.next(t);
                    break;
                }
            }
            const std::vector<Token> st = statement(t);
            const std::string what = name.text + " " + st[0].text;
            if (key == "TYPE") {
                need(st, 2, what + " needs a value");
                type = upper(st[1].text);
            } else if (key == "DIRECTION") {
                need(st, 2, what + " needs a value");
                const std::string dir = upper(st[1].text);
                if (dir == "HORIZONTAL") horizontal = true;
                else if (dir == "VERTICAL") horizontal = false;
                else fail(path(), st[1].line, what + ": unsupported direction " + quoted(st[1].text));
            } else if (key == "PITCH" || key == "OFFSET") {
                need(st, 2, what + " needs a value");
                std::vector<double>& values = key == "PITCH" ? pitch : offset;
                values.clear();
                for (std::size_t k = 1; k < st.size() && k <= 2; ++k) values.push_back(number(st[k], what));
            } else if (key == "WIDTH") {
                need(st, 2, what + " needs a value");
                width = number(st[1], what);
            } else if (key == "AREA") {
                need(st, 2, what + " needs a value");
                area = number(st[1], what);
            } else if (key == "SPACING") {
                need(st, 2, what + " needs a value");
                const double s = number(st[1], what);
                if (!spacing) spacing = s;
            } else if (key == "SPACINGTABLE") {
                const std::optional<double> s = first_table_spacing(st, what);
                if (!spacing && s) spacing = s;
            }
        }
        if (type != "ROUTING") return;
        RoutingLayer layer;
        layer.name = name.text;
        layer.horizontal = horizontal.value_or(true);
        if (pitch.empty()) fail(path(), keyword.line, "routing layer " + name.text + " has no PITCH");
        if (!width) fail(path(), keyword.line, "routing layer " + name.text + " has no WIDTH");
        // PITCH x y, OFFSET x y: a horizontal layer's tracks step in y, a vertical one's in x
        auto pick = [&](const std::vector<double>& v) { return v.size() == 2 && layer.horizontal ? v[1] : v[0]; };
        layer.pitch = to_nm(pick(pitch));
        layer.offset = offset.empty() ? 0 : to_nm(pick(offset));
        layer.width = to_nm(*width);
        layer.spacing = spacing ? to_nm(*spacing) : 0;
        layer.min_area_um2 = area.value_or(0.0);
        data_.routing[layer.name] = layer;
    }

    // SPACINGTABLE PARALLELRUNLENGTH l... WIDTH w s... : the first s of the first WIDTH row;
    // SPACINGTABLE TWOWIDTHS WIDTH w [PRL p] s... likewise; other tables (INFLUENCE) give none.
    // Every value of the table must be a number.
    std::optional<double> first_table_spacing(const std::vector<Token>& st, const std::string& what) {
        need(st, 2, what + " is empty");
        const std::string kind = upper(st[1].text);
        if (kind != "PARALLELRUNLENGTH" && kind != "TWOWIDTHS") return std::nullopt;
        std::optional<double> first;
        int row = 0;          // WIDTH rows seen
        int in_row = 0;       // values seen in the current row, its width included
        bool after_prl = false;
        for (std::size_t k = 2; k < st.size(); ++k) {
            const std::string word = upper(st[k].text);
            if (word == "WIDTH") {
                ++row;
                in_row = 0;
                continue;
            }
            if (word == "PRL" && kind == "TWOWIDTHS" && row > 0 && in_row == 1) {
                after_prl = true;
                continue;
            }
            const double v = number(st[k], what + " " + (row == 0 ? kind : std::string("WIDTH")));
            if (after_prl) {
                after_prl = false;
                continue;
            }
            ++in_row;
            if (row == 1 && in_row == 2 && !first) first = v;
        }
        if (row == 0) fail(path(), st[0].line, what + " has no WIDTH row");
        if (!first) fail(path(), st[0].line, what + ": its first WIDTH row has no spacing");
        return first;
    }

    void site_block(const Token& keyword, const Token& name) {
        std::optional<std::pair<double, double>> size;
        Token t;
        while (true) {
            if (!tokens_.next(t)) fail(path(), keyword.line, "SITE " + name.text + " has no END " + name.text);
            if (t.text == ";") continue;
            const std::string key = upper(t.text);
            if (key == "END") {
                const Token* after = tokens_.peek();
                if (after && after->text == name.text) {
                    tokens_.next(t);
                    break;
                }
            }
            const std::vector<Token> st = statement(t);
            if (key == "SIZE") {
                const std::string what = "SITE " + name.text + " SIZE";
                if (st.size() != 4 || upper(st[2].text) != "BY") fail(path(), t.line, what + " is not SIZE W BY H");
                size = std::make_pair(number(st[1], what), number(st[3], what));
            }
        }
        if (!size) fail(path(), keyword.line, "SITE " + name.text + " has no SIZE");
        data_.sites[name.text] = Site{name.text, to_nm(size->first), to_nm(size->second)};
    }

    LefTokens tokens_;
    LefData& data_;
};

// Nanometres of a grid given in microns; fails unless it is a positive whole number of nanometres
Coord grid_nm(double um, const std::string& path, int line) {
    const double nm = um * kNanometresPerMicron;
    const Coord rounded = to_nm(um);
    if (!(nm > 0) || rounded <= 0 || std::fabs(nm - static_cast<double>(rounded)) > 1e-6) {
        std::ostringstream msg;
        msg << "grid " << um << " um is not a positive whole number of nanometres";
        fail(path, line, msg.str());
    }
    return rounded;
}

}  // namespace

std::string default_pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? std::string(root) : std::string("/opt/pdk");
}

KitPaths Kit::paths(const std::string& pdk_root, const std::string& kit_name) {
    if (kit_name != kKnownKit)
        throw KitError("unknown kit " + quoted(kit_name) + " (the known kit is " + kKnownKit + ")");
    std::string root = pdk_root.empty() ? default_pdk_root() : pdk_root;
    while (root.size() > 1 && root.back() == '/') root.pop_back();
    const std::string kit = root + "/" + kit_name;
    KitPaths p;
    p.layer_map = kit + "/libs.tech/klayout/tech/sg13g2.lyp";
    p.rule_table = kit + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
    p.tech_lef = kit + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
    p.cell_lef = kit + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
    return p;
}

Kit Kit::load(const KitPaths& paths) {
    Kit kit;
    kit.paths_ = paths;
    kit.layers_ = read_layer_map(paths.layer_map);
    if (kit.layers_.empty()) throw KitError(paths.layer_map + ": no layer with a source in the file");
    RuleTable table = read_rule_table(paths.rule_table);
    kit.rules_ = std::move(table.rules);

    LefData lef;
    LefReader(paths.tech_lef, lef).read(false);
    LefData cells;
    LefReader(paths.cell_lef, cells).read(true);
    if (lef.routing.empty()) throw KitError(paths.tech_lef + ": no LAYER of TYPE ROUTING in the file");
    kit.routing_ = std::move(lef.routing);
    kit.sites_ = std::move(lef.sites);
    for (auto& [name, site] : cells.sites) kit.sites_[name] = site;

    const auto grid = kit.rules_.find("grid");
    if (grid != kit.rules_.end()) {
        kit.grid_ = grid_nm(grid->second, paths.rule_table, table.grid_line);
    } else if (lef.grid_um) {
        kit.grid_ = grid_nm(*lef.grid_um, paths.tech_lef, lef.grid_line);
    }
    return kit;
}

LayerKey Kit::layer(const std::string& name, const std::string& purpose) const {
    const auto it = layers_.find({name, purpose});
    if (it == layers_.end())
        throw KitError("unknown layer " + name + "." + purpose + " (not in " + paths_.layer_map + ")");
    return it->second;
}

double Kit::rule(const std::string& key) const {
    const auto it = rules_.find(key);
    if (it == rules_.end())
        throw KitError("unknown rule " + quoted(key) + " (no number for it in " + paths_.rule_table + ")");
    return it->second;
}

Coord Kit::rule_nm(const std::string& key) const { return to_nm(rule(key)); }

const RoutingLayer& Kit::routing(const std::string& name) const {
    const auto it = routing_.find(name);
    if (it == routing_.end())
        throw KitError("unknown routing layer " + quoted(name) + " (not in " + paths_.tech_lef + ")");
    return it->second;
}

const Site& Kit::site(const std::string& name) const {
    const auto it = sites_.find(name);
    if (it == sites_.end())
        throw KitError("unknown site " + quoted(name) + " (not in " + paths_.tech_lef + " nor " + paths_.cell_lef + ")");
    return it->second;
}

}  // namespace ed
