// Logic bench around the loop model
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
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

const char* default_drift = "tests/cases/vco_drift_tt.txt";
const char* listed_misses_file = "tests/cases/logic_bench_misses.txt";

// Listed misses: a case name and the signoff/pending key that carries it, one a line
std::map<std::string, bool> read_listed_misses(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::map<std::string, bool> listed;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string name, key, extra;
        if (!(fields >> name >> key) || (fields >> extra))
            throw std::runtime_error(path + " line " + std::to_string(number) + " is not a case name and a key");
        if (!listed.emplace(name, true).second)
            throw std::runtime_error(path + " lists " + name + " twice");
    }
    return listed;
}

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
const double settled_span = 10e-6;
const double stop_shift_limit = 20e-3;
const double stop_cycles_limit = 2;
const int release_lead_least = 8;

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
    void forgive(int count) { failures_ -= count; }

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

    // Release order: reference edges from reset release to the modulator's first modulus and to the preset's fall
    struct Release {
        long modulator_edge = -1;
        long preset_edge = -1;
        bool level_at_release = false;
        int clamps_after = 0;
    };

    explicit Probe(ControlLogic& logic) : logic_(logic) { take(); }

    void reference_edge(bool level, const ControlInputs& inputs) override
    {
        logic_.reference_edge(level, inputs);
        reference_edges_ += level;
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
    Release release;

private:
    ControlLogic& logic_;
    ControlOutputs outputs_;
    bool first_try_started_ = false;
    bool first_try_over_ = false;
    long reference_edges_ = 0;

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
        if (next.p != 0 && release.modulator_edge < 0)
            release.modulator_edge = reference_edges_;
        if (!next.preset && outputs_.preset && release.preset_edge < 0) {
            release.preset_edge = reference_edges_;
            release.level_at_release = next.preset_low || next.preset_high;
        }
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

    // Run on until the loop has stayed settled for 10 us, from a lock flag, and give the settling
    Settling settle(double flag)
    {
        if (std::isnan(flag))
            return Settling{std::nan(""), 0, 0, 0, loop->time()};
        loop->run_until(std::max(loop->time(), flag + 1e-6));
        Settling settled = settling(loop->phase_record(), loop->divider_record(), parameters.reference_frequency);
        for (int k = 0; k < 4 && !(settled.end - settled.time >= settled_span); ++k) {
            loop->run_until(std::isnan(settled.time) ? loop->time() + 12e-6 : settled.time + settled_span + 2e-6);
            settled = settling(loop->phase_record(), loop->divider_record(), parameters.reference_frequency);
        }
        return settled;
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

// Checks of a cold start: settled within the specification's 30 us and stayed so for 10 us, the lock flag
// raised, the mode and code right, and the modulator run before the preset fell at its middle level
void check_cold_start(Checks& checks, const Run& run, Mode mode, double n, double depth, double flag,
                      const Settling& settled)
{
    const ControlOutputs& out = run.out();
    if (std::isnan(flag))
        checks.check(false, format("no lock flag within %.0f us of reset release", run.loop->time() * 1e6));
    else
        checks.check(true, format("lock flag %.2f us after reset release", flag * 1e6));
    if (std::isnan(settled.time))
        checks.check(false, format("never settled to 50 ppm and 20 ps up to %.1f us (at most 30 us)",
                                   run.loop->time() * 1e6));
    else
        checks.check(settled.time <= cold_start_limit && settled.end - settled.time >= settled_span,
                     format("settled %.3f us after reset release (at most 30 us), held %.1f us to the run's end, "
                            "worst %.1f ppm and %.1f ps", settled.time * 1e6, (settled.end - settled.time) * 1e6,
                            settled.frequency_error * 1e6, settled.phase_deviation * 1e12));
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

    const Probe::Release& release = run.probe.release;
    const long lead = release.preset_edge - release.modulator_edge;
    checks.check(release.modulator_edge >= 0 && release.preset_edge >= 0 && lead >= release_lead_least &&
                     !release.level_at_release,
                 format("release order: modulator running %ld reference cycles before the preset fell (at least 8), "
                        "preset at the %s level", lead, release.level_at_release ? "low or high" : "middle"));
}

// Start a run and take it to lock and 10 us of settling
struct Start {
    double flag = 0;
    Settling settled;
};
Start start_run(Run& run)
{
    Start result;
    result.flag = run.lock(cold_start_limit + 10e-6);
    result.settled = run.settle(result.flag);
    return result;
}

void cold_start_case(Checks& checks, const ModelParameters& parameters, Mode mode, double n)
{
    Run run(parameters);
    run.channel(mode, n);
    run.start();
    Start started = start_run(run);
    check_cold_start(checks, run, mode, n, default_spread_depth, started.flag, started.settled);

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
    Start started = start_run(run);
    check_cold_start(checks, run, mode, n, default_spread_depth, started.flag, started.settled);
    const double lock_time = started.flag;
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

// A corner's parameter set with the drift of its search codes over temperature
struct Corner {
    std::string name;
    ModelParameters parameters;
    DriftData drift;
};

void reference_stop_case(Checks& checks, const Corner& corner)
{
    const ModelParameters& parameters = corner.parameters;
    const double stop = 40e-6;
    const double length = 5e-6;
    Run run(parameters);
    run.channel(Mode::high, 27.2);
    RunOptions options;
    options.reference_stop = stop;
    options.reference_stop_length = length;
    run.start(options);
    double lock_time = run.lock(stop);
    checks.check(lock_time <= stop - 5e-6,
                 std::isnan(lock_time) ? std::string("no lock flag before the reference stops")
                                       : format("lock flag %.2f us after reset release", lock_time * 1e6));
    // Time mean of vctrl over the microsecond before the stop, sampled every 0.5 ns through the pulses' ripple
    run.loop->run_until(stop - 1e-6);
    double vctrl_mean = 0;
    const int samples = 2000;
    for (int k = 1; k <= samples; ++k) {
        run.loop->run_until(stop - 1e-6 + k * 0.5e-9);
        vctrl_mean += run.loop->state().vctrl / samples;
    }
    checks.check(run.out().lock, "lock asserted when the reference stops");
    const int band = run.out().band;
    const double period = 1 / parameters.reference_frequency;
    const double missing = options.reference_offset + std::ceil((stop - options.reference_offset) / period) * period;

    // Stop the reference, after the first missing edge, and step finely to ref_lost
    run.probe.seen = Probe::Seen();
    const long holds_before = run.loop->detector().holds();
    while (!run.out().ref_lost && run.loop->time() < stop + ref_lost_delay)
        run.loop->run_until(run.loop->time() + 0.5e-9);
    const double lost_time = run.loop->time();
    const double shift = run.loop->state().vctrl - vctrl_mean;
    const bool held = run.loop->detector().holds() > holds_before;
    const double stop_cycles = held ? (run.loop->detector().last_hold() - missing) / period : std::nan("");
    std::fprintf(stderr, "    ref_lost %.1f ns after the first missing edge; vctrl %.4f V against a mean of %.4f V; "
                 "pump stopped %.2f divider cycles after the missing edge; pump node clamp %d\n",
                 (lost_time - missing) * 1e9, run.loop->state().vctrl, vctrl_mean, stop_cycles,
                 run.loop->pump_clamp());
    checks.check(run.out().ref_lost, format("ref_lost within %.1f us of the stop", ref_lost_delay * 1e6));
    checks.check(std::fabs(shift) < stop_shift_limit,
                 format("vctrl moved %+.2f mV from its mean when ref_lost rose (under 20 mV)", shift * 1e3));
    checks.check(held && stop_cycles <= stop_cycles_limit,
                 held ? format("pump stopped %.2f divider cycles after the missing reference edge (at most 2)",
                               stop_cycles)
                      : std::string("the detector never held the pump after the missing reference edge"));

    run.loop->run_until(stop + ref_lost_delay);
    const ControlOutputs& out = run.out();
    checks.check(out.ref_lost && !out.lock && out.code == 0,
                 format("%.1f us into the stop: ref_lost %d, lock %d, pump code %d (1, 0, 0)", ref_lost_delay * 1e6,
                        out.ref_lost, out.lock, out.code));
    run.loop->run_until(stop + length);
    checks.check(run.out().ref_lost && run.probe.seen.lock_rises == 0,
                 format("at the end of the 5 us stop: ref_lost %d, %d lock rises, vctrl %.4f V", run.out().ref_lost,
                        run.probe.seen.lock_rises, run.loop->state().vctrl));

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
                                    : format("relock %.2f us after the reference's return (at most 12 us)", relock * 1e6));
    checks.check(!run.out().ref_lost && run.out().band == band && run.probe.seen.band_changes == 0 &&
                     run.probe.seen.cal_done_falls == 0,
                 format("ref_lost %d, code %d kept from %d, no new search (%d code changes, %d cal_done falls)",
                        run.out().ref_lost, run.out().band, band, run.probe.seen.band_changes,
                        run.probe.seen.cal_done_falls));
}

// Lowest and highest vctrl at the reference edges from a time on
Extremes vctrl_span(const Run& run, double from)
{
    std::vector<double> values;
    for (const auto& sample : run.loop->phase_record())
        if (sample.time >= from)
            values.push_back(sample.vctrl);
    return extremes(values);
}

void worst_placed_case(Checks& checks, const Corner& corner, Mode mode)
{
    const ModelParameters& parameters = corner.parameters;
    const double n = worst_placed_channel(parameters, mode, default_spread_depth);
    const double target = n * (1 - default_spread_depth / 2) * parameters.reference_frequency;
    std::fprintf(stderr, "    N = %.6f, target %.2f MHz halfway between two codes' range middles\n", n, target * 1e-6);
    Run run(parameters);
    run.channel(mode, n);
    run.start();
    Start started = start_run(run);
    check_cold_start(checks, run, mode, n, default_spread_depth, started.flag, started.settled);
    if (std::isnan(started.flag))
        return;

    // Watch a whole triangle from lock on
    run.probe.seen = Probe::Seen();
    run.loop->run_until(std::max(run.loop->time(), started.flag + 40e-6));
    const OscillatorTable& table = parameters.oscillator(mode);
    Extremes span = vctrl_span(run, started.flag);
    checks.check(run.out().lock && run.probe.seen.lock_falls == 0,
                 format("lock held over a triangle (%d losses)", run.probe.seen.lock_falls));
    checks.check(span.least > table.vctrl.front() && span.largest < table.vctrl.back(),
                 format("vctrl %.3f to %.3f V over the triangle, inside the code's %.2f to %.2f V", span.least,
                        span.largest, table.vctrl.front(), table.vctrl.back()));
    std::vector<double> times;
    std::vector<double> phases;
    run.record(started.flag, times, phases);
    double peak = peak_down_spread(times, phases, n * parameters.reference_frequency, 64);
    checks.check(peak >= spread_least && peak <= spread_most,
                 format("peak down-spread %.4f%% below N (0.45 to 0.55%%)", peak * 100));
}

void temperature_case(Checks& checks, const Corner& corner, Mode mode, int picked, int held)
{
    const OscillatorTable& own = corner.parameters.oscillator(mode);
    const OscillatorTable at_pick = drifted_table(own, drift_vctrl, relative_drift(corner.drift, mode, picked));
    const OscillatorTable at_hold = drifted_table(own, drift_vctrl, relative_drift(corner.drift, mode, held));
    Run run(corner.parameters);
    OscillatorTable& table = mode == Mode::low ? run.parameters.low : run.parameters.high;
    table = at_pick;
    const double n = worst_placed_channel(run.parameters, mode, default_spread_depth);
    std::fprintf(stderr, "    N = %.6f, worst placed at %d degC\n", n, picked);
    run.channel(mode, n);
    run.start();
    Start started = start_run(run);
    check_cold_start(checks, run, mode, n, default_spread_depth, started.flag, started.settled);
    if (std::isnan(started.flag))
        return;

    // Sweep the die from one extreme to the other in 200 steps over 40 us, then hold it for 10 us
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
    Extremes span = vctrl_span(run, start);
    std::fprintf(stderr, "    code %d, vctrl %.3f V at %d degC and %.3f V at %d degC, %.3f to %.3f V on the way\n", band,
                 vctrl_before, picked, vctrl_after, held, span.least, span.largest);

    const Probe::Seen& seen = run.probe.seen;
    checks.check(run.out().lock && seen.lock_falls == 0,
                 format("lock held from %d to %d degC and 10 us on (%d losses)", picked, held, seen.lock_falls));
    checks.check(seen.band_changes == 0 && seen.cal_done_falls == 0,
                 format("no new search: code %d kept (%d changes, %d cal_done falls)", run.out().band,
                        seen.band_changes, seen.cal_done_falls));
    unsigned status = run.read(status_register);
    checks.check((status >> 12) == run_state, format("sequencer state %u (8, run)", status >> 12));
    checks.check(span.least > table.vctrl.front() && span.largest < table.vctrl.back(),
                 format("vctrl %.3f to %.3f V through the sweep, inside the code's %.2f to %.2f V", span.least,
                        span.largest, table.vctrl.front(), table.vctrl.back()));
}

// Time at which lock returns after a new search started at from, or NaN within 40 us
double relock_time(Run& run, double from)
{
    while (run.loop->time() < from + 40e-6) {
        run.loop->run_until(run.loop->time() + 0.1e-6);
        if (run.out().lock && run.probe.seen.cal_done_falls > 0)
            return run.loop->time();
    }
    return std::nan("");
}

// A new depth and then spread off while locked, each starting a new search
void spread_write_case(Checks& checks, const Corner& corner)
{
    const ModelParameters& parameters = corner.parameters;
    const double n = 27.2;
    Run run(parameters);
    run.start();
    Start started = start_run(run);
    check_cold_start(checks, run, Mode::high, n, default_spread_depth, started.flag, started.settled);
    if (std::isnan(started.flag))
        return;

    // Write a depth of 500 (0.763%) in lock
    const double depth = 500.0 / 65536.0;
    run.probe.seen = Probe::Seen();
    run.logic.write(depth_register, 500);
    const double written = run.loop->time();
    double relock = relock_time(run, written);
    checks.check(run.probe.seen.cal_done_falls == 1 && !std::isnan(relock),
                 std::isnan(relock) ? format("no relock within 40 us of the depth write (%d new searches)",
                                             run.probe.seen.cal_done_falls)
                                    : format("new search on the depth write, lock again %.2f us after it",
                                             (relock - written) * 1e6));
    if (std::isnan(relock))
        return;
    const double target = n * (1 - depth / 2) * parameters.reference_frequency;
    Extremes range = code_range(parameters.high, run.out().band);
    checks.check(range.least <= target && target <= range.largest,
                 format("code %d spans %.2f to %.2f MHz, holding the new target %.2f MHz", run.out().band,
                        range.least * 1e-6, range.largest * 1e-6, target * 1e-6));
    run.loop->run_until(relock + 40e-6);
    std::vector<double> times;
    std::vector<double> phases;
    run.record(relock, times, phases);
    double peak = peak_down_spread(times, phases, n * parameters.reference_frequency, 64);
    checks.check(peak >= 0.9 * depth && peak <= 1.1 * depth,
                 format("profile's bottom %.4f%% below N against the new depth of %.4f%% (within 10%%)", peak * 100,
                        depth * 100));

    // Turn the spread off
    run.probe.seen = Probe::Seen();
    run.logic.write(control_register, 0x000D);
    const double off = run.loop->time();
    relock = relock_time(run, off);
    checks.check(run.probe.seen.cal_done_falls == 1 && !std::isnan(relock),
                 std::isnan(relock) ? format("no relock within 40 us of turning the spread off (%d new searches)",
                                             run.probe.seen.cal_done_falls)
                                    : format("new search on turning the spread off, lock again %.2f us after it",
                                             (relock - off) * 1e6));
    if (std::isnan(relock))
        return;

    // The triangle ends within one period, after which the loop sits at N
    run.loop->run_until(relock + 45e-6);
    times.clear();
    phases.clear();
    run.record(run.loop->time() - 8e-6, times, phases);
    double mean = mean_down_spread(times, phases, n * parameters.reference_frequency, 0, times.size() - 2);
    checks.check(std::fabs(mean) < 50e-6, format("mean frequency %.1f ppm from N over the last 8 us", -mean * 1e6));
}

void mode_retry_case(Checks& checks, const ModelParameters& parameters)
{
    Run run(parameters);
    run.probe.high_on_first_try = true;
    run.channel(Mode::low, 20.0);
    run.start();
    Start started = start_run(run);
    check_cold_start(checks, run, Mode::low, 20.0, default_spread_depth, started.flag, started.settled);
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
    if (n < 26.56 || n > 27.84 || search_code(parameters, Mode::high, n * parameters.reference_frequency) != band)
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
        Start started = start_run(run);
        check_cold_start(checks, run, Mode::high, n, 0, started.flag, started.settled);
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
            settled = run.loop->time() + 5.2e-6;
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
    Start started = start_run(run);
    const double lock_time = started.flag;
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
    check_cold_start(checks, run, Mode::high, 27.84, depth, lock_time, started.settled);
    if (std::isnan(lock_time))
        return;
    run.loop->run_until(std::max(run.loop->time(), lock_time + 40e-6));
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
    if (argc > 3) {
        std::fprintf(stderr, "usage: logic_bench [PARAMETER_FILE [DRIFT_FILE]]\n");
        return 2;
    }
    const std::clock_t start = std::clock();

    // Stop on a missing or garbled parameter or drift file
    std::vector<Corner> corners;
    try {
        if (argc == 1) {
            for (const char* name : {"tt", "slow", "fast"}) {
                const std::string stem = std::string("tests/cases/");
                corners.push_back({name, read_parameters(stem + "model_parameters_" + name + ".txt"),
                                   read_drift(stem + "vco_drift_" + name + ".txt")});
            }
        } else {
            corners.push_back({"given", read_parameters(argv[1]), read_drift(argc == 3 ? argv[2] : default_drift)});
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    for (const Corner& corner : corners)
        std::fprintf(stderr, "logic_bench: corner %s, drift from a table at %.0f degC\n", corner.name.c_str(),
                     corner.drift.table_temperature);

    // The channel cases on the first set, the cases of the calibrated loop on every set
    const ModelParameters& parameters = corners.front().parameters;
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
    cases.push_back({"lock_needs_phase_error", [&](Checks& c) { phase_error_case(c, parameters); }});
    cases.push_back({"register_clamps", [&](Checks& c) { register_case(c, parameters); }});
    for (const Corner& corner : corners) {
        const Corner* at = &corner;
        for (Mode mode : {Mode::low, Mode::high})
            cases.push_back({format("worst_placed_%s_%s", mode_name(mode), at->name.c_str()),
                             [at, mode](Checks& c) { worst_placed_case(c, *at, mode); }});
        for (Mode mode : {Mode::low, Mode::high}) {
            cases.push_back({format("code_held_over_temperature_%s_cold_to_hot_%s", mode_name(mode), at->name.c_str()),
                             [at, mode](Checks& c) { temperature_case(c, *at, mode, -40, 125); }});
            cases.push_back({format("code_held_over_temperature_%s_hot_to_cold_%s", mode_name(mode), at->name.c_str()),
                             [at, mode](Checks& c) { temperature_case(c, *at, mode, 125, -40); }});
        }
        cases.push_back({format("reference_stopped_%s", at->name.c_str()),
                         [at](Checks& c) { reference_stop_case(c, *at); }});
        cases.push_back({format("spread_writes_in_lock_%s", at->name.c_str()),
                         [at](Checks& c) { spread_write_case(c, *at); }});
    }

    // Read the listed misses, each a case that fails today and stands in signoff/pending
    // A set given on the command line has its own corner name, so every failure there counts
    std::map<std::string, bool> listed;
    try {
        if (argc == 1)
            listed = read_listed_misses(listed_misses_file);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    for (const auto& entry : listed) {
        bool known = false;
        for (const Case& one : cases)
            known = known || one.name == entry.first;
        if (!known) {
            std::fprintf(stderr, "logic_bench: %s lists %s, which is no case\n", listed_misses_file,
                         entry.first.c_str());
            return 1;
        }
    }

    // Run every case, counting one that cannot run as a failure
    Checks checks;
    int failed_cases = 0;
    int listed_failures = 0;
    int listed_checks = 0;
    std::vector<std::string> failed_names;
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
        const bool is_listed = listed.count(one.name) > 0;
        const double seconds = static_cast<double>(std::clock() - case_start) / CLOCKS_PER_SEC;

        // Keep a listed miss out of the count, and fail a listed case that passes so the list stays exact
        if (is_listed && !passed) {
            ++listed_failures;
            listed_checks += checks.failures() - before;
            checks.forgive(checks.failures() - before);
            std::fprintf(stderr, "  FAILED as listed in %s, %.1f s\n", listed_misses_file, seconds);
            continue;
        }
        if (is_listed)
            checks.check(false, std::string("the case passes but is listed as a miss in ") + listed_misses_file);
        const bool counted = checks.failures() == before;
        failed_cases += !counted;
        if (!counted)
            failed_names.push_back(one.name);
        std::fprintf(stderr, "  %s, %.1f s\n", counted ? "passed" : "FAILED", seconds);
    }

    std::fprintf(stderr, "logic_bench: %zu cases, %d failed, %d failed checks, %.1f s of CPU\n", cases.size(),
                 failed_cases, checks.failures(), static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
    for (const std::string& name : failed_names)
        std::fprintf(stderr, "logic_bench: failed case %s\n", name.c_str());
    std::fprintf(stderr, "logic_bench: %d listed misses failed with %d checks\n", listed_failures, listed_checks);
    std::printf("failures = %d\n", checks.failures());
    std::printf("listed_misses = %d\n", listed_failures);
    std::printf("unreachable_flagged = %d\n", unreachable_flagged);
    return 0;
}
