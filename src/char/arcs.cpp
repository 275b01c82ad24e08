#include "char/arcs.h"

#include "common/config.h"
#include "liberty/function.h"

#include <optional>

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

std::vector<SideState> edge_states(const CellInfo &cell, const ArcInfo &arc) {
    std::string where = cell.name + " " + arc.related + " to " + arc.output;
    if (!cell.ff || cell.ff->clocked_on != arc.related)
        throw std::invalid_argument(where + ": " + arc.related + " clocks no ff");
    const FlipFlop &ff = *cell.ff;
    BoolFunction function(cell.pin(arc.output).function), next(ff.next_state);
    std::optional<BoolFunction> legal;
    if (!cell.legal.empty())
        legal.emplace(cell.legal);
    auto sides = side_pins(cell, arc.related);
    if (sides.size() > 16)
        throw std::invalid_argument(cell.name + " has too many side inputs to walk");

    std::vector<SideState> states;
    for (unsigned mask = 0; mask < (1u << sides.size()); ++mask) {
        SideState state;
        state.mask = mask;
        std::map<std::string, bool> levels;
        for (size_t k = 0; k < sides.size(); ++k)
            levels[sides[k]] = state.levels[sides[k]] = (mask >> k) & 1u;
        levels[arc.related] = false;
        if (legal && !(*legal)(levels))
            continue;

        // Before the edge, with either stored value; after it, with the sampled one
        levels[ff.iq] = false;
        levels[ff.iqn] = true;
        bool before = function(levels);
        levels[ff.iq] = true;
        levels[ff.iqn] = false;
        if (function(levels) != before)
            throw std::invalid_argument(where + ": the output before the edge depends on the stored state");
        bool sampled = next(levels);
        levels[ff.iq] = sampled;
        levels[ff.iqn] = !sampled;
        levels[arc.related] = true;
        bool after = function(levels);
        if (after == before)
            continue;
        state.positive = after;
        for (auto &other : cell.outputs()) {
            if (other == arc.output)
                continue;
            BoolFunction output(cell.pin(other).function);
            bool sensed = output(levels);
            levels[arc.related] = false;
            state.others.push_back({other, {sensed, output(levels)}});
            levels[arc.related] = true;
        }
        states.push_back(state);
    }
    if (states.empty())
        throw std::invalid_argument(where + ": no legal side state moves the output on the edge");
    return states;
}

std::array<double, 2> side_volts(const CellInfo &cell, const std::string &pin, double vdd) {
    auto found = cell.levels.find(pin);
    if (found == cell.levels.end())
        return {0.0, vdd};
    return {level_volts(found->second[0], vdd), level_volts(found->second[1], vdd)};
}

std::vector<SideState> arc_states(const CellInfo &cell, const ArcInfo &arc) {
    if (arc.type == "rising_edge")
        return edge_states(cell, arc);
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
