#include "common/workloads.h"

#include "common/error.h"
#include "common/json_file.h"

#include <algorithm>
#include <filesystem>
#include <fmt/format.h>
#include <set>
#include <stdexcept>

namespace justa {

namespace {

bool same_group(const ArcResult &one, const ArcResult &other) {
    return one.output == other.output && one.related == other.related && one.type == other.type && one.sense == other.sense;
}

std::string group_name(const ArcResult &arc) {
    return fmt::format("{} {} to {}{}", arc.type, arc.related, arc.output, arc.sense.empty() ? "" : " " + arc.sense);
}

// GROUPS AND GRIDS
// groups[arc][corner]: the group of each corner that matches each group of the first corner
std::vector<std::vector<const ArcResult *>> matched_groups(const std::vector<CellResult> &corners, const std::string &where) {
    const CellResult &first = corners.front();
    std::vector<std::vector<const ArcResult *>> groups;
    for (auto &arc : first.arcs) {
        std::vector<const ArcResult *> row;
        for (auto &corner : corners) {
            std::vector<const ArcResult *> found;
            for (auto &other : corner.arcs)
                if (same_group(arc, other))
                    found.push_back(&other);
            if (found.size() != 1)
                throw InputError(where, fmt::format("{} holds {} groups {}, where one is needed", corner.corner, found.size(),
                                                    group_name(arc)));
            row.push_back(found.front());
        }
        groups.push_back(row);
    }
    for (auto &corner : corners)
        if (corner.arcs.size() != first.arcs.size())
            throw InputError(where, fmt::format("{} holds {} groups and {} holds {}", corner.corner, corner.arcs.size(),
                                                first.corner, first.arcs.size()));
    return groups;
}

const Table &delay_table(const ArcResult &arc, bool rise) { return rise ? arc.cell_rise : arc.cell_fall; }

// Present at every corner on one grid, or absent at every corner
bool present_everywhere(const std::vector<const ArcResult *> &row, const std::vector<CellResult> &corners, bool rise,
                        const std::string &where) {
    const char *name = rise ? "cell_rise" : "cell_fall";
    const Table &first = delay_table(*row.front(), rise);
    for (size_t c = 0; c < row.size(); ++c) {
        const Table &table = delay_table(*row[c], rise);
        std::string what = fmt::format("{} {} {}", corners[c].corner, group_name(*row[c]), name);
        if (absent(table) != absent(first)) {
            size_t held = absent(first) ? c : 0, lacking = absent(first) ? 0 : c;
            throw InputError(where, fmt::format("{} {} is at {} and not at {}", group_name(*row[c]), name, corners[held].corner,
                                                corners[lacking].corner));
        }
        if (absent(table))
            continue;
        try {
            check_table(table, what);
        } catch (const std::invalid_argument &error) {
            throw InputError(where, error.what());
        }
        if (table.index_1 != first.index_1 || table.index_2 != first.index_2)
            throw InputError(where, what + " lies on another grid than at " + corners.front().corner);
    }
    return !absent(first);
}

struct Entry {
    std::vector<double> delays;  // ns, per corner
    std::string arc;
    double slew_ns = 0, load_pf = 0;
};

double median_of(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    size_t half = values.size() / 2;
    return values.size() % 2 ? values[half] : (values[half - 1] + values[half]) / 2;
}

// SLOWEST CORNER
SlowestEdge slowest_of(const std::string &output, bool rise, const std::vector<Entry> &entries,
                       const std::vector<CellResult> &corners) {
    std::vector<size_t> counts(corners.size(), 0);
    for (auto &entry : entries) {
        size_t largest = 0;
        for (size_t c = 1; c < corners.size(); ++c)
            if (entry.delays[c] > entry.delays[largest])
                largest = c;
        ++counts[largest];
    }
    size_t slowest = 0;
    for (size_t c = 1; c < corners.size(); ++c)
        if (counts[c] > counts[slowest])
            slowest = c;

    SlowestEdge edge{output, rise, corners[slowest].corner, counts[slowest], entries.size(), {}};
    for (size_t c = 0; c < corners.size(); ++c) {
        if (c == slowest)
            continue;
        CornerRatio ratio;
        ratio.corner = corners[c].corner;
        std::vector<double> percents;
        for (auto &entry : entries) {
            double own = entry.delays[slowest], other = entry.delays[c];
            if (!(own > 0 && other > 0))
                continue;
            double percent = 100 * (own / other - 1);
            if (percents.empty() || percent > ratio.largest_pct) {
                ratio.largest_pct = percent;
                ratio.arc = entry.arc;
                ratio.slew_ns = entry.slew_ns;
                ratio.load_pf = entry.load_pf;
            }
            percents.push_back(percent);
        }
        ratio.compared = percents.size();
        if (!percents.empty())
            ratio.median_pct = median_of(percents);
        edge.against.push_back(ratio);
    }
    return edge;
}

}  // namespace

std::vector<SlowestEdge> slowest_edges(const std::vector<CellResult> &corners, const std::string &where) {
    if (corners.empty())
        throw InputError(where, "no corner to compare");
    std::set<std::string> names;
    for (auto &corner : corners) {
        if (corner.cell != corners.front().cell)
            throw InputError(where, fmt::format("holds {} at {} and {} at {}", corners.front().cell, corners.front().corner,
                                                corner.cell, corner.corner));
        if (!names.insert(corner.corner).second)
            throw InputError(where, "names corner " + corner.corner + " twice");
        if (corner.arcs.empty())
            throw InputError(where, corner.corner + " holds no group");
    }
    auto groups = matched_groups(corners, where);

    std::vector<std::string> outputs;
    for (auto &arc : corners.front().arcs)
        if (std::find(outputs.begin(), outputs.end(), arc.output) == outputs.end())
            outputs.push_back(arc.output);

    std::vector<SlowestEdge> edges;
    for (auto &output : outputs)
        for (bool rise : {true, false}) {
            std::vector<size_t> present;
            for (size_t a = 0; a < groups.size(); ++a)
                if (groups[a].front()->output == output && present_everywhere(groups[a], corners, rise, where))
                    present.push_back(a);

            std::vector<Entry> entries;
            for (size_t a : present) {
                const ArcResult &arc = *groups[a].front();
                // A pin with two groups of this edge (a non-unate pin) is named with its sense
                size_t from_pin = std::count_if(present.begin(), present.end(),
                                                [&](size_t b) { return groups[b].front()->related == arc.related; });
                std::string label = arc.related + (from_pin > 1 ? " " + (arc.sense.empty() ? arc.type : arc.sense) : "");
                const Table &grid = delay_table(arc, rise);
                for (size_t i = 0; i < grid.index_1.size(); ++i)
                    for (size_t j = 0; j < grid.index_2.size(); ++j) {
                        Entry entry{{}, label, grid.index_1[i], grid.index_2[j]};
                        for (auto *each : groups[a])
                            entry.delays.push_back(delay_table(*each, rise).values[i][j]);
                        entries.push_back(entry);
                    }
            }
            if (!entries.empty())
                edges.push_back(slowest_of(output, rise, entries, corners));
        }
    return edges;
}

std::string edge_text(const std::string &cell, const SlowestEdge &edge) {
    std::string text = fmt::format("{} {} {}: {} slowest at {} of {} entries", cell, edge.output, edge.rise ? "rise" : "fall",
                                   edge.corner, edge.slowest_at, edge.entries);
    for (auto &ratio : edge.against) {
        if (ratio.compared == 0)
            text += fmt::format(", no entry positive at both against {}", ratio.corner);
        else
            text += fmt::format(", {:+.2f}% (median {:+.2f}%) over {} at {} {:.4g} ns {:.4g} fF", ratio.largest_pct,
                                ratio.median_pct, ratio.corner, ratio.arc, ratio.slew_ns, ratio.load_pf * 1e3);
    }
    return text;
}

std::vector<CellResult> tables_at(const std::string &folder, const std::string &cell, const std::vector<std::string> &corners) {
    std::vector<CellResult> found;
    for (auto &corner : corners) {
        std::string path = folder + "/" + corner + "/" + cell + ".json";
        if (!std::filesystem::exists(path))
            throw InputError(path, "is missing");
        found.push_back(cell_result_from(read_json(path), path));
        if (found.back().cell != cell || found.back().corner != corner)
            throw InputError(path, "holds " + found.back().cell + " at " + found.back().corner);
    }
    return found;
}

}  // namespace justa
