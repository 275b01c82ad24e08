#pragma once

#include "common/config.h"
#include "common/grid.h"
#include "common/limits.h"
#include "common/setup.h"
#include "common/table.h"
#include "liberty/parser.h"
#include "verify/table.h"

#include <array>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <vector>

namespace justa {

struct UnseenPoint {
    size_t slew_interval = 0, load_interval = 0;
    double slew_share = 0, load_share = 0;
    double slew_ns = 0, load_pf = 0;
};

// Fixed points at 0.3 and 0.7 of an interval, so never on a grid line or a midpoint probe: a walk
// from the first cell of the grid to the last that visits every slew and every load interval, and
// in each corner cell of the grid the point nearest the grid's own corner
std::vector<UnseenPoint> unseen_points(const Grid &grid);

// 0 to 100% time of the straight input ramp whose Liberty slew is slew_ns
double direct_ramp_s(const Thresholds &thresholds, double slew_ns);

// One side state of an arc as the written function gives it, in volts on each side pin
struct DirectState {
    std::vector<std::pair<std::string, double>> side_volts;
    bool follows = false;  // the output moves with the related pin
};

std::vector<DirectState> direct_states(const std::vector<std::string> &inputs, const std::string &related,
                                       const std::string &function, double vdd);

// The states of a rising_edge group from the written ff: every legal side vector, at the pins' own levels,
// in which the sampled output differs from the output while the clock is low. follows: the output rises.
struct ClockedCell {
    std::string iq, iqn, clocked_on, next_state;
    std::string legal;                                          // empty: every vector
    std::map<std::string, std::array<double, 2>> side_levels;  // volts of a 0 and a 1; rails where absent
};

std::vector<DirectState> clocked_states(const std::vector<std::string> &inputs, const std::string &output_function,
                                        const ClockedCell &clocked, double vdd);

// The states of one timing group by its timing_sense; a non-unate pin is written as two groups
std::vector<DirectState> states_of_sense(const std::vector<DirectState> &states, const std::string &sense,
                                         const std::string &where);

// One transient: one point, one state, one edge of the related pin
struct DirectRun {
    size_t point = 0, state = 0;
    bool related_rises = false;
    bool output_rises = false;
    double delay_ns = 0, transition_ns = 0;
};

// The records of each timing group of a cell's deck ("group G run N ..."), without their first two words.
// A group record that names no group of the deck fails.
std::vector<std::vector<std::vector<std::string>>> records_by_group(const std::vector<std::vector<std::string>> &records,
                                                                    size_t groups, const std::string &where);

// "run N delay transition start end" records, in seconds and volts, back into runs
void read_direct_runs(const std::vector<std::vector<std::string>> &records, std::vector<DirectRun> &runs, double vdd,
                      double slew_derate, const std::string &where);

// The run with the largest delay among those that move the output the given way at one point;
// the first of equals
size_t slowest_run(const std::vector<DirectRun> &runs, size_t point, bool output_rises);

struct PointError {
    UnseenPoint point;
    double model_ns = 0, spice_ns = 0;
    size_t state = 0;
};

struct TableCheck {
    std::string cell, corner, output, related, table;
    std::vector<PointError> points;
    size_t worst = 0;  // index of the point with the largest error over its bound

    double excess(const Bound &bound) const;
};

// The largest transition of any run that moves the output the given way at one point
double largest_transition_ns(const std::vector<DirectRun> &runs, size_t point, bool output_rises);

// The point whose error is largest against its bound; the first of equals
size_t worst_point(const std::vector<PointError> &points, const Bound &bound);

// The Liberty of one cell read back: a cell group alone, as written before the merge
LibGroup read_cell_liberty(const std::string &path);

// source: the cell's levels and legal vectors, which a clocked cell's direct runs need
// With only set, the groups of that arc alone
std::vector<TableCheck> check_unseen(const Setup &setup, const Corner &corner, const CellSource &source,
                                     const Grids &grids, const std::string &liberty,
                                     const std::string &netlist, const std::string &folder,
                                     const std::optional<ArcName> &only = std::nullopt);

nlohmann::json to_json(const TableCheck &check, const Bound &bound);

// A cell's report as make reads it: its pass, and the failed table with the largest error, the first of equals
struct UnseenVerdict {
    bool pass = false;
    std::string summary;
};

// A report's "arc" is null where it checks the whole cell, or RELATED:OUTPUT where it checks that arc
// alone. Without arc the report must be a whole cell's, because a one-arc report never stands for a cell;
// with arc it must be that arc's.
UnseenVerdict unseen_verdict(const nlohmann::json &report, const std::string &where,
                             const std::optional<ArcName> &arc = std::nullopt);

}  // namespace justa
