// Double-height cells: two single-height halves, the upper one mirrored about the shared VDD rail. The units
// that drive an output, and those that share a port with them, stand in the lower half and the others in
// the upper half, and each net of both halves crosses the middle rail on Metal2 between a pin of each half.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "conflicts.hpp"
#include "geometry.hpp"
#include "netlist.hpp"

namespace ixsel {

struct Halves {
    Netlist lower, upper;
    std::vector<std::string> crossing;  // nets of both halves other than the supplies, in name order
};

// Splits the netlist by placement units. Each half keeps the cell's ports that its devices use, which no
// other half uses, because a pin must be one piece of Metal1, and takes the crossing nets as ports of its
// own, so that the router gives each of them a pin.
Halves split_halves(const Netlist& netlist);

// Via1 and Metal2 that join each crossing net's pin in the lower half to its pin in the upper half, both in
// the cell's coordinates: a Via1 in each pin and a Metal2 path up, across and up, with the level of the
// crossing chosen so that no two nets conflict. Throws SolverError when no choice of levels fits.
std::vector<Shape> cross_rail(const std::map<std::string, Rect>& lower_pins, const std::map<std::string, Rect>& upper_pins,
                              Coord width, Coord middle, const RoutingRules& rules);

}  // namespace ixsel
