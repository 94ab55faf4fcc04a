#pragma once

#include "params.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <vector>

namespace magvane {

class Tuning;

enum Register : int {
    control = 0,
    gears = 1,
    timing = 2,
    manual_code = 3,
    status = 4,
    code = 5,
    count = 6,
    tracking = 7,
};

// one reference cycle, completed at the next rising edge of ref
struct CycleRecord {
    long cycle = 0;             // rising edge of ref, 0 at the first edge after construction
    double time = 0;            // that edge, s
    double error_ps = 0;        // t_div - t_ref for the divided edge nearest this edge, NaN without one
    bool early = false;         // detector decision at this edge
    bool random = false;        // taken inside the aperture
    int fine = 0;               // logic outputs after this edge
    int band = 0;
    int ratio = 0;
    bool pd = false;
    bool div_rst = false;
    bool lock = false;
    bool lol = false;
    bool cal_fail = false;
    std::uint16_t status = 0;   // register 4 after this edge
    int track_step = 0;         // tracking step in sixteenths of an LSB after this edge
    double frequency_hz = 0;    // oscillator at this edge
};

struct LoopOptions {
    bool noise = false;
    std::uint64_t seed = 1;
    // a decision inside the detector's aperture is drawn at random, as noise and metastability
    // take it. a noiseless run set against a noiseless transistor run takes it instead on the
    // divided level at the offset, the aperture's centre, as the latch takes it at its threshold.
    bool aperture_random = true;
    double reference_hz = 50e6;
    // multiplies the whole tuning table, to move the target between bands
    double tuning_scale = 1;
    // oscillator phase (0 to 1 cycle) forced when div_rst falls, to sweep the start phase
    std::optional<double> release_phase;
    // sine phase modulation of the reference, s and Hz
    double modulation_s = 0;
    double modulation_hz = 0;
    // cycles kept in records(), all of them when 0
    std::size_t kept_records = 0;
};

// event-driven loop: reference, oscillator, divider and detector around the verilated logic
class LoopModel {
public:
    explicit LoopModel(const Params& params, const LoopOptions& options = {});
    ~LoopModel();
    LoopModel(const LoopModel&) = delete;
    LoopModel& operator=(const LoopModel&) = delete;

    // rst_n low for cycles reference cycles, then high for the two that the synchronizer takes, so
    // that the next write is accepted
    void reset(int cycles = 4);
    // taken on the next rising edge of ref; several writes go on successive edges
    void write_register(int address, std::uint16_t value);
    std::uint16_t read_register(int address);

    void run(long cycles);
    // runs until done returns true for a completed cycle, at most limit cycles; the cycles run, or
    // nothing when the limit was reached first
    std::optional<long> run_until(const std::function<bool(const CycleRecord&)>& done, long limit);

    const std::vector<CycleRecord>& records() const;
    const CycleRecord& last() const;
    double time() const;
    // time at which rst_n last rose
    double reset_time() const;

    // logic outputs now
    int fine() const;
    int band() const;
    int ratio() const;
    bool lock() const;
    bool lol() const;
    bool cal_fail() const;
    bool pd() const;
    bool div_rst() const;
    int state();
    int integral();

    // writes the filter's base code and integrator (eighths of an LSB) through public signals
    void set_filter_state(int base, int integral);
    // holds the tracking step for the run that the next control write starts, sixteenths of an LSB
    void hold_track_step(int sixteenths);
    int track_step();
    // oscillator at the settled frequency of the code in use, bias settled
    void settle_oscillator();
    // moves every later reference edge by seconds
    void shift_reference(double seconds);
    // a reference phase step of seconds from the rising edge numbered cycle on
    void step_reference(double seconds, long cycle);
    // the detector decides early at the rising edge numbered cycle, whatever div does, for each
    // cycle given
    void force_decision(long cycle, bool early);
    // calls hook at every rising edge of div with its time
    void on_divided_edge(std::function<void(double)> hook);
    void set_noise(bool on);

    const Tuning& tuning() const;
    Tuning& tuning();
    double frequency() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}
