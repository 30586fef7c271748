// Random jitter estimate
#include "tools/bench_noise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <thread>

#include "model/figures.h"
#include "model/jitter.h"

namespace thudra {

namespace {

const double pi = 3.14159265358979323846;
const double band_low = 10e3;
const double band_high = 60e6;

// Kicks of the ISF run, as benches/noise_vco_isf.cir places them
const int kicks = 10;
const int kick_spacing = 24;
const int kick_fit = 6;
const int kick_settle = 14;
const double kick_current = 10e-3;
const double kick_area = 8e-12;     // s, 2 ps edges and 6 ps flat
const double kick_middle = 5e-12;   // s after the pulse starts
const double settle_time = 20e-9;
const int bias_points = 8;
const double bias_step = 0.01;      // the bias run's current steps, each side

// Sense resistors of the noise decks
const double vco_sense = 10;
const double pump_sense = 100;
const double bias_sense = 100;

struct Line {
    double offset = 0;
    double slope = 0;
};

// Least-squares line through (index, time)
Line fit_line(const std::vector<double>& times, std::size_t first, std::size_t count)
{
    double mean_i = 0;
    double mean_t = 0;
    for (std::size_t k = 0; k < count; ++k) {
        mean_i += static_cast<double>(first + k);
        mean_t += times[first + k];
    }
    mean_i /= count;
    mean_t /= count;
    double covariance = 0;
    double variance = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double di = static_cast<double>(first + k) - mean_i;
        covariance += di * (times[first + k] - mean_t);
        variance += di * di;
    }
    Line line;
    line.slope = covariance / variance;
    line.offset = mean_t - line.slope * mean_i;
    return line;
}

std::string tag(Mode mode)
{
    return mode == Mode::low ? "low" : "high";
}

int steering(Mode mode)
{
    return mode == Mode::low ? 0 : 1;
}

std::vector<double> kick_train(double start, double period, int count)
{
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(start + k * period + kick_middle);
    return times;
}

// A source of one kind on a log grid from a density law
NoiseSource power_law_source(const std::string& name, const std::string& kind, double at_1hz, double exponent)
{
    NoiseSource source;
    source.name = name;
    source.kind = kind;
    for (double f = 1e3; f <= 1.0001e9; f *= 10) {
        source.frequency.push_back(f);
        source.density.push_back(at_1hz * std::pow(f, exponent));
    }
    return source;
}

struct OscillatorNoise {
    NoiseSource tanks;              // oscillator_phase
    double bias_gain = 0;           // Hz/A of current into the oscillator's ibias line
    double least_h = 0;             // rad/C, range of tank 1's ISF, for the log
    double largest_h = 0;
    double frequency = 0;           // Hz, measured before the kicks
};

std::string isf_file(Mode mode)
{
    return "noise_vco_isf_m" + std::to_string(steering(mode)) + ".txt";
}

// Frequency from the rising zero crossings of tank 1 in a bias run
double bias_run_frequency(const Corner& corner, Mode mode, const std::string& side)
{
    std::string file = "noise_vco_bias_m" + std::to_string(steering(mode)) + "_" + side + ".txt";
    std::vector<Trace> nodes = read_wrdata(run_path(corner, file), 2);
    std::vector<double> rising = crossings(difference(nodes[0], nodes[1]), 0.0, Edge::rising);
    if (rising.size() < 10)
        throw MeasError("jitter: " + file + " holds fewer than ten cycles");
    return (rising.size() - 1) / (rising.back() - rising.front());
}

// Bias runs, then the kicks placed from the frequency they measure; gives that frequency
double run_isf(const Corner& corner, Mode mode, const ChannelLock& point, double f0)
{
    Params bias = {{"mode", std::to_string(steering(mode))},
                   {"code", std::to_string(point.band)},
                   {"vc", spice_number(point.vctrl)},
                   {"f0", spice_number(f0)},
                   {"tc", spice_number(corner.temp)}};
    run_bench_deck(corner, "noise_vco_bias", "noise_vco_bias_" + tag(mode), bias);
    const double running = 0.5 * (bias_run_frequency(corner, mode, "low") + bias_run_frequency(corner, mode, "high"));

    Params params = {{"mode", std::to_string(steering(mode))},
                     {"code", std::to_string(point.band)},
                     {"vc", spice_number(point.vctrl)},
                     {"f0", spice_number(running)},
                     {"kicks", std::to_string(kicks)},
                     {"spacing", std::to_string(kick_spacing)},
                     {"ik", spice_number(kick_current)},
                     {"tsettle", spice_number(settle_time)},
                     {"tc", spice_number(corner.temp)}};
    run_bench_deck(corner, "noise_vco_isf", "noise_vco_isf_" + tag(mode), params);
    return running;
}

OscillatorNoise oscillator_noise(const Corner& corner, Mode mode, const ChannelLock& point, double f0)
{
    std::vector<Trace> nodes = read_wrdata(run_path(corner, isf_file(mode)), 4);
    Trace tank1 = difference(nodes[0], nodes[1]);
    Trace tank2 = difference(nodes[2], nodes[3]);
    std::vector<double> rising = crossings(tank1, 0.0, Edge::rising);

    // Kick times as the deck sets them from f0
    const double period = (kick_spacing + 1.0 / kicks) / f0;
    const double tank2_start = settle_time + kicks * period;
    const double charge = kick_current * kick_area;
    std::vector<KickShift> shifts1 = kick_shifts(tank1, kick_train(settle_time, period, kicks), kick_fit, kick_settle);
    std::vector<KickShift> shifts2 = kick_shifts(tank1, kick_train(tank2_start, period, kicks), kick_fit, kick_settle);

    OscillatorNoise result;
    result.least_h = 1e300;
    result.largest_h = -1e300;
    for (const auto& kick : shifts1) {
        result.least_h = std::min(result.least_h, kick.shift / charge);
        result.largest_h = std::max(result.largest_h, kick.shift / charge);
    }

    // Gain from the bias line, 2% of the reference current apart
    const double reference = 100e-6 * (corner.temp + 273.15) / 300.15;
    result.bias_gain = (bias_run_frequency(corner, mode, "high") - bias_run_frequency(corner, mode, "low")) /
                       (2 * bias_step * reference);

    // Bias points: the last whole cycle before the first kick
    std::size_t last = 0;
    while (last + 1 < rising.size() && rising[last + 1] < settle_time)
        ++last;
    if (last < 2)
        throw MeasError("jitter: the ISF run has too few cycles before its kicks");
    const double start = rising[last - 1];
    const double cycle = rising[last] - rising[last - 1];
    result.frequency = 1.0 / cycle;

    double weighted = 0;
    for (int j = 0; j < bias_points; ++j) {
        double t = start + cycle * j / bias_points;
        double phase = 2 * pi * j / bias_points;
        Params params = {{"mode", std::to_string(steering(mode))},
                         {"code", std::to_string(point.band)},
                         {"vc", spice_number(point.vctrl)},
                         {"f0", spice_number(result.frequency)},
                         {"v1p", spice_number(value_at(nodes[0], t))},
                         {"v1n", spice_number(value_at(nodes[1], t))},
                         {"v2p", spice_number(value_at(nodes[2], t))},
                         {"v2n", spice_number(value_at(nodes[3], t))},
                         {"point", std::to_string(j)},
                         {"tc", spice_number(corner.temp)}};
        run_bench_deck(corner, "noise_vco_point", "noise_vco_point_" + tag(mode) + "_" + std::to_string(j), params);

        // Differential current density of each tank, 20 ohm of sense voltage an ampere
        std::string stem = "noise_vco_point_m" + std::to_string(steering(mode)) + "_p" + std::to_string(j);
        double scale = 1.0 / (4 * vco_sense * vco_sense);
        double s1 = read_noise_file(run_path(corner, stem + "_1.txt"), 1, 0, scale, "tank 1", "current").density[0];
        double s2 = read_noise_file(run_path(corner, stem + "_2.txt"), 1, 0, scale, "tank 2", "current").density[0];
        double h1 = isf_at(shifts1, charge, phase);
        double h2 = isf_at(shifts2, charge, phase);
        weighted += (h1 * h1 * s1 + h2 * h2 * s2) / bias_points;
        std::fprintf(stderr, "jitter: %s mode, phase %d/8: tank noise %.3g and %.3g pA/rtHz, ISF %.4g and %.4g rad/pC\n",
                     tag(mode).c_str(), j, std::sqrt(s1) * 1e12, std::sqrt(s2) * 1e12, h1 * 1e-12, h2 * 1e-12);
    }

    // One-sided phase PSD of the free-running oscillator, <h^2 S> / (2 pi f)^2
    result.tanks = power_law_source("oscillator", "oscillator_phase", weighted / (4 * pi * pi), -2);
    return result;
}

struct PumpState {
    NoiseSource output;     // A^2/Hz at out
    NoiseSource transfer;   // (A/A)^2 from the bias line
};

PumpState pump_state(const Corner& corner, const ChannelLock& point, int res, bool on, bool window,
                     const std::string& name)
{
    // The DAC's source and sink units for a code, as the logic splits them
    const int source = res > 0 ? 31 + (res + 1) / 2 : 0;
    const int sink = res > 0 ? source - res : 0;
    Params params = {{"code", std::to_string(point.pump_code)},
                     {"src", std::to_string(source)},
                     {"snk", std::to_string(sink)},
                     {"upon", on ? "1" : "0"},
                     {"dnon", on ? "1" : "0"},
                     {"win", window ? "1" : "0"},
                     {"vout", spice_number(point.vctrl)}};
    run_bench_deck(corner, "noise_pump", name, params);
    const std::string path = run_path(corner, "noise_pump.txt");
    PumpState state;
    state.output = read_noise_file(path, 2, 0, 1.0 / (pump_sense * pump_sense), name, "pump_current");
    NoiseSource input = read_noise_file(path, 2, 1, 1.0, name, "input");
    state.transfer = state.output;
    for (std::size_t k = 0; k < input.density.size(); ++k) {
        if (!(input.density[k] > 0))
            throw MeasError("jitter: " + name + " has no input-referred noise at " +
                            std::to_string(input.frequency[k]) + " Hz");
        state.transfer.density[k] = state.output.density[k] / input.density[k];
    }
    return state;
}

// Sum of scaled sources on the first one's grid
NoiseSource weighted_sum(const std::string& name, const std::string& kind,
                         const std::vector<std::pair<double, const NoiseSource*>>& parts)
{
    NoiseSource sum;
    sum.name = name;
    sum.kind = kind;
    sum.frequency = parts.front().second->frequency;
    sum.density.assign(sum.frequency.size(), 0.0);
    for (const auto& part : parts)
        for (std::size_t k = 0; k < sum.frequency.size(); ++k)
            sum.density[k] += part.first * source_density(*part.second, sum.frequency[k]);
    return sum;
}

}  // namespace

NoiseSource windowed(const NoiseSource& source, double duty, double white_at)
{
    if (!(duty >= 0 && duty <= 1))
        throw MeasError("jitter: duty " + std::to_string(duty) + " of " + source.name + " is outside 0 to 1");
    const double white = source_density(source, white_at);
    NoiseSource result = source;
    for (double& value : result.density)
        value = duty * std::min(value, white) + duty * duty * std::max(0.0, value - white);
    return result;
}

NoiseSource spread(const NoiseSource& source, double top)
{
    if (source.frequency.size() < 2 || !(top > source.frequency.front()))
        throw MeasError("jitter: nothing to spread below " + std::to_string(top) + " Hz in " + source.name);
    double sum = 0;
    const auto& f = source.frequency;
    for (std::size_t k = 1; k < f.size() && f[k] <= top; ++k)
        sum += 0.5 * (source.density[k] + source.density[k - 1]) * (f[k] - f[k - 1]);
    NoiseSource flat = source;
    const double level = sum / (top - f.front());
    for (double& value : flat.density)
        value = level;
    return flat;
}

namespace {

NoiseSource product(const std::string& name, const std::string& kind, const NoiseSource& a, const NoiseSource& b)
{
    NoiseSource result = a;
    result.name = name;
    result.kind = kind;
    for (std::size_t k = 0; k < a.frequency.size(); ++k)
        result.density[k] = a.density[k] * source_density(b, a.frequency[k]);
    return result;
}

// Divider edge jitter from the converter's noise at its switching point
// The small-signal gain there is in the thousands, far above what a passing edge sees, so the output noise is
// referred to the input through the gain at the lowest frequency, which keeps the stage's own roll-off, and
// divided by the input's slope.
double divider_edge_jitter(const Corner& corner, Mode mode, double f0)
{
    const double input = f0 / 4;
    const double amplitude = 0.15;
    run_bench_deck(corner, "noise_div", "noise_div_" + tag(mode),
                   {{"fin", spice_number(input)}, {"a", spice_number(amplitude)}});
    const std::string path = run_path(corner, "noise_div.txt");
    NoiseSource output = read_noise_file(path, 2, 0, 1.0, "divider", "voltage");
    NoiseSource referred = read_noise_file(path, 2, 1, 1.0, "divider", "voltage");
    if (!(referred.density[0] > 0))
        throw MeasError("jitter: the converter's input-referred noise is zero");
    const double gain = output.density[0] / referred.density[0];
    double variance = 0;
    for (std::size_t k = 1; k < output.frequency.size(); ++k)
        variance += 0.5 * (output.density[k] + output.density[k - 1]) * (output.frequency[k] - output.frequency[k - 1]);
    variance /= gain;

    // The output must switch on every cycle of the sine
    Trace out = read_wrdata(run_path(corner, "noise_div_tran.txt"), 1)[0];
    if (crossings(out, corner.vdd / 2, Edge::rising).size() < 4)
        throw MeasError("jitter: the converter does not switch on the CML cell's swing");

    const double slope = 2 * amplitude * 2 * pi * input;
    std::fprintf(stderr, "jitter: %s mode divider: %.3g mV rms at the converter's input, gain %.0f, slope %.3g V/ns\n",
                 tag(mode).c_str(), std::sqrt(variance) * 1e3, std::sqrt(gain), slope * 1e-9);
    return std::sqrt(variance) / slope;
}

// Density of a share at the oscillator (rad^2/Hz) at f
double output_density(const NoiseSource& source, const ChannelLock& point, const ModelParameters& parameters, double f)
{
    return source_density(source, f) *
           phase_transfer(source.kind, point.gains, parameters.filter, parameters.reference_frequency, f);
}

// Modulator share on the table's grid (rad^2/Hz): the mean of the Welch bins in [f_low, f_high), or the nearest
// bin where the interval is narrower than a bin
double modulator_density(const Spectrum& spectrum, double f_low, double f_high)
{
    double sum = 0;
    int count = 0;
    std::size_t nearest = 0;
    for (std::size_t i = 0; i < spectrum.frequency.size(); ++i) {
        if (spectrum.frequency[i] >= f_low && spectrum.frequency[i] < f_high) {
            sum += spectrum.density[i];
            ++count;
        }
        if (std::fabs(spectrum.frequency[i] - f_low) < std::fabs(spectrum.frequency[nearest] - f_low))
            nearest = i;
    }
    if (count == 0)
        return 4 * pi * pi * spectrum.density[nearest];
    return 4 * pi * pi * sum / count;
}

}  // namespace

std::vector<KickShift> kick_shifts(const Trace& differential, const std::vector<double>& kick_times, int fit,
                                   int settle)
{
    if (fit < 2 || settle < 1)
        throw MeasError("kicks: need two or more crossings a fit and one or more settling periods");
    std::vector<double> rising = crossings(differential, 0.0, Edge::rising);
    std::vector<KickShift> shifts;
    for (std::size_t k = 0; k < kick_times.size(); ++k) {
        const double kick = kick_times[k];
        std::size_t after = static_cast<std::size_t>(std::upper_bound(rising.begin(), rising.end(), kick) -
                                                     rising.begin());
        std::size_t post = after + settle;
        if (after < static_cast<std::size_t>(fit) + 1 || post + fit > rising.size())
            throw MeasError("kicks: the kick at " + std::to_string(kick * 1e9) + " ns lacks crossings around it");
        if (k + 1 < kick_times.size() && rising[post + fit - 1] >= kick_times[k + 1])
            throw MeasError("kicks: the kick at " + std::to_string(kick * 1e9) + " ns has not settled before the next");
        if (k > 0 && rising[after - fit] <= kick_times[k - 1])
            throw MeasError("kicks: the kick at " + std::to_string(kick * 1e9) + " ns follows the last too closely");

        Line before = fit_line(rising, after - fit, fit);
        Line later = fit_line(rising, post, fit);
        const double period = 0.5 * (before.slope + later.slope);
        const double index = (kick - before.offset) / before.slope;
        KickShift shift;
        shift.time = kick;
        shift.phase = 2 * pi * (kick - rising[after - 1]) / before.slope;
        shift.shift = -2 * pi * ((later.offset + later.slope * index) - (before.offset + before.slope * index)) / period;
        shifts.push_back(shift);
    }
    return shifts;
}

double isf_at(const std::vector<KickShift>& kicks, double charge, double phase)
{
    if (kicks.size() < 4)
        throw MeasError("isf: fewer than four kicks");
    if (!(charge != 0) || !std::isfinite(charge))
        throw MeasError("isf: kick charge is zero or not finite");
    std::vector<std::pair<double, double>> points;
    for (const auto& kick : kicks)
        points.emplace_back(std::fmod(std::fmod(kick.phase, 2 * pi) + 2 * pi, 2 * pi), kick.shift / charge);
    std::sort(points.begin(), points.end());
    for (std::size_t k = 0; k < points.size(); ++k) {
        double next = k + 1 < points.size() ? points[k + 1].first : points.front().first + 2 * pi;
        if (next - points[k].first > pi / 2)
            throw MeasError("isf: the kicks leave a quarter of the cycle unvisited");
    }

    // Interpolate round the cycle
    double x = std::fmod(std::fmod(phase, 2 * pi) + 2 * pi, 2 * pi);
    std::size_t k = 0;
    while (k < points.size() && points[k].first <= x)
        ++k;
    const auto& upper = k < points.size() ? points[k] : points.front();
    const auto& lower = k > 0 ? points[k - 1] : points.back();
    double x0 = lower.first;
    double x1 = upper.first;
    if (k == 0)
        x0 -= 2 * pi;
    if (k == points.size())
        x1 += 2 * pi;
    return lower.second + (upper.second - lower.second) * (x - x0) / (x1 - x0);
}

NoiseSource read_noise_file(const std::string& path, std::size_t pairs, std::size_t column, double scale,
                            const std::string& name, const std::string& kind)
{
    if (column >= pairs)
        throw MeasError(path + ": column pair " + std::to_string(column) + " of " + std::to_string(pairs));
    std::vector<Trace> traces = read_wrdata(path, pairs);
    const Trace& trace = traces[column];
    NoiseSource source;
    source.name = name;
    source.kind = kind;
    for (std::size_t k = 0; k < trace.t.size(); ++k) {
        double f = trace.t[k];
        double value = trace.v[k];
        if (!(f > 0) || !std::isfinite(f) || (k > 0 && !(f > trace.t[k - 1])))
            throw MeasError(path + ": frequencies must be positive and rise");
        if (!(value >= 0) || !std::isfinite(value))
            throw MeasError(path + ": noise value negative or not finite at " + std::to_string(f) + " Hz");
        source.frequency.push_back(f);
        source.density.push_back(value * value * scale);
    }
    if (source.frequency.empty())
        throw MeasError(path + ": no noise points");
    return source;
}

double sampled_timing_density(double rms, double reference_frequency)
{
    return rms * rms / (reference_frequency / 2);
}

void bench_jitter(const Corner& corner, const ModelParameters& parameters, Figures& figures)
{
    const double begin_cpu = child_cpu_seconds();
    const Mode modes[2] = {Mode::low, Mode::high};
    const double channels[2] = {20.0, 27.2};
    ChannelLock points[2];
    double f0[2];
    for (int m = 0; m < 2; ++m) {
        points[m] = lock_point(parameters, modes[m], channels[m], 0.0);
        f0[m] = channels[m] * parameters.reference_frequency;
    }

    // Start both ISF runs, which take minutes, while the model runs
    prepare_run_folder(corner);
    std::exception_ptr failures[2];
    std::vector<std::thread> runs;
    double running[2] = {0, 0};
    for (int m = 0; m < 2; ++m)
        runs.emplace_back([&, m] {
            try {
                running[m] = run_isf(corner, modes[m], points[m], f0[m]);
            } catch (...) {
                failures[m] = std::current_exception();
            }
        });

    // Modulator residue with the cancellation as the circuit times it, with the code held through qwin, and
    // without the cancellation
    ModulatorRun cancelled[2];
    ModulatorRun held[2];
    ModulatorRun uncancelled[2];
    try {
        for (int m = 0; m < 2; ++m) {
            std::fprintf(stderr, "jitter: modulator runs, %s mode at %.2f\n", tag(modes[m]).c_str(), channels[m]);
            cancelled[m] = modulator_residue(parameters, modes[m], channels[m]);
            ModulatorOptions hold;
            hold.hold_code_in_window = true;
            held[m] = modulator_residue(parameters, modes[m], channels[m], hold);
            ModulatorOptions off;
            off.cancel = false;
            off.adapt = false;
            uncancelled[m] = modulator_residue(parameters, modes[m], channels[m], off);
        }
    } catch (...) {
        for (auto& run : runs)
            run.join();
        throw;
    }
    for (auto& run : runs)
        run.join();
    for (auto& failure : failures)
        if (failure)
            std::rethrow_exception(failure);

    // Filter and bias lines, shared by both modes
    run_bench_deck(corner, "noise_filter", "noise_filter", {{"cload", spice_number(parameters.filter.c3)}});
    NoiseSource filter = read_noise_file(run_path(corner, "noise_filter.txt"), 1, 0, 1.0, "filter", "vctrl_voltage");
    run_bench_deck(corner, "noise_bias", "noise_bias", {});
    const double bias_scale = 1.0 / (bias_sense * bias_sense);
    NoiseSource bias_pump = read_noise_file(run_path(corner, "noise_bias_cp.txt"), 1, 0, bias_scale, "bias", "current");
    NoiseSource bias_vco = read_noise_file(run_path(corner, "noise_bias_vco.txt"), 1, 0, bias_scale, "bias", "current");

    // Each mode's sources and shares
    std::ofstream table(run_path(corner, "jitter_sources.txt"));
    table << "# offset (Hz), then L(f) at the oscillator (dBc/Hz) of pump filter bias divider osc modulator total, "
             "low mode then high mode\n";
    std::vector<std::vector<double>> columns;
    long qwin_code_changes = 0;
    for (int m = 0; m < 2; ++m) {
        const Mode mode = modes[m];
        const ChannelLock& point = points[m];
        const double period = 1.0 / parameters.reference_frequency;

        // Pump: both sources on for the overlap and the lag, the DAC over its window, idle otherwise
        int res = std::max(1, static_cast<int>(std::lround(cancelled[m].rms_code)));
        PumpState on = pump_state(corner, point, 0, true, false, "noise_pump_" + tag(mode) + "_on");
        PumpState dac = pump_state(corner, point, res, false, true, "noise_pump_" + tag(mode) + "_dac");
        PumpState idle = pump_state(corner, point, 0, false, false, "noise_pump_" + tag(mode) + "_off");
        double duty_on = (parameters.overlap + cancelled[m].mean_lag) / period;
        double duty_dac = parameters.dac_window / period;
        double duty_idle = std::max(0.0, 1 - duty_on - duty_dac);
        const double half_reference = parameters.reference_frequency / 2;
        NoiseSource dac_spread = spread(dac.output, half_reference);
        NoiseSource on_part = windowed(on.output, duty_on, half_reference);
        NoiseSource idle_part = windowed(idle.output, duty_idle, half_reference);
        NoiseSource pump = weighted_sum("pump", "pump_current",
                                        {{1.0, &on_part}, {duty_dac, &dac_spread}, {1.0, &idle_part}});
        NoiseSource bias_into_pump_on =
            windowed(product("bias", "pump_current", on.transfer, bias_pump), duty_on, half_reference);
        NoiseSource bias_into_pump_dac =
            spread(product("bias", "pump_current", dac.transfer, bias_pump), half_reference);
        NoiseSource bias_into_pump = weighted_sum("bias", "pump_current",
                                                  {{1.0, &bias_into_pump_on}, {duty_dac, &bias_into_pump_dac}});
        std::fprintf(stderr, "jitter: %s mode pump: code %d at %.3f V, duty %.4f on, %.4f DAC at %d units\n",
                     tag(mode).c_str(), point.pump_code, point.vctrl, duty_on, duty_dac, res);

        // Oscillator tanks and its bias line
        OscillatorNoise oscillator = oscillator_noise(corner, mode, point, running[m]);
        NoiseSource bias_into_vco = bias_vco;
        bias_into_vco.name = "bias";
        bias_into_vco.kind = "oscillator_phase";
        for (std::size_t k = 0; k < bias_vco.frequency.size(); ++k)
            bias_into_vco.density[k] = std::pow(oscillator.bias_gain / bias_vco.frequency[k], 2) * bias_vco.density[k];
        std::fprintf(stderr, "jitter: %s mode oscillator at %.2f MHz: tank 1 ISF %.4g to %.4g rad/pC, %.4g MHz/uA "
                     "from its bias line\n", tag(mode).c_str(), oscillator.frequency * 1e-6, oscillator.least_h * 1e-12,
                     oscillator.largest_h * 1e-12, oscillator.bias_gain * 1e-12);

        // Divider edge
        double edge = divider_edge_jitter(corner, mode, f0[m]);
        NoiseSource divider = power_law_source("divider", "divider_timing",
                                               sampled_timing_density(edge, parameters.reference_frequency), 0);

        // Shares through the loop
        auto jitter = [&](const NoiseSource& source) {
            return source_jitter(source, point.gains, parameters.filter, parameters.reference_frequency, band_low,
                                 band_high);
        };
        double pump_share = jitter(pump);
        double filter_share = jitter(filter);
        double bias_share = std::hypot(jitter(bias_into_pump), jitter(bias_into_vco));
        double divider_share = jitter(divider);
        double osc_share = jitter(oscillator.tanks);
        double modulator_share = cancelled[m].jitter;
        std::fprintf(stderr, "jitter: %s mode shares (ps): pump %.3f (both on %.3f, DAC %.3f, idle %.3f), bias %.3f "
                     "(into the pump %.3f, into the oscillator %.3f)\n", tag(mode).c_str(), pump_share * 1e12,
                     jitter(on_part) * 1e12, std::sqrt(duty_dac) * jitter(dac_spread) * 1e12,
                     jitter(idle_part) * 1e12, bias_share * 1e12,
                     jitter(bias_into_pump) * 1e12, jitter(bias_into_vco) * 1e12);
        double total = std::sqrt(pump_share * pump_share + filter_share * filter_share + bias_share * bias_share +
                                 divider_share * divider_share + osc_share * osc_share +
                                 modulator_share * modulator_share);
        double cancellation = 20 * std::log10(uncancelled[m].jitter / cancelled[m].jitter);
        double held_cancellation = 20 * std::log10(uncancelled[m].jitter / held[m].jitter);
        std::fprintf(stderr, "jitter: %s mode modulator: %.3f ps uncancelled, %.3f ps cancelled (%.1f dB), %.3f ps "
                     "with the code held through qwin (%.1f dB); rms DAC code %.2f and %.2f, mean lag %.0f ps, %.0f%% "
                     "of windows see the divider fall, %ld code changes inside qwin in %ld cycles\n",
                     tag(mode).c_str(), uncancelled[m].jitter * 1e12, cancelled[m].jitter * 1e12, cancellation,
                     held[m].jitter * 1e12, held_cancellation, cancelled[m].rms_code, held[m].rms_code,
                     cancelled[m].mean_lag * 1e12, cancelled[m].falls_in_window * 100,
                     cancelled[m].window_code_changes, cancelled[m].cycles);

        const std::string prefix = "model_jitter_" + tag(mode);
        figures.set(prefix + "_ps", total * 1e12);
        figures.set(prefix + "_pump_ps", pump_share * 1e12);
        figures.set(prefix + "_filter_ps", filter_share * 1e12);
        figures.set(prefix + "_bias_ps", bias_share * 1e12);
        figures.set(prefix + "_divider_ps", divider_share * 1e12);
        figures.set(prefix + "_osc_ps", osc_share * 1e12);
        figures.set(prefix + "_modulator_ps", modulator_share * 1e12);
        figures.set(prefix + "_uncancelled_ps", uncancelled[m].jitter * 1e12);
        figures.set("model_cancellation_" + tag(mode) + "_db", cancellation);
        figures.set("model_cancellation_held_" + tag(mode) + "_db", held_cancellation);
        qwin_code_changes += cancelled[m].window_code_changes;

        // Phase noise by source for the plot, 20 points a decade
        std::vector<double> grid;
        for (double f = band_low; f <= band_high * 1.0001; f *= std::pow(10.0, 0.05))
            grid.push_back(f);
        if (columns.empty())
            columns.push_back(grid);
        const NoiseSource* device[5] = {&pump, &filter, nullptr, &divider, &oscillator.tanks};
        std::vector<std::vector<double>> shares(7, std::vector<double>(grid.size(), 0.0));
        for (std::size_t k = 0; k < grid.size(); ++k) {
            double f = grid[k];
            for (int g = 0; g < 5; ++g)
                shares[g][k] = g == 2 ? output_density(bias_into_pump, point, parameters, f) +
                                            output_density(bias_into_vco, point, parameters, f)
                                      : output_density(*device[g], point, parameters, f);
            double upper = k + 1 < grid.size() ? grid[k + 1] : f * std::pow(10.0, 0.05);
            shares[5][k] = modulator_density(cancelled[m].spectrum, f, upper);
            for (int g = 0; g < 6; ++g)
                if (std::isfinite(shares[g][k]))
                    shares[6][k] += shares[g][k];
        }
        for (auto& share : shares) {
            for (double& value : share)
                value = std::isfinite(value) && value > 0 ? 10 * std::log10(value / 2) : std::nan("");
            columns.push_back(share);
        }
    }
    figures.set("model_qwin_code_changes", static_cast<double>(qwin_code_changes));
    for (std::size_t k = 0; k < columns.front().size(); ++k) {
        for (std::size_t c = 0; c < columns.size(); ++c)
            table << (c ? " " : "") << columns[c][k];
        table << "\n";
    }
    std::fprintf(stderr, "jitter: device noise runs took %.1f s of ngspice CPU; the figures are model estimates from "
                 ".noise and the oscillator's ISF, since ngspice's devices are silent in transient\n",
                 child_cpu_seconds() - begin_cpu);
}

}  // namespace thudra
