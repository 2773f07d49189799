// The whole build of one cell: spec, netlist, placement, routing, geometry and views.
#pragma once

#include <cstdint>
#include <filesystem>
#include <string>

#include "geometry.hpp"
#include "netlist.hpp"
#include "placement.hpp"
#include "router.hpp"

namespace ixsel {

struct BuildOptions {
    std::filesystem::path spec;
    std::filesystem::path out = "build";
    std::string kit = "ihp-sg13g2";
    std::filesystem::path pdk_root;
    std::string placer = "z3";  // or "greedy"
};

struct BuildResult {
    CellSpec spec;
    Netlist netlist;
    Placement placement;              // of a double-height cell: the wider half's
    Placement greedy;
    std::vector<Placement> halves, greedy_halves;  // lower and upper half of a double-height cell
    RoutingResult routing;
    Geometry geometry;
    int placements_tried = 0;
    bool placements_complete = true;  // whether the solver found every placement of each width it was asked for
    std::uint64_t placement_rlimit_used = 0;
    std::uint64_t placement_rlimit_max = 0;   // the most that one placement call used
    std::uint64_t routing_rlimit_max = 0;     // the most that one routing call used
};

// Builds the cell and writes its views under options.out. Throws InputError or SolverError, after which the
// cell's views in options.out are the ones that were there before.
BuildResult build_cell(const BuildOptions& options);

// Writes the LEF of the double-height site to PATH.
void write_sites(const BuildOptions& options, const std::filesystem::path& path);

}  // namespace ixsel
