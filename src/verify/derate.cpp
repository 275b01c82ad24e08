#include "verify/derate.h"

#include "common/error.h"
#include "verify/table.h"

#include <cmath>
#include <fmt/format.h>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

namespace justa {

namespace {

// Stated slews and grid points are both written with ten digits
constexpr double slew_match = 1e-9;

std::string library_name(const LibGroup &library, const std::string &where) {
    if (library.names.empty())
        throw InputError(where, "the library has no name");
    return unquoted(library.names[0]);
}

// A delay table's template must index input slew first and load second, as every table is read here
void check_template(const LibGroup &library, const LibGroup &table, const std::string &where) {
    if (table.names.empty())
        throw InputError(where, table.type + " names no template");
    std::string name = unquoted(table.names[0]);
    auto found = library.named("lu_table_template", name);
    if (!found)
        throw InputError(where, table.type + " names template " + name + ", which the library does not hold");
    if (unquoted(found->simple("variable_1")) != "input_net_transition" ||
        unquoted(found->simple("variable_2")) != "total_output_net_capacitance")
        throw InputError(where, "template " + name + " does not index input_net_transition and total_output_net_capacitance");
}

using GroupKey = std::tuple<std::string, std::string, std::string, std::string>;  // output, related, type, sense

std::string key_text(const GroupKey &key) {
    auto &[output, related, type, sense] = key;
    return fmt::format("{} to {} {}{}", related, output, type, sense.empty() ? "" : " " + sense);
}

// Every timing group of a cell by its pins, type and sense; two groups with one key fail
std::map<GroupKey, const LibGroup *> timing_groups(const LibGroup &cell, const std::string &where) {
    std::map<GroupKey, const LibGroup *> groups;
    for (auto pin : cell.all("pin"))
        for (auto timing : pin->all("timing")) {
            GroupKey key{unquoted(pin->names.at(0)), unquoted(timing->simple("related_pin")), unquoted(timing->simple("timing_type")),
                         unquoted(timing->simple("timing_sense"))};
            if (std::get<1>(key).empty())
                throw InputError(where, "a timing group of pin " + std::get<0>(key) + " has no related_pin");
            if (std::get<2>(key).empty())
                std::get<2>(key) = "combinational";
            if (!groups.emplace(key, timing).second)
                throw InputError(where, "holds timing group " + key_text(key) + " twice");
        }
    return groups;
}

std::map<std::string, const LibGroup *> cells_of(const LibGroup &library) {
    std::map<std::string, const LibGroup *> cells;
    for (auto cell : library.all("cell"))
        cells[unquoted(cell->names.at(0))] = cell;
    return cells;
}

void keep_extreme(DerateFactor &factor, const DerateFactor &other, bool largest) {
    if (largest ? other.ratio > factor.ratio : other.ratio < factor.ratio)
        factor = other;
}

}  // namespace

const LibGroup &library_of(const LibGroup &file, const std::string &where) {
    if (file.type != "library")
        throw InputError(where, "holds a " + file.type + " group where a library is expected");
    return file;
}

std::vector<std::string> driven_tables(const std::string &timing_type, const std::string &timing_sense, bool input_rise,
                                       const std::string &where) {
    if (timing_type == "rising_edge" || timing_type == "falling_edge") {
        if (input_rise != (timing_type == "rising_edge"))
            return {};
        return {"cell_rise", "cell_fall"};
    }
    if (timing_type != "combinational" && timing_type != "combinational_rise" && timing_type != "combinational_fall")
        throw InputError(where, "timing_type " + timing_type + " is not a delay arc that the derate reads");
    if (timing_sense == "positive_unate")
        return {input_rise ? "cell_rise" : "cell_fall"};
    if (timing_sense == "negative_unate")
        return {input_rise ? "cell_fall" : "cell_rise"};
    if (timing_sense == "non_unate")
        return {"cell_rise", "cell_fall"};
    throw InputError(where, "a " + timing_type + " group has timing_sense '" + timing_sense + "'");
}

bool within_stated_slew(const std::vector<double> &slews, size_t index, double stated_ns) {
    size_t below = 0;  // points at or below the stated slew
    while (below < slews.size() && slews[below] <= stated_ns * (1 + slew_match))
        ++below;
    if (below == 0)
        return index <= 1;  // OpenSTA carries the first interval on below the grid
    bool on_grid = std::abs(slews[below - 1] - stated_ns) <= stated_ns * slew_match;
    return index < (on_grid ? below : below + 1);
}

DerateClass derate_class(const std::string &cell, bool rise, const std::vector<DerateEntry> &entries, const std::string &where) {
    DerateClass result;
    result.cell = cell;
    result.rise = rise;
    for (auto &entry : entries) {
        if (!std::isfinite(entry.fresh_ns) || !std::isfinite(entry.aged_ns))
            throw InputError(where, fmt::format("{} {} at {:g} ns, {:g} pF is not a number", cell, entry.arc, entry.slew_ns,
                                                entry.load_pf));
        if (!(entry.fresh_ns > 0)) {
            ++result.not_positive;
            continue;
        }
        if (!(entry.aged_ns > 0)) {
            ++result.opposite_sign;
            continue;
        }
        DerateFactor factor{entry.aged_ns / entry.fresh_ns, entry};
        if (result.compared++ == 0) {
            result.late = result.early = factor;
            continue;
        }
        keep_extreme(result.late, factor, true);
        keep_extreme(result.early, factor, false);
    }
    if (result.compared == 0)
        throw InputError(where, fmt::format("{} {} input: no entry up to the stated slew has a positive fresh and aged delay",
                                            cell, rise ? "rising" : "falling"));
    return result;
}

std::vector<DerateClass> derate_classes(const LibGroup &fresh_file, const LibGroup &aged_file, const std::string &aged_corner,
                                        double stated_ns, const std::string &where) {
    if (!(stated_ns > 0))
        throw InputError(where, "the stated slew must be positive");
    const LibGroup &fresh = library_of(fresh_file, where), &aged = library_of(aged_file, where);
    std::string fresh_name = library_name(fresh, where), aged_name = library_name(aged, where);
    auto fresh_cells = cells_of(fresh), aged_cells = cells_of(aged);
    if (fresh_cells.empty())
        throw InputError(where, fresh_name + " holds no cell");
    for (auto &[name, cell] : aged_cells)
        if (!fresh_cells.count(name))
            throw InputError(where, fmt::format("{} holds {}, which {} does not", aged_name, name, fresh_name));

    std::vector<DerateClass> classes;
    for (auto &[name, fresh_cell] : fresh_cells) {
        auto found = aged_cells.find(name);
        if (found == aged_cells.end())
            throw InputError(where, fmt::format("{} holds {}, which {} does not", fresh_name, name, aged_name));
        auto fresh_groups = timing_groups(*fresh_cell, where + ": " + fresh_name + " " + name);
        auto aged_groups = timing_groups(*found->second, where + ": " + aged_name + " " + name);
        for (auto &[key, group] : aged_groups)
            if (!fresh_groups.count(key))
                throw InputError(where, fmt::format("{} {} has group {}, which {} does not", aged_name, name, key_text(key), fresh_name));
        for (auto &[key, group] : fresh_groups)
            if (!aged_groups.count(key))
                throw InputError(where, fmt::format("{} {} has group {}, which {} does not", fresh_name, name, key_text(key), aged_name));

        for (bool rise : {true, false}) {
            std::vector<DerateEntry> entries;
            bool driven = false;  // the edge drives a table, so the class must have entries
            for (auto &[key, fresh_group] : fresh_groups) {
                const LibGroup *aged_group = aged_groups.at(key);
                std::string what = fmt::format("{} {}", name, key_text(key));
                for (auto &table_name : driven_tables(std::get<2>(key), std::get<3>(key), rise, where + ": " + what)) {
                    auto fresh_table = fresh_group->first(table_name), aged_table = aged_group->first(table_name);
                    if (!fresh_table && !aged_table)
                        continue;
                    if (!fresh_table || !aged_table)
                        throw InputError(where, fmt::format("{} {} is in {} only", what, table_name,
                                                            fresh_table ? fresh_name : aged_name));
                    driven = true;
                    check_template(fresh, *fresh_table, where + ": " + fresh_name + " " + what);
                    check_template(aged, *aged_table, where + ": " + aged_name + " " + what);
                    Table f, a;
                    try {
                        f = table_of(*fresh_table, fresh_name + " " + what);
                        a = table_of(*aged_table, aged_name + " " + what);
                    } catch (const std::invalid_argument &error) {
                        throw InputError(where, error.what());
                    }
                    if (f.index_1 != a.index_1 || f.index_2 != a.index_2)
                        throw InputError(where, fmt::format("{} {} lies on another grid in {} than in {}", what, table_name,
                                                            aged_name, fresh_name));
                    std::string arc = fmt::format("{} to {} {}", std::get<1>(key), std::get<0>(key), table_name);
                    for (size_t i = 0; i < f.index_1.size(); ++i) {
                        if (!within_stated_slew(f.index_1, i, stated_ns))
                            continue;
                        for (size_t j = 0; j < f.index_2.size(); ++j)
                            entries.push_back({arc, f.index_1[i], f.index_2[j], f.values[i][j], a.values[i][j], aged_corner});
                    }
                }
            }
            if (driven)
                classes.push_back(derate_class(name, rise, entries, where));
        }
    }
    return classes;
}

std::vector<DerateClass> worst_classes(const std::vector<std::vector<DerateClass>> &sets, const std::string &where) {
    if (sets.empty())
        throw InputError(where, "no aged library to take the worst of");
    std::vector<DerateClass> worst = sets.front();
    for (size_t s = 1; s < sets.size(); ++s) {
        if (sets[s].size() != worst.size())
            throw InputError(where, fmt::format("the aged libraries hold {} and {} classes", worst.size(), sets[s].size()));
        for (size_t c = 0; c < worst.size(); ++c) {
            const DerateClass &other = sets[s][c];
            if (other.cell != worst[c].cell || other.rise != worst[c].rise)
                throw InputError(where, "the aged libraries do not hold the same classes in the same order");
            keep_extreme(worst[c].late, other.late, true);
            keep_extreme(worst[c].early, other.early, false);
            worst[c].compared += other.compared;
            worst[c].not_positive += other.not_positive;
            worst[c].opposite_sign += other.opposite_sign;
        }
    }
    return worst;
}

double late_written(double ratio) { return std::ceil(ratio * 1e4 - 1e-9) / 1e4; }

double early_written(double ratio) { return std::floor(ratio * 1e4 + 1e-9) / 1e4; }

std::string derate_sdc(const std::vector<DerateClass> &classes, const std::string &fresh_library, double stated_ns,
                       const std::string &title) {
    std::string out = "# " + title + "\n";
    out += fmt::format("# Read with {}.lib. Each factor is the largest (late) or least (early) ratio of aged to fresh\n"
                       "# delay over the entries that the class's input edge drives, up to the stated input slew.\n",
                       fresh_library);
    out += fmt::format("set_max_transition {:.6g} [current_design]\n", stated_ns);
    for (auto &c : classes) {
        std::string edge = c.rise ? "rise" : "fall";
        std::string cells = fmt::format("[get_lib_cells {{{}/{}}}]", fresh_library, c.cell);
        out += fmt::format("\n# {} {}: {} entries", c.cell, edge, c.compared);
        if (c.not_positive)
            out += fmt::format(", {} with a fresh delay not positive", c.not_positive);
        if (c.opposite_sign)
            out += fmt::format(", {} of opposite sign", c.opposite_sign);
        for (auto [name, factor] : {std::pair{"late", &c.late}, std::pair{"early", &c.early}})
            out += fmt::format("\n# {} {:.5f} at {}, {} at {:g} ns, {:g} fF ({:.5f} over {:.5f} ns)", name, factor->ratio,
                               factor->at.corner, factor->at.arc, factor->at.slew_ns, factor->at.load_pf * 1e3,
                               factor->at.aged_ns, factor->at.fresh_ns);
        out += fmt::format("\nset_timing_derate -cell_delay -late -{} {:.4f} {}\n", edge, late_written(c.late.ratio), cells);
        out += fmt::format("set_timing_derate -cell_delay -early -{} {:.4f} {}\n", edge, early_written(c.early.ratio), cells);
    }
    return out;
}

}  // namespace justa
