#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

namespace magvane::noise {

namespace {

const double pi = 3.14159265358979323846;

std::runtime_error error(const std::string& source, std::size_t line, const std::string& message)
{
    return std::runtime_error(source + ":" + std::to_string(line) + ": " + message);
}

bool finite_number(const std::string& text, double& value)
{
    std::size_t used = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    return used == text.size() && std::isfinite(value);
}

double mean_shift(const std::vector<Crossings>& edges, double from, double to, std::size_t& count)
{
    double sum = 0;
    count = 0;
    for (const auto& node : edges)
        for (std::size_t i = 0; i < node.unkicked.size(); ++i)
            if (node.unkicked[i] >= from && node.unkicked[i] < to) {
                sum += node.kicked[i] - node.unkicked[i];
                ++count;
            }
    return count ? sum / count : 0;
}

double wrap(double phase)
{
    phase -= std::floor(phase);
    return phase >= 1 ? 0 : phase;
}

}

Table Table::read(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << input.rdbuf();
    return parse(text.str(), path);
}

Table Table::parse(const std::string& text, const std::string& source)
{
    Table table;
    table.source_ = source;
    std::istringstream input(text);
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word)
            words.push_back(word);
        if (words.empty() || words.front().front() == '#')
            continue;
        if (table.names_.empty()) {
            table.names_ = words;
            continue;
        }
        if (words.size() != table.names_.size())
            throw error(source, number,
                        "expected " + std::to_string(table.names_.size()) + " fields, found " + std::to_string(words.size()));
        table.rows_.push_back(words);
        table.lines_.push_back(number);
    }
    if (table.names_.empty())
        throw std::runtime_error(source + ": no header line");
    if (table.rows_.empty())
        throw std::runtime_error(source + ": no rows");
    return table;
}

std::size_t Table::index(const std::string& column) const
{
    auto found = std::find(names_.begin(), names_.end(), column);
    if (found == names_.end())
        throw std::runtime_error(source_ + ": no column '" + column + "'");
    return static_cast<std::size_t>(found - names_.begin());
}

const std::string& Table::text(std::size_t row, const std::string& column) const
{
    return rows_.at(row).at(index(column));
}

double Table::number(std::size_t row, const std::string& column) const
{
    double value = 0;
    if (!finite_number(text(row, column), value))
        throw error(source_, lines_.at(row), "not a finite number in column '" + column + "': '" + text(row, column) + "'");
    return value;
}

std::vector<IsfSample> impulse_sensitivity(const std::vector<Crossings>& edges, const std::vector<double>& reference,
                                           const std::vector<Kick>& kicks, double guard)
{
    if (edges.empty())
        throw std::invalid_argument("no ring node crossings");
    if (reference.size() < 3)
        throw std::invalid_argument("the unkicked run has fewer than three rising crossings");
    if (kicks.size() < 2)
        throw std::invalid_argument("at least two kicks are needed");

    double period = (reference.back() - reference.front()) / static_cast<double>(reference.size() - 1);
    for (const auto& node : edges) {
        if (node.kicked.size() != node.unkicked.size())
            throw std::runtime_error("the kicked and unkicked runs have different numbers of crossings");
        for (std::size_t i = 0; i < node.kicked.size(); ++i)
            if (std::abs(node.kicked[i] - node.unkicked[i]) > period / 8)
                throw std::runtime_error("a kick moved an edge by more than an eighth of a period");
    }

    std::vector<Kick> sorted = kicks;
    std::sort(sorted.begin(), sorted.end(), [](const Kick& a, const Kick& b) { return a.time < b.time; });

    double last_edge = 0;
    for (const auto& node : edges)
        if (!node.unkicked.empty())
            last_edge = std::max(last_edge, node.unkicked.back());

    std::vector<IsfSample> samples;
    for (std::size_t k = 0; k < sorted.size(); ++k) {
        const Kick& kick = sorted[k];
        if (kick.charge == 0 || !std::isfinite(kick.charge))
            throw std::invalid_argument("a kick has no charge");
        double end = k + 1 < sorted.size() ? sorted[k + 1].time : kick.time + (kick.time - sorted[k - 1].time);
        if (end - kick.time < 2 * period)
            throw std::invalid_argument("kicks are closer than two periods");
        if (end - guard > last_edge)
            throw std::runtime_error("the run ends before the last kick's reading");

        std::size_t before_count = 0, after_count = 0;
        double before = mean_shift(edges, kick.time - guard - period, kick.time - guard, before_count);
        double after = mean_shift(edges, end - guard - period, end - guard, after_count);
        if (before_count < 2 || after_count < 2)
            throw std::runtime_error("too few crossings around the kick at " + std::to_string(kick.time));

        double phase = wrap((kick.time - reference.front()) / period);
        samples.push_back({kick.group, phase, -2 * pi * (after - before) / (period * kick.charge)});
    }

    std::stable_sort(samples.begin(), samples.end(), [](const IsfSample& a, const IsfSample& b) {
        return a.group != b.group ? a.group < b.group : a.phase < b.phase;
    });
    return samples;
}

std::vector<IsfSample> fold_half(std::vector<IsfSample> samples, const std::string& group)
{
    std::vector<IsfSample> copies;
    for (const auto& sample : samples)
        if (sample.group == group)
            copies.push_back({group, wrap(sample.phase + 0.5), sample.sensitivity});
    if (copies.empty())
        throw std::invalid_argument("no samples of '" + group + "' to fold");
    samples.insert(samples.end(), copies.begin(), copies.end());
    std::stable_sort(samples.begin(), samples.end(), [](const IsfSample& a, const IsfSample& b) {
        return a.group != b.group ? a.group < b.group : a.phase < b.phase;
    });
    return samples;
}

Split split(double at_low, double at_high, const Frequencies& frequencies)
{
    if (!(frequencies.low > 0 && frequencies.high > frequencies.low && frequencies.offset > 0))
        throw std::invalid_argument("frequencies must satisfy 0 < low < high and offset > 0");
    if (!(at_low > 0 && at_high > 0) || !std::isfinite(at_low) || !std::isfinite(at_high))
        throw std::invalid_argument("noise densities must be positive and finite");
    if (at_high > at_low)
        return {at_low, 0};

    double coefficient = std::max(0.0, (at_low - at_high) / (1 / frequencies.low - 1 / frequencies.high));
    double white = at_high - coefficient / frequencies.high;
    if (white < -1e-9 * at_high)
        throw std::invalid_argument("the white part comes out negative");
    return {std::max(0.0, white), coefficient / frequencies.offset};
}

double isf_at(const std::vector<IsfSample>& isf, const std::string& group, double phase)
{
    std::vector<const IsfSample*> samples;
    for (const auto& sample : isf)
        if (sample.group == group)
            samples.push_back(&sample);
    if (samples.size() < 2)
        throw std::runtime_error("the ISF of '" + group + "' has fewer than two samples");
    std::sort(samples.begin(), samples.end(), [](auto a, auto b) { return a->phase < b->phase; });

    phase = wrap(phase);
    std::size_t n = samples.size();
    for (std::size_t i = 0; i < n; ++i) {
        const IsfSample* a = samples[i];
        const IsfSample* b = samples[(i + 1) % n];
        double start = a->phase;
        double stop = i + 1 < n ? b->phase : b->phase + 1;
        double at = phase < start ? phase + 1 : phase;
        if (at >= start && at <= stop)
            return stop > start ? a->sensitivity + (b->sensitivity - a->sensitivity) * (at - start) / (stop - start)
                                : a->sensitivity;
    }
    return samples.front()->sensitivity;
}

Part through_isf(const std::vector<IsfSample>& isf, const DeviceCycle& device, const Frequencies& frequencies)
{
    std::size_t n = device.phase.size();
    if (n < 4 || device.at_low.size() != n || device.at_high.size() != n)
        throw std::invalid_argument("device '" + device.source + "' needs at least four samples over the cycle");
    if (!(device.count > 0))
        throw std::invalid_argument("device '" + device.source + "' has no count");

    double white_sum = 0, flicker_sum = 0;
    for (std::size_t i = 0; i < n; ++i) {
        double sensitivity = isf_at(isf, device.group, device.phase[i]);
        Split parts = split(device.at_low[i], device.at_high[i], frequencies);
        white_sum += sensitivity * sensitivity * parts.white;
        flicker_sum += sensitivity * std::sqrt(parts.flicker);
    }
    double white = white_sum / n;
    double flicker = flicker_sum / n;
    double omega = 2 * pi * frequencies.offset;
    return {device.source, device.polarity, device.length_um, device.count * white / (2 * omega * omega),
            device.count * flicker * flicker / (2 * omega * omega)};
}

Part through_frequency(const std::string& source, double at_low, double at_high, const Frequencies& frequencies)
{
    Split parts = split(at_low, at_high, frequencies);
    double offset = frequencies.offset;
    return {source, "", 0, parts.white / (2 * offset * offset), parts.flicker / (2 * offset * offset)};
}

Gain control_gain(const Tuning& base, const Tuning& vn_step, const Tuning& vp_step)
{
    double a = vn_step.vn - base.vn, b = vn_step.vp - base.vp;
    double c = vp_step.vn - base.vn, d = vp_step.vp - base.vp;
    double determinant = a * d - b * c;
    if (!std::isfinite(determinant) || std::abs(determinant) < 1e-12)
        throw std::invalid_argument("the two steps do not move vn and vp apart");
    double first = vn_step.frequency - base.frequency, second = vp_step.frequency - base.frequency;
    return {(first * d - second * b) / determinant, (a * second - c * first) / determinant};
}

double carry(const CodePoint& reference, double threshold, double frequency, double drive)
{
    if (!(reference.frequency > 0 && frequency > 0 && reference.flicker > 0))
        throw std::invalid_argument("carry needs positive frequencies and flicker");
    if (reference.drive - threshold <= 0 || drive - threshold <= 0)
        throw std::invalid_argument("a control voltage is at or below p Vt, where the tuning-dependent equation does not hold");
    double ratio = frequency / reference.frequency;
    double drive_ratio = (reference.drive - threshold) / (drive - threshold);
    return reference.flicker * ratio * ratio * drive_ratio * drive_ratio;
}

double fit_threshold(const CodePoint& reference, const std::vector<CodePoint>& others)
{
    if (others.empty())
        throw std::invalid_argument("the threshold fit needs a second simulated code");
    double lowest = reference.drive;
    for (const auto& point : others) {
        if (!(point.flicker > 0) || !std::isfinite(point.flicker) || !std::isfinite(point.drive))
            throw std::invalid_argument("the threshold fit needs positive flicker at every code");
        lowest = std::min(lowest, point.drive);
    }

    const double step = 0.5e-3;
    double best = 0, best_error = std::numeric_limits<double>::infinity();
    for (double threshold = 0; threshold < lowest - 10 * step; threshold += step) {
        double error = 0;
        for (const auto& point : others) {
            double difference = std::log(carry(reference, threshold, point.frequency, point.drive) / point.flicker);
            error += difference * difference;
        }
        if (error < best_error) {
            best_error = error;
            best = threshold;
        }
    }
    if (!std::isfinite(best_error))
        throw std::invalid_argument("no threshold below the lowest drive");
    return best;
}

double dbc(double ratio)
{
    if (!(ratio > 0) || !std::isfinite(ratio))
        throw std::invalid_argument("phase noise must be positive and finite");
    return 10 * std::log10(ratio);
}

Worst worst(const std::vector<Result>& results)
{
    if (results.empty())
        throw std::invalid_argument("no results");

    std::vector<std::string> codes;
    std::map<std::string, double> totals;
    for (const auto& result : results) {
        if (!std::isfinite(result.thermal_dbc) || !std::isfinite(result.flicker_dbc))
            throw std::invalid_argument("a result is not a finite number");
        if (!totals.count(result.code))
            codes.push_back(result.code);
        totals[result.code] += std::pow(10, result.thermal_dbc / 10) + std::pow(10, result.flicker_dbc / 10);
    }

    Worst answer{codes.front(), dbc(totals[codes.front()]), "", 0};
    for (const auto& code : codes)
        if (dbc(totals[code]) > answer.code_dbc)
            answer = {code, dbc(totals[code]), "", 0};

    bool first = true;
    for (const auto& result : results) {
        if (result.code != answer.code)
            continue;
        double total = dbc(std::pow(10, result.thermal_dbc / 10) + std::pow(10, result.flicker_dbc / 10));
        if (first || total > answer.source_dbc) {
            answer.source = result.source;
            answer.source_dbc = total;
            first = false;
        }
    }
    return answer;
}

std::map<std::string, std::vector<double>> contributions(const std::vector<std::string>& names,
                                                         const std::vector<std::vector<double>>& columns,
                                                         const std::map<std::string, std::string>& groups)
{
    if (names.size() != columns.size() || columns.empty())
        throw std::invalid_argument("noise table has no columns");
    std::size_t rows = columns.front().size();

    std::set<std::string> known(names.begin(), names.end());
    std::map<std::string, std::vector<double>> sums;
    for (const auto& [group, path] : groups)
        sums[group].assign(rows, 0.0);
    sums["other"].assign(rows, 0.0);
    sums["sum"].assign(rows, 0.0);

    std::size_t totals = 0;
    const std::vector<double>* spectrum = nullptr;
    for (std::size_t c = 0; c < names.size(); ++c) {
        const std::string& name = names[c];
        if (name == "onoise_spectrum") {
            spectrum = &columns[c];
            continue;
        }
        if (name.rfind("onoise", 0) != 0 || name.size() < 8 || (name[6] != '.' && name[6] != '_'))
            continue;

        bool part = false;
        for (std::size_t cut = 7; cut < name.size() && !part; ++cut)
            if ((name[cut] == '.' || name[cut] == '_') && known.count(name.substr(0, cut)))
                part = true;
        if (part)
            continue;

        ++totals;
        std::string group = "other";
        for (const auto& [candidate, path] : groups)
            if (name.find("." + path) != std::string::npos)
                group = candidate;
        for (std::size_t r = 0; r < rows; ++r) {
            if (!(columns[c][r] >= 0))
                throw std::runtime_error("negative or undefined noise from " + name);
            sums[group][r] += columns[c][r];
            sums["sum"][r] += columns[c][r];
        }
    }
    if (!spectrum)
        throw std::runtime_error("no onoise_spectrum column");
    if (totals == 0)
        throw std::runtime_error("no per-device contributions (run noise with pts_per_summary)");
    for (std::size_t r = 0; r < rows; ++r)
        if (std::abs(sums["sum"][r] - (*spectrum)[r]) > 0.02 * (*spectrum)[r])
            throw std::runtime_error("per-device contributions do not add up to onoise_spectrum");
    for (const auto& [group, path] : groups)
        if (std::all_of(sums[group].begin(), sums[group].end(), [](double v) { return v == 0; }))
            throw std::runtime_error("no device of group '" + group + "' (path " + path + ") in the noise table");
    return sums;
}

}
