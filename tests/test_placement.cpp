#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <tuple>
#include <vector>

#include "cell_specs.hpp"
#include "netlist.hpp"
#include "placement.hpp"
#include "rules.hpp"
#include "spec.hpp"
#include "template.hpp"

namespace fs = std::filesystem;
using namespace ixsel;

namespace {

RuleTable kit_rules() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set; placement uses the kit's rule table");
    return load_rules("ihp-sg13g2", root);
}

Device mos(const std::string& name, MosType type, const std::string& drain, const std::string& gate,
           const std::string& source, const UnitSizes& sizes) {
    Coord width = type == MosType::N ? sizes.nmos_width : sizes.pmos_width;
    return {name, type, drain, gate, source, width, sizes.length, 1};
}

// Two one-finger devices in each row: the N pair meets on VSS, which needs a contact, and the P pair on
// no common net, which needs a diffusion break. SWAPPED exchanges the roles of the rows.
Netlist contact_and_break(const UnitSizes& sizes, bool swapped) {
    Netlist netlist;
    netlist.cell = swapped ? "break_contact" : "contact_break";
    netlist.ports = {"A", "B", "Y", "VDD", "VSS"};
    netlist.inputs = {"A", "B"};
    netlist.outputs = {"Y"};
    MosType shared = swapped ? MosType::P : MosType::N;
    MosType broken = swapped ? MosType::N : MosType::P;
    const std::string shared_supply = swapped ? "VDD" : "VSS";
    const std::string broken_supply = swapped ? "VSS" : "VDD";
    netlist.devices.push_back(mos("M_SHARED_A", shared, "Y", "A", shared_supply, sizes));
    netlist.devices.push_back(mos("M_SHARED_B", shared, "Y", "B", shared_supply, sizes));
    netlist.devices.push_back(mos("M_BROKEN_A", broken, "Y", "A", broken_supply, sizes));
    netlist.devices.push_back(mos("M_BROKEN_B", broken, "Y", "B", broken_supply, sizes));
    return netlist;
}

// A NAND-like pair: the N stack meets on n0, which needs no contact, and the P pair on VDD, which does.
Netlist uncontacted_and_contact(const UnitSizes& sizes) {
    Netlist netlist;
    netlist.cell = "uncontacted_contact";
    netlist.ports = {"A", "B", "Y", "VDD", "VSS"};
    netlist.inputs = {"A", "B"};
    netlist.outputs = {"Y"};
    netlist.devices.push_back(mos("MN_A", MosType::N, "n0", "A", "VSS", sizes));
    netlist.devices.push_back(mos("MN_B", MosType::N, "Y", "B", "n0", sizes));
    netlist.devices.push_back(mos("MP_A", MosType::P, "Y", "A", "VDD", sizes));
    netlist.devices.push_back(mos("MP_B", MosType::P, "Y", "B", "VDD", sizes));
    return netlist;
}

int finger_columns(const std::vector<Finger>& row) {
    int count = 0;
    for (const auto& finger : row)
        if (finger.device >= 0) ++count;
    return count;
}

CellSpec cell_spec(const std::string& cell) {
    return load_spec(fs::path(IXSEL_SOURCE_DIR) / "cells" / (cell + ".toml"));
}

}  // namespace

TEST(Placement, ContactedRowBesideBreak) {
    RuleTable rules = kit_rules();
    UnitSizes sizes = read_unit_sizes(rules);
    Template tmpl = single_height_template(rules, sizes);

    for (bool swapped : {false, true}) {
        Netlist netlist = contact_and_break(sizes, swapped);
        Placement placement;
        // shared row: the first device flipped (Y | VSS), the second not (VSS | Y)
        // broken row: both unflipped (VDD | Y, VDD | Y)
        std::vector<PlacedDevice> shared{{0, 0, true}, {1, 1, false}};
        std::vector<PlacedDevice> broken{{2, 0, false}, {3, 1, false}};
        placement.n_devices = swapped ? broken : shared;
        placement.p_devices = swapped ? shared : broken;
        complete_placement(placement, netlist, rules, tmpl);

        ASSERT_EQ(placement.x.size(), 2u) << netlist.cell;
        const auto& shared_junctions = swapped ? placement.p_junctions : placement.n_junctions;
        const auto& broken_junctions = swapped ? placement.n_junctions : placement.p_junctions;
        ASSERT_EQ(shared_junctions.size(), 1u);
        ASSERT_EQ(broken_junctions.size(), 1u);
        EXPECT_EQ(shared_junctions[0], Junction::SharedContacted) << netlist.cell;
        EXPECT_EQ(broken_junctions[0], Junction::Break) << netlist.cell;

        // max(contacted 510, break 1020)
        EXPECT_EQ(placement.x[1] - placement.x[0], rules.pitches.diffusion_break) << netlist.cell;
        EXPECT_EQ(placement.x[1] - placement.x[0], 1020) << netlist.cell;
    }
}

TEST(Placement, UncontactedRowBesideContact) {
    RuleTable rules = kit_rules();
    UnitSizes sizes = read_unit_sizes(rules);
    Template tmpl = single_height_template(rules, sizes);
    Netlist netlist = uncontacted_and_contact(sizes);

    // N: VSS | n0, n0 | Y; P: Y | VDD, VDD | Y
    Placement placement;
    placement.n_devices = {{0, 0, false}, {1, 1, false}};
    placement.p_devices = {{2, 0, true}, {3, 1, false}};
    complete_placement(placement, netlist, rules, tmpl);

    ASSERT_EQ(placement.x.size(), 2u);
    EXPECT_EQ(placement.n_junctions.at(0), Junction::Shared);
    EXPECT_EQ(placement.p_junctions.at(0), Junction::SharedContacted);

    // max(uncontacted 480, contacted 510)
    EXPECT_EQ(placement.x[1] - placement.x[0], rules.pitches.contacted);
    EXPECT_EQ(placement.x[1] - placement.x[0], 510);
}

TEST(Placement, SolverAgainstGreedy) {
    RuleTable rules = kit_rules();
    UnitSizes sizes = read_unit_sizes(rules);
    Template tmpl = single_height_template(rules, sizes);

    for (const std::string cell : {"MUX2I_X1", "TINV_X1"}) {
        CellSpec spec = cell_spec(cell);
        Netlist netlist = build_netlist(spec, sizes);
        int columns = split_rows(netlist).columns;

        Placement greedy = place_greedy(netlist, rules, tmpl);
        // the solver's least width: the first width from its lower bound that has a placement
        PlacementSearch search(netlist, rules, tmpl, spec);
        std::vector<Placement> found;
        for (int sites = search.least_sites(); found.empty() && sites <= greedy.sites; ++sites) found = search.at(sites);
        ASSERT_FALSE(found.empty()) << cell << ": z3 found no placement as narrow as the greedy one";
        const Placement& solved = found.front();

        EXPECT_EQ(static_cast<int>(greedy.n.size()), columns) << cell;
        EXPECT_EQ(static_cast<int>(solved.n.size()), columns) << cell;
        EXPECT_EQ(finger_columns(solved.n), finger_columns(greedy.n)) << cell;
        EXPECT_EQ(finger_columns(solved.p), finger_columns(greedy.p)) << cell;
        EXPECT_EQ(finger_columns(solved.n), columns) << cell;
        EXPECT_EQ(finger_columns(solved.p), columns) << cell;
        EXPECT_LE(solved.sites, greedy.sites) << cell << ": z3 " << solved.sites << " sites, greedy " << greedy.sites;
    }
}

namespace {

// a placement's device starts and flips, in netlist order of each row
std::vector<int> layout_key(const Placement& placement) {
    std::vector<int> key;
    for (const auto* placed : {&placement.n_devices, &placement.p_devices})
        for (const auto& item : *placed) {
            key.push_back(item.device);
            key.push_back(item.start);
            key.push_back(item.flipped ? 1 : 0);
        }
    return key;
}

Placement mirror_of(const Placement& placement, const Netlist& netlist, int columns) {
    Placement mirror = placement;
    for (auto* placed : {&mirror.n_devices, &mirror.p_devices})
        for (auto& item : *placed) {
            item.start = columns - item.start - netlist.devices[item.device].fingers;
            item.flipped = !item.flipped;
        }
    return mirror;
}

std::vector<Placement> listed(const std::string& cell, int sites, int listed_count, int tried_count, unsigned seed,
                              bool& complete) {
    RuleTable rules = kit_rules();
    UnitSizes sizes = read_unit_sizes(rules);
    Template tmpl = single_height_template(rules, sizes);
    CellSpec spec = cell_spec(cell);
    spec.limits.placements_listed = listed_count;
    spec.limits.placements = tried_count;
    spec.limits.seed = seed;
    Netlist netlist = build_netlist(spec, sizes);
    PlacementSearch search(netlist, rules, tmpl, spec);
    auto found = search.at(sites);
    complete = search.complete();
    return found;
}

}  // namespace

// Every placement of a width once, its mirror image left out, each of that width, the least net span first.
TEST(Placement, SearchListsEachPlacementOnce) {
    RuleTable rules = kit_rules();
    UnitSizes sizes = read_unit_sizes(rules);
    for (const auto& [cell, sites, count] : {std::tuple<std::string, int, size_t>{"TINV_X1", 5, 2}, {"MUX2I_X1", 7, 8}}) {
        bool complete = false;
        auto found = listed(cell, sites, 2000, 32, 1, complete);
        EXPECT_TRUE(complete) << cell;
        ASSERT_EQ(found.size(), count) << cell;
        Netlist netlist = build_netlist(cell_spec(cell), sizes);
        int columns = split_rows(netlist).columns;
        for (size_t i = 0; i < found.size(); ++i) {
            EXPECT_EQ(found[i].sites, sites) << cell;
            if (i > 0) EXPECT_LE(found[i - 1].span, found[i].span) << cell << " placement " << i;
            for (size_t j = 0; j < found.size(); ++j) {
                if (i != j) EXPECT_NE(layout_key(found[i]), layout_key(found[j])) << cell << " " << i << " " << j;
                EXPECT_NE(layout_key(mirror_of(found[i], netlist, columns)), layout_key(found[j]))
                    << cell << ": placement " << j << " is the mirror image of " << i;
            }
        }
    }
}

// No placement of TINV_X1 at 4 sites, where its lower bound lies.
TEST(Placement, SearchBelowLeastWidth) {
    bool complete = false;
    EXPECT_TRUE(listed("TINV_X1", 4, 2000, 32, 1, complete).empty());
    EXPECT_TRUE(complete);
}

// TINV_X1 has two placements at 5 sites: a count of 2 lists them all, a count of 1 does not.
TEST(Placement, SearchListCount) {
    bool complete = false;
    EXPECT_EQ(listed("TINV_X1", 5, 2, 32, 1, complete).size(), 2u);
    EXPECT_TRUE(complete);
    EXPECT_EQ(listed("TINV_X1", 5, 1, 32, 1, complete).size(), 1u);
    EXPECT_FALSE(complete);
}

// The count tried keeps the first placements of the whole ordered list.
TEST(Placement, SearchTriedCount) {
    bool complete = false;
    auto all = listed("MUX2I_X1", 7, 2000, 32, 1, complete);
    auto first = listed("MUX2I_X1", 7, 2000, 3, 1, complete);
    EXPECT_TRUE(complete);
    ASSERT_EQ(first.size(), 3u);
    for (size_t i = 0; i < first.size(); ++i) EXPECT_EQ(layout_key(first[i]), layout_key(all[i])) << i;
}

// The seed changes the solver's order of work, not the list: the 800 placements of MUX2I_X1 at 8 sites.
TEST(Placement, SearchIndependentOfSeed) {
    bool complete = false;
    auto seed_1 = listed("MUX2I_X1", 8, 2000, 32, 1, complete);
    EXPECT_TRUE(complete);
    for (unsigned seed : {2u, 7u}) {
        auto other = listed("MUX2I_X1", 8, 2000, 32, seed, complete);
        EXPECT_TRUE(complete);
        ASSERT_EQ(other.size(), seed_1.size());
        for (size_t i = 0; i < other.size(); ++i) EXPECT_EQ(layout_key(other[i]), layout_key(seed_1[i])) << seed << " " << i;
    }
}

// placement units

namespace {

Netlist drive_netlist(const std::string& family, int drive) {
    return build_netlist(cases::family_spec(family, drive), cases::inverter_sizes());
}

std::vector<const Unit*> row_units(const std::vector<Unit>& units, MosType type) {
    std::vector<const Unit*> row;
    for (const auto& unit : units)
        if (unit.type == type) row.push_back(&unit);
    return row;
}

}  // namespace

TEST(PlacementUnits, TinvX4IsTwoMirroredPairsOfLegsBesideTheInverter) {
    Netlist netlist = drive_netlist("TINV", 4);
    auto units = placement_units(netlist);
    auto n = row_units(units, MosType::N);
    ASSERT_EQ(n.size(), 3u);
    int pairs = 0;
    for (const Unit* unit : n) {
        if (unit->members.size() == 4) {
            ++pairs;
            EXPECT_EQ(unit->fingers, 4);
            EXPECT_EQ(unit->left, "VSS");
            EXPECT_EQ(unit->right, "VSS");
            // inner node, shared Y with its contact, inner node
            EXPECT_EQ(unit->contacted, (std::vector<bool>{false, true, false}));
        } else {
            EXPECT_EQ(unit->members.size(), 1u);   // the ENB inverter of two fingers
            EXPECT_EQ(unit->contacted, (std::vector<bool>{true}));
        }
    }
    EXPECT_EQ(pairs, 2);
    // the fingers of the units fill the row
    int fingers = 0;
    for (const Unit* unit : n) fingers += unit->fingers;
    EXPECT_EQ(fingers, split_rows(netlist).columns);
}

TEST(PlacementUnits, X1StackIsOneLegAndOddLegsStayAlone) {
    auto units = placement_units(drive_netlist("TINV", 1));
    auto n = row_units(units, MosType::N);
    ASSERT_EQ(n.size(), 2u);
    for (const Unit* unit : n)
        if (unit->members.size() == 2) EXPECT_EQ(unit->contacted, (std::vector<bool>{false}));
    // MUX2I_X1: the D0 and D1 legs have other gates, so they do not pair
    auto mux = row_units(placement_units(drive_netlist("MUX2I", 1)), MosType::P);
    EXPECT_EQ(mux.size(), 3u);
}

TEST(PlacementUnits, UnitsPlaceLikeTheirDevices) {
    RuleTable rules = kit_rules();
    UnitSizes sizes = read_unit_sizes(rules);
    Template tmpl = single_height_template(rules, sizes);
    CellSpec spec = load_spec(fs::path(IXSEL_SOURCE_DIR) / "tests" / "cases" / "drives" / "TINV_X2.toml");
    Netlist netlist = build_netlist(spec, sizes);
    PlacementSearch search(netlist, rules, tmpl, spec);
    auto found = search.at(search.least_sites() + 1);
    ASSERT_FALSE(found.empty());
    // every leg keeps its inner node uncontacted between its two devices
    for (const auto& placement : found)
        for (size_t c = 0; c + 1 < placement.n.size(); ++c)
            if (placement.n[c].right.rfind("n0_", 0) == 0) EXPECT_EQ(placement.n_junctions[c], Junction::Shared);
}
