// LEF macro and site writer
#include "lef/lef.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace ed {

namespace {

using RectKey = std::tuple<Coord, Coord, Coord, Coord>;

RectKey key_of(const Rect& r) { return {r.x0, r.y0, r.x1, r.y1}; }

// Rejects names that would break the LEF token stream
void check_name(const std::string& path, const std::string& what, const std::string& name) {
    if (name.empty()) throw std::runtime_error(path + ": " + what + " is empty");
    for (char c : name) {
        if (std::isspace(static_cast<unsigned char>(c)) || c == ';' || c == '#' || c == '"') {
            throw std::runtime_error(path + ": " + what + " '" + name + "' holds a character LEF cannot take");
        }
    }
}

// Writes the note as comment lines, then the common header
void write_header(std::ostringstream& out, const std::string& path, const std::string& note) {
    if (note.empty()) throw std::runtime_error(path + ": generator note is empty");
    std::istringstream lines(note);
    for (std::string line; std::getline(lines, line);) out << "# " << line << "\n";
    out << "\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
    out << "\n";
}

std::string rect_line(const Rect& r) {
    return "RECT " + format_microns(r.x0) + " " + format_microns(r.y0) + " " + format_microns(r.x1) +
           " " + format_microns(r.y1) + " ;";
}

void store(const std::string& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file) throw std::runtime_error(path + ": cannot open for writing: " + std::strerror(errno));
    file << text;
    file.close();
    if (!file) throw std::runtime_error(path + ": write failed");
}

void write_pin(std::ostringstream& out, const std::string& path, const Pin& pin) {
    static const std::set<std::string> directions = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"};
    static const std::set<std::string> uses = {"SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG"};

    // Check the pin
    check_name(path, "pin name", pin.name);
    if (!directions.count(pin.direction)) {
        throw std::runtime_error(path + ": pin " + pin.name + " has DIRECTION '" + pin.direction + "'");
    }
    if (!uses.count(pin.use)) {
        throw std::runtime_error(path + ": pin " + pin.name + " has USE '" + pin.use + "'");
    }
    if (pin.shapes.empty()) throw std::runtime_error(path + ": pin " + pin.name + " has no shapes");

    out << "  PIN " << pin.name << "\n";
    out << "    DIRECTION " << pin.direction << " ;\n";
    out << "    USE " << pin.use << " ;\n";
    if (pin.use == "POWER" || pin.use == "GROUND") out << "    SHAPE ABUTMENT ;\n";

    // Group rectangles by layer in order of first appearance
    std::vector<std::string> layers;
    for (const PinShape& shape : pin.shapes) {
        check_name(path, "layer of pin " + pin.name, shape.layer);
        if (shape.rect.empty()) throw std::runtime_error(path + ": pin " + pin.name + " has an empty rectangle");
        if (std::find(layers.begin(), layers.end(), shape.layer) == layers.end()) layers.push_back(shape.layer);
    }
    out << "    PORT\n";
    for (const std::string& layer : layers) {
        out << "      LAYER " << layer << " ;\n";
        std::set<RectKey> written;
        for (const PinShape& shape : pin.shapes) {
            if (shape.layer != layer || !written.insert(key_of(shape.rect)).second) continue;
            out << "        " << rect_line(shape.rect) << "\n";
        }
    }
    out << "    END\n";
    out << "  END " << pin.name << "\n";
}

void write_obstructions(std::ostringstream& out, const CellLayout& cell, const LefOptions& options) {
    std::ostringstream body;
    std::set<std::string> done_layers;
    for (const std::string& layer : options.obstruction_layers) {
        if (!done_layers.insert(layer).second) continue;

        // Collect drawn shapes no pin shape of this layer covers
        std::set<RectKey> written;
        std::vector<Rect> rects;
        for (const Shape& shape : cell.shapes) {
            if (shape.layer != layer || shape.purpose != "drawing") continue;
            bool covered = false;
            for (const Pin& pin : cell.pins) {
                for (const PinShape& pin_shape : pin.shapes) {
                    if (pin_shape.layer == layer && pin_shape.rect.contains(shape.rect)) covered = true;
                }
            }
            if (covered || !written.insert(key_of(shape.rect)).second) continue;
            rects.push_back(shape.rect);
        }
        if (rects.empty()) continue;

        body << "    LAYER " << layer << " ;\n";
        for (const Rect& r : rects) body << "      " << rect_line(r) << "\n";
    }

    // Leave out an empty OBS block
    if (body.str().empty()) return;
    out << "  OBS\n" << body.str() << "  END\n";
}

}  // namespace


void write_cell_lef(const std::string& path, const CellLayout& cell, const LefOptions& options) {
    // Check what the macro header needs
    check_name(path, "cell name", cell.name);
    check_name(path, "site of cell " + cell.name, cell.site);
    if (cell.outline.empty()) throw std::runtime_error(path + ": cell " + cell.name + " has an empty outline");
    if (cell.outline.x0 != 0 || cell.outline.y0 != 0) {
        throw std::runtime_error(path + ": outline of cell " + cell.name + " does not start at the origin");
    }

    std::ostringstream out;
    write_header(out, path, options.generator_note);

    // Write the macro header
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << format_microns(cell.outline.width()) << " BY " << format_microns(cell.outline.height())
        << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << cell.site << " ;\n";

    // Write pins, then obstructions
    for (const Pin& pin : cell.pins) write_pin(out, path, pin);
    write_obstructions(out, cell, options);
    out << "END " << cell.name << "\n";
    out << "\n";
    out << "END LIBRARY\n";

    store(path, out.str());
}

void write_site_lef(const std::string& path, const std::string& site_name, Coord width, Coord height,
                    const std::string& generator_note) {
    check_name(path, "site name", site_name);
    if (width <= 0 || height <= 0) throw std::runtime_error(path + ": site " + site_name + " has no area");

    std::ostringstream out;
    write_header(out, path, generator_note);
    out << "SITE " << site_name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY Y ;\n";
    out << "  SIZE " << format_microns(width) << " BY " << format_microns(height) << " ;\n";
    out << "END " << site_name << "\n";
    out << "\n";
    out << "END LIBRARY\n";

    store(path, out.str());
}

}  // namespace ed
