#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <regex>
#include <string>
#include <vector>

#include "netlist.hpp"
#include "rules.hpp"
#include "lef.hpp"
#include "template.hpp"

namespace fs = std::filesystem;
using namespace ixsel;

namespace {

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set; the template is checked against the kit's LEF");
    return root;
}

std::string kit_lef() {
    fs::path path = pdk_root() / "ihp-sg13g2" / kit_files::cell_lef;
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

Coord nm(const std::string& microns) { return static_cast<Coord>(std::llround(std::stod(microns) * 1000.0)); }

// the text between "KEYWORD NAME" and "END NAME", empty when there is none
std::string lef_block(const std::string& lef, const std::string& keyword, const std::string& name) {
    std::regex block_re(keyword + "\\s+" + name + "\\s*\\n([\\s\\S]*?)\\n\\s*END\\s+" + name + "\\b");
    std::smatch match;
    if (!std::regex_search(lef, match, block_re)) return "";
    return match[1].str();
}

struct Size {
    Coord width = 0, height = 0;
};

bool lef_size(const std::string& block, Size& size) {
    std::regex size_re("SIZE\\s+([0-9.]+)\\s+BY\\s+([0-9.]+)\\s*;");
    std::smatch match;
    if (!std::regex_search(block, match, size_re)) return false;
    size = {nm(match[1].str()), nm(match[2].str())};
    return true;
}

std::vector<Rect> lef_rects(const std::string& block) {
    std::regex rect_re("RECT\\s+(-?[0-9.]+)\\s+(-?[0-9.]+)\\s+(-?[0-9.]+)\\s+(-?[0-9.]+)\\s*;");
    std::vector<Rect> rects;
    for (auto it = std::sregex_iterator(block.begin(), block.end(), rect_re); it != std::sregex_iterator(); ++it)
        rects.push_back({nm((*it)[1].str()), nm((*it)[2].str()), nm((*it)[3].str()), nm((*it)[4].str())});
    return rects;
}

// The rail of a supply pin is its rectangle that spans the cell from x = 0 to the cell's width.
std::vector<Rect> rails(const std::vector<Rect>& rects, Coord width) {
    std::vector<Rect> result;
    for (const auto& rect : rects)
        if (rect.x0 == 0 && rect.x1 == width) result.push_back(rect);
    return result;
}

std::vector<Rect> shapes_of(const Geometry& geometry, Layer layer, const std::string& net) {
    std::vector<Rect> result;
    for (const auto& shape : geometry.shapes)
        if (shape.layer == layer && shape.net == net) result.push_back(shape.rect);
    return result;
}

std::string describe(const Rect& r) {
    return "(" + std::to_string(r.x0) + ", " + std::to_string(r.y0) + "; " + std::to_string(r.x1) + ", " +
           std::to_string(r.y1) + ")";
}

Template kit_template(const RuleTable& rules) { return single_height_template(rules, read_unit_sizes(rules)); }

}  // namespace

TEST(Template, CoreSiteAndHeight) {
    RuleTable rules = load_rules("ihp-sg13g2", pdk_root());
    std::string lef = kit_lef();

    std::string site_block = lef_block(lef, "SITE", "CoreSite");
    ASSERT_FALSE(site_block.empty()) << "no SITE CoreSite in the kit's LEF";
    Size site;
    ASSERT_TRUE(lef_size(site_block, site)) << "SITE CoreSite has no SIZE:\n" << site_block;
    EXPECT_EQ(site.width, 480);
    EXPECT_EQ(site.height, 3780);

    EXPECT_EQ(rules.site_name, "CoreSite");
    EXPECT_EQ(rules.site_width, site.width);
    EXPECT_EQ(rules.site_height, site.height);
    EXPECT_EQ(kit_template(rules).height, site.height);

    std::string inverter = lef_block(lef, "MACRO", "sg13g2_inv_1");
    ASSERT_FALSE(inverter.empty()) << "no MACRO sg13g2_inv_1 in the kit's LEF";
    Size size;
    ASSERT_TRUE(lef_size(inverter, size)) << "sg13g2_inv_1 has no SIZE";
    EXPECT_EQ(size.height, site.height);
    EXPECT_EQ(size.width % site.width, 0) << "sg13g2_inv_1 is " << size.width << " nm wide";
}

TEST(Template, RailsOfInv1) {
    RuleTable rules = load_rules("ihp-sg13g2", pdk_root());
    Template tmpl = kit_template(rules);
    std::string inverter = lef_block(kit_lef(), "MACRO", "sg13g2_inv_1");
    ASSERT_FALSE(inverter.empty()) << "no MACRO sg13g2_inv_1 in the kit's LEF";
    Size size;
    ASSERT_TRUE(lef_size(inverter, size)) << "sg13g2_inv_1 has no SIZE";

    // the template drawn at the inverter's width
    Geometry geometry;
    draw_template(geometry, tmpl, rules, size.width);

    for (const auto& [net, expected] : {std::make_pair(std::string("VSS"), Rect{0, -220, 1440, 220}),
                                        std::make_pair(std::string("VDD"), Rect{0, 3560, 1440, 4000})}) {
        std::string pin = lef_block(inverter, "PIN", net);
        ASSERT_FALSE(pin.empty()) << "sg13g2_inv_1 has no PIN " << net;
        std::vector<Rect> kit_rails = rails(lef_rects(pin), size.width);
        ASSERT_EQ(kit_rails.size(), 1u) << "sg13g2_inv_1 " << net << " should have one rail from 0 to its width";
        EXPECT_EQ(kit_rails[0], expected) << net << " rail of sg13g2_inv_1 is " << describe(kit_rails[0]);

        std::vector<Rect> drawn = shapes_of(geometry, Layer::Metal1, net);
        ASSERT_EQ(drawn.size(), 1u) << "the template should draw one Metal1 " << net << " rail";
        EXPECT_EQ(drawn[0], kit_rails[0]) << net << " rail drawn " << describe(drawn[0]) << ", in the kit "
                                          << describe(kit_rails[0]);
        EXPECT_EQ(tmpl.rail_width, kit_rails[0].height()) << net;
    }
}

TEST(Template, DrawnAtFiveSites) {
    RuleTable rules = load_rules("ihp-sg13g2", pdk_root());
    Template tmpl = kit_template(rules);
    Size site;
    ASSERT_TRUE(lef_size(lef_block(kit_lef(), "SITE", "CoreSite"), site)) << "no SITE CoreSite SIZE in the kit's LEF";

    Coord width = 5 * site.width;
    Geometry geometry;
    draw_template(geometry, tmpl, rules, width);

    for (const char* net : {"VSS", "VDD"}) {
        std::vector<Rect> drawn = shapes_of(geometry, Layer::Metal1, net);
        ASSERT_EQ(drawn.size(), 1u) << net;
        EXPECT_EQ(drawn[0].x0, 0) << net << " rail " << describe(drawn[0]);
        EXPECT_EQ(drawn[0].x1, width) << net << " rail " << describe(drawn[0]);
    }
    EXPECT_EQ(shapes_of(geometry, Layer::Metal1, "VSS")[0].y0, -tmpl.rail_width / 2);
    EXPECT_EQ(shapes_of(geometry, Layer::Metal1, "VDD")[0].y1, site.height + tmpl.rail_width / 2);

    std::vector<Rect> outline = geometry.on(Layer::prBoundary);
    ASSERT_EQ(outline.size(), 1u);
    EXPECT_EQ(outline[0], (Rect{0, 0, width, site.height})) << "outline " << describe(outline[0]);
}

// Each half of the double-height template holds the rails of sg13g2_inv_1, the upper half mirrored about
// the shared VDD rail, and the site written for it is the kit's site width and twice its height.
TEST(Template, DoubleHeightHalvesHoldTheKitRails) {
    RuleTable rules = load_rules("ihp-sg13g2", pdk_root());
    Template tmpl = kit_template(rules);
    std::string inverter = lef_block(kit_lef(), "MACRO", "sg13g2_inv_1");
    Size size;
    ASSERT_TRUE(lef_size(inverter, size)) << "sg13g2_inv_1 has no SIZE";
    std::vector<Rect> vss = rails(lef_rects(lef_block(inverter, "PIN", "VSS")), size.width);
    std::vector<Rect> vdd = rails(lef_rects(lef_block(inverter, "PIN", "VDD")), size.width);
    ASSERT_EQ(vss.size(), 1u);
    ASSERT_EQ(vdd.size(), 1u);

    Geometry geometry;
    draw_double_template(geometry, tmpl, rules, size.width);
    Coord top = 2 * size.height;
    auto mirrored = [&](const Rect& r) { return Rect{r.x0, top - r.y1, r.x1, top - r.y0}; };
    std::vector<Rect> drawn_vss = shapes_of(geometry, Layer::Metal1, "VSS");
    std::vector<Rect> drawn_vdd = shapes_of(geometry, Layer::Metal1, "VDD");
    ASSERT_EQ(drawn_vss.size(), 2u) << "the double-height template should draw two VSS rails";
    ASSERT_EQ(drawn_vdd.size(), 1u) << "the double-height template should draw one VDD rail";
    // lower half as the kit's cell, upper half as its mirror image
    EXPECT_EQ(drawn_vss[0], vss[0]) << "lower VSS rail " << describe(drawn_vss[0]);
    EXPECT_EQ(drawn_vdd[0], vdd[0]) << "VDD rail " << describe(drawn_vdd[0]);
    EXPECT_EQ(drawn_vdd[0], mirrored(vdd[0])) << "VDD rail " << describe(drawn_vdd[0]);
    EXPECT_EQ(drawn_vss[1], mirrored(vss[0])) << "upper VSS rail " << describe(drawn_vss[1]);

    std::vector<Rect> outline = geometry.on(Layer::prBoundary);
    ASSERT_EQ(outline.size(), 1u);
    EXPECT_EQ(outline[0], (Rect{0, 0, size.width, top})) << "outline " << describe(outline[0]);

    // one NWell across the middle rail, from the kit's NWell edge to its mirror image
    std::vector<Rect> wells = geometry.on(Layer::NWell);
    ASSERT_EQ(wells.size(), 1u);
    EXPECT_EQ(wells[0].y0, 1750);
    EXPECT_EQ(wells[0].y1, 5810);

    Size site;
    ASSERT_TRUE(lef_size(lef_block(write_sites_lef(rules), "SITE", "ixsel_DoubleSite"), site)) << write_sites_lef(rules);
    EXPECT_EQ(site.width, rules.site_width);
    EXPECT_EQ(site.height, 2 * size.height);
}
