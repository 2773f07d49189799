#include "double_height.hpp"

#include <algorithm>
#include <functional>
#include <set>

#include "placement.hpp"

namespace ixsel {

namespace {

bool uses(const Device& device, const std::string& net) {
    return device.gate == net || device.drain == net || device.source == net;
}

Netlist half_of(const Netlist& netlist, const std::vector<int>& devices) {
    Netlist half;
    half.cell = netlist.cell;
    for (int d : devices) half.devices.push_back(netlist.devices[d]);
    auto used = [&](const std::string& net) {
        return std::any_of(half.devices.begin(), half.devices.end(), [&](const Device& device) { return uses(device, net); });
    };
    for (const auto& port : netlist.ports)
        if (Netlist::is_supply(port) || used(port)) half.ports.push_back(port);
    for (const auto& port : netlist.inputs)
        if (used(port)) half.inputs.push_back(port);
    for (const auto& port : netlist.outputs)
        if (used(port)) half.outputs.push_back(port);
    return half;
}

}  // namespace

Halves split_halves(const Netlist& netlist) {
    // units that drive an output, then every unit that shares a port with the lower half, go to the lower half
    std::vector<Unit> units = placement_units(netlist);
    std::vector<std::set<std::string>> nets(units.size());
    std::vector<bool> below(units.size(), false);
    for (size_t u = 0; u < units.size(); ++u)
        for (const auto& member : units[u].members) {
            const Device& device = netlist.devices[member.device];
            nets[u].insert({device.gate, device.drain, device.source});
            for (const auto& output : netlist.outputs)
                below[u] = below[u] || device.drain == output || device.source == output;
        }
    for (bool moved = true; moved;) {
        moved = false;
        std::set<std::string> lower_ports;
        for (size_t u = 0; u < units.size(); ++u)
            for (const auto& net : nets[u])
                if (below[u] && netlist.is_port(net) && !Netlist::is_supply(net)) lower_ports.insert(net);
        for (size_t u = 0; u < units.size(); ++u)
            for (const auto& net : nets[u])
                if (!below[u] && lower_ports.count(net)) below[u] = moved = true;
    }
    std::vector<int> lower, upper;
    for (size_t u = 0; u < units.size(); ++u)
        for (const auto& member : units[u].members) (below[u] ? lower : upper).push_back(member.device);
    std::sort(lower.begin(), lower.end());
    std::sort(upper.begin(), upper.end());
    if (lower.empty() || upper.empty())
        throw InputError(netlist.cell + ": a double-height cell needs devices that drive an output or share a port with them, and "
                                        "devices that do not");

    Halves halves{half_of(netlist, lower), half_of(netlist, upper), {}};
    std::set<std::string> lower_nets;
    for (const auto& device : halves.lower.devices)
        for (const auto* net : {&device.gate, &device.drain, &device.source})
            if (!Netlist::is_supply(*net)) lower_nets.insert(*net);
    for (const auto& net : lower_nets) {
        bool both = std::any_of(halves.upper.devices.begin(), halves.upper.devices.end(),
                                [&](const Device& device) { return uses(device, net); });
        if (!both) continue;
        halves.crossing.push_back(net);
        halves.lower.ports.push_back(net);
        halves.upper.ports.push_back(net);
    }
    return halves;
}

std::vector<Shape> cross_rail(const std::map<std::string, Rect>& lower_pins, const std::map<std::string, Rect>& upper_pins,
                              Coord width, Coord middle, const RoutingRules& r) {
    struct Choice {
        std::string net;
        std::vector<NetRect> shapes;
    };
    Coord via_half = r.via_size / 2;
    Coord wire_half = r.metal2.width / 2;
    Coord pitch = (r.metal2.width + r.metal2.space + 9) / 10 * 10;
    Coord edge = r.metal2.space / 2;

    auto via = [&](Coord x, Coord y, std::vector<NetRect>& shapes) {
        shapes.push_back({Layer::Via1, {x - via_half, y - via_half, x + via_half, y + via_half}});
        shapes.push_back({Layer::Metal2, {x - via_half - r.via_enclosure_m2, y - via_half - r.via_endcap_m2,
                                          x + via_half + r.via_enclosure_m2, y + via_half + r.via_endcap_m2}});
    };
    auto centre = [](const Rect& pin) { return std::make_pair((pin.x0 + pin.x1) / 2 / 5 * 5, (pin.y0 + pin.y1) / 2 / 5 * 5); };

    // the candidates of each net: a level for the part across, from the middle rail outwards
    std::vector<std::vector<Choice>> options;
    for (const auto& [net, low] : lower_pins) {
        auto high = upper_pins.find(net);
        if (high == upper_pins.end()) throw InputError("no pin of " + net + " in the upper half");
        auto [x0, y0] = centre(low);
        auto [x1, y1] = centre(high->second);
        std::vector<Choice> choices;
        // levels from the middle rail outwards, and the pins' own heights
        std::vector<Coord> levels{middle};
        for (Coord step = pitch; middle - step >= y0 || middle + step <= y1; step += pitch)
            for (Coord level : {middle - step, middle + step})
                if (level >= y0 && level <= y1) levels.push_back(level);
        levels.push_back(y0);
        levels.push_back(y1);
        for (Coord level : levels) {
            Choice choice{net, {}};
            via(x0, y0, choice.shapes);
            via(x1, y1, choice.shapes);
            choice.shapes.push_back({Layer::Metal2, {x0 - wire_half, y0, x0 + wire_half, level + wire_half}});
            choice.shapes.push_back({Layer::Metal2, {std::min(x0, x1) - wire_half, level - wire_half, std::max(x0, x1) + wire_half, level + wire_half}});
            choice.shapes.push_back({Layer::Metal2, {x1 - wire_half, level - wire_half, x1 + wire_half, y1}});
            bool inside = true;
            for (const auto& shape : choice.shapes) inside = inside && shape.rect.x0 >= edge && shape.rect.x1 <= width - edge;
            // notches within the net are filled as the router fills them
            for (int attempt = 0; attempt < 4; ++attempt) {
                NetIssue issue = first_net_issue(r, choice.shapes);
                if (issue.what.empty() || !issue.has_fill) break;
                choice.shapes.push_back(issue.fill);
            }
            if (inside && first_net_issue(r, choice.shapes).what.empty()) choices.push_back(choice);
        }
        if (choices.empty()) throw SolverError(net + ": no Metal2 path across the middle rail fits within the cell");
        options.push_back(choices);
    }

    // one choice a net, no two in conflict
    std::vector<int> pick(options.size(), 0);
    std::function<bool(size_t)> search = [&](size_t n) {
        if (n == options.size()) return true;
        for (size_t i = 0; i < options[n].size(); ++i) {
            bool clear = true;
            for (size_t m = 0; m < n && clear; ++m) clear = !nets_conflict(r, options[n][i].shapes, options[m][pick[m]].shapes);
            if (!clear) continue;
            pick[n] = static_cast<int>(i);
            if (search(n + 1)) return true;
        }
        return false;
    };
    if (!search(0)) throw SolverError("no choice of Metal2 levels keeps the nets that cross the middle rail apart");
    std::vector<Shape> shapes;
    for (size_t n = 0; n < options.size(); ++n)
        for (const auto& shape : options[n][pick[n]].shapes) shapes.push_back({shape.layer, shape.rect, options[n][pick[n]].net});
    return shapes;
}

}  // namespace ixsel
