#include <gtest/gtest.h>

#include <map>
#include <set>
#include <string>

#include "cell_specs.hpp"
#include "netlist.hpp"

using namespace ixsel;

namespace {

UnitSizes unit_sizes() { return cases::inverter_sizes(); }

CellSpec spec(const std::string& family, int drive) { return cases::family_spec(family, drive); }

const Device& device(const Netlist& netlist, const std::string& name) {
    for (const auto& d : netlist.devices)
        if (d.name == name) return d;
    throw std::runtime_error("no device " + name);
}

// the diffusion terminals on each net
std::map<std::string, int> terminals(const Netlist& netlist) {
    std::map<std::string, int> count;
    for (const auto& d : netlist.devices) {
        count[d.drain] += d.fingers;
        count[d.source] += 1;
    }
    return count;
}

}  // namespace

TEST(Netlist, X1KeepsItsDeviceNames) {
    Netlist tinv = build_netlist(spec("TINV", 1), unit_sizes());
    EXPECT_EQ(tinv.devices.size(), 6u);
    EXPECT_EQ(device(tinv, "MN_A").drain, "n0");
    EXPECT_EQ(device(tinv, "MN_EN").source, "n0");
}

TEST(Netlist, TinvAtX4IsFourLegsWithTheirOwnInnerNodes) {
    Netlist tinv = build_netlist(spec("TINV", 4), unit_sizes());
    std::set<std::string> inner;
    for (int leg = 1; leg <= 4; ++leg) {
        std::string k = "_" + std::to_string(leg);
        const Device& a = device(tinv, "MN_A" + k);
        const Device& en = device(tinv, "MN_EN" + k);
        EXPECT_EQ(a.fingers, 1);
        EXPECT_EQ(en.fingers, 1);
        EXPECT_EQ(a.drain, "n0" + k);
        EXPECT_EQ(en.source, "n0" + k);
        EXPECT_EQ(en.drain, "Y");
        EXPECT_EQ(device(tinv, "MP_EN" + k).source, "p0" + k);
        inner.insert(a.drain);
    }
    EXPECT_EQ(inner.size(), 4u);
    // an inner node joins exactly two diffusions, so it needs no contact and no wire
    for (const auto& net : inner) EXPECT_EQ(terminals(tinv).at(net), 2) << net;
    EXPECT_EQ(device(tinv, "MN_ENB").fingers, 2);   // the front end grows with the drive
}

TEST(Netlist, Mux2iAtX2HasTwoLegsInEachBranch) {
    Netlist mux = build_netlist(spec("MUX2I", 2), unit_sizes());
    EXPECT_EQ(mux.devices.size(), 2u + 2 * 8);
    for (const char* net : {"n0_1", "n0_2", "n1_1", "n1_2", "p0_1", "p0_2", "p1_1", "p1_2"})
        EXPECT_EQ(terminals(mux).at(net), 2) << net;
    EXPECT_EQ(device(mux, "MP_D1S_2").gate, "SB");
    EXPECT_NE(write_cdl(mux).find("MN_D0S_2 Y SB n0_2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"), std::string::npos);
}

// MUX4_X2: two stage-one cores of one leg on S0 make M0 and M1, and stage two on S1 has two legs.
TEST(Netlist, Mux4AtX2IsTwoCoresOnS0AndTwoLegsOnS1) {
    Netlist mux4 = build_netlist(spec("MUX4", 2), unit_sizes());
    EXPECT_EQ(mux4.devices.size(), 36u);  // 2 inverters of 2, 2 cores of 8, 2 legs of 8
    EXPECT_EQ(device(mux4, "MN_A_D0").gate, "D0");
    EXPECT_EQ(device(mux4, "MN_A_D0S").drain, "M0");
    EXPECT_EQ(device(mux4, "MN_A_D0S").gate, "S0B");
    EXPECT_EQ(device(mux4, "MN_B_D1").gate, "D3");
    EXPECT_EQ(device(mux4, "MP_B_D1S").drain, "M1");
    EXPECT_EQ(device(mux4, "MN_D0_1").gate, "M0");
    EXPECT_EQ(device(mux4, "MN_D1S_2").gate, "S1");
    EXPECT_EQ(device(mux4, "MN_D0S_2").source, "n0_2");
    // four terminals of stage two on Y a row, and one each of the stage-one cores on M0 and M1
    auto count = terminals(mux4);
    EXPECT_EQ(count["Y"], 8);
    EXPECT_EQ(count["M0"], 4);
    EXPECT_EQ(count["M1"], 4);
}
