// Monte Carlo benches and spec rows for signoff
#pragma once

#include "scope.hpp"

namespace etch {

// Bounds of a sigma row: the union of sigma/1.2 to sigma/0.8 and sigma -+ 0.5 ps, never below zero
std::pair<double, double> sigma_bounds_ps(double sigma_ps);

void stage_benches(Context& context);

}  // namespace etch
