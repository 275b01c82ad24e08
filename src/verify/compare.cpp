#include "verify/compare.h"

#include "common/error.h"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <limits>

namespace justa {

namespace {

// Index pairs (before, after) of the values that both axes hold, equal within a relative 1e-9, because
// a grid written to TOML and read back may differ in the last bit
std::vector<std::pair<size_t, size_t>> shared_indexes(const std::vector<double> &before, const std::vector<double> &after) {
    std::vector<std::pair<size_t, size_t>> shared;
    for (size_t i = 0; i < before.size(); ++i)
        for (size_t k = 0; k < after.size(); ++k)
            if (std::abs(before[i] - after[k]) <= 1e-9 * std::max(std::abs(before[i]), std::abs(after[k])))
                shared.push_back({i, k});
    return shared;
}

void compare_table(const Table &before, const Table &after, const std::string &kind, double unit, const std::string &where,
                   bool shared_points, std::vector<EntryMove> &moves) {
    if (absent(before) != absent(after))
        throw InputError(where, "is in one build only");
    if (absent(before))
        return;
    try {
        check_table(before, where + " before");
        check_table(after, where + " after");
    } catch (const std::invalid_argument &error) {
        throw InputError(where, error.what());
    }
    bool same_grid = before.index_1 == after.index_1 && before.index_2 == after.index_2;
    if (!same_grid && !shared_points)
        throw InputError(where, "has another grid in each build");
    auto rows = shared_indexes(before.index_1, after.index_1), columns = shared_indexes(before.index_2, after.index_2);
    if (rows.empty() || columns.empty())
        throw InputError(where, "shares no grid point between the builds");
    for (auto [i, k] : rows)
        for (auto [j, l] : columns)
            moves.push_back({kind, fmt::format("{}[{}][{}]", where, i, j), before.values[i][j] * unit, after.values[k][l] * unit});
}

}  // namespace

double EntryMove::percent() const {
    if (before == 0)
        return after == 0 ? 0.0 : std::numeric_limits<double>::infinity();
    return 100 * (after - before) / std::abs(before);
}

bool within_bound(const EntryMove &move) {
    bool small = std::abs(move.percent()) <= move_percent;
    if (move.kind == "timing")
        return small || std::abs(move.absolute()) <= move_ps;
    return small;
}

std::vector<EntryMove> entry_moves(const CellResult &before, const CellResult &after, const std::string &where,
                                   bool shared_points) {
    if (before.cell != after.cell || before.corner != after.corner)
        throw InputError(where, fmt::format("compares {} at {} with {} at {}", before.cell, before.corner, after.cell, after.corner));
    if (before.arcs.size() != after.arcs.size())
        throw InputError(where, fmt::format("holds {} groups before and {} after", before.arcs.size(), after.arcs.size()));

    std::vector<EntryMove> moves;
    for (size_t a = 0; a < before.arcs.size(); ++a) {
        auto &old_arc = before.arcs[a];
        auto &new_arc = after.arcs[a];
        std::string group = fmt::format("{} {} {} to {} {}", where, old_arc.type, old_arc.related, old_arc.output, old_arc.sense);
        if (old_arc.related != new_arc.related || old_arc.output != new_arc.output || old_arc.type != new_arc.type ||
            old_arc.sense != new_arc.sense)
            throw InputError(where, fmt::format("group {} is {} {} to {} after", a + 1, new_arc.type, new_arc.related, new_arc.output));
        compare_table(old_arc.cell_rise, new_arc.cell_rise, "timing", 1e3, group + " cell_rise", shared_points, moves);
        compare_table(old_arc.cell_fall, new_arc.cell_fall, "timing", 1e3, group + " cell_fall", shared_points, moves);
        compare_table(old_arc.rise_transition, new_arc.rise_transition, "timing", 1e3, group + " rise_transition", shared_points, moves);
        compare_table(old_arc.fall_transition, new_arc.fall_transition, "timing", 1e3, group + " fall_transition", shared_points, moves);
        compare_table(old_arc.rise_power, new_arc.rise_power, "power", 1e3, group + " rise_power", shared_points, moves);
        compare_table(old_arc.fall_power, new_arc.fall_power, "power", 1e3, group + " fall_power", shared_points, moves);
    }
    if (before.capacitance_pf.size() != after.capacitance_pf.size())
        throw InputError(where, "has capacitance for other pins in each build");
    for (auto &[pin, old_pf] : before.capacitance_pf) {
        auto found = after.capacitance_pf.find(pin);
        if (found == after.capacitance_pf.end())
            throw InputError(where, "has no capacitance for " + pin + " after");
        moves.push_back({"capacitance", fmt::format("{} {} rise_capacitance", where, pin), old_pf[0] * 1e3, found->second[0] * 1e3});
        moves.push_back({"capacitance", fmt::format("{} {} fall_capacitance", where, pin), old_pf[1] * 1e3, found->second[1] * 1e3});
    }
    if (before.leakage_nw.size() != after.leakage_nw.size())
        throw InputError(where, "has another number of leakage states in each build");
    for (size_t k = 0; k < before.leakage_nw.size(); ++k) {
        if (before.leakage_nw[k].first != after.leakage_nw[k].first)
            throw InputError(where, "has leakage states in another order in each build");
        moves.push_back({"leakage", fmt::format("{} leakage when {}", where, before.leakage_nw[k].first), before.leakage_nw[k].second,
                         after.leakage_nw[k].second});
    }
    return moves;
}

EntryMove largest_move(const std::vector<EntryMove> &moves, const std::string &kind) {
    const EntryMove *largest = nullptr;
    for (auto &move : moves)
        if (move.kind == kind && (!largest || std::abs(move.percent()) > std::abs(largest->percent())))
            largest = &move;
    if (!largest)
        throw InputError("", "no " + kind + " entry was compared");
    return *largest;
}

}  // namespace justa
