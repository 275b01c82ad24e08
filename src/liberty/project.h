#pragma once

#include "common/cell.h"
#include "common/config.h"
#include "common/grid.h"
#include "common/setup.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "spice/netlist.h"

#include <map>
#include <memory>
#include <string>

namespace justa {

// The corner and cell files and the kit's tt Liberty, as every stage's subcommands read them
struct Project {
    std::string root = ".";
    std::string corners_path = "corners/corners.toml";
    std::string workloads_path = "corners/workloads.toml";
    std::string cells_path = "cells/cells.toml";

    CornerFile corners;
    CellFile cells;
    std::unique_ptr<LibGroup> kit_library;
    Header header;
    Setup setup;

    void load();
    std::string at(const std::string &path) const;

    // Pins, function and grids: a kit cell's from the tt Liberty, an own cell's from its skeleton
    CellInfo cell(const std::string &name) const;

    Subckt fresh(const std::string &name) const;

    // corners/grids/CELL.toml
    Grids grids(const std::string &cell) const;
};

}  // namespace justa
