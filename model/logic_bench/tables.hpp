#pragma once

#include "params.hpp"

namespace magvane::logic_bench {

constexpr double fine_span = 0.24;

// the base parameters with a band table in which band b is centred (fine 1024) at
// band0_hz / step^b and spans span of its centre over the fine code
Params geometric_bands(const Params& base, double band0_hz, double step, double span = fine_span);

// the base parameters with the bias start stretched in time, so that the oscillator reaches 99% of
// its settled frequency settle_ns after pd falls; factor is the stretch
Params stretch_bias(const Params& base, double settle_ns, double& factor);

}
