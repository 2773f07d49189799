#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include "rules.hpp"
#include "spec.hpp"

namespace fs = std::filesystem;
using namespace ixsel;

namespace {

const std::string tinv_spec = R"(name = "TINV_X1"
family = "TINV"
drive = 1
height = 1
function = "Y = EN ? !A : Z"
pins = ["A", "EN", "Y", "VDD", "VSS"]

[solver]
seed = 1
)";

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("the spec text has no " + from);
    return text.substr(0, at) + to + text.substr(at + from.size());
}

std::string case_text(const std::string& name) {
    fs::path path = fs::path(IXSEL_SOURCE_DIR) / "tests" / "cases" / "specs" / name;
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

// the message of the InputError that parse_spec throws, or a note that it threw none
std::string spec_error(const std::string& text, const std::string& source) {
    try {
        parse_spec(text, source);
    } catch (const InputError& error) {
        return error.what();
    } catch (const std::exception& error) {
        return std::string("<not an InputError: ") + error.what() + ">";
    }
    return "<no error>";
}

void expect_refused(const std::string& text, const std::string& source, const std::vector<std::string>& parts) {
    std::string message = spec_error(text, source);
    for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << "\"" << part << "\" not in: " << message;
}

}  // namespace

TEST(Spec, ReleaseCellsParse) {
    for (const char* cell : {"MUX2I_X1", "TINV_X1"}) {
        CellSpec spec = load_spec(fs::path(IXSEL_SOURCE_DIR) / "cells" / (std::string(cell) + ".toml"));
        EXPECT_EQ(spec.name, cell);
        EXPECT_EQ(spec.drive, 1) << cell;
        EXPECT_EQ(spec.height, 1) << cell;
        EXPECT_EQ(spec.limits.seed, 1u) << cell;
    }
    CellSpec spec = parse_spec(tinv_spec, "tinv");
    EXPECT_EQ(spec.family, "TINV");
    EXPECT_EQ(spec.pins, (std::vector<std::string>{"A", "EN", "Y", "VDD", "VSS"}));
}

TEST(Spec, UnknownFamily) {
    expect_refused(case_text("unknown_family.toml"), "unknown_family.toml", {"unknown_family.toml", "unknown family ADDER"});
}

TEST(Spec, DriveZero) {
    expect_refused(case_text("drive_0.toml"), "drive_0.toml", {"drive_0.toml", "drive must be 1 or more", "not 0"});
}

TEST(Spec, DriveThree) {
    expect_refused(case_text("drive_3.toml"), "drive_3.toml", {"drive_3.toml", "drive must be 1, 2, 4, 8 or 16", "not 3"});
}

TEST(Spec, DriveThousand) {
    expect_refused(case_text("drive_1000.toml"), "drive_1000.toml",
                   {"drive_1000.toml", "drive must be 1, 2, 4, 8 or 16", "not 1000"});
}

TEST(Spec, DriveSixteenAndPast) {
    std::string sixteen = replaced(replaced(tinv_spec, "TINV_X1", "TINV_X16"), "drive = 1\n", "drive = 16\n");
    EXPECT_EQ(spec_error(sixteen, "tinv_16"), "<no error>");
    EXPECT_EQ(parse_spec(sixteen, "tinv_16").drive, 16);

    std::string seventeen = replaced(replaced(tinv_spec, "TINV_X1", "TINV_X17"), "drive = 1\n", "drive = 17\n");
    expect_refused(seventeen, "tinv_17", {"tinv_17", "drive must be 1, 2, 4, 8 or 16", "not 17"});
}

// 2^32 + 1 is 1 in 32 bits
TEST(Spec, DrivePastThirtyTwoBits) {
    std::string text = replaced(tinv_spec, "drive = 1\n", "drive = 4294967297\n");
    expect_refused(text, "tinv_wide", {"tinv_wide", "drive must be 1, 2, 4, 8 or 16", "not 4294967297"});
}

TEST(Spec, NameOfAnotherDrive) {
    expect_refused(case_text("name_drive.toml"), "name_drive.toml",
                   {"name_drive.toml", "name MUX2I_X2 must be MUX2I_X1", "family MUX2I", "drive 1"});
}

TEST(Spec, NameOfAnotherFamily) {
    expect_refused(case_text("name_family.toml"), "name_family.toml",
                   {"name_family.toml", "name TINV_X1 must be MUX2I_X1", "family MUX2I"});
}

TEST(Spec, NameWithoutDrive) {
    std::string text = replaced(tinv_spec, R"(name = "TINV_X1")", R"(name = "TINV")");
    expect_refused(text, "tinv_bare", {"tinv_bare", "name TINV must be TINV_X1"});
}

TEST(Spec, HeightThree) {
    expect_refused(case_text("height_3.toml"), "height_3.toml", {"height_3.toml", "height", "not 3"});
}

TEST(Spec, MissingFunction) {
    expect_refused(case_text("missing_function.toml"), "missing_function.toml",
                   {"missing_function.toml", "missing key function"});
}

TEST(Spec, FunctionOfAnotherFamily) {
    std::string text = replaced(tinv_spec, "Y = EN ? !A : Z", "Y = EN ? A : Z");
    expect_refused(text, "tinv_function", {"tinv_function", "Y = EN ? A : Z", "TINV function"});
}

TEST(Spec, PinsOfAnotherFamily) {
    std::string missing = replaced(tinv_spec, R"(["A", "EN", "Y", "VDD", "VSS"])", R"(["A", "EN", "Y", "VDD"])");
    expect_refused(missing, "tinv_no_vss", {"tinv_no_vss", "pins must be A EN VDD VSS Y"});

    std::string mux = replaced(tinv_spec, R"(["A", "EN", "Y", "VDD", "VSS"])", R"(["D0", "D1", "S", "Y", "VDD", "VSS"])");
    expect_refused(mux, "tinv_mux_pins", {"tinv_mux_pins", "pins must be A EN VDD VSS Y"});
}

TEST(Spec, UnknownSolverKey) {
    std::string text = replaced(tinv_spec, "seed = 1\n", "seed = 1\ntimeout = 10\n");
    expect_refused(text, "tinv_timeout", {"tinv_timeout", "[solver]", "unknown key timeout"});
}

TEST(Spec, UnknownTopLevelKey) {
    std::string text = replaced(tinv_spec, "height = 1\n", "height = 1\ncolour = \"red\"\n");
    expect_refused(text, "tinv_colour", {"tinv_colour", "unknown key colour"});
}

TEST(Spec, SolverKeyAtTopLevel) {
    expect_refused(case_text("solver_key_at_top.toml"), "solver_key_at_top.toml",
                   {"solver_key_at_top.toml", "unknown key placement_rlimit", "[solver]"});

    // every solver key is refused above [solver] and read within it
    for (std::string key : {"seed", "placement_rlimit", "routing_rlimit", "candidates_per_net", "max_candidates_per_net",
                            "widths", "attempts", "placements", "placements_listed"}) {
        std::string top = replaced(tinv_spec, "[solver]\n", key + " = 1\n\n[solver]\n");
        expect_refused(top, "tinv_top_" + key, {"tinv_top_" + key, "unknown key " + key, "[solver]"});
        std::string within = replaced(tinv_spec, "seed = 1\n", key + " = 1\n");
        EXPECT_EQ(spec_error(within, "tinv_" + key), "<no error>") << key;
    }
}

TEST(Spec, SeedEndsAccepted) {
    EXPECT_EQ(parse_spec(replaced(tinv_spec, "seed = 1\n", "seed = 0\n"), "tinv_seed_0").limits.seed, 0u);
    EXPECT_EQ(parse_spec(replaced(tinv_spec, "seed = 1\n", "seed = 4294967295\n"), "tinv_seed_top").limits.seed,
              4294967295u);
}

// 2^32 would be seed 0 in 32 bits, and -1 would be 2^32 - 1
TEST(Spec, SeedPastEndsRefused) {
    expect_refused(replaced(tinv_spec, "seed = 1\n", "seed = -1\n"), "tinv_seed_negative",
                   {"tinv_seed_negative", "[solver]", "seed must be from 0 to 4294967295", "not -1"});
    expect_refused(replaced(tinv_spec, "seed = 1\n", "seed = 4294967296\n"), "tinv_seed_wide",
                   {"tinv_seed_wide", "[solver]", "seed must be from 0 to 4294967295", "not 4294967296"});
}

TEST(Spec, PlacementCounts) {
    CellSpec defaults = parse_spec(tinv_spec, "tinv");
    EXPECT_EQ(defaults.limits.placements, 32);
    EXPECT_EQ(defaults.limits.placements_listed, 2000);

    std::string text = replaced(tinv_spec, "seed = 1\n", "seed = 1\nplacements = 3\nplacements_listed = 7\n");
    CellSpec spec = parse_spec(text, "tinv_counts");
    EXPECT_EQ(spec.limits.placements, 3);
    EXPECT_EQ(spec.limits.placements_listed, 7);

    expect_refused(replaced(tinv_spec, "seed = 1\n", "seed = 1\nplacements_listed = 0\n"), "tinv_listed_0",
                   {"tinv_listed_0", "placements_listed", "positive count"});
}

TEST(Spec, AttemptCount) {
    EXPECT_EQ(parse_spec(tinv_spec, "tinv").limits.attempts, 128);
    EXPECT_EQ(parse_spec(replaced(tinv_spec, "seed = 1\n", "seed = 1\nattempts = 1\n"), "tinv_attempts").limits.attempts, 1);
    expect_refused(replaced(tinv_spec, "seed = 1\n", "seed = 1\nattempts = 0\n"), "tinv_attempts_0",
                   {"tinv_attempts_0", "attempts", "positive count"});
}
