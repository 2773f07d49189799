#include "generator.hpp"

#include <fstream>
#include <iostream>
#include <optional>
#include <string>
#include <system_error>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "double_height.hpp"
#include "gds.hpp"
#include "geometry_json.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "template.hpp"
#include "verilog.hpp"

namespace ixsel {

namespace {

void write_text(const std::filesystem::path& path, const std::string& text) {
    if (path.has_parent_path()) std::filesystem::create_directories(path.parent_path());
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


// One single-height piece, placed and routed.
struct Routed {
    Placement placement, greedy;
    Frame frame;
    RoutingResult routing;
};

// Every distinct placement at the least width is tried, up to the spec's count, before a site is added. At
// each further width come the solver's placements of that width, then those of the width before with one
// more site of room at one column boundary. Routing takes no seed from the spec, so a seed changes only the
// order of equal placements and never the width. LABEL names the piece in messages.
Routed place_and_route(const Netlist& netlist, const RuleTable& rules, const Template& tmpl, const CellSpec& spec,
                       const BuildOptions& options, const std::string& label, BuildResult& totals) {
    Routed result;
    result.greedy = place_greedy(netlist, rules, tmpl);
    bool routed = false, spent = false;
    int tried = 0;
    std::uint64_t routing_used = 0;
    auto attempt = [&](const Placement& placement) {
        if (tried >= spec.limits.attempts) {
            spent = true;
            return;
        }
        ++tried;
        ++totals.placements_tried;
        Frame frame = build_frame(placement, netlist, tmpl, rules);
        RoutingResult routing;
        try {
            routing = route_cell(frame, netlist, rules, spec);
        } catch (const SolverError& error) {
            throw SolverError(label + ": " + error.what());
        }
        routing_used += routing.rlimit_used;
        totals.routing_rlimit_max = std::max(totals.routing_rlimit_max, routing.rlimit_max);
        result.routing = routing;
        result.placement = placement;
        if (routing.routed) {
            routed = true;
            result.frame = frame;
        }
    };
    std::optional<PlacementSearch> search;
    if (options.placer == "z3") search.emplace(netlist, rules, tmpl, spec);
    std::uint64_t placement_used = 0;
    auto solve = [&](int sites) {
        try {
            auto found = search->at(sites);
            placement_used = search->rlimit_used();
            totals.placement_rlimit_max = std::max(totals.placement_rlimit_max, search->rlimit_max());
            totals.placements_complete = totals.placements_complete && search->complete();
            return found;
        } catch (const SolverError& error) {
            throw SolverError(label + ": " + error.what() + "; placement count used " + std::to_string(search->rlimit_used()));
        }
    };

    std::vector<Placement> narrower;
    int sites = search ? search->least_sites() : result.greedy.sites;
    if (search) std::cout << label << ": " << split_rows(netlist).columns << " columns, at least " << sites << " sites\n";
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
                complete_placement(wider, netlist, rules, tmpl);
                attempt(wider);
            }
        }
        narrower = natural;
    }
    totals.placement_rlimit_used += placement_used;
    totals.routing.rlimit_used += routing_used;
    if (!routed)
        throw SolverError(label + ": routing: no placement routed after " + std::to_string(tried) +
                          " placements (placements " + std::to_string(spec.limits.placements) + ", widths " + std::to_string(spec.limits.widths) +
                          ", attempts " + std::to_string(spec.limits.attempts) + ", max_candidates_per_net " +
                          std::to_string(spec.limits.max_candidates_per_net) + ")" +
                          (result.routing.unrouted.empty() ? "" : "; no candidate for " + result.routing.unrouted) +
                          "; placement count used " + std::to_string(totals.placement_rlimit_used) +
                          ", routing count used " + std::to_string(totals.routing.rlimit_used));
    if (label != spec.name) std::cout << label << ": " << result.placement.sites << " sites, " << tried << " placements\n";
    return result;
}

// A shape moved right by DX and, for the upper half, mirrored about the middle rail.
Rect moved(const Rect& r, Coord dx, bool mirrored, Coord top) {
    if (!mirrored) return {r.x0 + dx, r.y0, r.x1 + dx, r.y1};
    return {r.x0 + dx, top - r.y1, r.x1 + dx, top - r.y0};
}

// The double-height cell from its two routed halves, each centred in the wider one's width.
Geometry draw_double(const CellSpec& spec, const Halves& halves, const Routed& lower, const Routed& upper,
                     const RuleTable& rules, const Template& tmpl) {
    Geometry g;
    g.cell = spec.name;
    g.width = std::max(lower.frame.width, upper.frame.width);
    g.height = 2 * tmpl.height;
    draw_double_template(g, tmpl, rules, g.width);

    std::map<std::string, Rect> pins[2];
    const std::pair<const Routed*, const Netlist*> pieces[2] = {{&lower, &halves.lower}, {&upper, &halves.upper}};
    for (int half = 0; half < 2; ++half) {
        const Routed& piece = *pieces[half].first;
        Coord dx = (g.width - piece.frame.width) / 2 / 5 * 5;
        bool mirrored = half == 1;
        Geometry body;
        draw_devices_and_routes(body, piece.frame, piece.routing.routes, *pieces[half].second, rules);
        auto crossing = [&](const std::string& net) {
            return std::find(halves.crossing.begin(), halves.crossing.end(), net) != halves.crossing.end();
        };
        for (const auto& shape : body.shapes) {
            if (shape.layer == Layer::Metal1Pin && crossing(shape.net)) continue;
            g.add(shape.layer, moved(shape.rect, dx, mirrored, g.height), shape.net);
        }
        for (const auto& label : body.labels) {
            if (crossing(label.text)) continue;
            g.labels.push_back({label.layer, label.x + dx, mirrored ? g.height - label.y : label.y, label.text});
        }
        for (const auto& route : piece.routing.routes)
            if (crossing(route.net)) pins[half][route.net] = moved(route.pin, dx, mirrored, g.height);
    }
    for (const auto& shape : cross_rail(pins[0], pins[1], g.width, tmpl.height, routing_rules(rules))) g.shapes.push_back(shape);
    return g;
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
    Halves halves;
    RuleTable lef_rules = rules;
    if (spec.height == 1) {
        Routed cell = place_and_route(result.netlist, rules, tmpl, spec, options, spec.name, result);
        result.placement = cell.placement;
        result.greedy = cell.greedy;
        result.routing.routes = cell.routing.routes;
        result.routing.candidates = cell.routing.candidates;
        result.routing.conflicts = cell.routing.conflicts;
        result.routing.routed = true;
        result.geometry = draw_cell(spec.name, cell.frame, cell.routing.routes, result.netlist, rules);
    } else {
        halves = split_halves(result.netlist);
        Routed lower = place_and_route(halves.lower, rules, tmpl, spec, options, spec.name + " lower half", result);
        Routed upper = place_and_route(halves.upper, rules, tmpl, spec, options, spec.name + " upper half", result);
        result.halves = {lower.placement, upper.placement};
        result.greedy_halves = {lower.greedy, upper.greedy};
        result.placement = lower.placement.sites >= upper.placement.sites ? lower.placement : upper.placement;
        result.greedy = lower.greedy.sites >= upper.greedy.sites ? lower.greedy : upper.greedy;
        result.routing.candidates = lower.routing.candidates + upper.routing.candidates;
        result.routing.conflicts = lower.routing.conflicts + upper.routing.conflicts;
        result.routing.routed = true;
        try {
            result.geometry = draw_double(spec, halves, lower, upper, rules, tmpl);
        } catch (const SolverError& error) {
            throw SolverError(spec.name + ": " + error.what());
        }
        lef_rules.site_name = double_site_name;
    }

    write_gds(result.geometry, rules, run.view("gds", ".gds"));
    write_text(run.view("geometry", ".json"), geometry_to_json(result.geometry, rules));
    write_text(run.view("lef", ".lef"), write_lef(result.geometry, result.netlist, lef_rules));
    write_text(run.view("verilog", ".v"), write_verilog(spec, result.netlist));

    nlohmann::json report = {
        {"cell", spec.name},
        {"placer", options.placer},
        {"height", spec.height},
        {"placement", spec.height == 1 ? placement_json(result.placement, result.netlist)
                                       : nlohmann::json{{"lower", placement_json(result.halves[0], halves.lower)},
                                                        {"upper", placement_json(result.halves[1], halves.upper)}}},
        {"greedy", spec.height == 1 ? placement_json(result.greedy, result.netlist)
                                    : nlohmann::json{{"lower", placement_json(result.greedy_halves[0], halves.lower)},
                                                     {"upper", placement_json(result.greedy_halves[1], halves.upper)}}},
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

void write_sites(const BuildOptions& options, const std::filesystem::path& path) {
    write_text(path, write_sites_lef(load_rules(options.kit, options.pdk_root)));
}

}  // namespace ixsel
