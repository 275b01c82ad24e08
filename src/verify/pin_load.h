#pragma once

#include "common/config.h"
#include "common/limits.h"
#include "common/setup.h"
#include "verify/pending.h"

#include <array>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace justa {

constexpr double driver_slew_s = 0.1e-9;   // Liberty slew at the driver's input
constexpr double output_load_f = 5e-15;    // on each output of the cell under test
inline const std::vector<std::string> load_drivers = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"};

// A pin with stated levels swings too little for a gate, so a constant current moves it instead. 0.3 uA
// moves a 3 fF bitline pin by 0.1 V/ns, as a bitline develops a read. At 2 uA the latch node behind the
// pass device lagged, and the pin took 2.3 fF against 3.2 fF settled.
constexpr double hold_current_a = 0.3e-6;
inline const std::string current_driver = "current_300nA";

// inv_1 for sky130_fd_sc_hd__inv_1, as reports and pending keys name a driver; other drivers as they are
std::string driver_label(const std::string &driver);

// WRITTEN CELL
struct InputLoad {
    std::string pin;
    double rise_pf = 0, fall_pf = 0;
};

struct WrittenFlop {
    std::string iq, iqn, clocked_on, next_state;
};

struct WrittenCell {
    std::string name;
    std::vector<InputLoad> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // pin, function
    std::optional<WrittenFlop> ff;
    std::map<std::string, std::array<std::string, 2>> levels;  // from cells.toml: these pins are held by a current
    std::string legal;                                          // from cells.toml; empty: every vector
};

WrittenCell read_written_cell(const std::string &path, const std::string &cell);

// The written cell with its stated levels and legal vectors
WrittenCell read_written_cell(const std::string &path, const CellSource &source);

bool held_by_current(const WrittenCell &cell, const std::string &pin);

// The volts of a pin's 0 and 1: its stated levels, else the rails
std::array<double, 2> pin_volts(const WrittenCell &cell, const std::string &pin, double vdd);

// Other inputs in Liberty order; bit k of a side state is the level of side pin k
std::vector<std::string> side_pins(const WrittenCell &cell, const std::string &pin);

// Legal side states in which the pin moves an output; for a clock, in which its rising edge does
std::vector<unsigned> moving_states(const WrittenCell &cell, const std::string &pin);

// A clocked cell's data pin is moved as a read moves it: the clock low, the other inputs at their 1
unsigned held_state(const WrittenCell &cell, const std::string &pin);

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
    bool pulse = false;  // a falling clock: raised, held, lowered, and the second edge measured
    std::vector<std::pair<std::string, bool>> settled;  // outputs of a clocked cell once settled
};

// Per pin, driver and edge: every moving state on the real pin, then the plain capacitor.
// A clock is driven by the gates, a pin with stated levels by the current.
std::vector<LoadRun> plan_runs(const WrittenCell &cell);

std::string pin_load_deck(const Setup &setup, const Corner &corner, const WrittenCell &cell,
                          const std::vector<std::string> &ports, const std::string &netlist,
                          const std::vector<Driver> &drivers, const std::vector<LoadRun> &runs);

struct RunMeasure {
    double delay_s = 0;
    double pin_start_v = 0, pin_end_v = 0;
    double input_start_v = 0, input_end_v = 0;  // amperes where a current drives
    std::vector<double> settled_v;
};

// One record per run, in order, with both nodes settled at the levels the edge calls for
std::vector<RunMeasure> read_runs(const std::vector<std::vector<std::string>> &records, const std::vector<LoadRun> &runs,
                                  const WrittenCell &cell, double vdd, const std::string &where);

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

std::vector<LoadCheck> check_pin_load(const Setup &setup, const Corner &corner, const CellSource &source,
                                      const std::string &liberty, const std::string &netlist, const std::string &folder);

nlohmann::json to_json(const LoadCheck &check);

// Failed checks of one cell's report, by their pending keys (brief:pin-load:CELL/PIN/EDGE/DRIVER)
std::vector<Miss> pin_load_misses(const nlohmann::json &report, const std::string &where);

}  // namespace justa
