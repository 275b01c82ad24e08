#pragma once

#include "bti/rd_model.h"
#include "common/config.h"
#include "common/setup.h"
#include "spice/netlist.h"

#include <array>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace justa {

// Gray code over every input vector; bit k of a vector is input k
std::vector<unsigned> gray_walk(size_t inputs);

// "S0=1 S2=1": the named inputs high, the rest low
unsigned idle_vector(const std::vector<std::string> &inputs, const std::string &text, const std::string &where);

// How a stress deck drives a cell's inputs. Bit k of a cycle's vector is input k; the enable's bit marks
// a read cycle, in which it is high for enable_share of the cycle, centred, and low otherwise.
struct StressDrive {
    static constexpr size_t none = size_t(-1);
    std::vector<std::string> inputs;
    std::vector<std::array<double, 2>> volts;  // the volts of each input's 0 and 1
    size_t enable = none;                      // a read cell's enable; none for a logic cell
    double enable_share = 0;

    bool reads() const { return enable != none; }
    double middle(size_t k) const { return (volts[k][0] + volts[k][1]) / 2; }
};

// Every input rail to rail: a logic cell
StressDrive rail_drive(const std::vector<std::string> &inputs, double vdd);

// The cell's levels where it states them, and its enable where workloads give it read cycles
StressDrive stress_drive(const CellSource &source, const WorkloadFile &workloads, const std::vector<std::string> &inputs,
                         double vdd);

// One input's PWL points, seconds and volts: a ramp of edge at a cycle's start where its level moves,
// and for the enable a pulse in each read cycle
std::vector<std::pair<double, double>> input_wave(const StressDrive &drive, size_t k, const std::vector<unsigned> &cycles,
                                                  double cycle, double edge);

// An input that stays on one side of the middle of its two levels through the cycles of a stress run
// makes the run worthless
void check_toggles(const StressDrive &drive, const std::vector<unsigned> &cycles, const std::string &where);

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
    std::vector<unsigned> walk;        // the reads' vectors for a read cell
    std::vector<std::string> reads;    // a read cell's read cycles, R0 first; empty for a logic cell
    std::vector<int> read_weights;     // their counts in one period of the workload
    std::vector<DeviceStress> devices;
};

// Cycles of the one-cycle runs: the last walk vector to start from, the walk, then two idle cycles
std::vector<unsigned> one_cycle_sequence(const std::vector<unsigned> &walk, unsigned idle);

// Cycles of a whole workload, repeated until the walk closes
std::vector<unsigned> long_sequence(const std::vector<unsigned> &walk, unsigned idle, const Workload &workload);

// Cycles of one period of a read cell's workload: the reads in turn from R0, then the idle cycles
std::vector<unsigned> read_period(const std::vector<unsigned> &reads, unsigned idle, const Workload &workload);

// How often each read comes in one period of a workload, which restarts with R0
std::vector<int> read_weights(size_t reads, const Workload &workload);

// f times the mean active duty plus (1 - f) times the idle duty
double weighted_duty(const std::vector<double> &active, double idle, double stress_fraction);

// The same with the active duties weighed by their counts
double weighted_duty(const std::vector<double> &active, const std::vector<int> &weights, double idle, double stress_fraction);

// A device's weighted duty under any workload, from the one-cycle runs of a stress result
double workload_duty(const StressResult &result, const DeviceStress &device, const Workload &workload);

struct StressCopy {
    std::string prefix;
    std::vector<unsigned> cycles;
};

std::string stress_deck_text(const Setup &setup, const Corner &corner, const WorkloadFile &workloads, const Subckt &cell,
                             const StressDrive &drive, const std::vector<StressCopy> &copies,
                             const std::vector<std::vector<std::pair<size_t, size_t>>> &windows, bool long_run);

// source gives the cell's input levels; workloads give its idle vector and, for a read cell, its reads
StressResult extract_stress(const Setup &setup, const Corner &corner, const WorkloadFile &workloads,
                            const CellSource &source, const Subckt &cell, const std::vector<std::string> &inputs,
                            const std::string &folder);

// Duty over one long run of each workload, as a cross-check of the weighted figure. A logic cell's run
// repeats until its walk closes; a read cell's is one period, since every period restarts with R0.
std::map<std::string, std::map<std::string, double>> long_run_duties(const Setup &setup, const Corner &corner,
                                                                     const WorkloadFile &workloads,
                                                                     const CellSource &source, const Subckt &cell,
                                                                     const std::vector<std::string> &inputs,
                                                                     const std::string &folder);

nlohmann::json to_json(const StressResult &result);
StressResult stress_from(const nlohmann::json &json, const std::string &where);

}  // namespace justa
