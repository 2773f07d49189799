#include "router.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <numeric>
#include <optional>
#include <queue>
#include <random>
#include <set>

#include <z3++.h>

namespace ixsel {

namespace {

constexpr int metal1 = 0, metal2 = 1;
constexpr long long metal2_weight = 4;
constexpr long long via_cost = 1000;
// costs reach the optimiser in steps of half a micrometre, which keeps the count of distinct weights small
constexpr long long cost_unit = 500;

struct Grid {
    std::vector<Coord> xs, ys;
    int nx = 0, ny = 0;
    int node(int layer, int ix, int iy) const { return (layer * ny + iy) * nx + ix; }
    int layer_of(int node) const { return node / (nx * ny); }
    int ix_of(int node) const { return node % nx; }
    int iy_of(int node) const { return (node / nx) % ny; }
    int count() const { return 2 * nx * ny; }
};

struct Option {
    std::vector<int> nodes;
    std::vector<NetRect> shapes;
    std::optional<PadChoice> pad;
};

struct Terminal {
    std::vector<Option> options;
};

struct PinStrip {
    Rect rect;
    std::vector<int> nodes;
};

struct NetTask {
    std::string net;
    std::vector<Terminal> terminals;
    bool needs_pin = false;
    std::vector<PinStrip> pin_strips;
};

struct Candidate {
    NetRoute route;
    std::set<int> edges;
    Rect box;                  // around all shapes
    std::vector<int> pressed;  // grid edges whose wire or via would conflict with this candidate
};

std::vector<Coord> unique_sorted(std::vector<Coord> values) {
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    return values;
}

class Router {
public:
    Router(const Frame& frame, const Netlist& netlist, const RuleTable& rules, const CellSpec& spec)
        : frame_(frame), netlist_(netlist), rules_(rules), spec_(spec), r_(routing_rules(rules)) {}

    RoutingResult run();

private:
    const Frame& frame_;
    const Netlist& netlist_;
    const RuleTable& rules_;
    const CellSpec& spec_;
    RoutingRules r_;
    Grid grid_;
    std::map<std::string, std::vector<NetRect>> fixed_;   // always drawn, by net; "#outside" keeps routes in the cell
    std::vector<NetTask> tasks_;
    std::vector<std::vector<NetRect>> edge_cache_;  // edge_shapes by edge id

    void build_grid();
    void build_fixed();
    void build_tasks();
    std::vector<NetRect> others(const std::string& net) const;
    std::vector<NetRect> edge_shapes(int a, int b) const;
    std::vector<Candidate> one_candidate(const NetTask& task, std::mt19937& rng, int index,
                                         const std::map<int, int>& used, const std::vector<char>& blocked,
                                         const std::vector<double>& pressure,
                                         const std::vector<double>& strip_pressure);
    std::vector<double> strip_pressure_on(size_t task, const std::vector<std::vector<Candidate>>& pool) const;
    std::vector<double> pressure_on(size_t task, const std::vector<std::vector<Candidate>>& pool) const;
    void index_candidate(Candidate& candidate) const;
    std::optional<Candidate> shapes_of(const NetTask& task, const std::set<int>& edges,
                                       const std::vector<const Option*>& chosen, const PinStrip* pin);
    int edge_id(int a, int b) const;
    std::vector<char> blocked_edges(const std::string& net) const;
    long long edge_cost(int a, int b) const;
    std::vector<int> neighbours(int node) const;
    int neighbours(int node, int (&result)[5]) const;
};

void Router::build_grid() {
    // Lines come in order of priority. A later line that comes closer than half a wire pitch to a kept one is
    // dropped, because wires on both would only make notches.
    Coord close = rules_.pitches.metal1_wire_pitch / 2;
    auto keep = [&](std::vector<Coord>& kept, const std::vector<Coord>& candidates) {
        for (Coord value : candidates) {
            bool near = false;
            for (Coord k : kept) near = near || (std::abs(k - value) < close && k != value);
            if (!near && std::find(kept.begin(), kept.end(), value) == kept.end()) kept.push_back(value);
        }
    };
    std::vector<Coord> xs, priority_x, site_x;
    for (const auto& column : frame_.contacts) priority_x.push_back(column.x);
    for (const auto& gate : frame_.gates) priority_x.push_back(gate.x);
    for (Coord x = rules_.site_width; x < frame_.width; x += rules_.site_width) site_x.push_back(x);
    xs = unique_sorted(priority_x);
    keep(xs, site_x);

    const Template& t = frame_.tmpl;
    std::vector<Coord> ys, pads{t.pad_n_y, t.pad_p_y}, contacts, tracks, rows;
    for (const auto& column : frame_.contacts)
        for (const auto& c : column.contacts) contacts.push_back((c.y0 + c.y1) / 2);
    for (Coord y = rules_.metal1_pitch; y < t.height; y += rules_.metal1_pitch) tracks.push_back(y);
    Coord wire_pitch = rules_.pitches.metal1_wire_pitch;
    for (Coord y = t.pad_n_y - wire_pitch; y > t.n_bottom; y -= wire_pitch) rows.push_back(y);
    for (Coord y = t.pad_p_y + wire_pitch; y < t.p_top; y += wire_pitch) rows.push_back(y);
    keep(ys, pads);
    keep(ys, unique_sorted(contacts));
    keep(ys, rows);
    keep(ys, tracks);

    grid_.xs = unique_sorted(xs);
    grid_.ys = unique_sorted(ys);
    grid_.nx = static_cast<int>(grid_.xs.size());
    grid_.ny = static_cast<int>(grid_.ys.size());
}

void Router::build_fixed() {
    const Template& t = frame_.tmpl;
    Coord rail_half = t.rail_width / 2;
    fixed_["VSS"].push_back({Layer::Metal1, {0, -rail_half, frame_.width, rail_half}});
    fixed_["VDD"].push_back({Layer::Metal1, {0, t.height - rail_half, frame_.width, t.height + rail_half}});
    for (const auto& column : frame_.contacts) fixed_[column.net].push_back({Layer::Metal1, column.metal});
    for (const auto& gate : frame_.gates)
        if (gate.n_net != gate.p_net) {
            fixed_[gate.n_net].push_back({Layer::Metal1, pad_metal(frame_, rules_, gate.x, PadLevel::N)});
            fixed_[gate.p_net].push_back({Layer::Metal1, pad_metal(frame_, rules_, gate.x, PadLevel::P)});
        }

    // Keep-out bands just outside the outline: half of each layer's space stays free for the neighbour.
    Coord far = 2000, band = 200;
    Coord w = frame_.width, h = frame_.height;
    auto& outside = fixed_["#outside"];
    Coord m1 = r_.metal1.space / 2, m2 = r_.metal2.space / 2 + 5, v1 = r_.via_space / 2;
    outside.push_back({Layer::Metal1, {-m1 - band, -far, -m1, h + far}});
    outside.push_back({Layer::Metal1, {w + m1, -far, w + m1 + band, h + far}});
    for (Coord margin : {m2}) {
        outside.push_back({Layer::Metal2, {-margin - band, -far, -margin, h + far}});
        outside.push_back({Layer::Metal2, {w + margin, -far, w + margin + band, h + far}});
        outside.push_back({Layer::Metal2, {-far, -margin - band, w + far, -margin}});
        outside.push_back({Layer::Metal2, {-far, h + margin, w + far, h + margin + band}});
    }
    outside.push_back({Layer::Via1, {-v1 - band, -far, -v1, h + far}});
    outside.push_back({Layer::Via1, {w + v1, -far, w + v1 + band, h + far}});
}

std::vector<NetRect> Router::others(const std::string& net) const {
    std::vector<NetRect> result;
    for (const auto& [name, shapes] : fixed_)
        if (name != net) result.insert(result.end(), shapes.begin(), shapes.end());
    return result;
}

void Router::build_tasks() {
    std::map<std::string, NetTask> tasks;
    auto task = [&](const std::string& net) -> NetTask& {
        auto& t = tasks[net];
        t.net = net;
        return t;
    };
    auto nodes_on = [&](const Rect& rect) {
        std::vector<int> nodes;
        for (int ix = 0; ix < grid_.nx; ++ix)
            for (int iy = 0; iy < grid_.ny; ++iy) {
                Coord x = grid_.xs[ix], y = grid_.ys[iy];
                if (x >= rect.x0 && x <= rect.x1 && y >= rect.y0 && y <= rect.y1) nodes.push_back(grid_.node(metal1, ix, iy));
            }
        return nodes;
    };
    auto node_at = [&](Coord x, Coord y) {
        int ix = static_cast<int>(std::lower_bound(grid_.xs.begin(), grid_.xs.end(), x) - grid_.xs.begin());
        int iy = static_cast<int>(std::lower_bound(grid_.ys.begin(), grid_.ys.end(), y) - grid_.ys.begin());
        return grid_.node(metal1, ix, iy);
    };

    for (const auto& column : frame_.contacts) {
        if (Netlist::is_supply(column.net)) continue;
        Option option;
        // the column's own line, over the contacts and up or down to the row's inner edge
        option.nodes = nodes_on(column.metal);
        if (option.nodes.empty()) throw InputError(netlist_.cell + ": no grid node on the contacts of " + column.net);
        task(column.net).terminals.push_back({{option}});
    }
    for (const auto& gate : frame_.gates) {
        if (gate.n_net == gate.p_net) {
            Terminal terminal;
            for (PadLevel level : {PadLevel::N, PadLevel::P}) {
                Option option;
                option.nodes = {node_at(gate.x, pad_y(frame_, level))};
                option.shapes = {{Layer::Metal1, pad_metal(frame_, rules_, gate.x, level)}};
                option.pad = PadChoice{gate.column, level};
                terminal.options.push_back(option);
            }
            task(gate.n_net).terminals.push_back(terminal);
        } else {
            for (PadLevel level : {PadLevel::N, PadLevel::P}) {
                Option option;
                option.nodes = {node_at(gate.x, pad_y(frame_, level))};
                option.pad = PadChoice{gate.column, level};
                task(level == PadLevel::N ? gate.n_net : gate.p_net).terminals.push_back({{option}});
            }
        }
    }

    // Pin shapes: a Metal1 strip over two crossings of x = 0.48 k and y = 0.42 j, wide enough for a Via1 at each,
    // vertical over two tracks or horizontal over two sites.
    Coord side = r_.via_size / 2 + r_.via_enclosure_m1;
    Coord end = r_.via_size / 2 + r_.via_endcap_m1;
    auto nearest = [](const std::vector<Coord>& lines, Coord value) {
        return *std::min_element(lines.begin(), lines.end(),
                                 [&](Coord a, Coord b) { return std::abs(a - value) < std::abs(b - value); });
    };
    for (auto& [net, t] : tasks) {
        if (!netlist_.is_port(net)) continue;
        t.needs_pin = true;
        std::vector<NetRect> obstacles = others(net);
        Coord dx = rules_.site_width, dy = rules_.metal1_pitch;
        for (Coord x = dx; x < frame_.width; x += dx)
            for (Coord y = dy; y < frame_.height; y += dy) {
                std::vector<std::pair<Rect, Rect>> shapes;  // strip and the span that its nodes lie in
                if (y + dy < frame_.height) shapes.push_back({{x - side, y - end, x + side, y + dy + end}, {x, y, x, y + dy}});
                if (x + dx < frame_.width) shapes.push_back({{x - end, y - side, x + dx + end, y + side}, {x, y, x + dx, y}});
                for (const auto& [rect, span] : shapes) {
                    if (nets_conflict(r_, {{Layer::Metal1, rect}}, obstacles)) continue;
                    // nodes on the grid lines nearest to the span, where these lie inside the strip
                    Coord line_x = nearest(grid_.xs, span.x0), line_y = nearest(grid_.ys, span.y0);
                    Rect on = span.x0 == span.x1 ? Rect{line_x, span.y0, line_x, span.y1} : Rect{span.x0, line_y, span.x1, line_y};
                    if (!rect.contains({on.x0, on.y0, on.x0, on.y0})) continue;
                    PinStrip strip{rect, nodes_on(on)};
                    if (!strip.nodes.empty()) t.pin_strips.push_back(strip);
                }
            }
    }

    for (auto& [net, t] : tasks) tasks_.push_back(t);
}

std::vector<NetRect> Router::edge_shapes(int a, int b) const {
    int layer = grid_.layer_of(a);
    Coord xa = grid_.xs[grid_.ix_of(a)], ya = grid_.ys[grid_.iy_of(a)];
    Coord xb = grid_.xs[grid_.ix_of(b)], yb = grid_.ys[grid_.iy_of(b)];
    if (grid_.layer_of(b) != layer) {
        Coord v = r_.via_size / 2;
        Coord m1 = v + r_.via_enclosure_m1;
        Coord m2 = v + r_.via_enclosure_m2;
        return {{Layer::Via1, {xa - v, ya - v, xa + v, ya + v}},
                {Layer::Metal1, {xa - m1, ya - m1, xa + m1, ya + m1}},
                {Layer::Metal2, {xa - m2, ya - m2, xa + m2, ya + m2}}};
    }
    Coord half = layer == metal1 ? r_.metal1.width / 2 : r_.metal2.width / 2;
    Layer kit_layer = layer == metal1 ? Layer::Metal1 : Layer::Metal2;
    return {{kit_layer, {std::min(xa, xb) - half, std::min(ya, yb) - half, std::max(xa, xb) + half, std::max(ya, yb) + half}}};
}

long long Router::edge_cost(int a, int b) const {
    if (grid_.layer_of(a) != grid_.layer_of(b)) return via_cost;
    Coord length = std::abs(grid_.xs[grid_.ix_of(a)] - grid_.xs[grid_.ix_of(b)]) +
                   std::abs(grid_.ys[grid_.iy_of(a)] - grid_.ys[grid_.iy_of(b)]);
    return grid_.layer_of(a) == metal2 ? length * metal2_weight : length;
}

int Router::neighbours(int node, int (&result)[5]) const {
    int count = 0;
    int layer = grid_.layer_of(node), ix = grid_.ix_of(node), iy = grid_.iy_of(node);
    if (ix > 0) result[count++] = grid_.node(layer, ix - 1, iy);
    if (ix + 1 < grid_.nx) result[count++] = grid_.node(layer, ix + 1, iy);
    if (iy > 0) result[count++] = grid_.node(layer, ix, iy - 1);
    if (iy + 1 < grid_.ny) result[count++] = grid_.node(layer, ix, iy + 1);
    result[count++] = grid_.node(1 - layer, ix, iy);
    return count;
}

std::vector<int> Router::neighbours(int node) const {
    int found[5];
    int count = neighbours(node, found);
    return std::vector<int>(found, found + count);
}

int Router::edge_id(int a, int b) const {
    if (a > b) std::swap(a, b);
    if (grid_.layer_of(a) != grid_.layer_of(b)) return a * 3 + 2;
    if (grid_.iy_of(a) == grid_.iy_of(b)) return a * 3;
    return a * 3 + 1;
}

std::vector<char> Router::blocked_edges(const std::string& net) const {
    std::vector<NetRect> obstacles = others(net);
    std::vector<char> blocked(edge_cache_.size(), 0);
    for (size_t id = 0; id < edge_cache_.size(); ++id)
        if (!edge_cache_[id].empty() && nets_conflict(r_, edge_cache_[id], obstacles)) blocked[id] = 1;
    return blocked;
}

std::vector<Candidate> Router::one_candidate(const NetTask& task, std::mt19937& rng, int index,
                                             const std::map<int, int>& used, const std::vector<char>& blocked,
                                             const std::vector<double>& pressure,
                                             const std::vector<double>& strip_pressure) {
    const int count = grid_.count();
    std::uniform_real_distribution<double> jitter(0.0, 0.6);
    std::vector<double> weight(static_cast<size_t>(count) * 3, -1.0);
    auto cost = [&](int a, int b) {
        int id = edge_id(a, b);
        if (weight[id] >= 0) return weight[id];
        double c = static_cast<double>(edge_cost(a, b));
        // every third tree takes Metal2 and vias at a low price, so that trees over Metal2 are offered too
        if (index % 3 == 2 && grid_.layer_of(a) != grid_.layer_of(b)) c = via_cost / 3;
        else if (index % 3 == 2 && grid_.layer_of(a) == metal2) c /= metal2_weight;
        if (index > 0) c *= 1.0 + jitter(rng);
        auto u = used.find(id);
        if (u != used.end()) c *= 1.0 + 0.5 * u->second;
        if (!pressure.empty()) c *= 1.0 + 20.0 * pressure[id];
        weight[id] = c;
        return c;
    };

    std::vector<int> order(task.terminals.size());
    std::iota(order.begin(), order.end(), 0);
    if (index > 0) std::shuffle(order.begin(), order.end(), rng);

    std::set<int> tree;
    std::set<int> edges;
    std::vector<const Option*> chosen;
    auto take = [&](const Option& option) {
        chosen.push_back(&option);
        for (int n : option.nodes) tree.insert(n);
    };

    // A* from the whole tree to the nearest target. Every edge costs at least its length, so the distance
    // to the targets' bounding box never overestimates.
    std::vector<double> reached(count, 1e30);
    std::vector<int> previous(count, -1);
    auto search = [&](const std::map<int, int>& targets) -> std::optional<int> {
        Rect box{grid_.xs.back(), grid_.ys.back(), grid_.xs.front(), grid_.ys.front()};
        for (const auto& [n, option] : targets) {
            Coord x = grid_.xs[grid_.ix_of(n)], y = grid_.ys[grid_.iy_of(n)];
            box = {std::min(box.x0, x), std::min(box.y0, y), std::max(box.x1, x), std::max(box.y1, y)};
        }
        auto estimate = [&](int n) {
            Coord x = grid_.xs[grid_.ix_of(n)], y = grid_.ys[grid_.iy_of(n)];
            return static_cast<double>(std::max<Coord>({0, box.x0 - x, x - box.x1}) + std::max<Coord>({0, box.y0 - y, y - box.y1}));
        };
        std::fill(reached.begin(), reached.end(), 1e30);
        std::fill(previous.begin(), previous.end(), -1);
        using Item = std::pair<double, int>;
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
        for (int n : tree) {
            reached[n] = 0;
            queue.push({estimate(n), n});
        }
        int next_nodes[5];
        while (!queue.empty()) {
            auto [f, n] = queue.top();
            queue.pop();
            if (f > reached[n] + estimate(n) + 1e-6) continue;
            if (targets.count(n)) {
                for (int m = n; previous[m] >= 0; m = previous[m]) {
                    edges.insert(edge_id(m, previous[m]));
                    tree.insert(m);
                    tree.insert(previous[m]);
                }
                return targets.at(n);
            }
            int found = neighbours(n, next_nodes);
            for (int k = 0; k < found; ++k) {
                int m = next_nodes[k];
                if (blocked[edge_id(n, m)]) continue;
                double g = reached[n] + cost(n, m);
                if (g < reached[m]) {
                    reached[m] = g;
                    previous[m] = n;
                    queue.push({g + estimate(m), m});
                }
            }
        }
        return std::nullopt;
    };

    const Terminal& first = task.terminals[order[0]];
    take(first.options[first.options.size() > 1 ? static_cast<size_t>(index) % first.options.size() : 0]);
    for (size_t k = 1; k < order.size(); ++k) {
        const Terminal& terminal = task.terminals[order[k]];
        std::map<int, int> targets;
        for (size_t o = 0; o < terminal.options.size(); ++o)
            for (int n : terminal.options[o].nodes) targets.emplace(n, static_cast<int>(o));
        // a terminal that the tree already touches needs no path
        std::optional<int> reached;
        for (int n : tree)
            if (targets.count(n)) reached = targets.at(n);
        if (!reached) reached = search(targets);
        if (!reached) return {};
        take(terminal.options[*reached]);
    }

    if (!task.needs_pin) {
        auto candidate = shapes_of(task, edges, chosen, nullptr);
        if (!candidate) return {};
        return {*candidate};
    }

    // the pin: the nearest strips first, each tried until one gives a valid candidate
    std::vector<std::pair<double, size_t>> strips;
    {
        std::vector<double> distance(count, 1e30);
        using Item = std::pair<double, int>;
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
        for (int n : tree) {
            distance[n] = 0;
            queue.push({0.0, n});
        }
        while (!queue.empty()) {
            auto [d, n] = queue.top();
            queue.pop();
            if (d > distance[n]) continue;
            for (int m : neighbours(n)) {
                if (blocked[edge_id(n, m)]) continue;
                double next = d + cost(n, m);
                if (next < distance[m]) {
                    distance[m] = next;
                    queue.push({next, m});
                }
            }
        }
        for (size_t i = 0; i < task.pin_strips.size(); ++i) {
            double best = 1e30;
            for (int n : task.pin_strips[i].nodes) best = std::min(best, distance[n]);
            if (best >= 1e30) continue;
            // strips where the other nets' candidates lie come later
            if (!strip_pressure.empty()) best += 4.0 * via_cost * strip_pressure[i];
            strips.push_back({best, i});
        }
        std::sort(strips.begin(), strips.end());
    }
    // one candidate for each of the first few pin strips that give a valid one
    const size_t tries = 12, variants = 4;
    std::vector<Candidate> result;
    for (size_t k = 0; k < strips.size() && k < tries && result.size() < variants; ++k) {
        const PinStrip& strip = task.pin_strips[strips[k].second];
        std::set<int> saved_tree = tree, saved_edges = edges;
        std::map<int, int> targets;
        for (int n : strip.nodes) targets.emplace(n, 0);
        bool touches = false;
        for (int n : tree) touches = touches || targets.count(n);
        if (touches || search(targets)) {
            auto candidate = shapes_of(task, edges, chosen, &strip);
            if (candidate) result.push_back(*candidate);
        }
        tree = saved_tree;
        edges = saved_edges;
    }
    return result;
}

std::optional<Candidate> Router::shapes_of(const NetTask& task, const std::set<int>& edges,
                                           const std::vector<const Option*>& chosen, const PinStrip* pin) {
    Candidate candidate;
    candidate.edges = edges;
    NetRoute& route = candidate.route;
    route.net = task.net;

    // straight runs of each layer
    struct Run {
        int layer;
        bool horizontal;
        int line;       // iy for horizontal runs, ix for vertical ones
        int from, to;   // ix or iy range
    };
    std::vector<Run> runs;
    std::set<int> via_nodes;
    std::map<std::pair<int, int>, std::set<int>> steps;  // (layer*2 + horizontal, line) -> lower indices of unit steps
    for (int id : edges) {
        int a = id / 3, direction = id % 3;
        if (direction == 2) {
            via_nodes.insert(a);
            continue;
        }
        int layer = grid_.layer_of(a);
        bool horizontal = direction == 0;
        int line = horizontal ? grid_.iy_of(a) : grid_.ix_of(a);
        steps[{layer * 2 + (horizontal ? 1 : 0), line}].insert(horizontal ? grid_.ix_of(a) : grid_.iy_of(a));
    }
    for (const auto& [key, indices] : steps) {
        int layer = key.first / 2;
        bool horizontal = key.first % 2 == 1;
        int start = -1, last = -2;
        for (int i : indices) {
            if (i != last + 1) {
                if (start >= 0) runs.push_back({layer, horizontal, key.second, start, last + 1});
                start = i;
            }
            last = i;
        }
        if (start >= 0) runs.push_back({layer, horizontal, key.second, start, last + 1});
    }

    Coord m1_half = r_.metal1.width / 2;
    Coord m2_half = r_.metal2.width / 2;
    Coord via_half = r_.via_size / 2;
    Coord m2_end = via_half + r_.via_endcap_m2;
    Coord m2_min_length = static_cast<Coord>(r_.metal2.min_area / r_.metal2.width) + 5;
    auto vertical_m1_at = [&](int node) {
        for (const auto& run : runs)
            if (run.layer == metal1 && !run.horizontal && run.line == grid_.ix_of(node) && run.from <= grid_.iy_of(node) &&
                grid_.iy_of(node) <= run.to)
                return true;
        return false;
    };
    auto horizontal_m1_at = [&](int node) {
        for (const auto& run : runs)
            if (run.layer == metal1 && run.horizontal && run.line == grid_.iy_of(node) && run.from <= grid_.ix_of(node) &&
                grid_.ix_of(node) <= run.to)
                return true;
        return false;
    };

    for (const auto& run : runs) {
        Rect rect;
        if (run.horizontal) {
            Coord y = grid_.ys[run.line];
            rect = {grid_.xs[run.from], y, grid_.xs[run.to], y};
        } else {
            Coord x = grid_.xs[run.line];
            rect = {x, grid_.ys[run.from], x, grid_.ys[run.to]};
        }
        if (run.layer == metal1) {
            route.shapes.push_back({Layer::Metal1, rect.grown(m1_half)});
            route.cost += std::max(rect.width(), rect.height());
        } else {
            Rect wire = run.horizontal ? Rect{rect.x0 - m2_end, rect.y0 - m2_half, rect.x1 + m2_end, rect.y1 + m2_half}
                                       : Rect{rect.x0 - m2_half, rect.y0 - m2_end, rect.x1 + m2_half, rect.y1 + m2_end};
            Coord length = run.horizontal ? wire.width() : wire.height();
            if (length < m2_min_length) {
                Coord extra = ((m2_min_length - length) / 2 + 4) / 5 * 5;
                if (run.horizontal) wire = {wire.x0 - extra, wire.y0, wire.x1 + extra, wire.y1};
                else wire = {wire.x0, wire.y0 - extra, wire.x1, wire.y1 + extra};
            }
            route.shapes.push_back({Layer::Metal2, wire});
            route.cost += std::max(rect.width(), rect.height()) * metal2_weight;
        }
    }
    for (int node : via_nodes) {
        Coord x = grid_.xs[grid_.ix_of(node)], y = grid_.ys[grid_.iy_of(node)];
        route.shapes.push_back({Layer::Via1, {x - via_half, y - via_half, x + via_half, y + via_half}});
        Coord side = via_half + r_.via_enclosure_m1, end = via_half + r_.via_endcap_m1;
        bool horizontal = horizontal_m1_at(node) && !vertical_m1_at(node);
        route.shapes.push_back({Layer::Metal1, horizontal ? Rect{x - end, y - side, x + end, y + side}
                                                          : Rect{x - side, y - end, x + side, y + end}});
        Coord m2_side = via_half + r_.via_enclosure_m2;
        route.shapes.push_back({Layer::Metal2, {x - m2_side, y - m2_side, x + m2_side, y + m2_side}});
        route.cost += via_cost;
    }
    for (const Option* option : chosen) {
        route.shapes.insert(route.shapes.end(), option->shapes.begin(), option->shapes.end());
        if (option->pad) route.pads.push_back(*option->pad);
    }
    if (pin) {
        route.pin = pin->rect;
        route.shapes.push_back({Layer::Metal1, pin->rect});
    }

    // Fill notches and corner joints, and grow small Metal1 pieces along their longer side to the minimum area.
    auto& own = fixed_[task.net];
    const int repairs = 12;
    bool clean = false;
    for (int attempt = 0; attempt < repairs && !clean; ++attempt) {
        std::vector<NetRect> all = route.shapes;
        all.insert(all.end(), own.begin(), own.end());
        NetIssue issue = first_net_issue(r_, all);
        if (issue.what.empty()) {
            clean = true;
        } else if (issue.has_fill) {
            route.shapes.push_back(issue.fill);
        } else if (issue.area) {
            // grow one short Metal1 rectangle of the route, up, down or both ways, where no other net is near
            std::vector<NetRect> obstacles = others(task.net);
            bool grown = false;
            for (auto& shape : route.shapes) {
                if (shape.layer != Layer::Metal1 || grown) continue;
                Rect r = shape.rect;
                Coord side = r.min_side();
                Coord length = std::max(r.width(), r.height());
                Coord needed = static_cast<Coord>(r_.metal1.min_area / side) + 5;
                if (length >= needed) continue;
                Coord extra = (needed - length + 4) / 5 * 5;
                bool wide = r.width() >= r.height();
                for (int mode = 0; mode < 3 && !grown; ++mode) {
                    Coord low = mode == 0 ? extra / 2 / 5 * 5 : (mode == 1 ? extra : 0);
                    Coord high = mode == 0 ? extra - low : (mode == 1 ? 0 : extra);
                    Rect trial = wide ? Rect{r.x0 - low, r.y0, r.x1 + high, r.y1} : Rect{r.x0, r.y0 - low, r.x1, r.y1 + high};
                    if (nets_conflict(r_, {{Layer::Metal1, trial}}, obstacles)) continue;
                    shape.rect = trial;
                    grown = true;
                }
            }
            if (!grown) return std::nullopt;
        } else {
            return std::nullopt;
        }
    }
    if (!clean) return std::nullopt;
    if (nets_conflict(r_, route.shapes, others(task.net))) return std::nullopt;
    std::sort(route.pads.begin(), route.pads.end());
    return candidate;
}

// The box around a candidate, and the grid edges whose wire or via would conflict with it.
void Router::index_candidate(Candidate& candidate) const {
    const auto& shapes = candidate.route.shapes;
    candidate.box = shapes.front().rect;
    for (const auto& shape : shapes)
        candidate.box = {std::min(candidate.box.x0, shape.rect.x0), std::min(candidate.box.y0, shape.rect.y0),
                         std::max(candidate.box.x1, shape.rect.x1), std::max(candidate.box.y1, shape.rect.y1)};
    // grid edges near each shape, checked one by one
    Coord reach = r_.metal1.wide_space + r_.via_size / 2 + r_.via_endcap_m1 + r_.metal2.wide_space;
    std::set<int> pressed;
    for (const auto& shape : shapes) {
        Rect near = shape.rect.grown(reach);
        int x0 = static_cast<int>(std::lower_bound(grid_.xs.begin(), grid_.xs.end(), near.x0) - grid_.xs.begin());
        int x1 = static_cast<int>(std::upper_bound(grid_.xs.begin(), grid_.xs.end(), near.x1) - grid_.xs.begin());
        int y0 = static_cast<int>(std::lower_bound(grid_.ys.begin(), grid_.ys.end(), near.y0) - grid_.ys.begin());
        int y1 = static_cast<int>(std::upper_bound(grid_.ys.begin(), grid_.ys.end(), near.y1) - grid_.ys.begin());
        for (int layer = 0; layer < 2; ++layer)
            for (int ix = std::max(0, x0 - 1); ix < std::min(grid_.nx, x1 + 1); ++ix)
                for (int iy = std::max(0, y0 - 1); iy < std::min(grid_.ny, y1 + 1); ++iy) {
                    int n = grid_.node(layer, ix, iy);
                    for (int m : neighbours(n)) {
                        int id = edge_id(n, m);
                        if (pressed.count(id)) continue;
                        for (const auto& edge : edge_cache_[id])
                            if (shapes_conflict(r_, edge, shape)) {
                                pressed.insert(id);
                                break;
                            }
                    }
                }
    }
    candidate.pressed.assign(pressed.begin(), pressed.end());
}

// For each edge, how many of the other nets' candidates it would conflict with, as a share of each net's pool.
std::vector<double> Router::pressure_on(size_t task, const std::vector<std::vector<Candidate>>& pool) const {
    std::vector<double> pressure(static_cast<size_t>(grid_.count()) * 3, 0.0);
    for (size_t other = 0; other < pool.size(); ++other) {
        if (other == task || pool[other].empty()) continue;
        double share = 1.0 / static_cast<double>(pool[other].size());
        for (const auto& candidate : pool[other])
            for (int id : candidate.pressed) pressure[id] += share;
    }
    return pressure;
}

// For each pin strip of a net, how many of the other nets' candidates it would conflict with, as a share.
std::vector<double> Router::strip_pressure_on(size_t task, const std::vector<std::vector<Candidate>>& pool) const {
    const auto& strips = tasks_[task].pin_strips;
    std::vector<double> pressure(strips.size(), 0.0);
    Coord reach = r_.metal1.wide_space;
    for (size_t other = 0; other < pool.size(); ++other) {
        if (other == task || pool[other].empty()) continue;
        double share = 1.0 / static_cast<double>(pool[other].size());
        for (const auto& candidate : pool[other])
            for (size_t i = 0; i < strips.size(); ++i) {
                if (rect_distance(strips[i].rect, candidate.box) >= reach) continue;
                if (nets_conflict(r_, {{Layer::Metal1, strips[i].rect}}, candidate.route.shapes)) pressure[i] += share;
            }
    }
    return pressure;
}

RoutingResult Router::run() {
    build_grid();
    build_fixed();
    build_tasks();
    RoutingResult result;

    edge_cache_.assign(static_cast<size_t>(grid_.count()) * 3, {});
    for (int n = 0; n < grid_.count(); ++n)
        for (int m : neighbours(n))
            if (n < m) edge_cache_[edge_id(n, m)] = edge_shapes(n, m);
    std::map<std::string, std::vector<char>> blocked;
    for (const auto& task : tasks_) blocked[task.net] = blocked_edges(task.net);

    // Candidates come in rounds. After the first round, each net's search avoids the edges where the other
    // nets' candidates lie, so later candidates make room for each other.
    struct NetPool {
        std::mt19937 rng;
        std::map<int, int> used;
        std::set<std::vector<std::pair<int, Rect>>> seen;
        int index = 0;
        int trees = 0;
    };
    std::vector<NetPool> pools(tasks_.size());
    for (size_t n = 0; n < tasks_.size(); ++n) {
        std::seed_seq seed{static_cast<unsigned>(spec_.limits.seed), static_cast<unsigned>(n)};
        pools[n].rng.seed(seed);
    }
    std::vector<std::vector<Candidate>> all(tasks_.size());
    const int per_round = 2;
    int count = spec_.limits.candidates_per_net;
    while (true) {
        for (int round = 0; round * per_round < count; ++round) {
            for (size_t n = 0; n < tasks_.size(); ++n) {
                if (pools[n].trees >= count) continue;
                std::vector<double> pressure, strip_pressure;
                if (round > 0) {
                    pressure = pressure_on(n, all);
                    strip_pressure = strip_pressure_on(n, all);
                }
                NetPool& pool = pools[n];
                int made = 0;
                for (int attempt = 0; attempt < 4 * per_round && made < per_round; ++attempt) {
                    auto found = one_candidate(tasks_[n], pool.rng, pool.index++, pool.used, blocked.at(tasks_[n].net),
                                               pressure, strip_pressure);
                    if (found.empty()) continue;
                    for (int id : found.front().edges) pool.used[id] += 1;
                    for (auto& candidate : found) {
                        std::vector<std::pair<int, Rect>> key;
                        for (const auto& shape : candidate.route.shapes) key.push_back({static_cast<int>(shape.layer), shape.rect});
                        std::sort(key.begin(), key.end(), [](const auto& a, const auto& b) {
                            return a.first != b.first ? a.first < b.first : a.second < b.second;
                        });
                        if (!pool.seen.insert(key).second) continue;
                        index_candidate(candidate);
                        all[n].push_back(candidate);
                    }
                    ++made;
                    ++pool.trees;
                }
            }
        }
        std::string missing;
        for (size_t n = 0; n < tasks_.size(); ++n) {
            if (all[n].empty()) missing += (missing.empty() ? "" : " ") + tasks_[n].net;
        }
        if (!missing.empty()) {
            if (count >= spec_.limits.max_candidates_per_net) {
                result.unrouted = missing;
                return result;
            }
            count = std::min(2 * count, spec_.limits.max_candidates_per_net);
            continue;
        }

        // one candidate a net, no two in conflict
        std::vector<std::pair<std::pair<size_t, size_t>, std::pair<size_t, size_t>>> conflicting;
        int candidates = 0;
        for (const auto& list : all) candidates += static_cast<int>(list.size());
        for (size_t n = 0; n < all.size(); ++n)
            for (size_t m = n + 1; m < all.size(); ++m)
                for (size_t i = 0; i < all[n].size(); ++i)
                    for (size_t j = 0; j < all[m].size(); ++j)
                        if (rect_distance(all[n][i].box, all[m][j].box) < r_.metal1.wide_space + r_.metal2.wide_space &&
                            nets_conflict(r_, all[n][i].route.shapes, all[m][j].route.shapes))
                            conflicting.push_back({{n, i}, {m, j}});
        result.candidates = candidates;
        result.conflicts = static_cast<int>(conflicting.size());

        // Each z3 call gets a context of its own, so that its resource count is its own.
        struct Model {
            z3::expr_vector hard;
            std::vector<std::vector<z3::expr>> pick;
            z3::params params;
            explicit Model(z3::context& ctx) : hard(ctx), params(ctx) {}
        };
        auto model_in = [&](z3::context& ctx) {
            Model model(ctx);
            model.pick.resize(all.size());
            for (size_t n = 0; n < all.size(); ++n) {
                z3::expr_vector choices(ctx);
                for (size_t i = 0; i < all[n].size(); ++i) {
                    model.pick[n].push_back(ctx.bool_const((tasks_[n].net + "_" + std::to_string(i)).c_str()));
                    choices.push_back(model.pick[n].back());
                }
                model.hard.push_back(z3::atleast(choices, 1));
                model.hard.push_back(z3::atmost(choices, 1));
            }
            for (const auto& [a, b] : conflicting)
                model.hard.push_back(!(model.pick[a.first][a.second] && model.pick[b.first][b.second]));
            model.params.set("rlimit", static_cast<unsigned>(spec_.limits.routing_rlimit));
            model.params.set("random_seed", spec_.limits.seed);
            return model;
        };
        auto account = [&](const z3::stats& statistics) {
            for (unsigned i = 0; i < statistics.size(); ++i)
                if (statistics.key(i) == "rlimit count") {
                    std::uint64_t used = statistics.is_uint(i) ? statistics.uint_value(i)
                                                               : static_cast<std::uint64_t>(statistics.double_value(i));
                    result.rlimit_used += used;
                    result.rlimit_max = std::max(result.rlimit_max, used);
                }
        };
        auto unknown = [&](const std::string& reason) {
            return SolverError("routing: z3 returned unknown (" + reason + ") within routing_rlimit " +
                               std::to_string(spec_.limits.routing_rlimit));
        };

        // A plain solver decides first whether any choice exists, because that is much cheaper than optimising.
        z3::check_result outcome;
        {
            z3::context ctx;
            Model model = model_in(ctx);
            z3::solver solver(ctx);
            solver.set(model.params);
            solver.add(model.hard);
            try {
                outcome = solver.check();
            } catch (const z3::exception& error) {
                throw SolverError(std::string("routing: z3 stopped: ") + error.msg());
            }
            account(solver.statistics());
            if (outcome == z3::unknown) throw unknown(solver.reason_unknown());
        }
        if (outcome == z3::sat) {
            // the least wire, with Metal2 weighted high: the cost of a candidate is paid when it is taken
            z3::context ctx;
            Model model = model_in(ctx);
            z3::optimize opt(ctx);
            opt.set(model.params);
            opt.add(model.hard);
            for (size_t n = 0; n < all.size(); ++n)
                for (size_t i = 0; i < all[n].size(); ++i)
                    opt.add_soft(!model.pick[n][i], static_cast<unsigned>(1 + all[n][i].route.cost / cost_unit));
            try {
                outcome = opt.check();
            } catch (const z3::exception& error) {
                throw SolverError(std::string("routing: z3 stopped: ") + error.msg());
            }
            account(opt.statistics());
            if (outcome != z3::sat) throw unknown(Z3_optimize_get_reason_unknown(ctx, opt));
            z3::model solution = opt.get_model();
            for (size_t n = 0; n < all.size(); ++n)
                for (size_t i = 0; i < all[n].size(); ++i)
                    if (solution.eval(model.pick[n][i], true).is_true()) result.routes.push_back(all[n][i].route);
            result.routed = true;
            return result;
        }
        if (count >= spec_.limits.max_candidates_per_net) return result;
        count = std::min(2 * count, spec_.limits.max_candidates_per_net);
    }
}

}  // namespace

RoutingResult route_cell(const Frame& frame, const Netlist& netlist, const RuleTable& rules, const CellSpec& spec) {
    Router router(frame, netlist, rules, spec);
    return router.run();
}

}  // namespace ixsel
