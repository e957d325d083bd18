// Verilog and datasheet writer
#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

#include "char/config.hpp"
#include "liberty/liberty.hpp"
#include "views/datasheet.hpp"
#include "views/verilog.hpp"

namespace {

void usage(std::ostream& out) {
    out << "usage: ed-views --typical CORNER [OPTION ...] CELL.toml ...\n"
           "Writes each cell's Verilog model and datasheet from the Liberty files of ed-char. Give\n"
           "--verilog-out, --datasheet-out or both. Defaults are in parentheses.\n"
           "\n"
           "  --typical CORNER     corner whose library the Verilog delays and the datasheet quote first\n"
           "  --lib-dir DIR        folder of the libraries, one ed_CORNER.lib a corner (build/lib)\n"
           "  --template FILE      template whose [liberty] table gives the nominal point (cells/template.toml)\n"
           "  --layout-dir DIR     folder whose lef/ and svg/ hold the cells' views (build)\n"
           "  --verilog-out DIR    write the Verilog models here\n"
           "  --datasheet-out DIR  write the datasheets and their drawings here\n"
           "  --figures FILE       bench figures that the datasheets quote\n"
           "  --config FILE        sign-off configuration that names a switch's bench (signoff/ed.toml)\n"
           "  --pending FILE       list of open items, whose rows the datasheets quote (signoff/pending)\n"
           "  -h, --help           print this usage and exit\n";
}

void write_text(const std::string& path, const std::string& text) {
    std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (file) file << text;
    file.close();
    if (!file) throw ed::views::ViewError(path + ": cannot write: " + std::strerror(errno));
}

}  // namespace

int main(int argc, char** argv) {
    std::string typical;
    std::string lib_dir = "build/lib";
    std::string template_path = "cells/template.toml";
    std::string layout_dir = "build";
    std::string verilog_out;
    std::string datasheet_out;
    std::string figures_path;
    std::string config = "signoff/ed.toml";
    std::string pending = "signoff/pending";
    std::vector<std::string> sources;

    // Read the command line
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        const auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                usage(std::cerr);
                std::exit(2);
            }
            return argv[++i];
        };
        if (arg == "--help" || arg == "-h") {
            usage(std::cout);
            return 0;
        } else if (arg == "--typical") typical = value();
        else if (arg == "--lib-dir") lib_dir = value();
        else if (arg == "--template") template_path = value();
        else if (arg == "--layout-dir") layout_dir = value();
        else if (arg == "--verilog-out") verilog_out = value();
        else if (arg == "--datasheet-out") datasheet_out = value();
        else if (arg == "--figures") figures_path = value();
        else if (arg == "--config") config = value();
        else if (arg == "--pending") pending = value();
        else if (arg.size() > 1 && arg[0] == '-') {
            usage(std::cerr);
            return 2;
        } else sources.push_back(arg);
    }
    if (sources.empty() || typical.empty() || (verilog_out.empty() && datasheet_out.empty())) {
        usage(std::cerr);
        return 2;
    }

    try {
        const ed::LibertySetup setup = ed::read_liberty_setup(template_path);
        const ed::views::Nominal nominal{setup.nominal_slew, setup.nominal_load};

        // Read every cell source and check its logic before reading any library
        std::vector<ed::CellModel> models;
        for (const std::string& source : sources) models.push_back(ed::read_cell_model(source));

        // Find the corners, one library each, the typical one first
        std::vector<std::string> found;
        std::error_code error;
        if (!std::filesystem::is_directory(lib_dir, error)) throw ed::views::ViewError("--lib-dir " + lib_dir + " is not a folder");
        for (const auto& entry : std::filesystem::directory_iterator(lib_dir)) {
            const std::string file = entry.path().filename().string();
            if (file.size() <= 7 || file.compare(0, 3, "ed_") != 0 || file.compare(file.size() - 4, 4, ".lib") != 0) continue;
            found.push_back(file.substr(3, file.size() - 7));
        }
        std::sort(found.begin(), found.end());
        if (std::find(found.begin(), found.end(), typical) == found.end()) {
            std::string valid;
            for (const std::string& name : found) valid += (valid.empty() ? "" : ", ") + name;
            throw ed::views::ViewError("--typical " + typical + ": " + lib_dir + " has no ed_" + typical + ".lib; " +
                                       (found.empty() ? "it holds no corner's library" : "its corners are " + valid));
        }
        std::vector<std::string> names{typical};
        for (const std::string& name : found)
            if (name != typical) names.push_back(name);
        std::vector<ed::views::CornerLibrary> corners;
        for (const std::string& name : names) {
            const std::string path = lib_dir + "/ed_" + name + ".lib";
            corners.push_back({name, path, ed::liberty::read_file(path)});
        }

        std::optional<ed::views::Figures> figures;
        if (!figures_path.empty()) figures = ed::views::read_figures(figures_path, names);
        std::optional<ed::SignoffSetup> signoff;
        std::optional<ed::views::OpenItems> open_items;
        if (!datasheet_out.empty()) open_items = ed::views::read_open_items(pending);

        for (const ed::CellModel& model : models) {
            const std::string verilog_path = verilog_out + "/" + model.name + ".v";
            const std::string datasheet_path = datasheet_out + "/" + model.name + ".rst";
            const std::string svg_path = layout_dir + "/svg/" + model.name + ".svg";
            const std::string svg_copy = datasheet_out + "/" + model.name + ".svg";

            // Make every view of the cell before writing any
            std::string verilog;
            std::string datasheet;
            try {
                // Quote a switch that gates a clock at its own nominal load
                const ed::views::Nominal point{nominal.slew, model.nominal_load > 0 ? model.nominal_load : nominal.load};
                if (!verilog_out.empty()) verilog = ed::views::cell_verilog(model, corners.front().library, corners.front().path, point);
                if (!datasheet_out.empty()) {
                    // Find the bench that stands in for the logic of a switch with no function
                    ed::views::SwitchBench bench;
                    if (model.is_switch() && model.functions.empty()) {
                        if (!signoff) signoff = ed::read_signoff_setup(config);
                        bench = ed::views::switch_bench(*signoff, config, model.name);
                    }
                    datasheet = ed::views::cell_datasheet({model, corners, point, setup.loads.front(), template_path,
                                                           layout_dir + "/lef/" + model.name + ".lef", figures ? &*figures : nullptr, bench,
                                                           &*open_items});
                    if (!std::filesystem::is_regular_file(svg_path, error)) throw ed::views::ViewError(svg_path + ": cannot open: no such file");
                }
            } catch (const std::exception&) {
                // Remove the old views, so that a failed run leaves none behind
                if (!verilog_out.empty()) std::filesystem::remove(verilog_path, error);
                if (!datasheet_out.empty()) {
                    std::filesystem::remove(datasheet_path, error);
                    std::filesystem::remove(svg_copy, error);
                }
                throw;
            }

            // Write the views
            if (!verilog_out.empty()) {
                write_text(verilog_path, verilog);
                std::cout << "ed-views: wrote " << verilog_path << "\n";
            }
            if (!datasheet_out.empty()) {
                write_text(datasheet_path, datasheet);
                std::cout << "ed-views: wrote " << datasheet_path << "\n";
                std::filesystem::copy_file(svg_path, svg_copy, std::filesystem::copy_options::overwrite_existing);
                std::cout << "ed-views: wrote " << svg_copy << "\n";
            }
        }
    } catch (const std::exception& e) {
        std::cerr << "ed-views: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
