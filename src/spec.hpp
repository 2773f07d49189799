// Cell specs read from cells/CELL.toml.
#pragma once

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

namespace ixsel {

struct SolverLimits {
    unsigned seed = 1;
    std::uint64_t placement_rlimit = 0;   // z3 resource count for one placement call
    std::uint64_t routing_rlimit = 0;     // z3 resource count for one routing call
    int candidates_per_net = 0;           // first count of candidate trees a net
    int max_candidates_per_net = 0;       // the search adds candidates up to this count
    int placements = 0;                   // solver placements tried at each width, the least net span first
    int placements_listed = 0;            // placements the solver lists at one width to choose them from
    int widths = 0;                       // widths tried before the cell fails: the least, then one site more, ...
    int attempts = 0;                     // routing attempts in all before the cell fails, whatever its width
};

struct CellSpec {
    std::string name;
    std::string family;
    std::string function;
    int drive = 0;
    int height = 0;                  // in rows
    std::vector<std::string> pins;   // port order of every view
    SolverLimits limits;
};

// The families that the generator knows, with their function as the spec must state it.
struct Family {
    const char* name;
    const char* function;
    std::vector<std::string> ports;  // sorted
};
const std::vector<Family>& families();
SolverLimits default_limits();

CellSpec load_spec(const std::filesystem::path& path);
CellSpec parse_spec(const std::string& text, const std::string& source);

}  // namespace ixsel
