#pragma once

#include "loop_model.hpp"

#include <cmath>
#include <cstddef>
#include <cstdint>
#include <functional>
#include <optional>
#include <vector>

namespace magvane::logic_bench {

// sequencer state of register 4
int state_of(const CycleRecord& record);

// tracking step of register 4, in sixteenths of an LSB
int step_of(const CycleRecord& record);

// the seed that a target proportional step of step_s seconds a reference cycle asks for, in
// sixteenths, from gain windows of window cycles at ratio N that differ by gain counts (the table's
// own gain), and the range that a count off by up to one in each window and rounding allow. throws
// when the gain is not above two counts, where that range has no upper end.
struct SeedRange {
    double ideal = 0;
    double low = 0;
    double high = 0;
};
SeedRange seed_range(double step_s, int window, int ratio, double gain, double period);

// the first record at or after from for which test holds
std::optional<std::size_t> first_where(const std::vector<CycleRecord>& records, std::size_t from,
                                       const std::function<bool(const CycleRecord&)>& test);

// band changes between successive records from the first record in state 6 (fine code from the
// gain) at or after from, or nothing when calibration never got there
std::optional<int> band_moves(const std::vector<CycleRecord>& records, std::size_t from);

// records with lock high among count records from from on; throws when fewer are recorded
int locked_cycles(const std::vector<CycleRecord>& records, std::size_t from, std::size_t count);

// records with fine at 0 or 2047 among count records from from on; throws when fewer are recorded
int railed_cycles(const std::vector<CycleRecord>& records, std::size_t from, std::size_t count);

// counts[i] is register 6 after edge i. the first count window after from ends at the first edge
// at which the register changes, and starts window + 2 edges before, since div is sampled two
// cycles late. nothing when the register never changes, or changes too soon for a whole window
std::optional<std::size_t> first_window_start(const std::vector<std::uint16_t>& counts, std::size_t from,
                                              std::size_t window);

// the first record from from to before to whose reference cycle, from half a period before its
// rising edge to half a period after, holds other than one of the divided edges (times in order)
std::optional<std::size_t> first_slip(const std::vector<CycleRecord>& records, const std::vector<double>& edges,
                                      std::size_t from, std::size_t to, double period);

// the largest value offered, and where it was taken (the first of equal values)
struct Worst {
    double value = -INFINITY;
    double at = 0;

    void offer(double candidate, double where);
};

// oscillator frequency from the rising edges of div, ratio over their mean period; throws with
// fewer than two edges or edges out of order
double divided_frequency(const std::vector<double>& edges, int ratio);

}
