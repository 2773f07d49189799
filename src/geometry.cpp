#include "geometry.hpp"

#include <cmath>
#include <set>

namespace ixsel {

const char* layer_kit_name(Layer layer) {
    switch (layer) {
    case Layer::Activ: return "Activ.drawing";
    case Layer::GatPoly: return "GatPoly.drawing";
    case Layer::Cont: return "Cont.drawing";
    case Layer::Metal1: return "Metal1.drawing";
    case Layer::Metal1Pin: return "Metal1.pin";
    case Layer::Metal1Text: return "Metal1.text";
    case Layer::Via1: return "Via1.drawing";
    case Layer::Metal2: return "Metal2.drawing";
    case Layer::NWell: return "NWell.drawing";
    case Layer::pSD: return "pSD.drawing";
    case Layer::prBoundary: return "prBoundary.boundary";
    }
    return "";
}

std::vector<Rect> Geometry::on(Layer layer) const {
    std::vector<Rect> result;
    for (const auto& shape : shapes)
        if (shape.layer == layer) result.push_back(shape.rect);
    return result;
}

Coord rect_distance(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    if (dx == 0) return dy;
    if (dy == 0) return dx;
    return static_cast<Coord>(std::floor(std::sqrt(static_cast<double>(dx * dx + dy * dy))));
}

bool rects_overlap(const Rect& a, const Rect& b) {
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

bool rects_touch(const Rect& a, const Rect& b) {
    return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

double union_area(const std::vector<Rect>& rects) {
    std::set<Coord> xs_set;
    for (const auto& r : rects) {
        xs_set.insert(r.x0);
        xs_set.insert(r.x1);
    }
    std::vector<Coord> xs(xs_set.begin(), xs_set.end());
    double area = 0;
    for (size_t i = 0; i + 1 < xs.size(); ++i) {
        Coord left = xs[i], right = xs[i + 1];
        std::vector<std::pair<Coord, Coord>> spans;
        for (const auto& r : rects)
            if (r.x0 <= left && r.x1 >= right) spans.push_back({r.y0, r.y1});
        std::sort(spans.begin(), spans.end());
        Coord covered = 0, start = 0, end = 0;
        bool open = false;
        for (const auto& span : spans) {
            if (!open || span.first > end) {
                if (open) covered += end - start;
                start = span.first;
                end = span.second;
                open = true;
            } else {
                end = std::max(end, span.second);
            }
        }
        if (open) covered += end - start;
        area += static_cast<double>(covered) * static_cast<double>(right - left);
    }
    return area;
}

}  // namespace ixsel
