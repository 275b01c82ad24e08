#pragma once

#include "common/cell.h"
#include "common/limits.h"
#include "common/setup.h"

#include <limits>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace justa {

struct PathInstance {
    std::string name, cell;
    std::map<std::string, std::string> pins;  // pin -> net
    std::vector<std::string> open;            // outputs left unconnected
};

struct PathSpec {
    std::string name;
    std::string from, to;             // ports
    std::vector<std::string> inputs;  // every input port, from first
    std::vector<std::string> high;    // inputs held at their 1, vdd unless levels says
    std::vector<std::string> low;     // inputs held at their 0, 0 V unless levels says
    std::vector<std::string> corners;  // where it is timed; empty: every corner
    std::vector<std::string> edges;    // of the start, "rise" and "fall"
    bool clocked = false;              // from clocks a rising_edge arc
    std::map<std::string, std::string> levels;  // held input -> its cell's stated level, as "vdd - 0.1"
    double slew_ns = 0, load_pf = 0;
    std::map<std::string, double> net_loads_pf;  // a capacitor on a net inside the path, as loads = { net = pf }
    std::vector<PathInstance> instances;
};

// cells: every cell a path may use, for its levels and its clock pins. A start that clocks a
// rising_edge arc must state edges = ["rise"]; other paths are timed on both edges unless they say.
std::vector<PathSpec> read_paths(const std::string &path, const std::map<std::string, CellInfo> &cells);

// Nets after the start, in path order: the one new net each instance drives. An instance that brings no
// new net and leaves an output open is a fan-out load on a net of the path, and drives none.
std::vector<std::string> stage_nets(const PathSpec &spec);

// OpenSTA pin (port S0 or instance pin select/WL) to its net; none for a pin not on the path
std::optional<std::string> net_of_pin(const PathSpec &spec, const std::string &pin);

// The start, a held input, or an instance's pin on a net that another instance or a port drives: where
// a cell's arc starts
bool is_input_pin(const PathSpec &spec, const std::string &pin);

// Every name must be that of a path of specs, read from where
void require_paths(const std::vector<PathSpec> &specs, const std::vector<std::string> &names, const std::string &where);

std::string path_verilog(const PathSpec &spec);

std::string path_deck_text(const Setup &setup, const Corner &corner, const PathSpec &spec,
                           const std::map<std::string, std::string> &netlists,
                           const std::map<std::string, std::vector<std::string>> &ports);

// An edge the path does not time stays NaN
constexpr double untimed = std::numeric_limits<double>::quiet_NaN();

struct StageArrival {
    std::string net;
    double rise_ns = untimed, fall_ns = untimed;
};

struct PathDelays {
    double rise_ns = untimed, fall_ns = untimed;  // from a rising and a falling edge at the start
    std::vector<StageArrival> stages;             // arrival at each net of stage_nets
    // OpenSTA only: the largest slew at the start and at any cell input on the path timed from each edge
    double rise_slew_ns = untimed, fall_slew_ns = untimed;
};

// "justa stage 1 wordline 1.2e-10", "justa level 1 wordline 0 1.8" (volts before the edge and at the
// end) and "justa path 1 3.4e-10" records, seconds. A net that does not end at the other rail fails.
PathDelays spice_delays_of(const std::vector<std::vector<std::string>> &records, const PathSpec &spec, double vdd,
                           const std::string &where);

PathDelays spice_path(const Setup &setup, const Corner &corner, const PathSpec &spec,
                      const std::map<std::string, std::string> &netlists, const std::string &folder);

// "justa stage rise select/WL 0.27", "justa slew rise select/WL 0.18" and "justa path rise 0.41" lines
// of an OpenSTA log, ns; every pin of the path must print its slew
PathDelays sta_delays_of(const std::string &log, const PathSpec &spec, const std::string &where);

// How OpenSTA times a path: the latest or the earliest arrival, after an SDC where one is named
struct StaRun {
    std::string sdc;
    bool earliest = false;
    std::string label;  // names the run's files apart where one path is timed several ways
};

// OpenSTA on the merged library; any warning or error fails
PathDelays sta_path(const std::string &root, const PathSpec &spec, const std::string &liberty, const std::string &folder,
                    const StaRun &run = {});

// ACCURACY

double error_pct(double model, double reference);
bool path_passes(double model_ns, double reference_ns);

struct StageCheck {
    std::string net;
    double sta_ns = 0, spice_ns = 0;              // arrival
    double stage_sta_ns = 0, stage_spice_ns = 0;  // from the previous net
    double arrival_error_pct = 0, stage_error_pct = 0;
};

std::vector<StageCheck> compare_stages(const PathDelays &sta, const PathDelays &spice, bool rise);

}  // namespace justa
