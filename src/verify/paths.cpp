#include "verify/paths.h"

#include "common/config.h"
#include "common/error.h"
#include "common/files.h"
#include "common/toml_file.h"
#include "liberty/function.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fmt/format.h>
#include <fmt/ranges.h>
#include <set>
#include <stdexcept>
#include <utility>

namespace justa {

namespace {

constexpr double path_gap_s = 3e-9;
constexpr double path_step_s = 1e-12;
constexpr double path_lead_s = 100e-12;
constexpr double path_tail_s = 10e-12;  // past the end levels, which ngspice cannot always find at the stop time itself

using Arrivals = std::map<std::pair<std::string, std::string>, double>;  // (edge, net) -> arrival; net "" is the whole path

bool contains(const std::vector<std::string> &names, const std::string &name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

bool near_rail(double volts, bool high, double vdd) { return std::abs(volts - (high ? vdd : 0.0)) <= rail_share * vdd; }

// Per instance; none for a fan-out load
std::vector<std::optional<std::string>> driven_nets(const PathSpec &spec) {
    std::set<std::string> seen(spec.inputs.begin(), spec.inputs.end());
    std::vector<std::optional<std::string>> nets;
    for (auto &instance : spec.instances) {
        std::vector<std::string> driven;
        for (auto &[pin, net] : instance.pins)
            if (seen.insert(net).second)
                driven.push_back(net);
        if (driven.empty() && !instance.open.empty()) {
            nets.emplace_back();
            continue;
        }
        if (driven.size() != 1)
            throw std::invalid_argument(fmt::format("path {}: instance {} brings {} new nets, not one", spec.name, instance.name,
                                                    driven.size()));
        nets.emplace_back(driven[0]);
    }
    return nets;
}

// Every net of the path and the whole path, on each edge the path times
PathDelays delays_from(const Arrivals &found, const PathSpec &spec, const std::string &rise, const std::string &fall,
                       double to_ns, const std::string &where) {
    auto take = [&](const std::string &edge, const std::string &net) {
        auto at = found.find({edge, net});
        if (at == found.end())
            throw RunError(fmt::format("{}: no {} for the {} edge at {}", where, net.empty() ? "path delay" : "arrival at " + net,
                                       edge == rise ? "rising" : "falling", spec.from));
        return at->second * to_ns;
    };
    bool rises = contains(spec.edges, "rise"), falls = contains(spec.edges, "fall");
    PathDelays delays;
    if (rises)
        delays.rise_ns = take(rise, "");
    if (falls)
        delays.fall_ns = take(fall, "");
    for (auto &net : stage_nets(spec)) {
        StageArrival stage{net};
        if (rises)
            stage.rise_ns = take(rise, net);
        if (falls)
            stage.fall_ns = take(fall, net);
        delays.stages.push_back(stage);
    }
    return delays;
}

// Stated levels and legality of the held inputs, and whether the start clocks a rising_edge arc
void bind_cells(PathSpec &spec, const std::map<std::string, CellInfo> &cells) {
    std::map<std::string, std::set<std::string>> met;  // held input -> the level each pin on it takes
    auto driven = driven_nets(spec);
    for (size_t k = 0; k < spec.instances.size(); ++k) {
        auto &instance = spec.instances[k];
        auto found = cells.find(instance.cell);
        if (found == cells.end())
            throw std::invalid_argument("cell " + instance.cell + " of instance " + instance.name + " is not in the cells file");
        const CellInfo &cell = found->second;
        for (auto &pin : instance.open)
            if (cell.pin(pin).direction != "output")
                throw std::invalid_argument("open pin " + pin + " of instance " + instance.name + " is not an output");
        if (!driven[k])
            for (auto &[pin, net] : instance.pins)
                if (cell.pin(pin).direction == "output")
                    throw std::invalid_argument("fan-out load " + instance.name + " connects its output " + pin + " to " + net +
                                                ", which another instance drives");

        for (auto &[pin, net] : instance.pins) {
            auto stated = cell.levels.find(pin);
            if (net == spec.from) {
                if (stated != cell.levels.end())
                    throw std::invalid_argument("start " + net + " drives " + instance.name + "/" + pin +
                                                ", whose levels are not the rails");
                for (auto &arc : cell.arcs)
                    spec.clocked = spec.clocked || (arc.related == pin && arc.type == "rising_edge");
            }
            bool high = contains(spec.high, net);
            if (!high && !contains(spec.low, net))
                continue;
            met[net].insert(stated == cell.levels.end() ? (high ? "vdd" : "0") : stated->second[high ? 1 : 0]);
        }

        // The held inputs must be a legal vector of the cell at either level of the start
        if (!cell.legal.empty()) {
            BoolFunction legal(cell.legal);
            std::map<std::string, bool> levels;
            std::string start_pin;
            for (auto &[pin, net] : instance.pins) {
                if (net == spec.from)
                    start_pin = pin;
                else if (contains(spec.high, net) || contains(spec.low, net))
                    levels[pin] = contains(spec.high, net);
            }
            for (auto &pin : legal.inputs())
                if (!levels.count(pin) && pin != start_pin)
                    throw std::invalid_argument("legal vectors of " + instance.name + " name " + pin + ", which the path does not hold");
            for (bool start : {false, true}) {
                if (!start_pin.empty())
                    levels[start_pin] = start;
                if (!legal(levels))
                    throw std::invalid_argument("held inputs of " + instance.name + " are not a legal vector (" + cell.legal + ")");
            }
        }
    }

    // A rail counts as a level, so a bitline may not share its net with a rail-driven pin
    for (auto &[net, texts] : met) {
        if (texts.size() > 1)
            throw std::invalid_argument(
                fmt::format("held input {} meets pins of differing levels: {}", net, fmt::join(texts, ", ")));
        if (*texts.begin() != "vdd" && *texts.begin() != "0")
            spec.levels[net] = *texts.begin();
    }
}

}  // namespace

std::vector<PathSpec> read_paths(const std::string &path, const std::map<std::string, CellInfo> &cells) {
    toml::table root = parse_toml(path);
    auto list = root["path"].as_array();
    if (!list || list->empty())
        throw InputError(path, "has no [[path]]");

    std::vector<PathSpec> specs;
    for (auto &node : *list) {
        auto table = node.as_table();
        int line = int(node.source().begin.line);
        if (!table)
            throw InputError(path, line, "[[path]] must be a table");
        PathSpec spec;
        auto text = [&](const char *key) {
            auto value = (*table)[key].value<std::string>();
            if (!value)
                throw InputError(path, line, std::string(key) + " is missing");
            return *value;
        };
        auto number = [&](const char *key) {
            auto value = (*table)[key].value<double>();
            if (!value || !(*value > 0))
                throw InputError(path, line, std::string(key) + " is missing or not positive");
            return *value;
        };
        spec.name = text("name");
        spec.from = text("from");
        spec.to = text("to");
        spec.inputs = string_list(path, std::as_const(*table)["inputs"], line);
        spec.high = string_list(path, std::as_const(*table)["high"], line);
        if ((*table)["low"])
            spec.low = string_list(path, std::as_const(*table)["low"], line);
        if ((*table)["corners"]) {
            spec.corners = string_list(path, std::as_const(*table)["corners"], line);
            if (spec.corners.empty())
                throw InputError(path, line, "corners names no corner");
        }
        spec.edges = {"rise", "fall"};
        if ((*table)["edges"]) {
            spec.edges = string_list(path, std::as_const(*table)["edges"], line);
            if (spec.edges.empty())
                throw InputError(path, line, "edges names no edge");
            for (auto &edge : spec.edges)
                if (edge != "rise" && edge != "fall")
                    throw InputError(path, line, "edge " + edge + " is neither rise nor fall");
            if (std::set<std::string>(spec.edges.begin(), spec.edges.end()).size() != spec.edges.size())
                throw InputError(path, line, "an edge is named twice");
        }
        spec.slew_ns = number("slew_ns");
        spec.load_pf = number("load_pf");
        if ((*table)["loads"]) {
            auto loads = (*table)["loads"].as_table();
            if (!loads || loads->empty())
                throw InputError(path, line, "loads must be a table of nets and pF");
            for (auto &[net, value] : *loads) {
                auto pf = value.value<double>();
                if (!pf || !(*pf > 0))
                    throw InputError(path, line, "load of net " + std::string(net.str()) + " is missing or not positive");
                spec.net_loads_pf[std::string(net.str())] = *pf;
            }
        }
        if (spec.inputs.empty() || spec.inputs[0] != spec.from)
            throw InputError(path, line, "inputs must start with from");
        std::vector<std::string> held = spec.high;
        held.insert(held.end(), spec.low.begin(), spec.low.end());
        for (auto &name : held)
            if (name == spec.from || std::find(spec.inputs.begin(), spec.inputs.end(), name) == spec.inputs.end())
                throw InputError(path, line, "held input " + name + " is not a side input");
        if (std::set<std::string>(spec.inputs.begin(), spec.inputs.end()).size() != spec.inputs.size())
            throw InputError(path, line, "an input is named twice");
        for (auto list : {&spec.high, &spec.low})
            if (std::set<std::string>(list->begin(), list->end()).size() != list->size())
                throw InputError(path, line, std::string("a held input is named twice in ") + (list == &spec.high ? "high" : "low"));
        for (auto &name : spec.high)
            if (std::find(spec.low.begin(), spec.low.end(), name) != spec.low.end())
                throw InputError(path, line, "held input " + name + " is named in both high and low");
        if (held.size() + 1 != spec.inputs.size())
            throw InputError(path, line, "every input but from must be held");

        auto instances = (*table)["instance"].as_array();
        if (!instances || instances->empty())
            throw InputError(path, line, "path " + spec.name + " has no [[path.instance]]");
        for (auto &item : *instances) {
            auto entry = item.as_table();
            int at = int(item.source().begin.line);
            if (!entry)
                throw InputError(path, at, "[[path.instance]] must be a table");
            PathInstance instance;
            auto name = (*entry)["name"].value<std::string>();
            auto cell = (*entry)["cell"].value<std::string>();
            auto pins = (*entry)["pins"].as_table();
            if (!name || !cell || !pins)
                throw InputError(path, at, "an instance needs name, cell and pins");
            instance.name = *name;
            instance.cell = *cell;
            for (auto &[pin, net] : *pins) {
                auto value = net.value<std::string>();
                if (!value)
                    throw InputError(path, at, "net of pin " + std::string(pin.str()) + " must be a string");
                instance.pins[std::string(pin.str())] = *value;
            }
            if ((*entry)["open"])
                instance.open = string_list(path, std::as_const(*entry)["open"], at);
            for (auto &pin : instance.open)
                if (instance.pins.count(pin))
                    throw InputError(path, at, "pin " + pin + " of " + instance.name + " is both connected and open");
            spec.instances.push_back(instance);
        }
        try {
            auto nets = stage_nets(spec);
            for (auto &[net, pf] : spec.net_loads_pf)
                if (net == spec.to || std::find(nets.begin(), nets.end(), net) == nets.end())
                    throw std::invalid_argument("loads names " + net + ", which is not a net inside the path (load_pf loads " +
                                                spec.to + ")");
            bind_cells(spec, cells);
        } catch (const std::invalid_argument &error) {
            throw InputError(path, line, error.what());
        }

        // A falling clock would start the ngspice run from a latch that a DC operating point leaves undecided
        if (spec.clocked && spec.edges != std::vector<std::string>{"rise"})
            throw InputError(path, line,
                             "start " + spec.from + " clocks a rising_edge arc and is timed rising only: edges = [\"rise\"]");
        specs.push_back(spec);
    }
    return specs;
}

std::vector<std::string> stage_nets(const PathSpec &spec) {
    std::vector<std::string> nets;
    for (auto &net : driven_nets(spec))
        if (net)
            nets.push_back(*net);
    if (nets.empty() || nets.back() != spec.to)
        throw std::invalid_argument("path " + spec.name + " ends at " + (nets.empty() ? "no net" : nets.back()) + ", not at " +
                                    spec.to);
    return nets;
}

std::optional<std::string> net_of_pin(const PathSpec &spec, const std::string &pin) {
    auto slash = pin.rfind('/');
    if (slash == std::string::npos) {
        bool port = pin == spec.to || std::find(spec.inputs.begin(), spec.inputs.end(), pin) != spec.inputs.end();
        return port ? std::optional<std::string>(pin) : std::nullopt;
    }
    std::string name = pin.substr(0, slash), port = pin.substr(slash + 1);
    for (auto &instance : spec.instances)
        if (instance.name == name) {
            auto found = instance.pins.find(port);
            if (found != instance.pins.end())
                return found->second;
        }
    return std::nullopt;
}

bool is_input_pin(const PathSpec &spec, const std::string &pin) {
    auto slash = pin.rfind('/');
    if (slash == std::string::npos)
        return pin != spec.to && std::find(spec.inputs.begin(), spec.inputs.end(), pin) != spec.inputs.end();
    std::string name = pin.substr(0, slash), port = pin.substr(slash + 1);
    auto nets = driven_nets(spec);
    for (size_t k = 0; k < spec.instances.size(); ++k)
        if (spec.instances[k].name == name) {
            auto found = spec.instances[k].pins.find(port);
            return found != spec.instances[k].pins.end() && found->second != nets[k];
        }
    return false;
}

void require_paths(const std::vector<PathSpec> &specs, const std::vector<std::string> &names, const std::string &where) {
    for (auto &name : names)
        if (std::none_of(specs.begin(), specs.end(), [&](const PathSpec &spec) { return spec.name == name; }))
            throw InputError(where, "has no path " + name);
}

std::string path_verilog(const PathSpec &spec) {
    std::set<std::string> ports(spec.inputs.begin(), spec.inputs.end());
    ports.insert(spec.to);
    std::set<std::string> wires;
    for (auto &instance : spec.instances)
        for (auto &[pin, net] : instance.pins)
            if (!ports.count(net))
                wires.insert(net);

    std::string out = "module " + spec.name + " (";
    for (auto &input : spec.inputs)
        out += input + ", ";
    out += spec.to + ");\n";
    for (auto &input : spec.inputs)
        out += "  input " + input + ";\n";
    out += "  output " + spec.to + ";\n";
    for (auto &wire : wires)
        out += "  wire " + wire + ";\n";
    for (auto &instance : spec.instances) {
        out += "  " + instance.cell + " " + instance.name + " (";
        std::string connections;
        for (auto &[pin, net] : instance.pins)
            connections += (connections.empty() ? "" : ", ") + fmt::format(".{}({})", pin, net);
        out += connections + ");\n";
    }
    return out + "endmodule\n";
}

std::string path_deck_text(const Setup &setup, const Corner &corner, const PathSpec &spec,
                           const std::map<std::string, std::string> &netlists,
                           const std::map<std::string, std::vector<std::string>> &ports) {
    std::string includes, sources, instances;
    std::set<std::string> included;
    for (auto &instance : spec.instances) {
        auto netlist = netlists.at(instance.cell);
        if (included.insert(netlist).second)
            includes += ".include \"" + std::filesystem::absolute(netlist).string() + "\"\n";
        std::string line = "X" + instance.name;
        for (auto &port : ports.at(instance.cell)) {
            std::string name = lower(port);
            if (name == "vpwr" || name == "vpb")
                line += " vpwr";
            else if (name == "vgnd" || name == "vnb")
                line += " 0";
            else if (instance.pins.count(port))
                line += " " + lower(instance.pins.at(port));
            else if (contains(instance.open, port))
                line += " " + lower("open_" + instance.name + "_" + port);
            else
                throw std::invalid_argument("path " + spec.name + ": pin " + port + " of " + instance.name + " is not connected");
        }
        instances += line + " " + instance.cell + "\n";
    }
    for (auto &[net, pf] : spec.net_loads_pf)
        instances += "Cload_" + lower(net) + " " + lower(net) + " 0 " + spice_number(pf * 1e-12) + "\n";
    auto level = [&](const std::string &held, const std::string &rail) {
        auto stated = spec.levels.find(held);
        return stated == spec.levels.end() ? rail : fmt::format("{:g}", level_volts(stated->second, corner.vdd));
    };
    for (auto &held : spec.high)
        sources += "V" + lower(held) + " " + lower(held) + " 0 " + level(held, "'vdd'") + "\n";
    for (auto &held : spec.low)
        sources += "V" + lower(held) + " " + lower(held) + " 0 " + level(held, "0") + "\n";

    // Measured from the start's crossing to each net's first crossing after the lead, with the net's
    // volts before the edge and at the stop
    auto nets = stage_nets(spec);
    double ramp = setup.thresholds.ramp_s(spec.slew_ns * 1e-9);
    std::string lead = spice_number(path_lead_s), settled = spice_number(path_lead_s + ramp + path_gap_s);
    std::string stop = spice_number(path_lead_s + ramp + path_gap_s + path_tail_s);
    std::string output_v = spice_number(corner.vdd * setup.thresholds.output / 100.0);
    std::string stages;
    for (size_t k = 0; k < nets.size(); ++k)
        stages += fmt::format("  meas tran at{0} when v({1})={2} cross=1 td={3}\n"
                              "  meas tran first{0} find v({1}) at={3}\n"
                              "  meas tran last{0} find v({1}) at={4}\n"
                              "  let arrival{0} = at{0} - start\n"
                              "  echo \"justa stage $rising {1} $&arrival{0}\"\n"
                              "  echo \"justa level $rising {1} $&first{0} $&last{0}\"\n",
                              k, lower(nets[k]), output_v, lead, settled);
    stages += fmt::format("  echo \"justa path $rising $&arrival{}\"", nets.size() - 1);

    std::string edges;
    for (auto &edge : spec.edges)
        edges += std::string(edges.empty() ? "" : " ") + (edge == "rise" ? "1" : "0");
    std::map<std::string, std::string> fields = {
        {"TITLE", fmt::format("path {} at {}", spec.name, corner.name)},
        {"MODELS", expand_path(setup.kit.models)},
        {"SECTION", setup.kit.section},
        {"INCLUDES", includes},
        {"TEMP_C", fmt::format("{:g}", corner.temperature_c())},
        {"RELTOL", fmt::format("{:g}", setup.reltol)},
        {"VDD", fmt::format("{:g}", corner.vdd)},
        {"FROM", lower(spec.from)},
        {"TO", lower(spec.to)},
        {"RAMP", spice_number(ramp)},
        {"LEAD", lead},
        {"STOP", stop},
        {"EDGES", edges},
        {"STEP", spice_number(path_step_s)},
        {"INPUT_V", spice_number(corner.vdd * setup.thresholds.input / 100.0)},
        {"LOAD", spice_number(spec.load_pf * 1e-12)},
        {"SOURCES", sources},
        {"INSTANCES", instances},
        {"STAGES", stages}};
    return fill_template(read_template(setup.root, "path.sp"), fields, setup.root + "/decks/path.sp");
}

PathDelays spice_delays_of(const std::vector<std::vector<std::string>> &records, const PathSpec &spec, double vdd,
                           const std::string &where) {
    std::map<std::string, std::string> nets;  // as the deck writes them
    for (auto &net : stage_nets(spec))
        nets[lower(net)] = net;

    Arrivals found;
    std::map<std::pair<std::string, std::string>, std::pair<double, double>> levels;  // (edge, net) -> volts before, at the stop
    for (auto &record : records) {
        if (record.empty() || (record[0] != "stage" && record[0] != "path" && record[0] != "level"))
            continue;
        std::string text = fmt::format("'justa {}'", fmt::join(record, " "));
        bool stage = record[0] == "stage", level = record[0] == "level";
        double value = 0, before = 0;
        if (record.size() != (level ? 5u : stage ? 4u : 3u) || (record[1] != "1" && record[1] != "0") ||
            !parse_number(record.back(), value) || (level && !parse_number(record[3], before)))
            throw RunError(where + ": garbled record " + text);
        if (!contains(spec.edges, record[1] == "1" ? "rise" : "fall"))
            throw RunError(where + ": record " + text + " is for an edge path " + spec.name + " does not time");
        std::string net;
        if (stage || level) {
            auto on = nets.find(record[2]);
            if (on == nets.end())
                throw RunError(where + ": net of " + text + " is not on path " + spec.name);
            net = on->second;
        }
        bool fresh = level ? levels.emplace(std::pair{record[1], net}, std::pair{before, value}).second
                           : found.emplace(std::pair{record[1], net}, value).second;
        if (!fresh)
            throw RunError(where + ": record " + text + " comes twice");
    }

    // A crossing counts only where the net went from one rail to the other, so a wrong read fails here
    for (auto &edge : spec.edges) {
        std::string code = edge == "rise" ? "1" : "0", name = edge == "rise" ? "rising" : "falling";
        for (auto &net : stage_nets(spec)) {
            auto at = levels.find({code, net});
            if (at == levels.end())
                throw RunError(fmt::format("{}: no levels of {} for the {} edge at {}", where, net, name, spec.from));
            auto [before, after] = at->second;
            bool swung = (near_rail(before, false, vdd) && near_rail(after, true, vdd)) ||
                         (near_rail(before, true, vdd) && near_rail(after, false, vdd));
            if (!swung)
                throw RunError(fmt::format("{}: {} went from {:.3f} V to {:.3f} V on the {} edge at {}, not from rail to rail",
                                           where, net, before, after, name, spec.from));
        }
    }
    return delays_from(found, spec, "1", "0", 1e9, where);
}

PathDelays spice_path(const Setup &setup, const Corner &corner, const PathSpec &spec,
                      const std::map<std::string, std::string> &netlists, const std::string &folder) {
    std::map<std::string, std::vector<std::string>> ports;
    for (auto &instance : spec.instances)
        ports[instance.cell] = subckt_ports(netlists.at(instance.cell), instance.cell);
    auto run = run_deck(path_deck_text(setup, corner, spec, netlists, ports), folder, "path");
    return spice_delays_of(run.records, spec, corner.vdd, folder + "/path.sp");
}

PathDelays sta_delays_of(const std::string &log, const PathSpec &spec, const std::string &where) {
    Arrivals found;
    std::map<std::string, std::set<std::string>> slewed;  // edge -> pins that printed a slew
    std::map<std::string, double> largest_slew;           // edge -> ns
    std::map<std::string, std::set<std::string>> staged;  // edge -> pins that printed an arrival
    for (auto &line : split_lines(log)) {
        std::string text = trim(line);
        if (starts_with(text, "Error") || starts_with(text, "Warning"))
            throw RunError(where + ": " + text);
        auto words = split_words(text);
        if (words.empty() || words[0] != "justa")
            continue;
        std::string kind = words.size() > 1 ? words[1] : "";
        bool stage = kind == "stage", slew = kind == "slew", whole = kind == "path";
        double value = 0;
        if ((!stage && !slew && !whole) || words.size() != (whole ? 4u : 5u) || (words[2] != "rise" && words[2] != "fall") ||
            !parse_number(words.back(), value))
            throw RunError(where + ": garbled line '" + text + "'");
        if (!contains(spec.edges, words[2]))
            throw RunError(where + ": line '" + text + "' is for an edge path " + spec.name + " does not time");
        if (whole && found.count({words[2], ""}))
            throw RunError(where + ": the path delay on " + words[2] + " is printed twice");
        std::string net;
        if (stage || slew) {
            auto on = net_of_pin(spec, words[3]);
            if (!on)
                throw RunError(where + ": pin " + words[3] + " is not on path " + spec.name);
            net = *on;
        }
        if (slew) {
            if (!(value >= 0))
                throw RunError(where + ": line '" + text + "' gives a negative slew");
            slewed[words[2]].insert(words[3]);
            auto &largest = largest_slew.emplace(words[2], 0.0).first->second;
            if (is_input_pin(spec, words[3]))
                largest = std::max(largest, value);
            continue;
        }
        if (stage)
            staged[words[2]].insert(words[3]);
        // The last pin printed on a net is its load pin
        found[{words[2], net}] = value;
    }
    PathDelays delays = delays_from(found, spec, "rise", "fall", 1, where);
    for (auto &edge : spec.edges) {
        if (slewed[edge] != staged[edge])
            throw RunError(where + ": the pins that print a slew on the " + edge + " edge are not those that print an arrival");
        (edge == "rise" ? delays.rise_slew_ns : delays.fall_slew_ns) = largest_slew.at(edge);
    }
    return delays;
}

PathDelays sta_path(const std::string &root, const PathSpec &spec, const std::string &liberty, const std::string &folder,
                    const StaRun &run) {
    std::filesystem::create_directories(folder);
    std::string verilog = folder + "/" + spec.name + ".v";
    write_atomic(verilog, path_verilog(spec));
    std::string base = folder + "/" + spec.name + (run.label.empty() ? "" : "." + run.label);
    std::string script = base + ".tcl";
    std::string loads;
    for (auto &[net, pf] : spec.net_loads_pf)
        loads += fmt::format(" {} {:.10g}", net, pf);
    write_atomic(script, fmt::format("set liberty {{{}}}\nset verilog {{{}}}\nset top {}\nset from {}\nset to {}\n"
                                     "set edges {{{}}}\nset clocked {}\nset slew {:.10g}\nset load {:.10g}\n"
                                     "set net_loads {{{}}}\nset sdc {{{}}}\nset delay {}\n"
                                     "source {{{}/sta/path.tcl}}\n",
                                     std::filesystem::absolute(liberty).string(), std::filesystem::absolute(verilog).string(),
                                     spec.name, spec.from, spec.to, fmt::join(spec.edges, " "), spec.clocked ? 1 : 0,
                                     spec.slew_ns, spec.load_pf, trim(loads),
                                     run.sdc.empty() ? "" : std::filesystem::absolute(run.sdc).string(),
                                     run.earliest ? "min" : "max", std::filesystem::absolute(root).string()));
    std::string log = base + ".sta.log";
    std::string command = "sta -no_init -exit '" + script + "' > '" + log + "' 2>&1";
    int status = std::system(command.c_str());
    if (status != 0)
        throw RunError("OpenSTA failed on " + script + " (status " + std::to_string(status) + "); see " + log);
    return sta_delays_of(read_text(log), spec, log);
}

// ACCURACY

double error_pct(double model, double reference) { return 100.0 * (model - reference) / reference; }

bool path_passes(double model_ns, double reference_ns) { return std::abs(error_pct(model_ns, reference_ns)) <= path_limit_pct; }

std::vector<StageCheck> compare_stages(const PathDelays &sta, const PathDelays &spice, bool rise) {
    if (sta.stages.size() != spice.stages.size())
        throw std::invalid_argument(fmt::format("{} stages from OpenSTA, {} from ngspice", sta.stages.size(), spice.stages.size()));
    std::vector<StageCheck> checks;
    double sta_before = 0, spice_before = 0;
    for (size_t k = 0; k < sta.stages.size(); ++k) {
        if (sta.stages[k].net != spice.stages[k].net)
            throw std::invalid_argument("stage " + std::to_string(k) + " is " + sta.stages[k].net + " in OpenSTA and " +
                                        spice.stages[k].net + " in ngspice");
        StageCheck check;
        check.net = sta.stages[k].net;
        check.sta_ns = rise ? sta.stages[k].rise_ns : sta.stages[k].fall_ns;
        check.spice_ns = rise ? spice.stages[k].rise_ns : spice.stages[k].fall_ns;
        check.stage_sta_ns = check.sta_ns - sta_before;
        check.stage_spice_ns = check.spice_ns - spice_before;
        check.arrival_error_pct = error_pct(check.sta_ns, check.spice_ns);
        check.stage_error_pct = error_pct(check.stage_sta_ns, check.stage_spice_ns);
        sta_before = check.sta_ns;
        spice_before = check.spice_ns;
        checks.push_back(check);
    }
    return checks;
}

}  // namespace justa
