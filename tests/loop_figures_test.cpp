// Loop figure and modulator noise tests
#include <cmath>

#include "model/figures.h"
#include "model/modulator_noise.h"
#include "model/oscillator.h"
#include "tests/test_main.h"

using namespace thudra;

namespace {

const double pi = 3.14159265358979323846;
const std::string good_case = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/loop_model_synthetic.txt";

}  // namespace

TEST(worst_picked_in_both_orders)
{
    Extremes forward = extremes({2.1e6, 3.3e6, 2.7e6});
    Extremes backward = extremes({2.7e6, 3.3e6, 2.1e6});
    CHECK(forward.least == 2.1e6 && forward.largest == 3.3e6);
    CHECK(backward.least == 2.1e6 && backward.largest == 3.3e6);
    CHECK_THROWS(std::invalid_argument, extremes({}));
    CHECK_THROWS(std::invalid_argument, extremes({1.0, std::nan("")}));

    // The channel order does not move the mode's figures
    ModelParameters p = read_parameters(good_case);
    BandwidthFigures up = bandwidth_figures(p, Mode::high, {26.56, 27.2, 27.84});
    BandwidthFigures down = bandwidth_figures(p, Mode::high, {27.84, 27.2, 26.56});
    std::printf("  high mode fc %.4f to %.4f MHz, least PM %.3f deg\n", up.bandwidth.least * 1e-6,
                up.bandwidth.largest * 1e-6, up.least_margin);
    CHECK(up.bandwidth.least == down.bandwidth.least && up.bandwidth.largest == down.bandwidth.largest);
    CHECK(up.least_margin == down.least_margin);
    CHECK(up.bandwidth.least < up.bandwidth.largest);
}

TEST(pump_trim_as_the_logic)
{
    ModelParameters p = read_parameters(good_case);
    CHECK(trimmed_pump_code(p, Mode::high, 27.2) == 25);
    CHECK(trimmed_pump_code(p, Mode::high, 26.56) == 26);  // 26.22
    CHECK(trimmed_pump_code(p, Mode::high, 27.84) == 24);  // 23.86
    CHECK(trimmed_pump_code(p, Mode::low, 19.52) == 26);   // 26.24
    CHECK(trimmed_pump_code(p, Mode::low, 20.48) == 24);   // 23.84
    p.pump_base_high = 20;
    CHECK(trimmed_pump_code(p, Mode::high, 26.56) == 21);  // 20.98
    CHECK(trimmed_pump_code(p, Mode::high, 27.84) == 19);  // 19.09
    p.pump_base_low = 31;
    CHECK(trimmed_pump_code(p, Mode::low, 19.52) == 31);   // 32.5, limited
}

TEST(lock_point_uses_local_slope)
{
    // At 27.2 the middle of the spread is 27.132; the slope there is the table segment's, not the mean
    ModelParameters p = read_parameters(good_case);
    ChannelLock point = lock_point(p, Mode::high, 27.2, default_spread_depth);
    CHECK_NEAR(point.n_locked, 27.2 * (1 - 164.0 / 65536.0), 1e-12);
    double f = point.n_locked * p.reference_frequency;
    CHECK_NEAR(oscillator_frequency(p.high, point.band, point.vctrl), f, 1.0);
    CHECK_NEAR(point.gains.kvco, local_kvco(p.high, point.band, point.vctrl), 1e-6);
    CHECK(point.gains.icp == 25 * 100e-6);
    std::printf("  band %d, vctrl %.4f V, Kvco %.2f MHz/V\n", point.band, point.vctrl, point.gains.kvco * 1e-6);
}

TEST(pump_gain_from_the_charge_curve)
{
    // Without a curve the linear loop takes pump_unit
    ModelParameters p = read_parameters(good_case);
    CHECK(pump_gain(p) == 100e-6);

    // 80 uA a code with a kink at 400 ps, unevenly spaced: the least-squares slope of all seven points
    p.charge_curve.phase = {-700e-12, -400e-12, -100e-12, 10e-12, 100e-12, 400e-12, 700e-12};
    for (double lag : p.charge_curve.phase)
        p.charge_curve.charge.push_back(80e-6 * lag + (lag > 350e-12 ? -4e-18 * (lag * 1e12 - 350) : 0));
    double mean_phase = 10e-12 / 7, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < 7; ++k) {
        sxx += (p.charge_curve.phase[k] - mean_phase) * (p.charge_curve.phase[k] - mean_phase);
        sxy += (p.charge_curve.phase[k] - mean_phase) * p.charge_curve.charge[k];
    }
    std::printf("  pump gain %.3f uA a code\n", pump_gain(p) * 1e6);
    CHECK_REL(pump_gain(p), sxy / sxx, 1e-9);
    CHECK(pump_gain(p) < 80e-6 && pump_gain(p) > 70e-6);
    ChannelLock point = lock_point(p, Mode::high, 27.2, default_spread_depth);
    CHECK_REL(point.gains.icp, 25 * pump_gain(p), 1e-12);

    // A curve that falls with lag, the pump's sign swapped, fails
    for (double& charge : p.charge_curve.charge) charge = -charge;
    CHECK_THROWS(ParameterError, pump_gain(p));
}

TEST(spectrum_keeps_the_variance)
{
    // Second difference of the MASH's last-stage error: 6/12 cycles^2 for a uniform error
    std::vector<double> phase = quantisation_phase(mash_moduli(27.2, 1 << 16), 27.2);
    double variance = 0;
    for (double x : phase)
        variance += x * x;
    variance /= phase.size();
    Spectrum spectrum = power_spectrum(phase, 125e6, 4096);
    double integral = 0;
    for (size_t i = 0; i < spectrum.density.size(); ++i)
        integral += spectrum.density[i] * 125e6 / 4096;
    std::printf("  variance %.4f cycles^2, spectrum integral %.4f\n", variance, integral);
    CHECK_REL(variance, 0.5, 0.05);
    CHECK_REL(integral, variance, 0.03);
}

TEST(mash_phase_noise_formula)
{
    // At fref/6 the shaping is 1, so L = (2 pi)^2 / (12 fref)
    CHECK_REL(mash_phase_noise(125e6 / 6, 125e6), 4 * pi * pi / (12 * 125e6), 1e-12);
    CHECK_REL(mash_phase_noise(1e6, 125e6), 4 * pi * pi / (12 * 125e6) * std::pow(2 * std::sin(pi / 125), 4), 1e-12);
}

TEST(uncancelled_mash_jitter_known_answer)
{
    // The Verilated MASH through the landed filter against sqrt(2 integral L |H|^2) / (2 pi f0)
    ModelParameters p = read_parameters(good_case);
    for (auto channel : {std::make_pair(Mode::high, 27.2), std::make_pair(Mode::low, 20.48)}) {
        ChannelLock point = lock_point(p, channel.first, channel.second, 0.0);
        double expected = mash_jitter_closed_form(point.gains, p.filter, 125e6, 10e3, 60e6);
        double estimated = mash_jitter_from_sequence(mash_moduli(channel.second, 1 << 17), channel.second,
                                                     point.gains, p.filter, 125e6, 10e3, 60e6);
        std::printf("  N %.2f: %.3f ps from the sequence, %.3f ps closed form\n", channel.second, estimated * 1e12,
                    expected * 1e12);
        CHECK_REL(estimated, expected, 0.08);
    }
}

TEST(peak_spread_of_a_known_triangle)
{
    // Phase of a 0.5% triangle down-spread at 31.25 kHz, sampled at 125 MHz over 40 us
    const double channel = 3.4e9;
    const double period = 32e-6;
    const double depth = 0.005;
    std::vector<double> times;
    std::vector<double> phases;
    double phase = 0;
    for (int k = 0; k < 5000; ++k) {
        double t = k * 8e-9;
        double position = std::fmod(t, period) / period;
        double triangle = position < 0.5 ? 2 * position : 2 - 2 * position;
        times.push_back(t);
        phases.push_back(phase);
        phase += channel * (1 - depth * triangle) * 8e-9;
    }
    // The 64-cycle average cuts a quarter of a window's slope off the tip, 0.8% of the depth here
    double peak = peak_down_spread(times, phases, channel, 64);
    double tip_loss = depth / (period / 2) * (64 * 8e-9) / 4;
    std::printf("  peak %.6f for a depth of %.6f\n", peak, depth);
    CHECK_NEAR(peak, depth - tip_loss, 2e-7);

    // An up-spread gives a negative figure
    for (size_t k = 0; k < phases.size(); ++k)
        phases[k] = 2 * channel * times[k] - phases[k];
    CHECK(peak_down_spread(times, phases, channel, 64) < 0);
    CHECK_THROWS(std::invalid_argument, peak_down_spread({0.0, 1.0}, {0.0, 1.0}, channel, 64));
}

TEST_MAIN
