#include "common/error.h"
#include "verify/duty.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace justa;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;

namespace {

// MP has a mean active duty of 0.5 and an idle duty of 1; MN is never stressed
StressResult one_cycle() {
    StressResult result;
    result.devices.push_back({"MP", Carrier::pfet, {0.4, 0.6}, 1.0});
    result.devices.push_back({"MN", Carrier::nfet, {0.0, 0.0}, 0.0});
    return result;
}

// worst: 81 active cycles in 100, so MP weighs 0.81 * 0.5 + 0.19 * 1 = 0.595
WorkloadFile worst_only() {
    WorkloadFile file;
    file.workloads.push_back({"worst", 81, 19});
    return file;
}

std::vector<DutyCheck> against(double mp, double mn) {
    return check_duties(one_cycle(), {{"worst", {{"MP", mp}, {"MN", mn}}}}, worst_only(), "stress_check");
}

}  // namespace

TEST_CASE("weighted duty against the long run, just past 0.01 in both directions", "[duty]") {
    auto checks = against(0.595, 0.0);
    REQUIRE(checks.size() == 2);
    CHECK(checks[0].device == "MP");
    CHECK_THAT(checks[0].weighted, WithinAbs(0.595, 1e-12));
    CHECK(checks[0].pass);
    CHECK(checks[1].pass);

    CHECK(against(0.605, 0.0)[0].pass);
    CHECK(against(0.585, 0.0)[0].pass);
    CHECK_FALSE(against(0.6051, 0.0)[0].pass);
    CHECK_FALSE(against(0.5849, 0.0)[0].pass);
    CHECK_FALSE(against(0.595, 0.0101)[1].pass);

    CHECK(duty_agrees(0.3, 0.29));
    CHECK_FALSE(duty_agrees(0.3, 0.2899));
    CHECK_FALSE(duty_agrees(0.2899, 0.3));
}

TEST_CASE("a long run that lacks a workload or a device fails", "[duty]") {
    CHECK(against(0.5, 0.0).size() == 2);
    CHECK_THROWS_MATCHES(check_duties(one_cycle(), {{"mid", {{"MP", 0.5}, {"MN", 0.0}}}}, worst_only(), "stress_check"),
                         InputError, MessageMatches(ContainsSubstring("stress_check: no long run of workload worst")));
    CHECK_THROWS_MATCHES(check_duties(one_cycle(), {{"worst", {{"MP", 0.5}}}}, worst_only(), "stress_check"), InputError,
                         MessageMatches(ContainsSubstring("stress_check: the long run of worst holds another set of devices")));
    CHECK_THROWS_MATCHES(check_duties(one_cycle(), {{"worst", {{"MP", 0.5}, {"MX", 0.0}}}}, worst_only(), "stress_check"),
                         InputError, MessageMatches(ContainsSubstring("stress_check: the long run of worst has no device MN")));
    CHECK_THROWS_MATCHES(check_duties(StressResult{}, {{"worst", {}}}, worst_only(), "stress_check"), InputError,
                         MessageMatches(ContainsSubstring("stress_check: one-cycle runs hold no device")));
}

TEST_CASE("a read cell's weighted duty counts R0 41 times and R1 40 times under worst", "[duty]") {
    // MP is stressed in R0 only: 0.81 * 41/81 * 0.4 + 0.19 * 1 = 0.354, where a plain mean gives 0.352
    auto result = one_cycle();
    result.reads = {"R0", "R1"};
    result.devices[0].active = {0.4, 0.0};
    auto checks = check_duties(result, {{"worst", {{"MP", 0.354}, {"MN", 0.0}}}}, worst_only(), "stress_check");
    CHECK_THAT(checks[0].weighted, WithinAbs(0.81 * 41.0 / 81.0 * 0.4 + 0.19, 1e-12));
    CHECK(checks[0].pass);

    result.devices[0].active = {0.0, 0.4};
    checks = check_duties(result, {{"worst", {{"MP", 0.354}, {"MN", 0.0}}}}, worst_only(), "stress_check");
    CHECK_THAT(checks[0].weighted, WithinAbs(0.81 * 40.0 / 81.0 * 0.4 + 0.19, 1e-12));
}
