// LEF macro of a generated cell.
#pragma once

#include <string>

#include "geometry.hpp"
#include "netlist.hpp"
#include "rules.hpp"

namespace ixsel {

// Pins follow the netlist's port order, which is also the CDL .SUBCKT order.
std::string write_lef(const Geometry& geometry, const Netlist& netlist, const RuleTable& rules);

// The site of the double-height cells: the kit's site width, twice its height.
std::string write_sites_lef(const RuleTable& rules);

}  // namespace ixsel
