// Cell characteriser
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <mutex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "char/characterise.hpp"
#include "char/config.hpp"
#include "liberty/liberty.hpp"

namespace {

void usage(std::ostream& out) {
    out << "usage: ed-char [OPTION ...] CELL.toml ...\n"
           "Simulates each cell at every sign-off corner and writes one Liberty file a corner.\n"
           "Defaults are in parentheses.\n"
           "\n"
           "  --config FILE    sign-off configuration of the corners and vectors (signoff/ed.toml)\n"
           "  --template FILE  template whose [liberty] table gives thresholds and grids (cells/template.toml)\n"
           "  --extracted DIR  folder of the extracted netlists (build/extracted)\n"
           "  --out DIR        folder of the Liberty files (build/lib)\n"
           "  --work DIR       folder of the ngspice runs and reports (build/char)\n"
           "  --jobs N         ngspice runs at once (one a core)\n"
           "  --pdk-root DIR   folder that holds the kit (PDK_ROOT, else /opt/pdk)\n"
           "  -h, --help       print this usage and exit\n";
}

}  // namespace

int main(int argc, char** argv) {
    std::string config = "signoff/ed.toml";
    std::string template_path = "cells/template.toml";
    std::string extracted = "build/extracted";
    std::string out = "build/lib";
    std::string work = "build/char";
    const char* env_root = std::getenv("PDK_ROOT");
    std::string pdk_root = env_root && *env_root ? env_root : "/opt/pdk";
    int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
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
        } else if (arg == "--config") config = value();
        else if (arg == "--template") template_path = value();
        else if (arg == "--extracted") extracted = value();
        else if (arg == "--out") out = value();
        else if (arg == "--work") work = value();
        else if (arg == "--pdk-root") pdk_root = value();
        else if (arg == "--jobs") jobs = std::atoi(value().c_str());
        else if (arg.size() > 1 && arg[0] == '-') {
            usage(std::cerr);
            return 2;
        } else sources.push_back(arg);
    }
    if (sources.empty() || jobs < 1) {
        usage(std::cerr);
        return 2;
    }

    std::mutex print;
    const auto progress = [&](const std::string& text) {
        const std::lock_guard<std::mutex> lock(print);
        std::cout << "ed-char: " << text << std::endl;
    };

    try {
        // Read every cell source and check its logic before the first run
        std::vector<ed::CellModel> models;
        for (const std::string& source : sources) models.push_back(ed::read_cell_model(source));
        const ed::LibertySetup setup = ed::read_liberty_setup(template_path);
        const ed::SignoffSetup signoff = ed::read_signoff_setup(config);

        // Clear the old libraries, so that a failed run leaves none behind
        for (const ed::spice::Corner& corner : signoff.corners) std::filesystem::remove(out + "/ed_" + corner.name + ".lib");

        // Check each cell's entry, vectors and netlist before the first run
        std::vector<ed::SignoffCell> entries;
        for (const ed::CellModel& model : models) {
            // Take a switch's missing [[cell]] as one with no vectors, since a switch reads none
            const auto found = signoff.cells.find(model.name);
            if (found == signoff.cells.end() && !model.is_switch()) throw ed::CharError(config + ": no [[cell]] entry for " + model.name);
            ed::SignoffCell entry;
            entry.name = model.name;
            if (found != signoff.cells.end()) entry = found->second;
            if (!model.is_switch()) {
                std::vector<std::string> inputs;
                for (const auto& [pin, direction] : model.pins)
                    if (direction == "input") inputs.push_back(pin);
                ed::parse_vectors(entry.rows, inputs, entry.place);
            }
            const std::string netlist = extracted + "/" + model.name + ".spice";
            if (!std::filesystem::exists(netlist)) throw ed::CharError(netlist + ": no extracted netlist; run signoff extract first");
            entries.push_back(entry);
        }

        std::vector<ed::liberty::Library> libraries;
        for (const ed::spice::Corner& corner : signoff.corners) {
            const auto start = std::chrono::steady_clock::now();
            ed::liberty::Library library;
            library.name = "ed_" + corner.name;
            library.header = {"Generated by ed-char from the cells' sources, " + config + " and " + template_path + "; do not edit.",
                              "Simulated on the netlists of signoff extract at corner " + corner.name + "."};
            library.nom_voltage = corner.vdd;
            library.nom_temperature = corner.temp;
            library.thresholds = setup.thresholds;
            library.templates = {
                {"ed_delay", false, "input_net_transition", "total_output_net_capacitance", setup.slews, setup.loads},
                {"ed_energy", true, "input_transition_time", "total_output_net_capacitance", setup.slews, setup.loads},
                {"ed_constraint", false, "constrained_pin_transition", "related_pin_transition", setup.constraint_slews, setup.constraint_slews},
            };

            std::ofstream report_file;
            std::filesystem::create_directories(work);
            report_file.open(work + "/" + corner.name + ".txt");
            for (std::size_t k = 0; k < models.size(); ++k) {
                const ed::CellModel& model = models[k];

                // Characterise in a fresh folder of runs
                ed::CharJob job{model, entries[k], setup, corner, extracted + "/" + model.name + ".spice", pdk_root,
                                work + "/" + model.name + "/" + corner.name, jobs, progress};
                job.netlist = std::filesystem::absolute(job.netlist).string();
                std::filesystem::remove_all(job.work);
                std::vector<std::string> report;
                library.cells.push_back(ed::characterise(job, report));
                for (const std::string& line : report) {
                    progress(model.name + " " + corner.name + ": " + line);
                    report_file << model.name << " " << corner.name << ": " << line << "\n";
                }
            }

            const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::ostringstream took;
            took << std::fixed << std::setprecision(1) << seconds;
            progress(corner.name + " done in " + took.str() + " s");
            libraries.push_back(library);
        }

        // Write the libraries once every corner has passed
        std::filesystem::create_directories(out);
        for (const ed::liberty::Library& library : libraries) {
            ed::liberty::write_library(out + "/" + library.name + ".lib", library);
            progress("wrote " + out + "/" + library.name + ".lib");
        }
    } catch (const std::exception& e) {
        std::cerr << "ed-char: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
