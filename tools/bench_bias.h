// Bias bench
#pragma once
#include "bench.h"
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
    double tail_settle_us = 0;  // from en to the oscillator's tail current within 1%, through the fast start
    double power_mw = 0;   // own vdd and vdd25 pins, output currents excluded
};

// Time after which the trace stays within band x |final_value| of final_value (the first time point when it
// never leaves); throws when the final value is zero or the trace is still outside at its last point
double bias_settle_time(const Trace& trace, double final_value, double band);

// Operating point into the users' input diodes, output compliance, then start-up from a supply ramp
void bench_bias(const thudra::Corner& corner, thudra::Figures& figures, BiasFit& fit);

}  // namespace thudra
