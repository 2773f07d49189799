#include "layout.hpp"

#include <algorithm>

namespace ixsel {

namespace {

struct RowGeometry {
    MosType type;
    const std::vector<Finger>* fingers;
    const std::vector<Junction>* junctions;
    Coord bottom, top;
};

int contact_count(Coord finger_width, const RuleTable& rules) {
    // contacts fill one half of the diffusion, so the other half stays free for Metal1
    Coord usable = finger_width / 2 - rules.length("Cnt_c") + rules.length("Cnt_b");
    return std::max<int>(1, static_cast<int>(usable / rules.pitches.contact_pitch));
}

ContactPlace contact_place(Coord x, Coord first_y0, int direction, int count, const RuleTable& rules) {
    ContactPlace place;
    Coord contact = rules.pitches.contact;
    for (int i = 0; i < count; ++i) {
        Coord y0 = first_y0 + direction * i * rules.pitches.contact_pitch;
        place.contacts.push_back({x - contact / 2, y0, x + contact / 2, y0 + contact});
    }
    Coord low = place.contacts.front().y0, high = place.contacts.front().y1;
    for (const auto& c : place.contacts) {
        low = std::min(low, c.y0);
        high = std::max(high, c.y1);
    }
    Coord endcap = rules.length("M1_c1");
    place.metal = {x - contact / 2, low - endcap, x + contact / 2, high + endcap};
    return place;
}

ContactColumn contact_column(MosType type, Coord x, const std::string& net, const Frame& frame,
                             const RuleTable& rules) {
    ContactColumn column{type, x, net, {}};
    const Template& t = frame.tmpl;
    Coord contact = rules.pitches.contact;
    Coord enclosure = rules.length("Cnt_c");
    Coord endcap = rules.length("M1_c1");
    bool nmos = type == MosType::N;
    Coord bottom = nmos ? t.n_bottom : t.p_bottom;
    Coord top = nmos ? t.n_top : t.p_top;
    int count = contact_count(top - bottom, rules);

    // outer: from the rail side of the diffusion inwards
    ContactPlace outer = nmos ? contact_place(x, bottom + enclosure, 1, count, rules)
                              : contact_place(x, top - enclosure - contact, -1, count, rules);
    if (net == "VSS") outer.metal.y0 = 0;
    if (net == "VDD") outer.metal.y1 = frame.height;
    column.places.push_back(outer);
    if (Netlist::is_supply(net)) return column;

    // inner: towards the gap, as far as M1.b to a pad landing on the near pad level allows
    Coord pad_half = contact / 2;
    Coord space = rules.length("M1_b");
    if (nmos) {
        Coord y1 = std::min(top - enclosure, t.pad_n_y - pad_half - space - endcap);
        column.places.push_back(contact_place(x, y1 - contact, -1, count, rules));
    } else {
        Coord y0 = std::max(bottom + enclosure, t.pad_p_y + pad_half + space + endcap);
        column.places.push_back(contact_place(x, y0, 1, count, rules));
    }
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

    for (const Unit& unit : placement_units(netlist)) {
        const auto& placed = unit.type == MosType::N ? pl.n_devices : pl.p_devices;
        UnitSpan span{unit.type, columns, -1};
        for (const auto& member : unit.members)
            for (const auto& item : placed)
                if (item.device == member.device) {
                    span.first = std::min(span.first, item.start);
                    span.last = std::max(span.last, item.start + netlist.devices[item.device].fingers - 1);
                }
        // the greedy placer may part a unit's devices; such a unit gets no straps
        if (span.last - span.first + 1 == unit.fingers) frame.units.push_back(span);
    }
    return frame;
}

std::vector<Shape> gate_poly(const Frame& frame, const RuleTable& rules) {
    const Template& t = frame.tmpl;
    Coord half_gate = rules.pitches.gate_length / 2;
    Coord endcap = rules.length("Gat_c");
    std::vector<Shape> shapes;
    for (const auto& gate : frame.gates) {
        Coord x = gate.x;
        if (gate.n_net == gate.p_net) {
            shapes.push_back({Layer::GatPoly, {x - half_gate, t.n_bottom - endcap, x + half_gate, t.p_top + endcap}, gate.n_net});
        } else {
            shapes.push_back({Layer::GatPoly, {x - half_gate, t.n_bottom - endcap, x + half_gate, t.pad_n_y}, gate.n_net});
            shapes.push_back({Layer::GatPoly, {x - half_gate, t.pad_p_y, x + half_gate, t.p_top + endcap}, gate.p_net});
        }
    }
    return shapes;
}

void draw_devices_and_routes(Geometry& g, const Frame& frame, const std::vector<NetRoute>& routes, const Netlist& netlist,
                             const RuleTable& rules) {
    // diffusions and the supply contacts; the router places the others
    for (const auto& r : frame.n_diffusions) g.add(Layer::Activ, r);
    for (const auto& r : frame.p_diffusions) g.add(Layer::Activ, r);
    for (const auto& column : frame.contacts) {
        if (!Netlist::is_supply(column.net)) continue;
        for (const auto& c : column.places.front().contacts) g.add(Layer::Cont, c, column.net);
        g.add(Layer::Metal1, column.places.front().metal, column.net);
    }

    // gates
    for (const auto& shape : gate_poly(frame, rules)) g.shapes.push_back(shape);

    // routes and pins
    for (const auto& route : routes) {
        for (const auto& shape : route.shapes) g.add(shape.layer, shape.rect, route.net);
        if (netlist.is_port(route.net)) {
            g.add(Layer::Metal1Pin, route.pin, route.net);
            g.labels.push_back({Layer::Metal1Text, (route.pin.x0 + route.pin.x1) / 2, (route.pin.y0 + route.pin.y1) / 2,
                                route.net});
        }
    }
}

Geometry draw_cell(const std::string& cell, const Frame& frame, const std::vector<NetRoute>& routes,
                   const Netlist& netlist, const RuleTable& rules) {
    Geometry g;
    g.cell = cell;
    g.width = frame.width;
    g.height = frame.height;
    draw_template(g, frame.tmpl, rules, frame.width);
    const Template& t = frame.tmpl;
    draw_devices_and_routes(g, frame, routes, netlist, rules);
    Coord rail_half = t.rail_width / 2;
    g.add(Layer::Metal1Pin, {0, -rail_half, frame.width, rail_half}, "VSS");
    g.add(Layer::Metal1Pin, {0, t.height - rail_half, frame.width, t.height + rail_half}, "VDD");
    g.labels.push_back({Layer::Metal1Text, frame.width / 2, 0, "VSS"});
    g.labels.push_back({Layer::Metal1Text, frame.width / 2, t.height, "VDD"});
    return g;
}

}  // namespace ixsel
