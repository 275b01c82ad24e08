#pragma once

#include "common/command.h"

namespace justa {

// profile
void add_spice_commands(CLI::App &app, Subcommands &commands);

}  // namespace justa
