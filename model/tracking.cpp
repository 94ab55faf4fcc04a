#include "tracking.hpp"

#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace magvane {

namespace {

constexpr double carrier_hz = 800e6;
constexpr int carrier_ratio = 16;
constexpr int tracking_gear = 4;
constexpr int tracking_state = 3;

int state_of(const CycleRecord& record)
{
    return (record.status >> 4) & 7;
}

// the seed that a calibration of this table would leave: the logic's target step of 1.9 ps a
// reference cycle (held to 1.907 ps by its 8 fraction bits) over the phase step of one LSB between
// codes 512 and 1536, within the reset bounds
int calibration_seed(const Tuning& tuning, int band, double reference_hz)
{
    const double target_s = 100.0 / 256 * 20e-9 / 4096;
    double hz_per_lsb = (tuning.hz(band, 1536) - tuning.hz(band, 512)) / 1024;
    double per_lsb_s = hz_per_lsb / (carrier_ratio * reference_hz * reference_hz);
    if (!(per_lsb_s > 0))
        throw std::runtime_error("tracking run: no gain between codes 512 and 1536");
    return std::clamp(static_cast<int>(std::lround(16 * target_s / per_lsb_s)), 12, 40);
}

std::string loss_of(const CycleRecord& record)
{
    if (state_of(record) != tracking_state)
        return "left tracking for state " + std::to_string(state_of(record));
    if (record.fine == 0 || record.fine == 2047)
        return "fine at the rail " + std::to_string(record.fine);
    if (record.lol)
        return "loss of lock";
    if (std::isnan(record.error_ps))
        return "no divided edge near the reference edge";
    return "";
}

}

TrackingRun track(const Params& params, const TrackingStart& start, const LoopOptions& base_options)
{
    if (start.lock_fine < 0 || start.lock_fine > 2047)
        throw std::runtime_error("tracking run: lock code " + std::to_string(start.lock_fine) + " outside 0 to 2047");
    if (start.settle < 0 || start.cycles < 1)
        throw std::runtime_error("tracking run: no cycles to measure");
    // the bias start table may end short of 1 (0.9993 at ss), and the model holds its last value,
    // so the scale takes it out as the step run does, or the loop would sit some 10 LSB off the code
    LoopOptions options = base_options;
    Tuning tuning(params);
    options.tuning_scale = carrier_hz / (tuning.hz(start.band, start.lock_fine) * params.bias.fraction.back());
    LoopModel model(params, options);
    model.reset(4);
    model.run(4);

    // a run without a held step starts from the calibration's seed, and adapts from there unless
    // told to hold it
    auto tracking_register = model.read_register(Register::tracking);
    int seed = calibration_seed(model.tuning(), start.band, options.reference_hz);
    model.hold_track_step(start.step ? *start.step : seed);

    int base = static_cast<int>(std::floor(start.lock_fine));
    int integral = static_cast<int>(std::floor((start.lock_fine - base) * 8));
    auto gears = static_cast<std::uint16_t>((model.read_register(Register::gears) & ~7) | tracking_gear);
    model.write_register(Register::gears, gears);
    model.write_register(Register::manual_code, static_cast<std::uint16_t>(start.band << 11 | base));
    model.write_register(Register::control, static_cast<std::uint16_t>(carrier_ratio | 1 << 5 | 1 << 7));
    if (!model.run_until([](const CycleRecord& record) { return record.div_rst && state_of(record) == 1; }, 16))
        throw std::runtime_error("tracking run: the logic did not load the manual code");
    model.set_filter_state(base, integral);
    if (!start.step && start.adapt)
        model.write_register(Register::tracking, tracking_register);
    model.settle_oscillator();

    // the reference moves at the first divided edge so that the next one meets it at the offset,
    // as in the step run, since the divider's release alone leaves the phase some 4 ns off
    long first = model.last().cycle + 2;
    double period = 1 / options.reference_hz;
    bool aligned = false;
    model.on_divided_edge([&](double time) {
        if (aligned)
            return;
        aligned = true;
        double wanted = time + carrier_ratio / model.frequency() - params.detector.offset_ps * 1e-12;
        model.shift_reference(wanted - static_cast<double>(first + 1) * period);
    });

    TrackingRun run;
    long measured = first + start.settle;
    long last = measured + start.cycles - 1;
    model.run_until(
        [&](const CycleRecord& record) {
            if (record.cycle < first)
                return false;
            run.lost = loss_of(record);
            if (!run.lost.empty())
                run.lost = "cycle " + std::to_string(record.cycle - first) + " of tracking: " + run.lost;
            return !run.lost.empty();
        },
        last - model.last().cycle);
    if (!aligned)
        throw std::runtime_error("tracking run: no divided edge after the release");

    for (const auto& record : model.records()) {
        if (record.cycle < first)
            continue;
        run.fine_low = std::min(run.fine_low, record.fine);
        run.fine_high = std::max(run.fine_high, record.fine);
        if (record.cycle < measured || !run.held())
            continue;
        double modulation = options.modulation_s *
                            std::sin(2 * M_PI * options.modulation_hz * static_cast<double>(record.cycle) * period);
        run.errors_ps.push_back(record.error_ps);
        run.outputs_ps.push_back(record.error_ps + modulation * 1e12);
        run.steps.add(record.track_step);
    }
    return run;
}

}
