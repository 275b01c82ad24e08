#pragma once

#include "common/table.h"
#include "liberty/parser.h"

#include <string>
#include <vector>

namespace justa {

// A table group of a Liberty file read back
Table table_of(const LibGroup &group, const std::string &where);

}  // namespace justa
