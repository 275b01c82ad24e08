#include "common/config.h"

#include "common/age.h"
#include "common/error.h"
#include "common/files.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <cstdlib>
#include <regex>
#include <utility>
#include <set>
#include "common/toml_file.h"

namespace justa {

namespace {

std::string need_string(const std::string &path, const toml::table &table, const std::string &key) {
    auto value = table[key].value<std::string>();
    if (!value)
        throw InputError(path, line_of(table), "'" + key + "' is missing or not a string");
    return *value;
}

double need_number(const std::string &path, const toml::table &table, const std::string &key) {
    auto value = table[key].value<double>();
    if (!value)
        throw InputError(path, line_of(table), "'" + key + "' is missing or not a number");
    return *value;
}

int need_integer(const std::string &path, const toml::table &table, const std::string &key) {
    auto value = table[key].value<int64_t>();
    if (!value)
        throw InputError(path, line_of(table), "'" + key + "' is missing or not an integer");
    return int(*value);
}

}  // namespace

std::string expand_path(const std::string &path) {
    static const std::regex name(R"(\$(?:\{([A-Za-z_][A-Za-z0-9_]*)\}|([A-Za-z_][A-Za-z0-9_]*)))");
    std::string out;
    auto begin = std::sregex_iterator(path.begin(), path.end(), name);
    size_t last = 0;
    for (auto it = begin; it != std::sregex_iterator(); ++it) {
        out += path.substr(last, size_t(it->position()) - last);
        std::string variable = (*it)[1].matched ? (*it)[1].str() : (*it)[2].str();
        const char *value = std::getenv(variable.c_str());
        if (!value)
            throw std::invalid_argument("path '" + path + "' uses $" + variable + ", which is not set");
        out += value;
        last = size_t(it->position() + it->length());
    }
    return out + path.substr(last);
}

const Corner &CornerFile::corner(const std::string &name) const {
    for (auto &corner : corners)
        if (corner.name == name)
            return corner;
    throw std::invalid_argument("no corner '" + name + "' is defined");
}

const Workload &WorkloadFile::workload(const std::string &name) const {
    for (auto &workload : workloads)
        if (workload.name == name)
            return workload;
    throw std::invalid_argument("no workload '" + name + "' is defined");
}

const CellSource &CellFile::cell(const std::string &name) const {
    for (auto &cell : cells)
        if (cell.name == name)
            return cell;
    throw std::invalid_argument("no cell '" + name + "' is defined");
}

double level_volts(const std::string &text, double vdd) {
    static const std::regex form(R"(\s*(vdd)?\s*(?:([-+])?\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?))?\s*)");
    std::smatch match;
    if (text.empty() || !std::regex_match(text, match, form) || (!match[1].matched && !match[3].matched) ||
        (match[1].matched && match[3].matched && !match[2].matched) || (!match[1].matched && match[2].matched))
        throw std::invalid_argument("level '" + text + "' is not vdd, a number, or vdd - X");
    double number = match[3].matched ? std::stod(match[3].str()) : 0.0;
    if (!match[1].matched)
        return number;
    return match[2].str() == "-" ? vdd - number : vdd + number;
}

double input_volts(const CellSource &cell, const std::string &pin, bool high, double vdd) {
    auto found = cell.levels.find(pin);
    if (found == cell.levels.end())
        return high ? vdd : 0.0;
    return level_volts(found->second[high ? 1 : 0], vdd);
}

std::string corner_name(const Corner &corner) {
    auto words = split_words(corner.age_text);
    if (words.size() != 2)
        throw std::invalid_argument("age '" + corner.age_text + "' is not a number and a unit");
    std::string age = words[0] + (words[1] == "s" ? "" : words[1]);
    double kelvin = std::round(corner.temperature_k), centivolts = std::round(corner.vdd * 100);
    if (std::abs(kelvin - corner.temperature_k) > 1e-9 || std::abs(centivolts - corner.vdd * 100) > 1e-6)
        throw std::invalid_argument(fmt::format("a corner at {} K and {} V cannot be named in whole kelvin and 10 mV",
                                                corner.temperature_k, corner.vdd));
    long supply = std::lround(centivolts);
    return fmt::format("age{}{}_{}K_{}v{:02d}", age, corner.aged() ? "_" + corner.workload : "", std::lround(kelvin),
                       supply / 100, supply % 100);
}

CornerFile read_corners(const std::string &path) {
    auto root = parse_toml(path);
    CornerFile file;

    auto kit = root["kit"].as_table();
    if (!kit)
        throw InputError(path, "[kit] is missing");
    file.kit.models = need_string(path, *kit, "models");
    file.kit.section = need_string(path, *kit, "section");
    file.kit.netlists = need_string(path, *kit, "netlists");
    file.kit.liberty = need_string(path, *kit, "liberty");
    file.reltol = need_number(path, *kit, "reltol");

    auto corners = root["corner"].as_array();
    if (!corners || corners->empty())
        throw InputError(path, "no [[corner]] is defined");
    std::set<std::string> names;
    for (auto &node : *corners) {
        auto table = node.as_table();
        if (!table)
            throw InputError(path, line_of(node), "[[corner]] must be a table");
        Corner corner;
        if ((*table)["name"])
            throw InputError(path, line_of(*table), "a corner takes no name: it is made from age, workload, temperature_k and vdd");
        corner.age_text = need_string(path, *table, "age");
        try {
            corner.age_s = age_seconds(corner.age_text);
        } catch (const std::invalid_argument &error) {
            throw InputError(path, line_of(*table), error.what());
        }
        corner.temperature_k = need_number(path, *table, "temperature_k");
        corner.vdd = need_number(path, *table, "vdd");
        if (corner.aged())
            corner.workload = need_string(path, *table, "workload");
        else if ((*table)["workload"])
            throw InputError(path, line_of(*table), "a corner at age zero takes no workload");
        try {
            corner.name = corner_name(corner);
        } catch (const std::invalid_argument &error) {
            throw InputError(path, line_of(*table), error.what());
        }
        if (corner.temperature_k < 200 || corner.temperature_k > 500)
            throw InputError(path, line_of(*table), "temperature_k of " + corner.name + " is out of range");
        if (corner.vdd <= 0 || corner.vdd > 2.5)
            throw InputError(path, line_of(*table), "vdd of " + corner.name + " is out of range");

        // One condition written twice
        // Ages from other units can land a few ulps apart (1.03 y against 9022.8 h), so they match within a relative 1e-9.
        for (size_t index = 0; index < file.corners.size(); ++index) {
            auto &other = file.corners[index];
            bool same_age = std::abs(other.age_s - corner.age_s) <= 1e-9 * std::max(other.age_s, corner.age_s);
            if (same_age && other.workload == corner.workload &&
                std::lround(other.temperature_k) == std::lround(corner.temperature_k) &&
                std::lround(other.vdd * 100) == std::lround(corner.vdd * 100))
                throw InputError(path, line_of(*table),
                                 fmt::format("corner {} is defined twice, at line {} as {} and at line {}", corner.name,
                                             line_of((*corners)[index]), other.name, line_of(*table)));
        }
        names.insert(corner.name);
        file.corners.push_back(corner);
    }

    if (auto grids = root["grids"].as_table()) {
        file.grid_fresh = need_string(path, *grids, "fresh");
        if (!names.count(file.grid_fresh))
            throw InputError(path, line_of(*grids), "[grids] names unknown corner " + file.grid_fresh);
        if (file.corner(file.grid_fresh).aged())
            throw InputError(path, line_of(*grids), "[grids] fresh names the aged corner " + file.grid_fresh);
        // Every aged corner of the file is a candidate for an edge's slowest, so a list of them would leave some out
        for (auto &[key, value] : *grids)
            if (key.str() != "fresh")
                throw InputError(path, line_of(value), "[grids] takes only fresh, not " + std::string(key.str()));
    }
    return file;
}

WorkloadFile read_workloads(const std::string &path) {
    auto root = parse_toml(path);
    WorkloadFile file;
    file.cycle_ns = need_number(path, root, "cycle_ns");
    file.edge_ns = need_number(path, root, "edge_ns");
    if (file.cycle_ns <= 0 || file.edge_ns <= 0 || file.edge_ns * 4 > file.cycle_ns)
        throw InputError(path, "cycle_ns and edge_ns must be positive, with four edges to a cycle");

    auto workloads = root["workload"].as_array();
    if (!workloads || workloads->empty())
        throw InputError(path, "no [[workload]] is defined");
    for (auto &node : *workloads) {
        auto table = node.as_table();
        if (!table)
            throw InputError(path, line_of(node), "[[workload]] must be a table");
        Workload workload;
        workload.name = need_string(path, *table, "name");
        workload.active = need_integer(path, *table, "active");
        workload.idle = need_integer(path, *table, "idle");
        if (workload.active < 1 || workload.idle < 0)
            throw InputError(path, line_of(*table), "workload " + workload.name + " needs active >= 1 and idle >= 0");
        auto stated = (*table)["stress_fraction"].value<double>();
        if (!stated)
            throw InputError(path, line_of(*table), "workload " + workload.name + " has no stress_fraction");
        if (std::abs(*stated - workload.stress_fraction()) > 1e-9)
            throw InputError(path, line_of(*table),
                             "workload " + workload.name + ": stress_fraction does not equal active / (active + idle)");
        file.workloads.push_back(workload);
    }

    if (auto idle = root["idle"].as_table())
        for (auto &[cell, value] : *idle) {
            auto text = value.value<std::string>();
            if (!text)
                throw InputError(path, line_of(value), "idle vector of " + std::string(cell.str()) + " must be a string");
            file.idle_vectors[std::string(cell.str())] = *text;
        }

    // READ CYCLES
    // Pins are checked against the cell's inputs only when its stress deck is written
    if (auto reads = root["read"].as_table())
        for (auto &[cell, value] : *reads) {
            std::string name(cell.str());
            auto table = value.as_table();
            if (!table)
                throw InputError(path, line_of(value), "[read." + name + "] must be a table");
            ReadCycles read;
            read.enable = need_string(path, *table, "enable");
            if (read.enable.empty() || read.enable.find_first_of(" \t=") != std::string::npos)
                throw InputError(path, line_of(*table), "enable of " + name + " must be one pin name");
            read.enable_share = need_number(path, *table, "enable_share");
            if (!(read.enable_share > 0 && read.enable_share < 1))
                throw InputError(path, line_of(*table), "enable_share of " + name + " must lie between 0 and 1, both excluded");
            auto cycles = (*table)["cycles"].as_array();
            if (!cycles || cycles->empty())
                throw InputError(path, line_of(*table), "cycles of " + name + " must be a list of one read or more");
            for (auto &item : *cycles) {
                auto text = item.value<std::string>();
                if (!text)
                    throw InputError(path, line_of(item), "a read of " + name + " must be a string of PIN=0 and PIN=1");
                std::set<std::string> pins;
                for (auto &word : split_words(*text)) {
                    auto equals = word.find('=');
                    std::string pin = word.substr(0, equals),
                                level = equals == std::string::npos ? "" : word.substr(equals + 1);
                    if (pin.empty() || (level != "0" && level != "1"))
                        throw InputError(path, line_of(item), "read '" + *text + "' of " + name + ": item '" + word +
                                                                  "' is not PIN=0 or PIN=1");
                    if (pin == read.enable)
                        throw InputError(path, line_of(item), "read '" + *text + "' of " + name + " names the enable " + pin);
                    if (!pins.insert(pin).second)
                        throw InputError(path, line_of(item), "read '" + *text + "' of " + name + " names " + pin + " twice");
                }
                if (pins.empty())
                    throw InputError(path, line_of(item), "a read of " + name + " names no pin");
                read.cycles.push_back(*text);
            }
            file.reads[name] = read;
        }
    else if (root["read"])
        throw InputError(path, "[read] must be a table of cells");
    return file;
}

CellFile read_cells(const std::string &path) {
    auto root = parse_toml(path);
    CellFile file;
    auto cells = root["cell"].as_array();
    if (!cells || cells->empty())
        throw InputError(path, "no [[cell]] is defined");
    for (auto &node : *cells) {
        auto table = node.as_table();
        if (!table)
            throw InputError(path, line_of(node), "[[cell]] must be a table");
        CellSource cell;
        cell.name = need_string(path, *table, "name");
        for (auto &other : file.cells)
            if (other.name == cell.name)
                throw InputError(path, line_of(*table), "cell " + cell.name + " is listed twice");
        if ((*table)["netlist"]) {
            cell.netlist = need_string(path, *table, "netlist");
            cell.definition = need_string(path, *table, "definition");
            cell.grid_from = need_string(path, *table, "grid_from");
        }
        if ((*table)["legal"])
            cell.legal = need_string(path, *table, "legal");
        if (auto levels = (*table)["levels"].as_table())
            for (auto &[pin, value] : *levels) {
                auto pair = value.as_array();
                std::string where = "levels of " + cell.name + " pin " + std::string(pin.str());
                if (!pair || pair->size() != 2 || !(*pair)[0].value<std::string>() || !(*pair)[1].value<std::string>())
                    throw InputError(path, line_of(value), where + " must be two strings, the 0 and the 1");
                std::array<std::string, 2> texts{*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>()};
                try {
                    // A level must read at any supply, and its 0 must lie below its 1
                    for (double vdd : {1.62, 1.8, 1.98})
                        if (!(level_volts(texts[0], vdd) < level_volts(texts[1], vdd)))
                            throw std::invalid_argument("its 0 is not below its 1");
                } catch (const std::invalid_argument &error) {
                    throw InputError(path, line_of(value), where + ": " + error.what());
                }
                cell.levels[std::string(pin.str())] = texts;
            }
        else if ((*table)["levels"])
            throw InputError(path, line_of(*table), "levels of " + cell.name + " must be a table");
        file.cells.push_back(cell);
    }
    return file;
}

}  // namespace justa
