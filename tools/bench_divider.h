// Feedback divider bench
#pragma once
#include "bench.h"
#include "../meas/lv.h"

#include <functional>
#include <vector>

// What a behavioural divider needs to stand in for the transistor chain at one corner
struct DividerFit {
    double input_hz = 0;        // input frequency of the runs
    double delay_s = 0;         // input rising edge to the out rising edge it causes
    double high_cycles = 0;     // out high time, in input cycles
    int latency_periods = 1;    // N written after out edge k sets the interval from edge k+1 to k+2
    double p_lag_cycles = 0;    // input cycles after the out edge at which the bench changes P
    int n_min = 16;
    int n_max = 31;
};

// Divider ratio for every N, least tank swing, cell 1 top frequency, delay, power and HBT Vce at one corner;
// returns the largest voltage of every sg13_lv terminal pair in its runs
std::vector<thudra::PairVoltage> bench_divider(const thudra::Corner& corner, thudra::Figures& figures,
                                               DividerFit& fit);

// The high mode's swing search at the bench's step ceiling against half of it
void run_divider_swing_check(const thudra::Corner& corner, thudra::Figures& figures);

// Output buffer swing, power and Vce from the tank; returns its lv terminal maxima
std::vector<thudra::PairVoltage> bench_outbuf(const thudra::Corner& corner, thudra::Figures& figures);

// Level shifter lv terminal maxima
std::vector<thudra::PairVoltage> bench_lvl_up(const thudra::Corner& corner);

// Least index of the grid 1 to top at which passes() holds, taking index 0 as failing and top as passing
// untried, as a bisection over the grid does. The walk starts at start, steps away from it in doubling strides
// until the answer is bracketed, then bisects, calling passes() once an index. Where passes() holds at every
// index above the answer and at no index below it, the answer equals the bisection's, and a right start costs
// two calls. Throws MeasError for a grid under one index.
int least_passing_index(int top, int start, const std::function<bool(int)>& passes);
