// Halves of a double-height cell and the Metal2 that joins them across the middle rail.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>

#include "cell_specs.hpp"
#include "conflicts.hpp"
#include "double_height.hpp"
#include "placement.hpp"

using namespace ixsel;

namespace {

Netlist tbuf_x8() {
    CellSpec spec = cases::family_spec("TBUF", 8);
    spec.height = 2;
    return build_netlist(spec, cases::inverter_sizes());
}

RoutingRules kit_rules() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set; the Metal2 rules come from the kit's rule table");
    return routing_rules(load_rules("ihp-sg13g2", root));
}

// a Metal1 pin 0.21 x 0.32 um centred on X, Y, as the router draws one
Rect pin(Coord x, Coord y) { return {x - 105, y - 160, x + 105, y + 160}; }

std::vector<NetRect> of_net(const std::vector<Shape>& shapes, const std::string& net) {
    std::vector<NetRect> result;
    for (const auto& shape : shapes)
        if (shape.net == net) result.push_back({shape.layer, shape.rect});
    return result;
}

}  // namespace

// The output pair drives Y, so it stands in the lower half; NG and PG join the halves.
TEST(DoubleHeight, TbufSplitsAtTheOutputPair) {
    Halves halves = split_halves(tbuf_x8());
    ASSERT_EQ(halves.lower.devices.size(), 2u);
    for (const auto& device : halves.lower.devices) EXPECT_TRUE(device.name == "MP_OUT" || device.name == "MN_OUT") << device.name;
    EXPECT_EQ(halves.crossing, (std::vector<std::string>{"NG", "PG"}));
    EXPECT_EQ(halves.lower.ports, (std::vector<std::string>{"Y", "VDD", "VSS", "NG", "PG"}));
    EXPECT_EQ(halves.upper.ports, (std::vector<std::string>{"A", "EN", "VDD", "VSS", "NG", "PG"}));
    EXPECT_EQ(split_rows(halves.lower).columns, 8);
}

// A pin must be one piece of Metal1, so a unit that shares a port with the lower half moves down with it.
// With the output pair's pull-up gated by A, every unit on A follows, and with them those on EN.
TEST(DoubleHeight, UnitOnALowerPortMovesDown) {
    Netlist netlist = tbuf_x8();
    for (auto& device : netlist.devices)
        if (device.name == "MP_OUT") device.gate = "A";
    Halves halves = split_halves(netlist);
    for (const auto& port : netlist.ports) {
        if (Netlist::is_supply(port)) continue;
        EXPECT_FALSE(halves.lower.is_port(port) && halves.upper.is_port(port)) << port << " in both halves";
    }
    for (const auto& device : halves.upper.devices) EXPECT_EQ(device.name, "MN_RENB");
}

// MUX4_X2: stage two drives Y, and the S1 inverter shares S1 with it, so both stand in the lower half, and
// the inner nodes M0 and M1 cross the middle rail.
TEST(DoubleHeight, Mux4SplitsAtStageTwo) {
    CellSpec spec = cases::family_spec("MUX4", 2);
    spec.height = 2;
    Halves halves = split_halves(build_netlist(spec, cases::inverter_sizes()));
    EXPECT_EQ(halves.crossing, (std::vector<std::string>{"M0", "M1"}));
    EXPECT_EQ(halves.lower.ports, (std::vector<std::string>{"S1", "Y", "VDD", "VSS", "M0", "M1"}));
    EXPECT_EQ(halves.upper.ports, (std::vector<std::string>{"D0", "D1", "D2", "D3", "S0", "VDD", "VSS", "M0", "M1"}));
    EXPECT_EQ(halves.lower.devices.size(), 18u);  // two legs of eight and the S1 inverter
    EXPECT_EQ(halves.upper.devices.size(), 18u);  // two cores of eight and the S0 inverter
}

// Two nets that both go right on their way up: the search puts the part across of NG above that of PG, so
// that neither crosses the other's vertical.
TEST(DoubleHeight, CrossingsKeepApart) {
    RoutingRules rules = kit_rules();
    std::map<std::string, Rect> lower{{"NG", pin(1000, 1440)}, {"PG", pin(1600, 1960)}};
    std::map<std::string, Rect> upper{{"NG", pin(1500, 5210)}, {"PG", pin(2100, 5600)}};
    auto shapes = cross_rail(lower, upper, 4000, 3780, rules);
    EXPECT_FALSE(nets_conflict(rules, of_net(shapes, "NG"), of_net(shapes, "PG")));
    for (const char* net : {"NG", "PG"}) {
        auto own = of_net(shapes, net);
        EXPECT_EQ(std::count_if(own.begin(), own.end(), [](const NetRect& s) { return s.layer == Layer::Via1; }), 2) << net;
        EXPECT_EQ(net_problem(rules, own), "") << net;
    }
}

// Pins that interleave (NG from lower left to upper right, PG from lower right to upper left) need a path
// that goes round the other net, which the model of one level across for each net does not offer. The case
// stays as a listed miss.
TEST(DoubleHeight, InterleavedPinsListedMiss) {
    RoutingRules rules = kit_rules();
    std::map<std::string, Rect> lower{{"NG", pin(1000, 1440)}, {"PG", pin(2000, 1960)}};
    std::map<std::string, Rect> upper{{"NG", pin(2000, 5210)}, {"PG", pin(1000, 5600)}};
    bool joined = true;
    try {
        cross_rail(lower, upper, 4000, 3780, rules);
    } catch (const SolverError&) {
        joined = false;
    }
    bool listed = cases::pending_row("miss:cross_rail_interleaved");
    if (joined) EXPECT_FALSE(listed) << "interleaved pins are joined now: remove miss:cross_rail_interleaved from signoff/pending";
    else EXPECT_TRUE(listed) << "interleaved pins are not joined and signoff/pending has no row miss:cross_rail_interleaved";
}

// Two vertical paths side by side: 410 nm between centres leaves M2.b (210 nm) between the 200 nm wires,
// 405 nm does not, and then no choice of levels helps.
TEST(DoubleHeight, SideBySideJustPastTheSpace) {
    RoutingRules rules = kit_rules();
    for (Coord apart : {410, 405}) {
        std::map<std::string, Rect> lower{{"NG", pin(1000, 1440)}, {"PG", pin(1000 + apart, 1440)}};
        std::map<std::string, Rect> upper{{"NG", pin(1000, 6120)}, {"PG", pin(1000 + apart, 6120)}};
        if (apart == 410) EXPECT_NO_THROW(cross_rail(lower, upper, 4000, 3780, rules));
        else EXPECT_THROW(cross_rail(lower, upper, 4000, 3780, rules), SolverError);
    }
}

// A net with no pin in the upper half, and a path that would leave the cell, fail.
TEST(DoubleHeight, MissingPinOrNoRoomFails) {
    RoutingRules rules = kit_rules();
    EXPECT_THROW(cross_rail({{"NG", pin(1000, 1440)}}, {{"PG", pin(1000, 6120)}}, 4000, 3780, rules), InputError);
    EXPECT_THROW(cross_rail({{"NG", pin(60, 1440)}}, {{"NG", pin(60, 6120)}}, 4000, 3780, rules), SolverError);
}
