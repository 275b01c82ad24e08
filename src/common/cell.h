#pragma once

#include "common/grid.h"

#include <map>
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
    std::string sense;  // positive_unate, negative_unate, non_unate
    std::string type;   // combinational
};

struct CellInfo {
    std::string name;
    double area = 0;
    std::string footprint;
    std::string driver_waveform_rise, driver_waveform_fall;
    std::vector<PgPin> pg_pins;
    std::vector<PinInfo> pins;
    std::vector<ArcInfo> arcs;
    std::map<std::string, Grid> grids;  // the library's own, per output pin

    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
    const PinInfo &pin(const std::string &name) const;
};

}  // namespace justa
