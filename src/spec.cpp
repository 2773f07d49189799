#include "spec.hpp"

#include <algorithm>
#include <fstream>
#include <limits>
#include <sstream>

#include <toml++/toml.hpp>

#include "rules.hpp"

namespace ixsel {

const std::vector<Family>& families() {
    static const std::vector<Family> known = {
        {"MUX2I", "Y = !(S ? D1 : D0)", {"D0", "D1", "S", "VDD", "VSS", "Y"}},
        {"TINV", "Y = EN ? !A : Z", {"A", "EN", "VDD", "VSS", "Y"}},
        {"TBUF", "Y = EN ? A : Z", {"A", "EN", "VDD", "VSS", "Y"}},
        {"MUX4", "Y = D[S1,S0]", {"D0", "D1", "D2", "D3", "S0", "S1", "VDD", "VSS", "Y"}},
    };
    return known;
}

namespace {

const std::vector<std::int64_t> drives = {1, 2, 4, 8, 16};

const std::vector<std::string> spec_keys = {"name", "family", "drive", "height", "function", "pins", "solver"};
const std::vector<std::string> solver_keys = {"seed", "placement_rlimit", "routing_rlimit", "candidates_per_net",
                                              "max_candidates_per_net", "widths", "attempts", "placements",
                                              "placements_listed"};

bool known(const std::vector<std::string>& keys, const std::string& key) {
    return std::find(keys.begin(), keys.end(), key) != keys.end();
}

template <typename T>
T required(const toml::table& table, const std::string& key, const std::string& source) {
    auto node = table[key];
    if (!node) throw InputError(source + ": missing key " + key);
    auto value = node.value<T>();
    if (!value) throw InputError(source + ": key " + key + " has the wrong type");
    return *value;
}

// z3 takes its resource limit as a 32-bit count
std::uint64_t required_count(const toml::table& table, const std::string& key, const std::string& source) {
    auto value = required<std::int64_t>(table, key, source);
    if (value <= 0) throw InputError(source + ": " + key + " must be a positive count");
    if (value > static_cast<std::int64_t>(std::numeric_limits<unsigned>::max()))
        throw InputError(source + ": " + key + " must be at most " + std::to_string(std::numeric_limits<unsigned>::max()));
    return static_cast<std::uint64_t>(value);
}

// z3 takes its random seed as an unsigned 32-bit number
unsigned required_seed(const toml::table& table, const std::string& key, const std::string& source) {
    auto value = required<std::int64_t>(table, key, source);
    auto most = std::numeric_limits<unsigned>::max();
    if (value < 0 || value > static_cast<std::int64_t>(most))
        throw InputError(source + ": " + key + " must be from 0 to " + std::to_string(most) + ", not " +
                         std::to_string(value));
    return static_cast<unsigned>(value);
}

}  // namespace

SolverLimits default_limits() {
    SolverLimits limits;
    limits.seed = 1;
    limits.placement_rlimit = 20000000;
    limits.routing_rlimit = 50000000;
    limits.candidates_per_net = 8;
    limits.max_candidates_per_net = 32;
    limits.placements = 32;
    limits.placements_listed = 2000;
    limits.widths = 4;
    limits.attempts = 128;
    return limits;
}

CellSpec parse_spec(const std::string& text, const std::string& source) {
    toml::table table;
    try {
        table = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        std::ostringstream message;
        message << source << ": not a cell spec: " << error.description();
        throw InputError(message.str());
    }

    // unknown keys
    for (const auto& [key, value] : table) {
        std::string name(key.str());
        if (known(spec_keys, name)) continue;
        if (known(solver_keys, name))
            throw InputError(source + ": unknown key " + name + " at the top level; it belongs in the [solver] table");
        throw InputError(source + ": unknown key " + name);
    }

    CellSpec spec;
    spec.name = required<std::string>(table, "name", source);
    spec.family = required<std::string>(table, "family", source);
    auto family = std::find_if(families().begin(), families().end(),
                               [&](const Family& f) { return spec.family == f.name; });
    if (family == families().end()) throw InputError(source + ": unknown family " + spec.family);

    auto drive = required<std::int64_t>(table, "drive", source);
    if (drive < 1) throw InputError(source + ": drive must be 1 or more, not " + std::to_string(drive));
    if (std::find(drives.begin(), drives.end(), drive) == drives.end()) {
        std::string allowed;
        for (std::size_t i = 0; i < drives.size(); ++i)
            allowed += (i == 0 ? "" : i + 1 == drives.size() ? " or " : ", ") + std::to_string(drives[i]);
        throw InputError(source + ": drive must be " + allowed + ", not " + std::to_string(drive));
    }
    spec.drive = static_cast<int>(drive);

    // the name follows from family and drive, so MUX2I at drive 2 is MUX2I_X2
    std::string name = spec.family + "_X" + std::to_string(spec.drive);
    if (spec.name != name)
        throw InputError(source + ": name " + spec.name + " must be " + name + " (family " + spec.family + ", drive " +
                         std::to_string(spec.drive) + ")");

    spec.height = static_cast<int>(required<std::int64_t>(table, "height", source));
    if (spec.height != 1 && spec.height != 2)
        throw InputError(source + ": height must be 1 or 2 rows, not " + std::to_string(spec.height));

    spec.function = required<std::string>(table, "function", source);
    if (spec.function != family->function)
        throw InputError(source + ": function \"" + spec.function + "\" is not the " + spec.family +
                         " function \"" + family->function + "\"");

    auto pins = table["pins"].as_array();
    if (!pins) throw InputError(source + ": missing key pins");
    for (const auto& pin : *pins) {
        auto name = pin.value<std::string>();
        if (!name) throw InputError(source + ": pins must be names");
        spec.pins.push_back(*name);
    }
    auto sorted = spec.pins;
    std::sort(sorted.begin(), sorted.end());
    if (sorted != family->ports) {
        std::string expected;
        for (const auto& port : family->ports) expected += (expected.empty() ? "" : " ") + port;
        throw InputError(source + ": pins must be " + expected + " in some order");
    }

    // every limit has one default, which a spec may replace
    spec.limits = default_limits();
    if (auto node = table["solver"]) {
        auto solver = node.as_table();
        if (!solver) throw InputError(source + ": solver must be a table");
        std::string where = source + " [solver]";
        for (const auto& [key, value] : *solver) {
            std::string name(key.str());
            if (name == "seed") spec.limits.seed = required_seed(*solver, name, where);
            else if (name == "placement_rlimit") spec.limits.placement_rlimit = required_count(*solver, name, where);
            else if (name == "routing_rlimit") spec.limits.routing_rlimit = required_count(*solver, name, where);
            else if (name == "candidates_per_net") spec.limits.candidates_per_net = static_cast<int>(required_count(*solver, name, where));
            else if (name == "max_candidates_per_net") spec.limits.max_candidates_per_net = static_cast<int>(required_count(*solver, name, where));
            else if (name == "widths") spec.limits.widths = static_cast<int>(required_count(*solver, name, where));
            else if (name == "attempts") spec.limits.attempts = static_cast<int>(required_count(*solver, name, where));
            else if (name == "placements") spec.limits.placements = static_cast<int>(required_count(*solver, name, where));
            else if (name == "placements_listed") spec.limits.placements_listed = static_cast<int>(required_count(*solver, name, where));
            else throw InputError(where + ": unknown key " + name);
        }
    }
    return spec;
}

CellSpec load_spec(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw InputError("cannot read cell spec " + path.string());
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_spec(buffer.str(), path.string());
}

}  // namespace ixsel
