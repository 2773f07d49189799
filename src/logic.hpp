// Logic of the cell families and the timing arcs that follow from it.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ixsel {

enum class Level { Low, High, Z };

using InputState = std::map<std::string, bool>;

struct CellLogic {
    std::string family;
    std::vector<std::string> inputs;  // spec order
    std::string output = "Y";
    std::string function;             // Liberty function of Y
    std::string three_state;          // Liberty three_state of Y, empty when Y is always driven
    Level (*evaluate)(const InputState&) = nullptr;
};

CellLogic family_logic(const std::string& family, const std::vector<std::string>& inputs);

enum class ArcKind { Combinational, Enable, Disable };

// One input edge in one state of the other inputs.
struct Stimulus {
    InputState side;
    bool input_rises = true;
};

// A Liberty timing group of Y: its stimuli are listed by the edge of Y that they make, and for a
// disable arc by the level that Y leaves (rise: Y leaves 0, fall: Y leaves 1).
struct Arc {
    std::string pin;
    ArcKind kind = ArcKind::Combinational;
    std::string when;   // empty when every side state is allowed
    bool positive = true;
    std::vector<Stimulus> rise, fall;

    std::string timing_type() const;
    std::string sense() const;
};

std::vector<Arc> derive_arcs(const CellLogic& logic);

// Every state of the inputs, in spec order, the first input as the most significant bit.
std::vector<InputState> all_states(const std::vector<std::string>& inputs);

// Liberty condition of one state, such as "!D0&D1"
std::string condition(const InputState& state, const std::vector<std::string>& order);

}  // namespace ixsel
