// GDS II stream of a cell geometry.
#pragma once

#include <filesystem>

#include "geometry.hpp"
#include "rules.hpp"

namespace ixsel {

// Writes one structure named after the cell, with a boundary per shape and a text per label.
// Nothing is left at PATH when the write fails.
void write_gds(const Geometry& geometry, const RuleTable& rules, const std::filesystem::path& path);

}  // namespace ixsel
