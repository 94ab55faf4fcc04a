#include "edges.hpp"
#include "measures.hpp"
#include "waveform.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage:\n"
    "  measure freq FILE --signal NAME [--threshold V] [--from S] [--to S]\n"
    "  measure phase FILE --ref NAME --div NAME [--threshold V] [--last K] [--table PATH]\n"
    "  measure edges FILE --signal NAME [--threshold V]\n"
    "\n"
    "FILE is an ngspice wrdata file written with wr_singlescale and wr_vecnames. Edges are rising\n"
    "crossings of the threshold, linearly interpolated. The threshold defaults to half of the signal's\n"
    "maximum (within the window for freq). phase takes t_div - t_ref in ps to the nearest rising edge of\n"
    "div for every reference edge that lies within the span of the divided edges, prints the\n"
    "peak-to-peak over the last K cycles (default 16) and writes one row a cycle to --table, with\n"
    "cycles numbered by reference edge from 0. edges lists the rising edges of a signal, one time\n"
    "in seconds a line under the header time_s.\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// spice scale suffixes are accepted (--from 200n)
std::optional<double> spice_number(const std::string& text)
{
    static const std::pair<const char*, double> scales[] = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};

    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || errno != 0 || !std::isfinite(value))
        return std::nullopt;

    std::string suffix = end;
    for (auto& c : suffix)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (suffix.empty())
        return value;
    for (const auto& [name, scale] : scales)
        if (suffix == name)
            return value * scale;
    return std::nullopt;
}

struct Arguments {
    std::string command;
    std::string file;
    std::map<std::string, std::string> options;

    std::optional<std::string> text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            return std::nullopt;
        return found->second;
    }

    std::string required(const std::string& name) const
    {
        auto value = text(name);
        if (!value)
            throw UsageError("missing --" + name);
        return *value;
    }

    std::optional<double> number(const std::string& name) const
    {
        auto value = text(name);
        if (!value)
            return std::nullopt;
        auto parsed = spice_number(*value);
        if (!parsed)
            throw UsageError("--" + name + " needs a number, got '" + *value + "'");
        return parsed;
    }

    std::optional<std::size_t> count(const std::string& name) const
    {
        auto value = text(name);
        if (!value)
            return std::nullopt;
        errno = 0;
        char* end = nullptr;
        unsigned long long parsed = std::strtoull(value->c_str(), &end, 10);
        if (value->empty() || (*value)[0] == '-' || *end != '\0' || errno != 0)
            throw UsageError("--" + name + " needs a whole number, got '" + *value + "'");
        return static_cast<std::size_t>(parsed);
    }
};

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed)
{
    Arguments arguments;
    arguments.command = argv[1];

    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            std::string name = word.substr(2);
            if (!allowed.count(name))
                throw UsageError("unknown option " + word + " for " + arguments.command);
            if (i + 1 >= argc)
                throw UsageError(word + " needs a value");
            if (arguments.options.count(name))
                throw UsageError(word + " given twice");
            arguments.options[name] = argv[++i];
        } else if (arguments.file.empty()) {
            arguments.file = word;
        } else {
            throw UsageError("unexpected argument '" + word + "'");
        }
    }

    if (arguments.file.empty())
        throw UsageError("missing FILE");
    return arguments;
}

std::string format(const char* pattern, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

int run_frequency(const Arguments& arguments)
{
    double from = arguments.number("from").value_or(-std::numeric_limits<double>::infinity());
    double to = arguments.number("to").value_or(std::numeric_limits<double>::infinity());
    if (!(from < to))
        throw UsageError("--from must lie before --to");

    auto waveform = magvane::read_wrdata(arguments.file);
    const auto& signal = waveform.column(arguments.required("signal"));
    double threshold = arguments.number("threshold").value_or(magvane::half_max(waveform.time(), signal, from, to));

    auto crossings = magvane::find_crossings(waveform.time(), signal, threshold, magvane::Edge::rising);
    auto result = magvane::frequency(crossings, from, to);

    std::cout << "frequency_hz = " << format("%.12g", result.hertz) << "\n"
              << "cycles = " << result.cycles << "\n";
    return 0;
}

int run_phase(const Arguments& arguments)
{
    std::size_t last = arguments.count("last").value_or(16);
    if (last < 2)
        throw UsageError("--last must be at least 2");

    auto waveform = magvane::read_wrdata(arguments.file);
    const auto& time = waveform.time();
    const auto& reference = waveform.column(arguments.required("ref"));
    const auto& divided = waveform.column(arguments.required("div"));
    auto threshold = arguments.number("threshold");
    double reference_threshold = threshold.value_or(magvane::half_max(time, reference));
    double divided_threshold = threshold.value_or(magvane::half_max(time, divided));

    auto reference_edges = magvane::find_crossings(time, reference, reference_threshold, magvane::Edge::rising);
    auto divided_edges = magvane::find_crossings(time, divided, divided_threshold, magvane::Edge::rising);
    if (reference_edges.empty() || divided_edges.empty())
        throw std::runtime_error("too few edges: " + std::to_string(reference_edges.size()) + " on ref, " +
                                 std::to_string(divided_edges.size()) + " on div");

    auto errors = magvane::phase_errors(reference_edges, divided_edges);
    std::vector<double> values;
    for (const auto& error : errors)
        values.push_back(error.error * 1e12);
    double peak_to_peak = magvane::peak_to_peak(values, last);

    if (auto path = arguments.text("table")) {
        std::ofstream table(*path);
        magvane::write_phase_table(table, errors);
        table.close();
        if (!table)
            throw std::runtime_error(*path + ": cannot write table");
    }

    std::cout << "pp_ps = " << format("%.6f", peak_to_peak) << "\n"
              << "cycles = " << errors.size() << "\n";
    return 0;
}

int run_edges(const Arguments& arguments)
{
    auto waveform = magvane::read_wrdata(arguments.file);
    const auto& signal = waveform.column(arguments.required("signal"));
    double threshold = arguments.number("threshold").value_or(magvane::half_max(waveform.time(), signal));
    auto crossings = magvane::find_crossings(waveform.time(), signal, threshold, magvane::Edge::rising);
    if (crossings.size() < 2)
        throw std::runtime_error("too few edges: " + std::to_string(crossings.size()) + " on " + arguments.required("signal"));

    std::cout << "time_s\n";
    for (double time : crossings)
        std::cout << format("%.12e", time) << "\n";
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc >= 2 && (std::strcmp(argv[1], "--help") == 0 || std::strcmp(argv[1], "-h") == 0)) {
        std::cout << usage;
        return 0;
    }

    try {
        if (argc < 2)
            throw UsageError("missing command");

        std::string command = argv[1];
        if (command == "freq")
            return run_frequency(parse(argc, argv, {"signal", "threshold", "from", "to"}));
        if (command == "phase")
            return run_phase(parse(argc, argv, {"ref", "div", "threshold", "last", "table"}));
        if (command == "edges")
            return run_edges(parse(argc, argv, {"signal", "threshold"}));
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::cerr << "measure: " << error.what() << "\n\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "measure: " << error.what() << "\n";
        return 1;
    }
}
