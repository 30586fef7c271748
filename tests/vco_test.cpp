// Oscillator bench tests
#include "meas/meas.h"
#include "tests/test_main.h"
#include "tools/bench_vco.h"

#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>
#include <string>
#include <sys/stat.h>

using namespace thudra;

namespace {

const double pi = 3.14159265358979323846;
const double nan_value = std::numeric_limits<double>::quiet_NaN();

std::string test_path(const std::string& file)
{
    std::string dir = THUDRA_TEST_DIR;
    ::mkdir(dir.c_str(), 0755);
    return dir + "/" + file;
}

// wrdata file of v(t1p) v(t1n) v(t2p) v(t2n) i(vdd) for 10 ns at 5 ps: tank 1 at f with swing_v peak-to-peak
// differential, tank 2 at 0.7 of it shifted by phase
std::string write_point(const std::string& file, double f, double swing_v, double phase)
{
    std::string path = test_path(file);
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (out == nullptr)
        throw std::runtime_error("cannot write " + path);
    for (int i = 0; i <= 2000; ++i) {
        double t = 5e-12 * i;
        double tank1 = 0.25 * swing_v * std::sin(2 * pi * f * t);
        double tank2 = 0.7 * 0.25 * swing_v * std::sin(2 * pi * f * t + phase);
        std::fprintf(out, " %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e\n", t, 2.3 + tank1, t, 2.3 - tank1, t,
                     2.3 + tank2, t, 2.3 - tank2, t, -11.5e-3);
    }
    std::fclose(out);
    return path;
}

// Table every 0.05 V from 0.3 to 0.9 V at 120 MHz/V, except one segment at 180 MHz/V and one at 60 MHz/V
std::vector<double> table_vctrl()
{
    std::vector<double> vctrl;
    for (int k = 0; k <= 12; ++k)
        vctrl.push_back(0.3 + 0.05 * k);
    return vctrl;
}

std::vector<double> table_frequencies(std::size_t fast_segment, std::size_t slow_segment)
{
    std::vector<double> freq{3.35e9};
    for (std::size_t i = 0; i < 12; ++i) {
        double slope = i == fast_segment ? 180e6 : i == slow_segment ? 60e6 : 120e6;
        freq.push_back(freq.back() + 0.05 * slope);
    }
    return freq;
}

}  // namespace

TEST(modes_told_apart_by_phase)
{
    // Low mode: tanks in phase
    LoopPoint low = read_loop_point(write_point("low.txt", 2.5e9, 1.6, 0.2), 7e-9);
    CHECK_NEAR(low.freq_hz, 2.5e9, 1e6);
    CHECK(mode_fault(low, VcoMode::low).empty());
    CHECK(!mode_fault(low, VcoMode::high).empty());

    // High mode: tanks opposed, at a frequency the old 3.0 GHz split would call low
    LoopPoint high = read_loop_point(write_point("high.txt", 2.9e9, 0.85, pi - 0.2), 5.5e-9);
    CHECK_NEAR(high.freq_hz, 2.9e9, 1e6);
    CHECK(mode_fault(high, VcoMode::high).empty());
    CHECK(!mode_fault(high, VcoMode::low).empty());

    // A low-mode point above 3.0 GHz is still low
    LoopPoint swapped = read_loop_point(write_point("swapped.txt", 3.4e9, 0.85, 0.0), 5.5e-9);
    CHECK(mode_fault(swapped, VcoMode::low).empty());
    CHECK(!mode_fault(swapped, VcoMode::high).empty());
}

TEST(unclear_or_dead_points_fail_both_modes)
{
    LoopPoint quadrature = read_loop_point(write_point("quadrature.txt", 3.4e9, 0.85, 0.5 * pi), 5.5e-9);
    CHECK(!mode_fault(quadrature, VcoMode::low).empty());
    CHECK(!mode_fault(quadrature, VcoMode::high).empty());

    LoopPoint dead = read_loop_point(write_point("dead.txt", 3.4e9, 0.02, pi), 5.5e-9);
    CHECK(!mode_fault(dead, VcoMode::low).empty());
    CHECK(!mode_fault(dead, VcoMode::high).empty());

    LoopPoint garbled;
    garbled.swing_v = 0.8;
    garbled.freq_hz = nan_value;
    CHECK(!mode_fault(garbled, VcoMode::high).empty());
}

TEST(local_kvco_on_known_table)
{
    auto vctrl = table_vctrl();
    auto freq = table_frequencies(3, 9);
    LocalKvco gain = local_kvco(vctrl, freq, 0.3, 0.9);
    CHECK_NEAR(gain.min_hz_per_v, 60e6, 1e3);
    CHECK_NEAR(gain.max_hz_per_v, 180e6, 1e3);
    CHECK_NEAR(gain.mean_hz_per_v, 120e6, 1e3);
    CHECK_NEAR(gain.spread_pct, 50.0, 1e-3);
    CHECK(gain.min_segment == 9);
    CHECK(gain.max_segment == 3);

    // A sub-range sees only its own segments
    LocalKvco inner = local_kvco(vctrl, freq, 0.5, 0.75);
    CHECK_NEAR(inner.min_hz_per_v, 120e6, 1e3);
    CHECK_NEAR(inner.max_hz_per_v, 120e6, 1e3);
    CHECK_NEAR(inner.spread_pct, 0.0, 1e-6);
}

TEST(local_kvco_worst_in_both_orders)
{
    auto vctrl = table_vctrl();
    LocalKvco early_slow = local_kvco(vctrl, table_frequencies(10, 1), 0.3, 0.9);
    LocalKvco late_slow = local_kvco(vctrl, table_frequencies(1, 10), 0.3, 0.9);
    CHECK_NEAR(early_slow.min_hz_per_v, 60e6, 1e3);
    CHECK_NEAR(late_slow.min_hz_per_v, 60e6, 1e3);
    CHECK(early_slow.min_segment == 1 && early_slow.max_segment == 10);
    CHECK(late_slow.min_segment == 10 && late_slow.max_segment == 1);

    // The spread follows the larger side: 250 MHz/V against a mean near 130 MHz/V
    auto freq = table_frequencies(12, 12);
    freq[5] += 0.05 * 130e6;
    for (std::size_t i = 6; i < freq.size(); ++i)
        freq[i] += 0.05 * 130e6;
    LocalKvco peak = local_kvco(vctrl, freq, 0.3, 0.9);
    double mean = (freq.back() - freq.front()) / 0.6;
    CHECK_NEAR(peak.max_hz_per_v, 250e6, 1e3);
    CHECK_NEAR(peak.spread_pct, 100 * (250e6 - mean) / mean, 1e-6);
}

TEST(local_kvco_bad_tables_throw)
{
    auto vctrl = table_vctrl();
    auto freq = table_frequencies(3, 9);
    CHECK_THROWS(MeasError, local_kvco({}, {}, 0.3, 0.9));
    CHECK_THROWS(MeasError, local_kvco(vctrl, std::vector<double>(freq.begin(), freq.end() - 1), 0.3, 0.9));
    auto broken = freq;
    broken[4] = nan_value;
    CHECK_THROWS(MeasError, local_kvco(vctrl, broken, 0.3, 0.9));
    auto unordered = vctrl;
    std::swap(unordered[2], unordered[3]);
    CHECK_THROWS(MeasError, local_kvco(unordered, freq, 0.3, 0.9));
    CHECK_THROWS(MeasError, local_kvco(vctrl, freq, 0.3, 0.95));
    CHECK_THROWS(MeasError, local_kvco(vctrl, freq, 0.32, 0.9));
    CHECK_THROWS(MeasError, local_kvco(vctrl, freq, 0.6, 0.6));

    // A falling table has no positive mean
    std::vector<double> falling(freq.rbegin(), freq.rend());
    CHECK_THROWS(MeasError, local_kvco(vctrl, falling, 0.3, 0.9));
}

TEST(missing_or_garbled_point_throws)
{
    CHECK_THROWS(MeasError, read_loop_point(test_path("no_such_point.txt"), 5.5e-9));
    std::string path = test_path("garbled.txt");
    std::FILE* out = std::fopen(path.c_str(), "w");
    std::fprintf(out, "0 2.3 0 2.3 0 2.3 0 x 0 -1e-2\n");
    std::fclose(out);
    CHECK_THROWS(MeasError, read_loop_point(path, 5.5e-9));
}

TEST(bisection_finds_the_scans_code)
{
    // Table falling 60 MHz a code from 3.70 GHz, as the high mode's bank does at 0.6 V
    std::vector<double> table;
    for (int code = 0; code < 16; ++code)
        table.push_back(3.70e9 - 60e6 * code);

    // Compare with the full scan for targets across and beyond the table, counting the runs
    for (double target = 2.70e9; target <= 3.90e9; target += 7e6) {
        int runs = 0;
        int code = bisect_nearest_code(16, target, [&](int c) {
            ++runs;
            return table[c];
        });
        CHECK(code == nearest_code(table, target));
        CHECK(runs <= 5);
    }

    // Pick the nearer neighbour in both orders, and the lower code on a tie
    CHECK(bisect_nearest_code(16, 3.42e9, [&](int c) { return table[c]; }) == 5);
    CHECK(bisect_nearest_code(16, 3.44e9, [&](int c) { return table[c]; }) == 4);
    CHECK(bisect_nearest_code(16, 3.43e9, [&](int c) { return table[c]; }) == 4);
    CHECK(bisect_nearest_code(16, 3.40e9, [&](int c) { return table[c]; }) == 5);
}

TEST(bisection_gives_up_on_gaps_and_rising_tables)
{
    std::vector<double> table;
    for (int code = 0; code < 16; ++code)
        table.push_back(3.70e9 - 60e6 * code);

    // A tried code out of the mode leaves the choice to a full scan
    auto gap = table;
    gap[7] = nan_value;
    CHECK(bisect_nearest_code(16, 3.40e9, [&](int c) { return gap[c]; }) == -1);

    // So does a table that rises with the code, or one that turns back
    std::vector<double> rising(table.rbegin(), table.rend());
    CHECK(bisect_nearest_code(16, 3.40e9, [&](int c) { return rising[c]; }) == -1);
    auto turned = table;
    turned[3] = 3.20e9;
    CHECK(bisect_nearest_code(16, 3.40e9, [&](int c) { return turned[c]; }) == -1);

    CHECK_THROWS(MeasError, bisect_nearest_code(0, 3.40e9, [&](int c) { return table[c]; }));
    CHECK_THROWS(MeasError, bisect_nearest_code(16, nan_value, [&](int c) { return table[c]; }));
}

TEST_MAIN
