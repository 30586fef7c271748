// Divider stand-in for the loop bench
#pragma once
#include "bench.h"
#include "../meas/meas.h"

#include <string>
#include <vector>

namespace thudra {

struct LoopDividerFit {
    double input_hz = 0;
    double delay_s = 0;        // input rising edge to the out rising edge it causes (sum of hops, as run_ratio)
    double high_cycles = 0;    // out high time, in input cycles
    int count_errors = 0;      // output periods after start-up whose input count differs from the modulus
};

// Mean time from the latest edge of `from` before each edge of `to` that lies in [t0, t1]. Throws MeasError
// when either list is empty, no edge of `to` lies in the window, or one of them has no earlier edge of `from`.
double mean_edge_hop(const std::vector<double>& from, const std::vector<double>& to, double t0, double t1,
                     const std::string& what);

// Input rising edges in each output period. Period k runs from half an input cycle after the edge that causes
// out edge k to half a cycle after the edge that causes out edge k + 1. Throws MeasError when there are fewer
// than two out edges or the input edges do not cover every period.
std::vector<int> input_counts(const std::vector<double>& input_rising, const std::vector<double>& out_rising,
                              double delay_s, double input_hz);

// Periods whose count differs from the modulus
int miscounted_periods(const std::vector<int>& counts, int modulus);

// Mean out high time over the periods between consecutive rising edges, in input cycles. Throws MeasError when
// there are fewer than two rising edges or a period holds no falling edge.
double mean_high_cycles(const std::vector<double>& out_rising, const std::vector<double>& out_falling,
                        double input_hz);

// Delay, high time and counts from the wrdata file of benches/loop_divider.cir. Throws MeasError for a missing
// or garbled file, fewer than four output periods after the start-up, a missing hop or any miscounted period.
LoopDividerFit measure_loop_divider(const std::string& wrdata_path, double input_hz, int modulus, double vdd);

// Run benches/loop_divider.cir at one input frequency, drive amplitude (volts a side) and modulus and measure it
LoopDividerFit fit_loop_divider(const Corner& corner, double input_hz, double amplitude_v, int modulus);

}  // namespace thudra
