// Specs and unit sizes of the families at any drive, for the unit tests that need no kit, and the pending list.
#pragma once

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist.hpp"
#include "spec.hpp"

namespace ixsel::cases {

inline CellSpec family_spec(const std::string& family, int drive) {
    CellSpec spec;
    spec.family = family;
    spec.drive = drive;
    spec.name = family + "_X" + std::to_string(drive);
    if (family == "MUX2I") spec.pins = {"D0", "D1", "S", "Y", "VDD", "VSS"};
    else if (family == "MUX4") spec.pins = {"D0", "D1", "D2", "D3", "S0", "S1", "Y", "VDD", "VSS"};
    else spec.pins = {"A", "EN", "Y", "VDD", "VSS"};
    return spec;
}

// the finger sizes of sg13g2_inv_1
inline UnitSizes inverter_sizes() {
    UnitSizes sizes;
    sizes.nmos_width = 740;
    sizes.pmos_width = 1120;
    sizes.length = 130;
    return sizes;
}

// whether signoff/pending has a row with KEY
inline bool pending_row(const std::string& key) {
    std::ifstream in(std::string(IXSEL_SOURCE_DIR) + "/signoff/pending");
    if (!in) throw std::runtime_error("cannot read signoff/pending");
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        if (words >> first && first == key) return true;
    }
    return false;
}

}  // namespace ixsel::cases
