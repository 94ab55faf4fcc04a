#include "code_search.hpp"

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>

namespace magvane {

namespace {

constexpr int step_values = 64;

}

std::vector<int> code_grid(int low, int high, int step)
{
    if (low < 0 || low > high)
        throw std::runtime_error("code grid: low " + std::to_string(low) + " and high " + std::to_string(high));
    if (step < 1)
        throw std::runtime_error("code grid: step " + std::to_string(step));
    std::vector<int> codes = {low};
    for (int code = (low / step + 1) * step; code < high; code += step)
        codes.push_back(code);
    if (high > low)
        codes.push_back(high);
    return codes;
}

CodeSearch search_worst_code(int low, int high, int coarse_step, int finest_step,
                             const std::function<double(int)>& value)
{
    if (finest_step < 1 || finest_step > coarse_step)
        throw std::runtime_error("code search: finest step " + std::to_string(finest_step) + " against coarse step " +
                                 std::to_string(coarse_step));
    CodeSearch search;
    std::map<int, double> seen;
    auto take = [&](int code) {
        if (code < low || code > high || seen.count(code))
            return;
        double result = value(code);
        if (!std::isfinite(result))
            throw std::runtime_error("code search: value " + std::to_string(result) + " at fine " + std::to_string(code));
        seen[code] = result;
        search.visited.emplace_back(code, result);
        if (search.visited.size() == 1 || result > search.worst_value) {
            search.worst_fine = code;
            search.worst_value = result;
        }
    };

    for (int code : code_grid(low, high, coarse_step))
        take(code);
    for (int half = coarse_step / 2; half >= finest_step; half /= 2) {
        int centre = search.worst_fine;
        take(centre - half);
        take(centre + half);
    }
    return search;
}

LockRange find_lock_range(int low, int high, int step, int resolution, const std::function<bool(int)>& holds)
{
    if (resolution < 1)
        throw std::runtime_error("lock range: resolution " + std::to_string(resolution));
    auto grid = code_grid(low, high, step);
    std::vector<bool> held;
    for (int code : grid)
        held.push_back(holds(code));

    std::size_t first = 0;
    while (first < grid.size() && !held[first])
        ++first;
    if (first == grid.size())
        throw std::runtime_error("lock range: the loop holds lock at no code of the grid");
    std::size_t last = grid.size() - 1;
    while (!held[last])
        --last;
    for (std::size_t i = first; i <= last; ++i)
        if (!held[i])
            throw std::runtime_error("lock range: fine " + std::to_string(grid[i]) + " does not hold lock, between fine " +
                                     std::to_string(grid[first]) + " and " + std::to_string(grid[last]) + ", which do");

    LockRange range{grid[first], grid[last]};
    if (first > 0) {
        int fails = grid[first - 1];
        while (range.low - fails > resolution) {
            int middle = fails + (range.low - fails) / 2;
            (holds(middle) ? range.low : fails) = middle;
        }
    }
    if (last + 1 < grid.size()) {
        int fails = grid[last + 1];
        while (fails - range.high > resolution) {
            int middle = range.high + (fails - range.high) / 2;
            (holds(middle) ? range.high : fails) = middle;
        }
    }
    return range;
}

void StepRange::add(int step)
{
    if (step < 0 || step >= step_values)
        throw std::runtime_error("tracking step " + std::to_string(step) + " outside 0 to 63");
    if (counts.empty())
        counts.assign(step_values, 0);
    ++counts[static_cast<std::size_t>(step)];
}

void StepRange::add(const StepRange& other)
{
    if (other.counts.empty())
        return;
    if (counts.empty())
        counts.assign(step_values, 0);
    for (std::size_t k = 0; k < counts.size(); ++k)
        counts[k] += other.counts[k];
}

long StepRange::cycles() const
{
    long total = 0;
    for (long count : counts)
        total += count;
    return total;
}

int StepRange::least() const
{
    if (cycles() == 0)
        throw std::runtime_error("tracking step: no cycles");
    int k = 0;
    while (counts[static_cast<std::size_t>(k)] == 0)
        ++k;
    return k;
}

int StepRange::largest() const
{
    if (cycles() == 0)
        throw std::runtime_error("tracking step: no cycles");
    int k = step_values - 1;
    while (counts[static_cast<std::size_t>(k)] == 0)
        --k;
    return k;
}

double StepRange::mean() const
{
    long total = cycles();
    if (total == 0)
        throw std::runtime_error("tracking step: no cycles");
    double sum = 0;
    for (std::size_t k = 0; k < counts.size(); ++k)
        sum += static_cast<double>(k) * static_cast<double>(counts[k]);
    return sum / static_cast<double>(total);
}

}
