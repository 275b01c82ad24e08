#include "bti/rd_model.h"
#include "bti/stress.h"
#include "char/characterise.h"
#include "char/refine.h"
#include "common/config.h"
#include "common/error.h"
#include "common/files.h"
#include "liberty/writer.h"
#include "spice/netlist.h"
#include "spice/cache.h"
#include "spice/ngspice.h"
#include "spice/profile.h"
#include "verify/compare.h"
#include "verify/duty.h"
#include "verify/figures.h"
#include "verify/paths.h"
#include "verify/pending.h"
#include "verify/pin_load.h"
#include "verify/specify.h"
#include "verify/unseen.h"
#include "verify/workloads.h"

#include <CLI/CLI.hpp>
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <fmt/ranges.h>
#include <iostream>
#include <memory>
#include <sys/resource.h>

using namespace justa;
using nlohmann::json;

namespace {

// PROJECT
// Part of every cache key, so that a change in what the decks echo leaves old entries unused
const char *record_format = "justa edge records 1";

struct Project {
    std::string root = ".";
    std::string corners_path = "corners/corners.toml";
    std::string workloads_path = "corners/workloads.toml";
    std::string cells_path = "cells/cells.toml";

    CornerFile corners;
    CellFile cells;
    std::unique_ptr<LibGroup> kit_library;
    Header header;
    Setup setup;

    void load() {
        corners = read_corners(at(corners_path));
        cells = read_cells(at(cells_path));
        std::string liberty = expand_path(corners.kit.liberty);
        kit_library = std::make_unique<LibGroup>(read_liberty(liberty));
        header = read_header(*kit_library, liberty);
        setup.root = root;
        setup.kit = corners.kit;
        setup.reltol = corners.reltol;
        setup.thresholds = header.thresholds;
        if (!setup.cache.empty())
            setup.version = ngspice_version() + "\n" + record_format;
    }

    std::string at(const std::string &path) const {
        return std::filesystem::path(path).is_absolute() ? path : root + "/" + path;
    }

    CellInfo cell(const std::string &name) const {
        const CellSource &source = cells.cell(name);
        std::string liberty = expand_path(corners.kit.liberty);
        if (source.from_kit())
            return read_cell(*kit_library, name, liberty);
        std::string definition = at(source.definition);
        auto own = read_liberty(definition);
        CellInfo info = read_cell(own, name, definition);
        CellInfo donor = read_cell(*kit_library, source.grid_from, liberty);
        if (donor.grids.size() != 1)
            throw InputError(definition, "grid_from " + source.grid_from + " must have one output");
        for (auto &output : info.outputs())
            info.grids[output] = donor.grids.begin()->second;
        info.levels = source.levels;
        info.legal = source.legal;
        return info;
    }

    Subckt fresh(const std::string &name) const {
        const CellSource &source = cells.cell(name);
        return find_subckt(source.from_kit() ? expand_path(corners.kit.netlists) : at(source.netlist), name);
    }
};

json read_json(const std::string &path) {
    try {
        return json::parse(read_text(path));
    } catch (const json::parse_error &error) {
        throw InputError(path, error.what());
    }
}

void write_json(const std::string &path, const json &value) { write_atomic(path, value.dump(1) + "\n"); }

std::map<std::string, Grid> committed_grids(const Project &project, const std::string &cell) {
    return read_grids(project.at("corners/grids/" + cell + ".toml"));
}

// STAGES

void stress(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &out,
            const std::string &work) {
    auto &corner = project.corners.corner(corner_name);
    auto workloads = read_workloads(project.at(project.workloads_path));
    CellInfo cell = project.cell(cell_name);
    auto result = extract_stress(project.setup, corner, workloads, project.cells.cell(cell_name), project.fresh(cell_name),
                                 cell.inputs(), work);
    write_json(out, to_json(result));
}

void shift(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &stress_path,
           const std::string &out) {
    auto &corner = project.corners.corner(corner_name);
    Subckt cell = project.fresh(cell_name);
    RdModel model;
    json result{{"cell", cell_name}, {"corner", corner_name}, {"age_s", corner.age_s}, {"temperature_k", corner.temperature_k}};
    std::map<std::string, double> duties;
    if (corner.aged()) {
        auto stress = stress_from(read_json(stress_path), stress_path);
        if (stress.cell != cell_name || stress.corner != corner_name)
            throw InputError(stress_path, "holds " + stress.cell + " at " + stress.corner);
        for (auto &device : stress.devices)
            duties[device.name] = device.duty;
    }
    for (auto &device : cell.devices) {
        double duty = corner.aged() ? duties.at(device.name) : 0.0;
        double volts = model.shift(device.carrier, duty, corner.age_s, corner.temperature_k);
        result["devices"].push_back({{"name", device.name},
                                     {"carrier", device.carrier == Carrier::pfet ? "pfet" : "nfet"},
                                     {"duty", duty},
                                     {"dvth_v", volts}});
    }
    write_json(out, result);
}

void netlist(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &shift_path,
             const std::string &out) {
    Subckt cell = project.fresh(cell_name);
    auto shifts = read_json(shift_path);
    std::map<std::string, double> volts;
    try {
        if (shifts.at("cell") != cell_name || shifts.at("corner") != corner_name)
            throw InputError(shift_path, "is not for " + cell_name + " at " + corner_name);
        for (auto &device : shifts.at("devices"))
            volts[device.at("name").get<std::string>()] = device.at("dvth_v").get<double>();
    } catch (const json::exception &error) {
        throw InputError(shift_path, error.what());
    }
    write_atomic(out, write_aged(cell, volts, cell_name + " at " + corner_name + ", written by justa netlist"));
}

// RELATED:OUTPUT
ArcName arc_name(const std::string &text) {
    auto colon = text.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == text.size() || text.find(':', colon + 1) != std::string::npos)
        throw InputError("--arc", "'" + text + "' is not RELATED:OUTPUT");
    return {text.substr(0, colon), text.substr(colon + 1)};
}

void characterise_cell(Project &project, const std::string &cell_name, const std::string &corner_name,
                       const std::string &netlist_path, const std::string &out, const std::string &work,
                       const std::string &only_arc, const std::string &into) {
    auto &corner = project.corners.corner(corner_name);
    CellInfo cell = project.cell(cell_name);
    auto grids = committed_grids(project, cell_name);
    std::optional<ArcName> only;
    if (!only_arc.empty()) {
        if (into.empty())
            throw InputError("--arc", "needs --into, the tables of the whole cell that the arc is put in");
        only = arc_name(only_arc);
    }
    auto result = characterise(project.setup, corner, cell, grids, netlist_path, work, only);
    if (only) {
        auto measured = result;
        result = cell_result_from(read_json(into), into);
        if (result.cell != cell_name || result.corner != corner_name)
            throw InputError(into, "holds " + result.cell + " at " + result.corner + ", not " + cell_name + " at " + corner_name);
        result.arcs = replace_arcs(result.arcs, measured.arcs, into);
        result.capacitance_pf[only->related] = measured.capacitance_pf.at(only->related);
    }
    write_json(out, to_json(result));

    // CPU figures for make bench: ngspice runs as this process's children
    size_t entries = 0;
    for (auto &arc : result.arcs)
        entries += arc.fall_power.index_1.size() * arc.fall_power.index_2.size();
    rusage self{}, children{};
    getrusage(RUSAGE_SELF, &self);
    getrusage(RUSAGE_CHILDREN, &children);
    auto seconds = [](const rusage &usage) {
        return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    };
    std::cerr << fmt::format("{} {}: {} table entries, ngspice {:.2f} CPU-s, justa {:.2f} CPU-s\n", corner_name, cell_name, entries,
                             seconds(children), seconds(self));
}

// The points characterise will run, after the screening and probe decks that it runs first
void plan(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &netlist_path,
          const std::string &out, const std::string &work) {
    auto &corner = project.corners.corner(corner_name);
    auto found = plan_cell(project.setup, corner, project.cell(cell_name), committed_grids(project, cell_name), netlist_path, work);
    const PointCount &points = found.points;
    json arcs = json::array();
    for (auto &arc : found.arcs)
        arcs.push_back({{"arc", arc.name}, {"states", arc.states}, {"kept", arc.kept}});
    write_json(out, {{"cell", cell_name}, {"corner", corner_name}, {"points", points.total()}, {"screen", points.screen},
                     {"sweep", points.sweep}, {"other", points.other}, {"arcs", arcs}});
    std::cout << fmt::format("{} {}: {} points (screen {}, sweep {}, other {})\n", corner_name, cell_name, points.total(),
                             points.screen, points.sweep, points.other);
}

void liberty(Project &project, const std::string &cell_name, const std::string &tables, const std::string &out) {
    CellInfo cell = project.cell(cell_name);
    auto result = cell_result_from(read_json(tables), tables);
    write_atomic(out, cell_text(cell, result));
}

void header(Project &project, const std::string &corner_name, const std::vector<std::string> &cells, const std::string &out) {
    auto &corner = project.corners.corner(corner_name);
    std::set<TableSize> sizes;
    for (auto &cell : cells) {
        auto more = sizes_of(committed_grids(project, cell));
        sizes.insert(more.begin(), more.end());
    }
    write_atomic(out, header_text(project.header, corner, sizes,
                                  "Generated by make lib (justa header and justa liberty) for corner " + corner_name +
                                      ". Do not edit."));
}

int unseen(Project &project, const std::string &cell_name, const std::string &corner_name, const std::string &liberty_path,
           const std::string &netlist_path, const std::string &out, const std::string &work, const std::string &only_arc) {
    auto &corner = project.corners.corner(corner_name);
    std::optional<ArcName> only;
    if (!only_arc.empty())
        only = arc_name(only_arc);
    auto checks = check_unseen(project.setup, corner, project.cells.cell(cell_name), committed_grids(project, cell_name), liberty_path,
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
    write_json(out, {{"cell", cell_name}, {"corner", corner_name}, {"pass", failed == 0}, {"tables", report}});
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
    for (auto &path : pin_load_reports) {
        auto more = pin_load_misses(read_json(path), path);
        misses.insert(misses.end(), more.begin(), more.end());
    }
    for (auto &miss : misses)
        std::cout << "listed miss " << miss.key << " " << miss.summary << "\n";

    auto errors = gate_errors(rows, left_out, misses, pending_path);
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
// What the README reports, read from the files that make has built
// A clocked cell's delay at one point, fresh and aged at each corner, against the fresh corner of the same
// temperature and supply; duty and dVth of every device at each aged corner. Reported, not gated.
int sensing(Project &project, const std::string &cell_name, const std::vector<std::string> &corners, const std::string &netlists,
            const std::string &shifts, double slew_ns, double load_pf, const std::string &work) {
    CellInfo cell = project.cell(cell_name);
    for (auto &corner_name : corners) {
        if (!project.corners.corner(corner_name).aged())
            continue;
        auto shift = read_json(shifts + "/" + corner_name + "/" + cell_name + ".json");
        std::cout << fmt::format("devices {} {}:", corner_name, cell_name);
        for (auto &device : shift.at("devices"))
            std::cout << fmt::format(" {} d={:.4f} {:.1f}mV", device.at("name").get<std::string>(), device.at("duty").get<double>(),
                                     device.at("dvth_v").get<double>() * 1e3);
        std::cout << "\n";
    }

    std::map<std::string, std::map<std::string, double>> delays;  // corner, output
    for (auto &corner_name : corners) {
        auto &corner = project.corners.corner(corner_name);
        std::string netlist = netlists + "/" + corner_name + "/" + cell_name + ".sp";
        auto ports = subckt_ports(netlist, cell_name);
        std::vector<ArcRun> runs;
        for (auto &info : cell.arcs) {
            if (info.type != "rising_edge")
                continue;
            ArcDeck arc{&cell, info.output, info.related, arc_states(cell, info), true};
            Sweep point{masks_of(arc.states), {slew_ns * 1e-9}, {load_pf * 1e-12}};
            runs.push_back({arc, {point}, info.output + "_" + info.related, std::nullopt});
        }
        if (runs.empty())
            throw std::invalid_argument(cell_name + " has no rising_edge arc");
        auto found = run_arcs(project.setup, corner, runs, netlist, ports, work + "/" + corner_name, corner_name + " sensing");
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
            std::cout << fmt::format("sensing {} {} at {:g} ns, {:g} pF, {}: {:.2f} ps", cell_name, output, slew_ns, load_pf,
                                     corner_name, delay_ps);
            if (fresh && fresh != &corner)
                std::cout << fmt::format(", {:+.2f}% against {}", 100 * (delay_ps / delays.at(fresh->name).at(output) - 1),
                                         fresh->name);
            std::cout << "\n";
        }
    }
    return 0;
}

int figures(Project &project, const std::vector<std::string> &corners, const std::vector<std::string> &cells,
            const std::vector<std::string> &fresh_cells) {
    std::string fresh = corners.at(0);
    std::vector<std::string> at_fresh = cells;
    at_fresh.insert(at_fresh.end(), fresh_cells.begin(), fresh_cells.end());
    for (auto &corner : corners) {
        if (!project.corners.corner(corner).aged())
            continue;
        for (auto &cell : cells) {
            auto shift = read_json("build/shift/" + corner + "/" + cell + ".json");
            std::cout << fmt::format("dvth {} {}:", corner, cell);
            for (auto &device : shift.at("devices"))
                std::cout << fmt::format(" {}={:.1f}mV(d={:.3f})", device.at("name").get<std::string>(),
                                         device.at("dvth_v").get<double>() * 1e3, device.at("duty").get<double>());
            std::cout << "\n";
        }
    }

    // Aged against fresh at the kit grid's fourth slew and load
    for (auto &cell : cells) {
        CellInfo info = project.cell(cell);
        auto base = cell_result_from(read_json("build/tables/" + fresh + "/" + cell + ".json"), fresh);
        for (auto &corner : corners) {
            if (corner == fresh)
                continue;
            auto other = cell_result_from(read_json("build/tables/" + corner + "/" + cell + ".json"), corner);
            for (size_t a = 0; a < base.arcs.size(); ++a) {
                const Grid &grid = info.grids.at(base.arcs[a].output);
                double slew = grid.slew_ns.at(3), load = grid.load_pf.at(3);
                for (auto [name, before, after] : {std::tuple{"rise", &base.arcs[a].cell_rise, &other.arcs[a].cell_rise},
                                                   std::tuple{"fall", &base.arcs[a].cell_fall, &other.arcs[a].cell_fall}}) {
                    if (absent(*before))
                        continue;
                    double was = interpolate(*before, slew, load), now = interpolate(*after, slew, load);
                    std::cout << fmt::format("delay {} {}->{} {} at {:g} ns, {:g} pF: {} {:.4f} ns, {} {:.4f} ns, {:+.1f}%\n", cell,
                                             base.arcs[a].related, base.arcs[a].output, name, slew, load, fresh, was, corner,
                                             now, 100 * (now / was - 1));
                }
            }
        }
    }

    // Pin capacitance and the delay-matched check
    for (auto &cell : at_fresh) {
        auto base = cell_result_from(read_json("build/tables/" + fresh + "/" + cell + ".json"), fresh);
        for (auto &[pin, value] : base.capacitance_pf)
            std::cout << fmt::format("capacitance {} {} at {}: rise {:.3f} fF, fall {:.3f} fF\n", cell, pin, fresh,
                                     value[0] * 1e3, value[1] * 1e3);
        auto report = read_json("build/verify/" + fresh + "/" + cell + ".pin_load.json");
        for (auto &check : report.at("checks"))
            std::cout << fmt::format("pin-load {} {} {} {}: real {:.1f} ps, plain {:.3f} fF {:.1f} ps, {:+.2f}%\n", cell,
                                     check.at("pin").get<std::string>(), check.at("edge").get<std::string>(),
                                     check.at("driver").get<std::string>(), check.at("real_ps").get<double>(),
                                     check.at("capacitance_pf").get<double>() * 1e3, check.at("plain_ps").get<double>(),
                                     check.at("error_pct").get<double>());
    }

    // Worst unseen-point error per arc class, over cells and corners, ranked against the bound
    std::vector<UnseenReport> reports;
    for (auto &corner : corners)
        for (auto &cell : corner == fresh ? at_fresh : cells)
            reports.push_back({corner, cell, read_json("build/verify/" + corner + "/" + cell + ".unseen.json")});
    for (auto &[kind, entry] : worst_by_table(reports, Bound{}))
        std::cout << "unseen worst " << kind << ": " << entry.text << "\n";

    for (auto &corner : corners)
        for (auto &path : read_json("build/verify/" + corner + "/paths.json")) {
            std::string name = path.at("path").get<std::string>(), edge = path.at("edge").get<std::string>();
            std::cout << fmt::format("path {} {} {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, {:+.2f}%\n", corner, name, edge,
                                     path.at("sta_ns").get<double>(), path.at("ngspice_ns").get<double>(),
                                     path.at("error_pct").get<double>());
            for (auto &stage : path.at("stages"))
                std::cout << fmt::format("stage {} {} {} at {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, arrival {:+.2f}%, stage {:+.2f}%\n",
                                         corner, name, edge, stage.at("net").get<std::string>(), stage.at("sta_ns").get<double>(),
                                         stage.at("ngspice_ns").get<double>(), stage.at("error_pct").get<double>(),
                                         stage.at("stage_error_pct").get<double>());
        }
    return 0;
}

int paths(Project &project, const std::string &corner_name, const std::string &liberty_path, const std::string &paths_file,
          const std::string &netlists, const std::string &out, const std::string &work) {
    auto &corner = project.corners.corner(corner_name);
    json report = json::array();
    int failed = 0;
    std::map<std::string, CellInfo> cells;
    for (auto &source : project.cells.cells)
        cells.emplace(source.name, project.cell(source.name));
    for (auto &spec : read_paths(project.at(paths_file), cells)) {
        for (auto &name : spec.corners)
            project.corners.corner(name);
        if (!spec.corners.empty() && std::find(spec.corners.begin(), spec.corners.end(), corner_name) == spec.corners.end()) {
            std::cout << fmt::format("path {} is timed at {} only\n", spec.name, fmt::join(spec.corners, ", "));
            continue;
        }
        std::map<std::string, std::string> files;
        for (auto &instance : spec.instances)
            files[instance.cell] = netlists + "/" + instance.cell + ".sp";
        auto spice = spice_path(project.setup, corner, spec, files, work + "/" + spec.name);
        auto sta = sta_path(project.root, spec, liberty_path, work + "/" + spec.name);
        for (auto &edge : spec.edges) {
            bool rise = edge == "rise";
            double model = rise ? sta.rise_ns : sta.fall_ns, reference = rise ? spice.rise_ns : spice.fall_ns;
            double error = error_pct(model, reference);
            bool pass = path_passes(model, reference);
            failed += !pass;
            std::cout << fmt::format("path {} {} from {} {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, {:+.2f}% {}\n", corner_name,
                                     spec.name, spec.from, edge, model, reference, error, pass ? "pass" : "FAIL");

            // Stages are reported, not gated
            json stages = json::array();
            for (auto &stage : compare_stages(sta, spice, rise)) {
                stages.push_back({{"net", stage.net}, {"sta_ns", stage.sta_ns}, {"ngspice_ns", stage.spice_ns},
                                  {"error_pct", stage.arrival_error_pct}, {"stage_sta_ns", stage.stage_sta_ns},
                                  {"stage_ngspice_ns", stage.stage_spice_ns}, {"stage_error_pct", stage.stage_error_pct}});
                std::cout << fmt::format("stage {} {} from {} {} at {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, arrival {:+.2f}%, "
                                         "stage {:+.2f}%\n",
                                         corner_name, spec.name, spec.from, edge, stage.net, stage.sta_ns, stage.spice_ns,
                                         stage.arrival_error_pct, stage.stage_error_pct);
            }
            report.push_back({{"path", spec.name}, {"corner", corner_name}, {"edge", edge}, {"sta_ns", model},
                              {"ngspice_ns", reference}, {"error_pct", error}, {"pass", pass}, {"stages", stages}});
        }
    }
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

// WORKLOADS
// A cell's tables at each corner, as FOLDER/CORNER/CELL.json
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

int workloads(const std::vector<std::string> &cells, const std::string &folder, const std::vector<std::string> &corners,
              const std::string &out) {
    json report = json::array();
    for (auto &cell : cells) {
        json edges = json::array();
        for (auto &edge : slowest_edges(tables_at(folder, cell, corners), folder + " " + cell)) {
            std::cout << edge_text(cell, edge) << "\n";
            json against = json::array();
            for (auto &ratio : edge.against)
                against.push_back({{"corner", ratio.corner}, {"compared", ratio.compared}, {"median_pct", ratio.median_pct},
                                   {"largest_pct", ratio.largest_pct}, {"arc", ratio.arc}, {"slew_ns", ratio.slew_ns},
                                   {"load_pf", ratio.load_pf}});
            edges.push_back({{"output", edge.output}, {"edge", edge.rise ? "rise" : "fall"}, {"slowest", edge.corner},
                             {"slowest_at", edge.slowest_at}, {"entries", edge.entries}, {"against", against}});
        }
        report.push_back({{"cell", cell}, {"corners", corners}, {"edges", edges}});
    }
    if (!out.empty())
        write_json(out, report);
    return 0;
}

int grids(Project &project, const std::string &cell_name, const std::string &netlists, const std::string &tables,
          const std::string &out, const std::string &work, int passes) {
    CellInfo cell = project.cell(cell_name);
    const std::string &fresh = project.corners.grid_fresh;
    const std::vector<std::string> &aged_names = project.corners.grid_aged;
    if (fresh.empty() || aged_names.empty())
        throw InputError(project.at(project.corners_path), "[grids] needs a fresh corner and an aged one");
    auto probe_at = [&](const std::string &name) {
        return ProbeCorner{&project.corners.corner(name), netlists + "/" + name + "/" + cell_name + ".sp", {}};
    };

    // Each aged corner probes the output edges at which the cell's own tables are slowest there
    std::map<OutputEdge, std::string> slowest;
    for (auto &edge : slowest_edges(tables_at(tables, cell_name, aged_names), tables + " " + cell_name)) {
        std::cout << edge_text(cell_name, edge) << "\n";
        slowest[{edge.output, edge.rise}] = edge.corner;
    }
    std::vector<ProbeCorner> aged, corners;
    for (auto &name : aged_names)
        aged.push_back(probe_at(name));
    try {
        corners = probe_corners(cell, probe_at(fresh), aged, slowest);
    } catch (const std::invalid_argument &error) {
        throw InputError(tables, error.what());
    }
    for (auto &probe : corners) {
        std::string edges;
        for (auto &[output, rise] : probe.edges)
            edges += (edges.empty() ? "" : ", ") + output + (rise ? " rise" : " fall");
        std::cout << fmt::format("grids {} {} probes {}\n", probe.corner->name, cell_name, edges.empty() ? "nothing" : edges);
    }

    std::vector<ProbeMiss> misses;
    auto refined = refine_grids(project.setup, cell, cell.grids, corners, work, misses, passes);
    for (auto &miss : misses)
        std::cout << fmt::format("probe {} {} {}->{} {} at {:.5g} ns, {:.5g} pF: table {:.5f} ns, ngspice {:.5f} ns\n",
                                 miss.corner, cell_name, miss.related, miss.output, miss.table, miss.slew_ns, miss.load_pf,
                                 miss.model_ns, miss.spice_ns);
    std::string source = project.cells.cell(cell_name).from_kit() ? cell_name : project.cells.cell(cell_name).grid_from;
    write_atomic(out, grids_text(cell_name, refined,
                                 "Generated by make grids (justa grids, " + std::to_string(passes) +
                                     " passes): the index grid of " + source +
                                     " in the shipped tt library, refined by midpoint probes. Do not edit."));
    return 0;
}

// A signoff configuration over every corner: the template's text, then one [[corner]] per corner. Only a
// fresh corner at the kit library's own temperature and supply is compared with the kit's tables.
int signoff_config(Project &project, const std::string &template_path, const std::string &lib_pattern,
                   const std::string &out) {
    double kit_celsius = 0, kit_vdd = 0;
    if (!parse_number(project.kit_library->simple("nom_temperature"), kit_celsius) ||
        !parse_number(project.kit_library->simple("nom_voltage"), kit_vdd))
        throw InputError(expand_path(project.corners.kit.liberty), "has no nom_temperature or nom_voltage");
    auto replaced = [](std::string text, const std::string &name) {
        for (size_t at; (at = text.find("{corner}")) != std::string::npos;)
            text.replace(at, 8, name);
        return text;
    };

    std::string text = "# Generated by make full-config (justa signoff-config) from " + template_path +
                       " and corners/corners.toml. Do not edit.\n" + read_text(project.at(template_path));
    for (auto &corner : project.corners.corners) {
        text += fmt::format("\n[[corner]]\nname = \"{}\"\nprocess = \"{}\"\nvdd = {:.2f}\ntemp = {:g}\nlib = [\"{}\"]\n",
                            corner.name, project.corners.kit.section, corner.vdd, corner.temperature_c(),
                            replaced(lib_pattern, corner.name));
        bool like_kit = !corner.aged() && std::abs(corner.temperature_c() - kit_celsius) < 1e-9 &&
                        std::abs(corner.vdd - kit_vdd) < 1e-9;
        if (corner.aged())
            text += fmt::format("unlike_kit = \"aged by {} under the {} workload at {:g} K and {:.2f} V; the kit ships no aged "
                                "corner\"\n",
                                corner.age_text, corner.workload, corner.temperature_k, corner.vdd);
        else if (!like_kit)
            text += fmt::format("unlike_kit = \"fresh at {:g} K and {:.2f} V; the kit's tables are at {:g} degC and {:.2f} V\"\n",
                                corner.temperature_k, corner.vdd, kit_celsius, kit_vdd);
    }
    write_atomic(out, text);
    return 0;
}

// Every tables file under before against its twin under after
int compare_tables(const std::string &before, const std::string &after) {
    namespace fs = std::filesystem;
    if (!fs::is_directory(before) || !fs::is_directory(after))
        throw InputError(before + " and " + after, "must both be folders");
    std::vector<std::string> files;
    for (auto &path : files_under(before, ".json"))
        files.push_back(fs::relative(path, before).string());
    if (files.empty())
        throw InputError(before, "holds no tables");

    std::vector<EntryMove> moves;
    for (auto &file : files) {
        std::string old_path = before + "/" + file, new_path = after + "/" + file;
        if (!fs::exists(new_path))
            throw InputError(new_path, "is missing");
        auto found = entry_moves(cell_result_from(read_json(old_path), old_path), cell_result_from(read_json(new_path), new_path),
                                 file);
        moves.insert(moves.end(), found.begin(), found.end());
    }
    size_t outside = 0;
    for (auto &move : moves)
        if (!within_bound(move)) {
            ++outside;
            std::cout << fmt::format("moved {}: {:.6g} to {:.6g} ({:+.3f}%, {:+.4g})\n", move.where, move.before, move.after,
                                     move.percent(), move.absolute());
        }
    const std::map<std::string, std::string> units = {{"timing", "ps"}, {"power", "fJ"}, {"capacitance", "fF"}, {"leakage", "nW"}};
    for (auto &[kind, unit] : units) {
        auto largest = largest_move(moves, kind);
        std::cout << fmt::format("largest {} move {:+.4f}% ({:+.4g} {}) at {}\n", kind, largest.percent(), largest.absolute(), unit,
                                 largest.where);
    }
    std::cout << fmt::format("{} files, {} entries, {} past 0.5% (and 0.5 ps for delay and slew)\n", files.size(), moves.size(),
                             outside);
    return outside == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char **argv) {
    CLI::App app{"JUSTA: aged Liberty corners for sky130"};
    app.require_subcommand(1);
    Project project;
    app.add_option("--root", project.root, "project root");
    app.add_option("--jobs", project.setup.jobs, "ngspice processes at once; 0: one per core, fewer under make -j");
    bool no_cache = false;
    app.add_flag("--no-cache", no_cache, "run every deck, and keep no result");

    // OPTIONS
    std::string cell, corner, out, work, input, extra, listing;
    std::vector<std::string> cell_list, corner_list;
    auto common = [&](CLI::App *command, bool with_cell, bool with_corner) {
        if (with_cell)
            command->add_option("--cell", cell)->required();
        if (with_corner)
            command->add_option("--corner", corner)->required();
        command->add_option("--out", out)->required();
    };

    // FLOW
    auto *stress_command = app.add_subcommand("stress", "duty of every device under the corner's workload");
    common(stress_command, true, true);
    stress_command->add_option("--work", work)->required();

    auto *shift_command = app.add_subcommand("shift", "threshold shift of every device");
    common(shift_command, true, true);
    shift_command->add_option("--stress", input);

    auto *netlist_command = app.add_subcommand("netlist", "aged netlist with gate-series sources");
    common(netlist_command, true, true);
    netlist_command->add_option("--shift", input)->required();

    auto *char_command = app.add_subcommand("characterise", "tables of one cell at one corner");
    common(char_command, true, true);
    char_command->add_option("--netlist", input)->required();
    char_command->add_option("--work", work)->required();
    std::string only_arc, into;
    char_command->add_option("--arc", only_arc, "RELATED:OUTPUT, to measure that arc alone");
    char_command->add_option("--into", into, "with --arc, the cell's tables that the arc replaces its own in");

    auto *plan_command = app.add_subcommand("plan", "run the screening decks and count the points characterise will run");
    common(plan_command, true, true);
    plan_command->add_option("--netlist", input)->required();
    plan_command->add_option("--work", work)->required();

    auto *liberty_command = app.add_subcommand("liberty", "cell group of one cell");
    common(liberty_command, true, false);
    liberty_command->add_option("--tables", input)->required();

    auto *header_command = app.add_subcommand("header", "library header of one corner");
    common(header_command, false, true);
    header_command->add_option("--cells", cell_list)->required();

    // CHECKS
    auto *unseen_command = app.add_subcommand("unseen", "direct runs at fixed off-grid points");
    common(unseen_command, true, true);
    unseen_command->add_option("--liberty", input)->required();
    unseen_command->add_option("--netlist", extra)->required();
    unseen_command->add_option("--work", work)->required();
    unseen_command->add_option("--arc", only_arc, "RELATED:OUTPUT, to check that arc alone");

    auto *pin_load_command = app.add_subcommand("pin-load", "written pin capacitance against the real pin under two drivers");
    common(pin_load_command, true, true);
    pin_load_command->add_option("--liberty", input)->required();
    pin_load_command->add_option("--netlist", extra)->required();
    pin_load_command->add_option("--work", work)->required();

    auto *paths_command = app.add_subcommand("paths", "timed paths in OpenSTA against ngspice");
    common(paths_command, false, true);
    paths_command->add_option("--liberty", input)->required();
    paths_command->add_option("--netlists", extra)->required();
    paths_command->add_option("--paths", listing)->required();
    paths_command->add_option("--work", work)->required();

    auto *check_command = app.add_subcommand("stress-check", "long runs against the weighted duties");
    common(check_command, true, true);
    check_command->add_option("--work", work)->required();

    // GRIDS AND REPORTS
    auto *grids_command = app.add_subcommand("grids", "refine a cell's index grids");
    common(grids_command, true, false);
    grids_command->add_option("--netlists", extra)->required();
    grids_command->add_option("--work", work)->required();
    int passes = 2;
    grids_command->add_option("--passes", passes, "refinement passes");
    std::string tables;
    grids_command->add_option("--tables", tables, "CORNER/CELL.json tables that pick each edge's aged corner")->required();

    auto *workloads_command = app.add_subcommand("workloads", "the slowest of several corners per output edge, entry by entry");
    workloads_command->add_option("--cell", cell_list)->required();
    workloads_command->add_option("--tables", tables, "folder of CORNER/CELL.json")->required();
    workloads_command->add_option("--corners", corner_list, "in order; equal counts go to the first")->required();
    workloads_command->add_option("--out", out, "the report as JSON");

    double slew_ns = 0, load_pf = 0;
    auto *specify_command = app.add_subcommand("specify", "Verilog specify delays against a table entry");
    specify_command->add_option("--cell", cell)->required();
    specify_command->add_option("--liberty", input)->required();
    specify_command->add_option("--verilog", extra)->required();
    specify_command->add_option("--slew", slew_ns)->required();
    specify_command->add_option("--load", load_pf)->required();

    auto *figures_command = app.add_subcommand("figures", "the README's figures from what make has built");
    figures_command->add_option("--corners", corner_list)->required();
    figures_command->add_option("--cells", cell_list, "cells built at every corner")->required();
    std::vector<std::string> fresh_cells;
    figures_command->add_option("--fresh-cells", fresh_cells, "cells built at the first corner only");

    auto *sensing_command = app.add_subcommand("sensing", "a clocked cell's delay fresh and aged at one point");
    sensing_command->add_option("--cell", cell)->required();
    sensing_command->add_option("--corners", corner_list)->required();
    sensing_command->add_option("--netlists", extra)->required();
    sensing_command->add_option("--shifts", input)->required();
    sensing_command->add_option("--slew", slew_ns)->required();
    sensing_command->add_option("--load", load_pf)->required();
    sensing_command->add_option("--work", work)->required();

    auto *verdict_command = app.add_subcommand("verdict", "exit 0 where an unseen-point report passed");
    verdict_command->add_option("report", input)->required();

    auto *gate_command = app.add_subcommand("gate", "print the open items; fail on a miss that is not listed");
    gate_command->add_option("--pending", input)->required();
    std::vector<std::string> unseen_reports, pin_load_reports, configurations;
    gate_command->add_option("--configs", configurations, "signoff configurations, which name the left-out keys")->required();
    gate_command->add_option("--unseen", unseen_reports, "unseen-point reports")->required();
    gate_command->add_option("--pin-load", pin_load_reports, "delay-matched pin check reports")->required();

    auto *profile_command = app.add_subcommand("profile", "CPU-s per part of the ngspice runs under run folders");
    std::vector<std::string> run_folders;
    profile_command->add_option("--label", listing, "name of the figures")->required();
    profile_command->add_option("folders", run_folders, "run folders")->required();

    auto *corners_command = app.add_subcommand("corners", "every corner's name, in the order of the corners file");

    auto *config_command = app.add_subcommand("signoff-config", "a signoff configuration over every corner");
    config_command->add_option("--template", input, "everything but the corners")->required();
    config_command->add_option("--lib", extra, "the library of a corner, with {corner} for its name")->required();
    config_command->add_option("--out", out)->required();

    auto *compare_command = app.add_subcommand("compare", "every table entry of two builds, CORNER/CELL.json under each folder");
    compare_command->add_option("--before", input)->required();
    compare_command->add_option("--after", extra)->required();

    CLI11_PARSE(app, argc, argv);
    if (!no_cache)
        project.setup.cache = cache_folder();

    // DISPATCH
    // gate, verdict, compare, profile, workloads and corners read only what they are given, so they run before the kit is loaded
    try {
        if (gate_command->parsed())
            return gate(input, configurations, unseen_reports, pin_load_reports);
        if (compare_command->parsed())
            return compare_tables(input, extra);
        if (profile_command->parsed()) {
            std::cout << profile_text(listing, profile_of_folders(run_folders));
            return 0;
        }
        if (verdict_command->parsed())
            return unseen_verdict(read_json(input), input).pass ? 0 : 1;
        if (workloads_command->parsed())
            return workloads(cell_list, tables, corner_list, out);
        if (corners_command->parsed()) {
            for (auto &each : read_corners(project.at(project.corners_path)).corners)
                std::cout << each.name << "\n";
            return 0;
        }
        project.load();
        if (stress_command->parsed())
            stress(project, cell, corner, out, work);
        else if (shift_command->parsed())
            shift(project, cell, corner, input, out);
        else if (netlist_command->parsed())
            netlist(project, cell, corner, input, out);
        else if (char_command->parsed())
            characterise_cell(project, cell, corner, input, out, work, only_arc, into);
        else if (plan_command->parsed())
            plan(project, cell, corner, input, out, work);
        else if (liberty_command->parsed())
            liberty(project, cell, input, out);
        else if (header_command->parsed())
            header(project, corner, cell_list, out);
        else if (unseen_command->parsed())
            return unseen(project, cell, corner, input, extra, out, work, only_arc);
        else if (pin_load_command->parsed())
            return pin_load(project, cell, corner, input, extra, out, work);
        else if (paths_command->parsed())
            return paths(project, corner, input, listing, extra, out, work);
        else if (check_command->parsed())
            return stress_check(project, cell, corner, out, work);
        else if (figures_command->parsed())
            return figures(project, corner_list, cell_list, fresh_cells);
        else if (sensing_command->parsed())
            return sensing(project, cell, corner_list, extra, input, slew_ns, load_pf, work);
        else if (specify_command->parsed())
            return specify(project, cell, input, extra, slew_ns, load_pf);
        else if (config_command->parsed())
            return signoff_config(project, input, extra, out);
        else if (grids_command->parsed())
            return grids(project, cell, extra, tables, out, work, passes);
    } catch (const std::exception &error) {
        std::cerr << "justa: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
