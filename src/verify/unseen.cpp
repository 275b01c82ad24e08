#include "verify/unseen.h"

#include "common/error.h"
#include "common/files.h"
#include "liberty/function.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"
#include "spice/pool.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <memory>
#include <set>
#include <fmt/format.h>
#include <stdexcept>

namespace justa {

namespace {

constexpr double lead_s = 100e-12;
constexpr double never_back_s = 1.0;  // a run that is no pulse returns long after its stop
constexpr double step_s = 1e-12;
constexpr double settle_share = 4;      // stop time in delays plus slews of the table under test
constexpr double settle_margin_s = 100e-12;
constexpr double return_hold_s = 2e-9;  // least time a clock stays high before a return run's fall
const char *delay_tables[] = {"cell_rise", "cell_fall"};
const char *slew_tables[] = {"rise_transition", "fall_transition"};

bool near_rail(double volts, bool high, double vdd) { return std::abs(volts - (high ? vdd : 0.0)) <= rail_share * vdd; }

std::string instance_line(const std::vector<std::string> &ports, const std::string &cell) {
    std::string line = "Xdut";
    for (auto &port : ports) {
        std::string name = lower(port);
        if (name == "vpwr" || name == "vpb")
            line += " vpwr";
        else if (name == "vgnd" || name == "vnb")
            line += " 0";
        else if (name.rfind("vpwr", 0) == 0 || name == "kapwr" || name == "vss")
            throw std::invalid_argument(cell + " has supply port " + port + ", which the direct runs do not drive");
        else
            line += " " + name;
    }
    return line + " " + cell;
}

Table table_in(const LibGroup &timing, const std::string &kind, const std::string &where) {
    auto group = timing.first(kind);
    if (!group)
        throw std::invalid_argument(where + ": no " + kind);
    return table_of(*group, where);
}

}  // namespace

// POINTS

std::vector<UnseenPoint> unseen_points(const Grid &grid) {
    check_grid(grid, "unseen points");
    size_t slews = grid.slew_ns.size() - 1, loads = grid.load_pf.size() - 1;
    std::vector<UnseenPoint> points;
    auto add = [&](size_t i, size_t j, double share_i, double share_j) {
        for (auto &point : points)
            if (point.slew_interval == i && point.load_interval == j && point.slew_share == share_i &&
                point.load_share == share_j)
                return;
        UnseenPoint point;
        point.slew_interval = i;
        point.load_interval = j;
        point.slew_share = share_i;
        point.load_share = share_j;
        point.slew_ns = along(grid.slew_ns, i, share_i);
        point.load_pf = along(grid.load_pf, j, share_j);
        points.push_back(point);
    };

    size_t steps = std::max(slews, loads);
    for (size_t k = 0; k < steps; ++k) {
        size_t i = steps == 1 ? 0 : (k * (slews - 1) + (steps - 1) / 2) / (steps - 1);
        size_t j = steps == 1 ? 0 : (k * (loads - 1) + (steps - 1) / 2) / (steps - 1);
        bool even = k % 2 == 0;
        add(i, j, even ? 0.3 : 0.7, even ? 0.7 : 0.3);
    }
    add(0, 0, 0.3, 0.3);
    add(0, loads - 1, 0.3, 0.7);
    add(slews - 1, 0, 0.7, 0.3);
    add(slews - 1, loads - 1, 0.7, 0.7);
    return points;
}

double direct_ramp_s(const Thresholds &thresholds, double slew_ns) {
    double measured_ns = slew_ns / thresholds.slew_derate;
    return measured_ns * 1e-9 * 100.0 / (thresholds.slew_upper - thresholds.slew_lower);
}

// SIDE STATES

std::vector<DirectState> states_of_sense(const std::vector<DirectState> &states, const std::string &sense,
                                        const std::string &where) {
    if (sense == "non_unate")
        return states;
    if (sense != "positive_unate" && sense != "negative_unate")
        throw std::invalid_argument(where + ": timing_sense '" + sense + "' is not a sense");
    std::vector<DirectState> kept;
    for (auto &state : states)
        if (state.follows == (sense == "positive_unate"))
            kept.push_back(state);
    if (kept.empty())
        throw std::invalid_argument(where + ": no side state gives the written " + sense);
    return kept;
}

std::vector<DirectState> direct_states(const std::vector<std::string> &inputs, const std::string &related,
                                       const std::string &function, double vdd) {
    BoolFunction output(function);
    std::vector<std::string> sides;
    for (auto &pin : inputs)
        if (pin != related)
            sides.push_back(pin);
    if (sides.size() + 1 != inputs.size())
        throw std::invalid_argument("related pin " + related + " is not an input");
    if (sides.size() > 12)
        throw std::invalid_argument("too many side inputs for direct runs of every state");

    std::vector<DirectState> states;
    for (unsigned combination = 0; combination < (1u << sides.size()); ++combination) {
        std::map<std::string, bool> levels;
        DirectState state;
        for (size_t k = 0; k < sides.size(); ++k) {
            bool high = (combination >> k) & 1u;
            levels[sides[k]] = high;
            state.side_volts.push_back({sides[k], high ? vdd : 0.0});
        }
        levels[related] = false;
        bool low = output(levels);
        levels[related] = true;
        bool high = output(levels);
        if (low == high)
            continue;
        state.follows = high;
        states.push_back(state);
    }
    if (states.empty())
        throw std::invalid_argument(related + " moves no output of \"" + function + "\"");
    return states;
}

std::vector<DirectState> clocked_states(const std::vector<std::string> &inputs, const std::string &output_function,
                                        const ClockedCell &clocked, double vdd) {
    BoolFunction output(output_function), next(clocked.next_state);
    std::unique_ptr<BoolFunction> legal;
    if (!clocked.legal.empty())
        legal = std::make_unique<BoolFunction>(clocked.legal);
    std::vector<std::string> sides;
    for (auto &pin : inputs)
        if (pin != clocked.clocked_on)
            sides.push_back(pin);
    if (sides.size() + 1 != inputs.size())
        throw std::invalid_argument("clock " + clocked.clocked_on + " is not an input");
    if (sides.size() > 12)
        throw std::invalid_argument("too many side inputs for direct runs of every state");

    std::vector<DirectState> states;
    for (unsigned combination = 0; combination < (1u << sides.size()); ++combination) {
        std::map<std::string, bool> levels{{clocked.clocked_on, false}};
        DirectState state;
        for (size_t k = 0; k < sides.size(); ++k) {
            bool high = (combination >> k) & 1u;
            levels[sides[k]] = high;
            auto stated = clocked.side_levels.find(sides[k]);
            double volts = stated == clocked.side_levels.end() ? (high ? vdd : 0.0) : stated->second[high ? 1 : 0];
            state.side_volts.push_back({sides[k], volts});
        }
        if (legal && !(*legal)(levels))
            continue;
        levels[clocked.iq] = false;
        levels[clocked.iqn] = true;
        bool low = output(levels);
        levels[clocked.iq] = true;
        levels[clocked.iqn] = false;
        if (output(levels) != low)
            throw std::invalid_argument("\"" + output_function + "\" with the clock low depends on the stored state");
        bool sampled = next(levels);
        levels[clocked.iq] = sampled;
        levels[clocked.iqn] = !sampled;
        levels[clocked.clocked_on] = true;
        bool high = output(levels);
        if (low == high)
            continue;
        state.follows = high;
        states.push_back(state);
    }
    if (states.empty())
        throw std::invalid_argument("the rising clock " + clocked.clocked_on + " moves no output of \"" + output_function + "\"");
    return states;
}

// RECORDS

std::vector<std::vector<std::vector<std::string>>> records_by_group(const std::vector<std::vector<std::string>> &records,
                                                                    size_t groups, const std::string &where) {
    std::vector<std::vector<std::vector<std::string>>> found(groups);
    for (auto &record : records) {
        if (record.empty() || record[0] != "group")
            continue;
        double index = 0;
        if (record.size() < 2 || !parse_number(record[1], index) || index < 0 || index >= double(groups) ||
            index != std::floor(index))
            throw RunError(fmt::format("{}: record 'group{}' names no group of {}", where,
                                       record.size() < 2 ? std::string() : " " + record[1], groups));
        found[size_t(index)].emplace_back(record.begin() + 2, record.end());
    }
    return found;
}

void read_direct_runs(const std::vector<std::vector<std::string>> &records, std::vector<DirectRun> &runs, double vdd,
                      double slew_derate, const std::string &where) {
    size_t next = 0;
    for (auto &record : records) {
        if (record.empty() || record[0] != "run")
            continue;
        std::string at = fmt::format("{}: run {}", where, next);
        if (record.size() != 6)
            throw RunError(at + ": a measurement is missing");
        double values[5];
        for (size_t k = 0; k < 5; ++k)
            if (!parse_number(record[k + 1], values[k]))
                throw RunError(at + ": '" + record[k + 1] + "' is not a number");
        if (next >= runs.size() || values[0] != double(next))
            throw RunError(at + ": runs are out of order or too many");
        auto &run = runs[next];
        if (!near_rail(values[3], !run.output_rises, vdd) || !near_rail(values[4], run.output_rises, vdd))
            throw RunError(fmt::format("{}: output went from {:.3f} V to {:.3f} V where a {} was due", at, values[3],
                                       values[4], run.output_rises ? "rise" : "fall"));
        run.delay_ns = values[1] * 1e9;
        run.transition_ns = values[2] * slew_derate * 1e9;
        ++next;
    }
    if (next != runs.size())
        throw RunError(fmt::format("{}: {} runs were measured of {}", where, next, runs.size()));
}

double largest_transition_ns(const std::vector<DirectRun> &runs, size_t point, bool output_rises) {
    double transition = 0;
    bool found = false;
    for (auto &run : runs)
        if (run.point == point && run.output_rises == output_rises) {
            transition = std::max(transition, run.transition_ns);
            found = true;
        }
    if (!found)
        throw std::invalid_argument(fmt::format("no run moves the output {} at point {}", output_rises ? "up" : "down", point));
    return transition;
}

size_t slowest_run(const std::vector<DirectRun> &runs, size_t point, bool output_rises) {
    size_t found = runs.size();
    for (size_t k = 0; k < runs.size(); ++k) {
        if (runs[k].point != point || runs[k].output_rises != output_rises)
            continue;
        if (found == runs.size() || runs[k].delay_ns > runs[found].delay_ns)
            found = k;
    }
    if (found == runs.size())
        throw std::invalid_argument(fmt::format("no run moves the output {} at point {}", output_rises ? "up" : "down", point));
    return found;
}

// JUDGEMENT

size_t worst_point(const std::vector<PointError> &points, const Bound &bound) {
    if (points.empty())
        throw std::invalid_argument("no point to judge");
    size_t worst = 0;
    for (size_t k = 1; k < points.size(); ++k)
        if (bound.excess(points[k].model_ns, points[k].spice_ns) > bound.excess(points[worst].model_ns, points[worst].spice_ns))
            worst = k;
    return worst;
}

double TableCheck::excess(const Bound &bound) const {
    return bound.excess(points.at(worst).model_ns, points.at(worst).spice_ns);
}

LibGroup read_cell_liberty(const std::string &path) {
    // The wrapper shares the file's first line, so errors keep the file's own line numbers
    return parse_liberty("library (part) {" + read_text(path) + "\n}\n", path);
}

// DIRECT RUNS

std::vector<TableCheck> check_unseen(const Setup &setup, const Corner &corner, const CellSource &source,
                                     const Grids &grids, const std::string &liberty,
                                     const std::string &netlist, const std::string &folder,
                                     const std::optional<ArcName> &only) {
    const std::string &cell_name = source.name;
    auto library = read_cell_liberty(liberty);
    auto cell = library.named("cell", cell_name);
    if (!cell)
        throw std::invalid_argument(liberty + " has no cell " + cell_name);
    std::vector<std::string> inputs;
    for (auto pin : cell->all("pin"))
        if (unquoted(pin->simple("direction")) == "input")
            inputs.push_back(unquoted(pin->names.at(0)));
    auto ports = subckt_ports(netlist, cell_name);

    const Thresholds &th = setup.thresholds;
    double vdd = corner.vdd;
    Bound bound;

    struct Group {
        std::string output, related;
        std::map<std::string, Table> tables;
        std::vector<UnseenPoint> points;
        std::vector<DirectRun> runs;
    };
    std::vector<Group> groups;
    std::vector<std::string> outputs;
    std::string runs_text;
    size_t run_points = 0;
    for (auto pin : cell->all("pin"))
        if (unquoted(pin->simple("direction")) == "output")
            outputs.push_back(unquoted(pin->names.at(0)));
    for (auto pin : cell->all("pin")) {
        std::string output = unquoted(pin->names.at(0));
        if (unquoted(pin->simple("direction")) != "output")
            continue;
        std::string function = unquoted(pin->simple("function"));
        if (function.empty())
            throw std::invalid_argument(liberty + ": output " + output + " has no function");

        for (auto timing : pin->all("timing")) {
            std::string related = unquoted(timing->simple("related_pin"));
            if (only && (only->related != related || only->output != output))
                continue;
            std::string where = fmt::format("{}: {} to {}", liberty, related, output);
            std::string type = unquoted(timing->simple("timing_type"));
            bool back = type == "combinational_rise", clocked = type == "rising_edge" || back;
            if (!clocked && !type.empty() && type != "combinational")
                throw std::invalid_argument(where + ": timing_type " + type + " has no direct runs");

            // A clocked group holds the tables of the output edges that the clock makes: its rise for a
            // rising_edge group, its fall back to the rail for a combinational_rise group
            std::map<std::string, Table> tables;
            for (auto kinds : {delay_tables, slew_tables})
                for (size_t e = 0; e < 2; ++e)
                    if (!clocked || timing->first(kinds[e]))
                        tables[kinds[e]] = table_in(*timing, kinds[e], where);
            for (size_t e = 0; e < 2; ++e)
                if (tables.count(delay_tables[e]) != tables.count(slew_tables[e]))
                    throw std::invalid_argument(where + ": " + delay_tables[e] + " and " + slew_tables[e] + " come apart");
            if (tables.empty())
                throw std::invalid_argument(where + ": no delay table");
            Grid grid{tables.begin()->second.index_1, tables.begin()->second.index_2};
            for (auto &[kind, table] : tables)
                if (table.index_1 != grid.slew_ns || table.index_2 != grid.load_pf)
                    throw std::invalid_argument(where + ": " + kind + " has indices unlike cell_rise");
            // The points come from the written table's own grid, which must be the committed grid of its pins
            auto committed = grids.find({output, related});
            if (committed == grids.end())
                throw std::invalid_argument(where + ": no committed grid of " + output + " related to " + related);
            if (committed->second.slew_ns != grid.slew_ns || committed->second.load_pf != grid.load_pf)
                throw std::invalid_argument(where + ": the table's indices are not the committed grid of " + output + " related to " + related);

            auto points = unseen_points(grid);
            std::vector<DirectState> states;
            if (clocked) {
                auto ff = cell->first("ff");
                if (!ff || ff->names.size() != 2 || unquoted(ff->simple("clocked_on")) != related)
                    throw std::invalid_argument(where + ": no ff is clocked by " + related);
                ClockedCell written{unquoted(ff->names[0]), unquoted(ff->names[1]), related,
                                    unquoted(ff->simple("next_state")), source.legal, {}};
                for (auto &[pin_name, texts] : source.levels)
                    written.side_levels[pin_name] = {level_volts(texts[0], vdd), level_volts(texts[1], vdd)};
                states = clocked_states(inputs, function, written, vdd);
                for (auto &state : states) {
                    bool up = state.follows != back;
                    if (!tables.count(delay_tables[up ? 0 : 1]))
                        throw std::invalid_argument(where + ": the clock moves the output " + (up ? "up" : "down") +
                                                    ", and the group has no table for it");
                }
            } else {
                states = states_of_sense(direct_states(inputs, related, function, vdd), unquoted(timing->simple("timing_sense")),
                                         where);
            }

            // RUNS
            // Every run sets each input's waveform and each output's load, so that one deck serves every group
            std::vector<DirectRun> runs;
            std::string text;
            size_t g = groups.size();
            for (auto &state : states) {
                std::set<std::string> covered{related};
                for (auto &[side, volts] : state.side_volts)
                    covered.insert(side);
                if (covered != std::set<std::string>(inputs.begin(), inputs.end()) || state.side_volts.size() + 1 != inputs.size())
                    throw std::invalid_argument(where + ": a side state does not set every other input once");
            }
            for (size_t p = 0; p < points.size(); ++p) {
                double slew_ns = points[p].slew_ns, load_pf = points[p].load_pf;
                double longest = 0, slowest = 0;
                for (auto &[kind, table] : tables)
                    (kind.find("transition") == std::string::npos ? longest : slowest) =
                        std::max(kind.find("transition") == std::string::npos ? longest : slowest,
                                 std::abs(interpolate(table, slew_ns, load_pf)));
                double ramp = direct_ramp_s(th, slew_ns);
                double settle = settle_share * (longest + slowest) * 1e-9 + settle_margin_s;
                // A clock that falls back starts from what its rise sampled, held long enough to settle
                double fall_at = back ? lead_s + ramp + std::max(return_hold_s, settle) : lead_s;
                double end = fall_at + ramp + settle;

                // A clock is run rising, and falling only as the second edge of a pulse, because a DC operating
                // point with the clock high leaves the latch undecided
                for (size_t s = 0; s < states.size(); ++s)
                    for (bool rises : {true, false}) {
                        if (clocked && rises == back)
                            continue;
                        DirectRun run;
                        run.point = p;
                        run.state = s;
                        run.related_rises = rises;
                        run.output_rises = back ? !states[s].follows : rises == states[s].follows;
                        text += fmt::format("\n* group {} run {}: {:.6g} ns, {:.6g} pF, state {}, {} {}\n", g, runs.size(), slew_ns,
                                            load_pf, s, related, rises ? "rising" : "falling");
                        // Sources are altered in place, because a reset expands the whole tt section again
                        // and took more CPU than the transient of a fast point
                        double before = back || rises ? 0.0 : vdd, after = back || rises ? vdd : 0.0;
                        double back_at = back ? fall_at : never_back_s;
                        text += fmt::format("alter @vin_{0}[pwl] = [ 0 {1} {2} {1} {3} {4} {5} {4} {6} {1} ]\n", lower(related),
                                            spice_number(before), spice_number(lead_s), spice_number(lead_s + ramp),
                                            spice_number(after), spice_number(back_at), spice_number(back_at + ramp));
                        for (auto &[side, volts] : states[s].side_volts)
                            text += fmt::format("alter @vin_{0}[pwl] = [ 0 {1} {2} {1} ]\n", lower(side), spice_number(volts),
                                                spice_number(never_back_s));
                        // Other outputs are left unloaded, as a lone output's deck leaves them
                        for (auto &other : outputs)
                            text += fmt::format("alter cload_{} = {}\n", lower(other),
                                                spice_number(other == output ? load_pf * 1e-12 : 0.0));
                        text += fmt::format("tran {0} {1} 0 {0}\n", spice_number(step_s), spice_number(end + 10e-12));
                        std::string in = lower(related), out = lower(output);
                        std::string from = spice_number(fall_at);
                        text += fmt::format("meas tran t_in when v({})={} cross=1 td={}\n", in, spice_number(vdd * th.input / 100), from);
                        text += fmt::format("meas tran t_out when v({})={} cross=1 td={}\n", out,
                                            spice_number(vdd * th.output / 100), from);
                        text += fmt::format("meas tran t_low when v({})={} cross=1 td={}\n", out,
                                            spice_number(vdd * th.slew_lower / 100), from);
                        text += fmt::format("meas tran t_high when v({})={} cross=1 td={}\n", out,
                                            spice_number(vdd * th.slew_upper / 100), from);
                        text += fmt::format("meas tran v_start find v({}) at={}\n", out, from);
                        text += fmt::format("meas tran v_end find v({}) at={}\n", out, spice_number(end));
                        text += "let delay = t_out - t_in\nlet transition = abs(t_high - t_low)\n";
                        text += fmt::format("echo \"justa group {} run {} $&delay $&transition $&v_start $&v_end\"\ndestroy all\n", g,
                                            runs.size());
                        runs.push_back(run);
                    }
            }

            std::string name = output + "_" + related + "_" + (clocked ? type : unquoted(timing->simple("timing_sense")));
            groups.push_back({output, related, tables, points, runs});
            runs_text += "\n* GROUP " + std::to_string(g) + ", " + name + "\n" + text;
            run_points += points.size();
        }
    }
    if (groups.empty() && only)
        throw std::invalid_argument(liberty + ": " + cell_name + " has no timing arc from " + only->related + " to " + only->output);
    if (groups.empty())
        throw std::invalid_argument(liberty + ": " + cell_name + " has no timing arc");

    // DECK
    // One deck runs every timing group of the cell, because loading the whole tt section costs more than
    // the runs of most groups. A check keeps nothing in the cache.
    std::string sources, loads;
    for (auto &input : inputs)
        sources += fmt::format("Vin_{0} {0} 0 pwl(0 0 {1} 0)\n", lower(input), spice_number(never_back_s));
    for (auto &output : outputs)
        loads += fmt::format("Cload_{0} {0} 0 0\n", lower(output));
    std::map<std::string, std::string> fields = {
        {"TITLE", fmt::format("{} at {}, direct runs at unseen points", cell_name, corner.name)},
        {"MODELS", expand_path(setup.kit.models)},
        {"SECTION", setup.kit.section},
        {"NETLIST", std::filesystem::absolute(netlist).string()},
        {"TEMP_C", fmt::format("{:g}", corner.temperature_c())},
        {"RELTOL", fmt::format("{:g}", setup.reltol)},
        {"VDD", fmt::format("{:g}", vdd)},
        {"SOURCES", sources},
        {"LOADS", loads},
        {"INSTANCE", instance_line(ports, cell_name)},
        {"RUNS", runs_text}};
    std::string deck = fill_template(read_template(setup.root, "unseen.sp"), fields, setup.root + "/decks/unseen.sp");

    // DIRECT RUNS
    // The check reads each group's records into its own runs, so the log is read once
    std::vector<DeckJob> jobs = {{"unseen", deck, run_points, {}}};
    jobs[0].check = [&groups, vdd, slew_derate = th.slew_derate, where = folder + "/unseen.sp"](const RunResult &result) {
        auto found = records_by_group(result.records, groups.size(), where);
        for (size_t g = 0; g < groups.size(); ++g)
            read_direct_runs(found[g], groups[g].runs, vdd, slew_derate,
                             where + " (" + groups[g].related + " to " + groups[g].output + ")");
    };
    PoolOptions options;
    options.jobs = setup.jobs;
    options.folder = folder;
    options.label = corner.name + " " + cell_name;
    run_jobs(jobs, options);

    // ERRORS
    std::vector<TableCheck> checks;
    for (size_t g = 0; g < groups.size(); ++g) {
        auto &group = groups[g];
        for (auto kinds : {delay_tables, slew_tables})
            for (size_t e = 0; e < 2; ++e) {
                if (!group.tables.count(kinds[e]))
                    continue;
                bool rise = e == 0, delay = kinds == delay_tables;
                TableCheck check{cell_name, corner.name, group.output, group.related, kinds[e], {}, 0};
                for (size_t p = 0; p < group.points.size(); ++p) {
                    const DirectRun &run = group.runs[slowest_run(group.runs, p, rise)];
                    PointError error;
                    error.point = group.points[p];
                    error.state = run.state;
                    error.spice_ns = delay ? run.delay_ns : largest_transition_ns(group.runs, p, rise);
                    error.model_ns = interpolate(group.tables.at(kinds[e]), group.points[p].slew_ns, group.points[p].load_pf);
                    check.points.push_back(error);
                }
                check.worst = worst_point(check.points, bound);
                checks.push_back(check);
            }
    }
    return checks;
}

nlohmann::json to_json(const TableCheck &check, const Bound &bound) {
    nlohmann::json json{{"cell", check.cell}, {"corner", check.corner}, {"output", check.output},
                        {"related", check.related}, {"table", check.table}};
    for (auto &error : check.points)
        json["points"].push_back({{"slew_ns", error.point.slew_ns},
                                  {"load_pf", error.point.load_pf},
                                  {"slew_interval", error.point.slew_interval},
                                  {"load_interval", error.point.load_interval},
                                  {"slew_share", error.point.slew_share},
                                  {"load_share", error.point.load_share},
                                  {"state", error.state},
                                  {"model_ns", error.model_ns},
                                  {"spice_ns", error.spice_ns}});
    auto &worst = check.points.at(check.worst);
    json["worst_error_ps"] = (worst.model_ns - worst.spice_ns) * 1e3;
    json["worst_error_pct"] = 100.0 * (worst.model_ns - worst.spice_ns) / std::abs(worst.spice_ns);
    json["worst_slew_interval"] = worst.point.slew_interval;
    json["worst_load_interval"] = worst.point.load_interval;
    json["pass"] = check.excess(bound) <= 1.0;
    return json;
}

UnseenVerdict unseen_verdict(const nlohmann::json &report, const std::string &where, const std::optional<ArcName> &arc) {
    try {
        auto &checked = report.at("arc");
        if (!checked.is_null() && !checked.is_string())
            throw InputError(where, "arc must be null or RELATED:OUTPUT");
        std::string wanted = arc ? arc->related + ":" + arc->output : "";
        if (!arc && checked.is_string())
            throw InputError(where, "checks " + checked.get<std::string>() + " alone, so it cannot stand for the cell");
        if (arc && (checked.is_null() || checked.get<std::string>() != wanted))
            throw InputError(where, "checks " + (checked.is_null() ? std::string("the whole cell") : checked.get<std::string>()) +
                                        ", not " + wanted + " alone");
        auto &tables = report.at("tables");
        if (tables.empty())
            throw InputError(where, "holds no table");
        bool every = true, found = false;
        double worst = 0;
        std::string at;
        for (auto &table : tables) {
            double error = std::abs(table.at("worst_error_pct").get<double>());
            if (table.at("pass").get<bool>())
                continue;
            every = false;
            if (!found || error > worst) {
                found = true;
                worst = error;
                at = table.at("related").get<std::string>() + "->" + table.at("output").get<std::string>() + " " +
                     table.at("table").get<std::string>();
            }
        }
        bool pass = report.at("pass").get<bool>();
        if (pass != every)
            throw InputError(where, "says pass is " + std::string(pass ? "true" : "false") + " against its tables");
        return {pass, pass ? "pass" : fmt::format("worst unseen-point error {:.1f}% in {}", worst, at)};
    } catch (const nlohmann::json::exception &error) {
        throw InputError(where, error.what());
    }
}

}  // namespace justa
