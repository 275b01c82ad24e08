#pragma once

#include <cstddef>

namespace justa {

// TABLE ACCURACY
// |model - reference| within share of the reference or floor, whichever is larger
struct Bound {
    double share = 0.05;
    double floor = 2e-3;  // ns

    bool holds(double model, double reference) const;
    double excess(double model, double reference) const;  // error over the bound; above 1 fails
    double excess_of(double error_pct, double error_ns) const;  // the same, from an error already taken

    // Grid refinement inserts a point where a midpoint probe misses by more than this
    Bound halved() const { return {share / 2, floor / 2}; }
};

// OTHER CHECKS
constexpr double path_limit_pct = 10;         // whole timed path, OpenSTA against ngspice
constexpr double specify_tolerance_ns = 5e-4;  // Verilog specify delays are whole picoseconds
constexpr double duty_tolerance = 0.01;        // weighted duty against one long run, absolute
constexpr double pin_load_limit = 0.03;        // |plain - real| / real of the delay-matched pin check

// TABLE MOVES
// justa compare: two builds of a table agree where an entry moved at most this share, or, for delay
// and slew, at most this many picoseconds
constexpr double move_percent = 0.5;
constexpr double move_ps = 0.5;

// SIDE-STATE SCREENING
// A side state is swept over the whole grid where, at one of the grid's four corner entries, its delay
// lies within this share of the slowest state's or its slew within it of the largest slew
constexpr double screen_share = 0.02;

// MEASUREMENT VALIDITY
constexpr double rail_share = 0.1;  // a settled node lies within this share of vdd of its rail

// A pin held by a current (a bitline) starts within this share of its own swing of its level, which is
// 10 mV on a bitline's 100 mV, and its measured current lies within the second share of the planned one
constexpr double held_start_share = 0.1;
constexpr double held_current_share = 0.01;

}  // namespace justa
