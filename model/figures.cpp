#include "figures.hpp"

#include "loop_model.hpp"
#include "oscillator.hpp"
#include "phase_noise.hpp"
#include "spectrum.hpp"

#include <algorithm>
#include <ctime>
#include <functional>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace magvane {

namespace {

constexpr double reference_hz = 50e6;
constexpr double carrier_hz = 800e6;
constexpr int carrier_ratio = 16;

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

int state_of(const CycleRecord& record)
{
    return (record.status >> 4) & 7;
}

// tuning scale that puts the carrier at (band, fine), fine continuous
double scale_for(const Params& params, int band, double fine)
{
    Tuning tuning(params);
    return carrier_hz / tuning.hz(band, fine);
}

struct TrackingRun {
    std::vector<double> errors_ps;     // from the shift to tracking on
    std::vector<double> outputs_ps;    // divided edge against the unmodulated reference
    long shift_cycle = 0;
};

// manual run from the integer code below the lock point, the bias and oscillator settled as a bench
// holding the bias's own pd low would have them
TrackingRun track(const Params& params, int band, double lock_fine, const LoopOptions& base_options,
                  long cycles)
{
    LoopOptions options = base_options;
    options.tuning_scale = scale_for(params, band, lock_fine);
    LoopModel model(params, options);
    model.reset(4);
    model.run(4);
    int fine = static_cast<int>(std::floor(lock_fine));
    model.write_register(Register::manual_code, static_cast<std::uint16_t>(band << 11 | fine));
    model.write_register(Register::control, static_cast<std::uint16_t>(carrier_ratio | 1 << 5 | 1 << 7));
    if (!model.run_until([](const CycleRecord& record) { return state_of(record) == 1; }, 16))
        throw std::runtime_error("tracking run: the manual code was not loaded");
    model.settle_oscillator();
    auto shift = model.run_until([](const CycleRecord& record) { return state_of(record) == 3; }, 3000);
    if (!shift)
        throw std::runtime_error("tracking run: no shift to tracking within 3000 cycles at fine " +
                                 std::to_string(lock_fine));
    TrackingRun run;
    run.shift_cycle = model.last().cycle;
    model.run(cycles);
    double period = 1 / options.reference_hz;
    for (const auto& record : model.records()) {
        if (record.cycle < run.shift_cycle)
            continue;
        if (std::isnan(record.error_ps))
            throw std::runtime_error("tracking run: no divided edge near reference edge " + std::to_string(record.cycle));
        if (state_of(record) != 3)
            throw std::runtime_error("tracking run: left tracking at cycle " + std::to_string(record.cycle));
        double modulation = options.modulation_s *
                            std::sin(2 * M_PI * options.modulation_hz * static_cast<double>(record.cycle) * period);
        run.errors_ps.push_back(record.error_ps);
        run.outputs_ps.push_back(record.error_ps + modulation * 1e12);
    }
    return run;
}

void log_gear(std::ostream& log, const std::string& name, const GearStatistics& gear)
{
    log << name << ": " << gear.cycles << " cycles";
    if (gear.visits > 0)
        log << " in " << gear.visits << " visits, longest visit " << gear.longest_visit;
    log << ", longest run " << gear.longest_run << ", sign changes " << gear.sign_changes << ", runs over 8, 16, 24 and 32:";
    for (std::size_t length : {9, 17, 25, 33}) {
        long count = 0;
        for (std::size_t k = length; k < gear.runs.size(); ++k)
            count += gear.runs[k];
        log << ' ' << count;
    }
    log << '\n';
}

double rms(const std::vector<double>& values)
{
    double mean = 0, square = 0;
    for (double x : values)
        mean += x;
    mean /= static_cast<double>(values.size());
    for (double x : values)
        square += (x - mean) * (x - mean);
    return std::sqrt(square / static_cast<double>(values.size()));
}

double range_of(const std::vector<double>& values, std::size_t last)
{
    if (values.size() < last)
        throw std::runtime_error("range: fewer values than the window");
    auto [low, high] = std::minmax_element(values.end() - static_cast<std::ptrdiff_t>(last), values.end());
    return *high - *low;
}

// the fine code in [512, 1535] of the target band with the largest step at the carrier
int widest_step_code(const Params& params)
{
    Tuning tuning(params);
    int band = params.target.band;
    int worst = 512;
    double widest = -1;
    for (int fine = 512; fine < 1535; ++fine) {
        double step = (tuning.hz(band, fine + 1) - tuning.hz(band, fine)) / tuning.hz(band, fine);
        if (step > widest) {
            widest = step;
            worst = fine;
        }
    }
    return worst;
}

}

LockResult cold_start(const Params& params, int ratio, double scale, double release_phase, bool noise,
                      std::uint64_t seed, long limit_cycles)
{
    LoopOptions options;
    options.noise = noise;
    options.seed = seed;
    options.tuning_scale = scale;
    options.release_phase = release_phase;
    LoopModel model(params, options);
    model.reset(4);
    model.write_register(Register::control, static_cast<std::uint16_t>(ratio | 1 << 5));
    auto cycles = model.run_until([](const CycleRecord& record) { return record.lock || record.cal_fail; }, limit_cycles);
    LockResult result;
    if (!cycles || model.last().cal_fail)
        return result;
    result.locked = true;
    result.time_us = (model.last().time - model.reset_time()) * 1e6;
    result.breakdown = lock_breakdown(model.records(), 0, model.reset_time());
    result.band = model.last().band;
    double target = ratio * options.reference_hz;
    result.residual_pct = 100 * (model.tuning().hz(result.band, 1024) / target - 1);
    return result;
}

std::size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("worst: no values");
    return static_cast<std::size_t>(std::max_element(values.begin(), values.end()) - values.begin());
}

double transfer_corner(const std::vector<double>& frequency_hz, const std::vector<double>& gain)
{
    if (frequency_hz.size() != gain.size() || frequency_hz.size() < 2)
        throw std::runtime_error("transfer: needs at least two points");
    const double limit = 1 / std::sqrt(2.0);
    if (gain.front() < limit)
        throw std::runtime_error("transfer: already below -3 dB at the lowest frequency");
    std::size_t last = 0;
    for (std::size_t i = 0; i < gain.size(); ++i)
        if (gain[i] >= limit)
            last = i;
    if (last + 1 == gain.size())
        throw std::runtime_error("transfer: still above -3 dB at the highest frequency");
    double a = std::log(frequency_hz[last]), b = std::log(frequency_hz[last + 1]);
    double fraction = (gain[last] - limit) / (gain[last] - gain[last + 1]);
    return std::exp(a + fraction * (b - a));
}

CornerSearch search_corner(const std::vector<double>& frequency_hz, std::size_t start,
                           const std::function<double(double)>& gain)
{
    if (frequency_hz.size() < 2 || !std::is_sorted(frequency_hz.begin(), frequency_hz.end()) ||
        std::adjacent_find(frequency_hz.begin(), frequency_hz.end()) != frequency_hz.end())
        throw std::runtime_error("transfer: needs at least two rising frequencies");
    const double limit = 1 / std::sqrt(2.0);
    auto measure = [&](std::size_t i) {
        double value = gain(frequency_hz[i]);
        if (!std::isfinite(value) || value < 0)
            throw std::runtime_error("transfer: gain " + std::to_string(value) + " at " +
                                     std::to_string(frequency_hz[i] * 1e-6) + " MHz");
        return value;
    };
    std::size_t low = std::min(start, frequency_hz.size() - 2), high = low + 1;
    std::vector<double> gains = {measure(low), measure(high)};

    // outward one point at a time until the lowest is above -3 dB and the highest below
    while (true) {
        if (gains.front() < limit) {
            if (low == 0)
                throw std::runtime_error("transfer: already below -3 dB at the lowest frequency");
            gains.insert(gains.begin(), measure(--low));
        } else if (gains.back() >= limit) {
            if (high + 1 == frequency_hz.size())
                throw std::runtime_error("transfer: still above -3 dB at the highest frequency");
            gains.push_back(measure(++high));
        } else {
            break;
        }
    }
    std::vector<double> measured(frequency_hz.begin() + static_cast<std::ptrdiff_t>(low),
                                 frequency_hz.begin() + static_cast<std::ptrdiff_t>(high) + 1);
    CornerSearch found;
    found.corner_hz = transfer_corner(measured, gains);
    found.points = gains.size();
    auto below = std::upper_bound(frequency_hz.begin(), frequency_hz.end(), found.corner_hz) - frequency_hz.begin();
    found.low = static_cast<std::size_t>(std::max<std::ptrdiff_t>(below - 1, 0));
    return found;
}

long settle_cycles(const std::vector<double>& errors, long window)
{
    if (window < 1 || errors.size() < static_cast<std::size_t>(2 * window))
        throw std::runtime_error("settling: the run is shorter than two windows");
    auto [low, high] = std::minmax_element(errors.end() - 2 * window, errors.end());
    double margin = std::max(0.1 * (*high - *low), 0.5);
    long settled = 0;
    for (std::size_t i = 0; i < errors.size(); ++i)
        if (errors[i] < *low - margin || errors[i] > *high + margin)
            settled = static_cast<long>(i) + 1;
    return settled;
}

NoiseCode worst_noise_code(const Params& params, bool ring_only)
{
    PhaseNoise noise(params);
    int band = params.target.band;
    std::vector<int> codes;
    std::vector<double> dbc;
    for (int fine = 512; fine <= 1535; fine += 16) {
        Tuning tuning(params);
        tuning.scale = scale_for(params, band, fine);
        codes.push_back(fine);
        dbc.push_back(noise.dbc(noise.level(band, fine, tuning), 1e6, ring_only));
    }
    std::size_t worst = worst_index(dbc);
    return {band, codes[worst], dbc[worst]};
}

Figures compute_figures(const Params& params, const FigureSizes& sizes, std::ostream& log)
{
    // jitter, bandwidth and the noisy starts all need the noise table, so none is run without it
    noise_table(params);

    Figures figures;
    auto put = [&](const std::string& name, double value) { figures.values.emplace_back(name, value); };
    // a stage that can't run leaves its figures out and says why, and the others still run
    auto stage = [&](const std::string& names, const std::function<void()>& body) {
        try {
            body();
            return true;
        } catch (const std::exception& error) {
            figures.failures.push_back(names + " not measured: " + error.what());
            return false;
        }
    };

    // phase noise at the worst code, an estimate
    NoiseCode worst_code;
    bool noise_known = stage("ring_pn_dbc, oscillator_pn_dbc", [&] {
        worst_code = worst_noise_code(params, false);
        double ring = worst_noise_code(params, true).dbc;
        log << "worst noise code: band " << worst_code.band << " fine " << worst_code.fine << '\n';
        put("ring_pn_dbc", ring);
        put("oscillator_pn_dbc", worst_code.dbc);
        put("noise_band", worst_code.band);
        put("noise_fine", worst_code.fine);
    });

    // limit cycle, noise off, over the lock code's fraction
    LoopOptions quiet;
    quiet.seed = sizes.seed;
    double worst_fraction = 0;
    bool fraction_known = stage("limit_cycle_pp_ps, tracking_settle_cycles", [&] {
        int step_code = widest_step_code(params);
        std::vector<double> swings, settles;
        for (int k = 0; k < sizes.fractions; ++k) {
            double fraction = static_cast<double>(k) / sizes.fractions;
            auto run = track(params, params.target.band, step_code + fraction, quiet, sizes.tracking_cycles);
            double pp = range_of(run.errors_ps, static_cast<std::size_t>(2 * sizes.limit_cycle_window));
            long settle = settle_cycles(run.errors_ps, sizes.limit_cycle_window);
            log << "limit cycle: fine " << step_code << " + " << fraction << ": " << pp << " ps, settled after "
                << settle << " cycles, cpu " << cpu_seconds() << " s\n";
            swings.push_back(pp);
            settles.push_back(static_cast<double>(settle));
        }
        std::size_t worst = worst_index(swings);
        worst_fraction = static_cast<double>(worst) / sizes.fractions;
        put("limit_cycle_pp_ps", swings[worst]);
        put("limit_cycle_fraction", worst_fraction);
        put("limit_cycle_fine", step_code);
        put("tracking_settle_cycles", settles[worst_index(settles)]);
    });

    // jitter over the lock code's fraction at the worst noise code, noise on, one seed for every
    // fraction so that the fractions differ by the loop and not by the draw
    LoopOptions noisy;
    noisy.noise = true;
    noisy.seed = sizes.seed;
    const long settle = 256;
    stage("jitter_rms_ps, jitter_fraction, input_jitter_ps", [&] {
        if (!noise_known)
            throw std::runtime_error("needs the worst noise code");
        const std::size_t segment = 1 << 15;
        long samples = static_cast<long>(segment / 2) * (sizes.jitter_segments + 1);
        std::vector<double> jitters, inputs;
        for (int k = 0; k < sizes.fractions; ++k) {
            double fine = worst_code.fine + static_cast<double>(k) / sizes.fractions;
            auto run = track(params, worst_code.band, fine, noisy, settle + samples);
            std::vector<double> phase_s(run.outputs_ps.begin() + settle, run.outputs_ps.end());
            for (auto& x : phase_s)
                x *= 1e-12;
            jitters.push_back(std::sqrt(integrate(welch(phase_s, reference_hz, segment), 10e3, 25e6)) * 1e12);
            inputs.push_back(rms(std::vector<double>(run.errors_ps.begin() + settle, run.errors_ps.end())));
            log << "jitter: fine " << fine << ", " << phase_s.size() << " cycles: " << jitters.back() << " ps, cpu "
                << cpu_seconds() << " s\n";
        }
        std::size_t worst = worst_index(jitters);
        put("jitter_rms_ps", jitters[worst]);
        put("jitter_fraction", static_cast<double>(worst) / sizes.fractions);
        put("input_jitter_ps", inputs[worst]);
    });

    // jitter transfer for a 1 ps reference modulation
    auto transfer_gain = [&](double fine, bool noise, double hz, long cycles) {
        LoopOptions options = noise ? noisy : quiet;
        options.modulation_s = 1e-12;
        options.modulation_hz = hz;
        auto run = track(params, worst_code.band, fine, options, settle + cycles);
        std::vector<double> output(run.outputs_ps.begin() + settle, run.outputs_ps.end());
        double gain = tone_amplitude(output, reference_hz, hz) / 1.0;
        log << "transfer " << (noise ? "noise on" : "noise off") << ": fine " << fine << ", " << hz * 1e-6
            << " MHz gain " << gain << ", cpu " << cpu_seconds() << " s\n";
        return gain;
    };

    // noise on, over the fraction, from a few points of the list about the last fraction's corner
    stage("bandwidth_mhz, bandwidth_fraction", [&] {
        if (!noise_known)
            throw std::runtime_error("needs the worst noise code");
        const auto& list = sizes.transfer_hz;
        std::size_t start = std::lower_bound(list.begin(), list.end(), sizes.corner_start_hz) - list.begin();
        std::vector<double> corners;
        for (int k = 0; k < sizes.fractions; ++k) {
            double fine = worst_code.fine + static_cast<double>(k) / sizes.fractions;
            auto gain = [&](double hz) { return transfer_gain(fine, true, hz, sizes.corner_cycles); };
            auto found = search_corner(list, start, gain);
            corners.push_back(found.corner_hz);
            start = found.low;
            log << "bandwidth: fine " << fine << ": " << found.corner_hz * 1e-6 << " MHz from " << found.points
                << " points\n";
        }
        std::size_t worst = worst_index(corners);
        put("bandwidth_mhz", corners[worst] * 1e-6);
        put("bandwidth_fraction", static_cast<double>(worst) / sizes.fractions);
    });

    // noise off, the whole list at the limit cycle's worst fraction
    stage("bandwidth_noiseless_mhz", [&] {
        if (!noise_known || !fraction_known)
            throw std::runtime_error("needs the worst noise code and the worst fraction");
        std::vector<double> gains;
        for (double hz : sizes.transfer_hz)
            gains.push_back(transfer_gain(worst_code.fine + worst_fraction, false, hz, sizes.transfer_cycles));
        put("bandwidth_noiseless_mhz", transfer_corner(sizes.transfer_hz, gains) * 1e-6);
    });

    // cold starts over every ratio, band residual and release phase, noise off and then on
    struct Start {
        int ratio;
        double shift;
        double phase;
        bool noise;
        LockResult result;
    };
    std::vector<Start> starts;
    std::vector<double> lock_times;
    std::uint64_t seed = sizes.seed;
    bool all_locked = true;
    for (bool noise : {false, true}) {
        bool locked = stage(noise ? "lock_time_us" : "lock_time_noiseless_us", [&] {
            int residuals = noise ? sizes.noisy_residual_steps : sizes.residual_steps;
            int phases = noise ? sizes.noisy_start_phases : sizes.start_phases;
            int runs = 0, missed = 0;
            std::string first_miss;
            for (int ratio = 10; ratio <= 16; ++ratio)
                for (int r = 0; r < residuals; ++r) {
                    double shift = -0.06 + 0.12 * r / (residuals - 1);
                    for (int p = 0; p < phases; ++p) {
                        double phase = static_cast<double>(p) / phases;
                        auto result = cold_start(params, ratio, 1 + shift, phase, noise, ++seed, sizes.lock_limit_cycles);
                        ++runs;
                        std::string start = "ratio " + std::to_string(ratio) + ", table shifted " +
                                            std::to_string(100 * shift) + "%, release phase " + std::to_string(phase) +
                                            (noise ? ", noise on" : ", noise off");
                        if (!result.locked) {
                            log << "no lock: " << start << '\n';
                            if (missed++ == 0)
                                first_miss = start;
                            continue;
                        }
                        if (result.time_us > 15)
                            log << "lock after " << result.time_us << " us: " << start << ", band " << result.band << '\n';
                        starts.push_back({ratio, shift, phase, noise, result});
                        lock_times.push_back(result.time_us);
                    }
                }
            log << "cold starts " << (noise ? "with" : "without") << " noise: " << runs << ", cpu " << cpu_seconds() << " s\n";
            if (missed > 0)
                throw std::runtime_error(std::to_string(missed) + " of " + std::to_string(runs) +
                                         " cold starts did not lock within " + std::to_string(sizes.lock_limit_cycles) +
                                         " cycles (the first: " + first_miss + ")");
            if (!noise)
                put("lock_time_noiseless_us", lock_times[worst_index(lock_times)]);
        });
        all_locked = all_locked && locked;
    }
    // noisy statistics at ratios 10 and 16: cold starts over random residuals and release phases, and a
    // hold after the first lock with auto_relock on
    bool statistics_known = true;
    ColdStartStatistics worst_random;
    int worst_random_ratio = 0;
    long lol_events = 0, lock_low_cycles = 0, hold_cycles = 0;
    for (int ratio : {10, 16}) {
        std::string at = "ratio " + std::to_string(ratio);
        statistics_known = stage("lock_time_us (random starts, " + at + ")", [&] {
            auto random = cold_start_statistics(params, ratio, sizes.statistics_cycles, sizes.seed + 100 + ratio,
                                                sizes.lock_limit_cycles);
            log << "noisy cold starts at " << at << ": " << random.starts << " starts, " << random.cycles
                << " cycles, longest " << random.longest_us << " us, cpu " << cpu_seconds() << " s\n";
            for (std::size_t gear = 0; gear < random.gears.size(); ++gear)
                log_gear(log, "  gear " + std::to_string(gear) + (gear == 4 ? " (tracking until lock)" : ""),
                         random.gears[gear]);
            if (random.missed > 0)
                throw std::runtime_error(std::to_string(random.missed) + " of " + std::to_string(random.starts) +
                                         " noisy cold starts did not lock within " +
                                         std::to_string(sizes.lock_limit_cycles) + " cycles (the first: " +
                                         random.first_miss + ")");
            if (random.longest_us > worst_random.longest_us) {
                worst_random = random;
                worst_random_ratio = ratio;
            }
        }) && statistics_known;
        stage("lol_events, lock_low_cycles (" + at + ")", [&] {
            auto hold = hold_statistics(params, ratio, sizes.statistics_cycles, sizes.seed + 200 + ratio,
                                        sizes.lock_limit_cycles);
            log << "hold at " << at << ": " << hold.cycles << " cycles after the first lock, lol events "
                << hold.lol_events << ", lock low " << hold.lock_low_cycles << " cycles, calibrations "
                << hold.restarts << ", tracking error rms " << hold.error_rms_ps << " ps, largest "
                << hold.error_peak_ps << " ps, cpu " << cpu_seconds() << " s\n";
            log_gear(log, "  tracking", hold.tracking);
            lol_events += hold.lol_events;
            lock_low_cycles += hold.lock_low_cycles;
            hold_cycles += hold.cycles;
        });
    }
    if (hold_cycles == 2 * sizes.statistics_cycles) {
        put("lol_events", static_cast<double>(lol_events));
        put("lock_low_cycles", static_cast<double>(lock_low_cycles));
        put("hold_cycles", static_cast<double>(hold_cycles));
    }

    if (all_locked && statistics_known) {
        const auto& worst_start = starts[worst_index(lock_times)];
        bool random_worse = worst_random.longest_us > worst_start.result.time_us;
        const auto& breakdown = random_worse ? worst_random.longest : worst_start.result.breakdown;
        put("lock_time_us", random_worse ? worst_random.longest_us : worst_start.result.time_us);
        put("lock_time_noise", random_worse || worst_start.noise ? 1 : 0);
        put("lock_time_ratio", random_worse ? worst_random_ratio : worst_start.ratio);
        if (!random_worse) {
            put("lock_time_residual_pct", worst_start.result.residual_pct);
            put("lock_time_shift_pct", 100 * worst_start.shift);
            put("lock_time_release_phase", worst_start.phase);
        }
        put("lock_time_bias_us", breakdown.bias_us);
        put("lock_time_search_us", breakdown.search_us);
        put("lock_time_gain_us", breakdown.gain_us);
        put("lock_time_gears_us", breakdown.gears_us);
        put("lock_time_lock_us", breakdown.lock_us);
    }
    return figures;
}

}
