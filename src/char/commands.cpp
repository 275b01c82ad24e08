#include "char/commands.h"

#include "char/characterise.h"
#include "char/refine.h"
#include "common/error.h"
#include "common/files.h"
#include "common/json_file.h"
#include "common/workloads.h"
#include "spice/netlist.h"

#include <fmt/format.h>
#include <iostream>
#include <memory>
#include <sys/resource.h>

namespace justa {

using nlohmann::json;

namespace {

struct Options {
    Target target;
    std::string netlist, work, arc, into;
    std::string netlists, shifts;
    std::vector<std::string> corners;
    int passes = 2;
    std::string centre = "axis";
    double slew_ns = 0, load_pf = 0;
};

double cpu_seconds(const rusage &usage) {
    return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

void characterise_cell(Project &project, const Options &options) {
    const Target &target = options.target;
    auto &corner = project.corners.corner(target.corner);
    CellInfo cell = project.cell(target.cell);
    std::optional<ArcName> only;
    if (!options.arc.empty()) {
        if (options.into.empty())
            throw InputError("--arc", "needs --into, the tables of the whole cell that the arc is put in");
        only = arc_name(options.arc);
    }
    auto result = characterise(project.setup, corner, cell, project.grids(target.cell), options.netlist, options.work, only);
    if (only) {
        auto measured = result;
        result = cell_result_from(read_json(options.into), options.into);
        if (result.cell != target.cell || result.corner != target.corner)
            throw InputError(options.into, "holds " + result.cell + " at " + result.corner + ", not " + target.cell + " at " +
                                               target.corner);
        result.arcs = replace_arcs(result.arcs, measured.arcs, options.into);
        result.capacitance_pf[only->related] = measured.capacitance_pf.at(only->related);
        result.capacitance_largest_pf[only->related] = measured.capacitance_largest_pf.at(only->related);
    }
    write_json(target.out, to_json(result));

    // CPU figures for make bench: ngspice runs as this process's children
    size_t entries = 0;
    for (auto &arc : result.arcs)
        entries += arc.fall_power.index_1.size() * arc.fall_power.index_2.size();
    rusage self{}, children{};
    getrusage(RUSAGE_SELF, &self);
    getrusage(RUSAGE_CHILDREN, &children);
    std::cerr << fmt::format("{} {}: {} table entries, ngspice {:.2f} CPU-s, justa {:.2f} CPU-s\n", target.corner, target.cell,
                             entries, cpu_seconds(children), cpu_seconds(self));
}

// The points characterise will run, after the screening and probe decks that it runs first
void plan(Project &project, const Options &options) {
    const Target &target = options.target;
    auto &corner = project.corners.corner(target.corner);
    auto found = plan_cell(project.setup, corner, project.cell(target.cell), project.grids(target.cell), options.netlist,
                           options.work);
    const PointCount &points = found.points;
    json arcs = json::array();
    for (auto &arc : found.arcs)
        arcs.push_back({{"arc", arc.name}, {"states", arc.states}, {"kept", arc.kept}});
    write_json(target.out, {{"cell", target.cell}, {"corner", target.corner}, {"points", points.total()}, {"screen", points.screen},
                            {"sweep", points.sweep}, {"arcs", arcs}});
    std::cout << fmt::format("{} {}: {} points (screen {}, sweep {})\n", target.corner, target.cell, points.total(), points.screen,
                             points.sweep);
}

int grids(Project &project, const Options &options) {
    const std::string &cell_name = options.target.cell;
    CellInfo cell = project.cell(cell_name);
    const std::string &fresh = project.corners.grid_fresh;
    if (fresh.empty())
        throw InputError(project.at(project.corners_path), "[grids] needs a fresh corner");
    auto probe_at = [&](const Corner &corner) {
        return ProbeCorner{&corner, options.netlists + "/" + corner.name + "/" + cell_name + ".sp", {}};
    };

    // SLOWEST AGED CORNER
    // Every aged corner of the set runs each timing group at its grid's four corner entries, and each
    // output edge is probed at the corner that is slowest at most of them
    std::vector<ProbeCorner> aged;
    std::vector<CellResult> entries;
    for (auto &corner : project.corners.corners)
        if (corner.aged()) {
            aged.push_back(probe_at(corner));
            entries.push_back(corner_entries(project.setup, corner, cell, cell.grids, aged.back().netlist,
                                             options.work + "/" + corner.name + "/entries"));
        }
    if (aged.empty())
        throw InputError(project.at(project.corners_path), "has no aged corner to probe");
    std::map<OutputEdge, std::string> slowest;
    for (auto &edge : slowest_edges(entries, cell_name + " at the grid's corner entries")) {
        std::cout << edge_text(cell_name, edge) << "\n";
        slowest[{edge.output, edge.rise}] = edge.corner;
    }
    auto corners = probe_corners(cell, probe_at(project.corners.corner(fresh)), aged, slowest);
    for (auto &probe : corners) {
        if (probe.edges.empty() && probe.corner->aged())
            continue;
        std::string edges;
        for (auto &[output, rise] : probe.edges)
            edges += (edges.empty() ? "" : ", ") + output + (rise ? " rise" : " fall");
        std::cout << fmt::format("grids {} {} probes {}\n", probe.corner->name, cell_name, edges.empty() ? "nothing" : edges);
    }

    // REFINEMENT
    std::vector<ProbeMiss> misses;
    auto rule = options.centre == "both" ? CentreRule::both : CentreRule::axis;
    auto refined = refine_grids(project.setup, cell, cell.grids, corners, options.work, misses, rule, options.passes);
    for (auto &miss : misses)
        std::cout << fmt::format("probe {} {} {}->{} {} at {:.5g} ns, {:.5g} pF: table {:.5f} ns, ngspice {:.5f} ns\n",
                                 miss.corner, cell_name, miss.related, miss.output, miss.table, miss.slew_ns, miss.load_pf,
                                 miss.model_ns, miss.spice_ns);
    std::string source = project.cells.cell(cell_name).from_kit() ? cell_name : project.cells.cell(cell_name).grid_from;
    write_atomic(options.target.out, grids_text(cell_name, refined,
                                                "Generated by make grids (justa grids, " + std::to_string(options.passes) +
                                                    " passes, centre misses marked by " + options.centre +
                                                    "): each timing group's index grid of " + source +
                                                    " in the shipped tt library, refined by midpoint probes. Do not edit."));
    size_t points = 0;
    for (auto &[key, grid] : refined) {
        std::cout << fmt::format("grid {} {}->{} {} by {}\n", cell_name, key.related, key.output, grid.slew_ns.size(), grid.load_pf.size());
        points += grid.slew_ns.size() * grid.load_pf.size();
    }
    std::cout << fmt::format("grid {} {} points over {} grids\n", cell_name, points, refined.size());
    return 0;
}

// A clocked cell's delay at one point, fresh and aged at each corner, against the fresh corner of the same
// temperature and supply; duty and dVth of every device at each aged corner. Reported, not gated.
int sensing(Project &project, const Options &options) {
    const std::string &cell_name = options.target.cell;
    const std::vector<std::string> &corners = options.corners;
    CellInfo cell = project.cell(cell_name);
    for (auto &corner_name : corners) {
        if (!project.corners.corner(corner_name).aged())
            continue;
        auto shift = read_json(options.shifts + "/" + corner_name + "/" + cell_name + ".json");
        std::cout << fmt::format("devices {} {}:", corner_name, cell_name);
        for (auto &device : shift.at("devices"))
            std::cout << fmt::format(" {} d={:.4f} {:.1f}mV", device.at("name").get<std::string>(), device.at("duty").get<double>(),
                                     device.at("dvth_v").get<double>() * 1e3);
        std::cout << "\n";
    }

    std::map<std::string, std::map<std::string, double>> delays;  // corner, output
    for (auto &corner_name : corners) {
        auto &corner = project.corners.corner(corner_name);
        std::string netlist = options.netlists + "/" + corner_name + "/" + cell_name + ".sp";
        auto ports = subckt_ports(netlist, cell_name);
        std::vector<ArcRun> runs;
        for (auto &info : cell.arcs) {
            if (info.type != "rising_edge")
                continue;
            ArcDeck arc{&cell, info.output, info.related, arc_states(cell, info), true};
            Sweep point{masks_of(arc.states), {options.slew_ns * 1e-9}, {options.load_pf * 1e-12}};
            runs.push_back({arc, {point}, info.output + "_" + info.related, std::nullopt});
        }
        if (runs.empty())
            throw std::invalid_argument(cell_name + " has no rising_edge arc");
        auto found = run_arcs(project.setup, corner, runs, netlist, ports, options.work + "/" + corner_name,
                              corner_name + " sensing");
        for (size_t r = 0; r < runs.size(); ++r) {
            double slowest = 0;
            for (auto &point : found[r])
                slowest = std::max(slowest, point.edge[0].delay_s);
            delays[corner_name][runs[r].arc.output] = slowest * 1e12;
        }
    }

    for (auto &corner_name : corners) {
        auto &corner = project.corners.corner(corner_name);
        const Corner *fresh = nullptr;
        for (auto &other : corners) {
            auto &candidate = project.corners.corner(other);
            if (!candidate.aged() && candidate.temperature_k == corner.temperature_k && candidate.vdd == corner.vdd)
                fresh = &candidate;
        }
        for (auto &[output, delay_ps] : delays.at(corner_name)) {
            std::cout << fmt::format("sensing {} {} at {:g} ns, {:g} pF, {}: {:.2f} ps", cell_name, output, options.slew_ns,
                                     options.load_pf, corner_name, delay_ps);
            if (fresh && fresh != &corner)
                std::cout << fmt::format(", {:+.2f}% against {}", 100 * (delay_ps / delays.at(fresh->name).at(output) - 1),
                                         fresh->name);
            std::cout << "\n";
        }
    }
    return 0;
}

}  // namespace

void add_char_commands(CLI::App &app, Project &project, Subcommands &commands) {
    auto options = std::make_shared<Options>();
    auto with_project = [&project, options](int (*run)(Project &, const Options &)) {
        return [&project, options, run] {
            project.load();
            return run(project, *options);
        };
    };

    auto *char_command = app.add_subcommand("characterise", "tables of one cell at one corner");
    add_target(char_command, options->target, true, true);
    char_command->add_option("--netlist", options->netlist)->required();
    char_command->add_option("--work", options->work)->required();
    char_command->add_option("--arc", options->arc, "RELATED:OUTPUT, to measure that arc alone");
    char_command->add_option("--into", options->into, "with --arc, the cell's tables that the arc replaces its own in");
    commands.push_back({char_command, with_project([](Project &project, const Options &options) {
                            characterise_cell(project, options);
                            return 0;
                        })});

    auto *plan_command = app.add_subcommand("plan", "run the screening decks and count the points characterise will run");
    add_target(plan_command, options->target, true, true);
    plan_command->add_option("--netlist", options->netlist)->required();
    plan_command->add_option("--work", options->work)->required();
    commands.push_back({plan_command, with_project([](Project &project, const Options &options) {
                            plan(project, options);
                            return 0;
                        })});

    auto *grids_command = app.add_subcommand("grids", "refine a cell's index grids");
    add_target(grids_command, options->target, true, false);
    grids_command->add_option("--netlists", options->netlists)->required();
    grids_command->add_option("--work", options->work)->required();
    grids_command->add_option("--passes", options->passes, "refinement passes");
    grids_command->add_option("--centre", options->centre, "how a centre miss marks its intervals: axis, or both")
        ->check(CLI::IsMember({"axis", "both"}));
    commands.push_back({grids_command, with_project(grids)});

    auto *sensing_command = app.add_subcommand("sensing", "a clocked cell's delay fresh and aged at one point");
    sensing_command->add_option("--cell", options->target.cell)->required();
    sensing_command->add_option("--corners", options->corners)->required();
    sensing_command->add_option("--netlists", options->netlists)->required();
    sensing_command->add_option("--shifts", options->shifts)->required();
    sensing_command->add_option("--slew", options->slew_ns)->required();
    sensing_command->add_option("--load", options->load_pf)->required();
    sensing_command->add_option("--work", options->work)->required();
    commands.push_back({sensing_command, with_project(sensing)});
}

}  // namespace justa
