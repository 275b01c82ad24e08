#pragma once

#include "common/table.h"

#include <string>
#include <vector>

namespace justa {

// The slowest corner of an output edge against one other corner, over the entries at which both
// delays are positive
struct CornerRatio {
    std::string corner;
    size_t compared = 0;  // entries with both delays positive
    double median_pct = 0, largest_pct = 0;
    std::string arc;  // where the largest lies: the related pin, with its sense where the pin has two groups
    double slew_ns = 0, load_pf = 0;
};

struct SlowestEdge {
    std::string output;
    bool rise = false;
    std::string corner;
    size_t slowest_at = 0, entries = 0;
    std::vector<CornerRatio> against;  // every other corner, in the order given
};

// One cell's tables at several corners, given in an order. An entry goes to the corner with the largest
// delay there, and an output edge (cell_rise or cell_fall of every group to the output) to the corner
// that takes the most entries. Equal delays at an entry, and equal counts, go to the corner given first.
// The tables must hold the same groups on the same grids at every corner.
std::vector<SlowestEdge> slowest_edges(const std::vector<CellResult> &corners, const std::string &where);

std::string edge_text(const std::string &cell, const SlowestEdge &edge);

// A cell's tables at each corner, as FOLDER/CORNER/CELL.json
std::vector<CellResult> tables_at(const std::string &folder, const std::string &cell, const std::vector<std::string> &corners);

}  // namespace justa
