#pragma once

#include "common/limits.h"
#include "common/table.h"

#include <string>
#include <vector>

namespace justa {

// One entry of two builds of a cell's tables; delay and slew in ps, energy in fJ, capacitance in fF,
// leakage in nW
struct EntryMove {
    std::string kind;  // timing, power, capacitance or leakage
    std::string where;
    double before = 0, after = 0;
    double percent() const;  // of before; infinite where before is 0 and after is not
    double absolute() const { return after - before; }
};

// A timing entry stands where it moved at most move_percent or move_ps; any other entry at most move_percent
bool within_bound(const EntryMove &move);

// Every entry of two tables files of one cell at one corner, which must hold the same groups and grids;
// with shared_points, the grids may differ and the entries at the slews and loads of both are compared.
// Where says the before build's indexes.
std::vector<EntryMove> entry_moves(const CellResult &before, const CellResult &after, const std::string &where,
                                   bool shared_points = false);

// The largest move by percent of one kind, the first of equals; none of that kind fails
EntryMove largest_move(const std::vector<EntryMove> &moves, const std::string &kind);

}  // namespace justa
