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
#include <optional>
#include <set>
#include <stdexcept>

namespace justa {

namespace {

constexpr double lead_s = 100e-12;
constexpr double settle_s = 1e-9;    // after the ramp, for the slowest pin to reach its rail
constexpr double tail_s = 10e-12;    // past the end levels, which ngspice cannot find at the stop time itself
constexpr double max_step_s = 1e-12;
constexpr size_t record_words = 7;
constexpr double hold_s = 2e-9;           // a raised clock's wait for the latch and outputs
constexpr double current_step_s = 1e-12;  // the current's turn-on, and the hold switch's release
constexpr double current_swings = 3;      // a held pin runs for the time of this many written swings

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

bool is_clock(const WrittenCell &cell, const std::string &pin) { return cell.ff && cell.ff->clocked_on == pin; }

const InputLoad &input_of(const WrittenCell &cell, const std::string &pin) {
    for (auto &input : cell.inputs)
        if (input.pin == pin)
            return input;
    throw std::invalid_argument(cell.name + " has no input " + pin);
}

std::map<std::string, bool> state_levels(const WrittenCell &cell, const std::string &pin, unsigned state) {
    auto sides = side_pins(cell, pin);
    std::map<std::string, bool> levels;
    for (size_t k = 0; k < sides.size(); ++k)
        levels[sides[k]] = (state >> k) & 1u;
    return levels;
}

// Every output at these input levels. A clocked cell holds what its clock last sampled, and with the
// clock low its outputs must not depend on it.
std::vector<std::pair<std::string, bool>> output_levels(const WrittenCell &cell, std::map<std::string, bool> levels) {
    std::vector<std::pair<std::string, bool>> outputs;
    bool either = false;
    if (cell.ff) {
        bool sampled = BoolFunction(cell.ff->next_state)(levels);
        levels[cell.ff->iq] = sampled;
        levels[cell.ff->iqn] = !sampled;
        either = !levels.at(cell.ff->clocked_on);
    }
    for (auto &[output, text] : cell.outputs) {
        BoolFunction function(text);
        bool level = function(levels);
        if (either) {
            auto flipped = levels;
            std::swap(flipped[cell.ff->iq], flipped[cell.ff->iqn]);
            if (function(flipped) != level)
                throw std::invalid_argument(cell.name + " " + output + " depends on the stored state while the clock is low");
        }
        outputs.emplace_back(output, level);
    }
    return outputs;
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

// A clocked cell's benches: a falling pin is a pulse, raised at the lead, held, and lowered. Idle benches
// rest at their given input level, which for the clock's real benches keeps the clock low and the latch decided.
std::string pulse_source(int bench, const std::string &rest) {
    auto level = [&](const std::string &value) { return fmt::format("'bench=={} ? {} : {}'", bench, value, rest); };
    std::string lead = spice_number(lead_s), lower_at = spice_number(lead_s + hold_s);
    return fmt::format("Vin{0} in{0} 0 pwl(0 {1} {2} {1} '{2}+ramp' {3} '{4}+ramp' {3} '{4}+2*ramp' {5})\n", bench,
                       level("vdd*(pin_rises+pulse)"), lead, level("vdd*(1-pin_rises-pulse)"), lower_at, level("vdd*(1-pin_rises)"));
}

// The switch holds the pin at its start level through the operating point and lets go as the current starts.
// Vamps reads the current.
std::string current_source(int bench) {
    std::string lead = spice_number(lead_s), on = spice_number(lead_s + current_step_s);
    std::string text = fmt::format("Vstart{0} start{0} 0 'start'\nShold{0} start{0} pin{0} release{0} 0 hold_switch\n", bench);
    text += fmt::format("Vrelease{0} release{0} 0 pwl(0 1 {1} 1 {2} 'bench=={0} ? 0 : 1')\n", bench, lead, on);
    text += fmt::format("Vamps{0} pin{0} amps{0} 0\n", bench);
    text += fmt::format("Ipull{0} amps{0} 0 pwl(0 0 {1} 0 {2} 'bench=={0} ? {3}*(1-2*pin_rises) : 0')\n", bench, lead, on,
                        spice_number(hold_current_a));
    return text;
}

std::string cell_bench(const WrittenCell &cell, const std::vector<std::string> &ports, const std::string &pin, int bench,
                       double vdd) {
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
        const InputLoad *side = nullptr;
        for (auto &candidate : cell.inputs)
            if (lower(candidate.pin) == name && name != lower(pin))
                side = &candidate;
        if (side && held_by_current(cell, side->pin)) {
            auto volts = pin_volts(cell, side->pin, vdd);
            extra += fmt::format("V{0} {0} 0 '{1}+{2}*level_{3}'\n", node, spice_number(volts[0]), spice_number(volts[1] - volts[0]), name);
        } else if (side) {
            extra += fmt::format("V{0} {0} 0 'vdd*level_{1}'\n", node, name);
        }
        if (output)
            extra += fmt::format("C{0} {0} 0 {1}\n", node, spice_number(output_load_f));
        wired += input || output;
        instance += " " + node;
    }
    if (wired != cell.inputs.size() + cell.outputs.size())
        throw std::invalid_argument(cell.name + ": the netlist lacks a port for a Liberty pin");
    return instance + " " + cell.name + "\n" + extra;
}

struct Probe {
    double end_s = 0;
    double before_s = 0;      // where the levels before the measured edge are read
    double settled_s = 0;     // where a clocked cell's outputs are read
    double input_v = 0, pin_v = 0;
    double origin_s = 0;      // a current's delay counts from its half-on point
    double start_v = 0;       // a held pin's level at the operating point
};

std::string run_text(const LoadRun &run, size_t index, int bench, const std::vector<std::string> &sides, bool clocked,
                     const Probe &probe) {
    bool current = run.driver == current_driver;
    std::string end = spice_number(probe.end_s), step = spice_number(max_step_s);
    std::string text = fmt::format("* {}: {} {} from {}, ", index, run.pin, edge_name(run.pin_rises), run.driver);
    text += run.plain ? fmt::format("{:g} pF\n", run.load_pf) : fmt::format("state {}\n", run.state);
    text += fmt::format("alterparam bench={}\nalterparam pin_rises={}\n", bench, run.pin_rises ? 1 : 0);
    if (clocked)
        text += fmt::format("alterparam pulse={}\n", run.pulse ? 1 : 0);
    if (current)
        text += "alterparam start=" + spice_number(probe.start_v) + "\n";
    if (run.plain)
        text += "alterparam plain=" + spice_number(run.load_pf * 1e-12) + "\n";
    else
        for (size_t k = 0; k < sides.size(); ++k)
            text += fmt::format("alterparam level_{}={}\n", lower(sides[k]), (run.state >> k) & 1u);
    text += fmt::format("reset\ntran {0} {1} 0 {0}\n", step, spice_number(probe.end_s + tail_s));

    // MEASURES
    if (!current)
        text += fmt::format("meas tran t_input when v(in{})={} {}=1\n", bench, spice_number(probe.input_v), edge_name(!run.pin_rises));
    text += fmt::format("meas tran t_pin when v(pin{})={} {}=1\n", bench, spice_number(probe.pin_v), edge_name(run.pin_rises));
    std::string input = current ? fmt::format("i(vamps{})", bench) : fmt::format("v(in{})", bench);
    for (auto [probed, name] : {std::pair{fmt::format("v(pin{})", bench), "pin"}, std::pair{input, "input"}}) {
        text += fmt::format("meas tran {}_start find {} at={}\n", name, probed, spice_number(probe.before_s));
        text += fmt::format("meas tran {}_end find {} at={}\n", name, probed, end);
    }
    std::string settled;
    for (auto &[output, level] : run.settled) {
        text += fmt::format("meas tran settled_{0} find v({0}_{1}) at={2}\n", lower(output), bench, spice_number(probe.settled_s));
        settled += " $&settled_" + lower(output);
    }
    text += current ? fmt::format("let delay = t_pin - {}\n", spice_number(probe.origin_s)) : "let delay = t_pin - t_input\n";
    text += fmt::format("echo \"justa run {} $&delay $&pin_start $&pin_end $&input_start $&input_end{}\"\ndestroy all\n", index,
                        settled);
    return text;
}

}  // namespace

std::string driver_label(const std::string &driver) {
    size_t prefix = driver.rfind("__");
    return prefix == std::string::npos ? driver : driver.substr(prefix + 2);
}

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

    // STATE
    if (auto ff = group->first("ff")) {
        if (ff->names.size() != 2)
            throw InputError(path, ff->line, "ff of " + name + " needs two state names");
        cell.ff = WrittenFlop{unquoted(ff->names[0]), unquoted(ff->names[1]), unquoted(ff->simple("clocked_on")),
                              unquoted(ff->simple("next_state"))};
        if (!is_input(cell, cell.ff->clocked_on))
            throw InputError(path, ff->line, "ff of " + name + " is clocked on '" + cell.ff->clocked_on + "', which is not an input");
    }

    auto names_of = [&](const std::string &text) {
        try {
            BoolFunction function(text);
            return function.inputs();
        } catch (const std::invalid_argument &error) {
            throw InputError(path, error.what());
        }
    };
    if (cell.ff)
        for (auto &input : names_of(cell.ff->next_state))
            if (!is_input(cell, input))
                throw InputError(path, "next_state of " + name + " names " + input + ", which is not an input");
    for (auto &[output, text] : cell.outputs)
        for (auto &input : names_of(text))
            if (!is_input(cell, input) && !(cell.ff && (input == cell.ff->iq || input == cell.ff->iqn)))
                throw InputError(path, "function of " + output + " names " + input + ", which is not an input");
    return cell;
}

WrittenCell read_written_cell(const std::string &path, const CellSource &source) {
    WrittenCell cell = read_written_cell(path, source.name);
    for (auto &[pin, texts] : source.levels)
        if (!is_input(cell, pin))
            throw std::invalid_argument(source.name + " states levels for " + pin + ", which is not an input of " + path);
    if (!source.legal.empty()) {
        BoolFunction legal(source.legal);
        for (auto &pin : legal.inputs())
            if (!is_input(cell, pin))
                throw std::invalid_argument(source.name + " legal vectors name " + pin + ", which is not an input of " + path);
    }
    cell.levels = source.levels;
    cell.legal = source.legal;
    return cell;
}

bool held_by_current(const WrittenCell &cell, const std::string &pin) { return cell.levels.count(pin) > 0; }

std::array<double, 2> pin_volts(const WrittenCell &cell, const std::string &pin, double vdd) {
    auto found = cell.levels.find(pin);
    if (found == cell.levels.end())
        return {0.0, vdd};
    return {level_volts(found->second[0], vdd), level_volts(found->second[1], vdd)};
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
    if (cell.ff && !is_clock(cell, pin))
        throw std::invalid_argument(cell.name + " " + pin + " is a data input, which moves no output by itself");
    std::optional<BoolFunction> legal;
    if (!cell.legal.empty())
        legal.emplace(cell.legal);

    // A state is legal where the vector is legal with the pin at either level
    std::vector<unsigned> states;
    for (unsigned state = 0; state < (1u << sides.size()); ++state) {
        auto levels = state_levels(cell, pin, state);
        levels[pin] = false;
        bool allowed = !legal || (*legal)(levels);
        auto low = output_levels(cell, levels);
        levels[pin] = true;
        allowed = allowed && (!legal || (*legal)(levels));
        if (allowed && output_levels(cell, levels) != low)
            states.push_back(state);
    }
    if (states.empty())
        throw std::invalid_argument(cell.name + " " + pin + " moves no output in any side state");
    return states;
}

unsigned held_state(const WrittenCell &cell, const std::string &pin) {
    if (!cell.ff || is_clock(cell, pin))
        throw std::invalid_argument(cell.name + " " + pin + " is not the data input of a clocked cell");
    auto sides = side_pins(cell, pin);
    unsigned state = 0;
    for (size_t k = 0; k < sides.size(); ++k)
        if (!is_clock(cell, sides[k]))
            state |= 1u << k;
    return state;
}

// RUNS

std::vector<LoadRun> plan_runs(const WrittenCell &cell) {
    std::vector<LoadRun> runs;
    for (auto &input : cell.inputs) {
        bool clock = is_clock(cell, input.pin);
        auto settled = [&](unsigned state, bool pin_high) {
            auto levels = state_levels(cell, input.pin, state);
            levels[input.pin] = pin_high;
            return cell.ff ? output_levels(cell, levels) : std::vector<std::pair<std::string, bool>>{};
        };

        // HELD BY A CURRENT
        if (held_by_current(cell, input.pin)) {
            if (!cell.ff || clock)
                throw std::invalid_argument(cell.name + " " + input.pin +
                                            " has stated levels; only the data input of a clocked cell is held by a current");
            unsigned state = held_state(cell, input.pin);
            for (bool rises : {true, false}) {
                runs.push_back({input.pin, current_driver, rises, false, state, 0, false, settled(state, rises)});
                runs.push_back({input.pin, current_driver, rises, true, 0, rises ? input.rise_pf : input.fall_pf, false, {}});
            }
            continue;
        }

        // DRIVEN BY A GATE
        // A clock's outputs are read while it is high: at the end of a rise, and before a pulse's fall
        auto states = moving_states(cell, input.pin);
        for (auto &driver : load_drivers)
            for (bool rises : {true, false}) {
                bool pulse = clock && !rises;
                for (unsigned state : states)
                    runs.push_back({input.pin, driver, rises, false, state, 0, pulse, settled(state, clock || rises)});
                runs.push_back({input.pin, driver, rises, true, 0, rises ? input.rise_pf : input.fall_pf, pulse, {}});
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
    bool clocked = cell.ff.has_value();
    bool held = std::any_of(cell.inputs.begin(), cell.inputs.end(), [&](auto &input) { return held_by_current(cell, input.pin); });

    // BENCHES
    std::map<std::pair<std::string, std::string>, int> real_bench;
    std::map<std::string, int> plain_bench;
    std::string benches, includes, params;
    int bench = 0;
    if (held)
        benches += "* HOLD SWITCH\n.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12\n\n";
    for (auto &input : cell.inputs) {
        params += " level_" + lower(input.pin) + "=0";
        if (held_by_current(cell, input.pin)) {
            real_bench[{input.pin, current_driver}] = ++bench;
            benches += fmt::format("* {} FROM {}\n", input.pin, current_driver);
            benches += current_source(bench) + cell_bench(cell, ports, input.pin, bench, corner.vdd) + "\n";
            continue;
        }
        for (auto &driver : drivers) {
            real_bench[{input.pin, driver.name}] = ++bench;
            benches += fmt::format("* {} FROM {}\n", input.pin, driver.name);
            benches += (clocked ? pulse_source(bench, "vdd") : input_source(bench)) + driver_line(driver, bench) +
                       cell_bench(cell, ports, input.pin, bench, corner.vdd) + "\n";
        }
    }
    for (auto &driver : drivers) {
        plain_bench[driver.name] = ++bench;
        includes += ".include \"" + std::filesystem::absolute(driver.file).string() + "\"\n";
        benches += fmt::format("* PLAIN CAPACITOR FROM {}\n", driver.name);
        benches += (clocked ? pulse_source(bench, "0") : input_source(bench)) + driver_line(driver, bench) +
                   fmt::format("Cplain{0} pin{0} 0 'plain'\n\n", bench);
    }
    if (held) {
        plain_bench[current_driver] = ++bench;
        benches += fmt::format("* PLAIN CAPACITOR FROM {}\n", current_driver);
        benches += current_source(bench) + fmt::format("Cplain{0} pin{0} 0 'plain'\n\n", bench);
    }
    if (clocked)
        params += " pulse=0";
    if (held)
        params += " start=0";

    // RUNS
    std::string run_list;
    for (size_t n = 0; n < runs.size(); ++n) {
        auto &run = runs[n];
        auto real = real_bench.find({run.pin, run.driver});
        auto plain = plain_bench.find(run.driver);
        if (run.plain ? plain == plain_bench.end() : real == real_bench.end())
            throw std::invalid_argument(fmt::format("run {} drives {} from {}, which has no bench", n, run.pin, run.driver));

        Probe probe{end_s, 0, end_s, corner.vdd * th.input / 100.0, corner.vdd * th.output / 100.0, 0, 0};
        if (run.pulse) {
            probe.before_s = probe.settled_s = lead_s + ramp_s + hold_s;
            probe.end_s = lead_s + 2 * ramp_s + hold_s + settle_s;
        } else if (run.driver == current_driver) {
            // Timed to the midpoint only: beyond its levels a held pin's junctions and pass devices load it otherwise
            auto &input = input_of(cell, run.pin);
            auto volts = pin_volts(cell, run.pin, corner.vdd);
            double swing = volts[1] - volts[0], written_pf = run.pin_rises ? input.rise_pf : input.fall_pf;
            probe.pin_v = (volts[0] + volts[1]) / 2;
            probe.start_v = volts[run.pin_rises ? 0 : 1];
            probe.origin_s = lead_s + current_step_s / 2;
            probe.end_s = probe.settled_s = lead_s + current_step_s + current_swings * written_pf * 1e-12 * swing / hold_current_a;
        }
        run_list += run_text(run, n, run.plain ? plain->second : real->second, side_pins(cell, run.pin), clocked, probe) + "\n";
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
        {"PARAMS", params},
        {"BENCHES", benches},
        {"RUNS", run_list}};
    return fill_template(read_template(setup.root, "pin_load.sp"), fields, where);
}

std::vector<RunMeasure> read_runs(const std::vector<std::vector<std::string>> &records, const std::vector<LoadRun> &runs,
                                  const WrittenCell &cell, double vdd, const std::string &where) {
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
        if (words.size() != record_words + run.settled.size() || words[1] != std::to_string(n))
            throw RunError(at + ": the record is missing or out of order");
        std::vector<double> values(words.size() - 2);
        for (size_t k = 2; k < words.size(); ++k)
            if (!parse_number(words[k], values[k - 2]))
                throw RunError(at + ": '" + words[k] + "' is not a number");

        RunMeasure measure{values[0], values[1], values[2], values[3], values[4], {values.begin() + 5, values.end()}};
        if (run.driver == current_driver) {
            // A held pin starts at its level and ends past the other one, so that its midpoint was crossed
            auto volts = pin_volts(cell, run.pin, vdd);
            double start = volts[run.pin_rises ? 0 : 1], swing = volts[1] - volts[0];
            bool past = run.pin_rises ? measure.pin_end_v >= volts[1] : measure.pin_end_v <= volts[0];
            if (std::abs(measure.pin_start_v - start) > held_start_share * swing || !past)
                throw RunError(fmt::format("{}: the pin went from {:.3f} V to {:.3f} V, where {:.3f} V to past {:.3f} V was due", at,
                                           measure.pin_start_v, measure.pin_end_v, start, volts[run.pin_rises ? 1 : 0]));
            double amps = run.pin_rises ? -hold_current_a : hold_current_a;
            if (std::abs(measure.input_start_v) > held_current_share * hold_current_a ||
                std::abs(measure.input_end_v - amps) > held_current_share * hold_current_a)
                throw RunError(fmt::format("{}: the current went from {:g} A to {:g} A", at, measure.input_start_v, measure.input_end_v));
        } else {
            if (!near_rail(measure.pin_start_v, !run.pin_rises, vdd) || !near_rail(measure.pin_end_v, run.pin_rises, vdd))
                throw RunError(fmt::format("{}: the pin went from {:.3f} V to {:.3f} V", at, measure.pin_start_v, measure.pin_end_v));
            if (!near_rail(measure.input_start_v, run.pin_rises, vdd) || !near_rail(measure.input_end_v, !run.pin_rises, vdd))
                throw RunError(fmt::format("{}: the driver input went from {:.3f} V to {:.3f} V", at, measure.input_start_v,
                                           measure.input_end_v));
        }
        for (size_t k = 0; k < run.settled.size(); ++k)
            if (!near_rail(measure.settled_v[k], run.settled[k].second, vdd))
                throw RunError(fmt::format("{}: {} settled at {:.3f} V where it should be {}", at, run.settled[k].first,
                                           measure.settled_v[k], run.settled[k].second ? "high" : "low"));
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

std::vector<LoadCheck> check_pin_load(const Setup &setup, const Corner &corner, const CellSource &source,
                                      const std::string &liberty, const std::string &netlist, const std::string &folder) {
    const std::string &cell_name = source.name;
    // ngspice keeps the first of two subcircuits of one name and says nothing
    if (std::find(load_drivers.begin(), load_drivers.end(), cell_name) != load_drivers.end())
        throw std::invalid_argument(cell_name + " is itself a driver of the check");
    WrittenCell cell = read_written_cell(liberty, source);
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
    return judge_loads(runs, read_runs(result.records, runs, cell, corner.vdd, folder + "/pin_load.sp"));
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
            std::string key = fmt::format("{}{}/{}/{}/{}", pin_load_prefix, cell, check.at("pin").get<std::string>(),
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
