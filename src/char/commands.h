#pragma once

#include "common/command.h"
#include "liberty/project.h"

namespace justa {

// characterise, plan, grids and sensing
void add_char_commands(CLI::App &app, Project &project, Subcommands &commands);

}  // namespace justa
