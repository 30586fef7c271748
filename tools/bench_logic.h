// Measurements of the logic bench
#pragma once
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

}  // namespace thudra
