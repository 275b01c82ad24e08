#pragma once

#include "bti/rd_model.h"
#include "common/config.h"
#include "common/setup.h"
#include "spice/netlist.h"

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace justa {

// Gray code over every input vector; bit k of a vector is input k
std::vector<unsigned> gray_walk(size_t inputs);

// "S0=1 S2=1": the named inputs high, the rest low
unsigned idle_vector(const std::vector<std::string> &inputs, const std::string &text, const std::string &where);

// An input that keeps one level through the cycles of a stress run makes the run worthless
void check_toggles(const std::vector<std::string> &inputs, const std::vector<unsigned> &cycles, const std::string &where);

struct DeviceStress {
    std::string name;
    Carrier carrier = Carrier::nfet;
    std::vector<double> active;  // duty in the one-cycle run of each walk vector
    double idle = 0;
    double active_mean = 0;
    double duty = 0;
};

struct StressResult {
    std::string cell, corner, workload;
    double stress_fraction = 0;
    std::vector<unsigned> walk;
    std::vector<DeviceStress> devices;
};

// Cycles of the one-cycle runs: the last walk vector to start from, the walk, then two idle cycles
std::vector<unsigned> one_cycle_sequence(const std::vector<unsigned> &walk, unsigned idle);

// Cycles of a whole workload, repeated until the walk closes
std::vector<unsigned> long_sequence(const std::vector<unsigned> &walk, unsigned idle, const Workload &workload);

// f times the mean active duty plus (1 - f) times the idle duty
double weighted_duty(const std::vector<double> &active, double idle, double stress_fraction);

struct StressCopy {
    std::string prefix;
    std::vector<unsigned> cycles;
};

std::string stress_deck_text(const Setup &setup, const Corner &corner, const WorkloadFile &workloads, const Subckt &cell,
                             const std::vector<std::string> &inputs, const std::vector<StressCopy> &copies,
                             const std::vector<std::vector<std::pair<size_t, size_t>>> &windows, bool long_run);

StressResult extract_stress(const Setup &setup, const Corner &corner, const WorkloadFile &workloads, const Subckt &cell,
                            const std::vector<std::string> &inputs, const std::string &folder);

// Duty over one long run of each workload, as a cross-check of the weighted figure
std::map<std::string, std::map<std::string, double>> long_run_duties(const Setup &setup, const Corner &corner,
                                                                     const WorkloadFile &workloads, const Subckt &cell,
                                                                     const std::vector<std::string> &inputs,
                                                                     const std::string &folder);

nlohmann::json to_json(const StressResult &result);
StressResult stress_from(const nlohmann::json &json, const std::string &where);

}  // namespace justa
