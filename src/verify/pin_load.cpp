#include "verify/pin_load.h"

#include "common/error.h"
#include "common/files.h"
#include "liberty/function.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"
#include "verify/unseen.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <map>
#include <set>
#include <stdexcept>

namespace justa {

namespace {

constexpr double lead_s = 100e-12;
constexpr double settle_s = 1e-9;    // after the ramp, for the slowest pin to reach its rail
constexpr double tail_s = 10e-12;    // past the end levels, which ngspice cannot find at the stop time itself
constexpr double max_step_s = 1e-12;
constexpr size_t record_words = 7;

bool near_rail(double volts, bool high, double vdd) { return std::abs(volts - (high ? vdd : 0.0)) <= rail_share * vdd; }

const char *edge_name(bool rises) { return rises ? "rise" : "fall"; }

std::string supply_node(const std::string &port) {
    std::string name = lower(port);
    if (name == "vpwr" || name == "vpb")
        return "vpwr";
    if (name == "vgnd" || name == "vnb")
        return "0";
    return "";
}

bool is_input(const WrittenCell &cell, const std::string &pin) {
    return std::any_of(cell.inputs.begin(), cell.inputs.end(), [&](const InputLoad &input) { return input.pin == pin; });
}

std::string driver_line(const Driver &driver, int bench) {
    std::string line = fmt::format("Xdrive{}", bench);
    for (auto &port : driver.ports) {
        std::string node = supply_node(port);
        if (node.empty() && lower(port) == "a")
            node = fmt::format("in{}", bench);
        else if (node.empty() && lower(port) == "y")
            node = fmt::format("pin{}", bench);
        else if (node.empty())
            throw std::invalid_argument(driver.name + " has port " + port + ", which the check does not wire");
        line += " " + node;
    }
    return line + " " + driver.name + "\n";
}

// Only the bench named by the bench parameter ramps its driver; the others hold 0 V in
std::string input_source(int bench) {
    std::string before = fmt::format("'bench=={} ? vdd*pin_rises : 0'", bench);
    std::string after = fmt::format("'bench=={} ? vdd*(1-pin_rises) : 0'", bench);
    return fmt::format("Vin{0} in{0} 0 pwl(0 {1} {2} {1} '{2}+ramp' {3})\n", bench, before, spice_number(lead_s), after);
}

std::string cell_bench(const WrittenCell &cell, const std::vector<std::string> &ports, const std::string &pin, int bench) {
    std::string instance = fmt::format("Xcell{}", bench), extra;
    size_t wired = 0;
    for (auto &port : ports) {
        std::string node = supply_node(port), name = lower(port);
        bool output = std::any_of(cell.outputs.begin(), cell.outputs.end(), [&](auto &out) { return lower(out.first) == name; });
        bool input = std::any_of(cell.inputs.begin(), cell.inputs.end(), [&](auto &in) { return lower(in.pin) == name; });
        if (node.empty() && !input && !output)
            throw std::invalid_argument(cell.name + " has port " + port + ", which is neither a supply nor a Liberty pin");
        if (name == lower(pin))
            node = fmt::format("pin{}", bench);
        else if (input || output)
            node = fmt::format("{}_{}", name, bench);
        if (input && name != lower(pin))
            extra += fmt::format("V{0} {0} 0 'vdd*level_{1}'\n", node, name);
        if (output)
            extra += fmt::format("C{0} {0} 0 {1}\n", node, spice_number(output_load_f));
        wired += input || output;
        instance += " " + node;
    }
    if (wired != cell.inputs.size() + cell.outputs.size())
        throw std::invalid_argument(cell.name + ": the netlist lacks a port for a Liberty pin");
    return instance + " " + cell.name + "\n" + extra;
}

std::string run_text(const LoadRun &run, size_t index, int bench, const std::vector<std::string> &sides, double end_s,
                     double input_v, double pin_v) {
    std::string end = spice_number(end_s), step = spice_number(max_step_s);
    std::string text = fmt::format("* {}: {} {} from {}, ", index, run.pin, edge_name(run.pin_rises), run.driver);
    text += run.plain ? fmt::format("{:g} pF\n", run.load_pf) : fmt::format("state {}\n", run.state);
    text += fmt::format("alterparam bench={}\nalterparam pin_rises={}\n", bench, run.pin_rises ? 1 : 0);
    if (run.plain)
        text += "alterparam plain=" + spice_number(run.load_pf * 1e-12) + "\n";
    else
        for (size_t k = 0; k < sides.size(); ++k)
            text += fmt::format("alterparam level_{}={}\n", lower(sides[k]), (run.state >> k) & 1u);
    text += fmt::format("reset\ntran {0} {1} 0 {0}\n", step, spice_number(end_s + tail_s));
    text += fmt::format("meas tran t_input when v(in{})={} {}=1\n", bench, spice_number(input_v), edge_name(!run.pin_rises));
    text += fmt::format("meas tran t_pin when v(pin{})={} {}=1\n", bench, spice_number(pin_v), edge_name(run.pin_rises));
    for (auto [node, name] : {std::pair{"pin", "pin"}, std::pair{"in", "input"}}) {
        text += fmt::format("meas tran {}_start find v({}{}) at=0\n", name, node, bench);
        text += fmt::format("meas tran {}_end find v({}{}) at={}\n", name, node, bench, end);
    }
    text += "let delay = t_pin - t_input\n";
    text += fmt::format("echo \"justa run {} $&delay $&pin_start $&pin_end $&input_start $&input_end\"\ndestroy all\n", index);
    return text;
}

}  // namespace

std::string driver_label(const std::string &driver) { return driver.substr(driver.rfind("__") + 2); }

// WRITTEN CELL

WrittenCell read_written_cell(const std::string &path, const std::string &name) {
    auto library = read_cell_liberty(path);
    auto group = library.named("cell", name);
    if (!group)
        throw InputError(path, "has no cell " + name);

    WrittenCell cell;
    cell.name = name;
    for (auto pin : group->all("pin")) {
        std::string pin_name = pin->names.empty() ? "" : unquoted(pin->names[0]);
        std::string direction = unquoted(pin->simple("direction"));
        if (direction == "input") {
            InputLoad load{pin_name};
            for (auto [attribute, value] : {std::pair{"rise_capacitance", &load.rise_pf}, std::pair{"fall_capacitance", &load.fall_pf}}) {
                std::string text = unquoted(pin->simple(attribute));
                if (text.empty())
                    throw InputError(path, pin->line, "pin " + pin_name + " has no " + attribute);
                if (!parse_number(text, *value) || !(*value > 0))
                    throw InputError(path, pin->line, "pin " + pin_name + " " + attribute + " '" + text + "' is not a capacitance");
            }
            cell.inputs.push_back(load);
        } else if (direction == "output") {
            std::string function = unquoted(pin->simple("function"));
            if (function.empty())
                throw InputError(path, pin->line, "output " + pin_name + " has no function");
            cell.outputs.emplace_back(pin_name, function);
        }
    }
    if (cell.inputs.empty() || cell.outputs.empty())
        throw InputError(path, group->line, name + " needs an input and an output pin");

    for (auto &[output, text] : cell.outputs) {
        std::set<std::string> names;
        try {
            names = BoolFunction(text).inputs();
        } catch (const std::invalid_argument &error) {
            throw InputError(path, error.what());
        }
        for (auto &input : names)
            if (!is_input(cell, input))
                throw InputError(path, "function of " + output + " names " + input + ", which is not an input");
    }
    return cell;
}

std::vector<std::string> side_pins(const WrittenCell &cell, const std::string &pin) {
    if (!is_input(cell, pin))
        throw std::invalid_argument(cell.name + " has no input " + pin);
    std::vector<std::string> sides;
    for (auto &input : cell.inputs)
        if (input.pin != pin)
            sides.push_back(input.pin);
    return sides;
}

std::vector<unsigned> moving_states(const WrittenCell &cell, const std::string &pin) {
    auto sides = side_pins(cell, pin);
    std::vector<BoolFunction> functions;
    for (auto &output : cell.outputs)
        functions.emplace_back(output.second);

    std::vector<unsigned> states;
    for (unsigned state = 0; state < (1u << sides.size()); ++state) {
        std::map<std::string, bool> levels;
        for (size_t k = 0; k < sides.size(); ++k)
            levels[sides[k]] = (state >> k) & 1u;
        bool moves = false;
        for (auto &function : functions) {
            levels[pin] = false;
            bool low = function(levels);
            levels[pin] = true;
            moves = moves || function(levels) != low;
        }
        if (moves)
            states.push_back(state);
    }
    if (states.empty())
        throw std::invalid_argument(cell.name + " " + pin + " moves no output in any side state");
    return states;
}

// RUNS

std::vector<LoadRun> plan_runs(const WrittenCell &cell) {
    std::vector<LoadRun> runs;
    for (auto &input : cell.inputs) {
        auto states = moving_states(cell, input.pin);
        for (auto &driver : load_drivers)
            for (bool rises : {true, false}) {
                for (unsigned state : states)
                    runs.push_back({input.pin, driver, rises, false, state, 0});
                runs.push_back({input.pin, driver, rises, true, 0, rises ? input.rise_pf : input.fall_pf});
            }
    }
    return runs;
}

std::string pin_load_deck(const Setup &setup, const Corner &corner, const WrittenCell &cell,
                          const std::vector<std::string> &ports, const std::string &netlist,
                          const std::vector<Driver> &drivers, const std::vector<LoadRun> &runs) {
    const Thresholds &th = setup.thresholds;
    double ramp_s = th.ramp_s(driver_slew_s);
    double end_s = lead_s + ramp_s + settle_s;

    // BENCHES
    std::map<std::pair<std::string, std::string>, int> real_bench;
    std::map<std::string, int> plain_bench;
    std::string benches, includes, levels;
    int bench = 0;
    for (auto &input : cell.inputs) {
        levels += " level_" + lower(input.pin) + "=0";
        for (auto &driver : drivers) {
            real_bench[{input.pin, driver.name}] = ++bench;
            benches += fmt::format("* {} FROM {}\n", input.pin, driver.name);
            benches += input_source(bench) + driver_line(driver, bench) + cell_bench(cell, ports, input.pin, bench) + "\n";
        }
    }
    for (auto &driver : drivers) {
        plain_bench[driver.name] = ++bench;
        includes += ".include \"" + std::filesystem::absolute(driver.file).string() + "\"\n";
        benches += fmt::format("* PLAIN CAPACITOR FROM {}\n", driver.name);
        benches += input_source(bench) + driver_line(driver, bench) + fmt::format("Cplain{0} pin{0} 0 'plain'\n\n", bench);
    }

    // RUNS
    std::string run_list;
    for (size_t n = 0; n < runs.size(); ++n) {
        auto &run = runs[n];
        auto real = real_bench.find({run.pin, run.driver});
        auto plain = plain_bench.find(run.driver);
        if (run.plain ? plain == plain_bench.end() : real == real_bench.end())
            throw std::invalid_argument(fmt::format("run {} drives {} from {}, which has no bench", n, run.pin, run.driver));
        run_list += run_text(run, n, run.plain ? plain->second : real->second, side_pins(cell, run.pin), end_s, corner.vdd * th.input / 100.0,
                             corner.vdd * th.output / 100.0) + "\n";
    }

    std::string where = setup.root + "/decks/pin_load.sp";
    std::map<std::string, std::string> fields = {
        {"TITLE", cell.name + " pin loads at " + corner.name},
        {"MODELS", expand_path(setup.kit.models)},
        {"SECTION", setup.kit.section},
        {"NETLIST", std::filesystem::absolute(netlist).string()},
        {"DRIVERS", includes},
        {"TEMP_C", fmt::format("{:g}", corner.temperature_c())},
        {"RELTOL", fmt::format("{:g}", setup.reltol)},
        {"VDD", fmt::format("{:g}", corner.vdd)},
        {"RAMP", spice_number(ramp_s)},
        {"LEVELS", levels},
        {"BENCHES", benches},
        {"RUNS", run_list}};
    return fill_template(read_template(setup.root, "pin_load.sp"), fields, where);
}

std::vector<RunMeasure> read_runs(const std::vector<std::vector<std::string>> &records, const std::vector<LoadRun> &runs,
                                  double vdd, const std::string &where) {
    std::vector<const std::vector<std::string> *> found;
    for (auto &record : records)
        if (!record.empty() && record[0] == "run")
            found.push_back(&record);
    if (found.size() != runs.size())
        throw RunError(fmt::format("{}: {} runs were measured of {}", where, found.size(), runs.size()));

    std::vector<RunMeasure> measures;
    for (size_t n = 0; n < runs.size(); ++n) {
        auto &run = runs[n];
        auto &words = *found[n];
        std::string at = fmt::format("{}: run {} ({} {} from {})", where, n, run.pin, edge_name(run.pin_rises), run.driver);
        if (words.size() != record_words || words[1] != std::to_string(n))
            throw RunError(at + ": the record is missing or out of order");
        std::array<double, record_words - 2> values{};
        for (size_t k = 2; k < record_words; ++k)
            if (!parse_number(words[k], values[k - 2]))
                throw RunError(at + ": '" + words[k] + "' is not a number");

        RunMeasure measure{values[0], values[1], values[2], values[3], values[4]};
        if (!near_rail(measure.pin_start_v, !run.pin_rises, vdd) || !near_rail(measure.pin_end_v, run.pin_rises, vdd))
            throw RunError(fmt::format("{}: the pin went from {:.3f} V to {:.3f} V", at, measure.pin_start_v, measure.pin_end_v));
        if (!near_rail(measure.input_start_v, run.pin_rises, vdd) || !near_rail(measure.input_end_v, !run.pin_rises, vdd))
            throw RunError(fmt::format("{}: the driver input went from {:.3f} V to {:.3f} V", at, measure.input_start_v,
                                       measure.input_end_v));
        measures.push_back(measure);
    }
    return measures;
}

// VERDICT

size_t slowest_state(const std::vector<StateDelay> &delays) {
    if (delays.empty())
        throw std::invalid_argument("no side state to choose from");
    size_t slowest = 0;
    for (size_t k = 1; k < delays.size(); ++k)
        if (delays[k].delay_s > delays[slowest].delay_s)
            slowest = k;
    return slowest;
}

double load_error(double plain_s, double real_s) {
    if (!(real_s > 0))
        throw RunError(fmt::format("real pin delay {:g} s is not positive", real_s));
    return (plain_s - real_s) / real_s;
}

bool load_pass(double plain_s, double real_s) { return std::abs(load_error(plain_s, real_s)) <= pin_load_limit; }

std::vector<LoadCheck> judge_loads(const std::vector<LoadRun> &runs, const std::vector<RunMeasure> &measures) {
    if (runs.size() != measures.size())
        throw std::invalid_argument("one measure per run is needed");
    std::vector<LoadCheck> checks;
    std::vector<StateDelay> states;
    for (size_t n = 0; n < runs.size(); ++n) {
        auto &run = runs[n];
        if (!run.plain) {
            states.push_back({run.state, measures[n].delay_s});
            continue;
        }
        LoadCheck check{run.pin, run.driver, run.pin_rises, states, 0, run.load_pf, measures[n].delay_s};
        check.slowest = slowest_state(states);
        checks.push_back(check);
        states.clear();
    }
    if (!states.empty())
        throw std::invalid_argument("real pin runs without a plain capacitor run after them");
    return checks;
}

std::vector<LoadCheck> check_pin_load(const Setup &setup, const Corner &corner, const std::string &cell_name,
                                      const std::string &liberty, const std::string &netlist, const std::string &folder) {
    // ngspice keeps the first of two subcircuits of one name and says nothing
    if (std::find(load_drivers.begin(), load_drivers.end(), cell_name) != load_drivers.end())
        throw std::invalid_argument(cell_name + " is itself a driver of the check");
    WrittenCell cell = read_written_cell(liberty, cell_name);
    auto ports = subckt_ports(netlist, cell_name);

    // DRIVERS
    std::vector<Driver> drivers;
    for (auto &name : load_drivers) {
        Subckt kit = find_subckt(expand_path(setup.kit.netlists), name);
        std::map<std::string, double> zero;
        for (auto &device : kit.devices)
            zero[device.name] = 0.0;
        std::string file = folder + "/" + name + ".sp";
        write_atomic(file, write_aged(kit, zero, name + " at age zero, driver of justa pin-load"));
        drivers.push_back({name, file, kit.ports});
    }

    auto runs = plan_runs(cell);
    auto result = run_deck(pin_load_deck(setup, corner, cell, ports, netlist, drivers, runs), folder, "pin_load");
    return judge_loads(runs, read_runs(result.records, runs, corner.vdd, folder + "/pin_load.sp"));
}

nlohmann::json to_json(const LoadCheck &check) {
    nlohmann::json json{{"pin", check.pin}, {"driver", check.driver}, {"edge", edge_name(check.pin_rises)}};
    for (auto &state : check.states)
        json["states"].push_back({{"state", state.state}, {"delay_ps", state.delay_s * 1e12}});
    double error = load_error(check.plain_s, check.real_s());
    json["slowest_state"] = check.states.at(check.slowest).state;
    json["real_ps"] = check.real_s() * 1e12;
    json["capacitance_pf"] = check.capacitance_pf;
    json["plain_ps"] = check.plain_s * 1e12;
    json["error_pct"] = 100 * error;
    json["limit_pct"] = 100 * pin_load_limit;
    json["pass"] = load_pass(check.plain_s, check.real_s());
    return json;
}

std::vector<Miss> pin_load_misses(const nlohmann::json &report, const std::string &where) {
    std::vector<Miss> misses;
    try {
        std::string cell = report.at("cell").get<std::string>();
        auto &checks = report.at("checks");
        if (checks.empty())
            throw InputError(where, "holds no pin");
        bool every = true;
        for (auto &check : checks) {
            if (check.at("pass").get<bool>())
                continue;
            every = false;
            std::string key = fmt::format("brief:pin-load:{}/{}/{}/{}", cell, check.at("pin").get<std::string>(),
                                          check.at("edge").get<std::string>(), driver_label(check.at("driver").get<std::string>()));
            misses.push_back({key, fmt::format("{:+.2f}%", check.at("error_pct").get<double>())});
        }
        if (report.at("pass").get<bool>() != every)
            throw InputError(where, "says pass against its checks");
    } catch (const nlohmann::json::exception &error) {
        throw InputError(where, error.what());
    }
    return misses;
}

}  // namespace justa
