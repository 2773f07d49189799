// Routing of a single-height cell on Metal1 and GatPoly, on a grid fixed by the placement: a maze search finds
// candidate trees for each net, and z3 chooses one tree a net so that no two chosen trees break a spacing
// rule. Every candidate is checked on its own first.
#pragma once

#include <cstdint>
#include <vector>

#include "layout.hpp"
#include "spec.hpp"

namespace ixsel {

struct RoutingResult {
    bool routed = false;
    std::vector<NetRoute> routes;
    int candidates = 0;            // candidates in the last z3 call
    int conflicts = 0;             // conflicting pairs in the last z3 call
    std::uint64_t rlimit_used = 0; // summed over the z3 calls
    std::uint64_t rlimit_max = 0;  // the most that one z3 call used
    std::string unrouted;          // nets that had no valid candidate, when routed is false
};

RoutingResult route_cell(const Frame& frame, const Netlist& netlist, const RuleTable& rules, const CellSpec& spec);

// The straps that route_cell draws before it routes, one entry for each: a unit's Metal1 comb over its contacts
// of one net, or its poly strap over its gates of one net, where the strap fits.
std::vector<NetRoute> unit_straps(const Frame& frame, const Netlist& netlist, const RuleTable& rules, const CellSpec& spec);

}  // namespace ixsel
