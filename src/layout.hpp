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

// Contacts of a diffusion with the Metal1 over them, at one height in the row.
struct ContactPlace {
    std::vector<Rect> contacts;
    Rect metal;  // down to VSS or up to VDD for a supply net
};

// A supply net's contacts stand at the outer edge of the row and join the rail. Any other net's contacts may
// stand at the outer edge or at the inner one, as the router chooses, so that a wire can pass on either side.
struct ContactColumn {
    MosType row;
    Coord x = 0;
    std::string net;
    std::vector<ContactPlace> places;  // outer first
};

struct GateColumn {
    int column = 0;
    Coord x = 0;
    std::string n_net, p_net;  // gate nets of the N and the P finger
};

// The columns of one placement unit in its row. A unit's diffusion is unbroken, so its contacts of one net
// may be joined by a Metal1 comb and its gates of one net by a poly strap.
struct UnitSpan {
    MosType row = MosType::N;
    int first = 0, last = 0;
};

// The placed devices before routing: diffusions, contacts, gate columns and the units' spans.
struct Frame {
    Coord width = 0, height = 0;
    Template tmpl;
    std::vector<Rect> n_diffusions, p_diffusions;
    std::vector<ContactColumn> contacts;
    std::vector<GateColumn> gates;
    std::vector<UnitSpan> units;
};

Frame build_frame(const Placement& placement, const Netlist& netlist, const Template& tmpl, const RuleTable& rules);

// Gate poly of every column: a straight line where the N and P gates are one net, otherwise a stub from each
// row to the pad level on its side of the gap.
std::vector<Shape> gate_poly(const Frame& frame, const RuleTable& rules);

// One routed net: its wires on Metal1 and GatPoly, its contacts on poly with their pads and landings, and its
// pin shape.
struct NetRoute {
    std::string net;
    std::vector<NetRect> shapes;
    Rect pin;                     // Metal1 rectangle that offers the block router its access (ports only)
    long long cost = 0;
};

// Diffusions, supply contacts, gate poly, routes and signal pins of a frame, without the template.
void draw_devices_and_routes(Geometry& geometry, const Frame& frame, const std::vector<NetRoute>& routes,
                             const Netlist& netlist, const RuleTable& rules);

Geometry draw_cell(const std::string& cell, const Frame& frame, const std::vector<NetRoute>& routes,
                   const Netlist& netlist, const RuleTable& rules);

}  // namespace ixsel
