#include "params.hpp"

#include <toml++/toml.hpp>

#include <cmath>
#include <map>
#include <sstream>

namespace magvane {

namespace {

[[noreturn]] void fail(const std::string& key, const std::string& what)
{
    throw ParamsError(key + ": " + what);
}

const toml::table& table_of(const toml::table& root, const std::string& name)
{
    const auto* table = root[name].as_table();
    if (!table)
        fail("[" + name + "]", root.contains(name) ? "is not a table" : "missing table");
    return *table;
}

const toml::node& node_of(const toml::table& table, const std::string& section, const std::string& key)
{
    const auto* node = table.get(key);
    if (!node)
        fail(section + key, "missing key");
    return *node;
}

double number_of(const toml::node& node, const std::string& name)
{
    if (auto value = node.as_floating_point())
        return value->get();
    if (auto value = node.as_integer())
        return static_cast<double>(value->get());
    fail(name, "not a number");
}

double number(const toml::table& table, const std::string& section, const std::string& key)
{
    double value = number_of(node_of(table, section, key), section + key);
    if (!std::isfinite(value))
        fail(section + key, "not a finite number");
    return value;
}

int integer(const toml::table& table, const std::string& section, const std::string& key)
{
    const auto& node = node_of(table, section, key);
    if (auto value = node.as_integer())
        return static_cast<int>(value->get());
    fail(section + key, "not an integer");
}

std::string text(const toml::table& table, const std::string& section, const std::string& key)
{
    const auto& node = node_of(table, section, key);
    if (auto value = node.as_string())
        return value->get();
    fail(section + key, "not a string");
}

const toml::array& array_of(const toml::node& node, const std::string& name)
{
    const auto* array = node.as_array();
    if (!array)
        fail(name, "not an array");
    if (array->empty())
        fail(name, "empty array");
    return *array;
}

std::vector<double> numbers_of(const toml::node& node, const std::string& name)
{
    std::vector<double> values;
    const auto& array = array_of(node, name);
    for (std::size_t i = 0; i < array.size(); ++i) {
        std::string element = name + "[" + std::to_string(i) + "]";
        double value = number_of(array[i], element);
        if (!std::isfinite(value))
            fail(element, "not a finite number");
        values.push_back(value);
    }
    return values;
}

std::vector<double> numbers(const toml::table& table, const std::string& section, const std::string& key)
{
    return numbers_of(node_of(table, section, key), section + key);
}

// codes about the lock code, read after the table itself, join it in code order
void merge_near_codes(TargetBand& target, const std::vector<double>& fine, const std::vector<double>& hz)
{
    if (fine.size() != hz.size())
        fail("target.near_hz", std::to_string(hz.size()) + " values for " + std::to_string(fine.size()) + " codes");
    std::map<double, double> points;
    for (std::size_t i = 0; i < target.fine.size() && i < target.hz.size(); ++i)
        points[target.fine[i]] = target.hz[i];
    for (std::size_t i = 0; i < fine.size(); ++i) {
        if (fine[i] < 0 || fine[i] > 2047 || fine[i] != std::floor(fine[i]))
            fail("target.near_fine", "holds " + std::to_string(fine[i]) + ", not a code");
        points[fine[i]] = hz[i];
    }
    target.fine.clear();
    target.hz.clear();
    for (const auto& [code, hertz] : points) {
        target.fine.push_back(code);
        target.hz.push_back(hertz);
    }
}

std::vector<int> integers(const toml::table& table, const std::string& section, const std::string& key)
{
    std::vector<int> values;
    const auto& array = array_of(node_of(table, section, key), section + key);
    for (std::size_t i = 0; i < array.size(); ++i) {
        auto value = array[i].as_integer();
        if (!value)
            fail(section + key + "[" + std::to_string(i) + "]", "not an integer");
        values.push_back(static_cast<int>(value->get()));
    }
    return values;
}

std::vector<std::vector<double>> rows(const toml::table& table, const std::string& section, const std::string& key)
{
    std::vector<std::vector<double>> result;
    const auto& array = array_of(node_of(table, section, key), section + key);
    for (std::size_t i = 0; i < array.size(); ++i)
        result.push_back(numbers_of(array[i], section + key + "[" + std::to_string(i) + "]"));
    return result;
}

void require_length(std::size_t length, std::size_t expected, const std::string& name)
{
    if (length != expected) {
        std::ostringstream message;
        message << "has " << length << " entries, expected " << expected;
        fail(name, message.str());
    }
}

template <typename T>
void require_ascending(const std::vector<T>& values, const std::string& name)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            fail(name, "not ascending at entry " + std::to_string(i));
}

void require_every_band(const TuningTable& tuning)
{
    if (tuning.band)
        fail("tuning.band", "the table holds band " + std::to_string(*tuning.band) +
                                " alone, which only the step run can read");
}

}

void validate(const Params& p, Reading reading)
{
    if (!(p.vdd > 0))
        fail("vdd", "must be positive");

    const auto& tuning = p.tuning;
    if (tuning.fine.size() < 2)
        fail("tuning.fine", "needs at least two codes");
    require_ascending(tuning.fine, "tuning.fine");
    if (tuning.fine.front() > 0 || tuning.fine.back() < 2047)
        fail("tuning.fine", "must span codes 0 to 2047");
    if (reading == Reading::whole)
        require_every_band(tuning);
    if (tuning.band && *tuning.band != p.target.band)
        fail("tuning.band", "band " + std::to_string(*tuning.band) + " alone, but the target is in band " +
                                std::to_string(p.target.band));
    require_length(tuning.hz.size(), tuning.band ? 1 : 32, "tuning.hz");
    for (std::size_t b = 0; b < tuning.hz.size(); ++b) {
        std::string name = "tuning.hz[" + std::to_string(b) + "]";
        require_length(tuning.hz[b].size(), tuning.fine.size(), name);
        for (double hz : tuning.hz[b])
            if (!(hz > 0))
                fail(name, "frequency not positive");
        require_ascending(tuning.hz[b], name);
    }

    const auto& target = p.target;
    if (!(target.frequency_hz > 0))
        fail("target.frequency_hz", "must be positive");
    if (target.band < 0 || target.band > 31)
        fail("target.band", "outside 0 to 31");
    if (target.fine.size() < 9)
        fail("target.fine", "needs at least 9 codes");
    require_ascending(target.fine, "target.fine");
    require_length(target.hz.size(), target.fine.size(), "target.hz");
    require_ascending(target.hz, "target.hz");

    const auto& dac = p.dac;
    if (!(dac.delay_ns >= 0))
        fail("dac.delay_ns", "must not be negative");
    if (dac.time_ns.size() < 2)
        fail("dac.time_ns", "needs at least two times");
    if (dac.time_ns.front() != 0)
        fail("dac.time_ns", "must start at 0");
    require_ascending(dac.time_ns, "dac.time_ns");
    require_length(dac.remaining.size(), dac.time_ns.size(), "dac.remaining");
    if (std::fabs(dac.remaining.front() - 1) > 1e-9)
        fail("dac.remaining", "must start at 1");

    if (!(p.detector.aperture_ps >= 0))
        fail("detector.aperture_ps", "must not be negative");
    if (!(p.detector.clk_to_q_ps >= 0) || p.detector.clk_to_q_ps > 10000)
        fail("detector.clk_to_q_ps", "outside 0 to 10 ns");
    if (!(p.divider.delay_ps >= 0))
        fail("divider.delay_ps", "must not be negative");
    if (!(p.divider.high_fraction > 0 && p.divider.high_fraction < 1))
        fail("divider.high_fraction", "outside 0 to 1");

    const auto& bias = p.bias;
    bool no_bias = bias.time_ns.empty() && bias.fraction.empty();
    if (reading == Reading::whole || !no_bias) {
        if (bias.time_ns.size() < 2)
            fail("bias.time_ns", "needs at least two times");
        require_ascending(bias.time_ns, "bias.time_ns");
        require_length(bias.fraction.size(), bias.time_ns.size(), "bias.fraction");
        for (double fraction : bias.fraction)
            if (fraction < 0 || fraction > 1.5)
                fail("bias.fraction", "outside 0 to 1.5");
        if (!(bias.fraction.back() > 0))
            fail("bias.fraction", "the oscillator never starts");
    }

    if (!p.noise)
        return;
    const auto& noise = *p.noise;
    if (!(noise.offset_hz > 0))
        fail("noise.offset_hz", "must be positive");
    std::size_t codes = noise.band.size();
    if (codes == 0)
        fail("noise.band", "no simulated code");
    require_length(noise.fine.size(), codes, "noise.fine");
    require_length(noise.frequency_hz.size(), codes, "noise.frequency_hz");
    require_length(noise.vn.size(), codes, "noise.vn");
    require_length(noise.vp.size(), codes, "noise.vp");
    require_length(noise.thermal_dbc.size(), codes, "noise.thermal_dbc");
    require_length(noise.flicker_dbc.size(), codes, "noise.flicker_dbc");
    for (std::size_t i = 0; i < codes; ++i) {
        std::string index = "[" + std::to_string(i) + "]";
        require_length(noise.thermal_dbc[i].size(), noise.sources.size(), "noise.thermal_dbc" + index);
        require_length(noise.flicker_dbc[i].size(), noise.sources.size(), "noise.flicker_dbc" + index);
        if (noise.band[i] < 0 || noise.band[i] > 31)
            fail("noise.band" + index, "outside 0 to 31");
        if (noise.fine[i] < 0 || noise.fine[i] > 2047)
            fail("noise.fine" + index, "outside 0 to 2047");
        if (!(noise.frequency_hz[i] > 0))
            fail("noise.frequency_hz" + index, "must be positive");
    }
}

const NoiseTable& noise_table(const Params& params)
{
    if (!params.noise)
        fail("[noise]", "missing table");
    return *params.noise;
}

Params load_params(const std::string& path, Reading reading)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream message;
        message << path << ": " << error.description() << " at line " << error.source().begin.line;
        throw ParamsError(message.str());
    }

    Params p;
    p.corner = text(root, "", "corner");
    p.netlist = text(root, "", "netlist");
    p.vdd = number(root, "", "vdd");
    p.temp = number(root, "", "temp");

    const auto& tuning = table_of(root, "tuning");
    p.tuning.fine = numbers(tuning, "tuning.", "fine");
    p.tuning.hz = rows(tuning, "tuning.", "hz");
    if (tuning.contains("band"))
        p.tuning.band = integer(tuning, "tuning.", "band");
    if (reading == Reading::whole)
        require_every_band(p.tuning);

    const auto& target = table_of(root, "target");
    p.target.frequency_hz = number(target, "target.", "frequency_hz");
    p.target.band = integer(target, "target.", "band");
    p.target.fine = numbers(target, "target.", "fine");
    p.target.hz = numbers(target, "target.", "hz");
    if (target.contains("near_fine") || target.contains("near_hz"))
        merge_near_codes(p.target, numbers(target, "target.", "near_fine"), numbers(target, "target.", "near_hz"));

    const auto& dac = table_of(root, "dac");
    p.dac.delay_ns = number(dac, "dac.", "delay_ns");
    p.dac.time_ns = numbers(dac, "dac.", "time_ns");
    p.dac.remaining = numbers(dac, "dac.", "remaining");

    const auto& detector = table_of(root, "detector");
    p.detector.offset_ps = number(detector, "detector.", "offset_ps");
    p.detector.aperture_ps = number(detector, "detector.", "aperture_ps");
    p.detector.clk_to_q_ps = number(detector, "detector.", "clk_to_q_ps");

    const auto& divider = table_of(root, "divider");
    p.divider.delay_ps = number(divider, "divider.", "delay_ps");
    p.divider.high_fraction = number(divider, "divider.", "high_fraction");

    if (reading == Reading::whole || root.contains("bias")) {
        const auto& bias = table_of(root, "bias");
        p.bias.time_ns = numbers(bias, "bias.", "time_ns");
        p.bias.fraction = numbers(bias, "bias.", "fraction");
    }

    if (root.contains("noise")) {
        const auto& noise = table_of(root, "noise");
        NoiseTable table;
        table.offset_hz = number(noise, "noise.", "offset_hz");
        const auto& sources = array_of(node_of(noise, "noise.", "sources"), "noise.sources");
        for (std::size_t i = 0; i < sources.size(); ++i) {
            auto name = sources[i].as_string();
            if (!name)
                fail("noise.sources[" + std::to_string(i) + "]", "not a string");
            table.sources.push_back(name->get());
        }
        table.band = integers(noise, "noise.", "band");
        table.fine = integers(noise, "noise.", "fine");
        table.frequency_hz = numbers(noise, "noise.", "frequency_hz");
        table.vn = numbers(noise, "noise.", "vn");
        table.vp = numbers(noise, "noise.", "vp");
        table.thermal_dbc = rows(noise, "noise.", "thermal_dbc");
        table.flicker_dbc = rows(noise, "noise.", "flicker_dbc");
        p.noise = std::move(table);
    }

    validate(p, reading);
    return p;
}

Params synthetic_params(double target_hz, int target_band, double fine_span, double band_step)
{
    Params p;
    p.corner = "synthetic";
    p.netlist = "synthetic";
    p.vdd = 1.8;
    p.temp = 27;

    auto band_hz = [&](int band, double fine) {
        return target_hz * std::pow(1 + band_step, target_band - band) * (1 + fine_span * (fine - 1024) / 2047);
    };
    p.tuning.fine = {0, 1024, 2047};
    for (int band = 0; band < 32; ++band) {
        std::vector<double> row;
        for (double fine : p.tuning.fine)
            row.push_back(band_hz(band, fine));
        p.tuning.hz.push_back(row);
    }
    p.target.frequency_hz = target_hz;
    p.target.band = target_band;
    for (int i = 0; i <= 8; ++i) {
        double fine = std::min(2047, 256 * i);
        p.target.fine.push_back(fine);
        p.target.hz.push_back(band_hz(target_band, fine));
    }

    p.dac.delay_ns = 0.4;
    p.dac.time_ns = {0, 1, 2, 5, 10, 20};
    p.dac.remaining = {1, 0.5, 0.25, 0.05, 0.01, 0};
    p.detector = {20, 2, 400};
    p.divider = {300, 0.5};
    p.bias.time_ns = {0, 100, 200, 500};
    p.bias.fraction = {0, 0.5, 0.9, 1};

    NoiseTable noise;
    noise.offset_hz = 1e6;
    noise.sources = {"vn_branch", "vp_branch", "main", "latch", "dac", "bias"};
    noise.band = {target_band, target_band};
    noise.fine = {256, 1792};
    noise.frequency_hz = {band_hz(target_band, 256), band_hz(target_band, 1792)};
    noise.vn = {0.7, 1.1};
    noise.vp = {1.1, 0.7};
    noise.thermal_dbc = {{-200, -200, -200, -200, -200, -200}, {-200, -200, -200, -200, -200, -200}};
    noise.flicker_dbc = noise.thermal_dbc;
    p.noise = std::move(noise);
    validate(p);
    return p;
}

}
