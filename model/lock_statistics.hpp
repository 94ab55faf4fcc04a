#pragma once

#include "code_search.hpp"
#include "loop_model.hpp"
#include "params.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace magvane {

// decisions of one gear, gathered over many visits
struct GearStatistics {
    long cycles = 0;
    long visits = 0;
    long longest_visit = 0;
    long longest_run = 0;
    long sign_changes = 0;
    std::vector<long> runs;            // runs[k]: runs of exactly k equal decisions, the last entry k or longer
};

// a cold start's lock time by phase, us: from reset to the band search, the search, the gain
// windows and fine code (with a band move), the gears to tracking, and tracking to lock
struct LockBreakdown {
    double bias_us = 0;
    double search_us = 0;
    double gain_us = 0;
    double gears_us = 0;
    double lock_us = 0;
    long gear_cycles[5] = {0, 0, 0, 0, 0};
    double total_us() const { return bias_us + search_us + gain_us + gears_us + lock_us; }
};

struct ColdStartStatistics {
    long cycles = 0;                   // from the control write to lock, every start
    long starts = 0;
    long missed = 0;                   // no lock within the limit
    std::string first_miss;
    double longest_us = 0;             // from reset
    LockBreakdown longest;
    std::vector<GearStatistics> gears; // 0 to 3, and 4 for tracking until lock
};

struct HoldStatistics {
    long cycles = 0;                   // after the first lock
    long lol_events = 0;               // rising edges of lol
    long lock_low_cycles = 0;
    long restarts = 0;                 // calibrations begun
    double error_rms_ps = 0;           // in tracking
    double error_peak_ps = 0;
    GearStatistics tracking;
    StepRange steps;                   // in tracking
};

constexpr int longest_counted_run = 64;

// records from the control write to the first lock; fails without each phase in order
LockBreakdown lock_breakdown(const std::vector<CycleRecord>& records, std::size_t first, double reset_time);

// noisy cold starts at one ratio, the tuning table shifted over plus and minus 6% and the release
// phase drawn from seed, until at least cycles have run
ColdStartStatistics cold_start_statistics(const Params& params, int ratio, long cycles, std::uint64_t seed,
                                          long limit_cycles);

// one noisy cold start with auto_relock, then cycles after its first lock
HoldStatistics hold_statistics(const Params& params, int ratio, long cycles, std::uint64_t seed, long limit_cycles);

// adds one decision to a gear's runs; run is the current run's length, 0 before the first
void count_decision(GearStatistics& gear, bool early, bool& previous, long& run);
// closes the current run
void close_run(GearStatistics& gear, long run);

}
