// The single-height cell template: rails, ties, wells, implants, outline and device rows.
#pragma once

#include "geometry.hpp"
#include "netlist.hpp"
#include "rules.hpp"

namespace ixsel {

struct Template {
    // read from the kit's sg13g2_stdcell LEF and from the layout of sg13g2_inv_1
    Coord height = 0;
    Coord rail_width = 0;          // Metal1, centred on y = 0 (VSS) and y = height (VDD)
    Coord tie_height = 0;          // Activ under each rail
    Coord tie_contact_pitch = 0;   // Cont along the ties
    Coord tie_contact_offset = 0;  // first tie contact centre from x = 0
    Coord nwell_bottom = 0;
    Coord nwell_top = 0;
    Coord nwell_overhang = 0;      // beyond the outline on both sides
    Coord psd_bottom = 0, psd_top = 0;  // pSD over the p devices
    Coord psd_tie_half = 0;        // pSD over the VSS tie, from -half to +half
    Coord psd_overhang = 0;

    // derived from the rule values
    Coord n_bottom = 0, n_top = 0;  // Activ of an nmos finger
    Coord p_bottom = 0, p_top = 0;  // Activ of a pmos finger
    Coord pad_n_y = 0, pad_p_y = 0; // poly pad contact centres near the N and the P row
    Coord gap_mid_y = 0;            // a third level for poly and Metal1, halfway between the pad levels
    Coord edge_margin = 0;          // Activ to the outline: half of Act.b
};

Template single_height_template(const RuleTable& rules, const UnitSizes& sizes);

// rails, ties, NWell, pSD and prBoundary of a cell of the given width
void draw_template(Geometry& geometry, const Template& tmpl, const RuleTable& rules, Coord width);

inline constexpr const char* double_site_name = "ixsel_DoubleSite";

// The double-height template from the single-height one: VSS rails at 0 and twice the height, a shared VDD
// rail in the middle, ties under all three, the upper half mirrored, one NWell across the middle, and the
// rails' pins and labels.
void draw_double_template(Geometry& geometry, const Template& tmpl, const RuleTable& rules, Coord width);

}  // namespace ixsel
