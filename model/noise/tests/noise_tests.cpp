#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

using namespace magvane::noise;

namespace {

const double pi = 3.14159265358979323846;
const double period = 1.25e-9;
const Frequencies at_one_megahertz{1e6, 1e10, 1e6};

std::vector<IsfSample> sinusoid(const std::string& group, double amplitude, double mean, int points)
{
    std::vector<IsfSample> samples;
    for (int i = 0; i < points; ++i) {
        double phase = static_cast<double>(i) / points;
        samples.push_back({group, phase, mean + amplitude * std::cos(2 * pi * phase)});
    }
    return samples;
}

DeviceCycle steady(double at_low, double at_high, int points)
{
    DeviceCycle device{"main", "output", "n", 0.15, 8, {}, {}, {}};
    for (int i = 0; i < points; ++i) {
        device.phase.push_back((i + 0.5) / points);
        device.at_low.push_back(at_low);
        device.at_high.push_back(at_high);
    }
    return device;
}

// edges of two nodes a quarter period apart, each shifted by the kicks before it
struct Ring {
    std::vector<Crossings> edges;
    std::vector<double> reference;
};

Ring kicked_ring(const std::vector<Kick>& kicks, const std::vector<double>& sensitivity, int cycles)
{
    Ring ring;
    for (double offset : {0.0, 0.5, 0.25, 0.75}) {
        Crossings node;
        for (int n = 0; n < cycles; ++n) {
            double t = (n + offset) * period + 0.1e-9;
            double shift = 0;
            for (std::size_t k = 0; k < kicks.size(); ++k)
                if (kicks[k].time < t)
                    shift -= sensitivity[k] * kicks[k].charge * period / (2 * pi);
            node.unkicked.push_back(t);
            node.kicked.push_back(t + shift);
        }
        ring.edges.push_back(node);
    }
    for (int n = 0; n < cycles; ++n)
        ring.reference.push_back(n * period + 0.1e-9);
    return ring;
}

}

TEST_CASE("white noise through a sinusoidal ISF gives the analytic 1/f^2 level")
{
    double amplitude = 3e12, density = 4e-23;
    auto isf = sinusoid("output", amplitude, 0, 24);
    Part part = through_isf(isf, steady(density, density, 32), at_one_megahertz);

    double omega = 2 * pi * 1e6;
    double expected = 8 * (amplitude * amplitude / 2) * density / (2 * omega * omega);
    CHECK(part.thermal / expected == doctest::Approx(1).epsilon(0.03));
    CHECK(part.flicker < 1e-9 * part.thermal);
}

TEST_CASE("flicker noise goes through the ISF's mean")
{
    double mean = 1e12, amplitude = 3e12, flicker = 5e-21;
    auto isf = sinusoid("output", amplitude, mean, 24);
    // pure 1/f: the densities at 1 MHz and 10 GHz differ by exactly 1e4
    Part part = through_isf(isf, steady(flicker, flicker * 1e-4, 32), at_one_megahertz);

    double omega = 2 * pi * 1e6;
    CHECK(part.flicker / (8 * mean * mean * flicker / (2 * omega * omega)) == doctest::Approx(1).epsilon(0.01));
    CHECK(part.thermal == doctest::Approx(0).epsilon(1e-30));
}

TEST_CASE("an ISF with zero mean gives no 1/f^3 part")
{
    auto isf = sinusoid("output", 3e12, 0, 24);
    Part part = through_isf(isf, steady(5e-21, 5e-21 * 1e-4 + 4e-23, 32), at_one_megahertz);
    double omega = 2 * pi * 1e6;
    CHECK(part.flicker < 1e-6 * 8 * 9e24 * 5e-21 / (2 * omega * omega));
    CHECK(part.thermal > 0);
}

TEST_CASE("split separates flicker and white parts")
{
    double coefficient = 3e-15, white = 5e-23;
    Frequencies frequencies{1e6, 1e9, 2e6};
    Split parts = split(coefficient / 1e6 + white, coefficient / 1e9 + white, frequencies);
    CHECK(parts.white / white == doctest::Approx(1).epsilon(1e-9));
    CHECK(parts.flicker / (coefficient / 2e6) == doctest::Approx(1).epsilon(1e-9));

    Split rising = split(1e-22, 2e-22, frequencies);
    CHECK(rising.white == doctest::Approx(1e-22).epsilon(1e-9));
    CHECK(rising.flicker == 0);
    CHECK_THROWS(split(-1e-22, 1e-23, frequencies));
    CHECK_THROWS(split(std::nan(""), 1e-23, frequencies));
}

TEST_CASE("frequency noise converts to L(f)")
{
    // 1e6 Hz^2/Hz of white frequency noise is 1e6 / (2 * 1e12) = 5e-7 at 1 MHz
    Part part = through_frequency("dac", 1e6, 1e6, at_one_megahertz);
    CHECK(part.thermal / 5e-7 == doctest::Approx(1).epsilon(1e-9));
    CHECK(part.flicker == doctest::Approx(0).epsilon(1e-30));
}

TEST_CASE("kicks recover the sensitivity, its sign and its phase")
{
    std::vector<Kick> kicks;
    std::vector<double> sensitivity;
    for (int k = 0; k < 8; ++k) {
        kicks.push_back({k < 4 ? "output" : "railn", (4 + 3 * k + k / 8.0) * period + 0.1e-9, 3e-15});
        sensitivity.push_back(1e11 * (k - 3.5));
    }
    Ring ring = kicked_ring(kicks, sensitivity, 40);
    auto samples = impulse_sensitivity(ring.edges, ring.reference, kicks, 0.05e-9);
    REQUIRE(samples.size() == 8);

    std::vector<IsfSample> output, railn;
    for (const auto& sample : samples)
        (sample.group == "output" ? output : railn).push_back(sample);
    REQUIRE(output.size() == 4);
    for (int k = 0; k < 4; ++k) {
        CHECK(output[k].phase == doctest::Approx(k / 8.0).epsilon(1e-6));
        CHECK(output[k].sensitivity / sensitivity[k] == doctest::Approx(1).epsilon(1e-6));
    }
    CHECK(railn[0].sensitivity / sensitivity[4] == doctest::Approx(1).epsilon(1e-6));

    // a later edge is a phase lag, so a delay must read as a negative sensitivity
    CHECK(output[0].sensitivity < 0);
}

TEST_CASE("kicks with mismatched edges or a short run fail")
{
    std::vector<Kick> kicks{{"output", 4 * period, 3e-15}, {"output", 7 * period, 3e-15}};
    Ring ring = kicked_ring(kicks, {1e12, 1e12}, 40);
    ring.edges[0].kicked.pop_back();
    CHECK_THROWS(impulse_sensitivity(ring.edges, ring.reference, kicks, 0.05e-9));

    Ring short_run = kicked_ring(kicks, {1e12, 1e12}, 9);
    CHECK_THROWS(impulse_sensitivity(short_run.edges, short_run.reference, kicks, 0.05e-9));

    std::vector<Kick> crowded{{"output", 4 * period, 3e-15}, {"output", 5 * period, 3e-15}};
    Ring near = kicked_ring(crowded, {1e12, 1e12}, 40);
    CHECK_THROWS(impulse_sensitivity(near.edges, near.reference, crowded, 0.05e-9));
}

TEST_CASE("folding repeats a group half a cycle later")
{
    std::vector<IsfSample> isf{{"railn", 0.1, -2}, {"railn", 0.7, 1}, {"output", 0.2, 5}, {"output", 0.6, 5}};
    auto folded = fold_half(isf, "railn");
    REQUIRE(folded.size() == 6);
    CHECK(isf_at(folded, "railn", 0.6) == doctest::Approx(-2));
    CHECK(isf_at(folded, "railn", 0.2) == doctest::Approx(1));
    CHECK(isf_at(folded, "output", 0.9) == doctest::Approx(5));
    CHECK_THROWS(fold_half(isf, "railp"));
}

TEST_CASE("isf_at interpolates across the end of the cycle")
{
    std::vector<IsfSample> isf{{"railp", 0.25, 1}, {"railp", 0.75, 3}};
    CHECK(isf_at(isf, "railp", 0.5) == doctest::Approx(2));
    CHECK(isf_at(isf, "railp", 0.0) == doctest::Approx(2));
    CHECK(isf_at(isf, "railp", 0.875) == doctest::Approx(2.5));
    CHECK_THROWS(isf_at(isf, "railn", 0.5));
}

TEST_CASE("control gains come apart when vp drags vn")
{
    // 2 GHz/V on vn and -1.5 GHz/V on vp; the vp step moves vn by a third of its own size
    auto frequency = [](double vn, double vp) { return 800e6 + 2e9 * (vn - 0.9) - 1.5e9 * (vp - 0.6); };
    Tuning base{frequency(0.9, 0.6), 0.9, 0.6};
    Tuning vn_step{frequency(0.905, 0.6), 0.905, 0.6};
    Tuning vp_step{frequency(0.9 - 0.002, 0.606), 0.9 - 0.002, 0.606};
    Gain gain = control_gain(base, vn_step, vp_step);
    CHECK(gain.vn / 2e9 == doctest::Approx(1).epsilon(1e-6));
    CHECK(gain.vp / -1.5e9 == doctest::Approx(1).epsilon(1e-6));
    CHECK_THROWS(control_gain(base, base, vp_step));
}

TEST_CASE("the tuning-dependent equation scales flicker")
{
    // drives 1.0 - 0.6 and 0.8 - 0.6, and the carrier doubles: 2^2 * 2^2
    CodePoint reference{400e6, 1.0, 1e-10};
    CHECK(carry(reference, 0.6, 800e6, 0.8) / 1.6e-9 == doctest::Approx(1).epsilon(1e-9));
    CHECK(carry(reference, 0.6, 400e6, 1.0) / 1e-10 == doctest::Approx(1).epsilon(1e-9));
    CHECK_THROWS(carry(reference, 0.6, 800e6, 0.55));
    CHECK_THROWS(carry(reference, 1.0, 800e6, 1.2));
}

TEST_CASE("the fitted threshold recovers the one that made the data")
{
    CodePoint reference{800e6, 0.98, 3e-11};
    for (double threshold : {0.45, 0.69}) {
        std::vector<CodePoint> others;
        for (double drive : {0.95, 1.0, 1.02})
            others.push_back({800e6 * drive / 0.98, drive, carry(reference, threshold, 800e6 * drive / 0.98, drive)});
        CHECK(fit_threshold(reference, others) == doctest::Approx(threshold).epsilon(1e-3));
    }
    CHECK_THROWS(fit_threshold(reference, {}));
    CHECK_THROWS(fit_threshold(reference, {{800e6, 1.0, -1e-11}}));
}

TEST_CASE("the worst code and source do not depend on the order")
{
    std::vector<Result> results{
        {"12/256", "main", -100, -95},  {"12/256", "latch", -110, -100},
        {"12/1024", "main", -97, -92},  {"12/1024", "latch", -105, -100},
    };
    for (int order = 0; order < 2; ++order) {
        Worst answer = worst(results);
        CHECK(answer.code == "12/1024");
        CHECK(answer.code_dbc == doctest::Approx(10 * std::log10(std::pow(10, -9.7) + std::pow(10, -9.2) +
                                                                 std::pow(10, -10.5) + 1e-10)));
        CHECK(answer.source == "main");
        CHECK(answer.source_dbc == doctest::Approx(10 * std::log10(std::pow(10, -9.7) + std::pow(10, -9.2))));
        std::reverse(results.begin(), results.end());
    }

    // the latch leads at one code and the main pair at the other
    std::vector<Result> swapped{{"a", "main", -120, -120}, {"a", "latch", -90, -120}, {"b", "main", -91, -120}};
    for (int order = 0; order < 2; ++order) {
        Worst answer = worst(swapped);
        CHECK(answer.code == "a");
        CHECK(answer.source == "latch");
        std::reverse(swapped.begin(), swapped.end());
    }

    CHECK_THROWS(worst({}));
    CHECK_THROWS(worst({{"a", "main", std::nan(""), -90}}));
}

TEST_CASE("tables fail on missing and garbled input")
{
    Table table = Table::parse("# comment\nsource low high\ndac 1e-3 2e-4\n", "good");
    CHECK(table.number(0, "low") == doctest::Approx(1e-3));
    CHECK_THROWS(table.number(0, "middle"));
    CHECK_THROWS(Table::parse("source low high\ndac 1e-3\n", "short"));
    CHECK_THROWS(Table::parse("source low high\ndac 1e-3 2e-4x\n", "garbled").number(0, "high"));
    CHECK_THROWS(Table::parse("source low high\n", "empty"));
    CHECK_THROWS(Table::parse("", "blank"));
    CHECK_THROWS(Table::read("/nonexistent/noise_table.txt"));
}

TEST_CASE("contributions add device totals by instance path")
{
    std::vector<std::string> names{"frequency",
                                   "onoise_spectrum",
                                   "onoise.m.xdco.xdac.xbase.msky130_fd_pr__nfet_01v8",
                                   "onoise.m.xdco.xdac.xbase.msky130_fd_pr__nfet_01v8.1overf",
                                   "onoise.m.xdco.xdac.xbase.msky130_fd_pr__nfet_01v8.id",
                                   "onoise_r.xdco.xbias.xr1.rbody",
                                   "onoise_r.xdco.xbias.xr1.rbody_thermal",
                                   "onoise.m.xdco.xring.xstage0.xsn.msky130_fd_pr__nfet_01v8",
                                   "inoise_spectrum"};
    std::vector<std::vector<double>> columns{{1e6, 3e7}, {6, 3}, {4, 2}, {3, 1}, {1, 1}, {1.5, 0.5}, {1.5, 0.5},
                                             {0.5, 0.5}, {9, 9}};
    std::map<std::string, std::string> groups{{"dac", "xdco.xdac."}, {"bias", "xdco.xbias."}};
    auto sums = contributions(names, columns, groups);
    CHECK(sums["dac"][0] == doctest::Approx(4));
    CHECK(sums["dac"][1] == doctest::Approx(2));
    CHECK(sums["bias"][0] == doctest::Approx(1.5));
    CHECK(sums["other"][0] == doctest::Approx(0.5));

    auto wrong = columns;
    wrong[1] = {12, 3};
    CHECK_THROWS(contributions(names, wrong, groups));
    CHECK_THROWS(contributions(names, columns, {{"dac", "xdco.xdac."}, {"buffer", "xdco.xbuffer0."}}));
    auto negative = columns;
    negative[7] = {-0.5, 0.5};
    CHECK_THROWS(contributions(names, negative, groups));
}
