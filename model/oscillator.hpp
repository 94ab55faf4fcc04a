#pragma once

#include "params.hpp"

#include <deque>
#include <optional>
#include <vector>

namespace magvane {

// piecewise-linear table, held at its end values outside
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);
// piecewise-linear table, its end pieces extended outside
double extrapolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// frequency at (band, fine): each band's points from the tuning table, shaped between them by the
// finely measured target band, then multiplied by scale
class Tuning {
public:
    explicit Tuning(const Params& params);

    double hz(int band, double fine) const;
    // fine code (continuous) at which band gives hertz, clamped to 0 to 2047
    double fine_for(int band, double hertz) const;
    double scale = 1;

private:
    double shape(double fine) const;

    std::vector<double> points_;
    std::vector<std::vector<double>> hz_;
    std::vector<double> target_fine_;
    std::vector<double> target_hz_;
};

// oscillator phase in cycles, integrated from f(t) = bias(t) (f_settled + sum of dac steps) (1 + y)
class Oscillator {
public:
    explicit Oscillator(const Params& params);

    double time() const { return time_; }
    double phase() const { return phase_; }
    double frequency(double at) const;

    // integrates the phase up to time
    void advance(double time);
    // first time at or after now, and before limit, at which the phase reaches target
    std::optional<double> time_of_phase(double target, double limit) const;

    // the code's settled frequency changes at time now; the dac moves the oscillator after its delay
    void change_code(double hertz);
    // oscillator jumps to its settled frequency with nothing pending
    void settle(double hertz);
    void set_power_down(bool power_down);
    // bias at its settled value, as if pd fell long ago
    void settle_bias();
    void set_noise(double fractional);
    void set_phase(double cycles) { phase_ = cycles; }

private:
    struct Step {
        double start;
        double delta;
    };

    // f(start + u) = f0 + c1 u + c2 u^2 up to end, with no breakpoint inside
    struct Segment {
        double start, end, f0, c1, c2;

        double integral(double u) const { return u * (f0 + u * (c1 / 2 + u * c2 / 3)); }
        double rate(double u) const { return f0 + u * (c1 + u * c2); }
    };

    Segment segment_from(double start) const;
    const Segment& segment() const;

    double settled_part(double at) const;
    double bias_fraction(double at) const;
    double next_break(double after) const;
    void fold_settled_steps();

    std::vector<double> dac_time_;
    std::vector<double> dac_remaining_;
    double dac_delay_;
    std::vector<double> bias_time_;
    std::vector<double> bias_fraction_;

    double time_ = 0;
    double phase_ = 0;
    double base_hz_ = 0;
    double target_hz_ = 0;
    std::deque<Step> steps_;
    std::optional<double> pd_fall_;
    bool bias_settled_ = false;
    double noise_ = 0;
    mutable Segment segment_{};
    mutable bool segment_valid_ = false;
};

// the divider of the netlist, one call per rising edge of out0
class DividerCounter {
public:
    // returns the new level of div, taken at this edge
    bool clock(bool rst, int ratio);
    // div with the asynchronous hold applied
    bool output(bool rst) const { return high_ && !(rst || rstlate_); }

private:
    int count_ = 0;
    bool last_ = false;
    bool washalf_ = false;
    bool wasfull_ = false;
    bool high_ = false;
    bool rstlate_ = true;
};

}
