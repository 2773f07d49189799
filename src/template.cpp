#include "template.hpp"

namespace ixsel {

namespace {

void require(bool condition, const std::string& what) {
    if (!condition) throw InputError("the single-height template breaks " + what);
}

Coord snap_up(Coord value, Coord grid) { return (value + grid - 1) / grid * grid; }

}  // namespace

Template single_height_template(const RuleTable& rules, const UnitSizes& sizes) {
    Template t;
    // The values below are those of the kit's sg13g2_inv_1 (LEF and layout), so that our cells abut the kit's.
    t.height = rules.site_height;
    t.rail_width = 440;
    t.tie_height = 300;
    t.tie_contact_pitch = rules.site_width;
    t.tie_contact_offset = rules.site_width / 2;
    t.nwell_bottom = 1750;
    t.nwell_overhang = 240;
    t.nwell_top = t.height + 390;
    t.psd_bottom = 1760;
    t.psd_top = 3600;
    t.psd_tie_half = 180;
    t.psd_overhang = 70;

    Coord tie_half = t.tie_height / 2;
    Coord endcap = rules.length("Gat_c");
    Coord poly_to_activ = rules.length("Gat_d");

    // nmos as low as the gate end cap above the VSS tie and pSD.j from the tie's pSD allow
    t.n_bottom = std::max(tie_half + poly_to_activ + endcap, t.psd_tie_half + rules.length("pSD_j"));
    t.n_top = t.n_bottom + sizes.nmos_width;

    // pmos as high as pSD.i allows below the top of pSD, and the end cap below the VDD tie
    t.p_top = std::min(t.psd_top - rules.length("pSD_i"), t.height - tie_half - poly_to_activ - endcap);
    t.p_bottom = t.p_top - sizes.pmos_width;

    // poly pads: contact Cnt.e away from the row it serves
    Coord contact = rules.length("Cnt_a");
    t.pad_n_y = t.n_top + rules.length("Cnt_e") + contact / 2;
    t.pad_p_y = t.p_bottom - rules.length("Cnt_e") - contact / 2;
    t.gap_mid_y = (t.pad_n_y + t.pad_p_y) / 2 / 5 * 5;
    t.edge_margin = snap_up(rules.length("Act_b") / 2, 5);

    Coord pad_half = rules.pitches.pad / 2;
    require((t.pad_p_y - pad_half) - (t.pad_n_y + pad_half) >= rules.length("Gat_b"), "Gat.b between the two pads");
    require(t.p_bottom - t.nwell_bottom >= rules.length("NW_c"), "NW.c");
    require(t.nwell_bottom - t.n_top >= rules.length("NW_d"), "NW.d");
    require(t.psd_bottom - t.n_top >= rules.length("pSD_j"), "pSD.j");
    require(t.p_bottom - t.psd_bottom >= rules.length("pSD_i"), "pSD.i");
    require(t.n_bottom - tie_half >= rules.length("Act_b"), "Act.b at the VSS tie");
    require(t.height - tie_half - t.p_top >= rules.length("Act_b"), "Act.b at the VDD tie");
    return t;
}

void draw_template(Geometry& g, const Template& t, const RuleTable& rules, Coord width) {
    Coord rail_half = t.rail_width / 2;
    Coord tie_half = t.tie_height / 2;
    Coord contact = rules.length("Cnt_a");

    // rails and ties
    g.add(Layer::Metal1, {0, -rail_half, width, rail_half}, "VSS");
    g.add(Layer::Metal1, {0, t.height - rail_half, width, t.height + rail_half}, "VDD");
    g.add(Layer::Activ, {0, -tie_half, width, tie_half}, "VSS");
    g.add(Layer::Activ, {0, t.height - tie_half, width, t.height + tie_half}, "VDD");
    for (Coord x = t.tie_contact_offset; x + contact / 2 <= width; x += t.tie_contact_pitch) {
        g.add(Layer::Cont, {x - contact / 2, -contact / 2, x + contact / 2, contact / 2}, "VSS");
        g.add(Layer::Cont, {x - contact / 2, t.height - contact / 2, x + contact / 2, t.height + contact / 2}, "VDD");
    }

    // wells and implants
    g.add(Layer::NWell, {-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top});
    g.add(Layer::pSD, {-t.psd_overhang, t.psd_bottom, width + t.psd_overhang, t.psd_top});
    g.add(Layer::pSD, {-t.psd_overhang, -t.psd_tie_half, width + t.psd_overhang, t.psd_tie_half});

    // outline
    g.add(Layer::prBoundary, {0, 0, width, t.height});
}

void draw_double_template(Geometry& g, const Template& t, const RuleTable& rules, Coord width) {
    Coord rail_half = t.rail_width / 2;
    Coord tie_half = t.tie_height / 2;
    Coord contact = rules.length("Cnt_a");
    Coord top = 2 * t.height;
    const std::pair<Coord, const char*> rails[] = {{0, "VSS"}, {t.height, "VDD"}, {top, "VSS"}};

    // rails and ties
    for (auto [y, net] : rails) {
        g.add(Layer::Metal1, {0, y - rail_half, width, y + rail_half}, net);
        g.add(Layer::Activ, {0, y - tie_half, width, y + tie_half}, net);
        for (Coord x = t.tie_contact_offset; x + contact / 2 <= width; x += t.tie_contact_pitch)
            g.add(Layer::Cont, {x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2}, net);
    }

    // wells and implants, the upper half mirrored about the VDD rail
    g.add(Layer::NWell, {-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, top - t.nwell_bottom});
    g.add(Layer::pSD, {-t.psd_overhang, t.psd_bottom, width + t.psd_overhang, t.psd_top});
    g.add(Layer::pSD, {-t.psd_overhang, top - t.psd_top, width + t.psd_overhang, top - t.psd_bottom});
    g.add(Layer::pSD, {-t.psd_overhang, -t.psd_tie_half, width + t.psd_overhang, t.psd_tie_half});
    g.add(Layer::pSD, {-t.psd_overhang, top - t.psd_tie_half, width + t.psd_overhang, top + t.psd_tie_half});

    // outline
    g.add(Layer::prBoundary, {0, 0, width, top});

    // rail pins, each VSS rail labelled
    for (auto [y, net] : rails) {
        g.add(Layer::Metal1Pin, {0, y - rail_half, width, y + rail_half}, net);
        g.labels.push_back({Layer::Metal1Text, width / 2, y, net});
    }
}

}  // namespace ixsel
