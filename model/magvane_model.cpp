#include "figures.hpp"
#include "lock_statistics.hpp"
#include "params.hpp"
#include "replay.hpp"
#include "step_response.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage:\n"
    "  magvane_model figures PARAMS [--step-rule adapt|seed|fixed:K|phase:S] [--families all|tracking|starts]\n"
    "  magvane_model step PARAMS --fine F --integral I --gear G --band B --ratio N --step-ps S --cycles K\n"
    "                --table OUT [--early 0|1] [--pending 0|1] [--before P]\n"
    "                [--error-ps E] [--decisions D1,D2,...] [--scale centre|table]\n"
    "  magvane_model compare MODEL_TABLE TRANSISTOR_TABLE --step-ps S\n"
    "  magvane_model statistics PARAMS --ratio N --cycles C [--seed S]\n"
    "  magvane_model replay PARAMS --codes CODES --edges EDGES --origin S --settle S --table OUT\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
};

Arguments parse(int argc, char** argv, const std::set<std::string>& known)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            std::string name = word.substr(2);
            if (!known.count(name))
                throw UsageError("unknown option " + word);
            if (i + 1 >= argc)
                throw UsageError(word + " needs a value");
            if (arguments.options.count(name))
                throw UsageError(word + " given twice");
            arguments.options[name] = argv[++i];
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

const std::string& required(const Arguments& arguments, const std::string& name)
{
    auto it = arguments.options.find(name);
    if (it == arguments.options.end())
        throw UsageError("--" + name + " is required");
    return it->second;
}

double number(const std::string& name, const std::string& text)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw UsageError("--" + name + " '" + text + "' is not a number");
    return value;
}

long whole(const std::string& name, const std::string& text)
{
    double value = number(name, text);
    if (value != std::floor(value))
        throw UsageError("--" + name + " '" + text + "' is not a whole number");
    return static_cast<long>(value);
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << value << '\n';
}

int run_figures(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw UsageError("figures takes one parameter file");
    auto params = magvane::load_params(arguments.positional[0]);
    magvane::FigureSizes sizes;
    if (auto rule = arguments.options.find("step-rule"); rule != arguments.options.end())
        magvane::parse_step_rule(rule->second, sizes);
    if (auto families = arguments.options.find("families"); families != arguments.options.end())
        magvane::parse_families(families->second, sizes);
    auto figures = magvane::compute_figures(params, sizes, std::cerr);

    std::cout.precision(6);
    for (const auto& [name, value] : figures.values)
        print(name, value);
    std::cerr << "jitter_rms_ps, input_jitter_ps, bandwidth_mhz, ring_pn_dbc and oscillator_pn_dbc "
                 "are estimates from simulated device noise (" << params.corner << ", " << params.netlist << ")\n";
    for (const auto& failure : figures.failures)
        std::cerr << "magvane_model: " << failure << '\n';
    return figures.failures.empty() ? 0 : 1;
}

int run_step(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw UsageError("step takes one parameter file");
    auto params = magvane::load_params(arguments.positional[0], magvane::Reading::step);
    magvane::StepStart start;
    start.fine = static_cast<int>(whole("fine", required(arguments, "fine")));
    start.integral = static_cast<int>(whole("integral", required(arguments, "integral")));
    start.gear = static_cast<int>(whole("gear", required(arguments, "gear")));
    start.band = static_cast<int>(whole("band", required(arguments, "band")));
    start.ratio = static_cast<int>(whole("ratio", required(arguments, "ratio")));
    start.step_ps = number("step-ps", required(arguments, "step-ps"));
    start.cycles = whole("cycles", required(arguments, "cycles"));
    auto decision = [&](const std::string& name) -> std::optional<bool> {
        if (!arguments.options.count(name))
            return std::nullopt;
        long value = whole(name, arguments.options.at(name));
        if (value != 0 && value != 1)
            throw UsageError("--" + name + " must be 0 or 1");
        return value == 1;
    };
    start.early = decision("early");
    start.pending = decision("pending");
    if (arguments.options.count("error-ps"))
        start.error_ps = number("error-ps", arguments.options.at("error-ps"));
    if (arguments.options.count("before"))
        start.before = whole("before", arguments.options.at("before"));
    if (arguments.options.count("decisions")) {
        std::stringstream list(arguments.options.at("decisions"));
        std::string item;
        while (std::getline(list, item, ',')) {
            if (item != "0" && item != "1")
                throw UsageError("--decisions takes 0 or 1 for each row before the step, not " + item);
            start.decisions.push_back(item == "1");
        }
    }
    if (arguments.options.count("scale")) {
        const auto& scale = arguments.options.at("scale");
        if (scale != "centre" && scale != "table")
            throw UsageError("--scale takes centre or table, not " + scale);
        start.table_scale = scale == "table";
    }
    const auto& path = required(arguments, "table");

    auto rows = magvane::step_response(params, start);
    std::ofstream table(path);
    if (!table)
        throw std::runtime_error(path + ": cannot be written");
    magvane::write_step_table(table, rows);
    if (!table.flush())
        throw std::runtime_error(path + ": write failed");
    std::string inside;
    for (const auto& row : rows)
        if (row.in_aperture)
            inside += " " + std::to_string(row.cycle);
    std::cerr << "step: decisions inside the aperture, taken on the level at the offset, at cycles:"
              << (inside.empty() ? " none" : inside) << '\n';
    return 0;
}

void print_gear(const std::string& name, const magvane::GearStatistics& gear)
{
    std::cout << name << ": " << gear.cycles << " cycles, " << gear.visits << " visits, longest visit "
              << gear.longest_visit << ", longest run " << gear.longest_run << ", sign changes " << gear.sign_changes
              << ", runs over 8/16/24/32: ";
    for (long length : {9L, 17L, 25L, 33L}) {
        long count = 0;
        for (std::size_t k = static_cast<std::size_t>(length); k < gear.runs.size(); ++k)
            count += gear.runs[k];
        std::cout << count << (length == 33 ? "\n" : "/");
    }
}

int run_statistics(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw UsageError("statistics takes one parameter file");
    auto params = magvane::load_params(arguments.positional[0]);
    int ratio = static_cast<int>(whole("ratio", required(arguments, "ratio")));
    long cycles = whole("cycles", required(arguments, "cycles"));
    std::uint64_t seed = arguments.options.count("seed") ? static_cast<std::uint64_t>(whole("seed", arguments.options.at("seed"))) : 1;
    auto starts = magvane::cold_start_statistics(params, ratio, cycles, seed, 3000);
    if (starts.missed > 0)
        std::cout << "first miss: " << starts.first_miss << '\n';
    std::cout << "cold starts: " << starts.starts << ", missed " << starts.missed << ", cycles " << starts.cycles
              << ", longest " << starts.longest_us << " us (bias " << starts.longest.bias_us << ", search "
              << starts.longest.search_us << ", gain " << starts.longest.gain_us << ", gears " << starts.longest.gears_us
              << ", lock " << starts.longest.lock_us << "; gear cycles " << starts.longest.gear_cycles[0] << " "
              << starts.longest.gear_cycles[1] << " " << starts.longest.gear_cycles[2] << " " << starts.longest.gear_cycles[3]
              << " " << starts.longest.gear_cycles[4] << ")\n";
    for (std::size_t gear = 0; gear < starts.gears.size(); ++gear)
        print_gear("gear " + std::to_string(gear), starts.gears[gear]);
    auto hold = magvane::hold_statistics(params, ratio, cycles, seed + 1, 3000);
    std::cout << "hold: " << hold.cycles << " cycles, lol events " << hold.lol_events << ", lock low " << hold.lock_low_cycles
              << ", restarts " << hold.restarts << ", error rms " << hold.error_rms_ps << " ps, peak " << hold.error_peak_ps << " ps\n";
    print_gear("tracking", hold.tracking);
    return 0;
}

int run_compare(const Arguments& arguments)
{
    if (arguments.positional.size() != 2)
        throw UsageError("compare takes a model table and a transistor table");
    double step_ps = number("step-ps", required(arguments, "step-ps"));
    auto model = magvane::read_step_table(arguments.positional[0]);
    auto transistor = magvane::read_step_table(arguments.positional[1]);
    auto result = magvane::compare(model, transistor, step_ps);
    std::cout.precision(6);
    print("settling_error_pct", result.settling_error_pct);
    print("peak_error_pct", result.peak_error_pct);
    print("model_settling_cycles", static_cast<double>(result.model.settling_cycles));
    print("transistor_settling_cycles", static_cast<double>(result.transistor.settling_cycles));
    print("model_peak_ps", result.model.peak_ps);
    print("transistor_peak_ps", result.transistor.peak_ps);
    return 0;
}

int run_replay(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw UsageError("replay takes one parameter file");
    auto params = magvane::load_params(arguments.positional[0], magvane::Reading::step);
    auto codes = magvane::read_replay_codes(required(arguments, "codes"));
    auto edges = magvane::read_edge_times(required(arguments, "edges"));
    double origin = number("origin", required(arguments, "origin"));
    double settle = number("settle", required(arguments, "settle"));
    const auto& path = required(arguments, "table");

    auto result = magvane::replay(params, codes, edges, origin, settle);
    std::ofstream table(path);
    if (!table)
        throw std::runtime_error(path + ": cannot be written");
    magvane::write_replay_table(table, result);
    if (!table.flush())
        throw std::runtime_error(path + ": write failed");

    std::cout.precision(6);
    print("replay_phase_ps", std::fabs(result.largest_ps));
    print("replay_signed_ps", result.largest_ps);
    print("replay_last_ps", result.points.back().difference_ps);
    print("replay_start_hz", result.start_hz);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw UsageError("no command");
        std::string command = argv[1];
        if (command == "figures")
            return run_figures(parse(argc, argv, {"step-rule", "families"}));
        if (command == "step")
            return run_step(parse(argc, argv, {"fine", "integral", "gear", "band", "ratio", "step-ps", "cycles", "table",
                                               "early", "pending", "before", "error-ps", "decisions", "scale"}));
        if (command == "statistics")
            return run_statistics(parse(argc, argv, {"ratio", "cycles", "seed"}));
        if (command == "compare")
            return run_compare(parse(argc, argv, {"step-ps"}));
        if (command == "replay")
            return run_replay(parse(argc, argv, {"codes", "edges", "origin", "settle", "table"}));
        throw UsageError("unknown command " + command);
    } catch (const UsageError& error) {
        std::cerr << "magvane_model: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "magvane_model: " << error.what() << '\n';
        return 1;
    }
}
