#include "records.hpp"

#include <algorithm>
#include <stdexcept>
#include <string>

namespace magvane::logic_bench {

int state_of(const CycleRecord& record)
{
    return (record.status >> 4) & 7;
}

int step_of(const CycleRecord& record)
{
    return (record.status >> 10) & 63;
}

SeedRange seed_range(double step_s, int window, int ratio, double gain, double period)
{
    if (!(gain > 2))
        throw std::runtime_error("seed: a gain of " + std::to_string(gain) + " counts, not above two");
    if (!(step_s > 0) || !(period > 0) || window <= 0 || ratio <= 0)
        throw std::runtime_error("seed: step, period, window and ratio must be positive");
    double scale = step_s * window * ratio * 4096 / period;
    return {scale / gain, scale / (gain + 2) - 0.5, scale / (gain - 2) + 0.5};
}

std::optional<std::size_t> first_where(const std::vector<CycleRecord>& records, std::size_t from,
                                       const std::function<bool(const CycleRecord&)>& test)
{
    for (std::size_t i = from; i < records.size(); ++i)
        if (test(records[i]))
            return i;
    return std::nullopt;
}

std::optional<int> band_moves(const std::vector<CycleRecord>& records, std::size_t from)
{
    auto solving = first_where(records, from, [](const CycleRecord& record) { return state_of(record) == 6; });
    if (!solving)
        return std::nullopt;
    int moves = 0;
    for (std::size_t i = *solving + 1; i < records.size(); ++i)
        if (records[i].band != records[i - 1].band)
            ++moves;
    return moves;
}

namespace {

void require_span(const std::vector<CycleRecord>& records, std::size_t from, std::size_t count)
{
    if (from + count > records.size())
        throw std::runtime_error("records: " + std::to_string(count) + " cycles from " + std::to_string(from) +
                                 " asked, " + std::to_string(records.size()) + " recorded");
}

}

int locked_cycles(const std::vector<CycleRecord>& records, std::size_t from, std::size_t count)
{
    require_span(records, from, count);
    int locked = 0;
    for (std::size_t i = from; i < from + count; ++i)
        locked += records[i].lock ? 1 : 0;
    return locked;
}

int railed_cycles(const std::vector<CycleRecord>& records, std::size_t from, std::size_t count)
{
    require_span(records, from, count);
    int railed = 0;
    for (std::size_t i = from; i < from + count; ++i)
        railed += (records[i].fine == 0 || records[i].fine == 2047) ? 1 : 0;
    return railed;
}

std::optional<std::size_t> first_window_start(const std::vector<std::uint16_t>& counts, std::size_t from,
                                              std::size_t window)
{
    if (from == 0 || from >= counts.size())
        throw std::runtime_error("count window: no register value before the first edge");
    std::size_t done = from;
    while (done < counts.size() && counts[done] == counts[from - 1])
        ++done;
    if (done == counts.size() || done < from + window + 2)
        return std::nullopt;
    return done - window - 2;
}

std::optional<std::size_t> first_slip(const std::vector<CycleRecord>& records, const std::vector<double>& edges,
                                      std::size_t from, std::size_t to, double period)
{
    if (!std::is_sorted(edges.begin(), edges.end()))
        throw std::runtime_error("slip: divided edges out of order");
    if (to > records.size())
        throw std::runtime_error("slip: fewer records than asked for");
    for (std::size_t i = from; i < to; ++i) {
        double low = records[i].time - period / 2, high = records[i].time + period / 2;
        if (edges.empty() || edges.front() > low || edges.back() <= high)
            throw std::runtime_error("slip: the divided edges do not span reference edge " + std::to_string(i));
        auto count = std::upper_bound(edges.begin(), edges.end(), high) - std::upper_bound(edges.begin(), edges.end(), low);
        if (count != 1)
            return i;
    }
    return std::nullopt;
}

void Worst::offer(double candidate, double where)
{
    if (candidate > value) {
        value = candidate;
        at = where;
    }
}

double divided_frequency(const std::vector<double>& edges, int ratio)
{
    if (edges.size() < 2)
        throw std::runtime_error("divided frequency: fewer than two edges of div");
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i] > edges[i - 1]))
            throw std::runtime_error("divided frequency: edges of div out of order");
    double period = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    return ratio / period;
}

}
