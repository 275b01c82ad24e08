#pragma once

#include "common/config.h"
#include "common/limits.h"
#include "common/setup.h"
#include "verify/pending.h"

#include <nlohmann/json.hpp>
#include <string>
#include <utility>
#include <vector>

namespace justa {

constexpr double driver_slew_s = 0.1e-9;   // Liberty slew at the driver's input
constexpr double output_load_f = 5e-15;    // on each output of the cell under test
inline const std::vector<std::string> load_drivers = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"};

// inv_1 for sky130_fd_sc_hd__inv_1, as reports and pending keys name a driver
std::string driver_label(const std::string &driver);

// WRITTEN CELL
struct InputLoad {
    std::string pin;
    double rise_pf = 0, fall_pf = 0;
};

struct WrittenCell {
    std::string name;
    std::vector<InputLoad> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // pin, function
};

WrittenCell read_written_cell(const std::string &path, const std::string &cell);

// Other inputs in Liberty order; bit k of a side state is the level of side pin k
std::vector<std::string> side_pins(const WrittenCell &cell, const std::string &pin);
std::vector<unsigned> moving_states(const WrittenCell &cell, const std::string &pin);

// RUNS
struct Driver {
    std::string name, file;
    std::vector<std::string> ports;
};

struct LoadRun {
    std::string pin, driver;
    bool pin_rises = true;
    bool plain = false;  // the driver on a capacitor of the written value, else on the real pin
    unsigned state = 0;
    double load_pf = 0;
};

// Per pin, driver and edge: every moving state on the real pin, then the plain capacitor
std::vector<LoadRun> plan_runs(const WrittenCell &cell);

std::string pin_load_deck(const Setup &setup, const Corner &corner, const WrittenCell &cell,
                          const std::vector<std::string> &ports, const std::string &netlist,
                          const std::vector<Driver> &drivers, const std::vector<LoadRun> &runs);

struct RunMeasure {
    double delay_s = 0;
    double pin_start_v = 0, pin_end_v = 0;
    double input_start_v = 0, input_end_v = 0;
};

// One record per run, in order, with both nodes settled at the rails the edge calls for
std::vector<RunMeasure> read_runs(const std::vector<std::vector<std::string>> &records, const std::vector<LoadRun> &runs,
                                  double vdd, const std::string &where);

// VERDICT
struct StateDelay {
    unsigned state = 0;
    double delay_s = 0;
};

// The slowest state; the first of equals, which is the lowest in enumeration order
size_t slowest_state(const std::vector<StateDelay> &delays);

double load_error(double plain_s, double real_s);
bool load_pass(double plain_s, double real_s);

struct LoadCheck {
    std::string pin, driver;
    bool pin_rises = true;
    std::vector<StateDelay> states;
    size_t slowest = 0;
    double capacitance_pf = 0, plain_s = 0;

    double real_s() const { return states.at(slowest).delay_s; }
};

std::vector<LoadCheck> judge_loads(const std::vector<LoadRun> &runs, const std::vector<RunMeasure> &measures);

std::vector<LoadCheck> check_pin_load(const Setup &setup, const Corner &corner, const std::string &cell,
                                      const std::string &liberty, const std::string &netlist, const std::string &folder);

nlohmann::json to_json(const LoadCheck &check);

// Failed checks of one cell's report, by their pending keys (brief:pin-load:CELL/PIN/EDGE/DRIVER)
std::vector<Miss> pin_load_misses(const nlohmann::json &report, const std::string &where);

}  // namespace justa
