// The units' straps on frames of the drive shapes, with the kit's rule table.
#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "cell_specs.hpp"
#include "layout.hpp"
#include "placement.hpp"
#include "router.hpp"
#include "template.hpp"

using namespace ixsel;

namespace {

struct Drive {
    RuleTable rules;
    Netlist netlist;
    Frame frame;
    std::vector<NetRoute> straps;
};

// placed by the greedy placer, or by the z3 placement's first placement at its least width
Drive drive(const std::string& family, int drive, bool z3 = false) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set; the frame uses the kit's rule table");
    Drive d{load_rules("ihp-sg13g2", root), {}, {}, {}};
    UnitSizes sizes = read_unit_sizes(d.rules);
    Template tmpl = single_height_template(d.rules, sizes);
    CellSpec spec = cases::family_spec(family, drive);
    spec.limits = default_limits();
    d.netlist = build_netlist(spec, sizes);
    Placement placement = place_greedy(d.netlist, d.rules, tmpl);
    if (z3) {
        PlacementSearch search(d.netlist, d.rules, tmpl, spec);
        auto found = search.at(search.least_sites());
        if (found.empty()) throw std::runtime_error(spec.name + ": no placement at the least width");
        placement = found.front();
    }
    d.frame = build_frame(placement, d.netlist, tmpl, d.rules);
    d.straps = unit_straps(d.frame, d.netlist, d.rules, spec);
    return d;
}

// the straps of NET on LAYER that run across the frame: their widest rectangle on that layer
std::vector<Rect> bars(const Drive& d, const std::string& net, Layer layer) {
    std::vector<Rect> result;
    for (const auto& strap : d.straps) {
        if (strap.net != net) continue;
        Rect widest{};
        for (const auto& shape : strap.shapes)
            if (shape.layer == layer && shape.rect.width() > widest.width()) widest = shape.rect;
        if (widest.valid()) result.push_back(widest);
    }
    return result;
}

int contacts_of(const Drive& d, const std::string& net, MosType row) {
    int count = 0;
    for (const auto& column : d.frame.contacts) count += column.net == net && column.row == row;
    return count;
}

}  // namespace

// Every unit that the greedy placer keeps in one piece has its span, as wide as the unit's fingers.
TEST(Straps, FrameHoldsTheUnitSpans) {
    Drive d = drive("TBUF", 8);
    int fingers = 0;
    for (const auto& span : d.frame.units) {
        EXPECT_LE(span.first, span.last);
        fingers += span.last - span.first + 1;
    }
    EXPECT_GT(d.frame.units.size(), 0u);
    EXPECT_LE(fingers, 2 * static_cast<int>(d.frame.gates.size()));
}

// TBUF_X8's output devices are folded: each row's comb joins all its Y contacts, and one poly strap in each
// row joins the eight gates of the output device.
TEST(Straps, FoldedOutputGetsOneCombAndOneStrapEachRow) {
    Drive d = drive("TBUF", 8);
    const Template& t = d.frame.tmpl;
    auto combs = bars(d, "Y", Layer::Metal1);
    ASSERT_EQ(combs.size(), 2u);
    for (MosType row : {MosType::N, MosType::P}) {
        int inside = 0, all = contacts_of(d, "Y", row);
        for (const auto& column : d.frame.contacts)
            if (column.net == "Y" && column.row == row)
                for (const auto& comb : combs) inside += comb.x0 <= column.x && column.x <= comb.x1 &&
                                                          (row == MosType::N) == (comb.y1 < t.gap_mid_y);
        EXPECT_EQ(all, 4);
        EXPECT_EQ(inside, all);
    }
    for (const std::string net : {"NG", "PG"}) {
        auto gates = bars(d, net, Layer::GatPoly);
        ASSERT_EQ(gates.size(), 1u) << net;
        int covered = 0;
        for (const auto& gate : d.frame.gates)
            covered += (gate.n_net == net || gate.p_net == net) && gates[0].x0 < gate.x && gate.x < gates[0].x1;
        EXPECT_EQ(covered, 8) << net;
        // the pull-down's strap at the N pad level, the pull-up's at the P pad level
        Coord level = (gates[0].y0 + gates[0].y1) / 2;
        EXPECT_EQ(level, net == "NG" ? t.pad_n_y : t.pad_p_y) << net;
    }
}

// The widest spans are tried first, and a strap is left out where it would take another net's room. In
// MUX2I_X2 each mirrored pair has its data gates at both ends and its select gates side by side in the
// middle. A data strap at the pad level would cross the select gates, and one in the middle of the gap
// would come 130 nm from the select gates' pad level, under Gat.b (180 nm), and leave them no room for a
// poly pad. So the data gates have no strap, and the select gates are strapped at the pad levels.
TEST(Straps, StrapLeftOutWhereItTakesAnotherNetsRoom) {
    Drive d = drive("MUX2I", 2, true);
    const Template& t = d.frame.tmpl;
    for (const std::string net : {"D0", "D1"}) EXPECT_TRUE(bars(d, net, Layer::GatPoly).empty()) << net;
    for (const std::string net : {"S", "SB"}) {
        auto straps = bars(d, net, Layer::GatPoly);
        ASSERT_EQ(straps.size(), 2u) << net;
        for (const auto& strap : straps) {
            Coord level = (strap.y0 + strap.y1) / 2;
            EXPECT_TRUE(level == t.pad_n_y || level == t.pad_p_y) << net << " strap at " << level;
        }
    }
}

// A single X1 stack has one contact and one gate of each net, so it has no strap at all.
TEST(Straps, X1HasNone) {
    for (const std::string family : {"TINV", "MUX2I"}) EXPECT_TRUE(drive(family, 1).straps.empty()) << family;
}
