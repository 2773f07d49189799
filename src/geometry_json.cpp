#include "geometry_json.hpp"

#include <nlohmann/json.hpp>

namespace ixsel {

std::string geometry_to_json(const Geometry& geometry, const RuleTable& rules) {
    nlohmann::ordered_json shapes = nlohmann::ordered_json::array();
    for (const auto& shape : geometry.shapes) {
        LayerNumber number = rules.number(shape.layer);
        const Rect& r = shape.rect;
        shapes.push_back({{"layer", number.layer},
                          {"datatype", number.datatype},
                          {"rect", {r.x0, r.y0, r.x1, r.y1}},
                          {"net", shape.net}});
    }

    nlohmann::ordered_json labels = nlohmann::ordered_json::array();
    for (const auto& label : geometry.labels) {
        LayerNumber number = rules.number(label.layer);
        labels.push_back({{"layer", number.layer},
                          {"datatype", number.datatype},
                          {"x", label.x},
                          {"y", label.y},
                          {"text", label.text}});
    }

    nlohmann::ordered_json document;
    document["generator"] = "written by ixsel from the cell geometry";
    document["cell"] = geometry.cell;
    document["width"] = geometry.width;
    document["height"] = geometry.height;
    document["shapes"] = std::move(shapes);
    document["labels"] = std::move(labels);
    return document.dump(1) + "\n";
}

}  // namespace ixsel
