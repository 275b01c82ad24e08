#pragma once

#include "liberty/kit.h"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace justa {

// One assignment of the side inputs of an arc; bit k of mask is side pin k
struct SideState {
    unsigned mask = 0;
    std::map<std::string, bool> levels;
    bool positive = false;  // the output follows the related pin in this state
    // Edge arcs: the level each other output must hold after the edge and after the clock's return
    std::vector<std::pair<std::string, std::array<bool, 2>>> others;
};

std::vector<std::string> side_pins(const CellInfo &cell, const std::string &related);

std::vector<SideState> sensitising_states(const CellInfo &cell, const std::string &output, const std::string &related);

// The states of one timing group. A non-unate pin is written as the kit writes it, one positive_unate and one
// negative_unate group, each from the states of its own sense, so both groups must be listed.
std::vector<SideState> arc_states(const CellInfo &cell, const ArcInfo &arc);

// The states of an edge arc: every legal side vector in which the clock edge moves the output, with the
// state before the edge read from the function with the clock low, which must not depend on it
std::vector<SideState> edge_states(const CellInfo &cell, const ArcInfo &arc);

// The volts of a side pin's 0 and 1 at this supply: its levels where the cell states them, else the rails
std::array<double, 2> side_volts(const CellInfo &cell, const std::string &pin, double vdd);

// The sense that the states give together, in Liberty's words
std::string sense_of(const std::vector<SideState> &states);

// Liberty when string of a whole input vector, e.g. "A&!B"
std::string when_of(const std::vector<std::string> &pins, unsigned vector);

}  // namespace justa
