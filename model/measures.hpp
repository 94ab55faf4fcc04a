#pragma once

#include <cstddef>
#include <limits>
#include <ostream>
#include <vector>

namespace magvane {

struct Frequency {
    double hertz;
    std::size_t cycles;
};

struct PhaseError {
    std::size_t cycle;
    double time;
    double error;
};

double half_max(const std::vector<double>& time, const std::vector<double>& value,
                double from = -std::numeric_limits<double>::infinity(),
                double to = std::numeric_limits<double>::infinity());

Frequency frequency(const std::vector<double>& crossings,
                    double from = -std::numeric_limits<double>::infinity(),
                    double to = std::numeric_limits<double>::infinity());

std::vector<PhaseError> phase_errors(const std::vector<double>& reference, const std::vector<double>& divided);

double peak_to_peak(const std::vector<double>& values, std::size_t last);

void write_phase_table(std::ostream& output, const std::vector<PhaseError>& errors);

}
