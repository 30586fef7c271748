// Pump bench tests
#include "tools/bench_pump.h"
#include "tests/test_main.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <vector>

using namespace thudra;

namespace {

const double pi = 3.14159265358979323846;

// 1.5 mV at 125 MHz on a 0.6 V level that ramps by 20 mV over the window, like a settling vctrl
const double tone_hz = 125e6;
const double tone_v = 1.5e-3;
const double window_s = 6 / tone_hz;

// Samples at irregular steps of 1/200 to 1/40 of a period, the way ngspice places them
Trace tone_on_ramp(double amplitude, double frequency)
{
    Trace trace;
    std::uint32_t state = 2718;
    double period = 1.0 / tone_hz;
    double t = 0;
    while (t < window_s + period) {
        trace.t.push_back(t);
        trace.v.push_back(0.6 + 20e-3 * t / window_s + amplitude * std::sin(2 * pi * frequency * t + 0.7));
        state = state * 1664525u + 1013904223u;
        double u = (state >> 8) / 16777216.0;
        t += period * (0.005 + 0.02 * u);
    }
    return trace;
}

// True when the reading is within 1% of the tone
bool reads_tone(double magnitude)
{
    return std::fabs(magnitude - tone_v) <= 0.01 * tone_v;
}

}  // namespace

TEST(tone_on_ramp_reads_back)
{
    Trace trace = tone_on_ramp(tone_v, tone_hz);
    double magnitude = fourier_magnitude(trace, tone_hz, 0.5 / tone_hz, 0.5 / tone_hz + window_s);
    std::printf("     %.4f mV read for %.4f mV\n", magnitude * 1e3, tone_v * 1e3);
    CHECK_REL(magnitude, tone_v, 0.01);
}

TEST(wrong_amplitude_fails_the_check)
{
    for (double factor : {0.5, 2.0}) {
        Trace trace = tone_on_ramp(factor * tone_v, tone_hz);
        double magnitude = fourier_magnitude(trace, tone_hz, 0, window_s);
        std::printf("     amplitude x%.1f: %.4f mV\n", factor, magnitude * 1e3);
        CHECK(!reads_tone(magnitude));
    }
}

TEST(wrong_frequency_fails_the_check)
{
    Trace trace = tone_on_ramp(tone_v, 1.5 * tone_hz);
    double magnitude = fourier_magnitude(trace, tone_hz, 0, window_s);
    std::printf("     tone at 1.5 fref: %.4f mV\n", magnitude * 1e3);
    CHECK(!reads_tone(magnitude));
}

TEST(empty_or_short_input_throws)
{
    Trace empty;
    CHECK_THROWS(MeasError, fourier_magnitude(empty, tone_hz, 0, window_s));

    Trace two;
    two.t = {0, window_s};
    two.v = {0.6, 0.6};
    CHECK_THROWS(MeasError, fourier_magnitude(two, tone_hz, 0, window_s));

    Trace uneven = tone_on_ramp(tone_v, tone_hz);
    uneven.v.pop_back();
    CHECK_THROWS(MeasError, fourier_magnitude(uneven, tone_hz, 0, window_s));

    Trace trace = tone_on_ramp(tone_v, tone_hz);
    CHECK_THROWS(MeasError, fourier_magnitude(trace, tone_hz, 0, 0.5 / tone_hz));
    CHECK_THROWS(MeasError, fourier_magnitude(trace, tone_hz, 0, 2 * window_s));
}

// Phases of the bench's charge cases, symmetric about zero
const std::vector<double> case_phases_s = {0, 50e-12, -50e-12, 100e-12, -100e-12, 200e-12, -200e-12,
                                           350e-12, -350e-12, 500e-12, -500e-12, 700e-12, -700e-12};
const double gain_c_per_s = 2e-3;  // 2 fC/ps
const double range_s = 700e-12;

// Charge of a straight line through zero at zero_s, with bump_c added at zero phase
std::vector<double> line_charges(double zero_s, double bump_c)
{
    std::vector<double> charges;
    for (double phase : case_phases_s)
        charges.push_back(gain_c_per_s * (phase - zero_s) + (phase == 0 ? bump_c : 0));
    return charges;
}

TEST(charge_line_reads_a_known_bump)
{
    // A bump b at zero phase leaves the slope of a symmetric set alone and lifts the line by b/n, so its residual
    // is b(n-1)/n; size it for 1.5% of the 1.4 pC end charge
    double n = case_phases_s.size();
    double bump = 0.015 * gain_c_per_s * range_s * n / (n - 1);
    ChargeLine line = charge_line(case_phases_s, line_charges(0, bump), range_s);
    std::printf("     slope %.4f fC/ps, departure %.4f%% for 1.5%%\n", line.slope_c_per_s * 1e3, line.departure_pct);
    CHECK_REL(line.slope_c_per_s, gain_c_per_s, 1e-9);
    CHECK_REL(line.departure_pct, 1.5, 1e-6);

    ChargeLine straight = charge_line(case_phases_s, line_charges(0, 0), range_s);
    std::printf("     straight line: departure %.2e%%\n", straight.departure_pct);
    CHECK(straight.departure_pct < 1e-9);
}

TEST(charge_line_finds_the_zero_on_either_side)
{
    for (double zero : {20e-12, -20e-12}) {
        ChargeLine line = charge_line(case_phases_s, line_charges(zero, 0), range_s);
        std::printf("     zero at %+.1f ps read as %+.3f ps\n", zero * 1e12, line.zero_phase_s * 1e12);
        CHECK_NEAR(line.zero_phase_s, zero, 1e-15);
    }
}

TEST(charge_line_takes_the_cases_in_any_order)
{
    std::vector<double> phases = case_phases_s, charges = line_charges(-30e-12, 40e-15);
    ChargeLine forward = charge_line(phases, charges, range_s);
    std::reverse(phases.begin(), phases.end());
    std::reverse(charges.begin(), charges.end());
    ChargeLine backward = charge_line(phases, charges, range_s);
    std::printf("     departure %.4f%% and %.4f%%, zero %+.3f and %+.3f ps\n", forward.departure_pct,
                backward.departure_pct, forward.zero_phase_s * 1e12, backward.zero_phase_s * 1e12);
    CHECK_NEAR(forward.departure_pct, backward.departure_pct, 1e-9);
    CHECK_NEAR(forward.zero_phase_s, backward.zero_phase_s, 1e-18);
}

TEST(charge_line_rejects_bad_input)
{
    std::vector<double> charges = line_charges(0, 0);

    // A charge that falls with phase is a swapped sign
    std::vector<double> falling;
    for (double charge : charges)
        falling.push_back(-charge);
    CHECK_THROWS(MeasError, charge_line(case_phases_s, falling, range_s));

    std::vector<double> short_charges(charges.begin(), charges.end() - 1);
    CHECK_THROWS(MeasError, charge_line(case_phases_s, short_charges, range_s));
    CHECK_THROWS(MeasError, charge_line({0, 1e-10}, {0, 1e-13}, range_s));

    std::vector<double> garbled = charges;
    garbled[3] = std::nan("");
    CHECK_THROWS(MeasError, charge_line(case_phases_s, garbled, range_s));

    std::vector<double> lifted;
    for (double charge : charges)
        lifted.push_back(charge + 2 * gain_c_per_s * range_s);
    CHECK_THROWS(MeasError, charge_line(case_phases_s, lifted, range_s));
    CHECK_THROWS(MeasError, charge_line(case_phases_s, charges, 0));
}


// DAC run pairs of source and sink units, 5 fC of the pump's own, a source of 45 fC and a sink of 40 fC a unit
const std::vector<std::pair<int, int>> dac_units = {{0, 0}, {31, 31}, {39, 23}, {23, 39}, {55, 7}, {7, 55}};

std::vector<double> dac_charges(double source_c, double sink_c, double bump_c)
{
    std::vector<double> charges;
    for (const auto& pair : dac_units)
        charges.push_back(5e-15 + source_c * pair.first - sink_c * pair.second + (pair.first == 55 ? bump_c : 0));
    return charges;
}

TEST(dac_charge_reads_source_and_sink)
{
    DacCharge charge = dac_charge(dac_units, dac_charges(45e-15, 40e-15, 0));
    std::printf("     source %.3f fC, sink %.3f fC a unit, zero %.3f fC, departure %.2e%%\n", charge.source_c * 1e15,
                charge.sink_c * 1e15, charge.zero_c * 1e15, charge.departure_pct);
    CHECK_REL(charge.source_c, 45e-15, 1e-9);
    CHECK_REL(charge.sink_c, 40e-15, 1e-9);
    CHECK_REL(charge.zero_c, 5e-15, 1e-9);
    CHECK(charge.departure_pct < 1e-9);

    // Swapped strengths read swapped
    DacCharge swapped = dac_charge(dac_units, dac_charges(40e-15, 45e-15, 0));
    CHECK_REL(swapped.source_c, 40e-15, 1e-9);
    CHECK_REL(swapped.sink_c, 45e-15, 1e-9);
}

TEST(dac_charge_sees_a_bent_pair_in_any_order)
{
    // 1 fC x 96 added to the (55, 7) window raises that pair's mean by 1 fC and the mean of the two pairs by 0.5 fC,
    // so the departure is 0.5 / 43 of the new mean, 43 fC
    std::vector<std::pair<int, int>> units = dac_units;
    std::vector<double> charges = dac_charges(45e-15, 40e-15, 96e-15);
    DacCharge forward = dac_charge(units, charges);
    std::reverse(units.begin(), units.end());
    std::reverse(charges.begin(), charges.end());
    DacCharge backward = dac_charge(units, charges);
    std::printf("     departure %.4f%% and %.4f%%\n", forward.departure_pct, backward.departure_pct);
    CHECK_REL(forward.departure_pct, 100 * 0.5 / 43, 1e-9);
    CHECK_NEAR(forward.departure_pct, backward.departure_pct, 1e-9);
}

TEST(dac_charge_rejects_bad_input)
{
    // Charges that fall with the source's units are a swapped pair of bit groups
    std::vector<double> falling;
    for (double charge : dac_charges(45e-15, 40e-15, 0))
        falling.push_back(-charge);
    CHECK_THROWS(MeasError, dac_charge(dac_units, falling));

    CHECK_THROWS(MeasError, dac_charge({{31, 31}, {39, 23}, {23, 39}}, {160e-15, 1000e-15, -600e-15}));
    CHECK_THROWS(MeasError, dac_charge({{0, 0}, {39, 23}, {23, 39}}, {5e-15, 1000e-15, -600e-15}));
    CHECK_THROWS(MeasError, dac_charge({{0, 0}, {31, 31}, {39, 23}}, {5e-15, 160e-15, 1000e-15}));
    CHECK_THROWS(MeasError, dac_charge(dac_units, {1e-15, 2e-15}));
    std::vector<double> garbled = dac_charges(45e-15, 40e-15, 0);
    garbled[2] = std::nan("");
    CHECK_THROWS(MeasError, dac_charge(dac_units, garbled));
}

TEST(mismatch_and_dac_ratio_known_answers)
{
    std::printf("     mismatch %+.3f%% and %+.3f%%, DAC ratio %+.3f%% and %+.3f%%\n", mismatch_pct(1.02e-3, 0.98e-3),
                mismatch_pct(0.98e-3, 1.02e-3), dac_ratio_pct(101e-6, 100e-6), dac_ratio_pct(100e-6, 101e-6));
    CHECK_REL(mismatch_pct(1.02e-3, 0.98e-3), 4.0, 1e-9);
    CHECK_REL(mismatch_pct(0.98e-3, 1.02e-3), -4.0, 1e-9);
    CHECK_REL(dac_ratio_pct(101e-6, 100e-6), 1.0, 1e-9);
    CHECK_REL(dac_ratio_pct(100e-6, 101e-6), -100.0 / 101, 1e-9);
}

TEST(worst_mismatch_is_picked_in_either_order)
{
    std::vector<double> small_first = {mismatch_pct(1.01e-3, 1.0e-3), mismatch_pct(1.0e-3, 1.03e-3)};
    std::vector<double> large_first = {small_first[1], small_first[0]};
    std::printf("     worst %.3f%% and %.3f%%\n", worst_abs(small_first), worst_abs(large_first));
    CHECK_NEAR(worst_abs(small_first), std::fabs(small_first[1]), 1e-12);
    CHECK_NEAR(worst_abs(large_first), std::fabs(small_first[1]), 1e-12);
}

TEST(missing_or_reversed_currents_throw)
{
    CHECK_THROWS(MeasError, mismatch_pct(0, 1e-3));
    CHECK_THROWS(MeasError, mismatch_pct(1e-3, -1e-3));
    CHECK_THROWS(MeasError, mismatch_pct(std::nan(""), 1e-3));
    CHECK_THROWS(MeasError, dac_ratio_pct(-25e-6, 25e-6));
    CHECK_THROWS(MeasError, dac_ratio_pct(25e-6, 0));
    CHECK_THROWS(MeasError, dac_ratio_pct(25e-6, std::nan("")));
}

TEST(step_check_reads_the_largest_difference_either_way)
{
    // 2.2 fC on a 1.4 pC full scale is 0.157%, inside 0.2%; 4.4 fC is 0.314%, outside
    std::vector<double> charges = {100e-15, -150e-15, 700e-15};
    for (double extra : {2.2e-15, -2.2e-15}) {
        std::vector<double> half = charges;
        half[1] += extra;
        PumpStepCheck forward = compare_step_runs(charges, half, 1.4e-12, 420e-12, 421e-12, -15e-12, -15.5e-12);
        PumpStepCheck backward = compare_step_runs(half, charges, 1.4e-12, 421e-12, 420e-12, -15.5e-12, -15e-12);
        std::printf("     %+.1f fC: %.4f%% and %.4f%%, overlap %.2f ps, offset %.2f ps\n", extra * 1e15,
                    forward.charge_pct, backward.charge_pct, forward.overlap_s * 1e12, forward.offset_s * 1e12);
        CHECK_REL(forward.charge_pct, 100 * 2.2 / 1400, 1e-9);
        CHECK_REL(backward.charge_pct, 100 * 2.2 / 1400, 1e-9);
        CHECK_REL(forward.overlap_s, 1e-12, 1e-6);
        CHECK_REL(backward.offset_s, 0.5e-12, 1e-6);
        CHECK(forward.pass && backward.pass);
    }

    std::vector<double> far = charges;
    far[2] += 4.4e-15;
    CHECK(!compare_step_runs(charges, far, 1.4e-12, 420e-12, 420e-12, 0, 0).pass);
    CHECK(!compare_step_runs(charges, charges, 1.4e-12, 420e-12, 423e-12, 0, 0).pass);
    CHECK(!compare_step_runs(charges, charges, 1.4e-12, 420e-12, 420e-12, 0, 1.5e-12).pass);
}

TEST(step_check_rejects_unmatched_or_garbled_runs)
{
    std::vector<double> charges = {100e-15, -150e-15, 700e-15};
    std::vector<double> fewer = {100e-15, -150e-15};
    CHECK_THROWS(MeasError, compare_step_runs(charges, fewer, 1.4e-12, 0, 0, 0, 0));
    CHECK_THROWS(MeasError, compare_step_runs({}, {}, 1.4e-12, 0, 0, 0, 0));
    CHECK_THROWS(MeasError, compare_step_runs(charges, charges, 0, 0, 0, 0, 0));
    std::vector<double> garbled = charges;
    garbled[0] = std::nan("");
    CHECK_THROWS(MeasError, compare_step_runs(charges, garbled, 1.4e-12, 0, 0, 0, 0));
    CHECK_THROWS(MeasError, compare_step_runs(charges, charges, 1.4e-12, std::nan(""), 0, 0, 0));
}

// vctrl stepping from 0.3 to 0.9 V at 50 ns with a 100 ns time constant, sampled every ns, optionally ringing
Trace preset_step(double ring_v)
{
    Trace trace;
    for (int i = 0; i <= 1500; ++i) {
        double t = i * 1e-9;
        double v = 0.3;
        if (t > 50e-9) {
            double x = (t - 50e-9) / 100e-9;
            v = 0.9 - 0.6 * std::exp(-x) + ring_v * std::exp(-x / 4) * std::sin(2 * pi * x / 2);
        }
        trace.t.push_back(t);
        trace.v.push_back(v);
    }
    return trace;
}

TEST(settle_time_reads_a_known_step)
{
    // 0.6 V exp(-t / 100 ns) reaches 2 mV after 100 ns ln(300), 570.4 ns
    double settle = settle_time(preset_step(0), 50e-9, 0.9, 2e-3);
    std::printf("     %.1f ns for %.1f ns\n", settle * 1e9, 100 * std::log(300.0));
    CHECK_NEAR(settle, 100e-9 * std::log(300.0), 1e-9);

    // Ringing that leaves the band again counts until its last exit
    double ringing = settle_time(preset_step(20e-3), 50e-9, 0.9, 2e-3);
    std::printf("     ringing %.1f ns\n", ringing * 1e9);
    CHECK(ringing > settle + 200e-9);

    // A trace that never leaves the band has settled at once
    CHECK_NEAR(settle_time(preset_step(0), 1400e-9, 0.9, 2e-3), 0, 1e-15);
}

TEST(settle_time_rejects_bad_input)
{
    Trace step = preset_step(0);
    CHECK_THROWS(MeasError, settle_time(Trace{}, 0, 0.9, 2e-3));
    CHECK_THROWS(MeasError, settle_time(step, 2e-6, 0.9, 2e-3));
    CHECK_THROWS(MeasError, settle_time(step, 50e-9, 0.9, 0));
    CHECK_THROWS(MeasError, settle_time(step, 50e-9, 0.95, 2e-3));
    Trace garbled = step;
    garbled.v[700] = std::nan("");
    CHECK_THROWS(MeasError, settle_time(garbled, 50e-9, 0.9, 2e-3));
    Trace backwards = step;
    std::swap(backwards.t[10], backwards.t[11]);
    CHECK_THROWS(MeasError, settle_time(backwards, 50e-9, 0.9, 2e-3));
    Trace unequal = step;
    unequal.v.pop_back();
    CHECK_THROWS(MeasError, settle_time(unequal, 50e-9, 0.9, 2e-3));
}

TEST(block_means_read_the_dummy_error_with_its_sign)
{
    // dmy 10 mV above out over the first 128 ns, 20 mV below it over the next, out rippling at 125 MHz
    Trace dmy, out;
    for (int i = 0; i <= 2560; ++i) {
        double t = i * 0.1e-9;
        double ripple = 5e-3 * std::sin(2 * pi * 125e6 * t);
        out.t.push_back(t);
        out.v.push_back(0.6 + ripple);
        dmy.t.push_back(t);
        dmy.v.push_back(0.6 + ripple + (t < 128e-9 ? 10e-3 : -20e-3));
    }
    std::vector<double> means = block_means(difference(dmy, out), 0, 128e-9, 2);
    std::printf("     %+.3f and %+.3f mV\n", means[0] * 1e3, means[1] * 1e3);
    CHECK_NEAR(means[0], 10e-3, 0.05e-3);
    CHECK_NEAR(means[1], -20e-3, 0.05e-3);
    CHECK_NEAR(largest_magnitude(means), -20e-3, 0.05e-3);
    CHECK_THROWS(MeasError, block_means(difference(dmy, out), 0, 128e-9, 3));
    CHECK_THROWS(MeasError, block_means(difference(dmy, out), 0, 128e-9, 0));
    CHECK_THROWS(MeasError, block_means(Trace{}, 0, 128e-9, 1));
}

TEST(largest_magnitude_is_picked_in_either_order)
{
    CHECK_NEAR(largest_magnitude({5e-3, -8e-3}), -8e-3, 1e-15);
    CHECK_NEAR(largest_magnitude({-8e-3, 5e-3}), -8e-3, 1e-15);
    CHECK_NEAR(largest_magnitude({8e-3, -5e-3}), 8e-3, 1e-15);
    CHECK_NEAR(largest_magnitude({-5e-3, 8e-3}), 8e-3, 1e-15);
    CHECK_THROWS(MeasError, largest_magnitude({}));
    CHECK_THROWS(MeasError, largest_magnitude({1e-3, std::nan("")}));
}

TEST_MAIN

TEST(header_seed_reads_the_first_seed)
{
    const std::string cases = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/";
    std::string seed = header_seed(cases + "header_seed_sample.spice");
    std::printf("     seed %s\n", seed.c_str());
    CHECK(seed == "4");
    CHECK(header_seed(cases + "header_seed_none.spice").empty());
}

TEST(header_seed_fails_on_a_missing_or_empty_seed)
{
    const std::string cases = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/";
    CHECK_THROWS(MeasError, header_seed(cases + "header_seed_missing.spice"));
    CHECK_THROWS(MeasError, header_seed(cases + "header_seed_empty.spice"));
}

namespace {

// Logic square wave of 50 ps edges with a rising edge at each time, high for high_s
void add_pulses(Trace& trace, const std::vector<double>& rises, double high_s, double end_s)
{
    trace.t = {0};
    trace.v = {0};
    for (double rise : rises) {
        for (double t : {rise - 25e-12, rise + 25e-12, rise + high_s - 25e-12, rise + high_s + 25e-12})
            trace.t.push_back(t);
        for (double v : {0.0, 1.2, 1.2, 0.0})
            trace.v.push_back(v);
    }
    trace.t.push_back(end_s);
    trace.v.push_back(0);
}

// Lock with reference edges at 2, 10, 18 and 26 ns, the divider running on every 8 ns, and one dn pulse from 34.5 to
// 36.8 ns after the missing edge at 34 ns; vctrl leaves 0.6 V by step_v at its peak and settles at 0.75 step_v
struct StopRun {
    Trace ref, div, up, dn, vctrl;
};

StopRun stop_run(double step_v, double end_s)
{
    StopRun run;
    add_pulses(run.ref, {2e-9, 10e-9, 18e-9, 26e-9}, 4e-9, end_s);
    std::vector<double> div_rises;
    for (double t = 2.02e-9; t < end_s - 5e-9; t += 8e-9)
        div_rises.push_back(t);
    add_pulses(run.div, div_rises, 4e-9, end_s);
    add_pulses(run.up, {2.45e-9, 10.45e-9, 18.45e-9, 26.45e-9}, 0.45e-9, end_s);
    add_pulses(run.dn, {2.47e-9, 10.47e-9, 18.47e-9, 26.47e-9, 34.5e-9}, 0.43e-9, end_s);
    run.dn.t[run.dn.t.size() - 3] = 36.8e-9 - 25e-12;
    run.dn.t[run.dn.t.size() - 2] = 36.8e-9 + 25e-12;
    for (double t = 0; t <= end_s; t += 0.1e-9) {
        double v = 0.6;
        if (t > 34.5e-9 && t <= 36.8e-9)
            v += step_v * (t - 34.5e-9) / 2.3e-9;
        else if (t > 36.8e-9)
            v += step_v * (0.75 + 0.25 * std::exp(-(t - 36.8e-9) / 10e-9));
        run.vctrl.t.push_back(t);
        run.vctrl.v.push_back(v);
    }
    return run;
}

ReferenceStop measure_stop(const StopRun& run)
{
    return reference_stop(run.ref, run.div, run.up, run.dn, run.vctrl, 0.6, 200e-9);
}

}  // namespace

TEST(perr_threshold_brackets_the_first_raise)
{
    ThresholdBracket bracket = perr_threshold({1.00e-9, 1.05e-9, 1.10e-9, 1.15e-9}, {false, false, true, true});
    std::printf("     low %.0f ps, high %.0f ps, T_pe %.1f ps\n", bracket.low_s * 1e12, bracket.high_s * 1e12,
                bracket.threshold_s * 1e12);
    CHECK_NEAR(bracket.low_s, 1.05e-9, 1e-15);
    CHECK_NEAR(bracket.high_s, 1.10e-9, 1e-15);
    CHECK_NEAR(bracket.threshold_s, 1.075e-9, 1e-15);
}

TEST(perr_threshold_rejects_a_bad_sweep)
{
    CHECK_THROWS(MeasError, perr_threshold({1.0e-9, 1.1e-9}, {true, true}));
    CHECK_THROWS(MeasError, perr_threshold({1.0e-9, 1.1e-9}, {false, false}));
    CHECK_THROWS(MeasError, perr_threshold({1.0e-9, 1.1e-9, 1.2e-9}, {false, true}));
    CHECK_THROWS(MeasError, perr_threshold({1.0e-9, std::nan(""), 1.2e-9}, {false, true, true}));
    CHECK_THROWS(MeasError, perr_threshold({1.1e-9, 1.0e-9, 1.2e-9}, {false, false, true}));
    CHECK_THROWS(MeasError, perr_threshold({}, {}));
}

TEST(lower_threshold_in_either_order)
{
    ThresholdBracket up = perr_threshold({1.0e-9, 1.1e-9}, {false, true});
    ThresholdBracket dn = perr_threshold({1.2e-9, 1.3e-9}, {false, true});
    CHECK_NEAR(lower_threshold(up, dn).threshold_s, 1.05e-9, 1e-15);
    CHECK_NEAR(lower_threshold(dn, up).threshold_s, 1.05e-9, 1e-15);
    CHECK_NEAR(lower_threshold(dn, up).low_s, 1.0e-9, 1e-15);
}

TEST(reference_stop_reads_the_stop_and_shift)
{
    ReferenceStop stop = measure_stop(stop_run(-20e-3, 240e-9));
    std::printf("     missing edge %.2f ns, stop %.0f ps (%.4f cycles), shift %+.2f mV, peak %+.2f mV, %d pulses\n",
                stop.missing_edge_s * 1e9, stop.stop_s * 1e12, stop.stop_cycles, stop.shift_v * 1e3,
                stop.peak_v * 1e3, stop.pulses_after);
    CHECK_NEAR(stop.missing_edge_s, 34e-9, 1e-12);
    CHECK_NEAR(stop.stop_s, 2.8e-9, 2e-12);
    CHECK_NEAR(stop.stop_cycles, 2.8 / 8, 1e-3);
    CHECK_NEAR(stop.shift_v, -15e-3, 0.05e-3);
    CHECK_NEAR(stop.peak_v, -20e-3, 0.05e-3);
    CHECK(stop.pulses_after == 0);
}

TEST(reference_stop_keeps_the_sign)
{
    ReferenceStop stop = measure_stop(stop_run(+20e-3, 240e-9));
    CHECK_NEAR(stop.shift_v, 15e-3, 0.05e-3);
    CHECK_NEAR(stop.peak_v, 20e-3, 0.05e-3);
}

TEST(reference_stop_counts_pulses_after_the_stop)
{
    StopRun run = stop_run(-20e-3, 240e-9);
    add_pulses(run.up, {2.45e-9, 10.45e-9, 18.45e-9, 26.45e-9, 42.45e-9, 50.45e-9}, 0.45e-9, 240e-9);
    CHECK(measure_stop(run).pulses_after == 2);
}

TEST(reference_stop_rejects_a_bad_run)
{
    // The run ends before the settling time
    CHECK_THROWS(MeasError, measure_stop(stop_run(-20e-3, 200e-9)));

    // No dn pulse at the missing edge
    StopRun run = stop_run(-20e-3, 240e-9);
    add_pulses(run.dn, {2.47e-9, 10.47e-9, 18.47e-9, 26.47e-9}, 0.43e-9, 240e-9);
    CHECK_THROWS(MeasError, measure_stop(run));

    // Too few reference edges
    run = stop_run(-20e-3, 240e-9);
    add_pulses(run.ref, {26e-9}, 4e-9, 240e-9);
    CHECK_THROWS(MeasError, measure_stop(run));
}

TEST(stop_step_check_passes_alike_and_fails_apart)
{
    ReferenceStop stop = measure_stop(stop_run(-20e-3, 240e-9));
    std::vector<ThresholdBracket> brackets = {perr_threshold({1.0e-9, 1.05e-9}, {false, true})};
    CHECK(compare_stop_runs(stop, stop, brackets, brackets).pass);

    ReferenceStop later = stop;
    later.stop_s += 6e-12;
    CHECK(!compare_stop_runs(stop, later, brackets, brackets).pass);
    CHECK(!compare_stop_runs(later, stop, brackets, brackets).pass);

    ReferenceStop shifted = stop;
    shifted.shift_v += 0.6e-3;
    CHECK(!compare_stop_runs(shifted, stop, brackets, brackets).pass);

    std::vector<ThresholdBracket> wider = {perr_threshold({1.0e-9, 1.054e-9}, {false, true})};
    CHECK(!compare_stop_runs(stop, stop, brackets, wider).pass);
    CHECK(!compare_stop_runs(stop, stop, wider, brackets).pass);

    ReferenceStop broken = stop;
    broken.shift_v = std::nan("");
    CHECK_THROWS(MeasError, compare_stop_runs(stop, broken, brackets, brackets));
    CHECK_THROWS(MeasError, compare_stop_runs(stop, stop, brackets, {}));
}

namespace {

// Reference with 50 ps rising edges at 2, 10, 18, 26 and 34 ns, sampled every 10 ps to 36 ns
Trace latch_reference()
{
    Trace trace;
    for (int i = 0; i <= 3600; ++i) {
        double t = i * 10e-12;
        double phase = std::fmod(t - 2e-9 + 8e-9, 8e-9);
        double v = phase < 50e-12 ? 1.2 * phase / 50e-12 : (phase < 4e-9 ? 1.2 : (phase < 4.05e-9 ? 1.2 * (4.05e-9 - phase) / 50e-12 : 0));
        trace.t.push_back(t);
        trace.v.push_back(t < 1.9e-9 ? 0 : v);
    }
    return trace;
}

// A latch on the reference's time points, high over each listed span with 50 ps edges
Trace latch_node(const Trace& reference, const std::vector<std::pair<double, double>>& high)
{
    Trace trace;
    for (double t : reference.t) {
        double v = 0;
        for (const auto& span : high) {
            double rise = span.first <= 0 ? 1.0 : std::clamp((t - span.first) / 50e-12, 0.0, 1.0);
            double fall = std::clamp((span.second - t) / 50e-12, 0.0, 1.0);
            v = std::max(v, 1.2 * std::min(rise, fall));
        }
        trace.t.push_back(t);
        trace.v.push_back(v);
    }
    return trace;
}

}  // namespace

TEST(latch_clear_counts_edges_before_the_fall)
{
    Trace ref = latch_reference();

    // Set from the start, falling 0.4 ns after the first edge, then 0.5 ns after the second
    LatchClear first = latch_clear(ref, latch_node(ref, {{0, 2.45e-9}}), 0.6, true);
    std::printf("     hold: %d edges, %.0f ps\n", first.edges, first.delay_s * 1e12);
    CHECK(first.edges == 1);
    CHECK_NEAR(first.delay_s, 0.4e-9, 2e-12);
    LatchClear second = latch_clear(ref, latch_node(ref, {{0, 10.55e-9}}), 0.6, true);
    CHECK(second.edges == 2);
    CHECK_NEAR(second.delay_s, 0.5e-9, 2e-12);

    // Falling before the first edge takes no edge
    LatchClear early = latch_clear(ref, latch_node(ref, {{0, 1e-9}}), 0.6, true);
    CHECK(early.edges == 0);
    CHECK(early.delay_s == 0);

    // Clear throughout, and clear but set for a while after the second edge
    CHECK(latch_clear(ref, latch_node(ref, {}), 0.6, false).edges == 0);
    LatchClear spurious = latch_clear(ref, latch_node(ref, {{12e-9, 18.35e-9}}), 0.6, false);
    CHECK(spurious.edges == 3);
    CHECK_NEAR(spurious.delay_s, 0.3e-9, 2e-12);
}

TEST(latch_clear_fails_a_wrong_start_or_a_latch_that_stays_set)
{
    Trace ref = latch_reference();
    Trace cleared = latch_node(ref, {{0, 2.45e-9}});
    CHECK_THROWS(MeasError, latch_clear(ref, cleared, 0.6, false));
    CHECK_THROWS(MeasError, latch_clear(ref, latch_node(ref, {}), 0.6, true));
    CHECK_THROWS(MeasError, latch_clear(ref, latch_node(ref, {{0, 40e-9}}), 0.6, true));
    CHECK_THROWS(MeasError, latch_clear(ref, latch_node(ref, {{30e-9, 40e-9}}), 0.6, false));
}

TEST(latch_clear_fails_garbled_traces)
{
    Trace ref = latch_reference();
    Trace latch = latch_node(ref, {{0, 2.45e-9}});
    CHECK_THROWS(MeasError, latch_clear(Trace{}, latch, 0.6, true));
    CHECK_THROWS(MeasError, latch_clear(ref, Trace{}, 0.6, true));
    Trace nan = latch;
    nan.v[100] = std::nan("");
    CHECK_THROWS(MeasError, latch_clear(ref, nan, 0.6, true));
    Trace unequal = latch;
    unequal.v.pop_back();
    CHECK_THROWS(MeasError, latch_clear(ref, unequal, 0.6, true));
    Trace shorter = latch;
    shorter.t.resize(shorter.t.size() / 2);
    shorter.v.resize(shorter.v.size() / 2);
    CHECK_THROWS(MeasError, latch_clear(ref, shorter, 0.6, true));
}

TEST(worst_clear_picks_most_edges_then_longest_delay)
{
    LatchClear none, one{1, 0.4e-9}, slower{1, 0.5e-9}, two{2, 0.3e-9};
    CHECK(worst_clear({one, two}).edges == 2);
    CHECK(worst_clear({two, one}).edges == 2);
    CHECK(worst_clear({none, one, none}).edges == 1);
    CHECK_NEAR(worst_clear({one, slower}).delay_s, 0.5e-9, 1e-15);
    CHECK_NEAR(worst_clear({slower, one}).delay_s, 0.5e-9, 1e-15);
    CHECK_THROWS(MeasError, worst_clear({}));
}
