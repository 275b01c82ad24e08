#include "bti/commands.h"

#include "bti/rd_model.h"
#include "bti/stress.h"
#include "common/error.h"
#include "common/files.h"
#include "common/json_file.h"

#include <memory>

namespace justa {

using nlohmann::json;

namespace {

void stress(Project &project, const Target &target, const std::string &work) {
    auto &corner = project.corners.corner(target.corner);
    auto workloads = read_workloads(project.at(project.workloads_path));
    CellInfo cell = project.cell(target.cell);
    auto result = extract_stress(project.setup, corner, workloads, project.cells.cell(target.cell), project.fresh(target.cell),
                                 cell.inputs(), work);
    write_json(target.out, to_json(result));
}

void shift(Project &project, const Target &target, const std::string &stress_path) {
    auto &corner = project.corners.corner(target.corner);
    Subckt cell = project.fresh(target.cell);
    RdModel model;
    json result{{"cell", target.cell}, {"corner", target.corner}, {"age_s", corner.age_s}, {"temperature_k", corner.temperature_k}};
    std::map<std::string, double> duties;
    if (corner.aged()) {
        auto stress = stress_from(read_json(stress_path), stress_path);
        if (stress.cell != target.cell || stress.corner != target.corner)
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
    write_json(target.out, result);
}

void aged_netlist(Project &project, const Target &target, const std::string &shift_path) {
    Subckt cell = project.fresh(target.cell);
    auto shifts = read_json(shift_path);
    std::map<std::string, double> volts;
    try {
        if (shifts.at("cell") != target.cell || shifts.at("corner") != target.corner)
            throw InputError(shift_path, "is not for " + target.cell + " at " + target.corner);
        for (auto &device : shifts.at("devices"))
            volts[device.at("name").get<std::string>()] = device.at("dvth_v").get<double>();
    } catch (const json::exception &error) {
        throw InputError(shift_path, error.what());
    }
    write_atomic(target.out, write_aged(cell, volts, target.cell + " at " + target.corner + ", written by justa netlist"));
}

struct Options {
    Target target;
    std::string work, input;
};

}  // namespace

void add_bti_commands(CLI::App &app, Project &project, Subcommands &commands) {
    auto options = std::make_shared<Options>();

    auto *stress_command = app.add_subcommand("stress", "duty of every device under the corner's workload");
    add_target(stress_command, options->target, true, true);
    stress_command->add_option("--work", options->work)->required();
    commands.push_back({stress_command, [&project, options] {
                            project.load();
                            stress(project, options->target, options->work);
                            return 0;
                        }});

    auto *shift_command = app.add_subcommand("shift", "threshold shift of every device");
    add_target(shift_command, options->target, true, true);
    shift_command->add_option("--stress", options->input);
    commands.push_back({shift_command, [&project, options] {
                            project.load();
                            shift(project, options->target, options->input);
                            return 0;
                        }});

    auto *netlist_command = app.add_subcommand("netlist", "aged netlist with gate-series sources");
    add_target(netlist_command, options->target, true, true);
    netlist_command->add_option("--shift", options->input)->required();
    commands.push_back({netlist_command, [&project, options] {
                            project.load();
                            aged_netlist(project, options->target, options->input);
                            return 0;
                        }});
}

}  // namespace justa
