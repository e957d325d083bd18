// Datasheet writer
#include "views/datasheet.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <locale>
#include <set>
#include <optional>
#include <sstream>

#include <toml++/toml.hpp>

namespace ed::views {

namespace {

[[noreturn]] void fail(const std::string& place, const std::string& reason) { throw ViewError(place + ": " + reason); }

std::string name_of(const liberty::Group& group) { return group.names.empty() ? std::string() : group.names.front(); }

std::string title_of(const liberty::Group& group) { return group.kind + " (" + name_of(group) + ")"; }

std::string attribute_or_empty(const liberty::Group& group, const std::string& key) {
    const auto found = group.attributes.find(key);
    return found == group.attributes.end() ? std::string() : found->second;
}

std::string trim(const std::string& text) {
    const std::size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return {};
    return text.substr(begin, text.find_last_not_of(" \t\r\n") + 1 - begin);
}

std::vector<std::string> words_of(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

std::string file_text(const std::string& path) {
    std::error_code error;
    const auto status = std::filesystem::status(path, error);
    if (!std::filesystem::exists(status)) fail(path, "cannot open: no such file");
    if (std::filesystem::is_directory(status)) fail(path, "cannot open: is a directory");
    std::ifstream in(path, std::ios::binary);
    if (!in) fail(path, std::string("cannot open: ") + std::strerror(errno));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// A plain decimal number ("2.93", "-1", "3.5e-2"); no hex, inf or nan
bool parse_number(const std::string& text, double& value) {
    if (text.empty() || text.find_first_of("0123456789") == std::string::npos) return false;
    if (text.find_first_not_of("0123456789+-.eE") != std::string::npos) return false;
    std::istringstream in(text);
    in.imbue(std::locale::classic());
    in >> value;
    return in && in.peek() == std::char_traits<char>::eof() && std::isfinite(value);
}

double number_attribute(const liberty::Group& group, const std::string& key) {
    double value = 0;
    if (!parse_number(group.attribute(key), value))
        fail(place_of(group), title_of(group) + ": " + key + " " + group.attribute(key) + " is not a number");
    return value;
}

int line_of(const toml::node& node) { return static_cast<int>(node.source().begin.line); }

// ---------------------------------------------------------------------------------------------
// reStructuredText
// ---------------------------------------------------------------------------------------------

// Text with the inline marks of reStructuredText escaped
std::string escaped(const std::string& text) {
    std::string out;
    for (std::size_t k = 0; k < text.size(); ++k) {
        const char c = text[k];
        const bool word_end = k + 1 == text.size() || !std::isalnum(static_cast<unsigned char>(text[k + 1]));
        if (std::strchr("\\*`|", c) || (c == '_' && word_end)) out += '\\';
        out += c;
    }
    return out;
}

// Pieces of text filled into lines of at most `width`, the first after `first` and the rest after `indent`
std::string wrapped(const std::vector<std::string>& pieces, const std::string& first = "", const std::string& indent = "",
                    std::size_t width = 100) {
    std::string out = first;
    std::size_t column = first.size();
    bool line_empty = true;
    for (const std::string& word : pieces) {
        if (!line_empty && column + 1 + word.size() > width) {
            out += "\n" + indent;
            column = indent.size();
            line_empty = true;
        }
        if (!line_empty) {
            out += ' ';
            ++column;
        }
        out += word;
        column += word.size();
        line_empty = false;
    }
    return out + "\n";
}

std::string wrapped(const std::string& text, const std::string& first = "", const std::string& indent = "") {
    return wrapped(words_of(text), first, indent);
}

std::string heading(const std::string& title, char underline) {
    return title + "\n" + std::string(title.size(), underline) + "\n";
}

// A simple table; no cell of the first column may be empty
std::string simple_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows) {
    std::vector<std::size_t> widths(header.size(), 1);
    for (std::size_t c = 0; c < header.size(); ++c) widths[c] = std::max(widths[c], header[c].size());
    for (const auto& row : rows)
        for (std::size_t c = 0; c < row.size(); ++c) widths[c] = std::max(widths[c], row[c].size());

    const auto line = [&](const std::vector<std::string>& cells) {
        std::string text;
        for (std::size_t c = 0; c < widths.size(); ++c) {
            const std::string cell = c < cells.size() ? cells[c] : std::string();
            text += (c ? "  " : "") + cell + std::string(widths[c] - cell.size(), ' ');
        }
        return text.substr(0, text.find_last_not_of(' ') + 1) + "\n";
    };
    std::vector<std::string> border;
    for (std::size_t width : widths) border.push_back(std::string(width, '='));

    std::string out = line(border) + line(header) + line(border);
    for (const auto& row : rows) out += line(row);
    return out + line(border);
}

// ---------------------------------------------------------------------------------------------
// Measurements of the libraries
// ---------------------------------------------------------------------------------------------

// A row measured at one corner: its key, the cells that name it, and its numbers
struct Measured {
    std::string key;
    std::vector<std::string> label;
    std::vector<double> numbers;
};

void add_row(std::vector<Measured>& rows, Measured row, const liberty::Group& where) {
    for (const Measured& other : rows)
        if (other.key == row.key) fail(place_of(where), "a second table for " + row.key + ", where the datasheet takes one");
    rows.push_back(std::move(row));
}

// Delay and output slew of every arc, ps
std::vector<Measured> arcs_of(const liberty::Group& library, const liberty::Group& cell, const Nominal& nominal) {
    std::vector<Measured> rows;
    for (const liberty::Group* pin : cell.all("pin")) {
        for (const liberty::Group* timing : pin->all("timing")) {
            const std::string when = attribute_or_empty(*timing, "when");
            const std::string type = attribute_or_empty(*timing, "timing_type");
            for (const std::string& related : words_of(timing->attribute("related_pin"))) {
                for (const bool rising : {true, false}) {
                    const std::string delay_kind = rising ? "cell_rise" : "cell_fall";
                    const std::string slew_kind = rising ? "rise_transition" : "fall_transition";
                    for (const liberty::Group* delay : timing->all(delay_kind)) {
                        const liberty::Group* slew = timing->find(slew_kind);
                        if (!slew) fail(place_of(*timing), "timing from " + related + " to " + name_of(*pin) + " has " + delay_kind + " but no " + slew_kind);
                        const std::string arc = related + " to " + name_of(*pin) + (when.empty() ? "" : " when " + when);
                        add_row(rows,
                                {arc + " " + type + " " + (rising ? "rise" : "fall"), {arc, rising ? "rise" : "fall"},
                                 {at_nominal(library, *delay, nominal) * 1000, at_nominal(library, *slew, nominal) * 1000}},
                                *delay);
                    }
                }
            }
        }
    }
    return rows;
}

// Setup and hold times, ps, from the timing checks of the Verilog model
std::vector<Measured> constraints_of(const liberty::Group& library, const liberty::Group& cell, const Nominal& nominal) {
    std::vector<Measured> rows;
    for (const TimingCheck& check : timing_checks(library, cell, nominal)) {
        const std::string words = std::string(check.is_setup ? "setup before " : "hold after ") + check.clock +
                                  (check.clock_rising ? " rises" : " falls");
        const std::string edge = check.data_rising ? "rise" : "fall";
        add_row(rows, {check.data + " " + words + " " + edge, {check.data, words, edge}, {(check.is_setup ? check.setup : check.hold) * 1000}},
                cell);
    }
    return rows;
}

// Rows of every corner in one table, in the order of first appearance; a row that a corner lacks is an error
std::vector<std::vector<std::string>> merged(const std::vector<std::vector<Measured>>& corners_rows,
                                             const std::vector<CornerLibrary>& corners, const std::string& cell,
                                             const std::string& what) {
    std::vector<const Measured*> order;
    std::vector<std::size_t> owner;
    for (std::size_t k = 0; k < corners_rows.size(); ++k) {
        for (const Measured& row : corners_rows[k]) {
            const bool seen = std::any_of(order.begin(), order.end(), [&](const Measured* m) { return m->key == row.key; });
            if (!seen) {
                order.push_back(&row);
                owner.push_back(k);
            }
        }
    }

    std::vector<std::vector<std::string>> rows;
    for (std::size_t r = 0; r < order.size(); ++r) {
        std::vector<std::string> cells = order[r]->label;
        for (std::size_t k = 0; k < corners.size(); ++k) {
            const auto found = std::find_if(corners_rows[k].begin(), corners_rows[k].end(),
                                            [&](const Measured& m) { return m.key == order[r]->key; });
            if (found == corners_rows[k].end())
                fail(corners[k].path, "cell " + cell + " has no " + what + " " + order[r]->key + ", which " +
                                          corners[owner[r]].name + " has");
            for (double number : found->numbers) cells.push_back(three_digits(number));
        }
        rows.push_back(cells);
    }
    return rows;
}

// The delay and output slew of every arc at every corner, two columns a corner
std::string delays_table(const std::vector<std::vector<Measured>>& arcs, const std::vector<CornerLibrary>& corners, const std::string& cell) {
    std::vector<std::string> header{"Arc", "Edge"};
    for (const CornerLibrary& corner : corners) {
        header.push_back(corner.name + " delay (ps)");
        header.push_back(corner.name + " slew (ps)");
    }
    std::vector<std::vector<std::string>> rows = merged(arcs, corners, cell, "arc");
    for (auto& row : rows) row[0] = escaped(row[0]);
    return simple_table(header, rows);
}

// The rise_power plus fall_power of each output at the nominal point, summed over the outputs, fJ
double liberty_energy(const liberty::Group& library, const liberty::Group& cell, const CellModel& model, const Nominal& nominal) {
    double energy = 0;
    for (const auto& [name, direction] : model.pins) {
        if (direction != "output") continue;
        const liberty::Group& pin = find_pin(cell, name);
        for (const char* kind : {"rise_power", "fall_power"}) {
            const liberty::Group* table = nullptr;
            for (const liberty::Group* power : pin.all("internal_power")) {
                for (const liberty::Group* found : power->all(kind)) {
                    if (table) fail(place_of(*found), "a second " + std::string(kind) + " of pin " + name + ", where the datasheet takes one");
                    table = found;
                }
            }
            if (!table) fail(place_of(pin), title_of(pin) + " has no internal_power with " + kind);
            energy += at_nominal(library, *table, nominal) * 1000;
        }
    }
    return energy;
}

// ---------------------------------------------------------------------------------------------
// Sections that every datasheet shares
// ---------------------------------------------------------------------------------------------

// Title, the note of where the file comes from, the summary and the picture; `last` is the last input
std::string opening(const DatasheetInput& input, const CellWords& words, const std::string& last) {
    const CellModel& model = input.model;

    // Keep each path and the closing words whole on a line
    std::vector<std::string> note{"Generated", "by", "ed-views", "from", model.source + ","};
    for (const CornerLibrary& corner : input.corners) note.push_back(corner.path + ",");
    note.insert(note.end(), {input.lef_path, "and", last + "; do not edit."});
    std::ostringstream out;
    out << heading(model.name, '=') << "\n";
    out << wrapped(note, ".. ", "   ") << "\n";
    out << wrapped(escaped(words.summary)) << "\n";
    out << wrapped("The phases of the power clock, their four intervals and the stage that each phase feeds are in `the "
                   "power clock section of the cell template <../template.rst#power-clock>`_.")
        << "\n";
    out << ".. image:: " << model.name << ".svg\n\n";
    return out.str();
}

// The rows of the list of open items that concern the cell, each with its reason
std::string open_items_section(const DatasheetInput& input, const CellWords& words) {
    if (!input.open_items) fail(input.model.source, "the datasheet needs the list of open items");
    const OpenItems& list = *input.open_items;
    std::ostringstream out;
    out << heading("Open items", '-') << "\n";
    if (words.open_items.empty()) {
        out << wrapped("``" + list.path + "`` holds no row that concerns " + input.model.name + ".");
        return out.str();
    }
    out << wrapped("These rows of ``" + list.path + "``, the project's list of what is not met yet, concern " +
                   input.model.name + ". Each gives its figures against the specification's limit or says what is not "
                   "built yet.")
        << "\n";
    for (const auto& [key, place] : words.open_items) {
        const auto row = list.reasons.find(key);
        if (row == list.reasons.end()) fail(place, "open_items names " + key + ", which " + list.path + " does not hold");
        out << wrapped(escaped(row->second), "- ``" + key + "``: ", "  ");
    }
    return out.str();
}

// Constraints for the timer, as the file holds them; empty for a cell without
std::string constraints_section(const CellWords& words) {
    if (words.sdc_text.empty()) return {};
    std::ostringstream out;
    out << heading("Constraints", '-') << "\n";
    out << wrapped(escaped(words.sdc_about) + " The lines are those of ``" + words.sdc_path + "``.") << "\n::\n\n";
    std::istringstream lines(words.sdc_text);
    for (std::string line; std::getline(lines, line);) out << (trim(line).empty() ? "" : "   " + line) << "\n";
    out << "\n";
    return out.str();
}

std::string area_section(double width, double height) {
    return heading("Area", '-') + "\n" +
           wrapped("The cell is " + three_digits(width) + " um by " + three_digits(height) + " um, the SIZE of its LEF, "
                   "which makes " + three_digits(width * height) + " um2.") +
           "\n";
}

// ---------------------------------------------------------------------------------------------
// A switch's datasheet
// ---------------------------------------------------------------------------------------------

// The levels of the other pins while a pin's capacitance is measured, "EN low, PC_OUT low"
std::string held_words(const CellModel& model, const HeldCapacitance& held) {
    std::string text;
    for (const auto& [pin, direction] : model.pins) {
        const auto level = held.levels.find(pin);
        if (level == held.levels.end()) continue;
        text += (text.empty() ? "" : ", ") + pin + (level->second ? " high" : " low");
    }
    return text;
}

// Lines of the Verilog body without their common indent
std::vector<std::string> body_lines(const std::string& body) {
    std::vector<std::string> lines;
    std::size_t indent = std::string::npos;
    std::istringstream in(body);
    for (std::string line; std::getline(in, line);) {
        lines.push_back(line.substr(0, line.find_last_not_of(" \t\r") + 1));
        if (!lines.back().empty()) indent = std::min(indent, lines.back().find_first_not_of(' '));
    }
    while (!lines.empty() && lines.front().empty()) lines.erase(lines.begin());
    while (!lines.empty() && lines.back().empty()) lines.pop_back();
    for (std::string& line : lines) line = line.empty() ? line : line.substr(indent);
    return lines;
}

// The function of each output of a cell, "PC_OUT = PC_IN & EN"
std::vector<std::string> function_lines(const liberty::Group& cell) {
    std::vector<std::string> lines;
    for (const liberty::Group* pin : cell.all("pin")) {
        const std::string expression = attribute_or_empty(*pin, "function");
        if (!expression.empty()) lines.push_back(name_of(*pin) + " = " + expression);
    }
    if (lines.empty()) fail(place_of(cell), title_of(cell) + " has no function");
    return lines;
}

std::string switch_datasheet(const DatasheetInput& input, const CellWords& words, const std::vector<const liberty::Group*>& cells,
                             double width, double height) {
    const CellModel& model = input.model;
    const bool gate = !model.functions.empty();
    const SwitchBench& bench = input.bench;
    if (!gate && (bench.name.empty() || bench.deck.empty() || bench.config.empty()))
        fail(model.source, "the datasheet of a switch with no function needs the bench that stands in for its logic and arcs");
    if (gate && !input.figures) fail(model.source, "the datasheet of a switch that gates a clock needs a figures file with its switch_figures");
    std::ostringstream out;
    out << opening(input, words, gate ? input.figures->path : bench.config);

    // Pins, each with the levels at which the others were held
    out << heading("Pins", '-') << "\n";
    out << wrapped("The table gives the capacitance of each pin at each corner. ``ed-char`` measured it on the netlist of "
                   "``signoff extract`` as the charge that a ramp from 0 to vdd on the pin draws, divided by vdd, with the "
                   "other pins held as the row says. It takes out the current that a DC sweep of the pin draws at each "
                   "level, which a device that is on, such as a clamp, conducts.")
        << "\n";
    std::vector<std::string> header{"Pin", "Direction"};
    for (const CornerLibrary& corner : input.corners) header.push_back(corner.name + " (fF)");
    header.insert(header.end(), {"Others held", "What it does"});
    std::vector<std::vector<std::string>> rows;
    for (const HeldCapacitance& held : model.capacitance) {
        std::vector<std::string> row{escaped(held.pin)};
        for (const auto& [name, direction] : model.pins)
            if (name == held.pin) row.push_back(direction);
        for (const liberty::Group* cell : cells) {
            const liberty::Group& pin = find_pin(*cell, held.pin);
            if (!pin.attributes.count("capacitance")) fail(place_of(pin), title_of(pin) + " has no capacitance");
            row.push_back(three_digits(number_attribute(pin, "capacitance") * 1000));
        }
        row.push_back(escaped(held_words(model, held)));
        row.push_back(escaped(words.pins.at(held.pin)));
        rows.push_back(row);
    }
    out << simple_table(header, rows) << "\n";

    const std::vector<std::string> body = body_lines(model.verilog);
    if (body.empty()) fail(model.source, "[model] has no verilog, the behaviour of the module");
    if (gate) {
        // Function and Verilog body
        out << heading("Function", '-') << "\n";
        out << wrapped("Each line gives an output as a function of the inputs. The Verilog model has the same behaviour, "
                       "with the typical corner's delays in its specify block. Its body is this.")
            << "\n::\n\n";
        for (const std::string& line : function_lines(*cells.front())) out << "   " << line << "\n";
        out << "\n::\n\n";
        for (const std::string& line : body) out << (line.empty() ? "" : "   " + line) << "\n";
        out << "\n";
        if (!words.unknown.empty()) out << wrapped(escaped(words.unknown)) << "\n";
        out << constraints_section(words);
        out << area_section(width, height);

        // Delays at the switch's own nominal point
        const Nominal& nominal = input.nominal;
        std::vector<std::vector<Measured>> arcs;
        for (std::size_t k = 0; k < cells.size(); ++k) arcs.push_back(arcs_of(input.corners[k].library, *cells[k], nominal));
        out << heading("Delays", '-') << "\n";
        out << wrapped("Each delay and output slew holds at an input slew of " + three_digits(nominal.slew) + " ns and a load of " +
                       three_digits(nominal.load * 1000) + " fF on one slice, the switch's nominal point. ``ed-char`` made them on "
                       "the netlist of ``signoff extract``, with the other input at the level that lets the arc through. The "
                       "tables run over the loads that one slice drives in a domain, and the Verilog model quotes the delays of " +
                       input.corners.front().name + ".")
            << "\n";
        out << delays_table(arcs, input.corners, model.name) << "\n";

        // Bench figures of the on and off states
        out << heading("On and off", '-') << "\n";
        out << wrapped("``signoff sim signoff/ed.toml BENCH`` prints each of these figures at each corner, on the netlists of "
                       "``signoff extract``, with the bench that the row names.")
            << "\n";
        header = {"Figure", "Bench"};
        for (const CornerLibrary& corner : input.corners) header.push_back(corner.name);
        rows.clear();
        for (const SwitchFigure& figure : words.switch_figures) {
            std::vector<std::string> row{escaped(figure.about) + (figure.unit.empty() ? "" : " (" + figure.unit + ")"),
                                         "``" + figure.figure.substr(0, figure.figure.find('.')) + "``"};
            for (const CornerLibrary& corner : input.corners) {
                // Write a count whole
                const double value = input.figures->at(corner.name, figure.figure);
                const bool count = figure.unit.empty() && value == std::round(value);
                row.push_back(count ? std::to_string(std::llround(value)) : three_digits(value));
            }
            rows.push_back(row);
        }
        out << simple_table(header, rows) << "\n";
        if (!words.measurement.empty()) out << wrapped(escaped(words.measurement)) << "\n";
    } else {
        // What stands in for the timing, and the Verilog body
        out << heading("Switching", '-') << "\n";
        out << wrapped(model.name + " has no logic, so its Liberty gives it no function and no timing arcs, only the capacitance "
                       "of each pin and the leakage. The bench ``" + bench.deck + "`` gives its on-state behaviour, and ``signoff sim " +
                       bench.config + " " + bench.name + "`` prints its figures at each corner.")
            << "\n";
        out << wrapped("The Verilog model has no specify block. Its body is this.") << "\n::\n\n";
        for (const std::string& line : body) out << (line.empty() ? "" : "   " + line) << "\n";
        out << "\n";
        if (!words.unknown.empty()) out << wrapped(escaped(words.unknown)) << "\n";
        out << constraints_section(words);
        out << area_section(width, height);
    }

    // Leakage of each state, and the mean
    out << heading("Leakage", '-') << "\n";
    out << wrapped(gate ? "``ed-char`` simulated the leakage of each state on the netlist of ``signoff extract``, with every input "
                          "held by a source at the level that the state gives and the output left to the cell. The last row is the "
                          "cell_leakage_power of each corner, the mean of the states."
                        : "``ed-char`` simulated the leakage of each state on the netlist of ``signoff extract``, with every pin held "
                          "by a source at the level that the state gives, since the output of a switch that is off floats. The last "
                          "row is the cell_leakage_power of each corner, the mean of the states.")
        << "\n";
    std::vector<std::vector<Measured>> states(cells.size());
    for (std::size_t k = 0; k < cells.size(); ++k) {
        for (const liberty::Group* state : cells[k]->all("leakage_power")) {
            const std::string when = state->attribute("when");
            add_row(states[k], {when, {escaped(when)}, {number_attribute(*state, "value")}}, *state);
        }
        add_row(states[k], {"mean", {"mean, cell_leakage_power"}, {number_attribute(*cells[k], "cell_leakage_power")}}, *cells[k]);
    }
    header = {"State"};
    for (const CornerLibrary& corner : input.corners) header.push_back(corner.name + " (pW)");
    out << simple_table(header, merged(states, input.corners, model.name, "leakage state")) << "\n";
    out << open_items_section(input, words);
    return out.str();
}

}  // namespace

double Figures::at(const std::string& corner, const std::string& name) const {
    const auto of_corner = values.find(corner);
    if (of_corner == values.end() || !of_corner->second.count(name)) fail(path, "no " + name + " for corner " + corner);
    return of_corner->second.at(name);
}

Figures read_figures(const std::string& path, const std::vector<std::string>& corners) {
    std::istringstream in(file_text(path));
    Figures figures;
    figures.path = path;
    std::map<std::pair<std::string, std::string>, int> first_line;

    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        const std::string place = path + ":" + std::to_string(number);
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;

        // Read CORNER NAME VALUE
        const std::vector<std::string> words = words_of(text);
        double value = 0;
        if (words.size() != 3 || !parse_number(words[2], value))
            fail(place, "'" + text + "' is not CORNER NAME VALUE with a number for its value");
        if (std::find(corners.begin(), corners.end(), words[0]) == corners.end()) {
            std::string known;
            for (const std::string& corner : corners) known += (known.empty() ? "" : ", ") + corner;
            fail(place, "corner " + words[0] + " has no library; the corners are " + known);
        }
        const auto [previous, fresh] = first_line.emplace(std::make_pair(words[0], words[1]), number);
        if (!fresh) fail(place, words[1] + " of " + words[0] + " is given again after line " + std::to_string(previous->second));
        figures.values[words[0]][words[1]] = value;
    }
    return figures;
}

OpenItems read_open_items(const std::string& path) {
    std::istringstream in(file_text(path));
    OpenItems list;
    list.path = path;
    std::map<std::string, int> first_line;

    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#') continue;

        // Split the key from its reason
        const std::string place = path + ":" + std::to_string(number);
        const std::size_t end = text.find_first_of(" \t");
        const std::string key = text.substr(0, end);
        const std::string reason = end == std::string::npos ? std::string() : trim(text.substr(end));
        if (reason.empty()) fail(place, "the row " + key + " gives no reason");
        const auto [previous, fresh] = first_line.emplace(key, number);
        if (!fresh) fail(place, key + " is given again after line " + std::to_string(previous->second));
        list.reasons[key] = reason;
    }
    return list;
}

CellWords read_cell_words(const CellModel& model) {
    const std::string& path = model.source;
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        fail(path + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
    }
    const toml::table* table = root.get("model") ? root.get("model")->as_table() : nullptr;
    if (!table) fail(path, "missing table [model]");
    const std::string model_place = path + ":" + std::to_string(line_of(*table));
    CellWords words;

    // Read the summary
    const toml::node* summary = table->get("summary");
    if (!summary) fail(model_place, "[model] has no summary, the datasheet's first paragraph");
    const auto summary_text = summary->value<std::string>();
    if (!summary_text || trim(*summary_text).empty()) fail(path + ":" + std::to_string(line_of(*summary)), "summary is not text");
    words.summary = trim(*summary_text);

    // Read where the model says less than the circuit does
    if (const toml::node* unknown = table->get("unknown")) {
        const auto text = unknown->value<std::string>();
        if (!text || trim(*text).empty()) fail(path + ":" + std::to_string(line_of(*unknown)), "unknown is not text");
        words.unknown = trim(*text);
    }

    // Read the constraints that a timer needs beyond the Liberty, and the file that holds them
    if (const toml::node* sdc_node = table->get("sdc")) {
        const std::string sdc_place = path + ":" + std::to_string(line_of(*sdc_node));
        const toml::table* sdc = sdc_node->as_table();
        const auto file = sdc && sdc->get("file") ? sdc->get("file")->value<std::string>() : std::nullopt;
        const auto about = sdc && sdc->get("about") ? sdc->get("about")->value<std::string>() : std::nullopt;
        if (!file || trim(*file).empty()) fail(sdc_place, "sdc.file is not the path of a constraints file");
        if (!about || trim(*about).empty()) fail(sdc_place, "sdc.about is not text");
        words.sdc_path = trim(*file);
        words.sdc_about = trim(*about);
        words.sdc_text = trim(file_text(words.sdc_path));
        if (words.sdc_text.empty()) fail(words.sdc_path, "the constraints file is empty");
    }

    // Read a description of each signal pin, and of no other name
    const toml::node* pins_node = table->get("pins");
    const toml::table* pins = pins_node ? pins_node->as_table() : nullptr;
    if (!pins) fail(model_place, "[model] has no pins, a table of each pin's name and what it does");
    const std::string pins_place = path + ":" + std::to_string(line_of(*pins_node));
    for (const auto& [key, value] : *pins) {
        const std::string name(key.str());
        const bool signal = std::any_of(model.pins.begin(), model.pins.end(), [&](const auto& pin) { return pin.first == name; });
        if (!signal) fail(path + ":" + std::to_string(line_of(value)), "pins describes " + name + ", which is no signal pin of " + model.name);
        const auto text = value.value<std::string>();
        if (!text || trim(*text).empty()) fail(path + ":" + std::to_string(line_of(value)), "the description of " + name + " is not text");
        words.pins[name] = trim(*text);
    }
    for (const auto& pin : model.pins)
        if (!words.pins.count(pin.first)) fail(pins_place, "pins has no description of " + pin.first);

    // Read how the figures come about, where the source says
    if (const toml::node* measurement = table->get("measurement")) {
        const auto text = measurement->value<std::string>();
        if (!text || trim(*text).empty()) fail(path + ":" + std::to_string(line_of(*measurement)), "measurement is not text");
        words.measurement = trim(*text);
    }

    // Read the keys of the open items that concern the cell
    const toml::node* open_node = table->get("open_items");
    const toml::array* open = open_node ? open_node->as_array() : nullptr;
    if (!open) fail(model_place, "[model] has no open_items, the keys of the rows of the list of open items that concern the cell");
    for (const toml::node& item : *open) {
        const std::string place = path + ":" + std::to_string(line_of(item));
        const auto key = item.value<std::string>();
        if (!key || trim(*key).empty() || words_of(*key).size() != 1) fail(place, "an entry of open_items is not one key");
        words.open_items.push_back({trim(*key), place});
    }

    // Read the bench figure of the phase energy on each data pattern, which a switch has none of
    const toml::node* energy_node = table->get("phase_energy");
    if (model.is_switch()) {
        if (energy_node) fail(path + ":" + std::to_string(line_of(*energy_node)), "phase_energy is given for a switch, which draws no phase of its own");

        // Read a clock gate's bench figures
        const toml::node* figures_node = table->get("switch_figures");
        if (!figures_node) {
            if (!model.functions.empty()) fail(model_place, "[model] has no switch_figures, a list of { figure, unit, about } from the switch's benches");
            return words;
        }
        const toml::array* figures = figures_node->as_array();
        if (!figures || figures->empty()) fail(path + ":" + std::to_string(line_of(*figures_node)), "switch_figures is not a list of { figure, unit, about }");
        for (const toml::node& node : *figures) {
            const std::string place = path + ":" + std::to_string(line_of(node));
            const toml::table* entry = node.as_table();
            if (!entry) fail(place, "an entry of switch_figures is not a table { figure, unit, about }");
            const auto text_of = [&](const char* key) -> std::optional<std::string> {
                const toml::node* value = entry->get(key);
                if (!value || !value->value<std::string>()) return std::nullopt;
                return trim(*value->value<std::string>());
            };
            const auto figure = text_of("figure"), unit = text_of("unit"), about = text_of("about");
            if (!figure || figure->find('.') == std::string::npos) fail(place, "switch_figures.figure is not a BENCH.NAME");
            if (!unit) fail(place, "switch_figures.unit is not text; give \"\" for a count");
            if (!about || about->empty()) fail(place, "switch_figures.about is not text");
            for (const SwitchFigure& other : words.switch_figures)
                if (other.figure == *figure) fail(place, "switch_figures gives " + *figure + " twice");
            words.switch_figures.push_back({*figure, *unit, *about});
        }
        return words;
    }
    const std::string form = "a list of { pattern, figure, about }, one a data pattern";
    if (!energy_node) fail(model_place, "[model] has no phase_energy, " + form);
    const toml::array* patterns = energy_node->as_array();
    if (!patterns || patterns->empty()) fail(path + ":" + std::to_string(line_of(*energy_node)), "phase_energy is not " + form);
    for (const toml::node& node : *patterns) {
        const std::string place = path + ":" + std::to_string(line_of(node));
        const toml::table* entry = node.as_table();
        if (!entry) fail(place, "an entry of phase_energy is not a table { pattern, figure, about }");
        const auto text_of = [&](const char* key) {
            const toml::node* value = entry->get(key);
            return value && value->value<std::string>() ? trim(*value->value<std::string>()) : std::string();
        };
        PhaseEnergy energy{text_of("pattern"), text_of("figure"), text_of("about")};

        // The pattern names its row, so keep it one word of small letters
        if (energy.pattern.empty() || !std::all_of(energy.pattern.begin(), energy.pattern.end(), [](char c) { return c >= 'a' && c <= 'z'; }))
            fail(place, "phase_energy.pattern is not one word of small letters");
        for (const PhaseEnergy& other : words.phase_energy)
            if (other.pattern == energy.pattern) fail(place, "phase_energy gives the pattern " + energy.pattern + " twice");
        if (energy.figure.find('.') == std::string::npos) fail(place, "phase_energy.figure is not a BENCH.NAME");
        if (energy.about.empty()) fail(place, "phase_energy.about is not text");
        words.phase_energy.push_back(energy);
    }
    return words;
}

SwitchBench switch_bench(const SignoffSetup& setup, const std::string& config, const std::string& cell) {
    const auto entry = setup.cells.find(cell);
    if (entry == setup.cells.end()) fail(config, "no [[cell]] for " + cell + ", whose bench the datasheet of a switch names");
    const std::string& name = entry->second.bench;
    if (name.empty()) fail(config, "the [[cell]] of " + cell + " names no bench");
    const auto deck = setup.benches.find(name);
    if (deck == setup.benches.end()) fail(config, "no [[bench]] " + name + " with a deck, which the [[cell]] of " + cell + " names");
    return {config, name, deck->second};
}

std::pair<double, double> lef_size(const std::string& path, const std::string& macro) {
    std::istringstream in(file_text(path));
    int number = 0;
    int macro_line = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        const std::vector<std::string> words = words_of(line);
        if (words.empty()) continue;
        if (!macro_line) {
            if (words.size() >= 2 && words[0] == "MACRO" && words[1] == macro) macro_line = number;
            continue;
        }
        if (words[0] == "END" && words.size() >= 2 && words[1] == macro) break;
        if (words[0] != "SIZE") continue;

        // Read SIZE W BY H ;
        double width = 0;
        double height = 0;
        if (words.size() < 4 || words[2] != "BY" || !parse_number(words[1], width) || !parse_number(words[3], height) ||
            width <= 0 || height <= 0)
            fail(path + ":" + std::to_string(number), "cannot read '" + trim(line) + "' as SIZE W BY H");
        return {width, height};
    }
    if (!macro_line) fail(path, "no MACRO " + macro);
    fail(path + ":" + std::to_string(macro_line), "MACRO " + macro + " has no SIZE");
}

std::vector<std::string> cell_notes(const liberty::Group& cell) {
    const std::string text = file_text(cell.file);

    // Go to the cell's line and its opening brace
    std::size_t at = 0;
    for (int line = 1; line < cell.line && at < text.size(); ++at)
        if (text[at] == '\n') ++line;
    at = text.find('{', at);
    if (at == std::string::npos) fail(place_of(cell), title_of(cell) + " has no body");

    // Take the comments at the depth of the cell's own attributes
    std::vector<std::string> notes;
    int depth = 0;
    for (; at < text.size(); ++at) {
        const char c = text[at];
        const char next = at + 1 < text.size() ? text[at + 1] : '\0';
        if (c == '"') {
            for (++at; at < text.size() && text[at] != '"'; ++at)
                if (text[at] == '\\') ++at;
        } else if (c == '/' && next == '*') {
            const std::size_t close = text.find("*/", at + 2);
            if (close == std::string::npos) fail(place_of(cell), "a comment in " + title_of(cell) + " is not closed");
            if (depth == 1) {
                std::istringstream lines(text.substr(at + 2, close - at - 2));
                for (std::string line; std::getline(lines, line);)
                    if (!trim(line).empty()) notes.push_back(trim(line));
            }
            at = close + 1;
        } else if (c == '/' && next == '/') {
            while (at < text.size() && text[at] != '\n') ++at;
        } else if (c == '{') {
            ++depth;
        } else if (c == '}' && --depth == 0) {
            break;
        }
    }
    return notes;
}

std::string three_digits(double value) {
    if (value == 0) return "0";
    if (!std::isfinite(value)) return std::to_string(value);

    // Round to three digits first, so that 9.996 reads 10.0
    char text[64];
    std::snprintf(text, sizeof text, "%.2e", value);
    const int exponent = std::atoi(std::strchr(text, 'e') + 1);
    const double rounded = std::strtod(text, nullptr);
    std::snprintf(text, sizeof text, "%.*f", std::max(0, 2 - exponent), rounded);
    return text;
}

std::string cell_datasheet(const DatasheetInput& input) {
    const CellModel& model = input.model;
    const Nominal& nominal = input.nominal;
    if (input.corners.empty()) fail(model.source, "no corner to write a datasheet for");
    const CellWords words = read_cell_words(model);
    if (!input.figures && !model.is_switch()) {
        std::string needed;
        for (const PhaseEnergy& energy : words.phase_energy) needed += (needed.empty() ? "" : ", ") + energy.figure;
        fail(model.source, "the datasheet needs a figures file with " + needed + " for each corner");
    }
    const auto [width, height] = lef_size(input.lef_path, model.name);

    // Find the cell at every corner, the typical one first
    std::vector<const liberty::Group*> cells;
    for (const CornerLibrary& corner : input.corners) {
        check_units(corner.library);
        cells.push_back(&find_cell(corner.library, model.name));
        check_pins(model, *cells.back());
    }
    if (model.is_switch()) return switch_datasheet(input, words, cells, width, height);
    const CornerLibrary& typical = input.corners.front();
    const liberty::Group& typical_cell = *cells.front();
    const std::vector<std::string> notes = cell_notes(typical_cell);
    if (notes.empty()) fail(place_of(typical_cell), title_of(typical_cell) + " has no notes of the start states of its arcs");
    const std::string phase = model.clocks.empty() ? "the phase" : model.clocks.front();
    const std::string point = "an input slew of " + three_digits(nominal.slew) + " ns and a load of " +
                              three_digits(nominal.load * 1000) + " fF";

    std::ostringstream out;
    out << opening(input, words, input.figures->path);

    // Pins
    out << heading("Pins", '-') << "\n";
    out << wrapped("The table gives the capacitance of each input at each corner. ``ed-char`` measured it on the "
                   "netlist of ``signoff extract``.")
        << "\n";
    std::vector<std::string> header{"Pin", "Direction"};
    for (const CornerLibrary& corner : input.corners) header.push_back(corner.name + " (fF)");
    header.push_back("What it does");
    std::vector<std::vector<std::string>> rows;
    for (const auto& [name, direction] : model.pins) {
        std::vector<std::string> row{escaped(name), direction};
        for (const liberty::Group* cell : cells) {
            const liberty::Group& pin = find_pin(*cell, name);
            if (pin.attributes.count("capacitance")) row.push_back(three_digits(number_attribute(pin, "capacitance") * 1000));
            else if (direction == "output") row.push_back("");
            else fail(place_of(pin), title_of(pin) + " has no capacitance");
        }
        row.push_back(escaped(words.pins.at(name)));
        rows.push_back(row);
    }
    out << simple_table(header, rows) << "\n";

    // Function
    out << heading("Function", '-') << "\n";
    std::vector<std::string> function;
    bool stores_unknown = false;
    const std::vector<const liberty::Group*> statetables = typical_cell.all("statetable");
    for (const liberty::Group* statetable : statetables) {
        if (statetable->names.size() != 2) fail(place_of(*statetable), "statetable does not name its inputs and nodes");
        function.push_back("statetable (\"" + statetable->names[0] + "\", \"" + statetable->names[1] + "\")");
        std::istringstream table(statetable->attribute("table"));
        for (std::string row; std::getline(table, row, ',');) {
            function.push_back("  " + trim(row));
            const std::string next = trim(row.substr(row.rfind(':') + 1));
            stores_unknown = stores_unknown || next == "X";
        }
        function.push_back("");
    }
    for (const liberty::Group* pin : typical_cell.all("pin")) {
        std::string expression = attribute_or_empty(*pin, "state_function");
        if (expression.empty()) expression = attribute_or_empty(*pin, "function");
        if (!expression.empty()) function.push_back(name_of(*pin) + " = " + expression);
    }
    if (function.empty()) fail(place_of(typical_cell), title_of(typical_cell) + " has neither a statetable nor a function");
    out << wrapped(!statetables.empty() ? "Each row of the statetable gives the inputs, the present state and the next state, and the "
                                "lines below it give each output as a function of the state and the inputs."
                              : "Each line gives an output as a function of the inputs.")
        << "\n::\n\n";
    for (const std::string& line : function) out << (line.empty() ? "" : "   " + line) << "\n";
    out << "\n";
    if (stores_unknown)
        out << wrapped("An X as the next state means that the cell does not promise what it stores, so the Verilog model "
                       "stores x there, and you should keep your inputs out of those rows.")
            << "\n";
    if (!words.unknown.empty()) out << wrapped(escaped(words.unknown)) << "\n";

    out << constraints_section(words);
    out << area_section(width, height);

    // Delays
    std::vector<std::vector<Measured>> arcs;
    std::vector<std::vector<Measured>> constraints;
    for (std::size_t k = 0; k < cells.size(); ++k) {
        arcs.push_back(arcs_of(input.corners[k].library, *cells[k], nominal));
        constraints.push_back(constraints_of(input.corners[k].library, *cells[k], nominal));
    }
    out << heading("Delays", '-') << "\n";
    out << wrapped("Each delay and output slew holds at " + point + ", the nominal point of ``" + input.template_path +
                   "``. ``ed-char`` made them on the netlist of ``signoff extract``. The Verilog model quotes the delays of " +
                   typical.name + ".")
        << "\n";
    out << delays_table(arcs, input.corners, model.name) << "\n";

    // Setup and hold
    if (std::any_of(constraints.begin(), constraints.end(), [](const auto& c) { return !c.empty(); })) {
        if (!(input.constraint_load > 0)) fail(input.template_path, "the output load of the setup and hold is not above 0");
        const std::string load = three_digits(input.constraint_load * 1000) + " fF";
        out << heading("Setup and hold", '-') << "\n";
        out << wrapped("Each time holds at a slew of " + three_digits(nominal.slew) + " ns on both pins and a load of " + load +
                       " on each output, the least load of the delay tables, and ``ed-char`` made them on the netlist of "
                       "``signoff extract``. The times grow with the output load, so a stage that drives more than " + load +
                       " needs a longer setup and hold than the table gives. A negative setup lets the pin change that much "
                       "after the clock edge, and a negative hold that much before it.")
            << "\n";
        header = {"Pin", "Kind", "Edge"};
        for (const CornerLibrary& corner : input.corners) header.push_back(corner.name + " (ps)");
        rows = merged(constraints, input.corners, model.name, "constraint");
        for (auto& row : rows) row[0] = escaped(row[0]);
        out << simple_table(header, rows) << "\n";
    }
    if (!words.measurement.empty()) out << wrapped(escaped(words.measurement)) << "\n";

    // Leakage
    out << heading("Leakage", '-') << "\n";
    out << wrapped("``ed-char`` simulated the leakage on the netlist of ``signoff extract``, and the table gives the "
                   "cell_leakage_power of each corner.")
        << "\n";
    rows.clear();
    for (std::size_t k = 0; k < cells.size(); ++k)
        rows.push_back({input.corners[k].name, three_digits(number_attribute(*cells[k], "cell_leakage_power"))});
    out << simple_table({"Corner", "Leakage (pW)"}, rows) << "\n";

    // Energy, the Liberty row and one phase row a data pattern at each corner
    out << heading("Energy", '-') << "\n";
    out << wrapped("The Liberty row of each corner is the rise_power plus the fall_power of each output at " + point +
                   ", summed over the outputs. It is the energy drawn from VDD and VSS, which is what the arcs check of "
                   "signoff compares, and ``ed-char`` made it on the netlist of ``signoff extract``. It is small and may be "
                   "negative, since the supplies only trade charge with the outputs through their capacitance to the "
                   "rails, taking it back as an output rises and giving it as the output falls.")
        << "\n";
    out << wrapped("Each phase row is the energy drawn through " + phase + " per cycle on one pattern of data, which the "
                   "table below describes, and ``signoff sim signoff/ed.toml BENCH`` prints it at each corner with the "
                   "bench of its pattern. The energy depends on the data. A rail that repeats its 1 rises again from the "
                   "residual that its last recover left, while a rail that toggles rises from 0 and its partner's residual "
                   "goes to ground.")
        << "\n";
    rows.clear();
    for (const PhaseEnergy& energy : words.phase_energy)
        rows.push_back({energy.pattern, "``" + energy.figure.substr(0, energy.figure.find('.')) + "``", escaped(energy.about)});
    out << simple_table({"Pattern", "Bench", "Drawn by"}, rows) << "\n";
    rows.clear();
    for (std::size_t k = 0; k < cells.size(); ++k) {
        const CornerLibrary& corner = input.corners[k];
        rows.push_back({corner.name, "Liberty, from VDD and VSS", three_digits(liberty_energy(corner.library, *cells[k], model, nominal))});
        for (const PhaseEnergy& energy : words.phase_energy)
            rows.push_back({corner.name, "phase, " + energy.pattern + " data, through " + phase + " per cycle",
                            three_digits(input.figures->at(corner.name, energy.figure))});
    }
    out << simple_table({"Corner", "Energy", "fJ"}, rows) << "\n";
    out << wrapped("OpenSTA's report_power does not model the power clock. It counts the Liberty energy of each output "
                   "edge and the charge of each net as if a supply gave it and the ground took it, and it recovers "
                   "nothing. Take the energy of a stage per cycle from the phase row whose pattern comes nearest to your "
                   "data, and that of a block by adding up those rows of its stages or by simulating its phase lines.")
        << "\n";

    // Start states
    out << heading("Start states", '-') << "\n";
    out << wrapped("``ed-char`` takes the delays from these states of the sign-off vectors at " + typical.name +
                   ", and where two histories give one arc, the tables hold the slower.")
        << "\n";
    for (const std::string& note : notes) out << wrapped(escaped(note), "- ", "  ");
    out << "\n" << open_items_section(input, words);
    return out.str();
}

}  // namespace ed::views
