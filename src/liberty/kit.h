#pragma once

#include "common/cell.h"
#include "common/grid.h"
#include "common/setup.h"
#include "liberty/parser.h"

#include <map>
#include <string>
#include <vector>

namespace justa {

// Library-level groups and attributes of the shipped tt file, cells left out
struct Header {
    LibGroup library;
    Thresholds thresholds;
    std::string path;
};

Header read_header(const LibGroup &library, const std::string &path);
CellInfo read_cell(const LibGroup &library, const std::string &cell, const std::string &path);

}  // namespace justa
