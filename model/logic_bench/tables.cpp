#include "tables.hpp"

#include <cmath>
#include <cstdlib>

namespace magvane::logic_bench {

namespace {

double band_hz(double band0_hz, double step, double span, int band, double fine)
{
    return band0_hz / std::pow(step, band) * (1 + span * (fine - 1024) / 2048);
}

}

Params geometric_bands(const Params& base, double band0_hz, double step, double span)
{
    Params params = base;
    params.tuning.fine = {0, 1024, 2047};
    params.tuning.hz.clear();
    int nearest = 0;
    for (int band = 0; band < 32; ++band) {
        std::vector<double> row;
        for (double fine : params.tuning.fine)
            row.push_back(band_hz(band0_hz, step, span, band, fine));
        params.tuning.hz.push_back(row);
        double centre = band_hz(band0_hz, step, span, band, 1024);
        if (std::abs(centre - params.target.frequency_hz) <
            std::abs(band_hz(band0_hz, step, span, nearest, 1024) - params.target.frequency_hz))
            nearest = band;
    }

    params.target.band = nearest;
    params.target.fine.clear();
    params.target.hz.clear();
    for (int i = 0; i <= 8; ++i) {
        double fine = i == 8 ? 2047 : 256 * i;
        params.target.fine.push_back(fine);
        params.target.hz.push_back(band_hz(band0_hz, step, span, nearest, fine));
    }
    validate(params);
    return params;
}

Params stretch_bias(const Params& base, double settle_ns, double& factor)
{
    const auto& time = base.bias.time_ns;
    const auto& fraction = base.bias.fraction;
    double level = 0.99 * fraction.back();
    double reached = time.back();
    for (std::size_t i = 1; i < time.size(); ++i)
        if (fraction[i] >= level) {
            reached = time[i - 1] + (time[i] - time[i - 1]) * (level - fraction[i - 1]) / (fraction[i] - fraction[i - 1]);
            break;
        }
    if (!(reached > 0))
        throw ParamsError("bias: the oscillator is at 99% of its settled frequency when pd falls");
    factor = settle_ns / reached;
    Params params = base;
    for (auto& t : params.bias.time_ns)
        t *= factor;
    return params;
}

}
