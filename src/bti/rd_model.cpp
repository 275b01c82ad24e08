#include "bti/rd_model.h"

#include <fmt/format.h>

#include <cmath>
#include <stdexcept>
#include <string>

namespace justa {

double RdModel::k_ref() const { return calibration_v / std::pow(calibration_s, exponent); }

double RdModel::k_at(double temperature_k) const {
    if (!(temperature_k > 0))
        throw std::invalid_argument("temperature must be above 0 K");
    // Diffusion goes as exp(-E_A / kT), and the traps as its sixth root
    double slope = activation_ev * exponent / boltzmann_ev;
    return k_ref() * std::exp(-slope * (1.0 / temperature_k - 1.0 / t_ref_k));
}

double RdModel::survival(double duty) const { return 1.0 / (1.0 + std::sqrt(xi * (1.0 - duty))); }

double RdModel::shift(Carrier carrier, double duty, double age_s, double temperature_k) const {
    if (!(duty >= 0.0 && duty <= 1.0))
        throw std::invalid_argument(fmt::format("duty {:.17g} is outside 0 to 1", duty));
    if (!(age_s >= 0.0))
        throw std::invalid_argument("age must not be negative");
    if (duty == 0.0 || age_s == 0.0)
        return 0.0;
    double stressed = duty * age_s;
    return chi(carrier) * k_at(temperature_k) * std::pow(stressed, exponent) * survival(duty);
}

}  // namespace justa
