// Functional Verilog model of a generated cell, with specify delays once it is characterised.
#pragma once

#include <string>
#include <vector>

#include "netlist.hpp"
#include "spec.hpp"

namespace ixsel {

// One module path: two delays (rise, fall) or six (01, 10, 0z, z1, 1z, z0), in ns.
struct SpecifyPath {
    std::string pin;
    std::string condition;   // Liberty syntax, such as "!D0&D1"; empty for none
    std::vector<double> delays_ns;
};

std::string write_verilog(const CellSpec& spec, const Netlist& netlist, const std::vector<SpecifyPath>& paths = {});

// A Liberty condition in Verilog syntax: "!D0&D1" becomes "!D0 && D1".
std::string verilog_condition(const std::string& liberty);

}  // namespace ixsel
