#include "spice/commands.h"

#include "spice/profile.h"

#include <iostream>
#include <memory>

namespace justa {

namespace {

struct Options {
    std::string label;
    std::vector<std::string> folders;
};

}  // namespace

void add_spice_commands(CLI::App &app, Subcommands &commands) {
    auto options = std::make_shared<Options>();
    auto *profile_command = app.add_subcommand("profile", "CPU-s per part of the ngspice runs under run folders");
    profile_command->add_option("--label", options->label, "name of the figures")->required();
    profile_command->add_option("folders", options->folders, "run folders")->required();
    commands.push_back({profile_command, [options] {
                            std::cout << profile_text(options->label, profile_of_folders(options->folders));
                            return 0;
                        }});
}

}  // namespace justa
