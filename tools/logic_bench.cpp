// Logic bench around the loop model
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <exception>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "model/control.h"
#include "model/figures.h"
#include "model/loop_simulation.h"
#include "model/oscillator.h"
#include "model/parameters.h"
#include "tools/bench_logic.h"

using namespace thudra;

namespace {

const char* default_parameters = "tests/cases/model_parameters_tt.txt";

// Registers and STATUS bits
const int control_register = 0x00;
const int fraction_register = 0x01;
const int channel_register = 0x02;
const int depth_register = 0x03;
const int half_period_register = 0x04;
const int base_low_register = 0x05;
const int base_high_register = 0x06;
const int tail_start_register = 0x07;
const int gain_start_low_register = 0x08;
const int gain_start_high_register = 0x0A;
const int adapt_step_register = 0x09;
const int status_register = 0x10;
const int calibration_register = 0x11;
const unsigned status_unreachable = 1u << 4;
const unsigned status_mode_fail = 1u << 5;
const unsigned status_clamped = 1u << 6;
const unsigned run_state = 8;

// Bounds
const double cold_start_limit = 30e-6;
const double spread_least = 0.0045;
const double spread_most = 0.0055;
const double mean_spread_least = 0.0023;
const double mean_spread_most = 0.0027;
const double relock_limit = 12e-6;
const double ref_lost_delay = 0.5e-6;

// Drift of the search codes from 27 degC at vctrl 0.3, 0.6 and 0.9 V, typical, present tail (schematic), from
// the note on bank code drift over temperature: low mode code 8, high mode code 7
const std::vector<double> drift_vctrl = {0.3, 0.6, 0.9};
std::vector<double> drift(Mode mode, int temperature)
{
    const std::vector<double> low_27 = {2455.4, 2484.2, 2514.1};
    const std::vector<double> low_cold = {2455.8, 2487.1, 2518.4};
    const std::vector<double> low_hot = {2453.2, 2477.8, 2504.2};
    const std::vector<double> high_27 = {3351.9, 3393.0, 3434.7};
    const std::vector<double> high_cold = {3351.4, 3395.6, 3440.3};
    const std::vector<double> high_hot = {3351.0, 3385.8, 3422.8};
    const auto& at_27 = mode == Mode::low ? low_27 : high_27;
    const auto& at = temperature < 27 ? (mode == Mode::low ? low_cold : high_cold)
                                      : (mode == Mode::low ? low_hot : high_hot);
    std::vector<double> relative;
    for (std::size_t i = 0; i < at.size(); ++i)
        relative.push_back(at[i] / at_27[i] - 1);
    return relative;
}

std::string format(const char* pattern, ...)
{
    char text[400];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

const char* mode_name(Mode mode)
{
    return mode == Mode::low ? "low" : "high";
}

class Checks {
public:
    void check(bool ok, const std::string& text)
    {
        std::fprintf(stderr, "    %s  %s\n", ok ? "pass" : "FAIL", text.c_str());
        if (!ok)
            ++failures_;
    }
    int failures() const { return failures_; }

private:
    int failures_ = 0;
};

// The logic as the loop sees it, with what its outputs did since the last clear
// With pump_off_after_search the pump code and the DAC code are held at 0 once cal_done rises, which opens
// the loop right after the search. With high_on_first_try the first start of pair A runs the oscillator in the
// high mode, as pair A can at fast and cold, until the logic turns the tail off for its next try.
class Probe : public LoopControl {
public:
    struct Seen {
        int lock_rises = 0;
        int lock_falls = 0;
        int cal_done_falls = 0;
        int band_changes = 0;
    };

    explicit Probe(ControlLogic& logic) : logic_(logic) { take(); }

    void reference_edge(bool level, const ControlInputs& inputs) override
    {
        logic_.reference_edge(level, inputs);
        take();
    }
    void divider_edge(bool level, const ControlInputs& inputs) override
    {
        logic_.divider_edge(level, inputs);
        take();
    }
    const ControlOutputs& outputs() const override { return outputs_; }

    bool pump_off_after_search = false;
    bool high_on_first_try = false;
    Seen seen;

private:
    ControlLogic& logic_;
    ControlOutputs outputs_;
    bool first_try_started_ = false;
    bool first_try_over_ = false;

    void take()
    {
        ControlOutputs next = logic_.outputs();
        if (pump_off_after_search && next.cal_done) {
            next.code = 0;
            next.res = 0;
        }
        if (high_on_first_try && !first_try_over_) {
            if (next.mode_a && next.tail != 0)
                first_try_started_ = true;
            if (first_try_started_ && next.tail == 0)
                first_try_over_ = true;
            else if (first_try_started_)
                std::swap(next.mode_a, next.mode_b);
        }
        seen.lock_rises += next.lock && !outputs_.lock;
        seen.lock_falls += !next.lock && outputs_.lock;
        seen.cal_done_falls += !next.cal_done && outputs_.cal_done;
        seen.band_changes += next.band != outputs_.band;
        outputs_ = next;
    }
};

// One run of the loop from reset release, with its own copy of the parameters
struct Run {
    ModelParameters parameters;
    ControlLogic logic;
    Probe probe;
    std::unique_ptr<LoopSimulation> loop;

    explicit Run(const ModelParameters& from) : parameters(from), probe(logic) { logic.release(); }

    void channel(Mode mode, double n)
    {
        ChannelWords words = channel_words(n, mode == Mode::high);
        logic.write(fraction_register, words.fraction);
        logic.write(channel_register, words.channel);
    }

    void start(RunOptions options = RunOptions())
    {
        options.record_phase = true;
        loop.reset(new LoopSimulation(parameters, probe, options));
    }

    // First lock, NaN when there is none by the limit
    double lock(double limit)
    {
        loop->run_until(limit, true);
        return loop->lock_time();
    }

    const ControlOutputs& out() const { return probe.outputs(); }

    // Read one register, running the loop for the few reference cycles that takes
    unsigned read(int address)
    {
        std::size_t before = logic.reads().size();
        logic.read(address);
        double end = loop->time() + 0.2e-6;
        while (logic.reads().size() == before && loop->time() < end)
            loop->run_until(loop->time() + 8e-9);
        if (logic.reads().size() == before)
            throw std::runtime_error(format("no read data from address 0x%02x", address));
        return logic.reads().back().second;
    }

    // Phase record from a time on
    void record(double from, std::vector<double>& times, std::vector<double>& phases) const
    {
        for (const auto& sample : loop->phase_record())
            if (sample.time >= from) {
                times.push_back(sample.time);
                phases.push_back(sample.phase);
            }
    }
};

// Checks of a cold start that ended in lock
void check_cold_start(Checks& checks, const Run& run, Mode mode, double n, double depth, double lock_time)
{
    const ControlOutputs& out = run.out();
    if (std::isnan(lock_time))
        checks.check(false, format("no lock within %.0f us of reset release (at most 30 us)", run.loop->time() * 1e6));
    else
        checks.check(lock_time <= cold_start_limit,
                     format("lock %.2f us after reset release (at most 30 us)", lock_time * 1e6));
    checks.check(out.cal_done && !out.cal_fail,
                 format("cal_done %d and cal_fail %d (1 and 0)", out.cal_done, out.cal_fail));
    bool right_mode = mode == Mode::low ? out.mode_a && !out.mode_b : out.mode_b && !out.mode_a;
    checks.check(right_mode, format("mode_a %d, mode_b %d in the %s mode", out.mode_a, out.mode_b, mode_name(mode)));

    const double target = n * (1 - depth / 2) * run.parameters.reference_frequency;
    Extremes range = code_range(run.parameters.oscillator(mode), out.band);
    checks.check(range.least <= target && target <= range.largest,
                 format("code %d spans %.2f to %.2f MHz over %.2f to %.2f V, holding the target %.2f MHz", out.band,
                        range.least * 1e-6, range.largest * 1e-6, run.parameters.oscillator(mode).vctrl.front(),
                        run.parameters.oscillator(mode).vctrl.back(), target * 1e-6));
}

void cold_start_case(Checks& checks, const ModelParameters& parameters, Mode mode, double n)
{
    Run run(parameters);
    run.channel(mode, n);
    run.start();
    double lock_time = run.lock(cold_start_limit + 10e-6);
    check_cold_start(checks, run, mode, n, default_spread_depth, lock_time);

    // Watch lock for 5 us more
    run.probe.seen = Probe::Seen();
    run.loop->run_until(run.loop->time() + 5e-6);
    checks.check(run.out().lock && run.probe.seen.lock_falls == 0,
                 format("lock held for 5 us after it was declared (%d losses)", run.probe.seen.lock_falls));
}

void spread_case(Checks& checks, const ModelParameters& parameters, Mode mode, double n)
{
    Run run(parameters);
    run.channel(mode, n);
    run.start();
    double lock_time = run.lock(cold_start_limit + 10e-6);
    check_cold_start(checks, run, mode, n, default_spread_depth, lock_time);
    if (std::isnan(lock_time))
        return;

    // Watch more than one triangle (4000 clk_div cycles) from lock on
    run.probe.seen = Probe::Seen();
    run.loop->run_until(lock_time + 40e-6);
    checks.check(run.probe.seen.lock_falls == 0,
                 format("lock held for 40 us with the spread on (%d losses)", run.probe.seen.lock_falls));

    std::vector<double> times;
    std::vector<double> phases;
    run.record(lock_time, times, phases);
    const double channel = n * parameters.reference_frequency;
    double peak = peak_down_spread(times, phases, channel, 64);
    checks.check(peak >= spread_least && peak <= spread_most,
                 format("peak down-spread %.4f%% below N = %.4f (0.45 to 0.55%%)", peak * 100, n));
    double mean = mean_down_spread(times, phases, channel, 0, 4000);
    checks.check(mean >= mean_spread_least && mean <= mean_spread_most,
                 format("mean down-spread %.4f%% over 4000 reference cycles (0.23 to 0.27%%)", mean * 100));
}

// Scale a mode's table so that every code misses the target by 2% on the given side
int unreachable_case(Checks& checks, const ModelParameters& parameters, Mode mode, double n, bool above)
{
    ModelParameters scaled = parameters;
    OscillatorTable& table = mode == Mode::low ? scaled.low : scaled.high;
    const double target = n * (1 - default_spread_depth / 2) * parameters.reference_frequency;
    double least = code_range(table, 0).least;
    double largest = code_range(table, 0).largest;
    for (int code = 1; code < band_codes; ++code) {
        least = std::min(least, code_range(table, code).least);
        largest = std::max(largest, code_range(table, code).largest);
    }
    double factor = above ? 1.02 * target / least : 0.98 * target / largest;
    table = drifted_table(table, {0.6}, {factor - 1});
    std::fprintf(stderr, "    every %s-mode code scaled by %.4f, so the table spans %.1f to %.1f MHz against a target "
                 "of %.1f MHz\n", mode_name(mode), factor, least * factor * 1e-6, largest * factor * 1e-6,
                 target * 1e-6);
    for (int code = 0; code < band_codes; ++code) {
        Extremes range = code_range(table, code);
        if (range.least <= target && target <= range.largest)
            throw std::runtime_error(format("code %d still reaches the target", code));
    }

    Run run(scaled);
    run.channel(mode, n);
    run.start();
    double fail_time = std::nan("");
    while (run.loop->time() < cold_start_limit + 10e-6) {
        run.loop->run_until(run.loop->time() + 0.1e-6);
        if (run.out().cal_fail) {
            fail_time = run.loop->time();
            break;
        }
    }
    checks.check(fail_time <= cold_start_limit,
                 std::isnan(fail_time) ? std::string("no cal_fail within 40 us of reset release (at most 30 us)")
                                       : format("cal_fail %.1f us after reset release (at most 30 us)", fail_time * 1e6));
    run.loop->run_until(run.loop->time() + 2e-6);
    unsigned status = run.read(status_register);
    const ControlOutputs& out = run.out();
    checks.check((status & status_unreachable) && !(status & status_mode_fail),
                 format("STATUS 0x%04x: unreachable set, mode_fail clear", status));
    checks.check(run.probe.seen.lock_rises == 0 && !out.cal_done,
                 format("no lock (%d rises) and cal_done %d", run.probe.seen.lock_rises, out.cal_done));
    checks.check(out.tail == 0 && !out.mode_a && !out.mode_b && out.code == 0,
                 format("oscillator and pump off: tail %d, mode_a %d, mode_b %d, pump code %d", out.tail, out.mode_a,
                        out.mode_b, out.code));
    return out.cal_fail && (status & status_unreachable) && run.probe.seen.lock_rises == 0;
}

void reference_stop_case(Checks& checks, const ModelParameters& parameters)
{
    const double stop = 40e-6;
    const double length = 5e-6;
    Run run(parameters);
    run.channel(Mode::high, 27.2);
    RunOptions options;
    options.reference_stop = stop;
    options.reference_stop_length = length;
    run.start(options);
    double lock_time = run.lock(stop);
    checks.check(lock_time <= cold_start_limit,
                 std::isnan(lock_time) ? std::string("no lock before the reference stops")
                                       : format("lock %.2f us after reset release (at most 30 us)", lock_time * 1e6));
    run.loop->run_until(stop);
    checks.check(run.out().lock, "lock asserted when the reference stops");
    const int band = run.out().band;

    // Stop the reference
    run.probe.seen = Probe::Seen();
    run.loop->run_until(stop + ref_lost_delay);
    const ControlOutputs& out = run.out();
    checks.check(out.ref_lost && !out.lock && out.code == 0,
                 format("%.1f us into the stop: ref_lost %d, lock %d, pump code %d (1, 0, 0)", ref_lost_delay * 1e6,
                        out.ref_lost, out.lock, out.code));
    run.loop->run_until(stop + length);
    checks.check(run.out().ref_lost && run.probe.seen.lock_rises == 0,
                 format("at the end of the 5 us stop: ref_lost %d, %d lock rises", run.out().ref_lost,
                        run.probe.seen.lock_rises));

    // Wait for relock after the return
    double relock = std::nan("");
    while (run.loop->time() < stop + length + relock_limit + 5e-6) {
        run.loop->run_until(run.loop->time() + 50e-9);
        if (run.out().lock) {
            relock = run.loop->time() - stop - length;
            break;
        }
    }
    checks.check(relock <= relock_limit,
                 std::isnan(relock) ? std::string("no relock within 17 us of the reference's return (at most 12 us)")
                                    : format("relock %.2f us after the reference returns (at most 12 us)", relock * 1e6));
    checks.check(!run.out().ref_lost && run.out().band == band && run.probe.seen.band_changes == 0 &&
                     run.probe.seen.cal_done_falls == 0,
                 format("ref_lost %d, code %d kept from %d, no new search (%d code changes, %d cal_done falls)",
                        run.out().ref_lost, run.out().band, band, run.probe.seen.band_changes,
                        run.probe.seen.cal_done_falls));
}

void temperature_case(Checks& checks, const ModelParameters& parameters, Mode mode, double n, int picked, int held)
{
    const OscillatorTable& typical = parameters.oscillator(mode);
    const OscillatorTable at_pick = drifted_table(typical, drift_vctrl, drift(mode, picked));
    const OscillatorTable at_hold = drifted_table(typical, drift_vctrl, drift(mode, held));
    Run run(parameters);
    OscillatorTable& table = mode == Mode::low ? run.parameters.low : run.parameters.high;
    table = at_pick;
    run.channel(mode, n);
    run.start();
    double lock_time = run.lock(cold_start_limit + 10e-6);
    check_cold_start(checks, run, mode, n, default_spread_depth, lock_time);
    if (std::isnan(lock_time))
        return;

    // Sweep the die from one extreme to the other in 200 steps over 40 us, then hold it for 10 us
    run.loop->run_until(lock_time + 5e-6);
    const int band = run.out().band;
    const double vctrl_before = run.loop->state().vctrl;
    run.probe.seen = Probe::Seen();
    const int steps = 200;
    const double start = run.loop->time();
    for (int k = 1; k <= steps; ++k) {
        table = blended_table(at_pick, at_hold, static_cast<double>(k) / steps);
        run.loop->run_until(start + k * 40e-6 / steps);
    }
    run.loop->run_until(start + 50e-6);
    const double vctrl_after = run.loop->state().vctrl;
    std::fprintf(stderr, "    code %d, vctrl %.3f V at %d degC and %.3f V at %d degC\n", band, vctrl_before, picked,
                 vctrl_after, held);

    const Probe::Seen& seen = run.probe.seen;
    checks.check(run.out().lock && seen.lock_falls == 0,
                 format("lock held from %d to %d degC and 10 us on (%d losses)", picked, held, seen.lock_falls));
    checks.check(seen.band_changes == 0 && seen.cal_done_falls == 0,
                 format("no new search: code %d kept (%d changes, %d cal_done falls)", run.out().band,
                        seen.band_changes, seen.cal_done_falls));
    unsigned status = run.read(status_register);
    checks.check((status >> 12) == run_state, format("sequencer state %u (8, run)", status >> 12));
    checks.check(vctrl_after >= table.vctrl.front() && vctrl_after <= table.vctrl.back(),
                 format("vctrl %.3f V inside the code's range of %.2f to %.2f V", vctrl_after, table.vctrl.front(),
                        table.vctrl.back()));
}

void mode_retry_case(Checks& checks, const ModelParameters& parameters)
{
    Run run(parameters);
    run.probe.high_on_first_try = true;
    run.channel(Mode::low, 20.0);
    run.start();
    double lock_time = run.lock(cold_start_limit + 10e-6);
    check_cold_start(checks, run, Mode::low, 20.0, default_spread_depth, lock_time);
    unsigned calibration = run.read(calibration_register);
    unsigned status = run.read(status_register);
    checks.check(((calibration >> 9) & 3) == 1 && !(status & status_mode_fail),
                 format("one failed mode try in CALIBRATION 0x%04x (1), mode_fail clear in STATUS 0x%04x", calibration,
                        status));
}

void phase_error_case(Checks& checks, const ModelParameters& parameters)
{
    // A channel 0.2% below the code's frequency at the preset voltage, where the open loop counts 256.5
    const int band = lock_point(parameters, Mode::high, 27.2, 0).band;
    const double open_frequency = oscillator_frequency(parameters.high, band, parameters.preset_voltage);
    const double n = std::round(open_frequency / (1.002 * parameters.reference_frequency) * 1048576.0) / 1048576.0;
    if (n < 26.56 || n > 27.84 || nearest_code(parameters.high, parameters.preset_voltage,
                                               n * parameters.reference_frequency) != band)
        throw std::runtime_error(format("no channel in the high-mode window puts code %d 0.2%% above it", band));
    std::fprintf(stderr, "    N = %.6f, code %d runs at %.2f MHz with the loop open\n", n, band, open_frequency * 1e-6);

    // Spread off (CONTROL with enable, cancel_on and adapt_on)
    const uint16_t spread_off = 0x000D;

    // Run the closed loop first, as a control
    {
        Run run(parameters);
        run.logic.write(control_register, spread_off);
        run.channel(Mode::high, n);
        run.start();
        double lock_time = run.lock(cold_start_limit + 10e-6);
        check_cold_start(checks, run, Mode::high, n, 0, lock_time);
    }

    // Hold the pump off once the search is over
    Run run(parameters);
    run.probe.pump_off_after_search = true;
    run.logic.write(control_register, spread_off);
    run.channel(Mode::high, n);
    run.start();
    double settled = std::nan("");
    while (run.loop->time() < cold_start_limit + 10e-6) {
        run.loop->run_until(run.loop->time() + 0.1e-6);
        if (run.out().cal_done) {
            settled = run.loop->time() + 4.1e-6;
            break;
        }
    }
    if (std::isnan(settled))
        throw std::runtime_error("the search did not end within 40 us");
    run.loop->run_until(settled + 40e-6);
    checks.check(run.out().band == band, format("code %d picked (%d expected)", run.out().band, band));

    std::vector<double> times;
    std::vector<double> phases;
    run.record(settled, times, phases);
    Extremes counts = extremes(window_counts(phases, n, 256));
    checks.check(counts.least >= 255 && counts.largest <= 257,
                 format("open-loop counts %.2f to %.2f a 256-cycle window, inside the lock detector's 255 to 257",
                        counts.least, counts.largest));
    checks.check(run.probe.seen.lock_rises == 0 && !run.out().lock,
                 format("no lock over 40 us with the loop open (%d rises)", run.probe.seen.lock_rises));
}

// A register write outside its field's range and the value it must leave
struct Clamp {
    const char* name;
    int address;
    uint16_t written;
    uint16_t stored;
    bool out_of_range;
};

void register_case(Checks& checks, const ModelParameters& parameters)
{
    const ChannelWords top_high = channel_words(27.84, true);
    const ChannelWords bottom_low = channel_words(19.52, false);
    const ChannelWords above_high = channel_words(31.0, true);
    const ChannelWords below_low = channel_words(18.0, false);
    const std::vector<Clamp> clamps = {
        {"SPREAD_DEPTH", depth_register, 1000, 655, true},
        {"SPREAD_HALF_PERIOD", half_period_register, 100, 250, true},
        {"SPREAD_HALF_PERIOD", half_period_register, 2000, 2000, false},
        {"PUMP_BASE_LOW", base_low_register, 3, 8, true},
        {"PUMP_BASE_LOW", base_low_register, 20, 20, false},
        {"PUMP_BASE_HIGH", base_high_register, 33, 31, true},
        {"PUMP_BASE_HIGH", base_high_register, 20, 20, false},
        {"TAIL_START", tail_start_register, 0, 1, true},
        {"TAIL_START", tail_start_register, 9, 7, true},
        {"TAIL_START", tail_start_register, 3, 3, false},
        {"GAIN_START_LOW", gain_start_low_register, 9000, 4095, true},
        {"GAIN_START_LOW", gain_start_low_register, 950, 950, false},
        {"GAIN_START_HIGH", gain_start_high_register, 4096, 4095, true},
        {"GAIN_START_HIGH", gain_start_high_register, 699, 699, false},
        {"ADAPT_STEP", adapt_step_register, 9, 7, true},
        {"ADAPT_STEP", adapt_step_register, 2, 2, false},
        {"SPREAD_DEPTH", depth_register, 700, 655, true},
    };

    // Read each write back, then STATUS before and after clearing the clamped flag
    Run run(parameters);
    auto queue = [&](int address, uint16_t value) {
        run.logic.write(address, value);
        run.logic.read(address);
        run.logic.read(status_register);
        run.logic.write(status_register, status_clamped);
        run.logic.read(status_register);
    };
    run.logic.write(fraction_register, below_low.fraction);
    queue(channel_register, below_low.channel);
    run.logic.read(fraction_register);
    for (const Clamp& clamp : clamps)
        queue(clamp.address, clamp.written);
    run.logic.write(fraction_register, above_high.fraction);
    queue(channel_register, above_high.channel);
    run.logic.read(fraction_register);

    // The search starts only after the bias step, by which time every access is done
    run.start();
    double lock_time = run.lock(cold_start_limit + 10e-6);
    const auto& reads = run.logic.reads();
    const std::size_t expected_reads = 3 * (clamps.size() + 2) + 2;
    if (reads.size() != expected_reads)
        throw std::runtime_error(format("%zu register reads returned, %zu expected", reads.size(), expected_reads));

    std::size_t at = 0;
    auto judge = [&](const char* name, uint16_t written, uint16_t stored, bool out_of_range) {
        unsigned value = reads[at].second;
        unsigned flagged = reads[at + 1].second & status_clamped;
        unsigned cleared = reads[at + 2].second & status_clamped;
        at += 3;
        checks.check(value == stored && (flagged != 0) == out_of_range && cleared == 0,
                     format("%s written 0x%04x, reads 0x%04x (0x%04x), clamped flag %s then %s (%s, then clear)", name,
                            written, value, stored, flagged ? "set" : "clear", cleared ? "set" : "clear",
                            out_of_range ? "set" : "clear"));
    };
    judge("CHANNEL, low mode at 18.0", below_low.channel, bottom_low.channel, true);
    checks.check(reads[at].second == bottom_low.fraction,
                 format("CHANNEL_FRACTION reads 0x%04x after the low-mode clamp (0x%04x)", reads[at].second,
                        bottom_low.fraction));
    ++at;
    for (const Clamp& clamp : clamps)
        judge(clamp.name, clamp.written, clamp.stored, clamp.out_of_range);
    judge("CHANNEL, high mode at 31.0", above_high.channel, top_high.channel, true);
    checks.check(reads[at].second == top_high.fraction,
                 format("CHANNEL_FRACTION reads 0x%04x after the high-mode clamp (0x%04x)", reads[at].second,
                        top_high.fraction));

    // Check the loop on the clamped channel and depth, 27.84 with a 1% spread
    const double depth = 655.0 / 65536.0;
    check_cold_start(checks, run, Mode::high, 27.84, depth, lock_time);
    if (std::isnan(lock_time))
        return;
    run.loop->run_until(lock_time + 40e-6);
    std::vector<double> times;
    std::vector<double> phases;
    run.record(lock_time, times, phases);
    const double channel = 27.84 * parameters.reference_frequency;
    double peak = peak_down_spread(times, phases, channel, 64);
    checks.check(peak >= 0.009 && peak <= 0.011,
                 format("peak down-spread %.4f%% below 27.84 with the depth clamped to 1%% (0.90 to 1.10%%)", peak * 100));
}

struct Case {
    std::string name;
    std::function<void(Checks&)> body;
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 2) {
        std::fprintf(stderr, "usage: logic_bench [PARAMETER_FILE]\n");
        return 2;
    }
    const std::string path = argc == 2 ? argv[1] : default_parameters;
    const std::clock_t start = std::clock();

    // Stop on a missing or garbled parameter file
    ModelParameters parameters;
    try {
        parameters = read_parameters(path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    std::fprintf(stderr, "logic_bench: parameters from %s\n", path.c_str());

    int unreachable_flagged = 0;
    std::vector<Case> cases;
    for (Mode mode : {Mode::low, Mode::high})
        for (double n : window_channels(mode))
            cases.push_back({format("cold_start_%s_%.2f", mode_name(mode), n),
                             [&parameters, mode, n](Checks& c) { cold_start_case(c, parameters, mode, n); }});
    for (auto channel : {std::make_pair(Mode::low, 20.0), std::make_pair(Mode::low, 20.05),
                         std::make_pair(Mode::high, 27.05)})
        cases.push_back({format("spread_%s_%.3f", mode_name(channel.first), channel.second),
                         [&parameters, channel](Checks& c) { spread_case(c, parameters, channel.first, channel.second); }});
    cases.push_back({"unreachable_high_above", [&](Checks& c) {
                         unreachable_flagged += unreachable_case(c, parameters, Mode::high, 27.2, true);
                     }});
    cases.push_back({"unreachable_low_below", [&](Checks& c) {
                         unreachable_flagged += unreachable_case(c, parameters, Mode::low, 20.0, false);
                     }});
    cases.push_back({"mode_retry_low", [&](Checks& c) { mode_retry_case(c, parameters); }});
    cases.push_back({"reference_stopped", [&](Checks& c) { reference_stop_case(c, parameters); }});
    for (Mode mode : {Mode::low, Mode::high}) {
        double n = mode == Mode::low ? 20.0 : 27.2;
        cases.push_back({format("code_held_over_temperature_%s_cold_to_hot", mode_name(mode)),
                         [&parameters, mode, n](Checks& c) { temperature_case(c, parameters, mode, n, -40, 125); }});
        cases.push_back({format("code_held_over_temperature_%s_hot_to_cold", mode_name(mode)),
                         [&parameters, mode, n](Checks& c) { temperature_case(c, parameters, mode, n, 125, -40); }});
    }
    cases.push_back({"lock_needs_phase_error", [&](Checks& c) { phase_error_case(c, parameters); }});
    cases.push_back({"register_clamps", [&](Checks& c) { register_case(c, parameters); }});

    // Run every case, counting one that cannot run as a failure
    Checks checks;
    int failed_cases = 0;
    for (const Case& one : cases) {
        std::fprintf(stderr, "case %s\n", one.name.c_str());
        const std::clock_t case_start = std::clock();
        const int before = checks.failures();
        try {
            one.body(checks);
        } catch (const std::exception& error) {
            checks.check(false, std::string("the case could not run: ") + error.what());
        }
        const bool passed = checks.failures() == before;
        failed_cases += !passed;
        std::fprintf(stderr, "  %s, %.1f s\n", passed ? "passed" : "FAILED",
                     static_cast<double>(std::clock() - case_start) / CLOCKS_PER_SEC);
    }

    std::fprintf(stderr, "logic_bench: %zu cases, %d failed, %d failed checks, %.1f s of CPU\n", cases.size(),
                 failed_cases, checks.failures(), static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
    std::printf("failures = %d\n", checks.failures());
    std::printf("unreachable_flagged = %d\n", unreachable_flagged);
    return 0;
}
