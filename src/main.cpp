// ixsel: generates selector and three-state cells for IHP SG13G2.
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sched.h>

#include <CLI/CLI.hpp>

#include "char.hpp"
#include "generator.hpp"

namespace {

// Refuse an output folder that is a file, or lies under one, before any work: the writers would fail later with
// a bare filesystem error.
void require_folder(const std::filesystem::path& out) {
    std::error_code error;
    for (auto path = out; path != path.parent_path(); path = path.parent_path()) {
        auto status = std::filesystem::status(path, error);
        if (status.type() == std::filesystem::file_type::not_found) continue;
        if (error) throw ixsel::InputError("--out " + out.string() + ": cannot read " + path.string() + ": " + error.message());
        if (std::filesystem::is_directory(status)) return;
        if (path == out) throw ixsel::InputError("--out " + out.string() + " is not a folder");
        throw ixsel::InputError("--out " + out.string() + " lies under " + path.string() + ", which is not a folder");
    }
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"ixsel: selector and three-state cells for IHP SG13G2"};
    app.require_subcommand(1);

    ixsel::BuildOptions options;
    const char* pdk_root = std::getenv("PDK_ROOT");
    std::string root = pdk_root ? pdk_root : "";
    auto* build = app.add_subcommand("build", "generate one cell's layout, schematic, abstract and model");
    build->add_option("--spec", options.spec, "cell spec (cells/CELL.toml)")->required();
    build->add_option("--out", options.out, "output folder")->capture_default_str();
    build->add_option("--kit", options.kit, "process kit under the PDK root")->capture_default_str();
    build->add_option("--pdk-root", root, "PDK root (default: $PDK_ROOT)");
    build->add_option("--placer", options.placer, "z3 or greedy")->capture_default_str();

    std::filesystem::path sites_out = "build/lef/ixsel_sites.lef";
    auto* sites = app.add_subcommand("sites", "write the LEF of the double-height site");
    sites->add_option("--out", sites_out, "output file")->capture_default_str();
    sites->add_option("--kit", options.kit, "process kit under the PDK root")->capture_default_str();
    sites->add_option("--pdk-root", root, "PDK root (default: $PDK_ROOT)");

    ixsel::CharOptions char_options;
    cpu_set_t allowed;
    char_options.workers = sched_getaffinity(0, sizeof(allowed), &allowed) == 0 ? CPU_COUNT(&allowed) : 1;
    auto* characterise = app.add_subcommand("char", "characterise extracted cells with ngspice: Liberty, Verilog specify, report");
    characterise->add_option("--spec", char_options.specs, "cell specs (cells/CELL.toml)")->required();
    characterise->add_option("--extracted", char_options.extracted, "folder of CELL.spice from signoff extract")->capture_default_str();
    characterise->add_option("--lef", char_options.lef, "folder of the built CELL.lef")->capture_default_str();
    characterise->add_option("--out", char_options.out, "output folder")->capture_default_str();
    characterise->add_option("--kit", char_options.kit, "process kit under the PDK root")->capture_default_str();
    characterise->add_option("--pdk-root", root, "PDK root (default: $PDK_ROOT)");
    characterise->add_option("--workers", char_options.workers, "ngspice runs at once (default: the cores this process may use, as nproc counts them)");
    characterise->add_option("--ngspice", char_options.ngspice, "ngspice program")->capture_default_str();

    CLI11_PARSE(app, argc, argv);

    if (root.empty()) {
        std::cerr << "ixsel: error: no PDK root: set PDK_ROOT or give --pdk-root\n";
        return 1;
    }
    options.pdk_root = root;
    char_options.pdk_root = root;
    if (*sites) {
        try {
            ixsel::write_sites(options, sites_out);
        } catch (const std::exception& error) {
            std::cerr << "ixsel: error: " << error.what() << "\n";
            return 1;
        }
        return 0;
    }
    if (*characterise) {
        try {
            require_folder(char_options.out);
            auto result = ixsel::characterise(char_options);
            ixsel::write_char_views(result, char_options);
            for (const auto& cost : result.costs)
                std::cout << cost.cell << " " << cost.corner << ": " << cost.transients << " transients, " << cost.cpu_seconds
                          << " CPU s\n";
        } catch (const std::exception& error) {
            std::cerr << "ixsel: error: " << error.what() << "\n";
            return 1;
        }
        return 0;
    }
    try {
        require_folder(options.out);
        auto result = ixsel::build_cell(options);
        std::cout << result.spec.name << ": " << result.placement.sites << " sites (greedy "
                  << result.greedy.sites << "), " << result.placements_tried << " placements, "
                  << result.routing.candidates << " route candidates\n";
    } catch (const ixsel::InputError& error) {
        std::cerr << "ixsel: error: " << error.what() << "\n";
        return 1;
    } catch (const ixsel::SolverError& error) {
        std::cerr << "ixsel: error: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "ixsel: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
