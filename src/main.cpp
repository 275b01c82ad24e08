#include "bti/commands.h"
#include "char/commands.h"
#include "liberty/commands.h"
#include "spice/cache.h"
#include "spice/commands.h"
#include "verify/commands.h"

#include <iostream>

using namespace justa;

int main(int argc, char **argv) {
    CLI::App app{"JUSTA: aged Liberty corners for sky130"};
    app.require_subcommand(1);
    Project project;
    app.add_option("--root", project.root, "project root");
    app.add_option("--jobs", project.setup.jobs, "ngspice processes at once; 0: one per core, fewer under make -j");
    bool no_cache = false;
    app.add_flag("--no-cache", no_cache, "run every deck, and keep no result");

    // SUBCOMMANDS
    // A subcommand that needs the kit's Liberty loads the project itself; the others read only what they are given
    Subcommands commands;
    add_liberty_commands(app, project, commands);
    add_bti_commands(app, project, commands);
    add_char_commands(app, project, commands);
    add_check_commands(app, project, commands);
    add_report_commands(app, project, commands);
    add_spice_commands(app, commands);

    CLI11_PARSE(app, argc, argv);
    if (!no_cache)
        project.setup.cache = cache_folder();

    // DISPATCH
    try {
        for (auto &subcommand : commands)
            if (subcommand.command->parsed())
                return subcommand.run();
    } catch (const std::exception &error) {
        std::cerr << "justa: error: " << error.what() << "\n";
        return 1;
    }
    std::cerr << "justa: error: no subcommand ran\n";
    return 1;
}
