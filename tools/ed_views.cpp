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

void usage() {
    std::cerr << "usage: ed-views --typical CORNER [--lib-dir DIR] [--template FILE] [--layout-dir DIR]\n"
                 "                [--verilog-out DIR] [--datasheet-out DIR] [--figures FILE] [--config FILE] CELL.toml ...\n";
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
    std::vector<std::string> sources;

    // Read the command line
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        const auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                usage();
                std::exit(2);
            }
            return argv[++i];
        };
        if (arg == "--typical") typical = value();
        else if (arg == "--lib-dir") lib_dir = value();
        else if (arg == "--template") template_path = value();
        else if (arg == "--layout-dir") layout_dir = value();
        else if (arg == "--verilog-out") verilog_out = value();
        else if (arg == "--datasheet-out") datasheet_out = value();
        else if (arg == "--figures") figures_path = value();
        else if (arg == "--config") config = value();
        else if (arg.size() > 1 && arg[0] == '-') {
            usage();
            return 2;
        } else sources.push_back(arg);
    }
    if (sources.empty() || typical.empty() || (verilog_out.empty() && datasheet_out.empty())) {
        usage();
        return 2;
    }

    try {
        const ed::LibertySetup setup = ed::read_liberty_setup(template_path);
        const ed::views::Nominal nominal{setup.nominal_slew, setup.nominal_load};

        // Find the corners, one library each, the typical one first
        std::vector<std::string> names{typical};
        std::error_code error;
        if (std::filesystem::is_directory(lib_dir, error)) {
            for (const auto& entry : std::filesystem::directory_iterator(lib_dir)) {
                const std::string file = entry.path().filename().string();
                if (file.size() <= 7 || file.compare(0, 3, "ed_") != 0 || file.compare(file.size() - 4, 4, ".lib") != 0) continue;
                const std::string name = file.substr(3, file.size() - 7);
                if (name != typical) names.push_back(name);
            }
        }
        std::sort(names.begin() + 1, names.end());
        std::vector<ed::views::CornerLibrary> corners;
        for (const std::string& name : names) {
            const std::string path = lib_dir + "/ed_" + name + ".lib";
            corners.push_back({name, path, ed::liberty::read_file(path)});
        }

        std::optional<ed::views::Figures> figures;
        if (!figures_path.empty()) figures = ed::views::read_figures(figures_path, names);
        std::optional<ed::SignoffSetup> signoff;

        for (const std::string& source : sources) {
            const ed::CellModel model = ed::read_cell_model(source);
            const std::string verilog_path = verilog_out + "/" + model.name + ".v";
            const std::string datasheet_path = datasheet_out + "/" + model.name + ".rst";
            const std::string svg_path = layout_dir + "/svg/" + model.name + ".svg";
            const std::string svg_copy = datasheet_out + "/" + model.name + ".svg";

            // Make every view of the cell before writing any
            std::string verilog;
            std::string datasheet;
            try {
                if (!verilog_out.empty()) verilog = ed::views::cell_verilog(model, corners.front().library, corners.front().path, nominal);
                if (!datasheet_out.empty()) {
                    // Find the bench of a switch in the sign-off configuration
                    ed::views::SwitchBench bench;
                    if (model.is_switch()) {
                        if (!signoff) signoff = ed::read_signoff_setup(config);
                        bench = ed::views::switch_bench(*signoff, config, model.name);
                    }
                    datasheet = ed::views::cell_datasheet({model, corners, nominal, template_path,
                                                           layout_dir + "/lef/" + model.name + ".lef", figures ? &*figures : nullptr, bench});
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
