// Transistor netlists of the cell families, written out as CDL before any layout.
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "rules.hpp"
#include "spec.hpp"

namespace ixsel {

enum class MosType { N, P };

struct Device {
    std::string name;
    MosType type;
    std::string drain, gate, source;
    Coord finger_width = 0;  // each finger
    Coord length = 0;
    int fingers = 1;
};

struct Netlist {
    std::string cell;
    std::vector<std::string> ports;  // spec order
    std::vector<std::string> inputs, outputs;
    std::vector<Device> devices;

    bool is_port(const std::string& net) const;
    static bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }
};

// Unit finger widths, read from the kit's sg13g2_inv_1 in its CDL.
struct UnitSizes {
    Coord nmos_width = 0, pmos_width = 0, length = 0;
};
UnitSizes read_unit_sizes(const RuleTable& rules);

Netlist build_netlist(const CellSpec& spec, const UnitSizes& sizes);
std::string write_cdl(const Netlist& netlist);

// Device models of the kit
inline constexpr const char* nmos_model = "sg13_lv_nmos";
inline constexpr const char* pmos_model = "sg13_lv_pmos";

}  // namespace ixsel
