#include <gtest/gtest.h>

#include <string>

#include "netlist.hpp"
#include "verilog.hpp"

using namespace ixsel;

namespace {

CellSpec spec_of(const std::string& family, const std::vector<std::string>& pins) {
    CellSpec spec;
    spec.name = "ixsel_" + family + "_1";
    spec.family = family;
    spec.drive = 1;
    spec.height = 1;
    spec.pins = pins;
    return spec;
}

// Finger sizes do not reach the Verilog model, so these need not be the kit's.
std::string model(const CellSpec& spec) {
    UnitSizes sizes{500, 800, 130};
    return write_verilog(spec, build_netlist(spec, sizes));
}

}  // namespace

TEST(VerilogWriter, Mux2i) {
    std::string verilog = model(spec_of("MUX2I", {"D0", "D1", "S", "Y", "VDD", "VSS"}));
    EXPECT_EQ(verilog,
              "// ixsel_MUX2I_1.v: written by ixsel from the MUX2I family\n"
              "`timescale 1ns/1ps\n"
              "\n"
              "module ixsel_MUX2I_1 (D0, D1, S, Y);\n"
              "  input D0;\n"
              "  input D1;\n"
              "  input S;\n"
              "  output Y;\n"
              "\n"
              "  assign Y = ~(S ? D1 : D0);\n"
              "endmodule\n");
}

TEST(VerilogWriter, TinvFollowsNetlistOrder) {
    std::string verilog = model(spec_of("TINV", {"Y", "VSS", "EN", "VDD", "A"}));
    EXPECT_EQ(verilog.rfind("// ixsel_TINV_1.v: written by ixsel from the TINV family\n", 0), 0u);
    EXPECT_NE(verilog.find("module ixsel_TINV_1 (Y, EN, A);\n  output Y;\n  input EN;\n  input A;\n"),
              std::string::npos)
        << verilog;
    EXPECT_NE(verilog.find("  notif1 (Y, A, EN);\n"), std::string::npos) << verilog;
    EXPECT_EQ(verilog.find("VDD"), std::string::npos);
    EXPECT_EQ(verilog.find("VSS"), std::string::npos);
    EXPECT_EQ(verilog.find("specify"), std::string::npos);
}

TEST(VerilogWriter, Tbuf) {
    std::string verilog = model(spec_of("TBUF", {"A", "EN", "Y", "VDD", "VSS"}));
    EXPECT_NE(verilog.find("`timescale 1ns/1ps\n"), std::string::npos);
    EXPECT_NE(verilog.find("module ixsel_TBUF_1 (A, EN, Y);\n"), std::string::npos) << verilog;
    EXPECT_NE(verilog.find("  bufif1 (Y, A, EN);\nendmodule\n"), std::string::npos) << verilog;
}

TEST(VerilogWriter, UnknownFamilyThrows) {
    CellSpec spec = spec_of("TINV", {"A", "EN", "Y", "VDD", "VSS"});
    Netlist netlist = build_netlist(spec, UnitSizes{500, 800, 130});
    spec.family = "NAND3";
    try {
        write_verilog(spec, netlist);
        FAIL() << "no error for an unknown family";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("NAND3"), std::string::npos) << error.what();
    }
}
