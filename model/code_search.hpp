#pragma once

#include <functional>
#include <utility>
#include <vector>

namespace magvane {

// both ends of [low, high] and the multiples of step between them
std::vector<int> code_grid(int low, int high, int step);

struct CodeSearch {
    int worst_fine = 0;
    double worst_value = 0;
    std::vector<std::pair<int, double>> visited;   // in the order taken
};

// the code in [low, high] with the largest value: a coarse grid, then the two codes at half the step
// either side of the worst so far, and again at each halving down to finest_step
CodeSearch search_worst_code(int low, int high, int coarse_step, int finest_step,
                             const std::function<double(int)>& value);

struct LockRange {
    int low = 0;
    int high = 0;
};

// the lowest and highest codes in [low, high] at which holds is true: a coarse grid, then a
// bisection at each end down to resolution. every grid code between the two must hold.
LockRange find_lock_range(int low, int high, int step, int resolution, const std::function<bool(int)>& holds);

// the tracking step's values over many cycles, in sixteenths of an LSB
struct StepRange {
    std::vector<long> counts;                      // counts[k]: cycles at step k
    void add(int step);
    void add(const StepRange& other);
    long cycles() const;
    int least() const;
    int largest() const;
    double mean() const;
};

}
