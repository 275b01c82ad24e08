#include "liberty/project.h"

#include "common/error.h"
#include "spice/ngspice.h"

#include <filesystem>

namespace justa {

namespace {

// Part of every cache key, so that a change in what the decks echo leaves old entries unused
const char *record_format = "justa edge records 1";

}  // namespace

void Project::load() {
    corners = read_corners(at(corners_path));
    cells = read_cells(at(cells_path));
    std::string liberty = expand_path(corners.kit.liberty);
    kit_library = std::make_unique<LibGroup>(read_liberty(liberty));
    header = read_header(*kit_library, liberty);
    setup.root = root;
    setup.kit = corners.kit;
    setup.reltol = corners.reltol;
    setup.thresholds = header.thresholds;
    if (!setup.cache.empty())
        setup.version = ngspice_version() + "\n" + record_format;
}

std::string Project::at(const std::string &path) const {
    return std::filesystem::path(path).is_absolute() ? path : root + "/" + path;
}

CellInfo Project::cell(const std::string &name) const {
    const CellSource &source = cells.cell(name);
    std::string liberty = expand_path(corners.kit.liberty);
    if (source.from_kit())
        return read_cell(*kit_library, name, liberty);
    std::string definition = at(source.definition);
    auto own = read_liberty(definition);
    CellInfo info = read_cell(own, name, definition);
    CellInfo donor = read_cell(*kit_library, source.grid_from, liberty);
    // Every timing group of the donor must share one grid, which each of the own cell's groups then takes
    if (donor.grids.empty())
        throw InputError(definition, "grid_from " + source.grid_from + " has no timing table");
    const Grid &shared = donor.grids.begin()->second;
    for (auto &[key, grid] : donor.grids)
        if (grid.slew_ns != shared.slew_ns || grid.load_pf != shared.load_pf)
            throw InputError(definition, "grid_from " + source.grid_from + " must have one grid, and " + key.output +
                                             " related to " + key.related + " has another");
    for (auto &arc : info.arcs)
        info.grids[{arc.output, arc.related}] = shared;
    info.levels = source.levels;
    info.legal = source.legal;
    return info;
}

Subckt Project::fresh(const std::string &name) const {
    const CellSource &source = cells.cell(name);
    return find_subckt(source.from_kit() ? expand_path(corners.kit.netlists) : at(source.netlist), name);
}

Grids Project::grids(const std::string &cell) const { return read_grids(at("corners/grids/" + cell + ".toml")); }

}  // namespace justa
