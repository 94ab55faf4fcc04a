#pragma once

#include "lock_statistics.hpp"
#include "params.hpp"

#include <cstdint>
#include <functional>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace magvane {

// run counts, fixed so that a corner takes a known share of the bench's time
struct FigureSizes {
    int residual_steps = 25;           // band residuals from -6% to +6%
    int start_phases = 8;              // oscillator phase at the div_rst release
    int noisy_residual_steps = 13;     // the same with the noise on, one seed a start
    int noisy_start_phases = 4;
    long statistics_cycles = 1000000;  // noisy cold starts at ratios 10 and 16, and the hold after a lock, each
    long lock_limit_cycles = 3000;     // a cold start not locked by then fails

    // codes of the target band: a coarse grid over the lock range, then halving steps about the worst
    int coarse_step = 256;
    int finest_step = 32;
    int range_resolution = 4;          // bisection at each end of the lock range
    int rail_guard = 8;                // codes that a lock range run keeps from either rail
    int fractions = 32;                // lock code fraction in 1/32 LSB
    std::vector<int> search_fractions = {0};       // at each code of the search, in 1/32 LSB
    int sweep_stride = 2;              // jitter and bandwidth at the worst code, every second 1/32 LSB

    long limit_cycle_window = 128;
    long tracking_cycles = 640;        // noise off, from the start in tracking
    // cycles before a noisy run is measured. a run starts at the calibration's seed, which lies
    // below the step that the adaptation settles at, and in the model's study the step rose to it
    // within 14 windows of 256 decisions.
    long noisy_settle = 4096;
    long quiet_settle = 256;           // noise-off transfer runs, step held
    int jitter_seeds = 3;
    int jitter_segments = 3;           // half-overlapped segments of 2^15 cycles
    long transfer_cycles = 65536;      // per modulation frequency, noise off
    long corner_cycles = 65536;        // per modulation frequency, noise on
    double corner_start_hz = 4e6;      // where the noisy search starts at the first point
    std::vector<double> transfer_hz = {1e6, 2e6, 3e6, 3.5e6, 4e6, 4.5e6, 5e6, 5.5e6, 6e6, 7e6, 8e6, 10e6, 12.5e6, 16e6, 20e6};
    std::uint64_t seed = 1;

    // tracking step of the noisy tracking runs: adapted as built, or held for a comparison at the
    // calibration's seed, at a fixed step (value in sixteenths) or at a step fixed in phase (value in
    // ps a reference cycle over the local gain at the code). a held rule runs the tracking families
    // alone.
    enum class StepRule { adapt, seed, fixed, phase };
    StepRule step_rule = StepRule::adapt;
    double step_rule_value = 0;

    // the tracking families (phase noise to bandwidth) and the cold starts (noisy statistics and
    // lock time) share no result, so the two can run as processes of their own
    enum class Families { all, tracking, starts };
    Families families = Families::all;
};

// a step rule from its name: adapt, seed, fixed:K or phase:S
void parse_step_rule(const std::string& text, FigureSizes& sizes);

// the families to run: all, tracking or starts. the starts need the adapting step.
void parse_families(const std::string& text, FigureSizes& sizes);

struct NoiseCode {
    int band = 0;
    int fine = 0;
    double dbc = 0;                    // at 1 MHz, 800 MHz carrier
};

// name = value lines in print order, and the figures that could not be measured with the reason
struct Figures {
    std::vector<std::pair<std::string, double>> values;
    std::vector<std::string> failures;
};

struct LockResult {
    bool locked = false;
    double time_us = 0;
    int band = 0;
    double residual_pct = 0;
    LockBreakdown breakdown;
};

// cold start from reset with auto calibration, the tuning table multiplied by scale
LockResult cold_start(const Params& params, int ratio, double scale, double release_phase, bool noise,
                      std::uint64_t seed, long limit_cycles);

// index of the largest value, the first of equal ones
std::size_t worst_index(const std::vector<double>& values);

// corner of the jitter transfer, the highest frequency at which |H| is at least -3 dB
double transfer_corner(const std::vector<double>& frequency_hz, const std::vector<double>& gain);

struct CornerSearch {
    double corner_hz = 0;
    std::size_t low = 0;               // the list's last frequency at or below the corner
    std::size_t points = 0;            // gains taken
};

// the same corner from a few points of a rising list: gains are taken at start and the point above
// it, then outward one point at a time until the -3 dB crossing lies between them
CornerSearch search_corner(const std::vector<double>& frequency_hz, std::size_t start,
                           const std::function<double(double)>& gain);

// settling of a tracking run: the first cycle from which every error stays within the range of the
// last two windows, widened by a tenth of it (at least 0.5 ps)
long settle_cycles(const std::vector<double>& errors, long window);

NoiseCode worst_noise_code(const Params& params, bool ring_only);

Figures compute_figures(const Params& params, const FigureSizes& sizes, std::ostream& log);

}
