#pragma once

#include <CLI/CLI.hpp>
#include <functional>
#include <string>
#include <vector>

namespace justa {

// A subcommand and what it runs once the command line is read, returning the exit status
struct Subcommand {
    CLI::App *command = nullptr;
    std::function<int()> run;
};

using Subcommands = std::vector<Subcommand>;

// --cell, --corner and --out, which most subcommands take
struct Target {
    std::string cell, corner, out;
};

inline void add_target(CLI::App *command, Target &target, bool with_cell, bool with_corner) {
    if (with_cell)
        command->add_option("--cell", target.cell)->required();
    if (with_corner)
        command->add_option("--corner", target.corner)->required();
    command->add_option("--out", target.out)->required();
}

}  // namespace justa
