#include "common/limits.h"

#include <algorithm>
#include <cmath>

namespace justa {

bool Bound::holds(double model, double reference) const { return excess(model, reference) <= 1.0; }

double Bound::excess(double model, double reference) const {
    double allowed = std::max(share * std::abs(reference), floor);
    return std::abs(model - reference) / allowed;
}

double Bound::excess_of(double error_pct, double error_ns) const {
    return std::min(std::abs(error_pct) / (100 * share), std::abs(error_ns) / floor);
}

}  // namespace justa
