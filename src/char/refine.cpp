#include "char/refine.h"

#include "common/limits.h"
#include "spice/netlist.h"

#include <set>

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

std::map<std::string, Grid> refine_grids(const Setup &setup, const CellInfo &cell, std::map<std::string, Grid> grids,
                                         const std::vector<ProbeCorner> &corners, const std::string &folder,
                                         std::vector<ProbeMiss> &misses, int passes) {
    Bound half = Bound{}.halved();
    for (int pass = 0; pass < passes; ++pass) {
        std::map<std::string, Marks> marks;
        for (auto &probe : corners) {
            auto ports = subckt_ports(probe.netlist, cell.name);
            CellInfo gridded = cell;
            gridded.grids = grids;
            for (auto &info : cell.arcs) {
                const Grid &grid = grids.at(info.output);
                ArcDeck arc{&gridded, info.output, info.related, sensitising_states(cell, info.output, info.related)};
                std::vector<unsigned> masks;
                for (auto &state : arc.states)
                    masks.push_back(state.mask);
                std::string where = folder + "/" + probe.corner->name + "/pass" + std::to_string(pass) + "/" + info.output + "_" + info.related;

                auto slews = scaled(grid.slew_ns, 1e-9), loads = scaled(grid.load_pf, 1e-12);
                auto mid_slews = midpoints(grid.slew_ns), mid_loads = midpoints(grid.load_pf);
                auto on_grid = run_arc(setup, *probe.corner, arc, probe.netlist, ports, {{masks, slews, loads}}, where + "/grid");
                ArcResult tables = assemble(arc, grid, on_grid, probe.corner->vdd);

                std::vector<Sweep> sweeps = {{masks, scaled(mid_slews, 1e-9), loads},
                                             {masks, slews, scaled(mid_loads, 1e-12)},
                                             {masks, scaled(mid_slews, 1e-9), scaled(mid_loads, 1e-12)}};
                auto probed = run_arc(setup, *probe.corner, arc, probe.netlist, ports, sweeps, where + "/probe");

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
                                auto [state, edge] = choose(arc, by_state, rise);
                                std::pair<const char *, std::pair<const Table *, double>> checks[] = {
                                    {rise ? "cell_rise" : "cell_fall", {rise ? &tables.cell_rise : &tables.cell_fall, edge->delay_s * 1e9}},
                                    {rise ? "rise_transition" : "fall_transition",
                                     {rise ? &tables.rise_transition : &tables.fall_transition, edge->slew_s * 1e9}}};
                                for (auto &[name, check] : checks) {
                                    double model = interpolate(*check.first, slew_ns, load_pf);
                                    if (half.holds(model, check.second))
                                        continue;
                                    misses.push_back({probe.corner->name, info.output, info.related, name, slew_ns, load_pf, model, check.second});
                                    if (s != 1)
                                        marks[info.output].slew.insert(i);
                                    if (s != 0)
                                        marks[info.output].load.insert(j);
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
