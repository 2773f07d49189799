// Rule table read from the kit: rule values, layer numbers, site and routing pitches.
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

#include "geometry.hpp"

namespace ixsel {

// An error in an input file or the kit, reported with the name of what is missing or wrong.
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct LayerNumber {
    int layer = -1;
    int datatype = -1;
};

// Pitches of the device rows, derived from the rule values (see derive_pitches).
struct Pitches {
    Coord gate_length = 0;         // Gat.a
    Coord contact = 0;             // Cnt.a
    Coord pad = 0;                 // poly pad side: Cnt.a + 2 Cnt.d
    Coord contacted = 0;           // gate to gate across a shared, contacted diffusion
    Coord uncontacted = 0;         // gate to gate across a shared diffusion without contact
    Coord diffusion_end = 0;       // gate centre to the end of a contacted diffusion
    Coord diffusion_break = 0;     // gate to gate across a diffusion break
    Coord contact_pitch = 0;       // Cnt.a + Cnt.b
    Coord metal1_wire_pitch = 0;   // M1.a + M1.b
};

struct RuleTable {
    std::string kit;
    std::filesystem::path kit_root;
    std::map<std::string, double> values;  // as in the kit's json: µm, µm² or counts
    std::map<std::string, LayerNumber> layer_numbers;  // "Metal1.pin" -> 8/2
    std::string site_name;
    Coord site_width = 0, site_height = 0;
    Coord metal1_pitch = 0, metal2_pitch = 0;  // routing pitches of the tech LEF
    Pitches pitches;

    double value(const std::string& key) const;         // throws InputError naming the key
    Coord length(const std::string& key) const;         // µm value in nm
    double area(const std::string& key) const;          // µm² value in nm²
    LayerNumber number(Layer layer) const;              // throws InputError naming the layer
};

// Reads the rule table of KIT under PDK_ROOT. Only ihp-sg13g2 is known.
RuleTable load_rules(const std::string& kit, const std::filesystem::path& pdk_root);

// The files that load_rules reads, relative to the kit's root.
namespace kit_files {
inline constexpr const char* rule_values = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
inline constexpr const char* layer_properties = "libs.tech/klayout/tech/sg13g2.lyp";
inline constexpr const char* tech_lef = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
inline constexpr const char* cell_lef = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
}  // namespace kit_files

// Parsers, exposed for tests.
// The numbers after KEY in a LEF block such as MACRO NAME ... END NAME, as PATTERN captures them.
std::vector<double> lef_numbers(const std::filesystem::path& path, const std::string& kind, const std::string& name,
                                const std::string& key, const std::string& pattern);
std::map<std::string, double> parse_rule_values(const std::filesystem::path& path);
std::map<std::string, LayerNumber> parse_layer_properties(const std::filesystem::path& path);
Pitches derive_pitches(const RuleTable& rules);

}  // namespace ixsel
