#include "layout.hpp"

#include <algorithm>
#include <set>

namespace ixsel {

namespace {

struct RowGeometry {
    MosType type;
    const std::vector<Finger>* fingers;
    const std::vector<Junction>* junctions;
    Coord bottom, top;
};

int contact_count(Coord finger_width, const RuleTable& rules) {
    // contacts fill the outer half of the diffusion, so the inner half stays free for Metal1
    Coord usable = finger_width / 2 - rules.length("Cnt_c") + rules.length("Cnt_b");
    return std::max<int>(1, static_cast<int>(usable / rules.pitches.contact_pitch));
}

ContactColumn contact_column(MosType type, Coord x, const std::string& net, const Frame& frame,
                             const RuleTable& rules) {
    ContactColumn column{type, x, net, {}, {}};
    const Template& t = frame.tmpl;
    Coord contact = rules.pitches.contact;
    Coord enclosure = rules.length("Cnt_c");
    Coord endcap = rules.length("M1_c1");
    bool nmos = type == MosType::N;
    Coord bottom = nmos ? t.n_bottom : t.p_bottom;
    Coord top = nmos ? t.n_top : t.p_top;
    int count = contact_count(top - bottom, rules);
    for (int i = 0; i < count; ++i) {
        Coord y0 = nmos ? bottom + enclosure + i * rules.pitches.contact_pitch
                        : top - enclosure - contact - i * rules.pitches.contact_pitch;
        column.contacts.push_back({x - contact / 2, y0, x + contact / 2, y0 + contact});
    }
    Coord low = column.contacts.front().y0, high = column.contacts.front().y1;
    for (const auto& c : column.contacts) {
        low = std::min(low, c.y0);
        high = std::max(high, c.y1);
    }
    column.metal = {x - contact / 2, low - endcap, x + contact / 2, high + endcap};
    if (net == "VSS") column.metal.y0 = 0;
    if (net == "VDD") column.metal.y1 = frame.height;
    return column;
}

}  // namespace

Frame build_frame(const Placement& pl, const Netlist& netlist, const Template& tmpl, const RuleTable& rules) {
    Frame frame;
    frame.width = pl.width;
    frame.height = tmpl.height;
    frame.tmpl = tmpl;
    const Pitches& pitches = rules.pitches;
    Coord contact_offset = pitches.gate_length / 2 + rules.length("Cnt_f") + pitches.contact / 2;
    int columns = static_cast<int>(pl.x.size());

    for (const RowGeometry& row : {RowGeometry{MosType::N, &pl.n, &pl.n_junctions, tmpl.n_bottom, tmpl.n_top},
                                   RowGeometry{MosType::P, &pl.p, &pl.p_junctions, tmpl.p_bottom, tmpl.p_top}}) {
        auto& diffusions = row.type == MosType::N ? frame.n_diffusions : frame.p_diffusions;
        int start = 0;
        for (int c = 0; c < columns; ++c) {
            bool last = c + 1 == columns || (*row.junctions)[c] == Junction::Break;
            if (c + 1 < columns && (*row.junctions)[c] == Junction::SharedContacted)
                frame.contacts.push_back(
                    contact_column(row.type, (pl.x[c] + pl.x[c + 1]) / 2, (*row.fingers)[c].right, frame, rules));
            if (!last) continue;
            diffusions.push_back({pl.x[start] - pitches.diffusion_end, row.bottom, pl.x[c] + pitches.diffusion_end, row.top});
            frame.contacts.push_back(
                contact_column(row.type, pl.x[start] - contact_offset, (*row.fingers)[start].left, frame, rules));
            frame.contacts.push_back(contact_column(row.type, pl.x[c] + contact_offset, (*row.fingers)[c].right, frame, rules));
            start = c + 1;
        }
    }
    for (int c = 0; c < columns; ++c) frame.gates.push_back({c, pl.x[c], pl.n[c].gate, pl.p[c].gate});
    (void)netlist;
    return frame;
}

Coord pad_y(const Frame& frame, PadLevel level) { return level == PadLevel::N ? frame.tmpl.pad_n_y : frame.tmpl.pad_p_y; }

Rect pad_metal(const Frame& frame, const RuleTable& rules, Coord x, PadLevel level) {
    // endcaps to the left and right, so the landing is as tall as a wire
    Coord half_height = rules.pitches.contact / 2;
    Coord half_width = half_height + rules.length("M1_c1");
    Coord y = pad_y(frame, level);
    return {x - half_width, y - half_height, x + half_width, y + half_height};
}

Geometry draw_cell(const std::string& cell, const Frame& frame, const std::vector<NetRoute>& routes,
                   const Netlist& netlist, const RuleTable& rules) {
    Geometry g;
    g.cell = cell;
    g.width = frame.width;
    g.height = frame.height;
    draw_template(g, frame.tmpl, rules, frame.width);
    const Template& t = frame.tmpl;
    const Pitches& pitches = rules.pitches;

    // diffusions and their contacts
    for (const auto& r : frame.n_diffusions) g.add(Layer::Activ, r);
    for (const auto& r : frame.p_diffusions) g.add(Layer::Activ, r);
    for (const auto& column : frame.contacts) {
        for (const auto& c : column.contacts) g.add(Layer::Cont, c, column.net);
        g.add(Layer::Metal1, column.metal, column.net);
    }

    // gates and their pads
    std::set<PadChoice> pads;
    for (const auto& route : routes) pads.insert(route.pads.begin(), route.pads.end());
    Coord half_gate = pitches.gate_length / 2;
    Coord endcap = rules.length("Gat_c");
    Coord pad_half = pitches.pad / 2;
    Coord contact_half = pitches.contact / 2;
    for (const auto& gate : frame.gates) {
        Coord x = gate.x;
        bool joined = gate.n_net == gate.p_net;
        if (joined) {
            g.add(Layer::GatPoly, {x - half_gate, t.n_bottom - endcap, x + half_gate, t.p_top + endcap}, gate.n_net);
        } else {
            g.add(Layer::GatPoly, {x - half_gate, t.n_bottom - endcap, x + half_gate, t.pad_n_y}, gate.n_net);
            g.add(Layer::GatPoly, {x - half_gate, t.pad_p_y, x + half_gate, t.p_top + endcap}, gate.p_net);
        }
        int drawn = 0;
        for (PadLevel level : {PadLevel::N, PadLevel::P}) {
            if (!pads.count({gate.column, level})) continue;
            const std::string& net = level == PadLevel::N ? gate.n_net : gate.p_net;
            Coord y = pad_y(frame, level);
            g.add(Layer::GatPoly, {x - pad_half, y - pad_half, x + pad_half, y + pad_half}, net);
            g.add(Layer::Cont, {x - contact_half, y - contact_half, x + contact_half, y + contact_half}, net);
            g.add(Layer::Metal1, pad_metal(frame, rules, x, level), net);
            ++drawn;
        }
        if (drawn != (joined ? 1 : 2))
            throw InputError(cell + ": gate column " + std::to_string(gate.column) + " has " + std::to_string(drawn) +
                             " pads after routing");
    }

    // routes and pins
    for (const auto& route : routes) {
        for (const auto& shape : route.shapes) g.add(shape.layer, shape.rect, route.net);
        if (netlist.is_port(route.net)) {
            g.add(Layer::Metal1Pin, route.pin, route.net);
            g.labels.push_back({Layer::Metal1Text, (route.pin.x0 + route.pin.x1) / 2, (route.pin.y0 + route.pin.y1) / 2,
                                route.net});
        }
    }
    Coord rail_half = t.rail_width / 2;
    g.add(Layer::Metal1Pin, {0, -rail_half, frame.width, rail_half}, "VSS");
    g.add(Layer::Metal1Pin, {0, t.height - rail_half, frame.width, t.height + rail_half}, "VDD");
    g.labels.push_back({Layer::Metal1Text, frame.width / 2, 0, "VSS"});
    g.labels.push_back({Layer::Metal1Text, frame.width / 2, t.height, "VDD"});
    return g;
}

}  // namespace ixsel
