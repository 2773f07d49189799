// Functional Verilog model of a generated cell, without timing.
#pragma once

#include <string>

#include "netlist.hpp"
#include "spec.hpp"

namespace ixsel {

std::string write_verilog(const CellSpec& spec, const Netlist& netlist);

}  // namespace ixsel
