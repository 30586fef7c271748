// Random jitter from device noise
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "model/loop_filter.h"
#include "model/modulator_noise.h"
#include "model/parameters.h"

namespace thudra {

// One-sided PSD of a source at f, interpolated log-log between its points and held flat beyond its ends.
// Throws ParameterError for a source with fewer than two points, frequencies that do not rise, or a density
// that is negative or not finite.
double source_density(const NoiseSource& source, double f);

// |oscillator phase / source|^2 through the closed loop for a source kind of NoiseSource (rad^2 per unit^2)
double phase_transfer(const std::string& kind, const LoopGains& gains, const LoopFilter& filter,
                      double reference_frequency, double f);

// Integral of a density over [f_low, f_high], trapezoids on a log grid of 2000 points a decade
double integrate_log(const std::function<double(double)>& density, double f_low, double f_high);

// rms jitter (s) from a one-sided phase PSD (rad^2/Hz, so 2 L(f)): sqrt(integral) / (2 pi f0)
double phase_jitter(const std::function<double(double)>& phase_density, double f0, double f_low, double f_high);

// One source's jitter at the oscillator (s)
double source_jitter(const NoiseSource& source, const LoopGains& gains, const LoopFilter& filter,
                     double reference_frequency, double f_low, double f_high);

// Welch spectrum (cycles^2/Hz) of a phase record in oscillator cycles sampled once a reference cycle, after a
// least-squares line is removed
Spectrum record_spectrum(const std::vector<double>& phase, double sample_rate, int segment);

// Jitter (s) of a phase record in oscillator cycles sampled once a reference cycle: its trend is removed, and
// its Welch spectrum with segment points a segment is summed over [f_low, f_high]
double record_jitter(const std::vector<double>& phase, double sample_rate, double f0, double f_low, double f_high,
                     int segment);

// Modulator residue at the oscillator from an event run through the logic at a lock point, spread off
struct ModulatorRun {
    double jitter = 0;          // s, 10 kHz to 60 MHz
    double lock_time = 0;       // s
    double mean_lag = 0;        // s, mean |divider - reference| of the detector cycles
    double rms_code = 0;        // rms DAC code over the record, sampled at each reference edge
    double falls_in_window = 0; // share of detector cycles whose divider falls again before qwin closes
    long window_code_changes = 0; // DAC code changes while qwin was open, over the record
    long cycles = 0;
    Spectrum spectrum;          // of the phase record, cycles^2/Hz
};
struct ModulatorOptions {
    bool cancel = true;
    bool adapt = true;
    bool hold_code_in_window = false;  // the DAC keeps the code it had when qwin opened
    bool registered_modulus = true;    // the divider's one-period modulus latency
    int cycles = 1 << 16;              // recorded reference cycles
    double adapt_time = 40e-6;         // s run after lock before the record starts
    int gain_start = -1;               // the mode's GAIN_START register (per pump code), the reset value when negative
};
ModulatorRun modulator_residue(const ModelParameters& parameters, Mode mode, double n,
                               const ModulatorOptions& options = ModulatorOptions());

}  // namespace thudra
