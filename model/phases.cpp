#include "phases.hpp"

#include "edges.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <ostream>
#include <stdexcept>

namespace magvane {

namespace {

std::vector<double> crossings(const std::vector<double>& time, const PhaseTrace& output, double threshold, Edge edge)
{
    if (!output.value)
        throw std::invalid_argument(output.name + ": no values");
    return find_crossings(time, *output.value, threshold, edge);
}

// last crossing at or before a time, and first at or after it
std::optional<double> last_before(const std::vector<double>& times, double at)
{
    auto after = std::upper_bound(times.begin(), times.end(), at);
    if (after == times.begin())
        return std::nullopt;
    return *(after - 1);
}

std::optional<double> first_after(const std::vector<double>& times, double at)
{
    auto found = std::lower_bound(times.begin(), times.end(), at);
    if (found == times.end())
        return std::nullopt;
    return *found;
}

double mean(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

std::string format(const char* pattern, double value)
{
    // a value that rounds to zero prints without a sign
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    std::string text = buffer;
    if (text.find_first_of("123456789") == std::string::npos && text[0] == '-')
        text.erase(0, 1);
    return text;
}

std::string at_time(double time)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g ns", time * 1e9);
    return buffer;
}

}

PhaseFigures measure_phases(const std::vector<double>& time, const std::vector<PhaseTrace>& outputs,
                            double vdd, double from, std::size_t cycles)
{
    if (outputs.size() < 2)
        throw std::invalid_argument("at least two phases are needed");
    if (cycles < 1)
        throw std::invalid_argument("at least one cycle is needed");
    if (!(vdd > 0))
        throw std::invalid_argument("the supply must be positive");

    double middle = vdd / 2;
    double low = 0.2 * vdd;
    double high = 0.8 * vdd;

    // out0's cycles after the start
    auto reference = crossings(time, outputs[0], middle, Edge::rising);
    auto start = std::lower_bound(reference.begin(), reference.end(), from);
    auto available = static_cast<std::size_t>(reference.end() - start);
    if (reference.empty())
        throw std::runtime_error(outputs[0].name + ": no rising crossing of " + format("%g", middle) + " V");
    if (available < cycles + 1)
        throw std::runtime_error(outputs[0].name + ": " + std::to_string(available == 0 ? 0 : available - 1) +
                                 " cycles after " + at_time(from) + ", " + std::to_string(cycles) + " needed");
    std::vector<double> edges0(start, start + static_cast<std::ptrdiff_t>(cycles + 1));
    double period = (edges0.back() - edges0.front()) / static_cast<double>(cycles);

    PhaseFigures figures{period, cycles, {}, {}, {}, {}, {}, {}, 0, 0};
    std::size_t count = outputs.size();

    for (std::size_t k = 0; k < count; ++k) {
        const auto& name = outputs[k].name;
        auto rising = crossings(time, outputs[k], middle, Edge::rising);
        auto falling = crossings(time, outputs[k], middle, Edge::falling);
        if (rising.empty() || falling.empty())
            throw std::runtime_error(name + ": no " + (rising.empty() ? "rising" : "falling") + " crossing of " +
                                     format("%g", middle) + " V");
        auto rising_low = crossings(time, outputs[k], low, Edge::rising);
        auto rising_high = crossings(time, outputs[k], high, Edge::rising);
        auto falling_high = crossings(time, outputs[k], high, Edge::falling);
        auto falling_low = crossings(time, outputs[k], low, Edge::falling);

        // exactly one rising edge in each of out0's cycles
        auto first = std::lower_bound(rising.begin(), rising.end(), edges0.front());
        auto last = std::lower_bound(rising.begin(), rising.end(), edges0.back());
        auto found = static_cast<std::size_t>(last - first);
        if (found != cycles)
            throw std::runtime_error(name + ": " + std::to_string(found) + " rising edges in the " +
                                     std::to_string(cycles) + " cycles of " + outputs[0].name);

        std::vector<double> delays, highs, rises, falls;
        for (std::size_t i = 0; i < cycles; ++i) {
            double edge = *(first + static_cast<std::ptrdiff_t>(i));
            if (edge >= edges0[i + 1])
                throw std::runtime_error(name + ": no rising edge in the cycle of " + outputs[0].name + " from " +
                                         at_time(edges0[i]));
            delays.push_back(edge - edges0[i]);

            auto fall = std::upper_bound(falling.begin(), falling.end(), edge);
            auto next = std::upper_bound(rising.begin(), rising.end(), edge);
            if (fall == falling.end())
                throw std::runtime_error(name + ": no falling crossing after " + at_time(edge));
            if (next != rising.end() && *next < *fall)
                throw std::runtime_error(name + ": two rising crossings without a falling one from " + at_time(edge));
            highs.push_back(*fall - edge);

            auto rise_start = last_before(rising_low, edge);
            auto rise_end = first_after(rising_high, edge);
            auto fall_start = last_before(falling_high, *fall);
            auto fall_end = first_after(falling_low, *fall);
            if (!rise_start || !rise_end || !fall_start || !fall_end)
                throw std::runtime_error(name + ": no 20% or 80% crossing about the edges from " + at_time(edge));
            rises.push_back(*rise_end - *rise_start);
            falls.push_back(*fall_end - *fall_start);
        }

        figures.delay.push_back(mean(delays));
        figures.ideal.push_back(period * static_cast<double>(k) / static_cast<double>(count));
        figures.duty.push_back(mean(highs) / period);
        figures.duty_error = std::max(figures.duty_error, std::abs(figures.duty.back() - 0.5));
        figures.rise.push_back(mean(rises));
        figures.fall.push_back(mean(falls));
    }

    // gap k from out k to out k+1, the last to out0 a cycle on
    double nominal = period / static_cast<double>(count);
    for (std::size_t k = 0; k < count; ++k) {
        double next = k + 1 < count ? figures.delay[k + 1] : period;
        double error = next - figures.delay[k] - nominal;
        figures.gap_error.push_back(error);
        figures.spacing_error = std::max(figures.spacing_error, std::abs(error));
    }
    return figures;
}

void write_phase_figures(std::ostream& output, const PhaseFigures& figures)
{
    output << "frequency_mhz = " << format("%.6f", 1e-6 / figures.period) << "\n"
           << "cycles = " << figures.cycles << "\n";
    for (std::size_t k = 0; k < figures.delay.size(); ++k) {
        std::string phase = "out" + std::to_string(k);
        output << phase << "_delay_ps = " << format("%.4f", figures.delay[k] * 1e12) << "\n"
               << phase << "_ideal_ps = " << format("%.4f", figures.ideal[k] * 1e12) << "\n"
               << phase << "_duty_pct = " << format("%.4f", figures.duty[k] * 100) << "\n"
               << phase << "_rise_ps = " << format("%.4f", figures.rise[k] * 1e12) << "\n"
               << phase << "_fall_ps = " << format("%.4f", figures.fall[k] * 1e12) << "\n";
    }
    for (std::size_t k = 0; k < figures.gap_error.size(); ++k)
        output << "gap" << k << "_error_ps = " << format("%.4f", figures.gap_error[k] * 1e12) << "\n";
    output << "spacing_error_ps = " << format("%.4f", figures.spacing_error * 1e12) << "\n"
           << "duty_error_pct = " << format("%.4f", figures.duty_error * 100) << "\n";
}

SampleFigures read_sample_figures(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");

    SampleFigures figures;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;

        auto fail = [&](const std::string& what) {
            return std::runtime_error(path + ": line " + std::to_string(line_number) + ": " + what);
        };
        auto equals = line.find(" = ");
        if (equals == std::string::npos)
            throw fail("not a 'name = value' line");
        std::string name = line.substr(0, equals);
        std::string text = line.substr(equals + 3);
        while (!text.empty() && (text.back() == '\r' || text.back() == ' '))
            text.pop_back();

        double value;
        const char* begin = text.data();
        const char* end = text.data() + text.size();
        auto [stop, error] = std::from_chars(begin, end, value);
        if (name.empty() || name.find_first_of(" \t") != std::string::npos || text.empty() || error != std::errc() ||
            stop != end || !std::isfinite(value))
            throw fail("garbled figure '" + line + "'");
        if (!figures.emplace(name, value).second)
            throw fail(name + " given twice");
    }
    if (input.bad())
        throw std::runtime_error(path + ": read error");
    if (figures.empty())
        throw std::runtime_error(path + ": no figures");
    return figures;
}

PhaseSummary summarise_phases(const std::vector<SampleFigures>& samples, std::size_t phases)
{
    if (samples.size() < 2)
        throw std::runtime_error("a spread needs at least two samples, " + std::to_string(samples.size()) + " given");
    if (phases < 2)
        throw std::invalid_argument("at least two phases are needed");

    // sample sigma, with n - 1
    auto value_of = [&](std::size_t i, const std::string& name) {
        auto found = samples[i].find(name);
        if (found == samples[i].end())
            throw std::runtime_error("sample " + std::to_string(i + 1) + " has no " + name);
        return found->second;
    };
    auto spread_of = [](const std::vector<double>& values) {
        double average = mean(values);
        double sum = 0;
        for (double value : values)
            sum += (value - average) * (value - average);
        return Spread{average, std::sqrt(sum / static_cast<double>(values.size() - 1))};
    };
    auto spread_by = [&](const auto& sample_value) {
        std::vector<double> values;
        for (std::size_t i = 0; i < samples.size(); ++i)
            values.push_back(sample_value(i));
        return spread_of(values);
    };
    auto spread = [&](const std::string& name) {
        return spread_by([&](std::size_t i) { return value_of(i, name); });
    };
    auto offset = [&](const std::string& phase) {
        return spread_by([&](std::size_t i) { return value_of(i, phase + "_delay_ps") - value_of(i, phase + "_ideal_ps"); });
    };

    PhaseSummary summary{samples.size(), phases, {}, 0, 0, {}, {}, {}, {}, {}, {}};
    for (std::size_t k = 0; k < phases; ++k) {
        auto error = spread("gap" + std::to_string(k) + "_error_ps");
        double bound = std::abs(error.mean) + 3 * error.sigma;
        summary.gaps.push_back({error, bound});
        if (k == 0 || bound > summary.worst_bound) {
            summary.worst_gap = k;
            summary.worst_bound = bound;
        }

        std::string phase = "out" + std::to_string(k);
        summary.delay.push_back(spread(phase + "_delay_ps"));
        summary.offset.push_back(offset(phase));
        summary.duty.push_back(spread(phase + "_duty_pct"));
        summary.rise.push_back(spread(phase + "_rise_ps"));
        summary.fall.push_back(spread(phase + "_fall_ps"));
    }

    auto duty_error = spread("duty_error_pct");
    summary.duty_error = {duty_error, duty_error.mean + 3 * duty_error.sigma};

    for (const auto& sample : samples)
        if (sample.count("gap" + std::to_string(phases) + "_error_ps"))
            throw std::runtime_error("a sample holds more than " + std::to_string(phases) + " gaps");
    return summary;
}

void write_phase_summary(std::ostream& output, const PhaseSummary& summary)
{
    output << "samples = " << summary.samples << "\n";
    for (std::size_t k = 0; k < summary.gaps.size(); ++k) {
        std::string gap = "gap" + std::to_string(k);
        const auto& figures = summary.gaps[k];
        output << gap << "_mean_ps = " << format("%.4f", figures.error.mean) << "\n"
               << gap << "_sigma_ps = " << format("%.4f", figures.error.sigma) << "\n"
               << gap << "_bound_ps = " << format("%.4f", figures.bound) << "\n";
    }
    output << "worst_gap = " << summary.worst_gap << "\n"
           << "worst_gap_bound_ps = " << format("%.4f", summary.worst_bound) << "\n"
           << "duty_error_mean_pct = " << format("%.4f", summary.duty_error.error.mean) << "\n"
           << "duty_error_sigma_pct = " << format("%.4f", summary.duty_error.error.sigma) << "\n"
           << "duty_error_bound_pct = " << format("%.4f", summary.duty_error.bound) << "\n";

    auto line = [&](const std::string& name, const Spread& spread, const char* unit) {
        output << name << "_mean_" << unit << " = " << format("%.4f", spread.mean) << "\n"
               << name << "_sigma_" << unit << " = " << format("%.4f", spread.sigma) << "\n";
    };
    for (std::size_t k = 0; k < summary.delay.size(); ++k) {
        std::string phase = "out" + std::to_string(k);
        line(phase + "_delay", summary.delay[k], "ps");
        line(phase + "_offset", summary.offset[k], "ps");
        line(phase + "_duty", summary.duty[k], "pct");
        line(phase + "_rise", summary.rise[k], "ps");
        line(phase + "_fall", summary.fall[k], "ps");
    }
}

}
