#pragma once

#include "common/command.h"
#include "liberty/project.h"

namespace justa {

// corners, liberty and header
void add_liberty_commands(CLI::App &app, Project &project, Subcommands &commands);

}  // namespace justa
