#include "logic.hpp"

#include <algorithm>

#include "netlist.hpp"
#include "rules.hpp"
#include "spec.hpp"

namespace ixsel {

namespace {

Level level(bool value) { return value ? Level::High : Level::Low; }

Level mux2i(const InputState& in) { return level(!(in.at("S") ? in.at("D1") : in.at("D0"))); }
Level tinv(const InputState& in) { return in.at("EN") ? level(!in.at("A")) : Level::Z; }
Level tbuf(const InputState& in) { return in.at("EN") ? level(in.at("A")) : Level::Z; }
Level mux4(const InputState& in) {
    return level(in.at("S1") ? (in.at("S0") ? in.at("D3") : in.at("D2")) : (in.at("S0") ? in.at("D1") : in.at("D0")));
}

bool driven(Level value) { return value != Level::Z; }

// The side states of a group as one product term where the term allows exactly the group among the
// given states, or else as a sum of the group's states.
std::string group_condition(const std::vector<InputState>& group, const std::vector<InputState>& every_state,
                            const std::vector<std::string>& order) {
    if (group.size() == every_state.size()) return "";
    InputState common = group.front();
    for (const auto& state : group)
        for (auto it = common.begin(); it != common.end();)
            it = (state.at(it->first) == it->second) ? std::next(it) : common.erase(it);

    size_t allowed = 0;
    for (const auto& state : every_state) {
        bool inside = std::all_of(common.begin(), common.end(),
                                  [&](const auto& entry) { return state.at(entry.first) == entry.second; });
        if (inside) ++allowed;
    }
    if (!common.empty() && allowed == group.size()) return condition(common, order);

    std::string sum;
    for (const auto& state : group) sum += (sum.empty() ? "" : "|") + std::string("(") + condition(state, order) + ")";
    return sum;
}

}  // namespace

CellLogic family_logic(const std::string& family, const std::vector<std::string>& inputs) {
    CellLogic logic;
    logic.family = family;
    logic.inputs = inputs;
    if (family == "MUX2I") {
        logic.function = "!((S&D1)|(!S&D0))";
        logic.evaluate = mux2i;
    } else if (family == "TINV") {
        logic.function = "!A";
        logic.three_state = "!EN";
        logic.evaluate = tinv;
    } else if (family == "MUX4") {
        logic.function = "(!S1&!S0&D0)|(!S1&S0&D1)|(S1&!S0&D2)|(S1&S0&D3)";
        logic.evaluate = mux4;
    } else if (family == "TBUF") {
        logic.function = "A";
        logic.three_state = "!EN";
        logic.evaluate = tbuf;
    } else {
        throw InputError("no logic model for the family " + family);
    }
    std::vector<std::string> sorted = inputs, expected;
    std::sort(sorted.begin(), sorted.end());
    for (const auto& known : families())
        if (family == known.name)
            for (const auto& port : known.ports)
                if (!Netlist::is_supply(port) && port != logic.output) expected.push_back(port);
    if (sorted != expected) throw InputError("the " + family + " family has inputs other than the spec's");
    return logic;
}

std::string Arc::timing_type() const {
    switch (kind) {
        case ArcKind::Combinational: return "combinational";
        case ArcKind::Enable: return "three_state_enable";
        case ArcKind::Disable: return "three_state_disable";
    }
    return "";
}

std::string Arc::sense() const { return positive ? "positive_unate" : "negative_unate"; }

std::vector<InputState> all_states(const std::vector<std::string>& inputs) {
    std::vector<InputState> states;
    size_t count = size_t{1} << inputs.size();
    for (size_t code = 0; code < count; ++code) {
        InputState state;
        for (size_t i = 0; i < inputs.size(); ++i) state[inputs[i]] = (code >> (inputs.size() - 1 - i)) & 1;
        states.push_back(state);
    }
    return states;
}

std::string condition(const InputState& state, const std::vector<std::string>& order) {
    std::string text;
    for (const auto& name : order) {
        auto it = state.find(name);
        if (it == state.end()) continue;
        text += (text.empty() ? "" : "&") + std::string(it->second ? "" : "!") + name;
    }
    return text;
}

std::vector<Arc> derive_arcs(const CellLogic& logic) {
    std::vector<Arc> arcs;
    for (const auto& pin : logic.inputs) {
        std::vector<std::string> others;
        for (const auto& name : logic.inputs)
            if (name != pin) others.push_back(name);
        auto side_states = all_states(others);

        std::vector<InputState> positive, negative, driven_states;
        Arc enable{pin, ArcKind::Enable, "", true, {}, {}};
        Arc disable{pin, ArcKind::Disable, "", false, {}, {}};
        bool three_state = false;
        for (const auto& side : side_states) {
            InputState low = side, high = side;
            low[pin] = false;
            high[pin] = true;
            Level y_low = logic.evaluate(low), y_high = logic.evaluate(high);
            if (driven(y_low) && driven(y_high)) {
                driven_states.push_back(side);
                if (y_low == y_high) continue;
                (y_high == Level::High ? positive : negative).push_back(side);
            } else if (driven(y_low) != driven(y_high)) {
                three_state = true;
                bool enables_on_rise = driven(y_high);
                Level level_driven = enables_on_rise ? y_high : y_low;
                enable.positive = enables_on_rise;
                disable.positive = !enables_on_rise;
                Stimulus on{side, enables_on_rise}, off{side, !enables_on_rise};
                (level_driven == Level::High ? enable.rise : enable.fall).push_back(on);
                (level_driven == Level::Low ? disable.rise : disable.fall).push_back(off);
            }
        }

        for (bool sense : {true, false}) {
            const auto& group = sense ? positive : negative;
            if (group.empty()) continue;
            // states in which Y floats need no condition, because three_state covers them
            Arc arc{pin, ArcKind::Combinational, group_condition(group, driven_states, others), sense, {}, {}};
            for (const auto& side : group) {
                arc.rise.push_back({side, sense});
                arc.fall.push_back({side, !sense});
            }
            arcs.push_back(arc);
        }
        if (three_state) {
            arcs.push_back(enable);
            arcs.push_back(disable);
        }
    }
    return arcs;
}

}  // namespace ixsel
