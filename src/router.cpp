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

// grid layers from the bottom; a step up from poly to Metal1 is a contact on a poly pad
constexpr int poly = 0, metal1 = 1, layer_count = 2;
constexpr long long poly_weight = 3;
constexpr long long contact_cost = 600;
// costs reach the optimiser in steps of half a micrometre, which keeps the count of distinct weights small
constexpr long long cost_unit = 500;
// Routing takes its own fixed seed, not the spec's, so that a placement routes or fails alike under every seed.
constexpr unsigned routing_seed = 1;

struct Grid {
    std::vector<Coord> xs, ys;
    int nx = 0, ny = 0;
    int node(int layer, int ix, int iy) const { return (layer * ny + iy) * nx + ix; }
    int layer_of(int node) const { return node / (nx * ny); }
    int ix_of(int node) const { return node % nx; }
    int iy_of(int node) const { return (node / nx) % ny; }
    int count() const { return layer_count * nx * ny; }
};

// One way to reach a terminal: reaching any of its nodes takes the option, and all of them join the tree.
struct Option {
    std::vector<int> nodes;
    std::vector<NetRect> shapes;  // drawn when the option is taken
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

// A unit's own wiring, drawn before routing: a Metal1 comb over its contacts of one net, or a poly strap
// over its gates of one net. The router sees the strap and everything that it touches as one terminal.
struct Strap {
    std::string net;
    std::vector<NetRect> shapes;
    std::vector<int> contacts;  // indices of the frame's contact columns whose inner place the comb takes
};

struct Candidate {
    NetRoute route;
    std::set<int> edges;
    Rect box;                  // around all shapes
    std::vector<int> pressed;  // grid edges whose wire or contact would conflict with this candidate
};

std::vector<Coord> unique_sorted(std::vector<Coord> values) {
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    return values;
}

// Whether the rectangles form one connected piece.
bool one_piece(const std::vector<Rect>& rects) {
    if (rects.empty()) return false;
    std::vector<int> parent(rects.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    for (size_t i = 0; i < rects.size(); ++i)
        for (size_t j = i + 1; j < rects.size(); ++j)
            if (rects_overlap(rects[i], rects[j]) ||
                (rects_touch(rects[i], rects[j]) &&
                 std::max(std::min(rects[i].x1, rects[j].x1) - std::max(rects[i].x0, rects[j].x0),
                          std::min(rects[i].y1, rects[j].y1) - std::max(rects[i].y0, rects[j].y0)) > 0))
                parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
    int root = find(0);
    for (size_t i = 1; i < rects.size(); ++i)
        if (find(static_cast<int>(i)) != root) return false;
    return true;
}

class Router {
public:
    Router(const Frame& frame, const Netlist& netlist, const RuleTable& rules, const CellSpec& spec)
        : frame_(frame), netlist_(netlist), rules_(rules), spec_(spec), r_(routing_rules(rules)) {}

    RoutingResult run();
    std::vector<NetRoute> straps();

private:
    const Frame& frame_;
    const Netlist& netlist_;
    const RuleTable& rules_;
    const CellSpec& spec_;
    RoutingRules r_;
    Grid grid_;
    // always drawn, by net; "#activ" holds the diffusions, "#outside" keeps routes in the cell
    std::map<std::string, std::vector<NetRect>> fixed_;
    std::vector<NetTask> tasks_;
    std::vector<std::vector<NetRect>> edge_cache_;  // edge_shapes by edge id

    std::vector<Shape> gates_;  // gate poly of every column
    std::vector<Strap> straps_;
    std::set<std::pair<int, int>> dropped_;  // (contact column, place) that a comb of another net rules out

    void build_grid();
    void build_fixed();
    void build_straps();
    bool add_strap(Strap strap);
    void build_tasks();
    std::map<std::string, std::vector<NetRect>> others_;  // the fixed shapes of every other net, by net
    const std::vector<NetRect>& others(const std::string& net);
    std::vector<NetRect> edge_shapes(int a, int b) const;
    std::vector<NetRect> contact_shapes(Coord x, Coord y, bool horizontal) const;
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
    std::vector<char> blocked_edges(const std::string& net);
    long long edge_cost(int a, int b) const;
    std::vector<int> neighbours(int node) const;
    int neighbours(int node, int (&result)[6]) const;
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
    // contact and gate columns, and halfway between neighbouring gates, where poly can turn between the rows
    std::vector<Coord> xs, priority_x, site_x;
    for (const auto& column : frame_.contacts) priority_x.push_back(column.x);
    for (const auto& gate : frame_.gates) priority_x.push_back(gate.x);
    for (size_t c = 0; c + 1 < frame_.gates.size(); ++c)
        priority_x.push_back((frame_.gates[c].x + frame_.gates[c + 1].x) / 2 / 5 * 5);
    // A poly pad beside its gate, as far as Gat.b to the neighbouring gates allows, leaves room for a Metal1
    // line next to the gate.
    Coord pad_reach = rules_.pitches.gate_length / 2 + r_.poly.space + rules_.pitches.pad / 2;
    for (size_t c = 0; c < frame_.gates.size(); ++c) {
        Coord x = frame_.gates[c].x;
        Coord left = c > 0 ? frame_.gates[c - 1].x + pad_reach : x;
        Coord right = c + 1 < frame_.gates.size() ? frame_.gates[c + 1].x - pad_reach : x;
        if (left < x) priority_x.push_back((left + 4) / 5 * 5);
        if (right > x) priority_x.push_back(right / 5 * 5);
    }
    for (Coord x = rules_.site_width; x < frame_.width; x += rules_.site_width) site_x.push_back(x);
    xs = unique_sorted(priority_x);
    keep(xs, site_x);

    const Template& t = frame_.tmpl;
    std::vector<Coord> ys, levels{t.pad_n_y, t.gap_mid_y, t.pad_p_y}, contacts, tracks, rows;
    for (const auto& column : frame_.contacts)
        for (const auto& place : column.places)
            for (const auto& c : place.contacts) contacts.push_back((c.y0 + c.y1) / 2);
    for (Coord y = rules_.metal1_pitch; y < t.height; y += rules_.metal1_pitch) tracks.push_back(y);
    Coord wire_pitch = rules_.pitches.metal1_wire_pitch;
    for (Coord y = t.pad_n_y - wire_pitch; y > t.n_bottom; y -= wire_pitch) rows.push_back(y);
    for (Coord y = t.pad_p_y + wire_pitch; y < t.p_top; y += wire_pitch) rows.push_back(y);
    keep(ys, levels);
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
    Coord tie_half = t.tie_height / 2;
    fixed_["VSS"].push_back({Layer::Metal1, {0, -rail_half, frame_.width, rail_half}});
    fixed_["VDD"].push_back({Layer::Metal1, {0, t.height - rail_half, frame_.width, t.height + rail_half}});
    for (const auto& column : frame_.contacts) {
        if (!Netlist::is_supply(column.net)) continue;
        fixed_[column.net].push_back({Layer::Metal1, column.places.front().metal});
        for (const auto& contact : column.places.front().contacts) fixed_[column.net].push_back({Layer::Cont, contact});
    }
    gates_ = gate_poly(frame_, rules_);
    for (const auto& shape : gates_) fixed_[shape.net].push_back({Layer::GatPoly, shape.rect});

    auto& activ = fixed_["#activ"];
    for (const auto* diffusions : {&frame_.n_diffusions, &frame_.p_diffusions})
        for (const auto& r : *diffusions) activ.push_back({Layer::Activ, r});
    activ.push_back({Layer::Activ, {0, -tie_half, frame_.width, tie_half}});
    activ.push_back({Layer::Activ, {0, t.height - tie_half, frame_.width, t.height + tie_half}});

    // Keep-out bands just outside the outline: half of each layer's space stays free for the neighbour.
    Coord far = 2000, band = 200;
    Coord w = frame_.width, h = frame_.height;
    auto& outside = fixed_["#outside"];
    for (auto [layer, margin] : {std::make_pair(Layer::Metal1, r_.metal1.space / 2), std::make_pair(Layer::GatPoly, r_.poly.space / 2)}) {
        outside.push_back({layer, {-margin - band, -far, -margin, h + far}});
        outside.push_back({layer, {w + margin, -far, w + margin + band, h + far}});
    }
}

// Straps of the units: first each unit's combs, then the poly straps, the widest spans first. A strap that
// add_strap refuses is not drawn, and the router joins those terminals itself.
void Router::build_straps() {
    const Template& t = frame_.tmpl;
    const int columns = static_cast<int>(frame_.gates.size());
    Coord contact_half = r_.contact_size / 2;
    Coord gate_half = rules_.pitches.gate_length / 2;
    for (const UnitSpan& span : frame_.units) {
        bool nmos = span.row == MosType::N;
        // the unit's contacts lie from halfway to the gate before it to halfway to the gate after it
        Coord low = span.first > 0 ? (frame_.gates[span.first - 1].x + frame_.gates[span.first].x) / 2 : -1;
        Coord high = span.last + 1 < columns ? (frame_.gates[span.last].x + frame_.gates[span.last + 1].x) / 2 : frame_.width + 1;
        std::map<std::string, std::vector<int>> by_net;
        for (size_t i = 0; i < frame_.contacts.size(); ++i) {
            const ContactColumn& column = frame_.contacts[i];
            if (column.row != span.row || Netlist::is_supply(column.net) || column.x < low || column.x > high) continue;
            by_net[column.net].push_back(static_cast<int>(i));
        }
        for (const auto& [net, members] : by_net) {
            if (members.size() < 2) continue;
            Strap comb{net, {}, members};
            Coord x0 = frame_.width, x1 = 0;
            Rect inner;
            for (int i : members) {
                const ContactPlace& place = frame_.contacts[i].places.back();
                inner = place.metal;
                comb.shapes.push_back({Layer::Metal1, place.metal});
                for (const auto& contact : place.contacts) comb.shapes.push_back({Layer::Cont, contact});
                x0 = std::min(x0, frame_.contacts[i].x - contact_half);
                x1 = std::max(x1, frame_.contacts[i].x + contact_half);
            }
            // the bar runs along the inner end of the contacts' Metal1
            Coord bar = r_.metal1.width;
            comb.shapes.push_back({Layer::Metal1, nmos ? Rect{x0, inner.y1 - bar, x1, inner.y1} : Rect{x0, inner.y0, x1, inner.y0 + bar}});
            add_strap(comb);
        }
    }

    // Poly straps over the widest spans first, because the router joins neighbouring gates easily and distant
    // ones hardly. A strap stands at the pad level of its row or else in the middle of the gap, 130 nm from
    // the pad-level straps of both rows, which is under Gat.b, so a strap in the middle keeps those out.
    struct GateStrap {
        size_t unit;
        std::string net;
        std::vector<int> columns;
    };
    std::vector<GateStrap> wanted;
    for (size_t u = 0; u < frame_.units.size(); ++u) {
        const UnitSpan& span = frame_.units[u];
        std::map<std::string, std::vector<int>> gates;
        for (int c = span.first; c <= span.last; ++c) {
            const GateColumn& gate = frame_.gates[c];
            const std::string& net = span.row == MosType::N ? gate.n_net : gate.p_net;
            if (!Netlist::is_supply(net)) gates[net].push_back(c);
        }
        for (const auto& [net, columns] : gates)
            if (columns.size() >= 2) wanted.push_back({u, net, columns});
    }
    std::stable_sort(wanted.begin(), wanted.end(), [](const GateStrap& a, const GateStrap& b) {
        return a.columns.back() - a.columns.front() > b.columns.back() - b.columns.front();
    });
    for (const auto& want : wanted) {
        bool nmos = frame_.units[want.unit].row == MosType::N;
        for (Coord level : {nmos ? t.pad_n_y : t.pad_p_y, t.gap_mid_y}) {
            Strap strap{want.net, {}, {}};
            Coord half = r_.poly.width / 2;
            Coord x0 = frame_.gates[want.columns.front()].x - gate_half, x1 = frame_.gates[want.columns.back()].x + gate_half;
            strap.shapes.push_back({Layer::GatPoly, {x0, level - half, x1, level + half}});
            // a gate that ends at its pad level reaches up or down to the strap
            for (int c : want.columns) {
                const GateColumn& gate = frame_.gates[c];
                if (gate.n_net == gate.p_net) continue;
                Coord x = gate.x;
                if (nmos && level > t.pad_n_y)
                    strap.shapes.push_back({Layer::GatPoly, {x - gate_half, t.pad_n_y - half, x + gate_half, level + half}});
                if (!nmos && level < t.pad_p_y)
                    strap.shapes.push_back({Layer::GatPoly, {x - gate_half, level - half, x + gate_half, t.pad_p_y + half}});
            }
            if (add_strap(strap)) break;
        }
    }
    others_.clear();
}

// Draws STRAP if it fits: no conflict with another net's shapes or straps, every contact of another net keeps a
// place, every gate of another net keeps room for its poly pad, and no rule within its own net is broken.
bool Router::add_strap(Strap strap) {
    for (const auto& other : straps_)
        if (other.net == strap.net && other.shapes == strap.shapes) return true;
    std::vector<NetRect> obstacles;
    for (const auto& [name, shapes] : fixed_)
        if (name != strap.net) obstacles.insert(obstacles.end(), shapes.begin(), shapes.end());
    if (nets_conflict(r_, strap.shapes, obstacles)) return false;
    std::set<std::pair<int, int>> dropped = dropped_;
    for (size_t i = 0; i < frame_.contacts.size(); ++i) {
        const ContactColumn& column = frame_.contacts[i];
        if (column.net == strap.net || Netlist::is_supply(column.net)) continue;
        int kept = 0;
        for (size_t p = 0; p < column.places.size(); ++p) {
            std::vector<NetRect> place{{Layer::Metal1, column.places[p].metal}};
            for (const auto& contact : column.places[p].contacts) place.push_back({Layer::Cont, contact});
            if (nets_conflict(r_, strap.shapes, place)) dropped.insert({static_cast<int>(i), static_cast<int>(p)});
            if (!dropped.count({static_cast<int>(i), static_cast<int>(p)})) ++kept;
        }
        if (kept == 0) return false;
    }
    // a comb takes the inner place of its own contacts, and no other strap may have ruled it out
    for (int i : strap.contacts)
        if (dropped.count({i, static_cast<int>(frame_.contacts[i].places.size()) - 1})) return false;
    // every gate of another net keeps a place in the gap for its poly pad
    const Template& t = frame_.tmpl;
    for (const auto& shape : gates_) {
        if (shape.net == strap.net || Netlist::is_supply(shape.net)) continue;
        Rect in_gap{shape.rect.x0, std::max(shape.rect.y0, t.pad_n_y), shape.rect.x1, std::min(shape.rect.y1, t.pad_p_y)};
        std::vector<NetRect> near;
        for (const auto& [name, shapes] : fixed_)
            if (name != shape.net) near.insert(near.end(), shapes.begin(), shapes.end());
        bool placed = false;
        for (Coord y : grid_.ys) {
            if (placed || y < in_gap.y0 || y > in_gap.y1) continue;
            auto pad = contact_shapes((in_gap.x0 + in_gap.x1) / 2, y, true);
            placed = !nets_conflict(r_, pad, strap.shapes) && !nets_conflict(r_, pad, near);
        }
        if (!placed) return false;
    }
    std::vector<NetRect> own = strap.shapes;
    const auto& fixed = fixed_[strap.net];
    own.insert(own.end(), fixed.begin(), fixed.end());
    if (!first_net_issue(r_, own).what.empty()) return false;
    dropped_ = dropped;
    // a strap is fixed from now on: an obstacle to every other net and part of its own
    fixed_[strap.net].insert(fixed_[strap.net].end(), strap.shapes.begin(), strap.shapes.end());
    straps_.push_back(std::move(strap));
    return true;
}

const std::vector<NetRect>& Router::others(const std::string& net) {
    auto found = others_.find(net);
    if (found != others_.end()) return found->second;
    std::vector<NetRect>& result = others_[net];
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
    auto nodes_on = [&](int layer, const Rect& rect) {
        std::vector<int> nodes;
        for (int ix = 0; ix < grid_.nx; ++ix)
            for (int iy = 0; iy < grid_.ny; ++iy) {
                Coord x = grid_.xs[ix], y = grid_.ys[iy];
                if (x >= rect.x0 && x <= rect.x1 && y >= rect.y0 && y <= rect.y1) nodes.push_back(grid_.node(layer, ix, iy));
            }
        return nodes;
    };

    // Straps first: a strap, and the gates and contacts that it takes in, is one terminal. Straps of one net
    // that touch share a terminal.
    std::vector<int> group(straps_.size());
    std::iota(group.begin(), group.end(), 0);
    std::function<int(int)> find = [&](int i) { return group[i] == i ? i : group[i] = find(group[i]); };
    auto touches = [&](const Strap& strap, const Rect& rect, Layer layer) {
        for (const auto& shape : strap.shapes)
            if (shape.layer == layer && (rects_overlap(shape.rect, rect) || rects_touch(shape.rect, rect))) return true;
        return false;
    };
    for (size_t a = 0; a < straps_.size(); ++a)
        for (size_t b = a + 1; b < straps_.size(); ++b) {
            if (straps_[a].net != straps_[b].net) continue;
            bool joined = false;
            for (const auto& shape : straps_[b].shapes) joined = joined || touches(straps_[a], shape.rect, shape.layer);
            if (joined) group[find(static_cast<int>(a))] = find(static_cast<int>(b));
        }
    for (const auto& shape : gates_) {
        int first = -1;
        for (size_t s = 0; s < straps_.size(); ++s) {
            if (straps_[s].net != shape.net || !touches(straps_[s], shape.rect, Layer::GatPoly)) continue;
            if (first < 0) first = find(static_cast<int>(s));
            else group[find(static_cast<int>(s))] = find(first);
        }
    }
    std::map<int, std::set<int>> strap_nodes;  // by group
    std::map<int, int> contact_group;          // contact column -> group
    for (size_t s = 0; s < straps_.size(); ++s) {
        auto& nodes = strap_nodes[find(static_cast<int>(s))];
        for (const auto& shape : straps_[s].shapes) {
            if (shape.layer != Layer::Metal1 && shape.layer != Layer::GatPoly) continue;
            for (int n : nodes_on(shape.layer == Layer::Metal1 ? metal1 : poly, shape.rect)) nodes.insert(n);
        }
        for (int i : straps_[s].contacts) contact_group[i] = find(static_cast<int>(s));
    }

    // diffusion contacts on Metal1, at either height
    for (size_t i = 0; i < frame_.contacts.size(); ++i) {
        const ContactColumn& column = frame_.contacts[i];
        if (Netlist::is_supply(column.net) || contact_group.count(static_cast<int>(i))) continue;
        Terminal terminal;
        for (size_t p = 0; p < column.places.size(); ++p) {
            if (dropped_.count({static_cast<int>(i), static_cast<int>(p)})) continue;
            const ContactPlace& place = column.places[p];
            Option option{nodes_on(metal1, place.metal), {{Layer::Metal1, place.metal}}};
            for (const auto& contact : place.contacts) option.shapes.push_back({Layer::Cont, contact});
            if (option.nodes.empty()) throw InputError(netlist_.cell + ": no grid node on the contacts of " + column.net);
            terminal.options.push_back(option);
        }
        task(column.net).terminals.push_back(terminal);
    }
    // gate poly where it lies in the gap between the rows
    const Template& t = frame_.tmpl;
    for (const auto& shape : gates_) {
        if (Netlist::is_supply(shape.net)) continue;
        Rect in_gap{shape.rect.x0, std::max(shape.rect.y0, t.pad_n_y), shape.rect.x1, std::min(shape.rect.y1, t.pad_p_y)};
        std::vector<int> nodes = nodes_on(poly, in_gap);
        if (nodes.empty()) throw InputError(netlist_.cell + ": no grid node on the gate poly of " + shape.net);
        std::optional<int> strapped;
        for (size_t s = 0; s < straps_.size(); ++s)
            if (straps_[s].net == shape.net && touches(straps_[s], shape.rect, Layer::GatPoly)) strapped = find(static_cast<int>(s));
        if (strapped) strap_nodes[*strapped].insert(nodes.begin(), nodes.end());
        else task(shape.net).terminals.push_back(Terminal{{Option{nodes, {}}}});
    }
    for (const auto& [g, nodes] : strap_nodes) {
        if (nodes.empty()) throw InputError(netlist_.cell + ": no grid node on the strap of " + straps_[g].net);
        task(straps_[g].net).terminals.push_back(Terminal{{Option{std::vector<int>(nodes.begin(), nodes.end()), {}}}});
    }

    // Pin shapes: a Metal1 rectangle that holds a Via1 landing in more than one place, free of other nets. On
    // one of 0.21 x 0.32 um in either direction, OpenROAD found three access points or more at every offset of
    // the site against the platform's tracks and in every orientation, with other nets at M1.b all round.
    // The short side is the landing's (V1.a and V1.c). The long side is 30 nm more than the landing's (V1.a and
    // V1.c1), which gives the landing a second position; at the landing's own length there was one access point.
    Coord pin_narrow = r_.via_size + 2 * r_.via_enclosure_m1;
    Coord pin_long = r_.via_size + 2 * r_.via_endcap_m1 + 30;
    for (auto& [net, nt] : tasks) {
        if (!netlist_.is_port(net)) continue;
        nt.needs_pin = true;
        const std::vector<NetRect>& obstacles = others(net);
        for (int iy = 0; iy < grid_.ny; ++iy)
            for (int ix = 0; ix < grid_.nx; ++ix) {
                Coord x = grid_.xs[ix], y = grid_.ys[iy];
                for (bool vertical : {true, false}) {
                    Coord half_x = (vertical ? pin_narrow : pin_long) / 2, half_y = (vertical ? pin_long : pin_narrow) / 2;
                    Rect rect{x - half_x, y - half_y, x + half_x, y + half_y};
                    if (rect.x0 < 0 || rect.x1 > frame_.width || nets_conflict(r_, {{Layer::Metal1, rect}}, obstacles)) continue;
                    nt.pin_strips.push_back({rect, {grid_.node(metal1, ix, iy)}});
                }
            }
    }

    for (auto& [net, nt] : tasks) tasks_.push_back(nt);
}

std::vector<NetRect> Router::contact_shapes(Coord x, Coord y, bool horizontal) const {
    Coord c = r_.contact_size / 2;
    Coord pad = c + r_.contact_poly_enclosure;
    Coord end = c + r_.contact_endcap_m1;
    return {{Layer::Cont, {x - c, y - c, x + c, y + c}},
            {Layer::GatPoly, {x - pad, y - pad, x + pad, y + pad}},
            {Layer::Metal1, horizontal ? Rect{x - end, y - c, x + end, y + c} : Rect{x - c, y - end, x + c, y + end}}};
}

std::vector<NetRect> Router::edge_shapes(int a, int b) const {
    int layer = grid_.layer_of(a);
    Coord xa = grid_.xs[grid_.ix_of(a)], ya = grid_.ys[grid_.iy_of(a)];
    Coord xb = grid_.xs[grid_.ix_of(b)], yb = grid_.ys[grid_.iy_of(b)];
    if (grid_.layer_of(b) != layer) return contact_shapes(xa, ya, true);
    Coord half = layer == metal1 ? r_.metal1.width / 2 : r_.poly.width / 2;
    Layer kit_layer = layer == metal1 ? Layer::Metal1 : Layer::GatPoly;
    return {{kit_layer, {std::min(xa, xb) - half, std::min(ya, yb) - half, std::max(xa, xb) + half, std::max(ya, yb) + half}}};
}

long long Router::edge_cost(int a, int b) const {
    if (grid_.layer_of(a) != grid_.layer_of(b)) return contact_cost;
    Coord length = std::abs(grid_.xs[grid_.ix_of(a)] - grid_.xs[grid_.ix_of(b)]) +
                   std::abs(grid_.ys[grid_.iy_of(a)] - grid_.ys[grid_.iy_of(b)]);
    return grid_.layer_of(a) == poly ? length * poly_weight : length;
}

int Router::neighbours(int node, int (&result)[6]) const {
    int count = 0;
    int layer = grid_.layer_of(node), ix = grid_.ix_of(node), iy = grid_.iy_of(node);
    if (ix > 0) result[count++] = grid_.node(layer, ix - 1, iy);
    if (ix + 1 < grid_.nx) result[count++] = grid_.node(layer, ix + 1, iy);
    if (iy > 0) result[count++] = grid_.node(layer, ix, iy - 1);
    if (iy + 1 < grid_.ny) result[count++] = grid_.node(layer, ix, iy + 1);
    if (layer > 0) result[count++] = grid_.node(layer - 1, ix, iy);
    if (layer + 1 < layer_count) result[count++] = grid_.node(layer + 1, ix, iy);
    return count;
}

std::vector<int> Router::neighbours(int node) const {
    int found[6];
    int count = neighbours(node, found);
    return std::vector<int>(found, found + count);
}

// Edge ids: 3 a for the step right from node a, 3 a + 1 for the step up the grid, 3 a + 2 for the contact
// from poly node a to the Metal1 node above it.
int Router::edge_id(int a, int b) const {
    if (a > b) std::swap(a, b);
    if (grid_.layer_of(a) != grid_.layer_of(b)) return a * 3 + 2;
    if (grid_.iy_of(a) == grid_.iy_of(b)) return a * 3;
    return a * 3 + 1;
}

std::vector<char> Router::blocked_edges(const std::string& net) {
    const std::vector<NetRect>& obstacles = others(net);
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
        // every third tree takes poly and contacts at a low price, so that trees over poly are offered too
        if (index % 3 == 2 && grid_.layer_of(a) != grid_.layer_of(b)) c = contact_cost / 3.0;
        else if (index % 3 == 2 && grid_.layer_of(a) == poly) c /= poly_weight;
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
        int next_nodes[6];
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
    take(first.options[static_cast<size_t>(index) % first.options.size()]);
    for (size_t k = 1; k < order.size(); ++k) {
        const Terminal& terminal = task.terminals[order[k]];
        std::map<int, int> targets;
        for (size_t o = 0; o < terminal.options.size(); ++o)
            for (int n : terminal.options[o].nodes) targets.emplace(n, static_cast<int>(o));
        // a terminal that the tree already touches needs no path
        std::optional<int> reached_option;
        for (int n : tree)
            if (targets.count(n)) reached_option = targets.at(n);
        if (!reached_option) reached_option = search(targets);
        if (!reached_option) return {};
        take(terminal.options[*reached_option]);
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
            if (!strip_pressure.empty()) best += 4.0 * contact_cost * strip_pressure[i];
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
    std::set<int> contact_nodes;
    std::map<std::pair<int, int>, std::set<int>> steps;  // (layer*2 + horizontal, line) -> lower indices of unit steps
    for (int id : edges) {
        int a = id / 3, direction = id % 3;
        if (direction == 2) {
            contact_nodes.insert(a);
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

    auto metal1_run_at = [&](int ix, int iy, bool horizontal) {
        for (const auto& run : runs)
            if (run.layer == metal1 && run.horizontal == horizontal && run.line == (horizontal ? iy : ix) &&
                run.from <= (horizontal ? ix : iy) && (horizontal ? ix : iy) <= run.to)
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
        Coord length = std::max(rect.width(), rect.height());
        if (run.layer == metal1) {
            route.shapes.push_back({Layer::Metal1, rect.grown(r_.metal1.width / 2)});
            route.cost += length;
        } else {
            route.shapes.push_back({Layer::GatPoly, rect.grown(r_.poly.width / 2)});
            route.cost += length * poly_weight;
        }
    }
    for (int node : contact_nodes) {
        int ix = grid_.ix_of(node), iy = grid_.iy_of(node);
        bool horizontal = !metal1_run_at(ix, iy, false) || metal1_run_at(ix, iy, true);
        for (const auto& shape : contact_shapes(grid_.xs[ix], grid_.ys[iy], horizontal)) route.shapes.push_back(shape);
        route.cost += contact_cost;
    }
    for (const Option* option : chosen) route.shapes.insert(route.shapes.end(), option->shapes.begin(), option->shapes.end());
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
            const std::vector<NetRect>& obstacles = others(task.net);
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

    // the Metal1 of a pin's net is one piece, so that the block router may take any part of it
    if (task.needs_pin) {
        std::vector<Rect> metal;
        for (const auto* shapes : {&route.shapes, &own})
            for (const auto& shape : *shapes)
                if (shape.layer == Layer::Metal1) metal.push_back(shape.rect);
        if (!one_piece(metal)) return std::nullopt;
    }
    return candidate;
}

// The box around a candidate, and the grid edges whose wire or contact would conflict with it.
void Router::index_candidate(Candidate& candidate) const {
    const auto& shapes = candidate.route.shapes;
    candidate.box = shapes.front().rect;
    for (const auto& shape : shapes)
        candidate.box = {std::min(candidate.box.x0, shape.rect.x0), std::min(candidate.box.y0, shape.rect.y0),
                         std::max(candidate.box.x1, shape.rect.x1), std::max(candidate.box.y1, shape.rect.y1)};
    // grid edges near each shape, checked one by one
    Coord reach = r_.reach + r_.contact_size / 2 + r_.contact_poly_enclosure;
    std::vector<char> seen(edge_cache_.size(), 0);
    candidate.pressed.clear();
    for (const auto& shape : shapes) {
        Rect near = shape.rect.grown(reach);
        int x0 = static_cast<int>(std::lower_bound(grid_.xs.begin(), grid_.xs.end(), near.x0) - grid_.xs.begin());
        int x1 = static_cast<int>(std::upper_bound(grid_.xs.begin(), grid_.xs.end(), near.x1) - grid_.xs.begin());
        int y0 = static_cast<int>(std::lower_bound(grid_.ys.begin(), grid_.ys.end(), near.y0) - grid_.ys.begin());
        int y1 = static_cast<int>(std::upper_bound(grid_.ys.begin(), grid_.ys.end(), near.y1) - grid_.ys.begin());
        int next_nodes[6];
        for (int layer = 0; layer < layer_count; ++layer)
            for (int ix = std::max(0, x0 - 1); ix < std::min(grid_.nx, x1 + 1); ++ix)
                for (int iy = std::max(0, y0 - 1); iy < std::min(grid_.ny, y1 + 1); ++iy) {
                    int n = grid_.node(layer, ix, iy);
                    int found = neighbours(n, next_nodes);
                    for (int k = 0; k < found; ++k) {
                        int id = edge_id(n, next_nodes[k]);
                        if (seen[id]) continue;
                        for (const auto& edge : edge_cache_[id])
                            if (shapes_conflict(r_, edge, shape)) {
                                seen[id] = 1;
                                candidate.pressed.push_back(id);
                                break;
                            }
                    }
                }
    }
    std::sort(candidate.pressed.begin(), candidate.pressed.end());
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

std::vector<NetRoute> Router::straps() {
    build_grid();
    build_fixed();
    build_straps();
    std::vector<NetRoute> result;
    for (const auto& strap : straps_) result.push_back({strap.net, strap.shapes, {}, 0});
    return result;
}

RoutingResult Router::run() {
    build_grid();
    build_fixed();
    build_straps();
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
        std::seed_seq seed{routing_seed, static_cast<unsigned>(n)};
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
        Coord reach = std::max(r_.metal1.wide_space, r_.contact_space);
        for (size_t n = 0; n < all.size(); ++n)
            for (size_t m = n + 1; m < all.size(); ++m)
                for (size_t i = 0; i < all[n].size(); ++i)
                    for (size_t j = 0; j < all[m].size(); ++j)
                        if (rect_distance(all[n][i].box, all[m][j].box) < reach &&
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
            model.params.set("random_seed", routing_seed);
            return model;
        };
        auto account = [&](const z3::stats& statistics) {
            for (unsigned i = 0; i < statistics.size(); ++i)
                if (statistics.key(i) == "rlimit count") {
                    std::uint64_t used = statistics.is_uint(i) ? statistics.uint_value(i)
                                                               : static_cast<std::uint64_t>(statistics.double_value(i));
                    result.rlimit_used += used;
                    result.rlimit_max = std::max(result.rlimit_max, used);
                    // z3 looks at its count only now and then, so a call may end a little past the limit
                    if (used > spec_.limits.routing_rlimit)
                        throw SolverError("routing: z3 used " + std::to_string(used) + ", past routing_rlimit " +
                                          std::to_string(spec_.limits.routing_rlimit));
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
            // the least wire, with poly and contacts weighted high: the cost of a candidate is paid when it is taken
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
            for (auto& route : result.routes)
                for (const auto& strap : straps_)
                    if (strap.net == route.net) route.shapes.insert(route.shapes.end(), strap.shapes.begin(), strap.shapes.end());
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

std::vector<NetRoute> unit_straps(const Frame& frame, const Netlist& netlist, const RuleTable& rules, const CellSpec& spec) {
    Router router(frame, netlist, rules, spec);
    return router.straps();
}

}  // namespace ixsel
