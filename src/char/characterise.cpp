#include "char/characterise.h"

#include "common/error.h"
#include "common/files.h"
#include "common/limits.h"
#include "liberty/function.h"
#include "spice/deck.h"
#include "spice/models.h"
#include "spice/ngspice.h"
#include "spice/pool.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <optional>
#include <set>
#include <fmt/format.h>
#include <stdexcept>

namespace justa {

namespace {

constexpr double lead_s = 100e-12;
constexpr double probe_gap_s = 10e-9;
constexpr int settle_slews = 5;
// A clocked cell's leakage is the mean supply current over a window well after its clock has risen
constexpr double leakage_settle_s = 15e-9;
constexpr double leakage_window_s = 5e-9;
constexpr double data_settle_s = 1e-9;
constexpr double bitline_rate_v_per_s = 0.1e9;  // a bitline developing a read

// Bit k of an integer parameter as volts: rail to rail, or between a pin's stated 0 and 1
std::string bit_of(const std::string &parameter, size_t bit, std::optional<std::array<double, 2>> volts = std::nullopt) {
    double low = std::pow(2.0, double(bit)), high = std::pow(2.0, double(bit + 1));
    std::string value = fmt::format("(floor({}/{:g})-2*floor({}/{:g}))", parameter, low, parameter, high);
    if (!volts)
        return "'vdd*" + value + "'";
    return fmt::format("'{}+{}*{}'", spice_number((*volts)[0]), spice_number((*volts)[1] - (*volts)[0]), value);
}

std::optional<std::array<double, 2>> stated_volts(const CellInfo &cell, const std::string &pin, double vdd) {
    if (!cell.levels.count(pin))
        return std::nullopt;
    return side_volts(cell, pin, vdd);
}

std::string list_of(const std::vector<double> &values) {
    std::string text;
    for (double value : values)
        text += " " + spice_number(value);
    return text;
}

std::map<std::string, std::string> circuit_fields(const Setup &setup, const Corner &corner, const std::string &title,
                                                  const std::string &netlist, const std::string &instance) {
    return {{"TITLE", title},
            {"MODELS", expand_path(setup.kit.models)},
            {"SECTION", setup.kit.section},
            {"NETLIST", std::filesystem::absolute(netlist).string()},
            {"TEMP_C", fmt::format("{:g}", corner.temperature_c())},
            {"RELTOL", fmt::format("{:g}", setup.reltol)},
            {"VDD", fmt::format("{:g}", corner.vdd)},
            {"INSTANCE", instance}};
}

std::string instance_line(const std::vector<std::string> &ports, const std::string &cell) {
    std::string line = "Xdut";
    for (auto &node : instance_nodes(ports, cell))
        line += " " + node;
    return line + " " + cell;
}

bool near_rail(double volts, bool high, double vdd) { return std::abs(volts - (high ? vdd : 0.0)) <= rail_share * vdd; }

// Written as a difference, so that a negative slowest delay (a slow input ramp) works and nothing is
// divided by a value of the other sign
bool within_screen(double value, double top) { return top - value <= screen_share * std::abs(top); }

}  // namespace

std::vector<std::string> instance_nodes(const std::vector<std::string> &ports, const std::string &cell) {
    std::vector<std::string> nodes;
    for (auto &port : ports) {
        std::string name = lower(port);
        if (name == "vpwr" || name == "vpb")
            nodes.push_back("vpwr");
        else if (name == "vgnd" || name == "vnb")
            nodes.push_back("0");
        else if (name.find("pwr") != std::string::npos || name.find("gnd") != std::string::npos || name == "vss" || name == "vdd")
            throw std::invalid_argument(cell + " has supply port " + port + ", which the decks do not drive");
        else
            nodes.push_back(name);
    }
    return nodes;
}

std::string arc_deck_text(const Setup &setup, const Corner &corner, const ArcDeck &arc, const std::string &netlist,
                          const std::vector<std::string> &ports, const std::vector<Sweep> &sweeps,
                          const std::optional<Probe> &probe) {
    const CellInfo &cell = *arc.cell;
    const Grid &grid = grid_of(cell.grids, arc.output, arc.related, cell.name);
    const Thresholds &th = setup.thresholds;
    std::string where = setup.root + "/decks/arc.sp";
    double vdd = corner.vdd;

    // SIDE INPUTS
    auto sides = side_pins(cell, arc.related);
    std::string side_sources;
    for (size_t k = 0; k < sides.size(); ++k)
        side_sources += fmt::format("V{} {} 0 {}\n", lower(sides[k]), lower(sides[k]),
                                    bit_of("side", k, stated_volts(cell, sides[k], vdd)));

    // Each point sets the side inputs of its state in place
    std::string side_alters;
    for (size_t k = 0; k < sides.size(); ++k) {
        std::string node = lower(sides[k]);
        auto volts = stated_volts(cell, sides[k], vdd).value_or(std::array<double, 2>{0.0, vdd});
        side_alters += fmt::format("let side_{0} = {1} + {2} * (floor($state/{3:g}) - 2*floor($state/{4:g}))\n"
                                   "alter v{0} dc = $&side_{0}\n",
                                   node, spice_number(volts[0]), spice_number(volts[1] - volts[0]), std::pow(2.0, double(k)),
                                   std::pow(2.0, double(k + 1)));
    }

    auto fields = circuit_fields(setup, corner,
                                 fmt::format("{} {} to {} at {}", cell.name, arc.related, arc.output, corner.name), netlist,
                                 instance_line(ports, cell.name));
    // ONE POINT
    std::string ramp_share = fmt::format("{:.10g}", th.ramp_share());
    std::string output = lower(arc.output), related = lower(arc.related);
    std::map<std::string, std::string> point_fields = {
        {"RAMP_SHARE", ramp_share},
        {"SETTLE", std::to_string(settle_slews)},
        {"STEP_CAP", spice_number(setup.step_cap_s)},
        {"LEAD", spice_number(lead_s)},
        {"RELATED", related},
        {"OUTPUT", output},
        {"INPUT_V", spice_number(vdd * th.input / 100.0)},
        {"OUTPUT_V", spice_number(vdd * th.output / 100.0)},
        {"SLEW_LO_V", spice_number(vdd * th.slew_lower / 100.0)},
        {"SLEW_HI_V", spice_number(vdd * th.slew_upper / 100.0)}};
    std::string point_deck = arc.edge ? "sense_point.sp" : "arc_point.sp";
    if (arc.edge) {
        // Other outputs at the end of each edge, so that a wrong decision fails the point
        std::string rise, fall, rise_echo, fall_echo;
        for (auto &[other, levels] : arc.states.at(0).others) {
            std::string node = lower(other);
            rise += fmt::format("meas tran other_{0} find v({0}) at=$rise_end\n", node);
            fall += fmt::format("meas tran other_{0}_f find v({0}) at=$fall_end\n", node);
            rise_echo += " $&other_" + node;
            fall_echo += " $&other_" + node + "_f";
        }
        point_fields["OTHERS_RISE"] = rise;
        point_fields["OTHERS_FALL"] = fall;
        point_fields["OTHERS_RISE_ECHO"] = rise_echo;
        point_fields["OTHERS_FALL_ECHO"] = fall_echo;
    }
    std::string point_template = read_template(setup.root, point_deck);

    // The end of each ramp is worked from the numbers as the deck writes them, as ngspice would
    double lead = 0, share = 0;
    if (!parse_number(spice_number(lead_s), lead) || !parse_number(ramp_share, share))
        throw std::invalid_argument("the lead or the ramp share does not read back as a number");

    // SWEEPS
    std::string sweep_text;
    for (auto &sweep : sweeps) {
        std::string states, rising;
        for (unsigned state : sweep.states)
            states += " " + std::to_string(state);
        for (int edge : sweep.rising)
            rising += (rising.empty() ? "" : " ") + std::to_string(edge);
        bool both = sweep.rising == std::vector<int>{1, 0};
        if (!both && (arc.edge || (sweep.rising != std::vector<int>{1} && sweep.rising != std::vector<int>{0})))
            throw std::invalid_argument(fmt::format("{} to {}: related-pin edges '{}' cannot be swept", arc.related,
                                                    arc.output, rising));
        auto fields_of_sweep = point_fields;
        if (!arc.edge) {
            fields_of_sweep["RISING"] = rising;
            fields_of_sweep["SIDE_ALTERS"] = side_alters;
            fields_of_sweep["VDD"] = spice_number(vdd);
        }
        std::string body = fill_template(point_template, fields_of_sweep, setup.root + "/decks/" + point_deck);

        // Slews are written out one by one with the end of their ramp, which ngspice would print to six
        // digits only
        sweep_text += "foreach state" + states + "\n";
        for (double slew : sweep.slews_s) {
            std::string written = spice_number(slew);
            double parsed = 0;
            if (!parse_number(written, parsed))
                throw std::invalid_argument("slew " + written + " does not read back as a number");
            sweep_text += fmt::format("set slew = \"{}\"\nset ramp_end = \"{:.17g}\"\nforeach load{}\n{}end\n", written,
                                      lead + parsed / share, list_of(sweep.loads_f), body);
        }
        sweep_text += "end\n";
    }

    // DRIVE PROBE
    // A deck either probes the drive itself or takes the figures that an earlier probe printed
    std::string probe_deck = arc.edge ? "sense_probe.sp" : "arc_probe.sp";
    std::map<std::string, std::string> probe_fields = {
        {"OUTPUT", output},
        {"RELATED", related},
        {"INPUT_V", point_fields.at("INPUT_V")},
        {"OUTPUT_V", point_fields.at("OUTPUT_V")},
        {"SLEW_LO_V", point_fields.at("SLEW_LO_V")},
        {"SLEW_HI_V", point_fields.at("SLEW_HI_V")},
        {"LEAD", spice_number(lead_s)},
        {"PROBE_LOAD_MIN", spice_number(grid.load_pf.front() * 1e-12)},
        {"PROBE_LOAD_MAX", spice_number(grid.load_pf.back() * 1e-12)},
        {"PROBE_STOP", spice_number(lead_s + probe_gap_s)}};
    if (arc.edge) {
        // The probe's clock stays high for one gap and is low for another
        probe_fields["PROBE_FALL"] = spice_number(lead_s + probe_gap_s);
        probe_fields["PROBE_STOP"] = spice_number(lead_s + 2 * probe_gap_s);
    }
    std::string probe_text;
    if (probe) {
        probe_text = "* DRIVE PROBE FIGURES\n";
        for (size_t k = 0; k < probe_names.size(); ++k)
            probe_text += fmt::format("set {} = {}\n", probe_names[k], (*probe)[k]);
    } else {
        probe_text = fill_template(read_template(setup.root, probe_deck), probe_fields, setup.root + "/decks/" + probe_deck);
    }

    // WHOLE DECK
    fields["RAMP_SHARE"] = ramp_share;
    fields["LEAD"] = spice_number(lead_s);
    fields["RELATED"] = related;
    fields["SIDE_SOURCES"] = side_sources;
    fields["LOADS"] = "Cload " + output + " 0 'load'";
    fields["PROBE_SLEW"] = spice_number(grid.slew_ns.front() * 1e-9);
    fields["PROBE_LOAD_MAX"] = probe_fields.at("PROBE_LOAD_MAX");
    fields["PROBE_STATE"] = std::to_string(arc.states.at(0).mask);
    fields["PROBE"] = probe_text;
    fields["SWEEPS"] = sweep_text;
    if (!arc.edge)
        return fill_template(read_template(setup.root, "arc.sp"), fields, where);
    fields["PROBE_HOLD"] = spice_number(probe_gap_s);
    return fill_template(read_template(setup.root, "sense.sp"), fields, setup.root + "/decks/sense.sp");
}

Probe read_probe(const std::vector<std::vector<std::string>> &records, const std::string &where) {
    std::vector<const std::vector<std::string> *> found;
    for (auto &record : records)
        if (!record.empty() && record[0] == "probe")
            found.push_back(&record);
    if (found.size() != 1)
        throw RunError(fmt::format("{}: the drive probe printed {} lines of figures, not one", where, found.size()));
    auto &words = *found[0];
    if (words.size() != 1 + probe_names.size())
        throw RunError(fmt::format("{}: the drive probe printed {} figures of {}", where, words.size() - 1, probe_names.size()));
    Probe probe;
    for (size_t k = 0; k < probe_names.size(); ++k) {
        double value = 0;
        if (!parse_number(words[k + 1], value) || !(value > 0))
            throw RunError(fmt::format("{}: the drive probe's {} is '{}', not a positive number", where, probe_names[k], words[k + 1]));
        probe[k] = words[k + 1];
    }
    return probe;
}

std::vector<PointMeasure> read_points(const std::vector<std::vector<std::string>> &records, const ArcDeck &arc,
                                      const std::vector<Sweep> &sweeps, double vdd, const Thresholds &thresholds,
                                      const std::string &where) {
    std::map<unsigned, bool> positive;
    std::map<unsigned, const SideState *> by_mask;
    for (auto &state : arc.states) {
        positive[state.mask] = state.positive;
        by_mask[state.mask] = &state;
    }

    std::vector<PointMeasure> expected;
    size_t edges_due = 0;
    for (auto &sweep : sweeps)
        for (unsigned state : sweep.states)
            for (double slew : sweep.slews_s)
                for (double load : sweep.loads_f) {
                    PointMeasure point;
                    point.state = state;
                    point.slew_s = slew;
                    point.load_f = load;
                    point.measured[0] = point.measured[1] = false;
                    for (int rising : sweep.rising)
                        point.measured[rising ? 0 : 1] = true;
                    edges_due += sweep.rising.size();
                    expected.push_back(point);
                }

    std::vector<const std::vector<std::string> *> found;
    for (auto &record : records)
        if (!record.empty() && record[0] == "edge")
            found.push_back(&record);
    if (found.size() != edges_due)
        throw RunError(fmt::format("{}: {} edges were measured of {}", where, found.size(), edges_due));

    size_t next = 0;
    for (size_t n = 0; n < expected.size(); ++n) {
        auto &point = expected[n];
        std::string at = fmt::format("{}: state {} slew {:g} s load {:g} F", where, point.state, point.slew_s, point.load_f);
        auto state = positive.find(point.state);
        if (state == positive.end())
            throw RunError(at + ": state is not sensitising");

        for (int edge = 0; edge < 2; ++edge) {
            if (!point.measured[edge])
                continue;
            auto &words = *found[next++];
            const auto &others = by_mask.at(point.state)->others;
            if (words.size() != 12 + others.size())
                throw RunError(at + ": a measurement is missing");
            std::vector<double> values;
            for (size_t k = 1; k < words.size(); ++k) {
                double value = 0;
                if (!parse_number(words[k], value))
                    throw RunError(at + ": '" + words[k] + "' is not a number");
                values.push_back(value);
            }
            if (unsigned(values[0]) != point.state || std::abs(values[1] / point.slew_s - 1) > 1e-6 ||
                std::abs(values[2] / point.load_f - 1) > 1e-6 || values[3] != (edge == 0 ? 1.0 : 0.0))
                throw RunError(at + ": records are out of order");

            auto &measure = point.edge[edge];
            measure.delay_s = values[4];
            measure.slew_s = thresholds.library_slew(values[5]);
            measure.start_v = values[6];
            measure.end_v = values[7];
            measure.supply_c = values[8];
            measure.input_c = values[9];
            point.step_s = values[10];

            bool rises = state->second == (edge == 0);
            if (!near_rail(measure.start_v, !rises, vdd) || !near_rail(measure.end_v, rises, vdd))
                throw RunError(fmt::format("{}: output went from {:.3f} V to {:.3f} V where a {} was due", at,
                                           measure.start_v, measure.end_v, rises ? "rise" : "fall"));
            for (size_t k = 0; k < others.size(); ++k) {
                bool high = others[k].second[size_t(edge)];
                measure.others_v.push_back(values[11 + k]);
                if (!near_rail(values[11 + k], high, vdd))
                    throw RunError(fmt::format("{}: {} ended at {:.3f} V after the {} edge where it should be {}", at,
                                               others[k].first, values[11 + k], edge == 0 ? "rising" : "falling",
                                               high ? "high" : "low"));
            }
        }
    }
    return expected;
}

std::vector<PointMeasure> run_arc(const Setup &setup, const Corner &corner, const ArcDeck &arc, const std::string &netlist,
                                  const std::vector<std::string> &ports, const std::vector<Sweep> &sweeps,
                                  const std::string &folder) {
    return run_arcs(setup, corner, {{arc, sweeps, "arc", std::nullopt}}, netlist, ports, folder, corner.name).at(0);
}

size_t sweep_points(const std::vector<Sweep> &sweeps) {
    size_t points = 0;
    for (auto &sweep : sweeps)
        points += sweep.states.size() * sweep.slews_s.size() * sweep.loads_f.size();
    return points;
}

PoolOptions pool_options(const Setup &setup, const std::string &folder, const std::string &label) {
    PoolOptions options;
    options.jobs = setup.jobs;
    options.folder = folder;
    options.cache = setup.cache;
    options.label = label;
    options.version = setup.version;
    return options;
}

std::vector<DeckJob> arc_jobs(const Setup &setup, const Corner &corner, const std::vector<ArcRun> &runs,
                              const std::string &netlist, const std::vector<std::string> &ports, const std::string &folder,
                              std::vector<std::vector<PointMeasure>> &points, std::vector<Probe> &probes) {
    // Each job's check reads its points into its own slot, so a log is read once when it passes
    points.assign(runs.size(), {});
    probes.assign(runs.size(), {});
    std::vector<DeckJob> jobs;
    for (size_t k = 0; k < runs.size(); ++k) {
        auto &run = runs[k];
        DeckJob job;
        job.name = run.name;
        job.deck = arc_deck_text(setup, corner, run.arc, netlist, ports, run.sweeps, run.probe);
        job.points = sweep_points(run.sweeps);
        std::string where = folder + "/" + run.name + ".sp";
        job.check = [&setup, &corner, &run, where, slot = &points[k], probe = &probes[k]](const RunResult &result) {
            *slot = read_points(result.records, run.arc, run.sweeps, corner.vdd, setup.thresholds, where);
            *probe = run.probe ? *run.probe : read_probe(result.records, where);
        };
        jobs.push_back(job);
    }
    return jobs;
}

std::vector<std::vector<PointMeasure>> run_arcs(const Setup &setup, const Corner &corner, const std::vector<ArcRun> &runs,
                                                const std::string &netlist, const std::vector<std::string> &ports,
                                                const std::string &folder, const std::string &label,
                                                std::vector<Probe> *probes) {
    std::vector<std::vector<PointMeasure>> points;
    std::vector<Probe> probed;
    run_jobs(arc_jobs(setup, corner, runs, netlist, ports, folder, points, probed), pool_options(setup, folder, label));
    if (probes)
        *probes = probed;
    return points;
}

std::vector<std::vector<Sweep>> deck_sweeps(const Sweep &whole, size_t max_points,
                                            const std::map<unsigned, std::vector<int>> &rising) {
    size_t loads = whole.loads_f.size();
    if (whole.states.empty() || whole.slews_s.empty() || loads == 0 || max_points == 0)
        throw std::invalid_argument("an empty sweep");
    size_t rows = whole.states.size() * whole.slews_s.size();
    size_t rows_per_deck = std::max<size_t>(1, max_points / loads);
    size_t decks = (rows + rows_per_deck - 1) / rows_per_deck;

    std::vector<std::vector<Sweep>> out;
    size_t row = 0;
    for (size_t d = 0; d < decks; ++d) {
        size_t last = rows * (d + 1) / decks;
        std::vector<Sweep> deck;
        while (row < last) {
            size_t state = row / whole.slews_s.size(), first = row % whole.slews_s.size();
            size_t stop = std::min(whole.slews_s.size(), first + (last - row));
            auto edges = rising.find(whole.states[state]);
            deck.push_back({{whole.states[state]},
                            {whole.slews_s.begin() + long(first), whole.slews_s.begin() + long(stop)},
                            whole.loads_f,
                            edges == rising.end() ? whole.rising : edges->second});
            row += stop - first;
        }
        out.push_back(deck);
    }
    return out;
}

Setup with_cell_models(const Setup &setup, const std::string &netlist) {
    std::string folder = setup.cache.empty() ? (std::filesystem::temp_directory_path() / "justa").string() : setup.cache;
    Setup cut = setup;
    cut.kit.models = model_subset_file(expand_path(setup.kit.models), setup.kit.section, netlist, folder);
    return cut;
}

size_t slowest(const std::vector<Candidate> &candidates) {
    if (candidates.empty())
        throw std::invalid_argument("no side state to choose from");
    size_t best = 0;
    for (size_t k = 1; k < candidates.size(); ++k)
        if (candidates[k].delay_s > candidates[best].delay_s)
            best = k;
    return best;
}

std::pair<unsigned, const EdgeMeasure *> choose(const ArcDeck &arc, const std::vector<const PointMeasure *> &by_state,
                                                bool rise) {
    if (by_state.size() != arc.states.size())
        throw std::invalid_argument("one point per side state is needed");
    std::vector<Candidate> candidates;
    std::vector<const EdgeMeasure *> edges;
    for (size_t s = 0; s < arc.states.size(); ++s) {
        if (by_state[s]->state != arc.states[s].mask)
            throw std::invalid_argument("points are not in the order of the side states");
        int edge = arc.states[s].positive == rise ? 0 : 1;
        if (!by_state[s]->measured[edge])
            continue;
        candidates.push_back({by_state[s]->state, by_state[s]->edge[edge].delay_s});
        edges.push_back(&by_state[s]->edge[edge]);
    }
    if (candidates.empty())
        throw std::invalid_argument(std::string("no side state was run for the output ") + (rise ? "rise" : "fall"));
    size_t pick = slowest(candidates);
    return {candidates[pick].state, edges[pick]};
}

double largest_slew_s(const ArcDeck &arc, const std::vector<const PointMeasure *> &by_state, bool rise) {
    if (by_state.size() != arc.states.size() || by_state.empty())
        throw std::invalid_argument("one point per side state is needed");
    double slew = 0;
    bool any = false;
    for (size_t s = 0; s < arc.states.size(); ++s) {
        int edge = arc.states[s].positive == rise ? 0 : 1;
        if (!by_state[s]->measured[edge])
            continue;
        slew = std::max(slew, by_state[s]->edge[edge].slew_s);
        any = true;
    }
    if (!any)
        throw std::invalid_argument(std::string("no side state was run for the output ") + (rise ? "rise" : "fall"));
    return slew;
}

ArcResult assemble(const ArcDeck &arc, const Grid &grid, const std::vector<PointMeasure> &points, double vdd) {
    size_t slews = grid.slew_ns.size(), loads = grid.load_pf.size();
    if (points.size() != arc.states.size() * slews * loads)
        throw std::invalid_argument("points do not cover the grid in every state");
    if (arc.edge)
        for (auto &state : arc.states)
            if (state.positive)
                throw std::invalid_argument(arc.cell->name + " " + arc.related + " to " + arc.output +
                                            ": an output that rises on the clock edge is not characterised yet");

    ArcResult result;
    result.output = arc.output;
    result.related = arc.related;
    result.sense = arc.edge ? "" : sense_of(arc.states);
    result.type = arc.edge ? "rising_edge" : "combinational";
    for (Table *table : {&result.cell_rise, &result.cell_fall, &result.rise_transition, &result.fall_transition,
                         &result.rise_power, &result.fall_power}) {
        table->index_1 = grid.slew_ns;
        table->index_2 = grid.load_pf;
        table->values.assign(slews, std::vector<double>(loads, 0.0));
    }
    result.rise_state.assign(slews, std::vector<unsigned>(loads, 0));
    result.fall_state.assign(slews, std::vector<unsigned>(loads, 0));

    for (size_t i = 0; i < slews; ++i)
        for (size_t j = 0; j < loads; ++j) {
            std::vector<const PointMeasure *> by_state;
            for (size_t s = 0; s < arc.states.size(); ++s)
                by_state.push_back(&points[(s * slews + i) * loads + j]);
            for (bool rise : {true, false}) {
                auto [state, chosen] = choose(arc, by_state, rise);
                double load_f = grid.load_pf[j] * 1e-12;
                double energy_pj = (-vdd * chosen->supply_c - 0.5 * load_f * vdd * vdd) * 1e12;
                (rise ? result.cell_rise : result.cell_fall).values[i][j] = chosen->delay_s * 1e9;
                (rise ? result.rise_transition : result.fall_transition).values[i][j] = largest_slew_s(arc, by_state, rise) * 1e9;
                (rise ? result.rise_power : result.fall_power).values[i][j] = energy_pj;
                (rise ? result.rise_state : result.fall_state)[i][j] = state;
            }
        }
    return result;
}

bool declares_return(const CellInfo &cell, const std::string &output, const std::string &related) {
    for (auto &info : cell.arcs)
        if (info.output == output && info.related == related && info.type == "combinational_rise")
            return true;
    return false;
}

std::vector<ArcResult> edge_groups(const CellInfo &cell, const ArcResult &measured) {
    if (measured.type != "rising_edge")
        throw std::invalid_argument(measured.related + " to " + measured.output + " is not an edge arc");
    ArcResult edge = measured;
    edge.cell_rise = edge.rise_transition = Table{};
    std::vector<ArcResult> groups{edge};
    if (declares_return(cell, measured.output, measured.related)) {
        ArcResult back = measured;
        back.type = "combinational_rise";
        back.sense = "negative_unate";
        back.cell_fall = back.fall_transition = Table{};
        groups.push_back(back);
    }
    return groups;
}

// SCREENING

std::vector<unsigned> masks_of(const std::vector<SideState> &states) {
    std::vector<unsigned> masks;
    for (auto &state : states)
        masks.push_back(state.mask);
    return masks;
}

std::vector<std::vector<int>> needed_edges(const ArcDeck &arc, const std::vector<PointMeasure> &points, size_t per_state) {
    size_t states = arc.states.size();
    if (states == 0 || per_state == 0 || points.size() != states * per_state)
        throw std::invalid_argument("screening points do not cover every state");
    for (size_t s = 0; s < states; ++s)
        for (size_t n = 0; n < per_state; ++n)
            if (points[s * per_state + n].state != arc.states[s].mask)
                throw std::invalid_argument("screening points are not in the order of the side states");

    std::vector<std::array<bool, 2>> keep(states, {false, false});
    for (size_t n = 0; n < per_state; ++n)
        for (bool rise : {true, false}) {
            std::vector<const EdgeMeasure *> edges;
            for (size_t s = 0; s < states; ++s) {
                auto &edge = points[s * per_state + n].edge[arc.states[s].positive == rise ? 0 : 1];
                if (!std::isfinite(edge.delay_s) || !std::isfinite(edge.slew_s))
                    throw std::invalid_argument(fmt::format("screening point {} of state {} has a delay or slew that is not a number",
                                                            n, arc.states[s].mask));
                edges.push_back(&edge);
            }
            double slowest = edges[0]->delay_s, largest = edges[0]->slew_s;
            for (auto *edge : edges) {
                slowest = std::max(slowest, edge->delay_s);
                largest = std::max(largest, edge->slew_s);
            }
            for (size_t s = 0; s < states; ++s)
                if (within_screen(edges[s]->delay_s, slowest) || within_screen(edges[s]->slew_s, largest))
                    keep[s][arc.states[s].positive == rise ? 0 : 1] = true;
        }

    std::vector<std::vector<int>> edges(states);
    for (size_t s = 0; s < states; ++s) {
        if (arc.edge && (keep[s][0] || keep[s][1]))
            keep[s] = {true, true};
        if (keep[s][0])
            edges[s].push_back(1);
        if (keep[s][1])
            edges[s].push_back(0);
    }
    return edges;
}

std::vector<size_t> screened_states(const ArcDeck &arc, const std::vector<PointMeasure> &points, size_t per_state) {
    auto edges = needed_edges(arc, points, per_state);
    std::vector<size_t> kept;
    for (size_t s = 0; s < edges.size(); ++s)
        if (!edges[s].empty())
            kept.push_back(s);
    return kept;
}

// PIN CAPACITANCE

size_t capacitance_slew_index(const std::vector<double> &slews_ns) {
    for (size_t i = 0; i < slews_ns.size(); ++i)
        if (std::abs(slews_ns[i] - capacitance_slew_ns) <= 1e-5 * capacitance_slew_ns)
            return i;
    throw std::invalid_argument(fmt::format("the grid has no slew at {:g} ns, where pin capacitance is measured", capacitance_slew_ns));
}

namespace {

// Farads of each edge that the point ran, NaN for the other
std::array<double, 2> input_farads(const PointMeasure &point, double vdd, const Thresholds &thresholds) {
    double swing = vdd * thresholds.input / 100.0;
    // The rising input draws charge from its source, which ngspice counts as negative current
    double rising = -point.edge[0].input_c / swing, falling = point.edge[1].input_c / (vdd - swing);
    if ((point.measured[0] && !(rising > 0)) || (point.measured[1] && !(falling > 0)))
        throw RunError(fmt::format("state {} at {:g} ns, {:g} pF: input charge has the wrong sign ({:g} C rising, {:g} C falling)",
                                   point.state, point.slew_s * 1e9, point.load_f * 1e12, point.edge[0].input_c,
                                   point.edge[1].input_c));
    double none = std::numeric_limits<double>::quiet_NaN();
    return {point.measured[0] ? rising : none, point.measured[1] ? falling : none};
}

void no_edge_missing(const std::array<double, 2> &farads) {
    if (!(farads[0] > 0) || !(farads[1] > 0))
        throw std::invalid_argument(std::string("no side state was run with the input ") + (farads[0] > 0 ? "falling" : "rising"));
}

}  // namespace

std::array<double, 2> pin_capacitance_pf(const std::vector<const PointMeasure *> &by_state, double vdd,
                                         const Thresholds &thresholds) {
    if (by_state.empty())
        throw std::invalid_argument("no side state to measure capacitance in");
    std::array<double, 2> farads{0, 0};
    for (auto *point : by_state) {
        auto measured = input_farads(*point, vdd, thresholds);
        for (int edge : {0, 1})
            if (measured[edge] > farads[edge])
                farads[edge] = measured[edge];
    }
    no_edge_missing(farads);
    return {farads[0] * 1e12, farads[1] * 1e12};
}

std::array<double, 2> largest_capacitance_pf(const std::vector<PointMeasure> &points, double vdd, const Thresholds &thresholds) {
    if (points.empty())
        throw std::invalid_argument("no point to take the largest capacitance from");
    std::vector<const PointMeasure *> every;
    for (auto &point : points)
        every.push_back(&point);
    return pin_capacitance_pf(every, vdd, thresholds);
}

void keep_larger(std::array<double, 2> &kept, const std::array<double, 2> &more) {
    kept = {std::max(kept[0], more[0]), std::max(kept[1], more[1])};
}

// CELL DECKS

namespace {

struct PlannedArc {
    ArcDeck arc;
    std::string name;
    const Grid *grid = nullptr;
    std::vector<double> slews, loads;
};

// The decks of one cell at one corner, built in the order characterise runs them: screening and
// probes with leakage and data pins, probes of arcs whose first state was screened out, whole grid.
// ArcDecks point at the gridded cell held here, so the decks are never copied or moved.
class CellDecks {
public:
    CellDecks(const Setup &kit_setup, const Corner &corner, const CellInfo &cell, const Grids &grids,
              const std::string &netlist, const std::string &folder, const std::optional<ArcName> &only)
        : setup_(with_cell_models(kit_setup, netlist)), corner_(corner), cell_(cell), netlist_(netlist), folder_(folder),
          label_(corner.name + " " + cell.name), only_(only) {
        gridded_ = cell;
        gridded_.grids = grids;
        ports_ = subckt_ports(netlist, cell.name);

        // ARCS
        for (auto &info : cell.arcs) {
            // The return of an edge arc's output comes from the edge arc's own transients
            if (info.type == "combinational_rise" || (only && (info.related != only->related || info.output != only->output)))
                continue;
            const Grid &grid = grid_of(grids, info.output, info.related, cell.name);
            PlannedArc plan{{&gridded_, info.output, info.related, arc_states(cell, info), info.type == "rising_edge"},
                            info.output + "_" + info.related, &grid, {}, {}};
            if (!plan.arc.edge && info.sense != sense_of(sensitising_states(cell, info.output, info.related)))
                plan.name += info.sense == "positive_unate" ? "_positive" : "_negative";
            for (double slew : grid.slew_ns)
                plan.slews.push_back(slew * 1e-9);
            for (double load : grid.load_pf)
                plan.loads.push_back(load * 1e-12);
            arcs_.push_back(plan);
        }
        if (only && arcs_.empty())
            throw std::invalid_argument(cell.name + " has no arc from " + only->related + " to " + only->output);

        // Every state of a multi-state arc runs at the grid's four corners. Each arc's drive is probed
        // once here, in its screening deck or a deck of its own, and every sweep deck takes the figures.
        for (auto &plan : arcs_) {
            std::vector<Sweep> sweeps;
            if (plan.arc.states.size() >= 2)
                sweeps.push_back({masks_of(plan.arc.states), {plan.slews.front(), plan.slews.back()},
                                  {plan.loads.front(), plan.loads.back()}});
            first_.push_back({plan.arc, sweeps, plan.name + (sweeps.empty() ? "_probe" : "_screen"), std::nullopt});
        }
    }
    CellDecks(const CellDecks &) = delete;
    CellDecks &operator=(const CellDecks &) = delete;

    // SCREENING AND DRIVE PROBES
    std::vector<DeckJob> screen_jobs() { return arc_jobs(setup_, corner_, first_, netlist_, ports_, folder_, screen_points_, probes_); }

    // Only the states within screen_share of the slowest delay or the largest slew at a corner stay
    void screen() {
        rising_.assign(arcs_.size(), {});
        for (size_t a = 0; a < arcs_.size(); ++a) {
            auto &arc = arcs_[a].arc;
            if (arc.states.size() < 2)
                continue;
            auto edges = needed_edges(arc, screen_points_[a], 4);
            std::vector<SideState> kept;
            for (size_t s = 0; s < arc.states.size(); ++s)
                if (!edges[s].empty()) {
                    kept.push_back(arc.states[s]);
                    rising_[a][arc.states[s].mask] = edges[s];
                }
            arc.states = kept;
        }
    }

    // DATA PINS AND LEAKAGE
    std::vector<DeckJob> side_jobs();

    void take_side(CellResult &result) const {
        for (size_t d = 0; d < data_pins_.size(); ++d)
            result.capacitance_pf[data_pins_[d]] = data_pf_[d];
        if (!only_)
            result.leakage_nw = leakage_;
    }

    // PROBES AGAIN
    // The points are stepped from a probe of the first kept state, so an arc whose first state was
    // screened out is probed again
    std::vector<ArcRun> again_runs() {
        std::vector<ArcRun> again;
        again_of_.clear();
        for (size_t a = 0; a < arcs_.size(); ++a)
            if (arcs_[a].arc.states.at(0).mask != first_[a].arc.states.at(0).mask) {
                again.push_back({arcs_[a].arc, {}, arcs_[a].name + "_probe", std::nullopt});
                again_of_.push_back(a);
            }
        return again;
    }

    void take_again(const std::vector<Probe> &figures) {
        for (size_t k = 0; k < again_of_.size(); ++k)
            probes_[again_of_[k]] = figures.at(k);
    }

    // WHOLE GRID
    std::vector<ArcRun> sweep_runs() {
        std::vector<ArcRun> decks;
        owner_.clear();
        for (size_t a = 0; a < arcs_.size(); ++a) {
            auto &plan = arcs_[a];
            auto parts = deck_sweeps({masks_of(plan.arc.states), plan.slews, plan.loads}, deck_points, rising_.at(a));
            for (size_t d = 0; d < parts.size(); ++d) {
                decks.push_back({plan.arc, parts[d], plan.name + "_" + std::to_string(d), probes_[a]});
                owner_.push_back(a);
            }
        }
        return decks;
    }

    // Tables and pin capacitance from the points of the sweep runs, in their order
    void take_sweeps(const std::vector<std::vector<PointMeasure>> &found, CellResult &result) const;

    void run(const std::vector<DeckJob> &jobs) const { run_jobs(jobs, pool_options(setup_, folder_, label_)); }

    std::vector<std::vector<PointMeasure>> run(const std::vector<ArcRun> &runs, std::vector<Probe> *probes = nullptr) const {
        return run_arcs(setup_, corner_, runs, netlist_, ports_, folder_, label_, probes);
    }

    const std::vector<PlannedArc> &arcs() const { return arcs_; }

    // CORNER ENTRIES
    // Every state of every arc at the grid's four corners: a multi-state arc's screening points, and a
    // deck of the four for an arc of one state, stepped from its probe
    CellResult corner_entries() {
        run(screen_jobs());
        std::vector<ArcRun> singles;
        std::vector<size_t> single_of;
        for (size_t a = 0; a < arcs_.size(); ++a)
            if (arcs_[a].arc.states.size() < 2) {
                auto &plan = arcs_[a];
                singles.push_back({plan.arc,
                                   {{masks_of(plan.arc.states), {plan.slews.front(), plan.slews.back()},
                                     {plan.loads.front(), plan.loads.back()}}},
                                   plan.name + "_corners", probes_[a]});
                single_of.push_back(a);
            }
        auto found = run(singles);
        for (size_t k = 0; k < single_of.size(); ++k)
            screen_points_[single_of[k]] = found[k];

        CellResult result;
        result.cell = cell_.name;
        result.corner = corner_.name;
        for (size_t a = 0; a < arcs_.size(); ++a) {
            auto &plan = arcs_[a];
            Grid corners{{plan.grid->slew_ns.front(), plan.grid->slew_ns.back()}, {plan.grid->load_pf.front(), plan.grid->load_pf.back()}};
            auto tables = assemble(plan.arc, corners, screen_points_[a], corner_.vdd);
            if (plan.arc.edge)
                for (auto &group : edge_groups(cell_, tables))
                    result.arcs.push_back(group);
            else
                result.arcs.push_back(tables);
        }
        return result;
    }

private:
    Setup setup_;
    const Corner &corner_;
    const CellInfo &cell_;
    std::string netlist_, folder_, label_;
    std::optional<ArcName> only_;
    CellInfo gridded_;
    std::vector<std::string> ports_;
    std::vector<PlannedArc> arcs_;
    std::vector<ArcRun> first_;
    std::vector<std::vector<PointMeasure>> screen_points_;
    std::vector<Probe> probes_;
    std::vector<std::map<unsigned, std::vector<int>>> rising_;
    std::vector<size_t> again_of_, owner_;

    // Checks run on the pool's workers, so each writes its own slot
    std::vector<std::string> data_pins_;
    std::vector<std::array<double, 2>> data_pf_;
    std::vector<std::string> inputs_;
    std::vector<unsigned> vectors_;
    std::vector<std::pair<std::string, double>> leakage_;
};

std::vector<DeckJob> CellDecks::side_jobs() {
    const CellInfo &cell = cell_;
    std::vector<DeckJob> jobs;

    // DATA PINS
    // A data input of a clocked cell has no arc of its own. It is measured as a read moves it: the clock
    // low, other data inputs at their 1, the charge up to the midpoint of a ramp at a bitline's rate.
    std::set<std::string> related;
    for (auto &info : cell.arcs)
        related.insert(info.related);
    data_pins_.clear();
    for (auto &pin : cell.inputs())
        if (!related.count(pin) && !only_) {
            if (!cell.ff)
                throw std::invalid_argument(cell.name + " input " + pin + " has no arc, so no capacitance was measured");
            data_pins_.push_back(pin);
        }
    data_pf_.assign(data_pins_.size(), {});
    for (size_t d = 0; d < data_pins_.size(); ++d) {
        const std::string &pin = data_pins_[d];
        auto fields = circuit_fields(setup_, corner_, cell.name + " " + pin + " capacitance at " + corner_.name, netlist_,
                                     instance_line(ports_, cell.name));
        auto volts = side_volts(cell, pin, corner_.vdd);
        std::string held;
        for (auto &other : cell.inputs())
            if (other != pin)
                held += fmt::format("V{0} {0} 0 {1}\n", lower(other),
                                    spice_number(other == cell.ff->clocked_on ? 0.0 : side_volts(cell, other, corner_.vdd)[1]));
        double ramp = (volts[1] - volts[0]) / bitline_rate_v_per_s;
        fields["PIN"] = lower(pin);
        fields["MID"] = spice_number((volts[0] + volts[1]) / 2);
        fields["LOW"] = spice_number(volts[0]);
        fields["HIGH"] = spice_number(volts[1]);
        fields["HELD"] = held;
        fields["LEAD"] = spice_number(lead_s);
        fields["RAMP"] = spice_number(ramp);
        fields["STOP"] = spice_number(lead_s + ramp + data_settle_s);
        std::string where = folder_ + "/pin_" + pin + ".sp";
        DeckJob job{"pin_" + pin, fill_template(read_template(setup_.root, "data_pin.sp"), fields, setup_.root + "/decks/data_pin.sp"), 0,
                    [slot = &data_pf_[d], volts, where](const RunResult &run) {
                        std::vector<double> charge;
                        for (auto &record : run.records)
                            if (record.size() == 3 && record[0] == "pin") {
                                double value = 0;
                                if (record[1] != (charge.empty() ? "1" : "0") || !parse_number(record[2], value))
                                    throw RunError(where + ": '" + record[2] + "' is not a charge, or edges are out of order");
                                charge.push_back(value);
                            }
                        if (charge.size() != 2)
                            throw RunError(where + ": " + std::to_string(charge.size()) + " of 2 edges were measured");
                        // The rising pin draws charge from its source, which ngspice counts as negative current
                        double half = (volts[1] - volts[0]) / 2;
                        double rising = -charge[0] / half, falling = charge[1] / half;
                        if (!(rising > 0) || !(falling > 0))
                            throw RunError(fmt::format("{}: input charge has the wrong sign ({:g} C rising, {:g} C falling)",
                                                       where, charge[0], charge[1]));
                        *slot = {rising * 1e12, falling * 1e12};
                    }};
        jobs.push_back(job);
    }

    // LEAKAGE
    // Every input vector, or every legal one; a clock rises into its state, and the current is read once settled
    if (only_)
        return jobs;
    inputs_ = cell.inputs();
    std::optional<BoolFunction> legal;
    if (!cell.legal.empty())
        legal.emplace(cell.legal);
    vectors_.clear();
    for (unsigned vector = 0; vector < (1u << inputs_.size()); ++vector) {
        std::map<std::string, bool> levels;
        for (size_t k = 0; k < inputs_.size(); ++k)
            levels[inputs_[k]] = (vector >> k) & 1u;
        if (!legal || (*legal)(levels))
            vectors_.push_back(vector);
    }
    std::string sources, vector_list;
    for (size_t k = 0; k < inputs_.size(); ++k) {
        std::string node = lower(inputs_[k]);
        if (cell.ff && inputs_[k] == cell.ff->clocked_on)
            sources += fmt::format("V{0} {0} 0 pwl(0 0 {1} 0 {2} {3})\n", node, spice_number(lead_s),
                                   spice_number(lead_s + setup_.thresholds.ramp_s(leakage_clock_slew_ns * 1e-9)),
                                   bit_of("vector", k));
        else
            sources += fmt::format("V{} {} 0 {}\n", node, node, bit_of("vector", k, stated_volts(cell, inputs_[k], corner_.vdd)));
    }
    for (unsigned vector : vectors_)
        vector_list += " " + std::to_string(vector);
    auto fields = circuit_fields(setup_, corner_, cell.name + " leakage at " + corner_.name, netlist_, instance_line(ports_, cell.name));
    fields["INPUT_SOURCES"] = sources;
    fields["VECTORS"] = vector_list;
    std::string leakage_deck = cell.ff ? "clocked_leakage.sp" : "leakage.sp";
    if (cell.ff) {
        fields["FROM"] = spice_number(leakage_settle_s);
        fields["STOP"] = spice_number(leakage_settle_s + leakage_window_s);
    }
    std::string where = folder_ + "/leakage.sp";
    auto read_leakage = [this, where](const RunResult &run) {
        std::vector<std::pair<std::string, double>> states;
        std::vector<std::vector<std::string>> found;
        for (auto &record : run.records)
            if (!record.empty() && record[0] == "leakage")
                found.push_back(record);
        if (found.size() != vectors_.size())
            throw RunError(where + ": " + std::to_string(found.size()) + " leakage states were measured");
        for (size_t n = 0; n < found.size(); ++n) {
            double watts = 0;
            if (found[n].size() != 3 || found[n][1] != std::to_string(vectors_[n]) || !parse_number(found[n][2], watts))
                throw RunError(where + ": state " + std::to_string(vectors_[n]) + " is missing");
            states.emplace_back(when_of(inputs_, vectors_[n]), watts * 1e9);
        }
        leakage_ = states;
    };
    jobs.push_back({"leakage", fill_template(read_template(setup_.root, leakage_deck), fields, setup_.root + "/decks/" + leakage_deck), 0,
                    read_leakage});
    return jobs;
}

void CellDecks::take_sweeps(const std::vector<std::vector<PointMeasure>> &found, CellResult &result) const {
    if (found.size() != owner_.size())
        throw std::invalid_argument("sweep results do not match the sweep decks");
    std::vector<std::vector<PointMeasure>> points(arcs_.size());
    for (size_t d = 0; d < found.size(); ++d)
        points[owner_[d]].insert(points[owner_[d]].end(), found[d].begin(), found[d].end());

    for (size_t a = 0; a < arcs_.size(); ++a) {
        auto &plan = arcs_[a];
        auto tables = assemble(plan.arc, *plan.grid, points[a], corner_.vdd);
        if (plan.arc.edge)
            for (auto &group : edge_groups(cell_, tables))
                result.arcs.push_back(group);
        else
            result.arcs.push_back(tables);

        size_t at = capacitance_slew_index(plan.grid->slew_ns) * plan.loads.size();
        std::vector<const PointMeasure *> by_state;
        for (size_t s = 0; s < plan.arc.states.size(); ++s)
            by_state.push_back(&points[a][s * plan.slews.size() * plan.loads.size() + at]);
        keep_larger(result.capacitance_pf[plan.arc.related], pin_capacitance_pf(by_state, corner_.vdd, setup_.thresholds));
        keep_larger(result.capacitance_largest_pf[plan.arc.related],
                    largest_capacitance_pf(points[a], corner_.vdd, setup_.thresholds));
    }
}

size_t job_points(const std::vector<DeckJob> &jobs) {
    size_t points = 0;
    for (auto &job : jobs)
        points += job.points;
    return points;
}

}  // namespace

CellResult characterise(const Setup &kit_setup, const Corner &corner, const CellInfo &cell,
                        const Grids &grids, const std::string &netlist, const std::string &folder,
                        const std::optional<ArcName> &only) {
    CellDecks decks(kit_setup, corner, cell, grids, netlist, folder, only);
    CellResult result;
    result.cell = cell.name;
    result.corner = corner.name;

    // SCREENING, PROBES, LEAKAGE AND DATA PINS
    auto jobs = decks.screen_jobs();
    auto side = decks.side_jobs();
    jobs.insert(jobs.end(), side.begin(), side.end());
    decks.run(jobs);
    decks.take_side(result);
    decks.screen();

    // PROBES AGAIN
    auto again = decks.again_runs();
    if (!again.empty()) {
        std::vector<Probe> figures;
        decks.run(again, &figures);
        decks.take_again(figures);
    }

    // WHOLE GRID
    decks.take_sweeps(decks.run(decks.sweep_runs()), result);
    return result;
}

CellPlan plan_cell(const Setup &kit_setup, const Corner &corner, const CellInfo &cell,
                   const Grids &grids, const std::string &netlist, const std::string &folder) {
    CellDecks decks(kit_setup, corner, cell, grids, netlist, folder, std::nullopt);
    CellPlan plan;

    // SCREENING AND PROBES
    auto screens = decks.screen_jobs();
    decks.run(screens);
    plan.points.screen = job_points(screens);
    std::vector<size_t> states;
    for (auto &arc : decks.arcs())
        states.push_back(arc.arc.states.size());
    decks.screen();
    for (size_t a = 0; a < decks.arcs().size(); ++a)
        plan.arcs.push_back({decks.arcs()[a].name, states[a], decks.arcs()[a].arc.states.size()});

    // WHOLE GRID
    for (auto &run : decks.sweep_runs())
        plan.points.sweep += sweep_points(run.sweeps);
    return plan;
}

CellResult corner_entries(const Setup &kit_setup, const Corner &corner, const CellInfo &cell,
                          const Grids &grids, const std::string &netlist, const std::string &folder) {
    CellDecks decks(kit_setup, corner, cell, grids, netlist, folder, std::nullopt);
    return decks.corner_entries();
}

}  // namespace justa
