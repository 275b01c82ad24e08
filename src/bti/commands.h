#pragma once

#include "common/command.h"
#include "liberty/project.h"

namespace justa {

// stress, shift and netlist
void add_bti_commands(CLI::App &app, Project &project, Subcommands &commands);

}  // namespace justa
