#include "bti/stress.h"

#include "common/error.h"
#include "common/files.h"
#include "spice/deck.h"
#include "spice/ngspice.h"

#include <algorithm>
#include <fmt/format.h>
#include <numeric>
#include <set>
#include <stdexcept>

namespace justa {

std::vector<unsigned> gray_walk(size_t inputs) {
    if (inputs == 0 || inputs > 16)
        throw std::invalid_argument("a walk needs 1 to 16 inputs");
    std::vector<unsigned> walk;
    for (unsigned k = 0; k < (1u << inputs); ++k)
        walk.push_back(k ^ (k >> 1));
    return walk;
}

unsigned idle_vector(const std::vector<std::string> &inputs, const std::string &text, const std::string &where) {
    unsigned vector = 0, named = 0;
    for (auto &word : split_words(text)) {
        auto equals = word.find('=');
        if (equals == std::string::npos)
            throw std::invalid_argument(where + ": idle vector item '" + word + "' is not PIN=0 or PIN=1");
        std::string pin = word.substr(0, equals), level = word.substr(equals + 1);
        size_t k = 0;
        while (k < inputs.size() && inputs[k] != pin)
            ++k;
        if (k == inputs.size())
            throw std::invalid_argument(where + ": idle vector names " + pin + ", which is not an input");
        if (level != "0" && level != "1")
            throw std::invalid_argument(where + ": idle level of " + pin + " is '" + level + "'");
        if ((named >> k) & 1u)
            throw std::invalid_argument(where + ": idle vector names " + pin + " twice");
        named |= 1u << k;
        if (level == "1")
            vector |= 1u << k;
    }
    return vector;
}

StressDrive rail_drive(const std::vector<std::string> &inputs, double vdd) {
    StressDrive drive;
    drive.inputs = inputs;
    drive.volts.assign(inputs.size(), {0.0, vdd});
    return drive;
}

StressDrive stress_drive(const CellSource &source, const WorkloadFile &workloads, const std::vector<std::string> &inputs,
                         double vdd) {
    StressDrive drive = rail_drive(inputs, vdd);
    for (auto &[pin, texts] : source.levels)
        if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
            throw std::invalid_argument("levels of " + source.name + " name " + pin + ", which is not an input");
    for (size_t k = 0; k < inputs.size(); ++k)
        drive.volts[k] = {input_volts(source, inputs[k], false, vdd), input_volts(source, inputs[k], true, vdd)};
    auto read = workloads.reads.find(source.name);
    if (read == workloads.reads.end()) {
        // A Gray walk visits every input vector, so a cell that allows only some needs read cycles
        if (!source.legal.empty())
            throw std::invalid_argument(source.name + " allows only the input vectors of " + source.legal +
                                        ", and a walk would visit the rest: give it read cycles under [read]");
        return drive;
    }
    auto enable = std::find(inputs.begin(), inputs.end(), read->second.enable);
    if (enable == inputs.end())
        throw std::invalid_argument("read cycles of " + source.name + ": enable " + read->second.enable + " is not an input");
    drive.enable = size_t(enable - inputs.begin());
    drive.enable_share = read->second.enable_share;
    return drive;
}

std::vector<std::pair<double, double>> input_wave(const StressDrive &drive, size_t k, const std::vector<unsigned> &cycles,
                                                  double cycle, double edge) {
    if (cycles.empty())
        throw std::invalid_argument("a wave needs a cycle");
    auto level = [&](size_t n) { return drive.volts[k][(cycles[n] >> k) & 1u]; };
    std::vector<std::pair<double, double>> points;

    // The enable: low at every cycle's start, and in a read cycle high from (1 - share) / 2 to (1 + share) / 2
    if (k == drive.enable) {
        double rise = (1 - drive.enable_share) / 2 * cycle, fall = (1 + drive.enable_share) / 2 * cycle;
        if (!(rise >= edge && fall - rise > edge))
            throw std::invalid_argument(fmt::format("an enable share of {:g} leaves no room for the edges of {}",
                                                    drive.enable_share, drive.inputs[k]));
        points.push_back({0, drive.volts[k][0]});
        for (size_t n = 0; n < cycles.size(); ++n)
            if ((cycles[n] >> k) & 1u) {
                double start = double(n) * cycle;
                points.push_back({start + rise, drive.volts[k][0]});
                points.push_back({start + rise + edge, drive.volts[k][1]});
                points.push_back({start + fall, drive.volts[k][1]});
                points.push_back({start + fall + edge, drive.volts[k][0]});
            }
        return points;
    }

    // Any other input: one edge at the start of each cycle where its level moves
    points.push_back({0, level(0)});
    for (size_t n = 1; n < cycles.size(); ++n)
        if (level(n) != level(n - 1)) {
            points.push_back({double(n) * cycle, level(n - 1)});
            points.push_back({double(n) * cycle + edge, level(n)});
        }
    return points;
}

void check_toggles(const StressDrive &drive, const std::vector<unsigned> &cycles, const std::string &where) {
    for (size_t k = 0; k < drive.inputs.size(); ++k) {
        bool below = false, above = false;
        auto reach = [&](double volts) {
            below = below || volts < drive.middle(k);
            above = above || volts > drive.middle(k);
        };
        for (auto vector : cycles) {
            reach(drive.volts[k][(vector >> k) & 1u]);
            if (k == drive.enable)  // low at every cycle's start, high within a read
                reach(drive.volts[k][0]);
        }
        if (!(below && above))
            throw std::invalid_argument(where + ": input " + drive.inputs[k] + " never toggles in the stress run");
    }
}

std::vector<unsigned> one_cycle_sequence(const std::vector<unsigned> &walk, unsigned idle) {
    std::vector<unsigned> cycles{walk.back()};
    cycles.insert(cycles.end(), walk.begin(), walk.end());
    cycles.push_back(idle);
    cycles.push_back(idle);
    return cycles;
}

std::vector<unsigned> long_sequence(const std::vector<unsigned> &walk, unsigned idle, const Workload &workload) {
    size_t periods = 1;
    while ((periods * size_t(workload.active)) % walk.size() != 0)
        ++periods;
    std::vector<unsigned> cycles;
    size_t position = 0;
    for (size_t period = 0; period < periods; ++period) {
        for (int k = 0; k < workload.active; ++k)
            cycles.push_back(walk[position++ % walk.size()]);
        for (int k = 0; k < workload.idle; ++k)
            cycles.push_back(idle);
    }
    return cycles;
}

std::vector<unsigned> read_period(const std::vector<unsigned> &reads, unsigned idle, const Workload &workload) {
    if (reads.empty())
        throw std::invalid_argument("a read period needs a read");
    std::vector<unsigned> cycles;
    for (int k = 0; k < workload.active; ++k)
        cycles.push_back(reads[size_t(k) % reads.size()]);
    cycles.insert(cycles.end(), size_t(std::max(0, workload.idle)), idle);
    return cycles;
}

std::vector<int> read_weights(size_t reads, const Workload &workload) {
    if (reads == 0)
        throw std::invalid_argument("a read cell needs a read");
    std::vector<int> counts(reads, 0);
    for (int k = 0; k < workload.active; ++k)
        ++counts[size_t(k) % reads];
    return counts;
}

double weighted_duty(const std::vector<double> &active, double idle, double stress_fraction) {
    if (active.empty())
        throw std::invalid_argument("no active cycle to weigh");
    if (!(stress_fraction >= 0 && stress_fraction <= 1))
        throw std::invalid_argument("stress fraction outside 0 to 1");
    double mean = std::accumulate(active.begin(), active.end(), 0.0) / double(active.size());
    return stress_fraction * mean + (1 - stress_fraction) * idle;
}

double weighted_duty(const std::vector<double> &active, const std::vector<int> &weights, double idle, double stress_fraction) {
    if (active.empty())
        throw std::invalid_argument("no active cycle to weigh");
    if (weights.size() != active.size())
        throw std::invalid_argument(fmt::format("{} weights for {} active duties", weights.size(), active.size()));
    if (!(stress_fraction >= 0 && stress_fraction <= 1))
        throw std::invalid_argument("stress fraction outside 0 to 1");
    double sum = 0, total = 0;
    for (size_t k = 0; k < active.size(); ++k) {
        if (weights[k] < 0)
            throw std::invalid_argument("a negative weight");
        sum += weights[k] * active[k];
        total += weights[k];
    }
    if (total == 0)
        throw std::invalid_argument("every weight is zero");
    return stress_fraction * (sum / total) + (1 - stress_fraction) * idle;
}

double workload_duty(const StressResult &result, const DeviceStress &device, const Workload &workload) {
    if (result.reads.empty())
        return weighted_duty(device.active, device.idle, workload.stress_fraction());
    return weighted_duty(device.active, read_weights(result.reads.size(), workload), device.idle, workload.stress_fraction());
}

std::string stress_deck_text(const Setup &setup, const Corner &corner, const WorkloadFile &workloads, const Subckt &cell,
                             const StressDrive &drive, const std::vector<StressCopy> &copies,
                             const std::vector<std::vector<std::pair<size_t, size_t>>> &windows, bool long_run) {
    double cycle = workloads.cycle_ns * 1e-9, edge = workloads.edge_ns * 1e-9;
    double half = corner.vdd / 2;
    std::string sources, devices, stress, saves, measures;
    size_t longest = 0;

    // ONE COPY A SEQUENCE
    for (size_t c = 0; c < copies.size(); ++c) {
        auto &copy = copies[c];
        check_toggles(drive, copy.cycles, cell.name);
        longest = std::max(longest, copy.cycles.size());
        std::map<std::string, std::string> rename;
        for (auto &port : cell.ports) {
            std::string name = lower(port);
            rename[port] = (name == "vpwr" || name == "vpb") ? "vpwr" : (name == "vgnd" || name == "vnb") ? "0"
                                                                                                        : flat_node(port, {}, copy.prefix);
        }

        // PWL per input; a toggle is a crossing of the middle of its two levels, as a bitline never crosses vdd/2
        for (size_t k = 0; k < drive.inputs.size(); ++k) {
            std::string node = flat_node(drive.inputs[k], {}, copy.prefix);
            std::string points;
            for (auto [time, volts] : input_wave(drive, k, copy.cycles, cycle, edge))
                points += fmt::format("{}{} {:g}", points.empty() ? "" : " ", spice_number(time), volts);
            sources += "V" + node + " " + node + " 0 pwl(" + points + ")\n";
            saves += " " + node;
            measures += fmt::format("meas tran toggle_{0} when v({0})={1} cross=1\necho \"justa toggle {0} $&toggle_{0}\"\n",
                                    node, spice_number(drive.middle(k)));
        }

        // Stress flag and duty windows per device
        devices += write_flat(cell, rename, copy.prefix);
        for (auto &device : cell.devices) {
            std::string name = flat_device(device, copy.prefix);
            std::string d = flat_node(device.drain, rename, copy.prefix), g = flat_node(device.gate, rename, copy.prefix),
                        s = flat_node(device.source, rename, copy.prefix);
            std::string overdrive = device.carrier == Carrier::nfet ? fmt::format("v({}) - min(v({}), v({}))", g, d, s)
                                                                    : fmt::format("max(v({}), v({})) - v({})", d, s, g);
            stress += fmt::format("Bst_{0} st_{0} 0 V = ({1}) > {2} ? 1 : 0\n", name, overdrive, spice_number(half));
            saves += " st_" + name;
            for (size_t w = 0; w < windows[c].size(); ++w) {
                auto [first, last] = windows[c][w];
                measures += fmt::format("meas tran duty_{0}_{1} avg v(st_{0}) from={2} to={3}\n"
                                        "echo \"justa duty {4} {0} {1} $&duty_{0}_{1}\"\n",
                                        name, w, spice_number(double(first) * cycle), spice_number(double(last) * cycle),
                                        copy.prefix.empty() ? "-" : copy.prefix);
            }
        }
    }

    // WHOLE DECK
    std::map<std::string, std::string> fields = {
        {"TITLE", fmt::format("{} stress at {}", cell.name, corner.name)},
        {"MODELS", expand_path(setup.kit.models)},
        {"SECTION", setup.kit.section},
        {"TEMP_C", fmt::format("{:g}", corner.temperature_c())},
        {"RELTOL", fmt::format("{:g}", setup.reltol)},
        {"VDD", fmt::format("{:g}", corner.vdd)},
        {"INPUT_SOURCES", sources},
        {"DEVICES", devices},
        {"STRESS_SOURCES", stress},
        {"SAVES", long_run ? "save" + saves : ""},
        {"STEP", spice_number(long_run ? edge : edge / 10)},
        {"STOP", spice_number(double(longest) * cycle)},
        {"MEASURES", measures}};
    return fill_template(read_template(setup.root, "stress.sp"), fields, setup.root + "/decks/stress.sp");
}

namespace {

// duty records: copy, device, window, value
std::map<std::string, std::map<std::string, std::vector<double>>> duties_of(const RunResult &run, const std::string &where) {
    std::map<std::string, std::map<std::string, std::vector<double>>> found;
    for (auto &record : run.records) {
        if (record.empty() || record[0] != "duty")
            continue;
        double value = 0;
        size_t window = 0;
        if (record.size() != 5 || !parse_number(record[4], value))
            throw RunError(where + ": a duty measurement is missing");
        window = size_t(std::stoul(record[3]));
        auto &list = found[record[1]][record[2]];
        if (window != list.size())
            throw RunError(where + ": duty windows are out of order");
        if (value < -1e-9 || value > 1 + 1e-9)
            throw RunError(where + ": duty " + record[4] + " is outside 0 to 1");
        list.push_back(std::min(1.0, std::max(0.0, value)));
    }
    return found;
}

// Where a stress run starts and rests: the enable of a read cell is low in idle cycles
unsigned idle_of(const StressDrive &drive, const WorkloadFile &workloads, const std::string &cell) {
    auto text = workloads.idle_vectors.count(cell) ? workloads.idle_vectors.at(cell) : "";
    unsigned idle = idle_vector(drive.inputs, text, "idle vector of " + cell);
    if (drive.reads() && ((idle >> drive.enable) & 1u))
        throw std::invalid_argument("idle vector of " + cell + " holds the enable " + drive.inputs[drive.enable] + " high");
    return idle;
}

// A read cell's reads as vectors, the enable's bit set in each
std::vector<unsigned> read_vectors(const StressDrive &drive, const std::vector<std::string> &reads, const std::string &cell) {
    std::vector<unsigned> vectors;
    for (auto &text : reads)
        vectors.push_back(idle_vector(drive.inputs, text, "read '" + text + "' of " + cell) | (1u << drive.enable));
    return vectors;
}

}  // namespace

StressResult extract_stress(const Setup &setup, const Corner &corner, const WorkloadFile &workloads,
                            const CellSource &source, const Subckt &cell, const std::vector<std::string> &inputs,
                            const std::string &folder) {
    if (!corner.aged())
        throw std::invalid_argument(corner.name + " is at age zero and needs no stress run");
    if (source.name != cell.name)
        throw std::invalid_argument("the stress run of " + cell.name + " was given the source of " + source.name);
    const Workload &workload = workloads.workload(corner.workload);
    StressDrive drive = stress_drive(source, workloads, inputs, corner.vdd);
    unsigned idle = idle_of(drive, workloads, cell.name);
    // A read cell's one-cycle runs are its reads in place of the walk
    std::vector<std::string> reads = drive.reads() ? workloads.reads.at(source.name).cycles : std::vector<std::string>{};
    auto walk = drive.reads() ? read_vectors(drive, reads, cell.name) : gray_walk(inputs.size());
    auto cycles = one_cycle_sequence(walk, idle);

    std::vector<std::pair<size_t, size_t>> windows;
    for (size_t n = 1; n < cycles.size(); ++n)
        windows.push_back({n, n + 1});
    std::string deck = stress_deck_text(setup, corner, workloads, cell, drive, {{"", cycles}}, {windows}, false);
    auto run = run_deck(deck, folder, "stress");
    for (auto &input : inputs) {
        bool seen = false;
        for (auto &record : run.records)
            seen = seen || (record.size() == 3 && record[0] == "toggle" && record[1] == lower(input) && !record[2].empty());
        if (!seen)
            throw RunError(folder + "/stress.sp: input " + input + " did not toggle");
    }
    auto duties = duties_of(run, folder + "/stress.sp")["-"];

    StressResult result;
    result.cell = cell.name;
    result.corner = corner.name;
    result.workload = workload.name;
    result.stress_fraction = workload.stress_fraction();
    result.walk = walk;
    result.reads = reads;
    if (drive.reads())
        result.read_weights = read_weights(reads.size(), workload);
    for (auto &device : cell.devices) {
        auto found = duties.find(flat_device(device, ""));
        if (found == duties.end() || found->second.size() != windows.size())
            throw RunError(folder + "/stress.sp: duties of " + device.name + " are missing");
        DeviceStress stress;
        stress.name = device.name;
        stress.carrier = device.carrier;
        stress.active.assign(found->second.begin(), found->second.begin() + long(walk.size()));
        stress.idle = found->second.back();
        // A read cell's mean weighs its reads by their counts: all stress, no idle
        stress.active_mean = drive.reads() ? weighted_duty(stress.active, result.read_weights, 0.0, 1.0)
                                           : std::accumulate(stress.active.begin(), stress.active.end(), 0.0) / double(walk.size());
        stress.duty = workload_duty(result, stress, workload);
        result.devices.push_back(stress);
    }
    return result;
}

std::map<std::string, std::map<std::string, double>> long_run_duties(const Setup &setup, const Corner &corner,
                                                                     const WorkloadFile &workloads,
                                                                     const CellSource &source, const Subckt &cell,
                                                                     const std::vector<std::string> &inputs,
                                                                     const std::string &folder) {
    if (source.name != cell.name)
        throw std::invalid_argument("the long run of " + cell.name + " was given the source of " + source.name);
    StressDrive drive = stress_drive(source, workloads, inputs, corner.vdd);
    unsigned idle = idle_of(drive, workloads, cell.name);
    auto walk = drive.reads() ? read_vectors(drive, workloads.reads.at(source.name).cycles, cell.name) : gray_walk(inputs.size());
    std::vector<StressCopy> copies;
    std::vector<std::vector<std::pair<size_t, size_t>>> windows;
    for (auto &workload : workloads.workloads) {
        copies.push_back({workload.name, drive.reads() ? read_period(walk, idle, workload) : long_sequence(walk, idle, workload)});
        windows.push_back({{0, copies.back().cycles.size()}});
    }
    std::string deck = stress_deck_text(setup, corner, workloads, cell, drive, copies, windows, true);
    auto run = run_deck(deck, folder, "long");
    auto duties = duties_of(run, folder + "/long.sp");

    std::map<std::string, std::map<std::string, double>> out;
    for (auto &workload : workloads.workloads)
        for (auto &device : cell.devices) {
            auto &list = duties[workload.name][flat_device(device, workload.name)];
            if (list.size() != 1)
                throw RunError(folder + "/long.sp: long-run duty of " + device.name + " under " + workload.name + " is missing");
            out[workload.name][device.name] = list[0];
        }
    return out;
}

nlohmann::json to_json(const StressResult &result) {
    nlohmann::json json{{"cell", result.cell},
                        {"corner", result.corner},
                        {"workload", result.workload},
                        {"stress_fraction", result.stress_fraction},
                        {"walk", result.walk}};
    if (!result.reads.empty()) {
        json["reads"] = result.reads;
        json["read_weights"] = result.read_weights;
    }
    for (auto &device : result.devices)
        json["devices"].push_back({{"name", device.name},
                                   {"carrier", device.carrier == Carrier::pfet ? "pfet" : "nfet"},
                                   {"active", device.active},
                                   {"idle", device.idle},
                                   {"active_mean", device.active_mean},
                                   {"duty", device.duty}});
    return json;
}

StressResult stress_from(const nlohmann::json &json, const std::string &where) {
    try {
        StressResult result;
        result.cell = json.at("cell").get<std::string>();
        result.corner = json.at("corner").get<std::string>();
        result.workload = json.at("workload").get<std::string>();
        result.stress_fraction = json.at("stress_fraction").get<double>();
        result.walk = json.at("walk").get<std::vector<unsigned>>();
        for (auto &item : json.at("devices")) {
            DeviceStress device;
            device.name = item.at("name").get<std::string>();
            std::string carrier = item.at("carrier").get<std::string>();
            if (carrier != "pfet" && carrier != "nfet")
                throw std::invalid_argument("carrier '" + carrier + "'");
            device.carrier = carrier == "pfet" ? Carrier::pfet : Carrier::nfet;
            device.active = item.at("active").get<std::vector<double>>();
            device.idle = item.at("idle").get<double>();
            device.active_mean = item.at("active_mean").get<double>();
            device.duty = item.at("duty").get<double>();
            if (!(device.duty >= 0 && device.duty <= 1))
                throw std::invalid_argument("duty of " + device.name + " is outside 0 to 1");
            result.devices.push_back(device);
        }
        if (result.devices.empty())
            throw std::invalid_argument("no device");
        // A read cell's weights: one per read, and one active duty per read
        if (json.contains("reads") || json.contains("read_weights")) {
            result.reads = json.at("reads").get<std::vector<std::string>>();
            result.read_weights = json.at("read_weights").get<std::vector<int>>();
            if (result.reads.empty() || result.read_weights.size() != result.reads.size() ||
                result.walk.size() != result.reads.size())
                throw std::invalid_argument("reads, read_weights and walk differ in length");
            for (auto &device : result.devices)
                if (device.active.size() != result.reads.size())
                    throw std::invalid_argument("active duties of " + device.name + " are not one per read");
        }
        return result;
    } catch (const nlohmann::json::exception &error) {
        throw InputError(where, error.what());
    } catch (const std::invalid_argument &error) {
        throw InputError(where, error.what());
    }
}

}  // namespace justa
