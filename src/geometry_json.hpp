// The cell geometry as JSON, read by the second GDS writer (scripts/gds_klayout.py).
#pragma once

#include <string>

#include "geometry.hpp"
#include "rules.hpp"

namespace ixsel {

std::string geometry_to_json(const Geometry& geometry, const RuleTable& rules);

}  // namespace ixsel
