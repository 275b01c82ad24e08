#pragma once

#include "char/grid.h"
#include "liberty/parser.h"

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

struct Thresholds {
    double input = 50, output = 50;        // percent of the swing
    double slew_lower = 20, slew_upper = 80;
    double slew_derate = 1;

    // A Liberty slew is the time between the slew thresholds times slew_derate_from_library
    double ramp_share() const { return slew_derate * (slew_upper - slew_lower) / 100.0; }
    double ramp_s(double slew_s) const { return slew_s / ramp_share(); }
    double library_slew(double measured_s) const { return measured_s * slew_derate; }
};

// Library-level groups and attributes of the shipped tt file, cells left out
struct Header {
    LibGroup library;
    Thresholds thresholds;
    std::string path;
};

Header read_header(const LibGroup &library, const std::string &path);
CellInfo read_cell(const LibGroup &library, const std::string &cell, const std::string &path);

}  // namespace justa
