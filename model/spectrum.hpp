#pragma once

#include <cstddef>
#include <vector>

namespace magvane {

struct Spectrum {
    double resolution_hz = 0;
    std::vector<double> frequency_hz;
    std::vector<double> density;    // one-sided, unit^2/Hz
};

// Welch average of Hann-windowed, detrended segments with half overlap
Spectrum welch(const std::vector<double>& samples, double sample_hz, std::size_t segment);

// integral of the density from low to high, edge bins counted in part
double integrate(const Spectrum& spectrum, double low_hz, double high_hz);

// amplitude of the component at frequency, by correlation over whole periods
double tone_amplitude(const std::vector<double>& samples, double sample_hz, double frequency_hz);

}
