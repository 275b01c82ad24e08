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

std::map<std::string, Grid> refine_grids(const Setup &setup, const CellInfo &cell, std::map<std::string, Grid> grids,
                                         const std::vector<ProbeCorner> &corners, const std::string &folder,
                                         std::vector<ProbeMiss> &misses, int passes) {
    Bound half = Bound{}.halved();
    for (int pass = 0; pass < passes; ++pass) {
        std::map<std::string, Marks> marks;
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
                const Grid &grid = grids.at(info.output);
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
                const Grid &grid = grids.at(arcs[a].output);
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
                const Grid &grid = grids.at(arc.output);
                ArcResult tables = assemble(arc, grid, found[2 * a], probe.corner->vdd);
                const auto &sweeps = runs[2 * a + 1].sweeps;
                const auto &probed = found[2 * a + 1];

                size_t at = 0;
                size_t states = arc.states.size();
                for (size_t s = 0; s < sweeps.size(); ++s) {
                    auto &sweep = sweeps[s];
                    for (size_t i = 0; i < sweep.slews_s.size(); ++i)
                        for (size_t j = 0; j < sweep.loads_f.size(); ++j) {
                            // Points run state by state, so gather one point of each state
                            std::vector<const PointMeasure *> by_state;
                            for (size_t k = 0; k < states; ++k)
                                by_state.push_back(&probed[at + (k * sweep.slews_s.size() + i) * sweep.loads_f.size() + j]);
                            double slew_ns = sweep.slews_s[i] * 1e9, load_pf = sweep.loads_f[j] * 1e12;
                            for (bool rise : {true, false}) {
                                if (rise && arc.edge && !declares_return(cell, arc.output, arc.related))
                                    continue;
                                if (!probe.judges(arc.output, rise))
                                    continue;
                                auto [state, edge] = choose(arc, by_state, rise);
                                std::pair<const char *, std::pair<const Table *, double>> checks[] = {
                                    {rise ? "cell_rise" : "cell_fall", {rise ? &tables.cell_rise : &tables.cell_fall, edge->delay_s * 1e9}},
                                    {rise ? "rise_transition" : "fall_transition",
                                     {rise ? &tables.rise_transition : &tables.fall_transition, largest_slew_s(arc, by_state, rise) * 1e9}}};
                                for (auto &[name, check] : checks) {
                                    double model = interpolate(*check.first, slew_ns, load_pf);
                                    if (half.holds(model, check.second))
                                        continue;
                                    misses.push_back({probe.corner->name, arc.output, arc.related, name, slew_ns, load_pf, model, check.second});
                                    if (s != 1)
                                        marks[arc.output].slew.insert(i);
                                    if (s != 0)
                                        marks[arc.output].load.insert(j);
                                }
                            }
                        }
                    at += states * sweep.slews_s.size() * sweep.loads_f.size();
                }
            }
        }
        bool changed = false;
        for (auto &[output, mark] : marks) {
            if (mark.slew.empty() && mark.load.empty())
                continue;
            grids[output] = split_marked(grids.at(output), mark);
            changed = true;
        }
        if (!changed)
            break;
    }
    return grids;
}

}  // namespace justa
