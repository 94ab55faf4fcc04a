#pragma once

#include "code_search.hpp"
#include "loop_model.hpp"
#include "params.hpp"

#include <optional>
#include <string>
#include <vector>

namespace magvane {

struct TrackingStart {
    int band = 0;
    double lock_fine = 0;              // the table is scaled to put the carrier here
    long settle = 0;                   // cycles run before the measured ones
    long cycles = 0;                   // measured cycles
    std::optional<int> step;           // tracking step held for the run, sixteenths of an LSB
    bool adapt = true;                 // without a held step: adapt from the calibration's seed, or hold it
};

struct TrackingRun {
    std::string lost;                  // the cycle and the cause, when the loop did not hold lock
    std::vector<double> errors_ps;     // measured cycles
    std::vector<double> outputs_ps;    // divided edge against the unmodulated reference
    StepRange steps;                   // measured cycles
    int fine_low = 2047;               // over the run
    int fine_high = 0;
    bool held() const { return lost.empty(); }
};

// a manual start straight in the tracking gear at the lock code: the integrator holds the code's
// fraction, the oscillator and bias are settled, and the reference meets the first divided edge
// at the detector offset. the run stops at the first cycle that leaves tracking, reaches a rail
// or slips.
TrackingRun track(const Params& params, const TrackingStart& start, const LoopOptions& options);

}
