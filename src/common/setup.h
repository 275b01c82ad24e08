#pragma once

#include "common/config.h"

namespace justa {

struct Thresholds {
    double input = 50, output = 50;        // percent of the swing
    double slew_lower = 20, slew_upper = 80;
    double slew_derate = 1;

    // A Liberty slew is the time between the slew thresholds times slew_derate_from_library
    double ramp_share() const { return slew_derate * (slew_upper - slew_lower) / 100.0; }
    double ramp_s(double slew_s) const { return slew_s / ramp_share(); }
    double library_slew(double measured_s) const { return measured_s * slew_derate; }
};

struct Setup {
    std::string root;  // project root, where decks/ lies
    Kit kit;
    double reltol = 0;
    Thresholds thresholds;
    double step_cap_s = 10e-12;  // largest time step of an arc point

    // RUNS
    int jobs = 0;         // ngspice processes at once; 0: one per core
    std::string cache;    // result cache folder; empty: no cache
    std::string version;  // ngspice version line and record format, part of every cache key
};

}  // namespace justa
