#include "loop_model.hpp"

#include "oscillator.hpp"
#include "phase_noise.hpp"

#include "Vmagvane_logic.h"
#include "verilated.h"
#include "verilated_vpi.h"

#include <atomic>
#include <cmath>
#include <deque>
#include <limits>
#include <map>
#include <random>
#include <stdexcept>

namespace magvane {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();
constexpr double infinity = std::numeric_limits<double>::infinity();

struct Transition {
    double time;
    bool level;
};

// a signal of one model's logic, by its path in the rtl (filter.base). vpi searches the scopes of
// the thread's current context, which the last eval of any model set, so it is set here first.
vpiHandle signal_handle(VerilatedContext& context, const std::string& instance, const std::string& path)
{
    Verilated::threadContextp(&context);
    std::string name = instance + ".magvane_logic." + path;
    vpiHandle handle = vpi_handle_by_name(const_cast<PLI_BYTE8*>(name.c_str()), nullptr);
    if (!handle)
        throw std::runtime_error("logic has no public signal " + path);
    return handle;
}

void put_signal(VerilatedContext& context, const std::string& instance, const std::string& path, int value)
{
    vpiHandle handle = signal_handle(context, instance, path);
    s_vpi_value data;
    data.format = vpiIntVal;
    data.value.integer = value;
    vpi_put_value(handle, &data, nullptr, vpiNoDelay);
    vpi_release_handle(handle);
}

int get_signal(VerilatedContext& context, const std::string& instance, const std::string& path)
{
    vpiHandle handle = signal_handle(context, instance, path);
    s_vpi_value data;
    data.format = vpiIntVal;
    vpi_get_value(handle, &data);
    vpi_release_handle(handle);
    return data.value.integer;
}

std::string next_instance()
{
    static std::atomic<int> count{0};
    return "loop" + std::to_string(count++);
}

}

struct LoopModel::State {
    State(const Params& p, const LoopOptions& o)
        : params(p), options(o), tuning(p), oscillator(p), detector_random(o.seed * 2 + 1),
          noise_source(1 / o.reference_hz, o.seed)
    {
        tuning.scale = o.tuning_scale;
        period = 1 / o.reference_hz;
        if (p.detector.clk_to_q_ps < p.detector.offset_ps + p.detector.aperture_ps / 2)
            throw ParamsError("detector.clk_to_q_ps: shorter than the offset and half the aperture");
        context.debug(0);
        context.randReset(0);
        context.threads(1);
        top = std::make_unique<Vmagvane_logic>(&context, instance.c_str());
        top->ref = 0;
        top->rst_n = 1;
        top->early = 0;
        top->div = 0;
        top->reg_addr = Register::status;
        top->reg_write = 0;
        top->eval();
        fine = top->fine;
        band = top->band;
        pd = top->pd;
        div_rst = top->div_rst;
        oscillator.settle(tuning.hz(band, fine));
        oscillator.set_power_down(pd);
        if (o.noise)
            enable_noise();
    }

    // verilator erases a model's scopes through the thread's current context, so that must be the
    // model's own when it is destroyed, or the erase deadlocks
    ~State()
    {
        Verilated::threadContextp(&context);
        if (step_handle)
            vpi_release_handle(step_handle);
        top.reset();
    }

    // the tracking step in use, in sixteenths of an lsb, from the logic's public signal
    int read_track_step()
    {
        if (!step_handle)
            step_handle = signal_handle(context, instance, "track_step");
        Verilated::threadContextp(&context);
        s_vpi_value data;
        data.format = vpiIntVal;
        vpi_get_value(step_handle, &data);
        return data.value.integer;
    }


    void enable_noise()
    {
        if (!phase_noise)
            phase_noise = std::make_unique<PhaseNoise>(params);
        noise_on = true;
        next_noise = oscillator.time();
    }

    double reference_edge(long k) const
    {
        double t = static_cast<double>(k) * period + shift;
        if (k >= step_cycle)
            t += step;
        if (options.modulation_s != 0)
            t += options.modulation_s * std::sin(2 * M_PI * options.modulation_hz * static_cast<double>(k) * period);
        return t + period;
    }

    double next_reference() const
    {
        return reference_high ? reference_edge(next_rise - 1) + period / 2 : reference_edge(next_rise);
    }

    bool divided_level_at(double time) const
    {
        bool level = initial_level;
        for (const auto& change : divided)
            if (change.time <= time)
                level = change.level;
        return level;
    }

    bool scheduled_level() const
    {
        return pending.empty() ? divided_level : pending.back().level;
    }

    void schedule_divided(double time, bool level)
    {
        if (level != scheduled_level())
            pending.push_back({time, level});
    }

    void read_outputs(double now)
    {
        int new_fine = top->fine;
        int new_band = top->band;
        if (new_fine != fine || new_band != band) {
            fine = new_fine;
            band = new_band;
            oscillator.change_code(tuning.hz(band, fine));
        }
        bool new_pd = top->pd;
        if (new_pd != pd) {
            pd = new_pd;
            oscillator.set_power_down(pd);
        }
        bool new_div_rst = top->div_rst;
        if (new_div_rst != div_rst) {
            div_rst = new_div_rst;
            if (div_rst)
                schedule_divided(now + params.divider.delay_ps * 1e-12, false);
            else if (options.release_phase) {
                double phase = std::floor(oscillator.phase()) + *options.release_phase;
                oscillator.set_phase(phase);
                next_edge = std::floor(phase) + 1;
            }
        }
    }

    void finish_cycle()
    {
        if (!open)
            return;
        auto& record = current;
        double best = infinity;
        record.error_ps = nan;
        for (double rise : rises) {
            double skew = rise - record.time;
            if (std::fabs(skew) <= period / 2 && std::fabs(skew) < best) {
                best = std::fabs(skew);
                record.error_ps = skew * 1e12;
            }
        }
        records.push_back(record);
        ++completed;
        // a long run keeps only its latest cycles
        if (options.kept_records > 0 && records.size() >= 2 * options.kept_records)
            records.erase(records.begin(), records.end() - static_cast<std::ptrdiff_t>(options.kept_records));
        open = false;
    }

    void rising_edge(double now)
    {
        finish_cycle();

        bool writing = !writes.empty();
        if (writing) {
            top->reg_addr = static_cast<std::uint8_t>(writes.front().first);
            top->reg_wdata = writes.front().second;
            top->reg_write = 1;
            top->eval();
            writes.pop_front();
        }
        top->ref = 1;
        top->eval();
        if (writing) {
            top->reg_write = 0;
            top->reg_addr = Register::status;
            top->eval();
        }
        read_outputs(now);

        current = CycleRecord{};
        current.cycle = next_rise;
        current.time = now;
        current.fine = fine;
        current.band = band;
        current.ratio = top->ratio;
        current.pd = pd;
        current.div_rst = div_rst;
        current.lock = top->lock;
        current.lol = top->lol;
        current.cal_fail = top->cal_fail;
        current.status = top->reg_rdata;
        current.track_step = read_track_step();
        current.frequency_hz = oscillator.frequency(now);
        open = true;

        decision_time = now + params.detector.clk_to_q_ps * 1e-12;
        decision_edge = now;
        ++next_rise;
        reference_high = true;
    }

    void falling_edge(double now)
    {
        top->ref = 0;
        top->eval();
        read_outputs(now);
        reference_high = false;
    }

    void decide()
    {
        double sample = decision_edge + params.detector.offset_ps * 1e-12;
        double half_aperture = params.detector.aperture_ps * 0.5e-12;
        bool random = false;
        for (double rise : rises)
            if (std::fabs(rise - sample) < half_aperture)
                random = true;
        bool early = random && options.aperture_random ? std::bernoulli_distribution(0.5)(detector_random)
                                                       : divided_level_at(sample);
        auto held = forced.find(current.cycle);
        if (open && held != forced.end()) {
            early = held->second;
            random = false;
        }
        top->early = early;
        top->eval();
        if (open) {
            current.early = early;
            current.random = random;
        }
        decision_time = infinity;
    }

    void divided_change(double now, bool level)
    {
        divided_level = level;
        divided.push_back({now, level});
        if (divided.size() > 8) {
            initial_level = divided.front().level;
            divided.pop_front();
        }
        if (level) {
            rises.push_back(now);
            if (rises.size() > 4)
                rises.pop_front();
            if (hook)
                hook(now);
        }
        top->div = level;
        top->eval();
        read_outputs(now);
    }

    // the divider netlist sets the rising edges, and the measured duty places the falling ones
    void oscillator_edge(double now)
    {
        next_edge += 1;
        ++edge_count;
        bool was_high = counter_high;
        counter_high = divider.clock(div_rst, top->ratio);
        double at = now + params.divider.delay_ps * 1e-12;
        if (counter_high && !was_high) {
            schedule_divided(at, true);
            long high_edges = std::lround(params.divider.high_fraction * top->ratio);
            fall_edge = edge_count + std::max(1L, high_edges);
        } else if (edge_count == fall_edge) {
            schedule_divided(at, false);
        }
    }

    void update_noise(double now)
    {
        auto key = std::make_pair(band, fine);
        auto found = levels.find(key);
        if (found == levels.end())
            found = levels.emplace(key, phase_noise->level(band, fine, tuning)).first;
        oscillator.set_noise(noise_source.next(found->second));
        next_noise = now + noise_source.sample_s();
    }

    // one event, the earliest
    void step_event()
    {
        double reference = next_reference();
        double change = pending.empty() ? infinity : pending.front().time;
        double noise = noise_on ? next_noise : infinity;
        double limit = std::min({reference, change, decision_time, noise});

        if (auto edge = oscillator.time_of_phase(next_edge, limit); edge && *edge < limit) {
            oscillator.advance(*edge);
            oscillator_edge(*edge);
            return;
        }
        oscillator.advance(limit);
        if (limit == change) {
            bool level = pending.front().level;
            pending.pop_front();
            divided_change(limit, level);
        } else if (limit == decision_time) {
            decide();
        } else if (limit == noise) {
            update_noise(limit);
        } else if (reference_high) {
            falling_edge(limit);
        } else {
            rising_edge(limit);
        }
    }

    void run_cycles(long cycles)
    {
        long goal = completed + cycles;
        while (completed < goal)
            step_event();
    }

    Params params;
    LoopOptions options;
    Tuning tuning;
    Oscillator oscillator;
    DividerCounter divider;
    std::mt19937_64 detector_random;
    std::unique_ptr<PhaseNoise> phase_noise;
    FrequencyNoise noise_source;
    std::map<std::pair<int, int>, NoiseLevel> levels;
    bool noise_on = false;
    double next_noise = infinity;

    VerilatedContext context;
    std::string instance = next_instance();
    std::unique_ptr<Vmagvane_logic> top;
    vpiHandle step_handle = nullptr;

    double period = 0;
    double reset_time = 0;
    double shift = 0;
    double step = 0;
    long step_cycle = std::numeric_limits<long>::max();
    long next_rise = 0;
    bool reference_high = false;

    int fine = 0;
    int band = 0;
    bool pd = true;
    bool div_rst = true;
    double next_edge = 1;
    long edge_count = 0;
    long fall_edge = -1;
    bool counter_high = false;

    bool divided_level = false;
    bool initial_level = false;
    std::deque<Transition> pending;
    std::deque<Transition> divided;
    std::deque<double> rises;
    std::function<void(double)> hook;

    double decision_time = infinity;
    double decision_edge = 0;
    std::map<long, bool> forced;

    std::deque<std::pair<int, std::uint16_t>> writes;
    std::vector<CycleRecord> records;
    long completed = 0;
    CycleRecord current;
    bool open = false;
};

LoopModel::LoopModel(const Params& params, const LoopOptions& options)
    : state_(std::make_unique<State>(params, options))
{
}

LoopModel::~LoopModel() = default;

void LoopModel::reset(int cycles)
{
    auto& s = *state_;
    s.top->rst_n = 0;
    s.top->eval();
    s.read_outputs(s.oscillator.time());
    s.run_cycles(cycles);
    s.top->rst_n = 1;
    s.top->eval();
    s.reset_time = s.oscillator.time();
    s.run_cycles(2);
}

void LoopModel::write_register(int address, std::uint16_t value)
{
    state_->writes.emplace_back(address, value);
}

std::uint16_t LoopModel::read_register(int address)
{
    auto& top = *state_->top;
    top.reg_addr = static_cast<std::uint8_t>(address);
    top.eval();
    std::uint16_t value = top.reg_rdata;
    top.reg_addr = Register::status;
    top.eval();
    return value;
}

void LoopModel::run(long cycles)
{
    state_->run_cycles(cycles);
}

std::optional<long> LoopModel::run_until(const std::function<bool(const CycleRecord&)>& done, long limit)
{
    for (long cycle = 1; cycle <= limit; ++cycle) {
        state_->run_cycles(1);
        if (done(state_->records.back()))
            return cycle;
    }
    return std::nullopt;
}

const std::vector<CycleRecord>& LoopModel::records() const { return state_->records; }

const CycleRecord& LoopModel::last() const
{
    if (state_->records.empty())
        throw std::logic_error("no completed cycle yet");
    return state_->records.back();
}

double LoopModel::time() const { return state_->oscillator.time(); }
double LoopModel::reset_time() const { return state_->reset_time; }
int LoopModel::fine() const { return state_->fine; }
int LoopModel::band() const { return state_->band; }
int LoopModel::ratio() const { return state_->top->ratio; }
bool LoopModel::lock() const { return state_->top->lock; }
bool LoopModel::lol() const { return state_->top->lol; }
bool LoopModel::cal_fail() const { return state_->top->cal_fail; }
bool LoopModel::pd() const { return state_->pd; }
bool LoopModel::div_rst() const { return state_->div_rst; }

int LoopModel::state()
{
    return (read_register(Register::status) >> 4) & 7;
}

int LoopModel::integral()
{
    return static_cast<std::int16_t>(get_signal(state_->context, state_->instance, "filter.integral") & 0xffff);
}

void LoopModel::set_filter_state(int base, int integral)
{
    put_signal(state_->context, state_->instance, "filter.base", base);
    put_signal(state_->context, state_->instance, "filter.integral", integral & 0xffff);
    state_->top->eval();
}

// equal bounds with adapt clear hold the step, since the seed and the adaptation both stay within
// the bounds. the write keeps the reset window, and takes effect on the next rising edge of ref.
void LoopModel::hold_track_step(int sixteenths)
{
    if (sixteenths < 1 || sixteenths > 63)
        throw std::runtime_error("tracking step " + std::to_string(sixteenths) + " outside 1 to 63 sixteenths");
    write_register(Register::tracking, static_cast<std::uint16_t>(sixteenths | sixteenths << 6 | 2 << 12));
}

int LoopModel::track_step() { return state_->read_track_step(); }

void LoopModel::settle_oscillator()
{
    auto& s = *state_;
    s.oscillator.settle(s.tuning.hz(s.band, s.fine));
    s.oscillator.settle_bias();
}

void LoopModel::shift_reference(double seconds)
{
    state_->shift += seconds;
}

void LoopModel::step_reference(double seconds, long cycle)
{
    state_->step = seconds;
    state_->step_cycle = cycle;
}

void LoopModel::force_decision(long cycle, bool early)
{
    state_->forced[cycle] = early;
}

void LoopModel::on_divided_edge(std::function<void(double)> hook)
{
    state_->hook = std::move(hook);
}

void LoopModel::set_noise(bool on)
{
    if (on)
        state_->enable_noise();
    else {
        state_->noise_on = false;
        state_->oscillator.set_noise(0);
    }
}

const Tuning& LoopModel::tuning() const { return state_->tuning; }
Tuning& LoopModel::tuning() { return state_->tuning; }
double LoopModel::frequency() const { return state_->oscillator.frequency(state_->oscillator.time()); }

}
