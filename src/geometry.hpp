// Rectangles in integer nanometres on kit layers, with labels.
#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace ixsel {

using Coord = std::int64_t;

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord min_side() const { return std::min(width(), height()); }
    bool valid() const { return x1 > x0 && y1 > y0; }
    bool contains(const Rect& other) const {
        return other.x0 >= x0 && other.y0 >= y0 && other.x1 <= x1 && other.y1 <= y1;
    }
    Rect grown(Coord by) const { return {x0 - by, y0 - by, x1 + by, y1 + by}; }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
    bool operator<(const Rect& other) const {
        if (x0 != other.x0) return x0 < other.x0;
        if (y0 != other.y0) return y0 < other.y0;
        if (x1 != other.x1) return x1 < other.x1;
        return y1 < other.y1;
    }
};

// The layers that the generator draws, named as in the kit's layer properties.
enum class Layer { Activ, GatPoly, Cont, Metal1, Metal1Pin, Metal1Text, Via1, Metal2, NWell, pSD, prBoundary };

inline constexpr Layer all_layers[] = {Layer::Activ,  Layer::GatPoly, Layer::Cont,  Layer::Metal1,
                                       Layer::Metal1Pin, Layer::Metal1Text, Layer::Via1, Layer::Metal2,
                                       Layer::NWell,  Layer::pSD,     Layer::prBoundary};

// kit name and purpose, as in sg13g2.lyp
const char* layer_kit_name(Layer layer);

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;  // empty for shapes that belong to no net (wells, implants, outline)
};

struct Label {
    Layer layer;
    Coord x = 0, y = 0;
    std::string text;
};

struct Geometry {
    std::string cell;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;

    void add(Layer layer, const Rect& rect, const std::string& net = "") { shapes.push_back({layer, rect, net}); }
    std::vector<Rect> on(Layer layer) const;
};

// Euclidean distance between two rectangles, 0 when they touch or overlap, in nm (rounded down).
Coord rect_distance(const Rect& a, const Rect& b);
bool rects_overlap(const Rect& a, const Rect& b);   // share area
bool rects_touch(const Rect& a, const Rect& b);     // share area or an edge
// area of the union of rectangles, in nm²
double union_area(const std::vector<Rect>& rects);

}  // namespace ixsel
