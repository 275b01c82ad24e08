#pragma once

#include "verify/paths.h"

#include <string>
#include <vector>

namespace justa {

// THE DERATE CHECK
// OpenSTA times each path four ways: with the aged library, latest and earliest, and with the fresh
// library and the SDC, latest and earliest. The derated latest arrival must never be earlier than the
// aged one, the derated earliest never later, and no slew at the start or at a cell input on the path
// may pass the SDC's stated slew, beyond which its factors were not taken. The SDC's set_max_transition
// bounds the outputs too, which a design meets by sizing its drivers.

// OpenSTA prints slews to 1e-6 ns, so a slew printed at the stated one is within it
constexpr double printed_slew_ns = 0.5e-6;

struct DeratedPath {
    std::string path, edge;
    double aged_latest_ns = 0, derated_latest_ns = 0, aged_earliest_ns = 0, derated_earliest_ns = 0;
    double largest_slew_ns = 0;  // at the start and the cell inputs, over the four runs
    double late_pessimism_pct = 0, early_pessimism_pct = 0;
    bool late_pass = false, early_pass = false, slew_pass = false;

    bool pass() const { return late_pass && early_pass && slew_pass; }
};

// Arrivals must be positive and finite, and slews finite and not negative
DeratedPath judge_derated(const std::string &path, const std::string &edge, double aged_latest_ns, double derated_latest_ns,
                          double aged_earliest_ns, double derated_earliest_ns, double largest_slew_ns, double stated_ns);

// The four runs of every timed edge of one path
std::vector<DeratedPath> check_derated_path(const std::string &root, const PathSpec &spec, const std::string &fresh_liberty,
                                            const std::string &aged_liberty, const std::string &sdc, double stated_ns,
                                            const std::string &folder);

}  // namespace justa
