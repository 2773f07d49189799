#include "generator.hpp"

#include <fstream>
#include <iostream>
#include <optional>
#include <string>
#include <system_error>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "gds.hpp"
#include "geometry_json.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "template.hpp"
#include "verilog.hpp"

namespace ixsel {

namespace {

void write_text(const std::filesystem::path& path, const std::string& text) {
    std::filesystem::create_directories(path.parent_path());
    std::ofstream out(path);
    if (!out) throw InputError("cannot write " + path.string());
    out << text;
    out.close();
    if (!out) throw InputError("cannot write " + path.string());
}

// the views of a cell, as folder and extension, with the report that make waits for last
const std::vector<std::pair<std::string, std::string>> view_kinds = {
    {"cdl", ".cdl"}, {"gds", ".gds"}, {"lef", ".lef"}, {"verilog", ".v"}, {"geometry", ".json"}, {"reports", ".json"}};

// A cell's views are written in OUT/runs/CELL and moved over the earlier ones only once every view is
// there, so a failed build leaves the last good views as they were. The folder goes in either case.
class RunFolder {
public:
    RunFolder(const BuildOptions& options, const std::string& cell)
        : out_(options.out), cell_(cell), folder_(options.out / "runs" / cell) {
        std::filesystem::remove_all(folder_);
        std::filesystem::create_directories(folder_);
    }
    RunFolder(const RunFolder&) = delete;
    RunFolder& operator=(const RunFolder&) = delete;
    ~RunFolder() {
        std::error_code ignored;
        std::filesystem::remove_all(folder_, ignored);
    }

    std::filesystem::path view(const std::string& folder, const std::string& extension) const {
        return folder_ / folder / (cell_ + extension);
    }

    void replace_views() const {
        for (const auto& [folder, extension] : view_kinds)
            if (!std::filesystem::is_regular_file(view(folder, extension)))
                throw InputError(cell_ + ": the build wrote no " + view(folder, extension).string());
        for (const auto& [folder, extension] : view_kinds) {
            std::filesystem::create_directories(out_ / folder);
            std::filesystem::rename(view(folder, extension), out_ / folder / (cell_ + extension));
        }
    }

private:
    std::filesystem::path out_;
    std::string cell_;
    std::filesystem::path folder_;
};

nlohmann::json placement_json(const Placement& placement, const Netlist& netlist) {
    nlohmann::json rows = nlohmann::json::object();
    for (const auto& [name, placed] : {std::make_pair("n", &placement.n_devices), std::make_pair("p", &placement.p_devices)}) {
        nlohmann::json devices = nlohmann::json::array();
        for (const auto& item : *placed)
            devices.push_back({{"device", netlist.devices[item.device].name}, {"start", item.start}, {"flipped", item.flipped}});
        rows[name] = devices;
    }
    return {{"sites", placement.sites}, {"width_nm", placement.width}, {"span", placement.span},
            {"spacers", placement.spacers}, {"rows", rows}};
}

}  // namespace

BuildResult build_cell(const BuildOptions& options) {
    BuildResult result;
    RuleTable rules = load_rules(options.kit, options.pdk_root);
    result.spec = load_spec(options.spec);
    const CellSpec& spec = result.spec;
    if (options.placer != "z3" && options.placer != "greedy") throw InputError("unknown placer " + options.placer);
    RunFolder run(options, spec.name);

    UnitSizes sizes = read_unit_sizes(rules);
    result.netlist = build_netlist(spec, sizes);
    write_text(run.view("cdl", ".cdl"), write_cdl(result.netlist));

    Template tmpl = single_height_template(rules, sizes);
    result.greedy = place_greedy(result.netlist, rules, tmpl);

    // Every distinct placement at the least width is tried, up to the spec's count, before a site is added. At
    // each further width come the solver's placements of that width, then those of the width before with one
    // more site of room at one column boundary. Routing takes no seed from the spec, so a seed changes only
    // the order of equal placements and never the width.
    bool routed = false, spent = false;
    auto attempt = [&](const Placement& placement) {
        if (result.placements_tried >= spec.limits.attempts) {
            spent = true;
            return;
        }
        ++result.placements_tried;
        Frame frame = build_frame(placement, result.netlist, tmpl, rules);
        RoutingResult routing;
        try {
            routing = route_cell(frame, result.netlist, rules, spec);
        } catch (const SolverError& error) {
            throw SolverError(spec.name + ": " + error.what());
        }
        routing.rlimit_used += result.routing.rlimit_used;
        result.routing_rlimit_max = std::max(result.routing_rlimit_max, routing.rlimit_max);
        result.routing = routing;
        result.placement = placement;
        if (routing.routed) {
            routed = true;
            result.geometry = draw_cell(spec.name, frame, routing.routes, result.netlist, rules);
        }
    };
    std::optional<PlacementSearch> search;
    if (options.placer == "z3") search.emplace(result.netlist, rules, tmpl, spec);
    auto solve = [&](int sites) {
        try {
            auto found = search->at(sites);
            result.placement_rlimit_used = search->rlimit_used();
            result.placement_rlimit_max = search->rlimit_max();
            result.placements_complete = result.placements_complete && search->complete();
            return found;
        } catch (const SolverError& error) {
            throw SolverError(spec.name + ": " + error.what() + "; placement count used " +
                              std::to_string(search->rlimit_used()));
        }
    };

    std::vector<Placement> narrower;
    int sites = search ? search->least_sites() : result.greedy.sites;
    if (search)
        std::cout << spec.name << ": " << split_rows(result.netlist).columns << " columns, at least " << sites
                  << " sites\n";
    for (int w = 0; w < spec.limits.widths && !routed && !spent; ++sites) {
        std::vector<Placement> natural = search ? solve(sites) : std::vector<Placement>{};
        if (!search && w == 0) natural.push_back(result.greedy);
        // widths below the least placement are not counted
        if (w == 0 && natural.empty()) {
            if (!search || sites >= search->widest_sites()) break;
            continue;
        }
        ++w;
        for (const auto& placement : natural) {
            if (routed) break;
            attempt(placement);
        }
        for (const auto& placement : narrower) {
            int boundaries = static_cast<int>(placement.x.size()) - 1;
            for (int b = 0; b < boundaries && !routed; ++b) {
                Placement wider = placement;
                wider.spacers.assign(boundaries, 0);
                wider.spacers[b] += 1;
                complete_placement(wider, result.netlist, rules, tmpl);
                attempt(wider);
            }
        }
        narrower = natural;
    }
    if (!routed)
        throw SolverError(spec.name + ": routing: no placement routed after " + std::to_string(result.placements_tried) +
                          " placements (placements " + std::to_string(spec.limits.placements) + ", widths " + std::to_string(spec.limits.widths) +
                          ", attempts " + std::to_string(spec.limits.attempts) + ", max_candidates_per_net " +
                          std::to_string(spec.limits.max_candidates_per_net) + ")" +
                          (result.routing.unrouted.empty() ? "" : "; no candidate for " + result.routing.unrouted) +
                          "; placement count used " + std::to_string(result.placement_rlimit_used) +
                          ", routing count used " + std::to_string(result.routing.rlimit_used));

    write_gds(result.geometry, rules, run.view("gds", ".gds"));
    write_text(run.view("geometry", ".json"), geometry_to_json(result.geometry, rules));
    write_text(run.view("lef", ".lef"), write_lef(result.geometry, result.netlist, rules));
    write_text(run.view("verilog", ".v"), write_verilog(spec, result.netlist));

    nlohmann::json report = {
        {"cell", spec.name},
        {"placer", options.placer},
        {"placement", placement_json(result.placement, result.netlist)},
        {"greedy", placement_json(result.greedy, result.netlist)},
        {"placements_tried", result.placements_tried},
        {"placements_complete", result.placements_complete},
        {"placement_rlimit_used", result.placement_rlimit_used},
        {"placement_rlimit_max", result.placement_rlimit_max},
        {"routing_rlimit_used", result.routing.rlimit_used},
        {"routing_rlimit_max", result.routing_rlimit_max},
        {"routing_candidates", result.routing.candidates},
        {"routing_conflicts", result.routing.conflicts},
        {"metal2_shapes", std::count_if(result.geometry.shapes.begin(), result.geometry.shapes.end(),
                                        [](const Shape& s) { return s.layer == Layer::Metal2; })},
    };
    write_text(run.view("reports", ".json"), report.dump(2) + "\n");
    run.replace_views();
    return result;
}

}  // namespace ixsel
