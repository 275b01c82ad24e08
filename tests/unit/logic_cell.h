#pragma once

#include "common/cell.h"

#include <string>
#include <vector>

// A combinational cell with the given inputs and one output Y of the given function
inline justa::CellInfo logic_cell(const std::string &name, const std::vector<std::string> &inputs, const std::string &function) {
    justa::CellInfo cell;
    cell.name = name;
    for (auto &pin : inputs)
        cell.pins.push_back({pin, "input", "", "VPWR", "VGND", "", false});
    cell.pins.push_back({"Y", "output", function, "VPWR", "VGND", "", false});
    return cell;
}
