#include "spectrum.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace magvane {

Spectrum welch(const std::vector<double>& samples, double sample_hz, std::size_t segment)
{
    if (segment < 16 || samples.size() < segment)
        throw std::runtime_error("spectrum: " + std::to_string(samples.size()) + " samples, fewer than one segment of " +
                                 std::to_string(segment));

    std::vector<double> window(segment);
    double power = 0;
    for (std::size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * M_PI * static_cast<double>(i) / static_cast<double>(segment));
        power += window[i] * window[i];
    }

    std::size_t bins = segment / 2 + 1;
    double* input = fftw_alloc_real(segment);
    fftw_complex* output = fftw_alloc_complex(bins);
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(segment), input, output, FFTW_ESTIMATE);

    Spectrum spectrum;
    spectrum.resolution_hz = sample_hz / static_cast<double>(segment);
    spectrum.density.assign(bins, 0);
    int count = 0;
    double n = static_cast<double>(segment);
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        // least-squares line removed first
        double sx = 0, sy = 0, sxx = 0, sxy = 0;
        for (std::size_t i = 0; i < segment; ++i) {
            double x = static_cast<double>(i), y = samples[start + i];
            sx += x;
            sy += y;
            sxx += x * x;
            sxy += x * y;
        }
        double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
        double intercept = (sy - slope * sx) / n;
        for (std::size_t i = 0; i < segment; ++i)
            input[i] = (samples[start + i] - intercept - slope * static_cast<double>(i)) * window[i];
        fftw_execute(plan);
        for (std::size_t k = 0; k < bins; ++k)
            spectrum.density[k] += output[k][0] * output[k][0] + output[k][1] * output[k][1];
        ++count;
    }
    fftw_destroy_plan(plan);
    fftw_free(input);
    fftw_free(output);

    for (std::size_t k = 0; k < bins; ++k) {
        bool edge = k == 0 || (segment % 2 == 0 && k == bins - 1);
        spectrum.density[k] *= (edge ? 1.0 : 2.0) / (sample_hz * power * count);
        spectrum.frequency_hz.push_back(static_cast<double>(k) * spectrum.resolution_hz);
    }
    return spectrum;
}

double integrate(const Spectrum& spectrum, double low_hz, double high_hz)
{
    double sum = 0;
    double half = spectrum.resolution_hz / 2;
    for (std::size_t k = 0; k < spectrum.density.size(); ++k) {
        double from = std::max(low_hz, spectrum.frequency_hz[k] - half);
        double to = std::min(high_hz, spectrum.frequency_hz[k] + half);
        if (to > from)
            sum += spectrum.density[k] * (to - from);
    }
    return sum;
}

double tone_amplitude(const std::vector<double>& samples, double sample_hz, double frequency_hz)
{
    double cycles = std::floor(static_cast<double>(samples.size()) * frequency_hz / sample_hz);
    std::size_t length = static_cast<std::size_t>(std::floor(cycles * sample_hz / frequency_hz));
    if (cycles < 1 || length < 2)
        throw std::runtime_error("tone: fewer samples than one period");
    double mean = 0;
    for (std::size_t i = 0; i < length; ++i)
        mean += samples[i];
    mean /= static_cast<double>(length);
    double in_phase = 0, quadrature = 0;
    for (std::size_t i = 0; i < length; ++i) {
        double angle = 2 * M_PI * frequency_hz * static_cast<double>(i) / sample_hz;
        in_phase += (samples[i] - mean) * std::cos(angle);
        quadrature += (samples[i] - mean) * std::sin(angle);
    }
    return 2 * std::hypot(in_phase, quadrature) / static_cast<double>(length);
}

}
