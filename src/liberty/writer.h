#pragma once

#include "common/cell.h"
#include "common/config.h"
#include "common/table.h"
#include "liberty/kit.h"

#include <set>
#include <string>
#include <utility>

namespace justa {

using TableSize = std::pair<size_t, size_t>;

// The library group up to its cells, left open; make closes it after the cells
std::string header_text(const Header &header, const Corner &corner, const std::set<TableSize> &sizes,
                        const std::string &note);

std::string cell_text(const CellInfo &cell, const CellResult &result);

// The largest load whose output transition at the table's largest input slew stays within max_transition,
// linear in load between grid points and never past the last load. A table that misses at its lightest
// load has no max_capacitance and fails.
double max_capacitance_pf(const Table &transition, double max_transition_ns);

std::set<TableSize> sizes_of(const Grids &grids);

}  // namespace justa
