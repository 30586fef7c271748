// Logic bench measurements
#include <cmath>
#include <limits>
#include <stdexcept>

#include "tests/test_main.h"
#include "tools/bench_logic.h"

using namespace thudra;

namespace {

// Phase at 125 MHz reference edges of an oscillator whose frequency follows f(t)
template <class F>
void sample(F frequency, int count, std::vector<double>& times, std::vector<double>& phases)
{
    double phase = 0;
    for (int k = 0; k < count; ++k) {
        double t = k * 8e-9;
        times.push_back(t);
        phases.push_back(phase);
        phase += frequency(t + 4e-9) * 8e-9;
    }
}

OscillatorTable ramp_table(bool rising)
{
    OscillatorTable table;
    table.vctrl = {0.3, 0.45, 0.6, 0.75, 0.9};
    for (int code = 0; code < band_codes; ++code)
        for (double v : table.vctrl)
            table.frequency[code].push_back(3.4e9 - 30e6 * code + (rising ? 1 : -1) * 100e6 * (v - 0.6));
    return table;
}

}  // namespace

TEST(mean_spread_known_answer)
{
    const double channel = 3.4e9;
    std::vector<double> times;
    std::vector<double> phases;

    // Steady 0.25% below the channel
    sample([&](double) { return channel * (1 - 0.0025); }, 500, times, phases);
    CHECK_NEAR(mean_down_spread(times, phases, channel, 0, 400), 0.0025, 1e-9);
    CHECK_NEAR(mean_down_spread(times, phases, channel, 99, 400), 0.0025, 1e-9);

    // A 0.5% triangle of 4000 cycles averages half its depth over one period
    times.clear();
    phases.clear();
    sample([&](double t) {
        double position = std::fmod(t, 32e-6) / 32e-6;
        return channel * (1 - 0.005 * (position < 0.5 ? 2 * position : 2 - 2 * position));
    }, 4500, times, phases);
    double mean = mean_down_spread(times, phases, channel, 0, 4000);
    std::printf("  mean %.6f%% for a 0.5%% triangle\n", mean * 100);
    CHECK_NEAR(mean, 0.0025, 1e-8);

    // Above the channel the figure is negative
    times.clear();
    phases.clear();
    sample([&](double) { return channel * 1.001; }, 500, times, phases);
    CHECK_NEAR(mean_down_spread(times, phases, channel, 0, 400), -0.001, 1e-9);
}

TEST(mean_spread_bad_input_fails)
{
    std::vector<double> times = {0, 8e-9, 16e-9};
    std::vector<double> phases = {0, 27.2, 54.4};
    CHECK_THROWS(std::invalid_argument, mean_down_spread(times, phases, 3.4e9, 0, 3));
    CHECK_THROWS(std::invalid_argument, mean_down_spread(times, {0, 27.2}, 3.4e9, 0, 1));
    CHECK_THROWS(std::invalid_argument, mean_down_spread(times, phases, 0, 0, 1));
    CHECK_THROWS(std::invalid_argument, mean_down_spread({0, 0, 0}, phases, 3.4e9, 0, 1));
    CHECK_THROWS(std::invalid_argument,
                 mean_down_spread(times, {0, std::numeric_limits<double>::quiet_NaN(), 1}, 3.4e9, 0, 1));
}

TEST(window_counts_known_answer)
{
    // 0.2% above N = 27.2 counts 256.512 a 256-cycle window
    std::vector<double> times;
    std::vector<double> phases;
    sample([](double) { return 27.2 * 125e6 * 1.002; }, 256 * 3 + 10, times, phases);
    auto counts = window_counts(phases, 27.2, 256);
    CHECK(counts.size() == 3);
    for (double count : counts)
        CHECK_NEAR(count, 256.512, 1e-6);
    CHECK_THROWS(std::invalid_argument, window_counts(phases, 27.2, 1000));
    CHECK_THROWS(std::invalid_argument, window_counts(phases, 0, 256));
    phases[512] = std::numeric_limits<double>::infinity();
    CHECK_THROWS(std::invalid_argument, window_counts(phases, 27.2, 256));
}

TEST(code_range_in_both_orders)
{
    for (bool rising : {true, false}) {
        Extremes range = code_range(ramp_table(rising), 2);
        CHECK_NEAR(range.least, 3.34e9 - 30e6, 1);
        CHECK_NEAR(range.largest, 3.34e9 + 30e6, 1);
    }
    CHECK_THROWS(std::invalid_argument, code_range(ramp_table(true), 16));
    OscillatorTable empty = ramp_table(true);
    empty.frequency[4].clear();
    CHECK_THROWS(std::invalid_argument, code_range(empty, 4));
}

TEST(drift_known_answer)
{
    // +1% at 0.3 V falling to -1% at 0.6 V, held beyond
    OscillatorTable table = ramp_table(true);
    OscillatorTable moved = drifted_table(table, {0.3, 0.6}, {0.01, -0.01});
    CHECK_NEAR(moved.frequency[0][0], table.frequency[0][0] * 1.01, 1);
    CHECK_NEAR(moved.frequency[5][1], table.frequency[5][1], 1e-3);
    CHECK_NEAR(moved.frequency[5][2], table.frequency[5][2] * 0.99, 1);
    CHECK_NEAR(moved.frequency[15][4], table.frequency[15][4] * 0.99, 1);
    CHECK_THROWS(std::invalid_argument, drifted_table(table, {0.3, 0.6}, {0.01}));
    CHECK_THROWS(std::invalid_argument, drifted_table(table, {0.6, 0.3}, {0.01, -0.01}));

    // Halfway between the two tables
    OscillatorTable half = blended_table(table, moved, 0.5);
    CHECK_NEAR(half.frequency[0][0], table.frequency[0][0] * 1.005, 1);
    CHECK_NEAR(half.frequency[9][2], table.frequency[9][2] * 0.995, 1);
    OscillatorTable other = moved;
    other.vctrl[2] = 0.61;
    CHECK_THROWS(std::invalid_argument, blended_table(table, other, 0.5));
}

TEST_MAIN
