#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "code_search.hpp"
#include "figures.hpp"
#include "loop_model.hpp"
#include "oscillator.hpp"
#include "params.hpp"
#include "phase_noise.hpp"
#include "replay.hpp"
#include "spectrum.hpp"
#include "step_response.hpp"
#include "tracking.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <random>
#include <sstream>
#include <string>

namespace {

const std::string synthetic = std::string(MAGVANE_CASES_DIR) + "/params_synthetic.toml";
const std::string typical = std::string(MAGVANE_CASES_DIR) + "/params_tt.toml";
const std::string loop_typical = std::string(MAGVANE_CASES_DIR) + "/params_tt_loop.toml";

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

// the synthetic file with one line replaced, written where the test runs
std::string edited(const std::string& from, const std::string& to, const std::string& name)
{
    std::string text = read_text(synthetic);
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    std::string path = name + ".toml";
    std::ofstream(path) << text;
    return path;
}

std::string load_error(const std::string& path, magvane::Reading reading = magvane::Reading::whole)
{
    try {
        magvane::load_params(path, reading);
    } catch (const magvane::ParamsError& error) {
        return error.what();
    }
    return "";
}

// a file's text up to its first table from name on, and from the table after it
std::string without_table(const std::string& text, const std::string& name)
{
    auto at = text.find("\n[" + name + "]\n");
    REQUIRE(at != std::string::npos);
    auto next = text.find("\n[", at + 1);
    return text.substr(0, at + 1) + (next == std::string::npos ? "" : text.substr(next + 1));
}

}

TEST_CASE("parameter file: the synthetic case loads")
{
    auto params = magvane::load_params(synthetic);
    CHECK(params.tuning.hz.size() == 32);
    CHECK(params.target.band == 12);
    CHECK(params.detector.offset_ps == doctest::Approx(20));
    CHECK(params.noise->sources.size() == 6);
}

TEST_CASE("parameter file: a missing file, key, table or row entry fails and names it")
{
    CHECK(load_error("does_not_exist.toml").find("does_not_exist.toml") != std::string::npos);
    CHECK(load_error(edited("offset_ps = 20.0\n", "", "missing_key")).find("detector.offset_ps: missing key") != std::string::npos);
    CHECK(load_error(edited("[divider]\n", "[divide]\n", "missing_table")).find("[divider]") != std::string::npos);
    CHECK(load_error(edited("offset_ps = 20.0", "offset_ps = \"twenty\"", "garbled")).find("detector.offset_ps: not a number") !=
          std::string::npos);
    CHECK(load_error(edited("delay_ps = 300.0", "delay_ps = 300.0.0", "unparsed")).find("line") != std::string::npos);
    CHECK(load_error(edited("fine = [0, 1024, 2047]", "fine = [0, 2047]", "short_row")).find("tuning.hz[0]") != std::string::npos);
    CHECK(load_error(edited("band = 12", "band = 12.5", "not_integer")).find("target.band: not an integer") != std::string::npos);
}

TEST_CASE("parameter file: codes about the lock code join the target table in code order")
{
    const std::string row = "hz = [7.039531e+08, 7.279648e+08, 7.519766e+08, 7.759883e+08, 8.000000e+08, 8.240117e+08, "
                            "8.480234e+08, 8.720352e+08, 8.959531e+08]";
    auto near = edited(row, row + "\nnear_fine = [1030, 1020]\nnear_hz = [8.006e+08, 7.9962e+08]", "near_codes");
    auto params = magvane::load_params(near);
    REQUIRE(params.target.fine.size() == 11);
    CHECK(params.target.fine[4] == 1020);
    CHECK(params.target.hz[4] == doctest::Approx(7.9962e8));
    CHECK(params.target.fine[6] == 1030);
    CHECK(params.target.hz[6] == doctest::Approx(8.006e8));
    magvane::Tuning tuning(params);
    CHECK(tuning.hz(12, 1030) / tuning.hz(12, 1024) == doctest::Approx(8.006 / 8.0).epsilon(1e-9));

    auto short_row = edited(row, row + "\nnear_fine = [1030, 1020]\nnear_hz = [8.006e+08]", "near_short");
    CHECK(load_error(short_row).find("target.near_hz") != std::string::npos);
    auto outside = edited(row, row + "\nnear_fine = [2048]\nnear_hz = [9e+08]", "near_outside");
    CHECK(load_error(outside).find("target.near_fine") != std::string::npos);
    auto alone = edited(row, row + "\nnear_fine = [1030]", "near_alone");
    CHECK(load_error(alone).find("target.near_hz") != std::string::npos);
}

TEST_CASE("parameter file: the noise table is needed by the figures only, and a garbled one fails")
{
    std::string text = read_text(synthetic);
    auto at = text.find("[noise]");
    REQUIRE(at != std::string::npos);
    std::ofstream("without_noise.toml") << text.substr(0, at);

    auto params = magvane::load_params("without_noise.toml");
    CHECK_FALSE(params.noise.has_value());
    std::ostringstream log;
    try {
        magvane::compute_figures(params, magvane::FigureSizes{}, log);
        FAIL("the figures ran without a noise table");
    } catch (const magvane::ParamsError& error) {
        CHECK(std::string(error.what()).find("[noise]: missing table") != std::string::npos);
    }

    magvane::StepStart start;
    start.fine = 1030;
    start.integral = 21;
    start.gear = 3;
    start.band = 12;
    start.ratio = 16;
    start.step_ps = 100;
    start.cycles = 40;
    CHECK(magvane::step_response(params, start).size() == 48);

    auto garbled = edited("offset_hz = 1e6", "offset_hz = \"1 MHz\"", "garbled_noise");
    CHECK(load_error(garbled).find("noise.offset_hz: not a number") != std::string::npos);
    auto short_row = edited("vn = [0.7500, 0.9001, 1.0502, 0.9931]", "vn = [0.7500, 0.9001, 1.0502]", "short_noise");
    CHECK(load_error(short_row).find("noise.vn") != std::string::npos);
}

TEST_CASE("tuning: the target band's shape between the table's points")
{
    auto params = magvane::load_params(synthetic);
    magvane::Tuning tuning(params);
    for (std::size_t i = 0; i < params.target.fine.size(); ++i)
        CHECK(tuning.hz(12, params.target.fine[i]) == doctest::Approx(params.target.hz[i]).epsilon(1e-9));

    // a bowed target band bends every band alike between 0 and 1024
    params.target.hz[2] += 10e6;
    magvane::Tuning bowed(params);
    double lift = (bowed.hz(20, 512) - tuning.hz(20, 512)) / (tuning.hz(20, 1024) - tuning.hz(20, 0));
    CHECK(lift == doctest::Approx(10e6 / (params.target.hz[4] - params.target.hz[0])).epsilon(1e-6));
    CHECK(bowed.hz(20, 1024) == doctest::Approx(tuning.hz(20, 1024)));
    CHECK(tuning.hz(11, 1024) > tuning.hz(12, 1024));
    CHECK(tuning.fine_for(12, tuning.hz(12, 700.25)) == doctest::Approx(700.25).epsilon(1e-6));
}

TEST_CASE("divider: period N, high for N/2, first rising edge on the third clock after release")
{
    for (int ratio : {4, 10, 13, 16}) {
        magvane::DividerCounter divider;
        for (int i = 0; i < 5; ++i)
            CHECK_FALSE(divider.clock(true, ratio));
        std::vector<int> rises, falls;
        bool level = false;
        for (int edge = 1; edge <= 3 * ratio + 3; ++edge) {
            bool next = divider.clock(false, ratio);
            if (next && !level)
                rises.push_back(edge);
            if (!next && level)
                falls.push_back(edge);
            level = next;
        }
        REQUIRE(rises.size() >= 3);
        CHECK(rises[0] == 3);
        CHECK(rises[1] - rises[0] == ratio);
        CHECK(rises[2] - rises[1] == ratio);
        CHECK(falls[0] - rises[0] == ratio / 2);
    }
}

TEST_CASE("oscillator: phase from a settled code, a dac step and the bias start")
{
    auto params = magvane::load_params(synthetic);
    magvane::Oscillator oscillator(params);
    oscillator.settle(800e6);
    oscillator.settle_bias();
    oscillator.advance(100e-9);
    CHECK(oscillator.phase() == doctest::Approx(80).epsilon(1e-12));

    // a step of 8 MHz: nothing during the delay, then 1 - remaining of it
    oscillator.change_code(808e6);
    auto edge = oscillator.time_of_phase(81, 1e-6);
    REQUIRE(edge);
    CHECK(*edge == doctest::Approx(100e-9 + 1 / 800e6).epsilon(1e-12));
    oscillator.advance(200e-9);
    double taken = 0;
    for (std::size_t i = 1; i < params.dac.time_ns.size(); ++i)
        taken += 0.5 * (2 - params.dac.remaining[i] - params.dac.remaining[i - 1]) *
                 (params.dac.time_ns[i] - params.dac.time_ns[i - 1]) * 1e-9;
    double expected = 160 + 8e6 * (100e-9 - params.dac.delay_ns * 1e-9 - params.dac.time_ns.back() * 1e-9 + taken);
    CHECK(oscillator.phase() == doctest::Approx(expected).epsilon(1e-9));

    magvane::Oscillator starting(params);
    starting.settle(800e6);
    starting.set_power_down(false);
    starting.advance(100e-9);
    CHECK(starting.phase() == doctest::Approx(800e6 * 0.5 * 0.3 * 100e-9).epsilon(1e-9));
}

TEST_CASE("spectrum: white frequency noise gives its analytic integrated jitter")
{
    // L(f) = -96 dBc/Hz at 1 MHz on 800 MHz, all of it 1/f^2
    magvane::NoiseLevel level;
    double l = std::pow(10.0, -9.6);
    level.white_fm = l * 1e12 / (800e6 * 800e6);
    magvane::FrequencyNoise noise(20e-9, 7);
    std::vector<double> timing;
    double x = 0;
    for (int i = 0; i < 1 << 19; ++i) {
        x -= noise.next(level) * 20e-9;
        timing.push_back(x);
    }
    auto spectrum = magvane::welch(timing, 50e6, 1 << 15);
    double rms = std::sqrt(magvane::integrate(spectrum, 10e3, 25e6));
    double expected = std::sqrt(level.white_fm / (2 * M_PI * M_PI) * (1 / 10e3 - 1 / 25e6));
    CHECK(rms == doctest::Approx(expected).epsilon(0.05));
}

TEST_CASE("oscillator: white frequency noise through the phase integration gives the same jitter")
{
    auto params = magvane::load_params(synthetic);
    magvane::Oscillator oscillator(params);
    oscillator.settle(800e6);
    oscillator.settle_bias();
    magvane::NoiseLevel level;
    level.white_fm = std::pow(10.0, -9.6) * 1e12 / (800e6 * 800e6);
    magvane::FrequencyNoise noise(20e-9, 11);
    std::vector<double> timing;
    for (int k = 1; k <= 1 << 18; ++k) {
        oscillator.set_noise(noise.next(level));
        auto edge = oscillator.time_of_phase(16.0 * k, 1.0);
        timing.push_back(edge ? *edge - k * 20e-9 : std::nan(""));
        oscillator.advance(k * 20e-9);
    }
    REQUIRE(std::none_of(timing.begin(), timing.end(), [](double x) { return std::isnan(x); }));
    auto spectrum = magvane::welch(timing, 50e6, 1 << 15);
    double rms = std::sqrt(magvane::integrate(spectrum, 10e3, 25e6));
    double expected = std::sqrt(level.white_fm / (2 * M_PI * M_PI) * (1 / 10e3 - 1 / 25e6));
    CHECK(rms == doctest::Approx(expected).epsilon(0.07));
}

TEST_CASE("spectrum: the flicker source follows h / f")
{
    std::mt19937_64 random(3);
    magvane::FlickerSource flicker(20e-9, 100, 25e6, 3);
    std::vector<double> samples;
    for (int i = 0; i < 1 << 19; ++i)
        samples.push_back(flicker.next(random));
    auto spectrum = magvane::welch(samples, 50e6, 1 << 14);
    for (double low : {30e3, 300e3, 3e6}) {
        double power = magvane::integrate(spectrum, low, 3 * low);
        CHECK(power == doctest::Approx(std::log(3.0)).epsilon(0.15));
    }
}

TEST_CASE("transfer: a first-order loop gives its analytic corner")
{
    const double k = 0.3, sample = 50e6;
    std::vector<double> frequency, gain;
    for (double f = 0.5e6; f <= 8e6; f += 0.25e6) {
        std::vector<double> output;
        double y = 0;
        for (int n = 0; n < 8192; ++n) {
            double input = std::sin(2 * M_PI * f * n / sample);
            y += k * (input - y);
            output.push_back(y);
        }
        frequency.push_back(f);
        gain.push_back(magvane::tone_amplitude(output, sample, f));
    }
    double cosine = (1 + (1 - k) * (1 - k) - 2 * k * k) / (2 * (1 - k));
    double expected = std::acos(cosine) / (2 * M_PI) * sample;
    CHECK(magvane::transfer_corner(frequency, gain) == doctest::Approx(expected).epsilon(0.02));
    CHECK_THROWS(magvane::transfer_corner({1e6, 2e6}, {0.9, 0.8}));
    CHECK_THROWS(magvane::transfer_corner({1e6, 2e6}, {0.5, 0.4}));
}

TEST_CASE("transfer: a few points about the corner give the corner of the whole list")
{
    // first-order loop of gain k a cycle at 50 MHz, its magnitude in closed form
    const double k = 0.4, sample = 50e6;
    int calls = 0;
    auto gain = [&](double f) {
        ++calls;
        double w = 2 * M_PI * f / sample;
        return k / std::sqrt(1 + (1 - k) * (1 - k) - 2 * (1 - k) * std::cos(w));
    };
    std::vector<double> list = magvane::FigureSizes{}.transfer_hz;
    std::vector<double> gains;
    for (double f : list)
        gains.push_back(gain(f));
    double whole = magvane::transfer_corner(list, gains);
    double cosine = (1 + (1 - k) * (1 - k) - 2 * k * k) / (2 * (1 - k));
    CHECK(whole == doctest::Approx(std::acos(cosine) / (2 * M_PI) * sample).epsilon(0.05));

    // from below, from the bracket and from above: the same corner, two points from the bracket
    std::size_t bracket = static_cast<std::size_t>(std::upper_bound(list.begin(), list.end(), whole) - list.begin()) - 1;
    for (std::size_t start : {std::size_t{0}, bracket, bracket + 3, list.size() - 1}) {
        calls = 0;
        auto found = magvane::search_corner(list, start, gain);
        CHECK(found.corner_hz == doctest::Approx(whole));
        CHECK(found.low == bracket);
        CHECK(found.points == static_cast<std::size_t>(calls));
        if (start == bracket)
            CHECK(found.points == 2);
    }

    CHECK_THROWS(magvane::search_corner({4e6}, 0, gain));
    CHECK_THROWS(magvane::search_corner({4e6, 3e6, 5e6}, 0, gain));
    CHECK_THROWS(magvane::search_corner({4e6, 4e6}, 0, gain));
    CHECK_THROWS(magvane::search_corner(list, 4, [](double) { return 1.0; }));
    CHECK_THROWS(magvane::search_corner(list, 4, [](double) { return 0.5; }));
    CHECK_THROWS(magvane::search_corner(list, 4, [](double) { return std::nan(""); }));
}

TEST_CASE("worst: unequal values in both orders")
{
    CHECK(magvane::worst_index({1.0, 3.0, 2.0}) == 1);
    CHECK(magvane::worst_index({2.0, 3.0, 1.0}) == 1);
    CHECK(magvane::worst_index({5.0, 1.0}) == 0);
    CHECK(magvane::worst_index({1.0, 5.0}) == 1);
    CHECK_THROWS(magvane::worst_index({}));
}

TEST_CASE("code search: the worst code of unequal values in both orders")
{
    auto first = magvane::search_worst_code(0, 512, 256, 256, [](int code) { return code == 0 ? 5.0 : 1.0; });
    CHECK(first.worst_fine == 0);
    CHECK(first.worst_value == 5.0);
    auto last = magvane::search_worst_code(0, 512, 256, 256, [](int code) { return code == 512 ? 5.0 : 1.0; });
    CHECK(last.worst_fine == 512);
    auto middle = magvane::search_worst_code(0, 512, 256, 256, [](int code) { return code == 256 ? 2.0 : 1.0; });
    CHECK(middle.worst_fine == 256);
    CHECK(middle.visited.size() == 3);
}

TEST_CASE("code search: halving steps find a worst planted between grid points")
{
    int calls = 0;
    auto peak = [&](int centre) {
        return [&calls, centre](int code) {
            ++calls;
            return -std::abs(code - centre);
        };
    };
    CHECK(magvane::code_grid(37, 2001, 256) == std::vector<int>{37, 256, 512, 768, 1024, 1280, 1536, 1792, 2001});
    CHECK(magvane::code_grid(0, 2047, 256).size() == 9);

    auto found = magvane::search_worst_code(0, 2047, 256, 1, peak(1234));
    CHECK(found.worst_fine == 1234);
    CHECK(found.worst_value == 0);
    CHECK(calls == static_cast<int>(found.visited.size()));
    CHECK(found.visited.size() <= 9 + 2 * 8);

    auto coarse = magvane::search_worst_code(0, 2047, 256, 32, peak(1234));
    CHECK(std::abs(coarse.worst_fine - 1234) <= 16);

    // near the top of the range, where the codes above it are left out
    auto top = magvane::search_worst_code(37, 2001, 256, 1, peak(1990));
    CHECK(top.worst_fine == 1990);
    for (const auto& [code, value] : top.visited) {
        CHECK(code >= 37);
        CHECK(code <= 2001);
    }
}

TEST_CASE("code search: a garbled value, an empty range or a finer coarse step fails")
{
    CHECK_THROWS_WITH(magvane::search_worst_code(0, 2047, 256, 16, [](int code) { return code == 768 ? std::nan("") : 1.0; }),
                      doctest::Contains("fine 768"));
    CHECK_THROWS(magvane::search_worst_code(100, 50, 256, 16, [](int) { return 1.0; }));
    CHECK_THROWS(magvane::search_worst_code(0, 2047, 16, 256, [](int) { return 1.0; }));
    CHECK_THROWS(magvane::code_grid(0, 2047, 0));
    CHECK_THROWS(magvane::code_grid(-1, 2047, 256));
}

TEST_CASE("lock range: the ends by bisection, and a hole or no code that holds fails")
{
    auto between = [](int low, int high) { return [=](int code) { return code >= low && code <= high; }; };
    auto exact = magvane::find_lock_range(0, 2047, 256, 1, between(37, 2001));
    CHECK(exact.low == 37);
    CHECK(exact.high == 2001);
    auto coarse = magvane::find_lock_range(0, 2047, 256, 4, between(37, 2001));
    CHECK(coarse.low >= 37);
    CHECK(coarse.low <= 41);
    CHECK(coarse.high <= 2001);
    CHECK(coarse.high >= 1997);
    auto whole = magvane::find_lock_range(0, 2047, 256, 1, between(0, 2047));
    CHECK(whole.low == 0);
    CHECK(whole.high == 2047);

    CHECK_THROWS_WITH(magvane::find_lock_range(0, 2047, 256, 1, [](int code) { return code > 20 && code != 1024; }),
                      doctest::Contains("fine 1024"));
    CHECK_THROWS(magvane::find_lock_range(0, 2047, 256, 1, [](int) { return false; }));
    CHECK_THROWS(magvane::find_lock_range(0, 2047, 256, 0, between(37, 2001)));
}

TEST_CASE("tracking step: least, largest and mean of a range, and none or a garbled step fails")
{
    magvane::StepRange steps;
    for (int step : {16, 16, 20, 16, 12})
        steps.add(step);
    CHECK(steps.cycles() == 5);
    CHECK(steps.least() == 12);
    CHECK(steps.largest() == 20);
    CHECK(steps.mean() == doctest::Approx(16));
    magvane::StepRange more;
    more.add(40);
    steps.add(more);
    CHECK(steps.largest() == 40);
    CHECK(steps.least() == 12);

    magvane::StepRange none;
    CHECK_THROWS(none.least());
    CHECK_THROWS(none.largest());
    CHECK_THROWS(none.mean());
    CHECK_THROWS(none.add(64));
    CHECK_THROWS(none.add(-1));
}

TEST_CASE("tracking run: a start at the offset, the held step read back, twice the step twice the swing")
{
    auto params = magvane::load_params(synthetic);
    magvane::LoopOptions quiet;
    magvane::TrackingStart start;
    start.band = params.target.band;
    start.lock_fine = 1024.5;
    start.cycles = 400;
    auto swing = [&](int step) {
        start.step = step;
        auto run = magvane::track(params, start, quiet);
        REQUIRE(run.held());
        CHECK(run.steps.least() == step);
        CHECK(run.steps.largest() == step);
        CHECK(run.errors_ps.front() == doctest::Approx(params.detector.offset_ps).epsilon(0.2));
        auto [low, high] = std::minmax_element(run.errors_ps.end() - 200, run.errors_ps.end());
        return *high - *low;
    };
    double one = swing(16), two = swing(32);
    CHECK(two / one > 1.6);
    CHECK(two / one < 2.5);

    // a lock code at the rail is lost at once, and a step outside the register's range is refused
    start.step = 16;
    start.lock_fine = 0;
    auto rail = magvane::track(params, start, quiet);
    CHECK_FALSE(rail.held());
    CHECK(rail.lost.find("rail") != std::string::npos);
    start.lock_fine = 1024;
    start.step = 64;
    CHECK_THROWS_WITH(magvane::track(params, start, quiet), doctest::Contains("outside 1 to 63"));
    start.step = 16;
    start.lock_fine = 2048;
    CHECK_THROWS(magvane::track(params, start, quiet));
}

TEST_CASE("tracking run: without a held step it starts at the calibration's seed, and noise off lowers it a window at a time to step_min")
{
    auto params = magvane::load_params(synthetic);
    magvane::LoopOptions quiet;
    magvane::TrackingStart start;
    start.band = params.target.band;
    start.lock_fine = 1024.5;
    start.cycles = 3 * 256 + 64;

    // 1.907 ps over the phase step of one lsb between codes 512 and 1536 at the 800 MHz carrier
    magvane::Tuning tuning(params);
    tuning.scale = 800e6 / (tuning.hz(start.band, start.lock_fine) * params.bias.fraction.back());
    double per_lsb_s = (tuning.hz(start.band, 1536) - tuning.hz(start.band, 512)) / 1024 / (16 * 50e6 * 50e6);
    int seed = std::clamp(static_cast<int>(std::lround(16 * 1.9073e-12 / per_lsb_s)), 12, 40);
    REQUIRE(seed > 12);

    auto run = magvane::track(params, start, quiet);
    REQUIRE(run.held());
    CHECK(run.steps.largest() == seed);
    CHECK(run.steps.least() == std::max(seed - 3, 12));
}

TEST_CASE("step rule: adapt, seed, fixed and phase parse, and garbled rules fail")
{
    using Rule = magvane::FigureSizes::StepRule;
    magvane::FigureSizes sizes;
    magvane::parse_step_rule("seed", sizes);
    CHECK(sizes.step_rule == Rule::seed);
    magvane::parse_step_rule("fixed:24", sizes);
    CHECK(sizes.step_rule == Rule::fixed);
    CHECK(sizes.step_rule_value == 24);
    magvane::parse_step_rule("phase:2.08", sizes);
    CHECK(sizes.step_rule == Rule::phase);
    CHECK(sizes.step_rule_value == doctest::Approx(2.08));
    magvane::parse_step_rule("adapt", sizes);
    CHECK(sizes.step_rule == Rule::adapt);
    for (const char* garbled : {"", "adapt:1", "fixed", "fixed:", "fixed:2.5", "fixed:64", "fixed:-3", "phase:x",
                                "phase:0", "held:16"})
        CHECK_THROWS(magvane::parse_step_rule(garbled, sizes));
}

TEST_CASE("families: all, tracking and starts parse, and a garbled name or held starts fail")
{
    using Families = magvane::FigureSizes::Families;
    magvane::FigureSizes sizes;
    magvane::parse_families("tracking", sizes);
    CHECK(sizes.families == Families::tracking);
    magvane::parse_families("starts", sizes);
    CHECK(sizes.families == Families::starts);
    magvane::parse_families("all", sizes);
    CHECK(sizes.families == Families::all);
    for (const char* garbled : {"", "Tracking", "start", "tracking,starts"})
        CHECK_THROWS(magvane::parse_families(garbled, sizes));

    auto params = magvane::load_params(typical);
    std::ostringstream log;
    magvane::parse_families("starts", sizes);
    magvane::parse_step_rule("seed", sizes);
    CHECK_THROWS(magvane::compute_figures(params, sizes, log));
}

TEST_CASE("families: the tracking families and the starts apart print what one run prints")
{
    auto params = magvane::load_params(typical);
    magvane::FigureSizes sizes;
    sizes.residual_steps = 2;
    sizes.start_phases = 2;
    sizes.noisy_residual_steps = 2;
    sizes.noisy_start_phases = 1;
    sizes.statistics_cycles = 20000;
    sizes.coarse_step = 1024;
    sizes.finest_step = 512;
    sizes.range_resolution = 256;
    sizes.fractions = 4;
    sizes.jitter_seeds = 1;
    sizes.jitter_segments = 1;
    sizes.transfer_cycles = 4096;
    sizes.corner_cycles = 4096;
    std::ostringstream log;
    auto whole = magvane::compute_figures(params, sizes, log);
    magvane::parse_families("tracking", sizes);
    auto tracking = magvane::compute_figures(params, sizes, log);
    magvane::parse_families("starts", sizes);
    auto starts = magvane::compute_figures(params, sizes, log);

    auto names = [](const magvane::Figures& figures) {
        std::vector<std::string> list;
        for (const auto& value : figures.values)
            list.push_back(value.first);
        return list;
    };
    auto joined = tracking.values;
    joined.insert(joined.end(), starts.values.begin(), starts.values.end());
    CHECK(whole.failures.size() == tracking.failures.size() + starts.failures.size());
    REQUIRE(names(magvane::Figures{joined, {}}) == names(whole));
    for (std::size_t k = 0; k < joined.size(); ++k)
        CHECK_MESSAGE(joined[k].second == whole.values[k].second, joined[k].first);
    auto has = [&](const magvane::Figures& figures, const std::string& name) {
        auto list = names(figures);
        return std::find(list.begin(), list.end(), name) != list.end();
    };
    CHECK(has(tracking, "jitter_rms_ps"));
    CHECK_FALSE(has(tracking, "lock_time_us"));
    CHECK(has(starts, "lock_time_us"));
    CHECK_FALSE(has(starts, "jitter_rms_ps"));
}

TEST_CASE("settling: the first cycle inside the final range")
{
    std::vector<double> errors;
    for (int i = 0; i < 300; ++i)
        errors.push_back((i < 40 ? 100.0 - 2 * i : 0.0) + (i % 10 < 5 ? 10.0 : -10.0));
    CHECK(magvane::settle_cycles(errors, 64) == 39);
    CHECK_THROWS(magvane::settle_cycles(std::vector<double>(100, 0.0), 64));
}

TEST_CASE("phase noise: the fitted branch equation recovers the synthetic p Vt and picks the worst code")
{
    auto params = magvane::load_params(synthetic);
    magvane::PhaseNoise noise(params);
    CHECK(noise.vn_threshold() == doctest::Approx(0.45).epsilon(0.01));
    CHECK(noise.vp_threshold() == doctest::Approx(0.45).epsilon(0.01));

    magvane::Tuning tuning(params);
    auto level = noise.level(12, 1024, tuning);
    double thermal = 0, flicker = 0;
    for (std::size_t s = 0; s < 6; ++s) {
        thermal += std::pow(10.0, params.noise->thermal_dbc[1][s] / 10);
        flicker += std::pow(10.0, params.noise->flicker_dbc[1][s] / 10);
    }
    CHECK(level.thermal == doctest::Approx(thermal).epsilon(0.01));
    CHECK(level.flicker == doctest::Approx(flicker).epsilon(0.01));

    // branch flicker rises as the drive falls, so the lowest code is the worst; reversed drives move it
    CHECK(magvane::worst_noise_code(params, false).fine == 512);
    for (std::size_t i = 0; i < params.noise->vn.size(); ++i) {
        params.noise->vn[i] = 1.8 - params.noise->vn[i];
        params.noise->vp[i] = 1.8 - params.noise->vp[i];
        double f = params.noise->frequency_hz[i] / 800e6;
        params.noise->flicker_dbc[i][0] = -110 + 20 * std::log10(f / (params.noise->vn[i] - 0.45));
        params.noise->flicker_dbc[i][1] = -110 + 20 * std::log10(f / (1.8 - params.noise->vp[i] - 0.45));
    }
    CHECK(magvane::worst_noise_code(params, false).fine > 1400);

    params.noise->vn = {0.9, 0.9, 0.9, 0.9};
    CHECK_THROWS_AS(magvane::PhaseNoise{params}, magvane::ParamsError);
}

TEST_CASE("step: a later reference lowers the error by the step and the fine code follows")
{
    auto params = magvane::load_params(synthetic);
    magvane::StepStart start;
    start.fine = 1030;
    start.integral = 21;
    start.gear = 3;
    start.band = 12;
    start.ratio = 16;
    start.step_ps = 100;
    start.cycles = 40;
    auto rows = magvane::step_response(params, start);
    REQUIRE(rows.size() == 48);
    CHECK(rows.front().cycle == -8);
    double baseline = 0;
    for (int i = 0; i < 8; ++i)
        baseline += rows[static_cast<std::size_t>(i)].error_ps / 8;
    CHECK(rows[8].error_ps - baseline == doctest::Approx(-100).epsilon(0.2));
    CHECK(rows[8 + 12].fine < rows[8].fine);

    start.gear = 5;
    CHECK_THROWS(magvane::step_response(params, start));
}

namespace {

// gear 3 held at fine 1030, five rows before a 100 ps step
magvane::StepStart held_start()
{
    magvane::StepStart start;
    start.fine = 1030;
    start.integral = 21;
    start.gear = 3;
    start.band = 12;
    start.ratio = 16;
    start.early = false;
    start.step_ps = 100;
    start.cycles = 40;
    start.before = 5;
    return start;
}

}

TEST_CASE("step: the start error is read back at the first row and the pending decision moves the second")
{
    auto params = magvane::load_params(synthetic);
    auto start = held_start();
    for (double error : {35.0, -20.0}) {
        for (bool pending : {false, true}) {
            start.error_ps = error;
            start.pending = pending;
            auto rows = magvane::step_response(params, start);
            REQUIRE(rows.size() == 45);
            CHECK(rows.front().cycle == -5);
            CHECK(std::fabs(rows.front().error_ps - error) < 0.5);
            CHECK(rows.front().fine == 1030);
            // 21 and 19 eighths floor to the same code, so only the proportional step moves it
            CHECK(rows[1].fine == (pending ? 1026 : 1030));
        }
    }

    start.error_ps = 6000;
    CHECK_THROWS_WITH(magvane::step_response(params, start), doctest::Contains("quarter of the reference period"));
}

TEST_CASE("step: the oscillator starts at its operating point whatever the bias start ends at")
{
    auto params = magvane::load_params(synthetic);
    auto start = held_start();
    start.pending = false;
    start.error_ps = 10;
    auto settled = magvane::step_response(params, start);
    params.bias.fraction.back() = 0.99;
    auto slow = magvane::step_response(params, start);
    REQUIRE(settled.size() == slow.size());
    // 1% slow would move the error by 200 ps in the first reference period
    for (std::size_t i = 0; i < 5; ++i)
        CHECK(std::fabs(slow[i].error_ps - settled[i].error_ps) < 1);
}

TEST_CASE("step: the decisions given before the step set the codes, and a wrong count fails")
{
    auto params = magvane::load_params(synthetic);
    auto start = held_start();
    start.pending = false;
    start.error_ps = 10;
    start.decisions = {true, true, true, true, true};
    auto early = magvane::step_response(params, start);
    start.decisions = {false, false, false, false, false};
    auto late = magvane::step_response(params, start);
    // a code follows the decision two edges before it, by the proportional step of 4 LSB
    CHECK(early[2].fine < early[1].fine);
    CHECK(late[2].fine > late[1].fine);
    CHECK(late[4].fine - early[4].fine >= 4);
    CHECK(early[4].error_ps > late[4].error_ps + 10);
    start.decisions = {true, false, true, false};
    CHECK_THROWS_WITH(magvane::step_response(params, start), doctest::Contains("4 decisions for 5 rows"));
}

TEST_CASE("step: a decision inside the aperture follows the level at the offset, on either side of it")
{
    // the synthetic detector: offset 20 ps, aperture 2 ps. a coin of the fixed seed would take
    // both starts the same way, so one of the two signs below would fail
    auto params = magvane::load_params(synthetic);
    auto start = held_start();
    start.pending = false;
    for (double error : {20.6, 19.4, 19.6, 20.4}) {
        start.error_ps = error;
        auto rows = magvane::step_response(params, start);
        REQUIRE(rows.size() == 45);
        CHECK(rows[0].in_aperture);
        // an edge after the sampling instant is late and raises the code two edges on, one before
        // it is early and lowers it
        if (error > 20)
            CHECK(rows[2].fine > rows[1].fine);
        else
            CHECK(rows[2].fine < rows[1].fine);
    }
    // outside the aperture the same rule holds, without the flag
    start.error_ps = 23;
    auto late = magvane::step_response(params, start);
    CHECK_FALSE(late[0].in_aperture);
    CHECK(late[2].fine > late[1].fine);
}

TEST_CASE("step: on the target table's own frequency the error moves by its distance from N f_ref each cycle")
{
    auto params = magvane::load_params(synthetic);
    auto start = held_start();
    start.pending = false;
    start.error_ps = 20;
    start.decisions = {true, false, true, false, true};
    auto centred = magvane::step_response(params, start);
    start.table_scale = true;
    auto table = magvane::step_response(params, start);

    // base 1030 - 2 - 2 and integral 21/8 put the centre at 1028.625, 542 ppm above 800 MHz in the
    // synthetic target band, so the divided edge comes 10.8 ps earlier each cycle
    double centre = 1028.625;
    double fast = magvane::interpolate(params.target.fine, params.target.hz, centre) / 800e6 - 1;
    CHECK(fast * 1e6 == doctest::Approx(542).epsilon(0.01));
    REQUIRE(table.size() == centred.size());
    CHECK(table[0].error_ps == doctest::Approx(centred[0].error_ps).epsilon(1e-6));
    for (std::size_t k = 1; k < 5; ++k) {
        CHECK(table[k].fine == centred[k].fine);
        CHECK(table[k].error_ps - centred[k].error_ps == doctest::Approx(-20000 * fast * static_cast<double>(k)).epsilon(0.03));
    }

    start.band = 11;
    CHECK_THROWS_WITH(magvane::step_response(params, start), doctest::Contains("the target table is band 12"));
}

namespace {

std::string step_table(const magvane::Params& params, const magvane::StepStart& start)
{
    std::ostringstream table;
    magvane::write_step_table(table, magvane::step_response(params, start));
    return table.str();
}

}

TEST_CASE("step: the loop bench's file, with one band's tuning row and no bias, gives the same table")
{
    auto whole = magvane::load_params(typical);
    auto loop = magvane::load_params(loop_typical, magvane::Reading::step);
    REQUIRE(loop.tuning.band);
    CHECK(*loop.tuning.band == 5);
    CHECK(loop.tuning.hz.size() == 1);
    CHECK(loop.bias.time_ns.empty());
    CHECK_FALSE(loop.noise);

    magvane::StepStart start;
    start.band = 5;
    start.ratio = 16;
    start.gear = 3;
    start.step_ps = 80;
    start.cycles = 41;
    int compared = 0;
    for (int fine : {820, 833, 845}) {
        for (int integral : {-20, 21}) {
            for (bool pending : {false, true}) {
                start.fine = fine;
                start.integral = integral;
                start.pending = pending;
                start.early = !pending;
                start.error_ps = 18 + integral / 4.0;
                start.before = pending ? 5 : 8;
                start.decisions = pending ? std::vector<bool>{true, true, false, true, false} : std::vector<bool>{};
                auto table = step_table(whole, start);
                CHECK(table.size() > 400);
                CHECK(step_table(loop, start) == table);
                ++compared;
            }
        }
    }
    CHECK(compared == 12);

    // the table of another band is not there
    start.band = 6;
    CHECK_THROWS_WITH(magvane::step_response(loop, start), doctest::Contains("holds band 5 alone"));
}

TEST_CASE("parameter file: one band's tuning row or no bias is read for the step run alone")
{
    CHECK(load_error(loop_typical).find("tuning.band: the table holds band 5 alone") == 0);
    CHECK(load_error(loop_typical, magvane::Reading::step) == "");

    std::ofstream("no_bias.toml") << without_table(without_table(read_text(typical), "bias"), "noise");
    CHECK(load_error("no_bias.toml").find("[bias]: missing table") == 0);
    auto no_bias = magvane::load_params("no_bias.toml", magvane::Reading::step);
    CHECK(no_bias.tuning.hz.size() == 32);
    CHECK_THROWS_WITH(magvane::LoopModel{no_bias}, doctest::Contains("[bias]"));

    // the figures, and any loop but the step run's, refuse the loop bench's file
    auto loop = magvane::load_params(loop_typical, magvane::Reading::step);
    std::ostringstream log;
    CHECK_THROWS_AS(magvane::compute_figures(loop, magvane::FigureSizes{}, log), magvane::ParamsError);
    CHECK_THROWS_WITH(magvane::LoopModel{loop}, doctest::Contains("tuning.hz: 1 of the 32 bands"));

    // the row must be the target band's, and alone, and a [bias] that is there is checked whole
    std::string text = read_text(loop_typical);
    auto other = text;
    other.replace(other.find("band = 5\nfine"), 8, "band = 6");
    std::ofstream("other_band.toml") << other;
    CHECK(load_error("other_band.toml", magvane::Reading::step).find("tuning.band: band 6 alone, but the target is in band 5") == 0);
    auto two_rows = text;
    auto row = two_rows.find("  [726845807.738");
    two_rows.insert(row, two_rows.substr(row, two_rows.find('\n', row) - row + 1));
    std::ofstream("two_rows.toml") << two_rows;
    CHECK(load_error("two_rows.toml", magvane::Reading::step).find("tuning.hz: has 2 entries, expected 1") == 0);
    std::ofstream("short_bias.toml") << text << "\n[bias]\ntime_ns = [0]\nfraction = [1]\n";
    CHECK(load_error("short_bias.toml", magvane::Reading::step).find("bias.time_ns: needs at least two times") == 0);
}

TEST_CASE("compare: settling and peak against the step, in percent of the transistor")
{
    auto response = [](long settle, double peak) {
        std::vector<magvane::StepRow> rows;
        for (long c = -6; c < 40; ++c) {
            double error = 20;
            if (c >= 0 && c < settle)
                error = 20 - 100 + 100.0 * c / settle;
            else if (c == settle)
                error = 20 + peak;
            rows.push_back({c, error, 0});
        }
        return rows;
    };
    auto fast = response(20, 50);
    auto slow = response(25, 40);
    auto result = magvane::compare(fast, slow, 100);
    CHECK(result.model.settling_cycles == 21);
    CHECK(result.transistor.settling_cycles == 26);
    CHECK(result.settling_error_pct == doctest::Approx(100.0 * 5 / 26));
    CHECK(result.peak_error_pct == doctest::Approx(25));
    auto swapped = magvane::compare(slow, fast, 100);
    CHECK(swapped.settling_error_pct == doctest::Approx(100.0 * 5 / 21));
    CHECK(swapped.peak_error_pct == doctest::Approx(20));

    // a step of the other sign overshoots the other way
    auto negative = slow;
    for (auto& row : negative)
        row.error_ps = 40 - row.error_ps;
    CHECK(magvane::analyse(negative, -100, 39).peak_ps == doctest::Approx(40));

    auto never = response(60, 10);
    CHECK_THROWS(magvane::compare(fast, never, 100));
    try {
        magvane::compare(fast, never, 100);
    } catch (const std::runtime_error& error) {
        CHECK(std::string(error.what()).find("transistor response: compare: the error does not settle") == 0);
    }
    try {
        magvane::compare(never, fast, 100);
    } catch (const std::runtime_error& error) {
        CHECK(std::string(error.what()).find("model response: compare: the error does not settle") == 0);
    }
    CHECK_THROWS(magvane::compare(fast, slow, 0));
}

TEST_CASE("compare: a garbled or short table fails")
{
    std::ofstream("garbled_table.txt") << "cycle error_ps fine\n-1 2.0 5\n0 abc 5\n";
    CHECK_THROWS_WITH(magvane::read_step_table("garbled_table.txt"), doctest::Contains("error_ps 'abc'"));
    std::ofstream("no_error_column.txt") << "cycle time_s\n0 1e-9\n";
    CHECK_THROWS_WITH(magvane::read_step_table("no_error_column.txt"), doctest::Contains("no column error_ps"));
    std::ofstream("gap_table.txt") << "cycle error_ps\n0 1\n2 1\n";
    CHECK_THROWS_WITH(magvane::read_step_table("gap_table.txt"), doctest::Contains("not consecutive"));
    CHECK_THROWS(magvane::read_step_table("no_such_table.txt"));
}

TEST_CASE("cold start: calibration finds the target band and the loop locks with the noise off")
{
    auto params = magvane::load_params(synthetic);
    auto result = magvane::cold_start(params, 16, 1.0, 0.0, false, 1, 3000);
    REQUIRE(result.locked);
    CHECK(result.band == 12);
    CHECK(std::fabs(result.residual_pct) < 1);
    CHECK(result.time_us > 5);

    // 6% slower: band 11, one band step faster, is nearer the target
    auto slower = magvane::cold_start(params, 16, 1 / 1.06, 0.0, false, 1, 3000);
    REQUIRE(slower.locked);
    CHECK(slower.band == 11);
}

TEST_CASE("filter state: written into the right one of two models")
{
    auto params = magvane::load_params(synthetic);
    magvane::LoopModel first(params), second(params);
    for (auto* model : {&first, &second}) {
        model->reset(4);
        model->run(2);
    }
    first.set_filter_state(1000, 40);
    second.set_filter_state(1100, -24);
    CHECK(first.integral() == 40);
    CHECK(second.integral() == -24);
}

TEST_CASE("lock statistics: runs of equal decisions and sign changes")
{
    magvane::GearStatistics gear;
    bool previous = false;
    long run = 0;
    for (bool early : {true, true, true, false, false, true})
        magvane::count_decision(gear, early, previous, run);
    magvane::close_run(gear, run);
    CHECK(gear.sign_changes == 2);
    CHECK(gear.longest_run == 3);
    REQUIRE(gear.runs.size() == static_cast<std::size_t>(magvane::longest_counted_run + 1));
    CHECK(gear.runs[1] == 1);
    CHECK(gear.runs[2] == 1);
    CHECK(gear.runs[3] == 1);
    for (int k = 0; k < 100; ++k)
        magvane::count_decision(gear, false, previous, run);
    magvane::close_run(gear, run);
    CHECK(gear.longest_run == 100);
    CHECK(gear.runs[static_cast<std::size_t>(magvane::longest_counted_run)] == 1);
}

TEST_CASE("lock statistics: the breakdown of a start by phase, and a start that skips one fails")
{
    // bias until 1 us, search to 4, gain to 5.5, gears in 0 and 4 to 8, lock at 8.5
    std::vector<magvane::CycleRecord> records;
    auto add = [&](double us, int state, int gear, bool lock) {
        magvane::CycleRecord record;
        record.time = us * 1e-6;
        record.status = static_cast<std::uint16_t>(gear << 7 | state << 4 | (lock ? 1 : 0));
        record.lock = lock;
        records.push_back(record);
    };
    add(0.5, 4, 0, false);
    add(1.0, 5, 0, false);
    add(4.0, 6, 0, false);
    add(5.5, 1, 0, false);
    add(6.0, 2, 0, false);
    add(7.0, 2, 3, false);
    add(8.0, 3, 4, false);
    add(8.5, 3, 4, true);
    auto breakdown = magvane::lock_breakdown(records, 0, 0.2e-6);
    CHECK(breakdown.bias_us == doctest::Approx(0.8));
    CHECK(breakdown.search_us == doctest::Approx(3.0));
    CHECK(breakdown.gain_us == doctest::Approx(1.5));
    CHECK(breakdown.gears_us == doctest::Approx(2.5));
    CHECK(breakdown.lock_us == doctest::Approx(0.5));
    CHECK(breakdown.total_us() == doctest::Approx(8.3));
    CHECK(breakdown.gear_cycles[0] == 1);
    CHECK(breakdown.gear_cycles[3] == 1);
    CHECK(breakdown.gear_cycles[4] == 1);

    auto skipped = records;
    skipped.erase(skipped.begin() + 2);
    CHECK_THROWS(magvane::lock_breakdown(skipped, 0, 0.2e-6));
    auto unlocked = records;
    unlocked.back().lock = false;
    CHECK_THROWS(magvane::lock_breakdown(unlocked, 0, 0.2e-6));
}

namespace {

// rising edges of a clock whose frequency is hertz before switch and hertz * (1 + shift) after it
std::vector<double> clock_edges(double hertz, double shift, double switch_at, double stop)
{
    std::vector<double> edges;
    double time = 0.3e-9;
    while (time < stop) {
        edges.push_back(time);
        double rate = time < switch_at ? hertz : hertz * (1 + shift);
        time += 1 / rate;
    }
    return edges;
}

std::vector<magvane::ReplayCode> held_codes(int fine, int rows)
{
    std::vector<magvane::ReplayCode> codes;
    for (int i = 0; i < rows; ++i)
        codes.push_back({100 + i, 1e-6 + 40e-9 + i * 20e-9, fine, 12});
    return codes;
}

}

TEST_CASE("replay: a held code against a deck at the table's frequency parts nowhere")
{
    auto params = magvane::load_params(synthetic);
    auto codes = held_codes(1024, 8);
    auto edges = clock_edges(800e6, 0, 1, 250e-9);
    auto result = magvane::replay(params, codes, edges, 1e-6, 20e-9);
    CHECK(result.start_hz / 1e6 == doctest::Approx(800).epsilon(1e-9));
    REQUIRE(result.points.size() == 8);
    for (const auto& point : result.points)
        CHECK(std::fabs(point.difference_ps) < 0.01);
    CHECK(std::fabs(result.largest_ps) < 0.01);
}

TEST_CASE("replay: a deck 100 ppm fast from 60 ns gains 100 ppm of each later ns, with the sign of a deck ahead")
{
    auto params = magvane::load_params(synthetic);
    auto codes = held_codes(1024, 8);
    auto edges = clock_edges(800e6, 100e-6, 60e-9, 250e-9);
    auto result = magvane::replay(params, codes, edges, 1e-6, 20e-9);
    REQUIRE(result.points.size() == 8);
    // rows at 40, 60, ... 180 ns: the last is 120 ns past the change
    CHECK(result.points[1].difference_ps == doctest::Approx(0).epsilon(0.01));
    CHECK(result.points.back().difference_ps == doctest::Approx(12.0).epsilon(0.01));
    CHECK(result.largest_ps == doctest::Approx(12.0).epsilon(0.01));

    auto slow = magvane::replay(params, codes, clock_edges(800e6, -100e-6, 60e-9, 250e-9), 1e-6, 20e-9);
    CHECK(slow.largest_ps == doctest::Approx(-12.0).epsilon(0.01));
}

TEST_CASE("replay: the model's own oscillator through a code step agrees, and the step the other way does not")
{
    auto params = magvane::load_params(synthetic);
    auto codes = held_codes(1024, 8);
    for (std::size_t i = 2; i < codes.size(); ++i)
        codes[i].fine = 1032;

    // the deck: the model's oscillator with the same change at the second row's edge
    magvane::Tuning tuning(params);
    auto deck = [&](int fine) {
        magvane::Oscillator oscillator(params);
        oscillator.settle_bias();
        oscillator.settle(tuning.hz(12, 1024));
        std::vector<double> edges;
        double cycle = 1;
        double change = codes[2].time - 1e-6;
        bool changed = false;
        while (true) {
            double limit = changed ? 250e-9 : change;
            auto edge = oscillator.time_of_phase(cycle, limit);
            if (!edge) {
                if (changed)
                    break;
                oscillator.advance(change);
                oscillator.change_code(tuning.hz(12, fine));
                changed = true;
                continue;
            }
            edges.push_back(*edge);
            oscillator.advance(*edge);
            cycle += 1;
        }
        return edges;
    };
    auto same = magvane::replay(params, codes, deck(1032), 1e-6, 20e-9);
    CHECK(std::fabs(same.largest_ps) < 0.05);

    // 16 LSB apart from the change at 80 ns to the last row at 180 ns, less the delay and the
    // settling's integral
    double taken = 0;
    for (std::size_t i = 1; i < params.dac.time_ns.size(); ++i)
        taken += 0.5 * (params.dac.remaining[i] + params.dac.remaining[i - 1]) *
                 (params.dac.time_ns[i] - params.dac.time_ns[i - 1]) * 1e-9;
    double apart = tuning.hz(12, 1032) - tuning.hz(12, 1016);
    double expected_ps = -1e12 * apart * (100e-9 - params.dac.delay_ns * 1e-9 - taken) / 800e6;
    auto other = magvane::replay(params, codes, deck(1016), 1e-6, 20e-9);
    CHECK(other.largest_ps == doctest::Approx(expected_ps).epsilon(0.005));
    CHECK(other.points.back().difference_ps == doctest::Approx(expected_ps).epsilon(0.005));
}

TEST_CASE("replay: garbled, missing or short inputs fail")
{
    auto params = magvane::load_params(synthetic);
    std::ofstream("replay_garbled.txt") << "edge time_s fine band\n1 1e-9 5 12\n2 2e-9 x 12\n3 3e-9 5 12\n";
    CHECK_THROWS_WITH(magvane::read_replay_codes("replay_garbled.txt"), doctest::Contains("'x' is not a number"));
    std::ofstream("replay_gap.txt") << "edge time_s fine band\n1 1e-9 5 12\n3 2e-9 5 12\n4 3e-9 5 12\n";
    CHECK_THROWS_WITH(magvane::read_replay_codes("replay_gap.txt"), doctest::Contains("not consecutive"));
    std::ofstream("replay_header.txt") << "edge time fine band\n1 1e-9 5 12\n2 2e-9 5 12\n3 3e-9 5 12\n";
    CHECK_THROWS_WITH(magvane::read_replay_codes("replay_header.txt"), doctest::Contains("header"));
    std::ofstream("replay_code.txt") << "edge time_s fine band\n1 1e-9 5 12\n2 2e-9 2048 12\n3 3e-9 5 12\n";
    CHECK_THROWS_WITH(magvane::read_replay_codes("replay_code.txt"), doctest::Contains("not a code"));
    std::ofstream("replay_short.txt") << "edge time_s fine band\n1 1e-9 5 12\n2 2e-9 5 12\n";
    CHECK_THROWS_WITH(magvane::read_replay_codes("replay_short.txt"), doctest::Contains("at least 3"));
    CHECK_THROWS(magvane::read_replay_codes("no_such_codes.txt"));
    std::ofstream("replay_edges.txt") << "time_s\n1e-9\n3e-9\n2e-9\n";
    CHECK_THROWS_WITH(magvane::read_edge_times("replay_edges.txt"), doctest::Contains("do not rise"));

    auto codes = held_codes(1024, 8);
    auto edges = clock_edges(800e6, 0, 1, 250e-9);
    CHECK_THROWS_WITH(magvane::replay(params, codes, edges, 1e-6, 45e-9), doctest::Contains("after the first code"));
    CHECK_THROWS_WITH(magvane::replay(params, codes, clock_edges(800e6, 0, 1, 150e-9), 1e-6, 20e-9),
                      doctest::Contains("no deck edges"));
    auto one_band = magvane::load_params(loop_typical, magvane::Reading::step);
    CHECK_THROWS_WITH(magvane::replay(one_band, codes, edges, 1e-6, 20e-9), doctest::Contains("holds band"));
}
