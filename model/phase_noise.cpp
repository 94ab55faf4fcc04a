#include "phase_noise.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>

namespace magvane {

namespace {

double linear(double dbc)
{
    return std::pow(10.0, dbc / 10);
}

// table sorted by fine code, repeated codes averaged
struct FineTable {
    std::vector<double> fine;
    std::vector<double> value;
};

FineTable by_fine(const std::vector<double>& fine, const std::vector<double>& value)
{
    std::map<double, std::pair<double, int>> sums;
    for (std::size_t i = 0; i < fine.size(); ++i) {
        sums[fine[i]].first += value[i];
        sums[fine[i]].second += 1;
    }
    FineTable table;
    for (const auto& [code, sum] : sums) {
        table.fine.push_back(code);
        table.value.push_back(sum.first / sum.second);
    }
    return table;
}

double carry(const FineTable& table, double fine)
{
    if (table.fine.size() == 1)
        return table.value.front();
    return interpolate(table.fine, table.value, fine);
}

}

PhaseNoise::PhaseNoise(const Params& params)
    : offset_hz_(noise_table(params).offset_hz), vdd_(params.vdd), sources_(noise_table(params).sources),
      frequency_(noise_table(params).frequency_hz), vn_(noise_table(params).vn)
{
    const auto& noise = noise_table(params);
    for (int code : noise.fine)
        fine_.push_back(code);
    for (double vp : noise.vp)
        vp_drive_.push_back(vdd_ - vp);
    for (std::size_t i = 0; i < noise.band.size(); ++i) {
        std::vector<double> thermal, flicker;
        for (double dbc : noise.thermal_dbc[i])
            thermal.push_back(linear(dbc));
        for (double dbc : noise.flicker_dbc[i])
            flicker.push_back(linear(dbc));
        thermal_.push_back(thermal);
        flicker_.push_back(flicker);
    }

    auto find = [&](const std::string& name) {
        auto it = std::find(sources_.begin(), sources_.end(), name);
        if (it == sources_.end())
            throw ParamsError("noise.sources: no " + name);
        return static_cast<std::size_t>(it - sources_.begin());
    };
    vn_source_ = find("vn_branch");
    vp_source_ = find("vp_branch");
    vn_fit_ = fit_branch(vn_source_, vn_, "noise.vn");
    vp_fit_ = fit_branch(vp_source_, vp_drive_, "noise.vp");
}

// L = gain f0^2 / (drive - p Vt)^2, with p Vt from 0 up to just below the lowest drive chosen by
// least squares on log L and the gain solved for each trial
PhaseNoise::BranchFit PhaseNoise::fit_branch(std::size_t source, const std::vector<double>& drive,
                                             const std::string& name) const
{
    std::size_t n = drive.size();
    auto [lowest, highest] = std::minmax_element(drive.begin(), drive.end());
    if (*highest - *lowest < 1e-3)
        throw ParamsError(name + ": the flicker equation needs at least two different drives");
    const double step = 0.5e-3;
    BranchFit best;
    double best_error = std::numeric_limits<double>::infinity();
    for (double threshold = 0; threshold < *lowest - 10 * step; threshold += step) {
        std::vector<double> residual(n);
        for (std::size_t i = 0; i < n; ++i)
            residual[i] = std::log(flicker_[i][source]) - 2 * std::log(frequency_[i]) +
                          2 * std::log(drive[i] - threshold);
        double log_gain = std::accumulate(residual.begin(), residual.end(), 0.0) / static_cast<double>(n);
        double error = 0;
        for (double r : residual)
            error += (r - log_gain) * (r - log_gain);
        if (error < best_error) {
            best_error = error;
            best = {threshold, std::exp(log_gain)};
        }
    }
    if (!std::isfinite(best_error))
        throw ParamsError(name + ": no drive above 5 mV for the flicker equation of " + sources_[source]);
    return best;
}

double PhaseNoise::drive_at(const std::vector<double>& drive, double fine) const
{
    auto table = by_fine(fine_, drive);
    if (table.fine.size() == 1)
        return table.value.front();
    return extrapolate(table.fine, table.value, fine);
}

double PhaseNoise::carried(std::size_t source, bool flicker, double fine, double carrier_hz) const
{
    const auto& rows = flicker ? flicker_ : thermal_;
    std::vector<double> normalised;
    for (std::size_t i = 0; i < rows.size(); ++i)
        normalised.push_back(std::log(rows[i][source] / (frequency_[i] * frequency_[i])));
    return carrier_hz * carrier_hz * std::exp(carry(by_fine(fine_, normalised), fine));
}

NoiseLevel PhaseNoise::level(int band, double fine, const Tuning& tuning) const
{
    NoiseLevel level;
    double f0 = tuning.hz(band, fine);
    level.carrier_hz = f0;

    for (std::size_t s = 0; s < sources_.size(); ++s) {
        double thermal = carried(s, false, fine, f0);
        double flicker;
        if (s == vn_source_ || s == vp_source_) {
            const auto& fit = s == vn_source_ ? vn_fit_ : vp_fit_;
            double overdrive = drive_at(s == vn_source_ ? vn_ : vp_drive_, fine) - fit.threshold;
            if (!(overdrive > 1e-3))
                throw ParamsError(std::string(s == vn_source_ ? "noise.vn" : "noise.vp") +
                                  ": the fitted p Vt reaches the drive at fine " + std::to_string(fine));
            flicker = fit.gain * f0 * f0 / (overdrive * overdrive);
        } else {
            flicker = carried(s, true, fine, f0);
        }
        level.thermal += thermal;
        level.flicker += flicker;
        if (sources_[s] != "dac" && sources_[s] != "bias") {
            level.ring_thermal += thermal;
            level.ring_flicker += flicker;
        }
    }

    // L = f0^2 c / f^2 for a timing diffusion c, and L = b / f^3 for S_y = 2 b / (f0^2 f)
    double f = offset_hz_;
    level.white_fm = level.thermal * f * f / (f0 * f0);
    level.flicker_fm = 2 * level.flicker * f * f * f / (f0 * f0);
    return level;
}

double PhaseNoise::dbc(const NoiseLevel& level, double offset_hz, bool ring_only) const
{
    double thermal = ring_only ? level.ring_thermal : level.thermal;
    double flicker = ring_only ? level.ring_flicker : level.flicker;
    double ratio = offset_hz_ / offset_hz;
    return 10 * std::log10(thermal * ratio * ratio + flicker * ratio * ratio * ratio);
}

FlickerSource::FlickerSource(double sample_s, double low_hz, double high_hz, int per_decade)
{
    double step = std::pow(10.0, 1.0 / per_decade);
    sigma_ = std::sqrt(std::log(step));
    for (double corner = low_hz; corner <= high_hz * 1.0001; corner *= step) {
        double pole = std::exp(-2 * M_PI * corner * sample_s);
        pole_.push_back(pole);
        drive_.push_back(sigma_ * std::sqrt(1 - pole * pole));
    }
    state_.assign(pole_.size(), 0);
}

double FlickerSource::next(std::mt19937_64& random)
{
    std::normal_distribution<double> normal;
    if (!started_) {
        for (auto& x : state_)
            x = sigma_ * normal(random);
        started_ = true;
    }
    double sum = 0;
    for (std::size_t i = 0; i < state_.size(); ++i) {
        state_[i] = pole_[i] * state_[i] + drive_[i] * normal(random);
        sum += state_[i];
    }
    return sum;
}

FrequencyNoise::FrequencyNoise(double sample_s, std::uint64_t seed)
    : sample_s_(sample_s), random_(seed), flicker_(sample_s, 100, 0.5 / sample_s, 3)
{
}

double FrequencyNoise::next(const NoiseLevel& level)
{
    double white = std::sqrt(level.white_fm / sample_s_) * normal_(random_);
    double flicker = std::sqrt(level.flicker_fm) * flicker_.next(random_);
    return white + flicker;
}

}
