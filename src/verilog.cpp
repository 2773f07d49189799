#include "verilog.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <vector>

#include "rules.hpp"

namespace ixsel {

namespace {

std::string family_function(const std::string& family) {
    if (family == "MUX2I") return "  assign Y = ~(S ? D1 : D0);\n";
    if (family == "TINV") return "  notif1 (Y, A, EN);\n";
    if (family == "TBUF") return "  bufif1 (Y, A, EN);\n";
    if (family == "MUX4") return "  assign Y = S1 ? (S0 ? D3 : D2) : (S0 ? D1 : D0);\n";
    throw InputError("no Verilog model for the family " + family);
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

}  // namespace

std::string verilog_condition(const std::string& liberty) {
    std::string text;
    for (char c : liberty) {
        if (c == '&') text += " && ";
        else if (c == '|') text += " || ";
        else if (c == ' ') continue;
        else text += c;
    }
    return text;
}

std::string write_verilog(const CellSpec& spec, const Netlist& netlist, const std::vector<SpecifyPath>& paths) {
    std::string function = family_function(spec.family);
    if (spec.name != netlist.cell) throw InputError("Verilog of " + spec.name + " with the netlist of " + netlist.cell);

    std::vector<std::string> signals;
    for (const auto& port : netlist.ports)
        if (!Netlist::is_supply(port)) signals.push_back(port);

    std::ostringstream out;
    out << "// " << spec.name << ".v: written by ixsel from the " << spec.family << " family\n";
    out << "`timescale 1ns/1ps\n\n";

    out << "module " << spec.name << " (";
    for (size_t i = 0; i < signals.size(); ++i) out << (i ? ", " : "") << signals[i];
    out << ");\n";

    // port directions
    for (const auto& port : signals) {
        if (contains(netlist.inputs, port)) out << "  input " << port << ";\n";
        else if (contains(netlist.outputs, port)) out << "  output " << port << ";\n";
        else throw InputError(spec.name + ": port " + port + " is neither an input nor an output");
    }

    out << "\n" << function;

    // module paths, rounded to 1 ps
    if (!paths.empty()) {
        out << "\n  specify\n";
        for (const auto& path : paths) {
            if (path.delays_ns.size() != 2 && path.delays_ns.size() != 6)
                throw InputError(spec.name + ": a module path from " + path.pin + " needs 2 or 6 delays");
            if (!contains(netlist.inputs, path.pin)) throw InputError(spec.name + ": no input " + path.pin + " for a module path");
            out << "    ";
            if (!path.condition.empty()) out << "if (" << verilog_condition(path.condition) << ") ";
            out << "(" << path.pin << " => Y) = (";
            for (size_t i = 0; i < path.delays_ns.size(); ++i) {
                double ps = std::round(path.delays_ns[i] * 1000);
                out << (i ? ", " : "") << std::fixed << std::setprecision(3) << ps / 1000;
            }
            out << ");\n";
        }
        out << "  endspecify\n";
    }
    out << "endmodule\n";
    return out.str();
}

}  // namespace ixsel
