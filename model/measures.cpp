#include "measures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace magvane {

double half_max(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    double peak = -std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < time.size() && i < value.size(); ++i)
        if (time[i] >= from && time[i] <= to)
            peak = std::max(peak, value[i]);
    if (!std::isfinite(peak))
        throw std::runtime_error("no samples in the window");
    return peak / 2;
}

Frequency frequency(const std::vector<double>& crossings, double from, double to)
{
    auto first = std::lower_bound(crossings.begin(), crossings.end(), from);
    auto last = std::upper_bound(crossings.begin(), crossings.end(), to);
    auto count = static_cast<std::size_t>(std::max<std::ptrdiff_t>(last - first, 0));
    if (count < 2)
        throw std::runtime_error("too few edges: " + std::to_string(count) + " crossings in the window, 2 needed");

    double span = *(last - 1) - *first;
    if (!(span > 0))
        throw std::runtime_error("crossings in the window span no time");
    return {static_cast<double>(count - 1) / span, count - 1};
}

// skip a reference edge outside the span of the divided edges, because its nearest divided edge can be
// a whole cycle away when the divided clock starts late or the record ends early
std::vector<PhaseError> phase_errors(const std::vector<double>& reference, const std::vector<double>& divided)
{
    std::vector<PhaseError> errors;
    if (divided.empty())
        return errors;

    for (std::size_t k = 0; k < reference.size(); ++k) {
        double edge = reference[k];
        if (edge < divided.front() || edge > divided.back())
            continue;

        auto after = std::lower_bound(divided.begin(), divided.end(), edge);
        double nearest = *after;
        if (after != divided.begin() && edge - *(after - 1) < *after - edge)
            nearest = *(after - 1);
        errors.push_back({k, edge, nearest - edge});
    }
    return errors;
}

double peak_to_peak(const std::vector<double>& values, std::size_t last)
{
    if (last < 2)
        throw std::invalid_argument("peak-to-peak needs at least 2 values");
    if (values.size() < last)
        throw std::runtime_error("too few cycles: " + std::to_string(values.size()) + " measured, " +
                                 std::to_string(last) + " needed");

    auto [low, high] = std::minmax_element(values.end() - static_cast<std::ptrdiff_t>(last), values.end());
    return *high - *low;
}

void write_phase_table(std::ostream& output, const std::vector<PhaseError>& errors)
{
    output << "cycle time_s error_ps\n";
    for (const auto& error : errors) {
        char line[96];
        std::snprintf(line, sizeof line, "%zu %.12e %.6f\n", error.cycle, error.time, error.error * 1e12);
        output << line;
    }
}

}
