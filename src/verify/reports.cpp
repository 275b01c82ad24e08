#include "verify/commands.h"

#include "common/error.h"
#include "common/files.h"
#include "common/json_file.h"
#include "common/workloads.h"
#include "verify/compare.h"
#include "verify/figures.h"
#include "verify/unseen.h"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <memory>

namespace justa {

using nlohmann::json;

namespace {

// What the README reports, read from the files that make has built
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
                const Grid &grid = grid_of(info.grids, base.arcs[a].output, base.arcs[a].related, cell);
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
        for (auto &[pin, value] : base.capacitance_largest_pf)
            std::cout << fmt::format("capacitance largest {} {} at {}: rise {:.3f} fF, fall {:.3f} fF\n", cell, pin, fresh,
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
            std::string name = path.at("path").get<std::string>(), edge = path.at("edge").get<std::string>(),
                        analysis = path.at("analysis").get<std::string>();
            std::cout << fmt::format("path {} {} {} {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, {:+.2f}%\n", corner, name, edge,
                                     analysis, path.at("sta_ns").get<double>(), path.at("ngspice_ns").get<double>(),
                                     path.at("error_pct").get<double>());
            for (auto &stage : path.at("stages"))
                std::cout << fmt::format("stage {} {} {} {} at {}: OpenSTA {:.4f} ns, ngspice {:.4f} ns, arrival {:+.2f}%, "
                                         "stage {:+.2f}%\n",
                                         corner, name, edge, analysis, stage.at("net").get<std::string>(), stage.at("sta_ns").get<double>(),
                                         stage.at("ngspice_ns").get<double>(), stage.at("error_pct").get<double>(),
                                         stage.at("stage_error_pct").get<double>());
        }
    return 0;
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
int compare_tables(const std::string &before, const std::string &after, bool shared_points) {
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
                                 file, shared_points);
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
    std::cout << fmt::format("{} files, {} entries, {} past {:g}% (and {:g} ps for delay and slew)\n", files.size(), moves.size(),
                             outside, move_percent, move_ps);
    return outside == 0 ? 0 : 1;
}

struct Options {
    std::vector<std::string> cells, corners, fresh_cells;
    std::string tables, out, input, extra;
    bool shared_points = false;
};

}  // namespace

void add_report_commands(CLI::App &app, Project &project, Subcommands &commands) {
    auto options = std::make_shared<Options>();

    auto *figures_command = app.add_subcommand("figures", "the README's figures from what make has built");
    figures_command->add_option("--corners", options->corners)->required();
    figures_command->add_option("--cells", options->cells, "cells built at every corner")->required();
    figures_command->add_option("--fresh-cells", options->fresh_cells, "cells built at the first corner only");
    commands.push_back({figures_command, [&project, options] {
                            project.load();
                            return figures(project, options->corners, options->cells, options->fresh_cells);
                        }});

    auto *workloads_command = app.add_subcommand("workloads", "the slowest of several corners per output edge, entry by entry");
    workloads_command->add_option("--cell", options->cells)->required();
    workloads_command->add_option("--tables", options->tables, "folder of CORNER/CELL.json")->required();
    workloads_command->add_option("--corners", options->corners, "in order; equal counts go to the first")->required();
    workloads_command->add_option("--out", options->out, "the report as JSON");
    commands.push_back(
        {workloads_command, [options] { return workloads(options->cells, options->tables, options->corners, options->out); }});

    auto *config_command = app.add_subcommand("signoff-config", "a signoff configuration over every corner");
    config_command->add_option("--template", options->input, "everything but the corners")->required();
    config_command->add_option("--lib", options->extra, "the library of a corner, with {corner} for its name")->required();
    config_command->add_option("--out", options->out)->required();
    commands.push_back({config_command, [&project, options] {
                            project.load();
                            return signoff_config(project, options->input, options->extra, options->out);
                        }});

    auto *compare_command = app.add_subcommand("compare", "every table entry of two builds, CORNER/CELL.json under each folder");
    compare_command->add_option("--before", options->input)->required();
    compare_command->add_option("--after", options->extra)->required();
    compare_command->add_flag("--shared-points", options->shared_points, "builds on other grids, at the slews and loads of both");
    commands.push_back({compare_command, [options] { return compare_tables(options->input, options->extra, options->shared_points); }});
}

}  // namespace justa
