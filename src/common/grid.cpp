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

std::map<std::string, Grid> read_grids(const std::string &path) {
    toml::table root = parse_toml(path);
    auto pins = root["pin"].as_table();
    if (!pins || pins->empty())
        throw InputError(path, "has no [pin.NAME] grid");

    std::map<std::string, Grid> grids;
    for (auto &[name, node] : *pins) {
        auto table = node.as_table();
        int line = int(node.source().begin.line);
        if (!table)
            throw InputError(path, line, "pin " + std::string(name.str()) + " must be a table");
        Grid grid;
        for (auto [key, axis] : {std::pair{"slew_ns", &grid.slew_ns}, std::pair{"load_pf", &grid.load_pf}}) {
            auto array = (*table)[key].as_array();
            if (!array)
                throw InputError(path, line, std::string(key) + " of pin " + std::string(name.str()) + " is missing");
            for (auto &item : *array) {
                auto value = item.value<double>();
                if (!value)
                    throw InputError(path, int(item.source().begin.line), std::string(key) + " holds a value that is not a number");
                axis->push_back(*value);
            }
        }
        try {
            check_grid(grid, "pin " + std::string(name.str()));
        } catch (const std::invalid_argument &error) {
            throw InputError(path, line, error.what());
        }
        grids[std::string(name.str())] = grid;
    }
    return grids;
}

std::string grids_text(const std::string &cell, const std::map<std::string, Grid> &grids, const std::string &note) {
    std::string out = "# " + note + "\ncell = \"" + cell + "\"\n";
    auto list = [](const std::vector<double> &axis) {
        std::string text;
        for (double value : axis)
            text += (text.empty() ? "" : ", ") + fmt::format("{:.10g}", value);
        return "[" + text + "]";
    };
    for (auto &[pin, grid] : grids)
        out += "\n[pin." + pin + "]\nslew_ns = " + list(grid.slew_ns) + "\nload_pf = " + list(grid.load_pf) + "\n";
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
