// Bias bench
#pragma once
#include "bench.h"

#include <cstddef>
#include <vector>
#include "../meas/meas.h"

namespace thudra {

// Bias figures of one corner, in the units of their figure names
struct BiasFit {
    double vbg_v = 0;      // bandgap voltage
    double icp_ua = 0;     // sunk from a copy of the pump's PMOS input diode
    double ivco_ua = 0;    // PTAT, sourced into a copy of the oscillator's sg13_hv input diode
    double icml_ua = 0;    // sourced into copies of the divider's six input diodes
    double iout_ua = 0;    // sourced into a copy of the output buffer's input diode
    double vpreset_v = 0;  // filter preset voltage
    double start_us = 0;   // from the start of a 1 us supply ramp to within 1% on every output
    double tail_settle_us = 0;  // from en to the oscillator's tail current within 1%, through the fast start,
                                // worst over the start bench's cases that raise en after the ramps
    double power_mw = 0;   // own vdd and vdd25 pins, output currents excluded
};

// Time after which the trace stays within band x |final_value| of final_value (the first time point when it
// never leaves); throws when the final value is zero or the trace is still outside at its last point
double bias_settle_time(const Trace& trace, double final_value, double band);

// Largest departure of a value from its reference, in percent, and which item it was
struct Departure {
    double pct = 0;
    std::size_t item = 0;
};

// Largest |value / reference - 1| in percent over the items; throws on no items, unequal lengths, a zero
// reference, or a value or reference that is not finite
Departure worst_departure(const std::vector<double>& values, const std::vector<double>& reference);

// Operating point into the users' input diodes, output compliance, start-up from a supply ramp, then the start
// bench below
void bench_bias(const thudra::Corner& corner, thudra::Figures& figures, BiasFit& fit);

// Start of the bias block with its users (oscillator core and bank, the pump's, divider's and buffer's bias
// mirrors) from both supplies ramped from zero in either order, at two ramp times, with en tied to vdd or raised
// afterwards, against the operating point; sets fit.tail_settle_us
void bench_bias_start(const thudra::Corner& corner, thudra::Figures& figures, BiasFit& fit);

}  // namespace thudra
