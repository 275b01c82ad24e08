#pragma once

#include "char/characterise.h"
#include "common/limits.h"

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

// Which intervals of each axis gain their midpoint, from probe errors. A probe at the midpoint of a
// slew interval on a load grid line marks that slew interval, and a probe at the midpoint of a load
// interval on a slew grid line marks that load interval.
struct Marks {
    std::set<size_t> slew, load;
};

Grid split_marked(const Grid &grid, const Marks &marks);

// A probe at the centre of grid cell (slew, load) that missed, with what was measured around it:
// at the slew midpoint on load lines load and load + 1, and at the load midpoint on slew lines slew
// and slew + 1. All in ns, of the same table.
struct CentreMiss {
    size_t slew = 0, load = 0;
    double centre = 0;
    double slew_edges[2] = {0, 0}, load_edges[2] = {0, 0};
};

// How a centre miss marks its cell's intervals.
//   both: each such miss marks its slew and its load interval.
//   axis: the miss marks the one axis whose line alone would bring the centre within the bound, as
//   linear interpolation between the two measured points on the inserted line. Where an edge probe
//   has marked such an axis already, nothing more is marked. Where both axes would, the one whose
//   line leaves the smaller error is marked, slew where the errors are equal; where neither would,
//   both are marked.
enum class CentreRule { both, axis };
void mark_centre(const CentreMiss &miss, const Bound &bound, CentreRule rule, Marks &marks);

// make grids: probe every interval of each timing group's grid at its midpoint at each corner, and
// insert a point where linear interpolation misses by more than half the bound on an edge that the
// corner judges, for two passes at most. Edge misses mark their axis; centre misses are marked by the
// rule after every corner of the pass has run. A corner that judges no edge is not run.
Grids refine_grids(const Setup &setup, const CellInfo &cell, Grids grids, const std::vector<ProbeCorner> &corners,
                   const std::string &folder, std::vector<ProbeMiss> &misses, CentreRule rule, int passes = 2);

}  // namespace justa
