#include "rules.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <vector>

#include <nlohmann/json.hpp>

namespace ixsel {

namespace {

std::string read_file(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw InputError("cannot read " + path.string());
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

Coord to_nm(double microns) { return static_cast<Coord>(std::llround(microns * 1000.0)); }

// the body of a LEF block such as SITE name ... END name
std::string lef_block(const std::filesystem::path& path, const std::string& kind, const std::string& name) {
    std::string text = read_file(path);
    std::regex block_re(kind + "\\s+" + name + "\\s*\\n([\\s\\S]*?)END\\s+" + name);
    std::smatch match;
    if (!std::regex_search(text, match, block_re)) throw InputError(path.string() + ": no " + kind + " " + name);
    return match[1].str();
}

void read_site(RuleTable& rules, const std::filesystem::path& path, const std::string& name) {
    auto size = lef_numbers(path, "SITE", name, "SIZE", "\\s+([0-9.]+)\\s+BY\\s+([0-9.]+)");
    rules.site_name = name;
    rules.site_width = to_nm(size[0]);
    rules.site_height = to_nm(size[1]);
}

Coord read_layer_pitch(const std::filesystem::path& path, const std::string& layer) {
    return to_nm(lef_numbers(path, "LAYER", layer, "PITCH", "\\s+([0-9.]+)\\s*;")[0]);
}

}  // namespace

std::vector<double> lef_numbers(const std::filesystem::path& path, const std::string& kind, const std::string& name,
                                const std::string& key, const std::string& pattern) {
    std::string body = lef_block(path, kind, name);
    std::smatch match;
    if (!std::regex_search(body, match, std::regex(key + pattern)))
        throw InputError(path.string() + ": " + kind + " " + name + " has no " + key);
    std::vector<double> numbers;
    for (size_t i = 1; i < match.size(); ++i) numbers.push_back(std::stod(match[i].str()));
    return numbers;
}

double RuleTable::value(const std::string& key) const {
    auto it = values.find(key);
    if (it == values.end()) throw InputError("rule " + key + " is missing from " + std::string(kit_files::rule_values));
    return it->second;
}

Coord RuleTable::length(const std::string& key) const { return to_nm(value(key)); }

double RuleTable::area(const std::string& key) const { return value(key) * 1e6; }

LayerNumber RuleTable::number(Layer layer) const {
    auto it = layer_numbers.find(layer_kit_name(layer));
    if (it == layer_numbers.end())
        throw InputError(std::string("layer ") + layer_kit_name(layer) + " is missing from " + kit_files::layer_properties);
    return it->second;
}

std::map<std::string, double> parse_rule_values(const std::filesystem::path& path) {
    nlohmann::json json;
    try {
        json = nlohmann::json::parse(read_file(path));
    } catch (const nlohmann::json::exception& error) {
        throw InputError(path.string() + ": not a rule file: " + error.what());
    }
    if (!json.is_object() || !json.contains("drc_rules") || !json["drc_rules"].is_object())
        throw InputError(path.string() + ": no drc_rules object");
    std::map<std::string, double> values;
    for (const auto& [key, value] : json["drc_rules"].items())
        if (value.is_number()) values[key] = value.get<double>();
    return values;
}

std::map<std::string, LayerNumber> parse_layer_properties(const std::filesystem::path& path) {
    std::string text = read_file(path);
    std::regex entry_re("<name>([A-Za-z0-9_]+\\.[A-Za-z0-9_]+)</name>\\s*<source>(\\d+)/(\\d+)[^<]*</source>");
    std::map<std::string, LayerNumber> layers;
    for (auto it = std::sregex_iterator(text.begin(), text.end(), entry_re); it != std::sregex_iterator(); ++it)
        layers[(*it)[1].str()] = {std::stoi((*it)[2].str()), std::stoi((*it)[3].str())};
    if (layers.empty()) throw InputError(path.string() + ": no layer entries");
    return layers;
}

Pitches derive_pitches(const RuleTable& rules) {
    Pitches p;
    p.gate_length = rules.length("Gat_a");
    p.contact = rules.length("Cnt_a");
    p.pad = p.contact + 2 * rules.length("Cnt_d");
    p.contact_pitch = p.contact + rules.length("Cnt_b");
    p.metal1_wire_pitch = rules.length("M1_a") + rules.length("M1_b");

    // A shared, contacted diffusion holds the contact with Cnt.f to both gates.
    p.contacted = p.gate_length + 2 * rules.length("Cnt_f") + p.contact;

    // Without a contact the gates need Gat.b, and their poly pads in the N-P gap need Gat.b as well.
    p.uncontacted = std::max(p.gate_length + rules.length("Gat_b"), p.pad + rules.length("Gat_b"));

    // A contacted diffusion end holds the contact with Cnt.f and Cnt.c.
    p.diffusion_end = p.gate_length / 2 + rules.length("Cnt_f") + p.contact + rules.length("Cnt_c");
    p.diffusion_break = 2 * p.diffusion_end + rules.length("Act_b");
    return p;
}

RuleTable load_rules(const std::string& kit, const std::filesystem::path& pdk_root) {
    if (kit != "ihp-sg13g2") throw InputError("unknown kit " + kit + ": only ihp-sg13g2 is supported");
    RuleTable rules;
    rules.kit = kit;
    rules.kit_root = pdk_root / kit;
    if (!std::filesystem::is_directory(rules.kit_root))
        throw InputError("kit " + kit + " is not installed: no folder " + rules.kit_root.string());
    rules.values = parse_rule_values(rules.kit_root / kit_files::rule_values);
    rules.layer_numbers = parse_layer_properties(rules.kit_root / kit_files::layer_properties);
    for (Layer layer : all_layers) rules.number(layer);
    read_site(rules, rules.kit_root / kit_files::cell_lef, "CoreSite");
    rules.metal1_pitch = read_layer_pitch(rules.kit_root / kit_files::tech_lef, "Metal1");
    rules.metal2_pitch = read_layer_pitch(rules.kit_root / kit_files::tech_lef, "Metal2");
    rules.pitches = derive_pitches(rules);
    return rules;
}

}  // namespace ixsel
