#include <gtest/gtest.h>

#include <string>

#include "lef.hpp"

using namespace ixsel;

namespace {

// A TINV-like cell with its ports in an order that is neither sorted nor the drawing order.
Netlist sample_netlist() {
    Netlist netlist;
    netlist.cell = "lef_sample";
    netlist.ports = {"Y", "VSS", "EN", "VDD", "A"};
    netlist.inputs = {"A", "EN"};
    netlist.outputs = {"Y"};
    return netlist;
}

Geometry sample_geometry() {
    Geometry geometry;
    geometry.cell = "lef_sample";
    geometry.width = 1920;
    geometry.height = 3780;
    geometry.add(Layer::Metal1, {0, 3560, 1920, 4000}, "VDD");
    geometry.add(Layer::Metal1, {0, -220, 1920, 220}, "VSS");
    geometry.add(Layer::Metal1, {310, 1520, 625, 1850}, "A");
    geometry.add(Layer::Metal1, {1200, 1520, 1450, 1850}, "EN");
    geometry.add(Layer::Metal1, {855, 610, 1085, 3175}, "Y");
    geometry.add(Layer::Metal1, {1500, 2400, 1700, 3000}, "ENB");
    geometry.add(Layer::Metal1, {1750, 500, 1800, 900});
    geometry.add(Layer::Metal2, {700, 1400, 1500, 1600}, "A");
    geometry.add(Layer::Metal2, {300, 2500, 1100, 2700}, "ENB");
    geometry.add(Layer::Metal1Pin, {310, 1520, 625, 1850}, "A");
    geometry.add(Layer::Via1, {750, 1405, 940, 1595}, "A");
    return geometry;
}

RuleTable site_rules() {
    RuleTable rules;
    rules.site_name = "CoreSite";
    return rules;
}

// text from the line that starts with START up to the line that starts with END, both included
std::string section(const std::string& text, const std::string& start, const std::string& end) {
    auto begin = text.find(start);
    if (begin == std::string::npos) return "";
    auto finish = text.find(end, begin);
    if (finish == std::string::npos) return "";
    return text.substr(begin, finish + end.size() - begin);
}

}  // namespace

TEST(LefWriter, HeaderAndSize) {
    std::string lef = write_lef(sample_geometry(), sample_netlist(), site_rules());
    EXPECT_EQ(lef.rfind("# lef_sample.lef: written by ixsel from the cell geometry\nVERSION 5.7 ;\n", 0), 0u) << lef;
    EXPECT_NE(lef.find("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n"), std::string::npos);
    EXPECT_NE(lef.find("  SIZE 1.92 BY 3.78 ;\n"), std::string::npos);
    EXPECT_NE(lef.find("  FOREIGN lef_sample 0 0 ;\n"), std::string::npos);
    EXPECT_NE(lef.find("  SITE CoreSite ;\n"), std::string::npos);
    EXPECT_NE(lef.find("  SYMMETRY X Y ;\n"), std::string::npos);
    EXPECT_NE(lef.find("RECT 0 -0.22 1.92 0.22 ;"), std::string::npos);
    EXPECT_NE(lef.find("RECT 0.31 1.52 0.625 1.85 ;"), std::string::npos);
    EXPECT_EQ(lef.substr(lef.size() - 12), "END LIBRARY\n");
}

TEST(LefWriter, PinsFollowNetlistOrder) {
    Netlist netlist = sample_netlist();
    std::string lef = write_lef(sample_geometry(), netlist, site_rules());
    std::size_t previous = 0;
    for (const auto& port : netlist.ports) {
        std::size_t at = lef.find("  PIN " + port + "\n");
        ASSERT_NE(at, std::string::npos) << port;
        EXPECT_GT(at, previous) << port;
        previous = at;
    }
}

TEST(LefWriter, DirectionsAndSupplies) {
    std::string lef = write_lef(sample_geometry(), sample_netlist(), site_rules());
    std::string vdd = section(lef, "  PIN VDD\n", "  END VDD\n");
    std::string vss = section(lef, "  PIN VSS\n", "  END VSS\n");
    std::string a = section(lef, "  PIN A\n", "  END A\n");
    std::string y = section(lef, "  PIN Y\n", "  END Y\n");
    EXPECT_NE(vdd.find("DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n"), std::string::npos) << vdd;
    EXPECT_NE(vss.find("DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n"), std::string::npos) << vss;
    EXPECT_NE(a.find("DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"), std::string::npos) << a;
    EXPECT_NE(y.find("DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n"), std::string::npos) << y;
    EXPECT_EQ(a.find("SHAPE"), std::string::npos);
    EXPECT_NE(vdd.find("LAYER Metal1 ;\n        RECT 0 3.56 1.92 4 ;\n"), std::string::npos) << vdd;
}

TEST(LefWriter, ObstructionsHoldInternalMetal1AndAllMetal2) {
    std::string lef = write_lef(sample_geometry(), sample_netlist(), site_rules());
    std::string obs = section(lef, "  OBS\n", "  END\n");
    ASSERT_FALSE(obs.empty()) << lef;
    std::string metal1 = section(obs, "    LAYER Metal1 ;\n", "    LAYER Metal2 ;\n");
    EXPECT_NE(metal1.find("RECT 1.5 2.4 1.7 3 ;"), std::string::npos) << obs;     // ENB
    EXPECT_NE(metal1.find("RECT 1.75 0.5 1.8 0.9 ;"), std::string::npos) << obs;  // no net
    EXPECT_EQ(metal1.find("RECT 0.31 1.52 0.625 1.85 ;"), std::string::npos) << obs;

    std::string metal2 = obs.substr(obs.find("    LAYER Metal2 ;\n"));
    EXPECT_NE(metal2.find("RECT 0.7 1.4 1.5 1.6 ;"), std::string::npos) << obs;  // A, a port
    EXPECT_NE(metal2.find("RECT 0.3 2.5 1.1 2.7 ;"), std::string::npos) << obs;  // ENB

    // pins carry only their own Metal1, and no other layer appears
    std::string a_pin = section(lef, "  PIN A\n", "  END A\n");
    EXPECT_EQ(a_pin.find("Metal2"), std::string::npos);
    EXPECT_EQ(lef.find("Via1"), std::string::npos);
}

TEST(LefWriter, RepeatedWritesAreEqual) {
    EXPECT_EQ(write_lef(sample_geometry(), sample_netlist(), site_rules()),
              write_lef(sample_geometry(), sample_netlist(), site_rules()));
}

TEST(LefWriter, PortWithoutMetal1Throws) {
    Geometry geometry = sample_geometry();
    geometry.shapes.erase(geometry.shapes.begin() + 3);  // EN
    try {
        write_lef(geometry, sample_netlist(), site_rules());
        FAIL() << "no error for a pin without Metal1";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("EN"), std::string::npos) << error.what();
    }
}
