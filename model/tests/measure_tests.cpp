#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "edges.hpp"
#include "measures.hpp"
#include "phases.hpp"
#include "waveform.hpp"

#include <cmath>
#include <random>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

using namespace magvane;

namespace {

// compare times in ps or ns, because doctest::Approx adds an absolute margin of about epsilon
// and passes any two values given in seconds
const std::string cases = MAGVANE_CASES_DIR;
const double pi = 3.14159265358979323846;

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// a 0 to 1.8 V pulse train with linear edges, one pulse starting at each of starts
struct Pulses {
    std::vector<double> starts;
    double rise;
    double high;
    double fall;

    double operator()(double t) const
    {
        const double* start = nullptr;
        for (const auto& s : starts)
            if (s <= t)
                start = &s;
        if (!start)
            return 0;

        double tau = t - *start;
        if (tau < rise)
            return 1.8 * tau / rise;
        if (tau < rise + high)
            return 1.8;
        if (tau < rise + high + fall)
            return 1.8 * (1 - (tau - rise - high) / fall);
        return 0;
    }
};

// steps drawn between 0.3 and 1.7 of nominal, with a fixed seed
std::vector<double> uneven_times(double stop, double nominal, unsigned seed)
{
    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> spread(0.3, 1.7);
    std::vector<double> times{0};
    while (times.back() < stop)
        times.push_back(times.back() + nominal * spread(generator));
    return times;
}

template <typename Signal>
Trace sample(const Signal& signal, const std::vector<double>& times)
{
    Trace trace{times, {}};
    for (double t : times)
        trace.value.push_back(signal(t));
    return trace;
}

std::vector<double> periodic_starts(double first, double period, int count)
{
    std::vector<double> starts;
    for (int k = 0; k < count; ++k)
        starts.push_back(first + k * period);
    return starts;
}

}

TEST_CASE("reads an ngspice wrdata file")
{
    auto waveform = read_wrdata(cases + "/divided_lag.txt");
    CHECK(waveform.names() == std::vector<std::string>{"time", "v(ref)", "v(div)"});
    CHECK(waveform.rows() == 67);
    CHECK(waveform.time()[3] * 1e9 == doctest::Approx(5.1));
    CHECK(waveform.column("v(ref)")[3] == doctest::Approx(0.9));
    CHECK(waveform.column("v(div)")[4] == doctest::Approx(0.9));
}

TEST_CASE("bad input fails")
{
    CHECK_THROWS_WITH(read_wrdata(cases + "/does_not_exist.txt"), doctest::Contains("cannot open"));
    CHECK_THROWS_WITH(read_wrdata(cases + "/garbled_value.txt"), doctest::Contains("line 7"));
    CHECK_THROWS_WITH(read_wrdata(cases + "/short_row.txt"), doctest::Contains("expected 2 values"));
    CHECK_THROWS_WITH(read_wrdata(cases + "/no_header.txt"), doctest::Contains("no header"));

    auto waveform = read_wrdata(cases + "/clock_800mhz.txt");
    CHECK_THROWS_WITH(waveform.column("v(p1)"), doctest::Contains("no column 'v(p1)'"));
    CHECK_THROWS(waveform.column("V(P0)"));

    std::istringstream backwards(" time v(a)\n 0 0\n 2e-9 1\n 1e-9 0\n");
    CHECK_THROWS_WITH(read_wrdata(backwards, "backwards"), doctest::Contains("backwards"));

    std::istringstream long_row(" time v(a)\n 0 0\n 1e-9 1 2\n");
    CHECK_THROWS_WITH(read_wrdata(long_row, "long_row"), doctest::Contains("expected 2 values, found 3"));

    std::istringstream not_finite(" time v(a)\n 0 0\n 1e-9 nan\n");
    CHECK_THROWS(read_wrdata(not_finite, "not_finite"));

    std::istringstream empty("");
    CHECK_THROWS(read_wrdata(empty, "empty"));

    std::istringstream header_only(" time v(a)\n");
    CHECK_THROWS(read_wrdata(header_only, "header_only"));
}

TEST_CASE("rising and falling crossings are interpolated on the right edge")
{
    // falling crossings lie 400 ps after rising ones, which exposes a swapped edge
    Pulses clock{periodic_starts(100e-12, 1250e-12, 4), 100e-12, 300e-12, 100e-12};
    auto trace = sample(clock, uneven_times(5e-9, 25e-12, 3));

    auto rising = find_crossings(trace.time, trace.value, 0.9, Edge::rising);
    auto falling = find_crossings(trace.time, trace.value, 0.9, Edge::falling);
    REQUIRE(rising.size() == 4);
    REQUIRE(falling.size() == 4);
    for (int k = 0; k < 4; ++k) {
        CHECK(rising[k] * 1e12 == doctest::Approx(150 + k * 1250));
        CHECK(falling[k] * 1e12 == doctest::Approx(550 + k * 1250));
    }

    auto low = find_crossings(trace.time, trace.value, 0.36, Edge::rising);
    CHECK(low[0] * 1e12 == doctest::Approx(120));
}

TEST_CASE("a sample on the threshold gives one crossing")
{
    std::vector<double> time{0, 1, 2, 3, 4, 5};
    std::vector<double> value{0, 0.9, 0.9, 1.8, 0.9, 0};
    CHECK(find_crossings(time, value, 0.9, Edge::rising) == std::vector<double>{1});
    CHECK(find_crossings(time, value, 0.9, Edge::falling) == std::vector<double>{4});
}

TEST_CASE("the detector fed one sample at a time matches the stored search")
{
    auto trace = sample([](double t) { return 0.9 + 0.9 * std::sin(2 * pi * 800e6 * t); },
                        uneven_times(10e-9, 20e-12, 5));

    CrossingDetector detector(0.9, Edge::falling);
    std::vector<double> streamed;
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (auto crossing = detector.add(trace.time[i], trace.value[i]))
            streamed.push_back(*crossing);
    CHECK(streamed == find_crossings(trace.time, trace.value, 0.9, Edge::falling));
    CHECK(streamed.size() == 8);
}

TEST_CASE("800 MHz sine sampled unevenly")
{
    auto trace = sample([](double t) { return 0.9 + 0.9 * std::sin(2 * pi * 800e6 * (t - 0.3e-9)); },
                        uneven_times(251e-9, 25e-12, 11));

    double threshold = half_max(trace.time, trace.value);
    CHECK(threshold == doctest::Approx(0.9).epsilon(1e-4));

    auto result = frequency(find_crossings(trace.time, trace.value, threshold, Edge::rising));
    CHECK(result.cycles == 200);
    CHECK(std::abs(result.hertz / 800e6 - 1) < 10e-6);
}

TEST_CASE("800 MHz trapezoid sampled unevenly")
{
    Pulses clock{periodic_starts(40e-12, 1250e-12, 101), 100e-12, 525e-12, 100e-12};
    auto trace = sample(clock, uneven_times(126.5e-9, 25e-12, 13));

    auto result = frequency(find_crossings(trace.time, trace.value, 0.9, Edge::rising));
    CHECK(result.cycles == 100);
    CHECK(std::abs(result.hertz / 800e6 - 1) < 10e-6);
}

TEST_CASE("frequency window")
{
    std::vector<double> crossings{0, 1e-9, 2.1e-9, 3.3e-9, 4.6e-9, 6e-9};

    auto whole = frequency(crossings);
    CHECK(whole.cycles == 5);
    CHECK(whole.hertz == doctest::Approx(5 / 6e-9));

    auto window = frequency(crossings, 2e-9, 5e-9);
    CHECK(window.cycles == 2);
    CHECK(window.hertz == doctest::Approx(2 / 2.5e-9));

}

TEST_CASE("too few edges fail")
{
    auto one_edge = read_wrdata(cases + "/one_edge.txt");
    const auto& value = one_edge.column("v(p0)");
    auto crossings = find_crossings(one_edge.time(), value, half_max(one_edge.time(), value), Edge::rising);
    CHECK(crossings.size() == 1);
    CHECK_THROWS_WITH(frequency(crossings), doctest::Contains("too few edges"));

    CHECK_THROWS(frequency({}));
    CHECK_THROWS(frequency({1e-9, 2e-9, 3e-9}, 1.5e-9, 2.5e-9));
    CHECK_THROWS(half_max({0, 1e-9}, {0, 1}, 2e-9, 3e-9));
}

TEST_CASE("phase error sign follows the divided clock")
{
    auto times = uneven_times(201e-9, 40e-12, 17);
    Pulses reference{periodic_starts(3e-9, 20e-9, 10), 200e-12, 9.8e-9, 200e-12};
    auto ref = sample(reference, times);

    for (double lag : {100.0, -100.0}) {
        CAPTURE(lag);
        Pulses divided{periodic_starts(3e-9 + lag * 1e-12, 20e-9, 10), 200e-12, 4.8e-9, 200e-12};
        auto div = sample(divided, times);

        auto errors = phase_errors(find_crossings(ref.time, ref.value, 0.9, Edge::rising),
                                   find_crossings(div.time, div.value, 0.9, Edge::rising));
        REQUIRE(errors.size() >= 9);
        for (const auto& error : errors)
            CHECK(error.error * 1e12 == doctest::Approx(lag));
    }
}

TEST_CASE("phase error takes the nearest divided edge")
{
    std::vector<double> reference{20e-9, 40e-9, 60e-9, 80e-9};

    auto late = phase_errors(reference, {9e-9, 29e-9, 49e-9, 69e-9, 89e-9});
    REQUIRE(late.size() == 4);
    CHECK(late[0].error * 1e9 == doctest::Approx(9));

    auto early = phase_errors(reference, {11e-9, 31e-9, 51e-9, 71e-9, 91e-9});
    REQUIRE(early.size() == 4);
    CHECK(early[0].error * 1e9 == doctest::Approx(-9));
}

TEST_CASE("reference edges outside the divided edges are skipped")
{
    std::vector<double> reference{0, 20e-9, 40e-9, 60e-9, 80e-9};
    std::vector<double> divided{20.1e-9, 40.2e-9, 60.3e-9};

    auto errors = phase_errors(reference, divided);
    REQUIRE(errors.size() == 2);
    CHECK(errors[0].cycle == 2);
    CHECK(errors[0].time == 40e-9);
    CHECK(errors[0].error * 1e9 == doctest::Approx(0.2));
    CHECK(errors[1].cycle == 3);
    CHECK(errors[1].error * 1e9 == doctest::Approx(0.3));

    CHECK(phase_errors(reference, {}).empty());
}

TEST_CASE("peak-to-peak over the last values in either order")
{
    CHECK(peak_to_peak({1, 9, 4, -3, 2}, 4) == 12);
    CHECK(peak_to_peak({1, -3, 4, 9, 2}, 4) == 12);
    CHECK(peak_to_peak({-50, 80, 2, 5, 3}, 3) == 3);
    CHECK(peak_to_peak({80, -50, 5, 3, 2}, 3) == 3);
    CHECK(peak_to_peak({-7.5, -2.5}, 2) == 5);

    CHECK_THROWS_WITH(peak_to_peak({1, 2, 3}, 4), doctest::Contains("too few cycles"));
    CHECK_THROWS(peak_to_peak({1, 2, 3}, 1));
}

TEST_CASE("phase table")
{
    std::ostringstream table;
    write_phase_table(table, {{1, 25.1e-9, 100e-12}, {2, 45.1e-9, -3.25e-12}});
    CHECK(table.str() == "cycle time_s error_ps\n"
                         "1 2.510000000000e-08 100.000000\n"
                         "2 4.510000000000e-08 -3.250000\n");
}

namespace {

// phase figures of a generated case, over its six cycles from 0.2 ns
PhaseFigures phases_of(const std::string& name)
{
    auto waveform = read_wrdata(cases + "/" + name);
    std::vector<PhaseTrace> outputs;
    for (int k = 0; k < 8; ++k) {
        std::string column = "v(out" + std::to_string(k) + ")";
        outputs.push_back({column, &waveform.column(column)});
    }
    return measure_phases(waveform.time(), outputs, 1.8, 0.2e-9, 6);
}

std::vector<double> in_ps(const std::vector<double>& seconds)
{
    std::vector<double> result;
    for (double value : seconds)
        result.push_back(value * 1e12);
    return result;
}

void check_close(const std::vector<double>& measured, const std::vector<double>& expected, double margin)
{
    REQUIRE(measured.size() == expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k) {
        CAPTURE(k);
        CHECK(std::abs(measured[k] - expected[k]) < margin);
    }
}

}

TEST_CASE("eight ideal phases")
{
    auto figures = phases_of("phases_ideal.txt");
    CHECK(figures.cycles == 6);
    CHECK(figures.period * 1e12 == doctest::Approx(1250));
    check_close(in_ps(figures.delay), {0, 156.25, 312.5, 468.75, 625, 781.25, 937.5, 1093.75}, 0.01);
    check_close(in_ps(figures.ideal), {0, 156.25, 312.5, 468.75, 625, 781.25, 937.5, 1093.75}, 0.01);
    check_close(in_ps(figures.gap_error), std::vector<double>(8, 0), 0.01);
    CHECK(figures.spacing_error * 1e12 < 0.01);

    // 20 to 80% of a 40 ps rise and a 60 ps fall
    check_close(in_ps(figures.rise), std::vector<double>(8, 24), 0.01);
    check_close(in_ps(figures.fall), std::vector<double>(8, 36), 0.01);
    check_close(figures.duty, std::vector<double>(8, 0.5), 1e-5);
    CHECK(figures.duty_error < 1e-5);
}

TEST_CASE("the worst gap is taken in either order")
{
    auto late = phases_of("phases_worst_late.txt");
    check_close(in_ps(late.gap_error), {0, 6, 0, 0, 0, -9, 0, 3}, 0.01);
    CHECK(late.spacing_error * 1e12 == doctest::Approx(9).epsilon(1e-4));

    auto early = phases_of("phases_worst_early.txt");
    check_close(in_ps(early.gap_error), {0, -9, 0, 0, 0, 6, 0, 3}, 0.01);
    CHECK(early.spacing_error * 1e12 == doctest::Approx(9).epsilon(1e-4));

    auto last = phases_of("phases_worst_last_gap.txt");
    check_close(in_ps(last.gap_error), {4, -10, 0, -5, 0, 0, 0, 11}, 0.01);
    CHECK(last.spacing_error * 1e12 == doctest::Approx(11).epsilon(1e-4));
    check_close(in_ps(last.delay), {0, 160.25, 306.5, 462.75, 614, 770.25, 926.5, 1082.75}, 0.01);
}

TEST_CASE("a swapped pair of outputs shows as gap errors of a period's eighth")
{
    auto swapped = phases_of("phases_swapped.txt");
    check_close(in_ps(swapped.delay), {0, 156.25, 468.75, 312.5, 625, 781.25, 937.5, 1093.75}, 0.01);
    check_close(in_ps(swapped.gap_error), {0, 156.25, -312.5, 156.25, 0, 0, 0, 0}, 0.01);
    CHECK(swapped.spacing_error * 1e12 == doctest::Approx(312.5).epsilon(1e-4));
}

TEST_CASE("each output's own rise, fall and duty")
{
    auto shaped = phases_of("phases_shaped.txt");
    std::vector<double> rise, fall, duty;
    for (int k = 0; k < 8; ++k) {
        rise.push_back(0.6 * (30 + 10 * k));
        fall.push_back(0.6 * (80 - 5 * k));
        duty.push_back(0.40 + 0.02 * k);
    }
    check_close(in_ps(shaped.rise), rise, 0.01);
    check_close(in_ps(shaped.fall), fall, 0.01);
    check_close(shaped.duty, duty, 1e-5);
    check_close(in_ps(shaped.gap_error), std::vector<double>(8, 0), 0.01);
    CHECK(shaped.duty_error == doctest::Approx(0.10).epsilon(1e-4));
}

TEST_CASE("the largest duty error in either sign and order")
{
    // 2 points at one end of the list and 1 point of the other sign at the other end
    for (std::string name : {"high_first", "high_last", "low_first", "low_last"}) {
        CAPTURE(name);
        auto figures = phases_of("phases_duty_" + name + ".txt");
        CHECK(figures.duty_error == doctest::Approx(0.02).epsilon(1e-3));
        check_close(in_ps(figures.gap_error), std::vector<double>(8, 0), 0.01);
    }
    auto high_first = phases_of("phases_duty_high_first.txt");
    CHECK(high_first.duty[0] == doctest::Approx(0.52).epsilon(1e-4));
    CHECK(high_first.duty[7] == doctest::Approx(0.49).epsilon(1e-4));
    auto low_last = phases_of("phases_duty_low_last.txt");
    CHECK(low_last.duty[0] == doctest::Approx(0.51).epsilon(1e-4));
    CHECK(low_last.duty[7] == doctest::Approx(0.48).epsilon(1e-4));

    CHECK_THROWS_WITH(phases_of("phases_duty_garbled.txt"), doctest::Contains("not a finite number"));
}

TEST_CASE("phases sampled unevenly")
{
    // two outputs 400 ps apart at 1 GHz, from 0.5 ns, sampled every 2 to 8 ps
    auto times = uneven_times(25e-9, 5e-12, 23);
    Pulses first{periodic_starts(0.5e-9, 1e-9, 24), 50e-12, 450e-12, 50e-12};
    Pulses second{periodic_starts(0.9e-9, 1e-9, 24), 50e-12, 350e-12, 50e-12};
    auto a = sample(first, times);
    auto b = sample(second, times);

    auto figures = measure_phases(times, {{"a", &a.value}, {"b", &b.value}}, 1.8, 1e-9, 20);
    CHECK(figures.delay[1] * 1e12 == doctest::Approx(400).epsilon(1e-5));
    CHECK(figures.gap_error[0] * 1e12 == doctest::Approx(-100).epsilon(1e-5));
    CHECK(figures.gap_error[1] * 1e12 == doctest::Approx(100).epsilon(1e-5));
    CHECK(figures.duty[0] == doctest::Approx(0.5).epsilon(1e-5));
    CHECK(figures.duty[1] == doctest::Approx(0.4).epsilon(1e-5));
    CHECK(figures.rise[0] * 1e12 == doctest::Approx(30).epsilon(1e-5));
}

TEST_CASE("bad phase records fail")
{
    CHECK_THROWS_WITH(phases_of("phases_garbled.txt"), doctest::Contains("not a finite number"));
    CHECK_THROWS_WITH(phases_of("phases_missing_out5.txt"), doctest::Contains("no column 'v(out5)'"));
    CHECK_THROWS_WITH(phases_of("phases_stuck_out4.txt"), doctest::Contains("v(out4): no rising crossing"));

    auto waveform = read_wrdata(cases + "/phases_ideal.txt");
    std::vector<PhaseTrace> outputs;
    for (int k = 0; k < 8; ++k) {
        std::string column = "v(out" + std::to_string(k) + ")";
        outputs.push_back({column, &waveform.column(column)});
    }
    CHECK_THROWS_WITH(measure_phases(waveform.time(), outputs, 1.8, 0.2e-9, 7), doctest::Contains("6 cycles"));
    CHECK_THROWS_WITH(measure_phases(waveform.time(), outputs, 1.8, 5e-9, 6), doctest::Contains("needed"));

    // an output at twice the frequency, and one that stops early
    std::vector<double> times;
    for (int i = 0; i <= 2000; ++i)
        times.push_back(i * 5e-12);
    Pulses slow{periodic_starts(0.5e-9, 1e-9, 10), 50e-12, 450e-12, 50e-12};
    Pulses fast{periodic_starts(0.7e-9, 0.5e-9, 20), 50e-12, 200e-12, 50e-12};
    Pulses short_run{periodic_starts(0.7e-9, 1e-9, 4), 50e-12, 450e-12, 50e-12};
    auto a = sample(slow, times);
    auto b = sample(fast, times);
    auto c = sample(short_run, times);
    CHECK_THROWS_WITH(measure_phases(times, {{"a", &a.value}, {"b", &b.value}}, 1.8, 0.1e-9, 6),
                      doctest::Contains("b: 12 rising edges in the 6 cycles of a"));
    CHECK_THROWS_WITH(measure_phases(times, {{"a", &a.value}, {"c", &c.value}}, 1.8, 0.1e-9, 6),
                      doctest::Contains("c: 4 rising edges"));
}

TEST_CASE("phase summary over samples")
{
    std::vector<SampleFigures> samples;
    for (int i = 1; i <= 3; ++i)
        samples.push_back(read_sample_figures(cases + "/phase_sample" + std::to_string(i) + ".txt"));
    auto summary = summarise_phases(samples, 8);

    CHECK(summary.samples == 3);
    CHECK(summary.gaps[2].error.mean == doctest::Approx(2));
    CHECK(summary.gaps[2].error.sigma == doctest::Approx(1));
    CHECK(summary.gaps[2].bound == doctest::Approx(5));
    CHECK(summary.gaps[5].error.mean == doctest::Approx(-5));
    CHECK(summary.gaps[5].error.sigma == doctest::Approx(std::sqrt(3.0)));
    CHECK(summary.gaps[5].bound == doctest::Approx(5 + 3 * std::sqrt(3.0)));
    CHECK(summary.worst_gap == 5);
    CHECK(summary.worst_bound == doctest::Approx(5 + 3 * std::sqrt(3.0)));
    CHECK(summary.delay[7].mean == doctest::Approx(1093.75));
    CHECK(summary.delay[7].sigma == doctest::Approx(0.7));
    CHECK(summary.duty[3].sigma == doctest::Approx(1));
    CHECK(summary.rise[4].mean == doctest::Approx(24));
    CHECK(summary.rise[4].sigma == doctest::Approx(2));
    CHECK(summary.fall[6].sigma == doctest::Approx(0));
    CHECK(summary.offset[7].mean == doctest::Approx(0));
    CHECK(summary.offset[7].sigma == doctest::Approx(0.7));

    // duty errors of 1, 0 and 1 points
    CHECK(summary.duty_error.error.mean == doctest::Approx(2.0 / 3));
    CHECK(summary.duty_error.error.sigma == doctest::Approx(std::sqrt(1.0 / 3)));
    CHECK(summary.duty_error.bound == doctest::Approx(2.0 / 3 + 3 * std::sqrt(1.0 / 3)));
}

TEST_CASE("a phase's offset is its delay less its own sample's ideal")
{
    std::vector<SampleFigures> samples;
    for (int i = 1; i <= 3; ++i)
        samples.push_back(read_sample_figures(cases + "/phase_sample" + std::to_string(i) + ".txt"));
    // the samples run at different frequencies, so out1's ideal differs; its offsets are 3, 1 and 2 ps
    const double ideal[] = {150, 156.25, 160};
    const double offset[] = {3, 1, 2};
    for (int i = 0; i < 3; ++i) {
        samples[i]["out1_ideal_ps"] = ideal[i];
        samples[i]["out1_delay_ps"] = ideal[i] + offset[i];
    }
    auto summary = summarise_phases(samples, 8);
    CHECK(summary.offset[1].mean == doctest::Approx(2));
    CHECK(summary.offset[1].sigma == doctest::Approx(1));
    CHECK(summary.delay[1].sigma > 4);

    samples[1].erase("out1_ideal_ps");
    CHECK_THROWS_WITH(summarise_phases(samples, 8), doctest::Contains("sample 2 has no out1_ideal_ps"));
}

TEST_CASE("the summary's worst gap in either order")
{
    // bounds of 14 (mean -2, sigma 4), 11 (mean 8, sigma 1) and 13.5 (mean 0, sigma 4.5), so that a worst
    // by mean, by sigma or by a signed mean plus 3 sigma picks another gap
    auto samples_with = [](int worst, int by_mean, int by_sigma) {
        std::vector<SampleFigures> samples;
        for (double step : {-1.0, 0.0, 1.0}) {
            SampleFigures sample{{"spacing_error_ps", 1}, {"duty_error_pct", 1}};
            for (int k = 0; k < 4; ++k) {
                std::string phase = "out" + std::to_string(k);
                for (const char* name : {"_delay_ps", "_ideal_ps", "_duty_pct", "_rise_ps", "_fall_ps"})
                    sample[phase + name] = 1;
                sample["gap" + std::to_string(k) + "_error_ps"] = 0;
            }
            sample["gap" + std::to_string(worst) + "_error_ps"] = -2 + 4 * step;
            sample["gap" + std::to_string(by_mean) + "_error_ps"] = 8 + step;
            sample["gap" + std::to_string(by_sigma) + "_error_ps"] = 4.5 * step;
            samples.push_back(sample);
        }
        return summarise_phases(samples, 4);
    };

    for (auto [worst, by_mean, by_sigma] : {std::tuple{1, 3, 0}, std::tuple{3, 0, 2}, std::tuple{2, 1, 3}}) {
        CAPTURE(worst);
        auto summary = samples_with(worst, by_mean, by_sigma);
        CHECK(summary.worst_gap == static_cast<std::size_t>(worst));
        CHECK(summary.worst_bound == doctest::Approx(14));
        CHECK(summary.gaps[by_mean].bound == doctest::Approx(11));
        CHECK(summary.gaps[by_sigma].bound == doctest::Approx(13.5));
    }
}

TEST_CASE("bad samples fail")
{
    CHECK_THROWS_WITH(read_sample_figures(cases + "/phase_sample_garbled.txt"), doctest::Contains("garbled"));
    CHECK_THROWS_WITH(read_sample_figures(cases + "/does_not_exist.txt"), doctest::Contains("cannot open"));

    std::vector<SampleFigures> samples;
    for (int i = 1; i <= 2; ++i)
        samples.push_back(read_sample_figures(cases + "/phase_sample" + std::to_string(i) + ".txt"));
    samples.push_back(read_sample_figures(cases + "/phase_sample_no_fall.txt"));
    CHECK_THROWS_WITH(summarise_phases(samples, 8), doctest::Contains("sample 3 has no out6_fall_ps"));
    samples[2] = read_sample_figures(cases + "/phase_sample_no_duty_error.txt");
    CHECK_THROWS_WITH(summarise_phases(samples, 8), doctest::Contains("sample 3 has no duty_error_pct"));
    CHECK_THROWS_WITH(summarise_phases({samples[0]}, 8), doctest::Contains("at least two samples"));
    CHECK_THROWS_WITH(summarise_phases({samples[0], samples[1]}, 7), doctest::Contains("more than 7 gaps"));
}
