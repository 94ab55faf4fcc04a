#include "figures.hpp"

#include "loop_model.hpp"
#include "oscillator.hpp"
#include "phase_noise.hpp"
#include "spectrum.hpp"
#include "tracking.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <ctime>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <stdexcept>
#include <tuple>

namespace magvane {

namespace {

constexpr double reference_hz = 50e6;
constexpr double carrier_hz = 800e6;

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

// tuning scale that puts the carrier at (band, fine), fine continuous
double scale_for(const Params& params, int band, double fine)
{
    Tuning tuning(params);
    return carrier_hz / tuning.hz(band, fine);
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

namespace {

struct NoisyPoint {
    int fine = 0;
    int fraction = 0;                  // in 1/FigureSizes::fractions LSB
    std::uint64_t seed = 0;
    std::string lost;
    double jitter_ps = 0;
    double input_ps = 0;
    StepRange steps;
    int fine_low = 0;
    int fine_high = 0;
};

struct LimitPoint {
    int fine = 0;
    int fraction = 0;
    int step = 0;
    double swing_ps = 0;
    long settle = 0;
};

// one figures run: what the families share, and the stages that leave a family's figures out
struct FigureRun {
    FigureRun(const Params& p, const FigureSizes& s, std::ostream& l) : params(p), sizes(s), log(l) {}

    const Params& params;
    const FigureSizes& sizes;
    std::ostream& log;
    Figures figures;
    std::vector<std::pair<std::string, double>> times;

    std::optional<LockRange> range;
    std::map<std::tuple<int, int, int>, NoisyPoint> noisy;   // by fine, fraction and seed index
    std::optional<LimitPoint> limit_cycle;
    bool statistics_known = false;
    ColdStartStatistics random_starts;                        // the ratio with the longest start
    int random_starts_ratio = 0;

    void put(const std::string& name, double value) { figures.values.emplace_back(name, value); }

    // a stage that can't run leaves its figures out and says why, and the others still run
    bool stage(const std::string& names, const std::function<void()>& body)
    {
        try {
            body();
            return true;
        } catch (const std::exception& error) {
            figures.failures.push_back(names + " not measured: " + error.what());
            return false;
        }
    }

    void timed(const std::string& family, const std::function<void(FigureRun&)>& body)
    {
        double start = cpu_seconds();
        body(*this);
        times.emplace_back(family, cpu_seconds() - start);
        log << family << ": " << times.back().second << " CPU seconds\n";
    }

    const LockRange& lock_range() const
    {
        if (!range)
            throw std::runtime_error("needs the lock range");
        return *range;
    }

    double lock_fine(int fine, int fraction) const
    {
        return fine + static_cast<double>(fraction) / sizes.fractions;
    }

    std::string point_name(int fine, int fraction) const
    {
        return "fine " + std::to_string(fine) + " + " + std::to_string(fraction) + "/" + std::to_string(sizes.fractions);
    }
};

// the step rule's start for a noisy run at the code
void apply_step_rule(const FigureRun& run, TrackingStart& start, int fine)
{
    using Rule = FigureSizes::StepRule;
    switch (run.sizes.step_rule) {
    case Rule::adapt:
        break;
    case Rule::seed:
        start.adapt = false;
        break;
    case Rule::fixed:
        start.step = static_cast<int>(run.sizes.step_rule_value);
        break;
    case Rule::phase: {
        Tuning tuning(run.params);
        tuning.scale = scale_for(run.params, start.band, start.lock_fine);
        int low = std::max(fine - 8, 0), high = std::min(fine + 8, 2047);
        double hz_per_lsb = (tuning.hz(start.band, high) - tuning.hz(start.band, low)) / (high - low);
        double per_lsb_ps = hz_per_lsb / (carrier_hz * reference_hz) * 1e12;
        start.step = std::clamp(static_cast<int>(std::lround(16 * run.sizes.step_rule_value / per_lsb_ps)), 1, 63);
        break;
    }
    }
}

// a noisy run in tracking, its jitter and the tracking step it used; one a point and seed
const NoisyPoint& noisy_point(FigureRun& run, int fine, int fraction, int seed_index)
{
    auto key = std::make_tuple(fine, fraction, seed_index);
    if (auto found = run.noisy.find(key); found != run.noisy.end())
        return found->second;

    const std::size_t segment = 1 << 15;
    long samples = static_cast<long>(segment / 2) * (run.sizes.jitter_segments + 1);
    LoopOptions options;
    options.noise = true;
    options.seed = run.sizes.seed + static_cast<std::uint64_t>(seed_index);
    TrackingStart start;
    start.band = run.params.target.band;
    start.lock_fine = run.lock_fine(fine, fraction);
    start.settle = run.sizes.noisy_settle;
    start.cycles = samples;
    apply_step_rule(run, start, fine);
    auto tracked = track(run.params, start, options);

    NoisyPoint point;
    point.fine = fine;
    point.fraction = fraction;
    point.seed = options.seed;
    point.lost = tracked.lost;
    run.log << "noisy run: " << run.point_name(fine, fraction) << ", seed " << point.seed;
    if (tracked.held()) {
        std::vector<double> phase_s(tracked.outputs_ps);
        for (auto& x : phase_s)
            x *= 1e-12;
        point.jitter_ps = std::sqrt(integrate(welch(phase_s, reference_hz, segment), 10e3, 25e6)) * 1e12;
        point.input_ps = rms(tracked.errors_ps);
        point.steps = tracked.steps;
        point.fine_low = tracked.fine_low;
        point.fine_high = tracked.fine_high;
        run.log << ": jitter " << point.jitter_ps << " ps, input " << point.input_ps << " ps, step "
                << point.steps.least() << " to " << point.steps.largest() << " (mean " << point.steps.mean()
                << "), fine " << tracked.fine_low << " to " << tracked.fine_high;
    } else {
        run.log << ": no lock held, " << tracked.lost;
    }
    run.log << ", cpu " << cpu_seconds() << " s\n";
    return run.noisy.emplace(key, point).first->second;
}

// the steps that the noisy runs at this code held, from one run when none was taken there
StepRange noisy_steps(FigureRun& run, int fine)
{
    StepRange steps;
    for (const auto& [key, point] : run.noisy)
        if (point.fine == fine && point.lost.empty())
            steps.add(point.steps);
    if (steps.cycles() > 0)
        return steps;
    const auto& probe = noisy_point(run, fine, 0, 0);
    if (!probe.lost.empty())
        throw std::runtime_error("the noisy run at " + run.point_name(fine, 0) + " did not hold lock: " + probe.lost);
    return probe.steps;
}

void phase_noise_figures(FigureRun& run)
{
    run.stage("ring_pn_dbc, oscillator_pn_dbc", [&] {
        auto worst = worst_noise_code(run.params, false);
        double ring = worst_noise_code(run.params, true).dbc;
        run.log << "worst noise code: band " << worst.band << " fine " << worst.fine << '\n';
        run.put("ring_pn_dbc", ring);
        run.put("oscillator_pn_dbc", worst.dbc);
        run.put("noise_band", worst.band);
        run.put("noise_fine", worst.fine);
    });
}

// the codes at which noisy runs of every seed hold lock at fraction 0, their codes kept a guard
// from the rails so that the further runs that the searches take at the ends hold too
void lock_range_figures(FigureRun& run)
{
    run.stage("lock_fine_low, lock_fine_high", [&] {
        const int guard = run.sizes.rail_guard;
        auto holds = [&](int fine) {
            for (int seed = 0; seed < run.sizes.jitter_seeds; ++seed) {
                const auto& point = noisy_point(run, fine, 0, seed);
                if (!point.lost.empty() || point.fine_low < guard || point.fine_high > 2047 - guard)
                    return false;
            }
            return true;
        };
        run.range = find_lock_range(0, 2047, run.sizes.coarse_step, run.sizes.range_resolution, holds);
        run.log << "lock range: fine " << run.range->low << " to " << run.range->high << " of band "
                << run.params.target.band << '\n';
        run.put("lock_fine_low", run.range->low);
        run.put("lock_fine_high", run.range->high);
    });
}

void jitter_figures(FigureRun& run)
{
    run.stage("jitter_rms_ps, jitter_fine, jitter_fraction, jitter_seed, input_jitter_ps", [&] {
        const auto& range = run.lock_range();
        const auto& sizes = run.sizes;
        auto jitter = [&](int fine, int fraction, int seed) {
            const auto& point = noisy_point(run, fine, fraction, seed);
            if (!point.lost.empty())
                throw std::runtime_error(run.point_name(fine, fraction) + ", seed " + std::to_string(point.seed) +
                                         ", inside the lock range, did not hold lock: " + point.lost);
            return point.jitter_ps;
        };
        auto at_code = [&](int fine) {
            double worst = 0;
            for (int fraction : sizes.search_fractions)
                for (int seed = 0; seed < sizes.jitter_seeds; ++seed)
                    worst = std::max(worst, jitter(fine, fraction, seed));
            return worst;
        };
        auto search = search_worst_code(range.low, range.high, sizes.coarse_step, sizes.finest_step, at_code);
        run.log << "jitter: worst code of the search fine " << search.worst_fine << ", " << search.visited.size()
                << " codes\n";
        for (int fraction = 0; fraction < sizes.fractions; fraction += sizes.sweep_stride)
            for (int seed = 0; seed < sizes.jitter_seeds; ++seed)
                jitter(search.worst_fine, fraction, seed);

        // every point taken inside the range, the lock range's own among them
        std::vector<const NoisyPoint*> points;
        std::vector<double> values;
        for (const auto& [key, point] : run.noisy)
            if (point.lost.empty() && point.fine >= range.low && point.fine <= range.high) {
                points.push_back(&point);
                values.push_back(point.jitter_ps);
            }
        const auto& worst = *points[worst_index(values)];
        run.log << "jitter: " << points.size() << " points\n";
        run.put("jitter_rms_ps", worst.jitter_ps);
        run.put("jitter_fine", worst.fine);
        run.put("jitter_fraction", static_cast<double>(worst.fraction) / sizes.fractions);
        run.put("jitter_seed", static_cast<double>(worst.seed));
        run.put("input_jitter_ps", worst.input_ps);
    });
}

// noise off, the step held where the noisy runs at the code held it on average (rounded up), the
// loop's operating step there. the same at the largest step that those runs reached is printed
// beside it: the adaptation's dither reaches it for a window at a time.
void limit_cycle_figures(FigureRun& run)
{
    run.stage("limit_cycle_pp_ps, limit_cycle_fine, limit_cycle_fraction, limit_cycle_track_step, "
              "limit_cycle_largest_step_pp_ps, tracking_settle_cycles", [&] {
        const auto& range = run.lock_range();
        const auto& sizes = run.sizes;
        LoopOptions quiet;
        quiet.seed = sizes.seed;
        std::vector<LimitPoint> points, largest_points;
        auto swing_at = [&](int fine, int fraction, int step) {
            TrackingStart start;
            start.band = run.params.target.band;
            start.lock_fine = run.lock_fine(fine, fraction);
            start.cycles = sizes.tracking_cycles;
            start.step = step;
            auto tracked = track(run.params, start, quiet);
            if (!tracked.held())
                throw std::runtime_error(run.point_name(fine, fraction) + " did not hold lock: " + tracked.lost);
            LimitPoint point{fine, fraction, step,
                             range_of(tracked.errors_ps, static_cast<std::size_t>(2 * sizes.limit_cycle_window)),
                             settle_cycles(tracked.errors_ps, sizes.limit_cycle_window)};
            run.log << "limit cycle: " << run.point_name(fine, fraction) << ", step " << step << ": "
                    << point.swing_ps << " ps, settled after " << point.settle << " cycles, cpu " << cpu_seconds()
                    << " s\n";
            return point;
        };
        auto at_code = [&](int fine) {
            auto steps = noisy_steps(run, fine);
            int operating = static_cast<int>(std::ceil(steps.mean()));
            double worst = 0;
            for (int fraction = 0; fraction < sizes.fractions; ++fraction) {
                points.push_back(swing_at(fine, fraction, operating));
                worst = std::max(worst, points.back().swing_ps);
                if (steps.largest() != operating)
                    largest_points.push_back(swing_at(fine, fraction, steps.largest()));
                else
                    largest_points.push_back(points.back());
            }
            return worst;
        };
        auto search = search_worst_code(range.low, range.high, sizes.coarse_step, sizes.finest_step, at_code);

        std::vector<double> swings, settles, largest_swings;
        for (const auto& point : points) {
            swings.push_back(point.swing_ps);
            settles.push_back(static_cast<double>(point.settle));
        }
        for (const auto& point : largest_points)
            largest_swings.push_back(point.swing_ps);
        const auto& worst = points[worst_index(swings)];
        const auto& largest = largest_points[worst_index(largest_swings)];
        run.log << "limit cycle: " << search.visited.size() << " codes, " << points.size() << " points; at the largest "
                << "step " << largest.swing_ps << " ps at " << run.point_name(largest.fine, largest.fraction) << ", step "
                << largest.step << "\n";
        run.limit_cycle = worst;
        run.put("limit_cycle_pp_ps", worst.swing_ps);
        run.put("limit_cycle_fine", worst.fine);
        run.put("limit_cycle_fraction", static_cast<double>(worst.fraction) / sizes.fractions);
        run.put("limit_cycle_track_step", worst.step);
        run.put("limit_cycle_largest_step_pp_ps", largest.swing_ps);
        run.put("tracking_settle_cycles", settles[worst_index(settles)]);
    });
}

void bandwidth_figures(FigureRun& run)
{
    const auto& sizes = run.sizes;

    // jitter transfer of a 1 ps reference modulation
    // noise on with the step rule's step, or noise off with the step held
    auto transfer_gain = [&](int fine, int fraction, std::optional<int> step, double hz) {
        LoopOptions options;
        options.noise = !step;
        options.seed = sizes.seed;
        options.modulation_s = 1e-12;
        options.modulation_hz = hz;
        TrackingStart start;
        start.band = run.params.target.band;
        start.lock_fine = run.lock_fine(fine, fraction);
        start.settle = step ? sizes.quiet_settle : sizes.noisy_settle;
        start.cycles = step ? sizes.transfer_cycles : sizes.corner_cycles;
        start.step = step;
        if (!step)
            apply_step_rule(run, start, fine);
        auto tracked = track(run.params, start, options);
        if (!tracked.held())
            throw std::runtime_error(run.point_name(fine, fraction) + " at " + std::to_string(hz * 1e-6) +
                                     " MHz did not hold lock: " + tracked.lost);
        double gain = tone_amplitude(tracked.outputs_ps, reference_hz, hz) / 1.0;
        run.log << "transfer " << (step ? "noise off" : "noise on") << ": " << run.point_name(fine, fraction) << ", "
                << hz * 1e-6 << " MHz gain " << gain << ", cpu " << cpu_seconds() << " s\n";
        return gain;
    };

    // noise on, each corner from a few points of the list about the last one
    run.stage("bandwidth_mhz, bandwidth_fine, bandwidth_fraction", [&] {
        const auto& range = run.lock_range();
        const auto& list = sizes.transfer_hz;
        std::size_t start = std::lower_bound(list.begin(), list.end(), sizes.corner_start_hz) - list.begin();
        std::map<std::pair<int, int>, double> corners;
        auto corner = [&](int fine, int fraction) {
            auto key = std::make_pair(fine, fraction);
            if (auto found = corners.find(key); found != corners.end())
                return found->second;
            auto found = search_corner(list, start, [&](double hz) { return transfer_gain(fine, fraction, {}, hz); });
            start = found.low;
            run.log << "bandwidth: " << run.point_name(fine, fraction) << ": " << found.corner_hz * 1e-6 << " MHz from "
                    << found.points << " points\n";
            return corners[key] = found.corner_hz;
        };
        auto at_code = [&](int fine) {
            double worst = 0;
            for (int fraction : sizes.search_fractions)
                worst = std::max(worst, corner(fine, fraction));
            return worst;
        };
        auto search = search_worst_code(range.low, range.high, sizes.coarse_step, sizes.finest_step, at_code);
        for (int fraction = 0; fraction < sizes.fractions; fraction += sizes.sweep_stride)
            corner(search.worst_fine, fraction);

        std::vector<std::pair<int, int>> points;
        std::vector<double> values;
        for (const auto& [key, hz] : corners) {
            points.push_back(key);
            values.push_back(hz);
        }
        std::size_t worst = worst_index(values);
        run.log << "bandwidth: " << search.visited.size() << " codes, " << points.size() << " points\n";
        run.put("bandwidth_mhz", values[worst] * 1e-6);
        run.put("bandwidth_fine", points[worst].first);
        run.put("bandwidth_fraction", static_cast<double>(points[worst].second) / sizes.fractions);
    });

    // noise off, the whole list at the limit cycle's worst point and step
    run.stage("bandwidth_noiseless_mhz", [&] {
        if (!run.limit_cycle)
            throw std::runtime_error("needs the limit cycle's worst code and fraction");
        const auto& point = *run.limit_cycle;
        std::vector<double> gains;
        for (double hz : sizes.transfer_hz)
            gains.push_back(transfer_gain(point.fine, point.fraction, point.step, hz));
        run.put("bandwidth_noiseless_mhz", transfer_corner(sizes.transfer_hz, gains) * 1e-6);
    });
}

void log_steps(std::ostream& log, const std::string& name, const StepRange& steps)
{
    log << name << " (sixteenths of an LSB):";
    for (std::size_t k = 0; k < steps.counts.size(); ++k)
        if (steps.counts[k] > 0)
            log << ' ' << k << ": " << steps.counts[k];
    log << '\n';
}

// noisy cold starts at ratios 10 and 16 over random residuals and release phases, and a hold after
// the first lock with auto_relock on
void statistics_figures(FigureRun& run)
{
    const auto& sizes = run.sizes;
    run.statistics_known = true;
    long lol_events = 0, lock_low_cycles = 0, hold_cycles = 0;
    StepRange steps;
    for (int ratio : {10, 16}) {
        std::string at = "ratio " + std::to_string(ratio);
        run.statistics_known = run.stage("lock_time_us (random starts, " + at + ")", [&] {
            auto random = cold_start_statistics(run.params, ratio, sizes.statistics_cycles, sizes.seed + 100 + ratio,
                                                sizes.lock_limit_cycles);
            run.log << "noisy cold starts at " << at << ": " << random.starts << " starts, " << random.cycles
                    << " cycles, longest " << random.longest_us << " us, cpu " << cpu_seconds() << " s\n";
            for (std::size_t gear = 0; gear < random.gears.size(); ++gear)
                log_gear(run.log, "  gear " + std::to_string(gear) + (gear == 4 ? " (tracking until lock)" : ""),
                         random.gears[gear]);
            if (random.missed > 0)
                throw std::runtime_error(std::to_string(random.missed) + " of " + std::to_string(random.starts) +
                                         " noisy cold starts did not lock within " +
                                         std::to_string(sizes.lock_limit_cycles) + " cycles (the first: " +
                                         random.first_miss + ")");
            if (random.longest_us > run.random_starts.longest_us) {
                run.random_starts = random;
                run.random_starts_ratio = ratio;
            }
        }) && run.statistics_known;
        run.stage("lol_events, lock_low_cycles, track_step_min, track_step_max, track_step_mean (" + at + ")", [&] {
            auto hold = hold_statistics(run.params, ratio, sizes.statistics_cycles, sizes.seed + 200 + ratio,
                                        sizes.lock_limit_cycles);
            run.log << "hold at " << at << ": " << hold.cycles << " cycles after the first lock, lol events "
                    << hold.lol_events << ", lock low " << hold.lock_low_cycles << " cycles, calibrations "
                    << hold.restarts << ", tracking error rms " << hold.error_rms_ps << " ps, largest "
                    << hold.error_peak_ps << " ps, cpu " << cpu_seconds() << " s\n";
            log_gear(run.log, "  tracking", hold.tracking);
            log_steps(run.log, "  tracking step", hold.steps);
            lol_events += hold.lol_events;
            lock_low_cycles += hold.lock_low_cycles;
            hold_cycles += hold.cycles;
            steps.add(hold.steps);
        });
    }
    if (hold_cycles == 2 * sizes.statistics_cycles) {
        run.put("lol_events", static_cast<double>(lol_events));
        run.put("lock_low_cycles", static_cast<double>(lock_low_cycles));
        run.put("hold_cycles", static_cast<double>(hold_cycles));
        run.stage("track_step_min, track_step_max, track_step_mean", [&] {
            run.put("track_step_min", steps.least());
            run.put("track_step_max", steps.largest());
            run.put("track_step_mean", steps.mean());
        });
    }
}

// cold starts over every ratio, band residual and release phase, noise off and then on, and the
// noisy statistics' random starts
void lock_time_figures(FigureRun& run)
{
    const auto& sizes = run.sizes;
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
        bool locked = run.stage(noise ? "lock_time_us" : "lock_time_noiseless_us", [&] {
            int residuals = noise ? sizes.noisy_residual_steps : sizes.residual_steps;
            int phases = noise ? sizes.noisy_start_phases : sizes.start_phases;
            int runs = 0, missed = 0;
            std::string first_miss;
            for (int ratio = 10; ratio <= 16; ++ratio)
                for (int r = 0; r < residuals; ++r) {
                    double shift = -0.06 + 0.12 * r / (residuals - 1);
                    for (int p = 0; p < phases; ++p) {
                        double phase = static_cast<double>(p) / phases;
                        auto result = cold_start(run.params, ratio, 1 + shift, phase, noise, ++seed,
                                                 sizes.lock_limit_cycles);
                        ++runs;
                        std::string start = "ratio " + std::to_string(ratio) + ", table shifted " +
                                            std::to_string(100 * shift) + "%, release phase " + std::to_string(phase) +
                                            (noise ? ", noise on" : ", noise off");
                        if (!result.locked) {
                            run.log << "no lock: " << start << '\n';
                            if (missed++ == 0)
                                first_miss = start;
                            continue;
                        }
                        if (result.time_us > 15)
                            run.log << "lock after " << result.time_us << " us: " << start << ", band " << result.band
                                    << '\n';
                        starts.push_back({ratio, shift, phase, noise, result});
                        lock_times.push_back(result.time_us);
                    }
                }
            run.log << "cold starts " << (noise ? "with" : "without") << " noise: " << runs << ", cpu " << cpu_seconds()
                    << " s\n";
            if (missed > 0)
                throw std::runtime_error(std::to_string(missed) + " of " + std::to_string(runs) +
                                         " cold starts did not lock within " + std::to_string(sizes.lock_limit_cycles) +
                                         " cycles (the first: " + first_miss + ")");
            if (!noise)
                run.put("lock_time_noiseless_us", lock_times[worst_index(lock_times)]);
        });
        all_locked = all_locked && locked;
    }
    if (!all_locked || !run.statistics_known)
        return;

    const auto& worst_start = starts[worst_index(lock_times)];
    const auto& random = run.random_starts;
    bool random_worse = random.longest_us > worst_start.result.time_us;
    const auto& breakdown = random_worse ? random.longest : worst_start.result.breakdown;
    run.put("lock_time_us", random_worse ? random.longest_us : worst_start.result.time_us);
    run.put("lock_time_noise", random_worse || worst_start.noise ? 1 : 0);
    run.put("lock_time_ratio", random_worse ? run.random_starts_ratio : worst_start.ratio);
    if (!random_worse) {
        run.put("lock_time_residual_pct", worst_start.result.residual_pct);
        run.put("lock_time_shift_pct", 100 * worst_start.shift);
        run.put("lock_time_release_phase", worst_start.phase);
    }
    run.put("lock_time_bias_us", breakdown.bias_us);
    run.put("lock_time_search_us", breakdown.search_us);
    run.put("lock_time_gain_us", breakdown.gain_us);
    run.put("lock_time_gears_us", breakdown.gears_us);
    run.put("lock_time_lock_us", breakdown.lock_us);
}

}

void parse_step_rule(const std::string& text, FigureSizes& sizes)
{
    using Rule = FigureSizes::StepRule;
    auto colon = text.find(':');
    std::string name = text.substr(0, colon);
    if ((name == "adapt" || name == "seed") && colon == std::string::npos) {
        sizes.step_rule = name == "adapt" ? Rule::adapt : Rule::seed;
        return;
    }
    if ((name != "fixed" && name != "phase") || colon == std::string::npos)
        throw std::runtime_error("step rule " + text + ": not adapt, seed, fixed:K or phase:S");
    std::string value = text.substr(colon + 1);
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(number) || number <= 0)
        throw std::runtime_error("step rule " + text + ": no positive number after the colon");
    if (name == "fixed" && (number != std::floor(number) || number > 63))
        throw std::runtime_error("step rule " + text + ": a fixed step is a whole number of sixteenths, 1 to 63");
    sizes.step_rule = name == "fixed" ? Rule::fixed : Rule::phase;
    sizes.step_rule_value = number;
}

void parse_families(const std::string& text, FigureSizes& sizes)
{
    using Families = FigureSizes::Families;
    if (text == "all")
        sizes.families = Families::all;
    else if (text == "tracking")
        sizes.families = Families::tracking;
    else if (text == "starts")
        sizes.families = Families::starts;
    else
        throw std::runtime_error("families " + text + ": not all, tracking or starts");
}

Figures compute_figures(const Params& params, const FigureSizes& sizes, std::ostream& log)
{
    // jitter, bandwidth and the noisy starts all need the noise table, so none is run without it
    noise_table(params);

    using Families = FigureSizes::Families;
    if (sizes.families == Families::starts && sizes.step_rule != FigureSizes::StepRule::adapt)
        throw std::runtime_error("the cold starts run with the adapting step alone");

    FigureRun run(params, sizes, log);
    if (sizes.families != Families::starts) {
        run.timed("phase noise", phase_noise_figures);
        run.timed("lock range", lock_range_figures);
        run.timed("jitter", jitter_figures);
        run.timed("limit cycle", limit_cycle_figures);
        run.timed("bandwidth", bandwidth_figures);
    }
    if (sizes.families == Families::tracking) {
        log << "noisy statistics and lock time not run: the tracking families alone were asked for\n";
    } else if (sizes.step_rule == FigureSizes::StepRule::adapt) {
        run.timed("noisy statistics", statistics_figures);
        run.timed("lock time", lock_time_figures);
    } else {
        log << "noisy statistics and lock time not run: a held step rule applies to the tracking runs alone\n";
    }

    double total = 0;
    log << "CPU seconds by family:";
    for (const auto& [family, seconds] : run.times) {
        log << ' ' << family << ' ' << seconds << ',';
        total += seconds;
    }
    log << " total " << total << '\n';
    return std::move(run.figures);
}

}
