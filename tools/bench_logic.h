// Measurements of the logic bench
#pragma once
#include <map>
#include <string>
#include <vector>

#include "model/figures.h"
#include "model/parameters.h"

namespace thudra {

// Fall of the mean frequency below the channel over `cycles` reference samples from `first`
double mean_down_spread(const std::vector<double>& times, const std::vector<double>& phases, double channel_frequency,
                        std::size_t first, std::size_t cycles);

// clk_div count of back-to-back windows of `window` reference cycles, from the oscillator phase at each reference
// edge and the mean divide ratio n
std::vector<double> window_counts(const std::vector<double>& phases, double n, int window);

// Lowest and highest frequency a code gives over the table's vctrl span
Extremes code_range(const OscillatorTable& table, int code);

// Table with every code scaled by a drift given at a few vctrl points (f_new / f - 1), linear between the points
// and held beyond them
OscillatorTable drifted_table(const OscillatorTable& table, const std::vector<double>& vctrl,
                              const std::vector<double>& drift);

// Table part way between two tables of the same shape, 0 giving `from` and 1 giving `to`
OscillatorTable blended_table(const OscillatorTable& from, const OscillatorTable& to, double fraction);

// Frequencies of one search code at vctrl 0.3, 0.6 and 0.9 V for each temperature, and the temperature of the
// parameter set that the drift is applied to
struct DriftData {
    double table_temperature = 0;
    int low_code = -1;
    int high_code = -1;
    std::map<int, std::vector<double>> low;   // degC to MHz
    std::map<int, std::vector<double>> high;
};
const std::vector<double> drift_vctrl = {0.3, 0.6, 0.9};

// Read a drift file of `table_temperature T` and `drift MODE CODE CELSIUS F03 F06 F09` lines. Throws
// std::runtime_error naming the file and line for a missing file, an unknown or garbled line, a mode with two codes
// or a mode without -40, 27 and 125 degC and the table temperature.
DriftData read_drift(const std::string& path);

// Drift from the parameter set's temperature to another, f(T) / f(table) - 1 at each vctrl point
std::vector<double> relative_drift(const DriftData& data, Mode mode, int temperature);

// Channel of a mode's window whose target N (1 - depth/2) lies halfway between the range middles of two
// neighbouring codes, the pair nearest the window's middle. Throws std::runtime_error when no pair fits.
double worst_placed_channel(const ModelParameters& parameters, Mode mode, double depth);

}  // namespace thudra
