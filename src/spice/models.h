#pragma once

#include <string>

namespace justa {

// The kit's model section cut down to what one netlist uses: every top-level .param and .option line
// of every file the section reaches, in order, and only the .subckt and .model definitions that the
// netlist names, with those that they name in turn. A name that the section does not define fails.
std::string model_subset(const std::string &library, const std::string &section, const std::string &netlist_text);

// The subset written once under FOLDER/models, named by a digest of its text; returns its path
std::string model_subset_file(const std::string &library, const std::string &section, const std::string &netlist,
                              const std::string &folder);

}  // namespace justa
