// Jitter estimate tests
#include <cmath>
#include <random>

#include "model/jitter.h"
#include "tests/test_main.h"
#include "tools/bench_noise.h"

using namespace thudra;

namespace {

const double pi = 3.14159265358979323846;
const std::string cases = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/";

LoopGains high_gains()
{
    LoopGains gains;
    gains.kvco = 141.6e6;
    gains.icp = 2e-3;
    gains.n = 27.2;
    return gains;
}

LoopFilter plain_filter()
{
    LoopFilter filter;
    filter.c1 = 6.30e-12;
    filter.r2 = 1570;
    filter.c2 = 149e-12;
    filter.r3 = 2030;
    filter.c3 = 2.09e-12;
    return filter;
}

// Sine of period T whose phase steps by the given amounts at the given times
Trace stepped_sine(double period, double end, const std::vector<double>& times, const std::vector<double>& steps)
{
    Trace trace;
    const double dt = period / 500;
    for (double t = 0; t < end; t += dt) {
        double phase = 0;
        for (std::size_t k = 0; k < times.size(); ++k)
            if (t >= times[k])
                phase += steps[k];
        trace.t.push_back(t);
        trace.v.push_back(std::sin(2 * pi * t / period + phase));
    }
    return trace;
}

}  // namespace

TEST(white_density_through_first_order_low_pass)
{
    // S0 / (1 + (f/fc)^2) integrates to S0 fc (atan(f2/fc) - atan(f1/fc))
    const double s0 = 3e-11;
    const double fc = 2.5e6;
    auto density = [&](double f) { return s0 / (1 + (f / fc) * (f / fc)); };
    const double expected = s0 * fc * (std::atan(60e6 / fc) - std::atan(10e3 / fc));
    double integral = integrate_log(density, 10e3, 60e6);
    std::printf("  integral %.6e against %.6e\n", integral, expected);
    CHECK_REL(integral, expected, 1e-4);

    // Jitter is sqrt(2 integral L) / (2 pi f0) with S = 2 L
    const double f0 = 3.4e9;
    CHECK_REL(phase_jitter(density, f0, 10e3, 60e6), std::sqrt(expected) / (2 * pi * f0), 1e-4);
    CHECK_THROWS(std::invalid_argument, integrate_log(density, 60e6, 10e3));
    CHECK_THROWS(std::invalid_argument, integrate_log(density, 0, 10e3));
}

TEST(source_density_between_and_beyond_points)
{
    NoiseSource source{"test", "oscillator_phase", {1e3, 1e7}, {1e-2, 1e-10}};
    CHECK_REL(source_density(source, 1e5), 1e-6, 1e-9);   // 1/f^2 exactly
    CHECK_REL(source_density(source, 10.0), 1e-2, 1e-12);  // flat below
    CHECK_REL(source_density(source, 1e9), 1e-10, 1e-12);  // flat above
    NoiseSource backwards{"test", "oscillator_phase", {1e7, 1e3}, {1e-10, 1e-2}};
    CHECK_THROWS(ParameterError, source_density(backwards, 1e5));
    NoiseSource negative{"test", "oscillator_phase", {1e3, 1e7}, {1e-2, -1e-10}};
    CHECK_THROWS(ParameterError, source_density(negative, 1e5));
    NoiseSource single{"test", "oscillator_phase", {1e3}, {1e-2}};
    CHECK_THROWS(ParameterError, source_density(single, 1e5));
}

TEST(loop_transfers_in_and_out_of_band)
{
    LoopGains gains = high_gains();
    LoopFilter filter = plain_filter();
    const double fref = 125e6;
    const double f0 = gains.n * fref;

    // Far inside the loop: the pump current is a phase error of 2 pi / Icp at the reference, times N
    const double inside = 3e3;
    double pump = std::sqrt(phase_transfer("pump_current", gains, filter, fref, inside));
    CHECK_REL(pump, 2 * pi * gains.n / gains.icp, 0.01);
    double divider = std::sqrt(phase_transfer("divider_timing", gains, filter, fref, inside));
    CHECK_REL(divider, 2 * pi * f0, 0.01);
    CHECK(phase_transfer("oscillator_phase", gains, filter, fref, inside) < 1e-6);

    // Far outside: the oscillator's own phase, and vctrl through Kvco / f alone
    const double outside = 500e6;
    CHECK_REL(phase_transfer("oscillator_phase", gains, filter, fref, outside), 1.0, 1e-3);
    double vctrl = std::sqrt(phase_transfer("vctrl_voltage", gains, filter, fref, outside));
    CHECK_REL(vctrl, gains.kvco / outside, 1e-3);
    CHECK_THROWS(ParameterError, phase_transfer("voltage", gains, filter, fref, outside));
}

TEST(record_jitter_of_a_tone_and_of_white_phase)
{
    const double fref = 125e6;
    const double f0 = 3.4e9;
    const int count = 1 << 16;

    // A tone of amplitude A cycles gives A / sqrt(2) / f0 in band and nothing out of it
    const double amplitude = 2e-3;
    std::vector<double> tone(count);
    std::vector<double> slow(count);
    for (int k = 0; k < count; ++k) {
        tone[k] = amplitude * std::sin(2 * pi * 1.0e6 * k / fref) + 1e-6 * k;
        slow[k] = amplitude * std::sin(2 * pi * 2.0e3 * k / fref);
    }
    double in_band = record_jitter(tone, fref, f0, 10e3, 60e6, 16384);
    std::printf("  tone %.4f ps against %.4f ps\n", in_band * 1e12, amplitude / std::sqrt(2.0) / f0 * 1e12);
    CHECK_REL(in_band, amplitude / std::sqrt(2.0) / f0, 0.01);
    CHECK(record_jitter(slow, fref, f0, 10e3, 60e6, 16384) < 0.05 * amplitude / f0);

    // White phase of variance s^2 keeps the band's share of it
    std::mt19937 generator(7);
    std::normal_distribution<double> normal(0.0, 1e-3);
    std::vector<double> white(count);
    for (double& x : white)
        x = normal(generator);
    double expected = std::sqrt(1e-6 * (60e6 - 10e3) / (fref / 2)) / f0;
    CHECK_REL(record_jitter(white, fref, f0, 10e3, 60e6, 16384), expected, 0.03);

    CHECK_THROWS(std::invalid_argument, record_jitter(white, fref, f0, 10e3, 70e6, 16384));
    CHECK_THROWS(std::invalid_argument, record_jitter(white, fref, f0, 10e3, 60e6, 4096));
    white[100] = std::nan("");
    CHECK_THROWS(std::invalid_argument, record_jitter(white, fref, f0, 10e3, 60e6, 16384));
}

TEST(sampled_timing_density_keeps_the_variance)
{
    const double fref = 125e6;
    CHECK_REL(sampled_timing_density(0.2e-12, fref) * fref / 2, 0.04e-24, 1e-12);
}

TEST(spread_keeps_the_band_power)
{
    // A density rising as f averages to its value at the middle of the band
    NoiseSource rising{"dac", "pump_current", {1e3, 1e6, 62.5e6, 1e9}, {1e-24, 1e-21, 62.5e-21, 1e-18}};
    NoiseSource flat = spread(rising, 62.5e6);
    CHECK(flat.frequency == rising.frequency);
    for (double value : flat.density)
        CHECK_REL(value, 1e-27 * (62.5e6 + 1e3) / 2, 1e-9);
    CHECK_THROWS(MeasError, spread(rising, 1e3));
}

TEST(window_keeps_the_floor_by_duty_and_flicker_by_its_square)
{
    // 1e-22 white plus 1e-17/f: at 1 kHz the flicker is 1e-20
    NoiseSource source{"pump", "pump_current", {1e3, 1e5, 62.5e6}, {1e-20 + 1e-22, 1e-22 + 1e-22, 1e-22}};
    NoiseSource part = windowed(source, 0.1, 62.5e6);
    CHECK_REL(part.density[0], 0.1 * 1e-22 + 0.01 * 1e-20, 1e-9);
    CHECK_REL(part.density[1], 0.1 * 1e-22 + 0.01 * 1e-22, 1e-9);
    CHECK_REL(part.density[2], 0.1 * 1e-22, 1e-9);
    CHECK_THROWS(MeasError, windowed(source, 1.5, 62.5e6));
}

TEST(noise_file_read_and_refused)
{
    NoiseSource output = read_noise_file(cases + "noise_good.txt", 2, 0, 1e-4, "pump", "pump_current");
    CHECK(output.frequency.size() == 3);
    CHECK_REL(output.density[0], 4e-18 * 1e-4, 1e-12);
    CHECK_REL(output.density[2], 0.25e-18 * 1e-4, 1e-12);
    NoiseSource input = read_noise_file(cases + "noise_good.txt", 2, 1, 1.0, "pump", "input");
    CHECK_REL(input.density[2], 4e-14, 1e-12);
    CHECK_THROWS(MeasError, read_noise_file(cases + "noise_missing.txt", 2, 0, 1.0, "pump", "pump_current"));
    CHECK_THROWS(MeasError, read_noise_file(cases + "noise_garbled.txt", 2, 0, 1.0, "pump", "pump_current"));
    CHECK_THROWS(MeasError, read_noise_file(cases + "noise_nan.txt", 2, 0, 1.0, "pump", "pump_current"));
    CHECK_THROWS(MeasError, read_noise_file(cases + "noise_backwards.txt", 2, 0, 1.0, "pump", "pump_current"));
    CHECK_THROWS(MeasError, read_noise_file(cases + "noise_good.txt", 1, 0, 1.0, "pump", "pump_current"));
    CHECK_THROWS(MeasError, read_noise_file(cases + "noise_good.txt", 2, 2, 1.0, "pump", "pump_current"));
}

TEST(kick_shifts_of_a_known_phase_record)
{
    // Eight kicks 10.125 periods apart, so their phases walk round the cycle, each with its own step
    const double period = 294.6e-12;
    std::vector<double> times;
    std::vector<double> steps;
    for (int k = 0; k < 8; ++k) {
        times.push_back(5e-9 + k * 10.125 * period);
        steps.push_back(0.01 * std::cos(2 * pi * k / 8) - 0.002);
    }
    Trace trace = stepped_sine(period, times.back() + 12 * period, times, steps);
    std::vector<KickShift> shifts = kick_shifts(trace, times, 3, 6);
    CHECK(shifts.size() == 8);
    for (int k = 0; k < 8; ++k) {
        double phase = std::fmod(2 * pi * times[k] / period + [&] {
            double sum = 0;
            for (int j = 0; j < k; ++j)
                sum += steps[j];
            return sum;
        }(), 2 * pi);
        CHECK_NEAR(shifts[k].shift, steps[k], 2e-5);
        CHECK_NEAR(shifts[k].phase, phase, 0.01);
    }
    std::printf("  first kick: step %.6f rad found as %.6f rad\n", steps[0], shifts[0].shift);

    // A negative step is found negative, and a kick without crossings after it fails
    CHECK(shifts[4].shift < 0);
    std::vector<double> late = times;
    late.push_back(times.back() + 10.125 * period);
    CHECK_THROWS(MeasError, kick_shifts(trace, late, 3, 6));
    CHECK_THROWS(MeasError, kick_shifts(trace, times, 3, 12));
}

TEST(isf_between_kicks)
{
    std::vector<KickShift> kicks;
    for (int k = 0; k < 8; ++k)
        kicks.push_back(KickShift{0, 2 * pi * k / 8 + 0.1, 1e-3 * (k + 1)});
    const double charge = 1e-13;
    CHECK_REL(isf_at(kicks, charge, 0.1), 1e10, 1e-9);
    CHECK_REL(isf_at(kicks, charge, 0.1 + pi / 8), 1.5e10, 1e-9);
    // Round the cycle, between the last kick and the first
    CHECK_REL(isf_at(kicks, charge, 0.1 + 2 * pi * 7.5 / 8), 4.5e10, 1e-9);
    CHECK_REL(isf_at(kicks, charge, 0.05), 1e10 + (8e10 - 1e10) * (0.05 / (2 * pi / 8)), 1e-9);
    std::vector<KickShift> few(kicks.begin(), kicks.begin() + 3);
    CHECK_THROWS(MeasError, isf_at(few, charge, 0.1));
    std::vector<KickShift> bunched(kicks.begin(), kicks.begin() + 5);
    CHECK_THROWS(MeasError, isf_at(bunched, charge, 0.1));
}

TEST(cancellation_lowers_the_modulator_residue)
{
    // One Welch segment at 27.2 on the test case, with and without the DAC, the code held through qwin
    ModelParameters parameters = read_parameters(cases + "loop_model_synthetic.txt");
    ModulatorOptions on;
    on.cycles = 1 << 14;
    on.hold_code_in_window = true;
    ModulatorOptions off = on;
    off.cancel = false;
    off.adapt = false;
    ModulatorRun cancelled = modulator_residue(parameters, Mode::high, 27.2, on);
    ModulatorRun uncancelled = modulator_residue(parameters, Mode::high, 27.2, off);
    std::printf("  %.3f ps without the DAC, %.3f ps with it, rms code %.2f, lock at %.2f us\n",
                uncancelled.jitter * 1e12, cancelled.jitter * 1e12, cancelled.rms_code, cancelled.lock_time * 1e6);
    CHECK(uncancelled.rms_code == 0);
    CHECK(cancelled.rms_code > 1 && cancelled.rms_code < 10);
    CHECK(cancelled.jitter < uncancelled.jitter);
    CHECK(uncancelled.jitter > 1e-12 && uncancelled.jitter < 10e-12);
}

TEST(code_changes_inside_qwin_are_counted)
{
    // At 27.2 the divider is high for 8 cycles, 2.35 ns, so its falling edge lands inside a 3.5 ns window but
    // after a 0.5 ns one; a held code never changes, however wide the window
    ModelParameters wide = read_parameters(cases + "loop_model_synthetic.txt");
    ModelParameters narrow = wide;
    narrow.dac_window = 0.5e-9;
    narrow.dac_unit = wide.dac_unit * 7;
    ModulatorOptions options;
    options.cycles = 1 << 14;
    ModulatorOptions held = options;
    held.hold_code_in_window = true;
    ModulatorRun wide_run = modulator_residue(wide, Mode::high, 27.2, options);
    ModulatorRun narrow_run = modulator_residue(narrow, Mode::high, 27.2, options);
    ModulatorRun held_run = modulator_residue(wide, Mode::high, 27.2, held);
    std::printf("  %ld changes in 3.5 ns windows, %ld in 0.5 ns windows, %ld with the code held, %ld cycles\n",
                wide_run.window_code_changes, narrow_run.window_code_changes, held_run.window_code_changes,
                wide_run.cycles);
    CHECK(wide_run.window_code_changes > wide_run.cycles / 2);
    // The record's span can hold one window more than its samples
    CHECK(wide_run.window_code_changes <= wide_run.cycles + 1);
    CHECK(narrow_run.window_code_changes == 0);
    CHECK(held_run.window_code_changes == 0);
}

TEST_MAIN
