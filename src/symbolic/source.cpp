// Symbolic cell source
#include "symbolic/source.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

namespace ed {

namespace {

std::string place_of(const std::string& path, const toml::node* node) {
    const int line = node ? static_cast<int>(node->source().begin.line) : 0;
    return path + ":" + std::to_string(line);
}

[[noreturn]] void fail(const std::string& place, const std::string& reason) {
    throw SourceError(place + ": " + reason);
}

bool is_net_name(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
    return std::all_of(name.begin(), name.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

const toml::table& table_at(const toml::table& root, const std::string& key, const std::string& path) {
    const toml::node* node = root.get(key);
    if (!node) fail(path + ":1", "missing table [" + key + "]");
    const toml::table* table = node->as_table();
    if (!table) fail(place_of(path, node), "[" + key + "] is not a table");
    return *table;
}

std::string string_at(const toml::table& table, const std::string& key, const std::string& path,
                      const toml::node* owner) {
    const toml::node* node = table.get(key);
    if (!node) fail(place_of(path, owner), "missing key '" + key + "'");
    const auto value = node->value<std::string>();
    if (!value) fail(place_of(path, node), "'" + key + "' is not a string");
    return *value;
}

Strip strip_at(const toml::table& half, const std::string& key, const std::string& path,
               const toml::node* owner, const std::string& half_name) {
    const toml::node* node = half.get(key);
    if (!node) fail(place_of(path, owner), "[" + half_name + "] has no " + key + " strip");
    const auto text = node->value<std::string>();
    if (!text) fail(place_of(path, node), half_name + "." + key + " is not a string");
    Strip strip = parse_strip(*text, place_of(path, node));
    strip.line = static_cast<int>(node->source().begin.line);
    return strip;
}

// Reject unknown top-level tables; ed-char reads [model]
void check_unknown_tables(const toml::table& root, const std::string& path) {
    for (const auto& [key, node] : root) {
        const std::string name(key.str());
        if (name != "cell" && name != "nets" && name != "lower" && name != "upper" && name != "copies" &&
            name != "model")
            fail(place_of(path, &node), "unknown table [" + name + "]");
    }
}

// Read the strap columns of a switch, each on a column of its own clear of the cell sides
void read_straps(CellSource& cell, const toml::node& node, const std::string& path) {
    const toml::table* table = node.as_table();
    if (!table || table->empty()) fail(place_of(path, &node), "'straps' maps each strap net to its column");
    std::set<int> taken;
    for (const auto& [key, value] : *table) {
        const std::string net(key.str());
        const auto column = value.value_exact<int64_t>();
        if (!column) fail(place_of(path, &value), "strap " + net + " needs a whole column");
        if (*column < 1 || *column >= cell.sites)
            fail(place_of(path, &value), "strap " + net + " on column " + std::to_string(*column) +
                                             " is not clear of the cell sides, columns 0 and " + std::to_string(cell.sites));
        if (!taken.insert(static_cast<int>(*column)).second)
            fail(place_of(path, &value), "strap " + net + " shares column " + std::to_string(*column) + " with another strap");
        cell.straps[net] = static_cast<int>(*column);
    }
}

}  // namespace

namespace {

void read_copies(CellSource& cell, const toml::table& table, const std::string& path) {
    auto copies = std::make_shared<Copies>();
    const std::string stage_name = string_at(table, "stage", path, &table);
    copies->stage_path = (std::filesystem::path(path).parent_path() / stage_name).string();
    if (!std::filesystem::exists(copies->stage_path)) fail(place_of(path, table.get("stage")), "no such stage " + copies->stage_path);
    const toml::node* count = table.get("count");
    if (!count || !count->is_integer() || count->value<int64_t>().value() < 2)
        fail(place_of(path, count ? count : &table), "'count' must be an integer of at least 2");
    copies->count = static_cast<int>(count->value<int64_t>().value());
    if (const toml::node* nets = table.get("nets")) {
        if (!nets->is_table()) fail(place_of(path, nets), "'nets' maps stage nets to cell nets");
        for (const auto& [key, value] : *nets->as_table()) {
            const auto name = value.value<std::string>();
            if (!name || name->find("{bit}") == std::string::npos)
                fail(place_of(path, &value), "net " + std::string(key.str()) + " must map to a name with {bit}");
            copies->nets[std::string(key.str())] = *name;
        }
    }

    // Read the stage, which must be a plain cell on the same phase
    const CellSource stage = read_cell_source(copies->stage_path);
    if (stage.copies) fail(place_of(path, &table), "stage " + stage_name + " is itself made of copies");
    if (stage.phase != cell.phase) fail(place_of(path, &table), "stage " + stage_name + " runs on another phase");
    if (!stage.straps.empty()) fail(place_of(path, &table), "stage " + stage_name + " has straps, which copies do not join");
    if (cell.sites != copies->count * stage.sites)
        fail(place_of(path, &table), "'sites' must be " + std::to_string(copies->count * stage.sites) + ", " +
                                         std::to_string(copies->count) + " copies of " + std::to_string(stage.sites));
    for (const auto& [net, name] : copies->nets)
        if (!stage.is_net(net)) fail(place_of(path, &table), "stage " + stage_name + " has no net " + net);

    // Match the copies' pins with the cell's, one to one
    std::set<std::string> made;
    for (int bit = 0; bit < copies->count; ++bit) {
        for (const PinDeclaration& pin : stage.pins) {
            const std::string name = copies->net_of(pin.name, bit);
            const auto declared = std::find_if(cell.pins.begin(), cell.pins.end(),
                                               [&](const PinDeclaration& p) { return p.name == name; });
            if (declared == cell.pins.end())
                fail(place_of(path, &table), "copy " + std::to_string(bit) + " makes pin " + name + ", which is not declared");
            if (declared->direction != pin.direction || declared->use != pin.use)
                fail(place_of(path, &table), "pin " + name + " differs from stage pin " + pin.name);
            made.insert(name);
        }
    }
    for (const PinDeclaration& pin : cell.pins)
        if (!made.count(pin.name)) fail(place_of(path, &table), "pin " + pin.name + " comes from no copy");

    copies->stage = std::make_shared<const CellSource>(stage);
    cell.copies = copies;
}

}  // namespace

std::string Copies::net_of(const std::string& stage_net, int bit) const {
    const auto found = nets.find(stage_net);
    if (found == nets.end()) return stage_net;
    std::string name = found->second;
    const std::string mark = "{bit}";
    for (std::size_t at = name.find(mark); at != std::string::npos; at = name.find(mark, at))
        name.replace(at, mark.size(), std::to_string(bit));
    return name;
}

bool CellSource::is_pin(const std::string& net) const {
    return std::any_of(pins.begin(), pins.end(), [&](const PinDeclaration& p) { return p.name == net; });
}

bool CellSource::is_net(const std::string& net) const {
    return is_pin(net) || std::find(internal_nets.begin(), internal_nets.end(), net) != internal_nets.end();
}

Strip parse_strip(const std::string& text, const std::string& place) {
    Strip strip;
    std::size_t i = 0;
    const auto skip_space = [&] {
        while (i < text.size() && std::isspace(static_cast<unsigned char>(text[i]))) ++i;
    };

    while (true) {
        skip_space();
        if (i >= text.size()) break;

        // Read a diffusion break
        if (text.compare(i, 2, "||") == 0) {
            strip.elements.push_back({StripElement::Kind::Break, "", 0});
            i += 2;
            continue;
        }

        // Read a gate between single bars
        if (text[i] == '|') {
            const std::size_t close = text.find('|', i + 1);
            if (close == std::string::npos) fail(place, "gate opened at column " + std::to_string(i + 1) + " is not closed");
            std::istringstream gate(text.substr(i + 1, close - i - 1));
            std::string net, width, extra;
            gate >> net >> width;
            if (!is_net_name(net)) fail(place, "gate at column " + std::to_string(i + 1) + " has no net name");
            if (width.empty()) fail(place, "gate " + net + " has no width");
            if (gate >> extra) fail(place, "gate " + net + " has more than a net and a width");
            double value = 0;
            std::size_t used = 0;
            try {
                value = std::stod(width, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != width.size() || !(value > 0)) fail(place, "gate " + net + " has a bad width '" + width + "'");
            strip.elements.push_back({StripElement::Kind::Gate, net, value});
            i = close + 1;
            continue;
        }

        // Read a diffusion net
        std::size_t end = i;
        while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '|') ++end;
        const std::string net = text.substr(i, end - i);
        if (!is_net_name(net)) fail(place, "'" + net + "' is not a net name");
        strip.elements.push_back({StripElement::Kind::Diffusion, net, 0});
        i = end;
    }

    // Check the order: diffusion, gate, diffusion, with breaks between diffusions
    if (strip.elements.empty()) fail(place, "empty strip");
    StripElement::Kind previous = StripElement::Kind::Break;
    for (const StripElement& e : strip.elements) {
        const bool ok = (e.kind == StripElement::Kind::Diffusion && previous != StripElement::Kind::Diffusion) ||
                        (e.kind != StripElement::Kind::Diffusion && previous == StripElement::Kind::Diffusion);
        if (!ok) fail(place, "strip must alternate diffusion and gate, with || only between diffusions");
        previous = e.kind;
    }
    if (previous != StripElement::Kind::Diffusion) fail(place, "strip must end on a diffusion net");
    return strip;
}

CellSource read_cell_source(const std::string& path) {
    if (!std::filesystem::exists(path)) throw SourceError(path + ":0: no such cell source");

    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw SourceError(path + ":" + std::to_string(e.source().begin.line) + ": " + std::string(e.description()));
    }

    CellSource cell;
    cell.path = path;

    // Read the header
    const toml::table& header = table_at(root, "cell", path);
    cell.name = string_at(header, "name", path, &header);
    if (!is_net_name(cell.name)) fail(place_of(path, header.get("name")), "bad cell name '" + cell.name + "'");
    const toml::node* sites = header.get("sites");
    if (!sites || !sites->is_integer() || sites->value<int64_t>().value() < 1)
        fail(place_of(path, sites ? sites : &header), "'sites' must be a positive integer");
    cell.sites = static_cast<int>(sites->value<int64_t>().value());
    const std::string template_name = string_at(header, "template", path, &header);
    cell.template_path = (std::filesystem::path(path).parent_path() / template_name).string();
    if (!std::filesystem::exists(cell.template_path)) fail(place_of(path, header.get("template")), "no such template " + cell.template_path);
    if (header.get("phase")) cell.phase = string_at(header, "phase", path, &header);
    if (const toml::node* straps = header.get("straps")) read_straps(cell, *straps, path);
    if (cell.phase.empty() && cell.straps.empty()) fail(place_of(path, &header), "the cell needs a phase or straps");

    // Read pins and internal nets
    const toml::table& nets = table_at(root, "nets", path);
    const toml::array* pins = nets.get_as<toml::array>("pins");
    if (!pins) fail(place_of(path, &nets), "[nets] needs a 'pins' array");
    std::set<std::string> seen;
    for (const toml::node& node : *pins) {
        const toml::table* pin = node.as_table();
        if (!pin) fail(place_of(path, &node), "each pin is a table { name, direction }");
        PinDeclaration declaration;
        declaration.name = string_at(*pin, "name", path, &node);
        declaration.direction = string_at(*pin, "direction", path, &node);
        declaration.use = pin->get("use") ? string_at(*pin, "use", path, &node) : "SIGNAL";
        if (!is_net_name(declaration.name)) fail(place_of(path, &node), "bad pin name '" + declaration.name + "'");
        if (declaration.direction != "INPUT" && declaration.direction != "OUTPUT" && declaration.direction != "INOUT")
            fail(place_of(path, &node), "pin " + declaration.name + " has an unknown direction");
        if (declaration.use != "SIGNAL" && declaration.use != "CLOCK" && declaration.use != "POWER" &&
            declaration.use != "GROUND")
            fail(place_of(path, &node), "pin " + declaration.name + " has an unknown use");
        if (!seen.insert(declaration.name).second) fail(place_of(path, &node), "pin " + declaration.name + " is declared twice");
        cell.pins.push_back(declaration);
    }
    if (const toml::array* internal = nets.get_as<toml::array>("internal")) {
        for (const toml::node& node : *internal) {
            const auto name = node.value<std::string>();
            if (!name || !is_net_name(*name)) fail(place_of(path, &node), "bad internal net name");
            if (!seen.insert(*name).second) fail(place_of(path, &node), "net " + *name + " is declared twice");
            cell.internal_nets.push_back(*name);
        }
    }
    for (const std::string rail : {"VDD", "VSS"})
        if (!cell.is_pin(rail)) fail(place_of(path, pins), "the rails need the pin " + rail);
    if (!cell.phase.empty() && !cell.is_pin(cell.phase))
        fail(place_of(path, header.get("phase")), "phase " + cell.phase + " is not a pin");
    for (const auto& [net, column] : cell.straps) {
        const auto declared = std::find_if(cell.pins.begin(), cell.pins.end(), [&](const PinDeclaration& p) { return p.name == net; });
        if (declared == cell.pins.end()) fail(place_of(path, header.get("straps")), "strap " + net + " is not a pin");
        if (declared->use == "POWER" || declared->use == "GROUND" || net == cell.phase)
            fail(place_of(path, header.get("straps")), "strap " + net + " is a rail or the phase");
    }

    // Read the copies of a multi-bit cell in place of its halves
    if (const toml::node* node = root.get("copies")) {
        const toml::table* table = node->as_table();
        if (!table) fail(place_of(path, node), "[copies] is not a table");
        if (root.get("lower") || root.get("upper"))
            fail(place_of(path, node), "a cell with [copies] has no [lower] or [upper] of its own");
        if (!cell.straps.empty()) fail(place_of(path, node), "a cell with [copies] has no straps of its own");
        read_copies(cell, *table, path);
        check_unknown_tables(root, path);
        return cell;
    }

    // Read the strips of each half
    const toml::table& lower = table_at(root, "lower", path);
    const toml::table& upper = table_at(root, "upper", path);
    cell.lower.pmos = strip_at(lower, "pmos", path, &lower, "lower");
    cell.lower.nmos = strip_at(lower, "nmos", path, &lower, "lower");
    cell.upper.pmos = strip_at(upper, "pmos", path, &upper, "upper");
    cell.upper.nmos = strip_at(upper, "nmos", path, &upper, "upper");

    // Check that every net is declared and every pin is driven
    std::set<std::string> used;
    std::set<std::string> driven;
    for (const Strip* strip : {&cell.lower.pmos, &cell.lower.nmos, &cell.upper.pmos, &cell.upper.nmos}) {
        for (const StripElement& e : strip->elements) {
            if (e.kind == StripElement::Kind::Break) continue;
            if (!cell.is_net(e.net))
                throw SourceError(path + ":" + std::to_string(strip->line) + ": unknown net " + e.net);
            used.insert(e.net);
            if (e.kind == StripElement::Kind::Diffusion) driven.insert(e.net);
        }
    }
    for (const PinDeclaration& pin : cell.pins) {
        if (pin.use == "POWER" || pin.use == "GROUND") continue;
        if (!used.count(pin.name)) fail(place_of(path, pins), "pin " + pin.name + " is not connected to any device");
        if (pin.direction == "OUTPUT" && !driven.count(pin.name))
            fail(place_of(path, pins), "output " + pin.name + " is driven by no diffusion");
    }

    check_unknown_tables(root, path);
    return cell;
}

}  // namespace ed
