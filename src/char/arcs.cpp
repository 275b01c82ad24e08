#include "char/arcs.h"

#include "liberty/function.h"

#include <stdexcept>

namespace justa {

std::vector<std::string> side_pins(const CellInfo &cell, const std::string &related) {
    std::vector<std::string> pins;
    bool found = false;
    for (auto &pin : cell.inputs()) {
        if (pin == related)
            found = true;
        else
            pins.push_back(pin);
    }
    if (!found)
        throw std::invalid_argument(cell.name + " has no input " + related);
    return pins;
}

std::vector<SideState> sensitising_states(const CellInfo &cell, const std::string &output, const std::string &related) {
    BoolFunction function(cell.pin(output).function);
    auto sides = side_pins(cell, related);
    if (sides.size() > 16)
        throw std::invalid_argument(cell.name + " has too many side inputs to walk");

    std::vector<SideState> states;
    for (unsigned mask = 0; mask < (1u << sides.size()); ++mask) {
        SideState state;
        state.mask = mask;
        for (size_t k = 0; k < sides.size(); ++k)
            state.levels[sides[k]] = (mask >> k) & 1u;
        auto low = state.levels, high = state.levels;
        low[related] = false;
        high[related] = true;
        bool at_low = function(low), at_high = function(high);
        if (at_low == at_high)
            continue;
        state.positive = at_high;
        states.push_back(state);
    }
    if (states.empty())
        throw std::invalid_argument(related + " never moves " + output + " of " + cell.name);
    return states;
}

std::vector<SideState> arc_states(const CellInfo &cell, const ArcInfo &arc) {
    auto all = sensitising_states(cell, arc.output, arc.related);
    std::string whole = sense_of(all);
    std::string where = cell.name + " " + arc.related + " to " + arc.output;
    if (arc.sense == whole)
        return all;
    if (whole != "non_unate" || (arc.sense != "positive_unate" && arc.sense != "negative_unate"))
        throw std::invalid_argument(where + ": the function gives " + whole + ", the library says " + arc.sense);

    bool positive = arc.sense == "positive_unate";
    bool other = false;
    for (auto &info : cell.arcs)
        other = other || (info.output == arc.output && info.related == arc.related &&
                          info.sense == (positive ? "negative_unate" : "positive_unate"));
    if (!other)
        throw std::invalid_argument(where + ": the function is non_unate, and only its " + arc.sense + " group is listed");

    std::vector<SideState> states;
    for (auto &state : all)
        if (state.positive == positive)
            states.push_back(state);
    return states;
}

std::string sense_of(const std::vector<SideState> &states) {
    bool positive = false, negative = false;
    for (auto &state : states)
        (state.positive ? positive : negative) = true;
    if (positive && negative)
        return "non_unate";
    return positive ? "positive_unate" : "negative_unate";
}

std::string when_of(const std::vector<std::string> &pins, unsigned vector) {
    std::string text;
    for (size_t k = 0; k < pins.size(); ++k)
        text += (k ? "&" : "") + std::string((vector >> k) & 1u ? "" : "!") + pins[k];
    return text;
}

}  // namespace justa
