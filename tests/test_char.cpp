#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <fstream>
#include <string>

#include "char.hpp"
#include "liberty.hpp"
#include "logic.hpp"
#include "rules.hpp"
#include "verilog.hpp"

using namespace ixsel;
namespace fs = std::filesystem;

namespace {

fs::path source(const std::string& relative) { return fs::path(IXSEL_SOURCE_DIR) / relative; }

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}

const Arc* find_arc(const std::vector<Arc>& arcs, const std::string& pin, ArcKind kind, const std::string& when) {
    for (const auto& arc : arcs)
        if (arc.pin == pin && arc.kind == kind && arc.when == when) return &arc;
    return nullptr;
}

// a complete TINV_X1 result with every table point set
CellResult tinv_result() {
    CellResult cell;
    cell.spec.name = "TINV_X1";
    cell.spec.family = "TINV";
    cell.spec.drive = 1;
    cell.spec.pins = {"A", "EN", "Y", "VDD", "VSS"};
    cell.logic = family_logic("TINV", {"A", "EN"});
    cell.area_um2 = 9.072;
    for (const auto& arc : derive_arcs(cell.logic)) {
        ArcResult result{arc, {}, {}};
        for (EdgeTables* edge : {&result.rise, &result.fall}) {
            edge->delay = edge->slew = edge->energy = Table(7, 7);
            for (size_t i = 0; i < 7; ++i)
                for (size_t j = 0; j < 7; ++j) {
                    edge->delay.values[i][j] = 0.1 + 0.01 * i + 0.1 * j + (edge == &result.rise ? 0.0004 : 0);
                    edge->slew.values[i][j] = 0.05 + 0.1 * j;
                    edge->energy.values[i][j] = 0.002;
                }
        }
        cell.arcs.push_back(result);
    }
    Capacitance cap;
    cap.rise = cap.fall = cap.rise_least = cap.rise_most = cap.fall_least = cap.fall_most = 0.002;
    cell.capacitance = {{"A", cap}, {"EN", cap}, {"Y", cap}};
    cell.leakage = {{"!A&!EN", 100}, {"!A&EN", 200}, {"A&!EN", 100}, {"A&EN", 300}};
    return cell;
}

}  // namespace

// arcs from the function

TEST(CharLogic, Mux2iHasOneWhenForEachControllingCondition) {
    auto arcs = derive_arcs(family_logic("MUX2I", {"D0", "D1", "S"}));
    ASSERT_EQ(arcs.size(), 4u);
    const Arc* d0 = find_arc(arcs, "D0", ArcKind::Combinational, "!S");
    const Arc* d1 = find_arc(arcs, "D1", ArcKind::Combinational, "S");
    const Arc* s_negative = find_arc(arcs, "S", ArcKind::Combinational, "!D0&D1");
    const Arc* s_positive = find_arc(arcs, "S", ArcKind::Combinational, "D0&!D1");
    ASSERT_TRUE(d0 && d1 && s_negative && s_positive);
    EXPECT_FALSE(d0->positive);
    EXPECT_EQ(d0->rise.size(), 2u);   // D1 low and high
    EXPECT_FALSE(d0->rise.front().input_rises);
    EXPECT_FALSE(s_negative->positive);
    EXPECT_TRUE(s_positive->positive);
    EXPECT_EQ(s_positive->rise.size(), 1u);
    EXPECT_TRUE(s_positive->rise.front().input_rises);
}

TEST(CharLogic, TinvHasEnableAndDisableArcsByTheLevelOfY) {
    auto arcs = derive_arcs(family_logic("TINV", {"A", "EN"}));
    ASSERT_EQ(arcs.size(), 3u);
    const Arc* a = find_arc(arcs, "A", ArcKind::Combinational, "");
    const Arc* enable = find_arc(arcs, "EN", ArcKind::Enable, "");
    const Arc* disable = find_arc(arcs, "EN", ArcKind::Disable, "");
    ASSERT_TRUE(a && enable && disable);
    EXPECT_EQ(enable->sense(), "positive_unate");
    EXPECT_EQ(disable->sense(), "negative_unate");
    ASSERT_EQ(enable->rise.size(), 1u);
    EXPECT_FALSE(enable->rise.front().side.at("A"));     // Y rises from A low
    EXPECT_TRUE(enable->rise.front().input_rises);
    ASSERT_EQ(disable->rise.size(), 1u);
    EXPECT_TRUE(disable->rise.front().side.at("A"));     // Y leaves 0 with A high
    EXPECT_FALSE(disable->rise.front().input_rises);
}

TEST(CharLogic, UnknownFamilyFails) {
    EXPECT_NE(error_of([] { family_logic("nokit_family", {"A"}); }).find("nokit_family"), std::string::npos);
}

// slowest side state

TEST(CharSlowest, KeepsTheSlowerInBothOrders) {
    EXPECT_EQ(slowest({0.120, 0.135}), 1u);
    EXPECT_EQ(slowest({0.135, 0.120}), 0u);
    EXPECT_NE(error_of([] { slowest({}); }), "");
}

TEST(CharSlowest, ScreeningKeepsEveryStateThatIsSlowestAtAPoint) {
    // state 0 is slower at the first point, state 1 at the second
    EXPECT_EQ(slowest_at_any_point({{0.30, 0.10}, {0.20, 0.15}}), (std::vector<size_t>{0, 1}));
    EXPECT_EQ(slowest_at_any_point({{0.20, 0.15}, {0.30, 0.10}}), (std::vector<size_t>{0, 1}));
    // one state slower everywhere, in both orders
    EXPECT_EQ(slowest_at_any_point({{0.30, 0.20}, {0.10, 0.15}}), (std::vector<size_t>{0}));
    EXPECT_EQ(slowest_at_any_point({{0.10, 0.15}, {0.30, 0.20}}), (std::vector<size_t>{1}));
    EXPECT_NE(error_of([] { slowest_at_any_point({{0.1, 0.2}, {0.3}}); }), "");
}

TEST(CharSettle, JustInsideAndJustPastTheShare) {
    EXPECT_TRUE(settled(1.2 - 0.0999 * 1.2, true, 1.2));
    EXPECT_FALSE(settled(1.2 - 0.1001 * 1.2, true, 1.2));
    EXPECT_TRUE(settled(0.0999 * 1.08, false, 1.08));
    EXPECT_FALSE(settled(0.1001 * 1.08, false, 1.08));
}

// disable arcs

TEST(CharDisable, EndJustBelowTheShareIsReadInNanoseconds) {
    std::map<std::string, double> values = {{"t3_d", 56.4e-12}, {"t3_s", 22.9e-12}, {"t3_e", 0.0999}};
    EdgeMeasure m = disable_measure(values, "t3", "TINV_X1: disable arc");
    EXPECT_DOUBLE_EQ(m.delay, 0.0564);
    EXPECT_DOUBLE_EQ(m.slew, 0.0229);
}

TEST(CharDisable, CurrentThatDoesNotFallForGoodNamesTheArc) {
    std::map<std::string, double> values = {{"t3_d", 56.4e-12}, {"t3_s", 22.9e-12}, {"t3_e", 0.1001}};
    std::string error = error_of([&] { disable_measure(values, "t3", "TINV_X1: disable arc from EN"); });
    EXPECT_EQ(error.rfind("TINV_X1: disable arc from EN: ", 0), 0u) << error;
    EXPECT_NE(error.find("does not fall for good below 10%"), std::string::npos) << error;
    values["t3_e"] = -0.0999;
    EXPECT_DOUBLE_EQ(disable_measure(values, "t3", "arc").delay, 0.0564);
}

TEST(CharDisable, MissingCrossingOrEndFails) {
    std::map<std::string, double> no_fall = {{"t3_e", 0.02}};
    EXPECT_NE(error_of([&] { disable_measure(no_fall, "t3", "TINV_X1: arc"); }).find("does not fall for good"),
              std::string::npos);
    std::map<std::string, double> no_end = {{"t3_d", 56.4e-12}, {"t3_s", 22.9e-12}};
    EXPECT_NE(error_of([&] { disable_measure(no_end, "t3", "TINV_X1: arc"); }).find("no value of t3_e"),
              std::string::npos);
}

// ngspice output

TEST(CharMeasures, ReadsNamedValues) {
    auto values = read_measures(source("tests/cases/char/measures_good.out"), {"t0_d", "t0_q", "l0_p"});
    EXPECT_DOUBLE_EQ(values.at("t0_d"), 1.2345e-10);
    EXPECT_DOUBLE_EQ(values.at("t0_q"), -4.32251e-15);
    EXPECT_DOUBLE_EQ(values.at("l0_p"), 1.092998e-10);
}

TEST(CharMeasures, MissingGarbledOrFailedOutputFailsWithTheFileName) {
    std::string missing = error_of([] { read_measures(source("tests/cases/char/no_such.out"), {"t0_d"}); });
    EXPECT_NE(missing.find("no_such.out"), std::string::npos);
    std::string garbled = error_of([] { read_measures(source("tests/cases/char/measures_garbled.out"), {"t0_d"}); });
    EXPECT_NE(garbled.find("measures_garbled.out"), std::string::npos);
    EXPECT_NE(garbled.find("not a number"), std::string::npos);
    std::string failed = error_of([] { read_measures(source("tests/cases/char/measures_error.out"), {"t0_d"}); });
    EXPECT_NE(failed.find("measures_error.out:3"), std::string::npos);
    std::string absent = error_of([] { read_measures(source("tests/cases/char/measures_good.out"), {"t1_d"}); });
    EXPECT_NE(absent.find("no value of t1_d"), std::string::npos);
}

TEST(CharMeasures, OptionalNamesAreReadWhereFound) {
    auto values = read_measures(source("tests/cases/char/measures_good.out"), {"t0_d"}, {"t0_q", "t1_d"});
    EXPECT_DOUBLE_EQ(values.at("t0_q"), -4.32251e-15);
    EXPECT_EQ(values.count("t1_d"), 0u);
    std::string garbled =
        error_of([] { read_measures(source("tests/cases/char/measures_garbled.out"), {}, {"t0_d"}); });
    EXPECT_NE(garbled.find("not a number"), std::string::npos) << garbled;
}

// a failed run stops the cell with its name

CharOptions fake_options(const std::string& program, const fs::path& out) {
    CharOptions options;
    options.specs = {source("cells/TINV_X1.toml")};
    options.extracted = source("tests/cases/char");
    options.lef = source("tests/cases/char");
    options.out = out;
    options.pdk_root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    options.workers = 2;
    options.ngspice = source("tests/cases/char/" + program).string();
    return options;
}

TEST(CharRun, NgspiceErrorStopsTheCellWithItsName) {
    if (!std::getenv("PDK_ROOT")) GTEST_FAIL() << "PDK_ROOT is not set";
    fs::path out = fs::temp_directory_path() / "ixsel_char_error";
    fs::remove_all(out);
    std::string error = error_of([&] { characterise(fake_options("fake_ngspice_error.sh", out)); });
    EXPECT_EQ(error.rfind("TINV_X1: ", 0), 0u) << error;
    EXPECT_NE(error.find("Error: no such device"), std::string::npos) << error;
    EXPECT_FALSE(fs::exists(out / "lib"));
    fs::remove_all(out);
}

TEST(CharRun, MissingMeasureStopsTheCellWithItsName) {
    if (!std::getenv("PDK_ROOT")) GTEST_FAIL() << "PDK_ROOT is not set";
    fs::path out = fs::temp_directory_path() / "ixsel_char_silent";
    fs::remove_all(out);
    std::string error = error_of([&] { characterise(fake_options("fake_ngspice_silent.sh", out)); });
    EXPECT_EQ(error.rfind("TINV_X1: ", 0), 0u) << error;
    EXPECT_NE(error.find("no value of"), std::string::npos) << error;
    fs::remove_all(out);
}

TEST(CharRun, MissingNetlistOrLefFails) {
    auto options = fake_options("fake_ngspice_error.sh", fs::temp_directory_path() / "ixsel_char_missing");
    options.extracted = source("tests/cases/no_such_folder");
    EXPECT_NE(error_of([&] { characterise(options); }).find("missing extracted netlist of TINV_X1"), std::string::npos);
    options.extracted = source("tests/cases/char");
    options.lef = source("tests/cases/no_such_folder");
    EXPECT_NE(error_of([&] { characterise(options); }).find("missing LEF of TINV_X1"), std::string::npos);
}

// Liberty writer

TEST(CharLiberty, WritesEveryGroupOfAThreeStateCell) {
    Corner tt = corners().front();
    std::string text = write_liberty("ixsel_tt", tt, {tinv_result()});
    EXPECT_NE(text.find("/* ixsel_tt.lib: written by ixsel char"), std::string::npos);
    EXPECT_NE(text.find("three_state : \"!EN\";"), std::string::npos);
    EXPECT_NE(text.find("timing_type : three_state_enable;"), std::string::npos);
    EXPECT_NE(text.find("timing_type : three_state_disable;"), std::string::npos);
    EXPECT_EQ(text.find("when : \"EN\";"), std::string::npos);   // Y floats without EN, which three_state says
    EXPECT_NE(text.find("cell_leakage_power : 175;"), std::string::npos);
    EXPECT_NE(text.find("area : 9.072;"), std::string::npos);
}

TEST(CharLiberty, ATableWithOneMissingPointFails) {
    CellResult cell = tinv_result();
    cell.arcs[0].fall.slew.values[4][2].reset();
    std::string error = error_of([&] { write_liberty("ixsel_tt", corners().front(), {cell}); });
    EXPECT_NE(error.find("TINV_X1 A combinational: fall_transition misses the point at slew 0.6408 ns, load 0.039 pF"),
              std::string::npos) << error;
}

// Verilog specify

TEST(CharSpecify, MiddlePointRoundedToOnePicosecond) {
    CellResult cell = tinv_result();
    auto paths = specify_paths(cell);
    ASSERT_EQ(paths.size(), 2u);
    EXPECT_EQ(paths[0].pin, "A");
    EXPECT_EQ(paths[0].condition, "");
    EXPECT_DOUBLE_EQ(paths[0].delays_ns[0], 0.1 + 0.03 + 0.3 + 0.0004);   // rise at slew 3, load 3
    ASSERT_EQ(paths[1].delays_ns.size(), 6u);

    Netlist ports;
    ports.cell = "TINV_X1";
    ports.ports = cell.spec.pins;
    ports.inputs = {"A", "EN"};
    ports.outputs = {"Y"};
    std::string text = write_verilog(cell.spec, ports, paths);
    EXPECT_NE(text.find("    (A => Y) = (0.430, 0.430);"), std::string::npos) << text;
    EXPECT_NE(text.find("(EN => Y) = (0.430, 0.430, 0.430, 0.430, 0.430, 0.430);"), std::string::npos) << text;
    EXPECT_EQ(verilog_condition("!D0&D1"), "!D0 && D1");
}

TEST(CharSpecify, WrongCountOfDelaysFails) {
    CellResult cell = tinv_result();
    Netlist ports;
    ports.cell = "TINV_X1";
    ports.ports = cell.spec.pins;
    ports.inputs = {"A", "EN"};
    ports.outputs = {"Y"};
    EXPECT_NE(error_of([&] { write_verilog(cell.spec, ports, {{"A", "", {0.1, 0.2, 0.3}}}); }), "");
}

// MUX4: each data input controls Y in one select state, and each select where its two data inputs differ.
TEST(CharLogic, Mux4HasAWhenForEachSelectStateAndDataPair) {
    auto logic = family_logic("MUX4", {"D0", "D1", "D2", "D3", "S0", "S1"});
    InputState state{{"D0", false}, {"D1", true}, {"D2", true}, {"D3", false}, {"S0", true}, {"S1", true}};
    EXPECT_EQ(logic.evaluate(state), Level::Low);   // D3
    state["S0"] = false;
    EXPECT_EQ(logic.evaluate(state), Level::High);  // D2
    auto arcs = derive_arcs(logic);
    const Arc* d2 = find_arc(arcs, "D2", ArcKind::Combinational, "!S0&S1");
    ASSERT_TRUE(d2);
    EXPECT_TRUE(d2->positive);
    int select_arcs = 0;
    for (const auto& arc : arcs) select_arcs += arc.pin == "S0" || arc.pin == "S1";
    EXPECT_GE(select_arcs, 4);
}
