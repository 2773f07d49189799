#include "lef.hpp"

#include <algorithm>
#include <cstdlib>
#include <map>
#include <sstream>
#include <vector>

#include "template.hpp"

namespace ixsel {

namespace {

// nanometres as micrometres with at most three decimals
std::string microns(Coord nm) {
    std::string text = nm < 0 ? "-" : "";
    Coord magnitude = nm < 0 ? -nm : nm;
    text += std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction != 0) {
        std::string digits = std::to_string(fraction);
        digits.insert(0, 3 - digits.size(), '0');
        while (digits.back() == '0') digits.pop_back();
        text += "." + digits;
    }
    return text;
}

std::vector<Rect> sorted_unique(std::vector<Rect> rects) {
    std::sort(rects.begin(), rects.end());
    rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
    return rects;
}

void write_rects(std::ostringstream& out, const std::vector<Rect>& rects, const std::string& indent) {
    for (const auto& r : sorted_unique(rects))
        out << indent << "RECT " << microns(r.x0) << " " << microns(r.y0) << " " << microns(r.x1) << " "
            << microns(r.y1) << " ;\n";
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

}  // namespace

std::string write_lef(const Geometry& geometry, const Netlist& netlist, const RuleTable& rules) {
    if (geometry.cell != netlist.cell)
        throw InputError("LEF of " + geometry.cell + " with the netlist of " + netlist.cell);
    if (rules.site_name.empty()) throw InputError(geometry.cell + ": LEF without a site name");
    const std::string& cell = geometry.cell;

    // Metal1 by net, obstructions
    std::map<std::string, std::vector<Rect>> port_rects;
    std::vector<Rect> metal1_obstructions, metal2_obstructions;
    for (const auto& shape : geometry.shapes) {
        if (shape.layer == Layer::Metal1) {
            if (netlist.is_port(shape.net)) port_rects[shape.net].push_back(shape.rect);
            else metal1_obstructions.push_back(shape.rect);
        } else if (shape.layer == Layer::Metal2) {
            metal2_obstructions.push_back(shape.rect);
        }
    }

    std::ostringstream out;
    out << "# " << cell << ".lef: written by ixsel from the cell geometry\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
    out << "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n";

    out << "MACRO " << cell << "\n";
    out << "  CLASS CORE ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell << " 0 0 ;\n";
    out << "  SIZE " << microns(geometry.width) << " BY " << microns(geometry.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << rules.site_name << " ;\n";

    // pins
    for (const auto& port : netlist.ports) {
        auto rects = port_rects.find(port);
        if (rects == port_rects.end()) throw InputError(cell + ": pin " + port + " has no Metal1 shape");
        std::string direction = "INOUT";
        if (contains(netlist.inputs, port)) direction = "INPUT";
        else if (contains(netlist.outputs, port)) direction = "OUTPUT";
        std::string use = port == "VDD" ? "POWER" : port == "VSS" ? "GROUND" : "SIGNAL";

        out << "  PIN " << port << "\n";
        out << "    DIRECTION " << direction << " ;\n";
        out << "    USE " << use << " ;\n";
        if (Netlist::is_supply(port)) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        out << "      LAYER Metal1 ;\n";
        write_rects(out, rects->second, "        ");
        out << "    END\n";
        out << "  END " << port << "\n";
    }

    // obstructions
    if (!metal1_obstructions.empty() || !metal2_obstructions.empty()) {
        out << "  OBS\n";
        if (!metal1_obstructions.empty()) {
            out << "    LAYER Metal1 ;\n";
            write_rects(out, metal1_obstructions, "      ");
        }
        if (!metal2_obstructions.empty()) {
            out << "    LAYER Metal2 ;\n";
            write_rects(out, metal2_obstructions, "      ");
        }
        out << "  END\n";
    }

    out << "END " << cell << "\n\n";
    out << "END LIBRARY\n";
    return out.str();
}

std::string write_sites_lef(const RuleTable& rules) {
    if (rules.site_width <= 0 || rules.site_height <= 0) throw InputError("no site size in the rule table");
    std::ostringstream out;
    out << "# ixsel_sites.lef: written by ixsel from the kit's " << rules.site_name << "\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
    out << "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n";
    out << "SITE " << double_site_name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY Y ;\n";
    out << "  SIZE " << microns(rules.site_width) << " BY " << microns(2 * rules.site_height) << " ;\n";
    out << "END " << double_site_name << "\n\n";
    out << "END LIBRARY\n";
    return out.str();
}

}  // namespace ixsel
