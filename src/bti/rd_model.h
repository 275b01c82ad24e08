#pragma once

#include "common/carrier.h"

namespace justa {

// Equations of "Integral Impact of BTI and Voltage Temperature Variation on SRAM Sense Amplifier", Section II.B
struct RdModel {
    double xi = 0.5;             // relaxation coefficient, Eqn. 2
    double chi_nbti = 1.0;       // PFET, Eqn. 3
    double chi_pbti = 0.5;       // NFET, Eqn. 3
    double exponent = 1.0 / 6.0; // Eqn. 1
    double calibration_v = 0.070;        // PFET under continuous stress at 1e8 s and t_ref
    double calibration_s = 1e8;
    double t_ref_k = 298.0;              // assumption
    double activation_ev = 0.49;         // assumption

    double chi(Carrier carrier) const { return carrier == Carrier::pfet ? chi_nbti : chi_pbti; }

    // Lumped (1 + m) q / Cox prefactor, in V / s^(1/6)
    double k_ref() const;
    double k_at(double temperature_k) const;

    // Share of interface traps left after stress d t and relaxation (1 - d) t
    double survival(double duty) const;

    double shift(Carrier carrier, double duty, double age_s, double temperature_k) const;
};

constexpr double boltzmann_ev = 8.617333262e-5;

}  // namespace justa
