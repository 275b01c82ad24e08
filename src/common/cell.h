#pragma once

#include "common/grid.h"

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace justa {

struct PgPin {
    std::string name, pg_type, voltage_name, related_bias_pin, physical_connection;
};

struct PinInfo {
    std::string name;
    std::string direction;
    std::string function;
    std::string related_power_pin, related_ground_pin;
    std::string power_down_function;
    bool clock = false;
};

struct ArcInfo {
    std::string output, related;
    std::string sense;  // positive_unate, negative_unate, non_unate; empty on an edge arc
    std::string type;   // combinational, rising_edge, or combinational_rise for the output's return as its clock falls
};

// Liberty's ff group: the state variables and what loads them
struct FlipFlop {
    std::string iq, iqn, clocked_on, next_state;
};

struct CellInfo {
    std::string name;
    double area = 0;
    std::string footprint;
    std::string driver_waveform_rise, driver_waveform_fall;
    std::vector<PgPin> pg_pins;
    std::vector<PinInfo> pins;
    std::vector<ArcInfo> arcs;
    Grids grids;  // the library's own, per output and related pin
    std::optional<FlipFlop> ff;
    // Inputs not driven rail to rail, and the vectors that may occur (cells.toml of an own cell)
    std::map<std::string, std::array<std::string, 2>> levels;
    std::string legal;

    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
    const PinInfo &pin(const std::string &name) const;
};

}  // namespace justa
