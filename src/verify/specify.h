#pragma once

#include "liberty/parser.h"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace justa {

struct PathDelay {
    double rise_ns = 0, fall_ns = 0;
    std::string edge;  // posedge for an edge-sensitive path, else empty
};

// (IN => OUT) = (rise, fall) and (posedge CLK => (OUT +: D)) = (rise, fall); lines of a Verilog specify
// block, keyed by input and output
std::map<std::pair<std::string, std::string>, PathDelay> specify_delays(const std::string &text, const std::string &where);

bool specify_holds(double verilog_ns, double table_ns);

struct SpecifyCheck {
    std::string related, output, table;  // table is cell_rise or cell_fall
    double verilog_ns = 0, table_ns = 0;
    bool pass = false;
};

struct SpecifyReport {
    std::vector<SpecifyCheck> checks;
    std::vector<std::string> problems;  // an arc without a specify path, or a path without an arc

    bool pass() const;
};

// Every timing arc of one written cell against its specify path, at one slew (ns) and load (pF)
SpecifyReport check_specify(const std::map<std::pair<std::string, std::string>, PathDelay> &delays, const LibGroup &cell,
                            double slew_ns, double load_pf, const std::string &where);

}  // namespace justa
