// ixsel: generates selector and three-state cells for IHP SG13G2.
#include <cstdlib>
#include <iostream>

#include <CLI/CLI.hpp>

#include "generator.hpp"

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

    CLI11_PARSE(app, argc, argv);

    if (root.empty()) {
        std::cerr << "ixsel: error: no PDK root: set PDK_ROOT or give --pdk-root\n";
        return 1;
    }
    options.pdk_root = root;
    try {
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
