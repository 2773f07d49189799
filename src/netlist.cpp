#include "netlist.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <regex>
#include <sstream>

namespace ixsel {

namespace {

constexpr const char* kit_cdl = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl";

Coord parse_size(const std::string& text) {
    std::smatch match;
    static const std::regex size_re("([0-9.]+)([un]?)");
    if (!std::regex_match(text, match, size_re)) throw InputError("unreadable size " + text + " in " + kit_cdl);
    double value = std::stod(match[1].str());
    if (match[2] == "u") value *= 1000.0;
    else if (match[2] != "n") value *= 1e9;
    return static_cast<Coord>(std::llround(value));
}

void add(Netlist& netlist, const std::string& name, MosType type, const std::string& drain, const std::string& gate,
         const std::string& source, const UnitSizes& sizes, int fingers) {
    Coord width = type == MosType::N ? sizes.nmos_width : sizes.pmos_width;
    netlist.devices.push_back({name, type, drain, gate, source, width, sizes.length, fingers});
}

// A MUX2I core: the D0 branch conducts while S is low, the D1 branch while S is high, each as LEGS copies of
// the X1 stack with their own inner nodes. PREFIX names the core's devices and inner nodes.
void add_mux2i_core(Netlist& n, const std::string& prefix, const std::string& d0, const std::string& d1,
                    const std::string& select, const std::string& select_b, const std::string& y, int legs,
                    const UnitSizes& s) {
    for (int leg = 1; leg <= legs; ++leg) {
        std::string k = legs == 1 ? "" : "_" + std::to_string(leg);
        std::string n0 = prefix.empty() ? "n0" : prefix + "_n0", n1 = prefix.empty() ? "n1" : prefix + "_n1";
        std::string p0 = prefix.empty() ? "p0" : prefix + "_p0", p1 = prefix.empty() ? "p1" : prefix + "_p1";
        std::string name = prefix.empty() ? "" : "_" + prefix;
        add(n, "MN" + name + "_D0" + k, MosType::N, n0 + k, d0, "VSS", s, 1);
        add(n, "MN" + name + "_D0S" + k, MosType::N, y, select_b, n0 + k, s, 1);
        add(n, "MP" + name + "_D0" + k, MosType::P, p0 + k, d0, "VDD", s, 1);
        add(n, "MP" + name + "_D0S" + k, MosType::P, y, select, p0 + k, s, 1);
        add(n, "MN" + name + "_D1" + k, MosType::N, n1 + k, d1, "VSS", s, 1);
        add(n, "MN" + name + "_D1S" + k, MosType::N, y, select, n1 + k, s, 1);
        add(n, "MP" + name + "_D1" + k, MosType::P, p1 + k, d1, "VDD", s, 1);
        add(n, "MP" + name + "_D1S" + k, MosType::P, y, select_b, p1 + k, s, 1);
    }
}

// S makes SB, and one MUX2I core with a leg a drive drives Y.
void build_mux2i(Netlist& n, int drive, const UnitSizes& s) {
    int inverter = std::max(1, drive / 2);
    add(n, "MN_SB", MosType::N, "SB", "S", "VSS", s, inverter);
    add(n, "MP_SB", MosType::P, "SB", "S", "VDD", s, inverter);
    add_mux2i_core(n, "", "D0", "D1", "S", "SB", "Y", drive, s);
    n.inputs = {"D0", "D1", "S"};
    n.outputs = {"Y"};
}

// Stage one is two MUX2I cores on S0 that make the inner nodes M0 = !(S0 ? D1 : D0) and
// M1 = !(S0 ? D3 : D2). Stage two is a MUX2I core on S1, with a leg a drive, that drives Y from M0 and M1,
// so Y = D[S1,S0]. Stage one and the two inverters stay at one finger.
void build_mux4(Netlist& n, int drive, const UnitSizes& s) {
    add(n, "MN_S0B", MosType::N, "S0B", "S0", "VSS", s, 1);
    add(n, "MP_S0B", MosType::P, "S0B", "S0", "VDD", s, 1);
    add(n, "MN_S1B", MosType::N, "S1B", "S1", "VSS", s, 1);
    add(n, "MP_S1B", MosType::P, "S1B", "S1", "VDD", s, 1);
    add_mux2i_core(n, "A", "D0", "D1", "S0", "S0B", "M0", 1, s);
    add_mux2i_core(n, "B", "D2", "D3", "S0", "S0B", "M1", 1, s);
    add_mux2i_core(n, "", "M0", "M1", "S1", "S1B", "Y", drive, s);
    n.inputs = {"D0", "D1", "D2", "D3", "S0", "S1"};
    n.outputs = {"Y"};
}

// EN makes ENB; the stack is VDD, P(A), P(ENB), Y, N(EN), N(A), VSS. At Xn the stack is n legs, copies of
// the X1 stack with their own inner nodes.
void build_tinv(Netlist& n, int drive, const UnitSizes& s) {
    int inverter = std::max(1, drive / 2);
    add(n, "MN_ENB", MosType::N, "ENB", "EN", "VSS", s, inverter);
    add(n, "MP_ENB", MosType::P, "ENB", "EN", "VDD", s, inverter);
    for (int leg = 1; leg <= drive; ++leg) {
        std::string k = drive == 1 ? "" : "_" + std::to_string(leg);
        add(n, "MN_A" + k, MosType::N, "n0" + k, "A", "VSS", s, 1);
        add(n, "MN_EN" + k, MosType::N, "Y", "EN", "n0" + k, s, 1);
        add(n, "MP_A" + k, MosType::P, "p0" + k, "A", "VDD", s, 1);
        add(n, "MP_EN" + k, MosType::P, "Y", "ENB", "p0" + k, s, 1);
    }
    n.inputs = {"A", "EN"};
    n.outputs = {"Y"};
}

// A NAND of A and EN drives the pull-up, a NOR of A and ENB the pull-down, and the output pair is two folded
// devices of one finger a drive. The front end grows with the drive: its stacked sides are legs with their own
// inner nodes, and its parallel sides devices of as many fingers.
void build_tbuf(Netlist& n, int drive, const UnitSizes& s) {
    int gate = std::max(1, drive / 4);
    int inverter = std::max(1, drive / 8);
    add(n, "MN_ENB", MosType::N, "ENB", "EN", "VSS", s, inverter);
    add(n, "MP_ENB", MosType::P, "ENB", "EN", "VDD", s, inverter);
    add(n, "MP_NA", MosType::P, "PG", "A", "VDD", s, gate);
    add(n, "MP_NEN", MosType::P, "PG", "EN", "VDD", s, gate);
    add(n, "MN_RA", MosType::N, "NG", "A", "VSS", s, gate);
    add(n, "MN_RENB", MosType::N, "NG", "ENB", "VSS", s, gate);
    for (int leg = 1; leg <= gate; ++leg) {
        std::string k = gate == 1 ? "" : "_" + std::to_string(leg);
        add(n, "MN_NA" + k, MosType::N, "PG", "A", "n0" + k, s, 1);
        add(n, "MN_NEN" + k, MosType::N, "n0" + k, "EN", "VSS", s, 1);
        add(n, "MP_RA" + k, MosType::P, "p0" + k, "A", "VDD", s, 1);
        add(n, "MP_RENB" + k, MosType::P, "NG", "ENB", "p0" + k, s, 1);
    }
    add(n, "MP_OUT", MosType::P, "Y", "PG", "VDD", s, drive);
    add(n, "MN_OUT", MosType::N, "Y", "NG", "VSS", s, drive);
    n.inputs = {"A", "EN"};
    n.outputs = {"Y"};
}

std::string microns(Coord nm) {
    std::ostringstream out;
    if (nm >= 1000) out << std::fixed << std::setprecision(3) << nm / 1000.0 << "u";
    else out << std::fixed << std::setprecision(2) << static_cast<double>(nm) << "n";
    return out.str();
}

}  // namespace

bool Netlist::is_port(const std::string& net) const {
    return std::find(ports.begin(), ports.end(), net) != ports.end();
}

UnitSizes read_unit_sizes(const RuleTable& rules) {
    std::ifstream in(rules.kit_root / kit_cdl);
    if (!in) throw InputError("cannot read " + (rules.kit_root / kit_cdl).string());
    std::string line;
    bool inside = false;
    UnitSizes sizes;
    static const std::regex device_re("^M\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(sg13_lv_[np]mos)\\s.*w=(\\S+)\\s+l=(\\S+)");
    while (std::getline(in, line)) {
        if (line.rfind(".SUBCKT sg13g2_inv_1 ", 0) == 0) inside = true;
        else if (inside && line.rfind(".ENDS", 0) == 0) break;
        else if (inside) {
            std::smatch match;
            if (!std::regex_search(line, match, device_re)) continue;
            Coord width = parse_size(match[2].str());
            if (match[1] == nmos_model) sizes.nmos_width = width;
            else sizes.pmos_width = width;
            sizes.length = parse_size(match[3].str());
        }
    }
    if (sizes.nmos_width == 0 || sizes.pmos_width == 0 || sizes.length == 0)
        throw InputError(std::string(kit_cdl) + ": sg13g2_inv_1 has no nmos and pmos sizes");
    return sizes;
}

Netlist build_netlist(const CellSpec& spec, const UnitSizes& sizes) {
    Netlist netlist;
    netlist.cell = spec.name;
    netlist.ports = spec.pins;
    if (spec.family == "MUX2I") build_mux2i(netlist, spec.drive, sizes);
    else if (spec.family == "TINV") build_tinv(netlist, spec.drive, sizes);
    else if (spec.family == "TBUF") build_tbuf(netlist, spec.drive, sizes);
    else if (spec.family == "MUX4") build_mux4(netlist, spec.drive, sizes);
    else throw InputError("unknown family " + spec.family);
    return netlist;
}

std::string write_cdl(const Netlist& netlist) {
    std::ostringstream out;
    out << "* " << netlist.cell << ": written by ixsel from its family topology\n";
    out << ".SUBCKT " << netlist.cell;
    for (const auto& port : netlist.ports) out << " " << port;
    out << "\n*.PININFO";
    for (const auto& port : netlist.ports) {
        char direction = 'B';
        if (std::find(netlist.inputs.begin(), netlist.inputs.end(), port) != netlist.inputs.end()) direction = 'I';
        if (std::find(netlist.outputs.begin(), netlist.outputs.end(), port) != netlist.outputs.end()) direction = 'O';
        out << " " << port << ":" << direction;
    }
    out << "\n";
    for (const auto& device : netlist.devices) {
        bool nmos = device.type == MosType::N;
        out << device.name << " " << device.drain << " " << device.gate << " " << device.source << " "
            << (nmos ? "VSS" : "VDD") << " " << (nmos ? nmos_model : pmos_model) << " m=1 w="
            << microns(device.finger_width * device.fingers) << " l=" << microns(device.length)
            << " ng=" << device.fingers << "\n";
    }
    out << ".ENDS\n";
    return out.str();
}

}  // namespace ixsel
