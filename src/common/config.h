#pragma once

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace justa {

struct Corner {
    std::string name;
    std::string age_text;
    double age_s = 0;
    std::string workload;  // empty at age zero
    double temperature_k = 0;
    double vdd = 0;

    double temperature_c() const { return temperature_k - 273.0; }
    bool aged() const { return age_s > 0; }
};

struct Kit {
    std::string models;    // the combined sky130 model library
    std::string section;   // its process section
    std::string netlists;  // the kit's cell netlists
    std::string liberty;   // the shipped tt library, source of the header and the grids
};

// The corner's name from its entries: age0_298K_1v80, age1e8_mid_348K_1v98, age87600h_worst_398K_1v62.
// The age is its number as written, with the unit's letter unless the unit is seconds.
std::string corner_name(const Corner &corner);

struct CornerFile {
    Kit kit;
    std::vector<Corner> corners;
    std::string grid_fresh;  // make grids probes every output edge here, and each at its slowest aged corner
    double reltol = 0;

    const Corner &corner(const std::string &name) const;
};

struct Workload {
    std::string name;
    int active = 0;
    int idle = 0;

    double stress_fraction() const { return double(active) / double(active + idle); }
};

// A cell whose active cycles are reads instead of a Gray walk. The enable pin is high, centred, for
// enable_share of a read cycle and low in idle cycles; the other inputs take each read's levels in turn.
struct ReadCycles {
    std::string enable;
    double enable_share = 0;
    std::vector<std::string> cycles;  // "BL=0 BLB=1" per read, R0 first: every period of a workload restarts with it
};

struct WorkloadFile {
    double cycle_ns = 0;
    double edge_ns = 0;
    std::vector<Workload> workloads;
    std::map<std::string, std::string> idle_vectors;  // cell -> pin=level list, low by default
    std::map<std::string, ReadCycles> reads;          // cell -> its read cycles; a cell not named walks

    const Workload &workload(const std::string &name) const;
};

struct CellSource {
    std::string name;
    std::string netlist;     // empty for kit cells
    std::string definition;  // Liberty skeleton of an own cell
    std::string grid_from;   // kit cell whose grid an own cell takes
    // An input that is not driven rail to rail: the volts of its 0 and its 1, as "vdd - 0.1" or a number
    std::map<std::string, std::array<std::string, 2>> levels;
    std::string legal;  // the input vectors that may occur, as a Boolean function; empty: all of them
    bool from_kit() const { return netlist.empty(); }
};

struct CellFile {
    std::vector<CellSource> cells;
    const CellSource &cell(const std::string &name) const;
};

// "vdd", a number of volts, or "vdd - X" and "vdd + X"
double level_volts(const std::string &text, double vdd);

// The volts of an input's 0 or 1: its levels where a cell states them, else the rail
double input_volts(const CellSource &cell, const std::string &pin, bool high, double vdd);

// $PDK_ROOT and other environment names in paths
std::string expand_path(const std::string &path);

CornerFile read_corners(const std::string &path);
WorkloadFile read_workloads(const std::string &path);
CellFile read_cells(const std::string &path);

}  // namespace justa
