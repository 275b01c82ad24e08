#include "bti/stress.h"

#include "common/error.h"
#include "common/files.h"
#include "spice/deck.h"
#include "spice/ngspice.h"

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

void check_toggles(const std::vector<std::string> &inputs, const std::vector<unsigned> &cycles, const std::string &where) {
    for (size_t k = 0; k < inputs.size(); ++k) {
        bool moved = false;
        for (size_t c = 1; c < cycles.size(); ++c)
            moved = moved || (((cycles[c] ^ cycles[c - 1]) >> k) & 1u);
        if (!moved)
            throw std::invalid_argument(where + ": input " + inputs[k] + " never toggles in the stress run");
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

double weighted_duty(const std::vector<double> &active, double idle, double stress_fraction) {
    if (active.empty())
        throw std::invalid_argument("no active cycle to weigh");
    if (!(stress_fraction >= 0 && stress_fraction <= 1))
        throw std::invalid_argument("stress fraction outside 0 to 1");
    double mean = std::accumulate(active.begin(), active.end(), 0.0) / double(active.size());
    return stress_fraction * mean + (1 - stress_fraction) * idle;
}

std::string stress_deck_text(const Setup &setup, const Corner &corner, const WorkloadFile &workloads, const Subckt &cell,
                             const std::vector<std::string> &inputs, const std::vector<StressCopy> &copies,
                             const std::vector<std::vector<std::pair<size_t, size_t>>> &windows, bool long_run) {
    double cycle = workloads.cycle_ns * 1e-9, edge = workloads.edge_ns * 1e-9;
    double half = corner.vdd / 2;
    std::string sources, devices, stress, saves, measures;
    size_t longest = 0;

    // ONE COPY A SEQUENCE
    for (size_t c = 0; c < copies.size(); ++c) {
        auto &copy = copies[c];
        check_toggles(inputs, copy.cycles, cell.name);
        longest = std::max(longest, copy.cycles.size());
        std::map<std::string, std::string> rename;
        for (auto &port : cell.ports) {
            std::string name = lower(port);
            rename[port] = (name == "vpwr" || name == "vpb") ? "vpwr" : (name == "vgnd" || name == "vnb") ? "0"
                                                                                                        : flat_node(port, {}, copy.prefix);
        }

        // PWL per input, one edge at the start of each cycle where the level moves
        for (size_t k = 0; k < inputs.size(); ++k) {
            std::string node = flat_node(inputs[k], {}, copy.prefix);
            auto level = [&](size_t n) { return ((copy.cycles[n] >> k) & 1u) ? corner.vdd : 0.0; };
            std::string points = fmt::format("0 {:g}", level(0));
            for (size_t n = 1; n < copy.cycles.size(); ++n)
                if (level(n) != level(n - 1))
                    points += fmt::format(" {} {:g} {} {:g}", spice_number(double(n) * cycle), level(n - 1),
                                          spice_number(double(n) * cycle + edge), level(n));
            sources += "V" + node + " " + node + " 0 pwl(" + points + ")\n";
            saves += " " + node;
            measures += fmt::format("meas tran toggle_{0} when v({0})={1} cross=1\necho \"justa toggle {0} $&toggle_{0}\"\n",
                                    node, spice_number(half));
        }

        // Stress flag and duty windows per device
        devices += write_flat(cell, rename, copy.prefix);
        for (auto &device : cell.devices) {
            std::string name = flat_device(device, copy.prefix);
            std::string d = flat_node(device.drain, rename, copy.prefix), g = flat_node(device.gate, rename, copy.prefix),
                        s = flat_node(device.source, rename, copy.prefix);
            std::string drive = device.carrier == Carrier::nfet ? fmt::format("v({}) - min(v({}), v({}))", g, d, s)
                                                                : fmt::format("max(v({}), v({})) - v({})", d, s, g);
            stress += fmt::format("Bst_{0} st_{0} 0 V = ({1}) > {2} ? 1 : 0\n", name, drive, spice_number(half));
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

}  // namespace

StressResult extract_stress(const Setup &setup, const Corner &corner, const WorkloadFile &workloads, const Subckt &cell,
                            const std::vector<std::string> &inputs, const std::string &folder) {
    if (!corner.aged())
        throw std::invalid_argument(corner.name + " is at age zero and needs no stress run");
    const Workload &workload = workloads.workload(corner.workload);
    auto walk = gray_walk(inputs.size());
    auto idle_text = workloads.idle_vectors.count(cell.name) ? workloads.idle_vectors.at(cell.name) : "";
    unsigned idle = idle_vector(inputs, idle_text, "idle vector of " + cell.name);
    auto cycles = one_cycle_sequence(walk, idle);

    std::vector<std::pair<size_t, size_t>> windows;
    for (size_t n = 1; n < cycles.size(); ++n)
        windows.push_back({n, n + 1});
    std::string deck = stress_deck_text(setup, corner, workloads, cell, inputs, {{"", cycles}}, {windows}, false);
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
    for (auto &device : cell.devices) {
        auto found = duties.find(flat_device(device, ""));
        if (found == duties.end() || found->second.size() != windows.size())
            throw RunError(folder + "/stress.sp: duties of " + device.name + " are missing");
        DeviceStress stress;
        stress.name = device.name;
        stress.carrier = device.carrier;
        stress.active.assign(found->second.begin(), found->second.begin() + long(walk.size()));
        stress.idle = found->second.back();
        stress.active_mean = std::accumulate(stress.active.begin(), stress.active.end(), 0.0) / double(walk.size());
        stress.duty = weighted_duty(stress.active, stress.idle, result.stress_fraction);
        result.devices.push_back(stress);
    }
    return result;
}

std::map<std::string, std::map<std::string, double>> long_run_duties(const Setup &setup, const Corner &corner,
                                                                     const WorkloadFile &workloads, const Subckt &cell,
                                                                     const std::vector<std::string> &inputs,
                                                                     const std::string &folder) {
    auto walk = gray_walk(inputs.size());
    auto idle_text = workloads.idle_vectors.count(cell.name) ? workloads.idle_vectors.at(cell.name) : "";
    unsigned idle = idle_vector(inputs, idle_text, "idle vector of " + cell.name);
    std::vector<StressCopy> copies;
    std::vector<std::vector<std::pair<size_t, size_t>>> windows;
    for (auto &workload : workloads.workloads) {
        copies.push_back({workload.name, long_sequence(walk, idle, workload)});
        windows.push_back({{0, copies.back().cycles.size()}});
    }
    std::string deck = stress_deck_text(setup, corner, workloads, cell, inputs, copies, windows, true);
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
        return result;
    } catch (const nlohmann::json::exception &error) {
        throw InputError(where, error.what());
    } catch (const std::invalid_argument &error) {
        throw InputError(where, error.what());
    }
}

}  // namespace justa
