#include "verify/commands.h"

#include "bti/stress.h"
#include "common/error.h"
#include "common/files.h"
#include "common/json_file.h"
#include "verify/derate.h"
#include "verify/derate_check.h"
#include "verify/duty.h"
#include "verify/merge.h"
#include "verify/paths.h"
#include "verify/pending.h"
#include "verify/pin_load.h"
#include "verify/specify.h"
#include "verify/unseen.h"

#include <algorithm>
#include <fmt/format.h>
#include <fmt/ranges.h>
#include <iostream>
#include <memory>
#include <set>

namespace justa {

using nlohmann::json;

namespace {

int unseen(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &liberty_path,
           const std::string &netlist_path, const std::string &out, const std::string &work, const std::string &only_arc) {
    auto &corner = project.corners.corner(corner_name);
    std::optional<ArcName> only;
    if (!only_arc.empty())
        only = arc_name(only_arc);
    auto checks = check_unseen(project.setup, corner, project.cells.cell(cell_name), project.grids(cell_name), liberty_path,
                               netlist_path, work, only);
    Bound bound;
    json report = json::array();
    int failed = 0;
    for (auto &check : checks) {
        auto entry = to_json(check, bound);
        report.push_back(entry);
        bool pass = entry["pass"].get<bool>();
        failed += !pass;
        std::cout << fmt::format("unseen {} {} {}->{} {}: worst {:+.2f}% ({:+.2f} ps) in grid cell {},{} of {} points {}\n",
                                 corner_name, cell_name, check.related, check.output, check.table,
                                 entry["worst_error_pct"].get<double>(), entry["worst_error_ps"].get<double>(),
                                 entry["worst_slew_interval"].get<size_t>(), entry["worst_load_interval"].get<size_t>(),
                                 check.points.size(), pass ? "pass" : "FAIL");
    }
    // A miss is a verdict, not a failed run: make leaves the cell out and the gate judges the list
    json arc = only ? json(only->related + ":" + only->output) : json(nullptr);
    write_json(out, {{"cell", cell_name}, {"corner", corner_name}, {"arc", arc}, {"pass", failed == 0}, {"tables", report}});
    return 0;
}

int pin_load(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &liberty_path,
             const std::string &netlist_path, const std::string &out, const std::string &work) {
    auto &corner = project.corners.corner(corner_name);
    auto checks = check_pin_load(project.setup, corner, project.cells.cell(cell_name), liberty_path, netlist_path, work);
    json report = json::array();
    int failed = 0;
    for (auto &check : checks) {
        auto entry = to_json(check);
        report.push_back(entry);
        bool pass = entry["pass"].get<bool>();
        failed += !pass;
        std::cout << fmt::format("pin-load {} {} {} {} {}: real {:.1f} ps (state {}), {:.3f} fF gives {:.1f} ps, {:+.2f}% {}\n",
                                 corner_name, cell_name, check.pin, entry["edge"].get<std::string>(),
                                 driver_label(check.driver), check.real_s() * 1e12,
                                 check.states.at(check.slowest).state, check.capacitance_pf * 1e3, check.plain_s * 1e12,
                                 entry["error_pct"].get<double>(), pass ? "pass" : "FAIL");
    }
    // A miss is a verdict, not a failed run: the gate in make check judges it against the list
    write_json(out, {{"cell", cell_name}, {"corner", corner_name}, {"driver_slew_ns", driver_slew_s * 1e9},
                     {"output_load_pf", output_load_f * 1e12}, {"pass", failed == 0}, {"checks", report}});
    return 0;
}


// GATE
int gate(const std::string &pending_path, const std::vector<std::string> &configuration_paths,
         const std::vector<std::string> &unseen_reports, const std::vector<std::string> &pin_load_reports) {
    auto rows = read_pending_text(read_text(pending_path), pending_path);
    std::vector<Configuration> configurations;
    for (auto &path : configuration_paths)
        configurations.push_back(read_configuration(path));
    std::cout << "Open items in " << pending_path << ":\n";
    for (auto &row : rows)
        std::cout << "  " << row.key << "  " << row.reason << "\n";

    std::vector<Miss> left_out;
    for (auto &path : unseen_reports) {
        auto report = read_json(path);
        auto verdict = unseen_verdict(report, path);
        if (verdict.pass)
            continue;
        std::string cell = report.value("cell", ""), corner = report.value("corner", "");
        if (cell.empty() || corner.empty())
            throw InputError(path, "names no cell or corner");
        std::cout << cell << " at " << corner << " is left out of the library: " << verdict.summary << "\n";
        for (auto &key : left_out_keys(cell, corner, configurations))
            left_out.push_back({key, verdict.summary});
    }

    std::vector<Miss> misses;
    std::set<std::string> checked;
    for (auto &path : pin_load_reports) {
        auto report = read_json(path);
        auto more = pin_load_misses(report, path);
        misses.insert(misses.end(), more.begin(), more.end());
        checked.insert(report.at("cell").get<std::string>());
    }
    for (auto &miss : misses)
        std::cout << "listed miss " << miss.key << " " << miss.summary << "\n";
    for (auto &row : unjudged_pin_load_rows(rows, checked))
        std::cout << row.key << " is not judged here: no pin-load report of its cell was read\n";

    auto errors = gate_errors(rows, left_out, misses, checked, configurations, pending_path);
    for (auto &error : errors)
        std::cerr << "error: " << error << "\n";
    return errors.empty() ? 0 : 1;
}

int specify(Project &project, const std::string &cell_name, const std::string &liberty_path, const std::string &verilog,
            double slew_ns, double load_pf) {
    auto delays = specify_delays(read_text(project.at(verilog)), verilog);
    auto library = read_cell_liberty(liberty_path);
    auto group = library.named("cell", cell_name);
    if (!group)
        throw InputError(liberty_path, "has no cell " + cell_name);
    auto report = check_specify(delays, *group, slew_ns, load_pf, liberty_path);
    for (auto &check : report.checks)
        std::cout << fmt::format("specify {} {} => {} {}: Verilog {:.3f} ns, table {:.4f} ns {}\n", cell_name, check.related,
                                 check.output, check.table, check.verilog_ns, check.table_ns, check.pass ? "pass" : "FAIL");
    for (auto &problem : report.problems)
        std::cerr << verilog << ": " << problem << "\n";
    return report.pass() ? 0 : 1;
}

// FIGURES

int paths(Project &project, const std::string &corner_name, const std::string &liberty_path, const std::string &paths_file,
          const std::vector<std::string> &chosen, const std::string &netlists, const std::string &out, const std::string &work) {
    auto &corner = project.corners.corner(corner_name);
    json report = json::array();
    int failed = 0;
    std::map<std::string, CellInfo> cells;
    for (auto &source : project.cells.cells)
        cells.emplace(source.name, project.cell(source.name));
    auto specs = read_paths(project.at(paths_file), cells);
    require_paths(specs, chosen, paths_file);
    for (auto &spec : specs) {
        for (auto &name : spec.corners)
            project.corners.corner(name);
        if (!chosen.empty() && std::find(chosen.begin(), chosen.end(), spec.name) == chosen.end()) {
            std::cout << fmt::format("path {} is not timed in this run, which names {}\n", spec.name, fmt::join(chosen, ", "));
            continue;
        }
        if (!spec.corners.empty() && std::find(spec.corners.begin(), spec.corners.end(), corner_name) == spec.corners.end()) {
            std::cout << fmt::format("path {} is timed at {} only\n", spec.name, fmt::join(spec.corners, ", "));
            continue;
        }
        std::map<std::string, std::string> files;
        for (auto &instance : spec.instances)
            files[instance.cell] = netlists + "/" + instance.cell + ".sp";
        auto spice = spice_path(project.setup, corner, spec, files, work + "/" + spec.name);

        // Both analyses against the one ngspice run
        for (bool earliest : {false, true}) {
            std::string analysis = earliest ? "early" : "late";
            auto sta = sta_path(project.root, spec, liberty_path, work + "/" + spec.name, {"", earliest, analysis});
            for (auto &edge : spec.edges) {
                bool rise = edge == "rise";
                double model = rise ? sta.rise_ns : sta.fall_ns, reference = rise ? spice.rise_ns : spice.fall_ns;
                double error = error_pct(model, reference);
                bool pass = path_passes(model, reference);
                failed += !pass;
                std::cout << fmt::format("path {} {} from {} {} {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, {:+.2f}% {}\n",
                                         corner_name, spec.name, spec.from, edge, analysis, model, reference, error,
                                         pass ? "pass" : "FAIL");

                // Stages are reported, not gated
                json stages = json::array();
                for (auto &stage : compare_stages(sta, spice, rise)) {
                    stages.push_back({{"net", stage.net}, {"sta_ns", stage.sta_ns}, {"ngspice_ns", stage.spice_ns},
                                      {"error_pct", stage.arrival_error_pct}, {"stage_sta_ns", stage.stage_sta_ns},
                                      {"stage_ngspice_ns", stage.stage_spice_ns}, {"stage_error_pct", stage.stage_error_pct}});
                    std::cout << fmt::format("stage {} {} from {} {} {} at {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, "
                                             "arrival {:+.2f}%, stage {:+.2f}%\n",
                                             corner_name, spec.name, spec.from, edge, analysis, stage.net, stage.sta_ns,
                                             stage.spice_ns, stage.arrival_error_pct, stage.stage_error_pct);
                }
                report.push_back({{"path", spec.name}, {"corner", corner_name}, {"edge", edge}, {"analysis", analysis},
                                  {"sta_ns", model}, {"ngspice_ns", reference}, {"error_pct", error}, {"pass", pass},
                                  {"stages", stages}});
            }
        }
    }
    write_json(out, report);
    return failed ? 1 : 0;
}

// DERATE

// The corner of a library named justa_CORNER
std::string library_corner(const LibGroup &file, const std::string &path) {
    const LibGroup &library = library_of(file, path);
    if (library.names.empty())
        throw InputError(path, "holds no named library");
    std::string name = unquoted(library.names[0]);
    if (name.rfind("justa_", 0) != 0)
        throw InputError(path, "library " + name + " is not named justa_CORNER");
    return name.substr(6);
}

json factor_json(const DerateFactor &factor, double written) {
    return {{"ratio", factor.ratio}, {"written", written}, {"corner", factor.at.corner}, {"arc", factor.at.arc},
            {"slew_ns", factor.at.slew_ns}, {"load_pf", factor.at.load_pf}, {"fresh_ns", factor.at.fresh_ns},
            {"aged_ns", factor.at.aged_ns}};
}

int derate(const std::string &name, const std::string &fresh_path, const std::vector<std::string> &aged_paths, double stated_ns,
           const std::string &out, const std::string &report_path) {
    auto fresh = read_liberty(fresh_path);
    std::string fresh_corner = library_corner(fresh, fresh_path);
    std::vector<std::vector<DerateClass>> sets;
    for (auto &path : aged_paths) {
        auto aged = read_liberty(path);
        sets.push_back(derate_classes(fresh, aged, library_corner(aged, path), stated_ns, path));
    }
    auto classes = worst_classes(sets, out);
    json report = json::array();
    for (auto &c : classes) {
        double late = late_written(c.late.ratio), early = early_written(c.early.ratio);
        std::cout << fmt::format("derate {} {} {}: late {:.4f} ({} {} at {:g} ns, {:g} fF), early {:.4f} ({} {} at {:g} ns, {:g} fF), "
                                 "{} entries\n",
                                 name, c.cell, c.rise ? "rise" : "fall", late, c.late.at.corner, c.late.at.arc, c.late.at.slew_ns,
                                 c.late.at.load_pf * 1e3, early, c.early.at.corner, c.early.at.arc, c.early.at.slew_ns,
                                 c.early.at.load_pf * 1e3, c.compared);
        report.push_back({{"cell", c.cell}, {"edge", c.rise ? "rise" : "fall"}, {"late", factor_json(c.late, late)},
                          {"early", factor_json(c.early, early)}, {"compared", c.compared}, {"not_positive", c.not_positive},
                          {"opposite_sign", c.opposite_sign}});
    }
    std::string title = fmt::format("Generated by make lib (justa derate) for {}, against {}. Do not edit.", name, fresh_corner);
    write_atomic(out, derate_sdc(classes, "justa_" + fresh_corner, stated_ns, title));
    write_json(report_path, {{"name", name}, {"fresh", fresh_corner}, {"stated_slew_ns", stated_ns}, {"classes", report}});
    return 0;
}

int derate_check(Project &project, const std::string &corner_name, const std::string &fresh, const std::string &aged,
                 const std::string &sdc, const std::vector<std::string> &paths_files, const std::vector<std::string> &left_out,
                 double stated_ns, const std::string &out, const std::string &work) {
    project.corners.corner(corner_name);
    std::map<std::string, CellInfo> cells;
    for (auto &source : project.cells.cells)
        cells.emplace(source.name, project.cell(source.name));
    std::vector<PathSpec> specs;
    for (auto &file : paths_files)
        for (auto &spec : read_paths(project.at(file), cells))
            specs.push_back(spec);
    require_paths(specs, left_out, fmt::format("{}", fmt::join(paths_files, ", ")));

    json report = json::array();
    int failed = 0;
    for (auto &spec : specs) {
        if (std::find(left_out.begin(), left_out.end(), spec.name) != left_out.end()) {
            std::cout << fmt::format("path {} is left out of the derate check\n", spec.name);
            continue;
        }
        if (!spec.corners.empty() && std::find(spec.corners.begin(), spec.corners.end(), corner_name) == spec.corners.end()) {
            std::cout << fmt::format("path {} is timed at {} only\n", spec.name, fmt::join(spec.corners, ", "));
            continue;
        }
        std::vector<DeratedPath> checks;
        try {
            checks = check_derated_path(project.root, spec, fresh, aged, sdc, stated_ns, work + "/" + spec.name);
        } catch (const std::invalid_argument &error) {
            throw RunError(error.what());
        }
        for (auto &check : checks) {
            failed += !check.pass();
            std::cout << fmt::format("derate {} {} {}: latest {:.4f} ns derated against {:.4f} ns aged ({:+.2f}%) {}, "
                                     "earliest {:.4f} against {:.4f} ({:+.2f}%) {}, largest slew {:.4f} ns {}\n",
                                     corner_name, spec.name, check.edge, check.derated_latest_ns, check.aged_latest_ns,
                                     check.late_pessimism_pct, check.late_pass ? "pass" : "FAIL", check.derated_earliest_ns,
                                     check.aged_earliest_ns, check.early_pessimism_pct, check.early_pass ? "pass" : "FAIL",
                                     check.largest_slew_ns, check.slew_pass ? "pass" : "FAIL (past the stated slew)");
            report.push_back({{"path", spec.name}, {"corner", corner_name}, {"edge", check.edge},
                              {"aged_latest_ns", check.aged_latest_ns}, {"derated_latest_ns", check.derated_latest_ns},
                              {"aged_earliest_ns", check.aged_earliest_ns}, {"derated_earliest_ns", check.derated_earliest_ns},
                              {"late_pessimism_pct", check.late_pessimism_pct},
                              {"early_pessimism_pct", check.early_pessimism_pct}, {"largest_slew_ns", check.largest_slew_ns},
                              {"pass", check.pass()}});
        }
    }
    if (report.empty())
        throw InputError(corner_name, "no path is timed at this corner");
    write_json(out, report);
    return failed ? 1 : 0;
}

int stress_check(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &out,
                 const std::string &work) {
    auto &corner = project.corners.corner(corner_name);
    auto workloads = read_workloads(project.at(project.workloads_path));
    CellInfo cell = project.cell(cell_name);
    Subckt fresh = project.fresh(cell_name);

    // The weighted figure comes from one set of one-cycle runs; only the weights change per workload
    const CellSource &source = project.cells.cell(cell_name);
    auto one_cycle = extract_stress(project.setup, corner, workloads, source, fresh, cell.inputs(), work + "/one_cycle");
    auto long_run = long_run_duties(project.setup, corner, workloads, source, fresh, cell.inputs(), work + "/long");
    json report = json::array();
    int failed = 0;
    for (auto &check : check_duties(one_cycle, long_run, workloads, work)) {
        failed += !check.pass;
        report.push_back({{"workload", check.workload}, {"device", check.device}, {"weighted", check.weighted},
                          {"long_run", check.long_run}, {"pass", check.pass}});
        std::cout << fmt::format("stress {} {} {} {}: weighted {:.4f}, long run {:.4f} {}\n", corner_name, cell_name,
                                 check.workload, check.device, check.weighted, check.long_run, check.pass ? "pass" : "FAIL");
    }
    write_json(out, report);
    return failed ? 1 : 0;
}

struct Options {
    Target target;
    std::string liberty, netlist, work, arc, paths, verilog, pending, report;
    std::vector<std::string> cells, configurations, unseen_reports, pin_load_reports, chosen, left_out;
    std::string header, cell_libraries, reports, fresh, sdc, name;
    std::vector<std::string> aged, paths_files;
    double slew_ns = 0, load_pf = 0;
};

}  // namespace

void add_check_commands(CLI::App &app, Project &project, Subcommands &commands) {
    auto options = std::make_shared<Options>();
    Target &target = options->target;

    auto *unseen_command = app.add_subcommand("unseen", "direct runs at fixed off-grid points");
    add_target(unseen_command, target, true, true);
    unseen_command->add_option("--liberty", options->liberty)->required();
    unseen_command->add_option("--netlist", options->netlist)->required();
    unseen_command->add_option("--work", options->work)->required();
    unseen_command->add_option("--arc", options->arc, "RELATED:OUTPUT, to check that arc alone");
    commands.push_back({unseen_command, [&project, options] {
                            project.load();
                            auto &o = *options;
                            return unseen(project, o.target.cell, o.target.corner, o.liberty, o.netlist, o.target.out, o.work, o.arc);
                        }});

    // 1 is a cell that missed; a report that cannot be read is 2, so that make never takes it for a miss
    auto *verdict_command = app.add_subcommand("verdict", "exit 0 where an unseen-point report passed, 1 where it failed");
    verdict_command->add_option("report", options->report)->required();
    verdict_command->add_option("--arc", options->arc, "RELATED:OUTPUT, for a report of that arc alone");
    commands.push_back({verdict_command, [options] {
                            try {
                                std::optional<ArcName> arc;
                                if (!options->arc.empty())
                                    arc = arc_name(options->arc);
                                return unseen_verdict(read_json(options->report), options->report, arc).pass ? 0 : 1;
                            } catch (const std::exception &error) {
                                std::cerr << "justa: error: " << error.what() << "\n";
                                return 2;
                            }
                        }});

    auto *merge_command = app.add_subcommand("merge", "a corner's library of the cells that passed their unseen points");
    add_target(merge_command, target, false, true);
    merge_command->add_option("--header", options->header)->required();
    merge_command->add_option("--cells", options->cells)->required();
    merge_command->add_option("--libraries", options->cell_libraries, "folder of CELL.lib")->required();
    merge_command->add_option("--reports", options->reports, "folder of CELL.unseen.json")->required();
    commands.push_back({merge_command, [options] {
                            std::vector<MergedCell> cells;
                            for (auto &cell : options->cells)
                                cells.push_back({cell, options->cell_libraries + "/" + cell + ".lib",
                                                 options->reports + "/" + cell + ".unseen.json"});
                            auto merged = merge_library(options->target.corner, options->header, cells);
                            for (auto &[cell, summary] : merged.left_out)
                                std::cout << "left out of " << options->target.corner << ": " << cell << " (" << summary << ")\n";
                            write_atomic(options->target.out, merged.text);
                            return 0;
                        }});

    auto *gate_command = app.add_subcommand("gate", "print the open items; fail on a miss that is not listed");
    gate_command->add_option("--pending", options->pending)->required();
    gate_command->add_option("--configs", options->configurations, "signoff configurations, which name the left-out keys")->required();
    gate_command->add_option("--unseen", options->unseen_reports, "unseen-point reports")->required();
    gate_command->add_option("--pin-load", options->pin_load_reports, "delay-matched pin check reports")->required();
    commands.push_back({gate_command, [options] {
                            return gate(options->pending, options->configurations, options->unseen_reports, options->pin_load_reports);
                        }});

    auto *pin_load_command = app.add_subcommand("pin-load", "written pin capacitance against the real pin under two drivers");
    add_target(pin_load_command, target, true, true);
    pin_load_command->add_option("--liberty", options->liberty)->required();
    pin_load_command->add_option("--netlist", options->netlist)->required();
    pin_load_command->add_option("--work", options->work)->required();
    commands.push_back({pin_load_command, [&project, options] {
                            project.load();
                            auto &o = *options;
                            return pin_load(project, o.target.cell, o.target.corner, o.liberty, o.netlist, o.target.out, o.work);
                        }});

    auto *paths_command = app.add_subcommand("paths", "timed paths in OpenSTA against ngspice");
    add_target(paths_command, target, false, true);
    paths_command->add_option("--liberty", options->liberty)->required();
    paths_command->add_option("--netlists", options->netlist)->required();
    paths_command->add_option("--paths", options->paths)->required();
    paths_command->add_option("--path", options->chosen, "the paths to time, by name; every path where none is named");
    paths_command->add_option("--work", options->work)->required();
    commands.push_back({paths_command, [&project, options] {
                            project.load();
                            auto &o = *options;
                            return paths(project, o.target.corner, o.liberty, o.paths, o.chosen, o.netlist, o.target.out, o.work);
                        }});

    auto *derate_command = app.add_subcommand("derate", "set_timing_derate per cell and input edge, from a fresh and aged libraries");
    derate_command->add_option("--name", options->name, "what the SDC is for, as its corner")->required();
    derate_command->add_option("--fresh", options->fresh, "the fresh library of the same temperature and supply")->required();
    derate_command->add_option("--aged", options->aged, "one aged library, or several to take the worst of")->required();
    derate_command->add_option("--slew", options->slew_ns, "the stated input slew, ns")->required();
    derate_command->add_option("--out", target.out, "the SDC")->required();
    derate_command->add_option("--report", options->report, "the factors and where each lies, JSON")->required();
    commands.push_back({derate_command, [options] {
                            auto &o = *options;
                            return derate(o.name, o.fresh, o.aged, o.slew_ns, o.target.out, o.report);
                        }});

    auto *derate_check_command = app.add_subcommand("derate-check", "OpenSTA with the fresh library and the SDC against the aged library");
    add_target(derate_check_command, target, false, true);
    derate_check_command->add_option("--fresh", options->fresh)->required();
    derate_check_command->add_option("--aged", options->liberty)->required();
    derate_check_command->add_option("--sdc", options->sdc)->required();
    derate_check_command->add_option("--paths", options->paths_files, "paths files")->required();
    derate_check_command->add_option("--leave-out", options->left_out, "paths of the files that this check does not time, by name");
    derate_check_command->add_option("--slew", options->slew_ns, "the stated input slew, ns")->required();
    derate_check_command->add_option("--work", options->work)->required();
    commands.push_back({derate_check_command, [&project, options] {
                            project.load();
                            auto &o = *options;
                            return derate_check(project, o.target.corner, o.fresh, o.liberty, o.sdc, o.paths_files, o.left_out,
                                                o.slew_ns, o.target.out, o.work);
                        }});

    auto *check_command = app.add_subcommand("stress-check", "long runs against the weighted duties");
    add_target(check_command, target, true, true);
    check_command->add_option("--work", options->work)->required();
    commands.push_back({check_command, [&project, options] {
                            project.load();
                            return stress_check(project, options->target.cell, options->target.corner, options->target.out,
                                                options->work);
                        }});

    auto *specify_command = app.add_subcommand("specify", "Verilog specify delays against a table entry");
    specify_command->add_option("--cell", target.cell)->required();
    specify_command->add_option("--liberty", options->liberty)->required();
    specify_command->add_option("--verilog", options->verilog)->required();
    specify_command->add_option("--slew", options->slew_ns)->required();
    specify_command->add_option("--load", options->load_pf)->required();
    commands.push_back({specify_command, [&project, options] {
                            project.load();
                            auto &o = *options;
                            return specify(project, o.target.cell, o.liberty, o.verilog, o.slew_ns, o.load_pf);
                        }});
}

}  // namespace justa
