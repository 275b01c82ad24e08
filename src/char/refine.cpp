#include "char/refine.h"

#include "common/limits.h"
#include "spice/netlist.h"

#include <algorithm>
#include <set>
#include <stdexcept>

namespace justa {

Grid split_marked(const Grid &grid, const Marks &marks) {
    Grid out = grid;
    for (size_t i : marks.slew)
        out.slew_ns = with_point(out.slew_ns, along(grid.slew_ns, i, 0.5));
    for (size_t j : marks.load)
        out.load_pf = with_point(out.load_pf, along(grid.load_pf, j, 0.5));
    return out;
}

namespace {

std::vector<double> midpoints(const std::vector<double> &axis) {
    std::vector<double> out;
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        out.push_back(along(axis, i, 0.5));
    return out;
}

std::vector<double> scaled(const std::vector<double> &values, double factor) {
    std::vector<double> out;
    for (double value : values)
        out.push_back(value * factor);
    return out;
}

}  // namespace

std::set<OutputEdge> output_edges(const CellInfo &cell) {
    std::set<OutputEdge> edges;
    for (auto &arc : cell.arcs) {
        if (arc.type != "combinational_rise")
            edges.insert({arc.output, false});
        if (arc.type != "rising_edge")
            edges.insert({arc.output, true});
    }
    return edges;
}

std::vector<ProbeCorner> probe_corners(const CellInfo &cell, ProbeCorner fresh, std::vector<ProbeCorner> aged,
                                       const std::map<OutputEdge, std::string> &slowest) {
    fresh.edges = output_edges(cell);
    for (auto &probe : aged)
        probe.edges.clear();
    for (auto &edge : fresh.edges) {
        std::string name = edge.first + (edge.second ? " rise" : " fall");
        auto found = slowest.find(edge);
        if (found == slowest.end())
            throw std::invalid_argument(cell.name + " " + name + " has no slowest aged corner");
        auto probe = std::find_if(aged.begin(), aged.end(),
                                  [&](const ProbeCorner &each) { return each.corner->name == found->second; });
        if (probe == aged.end())
            throw std::invalid_argument(cell.name + " " + name + " is slowest at " + found->second +
                                        ", which is not an aged corner of make grids");
        probe->edges.insert(edge);
    }
    for (auto &[edge, corner] : slowest)
        if (!fresh.edges.count(edge))
            throw std::invalid_argument(cell.name + " has no output edge " + edge.first + (edge.second ? " rise" : " fall") +
                                        ", which is slowest at " + corner);

    std::vector<ProbeCorner> corners{fresh};
    corners.insert(corners.end(), aged.begin(), aged.end());
    return corners;
}

void mark_centre(const CentreMiss &miss, const Bound &bound, CentreRule rule, Marks &marks) {
    if (rule == CentreRule::both) {
        marks.slew.insert(miss.slew);
        marks.load.insert(miss.load);
        return;
    }
    // A slew line through the centre puts grid points on both load lines, and a load line puts them on
    // both slew lines; the centre then lies halfway between the two
    double by_slew = (miss.slew_edges[0] + miss.slew_edges[1]) / 2, by_load = (miss.load_edges[0] + miss.load_edges[1]) / 2;
    bool slew_holds = bound.holds(by_slew, miss.centre), load_holds = bound.holds(by_load, miss.centre);
    if ((slew_holds && marks.slew.count(miss.slew)) || (load_holds && marks.load.count(miss.load)))
        return;
    if (slew_holds && (!load_holds || bound.excess(by_slew, miss.centre) <= bound.excess(by_load, miss.centre)))
        marks.slew.insert(miss.slew);
    else if (load_holds)
        marks.load.insert(miss.load);
    else {
        marks.slew.insert(miss.slew);
        marks.load.insert(miss.load);
    }
}

Grids refine_grids(const Setup &setup, const CellInfo &cell, Grids grids, const std::vector<ProbeCorner> &corners,
                   const std::string &folder, std::vector<ProbeMiss> &misses, CentreRule rule, int passes) {
    Bound half = Bound{}.halved();
    for (int pass = 0; pass < passes; ++pass) {
        std::map<GridKey, Marks> marks;
        std::vector<std::pair<GridKey, CentreMiss>> centres;
        for (auto &probe : corners) {
            if (probe.edges.empty())
                continue;
            auto ports = subckt_ports(probe.netlist, cell.name);
            CellInfo gridded = cell;
            gridded.grids = grids;
            std::string where = folder + "/" + probe.corner->name + "/pass" + std::to_string(pass);
            std::string label = probe.corner->name + " " + cell.name + " pass " + std::to_string(pass);

            // SCREENING
            std::vector<ArcDeck> arcs;
            std::vector<std::string> names;
            std::vector<ArcRun> screens;
            for (auto &info : cell.arcs) {
                if (info.type == "combinational_rise")
                    continue;
                const Grid &grid = grid_of(grids, info.output, info.related, cell.name);
                arcs.push_back({&gridded, info.output, info.related, arc_states(cell, info), info.type == "rising_edge"});
                names.push_back(info.output + "_" + info.related + "_" + (info.sense.empty() ? info.type : info.sense));
                if (arcs.back().states.size() > 1)
                    screens.push_back({arcs.back(),
                                       {{masks_of(arcs.back().states), {grid.slew_ns.front() * 1e-9, grid.slew_ns.back() * 1e-9},
                                         {grid.load_pf.front() * 1e-12, grid.load_pf.back() * 1e-12}}},
                                       names.back() + "_screen", std::nullopt});
            }
            auto screened = run_arcs(setup, *probe.corner, screens, probe.netlist, ports, where, label);
            for (size_t a = 0, k = 0; a < arcs.size(); ++a) {
                if (arcs[a].states.size() < 2)
                    continue;
                std::vector<SideState> kept;
                for (size_t s : screened_states(arcs[a], screened[k++], 4))
                    kept.push_back(arcs[a].states[s]);
                arcs[a].states = kept;
            }

            // GRID AND MIDPOINTS
            std::vector<ArcRun> runs;
            for (size_t a = 0; a < arcs.size(); ++a) {
                const Grid &grid = grid_of(grids, arcs[a].output, arcs[a].related, cell.name);
                auto masks = masks_of(arcs[a].states);
                auto slews = scaled(grid.slew_ns, 1e-9), loads = scaled(grid.load_pf, 1e-12);
                auto mid_slews = scaled(midpoints(grid.slew_ns), 1e-9), mid_loads = scaled(midpoints(grid.load_pf), 1e-12);
                runs.push_back({arcs[a], {{masks, slews, loads}}, names[a] + "_grid", std::nullopt});
                runs.push_back({arcs[a], {{masks, mid_slews, loads}, {masks, slews, mid_loads}, {masks, mid_slews, mid_loads}},
                                names[a] + "_probe", std::nullopt});
            }
            auto found = run_arcs(setup, *probe.corner, runs, probe.netlist, ports, where, label);

            for (size_t a = 0; a < arcs.size(); ++a) {
                const ArcDeck &arc = arcs[a];
                GridKey key{arc.output, arc.related};
                const Grid &grid = grids.at(key);
                ArcResult tables = assemble(arc, grid, found[2 * a], probe.corner->vdd);
                const auto &sweeps = runs[2 * a + 1].sweeps;
                const auto &probed = found[2 * a + 1];
                size_t states = arc.states.size();

                for (bool rise : {true, false}) {
                    if (rise && arc.edge && !declares_return(cell, arc.output, arc.related))
                        continue;
                    if (!probe.judges(arc.output, rise))
                        continue;
                    for (bool delay : {true, false}) {
                        const Table &table = delay ? (rise ? tables.cell_rise : tables.cell_fall)
                                                   : (rise ? tables.rise_transition : tables.fall_transition);
                        const char *name = delay ? (rise ? "cell_rise" : "cell_fall") : (rise ? "rise_transition" : "fall_transition");
                        // What ngspice gave at each point of each of the three sweeps, and whether the table missed it
                        std::vector<std::vector<std::vector<double>>> measured(sweeps.size());
                        std::vector<std::vector<std::vector<bool>>> missed(sweeps.size());
                        size_t at = 0;
                        for (size_t s = 0; s < sweeps.size(); ++s) {
                            auto &sweep = sweeps[s];
                            measured[s].assign(sweep.slews_s.size(), std::vector<double>(sweep.loads_f.size()));
                            missed[s].assign(sweep.slews_s.size(), std::vector<bool>(sweep.loads_f.size()));
                            for (size_t i = 0; i < sweep.slews_s.size(); ++i)
                                for (size_t j = 0; j < sweep.loads_f.size(); ++j) {
                                    // Points run state by state, so gather one point of each state
                                    std::vector<const PointMeasure *> by_state;
                                    for (size_t k = 0; k < states; ++k)
                                        by_state.push_back(&probed[at + (k * sweep.slews_s.size() + i) * sweep.loads_f.size() + j]);
                                    double slew_ns = sweep.slews_s[i] * 1e9, load_pf = sweep.loads_f[j] * 1e12;
                                    double spice = delay ? choose(arc, by_state, rise).second->delay_s * 1e9
                                                         : largest_slew_s(arc, by_state, rise) * 1e9;
                                    double model = interpolate(table, slew_ns, load_pf);
                                    measured[s][i][j] = spice;
                                    if (half.holds(model, spice))
                                        continue;
                                    missed[s][i][j] = true;
                                    misses.push_back({probe.corner->name, arc.output, arc.related, name, slew_ns, load_pf, model, spice});
                                    if (s == 0)
                                        marks[key].slew.insert(i);
                                    else if (s == 1)
                                        marks[key].load.insert(j);
                                }
                            at += states * sweep.slews_s.size() * sweep.loads_f.size();
                        }
                        for (size_t i = 0; i < measured[2].size(); ++i)
                            for (size_t j = 0; j < measured[2][i].size(); ++j)
                                if (missed[2][i][j])
                                    centres.push_back({key,
                                                       {i, j, measured[2][i][j],
                                                        {measured[0][i][j], measured[0][i][j + 1]},
                                                        {measured[1][i][j], measured[1][i + 1][j]}}});
                    }
                }
            }
        }
        // Centres last, once every edge probe of the pass has marked its axis
        for (auto &[key, centre] : centres)
            mark_centre(centre, half, rule, marks[key]);

        bool changed = false;
        for (auto &[key, mark] : marks) {
            if (mark.slew.empty() && mark.load.empty())
                continue;
            grids[key] = split_marked(grids.at(key), mark);
            changed = true;
        }
        if (!changed)
            break;
    }
    return grids;
}

}  // namespace justa
