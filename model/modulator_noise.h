// Modulator quantisation noise through the loop
#pragma once
#include <vector>

#include "model/loop_filter.h"

namespace thudra {

// Moduli 16 + p from the Verilated MASH 1-1-1 at a fixed word, after its pipeline has filled
std::vector<int> mash_moduli(double n, int count);

// Divider phase error in oscillator cycles, the running sum of N_k - n with its trend removed
std::vector<double> quantisation_phase(const std::vector<int>& moduli, double n);

// Samples less their least-squares line over the sample index
std::vector<double> remove_trend(std::vector<double> samples);

// One-sided PSD by Welch's method with a Hann window and half-overlapped segments
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;
};
Spectrum power_spectrum(const std::vector<double>& samples, double sample_rate, int segment_length);

// |G / (1 + G)|^2, the low-pass from the divider's phase to the oscillator's
double closed_loop_power(const LoopGains& gains, const LoopFilter& filter, double f);

// SSB phase noise of an ideal MASH 1-1-1 at the oscillator before the loop, (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^4
double mash_phase_noise(double f, double reference_frequency);

// rms jitter sqrt(2 integral L |H|^2 df) / (2 pi f0) over [f_low, f_high] (s)
double mash_jitter_closed_form(const LoopGains& gains, const LoopFilter& filter, double reference_frequency,
                               double f_low, double f_high);

// The same from a modulus sequence, through its measured spectrum (s)
double mash_jitter_from_sequence(const std::vector<int>& moduli, double n, const LoopGains& gains,
                                 const LoopFilter& filter, double reference_frequency, double f_low, double f_high);

}  // namespace thudra
