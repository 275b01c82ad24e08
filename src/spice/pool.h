#pragma once

#include "spice/ngspice.h"

#include <cstddef>
#include <functional>
#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

namespace justa {

struct DeckJob {
    std::string name;                               // file stem in the worker's folder
    std::string deck;                               // whole deck text
    size_t points = 0;                              // table points it measures, for progress
    std::function<void(const RunResult &)> check;  // throws when a record is missing or wrong; may be empty
};

using DeckRunner = std::function<RunResult(const std::string &deck, const std::string &folder, const std::string &name)>;

struct PoolOptions {
    int jobs = 0;                          // workers; 0 means one per core
    std::string folder;                    // worker k runs in folder + "/worker" + k, and only there
    std::string cache;                     // cache folder; empty means no cache
    std::string label;                     // progress prefix
    std::string version;                   // ngspice version line for the cache key; empty asks ngspice once
    std::optional<std::string> makeflags;  // stands in for $MAKEFLAGS when set
    DeckRunner runner;                     // stands in for run_deck when set
    std::ostream *progress = nullptr;      // progress lines; null means stderr
};

struct JobResult {
    RunResult run;
    bool cached = false;  // log taken from the cache, ngspice not run
};

// Every job runs, at most options.jobs at a time and each in one single-threaded ngspice process.
// Under a GNU make jobserver, every worker but the first holds a token while its job runs.
// Results come back in job order. When jobs fail, the others still run to their end and then the
// first failure in job order is thrown.
std::vector<JobResult> run_jobs(const std::vector<DeckJob> &jobs, const PoolOptions &options);

}  // namespace justa
