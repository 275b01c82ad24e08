#pragma once

#include "char/characterise.h"

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace justa {

// An output pin and its edge, true for rise
using OutputEdge = std::pair<std::string, bool>;

struct ProbeCorner {
    const Corner *corner = nullptr;
    std::string netlist;
    std::set<OutputEdge> edges;  // the output edges whose probe misses this corner counts

    bool judges(const std::string &output, bool rise) const { return edges.count({output, rise}) > 0; }
};

// Rise and fall of a combinational group's output, the fall of an edge group's, the rise of a return
std::set<OutputEdge> output_edges(const CellInfo &cell);

// make grids' corners: the fresh one judges every output edge of the cell, and each aged one the edges
// whose slowest corner it is. Every output edge needs a slowest corner among the aged ones.
std::vector<ProbeCorner> probe_corners(const CellInfo &cell, ProbeCorner fresh, std::vector<ProbeCorner> aged,
                                       const std::map<OutputEdge, std::string> &slowest);

struct ProbeMiss {
    std::string corner, output, related, table;
    double slew_ns = 0, load_pf = 0;
    double model_ns = 0, spice_ns = 0;
};

// Which intervals of each axis gain their midpoint, from probe errors. A probe at the midpoint
// of a slew interval on a load grid line marks that slew interval, and so on; a centre marks both.
struct Marks {
    std::set<size_t> slew, load;
};

Grid split_marked(const Grid &grid, const Marks &marks);

// make grids: probe every interval at its midpoint at each corner, insert a point where linear
// interpolation misses by more than half the bound on an edge that the corner judges, for two passes
// at most. A corner that judges no edge is not run.
std::map<std::string, Grid> refine_grids(const Setup &setup, const CellInfo &cell, std::map<std::string, Grid> grids,
                                         const std::vector<ProbeCorner> &corners, const std::string &folder,
                                         std::vector<ProbeMiss> &misses, int passes = 2);

}  // namespace justa
