// Our own spacing, width, enclosure and area rules on rectangle sets, used by the router to keep
// every candidate DRC-clean by construction. These are design rules of the generator, not a sign-off.
#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "rules.hpp"

namespace ixsel {

// A rectangle on a routing layer with its net.
struct NetRect {
    Layer layer;
    Rect rect;
    bool operator==(const NetRect& other) const { return layer == other.layer && rect == other.rect; }
};

struct LayerRules {
    Coord width = 0;          // minimum width
    Coord space = 0;          // minimum space or notch
    Coord wide_space = 0;     // space where one shape is wide and the run is long
    Coord wide_width = 0;     // "wide" is more than this
    Coord wide_run = 0;       // "long" is more than this
    double min_area = 0;      // nm²
};

struct RoutingRules {
    LayerRules poly, metal1, metal2;
    Coord via_size = 0, via_space = 0;
    Coord via_enclosure_m1 = 0, via_endcap_m1 = 0;
    Coord via_enclosure_m2 = 0, via_endcap_m2 = 0;
    Coord contact_size = 0, contact_space = 0;
    Coord contact_endcap_m1 = 0;     // M1.c1
    Coord contact_poly_enclosure = 0;  // Cnt.d
    Coord poly_activ_space = 0;      // Gat.d
    Coord contact_activ_space = 0;   // Cnt.e, for a contact on poly
    Coord reach = 0;                 // the largest of the spaces above: shapes this far apart never conflict

    const LayerRules& of(Layer layer) const {
        return layer == Layer::Metal2 ? metal2 : layer == Layer::GatPoly ? poly : metal1;
    }
};

RoutingRules routing_rules(const RuleTable& rules);

// The space that two shapes on LAYER need between them.
Coord required_space(const RoutingRules& rules, Layer layer, const Rect& a, const Rect& b);

// Whether two shapes of different nets are too close (or touch): on one layer, or GatPoly and a contact that
// is not inside the diffusion against Activ.
bool shapes_conflict(const RoutingRules& rules, const NetRect& a, const NetRect& b);

// Whether shapes of two different nets are too close (or touch).
bool nets_conflict(const RoutingRules& rules, const std::vector<NetRect>& a, const std::vector<NetRect>& b);

// The first problem inside one net's shapes: a notch or gap under the space, a corner-only touch, a piece
// under the minimum area. A notch between facing edges and a corner touch come with the rectangle that fills
// them; the router adds it and looks again.
struct NetIssue {
    std::string what;  // empty when there is no problem
    bool area = false;
    bool has_fill = false;
    NetRect fill{Layer::Metal1, {}};
};
NetIssue first_net_issue(const RoutingRules& rules, const std::vector<NetRect>& shapes);
std::string net_problem(const RoutingRules& rules, const std::vector<NetRect>& shapes);

}  // namespace ixsel
