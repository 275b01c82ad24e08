#pragma once

#include "char/arcs.h"
#include "common/config.h"
#include "common/grid.h"
#include "common/setup.h"
#include "common/table.h"
#include "liberty/kit.h"
#include "spice/pool.h"

#include <array>
#include <optional>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace justa {

struct Sweep {
    std::vector<unsigned> states;
    std::vector<double> slews_s;
    std::vector<double> loads_f;
    std::vector<int> rising{1, 0};  // related-pin edges run at every point, 1 for a rise
};

struct EdgeMeasure {
    double delay_s = 0, slew_s = 0;  // slew as Liberty gives it, after slew_derate_from_library
    double start_v = 0, end_v = 0;
    std::vector<double> others_v;  // edge arcs: each other output at the end of the edge
    double supply_c = 0;  // through the supply over the edge
    double input_c = 0;   // through the related source up to its delay threshold
};

// Edge 0 is the related pin rising, edge 1 falling; each is a transient of its own
struct PointMeasure {
    unsigned state = 0;
    double slew_s = 0, load_f = 0;
    EdgeMeasure edge[2];
    bool measured[2] = {true, true};  // a side state kept for one output edge runs only the input edge that makes it
    double step_s = 0;
};

struct ArcDeck {
    const CellInfo *cell = nullptr;
    std::string output, related;
    std::vector<SideState> states;
    // An edge arc's point is one transient: the clock rises (edge 0) and then falls back (edge 1)
    bool edge = false;
};

// The drive figures that a probe prints and every point's step and stop are set from, kept as ngspice
// printed them so that a deck given them runs exactly as the deck that probed
inline const std::array<std::string, 6> probe_names = {"light_fast", "light_slow", "drive_fast",
                                                       "drive_slow", "light_late", "drive_late"};
using Probe = std::array<std::string, 6>;

// Without figures the deck probes the drive of its first side state before its sweeps
std::string arc_deck_text(const Setup &setup, const Corner &corner, const ArcDeck &arc, const std::string &netlist,
                          const std::vector<std::string> &ports, const std::vector<Sweep> &sweeps,
                          const std::optional<Probe> &probe = std::nullopt);

// The one line of probe figures, each a positive number
Probe read_probe(const std::vector<std::vector<std::string>> &records, const std::string &where);

// Records back into points; every edge of every point must be there, at the rails its state calls for
std::vector<PointMeasure> read_points(const std::vector<std::vector<std::string>> &records, const ArcDeck &arc,
                                      const std::vector<Sweep> &sweeps, double vdd, const Thresholds &thresholds,
                                      const std::string &where);

std::vector<PointMeasure> run_arc(const Setup &setup, const Corner &corner, const ArcDeck &arc, const std::string &netlist,
                                  const std::vector<std::string> &ports, const std::vector<Sweep> &sweeps,
                                  const std::string &folder);

// Arc decks run together on the job pool, one result per run in order
struct ArcRun {
    ArcDeck arc;
    std::vector<Sweep> sweeps;
    std::string name;  // deck name, unique within one call
    std::optional<Probe> probe;
};

// The pool's jobs of a set of arc runs; their checks fill points and probes, one slot a run
std::vector<DeckJob> arc_jobs(const Setup &setup, const Corner &corner, const std::vector<ArcRun> &runs,
                              const std::string &netlist, const std::vector<std::string> &ports, const std::string &folder,
                              std::vector<std::vector<PointMeasure>> &points, std::vector<Probe> &probes);

// The points of an arc deck's sweeps, as the job pool counts them
size_t sweep_points(const std::vector<Sweep> &sweeps);

// Where probes is given, it receives each run's probe figures, its own or those it was given
std::vector<std::vector<PointMeasure>> run_arcs(const Setup &setup, const Corner &corner, const std::vector<ArcRun> &runs,
                                                const std::string &netlist, const std::vector<std::string> &ports,
                                                const std::string &folder, const std::string &label,
                                                std::vector<Probe> *probes = nullptr);

// One sweep over a grid cut into decks of at most max_points and as even as whole slew rows allow, so
// that the points of the decks in order are the points of the whole sweep. A deck may hold rows of
// several side states, one sweep each.
constexpr size_t deck_points = 50;
// Where rising names a state, its sweeps run those related-pin edges only.
std::vector<std::vector<Sweep>> deck_sweeps(const Sweep &whole, size_t max_points,
                                            const std::map<unsigned, std::vector<int>> &rising = {});

// The kit's model section cut down to the devices of the netlist, under the cache folder or else the
// system's temporary folder
Setup with_cell_models(const Setup &setup, const std::string &netlist);

struct Candidate {
    unsigned state;
    double delay_s;
};

// The slowest candidate; the first of equals
size_t slowest(const std::vector<Candidate> &candidates);

// The edge of the slowest state that makes the output rise (or fall) at one point
std::pair<unsigned, const EdgeMeasure *> choose(const ArcDeck &arc, const std::vector<const PointMeasure *> &by_state,
                                                bool rise);

// The largest slew of any state, for an output rise or fall
double largest_slew_s(const ArcDeck &arc, const std::vector<const PointMeasure *> &by_state, bool rise);

// Each entry's delay and energy from the slowest sensitising state, and its slew the largest of any state.
// An edge arc's cell_rise and rise_transition are those of the output's return as the clock falls.
ArcResult assemble(const ArcDeck &arc, const Grid &grid, const std::vector<PointMeasure> &points, double vdd);

// The cell has a combinational_rise group for the output's return
bool declares_return(const CellInfo &cell, const std::string &output, const std::string &related);

// The written groups of a measured edge arc: the rising_edge group with the tables of the clock's rise,
// and, where the cell declares it, the combinational_rise group with those of the output's return
std::vector<ArcResult> edge_groups(const CellInfo &cell, const ArcResult &measured);

std::vector<unsigned> masks_of(const std::vector<SideState> &states);

// States whose delay lies within screen_share of the slowest, or whose slew lies within it of the
// largest, for either output edge at one of per_state points; points run state by state, as a sweep
// gives them
std::vector<size_t> screened_states(const ArcDeck &arc, const std::vector<PointMeasure> &points, size_t per_state);

// For each state, the related-pin edges (1 rising, 0 falling) of the output edges it is kept for by
// that rule; empty where it is kept for neither. An edge arc's point is one transient, so a kept state
// of it runs both.
std::vector<std::vector<int>> needed_edges(const ArcDeck &arc, const std::vector<PointMeasure> &points, size_t per_state);

// Pin capacitance is the charge drawn up to the input's delay threshold over that share of the swing,
// at this slew and the lightest load. It is one of the kit's slew points, so it is in every grid, and
// a grid without it fails. Points that the kit's files print to six or seven digits count as the same.
constexpr double capacitance_slew_ns = 0.122474;
size_t capacitance_slew_index(const std::vector<double> &slews_ns);

// The clock's rise into a state before leakage is read
constexpr double leakage_clock_slew_ns = 0.1;

// Rise and fall capacitance of the related pin in pF from one point of each side state, the larger of each
std::array<double, 2> pin_capacitance_pf(const std::vector<const PointMeasure *> &by_state, double vdd,
                                         const Thresholds &thresholds);

// The largest rise and fall capacitance in pF over every point of an arc's sweeps, by the same charge.
// Late and early analysis both load a driver with it. The least comes only with the grid's fastest
// edges, whose drivers' delay hardly depends on their load, while a slow driver loaded with the least is
// timed far too fast. The grid's slews end at the pin's max_transition.
std::array<double, 2> largest_capacitance_pf(const std::vector<PointMeasure> &points, double vdd, const Thresholds &thresholds);

// Each edge's larger, as for a pin that relates to several outputs
void keep_larger(std::array<double, 2> &kept, const std::array<double, 2> &more);

std::vector<std::string> instance_nodes(const std::vector<std::string> &ports, const std::string &cell);

// Every arc, pin and leakage state of the cell; with only set, that one arc and its pin's capacitance
CellResult characterise(const Setup &setup, const Corner &corner, const CellInfo &cell,
                        const Grids &grids, const std::string &netlist, const std::string &folder,
                        const std::optional<ArcName> &only = std::nullopt);

// The points that characterise runs for a cell, as its job pools count them. Probes, leakage and data
// pins measure no table point, so they count nothing.
struct PointCount {
    size_t screen = 0;  // screening decks
    size_t sweep = 0;   // whole-grid decks
    size_t total() const { return screen + sweep; }
};

struct ArcScreen {
    std::string name;  // deck stem, such as Y_A1
    size_t states = 0, kept = 0;
};

struct CellPlan {
    std::vector<ArcScreen> arcs;
    PointCount points;
};

// Each timing group's tables at the four corner entries of its grid, from the slowest state at each, as
// the screening decks that characterise runs first give them (an arc of one state runs a deck of the four).
// Pin capacitance and leakage are not measured.
CellResult corner_entries(const Setup &setup, const Corner &corner, const CellInfo &cell,
                          const Grids &grids, const std::string &netlist, const std::string &folder);

// Runs the screening and probe decks that characterise runs first, with the same text, so that
// characterise later takes them from the cache, and counts the points of every deck it would run after
CellPlan plan_cell(const Setup &setup, const Corner &corner, const CellInfo &cell, const Grids &grids,
                   const std::string &netlist, const std::string &folder);

}  // namespace justa
