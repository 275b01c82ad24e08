#pragma once

#include <string>
#include <utility>
#include <vector>

namespace justa {

struct MergedCell {
    std::string name, liberty, report;  // the cell group and its unseen-point report
};

struct Merged {
    std::string text;
    std::vector<std::pair<std::string, std::string>> left_out;  // cell, its worst miss
};

// A corner's library: the header, then each cell whose whole-cell unseen-point report passed, then the
// header's closing brace. A cell that missed is left out and named. A report that is missing, garbled,
// of one arc or of another cell or corner fails the merge, so it can never pass for a miss.
Merged merge_library(const std::string &corner, const std::string &header, const std::vector<MergedCell> &cells);

}  // namespace justa
