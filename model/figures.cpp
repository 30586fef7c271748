// Loop figures from the model
#include "model/figures.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "model/control.h"
#include "model/loop_simulation.h"
#include "model/modulator_noise.h"
#include "model/oscillator.h"

namespace thudra {

namespace {

const double jitter_low = 10e3;
const double jitter_high = 60e6;

}  // namespace

std::vector<double> window_channels(Mode mode)
{
    if (mode == Mode::low)
        return {19.52, 20.0, 20.48};
    return {26.56, 27.2, 27.84};
}

double pump_gain(const ModelParameters& parameters)
{
    const ChargeCurve& curve = parameters.charge_curve;
    if (curve.empty())
        return parameters.pump_unit;

    // Fit every point, because the modulator's phase excursions in lock reach the curve's outer cases
    const double count = static_cast<double>(curve.phase.size());
    double phase_mean = 0, charge_mean = 0;
    for (std::size_t k = 0; k < curve.phase.size(); ++k) {
        phase_mean += curve.phase[k] / count;
        charge_mean += curve.charge[k] / count;
    }
    double sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < curve.phase.size(); ++k) {
        sxx += (curve.phase[k] - phase_mean) * (curve.phase[k] - phase_mean);
        sxy += (curve.phase[k] - phase_mean) * (curve.charge[k] - charge_mean);
    }
    const double slope = sxy / sxx;
    if (!(slope > 0) || !std::isfinite(slope))
        throw ParameterError("loop figures: the charge curve does not rise with lag");
    return slope;
}

int trimmed_pump_code(const ModelParameters& parameters, Mode mode, double n)
{
    const double n0 = mode == Mode::low ? 20.0 : 27.2;
    const int base = mode == Mode::low ? parameters.pump_base_low : parameters.pump_base_high;
    int code = static_cast<int>(std::floor(base * (n0 / n) * (n0 / n) + 0.5));
    return std::clamp(code, 8, 31);
}

int search_code(const ModelParameters& parameters, Mode mode, double f)
{
    const OscillatorTable& table = parameters.oscillator(mode);
    int best = 0;
    double best_distance = std::numeric_limits<double>::infinity();
    for (int code = 0; code < band_codes; ++code) {
        const double middle = 0.5 * (oscillator_frequency(table, code, parameters.preset_low_voltage) +
                                     oscillator_frequency(table, code, parameters.preset_high_voltage));
        if (std::fabs(middle - f) < best_distance) {
            best_distance = std::fabs(middle - f);
            best = code;
        }
    }
    return best;
}

ChannelLock lock_point(const ModelParameters& parameters, Mode mode, double n, double depth)
{
    const OscillatorTable& table = parameters.oscillator(mode);
    ChannelLock point;
    point.n_locked = n * (1 - depth / 2);
    const double f_locked = point.n_locked * parameters.reference_frequency;
    point.band = search_code(parameters, mode, f_locked);
    point.pump_code = trimmed_pump_code(parameters, mode, n);
    point.vctrl = lock_voltage(table, point.band, f_locked);
    point.gains.kvco = local_kvco(table, point.band, point.vctrl);
    point.gains.icp = point.pump_code * pump_gain(parameters);
    point.gains.n = point.n_locked;
    if (!(point.gains.kvco > 0))
        throw ParameterError("loop figures: the table is flat at the lock point of N = " + std::to_string(n));
    return point;
}

Extremes extremes(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("extremes: no values");
    Extremes result{values.front(), values.front()};
    for (double value : values) {
        if (!std::isfinite(value))
            throw std::invalid_argument("extremes: a value is not finite");
        result.least = std::min(result.least, value);
        result.largest = std::max(result.largest, value);
    }
    return result;
}

BandwidthFigures bandwidth_figures(const ModelParameters& parameters, Mode mode, const std::vector<double>& channels,
                                   double depth)
{
    std::vector<double> bandwidths;
    std::vector<double> margins;
    for (double n : channels) {
        ChannelLock point = lock_point(parameters, mode, n, depth);
        bandwidths.push_back(unity_gain_frequency(point.gains, parameters.filter));
        margins.push_back(phase_margin(point.gains, parameters.filter));
    }
    BandwidthFigures figures;
    figures.bandwidth = extremes(bandwidths);
    figures.least_margin = extremes(margins).least;
    return figures;
}

double modulator_jitter(const ModelParameters& parameters, Mode mode, const std::vector<double>& channels)
{
    // 2^17 moduli give 8 overlapped segments of 7.6 kHz bins
    const int count = 1 << 17;
    std::vector<double> jitters;
    for (double n : channels) {
        ChannelLock point = lock_point(parameters, mode, n, 0.0);
        jitters.push_back(mash_jitter_from_sequence(mash_moduli(n, count), n, point.gains, parameters.filter,
                                                    parameters.reference_frequency, jitter_low, jitter_high));
    }
    return extremes(jitters).largest;
}

double peak_down_spread(const std::vector<double>& times, const std::vector<double>& phases, double channel_frequency,
                        int window)
{
    if (times.size() != phases.size() || window < 1 || times.size() <= static_cast<size_t>(window))
        throw std::invalid_argument("spread: record shorter than one window");
    double peak = -1;
    for (size_t k = 0; k + window < times.size(); ++k) {
        double average = (phases[k + window] - phases[k]) / (times[k + window] - times[k]);
        peak = std::max(peak, 1 - average / channel_frequency);
    }
    return peak;
}

Settling settling(const std::vector<PhaseSample>& record, const std::vector<double>& divider_rises,
                  double reference_frequency)
{
    const std::size_t windows = record.size() > 0 ? (record.size() - 1) / settle_window : 0;
    if (windows < 2)
        throw std::invalid_argument("settling: the record is shorter than two windows");
    if (!(reference_frequency > 0))
        throw std::invalid_argument("settling: the reference frequency must be positive");
    const double period = 1 / reference_frequency;

    // Mean frequency error and mean divider lag of each window; a window with no modulator word or an
    // unpaired reference edge is never settled
    std::vector<double> frequency_error(windows, std::numeric_limits<double>::infinity());
    std::vector<double> lag(windows, std::numeric_limits<double>::quiet_NaN());
    std::size_t rise = 0;
    for (std::size_t w = 0; w < windows; ++w) {
        const std::size_t first = w * settle_window;
        const std::size_t last = first + settle_window;
        double ratio = 0;
        double lag_sum = 0;
        bool paired = true;
        for (std::size_t k = first; k < last; ++k) {
            ratio += record[k].ratio / settle_window;
            const double reference = record[k].time;
            while (rise < divider_rises.size() && divider_rises[rise] < reference - 0.5 * period)
                ++rise;
            if (rise < divider_rises.size() && divider_rises[rise] < reference + 0.5 * period)
                lag_sum += divider_rises[rise] - reference;
            else
                paired = false;
        }
        const double span = record[last].time - record[first].time;
        if (!(span > 0))
            throw std::invalid_argument("settling: the record's times do not rise");
        if (ratio > 0)
            frequency_error[w] = (record[last].phase - record[first].phase) / span / (ratio * reference_frequency) - 1;
        if (paired)
            lag[w] = lag_sum / settle_window;
    }

    // Final lag over the last eight windows
    const std::size_t tail = std::min<std::size_t>(8, windows);
    double final_lag = 0;
    for (std::size_t w = windows - tail; w < windows; ++w)
        final_lag += lag[w] / tail;

    Settling result;
    result.final_phase = final_lag;
    result.end = record[windows * settle_window].time;
    result.time = std::numeric_limits<double>::quiet_NaN();
    if (std::isnan(final_lag))
        return result;
    for (std::size_t w = windows; w-- > 0;) {
        const bool settled = std::fabs(frequency_error[w]) <= settle_frequency &&
                             std::fabs(lag[w] - final_lag) <= settle_phase;
        if (!settled)
            break;
        result.time = record[w * settle_window].time;
        result.frequency_error = std::max(result.frequency_error, std::fabs(frequency_error[w]));
        result.phase_deviation = std::max(result.phase_deviation, std::fabs(lag[w] - final_lag));
    }
    return result;
}

ColdStart cold_start(const ModelParameters& parameters, Mode mode, double n, double observe, double limit)
{
    ControlLogic logic;
    logic.release();

    // Write the channel during the bias step, which the sequencer does not restart for
    const double default_channel = 27.2;
    if (mode == Mode::low || n != default_channel) {
        ChannelWords words = channel_words(n, mode == Mode::high);
        logic.write(0x01, words.fraction);
        logic.write(0x02, words.channel);
    }

    RunOptions options;
    options.record_phase = true;
    LoopSimulation loop(parameters, logic, options);
    loop.run_until(limit, true);
    if (std::isnan(loop.lock_time()))
        throw std::runtime_error("cold start: no lock within " + std::to_string(limit * 1e6) + " us at N = " +
                                 std::to_string(n));
    if (logic.outputs().cal_fail)
        throw std::runtime_error("cold start: calibration failed at N = " + std::to_string(n));

    ColdStart result;
    result.lock_flag_time = loop.lock_time();
    loop.run_until(result.lock_flag_time + observe);
    if (!logic.outputs().lock)
        throw std::runtime_error("cold start: lock lost while the spread was watched at N = " + std::to_string(n));

    // Run on until the loop has stayed settled for 10 us
    Settling settled = settling(loop.phase_record(), loop.divider_record(), parameters.reference_frequency);
    for (int k = 0; k < 4 && !(settled.end - settled.time >= 10e-6); ++k) {
        if (std::isnan(settled.time))
            break;
        loop.run_until(settled.time + 12e-6);
        settled = settling(loop.phase_record(), loop.divider_record(), parameters.reference_frequency);
    }
    if (!(settled.end - settled.time >= 10e-6))
        throw std::runtime_error("cold start: the loop does not stay settled for 10 us at N = " + std::to_string(n));
    result.lock_time = settled.time;

    // Average over 64 reference cycles, which hides the modulator and keeps the triangle's tip
    std::vector<double> times;
    std::vector<double> phases;
    for (const auto& sample : loop.phase_record())
        if (sample.time >= result.lock_flag_time) {
            times.push_back(sample.time);
            phases.push_back(sample.phase);
        }
    result.peak_spread = peak_down_spread(times, phases, n * parameters.reference_frequency, 64);
    result.observed = times.back() - times.front();
    result.events = loop.events();
    return result;
}

}  // namespace thudra
