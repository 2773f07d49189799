#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <iterator>
#include <sstream>
#include <string>

#include "rules.hpp"

namespace fs = std::filesystem;
using namespace ixsel;

namespace {

const char* const kit = "ihp-sg13g2";

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set; the rule table is read from the kit under it");
    return root;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    out << text;
}

// The kit files that the generator reads, copied from $PDK_ROOT into a temporary PDK root that a test may damage.
class KitCopy {
public:
    explicit KitCopy(const std::string& name)
        : root_(fs::temp_directory_path() / ("ixsel_kit_" + name + "_" + std::to_string(::getpid()))) {
        fs::remove_all(root_);
        fs::path source = pdk_root() / kit;
        for (const char* file : {kit_files::rule_values, kit_files::layer_properties, kit_files::tech_lef,
                                 kit_files::cell_lef, "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"}) {
            fs::create_directories((kit_root() / file).parent_path());
            fs::copy_file(source / file, kit_root() / file);
        }
    }
    ~KitCopy() {
        std::error_code error;
        fs::remove_all(root_, error);
    }
    const fs::path& root() const { return root_; }
    fs::path kit_root() const { return root_ / kit; }
    fs::path file(const char* relative) const { return kit_root() / relative; }

private:
    fs::path root_;
};

// the lines of TEXT without those that contain PATTERN
std::string without_lines(const std::string& text, const std::string& pattern, int& removed) {
    std::istringstream in(text);
    std::string line, result;
    removed = 0;
    while (std::getline(in, line)) {
        if (line.find(pattern) != std::string::npos) {
            ++removed;
            continue;
        }
        result += line + "\n";
    }
    return result;
}

// the message of the InputError that load_rules throws, or a note that it threw none
std::string load_error(const std::string& kit_name, const fs::path& root) {
    try {
        load_rules(kit_name, root);
    } catch (const InputError& error) {
        return error.what();
    } catch (const std::exception& error) {
        return std::string("<not an InputError: ") + error.what() + ">";
    }
    return "<no error>";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// removes the lines of FILE that contain PATTERN and returns their count
int remove_lines(const fs::path& file, const std::string& pattern) {
    int removed = 0;
    write_text(file, without_lines(read_text(file), pattern, removed));
    return removed;
}

// load_rules must fail with a message that names every one of PARTS
void expect_load_error(const std::string& kit_name, const fs::path& root, std::initializer_list<const char*> parts) {
    std::string message = load_error(kit_name, root);
    for (const char* part : parts) EXPECT_TRUE(contains(message, part)) << part << " is not named in: " << message;
}

}  // namespace

TEST(Rules, RuleValuesOfTheKit) {
    RuleTable rules = load_rules(kit, pdk_root());
    EXPECT_DOUBLE_EQ(rules.value("Gat_a"), 0.13);
    EXPECT_DOUBLE_EQ(rules.value("Gat_b"), 0.18);
    EXPECT_DOUBLE_EQ(rules.value("Cnt_a"), 0.16);
    EXPECT_DOUBLE_EQ(rules.value("Cnt_b"), 0.18);
    EXPECT_DOUBLE_EQ(rules.value("Cnt_c"), 0.07);
    EXPECT_DOUBLE_EQ(rules.value("Cnt_d"), 0.07);
    EXPECT_DOUBLE_EQ(rules.value("Cnt_f"), 0.11);
    EXPECT_DOUBLE_EQ(rules.value("Act_b"), 0.21);
    EXPECT_DOUBLE_EQ(rules.value("M1_a"), 0.16);
    EXPECT_DOUBLE_EQ(rules.value("M1_b"), 0.18);
}

TEST(Rules, DerivedPitches) {
    RuleTable rules = load_rules(kit, pdk_root());
    Pitches pitches = derive_pitches(rules);

    EXPECT_EQ(pitches.gate_length, 130);  // Gat.a = 0.13 um
    EXPECT_EQ(pitches.contact, 160);      // Cnt.a = 0.16 um

    // pad = Cnt.a + 2 Cnt.d = 0.16 + 0.14 = 0.30 um
    EXPECT_EQ(pitches.pad, 300);

    // contacted = Gat.a + 2 Cnt.f + Cnt.a = 0.13 + 0.22 + 0.16 = 0.51 um
    EXPECT_EQ(pitches.contacted, 510);

    // uncontacted = max(Gat.a + Gat.b, pad + Gat.b) = max(0.13 + 0.18, 0.30 + 0.18) = max(0.31, 0.48) = 0.48 um
    EXPECT_EQ(pitches.uncontacted, 480);

    // diffusion_end = Gat.a / 2 + Cnt.f + Cnt.a + Cnt.c = 0.065 + 0.11 + 0.16 + 0.07 = 0.405 um
    EXPECT_EQ(pitches.diffusion_end, 405);

    // diffusion_break = 2 diffusion_end + Act.b = 0.81 + 0.21 = 1.02 um
    EXPECT_EQ(pitches.diffusion_break, 1020);

    // contact_pitch = Cnt.a + Cnt.b = 0.16 + 0.18 = 0.34 um
    EXPECT_EQ(pitches.contact_pitch, 340);

    // metal1_wire_pitch = M1.a + M1.b = 0.16 + 0.18 = 0.34 um
    EXPECT_EQ(pitches.metal1_wire_pitch, 340);

    // load_rules keeps the same pitches in the table
    EXPECT_EQ(rules.pitches.contacted, pitches.contacted);
    EXPECT_EQ(rules.pitches.uncontacted, pitches.uncontacted);
    EXPECT_EQ(rules.pitches.diffusion_break, pitches.diffusion_break);
}

TEST(Rules, KitCopyLoads) {
    KitCopy copy("whole");
    RuleTable rules = load_rules(kit, copy.root());
    EXPECT_EQ(rules.pitches.contacted, 510);
}

TEST(Rules, GarbledRuleFile) {
    KitCopy copy("garbled");
    fs::path rule_file = copy.file(kit_files::rule_values);
    std::string text = read_text(rule_file);
    ASSERT_GT(text.size(), 100u);
    write_text(rule_file, text.substr(0, text.size() / 2));

    expect_load_error(kit, copy.root(), {"sg13g2_tech_default.json"});
}

TEST(Rules, MissingRuleKey) {
    KitCopy copy("no_gat_b");
    ASSERT_EQ(remove_lines(copy.file(kit_files::rule_values), "\"Gat_b\":"), 1)
        << "the kit's rule file should hold Gat_b on one line";

    expect_load_error(kit, copy.root(), {"Gat_b", "sg13g2_tech_default.json"});
}

TEST(Rules, MissingRuleFile) {
    KitCopy copy("no_rule_file");
    fs::remove(copy.file(kit_files::rule_values));

    expect_load_error(kit, copy.root(), {"sg13g2_tech_default.json"});
}

TEST(Rules, MissingLayer) {
    KitCopy copy("no_metal2");
    ASSERT_EQ(remove_lines(copy.file(kit_files::layer_properties), "<name>Metal2.drawing</name>"), 1)
        << "the kit's layer file should name Metal2.drawing once";

    expect_load_error(kit, copy.root(), {"Metal2.drawing", "sg13g2.lyp"});
}

TEST(Rules, UnknownKit) {
    expect_load_error("nokit", pdk_root(), {"nokit"});
}
