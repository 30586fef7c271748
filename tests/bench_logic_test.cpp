// Logic bench measurements
#include <cmath>
#include <limits>
#include <stdexcept>

#include "model/loop_simulation.h"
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

std::string case_file(const char* name)
{
    return std::string(THUDRA_SOURCE_DIR) + "/tests/cases/" + name;
}

// Reference edges at 125 MHz from reset release, the oscillator at N (1 + error(t)) times the reference and each
// divider edge lagging its reference edge by lag(t)
template <class E, class L>
void settle_record(E error, L lag, int count, std::vector<PhaseSample>& record, std::vector<double>& rises)
{
    const double n = 27.2;
    double phase = 0;
    for (int k = 0; k < count; ++k) {
        const double t = 4e-9 + k * 8e-9;
        record.push_back(PhaseSample{t, phase, n, 0.6});
        rises.push_back(t + lag(t));
        phase += n * 125e6 * (1 + error(t + 4e-9)) * 8e-9;
    }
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

TEST(drift_file_known_answer)
{
    DriftData data = read_drift(case_file("vco_drift_note_tt.txt"));
    CHECK(data.table_temperature == 27 && data.low_code == 8 && data.high_code == 7);
    std::vector<double> hot = relative_drift(data, Mode::low, 125);
    CHECK_NEAR(hot[0], 2453.2 / 2455.4 - 1, 1e-12);
    CHECK_NEAR(hot[2], 2504.2 / 2514.1 - 1, 1e-12);
    std::vector<double> cold = relative_drift(data, Mode::high, -40);
    CHECK_NEAR(cold[1], 3395.6 / 3393.0 - 1, 1e-12);
    std::vector<double> same = relative_drift(data, Mode::high, 27);
    CHECK(same[0] == 0 && same[1] == 0 && same[2] == 0);
    CHECK_THROWS(std::invalid_argument, relative_drift(data, Mode::low, 85));
}

TEST(drift_file_against_its_table_temperature)
{
    // The slow set is at 125 degC, so its own temperature has no drift and -40 degC has the cold one
    DriftData data = read_drift(case_file("vco_drift_s8_slow.txt"));
    CHECK(data.table_temperature == 125);
    std::vector<double> own = relative_drift(data, Mode::low, 125);
    CHECK(own[0] == 0 && own[2] == 0);
    std::vector<double> cold = relative_drift(data, Mode::low, -40);
    CHECK_NEAR(cold[1], data.low.at(-40)[1] / data.low.at(125)[1] - 1, 1e-12);
    CHECK(cold[1] > 0);
}

TEST(drift_file_bad_input_fails)
{
    CHECK_THROWS(std::runtime_error, read_drift(case_file("vco_drift_none.txt")));
    CHECK_THROWS(std::runtime_error, read_drift(case_file("vco_drift_garbled.txt")));
    CHECK_THROWS(std::runtime_error, read_drift(case_file("vco_drift_missing.txt")));
    CHECK_THROWS(std::runtime_error, read_drift(case_file("vco_drift_two_codes.txt")));
}

TEST(settling_known_answer_in_both_orders)
{
    // Frequency 1000 ppm off until 10 us and the lag 100 ps off until 12 us: settled from the 12 us window
    for (bool frequency_last : {false, true}) {
        const double frequency_end = frequency_last ? 15e-6 : 10e-6;
        std::vector<PhaseSample> record;
        std::vector<double> rises;
        settle_record([&](double t) { return t < frequency_end ? 1e-3 : 0.0; },
                      [](double t) { return t < 12e-6 ? 150e-12 : 50e-12; }, 125 * 40 + 1, record, rises);
        Settling result = settling(record, rises, 125e6);
        std::printf("  settled at %.3f us, final lag %.1f ps, end %.3f us\n", result.time * 1e6,
                    result.final_phase * 1e12, result.end * 1e6);
        CHECK_NEAR(result.time, (frequency_last ? 15e-6 : 12e-6) + 4e-9, 1e-12);
        CHECK_NEAR(result.final_phase, 50e-12, 1e-15);
        CHECK_NEAR(result.end, 40e-6 + 4e-9, 1e-12);
    }
}

TEST(settling_bounds_catch_a_factor_of_two)
{
    // 40 ppm and 15 ps inside the bounds, 60 ppm or 30 ps outside them
    auto settled_at = [](double ppm, double ps) {
        std::vector<PhaseSample> record;
        std::vector<double> rises;
        settle_record([&](double t) { return t < 20e-6 ? ppm * 1e-6 : 0.0; },
                      [&](double t) { return t < 20e-6 ? ps * 1e-12 : 0.0; }, 125 * 30 + 1, record, rises);
        return settling(record, rises, 125e6).time;
    };
    CHECK_NEAR(settled_at(40, 15), 4e-9, 1e-12);
    CHECK_NEAR(settled_at(-40, -15), 4e-9, 1e-12);
    CHECK_NEAR(settled_at(60, 0), 20e-6 + 4e-9, 1e-12);
    CHECK_NEAR(settled_at(-60, 0), 20e-6 + 4e-9, 1e-12);
    CHECK_NEAR(settled_at(0, 30), 20e-6 + 4e-9, 1e-12);
}

TEST(settling_bad_input_fails)
{
    std::vector<PhaseSample> record;
    std::vector<double> rises;
    settle_record([](double) { return 0.0; }, [](double) { return 0.0; }, 200, record, rises);
    CHECK_THROWS(std::invalid_argument, settling(record, rises, 125e6));

    // A last window still off gives no settling time, and a missing divider edge leaves its window unsettled
    record.clear();
    rises.clear();
    settle_record([](double t) { return t > 9e-6 ? 1e-3 : 0.0; }, [](double) { return 0.0; }, 125 * 10 + 1, record,
                  rises);
    CHECK(std::isnan(settling(record, rises, 125e6).time));
    record.clear();
    rises.clear();
    settle_record([](double) { return 0.0; }, [](double) { return 0.0; }, 125 * 10 + 1, record, rises);
    rises.erase(rises.begin() + 125 * 9 + 3);
    CHECK(std::isnan(settling(record, rises, 125e6).time));

    // No modulator word (the logic not showing it) is never settled
    record.clear();
    rises.clear();
    settle_record([](double) { return 0.0; }, [](double) { return 0.0; }, 125 * 10 + 1, record, rises);
    for (auto& sample : record) sample.ratio = 0;
    CHECK(std::isnan(settling(record, rises, 125e6).time));
}

TEST(worst_placed_channel_known_answer)
{
    // Range middles of 3.4 GHz - 30 MHz a code, so the pair nearest 27.2 is codes 0 and 1 at 3.385 GHz
    ModelParameters p;
    p.reference_frequency = 125e6;
    p.preset_voltage = 0.6;
    p.high = ramp_table(true);
    p.low = ramp_table(false);
    const double depth = 0.005;
    const double n = worst_placed_channel(p, Mode::high, depth);
    CHECK_NEAR(n, 3.385e9 / (125e6 * (1 - depth / 2)), 1e-6);
    p.high = ramp_table(false);
    CHECK_NEAR(worst_placed_channel(p, Mode::high, depth), n, 1e-6);

    // No low-mode pair reaches the low window from 3.4 GHz
    CHECK_THROWS(std::runtime_error, worst_placed_channel(p, Mode::low, depth));
}

TEST_MAIN
