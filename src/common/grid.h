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

// A timing group's output pin and related pin. Each has its grid: the related pin sets the slews that
// matter and the output the loads, so two outputs of one related pin keep their own loads.
struct GridKey {
    std::string output, related;
    bool operator<(const GridKey &other) const {
        return output != other.output ? output < other.output : related < other.related;
    }
    bool operator==(const GridKey &other) const { return output == other.output && related == other.related; }
};
using Grids = std::map<GridKey, Grid>;

// The grid of one output and related pin, or an error that names the cell
const Grid &grid_of(const Grids &grids, const std::string &output, const std::string &related, const std::string &cell);

// corners/grids/CELL.toml: one [pin.OUTPUT.related_pin.RELATED] table per timing group's pins
Grids read_grids(const std::string &path);
std::string grids_text(const std::string &cell, const Grids &grids, const std::string &note);

// A value inserted between two grid points, and a point a given share of an interval along
std::vector<double> with_point(const std::vector<double> &axis, double value);
double along(const std::vector<double> &axis, size_t interval, double share);

}  // namespace justa
