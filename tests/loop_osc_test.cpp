// Oscillator table tests
#include "meas/meas.h"
#include "tests/test_main.h"
#include "tools/bench_loop.h"
#include "tools/bench_loop_osc.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <sys/stat.h>

using namespace thudra;

namespace {

const double pi = 3.14159265358979323846;
const double nan_value = std::numeric_limits<double>::quiet_NaN();

// Table every 0.05 V from 0.1 to 1.1 V: 40 MHz/V up to 0.5 V, 290 MHz/V from 0.5 to 0.7 V, 60 MHz/V above.
// It crosses 3.40 GHz at 0.6 V + 2.5 MHz / 290 MHz/V.
std::vector<double> table_vctrl()
{
    std::vector<double> vctrl;
    for (int k = 0; k <= 20; ++k)
        vctrl.push_back(0.1 + 0.05 * k);
    return vctrl;
}

double table_frequency(double vctrl)
{
    double f = 3.3525e9 + 40e6 * (std::min(vctrl, 0.5) - 0.1);
    if (vctrl > 0.5)
        f += 290e6 * (std::min(vctrl, 0.7) - 0.5);
    if (vctrl > 0.7)
        f += 60e6 * (vctrl - 0.7);
    return f;
}

std::vector<double> table_frequencies(const std::vector<double>& vctrl)
{
    std::vector<double> freq;
    for (double v : vctrl)
        freq.push_back(table_frequency(v));
    return freq;
}

// Sine at f with a phase, sampled at irregular steps of 1/100 to 1/40 of a period from a seed
Trace irregular_sine(double f, double amplitude, double phase, double stop_s, std::uint32_t seed)
{
    Trace trace;
    std::uint32_t state = seed;
    double period = 1.0 / f;
    double t = 0;
    while (t < stop_s) {
        trace.t.push_back(t);
        trace.v.push_back(amplitude * std::sin(2 * pi * f * t + phase));
        state = state * 1664525u + 1013904223u;
        double u = (state >> 8) / 16777216.0;
        t += period * (0.01 + 0.015 * u);
    }
    return trace;
}

std::string test_path(const std::string& file)
{
    std::string dir = THUDRA_TEST_DIR;
    ::mkdir(dir.c_str(), 0755);
    return dir + "/" + file;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    out << text;
}

// wrdata file of v(t1p) v(t1n) v(t2p) v(t2n) i(vdd) for 10 ns at 5 ps: tank 1 of swing_v peak-to-peak
// differential at f, tank 2 at 0.8 of it shifted by phase, 4.5 mA from the supply. With f_late set, tank 1
// switches to it at 7 ns.
std::string write_point(const std::string& file, double f, double swing_v, double phase, double f_late = 0)
{
    std::string path = test_path(file);
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (out == nullptr)
        throw std::runtime_error("cannot write " + path);
    double switch_s = 7e-9;
    for (int i = 0; i <= 2000; ++i) {
        double t = 5e-12 * i;
        double angle = 2 * pi * f * t;
        if (f_late > 0 && t > switch_s)
            angle = 2 * pi * (f * switch_s + f_late * (t - switch_s));
        double tank1 = 0.25 * swing_v * std::sin(angle);
        double tank2 = 0.8 * 0.25 * swing_v * std::sin(angle + phase);
        std::fprintf(out, " %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e\n", t, 2.1 + tank1, t, 2.1 - tank1, t,
                     2.1 + tank2, t, 2.1 - tank2, t, -4.5e-3);
    }
    std::fclose(out);
    return path;
}

}  // namespace

TEST(lock_on_known_table)
{
    auto vctrl = table_vctrl();
    auto freq = table_frequencies(vctrl);
    LockPoint lock = solve_lock(vctrl, freq, 3.40e9);
    double expected = 0.6 + 2.5e6 / 290e6;
    std::printf("  lock %.6f V, slope %.3f MHz/V\n", lock.vctrl_v, lock.slope_hz_per_v / 1e6);
    CHECK_NEAR(lock.vctrl_v, expected, 1e-9);
    CHECK_REL(lock.slope_hz_per_v, 290e6, 1e-6);
    CHECK(lock.segment == 10);

    // Check a target on the shallow part, below the steep one
    lock = solve_lock(vctrl, freq, 3.36e9);
    CHECK_NEAR(lock.vctrl_v, 0.1 + 7.5e6 / 40e6, 1e-9);
    CHECK_REL(lock.slope_hz_per_v, 40e6, 1e-6);
}

TEST(lock_skips_falling_segment)
{
    // Falling from 3.42 to 3.38 GHz between 0.5 and 0.6 V, through the target at the table's middle (0.55 V)
    std::vector<double> vctrl = {0.3, 0.4, 0.5, 0.6, 0.8};
    std::vector<double> freq = {3.30e9, 3.35e9, 3.42e9, 3.38e9, 3.39e9};
    LockPoint lock = solve_lock(vctrl, freq, 3.40e9);
    CHECK_NEAR(lock.vctrl_v, 0.4 + 0.1 * 5.0 / 7.0, 1e-9);
    CHECK_REL(lock.slope_hz_per_v, 0.7e9, 1e-6);
    CHECK(lock.slope_hz_per_v > 0);

    // Mirror the table so that only a falling segment holds the target
    std::vector<double> falling = {3.50e9, 3.45e9, 3.38e9, 3.30e9};
    CHECK_THROWS(MeasError, solve_lock({0.3, 0.5, 0.7, 0.9}, falling, 3.40e9));
}

TEST(lock_prefers_crossing_nearest_middle)
{
    // Rising through 3.40 GHz at 0.25 V and again at 0.625 V, with a fall between them; the middle is 0.6 V
    std::vector<double> vctrl = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1};
    std::vector<double> freq = {3.30e9, 3.38e9, 3.42e9, 3.44e9, 3.39e9, 3.37e9, 3.49e9,
                                3.50e9, 3.51e9, 3.52e9, 3.53e9};
    LockPoint lock = solve_lock(vctrl, freq, 3.40e9);
    CHECK_NEAR(lock.vctrl_v, 0.625, 1e-9);
    CHECK_REL(lock.slope_hz_per_v, 1.2e9, 1e-6);

    // Move the second crossing to the top of the range, so the first is nearer the middle
    freq = {3.30e9, 3.38e9, 3.42e9, 3.44e9, 3.39e9, 3.37e9, 3.36e9, 3.35e9, 3.34e9, 3.33e9, 3.41e9};
    lock = solve_lock(vctrl, freq, 3.40e9);
    CHECK_NEAR(lock.vctrl_v, 0.25, 1e-9);
    CHECK_REL(lock.slope_hz_per_v, 0.4e9, 1e-6);
}

TEST(lock_bad_tables_throw)
{
    auto vctrl = table_vctrl();
    auto freq = table_frequencies(vctrl);
    std::printf("  table %.2f to %.2f MHz\n", freq.front() / 1e6, freq.back() / 1e6);
    CHECK_THROWS(MeasError, solve_lock(vctrl, freq, freq.back() + 1e6));
    CHECK_THROWS(MeasError, solve_lock(vctrl, freq, freq.front() - 1e6));
    CHECK_THROWS(MeasError, solve_lock({}, {}, 3.40e9));
    CHECK_THROWS(MeasError, solve_lock({0.6}, {3.40e9}, 3.40e9));

    auto short_freq = freq;
    short_freq.pop_back();
    CHECK_THROWS(MeasError, solve_lock(vctrl, short_freq, 3.40e9));

    auto gap = freq;
    gap[10] = nan_value;
    CHECK_THROWS(MeasError, solve_lock(vctrl, gap, 3.40e9));

    auto swapped = vctrl;
    std::swap(swapped[10], swapped[11]);
    CHECK_THROWS(MeasError, solve_lock(swapped, freq, 3.40e9));
    CHECK_THROWS(MeasError, solve_lock(vctrl, freq, nan_value));
}

TEST(nearest_code_both_orders)
{
    // 3.39 GHz is 10 MHz off, 3.45 GHz 50 MHz
    CHECK(nearest_code({3.50e9, 3.45e9, 3.39e9, 3.30e9}, 3.40e9) == 2);
    CHECK(nearest_code({3.30e9, 3.39e9, 3.45e9, 3.50e9}, 3.40e9) == 1);

    // Check neighbours 10 and 15 MHz off, in both orders
    CHECK(nearest_code({3.385e9, 3.41e9}, 3.40e9) == 1);
    CHECK(nearest_code({3.41e9, 3.385e9}, 3.40e9) == 0);

    // Skip a code out of the mode, even where it would be nearest
    CHECK(nearest_code({3.45e9, nan_value, 3.30e9}, 3.40e9) == 0);
    CHECK(nearest_code({3.30e9, nan_value, 3.45e9}, 3.40e9) == 2);

    CHECK_THROWS(MeasError, nearest_code({nan_value, nan_value}, 3.40e9));
    CHECK_THROWS(MeasError, nearest_code({}, 3.40e9));
}

TEST(frequency_from_crossings)
{
    // Periods of 290, 300 and 310 ps
    Oscillation out = oscillation_from_crossings({1e-9, 1.29e-9, 1.59e-9, 1.90e-9});
    CHECK_NEAR(out.freq_hz, 3.0 / 0.9e-9, 1.0);
    CHECK_NEAR(out.period_spread, 20e-12 * 3.0 / 0.9e-9, 1e-9);

    Trace sine = irregular_sine(3.4e9, 0.15, 0.4, 10e-9, 77);
    out = oscillation_from_crossings(crossings(sine, 0.0, Edge::rising));
    CHECK_REL(out.freq_hz, 3.4e9, 1e-5);
    CHECK(out.period_spread < 1e-3);

    CHECK_THROWS(MeasError, oscillation_from_crossings({1e-9, 1.3e-9}));
    CHECK_THROWS(MeasError, oscillation_from_crossings({1e-9, 1.3e-9, 1.3e-9}));
    CHECK_THROWS(MeasError, oscillation_from_crossings({1e-9, 1.6e-9, 1.3e-9}));
}

TEST(tank_phase_tells_modes_apart)
{
    // Sample the two tanks on different irregular grids
    double f = 3.4e9;
    Trace tank1 = irregular_sine(f, 0.15, 0.2, 10e-9, 11);
    Trace same = irregular_sine(f, 0.12, 0.2, 10e-9, 23);
    Trace opposite = irregular_sine(f, 0.12, 0.2 + pi, 10e-9, 23);
    Trace lagging = irregular_sine(f, 0.12, 0.2 + 5 * pi / 6, 10e-9, 23);
    Trace quadrature = irregular_sine(f, 0.12, 0.2 + pi / 2, 10e-9, 23);

    // Interpolating tank 2 onto tank 1's grid costs about 0.1% here
    CHECK_NEAR(tank_correlation(tank1, same, 4.5e-9, 10e-9), 1.0, 3e-3);
    CHECK_NEAR(tank_correlation(tank1, opposite, 4.5e-9, 10e-9), -1.0, 3e-3);
    CHECK_NEAR(tank_correlation(tank1, lagging, 4.5e-9, 10e-9), std::cos(5 * pi / 6), 3e-3);
    CHECK_NEAR(tank_correlation(tank1, quadrature, 4.5e-9, 10e-9), 0.0, 3e-3);

    // Check the exact value on a shared grid, as ngspice writes them
    Trace shared = irregular_sine(f, 0.12, 0.2 + 5 * pi / 6, 10e-9, 11);
    CHECK_NEAR(tank_correlation(tank1, shared, 4.5e-9, 10e-9), std::cos(5 * pi / 6), 1e-4);

    CHECK(tank_phase(tank1, same, 4.5e-9, 10e-9) == TankPhase::in_phase);
    CHECK(tank_phase(tank1, opposite, 4.5e-9, 10e-9) == TankPhase::opposed);
    CHECK(tank_phase(tank1, lagging, 4.5e-9, 10e-9) == TankPhase::opposed);
    CHECK(tank_phase(tank1, quadrature, 4.5e-9, 10e-9) == TankPhase::unclear);

    // Swap tank 2's nodes, which turns each case over
    Trace swapped = same;
    for (double& v : swapped.v)
        v = -v;
    CHECK(tank_phase(tank1, swapped, 4.5e-9, 10e-9) == TankPhase::opposed);
    swapped = opposite;
    for (double& v : swapped.v)
        v = -v;
    CHECK(tank_phase(tank1, swapped, 4.5e-9, 10e-9) == TankPhase::in_phase);

    // Reject a window with no whole cycle, and a tank 2 that ends early
    CHECK_THROWS(MeasError, tank_correlation(tank1, same, 5e-9, 5.2e-9));
    Trace early = irregular_sine(f, 0.12, 0.2, 6e-9, 23);
    CHECK_THROWS(MeasError, tank_correlation(tank1, early, 4.5e-9, 10e-9));
}

TEST(read_point_from_wrdata)
{
    std::string high = write_point("high.txt", 3.4e9, 0.6, pi);
    LoopPoint point = read_loop_point(high, 5.5e-9);
    std::printf("  %.3f MHz, swing %.4f V, correlation %.3f\n", point.freq_hz / 1e6, point.swing_v, point.correlation);
    CHECK_REL(point.freq_hz, 3.4e9, 1e-5);
    CHECK_NEAR(point.swing_v, 0.6, 2e-3);
    CHECK_NEAR(point.correlation, -1.0, 1e-3);
    CHECK(point.phase == TankPhase::opposed);
    CHECK_NEAR(point.supply_a, 4.5e-3, 1e-12);
    CHECK(point.period_spread < 0.01);
    CHECK(high_mode_fault(point).empty());

    // Check a low-mode point, a dead one and one that changes frequency in the window
    point = read_loop_point(write_point("low.txt", 2.5e9, 0.6, 0.0), 5.5e-9);
    CHECK(point.phase == TankPhase::in_phase);
    CHECK(high_mode_fault(point).find("in phase") != std::string::npos);

    // Check both points against the low mode
    CHECK(mode_fault(point, true).empty());
    point = read_loop_point(high, 5.5e-9);
    CHECK(mode_fault(point, true).find("opposed") != std::string::npos);

    point = read_loop_point(write_point("dead.txt", 3.4e9, 0.03, pi), 5.5e-9);
    CHECK_NEAR(point.swing_v, 0.03, 1e-3);
    CHECK(std::isnan(point.freq_hz));
    CHECK(high_mode_fault(point).find("swing") != std::string::npos);

    point = read_loop_point(write_point("jump.txt", 3.4e9, 0.6, pi, 2.9e9), 5.5e-9);
    std::printf("  jump: spread %.3f\n", point.period_spread);
    CHECK(point.period_spread > 0.1);
    CHECK(high_mode_fault(point).find("spread") != std::string::npos);
}

TEST(read_point_bad_files_throw)
{
    CHECK_THROWS(MeasError, read_loop_point(test_path("no_such_point.txt"), 5.5e-9));

    // Four traces instead of five, a word in a number column, and a run shorter than the window
    std::string path = test_path("four.txt");
    write_file(path, "0 2.1 0 2.1 0 2.1 0 2.1\n1e-12 2.1 1e-12 2.1 1e-12 2.1 1e-12 2.1\n");
    CHECK_THROWS(MeasError, read_loop_point(path, 0.5e-12));
    path = test_path("word.txt");
    write_file(path, "0 2.1 0 2.1 0 2.1 0 2.1 0 -4e-3\n1e-12 2.1 1e-12 x 1e-12 2.1 1e-12 2.1 1e-12 -4e-3\n");
    CHECK_THROWS(MeasError, read_loop_point(path, 0.5e-12));
    CHECK_THROWS(MeasError, read_loop_point(write_point("short.txt", 3.4e9, 0.6, pi), 12e-9));
    CHECK_THROWS(MeasError, read_loop_point(write_point("short.txt", 3.4e9, 0.6, pi), 0.0));
}

TEST(echo_value_from_log)
{
    std::string path = test_path("cvctrl.log");
    write_file(path, "Circuit: loop_cvctrl\n No. of Data Rows : 1\ncvctrl_f 2.25562E-12\nNote: done\n");
    CHECK_NEAR(read_echo_value(path, "cvctrl_f"), 2.25562e-12, 1e-20);

    write_file(path, "cvctrl_f 2.2E-12\ncvctrl_f 2.3E-12\n");
    CHECK_THROWS(MeasError, read_echo_value(path, "cvctrl_f"));
    write_file(path, "cvctrl_f\n");
    CHECK_THROWS(MeasError, read_echo_value(path, "cvctrl_f"));
    write_file(path, "cvctrl_f 2.2E-12x\n");
    CHECK_THROWS(MeasError, read_echo_value(path, "cvctrl_f"));
    write_file(path, "cvctrl_f nan\n");
    CHECK_THROWS(MeasError, read_echo_value(path, "cvctrl_f"));
    write_file(path, "Note: no capacitance\n");
    CHECK_THROWS(MeasError, read_echo_value(path, "cvctrl_f"));
    CHECK_THROWS(MeasError, read_echo_value(test_path("no_such.log"), "cvctrl_f"));
}

TEST(tuning_splits_by_code_then_by_vctrl)
{
    // Split the code scan by code
    auto scan = tuning_parts(0, 15, 1);
    CHECK(scan.size() == 2);
    CHECK(scan[0].first_code == 0 && scan[0].last_code == 7 && scan[0].first_point == 0 && scan[0].last_point == 0);
    CHECK(scan[1].first_code == 8 && scan[1].last_code == 15 && scan[1].first_point == 0 && scan[1].last_point == 0);

    // Split one code's table by vctrl, 0.10 to 0.60 V and 0.65 to 1.10 V
    auto table = tuning_parts(7, 7, 21);
    CHECK(table.size() == 2);
    CHECK(table[0].first_code == 7 && table[0].last_code == 7 && table[0].first_point == 0 && table[0].last_point == 10);
    CHECK(table[1].first_code == 7 && table[1].last_code == 7 && table[1].first_point == 11 && table[1].last_point == 20);

    // Keep an odd code range and several points whole in each part
    auto codes = tuning_parts(3, 5, 4);
    CHECK(codes.size() == 2);
    CHECK(codes[0].first_code == 3 && codes[0].last_code == 4 && codes[0].last_point == 3);
    CHECK(codes[1].first_code == 5 && codes[1].last_code == 5 && codes[1].last_point == 3);

    // Leave a single point whole, and refuse an empty run
    auto single = tuning_parts(12, 12, 1);
    CHECK(single.size() == 1 && single[0].first_code == 12 && single[0].last_point == 0);
    CHECK_THROWS(std::logic_error, tuning_parts(7, 7, 0));
    CHECK_THROWS(std::logic_error, tuning_parts(8, 7, 3));
}

TEST(loaded_oscillation_over_window)
{
    // Tank at 2.5 GHz, vctrl 0.55 V before 10 ns and 0.62 V after
    Trace tank = irregular_sine(2.5e9, 0.4, 0.3, 30e-9, 5);
    Trace vctrl{{0, 9.99e-9, 10e-9, 30e-9}, {0.55, 0.55, 0.62, 0.62}};
    LoadedOscillation late = loaded_oscillation(tank, vctrl, 14e-9, 26e-9);
    std::printf("  %.4f MHz at %.4f V over %d cycles\n", late.freq_hz / 1e6, late.vctrl_v, late.cycles);
    CHECK_REL(late.freq_hz, 2.5e9, 1e-5);
    CHECK_NEAR(late.vctrl_v, 0.62, 1e-9);
    CHECK(late.cycles >= 29 && late.cycles <= 30);
    LoadedOscillation early = loaded_oscillation(tank, vctrl, 1e-9, 9e-9);
    CHECK_NEAR(early.vctrl_v, 0.55, 1e-9);

    // Reject a window past the traces, a dead tank and one that jumps in frequency
    CHECK_THROWS(MeasError, loaded_oscillation(tank, vctrl, 20e-9, 31e-9));
    CHECK_THROWS(MeasError, loaded_oscillation(tank, vctrl, 14e-9, 14e-9));
    Trace dead{{0, 30e-9}, {0.01, 0.01}};
    CHECK_THROWS(MeasError, loaded_oscillation(dead, vctrl, 14e-9, 26e-9));
    Trace jump = irregular_sine(2.5e9, 0.4, 0.3, 30e-9, 5);
    for (std::size_t k = 0; k < jump.t.size(); ++k)
        if (jump.t[k] > 20e-9)
            jump.v[k] = 0.4 * std::sin(2 * pi * (2.5e9 * 20e-9 + 3.0e9 * (jump.t[k] - 20e-9)) + 0.3);
    CHECK_THROWS(MeasError, loaded_oscillation(jump, vctrl, 14e-9, 26e-9));
}

TEST(stand_in_scaled_to_loaded_oscillator)
{
    // The loaded oscillator 0.3% below the table at 0.6 V, then 0.3% above it
    LoopBand band;
    band.vctrl_v = table_vctrl();
    band.freq_hz = table_frequencies(band.vctrl_v);
    solve_band_lock(band, 3.4e9);
    double unloaded_v = band.lock_v;
    LoopBand slower = band;
    LoadedOscillation loaded;
    loaded.vctrl_v = 0.6;
    loaded.freq_hz = table_frequency(0.6) * 0.997;
    double scale = scale_loop_band(slower, loaded, 3.4e9);
    CHECK_NEAR(scale, 0.997, 1e-12);
    CHECK_REL(table_frequency(slower, 0.6), loaded.freq_hz, 1e-12);
    CHECK_REL(slower.freq_hz.back(), table_frequency(1.1) * 0.997, 1e-12);

    // Solve the scaled lock: 3.4 GHz / 0.997 lies on the 290 MHz/V segment
    double expected = 0.5 + (3.4e9 / 0.997 - table_frequency(0.5)) / 290e6;
    std::printf("  unloaded lock %.4f V, loaded %.4f V\n", unloaded_v, slower.lock_v);
    CHECK_NEAR(slower.lock_v, expected, 1e-9);
    CHECK(slower.lock_v > unloaded_v);
    CHECK_REL(slower.kvco_lock_hz_per_v, 290e6 * 0.997, 1e-9);

    LoopBand faster = band;
    loaded.freq_hz = table_frequency(0.6) * 1.003;
    CHECK_NEAR(scale_loop_band(faster, loaded, 3.4e9), 1.003, 1e-12);
    CHECK(faster.lock_v < unloaded_v);

    // Reject a loaded run 5% off and a ragged table
    LoopBand off = band;
    loaded.freq_hz = table_frequency(0.6) * 0.95;
    CHECK_THROWS(MeasError, scale_loop_band(off, loaded, 3.4e9));
    LoopBand ragged = band;
    ragged.freq_hz.pop_back();
    CHECK_THROWS(MeasError, table_frequency(ragged, 0.6));
}

TEST(loop_channel_word_mode_and_pump_code)
{
    LoopChannel high = loop_channel("27.2");
    CHECK(high.integer == 27 && high.fraction == 209715 && !high.low_mode && high.pump_code == 25);
    CHECK_NEAR(high.n, 27.2, 1e-6);
    LoopChannel low = loop_channel("20.013");
    CHECK(low.integer == 20 && low.fraction == 13631 && low.low_mode && low.pump_code == 25);
    CHECK_NEAR(low.hz(), 20.013 * 125e6, 1e3);

    // Trim the code as the logic does: 25 x (20 / 19.6)^2 = 26.0 and 25 x (27.2 / 27.8)^2 = 23.9
    CHECK(loop_channel("19.6").pump_code == 26);
    CHECK(loop_channel("27.8").pump_code == 24);
    CHECK(loop_channel("19.6", 20).pump_code == 21);
    CHECK(loop_channel("27.8", 20).pump_code == 19);
    CHECK_THROWS(std::runtime_error, loop_channel("20.013", 7));

    // Reject a channel between the modes, outside both and not a number
    CHECK_THROWS(std::runtime_error, loop_channel("24"));
    CHECK_THROWS(std::runtime_error, loop_channel("28.5"));
    CHECK_THROWS(std::runtime_error, loop_channel("20.0x"));
    CHECK_THROWS(std::runtime_error, loop_channel(""));
}

TEST_MAIN
