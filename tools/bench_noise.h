// Random jitter estimate
#pragma once
#include <string>
#include <vector>

#include "meas/meas.h"
#include "model/parameters.h"
#include "tools/bench.h"

namespace thudra {

// Phase step of the oscillator after one charge kick
struct KickShift {
    double time = 0;    // s, middle of the kick
    double phase = 0;   // rad after the last rising zero crossing, 0 to 2 pi
    double shift = 0;   // rad, positive when the crossings come earlier after the kick
};

// Phase steps from the rising zero crossings of a differential trace. Lines are fitted to `fit` crossings
// before each kick and to `fit` crossings from `settle` periods after it, and compared at the kick. Throws
// MeasError when a kick lacks the crossings it needs or a kick's windows overlap the next kick.
std::vector<KickShift> kick_shifts(const Trace& differential, const std::vector<double>& kick_times, int fit,
                                   int settle);

// Sensitivity (rad/C) at a phase, interpolated round the cycle between kicks of the given charge. Throws
// MeasError with fewer than four kicks or kicks that leave a quarter of the cycle unvisited.
double isf_at(const std::vector<KickShift>& kicks, double charge, double phase);

// A noise spectrum from a file that ngspice's wrdata writes after a noise run (frequency, V/sqrt(Hz) and any
// further pairs): the density (value column^2 * scale) of the given column pair. Throws MeasError for a missing,
// garbled or short file, or a value that is negative or not finite.
NoiseSource read_noise_file(const std::string& path, std::size_t pairs, std::size_t column, double scale,
                            const std::string& name, const std::string& kind);

// A flat source at the trapezoidal average of another over [its first point, top]. The DAC's code changes sign
// from one window to the next, which spreads its noise, flicker included, evenly over the band up to half the
// reference. Throws MeasError for fewer than two points or a top at or below the first point.
NoiseSource spread(const NoiseSource& source, double top);

// A source switched on for a share `duty` of every reference period: its white floor, taken as its density at
// white_at, keeps duty of its power, since the window's harmonics fold the floor back, while the excess over the
// floor (flicker) keeps duty^2, as only the window's mean passes it. Throws MeasError for a duty outside 0 to 1.
NoiseSource windowed(const NoiseSource& source, double duty, double white_at);

// Edge jitter (s rms) of a white timing noise sampled once a reference period, as a one-sided PSD (s^2/Hz)
double sampled_timing_density(double rms, double reference_frequency);

// Device noise by source and the modulator's residue at the middle channel of each mode, at typical; adds
// model_jitter_{low,high}_ps, each source's share and the uncancelled share at that channel
void bench_jitter(const Corner& corner, const ModelParameters& parameters, Figures& figures);

}  // namespace thudra
