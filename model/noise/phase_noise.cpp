#include "edges.hpp"
#include "noise.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <toml++/toml.hpp>

using namespace magvane;
using namespace magvane::noise;

namespace {

const char* usage =
    "usage: phase_noise target PARAMS [--fine F]\n"
    "       phase_noise isf --kicked FILE --unkicked FILE --kicks FILE --signals A,B --threshold V --guard S --table OUT\n"
    "                       [--fold GROUP,...]\n"
    "       phase_noise samples FILE --signal S --threshold V --points N --columns A,B\n"
    "       phase_noise cycle FILE --signal S --threshold V --from T --columns A,B\n"
    "       phase_noise estimate --isf FILE --devices FILE --fm FILE --low HZ --high HZ --fm-high HZ --offset HZ\n"
    "                            [--parts OUT]\n"
    "       phase_noise sensitivity --base F,VN,VP --vn-step F,VN,VP --vp-step F,VN,VP\n"
    "       phase_noise carry --parts FILE --simulated FILE --reference FINE --to F,VN,VP --vdd V\n"
    "       phase_noise contributions FILE (--group NAME=PATH... | --instances yes)\n"
    "       phase_noise worst RESULTS\n";

struct Arguments {
    std::vector<std::string> positional;
    std::multimap<std::string, std::string> options;

    std::string text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw std::runtime_error("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        std::size_t used = 0;
        double result = 0;
        try {
            result = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || !std::isfinite(result))
            throw std::runtime_error("--" + name + " is not a number: '" + value + "'");
        return result;
    }
};

Arguments parse(int argc, char** argv, int first)
{
    Arguments arguments;
    for (int i = first; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            if (i + 1 >= argc)
                throw std::runtime_error(word + " needs a value");
            arguments.options.emplace(word.substr(2), argv[++i]);
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

std::vector<std::string> list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    if (items.empty())
        throw std::runtime_error("empty list");
    return items;
}

std::vector<double> numbers(const std::string& text, std::size_t expected)
{
    std::vector<double> values;
    for (const auto& item : list(text)) {
        std::size_t used = 0;
        double value = std::stod(item, &used);
        if (used != item.size() || !std::isfinite(value))
            throw std::runtime_error("not a number: '" + item + "'");
        values.push_back(value);
    }
    if (values.size() != expected)
        throw std::runtime_error("expected " + std::to_string(expected) + " numbers in '" + text + "'");
    return values;
}

std::string one_file(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("expected one input file");
    return arguments.positional.front();
}

std::vector<double> toml_numbers(const toml::table& table, const std::string& key, const std::string& where)
{
    auto array = table[key].as_array();
    if (!array)
        throw std::runtime_error(where + "." + key + " is missing or not an array");
    std::vector<double> values;
    for (const auto& element : *array) {
        auto value = element.value<double>();
        if (!value || !std::isfinite(*value))
            throw std::runtime_error(where + "." + key + " holds a value that is not a number");
        values.push_back(*value);
    }
    return values;
}

double toml_number(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<double>();
    if (!value || !std::isfinite(*value))
        throw std::runtime_error(where + "." + key + " is missing or not a number");
    return *value;
}

int target(const Arguments& arguments)
{
    toml::table params;
    try {
        params = toml::parse_file(one_file(arguments));
    } catch (const toml::parse_error& problem) {
        throw std::runtime_error(one_file(arguments) + ": " + std::string(problem.description()));
    }
    auto section = params["target"].as_table();
    if (!section)
        throw std::runtime_error("no [target] table");
    double wanted = toml_number(*section, "frequency_hz", "target");
    double band = toml_number(*section, "band", "target");
    auto fine = toml_numbers(*section, "fine", "target");
    auto hertz = toml_numbers(*section, "hz", "target");
    if (fine.size() < 2 || fine.size() != hertz.size())
        throw std::runtime_error("target.fine and target.hz must have the same length, at least two");
    for (std::size_t i = 1; i < fine.size(); ++i)
        if (!(fine[i] > fine[i - 1]) || !(hertz[i] > hertz[i - 1]))
            throw std::runtime_error("target.fine and target.hz must both ascend");

    auto interpolate = [&](const std::vector<double>& x, const std::vector<double>& y, double at) {
        std::size_t i = 1;
        while (i + 1 < x.size() && at > x[i])
            ++i;
        return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1]);
    };

    std::cout << std::setprecision(10);
    if (arguments.options.count("fine")) {
        double code = arguments.number("fine");
        std::cout << "frequency_hz " << interpolate(fine, hertz, code) << "\n";
        return 0;
    }
    if (wanted < hertz.front() || wanted > hertz.back())
        throw std::runtime_error("target.hz does not span target.frequency_hz");
    long code = std::lround(interpolate(hertz, fine, wanted));
    std::cout << "band " << std::lround(band) << "\nfine " << code << "\nfrequency_hz "
              << interpolate(fine, hertz, static_cast<double>(code)) << "\n";
    return 0;
}

int isf(const Arguments& arguments)
{
    Waveform kicked = read_wrdata(arguments.text("kicked"));
    Waveform unkicked = read_wrdata(arguments.text("unkicked"));
    double threshold = arguments.number("threshold");
    auto signals = list(arguments.text("signals"));

    std::vector<Crossings> edges;
    for (const auto& signal : signals)
        for (Edge edge : {Edge::rising, Edge::falling})
            edges.push_back({find_crossings(kicked.time(), kicked.column(signal), threshold, edge),
                             find_crossings(unkicked.time(), unkicked.column(signal), threshold, edge)});
    auto reference = find_crossings(unkicked.time(), unkicked.column(signals.front()), threshold, Edge::rising);

    Table table = Table::read(arguments.text("kicks"));
    std::vector<Kick> kicks;
    for (std::size_t r = 0; r < table.rows(); ++r)
        kicks.push_back({table.text(r, "group"), table.number(r, "time"), table.number(r, "charge")});

    auto samples = impulse_sensitivity(edges, reference, kicks, arguments.number("guard"));
    if (arguments.options.count("fold"))
        for (const auto& group : list(arguments.text("fold")))
            samples = fold_half(samples, group);

    std::ofstream output(arguments.text("table"));
    output << std::setprecision(8) << "group phase sensitivity\n";
    for (const auto& sample : samples)
        output << sample.group << " " << sample.phase << " " << sample.sensitivity << "\n";
    if (!output)
        throw std::runtime_error("cannot write " + arguments.text("table"));

    std::map<std::string, std::pair<double, double>> sums;
    std::map<std::string, int> counts;
    for (const auto& sample : samples) {
        sums[sample.group].first += sample.sensitivity;
        sums[sample.group].second += sample.sensitivity * sample.sensitivity;
        ++counts[sample.group];
    }
    std::cout << std::setprecision(6) << "group mean_rad_per_c rms_rad_per_c\n";
    for (const auto& [group, sum] : sums)
        std::cout << group << " " << sum.first / counts[group] << " " << std::sqrt(sum.second / counts[group]) << "\n";
    return 0;
}

// rising crossings of the signal from the given time, at least two
std::vector<double> cycles_of(const Waveform& waveform, const Arguments& arguments, double from)
{
    auto crossings = find_crossings(waveform.time(), waveform.column(arguments.text("signal")),
                                    arguments.number("threshold"), Edge::rising);
    crossings.erase(crossings.begin(), std::lower_bound(crossings.begin(), crossings.end(), from));
    if (crossings.size() < 2)
        throw std::runtime_error("fewer than two rising crossings of " + arguments.text("signal"));
    return crossings;
}

double value_at(const Waveform& waveform, const std::string& column, double time)
{
    const auto& t = waveform.time();
    const auto& v = waveform.column(column);
    auto upper = std::lower_bound(t.begin(), t.end(), time);
    if (upper == t.begin() || upper == t.end())
        throw std::runtime_error("time outside the waveform");
    std::size_t i = static_cast<std::size_t>(upper - t.begin());
    return v[i - 1] + (v[i] - v[i - 1]) * (time - t[i - 1]) / (t[i] - t[i - 1]);
}

int samples(const Arguments& arguments)
{
    Waveform waveform = read_wrdata(one_file(arguments));
    auto crossings = cycles_of(waveform, arguments, waveform.time().front());
    double start = crossings[crossings.size() - 2];
    double period = crossings.back() - start;
    auto columns = list(arguments.text("columns"));
    int points = static_cast<int>(arguments.number("points"));
    if (points < 4)
        throw std::runtime_error("--points must be at least 4");

    std::cout << std::setprecision(8) << "phase";
    for (const auto& column : columns)
        std::cout << " " << column;
    std::cout << "\n";
    for (int i = 0; i < points; ++i) {
        double phase = (i + 0.5) / points;
        std::cout << phase;
        for (const auto& column : columns)
            std::cout << " " << value_at(waveform, column, start + phase * period);
        std::cout << "\n";
    }
    return 0;
}

int cycle(const Arguments& arguments)
{
    Waveform waveform = read_wrdata(one_file(arguments));
    auto crossings = cycles_of(waveform, arguments, arguments.number("from"));
    double start = crossings.front(), stop = crossings.back();
    std::cout << std::setprecision(10) << "frequency_hz "
              << static_cast<double>(crossings.size() - 1) / (stop - start) << "\n";

    const auto& t = waveform.time();
    for (const auto& column : list(arguments.text("columns"))) {
        double area = 0;
        for (std::size_t i = 1; i < t.size(); ++i) {
            double a = std::max(t[i - 1], start), b = std::min(t[i], stop);
            if (b > a)
                area += (b - a) * 0.5 * (value_at(waveform, column, a) + value_at(waveform, column, b));
        }
        std::cout << column << " " << area / (stop - start) << "\n";
    }
    return 0;
}

int estimate(const Arguments& arguments)
{
    Frequencies frequencies{arguments.number("low"), arguments.number("high"), arguments.number("offset")};
    Frequencies modulation{arguments.number("low"), arguments.number("fm-high"), arguments.number("offset")};

    Table isf_table = Table::read(arguments.text("isf"));
    std::vector<IsfSample> isf;
    for (std::size_t r = 0; r < isf_table.rows(); ++r)
        isf.push_back({isf_table.text(r, "group"), isf_table.number(r, "phase"), isf_table.number(r, "sensitivity")});

    Table devices = Table::read(arguments.text("devices"));
    std::vector<std::string> order;
    std::map<std::string, DeviceCycle> cycles;
    for (std::size_t r = 0; r < devices.rows(); ++r) {
        std::string key = devices.text(r, "source") + "/" + devices.text(r, "device");
        DeviceCycle entry{devices.text(r, "source"), devices.text(r, "group"), devices.text(r, "polarity"),
                          devices.number(r, "length_um"), devices.number(r, "count"), {}, {}, {}};
        auto found = cycles.find(key);
        if (found == cycles.end()) {
            order.push_back(key);
            found = cycles.emplace(key, entry).first;
        } else if (found->second.group != entry.group || found->second.polarity != entry.polarity ||
                   found->second.length_um != entry.length_um || found->second.count != entry.count) {
            throw std::runtime_error("device " + key + " changes its group, polarity, length or count");
        }
        found->second.phase.push_back(devices.number(r, "phase"));
        found->second.at_low.push_back(devices.number(r, "low"));
        found->second.at_high.push_back(devices.number(r, "high"));
    }

    std::vector<Part> parts;
    for (const auto& key : order)
        parts.push_back(through_isf(isf, cycles.at(key), frequencies));

    Table fm = Table::read(arguments.text("fm"));
    for (std::size_t r = 0; r < fm.rows(); ++r)
        parts.push_back(through_frequency(fm.text(r, "source"), fm.number(r, "low"), fm.number(r, "high"), modulation));

    if (arguments.options.count("parts")) {
        std::ofstream output(arguments.text("parts"));
        output << std::setprecision(8) << "source polarity length_um thermal flicker\n";
        for (const auto& part : parts)
            output << part.source << " " << (part.polarity.empty() ? "-" : part.polarity) << " " << part.length_um << " "
                   << part.thermal << " " << part.flicker << "\n";
        if (!output)
            throw std::runtime_error("cannot write " + arguments.text("parts"));
    }

    std::vector<std::string> sources;
    std::map<std::string, std::pair<double, double>> sums;
    for (const auto& part : parts) {
        if (!sums.count(part.source))
            sources.push_back(part.source);
        sums[part.source].first += part.thermal;
        sums[part.source].second += part.flicker;
    }
    std::cout << std::fixed << std::setprecision(2) << "source thermal_dbc flicker_dbc\n";
    for (const auto& source : sources)
        std::cout << source << " " << dbc(sums[source].first) << " " << dbc(sums[source].second) << "\n";
    return 0;
}

// the simulated table has one row per code and source: fine source frequency_hz vn vp flicker_dbc
int carry_to(const Arguments& arguments)
{
    auto to = numbers(arguments.text("to"), 3);
    double vdd = arguments.number("vdd");
    std::string reference_fine = arguments.text("reference");

    // each source follows the control of its larger flicker part at the reference code
    Table parts = Table::read(arguments.text("parts"));
    std::vector<std::string> sources;
    std::map<std::string, std::pair<std::string, double>> leading;
    for (std::size_t r = 0; r < parts.rows(); ++r) {
        std::string polarity = parts.text(r, "polarity");
        if (polarity == "-")
            continue;
        if (polarity != "n" && polarity != "p")
            throw std::runtime_error("polarity must be n or p, not '" + polarity + "'");
        std::string source = parts.text(r, "source");
        double flicker = parts.number(r, "flicker");
        if (!leading.count(source))
            sources.push_back(source);
        if (!leading.count(source) || flicker > leading[source].second)
            leading[source] = {polarity, flicker};
    }
    if (sources.empty())
        throw std::runtime_error("no ring parts to carry");

    Table simulated = Table::read(arguments.text("simulated"));
    std::cout << std::fixed << std::setprecision(3) << "source flicker_dbc threshold_v\n";
    for (const auto& source : sources) {
        bool nmos = leading[source].first == "n";
        auto point = [&](std::size_t r) {
            double drive = nmos ? simulated.number(r, "vn") : vdd - simulated.number(r, "vp");
            return CodePoint{simulated.number(r, "frequency_hz"), drive, std::pow(10, simulated.number(r, "flicker_dbc") / 10)};
        };
        std::optional<CodePoint> reference;
        std::vector<CodePoint> others;
        for (std::size_t r = 0; r < simulated.rows(); ++r) {
            if (simulated.text(r, "source") != source)
                continue;
            if (simulated.text(r, "fine") == reference_fine)
                reference = point(r);
            else
                others.push_back(point(r));
        }
        if (!reference)
            throw std::runtime_error("no simulated " + source + " at fine " + reference_fine);
        double threshold = fit_threshold(*reference, others);
        double flicker = carry(*reference, threshold, to[0], nmos ? to[1] : vdd - to[2]);
        std::cout << source << " " << std::setprecision(2) << dbc(flicker) << " " << std::setprecision(4) << threshold << "\n";
    }
    return 0;
}

int sensitivity(const Arguments& arguments)
{
    auto base = numbers(arguments.text("base"), 3);
    auto vn_step = numbers(arguments.text("vn-step"), 3);
    auto vp_step = numbers(arguments.text("vp-step"), 3);
    Gain gain = control_gain({base[0], base[1], base[2]}, {vn_step[0], vn_step[1], vn_step[2]},
                             {vp_step[0], vp_step[1], vp_step[2]});
    std::cout << std::setprecision(8) << "kvn_hz_per_v " << gain.vn << "\nkvp_hz_per_v " << gain.vp << "\n";
    return 0;
}

int contributions_of(const Arguments& arguments)
{
    // wrdata repeats the frequency scale as a vector, so the table is read by name and the repeat is ignored
    Table table = Table::read(one_file(arguments));
    if (table.rows() != 2)
        throw std::runtime_error("the noise table must hold exactly two frequencies");
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    for (const auto& name : table.names()) {
        if (std::find(names.begin(), names.end(), name) != names.end())
            continue;
        names.push_back(name);
        columns.push_back({table.number(0, name), table.number(1, name)});
    }

    std::map<std::string, std::string> groups;
    for (auto [begin, end] = arguments.options.equal_range("group"); begin != end; ++begin) {
        auto equal = begin->second.find('=');
        if (equal == std::string::npos || equal == 0 || equal + 1 == begin->second.size())
            throw std::runtime_error("--group takes NAME=PATH");
        groups[begin->second.substr(0, equal)] = begin->second.substr(equal + 1);
    }
    // one group for each top-level instance, named after it
    if (arguments.options.count("instances"))
        for (const auto& name : names) {
            if (name.rfind("onoise.", 0) != 0)
                continue;
            auto first = name.find('.', 7);
            auto second = first == std::string::npos ? first : name.find('.', first + 1);
            if (second != std::string::npos)
                groups[name.substr(first + 1, second - first - 1)] = name.substr(first + 1, second - first);
        }
    if (groups.empty())
        throw std::runtime_error("no --group given and no instances found");

    auto sums = contributions(names, columns, groups);
    std::cout << std::setprecision(8) << "source low high\n";
    for (const auto& [group, path] : groups)
        std::cout << group << " " << sums[group][0] << " " << sums[group][1] << "\n";
    std::cerr << "other " << sums["other"][0] << " " << sums["other"][1] << "\n";
    return 0;
}

int worst_of(const Arguments& arguments)
{
    Table table = Table::read(one_file(arguments));
    std::vector<Result> results;
    for (std::size_t r = 0; r < table.rows(); ++r)
        results.push_back({table.text(r, "code"), table.text(r, "source"), table.number(r, "thermal_dbc"),
                           table.number(r, "flicker_dbc")});
    Worst answer = worst(results);
    std::cout << std::fixed << std::setprecision(2) << "worst_code " << answer.code << "\nworst_dbc " << answer.code_dbc
              << "\nworst_source " << answer.source << "\nworst_source_dbc " << answer.source_dbc << "\n";
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        Arguments arguments = parse(argc, argv, 2);
        if (command == "target")
            return target(arguments);
        if (command == "isf")
            return isf(arguments);
        if (command == "samples")
            return samples(arguments);
        if (command == "cycle")
            return cycle(arguments);
        if (command == "estimate")
            return estimate(arguments);
        if (command == "carry")
            return carry_to(arguments);
        if (command == "sensitivity")
            return sensitivity(arguments);
        if (command == "contributions")
            return contributions_of(arguments);
        if (command == "worst")
            return worst_of(arguments);
        std::cerr << usage;
        return 2;
    } catch (const std::exception& problem) {
        std::cerr << "phase_noise " << command << ": " << problem.what() << "\n";
        return 1;
    }
}
