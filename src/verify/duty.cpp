#include "verify/duty.h"

#include "common/error.h"
#include "common/limits.h"

#include <cmath>

namespace justa {

bool duty_agrees(double weighted, double long_run) { return std::abs(weighted - long_run) <= duty_tolerance * (1 + 1e-9); }

std::vector<DutyCheck> check_duties(const StressResult &one_cycle,
                                    const std::map<std::string, std::map<std::string, double>> &long_run,
                                    const WorkloadFile &workloads, const std::string &where) {
    if (one_cycle.devices.empty())
        throw InputError(where, "one-cycle runs hold no device");
    std::vector<DutyCheck> checks;
    for (auto &workload : workloads.workloads) {
        auto run = long_run.find(workload.name);
        if (run == long_run.end())
            throw InputError(where, "no long run of workload " + workload.name);
        if (run->second.size() != one_cycle.devices.size())
            throw InputError(where, "the long run of " + workload.name + " holds another set of devices");
        for (auto &device : one_cycle.devices) {
            auto whole = run->second.find(device.name);
            if (whole == run->second.end())
                throw InputError(where, "the long run of " + workload.name + " has no device " + device.name);
            double weighted = workload_duty(one_cycle, device, workload);
            checks.push_back({workload.name, device.name, weighted, whole->second, duty_agrees(weighted, whole->second)});
        }
    }
    return checks;
}

}  // namespace justa
