// Placement of the fingers in an N row and a P row that share gate columns.
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "netlist.hpp"
#include "rules.hpp"
#include "spec.hpp"
#include "template.hpp"

namespace ixsel {

// A device's fingers stand side by side; a flipped device is mirrored.
struct PlacedDevice {
    int device = 0;   // index into the netlist's devices
    int start = 0;    // first column
    bool flipped = false;
};

struct Finger {
    int device = -1;  // -1: no finger in this column
    std::string gate, left, right;
};

enum class Junction { Shared, SharedContacted, Break };

struct Placement {
    std::vector<PlacedDevice> n_devices, p_devices;
    std::vector<Finger> n, p;            // by column
    std::vector<Junction> n_junctions, p_junctions;  // between column c and c + 1
    std::vector<int> spacers;            // extra sites of room after column c, for routing across the rows
    std::vector<Coord> x;                // gate centre of each column
    Coord width = 0;
    int sites = 0;
    Coord span = 0;                      // sum of net spans in half columns, the second objective
    std::uint64_t rlimit_used = 0;
};

// Sorts the devices into rows, checks that both rows have the same count of fingers.
struct RowDevices {
    std::vector<int> n, p;
    int columns = 0;
};
RowDevices split_rows(const Netlist& netlist);

// Whether a diffusion shared by two fingers on NET needs a contact: the net goes elsewhere too.
bool shared_needs_contact(const Netlist& netlist, const std::string& net);

// A placement unit: devices that stand side by side in a fixed order, placed and flipped as one. Devices
// join where they share an inner node (a net of two diffusions and nothing else), so that each leg of a
// stack is one unit, and two legs of the same gates that meet on a shared net make a mirrored pair.
struct UnitMember {
    int device = 0;
    bool flipped = false;  // in the unit's own orientation
    int offset = 0;        // first column within the unit
};
struct Unit {
    MosType type = MosType::N;
    std::vector<UnitMember> members;
    int fingers = 0;
    std::string left, right;         // end nets in the unit's own orientation
    std::vector<bool> contacted;     // inner boundaries 1 .. fingers-1: whether each needs a contact
};
std::vector<Unit> placement_units(const Netlist& netlist);

// Fills fingers, junctions, x, width and sites from the placed devices.
void complete_placement(Placement& placement, const Netlist& netlist, const RuleTable& rules, const Template& tmpl);

// The greedy baseline: diffusion chains from left to right with the first free neighbour that shares a net.
Placement place_greedy(const Netlist& netlist, const RuleTable& rules, const Template& tmpl);

// A solver failure: unknown, or the count limit exhausted.
struct SolverError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The z3 placement: every distinct placement at one width, a placement and its mirror image once, up to the
// spec's count listed. They are returned in order of the sum of net spans and then of the device starts and
// flips, up to the spec's count tried, so that where the list is complete the seed changes nothing but the
// solver's own work.
class PlacementSearch {
public:
    PlacementSearch(const Netlist& netlist, const RuleTable& rules, const Template& tmpl, const CellSpec& spec);
    ~PlacementSearch();

    int least_sites() const;              // a lower bound: every junction shared without contact
    int widest_sites() const;             // an upper bound: every junction a diffusion break
    std::vector<Placement> at(int sites);
    bool complete() const { return complete_; }  // whether the last call listed every placement of its width
    std::uint64_t rlimit_used() const { return rlimit_used_; }
    std::uint64_t rlimit_max() const { return rlimit_max_; }

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
    const CellSpec& spec_;
    bool complete_ = false;
    std::uint64_t rlimit_used_ = 0, rlimit_max_ = 0;
};

}  // namespace ixsel
