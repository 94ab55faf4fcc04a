#pragma once

#include <optional>
#include <vector>

namespace magvane {

enum class Edge { rising, falling };

// takes one sample at a time, for the event-driven model as well as stored waveforms
// a sample exactly on the threshold counts as high, which keeps rising and falling crossings alternating
class CrossingDetector {
public:
    CrossingDetector(double threshold, Edge edge);

    std::optional<double> add(double time, double value);

private:
    double threshold_;
    Edge edge_;
    bool started_ = false;
    bool high_ = false;
    double last_time_ = 0;
    double last_value_ = 0;
};

std::vector<double> find_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                   double threshold, Edge edge);

}
