// Template document against its numbers
#include <catch2/catch_test_macros.hpp>

#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include <toml++/toml.hpp>

namespace {

const std::string kSource = ED_SOURCE_DIR;

// Reads the Key and Value columns of the Numbers table in doc/template.rst
std::map<std::string, std::string> document_numbers(const std::string& path) {
    std::ifstream in(path);
    REQUIRE(in.good());
    std::map<std::string, std::string> found;
    const std::regex row(R"(^([a-z_]+\.[a-z_]+)\s+(\[[^\]]*\]|\S+)\s+\S.*$)");
    for (std::string line; std::getline(in, line);) {
        std::smatch m;
        if (std::regex_match(line, m, row)) {
            INFO(line);
            REQUIRE(found.emplace(m[1], m[2]).second);
        }
    }
    return found;
}

// Writes a name, a count or a list as the document writes it
std::string shown(const toml::node& node) {
    if (const auto text = node.value_exact<std::string>()) return *text;
    if (const auto whole = node.value_exact<int64_t>()) return std::to_string(*whole);
    if (const auto real = node.value_exact<double>()) {
        std::ostringstream out;
        out << *real;
        return out.str();
    }
    if (const toml::array* list = node.as_array()) {
        std::string out = "[";
        for (std::size_t i = 0; i < list->size(); ++i) out += (i ? ", " : "") + shown(*list->get(i));
        return out + "]";
    }
    return "?";
}

}  // namespace

TEST_CASE("template: the document's table equals cells/template.toml", "[template]") {
    std::cout << "template: doc/template.rst against cells/template.toml\n";
    const auto document = document_numbers(kSource + "/doc/template.rst");
    const toml::table file = toml::parse_file(kSource + "/cells/template.toml");

    std::size_t compared = 0;
    for (const auto& [section, table] : file) {
        REQUIRE(table.is_table());
        for (const auto& [key, value] : *table.as_table()) {
            const std::string name = std::string(section.str()) + "." + std::string(key.str());
            INFO(name);
            REQUIRE(document.count(name) == 1);
            if (value.is_floating_point())
                CHECK(std::stod(document.at(name)) == *value.value_exact<double>());
            else
                CHECK(document.at(name) == shown(value));
            ++compared;
        }
    }
    CHECK(compared == document.size());
}
