#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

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
        Placement solved;
        ASSERT_TRUE(place_z3(netlist, rules, tmpl, spec, {}, solved)) << cell << ": z3 found no placement";

        EXPECT_EQ(static_cast<int>(greedy.n.size()), columns) << cell;
        EXPECT_EQ(static_cast<int>(solved.n.size()), columns) << cell;
        EXPECT_EQ(finger_columns(solved.n), finger_columns(greedy.n)) << cell;
        EXPECT_EQ(finger_columns(solved.p), finger_columns(greedy.p)) << cell;
        EXPECT_EQ(finger_columns(solved.n), columns) << cell;
        EXPECT_EQ(finger_columns(solved.p), columns) << cell;
        EXPECT_LE(solved.sites, greedy.sites) << cell << ": z3 " << solved.sites << " sites, greedy " << greedy.sites;
    }
}
