#include "bti/rd_model.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <stdexcept>

using justa::Carrier;
using justa::RdModel;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

TEST_CASE("stress grows as the sixth root of time", "[rd_model]") {
    RdModel model;
    double ratio = model.shift(Carrier::pfet, 1.0, 1e8, 298) / model.shift(Carrier::pfet, 1.0, 1e6, 298);
    CHECK_THAT(ratio, WithinRel(std::pow(100.0, 1.0 / 6.0), 1e-12));
    CHECK_THAT(ratio, WithinAbs(2.15443469, 1e-8));
}

TEST_CASE("equal stress and relaxation leave two thirds of the traps", "[rd_model]") {
    // xi (1 - d) = 0.5 * 0.5 = 0.25, whose root is 0.5
    RdModel model;
    CHECK_THAT(model.survival(0.5), WithinAbs(1.0 / 1.5, 1e-12));
    CHECK_THAT(model.survival(0.0), WithinAbs(1.0 / (1.0 + std::sqrt(0.5)), 1e-12));
}

TEST_CASE("PBTI is half of NBTI", "[rd_model]") {
    RdModel model;
    for (double duty : {0.1, 0.5, 0.81, 1.0}) {
        INFO("duty " << duty);
        double ratio = model.shift(Carrier::nfet, duty, 1e8, 398) / model.shift(Carrier::pfet, duty, 1e8, 398);
        CHECK_THAT(ratio, WithinAbs(0.5, 1e-12));
    }
}

TEST_CASE("calibration point", "[rd_model]") {
    RdModel model;
    CHECK_THAT(model.shift(Carrier::pfet, 1.0, 1e8, 298), WithinAbs(0.070, 1e-12));
}

TEST_CASE("temperature factor from 298 K to 398 K", "[rd_model]") {
    // exp((0.49 / (6 * 8.617333262e-5)) * (1/298 - 1/398)), by calculator
    RdModel model;
    CHECK_THAT(model.k_at(398) / model.k_at(298), WithinAbs(2.2234221, 1e-4));
    CHECK_THAT(model.k_at(298), WithinRel(model.k_ref(), 1e-12));
}

TEST_CASE("hand value at duty 0.81, 1e8 s and 398 K", "[rd_model]") {
    // chi K(T) (d t)^(1/6) / (1 + sqrt(xi (1 - d))), with K(298) = 0.070 / (1e8)^(1/6)
    double k_298 = 0.070 / std::pow(1e8, 1.0 / 6.0);
    double k_398 = k_298 * 2.2234221;
    double expected = 1.0 * k_398 * std::pow(0.81 * 1e8, 1.0 / 6.0) / (1.0 + std::sqrt(0.5 * (1.0 - 0.81)));

    RdModel model;
    double shift = model.shift(Carrier::pfet, 0.81, 1e8, 398);
    CHECK_THAT(shift, WithinRel(expected, 1e-6));
    CHECK_THAT(shift, WithinAbs(0.1148647, 1e-6));
}

TEST_CASE("limits of duty and age", "[rd_model]") {
    RdModel model;

    SECTION("no stress, no shift") {
        CHECK(model.shift(Carrier::pfet, 0.0, 1e8, 398) == 0.0);
        CHECK(model.shift(Carrier::nfet, 0.0, 1e8, 398) == 0.0);
    }
    SECTION("continuous stress, no relaxation") {
        CHECK(model.survival(1.0) == 1.0);
    }
    SECTION("age zero, no shift") {
        CHECK(model.shift(Carrier::pfet, 0.81, 0.0, 398) == 0.0);
    }
    SECTION("duty just outside 0 to 1") {
        CHECK_THROWS_MATCHES(model.shift(Carrier::pfet, -1e-12, 1e8, 398), std::invalid_argument,
                             MessageMatches(ContainsSubstring("duty -9.9999999999999998e-13 is outside 0 to 1")));
        CHECK_THROWS_MATCHES(model.shift(Carrier::pfet, 1.0 + 1e-12, 1e8, 398), std::invalid_argument,
                             MessageMatches(ContainsSubstring("duty 1.0000000000010001 is outside 0 to 1")));
    }
    SECTION("negative age") {
        CHECK_THROWS_MATCHES(model.shift(Carrier::pfet, 0.5, -1.0, 398), std::invalid_argument,
                             MessageMatches(ContainsSubstring("age must not be negative")));
    }
}
