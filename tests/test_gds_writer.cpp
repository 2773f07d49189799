#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <iterator>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>
#include <unistd.h>

#include "gds.hpp"
#include "geometry_json.hpp"
#include "rules.hpp"

namespace fs = std::filesystem;
using namespace ixsel;

namespace {

RuleTable kit_rules() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root) throw std::runtime_error("PDK_ROOT is not set");
    return load_rules("ihp-sg13g2", pdk_root);
}

std::string python() {
    const char* python_exe = std::getenv("PYTHON_EXE");
    if (!python_exe) throw std::runtime_error("PYTHON_EXE is not set");
    return python_exe;
}

Geometry sample_geometry() {
    Geometry geometry;
    geometry.cell = "writer_sample";
    geometry.width = 1920;
    geometry.height = 3780;
    geometry.add(Layer::prBoundary, {0, 0, 1920, 3780});
    geometry.add(Layer::NWell, {-310, 2000, 2230, 4090});
    geometry.add(Layer::Metal1, {0, -220, 1920, 220}, "VSS");
    geometry.add(Layer::Metal1, {0, 3560, 1920, 4000}, "VDD");
    geometry.add(Layer::Metal1, {310, 1520, 625, 1850}, "A");
    geometry.add(Layer::Metal1, {855, 610, 1085, 3175}, "Y");
    geometry.add(Layer::Metal2, {700, 1400, 1500, 1600}, "n0");
    geometry.add(Layer::Via1, {750, 1405, 940, 1595}, "n0");
    geometry.add(Layer::Activ, {200, 300, 1700, 1000});
    geometry.add(Layer::GatPoly, {600, 180, 730, 3400}, "A");
    geometry.labels.push_back({Layer::Metal1Text, 460, 1680, "A"});
    geometry.labels.push_back({Layer::Metal1Text, 970, 2000, "Y"});
    return geometry;
}

// a fresh folder under the system's temporary folder, removed at the end of the test
class ScratchFolder {
public:
    explicit ScratchFolder(const std::string& name)
        : path_(fs::temp_directory_path() / ("ixsel_" + name + "_" + std::to_string(::getpid()))) {
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~ScratchFolder() {
        std::error_code error;
        fs::remove_all(path_, error);
    }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

std::string quoted(const fs::path& path) { return "'" + path.string() + "'"; }

// exit status of a shell command, with its output in OUTPUT
int run(const std::string& command, const fs::path& output) {
    int status = std::system((command + " >" + quoted(output) + " 2>&1").c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
}

fs::path source_file(const std::string& relative) { return fs::path(IXSEL_SOURCE_DIR) / relative; }

}  // namespace

TEST(GdsWriter, AgreesWithKlayoutWriter) {
    RuleTable rules = kit_rules();
    ScratchFolder folder("gds_agree");
    Geometry geometry = sample_geometry();
    write_gds(geometry, rules, folder.path() / "gds" / "own.gds");
    write_text(folder.path() / "geometry.json", geometry_to_json(geometry, rules));

    ASSERT_EQ(run(python() + " " + quoted(source_file("scripts/gds_klayout.py")) + " " +
                      quoted(folder.path() / "geometry.json") + " " + quoted(folder.path() / "klayout.gds"),
                  folder.path() / "writer.log"),
              0)
        << read_text(folder.path() / "writer.log");
    EXPECT_EQ(run(python() + " " + quoted(source_file("tests/compare_gds.py")) + " " +
                      quoted(folder.path() / "gds" / "own.gds") + " " + quoted(folder.path() / "klayout.gds"),
                  folder.path() / "compare.log"),
              0)
        << read_text(folder.path() / "compare.log");
}

TEST(GdsWriter, ComparisonFindsMissingShape) {
    RuleTable rules = kit_rules();
    ScratchFolder folder("gds_missing");
    Geometry geometry = sample_geometry();
    write_gds(geometry, rules, folder.path() / "own.gds");

    // drop the Metal2 shape
    auto document = nlohmann::json::parse(geometry_to_json(geometry, rules));
    LayerNumber metal2 = rules.number(Layer::Metal2);
    auto& shapes = document["shapes"];
    std::size_t before = shapes.size();
    for (auto it = shapes.begin(); it != shapes.end(); ++it) {
        if ((*it)["layer"] == metal2.layer && (*it)["datatype"] == metal2.datatype) {
            shapes.erase(it);
            break;
        }
    }
    ASSERT_EQ(shapes.size(), before - 1);
    write_text(folder.path() / "geometry.json", document.dump());

    ASSERT_EQ(run(python() + " " + quoted(source_file("scripts/gds_klayout.py")) + " " +
                      quoted(folder.path() / "geometry.json") + " " + quoted(folder.path() / "klayout.gds"),
                  folder.path() / "writer.log"),
              0)
        << read_text(folder.path() / "writer.log");
    EXPECT_EQ(run(python() + " " + quoted(source_file("tests/compare_gds.py")) + " " +
                      quoted(folder.path() / "own.gds") + " " + quoted(folder.path() / "klayout.gds"),
                  folder.path() / "compare.log"),
              1);
    std::string layer_name = std::to_string(metal2.layer) + "/" + std::to_string(metal2.datatype);
    std::string log = read_text(folder.path() / "compare.log");
    EXPECT_NE(log.find(layer_name), std::string::npos) << log;
}

TEST(GdsWriter, RepeatedWritesAreEqual) {
    RuleTable rules = kit_rules();
    ScratchFolder folder("gds_repeat");
    Geometry geometry = sample_geometry();
    write_gds(geometry, rules, folder.path() / "first.gds");
    write_gds(geometry, rules, folder.path() / "second.gds");
    std::string first = read_text(folder.path() / "first.gds");
    ASSERT_FALSE(first.empty());
    EXPECT_EQ(first, read_text(folder.path() / "second.gds"));
}

TEST(GdsWriter, UnitsInExcess64) {
    RuleTable rules = kit_rules();
    ScratchFolder folder("gds_units");
    write_gds(sample_geometry(), rules, folder.path() / "cell.gds");
    std::string bytes = read_text(folder.path() / "cell.gds");

    // HEADER (6 bytes), BGNLIB (28), LIBNAME "ixsel" padded (10), then UNITS.
    // The reals are the exact excess-64 forms of the doubles 1e-3 and 1e-9, as klayout.db also writes them.
    const unsigned char expected[] = {0x00, 0x14, 0x03, 0x05,                          // UNITS, 20 bytes
                                      0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,  // 1e-3
                                      0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54}; // 1e-9
    ASSERT_GE(bytes.size(), 64u);
    for (std::size_t i = 0; i < sizeof(expected); ++i)
        EXPECT_EQ(static_cast<unsigned char>(bytes[44 + i]), expected[i]) << "byte " << 44 + i;
}

TEST(GdsWriter, FailedWriteLeavesNothing) {
    RuleTable rules = kit_rules();
    ScratchFolder folder("gds_fail");

    // a layer that the table does not know
    RuleTable partial = rules;
    partial.layer_numbers.erase(layer_kit_name(Layer::Metal2));
    EXPECT_THROW(write_gds(sample_geometry(), partial, folder.path() / "cell.gds"), InputError);
    EXPECT_FALSE(fs::exists(folder.path() / "cell.gds"));

    // a parent that is a file
    write_text(folder.path() / "plain", "x");
    EXPECT_ANY_THROW(write_gds(sample_geometry(), rules, folder.path() / "plain" / "cell.gds"));

    // an empty rectangle
    Geometry geometry = sample_geometry();
    geometry.add(Layer::Metal1, {100, 100, 100, 200}, "A");
    EXPECT_ANY_THROW(write_gds(geometry, rules, folder.path() / "empty.gds"));
    EXPECT_FALSE(fs::exists(folder.path() / "empty.gds"));
    EXPECT_FALSE(fs::exists(folder.path() / "empty.gds.partial"));
}

TEST(GeometryJson, FieldsAndLayerNumbers) {
    RuleTable rules = kit_rules();
    Geometry geometry = sample_geometry();
    auto document = nlohmann::json::parse(geometry_to_json(geometry, rules));
    EXPECT_EQ(document["cell"], "writer_sample");
    EXPECT_EQ(document["width"], 1920);
    EXPECT_EQ(document["height"], 3780);
    ASSERT_EQ(document["shapes"].size(), geometry.shapes.size());
    ASSERT_EQ(document["labels"].size(), 2u);

    const auto& vss = document["shapes"][2];
    LayerNumber metal1 = rules.number(Layer::Metal1);
    EXPECT_EQ(vss["layer"], metal1.layer);
    EXPECT_EQ(vss["datatype"], metal1.datatype);
    EXPECT_EQ(vss["rect"], nlohmann::json::array({0, -220, 1920, 220}));
    EXPECT_EQ(vss["net"], "VSS");

    const auto& label = document["labels"][1];
    LayerNumber text = rules.number(Layer::Metal1Text);
    EXPECT_EQ(label["layer"], text.layer);
    EXPECT_EQ(label["datatype"], text.datatype);
    EXPECT_EQ(label["x"], 970);
    EXPECT_EQ(label["y"], 2000);
    EXPECT_EQ(label["text"], "Y");
}
