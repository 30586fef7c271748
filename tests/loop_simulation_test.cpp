// Event-driven loop model tests
#include <cmath>
#include <complex>

#include "model/control.h"
#include "model/detector.h"
#include "model/figures.h"
#include "model/filter_state.h"
#include "model/loop_simulation.h"
#include "model/oscillator.h"
#include "tests/test_main.h"

using namespace thudra;

namespace {

const double pi = 3.14159265358979323846;
const std::string good_case = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/loop_model_synthetic.txt";

// The test case with a straight 130 MHz/V tuning law in every code, so the linear loop is exact
ModelParameters linear_parameters()
{
    ModelParameters p = read_parameters(good_case);
    p.pump_mismatch = 0;
    for (OscillatorTable* table : {&p.low, &p.high}) {
        table->vctrl = {-10.0, 10.0};
        for (int code = 0; code < band_codes; ++code) {
            double centre = (table == &p.low ? 2.5e9 : 3.4e9) * (1 + 0.0115 * (7.5 - code));
            table->frequency[code] = {centre - 130e6 * 10.6, centre + 130e6 * 9.4};
        }
    }
    return p;
}

// Lag at each reference edge after a 100 ps reference step from lock at N = 27, code 20, band 8
std::vector<double> step_lags(const ModelParameters& p, int cycles)
{
    const double t_ref = 1 / p.reference_frequency;
    ControlOutputs outputs;
    outputs.p = 11;
    outputs.band = 8;
    outputs.mode_b = true;
    outputs.tail = 7;
    outputs.en = true;
    outputs.code = 20;
    FixedControl fixed(outputs);
    RunOptions options;
    const double v_lock = lock_voltage(p.high, 8, 27 * p.reference_frequency);
    options.start.pump = options.start.zero = options.start.vctrl = v_lock;
    options.reference_offset = t_ref + p.divider_delay;
    options.step_time = 200 * t_ref;
    options.step = 100e-12;
    options.record_detector = true;
    LoopSimulation loop(p, fixed, options);
    loop.run_until(options.step_time + cycles * t_ref);
    std::vector<double> lags;
    for (const auto& cycle : loop.detector_record())
        if (cycle.reference_time >= options.step_time)
            lags.push_back(cycle.lag());
    return lags;
}

double first_crossing(const std::vector<double>& lag)
{
    for (size_t k = 1; k < lag.size(); ++k)
        if (lag[k] >= 0)
            return k - 1 + (-lag[k - 1]) / (lag[k] - lag[k - 1]);
    return -1.0;
}

}  // namespace

TEST(matrix_exponential_known)
{
    // exp of a nilpotent block is 1 + M, and exp(diag(-1, 2)) is diag(e^-1, e^2)
    Matrix m{};
    m[0][1] = 3.0;
    m[2][2] = -1.0;
    m[3][3] = 2.0;
    Matrix e = matrix_exponential(m);
    CHECK_NEAR(e[0][0], 1.0, 1e-14);
    CHECK_NEAR(e[0][1], 3.0, 1e-13);
    CHECK_NEAR(e[2][2], std::exp(-1.0), 1e-14);
    CHECK_NEAR(e[3][3], std::exp(2.0), 1e-12);
    CHECK_NEAR(e[4][4], 1.0, 1e-14);
    CHECK_NEAR(e[1][0], 0.0, 1e-14);
}

TEST(filter_update_against_impedance)
{
    // Drive a staircase sine of 1 MHz, 256 steps a period, and take vctrl's fundamental over the last period
    LoopFilter filter{6.78e-12, 1710, 138e-12, 1040, 2.26e-12};
    StatePropagator propagator(filter);
    const double f = 1e6;
    const double amplitude = 1e-3;
    const int steps = 256;
    const double step = 1 / (f * steps);
    LoopState state;
    std::complex<double> fundamental = 0;
    const int periods = 40;
    for (int k = 0; k < periods * steps; ++k) {
        double t = k * step;
        if (k >= (periods - 1) * steps)
            fundamental += state.vctrl * std::polar(2.0 / steps, -2 * pi * f * t);
        LoopDrive drive;
        drive.current = amplitude * std::sin(2 * pi * f * (t + step / 2));
        propagator.set_drive(drive);
        state = propagator.advance(state, step);
    }

    // A staircase held over each step has the sine's phase and sinc(f step) of its amplitude
    const double sinc = std::sin(pi * f * step) / (pi * f * step);
    std::complex<double> measured = fundamental * std::complex<double>(0, 1) / (amplitude * sinc);
    std::complex<double> expected = filter_impedance(filter, f);
    std::printf("  Z(1 MHz) %.4f %+.4fj ohm from the update, %.4f %+.4fj from the impedance\n", measured.real(),
                measured.imag(), expected.real(), expected.imag());
    CHECK(std::abs(measured - expected) < 1e-3 * std::abs(expected));
}

TEST(detector_edges_and_flags)
{
    PhaseDetector detector(0.5e-9, 2.5e-9, 8e-9);

    // Reference first: up, then both, then reset after the overlap, and no check left
    detector.reference_edge(10e-9);
    CHECK(detector.up() && !detector.down());
    CHECK_NEAR(detector.check_time(), 12.5e-9, 1e-18);
    detector.divider_edge(10.4e-9);
    CHECK(detector.up() && detector.down());
    CHECK_NEAR(detector.reset_time(), 10.9e-9, 1e-18);
    detector.reset();
    CHECK(!detector.up() && !detector.down() && !detector.early() && !detector.phase_error());
    CHECK(std::isinf(detector.check_time()));
    CHECK_NEAR(detector.last_cycle().lag(), 0.4e-9, 1e-18);

    // A 2.4 ns dn pulse (1.9 ns to the later edge and the 0.5 ns overlap) stays under the 2.5 ns timer
    detector.divider_edge(14.1e-9);
    detector.reference_edge(16e-9);
    CHECK_NEAR(detector.reset_time(), 16.5e-9, 1e-18);
    CHECK(detector.check_time() > detector.reset_time());
    detector.reset();
    CHECK(detector.early() && !detector.phase_error() && !detector.held());
}

TEST(detector_cuts_a_long_dn_pulse_and_holds)
{
    PhaseDetector detector(0.5e-9, 2.5e-9, 8e-9);

    // dn alone for 2.5 ns: phase_error rises, dn is cut and the detector held
    detector.divider_edge(15e-9);
    CHECK(detector.down() && !detector.up());
    CHECK_NEAR(detector.check_time(), 17.5e-9, 1e-18);
    detector.check();
    CHECK(detector.phase_error() && detector.held() && !detector.down() && !detector.up());
    CHECK_NEAR(detector.last_hold(), 17.5e-9, 1e-18);
    CHECK(detector.holds() == 1);

    // Divider edges while held start nothing
    detector.divider_edge(20e-9);
    CHECK(!detector.down() && std::isinf(detector.check_time()));

    // The next reference edge releases the hold without an up pulse, and phase_error stays
    detector.reference_edge(24e-9);
    CHECK(!detector.held() && !detector.up() && !detector.down() && detector.phase_error());

    // The second reference edge after the flag rose clears it and starts a normal cycle
    detector.reference_edge(32e-9);
    CHECK(!detector.phase_error() && detector.up());
    detector.divider_edge(32.2e-9);
    detector.reset();
    CHECK(!detector.phase_error() && !detector.held());
}

TEST(detector_never_cuts_an_up_pulse)
{
    PhaseDetector detector(0.5e-9, 2.5e-9, 8e-9);

    // up alone for 3 ns: phase_error rises at 2.5 ns, up stays on until the late divider edge's reset
    detector.reference_edge(10e-9);
    detector.check();
    CHECK(detector.phase_error() && detector.up() && !detector.held());
    detector.divider_edge(13e-9);
    CHECK_NEAR(detector.reset_time(), 13.5e-9, 1e-18);
    detector.reset();
    CHECK(!detector.early() && detector.phase_error());
    CHECK_NEAR(detector.last_cycle().lag(), 3e-9, 1e-18);

    // It holds through the next reference edge and falls on the one after
    detector.reference_edge(18e-9);
    detector.divider_edge(18.1e-9);
    detector.reset();
    CHECK(detector.phase_error());
    detector.reference_edge(26e-9);
    CHECK(!detector.phase_error());
}

TEST(phase_step_against_linear_loop)
{
    ModelParameters p = linear_parameters();
    const double t_ref = 1 / p.reference_frequency;
    const int code = 20;
    const int band = 8;
    const double n = 27;
    const double f0 = n * p.reference_frequency;
    const double kvco = 130e6;
    const double v_lock = lock_voltage(p.high, band, f0);
    const double icp = code * p.pump_unit;
    const double step = 100e-12;
    const double step_time = 200 * t_ref;

    // Event run in lock, with the reference late by 100 ps from cycle 200 on
    ControlOutputs outputs;
    outputs.p = 11;
    outputs.band = band;
    outputs.mode_b = true;
    outputs.tail = 7;
    outputs.en = true;
    outputs.code = code;
    FixedControl fixed(outputs);
    RunOptions options;
    options.start.pump = options.start.zero = options.start.vctrl = v_lock;
    options.reference_offset = t_ref + p.divider_delay;
    options.step_time = step_time;
    options.step = step;
    options.record_detector = true;
    LoopSimulation loop(p, fixed, options);
    const int cycles = 400;
    loop.run_until(step_time + cycles * t_ref);

    // Continuous loop: states v1, v2, v3 less v_lock, excess phase in cycles and the constant
    const LoopFilter& fl = p.filter;
    Matrix m{};
    m[0][0] = -(1 / fl.r2 + 1 / fl.r3) / fl.c1;
    m[0][1] = 1 / (fl.r2 * fl.c1);
    m[0][2] = 1 / (fl.r3 * fl.c1);
    m[0][3] = -icp / (t_ref * f0 * fl.c1);
    m[0][4] = -icp * step / (t_ref * fl.c1);
    m[1][0] = 1 / (fl.r2 * fl.c2);
    m[1][1] = -1 / (fl.r2 * fl.c2);
    m[2][0] = 1 / (fl.r3 * fl.c3);
    m[2][2] = -1 / (fl.r3 * fl.c3);
    m[3][2] = kvco;

    // Compare the lag at each reference edge after the step
    std::vector<double> event_lag;
    std::vector<double> linear_lag;
    for (const auto& cycle : loop.detector_record()) {
        if (cycle.reference_time < step_time)
            continue;
        double t = cycle.reference_time - step_time;
        Matrix scaled{};
        for (int i = 0; i < 5; ++i)
            for (int j = 0; j < 5; ++j)
                scaled[i][j] = m[i][j] * t;
        Matrix e = matrix_exponential(scaled);
        double excess = e[3][4];
        event_lag.push_back(cycle.lag());
        linear_lag.push_back(-excess / f0 - step);
    }
    CHECK(event_lag.size() >= static_cast<size_t>(cycles - 2));
    CHECK_NEAR(event_lag.front(), -step, 2e-12);

    // First zero crossing and the overshoot that follows, which set the bandwidth
    auto overshoot = [](const std::vector<double>& lag) {
        double peak = 0;
        for (double value : lag)
            peak = std::fmax(peak, value);
        return peak;
    };
    double event_crossing = first_crossing(event_lag);
    double linear_crossing = first_crossing(linear_lag);
    std::printf("  zero crossing after %.2f cycles (event) and %.2f (linear), overshoot %.2f and %.2f ps\n",
                event_crossing, linear_crossing, overshoot(event_lag) * 1e12, overshoot(linear_lag) * 1e12);
    CHECK(linear_crossing > 0);
    CHECK_REL(event_crossing, linear_crossing, 0.04);
    CHECK_REL(overshoot(event_lag), overshoot(linear_lag), 0.1);

    double difference = 0;
    for (size_t k = 0; k < event_lag.size(); ++k)
        difference = std::fmax(difference, std::fabs(event_lag[k] - linear_lag[k]));
    std::printf("  largest difference %.2f ps of a %.0f ps step\n", difference * 1e12, step * 1e12);
    CHECK(difference < 0.08 * step);
}

TEST(charge_curve_sets_the_cycle_charge)
{
    ModelParameters p = linear_parameters();
    std::vector<double> ideal = step_lags(p, 100);

    // A curve on the ideal line changes nothing
    p.charge_curve.phase = {-2e-9, 2e-9};
    p.charge_curve.charge = {-2e-9 * p.pump_unit, 2e-9 * p.pump_unit};
    std::vector<double> same = step_lags(p, 100);
    double difference = 0;
    for (size_t k = 0; k < ideal.size() && k < same.size(); ++k)
        difference = std::fmax(difference, std::fabs(ideal[k] - same[k]));
    CHECK(same.size() == ideal.size());
    CHECK(difference < 1e-14);

    // Twice the charge doubles the loop gain, so the lag crosses zero about 1/sqrt(2) as late
    p.charge_curve.charge = {-4e-9 * p.pump_unit, 4e-9 * p.pump_unit};
    std::vector<double> doubled = step_lags(p, 100);
    std::printf("  zero crossing after %.2f cycles, %.2f with twice the charge\n", first_crossing(ideal),
                first_crossing(doubled));
    CHECK(first_crossing(doubled) > 0);
    CHECK(first_crossing(doubled) < 0.85 * first_crossing(ideal));
    CHECK(first_crossing(doubled) > 0.5 * first_crossing(ideal));
}

TEST(dac_charge_follows_its_sign_and_ratio)
{
    // The oscillator off and the pump at code 0, so only the DAC moves charge: 10 codes a window for 40 windows,
    // sourcing at 1.2 times the sink's current and sinking at dac_unit, from 0.3 V up or 0.9 V down so that no node reaches a rail
    ModelParameters p = read_parameters(good_case);
    p.dac_source_ratio = 1.2;
    const double t_ref = 1 / p.reference_frequency;
    auto charge_after_40_windows = [&](const ControlOutputs& outputs) {
        FixedControl fixed(outputs);
        RunOptions options;
        const double start = outputs.dac() > 0 ? 0.3 : 0.9;
        options.start.pump = options.start.zero = options.start.vctrl = start;
        LoopSimulation loop(p, fixed, options);
        loop.run_until(options.reference_offset + 39.5 * t_ref);
        const LoopState& state = loop.state();
        return p.filter.c1 * state.pump + p.filter.c2 * state.zero + p.filter.c3 * state.vctrl -
               (p.filter.c1 + p.filter.c2 + p.filter.c3) * start;
    };
    for (int sign : {1, -1}) {
        ControlOutputs outputs;
        outputs.res = sign > 0 ? 10 : 10 << 6;
        const double charge = charge_after_40_windows(outputs);
        const double expected = sign * 40 * 10 * p.dac_unit * p.dac_window * (sign > 0 ? 1.2 : 1.0);
        std::printf("     %s: %.4f pC against %.4f pC\n", sign > 0 ? "sourcing" : "sinking", charge * 1e12,
                    expected * 1e12);
        CHECK_REL(charge, expected, 1e-6);
    }

    // Source and sink together, as the logic sets them: +10 is 36 x 1.2 - 26 units, and -9 is 27 x 1.2 - 36
    for (int code : {10, -9}) {
        ControlOutputs outputs;
        outputs.res = code > 0 ? 36 | 26 << 6 : 27 | 36 << 6;
        CHECK(outputs.dac() == code);
        const double charge = charge_after_40_windows(outputs);
        const double units = code > 0 ? 36 * 1.2 - 26 : 27 * 1.2 - 36;
        const double expected = 40 * units * p.dac_unit * p.dac_window;
        std::printf("     source and sink, code %+d: %.4f pC against %.4f pC\n", code, charge * 1e12, expected * 1e12);
        CHECK_REL(charge, expected, 1e-6);
    }
}

TEST(preset_level_settles_through_the_buffer)
{
    // The buffer's time constant brings vctrl from the low level to within 2 mV of the high one at preset_settle
    ModelParameters p = read_parameters(good_case);
    const double tau = preset_time_constant(p.filter, 0.35, 0.85, 0.5e-6);
    StatePropagator propagator(p.filter);
    LoopDrive drive;
    drive.held = true;
    drive.preset_level = 0.85;
    drive.preset_rate = 1 / tau;
    drive.current = 1e-3;
    propagator.set_drive(drive);
    LoopState low;
    low.pump = low.zero = low.vctrl = 0.35;
    const LoopState settled = propagator.advance(low, 0.5e-6);
    const LoopState half = propagator.advance(low, 0.25e-6);
    std::printf("  tau %.2f ns, vctrl %.3f mV below the high level at 0.5 us and %.3f mV at 0.25 us\n", tau * 1e9,
                (0.85 - settled.vctrl) * 1e3, (0.85 - half.vctrl) * 1e3);
    CHECK_NEAR(0.85 - settled.vctrl, 2e-3, 1e-6);
    CHECK(0.85 - half.vctrl > 10e-3);

    // The pump node settles on its own time constant, whatever the pump's current, and the zero node
    // follows it through R2
    const double t = 200e-9;
    const LoopState moved = propagator.advance(low, t);
    CHECK_NEAR(moved.pump, 0.85 - 0.5 * std::exp(-t / tau), 1e-9);
    const double tau2 = p.filter.r2 * p.filter.c2;
    const double a = -0.5 * tau / (tau - tau2);
    const double zero = 0.85 + a * std::exp(-t / tau) + (-0.5 - a) * std::exp(-t / tau2);
    std::printf("  pump %.4f V and zero node %.4f V (%.4f V expected) after 200 ns\n", moved.pump, moved.zero, zero);
    CHECK_NEAR(moved.zero, zero, 1e-9);

    // A step down settles the same way, from above
    drive.preset_level = 0.35;
    propagator.set_drive(drive);
    LoopState high;
    high.pump = high.zero = high.vctrl = 0.85;
    CHECK_NEAR(propagator.advance(high, 0.5e-6).vctrl - 0.35, 2e-3, 1e-6);
    CHECK_THROWS(std::invalid_argument, preset_time_constant(p.filter, 0.35, 0.351, 0.5e-6));
}

TEST(preset_follows_the_selected_level)
{
    // en and preset on with the low level, then the high one, then the middle, each held 2 us
    ModelParameters p = read_parameters(good_case);
    ControlOutputs outputs;
    outputs.en = true;
    outputs.preset = true;
    outputs.preset_low = true;
    FixedControl low(outputs);
    RunOptions options;
    LoopSimulation at_low(p, low, options);
    at_low.run_until(2e-6);
    outputs.preset_low = false;
    outputs.preset_high = true;
    FixedControl high(outputs);
    options.start = at_low.state();
    LoopSimulation at_high(p, high, options);
    at_high.run_until(2e-6);
    outputs.preset_high = false;
    FixedControl middle(outputs);
    options.start = at_high.state();
    LoopSimulation at_middle(p, middle, options);
    at_middle.run_until(2e-6);
    std::printf("  vctrl %.4f, %.4f and %.4f V\n", at_low.state().vctrl, at_high.state().vctrl,
                at_middle.state().vctrl);
    CHECK_NEAR(at_low.state().vctrl, 0.35, 0.5e-3);
    CHECK_NEAR(at_high.state().vctrl, 0.85, 0.5e-3);
    CHECK_NEAR(at_middle.state().vctrl, 0.6, 0.5e-3);
}

TEST(pump_node_clamps_at_the_rails)
{
    // No divider, so every reference edge starts an up pulse that nothing ends: the pump node rises to the supply
    // and stays there while the zero node charges toward it through R2
    ModelParameters p = read_parameters(good_case);
    ControlOutputs outputs;
    outputs.code = 20;
    FixedControl up(outputs);
    RunOptions options;
    options.start.pump = options.start.zero = options.start.vctrl = 0.6;
    LoopSimulation rising(p, up, options);
    double clamped_at = -1;
    while (rising.time() < 5e-6 && clamped_at < 0) {
        rising.run_until(rising.time() + 0.5e-9);
        if (rising.pump_clamp() != 0)
            clamped_at = rising.time();
    }
    CHECK(clamped_at > 0 && rising.pump_clamp() > 0);
    const double zero_at_clamp = rising.state().zero;
    rising.run_until(clamped_at + 1e-6);
    const double tau2 = p.filter.r2 * p.filter.c2;
    const double expected = supply_voltage - (supply_voltage - zero_at_clamp) * std::exp(-1e-6 / tau2);
    std::printf("  clamped at %.1f ns with the zero node at %.4f V; 1 us later %.4f V (%.4f V expected)\n",
                clamped_at * 1e9, zero_at_clamp, rising.state().zero, expected);
    CHECK(rising.state().pump == supply_voltage);
    CHECK_NEAR(rising.state().zero, expected, 1e-4);
    CHECK(rising.state().vctrl <= supply_voltage);

    // The DAC sinking 63 units in every window drains the node to ground, never below
    outputs.code = 0;
    outputs.res = 63 << 6;
    FixedControl down(outputs);
    LoopSimulation falling(p, down, options);
    double lowest = 1;
    bool seen = false;
    while (falling.time() < 20e-6) {
        falling.run_until(falling.time() + 1e-9);
        lowest = std::min(lowest, falling.state().pump);
        seen = seen || falling.pump_clamp() < 0;
    }
    std::printf("  sinking: lowest pump node %.6f V, vctrl %.4f V after 20 us\n", lowest, falling.state().vctrl);
    CHECK(seen && lowest == 0);
    CHECK(falling.state().vctrl >= 0 && falling.state().vctrl < 0.05);
}

TEST(oscillator_holds_the_table_ends)
{
    // A 0.3 to 0.9 V table held at its ends: the oscillator runs at the end frequency with vctrl beyond them
    ModelParameters p = read_parameters(std::string(THUDRA_SOURCE_DIR) + "/tests/cases/model_parameters_tt.txt");
    CHECK(p.high.vctrl.front() == 0.3 || std::fabs(p.high.vctrl.front() - 0.3) < 1e-9);
    for (double v : {0.1, 1.1}) {
        const double end = v < 0.6 ? p.high.frequency[7].front() : p.high.frequency[7].back();
        CHECK(oscillator_frequency(p.high, 7, v) == end);
        ControlOutputs outputs;
        outputs.en = true;
        outputs.mode_b = true;
        outputs.tail = 7;
        outputs.band = 7;
        FixedControl fixed(outputs);
        RunOptions options;
        options.start.pump = options.start.zero = options.start.vctrl = v;
        LoopSimulation loop(p, fixed, options);
        loop.run_until(1e-6);
        const double phase_before = loop.state().phase;
        loop.run_until(2e-6);
        const double frequency = (loop.state().phase - phase_before) / 1e-6;
        std::printf("  vctrl %.1f V: %.3f MHz against the end's %.3f MHz\n", v, frequency * 1e-6, end * 1e-6);
        CHECK_REL(frequency, end, 1e-9);
    }
}

TEST(cold_start_locks_through_the_logic)
{
    // Register defaults: 27.2 in the high mode, spread on
    ModelParameters p = read_parameters(good_case);
    ColdStart run = cold_start(p, Mode::high, 27.2, 2e-6, 40e-6);
    std::printf("  lock at %.3f us after reset release, %ld events\n", run.lock_time * 1e6, run.events);
    CHECK(run.lock_time > 20e-6 && run.lock_time < 30e-6);
    CHECK(run.events > 10000 && run.events < 100000);
}

TEST(cold_start_waits_for_the_tail_current)
{
    // A tail that settles inside the 2 us bias step moves nothing; one that settles after the tail is turned on
    // holds the oscillator through the first mode check, which fails and retries
    ModelParameters p = read_parameters(good_case);
    p.tail_settle = 0;
    double immediate = cold_start(p, Mode::high, 27.2, 2e-6, 40e-6).lock_time;
    p.tail_settle = 1.5e-6;
    double inside = cold_start(p, Mode::high, 27.2, 2e-6, 40e-6).lock_time;
    p.tail_settle = 2.5e-6;
    double after = cold_start(p, Mode::high, 27.2, 2e-6, 40e-6).lock_time;
    std::printf("  lock at %.3f, %.3f and %.3f us with the tail settled 0, 1.5 and 2.5 us after en\n",
                immediate * 1e6, inside * 1e6, after * 1e6);
    CHECK(inside == immediate);
    CHECK(after > immediate + 1e-6);
}

TEST(cold_start_fails_on_an_unreachable_table)
{
    // Every code 10% high, so no code reaches the target and the logic fails the calibration
    ModelParameters p = read_parameters(good_case);
    for (auto& row : p.high.frequency)
        for (double& f : row)
            f *= 1.10;
    CHECK_THROWS(std::runtime_error, cold_start(p, Mode::high, 27.2, 2e-6, 40e-6));
}

TEST(reference_stop_drops_its_edges)
{
    // Count the reference edges the logic sees, with 1 us of them missing from 2 us on
    struct Counter : FixedControl {
        using FixedControl::FixedControl;
        int rising = 0;
        int falling = 0;
        void reference_edge(bool level, const ControlInputs&) override { ++(level ? rising : falling); }
    };
    ModelParameters p = read_parameters(good_case);
    Counter counter{ControlOutputs()};
    RunOptions options;
    options.reference_stop = 2.002e-6;
    options.reference_stop_length = 1e-6;
    LoopSimulation loop(p, counter, options);
    loop.run_until(4e-6 - 1e-9);
    std::printf("  %d rising and %d falling edges in 4 us with 1 us stopped\n", counter.rising, counter.falling);
    CHECK(counter.rising == 375);
    CHECK(counter.falling == 375);
}

TEST(register_reads_return_the_stored_values)
{
    // Reset values, then a write and a clamped write read back
    ControlLogic logic;
    logic.release();
    logic.read(0x02);
    logic.read(0x03);
    logic.write(0x03, 100);
    logic.read(0x03);
    logic.write(0x03, 2000);
    logic.read(0x03);
    logic.read(0x10);
    for (int k = 0; k < 40; ++k) {
        logic.reference_edge(false, ControlInputs());
        logic.reference_edge(true, ControlInputs());
    }
    const auto& reads = logic.reads();
    CHECK(reads.size() == 5);
    CHECK(reads[0].first == 0x02 && reads[0].second == 0x11B3);
    CHECK(reads[1].second == 328);
    CHECK(reads[2].second == 100);
    CHECK(reads[3].second == 655);
    CHECK(reads[4].first == 0x10 && (reads[4].second & 0x40) != 0);
}

TEST_MAIN
