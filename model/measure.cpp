#include "edges.hpp"
#include "measures.hpp"
#include "phases.hpp"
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
    "  measure phases FILE --vdd V --from S --cycles N [--signals NAME,NAME,...]\n"
    "  measure phase-summary FILE... --samples N [--phases K]\n"
    "\n"
    "FILE is an ngspice wrdata file written with wr_singlescale and wr_vecnames. Edges are rising\n"
    "crossings of the threshold, linearly interpolated. The threshold defaults to half of the signal's\n"
    "maximum (within the window for freq). phase takes t_div - t_ref in ps to the nearest rising edge of\n"
    "div for every reference edge that lies within the span of the divided edges, prints the\n"
    "peak-to-peak over the last K cycles (default 16) and writes one row a cycle to --table, with\n"
    "cycles numbered by reference edge from 0. edges lists the rising edges of a signal, one time\n"
    "in seconds a line under the header time_s.\n"
    "\n"
    "phases takes the outputs in the order given (default v(out0) to v(out7)) over N cycles of the first\n"
    "output from its first rising edge after S, and prints each output's mean delay after the first's\n"
    "rising edge (in 0 to one period) with its ideal, its duty and its 20 to 80% rise and fall, each\n"
    "adjacent gap's error against a period over the number of outputs (the last gap runs to the first\n"
    "output's next edge), the largest absolute gap error, and the largest abs(duty - 50%) over the\n"
    "outputs. phase-summary reads the figures that phases printed for each of N samples, one file a\n"
    "sample, and prints each gap's mean, sigma and abs(mean) + 3 sigma, the worst of those, the duty\n"
    "error's mean, sigma and mean + 3 sigma, and each output's figures with their sigma.\n";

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
    std::vector<std::string> files;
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

Arguments parse(int argc, char** argv, const std::set<std::string>& allowed, bool many_files = false)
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
        } else if (arguments.file.empty() || many_files) {
            if (arguments.file.empty())
                arguments.file = word;
            arguments.files.push_back(word);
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

std::vector<std::string> split_names(const std::string& text)
{
    std::vector<std::string> names;
    std::size_t position = 0;
    while (true) {
        auto comma = text.find(',', position);
        names.push_back(text.substr(position, comma == std::string::npos ? std::string::npos : comma - position));
        if (names.back().empty())
            throw UsageError("--signals has an empty name");
        if (comma == std::string::npos)
            return names;
        position = comma + 1;
    }
}

int run_phases(const Arguments& arguments)
{
    auto vdd = arguments.number("vdd");
    auto from = arguments.number("from");
    auto cycles = arguments.count("cycles");
    if (!vdd || !from || !cycles)
        throw UsageError("phases needs --vdd, --from and --cycles");
    if (!(*vdd > 0))
        throw UsageError("--vdd must be positive");
    if (*cycles < 1)
        throw UsageError("--cycles must be at least 1");

    std::vector<std::string> names;
    if (auto text = arguments.text("signals"))
        names = split_names(*text);
    else
        for (int k = 0; k < 8; ++k)
            names.push_back("v(out" + std::to_string(k) + ")");
    if (names.size() < 2)
        throw UsageError("--signals needs at least two names");

    auto waveform = magvane::read_wrdata(arguments.file);
    std::vector<magvane::PhaseTrace> outputs;
    for (const auto& name : names)
        outputs.push_back({name, &waveform.column(name)});

    auto figures = magvane::measure_phases(waveform.time(), outputs, *vdd, *from, *cycles);
    magvane::write_phase_figures(std::cout, figures);
    return 0;
}

int run_phase_summary(const Arguments& arguments)
{
    auto samples = arguments.count("samples");
    if (!samples)
        throw UsageError("phase-summary needs --samples");
    std::size_t phases = arguments.count("phases").value_or(8);
    if (arguments.files.size() != *samples)
        throw std::runtime_error(std::to_string(arguments.files.size()) + " sample files, " +
                                 std::to_string(*samples) + " expected");

    std::vector<magvane::SampleFigures> figures;
    for (const auto& path : arguments.files)
        figures.push_back(magvane::read_sample_figures(path));
    magvane::write_phase_summary(std::cout, magvane::summarise_phases(figures, phases));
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
        if (command == "phases")
            return run_phases(parse(argc, argv, {"vdd", "from", "cycles", "signals"}));
        if (command == "phase-summary")
            return run_phase_summary(parse(argc, argv, {"samples", "phases"}, true));
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::cerr << "measure: " << error.what() << "\n\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "measure: " << error.what() << "\n";
        return 1;
    }
}
