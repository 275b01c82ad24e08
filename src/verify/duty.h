#pragma once

#include "bti/stress.h"
#include "common/config.h"

#include <map>
#include <string>
#include <vector>

namespace justa {

bool duty_agrees(double weighted, double long_run);

struct DutyCheck {
    std::string workload, device;
    double weighted = 0, long_run = 0;
    bool pass = false;
};

std::vector<DutyCheck> check_duties(const StressResult &one_cycle,
                                    const std::map<std::string, std::map<std::string, double>> &long_run,
                                    const WorkloadFile &workloads, const std::string &where);

}  // namespace justa
