#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace magvane {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// value and slope of a piecewise-linear table at x, held flat outside
std::pair<double, double> piece(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return {y.front(), 0};
    if (at >= x.back())
        return {y.back(), 0};
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - x.begin()) - 1;
    double slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    return {y[i] + slope * (at - x[i]), slope};
}

// rounding can put origin + x just at or below after, so the sum itself is compared
double next_point(const std::vector<double>& x, double origin, double after)
{
    for (auto it = std::upper_bound(x.begin(), x.end(), after - origin); it != x.end(); ++it)
        if (origin + *it > after)
            return origin + *it;
    return infinity;
}

}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    return piece(x, y, at).first;
}

double extrapolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::size_t i = 0;
    while (i + 2 < x.size() && at > x[i + 1])
        ++i;
    return y[i] + (y[i + 1] - y[i]) * (at - x[i]) / (x[i + 1] - x[i]);
}

Tuning::Tuning(const Params& params)
    : points_(params.tuning.fine), hz_(params.tuning.hz), target_fine_(params.target.fine),
      target_hz_(params.target.hz)
{
    if (hz_.size() != 32)
        throw ParamsError("tuning.hz: " + std::to_string(hz_.size()) + " of the 32 bands, and the loop needs every band");
}

// fraction of the way from the tuning point below to the one above, as the target band moves
double Tuning::shape(double fine) const
{
    auto upper = std::upper_bound(points_.begin(), points_.end(), fine);
    std::ptrdiff_t above = std::clamp<std::ptrdiff_t>(upper - points_.begin(), 1, static_cast<std::ptrdiff_t>(points_.size()) - 1);
    std::size_t i = static_cast<std::size_t>(above - 1);
    double low = extrapolate(target_fine_, target_hz_, points_[i]);
    double high = extrapolate(target_fine_, target_hz_, points_[i + 1]);
    return static_cast<double>(i) + (extrapolate(target_fine_, target_hz_, fine) - low) / (high - low);
}

double Tuning::hz(int band, double fine) const
{
    band = std::clamp(band, 0, 31);
    fine = std::clamp(fine, 0.0, 2047.0);
    double position = shape(fine);
    std::size_t i = static_cast<std::size_t>(std::clamp(std::floor(position), 0.0, static_cast<double>(points_.size() - 2)));
    double fraction = position - static_cast<double>(i);
    const auto& row = hz_[static_cast<std::size_t>(band)];
    return scale * (row[i] + fraction * (row[i + 1] - row[i]));
}

double Tuning::fine_for(int band, double hertz) const
{
    double low = 0, high = 2047;
    if (hertz <= hz(band, low))
        return low;
    if (hertz >= hz(band, high))
        return high;
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        (hz(band, middle) < hertz ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

Oscillator::Oscillator(const Params& params)
    : dac_delay_(params.dac.delay_ns * 1e-9), bias_fraction_(params.bias.fraction)
{
    for (double t : params.dac.time_ns)
        dac_time_.push_back(t * 1e-9);
    dac_remaining_ = params.dac.remaining;
    for (double t : params.bias.time_ns)
        bias_time_.push_back(t * 1e-9);
    if (bias_time_.empty() || bias_fraction_.size() != bias_time_.size())
        throw ParamsError("[bias]: no start table, which the oscillator needs");
}

double Oscillator::settled_part(double at) const
{
    double hertz = base_hz_;
    for (const auto& step : steps_)
        if (at >= step.start)
            hertz += step.delta * (1 - interpolate(dac_time_, dac_remaining_, at - step.start));
    return hertz;
}

double Oscillator::bias_fraction(double at) const
{
    if (bias_settled_)
        return bias_fraction_.back();
    if (!pd_fall_ || at < *pd_fall_)
        return 0;
    return interpolate(bias_time_, bias_fraction_, at - *pd_fall_);
}

double Oscillator::frequency(double at) const
{
    return bias_fraction(at) * settled_part(at) * (1 + noise_);
}

double Oscillator::next_break(double after) const
{
    double next = infinity;
    for (const auto& step : steps_)
        next = std::min(next, after < step.start ? step.start : next_point(dac_time_, step.start, after));
    if (pd_fall_ && !bias_settled_)
        next = std::min(next, after < *pd_fall_ ? *pd_fall_ : next_point(bias_time_, *pd_fall_, after));
    return next;
}

void Oscillator::fold_settled_steps()
{
    while (!steps_.empty() && time_ >= steps_.front().start + dac_time_.back()) {
        base_hz_ += steps_.front().delta * (1 - dac_remaining_.back());
        steps_.pop_front();
    }
    if (pd_fall_ && !bias_settled_ && time_ >= *pd_fall_ + bias_time_.back())
        bias_settled_ = true;
}

Oscillator::Segment Oscillator::segment_from(double start) const
{
    // an open end is capped so that the fit stays well conditioned
    double end = std::min(next_break(start), start + 1e-6);
    double h = end - start;
    double fa = frequency(start);
    double fm = frequency(start + h / 2);
    double fb = frequency(end);
    return {start, end, fa, (4 * fm - 3 * fa - fb) / h, 2 * (fb - 2 * fm + fa) / (h * h)};
}

const Oscillator::Segment& Oscillator::segment() const
{
    if (!segment_valid_ || time_ >= segment_.end || time_ < segment_.start) {
        segment_ = segment_from(time_);
        segment_valid_ = true;
    }
    return segment_;
}

void Oscillator::advance(double to)
{
    while (time_ < to) {
        const auto& piece = segment();
        double end = std::min(piece.end, to);
        phase_ += piece.integral(end - piece.start) - piece.integral(time_ - piece.start);
        time_ = end;
        if (time_ >= piece.end) {
            segment_valid_ = false;
            fold_settled_steps();
        }
    }
}

std::optional<double> Oscillator::time_of_phase(double target, double limit) const
{
    double t = time_;
    double phase = phase_;
    if (target <= phase)
        return t;
    Segment piece = segment();
    while (t < limit) {
        double end = std::min(piece.end, limit);
        double from = piece.integral(t - piece.start);
        double gain = piece.integral(end - piece.start) - from;
        if (phase + gain >= target) {
            double need = target - phase + from;
            double low = t - piece.start, high = end - piece.start;
            double u = gain > 0 ? low + (high - low) * (target - phase) / gain : 0.5 * (low + high);
            for (int i = 0; i < 50; ++i) {
                double error = piece.integral(u) - need;
                if (error > 0)
                    high = u;
                else
                    low = u;
                if (std::fabs(error) < 1e-12)
                    break;
                double rate = piece.rate(u);
                double next = rate > 0 ? u - error / rate : 0.5 * (low + high);
                u = (next > low && next < high) ? next : 0.5 * (low + high);
            }
            return piece.start + u;
        }
        phase += gain;
        t = end;
        if (t < limit)
            piece = segment_from(t);
    }
    return std::nullopt;
}

void Oscillator::change_code(double hertz)
{
    if (hertz == target_hz_)
        return;
    steps_.push_back({time_ + dac_delay_, hertz - target_hz_});
    target_hz_ = hertz;
    segment_valid_ = false;
}

void Oscillator::settle(double hertz)
{
    steps_.clear();
    base_hz_ = hertz;
    target_hz_ = hertz;
    segment_valid_ = false;
}

void Oscillator::set_power_down(bool power_down)
{
    if (power_down) {
        pd_fall_.reset();
        bias_settled_ = false;
    } else if (!pd_fall_ && !bias_settled_) {
        pd_fall_ = time_;
    }
    segment_valid_ = false;
}

void Oscillator::settle_bias()
{
    bias_settled_ = true;
    segment_valid_ = false;
}

void Oscillator::set_noise(double fractional)
{
    noise_ = fractional;
    segment_valid_ = false;
}

bool DividerCounter::clock(bool rst, int ratio)
{
    bool hold = rst || rstlate_;
    int half = (ratio >> 1) & 15;
    int full = ratio & 15;
    int load = hold ? half : full;
    bool reload = last_ || hold;

    int next_count = reload ? load : (count_ - 1) & 15;
    bool at_half = count_ == half && !hold;
    bool at_full = count_ == full;
    bool next_last = count_ == 2 && !hold;
    bool next_high = !hold && ((high_ && !wasfull_) || washalf_);

    count_ = next_count;
    last_ = next_last;
    washalf_ = at_half;
    wasfull_ = at_full;
    high_ = next_high;
    rstlate_ = rst;
    return output(rst);
}

}
