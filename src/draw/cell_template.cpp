// Cell template
#include "draw/cell_template.hpp"

#include <filesystem>

#include <toml++/toml.hpp>

#include "symbolic/source.hpp"

namespace ed {

namespace {

struct Reader {
    const std::string& path;
    const toml::table& root;

    const toml::table& table(const std::string& key) const {
        const toml::table* t = root.get_as<toml::table>(key);
        if (!t) throw SourceError(path + ":1: missing table [" + key + "]");
        return *t;
    }

    const toml::node& node(const std::string& section, const std::string& key) const {
        const toml::table& t = table(section);
        const toml::node* n = t.get(key);
        if (!n) throw SourceError(path + ":" + std::to_string(t.source().begin.line) + ": [" + section + "] lacks " + key);
        return *n;
    }

    Coord length(const std::string& section, const std::string& key) const {
        const toml::node& n = node(section, key);
        const auto value = n.value<double>();
        if (!value) throw SourceError(path + ":" + std::to_string(n.source().begin.line) + ": " + key + " is not a number");
        return to_nm(*value);
    }

    double number(const std::string& section, const std::string& key) const {
        const toml::node& n = node(section, key);
        const auto value = n.value<double>();
        if (!value) throw SourceError(path + ":" + std::to_string(n.source().begin.line) + ": " + key + " is not a number");
        return *value;
    }

    int count(const std::string& section, const std::string& key) const {
        const toml::node& n = node(section, key);
        if (!n.is_integer()) throw SourceError(path + ":" + std::to_string(n.source().begin.line) + ": " + key + " is not an integer");
        return static_cast<int>(*n.value<int64_t>());
    }
};

}  // namespace

CellTemplate read_template(const std::string& path) {
    if (!std::filesystem::exists(path)) throw SourceError(path + ":0: no such template");
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw SourceError(path + ":" + std::to_string(e.source().begin.line) + ": " + std::string(e.description()));
    }
    const Reader in{path, root};

    CellTemplate t;
    const toml::node& site = in.node("template", "site");
    if (!site.is_string()) throw SourceError(path + ":" + std::to_string(site.source().begin.line) + ": site is not a name");
    t.site = *site.value<std::string>();
    t.height = in.length("template", "height");
    t.site_width = in.length("template", "site_width");
    t.rail_width = in.length("template", "rail_width");
    t.tap_activ_half_height = in.length("taps", "activ_half_height");
    t.tap_psd_half_height = in.length("taps", "psd_half_height");
    t.nwell_lower_edge = in.length("wells", "nwell_lower_edge");
    t.nwell_side_overhang = in.length("wells", "nwell_side_overhang");
    t.psd_lower_edge = in.length("wells", "psd_lower_edge");
    t.psd_upper_edge = in.length("wells", "psd_upper_edge");
    t.psd_side_overhang = in.length("wells", "psd_side_overhang");
    t.nmos_activ_bottom = in.length("devices", "nmos_activ_bottom");
    t.pmos_activ_bottom = in.length("devices", "pmos_activ_bottom");
    t.nmos_gate_row = in.count("devices", "nmos_gate_row");
    t.pmos_gate_row = in.count("devices", "pmos_gate_row");
    t.phase_track_row = in.count("devices", "phase_track_row");
    t.strap_end_row = in.count("devices", "strap_end_row");
    t.first_contact_column = in.count("devices", "first_contact_column");
    t.output_match = in.number("matching", "output_capacitance_ff") * 1e-15;
    if (!(t.output_match > 0)) throw SourceError(path + ": [matching] output_capacitance_ff must be positive");
    t.delay_match = in.number("matching", "delay_ps") * 1e-12;
    if (!(t.delay_match > 0)) throw SourceError(path + ": [matching] delay_ps must be positive");

    const toml::node& blocked = in.node("grid", "blocked_rows");
    const toml::array* rows = blocked.as_array();
    if (!rows) throw SourceError(path + ":" + std::to_string(blocked.source().begin.line) + ": blocked_rows is not a list");
    for (const toml::node& row : *rows) {
        if (!row.is_integer()) throw SourceError(path + ":" + std::to_string(row.source().begin.line) + ": a blocked row is not an integer");
        t.blocked_rows.push_back(static_cast<int>(*row.value<int64_t>()));
    }
    return t;
}

}  // namespace ed
