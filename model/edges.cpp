#include "edges.hpp"

#include <stdexcept>

namespace magvane {

CrossingDetector::CrossingDetector(double threshold, Edge edge)
    : threshold_(threshold), edge_(edge)
{
}

std::optional<double> CrossingDetector::add(double time, double value)
{
    bool high = value >= threshold_;
    std::optional<double> crossing;

    if (started_ && high != high_) {
        bool wanted = (edge_ == Edge::rising) == high;
        if (wanted)
            crossing = last_time_ + (threshold_ - last_value_) * (time - last_time_) / (value - last_value_);
    }

    started_ = true;
    high_ = high;
    last_time_ = time;
    last_value_ = value;
    return crossing;
}

std::vector<double> find_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                   double threshold, Edge edge)
{
    if (time.size() != value.size())
        throw std::invalid_argument("time and value differ in length");

    CrossingDetector detector(threshold, edge);
    std::vector<double> crossings;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (auto crossing = detector.add(time[i], value[i]))
            crossings.push_back(*crossing);
    return crossings;
}

}
