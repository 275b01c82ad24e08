#pragma once

#include <map>
#include <string>
#include <vector>

namespace justa {

struct Grid {
    std::vector<double> slew_ns;  // input_net_transition
    std::vector<double> load_pf;  // total_output_net_capacitance
};

void check_grid(const Grid &grid, const std::string &where);

// corners/grids/CELL.toml: one grid per output pin
std::map<std::string, Grid> read_grids(const std::string &path);
std::string grids_text(const std::string &cell, const std::map<std::string, Grid> &grids, const std::string &note);

// A value inserted between two grid points, and a point a given share of an interval along
std::vector<double> with_point(const std::vector<double> &axis, double value);
double along(const std::vector<double> &axis, size_t interval, double share);

}  // namespace justa
