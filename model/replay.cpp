#include "replay.hpp"

#include "oscillator.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace magvane {

namespace {

// rows of whitespace-separated numbers under a header that must hold exactly names, after any
// lines that begin with #
std::vector<std::vector<double>> read_columns(const std::string& path, const std::vector<std::string>& names)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot be read");
    std::string line;
    int number = 1;
    for (; std::getline(input, line) && line.rfind('#', 0) == 0; ++number)
        ;
    if (!input)
        throw std::runtime_error(path + ": empty");
    std::istringstream header(line);
    std::vector<std::string> found;
    for (std::string name; header >> name;)
        found.push_back(name);
    if (found != names)
        throw std::runtime_error(path + ": the header is not the expected columns");

    std::vector<std::vector<double>> rows;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<double> row;
        for (std::string field; fields >> field;) {
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (*end != '\0' || errno != 0 || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": '" + field + "' is not a number");
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != names.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + std::to_string(row.size()) +
                                     " fields, expected " + std::to_string(names.size()));
        rows.push_back(row);
    }
    return rows;
}

int code(double value, int largest, const std::string& what)
{
    if (value != std::floor(value) || value < 0 || value > largest)
        throw std::runtime_error("replay: " + what + " " + std::to_string(value) + " is not a code");
    return static_cast<int>(value);
}

// oscillator cycles at time, counted from the first edge, with the phase linear between edges
double cycles_at(const std::vector<double>& edges, double time)
{
    if (time < edges.front() || time >= edges.back())
        throw std::runtime_error("replay: no deck edges about " + std::to_string(time * 1e9) + " ns");
    auto upper = std::upper_bound(edges.begin(), edges.end(), time);
    std::size_t i = static_cast<std::size_t>(upper - edges.begin()) - 1;
    return static_cast<double>(i) + (time - edges[i]) / (edges[i + 1] - edges[i]);
}

}

std::vector<ReplayCode> read_replay_codes(const std::string& path)
{
    std::vector<ReplayCode> codes;
    for (const auto& row : read_columns(path, {"edge", "time_s", "fine", "band"})) {
        ReplayCode entry{static_cast<long>(row[0]), row[1], code(row[2], 2047, "fine"), code(row[3], 31, "band")};
        if (row[0] != std::floor(row[0]))
            throw std::runtime_error(path + ": edge " + std::to_string(row[0]) + " is not a whole number");
        if (!codes.empty() && (entry.edge != codes.back().edge + 1 || !(entry.time > codes.back().time)))
            throw std::runtime_error(path + ": edges are not consecutive in time at edge " + std::to_string(entry.edge));
        codes.push_back(entry);
    }
    if (codes.size() < 3)
        throw std::runtime_error(path + ": " + std::to_string(codes.size()) + " rows, at least 3 needed");
    return codes;
}

std::vector<double> read_edge_times(const std::string& path)
{
    std::vector<double> edges;
    for (const auto& row : read_columns(path, {"time_s"})) {
        if (!edges.empty() && !(row[0] > edges.back()))
            throw std::runtime_error(path + ": edge times do not rise");
        edges.push_back(row[0]);
    }
    if (edges.size() < 2)
        throw std::runtime_error(path + ": fewer than two edges");
    return edges;
}

Replay replay(const Params& params, const std::vector<ReplayCode>& codes, const std::vector<double>& edges,
              double origin, double settle)
{
    if (codes.size() < 3)
        throw std::runtime_error("replay: at least 3 codes needed");
    if (edges.size() < 2)
        throw std::runtime_error("replay: at least 2 deck edges needed");
    double first = codes.front().time - origin;
    double change = codes[1].time - origin;
    if (!(settle < first))
        throw std::runtime_error("replay: the frequency is read from " + std::to_string(settle * 1e9) +
                                 " ns, after the first code's edge at " + std::to_string(first * 1e9) + " ns");

    // the deck's frequency at the first code, up to the first change
    auto from = std::lower_bound(edges.begin(), edges.end(), settle);
    auto to = std::upper_bound(edges.begin(), edges.end(), change);
    if (to - from < 9)
        throw std::runtime_error("replay: fewer than 8 deck cycles at the first code");
    --to;
    Replay result;
    result.start_hz = static_cast<double>(to - from) / (*to - *from);

    // one band's file stands for every band, as in the step run, and the bias is settled
    Params local = params;
    if (params.tuning.band) {
        for (const auto& entry : codes)
            if (entry.band != *params.tuning.band)
                throw std::runtime_error("replay: band " + std::to_string(entry.band) + ", but the tuning table holds band " +
                                         std::to_string(*params.tuning.band) + " alone");
        local.tuning.hz.assign(32, params.tuning.hz.front());
        local.tuning.band.reset();
    }
    if (params.bias.time_ns.empty())
        local.bias = {{0}, {1}};

    Tuning tuning(local);
    Oscillator oscillator(local);
    oscillator.settle_bias();
    tuning.scale = result.start_hz / (tuning.hz(codes.front().band, codes.front().fine) * local.bias.fraction.back());
    oscillator.settle(tuning.hz(codes.front().band, codes.front().fine));
    oscillator.advance(first);
    oscillator.set_phase(cycles_at(edges, first));

    for (std::size_t i = 0; i < codes.size(); ++i) {
        const auto& entry = codes[i];
        double time = entry.time - origin;
        oscillator.advance(time);
        double deck = cycles_at(edges, time);
        double difference = 1e12 * (deck - oscillator.phase()) / result.start_hz;
        result.points.push_back({entry.edge, time, entry.fine, deck, oscillator.phase(), difference});
        if (std::fabs(difference) > std::fabs(result.largest_ps))
            result.largest_ps = difference;
        if (i > 0)
            oscillator.change_code(tuning.hz(entry.band, entry.fine));
    }
    return result;
}

void write_replay_table(std::ostream& output, const Replay& result)
{
    output << "edge time_s fine deck_cycles model_cycles difference_ps\n";
    for (const auto& point : result.points)
        output << point.edge << ' ' << std::scientific << std::setprecision(9) << point.time << ' ' << point.fine << ' '
               << std::fixed << std::setprecision(4) << point.deck_cycles << ' ' << point.model_cycles << ' '
               << std::setprecision(3) << point.difference_ps << '\n';
}

}
