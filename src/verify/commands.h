#pragma once

#include "common/command.h"
#include "liberty/project.h"

namespace justa {

// unseen, verdict, gate, pin-load, paths, stress-check and specify
void add_check_commands(CLI::App &app, Project &project, Subcommands &commands);

// figures, workloads, compare and signoff-config
void add_report_commands(CLI::App &app, Project &project, Subcommands &commands);

}  // namespace justa
