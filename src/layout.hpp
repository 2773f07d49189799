// Device geometry from a placement, and the drawn cell from a placement and its routing.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "conflicts.hpp"
#include "geometry.hpp"
#include "netlist.hpp"
#include "placement.hpp"
#include "template.hpp"

namespace ixsel {

struct ContactColumn {
    MosType row;
    Coord x = 0;
    std::string net;
    std::vector<Rect> contacts;
    Rect metal;  // Metal1 over the contacts, down to VSS or up to VDD for a supply net
};

struct GateColumn {
    int column = 0;
    Coord x = 0;
    std::string n_net, p_net;  // gate nets of the N and the P finger
};

enum class PadLevel { N, P };

// The placed devices before routing: diffusions, contacts and gate columns.
struct Frame {
    Coord width = 0, height = 0;
    Template tmpl;
    std::vector<Rect> n_diffusions, p_diffusions;
    std::vector<ContactColumn> contacts;
    std::vector<GateColumn> gates;
};

Frame build_frame(const Placement& placement, const Netlist& netlist, const Template& tmpl, const RuleTable& rules);

// pad geometry of gate column X at LEVEL
Coord pad_y(const Frame& frame, PadLevel level);
Rect pad_metal(const Frame& frame, const RuleTable& rules, Coord x, PadLevel level);

struct PadChoice {
    int column = 0;
    PadLevel level = PadLevel::N;
    bool operator<(const PadChoice& other) const {
        return column != other.column ? column < other.column : level < other.level;
    }
};

// One routed net: its wires, vias, the pads that it uses and the pin shape.
struct NetRoute {
    std::string net;
    std::vector<NetRect> shapes;  // Metal1, Via1, Metal2 of the route, pad landings and pin shape
    std::vector<PadChoice> pads;
    Rect pin;                     // Metal1 strip that carries the pin's via crossings (ports only)
    long long cost = 0;
};

Geometry draw_cell(const std::string& cell, const Frame& frame, const std::vector<NetRoute>& routes,
                   const Netlist& netlist, const RuleTable& rules);

}  // namespace ixsel
