#pragma once

#include "common/limits.h"

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace justa {

struct UnseenReport {
    std::string corner, cell;
    nlohmann::json report;  // as justa unseen writes it
};

struct TableWorst {
    double excess = 0;  // error over the bound
    std::string text;
};

// The worst unseen-point table of each kind (cell_rise, fall_transition) over every report, ranked by
// its error over the bound; the first of equals
std::map<std::string, TableWorst> worst_by_table(const std::vector<UnseenReport> &reports, const Bound &bound);

}  // namespace justa
