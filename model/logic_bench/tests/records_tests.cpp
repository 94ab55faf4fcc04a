#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "oscillator.hpp"
#include "records.hpp"
#include "tables.hpp"

#include <string>

using namespace magvane;
using namespace magvane::logic_bench;

namespace {

CycleRecord record(int state, int band, int fine = 1024, bool lock = false)
{
    CycleRecord result;
    result.status = static_cast<std::uint16_t>(state << 4 | (lock ? 1 : 0));
    result.band = band;
    result.fine = fine;
    result.lock = lock;
    return result;
}

std::vector<CycleRecord> run_of(const std::vector<int>& states, const std::vector<int>& bands)
{
    std::vector<CycleRecord> records;
    for (std::size_t i = 0; i < states.size(); ++i)
        records.push_back(record(states[i], bands[i]));
    return records;
}

Params base()
{
    return load_params(std::string(MAGVANE_CASES_DIR) + "/logic_params_hand.toml");
}

}

TEST_CASE("band moves count from the fine-code windows on")
{
    // the search's own band changes come before state 6
    auto settled = run_of({4, 5, 5, 5, 6, 6, 2, 3}, {16, 16, 8, 12, 11, 11, 11, 11});
    CHECK(band_moves(settled, 0) == 0);

    auto moved_down = run_of({5, 6, 6, 6, 2}, {8, 11, 11, 10, 10});
    auto moved_up = run_of({5, 6, 6, 6, 2}, {8, 11, 11, 12, 12});
    CHECK(band_moves(moved_down, 0) == 1);
    CHECK(band_moves(moved_up, 0) == 1);

    auto bounced = run_of({6, 6, 2, 3, 3, 3}, {11, 12, 12, 11, 12, 11});
    auto bounced_reverse = run_of({6, 6, 2, 3, 3, 3}, {11, 10, 10, 11, 10, 11});
    CHECK(band_moves(bounced, 0) == 4);
    CHECK(band_moves(bounced_reverse, 0) == 4);

    CHECK_FALSE(band_moves(run_of({4, 4, 7}, {16, 16, 16}), 0).has_value());
    CHECK_FALSE(band_moves(settled, 6).has_value());
}

TEST_CASE("locked and railed cycles over a span")
{
    std::vector<CycleRecord> records;
    for (int i = 0; i < 10; ++i)
        records.push_back(record(3, 9, i < 3 ? 0 : i < 5 ? 2047 : i < 7 ? 1 : 2046, i >= 4));
    CHECK(locked_cycles(records, 0, 10) == 6);
    CHECK(locked_cycles(records, 5, 5) == 5);
    CHECK(railed_cycles(records, 0, 10) == 5);
    CHECK(railed_cycles(records, 5, 5) == 0);
    CHECK_THROWS(locked_cycles(records, 5, 6));
    CHECK_THROWS(railed_cycles(records, 11, 0));
}

TEST_CASE("frequency from the divided edges")
{
    std::vector<double> edges;
    for (int i = 0; i <= 100; ++i)
        edges.push_back(1e-6 + 20e-9 * i);
    CHECK(divided_frequency(edges, 16) == doctest::Approx(800e6).epsilon(1e-9));
    CHECK(divided_frequency(edges, 10) == doctest::Approx(500e6).epsilon(1e-9));

    std::vector<double> slow;
    for (int i = 0; i <= 100; ++i)
        slow.push_back(25e-9 * i);
    CHECK(divided_frequency(slow, 16) == doctest::Approx(640e6).epsilon(1e-9));

    CHECK_THROWS(divided_frequency({1e-6}, 16));
    CHECK_THROWS(divided_frequency({}, 16));
    CHECK_THROWS(divided_frequency({2e-6, 1e-6}, 16));
}

TEST_CASE("the worst value and where it was, in either order")
{
    Worst rising;
    for (double value : {1.0, 3.0, 2.0})
        rising.offer(value, value * 10);
    CHECK(rising.value == 3.0);
    CHECK(rising.at == 30.0);

    Worst falling;
    for (double value : {2.0, 3.0, 1.0})
        falling.offer(value, value * 10);
    CHECK(falling.value == 3.0);
    CHECK(falling.at == 30.0);

    Worst missed;
    missed.offer(1.0, 1);
    missed.offer(INFINITY, 2);
    CHECK(missed.at == 2.0);
}

TEST_CASE("geometric band table")
{
    const double target = 800e6;
    auto params = geometric_bands(base(), 1.064 * target, 1.064 / 0.997);
    Tuning tuning(params);
    CHECK(tuning.hz(0, 1024) == doctest::Approx(1.064 * target).epsilon(1e-9));
    CHECK(tuning.hz(1, 1024) == doctest::Approx(0.997 * target).epsilon(1e-9));
    CHECK(tuning.hz(1, 0) == doctest::Approx(0.997 * target * 0.88).epsilon(1e-9));
    CHECK(tuning.hz(1, 2047) / tuning.hz(1, 0) == doctest::Approx((1 + 0.24 * 1023 / 2048) / 0.88).epsilon(1e-9));
    CHECK(tuning.hz(2, 1024) == doctest::Approx(0.997 * target * 0.997 / 1.064).epsilon(1e-9));
    CHECK(params.target.band == 1);
    CHECK(tuning.hz(1, 1536) > tuning.hz(1, 512));
}

TEST_CASE("bias start stretched to a settling time")
{
    Params params = base();
    params.bias.time_ns = {0, 100, 200};
    params.bias.fraction = {0, 0.5, 1.0};
    double factor = 0;
    auto stretched = stretch_bias(params, 1000, factor);
    CHECK(factor == doctest::Approx(1000.0 / 198).epsilon(1e-9));
    CHECK(stretched.bias.time_ns[1] == doctest::Approx(100 * factor));
    CHECK(stretched.bias.fraction == params.bias.fraction);

    params.bias.fraction = {1.0, 1.0, 1.0};
    CHECK_THROWS(stretch_bias(params, 1000, factor));
}

TEST_CASE("start of the first count window from register 6")
{
    std::vector<std::uint16_t> counts(80, 0);
    counts.resize(120, 97);
    CHECK(first_window_start(counts, 10, 32) == std::optional<std::size_t>(46));
    CHECK(first_window_start(counts, 10, 8) == std::optional<std::size_t>(70));

    std::vector<std::uint16_t> earlier(60, 0);
    earlier.resize(120, 97);
    CHECK(first_window_start(earlier, 10, 32) == std::optional<std::size_t>(26));

    std::vector<std::uint16_t> held(40, 55);
    held.resize(90, 60);
    CHECK(first_window_start(held, 5, 32) == std::optional<std::size_t>(6));

    std::vector<std::uint16_t> too_soon(40, 0);
    too_soon.resize(120, 97);
    CHECK_FALSE(first_window_start(too_soon, 10, 32).has_value());
    CHECK_FALSE(first_window_start(std::vector<std::uint16_t>(120, 0), 10, 32).has_value());
    CHECK_THROWS(first_window_start(counts, 0, 32));
    CHECK_THROWS(first_window_start(counts, 120, 32));
}

TEST_CASE("a slip is a reference cycle without exactly one divided edge")
{
    const double period = 20e-9;
    std::vector<CycleRecord> records(10);
    for (std::size_t i = 0; i < records.size(); ++i)
        records[i].time = static_cast<double>(i + 1) * period;
    std::vector<double> edges;
    for (int k = 0; k <= 11; ++k)
        edges.push_back(k * period + 0.2e-9);

    CHECK_FALSE(first_slip(records, edges, 0, 10, period).has_value());

    auto missing = edges;
    missing.erase(missing.begin() + 6);
    CHECK(first_slip(records, missing, 0, 10, period) == std::optional<std::size_t>(5));
    CHECK_FALSE(first_slip(records, missing, 6, 10, period).has_value());

    auto extra = edges;
    extra.insert(extra.begin() + 4, 3 * period + 9e-9);
    CHECK(first_slip(records, extra, 0, 10, period) == std::optional<std::size_t>(2));

    // a divided clock 7.5% slow keeps one edge a cycle until its edge crosses a falling edge of ref
    std::vector<double> slow;
    for (int k = 0; k <= 11; ++k)
        slow.push_back(k * 1.075 * period + 0.2e-9);
    CHECK(first_slip(records, slow, 0, 10, period) == std::optional<std::size_t>(6));
    CHECK_FALSE(first_slip(records, slow, 0, 6, period).has_value());

    auto unsorted = edges;
    std::swap(unsorted[3], unsorted[4]);
    CHECK_THROWS(first_slip(records, unsorted, 0, 10, period));
    CHECK_THROWS(first_slip(records, std::vector<double>(edges.begin(), edges.end() - 2), 0, 10, period));
    CHECK_THROWS(first_slip(records, edges, 0, 11, period));
}

TEST_CASE("tracking step and its seed")
{
    CycleRecord locked;
    locked.status = static_cast<std::uint16_t>(22 << 10 | 4 << 7 | 3 << 4 | 1);
    CHECK(step_of(locked) == 22);
    CHECK(state_of(locked) == 3);

    // 2.5 ps at W 32 and N 16 over 12 counts: 0.512 * 512 / 12 = 21.85 sixteenths, and 14 and 10
    // counts bound it
    auto range = seed_range(2.5e-12, 32, 16, 12, 20e-9);
    CHECK(range.ideal == doctest::Approx(21.845).epsilon(1e-4));
    CHECK(range.low == doctest::Approx(262.144 / 14 - 0.5));
    CHECK(range.high == doctest::Approx(262.144 / 10 + 0.5));

    // twice the gain halves the seed, and twice the ratio doubles it
    CHECK(seed_range(2.5e-12, 32, 16, 24, 20e-9).ideal == doctest::Approx(range.ideal / 2));
    CHECK(seed_range(2.5e-12, 32, 32, 12, 20e-9).ideal == doctest::Approx(range.ideal * 2));

    CHECK_THROWS(seed_range(2.5e-12, 32, 16, 2, 20e-9));
    CHECK_THROWS(seed_range(2.5e-12, 32, 16, -12, 20e-9));
    CHECK_THROWS(seed_range(2.5e-12, 32, 16, 12, 0));
    CHECK_THROWS(seed_range(0, 32, 16, 12, 20e-9));
}
