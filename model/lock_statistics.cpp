#include "lock_statistics.hpp"

#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <stdexcept>
#include <string>

namespace magvane {

namespace {

constexpr int tracking_gear = 4;

int state_of(const CycleRecord& record)
{
    return (record.status >> 4) & 7;
}

int gear_of(const CycleRecord& record)
{
    return (record.status >> 7) & 7;
}

bool acquiring(const CycleRecord& record)
{
    return state_of(record) == 2 || state_of(record) == 3;
}

}

LockBreakdown lock_breakdown(const std::vector<CycleRecord>& records, std::size_t first, double reset_time)
{
    // first cycles in the band search, the gain windows, the preset, tracking, and lock
    const int states[] = {5, 6, 1, 3};
    double times[5];
    std::size_t at = first;
    for (int k = 0; k < 5; ++k) {
        while (at < records.size() && !(k < 4 ? state_of(records[at]) == states[k] : records[at].lock))
            ++at;
        if (at == records.size())
            throw std::runtime_error("lock breakdown: no " +
                                     std::string(k < 4 ? "state " + std::to_string(states[k]) : "lock") +
                                     " after the write");
        times[k] = records[at].time;
    }
    LockBreakdown result;
    for (std::size_t i = first; i < at; ++i)
        if (state_of(records[i]) == 2 || state_of(records[i]) == 3)
            ++result.gear_cycles[gear_of(records[i])];
    result.bias_us = (times[0] - reset_time) * 1e6;
    result.search_us = (times[1] - times[0]) * 1e6;
    result.gain_us = (times[2] - times[1]) * 1e6;
    result.gears_us = (times[3] - times[2]) * 1e6;
    result.lock_us = (times[4] - times[3]) * 1e6;
    return result;
}

void close_run(GearStatistics& gear, long run)
{
    if (run <= 0)
        return;
    if (gear.runs.empty())
        gear.runs.assign(longest_counted_run + 1, 0);
    ++gear.runs[static_cast<std::size_t>(std::min<long>(run, longest_counted_run))];
    gear.longest_run = std::max(gear.longest_run, run);
}

void count_decision(GearStatistics& gear, bool early, bool& previous, long& run)
{
    if (run > 0 && early == previous) {
        ++run;
    } else {
        if (run > 0)
            ++gear.sign_changes;
        close_run(gear, run);
        run = 1;
    }
    previous = early;
}

ColdStartStatistics cold_start_statistics(const Params& params, int ratio, long cycles, std::uint64_t seed,
                                          long limit_cycles)
{
    ColdStartStatistics result;
    result.gears.resize(tracking_gear + 1);
    std::mt19937_64 random(seed);
    std::uniform_real_distribution<double> shift(-0.06, 0.06);
    std::uniform_real_distribution<double> phase(0, 1);

    while (result.cycles < cycles) {
        LoopOptions options;
        options.noise = true;
        options.seed = random();
        options.tuning_scale = 1 + shift(random);
        options.release_phase = phase(random);
        LoopModel model(params, options);
        model.reset(4);
        std::size_t first = model.records().size();
        model.write_register(Register::control, static_cast<std::uint16_t>(ratio | 1 << 5));
        auto locked = model.run_until([](const CycleRecord& record) { return record.lock || record.cal_fail; },
                                      limit_cycles);
        ++result.starts;
        const auto& records = model.records();
        result.cycles += static_cast<long>(records.size() - first);
        if (!locked || !model.last().lock) {
            if (result.missed++ == 0) {
                const auto& last = model.last();
                result.first_miss = "table shifted " + std::to_string(100 * (options.tuning_scale - 1)) +
                                    "%, release phase " + std::to_string(*options.release_phase) + ", state " +
                                    std::to_string(state_of(last)) + (last.cal_fail ? " (cal_fail)" : "") + ", band " +
                                    std::to_string(last.band) + ", fine " + std::to_string(last.fine);
            }
            continue;
        }
        double lock_us = (model.last().time - model.reset_time()) * 1e6;
        if (lock_us > result.longest_us) {
            result.longest_us = lock_us;
            result.longest = lock_breakdown(records, first, model.reset_time());
        }

        int gear = -1;
        long visit = 0, run = 0;
        bool previous = false;
        auto leave = [&] {
            if (gear < 0)
                return;
            auto& statistics = result.gears[static_cast<std::size_t>(gear)];
            close_run(statistics, run);
            statistics.longest_visit = std::max(statistics.longest_visit, visit);
            ++statistics.visits;
        };
        for (std::size_t i = first; i < records.size(); ++i) {
            const auto& record = records[i];
            if (!acquiring(record))
                continue;
            int now = gear_of(record);
            if (now != gear) {
                leave();
                gear = now;
                visit = 0;
                run = 0;
            }
            auto& statistics = result.gears[static_cast<std::size_t>(gear)];
            ++statistics.cycles;
            ++visit;
            count_decision(statistics, record.early, previous, run);
        }
        leave();
    }
    return result;
}

HoldStatistics hold_statistics(const Params& params, int ratio, long cycles, std::uint64_t seed, long limit_cycles)
{
    LoopOptions options;
    options.noise = true;
    options.seed = seed;
    options.kept_records = 1;
    LoopModel model(params, options);
    model.reset(4);
    model.write_register(Register::control, static_cast<std::uint16_t>(ratio | 1 << 5 | 1 << 6));
    if (!model.run_until([](const CycleRecord& record) { return record.lock || record.cal_fail; }, limit_cycles) ||
        !model.last().lock)
        throw std::runtime_error("hold: no first lock within " + std::to_string(limit_cycles) + " cycles at ratio " +
                                 std::to_string(ratio));

    HoldStatistics result;
    bool lol = model.last().lol;
    int state = state_of(model.last());
    long run = 0;
    bool previous = false;
    double square = 0;
    long tracked = 0;
    for (long i = 0; i < cycles; ++i) {
        model.run(1);
        const auto& record = model.last();
        ++result.cycles;
        if (record.lol && !lol)
            ++result.lol_events;
        lol = record.lol;
        if (!record.lock)
            ++result.lock_low_cycles;
        int now = state_of(record);
        if (now >= 4 && now <= 6 && !(state >= 4 && state <= 6))
            ++result.restarts;
        state = now;
        if (now == 3 && gear_of(record) == tracking_gear) {
            ++result.tracking.cycles;
            count_decision(result.tracking, record.early, previous, run);
            result.steps.add(record.track_step);
            if (std::isnan(record.error_ps))
                throw std::runtime_error("hold: no divided edge near reference edge " + std::to_string(record.cycle));
            square += record.error_ps * record.error_ps;
            result.error_peak_ps = std::max(result.error_peak_ps, std::fabs(record.error_ps));
            ++tracked;
        } else {
            close_run(result.tracking, run);
            run = 0;
        }
    }
    close_run(result.tracking, run);
    result.error_rms_ps = tracked > 0 ? std::sqrt(square / static_cast<double>(tracked)) : 0;
    return result;
}

}
