// Oscillator tuning tables
#pragma once
#include "model/parameters.h"

namespace thudra {

// Straight piece of one code's curve, f = offset + slope * vctrl, valid for lower <= vctrl < upper
struct TuningSegment {
    double offset = 0;
    double slope = 0;
    double lower = 0;
    double upper = 0;
};

// Segment that holds vctrl; the curve is held flat beyond the table's ends
TuningSegment tuning_segment(const OscillatorTable& table, int code, double vctrl);

// Frequency by linear interpolation in vctrl
double oscillator_frequency(const OscillatorTable& table, int code, double vctrl);

// Lowest vctrl at which the code reaches frequency f; throws ParameterError when it never does
double lock_voltage(const OscillatorTable& table, int code, double f);

// Local gain (Hz/V) at a lock voltage: the slope of the segment that holds it
double local_kvco(const OscillatorTable& table, int code, double vctrl);

// Code whose frequency at vctrl lies nearest f, as the band search settles
int nearest_code(const OscillatorTable& table, double vctrl, double f);

}  // namespace thudra
