// Loop figures from the model
#pragma once
#include <vector>

#include "model/loop_filter.h"
#include "model/loop_simulation.h"
#include "model/parameters.h"

namespace thudra {

// SPREAD_DEPTH at its reset value, 328 / 2^16
const double default_spread_depth = 328.0 / 65536.0;

// Window ends and middle of a mode
std::vector<double> window_channels(Mode mode);

// Pump current a code step that the linear loop takes (A): the least-squares slope of the charge curve's net
// charge against lag when there is a curve, else pump_unit. Throws ParameterError for a curve whose charge does
// not rise with lag.
double pump_gain(const ModelParameters& parameters);

// base(mode) (N0/N)^2 rounded to a code and limited to 8 to 31, as the channel arithmetic gives it
int trimmed_pump_code(const ModelParameters& parameters, Mode mode, double n);

// The code whose range middle, the mean of its frequencies at the low and the high preset level, lies nearest f,
// as the two-level search picks it
int search_code(const ModelParameters& parameters, Mode mode, double f);

// Where the loop locks on a channel: the code the search picks for the middle of the spread, the vctrl that
// brings it there, and the table's slope there
struct ChannelLock {
    int band = 0;
    int pump_code = 0;
    double n_locked = 0;
    double vctrl = 0;
    LoopGains gains;
};
ChannelLock lock_point(const ModelParameters& parameters, Mode mode, double n, double depth);

struct Extremes {
    double least = 0;
    double largest = 0;
};
// Throws on an empty list or a value that is not finite
Extremes extremes(const std::vector<double>& values);

struct BandwidthFigures {
    Extremes bandwidth;    // Hz
    double least_margin;   // degrees
};
BandwidthFigures bandwidth_figures(const ModelParameters& parameters, Mode mode, const std::vector<double>& channels,
                                   double depth = default_spread_depth);

// Uncancelled modulator jitter at the oscillator, spread off, 10 kHz to 60 MHz; the largest over the channels (s)
double modulator_jitter(const ModelParameters& parameters, Mode mode, const std::vector<double>& channels);

// Settling of a run from reset release, judged over back-to-back windows of 125 reference cycles. A window is
// settled when the oscillator's mean frequency over it lies within 50 ppm of the modulator's mean word times the
// reference, and the mean lag of the divider edges behind their reference edges within 20 ps of its final value
// (the mean over the last eight windows). The result is the start of the first window from which every window
// to the end is settled, or NaN when the last one is not. Throws std::invalid_argument for records of unequal
// size or shorter than two windows.
struct Settling {
    double time = 0;                // s after reset release
    double frequency_error = 0;     // largest over the settled windows, relative
    double phase_deviation = 0;     // s, largest over the settled windows
    double final_phase = 0;         // s
    double end = 0;                 // s, the last window's end
};
const int settle_window = 125;
const double settle_frequency = 50e-6;
const double settle_phase = 20e-12;
Settling settling(const std::vector<PhaseSample>& record, const std::vector<double>& divider_rises,
                  double reference_frequency);

// Cold start from reset release with the spread on, run until it has stayed settled for 10 us and watched for
// `observe` after the lock flag. Throws std::runtime_error when the lock flag does not rise by `limit`, the
// calibration fails or the run never settles.
struct ColdStart {
    double lock_time = 0;        // s after reset release to settled frequency and phase
    double lock_flag_time = 0;   // s after reset release to the lock flag
    double peak_spread = 0;      // fraction below the channel
    double observed = 0;         // s after the lock flag
    long events = 0;
};
ColdStart cold_start(const ModelParameters& parameters, Mode mode, double n, double observe, double limit);

// Largest fall of the oscillator frequency below the channel, averaged over a window of reference cycles
double peak_down_spread(const std::vector<double>& times, const std::vector<double>& phases, double channel_frequency,
                        int window);

}  // namespace thudra
