#include "common/grid.h"

#include "common/error.h"
#include "common/toml_file.h"

#include <algorithm>
#include <fmt/format.h>
#include <stdexcept>

namespace justa {

void check_grid(const Grid &grid, const std::string &where) {
    for (auto [axis, name] : {std::pair{&grid.slew_ns, "slew_ns"}, std::pair{&grid.load_pf, "load_pf"}}) {
        if (axis->size() < 2)
            throw std::invalid_argument(where + ": " + name + " needs two points or more");
        for (size_t i = 0; i < axis->size(); ++i) {
            if (!((*axis)[i] > 0))
                throw std::invalid_argument(where + ": " + name + " values must be positive");
            if (i > 0 && !((*axis)[i] > (*axis)[i - 1]))
                throw std::invalid_argument(where + ": " + name + " values must rise");
        }
    }
}

const Grid &grid_of(const Grids &grids, const std::string &output, const std::string &related, const std::string &cell) {
    auto found = grids.find({output, related});
    if (found == grids.end())
        throw std::invalid_argument("no grid for " + cell + " pin " + output + " related to " + related);
    return found->second;
}

namespace {

Grid read_grid(const std::string &path, const toml::table &table, int line, const std::string &name) {
    Grid grid;
    for (auto [key, axis] : {std::pair{"slew_ns", &grid.slew_ns}, std::pair{"load_pf", &grid.load_pf}}) {
        auto array = table[key].as_array();
        if (!array)
            throw InputError(path, line, std::string(key) + " of " + name + " is missing");
        for (auto &item : *array) {
            auto value = item.value<double>();
            if (!value)
                throw InputError(path, int(item.source().begin.line), std::string(key) + " holds a value that is not a number");
            axis->push_back(*value);
        }
    }
    for (auto &[key, value] : table)
        if (key.str() != "slew_ns" && key.str() != "load_pf")
            throw InputError(path, int(value.source().begin.line), name + " takes slew_ns and load_pf, not " + std::string(key.str()));
    try {
        check_grid(grid, name);
    } catch (const std::invalid_argument &error) {
        throw InputError(path, line, error.what());
    }
    return grid;
}

}  // namespace

Grids read_grids(const std::string &path) {
    toml::table root = parse_toml(path);
    auto pins = root["pin"].as_table();
    if (!pins || pins->empty())
        throw InputError(path, "has no [pin.OUTPUT.related_pin.RELATED] grid");

    Grids grids;
    for (auto &[output, node] : *pins) {
        int line = int(node.source().begin.line);
        std::string pin = "pin " + std::string(output.str());
        auto table = node.as_table();
        if (!table)
            throw InputError(path, line, pin + " must be a table");
        for (auto &[key, value] : *table)
            if (key.str() != "related_pin")
                throw InputError(path, int(value.source().begin.line),
                                 pin + " holds one grid per related pin, under related_pin, not " + std::string(key.str()));
        auto related = (*table)["related_pin"].as_table();
        if (!related || related->empty())
            throw InputError(path, line, pin + " has no related_pin grid");
        for (auto &[name, each] : *related) {
            std::string where = pin + " related to " + std::string(name.str());
            auto grid = each.as_table();
            if (!grid)
                throw InputError(path, int(each.source().begin.line), where + " must be a table");
            grids[{std::string(output.str()), std::string(name.str())}] = read_grid(path, *grid, int(each.source().begin.line), where);
        }
    }
    return grids;
}

std::string grids_text(const std::string &cell, const Grids &grids, const std::string &note) {
    std::string out = "# " + note + "\ncell = \"" + cell + "\"\n";
    auto list = [](const std::vector<double> &axis) {
        std::string text;
        for (double value : axis)
            text += (text.empty() ? "" : ", ") + fmt::format("{:.10g}", value);
        return "[" + text + "]";
    };
    for (auto &[key, grid] : grids)
        out += "\n[pin." + key.output + ".related_pin." + key.related + "]\nslew_ns = " + list(grid.slew_ns) +
               "\nload_pf = " + list(grid.load_pf) + "\n";
    return out;
}

std::vector<double> with_point(const std::vector<double> &axis, double value) {
    std::vector<double> out = axis;
    if (std::find(out.begin(), out.end(), value) == out.end())
        out.push_back(value);
    std::sort(out.begin(), out.end());
    return out;
}

double along(const std::vector<double> &axis, size_t interval, double share) {
    if (interval + 1 >= axis.size())
        throw std::out_of_range("no interval " + std::to_string(interval) + " on this axis");
    return axis[interval] + share * (axis[interval + 1] - axis[interval]);
}

}  // namespace justa
