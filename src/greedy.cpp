#include "placement.hpp"

namespace ixsel {

namespace {

const std::string& end_net(const Device& device, bool flipped, bool right_end) {
    // the unflipped device has its source on the left, and on the right when its finger count is even
    bool source = right_end ? (flipped || device.fingers % 2 == 0) : (!flipped || device.fingers % 2 == 0);
    return source ? device.source : device.drain;
}

std::vector<PlacedDevice> chain(const Netlist& netlist, const std::vector<int>& devices) {
    std::vector<PlacedDevice> placed;
    std::vector<bool> used(devices.size(), false);
    int column = 0;
    std::string right_net;
    for (size_t count = 0; count < devices.size(); ++count) {
        int pick = -1;
        bool flipped = false;
        for (size_t i = 0; i < devices.size() && pick < 0 && !placed.empty(); ++i) {
            if (used[i]) continue;
            const Device& device = netlist.devices[devices[i]];
            for (bool flip : {false, true})
                if (end_net(device, flip, false) == right_net) {
                    pick = static_cast<int>(i);
                    flipped = flip;
                    break;
                }
        }
        if (pick < 0)
            for (size_t i = 0; i < devices.size(); ++i)
                if (!used[i]) {
                    pick = static_cast<int>(i);
                    break;
                }
        used[pick] = true;
        const Device& device = netlist.devices[devices[pick]];
        placed.push_back({devices[pick], column, flipped});
        column += device.fingers;
        right_net = end_net(device, flipped, true);
    }
    return placed;
}

}  // namespace

Placement place_greedy(const Netlist& netlist, const RuleTable& rules, const Template& tmpl) {
    RowDevices rows = split_rows(netlist);
    Placement placement;
    placement.n_devices = chain(netlist, rows.n);
    placement.p_devices = chain(netlist, rows.p);
    complete_placement(placement, netlist, rules, tmpl);
    return placement;
}

}  // namespace ixsel
