// Loop figures from the model
#pragma once
#include <vector>

#include "model/loop_filter.h"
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

// Where the loop locks on a channel: the code the search settles on at the preset voltage, the vctrl that
// brings it to the middle of the spread, and the table's slope there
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

// Cold start from reset release with the spread on, watched for a while after lock
struct ColdStart {
    double lock_time = 0;        // s after reset release
    double peak_spread = 0;      // fraction below the channel
    double observed = 0;         // s after lock
    long events = 0;
};
ColdStart cold_start(const ModelParameters& parameters, Mode mode, double n, double observe, double limit);

// Largest fall of the oscillator frequency below the channel, averaged over a window of reference cycles
double peak_down_spread(const std::vector<double>& times, const std::vector<double>& phases, double channel_frequency,
                        int window);

}  // namespace thudra
