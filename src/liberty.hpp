// Liberty views of characterised cells.
#pragma once

#include <string>
#include <vector>

#include "char.hpp"

namespace ixsel {

// One library of the cells at one corner. Throws InputError naming the cell and table when a table
// misses a point.
std::string write_liberty(const std::string& library, const Corner& corner, const std::vector<CellResult>& cells);

}  // namespace ixsel
