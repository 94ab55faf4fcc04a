#pragma once

#include "oscillator.hpp"
#include "params.hpp"

#include <random>
#include <string>
#include <vector>

namespace magvane {

// free-running noise at one code, from the [noise] table (an estimate)
struct NoiseLevel {
    double carrier_hz = 0;
    double thermal = 0;          // 1/f^2 part of L(f) at the table's offset, linear
    double flicker = 0;          // 1/f^3 part at the same offset
    double ring_thermal = 0;     // the same without the dac and bias sources
    double ring_flicker = 0;
    double white_fm = 0;         // timing variance per second of elapsed time, s
    double flicker_fm = 0;       // h in S_y(f) = h / f for the fractional frequency, one-sided
};

class PhaseNoise {
public:
    PhaseNoise(const Params& params);

    NoiseLevel level(int band, double fine, const Tuning& tuning) const;
    // L(f) in dBc/Hz at offset, all sources or the ring's alone
    double dbc(const NoiseLevel& level, double offset_hz, bool ring_only) const;

    // fitted p Vt of each branch's flicker equation, V (a drive, so vdd - vp for the vp branch)
    double vn_threshold() const { return vn_fit_.threshold; }
    double vp_threshold() const { return vp_fit_.threshold; }

private:
    struct BranchFit {
        double threshold = 0;
        double gain = 0;
    };

    BranchFit fit_branch(std::size_t source, const std::vector<double>& drive, const std::string& name) const;
    double drive_at(const std::vector<double>& drive, double fine) const;
    double carried(std::size_t source, bool flicker, double fine, double carrier_hz) const;

    double offset_hz_;
    double vdd_;
    std::vector<std::string> sources_;
    std::vector<double> fine_;
    std::vector<double> frequency_;
    std::vector<double> vn_;
    std::vector<double> vp_drive_;
    std::vector<std::vector<double>> thermal_;
    std::vector<std::vector<double>> flicker_;
    std::size_t vn_source_ = 0;
    std::size_t vp_source_ = 0;
    BranchFit vn_fit_;
    BranchFit vp_fit_;
};

// sum of first-order sections with corners spread evenly in log frequency, giving h / f
class FlickerSource {
public:
    FlickerSource(double sample_s, double low_hz, double high_hz, int per_decade);

    // next sample of a process with one-sided spectrum 1 / f
    double next(std::mt19937_64& random);

private:
    std::vector<double> pole_;
    std::vector<double> drive_;
    std::vector<double> state_;
    bool started_ = false;
    double sigma_ = 0;
};

// fractional frequency noise held for each interval of sample_s
class FrequencyNoise {
public:
    FrequencyNoise(double sample_s, std::uint64_t seed);

    double next(const NoiseLevel& level);
    double sample_s() const { return sample_s_; }

private:
    double sample_s_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_;
    FlickerSource flicker_;
};

}
