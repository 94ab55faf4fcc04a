#include "direct_logic.hpp"
#include "loop_model.hpp"
#include "oscillator.hpp"
#include "params.hpp"
#include "records.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

using namespace magvane;
using namespace magvane::logic_bench;

namespace {

constexpr double reference_hz = 50e6;
constexpr double period = 1 / reference_hz;
constexpr double lock_limit_us = 15;
constexpr long run_limit = 3000;
constexpr long window = 32;
constexpr std::uint64_t seed = 1;

constexpr std::uint16_t enable = 1 << 5;
constexpr std::uint16_t auto_relock = 1 << 6;
constexpr std::uint16_t manual = 1 << 7;
constexpr std::uint16_t cfg_error = 1 << 3;
constexpr std::uint16_t reset_gears = 0xc400;
constexpr std::uint16_t reset_tracking = 0x6a0c;

std::string format(const char* pattern, ...)
{
    char text[256];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

class Report {
public:
    void check(const std::string& name, bool pass, const std::string& figure, const std::string& bound)
    {
        tally(name, pass ? 0 : 1, figure, bound);
    }

    // a sweep counts each point that misses as a failed check
    void tally(const std::string& name, int missed, const std::string& figure, const std::string& bound)
    {
        std::printf("%-36s %-4s  %s  (%s)\n", name.c_str(), missed == 0 ? "pass" : "MISS", figure.c_str(),
                    bound.c_str());
        failures_ += missed;
    }

    int failures() const { return failures_; }

private:
    int failures_ = 0;
};

LoopOptions options_for()
{
    LoopOptions options;
    options.seed = seed;
    options.reference_hz = reference_hz;
    return options;
}

// a write queued now is taken on the edge after the one in progress
std::size_t write_edge(const LoopModel& model)
{
    return model.records().size() + 1;
}

struct Start {
    bool locked = false;
    bool cal_fail = false;
    double lock_us = 0;
    std::size_t write_index = 0;
    std::size_t lock_index = 0;
};

// reset, one control write, then run to lock or cal_fail
Start cold_start(LoopModel& model, std::uint16_t control)
{
    model.reset(4);
    Start start;
    start.write_index = write_edge(model);
    model.write_register(Register::control, control);
    auto cycles = model.run_until([](const CycleRecord& record) { return record.lock || record.cal_fail; }, run_limit);
    start.cal_fail = model.last().cal_fail;
    if (cycles && model.last().lock) {
        start.locked = true;
        start.lock_index = model.records().size() - 1;
        start.lock_us = (model.last().time - model.reset_time()) * 1e6;
    }
    return start;
}

std::string lock_figure(const Start& start)
{
    if (start.locked)
        return format("lock %.2f us after reset", start.lock_us);
    return start.cal_fail ? "cal_fail, no lock" : format("no lock in %.0f us", run_limit * period * 1e6);
}

bool any_cal_fail(const std::vector<CycleRecord>& records, std::size_t from)
{
    return first_where(records, from, [](const CycleRecord& record) { return record.cal_fail; }).has_value();
}

void cold_starts(Report& report, const Params& params)
{
    for (int ratio = 10; ratio <= 16; ++ratio) {
        std::string name = format("cold_start_n%d", ratio);
        LoopModel model(params, options_for());
        auto start = cold_start(model, static_cast<std::uint16_t>(ratio | enable));
        report.check(name + ".lock_time", start.locked && start.lock_us <= lock_limit_us, lock_figure(start),
                     "at most 15 us");
        if (!start.locked) {
            report.check(name + ".held", false, "no lock", "lock high all 100 cycles after lock");
            report.check(name + ".codes", false, "no lock", "no cycle at a rail of fine");
            report.check(name + ".cal_fail", !start.cal_fail, start.cal_fail ? "cal_fail set" : "not set", "never set");
            continue;
        }
        model.run(100);
        const auto& records = model.records();
        int held = locked_cycles(records, start.lock_index + 1, 100);
        int railed = railed_cycles(records, start.lock_index, 101);
        const auto& locked = records[start.lock_index];
        report.check(name + ".held", held == 100, format("lock high %d of 100 cycles", held),
                     "lock high all 100 cycles after lock");
        report.check(name + ".codes", railed == 0 && locked.band >= 0 && locked.band <= 31,
                     format("band %d, fine %d at lock, %d cycles at a rail", locked.band, locked.fine, railed),
                     "no cycle at a rail of fine");
        bool failed = any_cal_fail(records, start.write_index);
        report.check(name + ".cal_fail", !failed, failed ? "cal_fail set" : "not set", "never set");
    }
}

// runs of run_length early decisions, then as many late
bool pattern(long index, int run_length)
{
    return (index / run_length) % 2 == 0;
}

// div rises once every cycle here, so no cycle slips and lock follows two windows in tracking
// whatever the decisions. below tracking a gear shifts only on its own limit cycle.
void decision_patterns(Report& report)
{
    struct Pattern {
        int start_gear;
        int run_length;
        bool shifts;
    };
    const Pattern patterns[] = {
        {4, 5, true}, {4, 9, true}, {4, 40, true},
        {0, 5, true}, {0, 7, true}, {0, 8, true}, {0, 9, false},
        {3, 16, true}, {3, 17, false},
    };
    const long lock_runs = 200;
    for (const auto& p : patterns) {
        std::string name = format("dr1_gear%d_runs_%d", p.start_gear, p.run_length);
        long lock_limit = p.start_gear == 4 ? 2 * window + 8 : 240;

        DirectLogic logic;
        logic.reset();
        logic.write(Register::gears, static_cast<std::uint16_t>(reset_gears | p.start_gear));
        logic.cycle(false);
        logic.write(Register::control, 16 | enable | manual);

        long first_lock = -1;
        int locked_after = 0;
        int highest_gear = 0;
        long cycles = p.shifts ? lock_limit + lock_runs : 400;
        for (long i = 0; i <= cycles; ++i) {
            logic.cycle(pattern(i, p.run_length));
            bool lock = logic.lock();
            if (lock && first_lock < 0)
                first_lock = i;
            else if (first_lock >= 0 && i <= first_lock + lock_runs)
                locked_after += lock ? 1 : 0;
            if (logic.state() == 2 || logic.state() == 3)
                highest_gear = std::max(highest_gear, logic.gear());
        }

        if (p.shifts) {
            report.check(name + ".lock", first_lock >= 0 && first_lock <= lock_limit,
                         first_lock >= 0 ? format("lock %ld cycles after the write", first_lock) : "no lock",
                         format("at most %ld cycles", lock_limit));
            report.check(name + ".held", first_lock >= 0 && locked_after == lock_runs,
                         format("lock high %d of %ld cycles", locked_after, lock_runs),
                         format("all %ld cycles", lock_runs));
        } else {
            report.check(name + ".no_shift", highest_gear == p.start_gear && first_lock < 0,
                         format("highest gear %d, %s", highest_gear, first_lock < 0 ? "no lock" : "lock"),
                         format("gear %d throughout, no lock, its runs are over the gear's limit", p.start_gear));
        }
    }
}

void band_tables(Report& report, const Params& base)
{
    const double target = 16 * reference_hz;
    const double reach = 1 + fine_span * 1023 / 2048;

    {
        auto params = geometric_bands(base, 1.064 * target, 1.064 / 0.997);
        LoopModel model(params, options_for());
        auto start = cold_start(model, 16 | enable);
        const auto& records = model.records();
        auto solving = first_where(records, start.write_index, [](const CycleRecord& record) { return state_of(record) == 6; });
        int chosen = solving ? records[*solving].band : -1;
        report.check("dr3_nearer_band.band", chosen == 1,
                     format("band %d chosen, f(1) = 0.997 and f(0) = 1.064 of the target", chosen), "band 1");
        report.check("dr3_nearer_band.lock_time", start.locked && start.lock_us <= lock_limit_us, lock_figure(start),
                     "at most 15 us");
    }

    {
        auto params = geometric_bands(base, target / 1.01, 1.07);
        LoopModel model(params, options_for());
        auto start = cold_start(model, 16 | enable);
        report.check("dr3_above_band0.lock_time", start.locked && start.lock_us <= lock_limit_us && !start.cal_fail,
                     lock_figure(start) + format(", band %d", model.last().band), "at most 15 us");
    }

    {
        auto params = geometric_bands(base, target / (1.08 * reach), 1.07);
        LoopModel model(params, options_for());
        auto start = cold_start(model, 16 | enable);
        double fail_us = (model.last().time - model.reset_time()) * 1e6;
        report.check("dr3_out_of_reach.cal_fail", start.cal_fail && fail_us <= lock_limit_us,
                     start.cal_fail ? format("cal_fail %.2f us after reset", fail_us) : "cal_fail never set",
                     "set within 15 us");
        model.run(run_limit - static_cast<long>(model.records().size() - start.write_index));
        const auto& records = model.records();
        int locked = locked_cycles(records, start.write_index, records.size() - start.write_index);
        report.check("dr3_out_of_reach.no_lock", locked == 0,
                     format("lock high %d of %zu cycles", locked, records.size() - start.write_index), "never");
    }
}

void midpoint_sweeps(Report& report, const Params& base)
{
    const double target = 16 * reference_hz;
    const double step = 1.09;
    for (int band : {0, 1}) {
        std::string name = format("dr4_midpoint_%d_%d", band, band + 1);
        int move_misses = 0;
        int uncalibrated = 0;
        int lock_misses = 0;
        Worst moves_worst;
        Worst lock_worst;
        int points = 0;
        // 0.1% steps between the two band centres, which lie 4.4% either side of the midpoint
        for (int k = -43; k <= 43; ++k, ++points) {
            double offset = 0.001 * k;
            auto params = geometric_bands(base, target * std::pow(step, band + 0.5) / (1 + offset), step);
            LoopModel model(params, options_for());
            auto start = cold_start(model, 16 | enable);
            auto moves = band_moves(model.records(), start.write_index);
            if (!moves)
                ++uncalibrated;
            else
                moves_worst.offer(*moves, offset);
            if (!moves || *moves > 1)
                ++move_misses;
            double lock_us = start.locked ? start.lock_us : INFINITY;
            if (!(lock_us <= lock_limit_us))
                ++lock_misses;
            lock_worst.offer(lock_us, offset);
        }
        report.tally(name + ".band_moves", move_misses,
                     format("%d of %d points miss, %d without a fine-code window, at most %.0f moves (at %+.1f%%)",
                            move_misses, points, uncalibrated, moves_worst.value, 100 * moves_worst.at),
                     "at most one move at every point, 9% band steps");
        report.tally(name + ".lock_time", lock_misses,
                     format("%d of %d points miss, worst %.2f us (at %+.1f%%)", lock_misses, points, lock_worst.value,
                            100 * lock_worst.at),
                     "at most 15 us at every point, 9% band steps");
    }
}

void ratio_change(Report& report, const Params& params)
{
    LoopModel model(params, options_for());
    auto start = cold_start(model, 15 | enable);
    if (!start.locked) {
        report.check("dr5_ratio_change.start", false, lock_figure(start), "lock at N = 15");
        return;
    }
    model.run(100);
    std::size_t write_index = write_edge(model);
    model.write_register(Register::control, 16 | enable);
    model.run(2);
    double write_time = model.records()[write_index].time;

    model.run_until([](const CycleRecord& record) { return record.lol; }, 2 * window + 1);
    const auto& records = model.records();
    auto lol_index = first_where(records, write_index, [](const CycleRecord& record) { return record.lol; });
    long lol_cycles = lol_index ? static_cast<long>(*lol_index - write_index) : -1;
    report.check("dr5_ratio_change.lol", lol_index && lol_cycles <= 2 * window,
                 lol_index ? format("lol %ld cycles after the write", lol_cycles) : "no lol",
                 "within two windows (64 cycles)");

    auto relock = model.run_until([](const CycleRecord& record) { return record.lock && record.ratio == 16; }, run_limit);
    double relock_us = (model.last().time - write_time) * 1e6;
    report.check("dr5_ratio_change.relock_time", relock && relock_us <= lock_limit_us,
                 relock ? format("lock at N = 16 %.2f us after the write", relock_us) : "no relock",
                 "at most 15 us");
    if (!relock) {
        report.check("dr5_ratio_change.frequency", false, "no relock", "800 MHz within 0.1%");
        return;
    }
    std::vector<double> edges;
    model.on_divided_edge([&edges](double time) { edges.push_back(time); });
    model.run(100);
    model.on_divided_edge(nullptr);
    double hertz = divided_frequency(edges, 16);
    report.check("dr5_ratio_change.frequency", std::abs(hertz / 800e6 - 1) <= 1e-3,
                 format("%.3f MHz over 100 cycles after the relock", hertz / 1e6), "800 MHz within 0.1%");
}

// the slowest measured start (ss) reaches 99% of its frequency 0.60 us after pd falls, and the
// case stretches this corner's start to 0.75 us, a quarter beyond it
void slow_bias_ramp(Report& report, const Params& base)
{
    const double settle_ns = 750;
    const long first_window = window / 2;
    double factor = 0;
    auto params = stretch_bias(base, settle_ns, factor);
    for (int ratio : {10, 16}) {
        std::string name = format("r2_1_slow_bias_n%d", ratio);
        LoopModel model(params, options_for());
        model.reset(4);
        std::size_t write_index = write_edge(model);
        std::vector<std::uint16_t> counts(model.records().size() + 1, model.read_register(Register::count));
        model.write_register(Register::control, static_cast<std::uint16_t>(ratio | enable));
        bool locked = false;
        for (long i = 0; i < run_limit && !locked; ++i) {
            model.run(1);
            counts.push_back(model.read_register(Register::count));
            locked = model.last().lock;
        }
        const auto& records = model.records();

        auto first = first_window_start(counts, write_index, static_cast<std::size_t>(first_window));
        if (!first || *first + first_window + 2 >= records.size()) {
            report.check(name + ".first_window", false, "no count window found", "at least 99% of settled");
        } else {
            // the window's code is held until its last edge, where the next code is applied
            double settled = model.tuning().hz(records[*first].band, records[*first].fine);
            double lowest = INFINITY;
            for (std::size_t i = *first; i < *first + first_window + 2; ++i)
                lowest = std::min(lowest, records[i].frequency_hz / settled);
            auto pd_fall = first_where(records, write_index, [](const CycleRecord& record) { return !record.pd; });
            double start_us = (records[*first].time - records[*pd_fall].time) * 1e6;
            report.check(name + ".first_window", lowest >= 0.99,
                         format("window from edge w + %zu, %.2f us after pd fell, oscillator at %.2f%% of settled (bias x%.2f, 99%% at %.2f us)",
                                *first - write_index, start_us, 100 * lowest, factor, settle_ns * 1e-3),
                         "at least 99% of settled");
        }
        double lock_us = (model.last().time - model.reset_time()) * 1e6;
        report.check(name + ".lock_time", locked && lock_us <= lock_limit_us,
                     locked ? format("lock %.2f us after reset", lock_us) : "no lock", "at most 15 us");
    }
}

struct RefusedWrite {
    const char* name;
    int address;
    std::uint16_t value;
};

void refused_writes(Report& report, const Params& params)
{
    LoopModel model(params, options_for());
    const std::uint16_t control = 16 | enable;
    auto start = cold_start(model, control);
    if (!start.locked) {
        report.check("refused_writes.start", false, lock_figure(start), "lock at N = 16");
        return;
    }
    model.run(50);

    auto registers = [&model] {
        std::vector<std::uint16_t> values;
        for (int address : {0, 1, 2, 3, 7})
            values.push_back(model.read_register(address));
        return values;
    };

    {
        auto before = registers();
        std::uint16_t manual_code = before[Register::manual_code];
        model.write_register(Register::status, 0);
        model.write_register(Register::manual_code, manual_code);
        model.run(3);
        bool error = model.read_register(Register::status) & cfg_error;
        bool kept = registers() == before && model.last().lock;
        report.check("accepted_writes", !error && kept,
                     format("cfg_error %d, registers and lock %s", error ? 1 : 0, kept ? "kept" : "changed"),
                     "cfg_error clear, registers and lock kept");
    }

    const std::uint16_t gears = reset_gears;
    const std::uint16_t timing = 0x1608;
    const std::uint16_t tracking = reset_tracking;
    const RefusedWrite writes[] = {
        {"control_ratio_9", Register::control, static_cast<std::uint16_t>((control & ~0x1f) | 9)},
        {"control_ratio_17", Register::control, static_cast<std::uint16_t>((control & ~0x1f) | 17)},
        {"control_ratio_0", Register::control, static_cast<std::uint16_t>(control & ~0x1f)},
        {"control_ratio_31", Register::control, static_cast<std::uint16_t>(control | 0x1f)},
        {"control_reserved_8", Register::control, static_cast<std::uint16_t>(control | 1 << 8)},
        {"control_reserved_15", Register::control, static_cast<std::uint16_t>(control | 1 << 15)},
        {"gears_start_gear_5", Register::gears, static_cast<std::uint16_t>((gears & ~7) | 5)},
        {"gears_start_gear_7", Register::gears, static_cast<std::uint16_t>(gears | 7)},
        {"gears_min_dwell_0", Register::gears, static_cast<std::uint16_t>(gears & ~0x0f00)},
        {"gears_max_dwell_0", Register::gears, static_cast<std::uint16_t>(gears & ~0xf000)},
        {"gears_reserved_4", Register::gears, static_cast<std::uint16_t>(gears | 1 << 4)},
        {"gears_reserved_7", Register::gears, static_cast<std::uint16_t>(gears | 1 << 7)},
        {"timing_window_0", Register::timing, static_cast<std::uint16_t>(timing & ~0x001f)},
        {"timing_timeout_0", Register::timing, static_cast<std::uint16_t>(timing & ~0x03e0)},
        {"timing_bias_wait_0", Register::timing, static_cast<std::uint16_t>(timing & ~0x7c00)},
        {"timing_reserved_15", Register::timing, static_cast<std::uint16_t>(timing | 1 << 15)},
        {"status_lock_bit", Register::status, 0x0001},
        {"status_reserved_4", Register::status, 0x0010},
        {"status_reserved_15", Register::status, 0x8000},
        {"code_read_only", Register::code, 0x1234},
        {"count_read_only", Register::count, 0x0001},
        {"tracking_step_min_0", Register::tracking, static_cast<std::uint16_t>(tracking & ~0x003f)},
        {"tracking_min_above_max", Register::tracking, static_cast<std::uint16_t>((tracking & ~0x0fff) | 17 << 6 | 18)},
        {"tracking_reserved_15", Register::tracking, static_cast<std::uint16_t>(tracking | 1 << 15)},
    };

    for (const auto& write : writes) {
        auto before = registers();
        int state = state_of(model.last());
        model.write_register(write.address, write.value);
        model.run(2);
        std::string faults;
        if (registers() != before)
            faults += " registers changed,";
        if (!(model.read_register(Register::status) & cfg_error))
            faults += " cfg_error clear,";
        if (!model.last().lock || state_of(model.last()) != state)
            faults += " loop disturbed,";
        model.write_register(Register::status, cfg_error);
        model.run(2);
        if (model.read_register(Register::status) & cfg_error)
            faults += " cfg_error not cleared,";
        if (!faults.empty())
            faults.pop_back();
        report.check(std::string("refused.") + write.name, faults.empty(),
                     format("0x%04x to %d:%s", write.value, write.address, faults.empty() ? " refused, cfg_error set and cleared" : faults.c_str()),
                     "no change, cfg_error set");
    }
}

void relock_after_loss(Report& report, const Params& params)
{
    LoopModel model(params, options_for());
    auto start = cold_start(model, 16 | enable | auto_relock);
    if (!start.locked) {
        report.check("auto_relock.start", false, lock_figure(start), "lock at N = 16");
        return;
    }
    model.run(50);
    model.tuning().scale *= 1.03;

    auto lol = model.run_until([](const CycleRecord& record) { return record.lol; }, 400);
    const auto& records = model.records();
    std::size_t lol_index = records.size() - 1;
    report.check("auto_relock.lol", lol && *lol <= 2 * window,
                 lol ? format("lol %ld cycles after a 3%% frequency step", *lol) : "no lol in 400 cycles",
                 "within two windows (64 cycles)");
    if (!lol)
        return;

    auto restart = model.run_until([](const CycleRecord& record) { return state_of(record) >= 4 && state_of(record) <= 6; }, 4);
    report.check("auto_relock.restart", restart.has_value(),
                 restart ? format("calibration %ld cycles after lol", *restart) : "no restart",
                 "within 4 cycles");

    auto relock = model.run_until([](const CycleRecord& record) { return record.lock; }, run_limit);
    double relock_us = (model.last().time - records[lol_index].time) * 1e6;
    bool cleared = relock && !model.last().lol;
    report.check("auto_relock.relock", relock && relock_us <= lock_limit_us && cleared,
                 relock ? format("lock %.2f us after lol, lol %s", relock_us, cleared ? "cleared" : "still set") : "no relock",
                 "at most 15 us, lol cleared");
}

// locked at N = 16 with the noise off, the oscillator then steps by a fraction. a step that makes the
// divided clock slip must set lol within the slip detector's three cycles, and one that the tracking
// gear follows must leave lock high.
void frequency_steps(Report& report, const Params& params)
{
    const long watch_cycles = 3000;
    for (double percent : {1.0, 2.0, 3.0, -3.0, 0.3, -0.3}) {
        std::string name = format("r6_1_step_%s%.1f", percent > 0 ? "plus" : "minus", std::fabs(percent));
        LoopModel model(params, options_for());
        auto start = cold_start(model, 16 | enable);
        if (!start.locked) {
            report.check(name, false, lock_figure(start), "lock at N = 16");
            continue;
        }
        std::vector<double> edges;
        model.on_divided_edge([&edges](double time) { edges.push_back(time); });
        model.run(100);
        std::size_t step_index = model.records().size();
        model.tuning().scale *= 1 + percent / 100;
        model.run(watch_cycles);
        std::size_t end = model.records().size();
        model.run(2);
        const auto& records = model.records();
        auto lol = first_where(records, step_index, [](const CycleRecord& record) { return record.lol; });
        auto slip = first_slip(records, edges, step_index, end, period);
        auto low = first_where(records, step_index, [](const CycleRecord& record) { return !record.lock; });
        if (slip) {
            long after = lol ? static_cast<long>(*lol) - static_cast<long>(*slip) : -1;
            report.check(name, lol && after >= 0 && after <= 3,
                         lol ? format("slip %zu cycles after the step, lol %ld cycles after it (%.2f us after the step)",
                                      *slip - step_index, after, (records[*lol].time - records[step_index].time) * 1e6)
                             : format("slip %zu cycles after the step, no lol", *slip - step_index),
                         "lol within 3 cycles of the first slip");
        } else {
            double largest = 0;
            for (std::size_t i = step_index; i < records.size(); ++i)
                largest = std::max(largest, std::fabs(records[i].error_ps));
            report.check(name, !lol && !low,
                         format("no slip in %ld cycles, largest error %.2f ns, %s", watch_cycles, largest * 1e-3,
                                lol ? "lol set" : "lock held"),
                         "lock held and no lol when nothing slips");
        }
    }
}

// a manual run in tracking near a rail of fine, with the table set so that the target lies 0.3%
// beyond it: lol within two cycles of the code reaching the rail
void rail(Report& report, const Params& params)
{
    int band = 0;
    {
        LoopModel model(params, options_for());
        if (!cold_start(model, 16 | enable).locked) {
            report.check("r6_1_rail", false, "no lock at N = 16", "lock");
            return;
        }
        band = model.last().band;
    }
    for (bool top : {true, false}) {
        std::string name = format("r6_1_rail_%s", top ? "top" : "bottom");
        LoopModel model(params, options_for());
        int rail_code = top ? 2047 : 0;
        model.tuning().scale = 16 * reference_hz * (top ? 0.997 : 1.003) / model.tuning().hz(band, rail_code);
        int fine = top ? rail_code - 7 : rail_code + 7;
        model.reset(4);
        model.write_register(Register::gears, static_cast<std::uint16_t>(reset_gears | 4));
        model.write_register(Register::manual_code, static_cast<std::uint16_t>(band << 11 | fine));
        model.write_register(Register::control, 16 | enable | manual);
        auto running = model.run_until([](const CycleRecord& record) { return !record.pd; }, 10);
        if (running)
            model.settle_oscillator();
        std::size_t from = model.records().size();
        model.run(400);
        const auto& records = model.records();
        auto railed = first_where(records, from, [rail_code](const CycleRecord& record) { return record.fine == rail_code; });
        auto lol = first_where(records, from, [](const CycleRecord& record) { return record.lol; });
        long after = railed && lol ? static_cast<long>(*lol) - static_cast<long>(*railed) : -1;
        report.check(name, railed && lol && after >= 0 && after <= 2,
                     railed ? (lol ? format("fine at %d %zu cycles after the release, lol %ld cycles later", rail_code,
                                            *railed - from, after)
                                   : format("fine at %d %zu cycles after the release, no lol", rail_code, *railed - from))
                            : "fine never reached the rail",
                     "lol within 2 cycles of the rail");
    }
}

// about 10^5 noisy cycles after the first lock, auto_relock off so that a loss stays visible
void noisy_hold(Report& report, const Params& params)
{
    const long cycles = 100000;
    LoopOptions options = options_for();
    options.noise = true;
    options.kept_records = 1;
    LoopModel model(params, options);
    model.reset(4);
    model.write_register(Register::control, 16 | enable);
    auto locked = model.run_until([](const CycleRecord& record) { return record.lock || record.cal_fail; }, run_limit);
    if (!locked || !model.last().lock) {
        report.check("r5_1_noisy_hold", false, "no first lock with the noise on", "lock at N = 16");
        return;
    }
    long low = 0, events = 0;
    bool lol = model.last().lol;
    long first_low = -1;
    for (long i = 0; i < cycles; ++i) {
        model.run(1);
        const auto& record = model.last();
        if (!record.lock) {
            ++low;
            if (first_low < 0)
                first_low = i;
        }
        if (record.lol && !lol)
            ++events;
        lol = record.lol;
    }
    report.check("r5_1_noisy_hold", low == 0 && events == 0,
                 first_low < 0 ? format("%ld cycles, lock high throughout, %ld lol events", cycles, events)
                               : format("lock low in %ld of %ld cycles from cycle %ld, %ld lol events", low, cycles,
                                        first_low, events),
                 "lock high in every cycle, no lol");
}

void far_start(Report& report, const Params& params)
{
    int band = 0;
    {
        LoopModel model(params, options_for());
        auto start = cold_start(model, 16 | enable);
        if (!start.locked) {
            report.check("r4_3_far_start.calibration", false, lock_figure(start), "lock at N = 16");
            return;
        }
        band = model.last().band;
    }

    for (double side : {0.45, -0.45}) {
        std::string name = format("r4_3_start_%s045", side > 0 ? "plus" : "minus");
        LoopModel model(params, options_for());
        int fine = static_cast<int>(std::lround(model.tuning().fine_for(band, 1.01 * 16 * reference_hz)));
        model.reset(4);
        model.write_register(Register::manual_code, static_cast<std::uint16_t>(band << 11 | fine));
        model.write_register(Register::control, 16 | enable | manual);
        auto running = model.run_until([](const CycleRecord& record) { return !record.pd; }, 10);
        if (running)
            model.settle_oscillator();
        auto released = model.run_until([](const CycleRecord& record) { return !record.div_rst; }, 10);
        if (!running || !released) {
            report.check(name, false, "the manual run did not start", "lock within 80 us");
            continue;
        }
        double release_time = model.last().time;
        model.shift_reference(side * period);
        auto lock = model.run_until([](const CycleRecord& record) { return record.lock; }, 4000);
        double lock_us = (model.last().time - release_time) * 1e6;
        report.check(name, lock.has_value(),
                     lock ? format("lock %.2f us after the release, band %d, fine %d, +1%% residual", lock_us, band, fine)
                          : "no lock in 80 us",
                     "lock within 80 us, no 15 us bound");
    }
}

void no_divided_clock(Report& report, const Params& base)
{
    Params params = base;
    for (auto& fraction : params.bias.fraction)
        fraction = 0;
    LoopModel model(params, options_for());
    model.reset(4);
    std::size_t write_index = write_edge(model);
    model.write_register(Register::control, 16 | enable);
    auto failed = model.run_until([](const CycleRecord& record) { return record.cal_fail; }, 400);
    long cycles = failed ? static_cast<long>(model.records().size() - 1 - write_index) : -1;
    report.check("no_divided_clock.cal_fail", failed && cycles <= 130,
                 failed ? format("cal_fail on edge w + %ld", cycles) : "cal_fail never set",
                 "by the 128-cycle time-out, edge w + 130");
    model.run(1000);
    const auto& records = model.records();
    int locked = locked_cycles(records, write_index, records.size() - write_index);
    bool stopped = state_of(model.last()) == 7 && model.last().cal_fail;
    report.check("no_divided_clock.no_lock", locked == 0 && stopped,
                 format("lock high %d cycles, state %d", locked, state_of(model.last())), "never, state 7");
}


std::uint16_t tracking_word(bool adapt, int window_code, int step_min, int step_max)
{
    return static_cast<std::uint16_t>((adapt ? 1 << 14 : 0) | window_code << 12 | step_max << 6 | step_min);
}

// a manual run in the tracking gear at the reset seed of 16, with windows of 64 decisions: each
// window of long runs raises the step a sixteenth and each of alternation lowers it, up to its
// bound and no further, and with adapt clear the step holds. runs of 200 leave at least 56 long
// decisions in every window of 64 (448 in 512), and alternation none.
void adaptation_patterns(Report& report)
{
    struct Case {
        const char* name;
        int run_length;
        bool adapt;
        int step_min;
        int step_max;
        int expected;
    };
    const Case cases[] = {
        {"runs_200", 200, true, 8, 48, 48},
        {"alternating", 1, true, 8, 48, 8},
        {"runs_200_bounds_10_20", 200, true, 10, 20, 20},
        {"alternating_bounds_10_20", 1, true, 10, 20, 10},
        {"runs_200_adapt_clear", 200, false, 8, 48, 16},
    };
    const long window_decisions = 64;
    const long windows = 48;
    for (const auto& c : cases) {
        std::string name = std::string("adapt_") + c.name;
        DirectLogic logic;
        logic.reset();
        logic.write(Register::gears, static_cast<std::uint16_t>(reset_gears | 4));
        logic.cycle(false);
        logic.write(Register::tracking, tracking_word(c.adapt, 0, c.step_min, c.step_max));
        logic.cycle(false);
        logic.write(Register::control, 16 | enable | manual);

        int start = -1;
        int previous = -1;
        int lowest = 64;
        int highest = -1;
        int wrong_way = 0;
        int changes = 0;
        long last_change = -1;
        long tracked = 0;
        int lock_low = 0;
        bool locked = false;
        for (long i = 0; tracked < windows * window_decisions + 4; ++i) {
            logic.cycle(pattern(i, c.run_length));
            if (logic.state() != 3)
                continue;
            ++tracked;
            int step = logic.step();
            if (start < 0)
                start = step;
            lowest = std::min(lowest, step);
            highest = std::max(highest, step);
            if (previous >= 0 && step != previous) {
                ++changes;
                last_change = tracked;
                if ((step > previous) != (c.expected > start) || std::abs(step - previous) != 1)
                    ++wrong_way;
            }
            previous = step;
            locked = locked || logic.lock();
            if (locked && !logic.lock())
                ++lock_low;
        }
        // the first decisions of a manual run reach the filter a few cycles after it enters tracking
        long steps_needed = std::abs(c.expected - start);
        bool paced = steps_needed == 0 ? last_change < 0
                                       : last_change >= steps_needed * window_decisions &&
                                             last_change <= steps_needed * window_decisions + 8;
        report.check(name, start == 16 && previous == c.expected && wrong_way == 0 && changes == steps_needed && paced &&
                               lowest >= c.step_min && highest <= c.step_max && lock_low == 0,
                     format("step %d to %d in %d changes of one (%d the wrong way), %s, range %d to %d, lock low %d cycles",
                            start, previous, changes, wrong_way,
                            last_change < 0 ? "none" : format("the last %ld cycles into tracking", last_change).c_str(),
                            lowest, highest, lock_low),
                     format("16 to %d, one sixteenth a window of %ld, bounds %d to %d", c.expected, window_decisions,
                            c.step_min, c.step_max));
    }
}

// the oscillator slows by 20% of its table over 1 ms, as a temperature swing moves it. a manual
// run in tracking starts at fine 32 of the calibrated band, so the code climbs the whole range
// with the step adapting: lock must hold until fine reaches 2047, and the rail must set lol.
void slow_drift(Report& report, const Params& params)
{
    const int start_fine = 32;
    const double drift_per_cycle = 0.2 / 50000;
    const long drift_limit = 60000;
    LoopModel model(params, options_for());
    auto start = cold_start(model, 16 | enable);
    if (!start.locked) {
        report.check("drift.start", false, lock_figure(start), "lock at N = 16");
        return;
    }
    int band = model.last().band;
    int seed = step_of(model.last());

    model.write_register(Register::gears, static_cast<std::uint16_t>(reset_gears | 4));
    model.write_register(Register::manual_code, static_cast<std::uint16_t>(band << 11 | start_fine));
    model.write_register(Register::control, 16 | enable | manual);
    auto preset = model.run_until([](const CycleRecord& record) { return state_of(record) == 1; }, 10);
    double scale = model.tuning().scale * 16 * reference_hz / model.tuning().hz(band, start_fine);
    model.tuning().scale = scale;
    model.settle_oscillator();
    auto lock = model.run_until([](const CycleRecord& record) { return record.lock; }, 200);
    if (!preset || !lock) {
        report.check("drift.start", false, "no lock at fine 32", "lock at fine 32 within 200 cycles");
        return;
    }

    const std::size_t from = model.records().size() - 1;
    double needed = -1;
    for (long i = 0; i < drift_limit && !model.last().lol; ++i) {
        model.tuning().scale -= scale * drift_per_cycle;
        model.run(1);
        if (needed < 0 && model.last().fine == 2047)
            needed = model.tuning().fine_for(band, 16 * reference_hz);
    }
    model.run(4);

    const auto& records = model.records();
    auto railed = first_where(records, from, [](const CycleRecord& record) { return record.fine == 2047; });
    auto lol = first_where(records, from, [](const CycleRecord& record) { return record.lol; });
    std::size_t end = railed ? *railed : records.size();
    int lowest = 64, highest = -1, low_fine = 2047, high_fine = 0, lowest_at = 0, highest_at = 0;
    long lock_low = 0;
    for (std::size_t i = from; i < end; ++i) {
        int step = step_of(records[i]);
        if (step < lowest) {
            lowest = step;
            lowest_at = records[i].fine;
        }
        if (step > highest) {
            highest = step;
            highest_at = records[i].fine;
        }
        low_fine = std::min(low_fine, records[i].fine);
        high_fine = std::max(high_fine, records[i].fine);
        lock_low += records[i].lock ? 0 : 1;
    }
    bool early_lol = lol && (!railed || *lol < *railed);
    report.check("drift.held", railed && lock_low == 0 && !early_lol,
                 format("band %d, fine %d to %d over %zu cycles (%.1f%% of the table), lock low %ld cycles%s, step %d to %d (at fine %d and %d), seed %d",
                        band, low_fine, high_fine, end - from, 100 * drift_per_cycle * static_cast<double>(end - from),
                        lock_low, early_lol ? ", lol before the rail" : "", lowest, highest, lowest_at, highest_at, seed),
                 "lock high and no lol until fine reaches 2047");
    long after = railed && lol ? static_cast<long>(*lol) - static_cast<long>(*railed) : -1;
    report.check("drift.rail", railed && lol && after >= 0 && after <= 2,
                 railed ? (lol ? format("fine at 2047 %zu cycles into the drift, where the table holds the target at fine %.1f, lol %ld cycles later (%.2f us)",
                                        *railed - from, needed, after, after * period * 1e6)
                               : format("fine at 2047 %zu cycles into the drift, no lol", *railed - from))
                        : "fine never reached 2047",
                 "lol within 2 cycles of the rail");
}

// a calibrated start seeds the step from its gain windows for the logic's target proportional
// step (TARGET_STEP_FS, 1.9 ps a reference cycle). the seed is held against the table's own gain
// between fine 512 and 1536 of the chosen band, since each window's count may be one off. the
// tables are this corner's and two of the bench's own with the mean fine step of the two halves
// of the code at ss and at ff (64.8 and 74.1 kHz at 800 MHz, from the architecture's Operation).
void seeded_starts(Report& report, const Params& params)
{
    const double target_step_s = 1.9e-12;
    struct Table {
        std::string name;
        Params params;
        std::vector<int> ratios;
    };
    std::vector<Table> tables = {
        {params.corner, params, {10, 11, 12, 13, 14, 15, 16}},
        {"ss_gain", geometric_bands(params, 1.2 * 16 * reference_hz, 1.05, 64.8e3 * 2048 / 800e6), {10, 16}},
        {"ff_gain", geometric_bands(params, 1.2 * 16 * reference_hz, 1.05, 74.1e3 * 2048 / 800e6), {10, 16}},
    };
    for (const auto& table : tables)
        for (int ratio : table.ratios) {
            std::string name = format("seed_%s_n%d", table.name.c_str(), ratio);
            LoopModel model(table.params, options_for());
            auto start = cold_start(model, static_cast<std::uint16_t>(ratio | enable));
            const auto& records = model.records();
            auto tracking = first_where(records, start.write_index, [](const CycleRecord& record) { return state_of(record) == 3; });
            if (!start.locked || !tracking) {
                report.check(name, false, lock_figure(start), "lock, then the seed");
                continue;
            }
            const auto& entry = records[*tracking];
            const auto& tuning = model.tuning();
            double gain = (tuning.hz(entry.band, 1536) - tuning.hz(entry.band, 512)) * window * period / 4;
            auto range = seed_range(target_step_s, static_cast<int>(window), ratio, gain, period);
            int seed = step_of(entry);
            double local_hz = (tuning.hz(entry.band, entry.fine + 16) - tuning.hz(entry.band, entry.fine - 16)) / 32;
            double step_ps = seed / 16.0 * local_hz * period * period / ratio * 1e12;
            report.check(name, seed >= range.low && seed <= range.high,
                         format("seed %d at band %d, %.2f from the table's gain (%.2f counts), %.2f ps a cycle at fine %d",
                                seed, entry.band, range.ideal, gain, step_ps, entry.fine),
                         format("%.1f to %.1f, a count off in each gain window", range.low, range.high));
        }
}
}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMS\n");
        return 2;
    }
    try {
        Params params = load_params(argv[1]);
        std::printf("logic bench around the loop model, noise off except r5_1_noisy_hold, parameters %s (corner %s, %s)\n", argv[1],
                    params.corner.c_str(), params.netlist.c_str());
        Report report;
        cold_starts(report, params);
        decision_patterns(report);
        band_tables(report, params);
        midpoint_sweeps(report, params);
        ratio_change(report, params);
        slow_bias_ramp(report, params);
        refused_writes(report, params);
        relock_after_loss(report, params);
        frequency_steps(report, params);
        rail(report, params);
        noisy_hold(report, params);
        far_start(report, params);
        no_divided_clock(report, params);
        adaptation_patterns(report);
        slow_drift(report, params);
        seeded_starts(report, params);
        std::printf("failures = %d\n", report.failures());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
}
