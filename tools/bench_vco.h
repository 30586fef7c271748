// Oscillator bench
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "bench.h"
#include "bench_loop_osc.h"

// Measured oscillator at one corner
struct VcoFit {
    std::vector<double> vctrl_v;                // coverage points, 0.3, 0.6 and 0.9 V
    std::vector<std::vector<double>> low_hz;    // [code][point], low mode (pair A)
    std::vector<std::vector<double>> high_hz;   // [code][point], high mode (pair B)
    int low_search_code = -1;                   // code nearest the search target at 0.6 V
    int high_search_code = -1;
    std::vector<double> kvco_vctrl_v;           // tuning of the search code, 0.3 to 0.9 V every 0.05 V
    std::vector<double> low_search_hz;
    std::vector<double> high_search_hz;
    std::vector<double> cvctrl_v;               // vctrl of the capacitance points
    std::vector<double> cvctrl_low_f;           // small-signal capacitance at vctrl, low mode
    std::vector<double> cvctrl_high_f;          // the same, high mode
    double swing_low_v = 0;                     // differential peak-to-peak of tank 1, middle code, 0.6 V
    double swing_high_v = 0;
    double swing_min_low_v = 0;                 // least tank 1 swing over every code and vctrl point
    double swing_min_high_v = 0;
    double common_mode_low_v = 0;               // mean of the tank 1 nodes
    double common_mode_high_v = 0;
    double ibias_a = 100e-6;                    // reference current into the ibias port (PTAT, 100 uA at 27 C)
};

// Tuning, local gain, swing, power, Vce, vctrl capacitance and mode starts of the oscillator at one corner
void bench_vco(const thudra::Corner& corner, thudra::Figures& figures, VcoFit& fit);

// High-mode code nearest a target frequency at vctrl 0.6 V, with that code's tuning at 0.3, 0.6 and 0.9 V
struct VcoGain {
    int code = -1;
    double vctrl_v[3] = {0.3, 0.6, 0.9};
    double freq_hz[3] = {};
    double kvco_hz_per_v = 0;   // (f(0.9 V) - f(0.3 V)) / 0.6 V
};

// Tuning runs of the high mode at one corner; throws when no code oscillates in the mode
VcoGain measure_vco_gain(const thudra::Corner& corner, double target_hz = 3.40e9);

namespace thudra {

// Oscillation modes; the low mode has the tanks in phase, the high mode has them opposed
enum class VcoMode { low, high };

// Why a tuning point is not a settled oscillation in the wanted mode, or an empty string when it is. The mode
// is told by the tanks' relative phase only.
std::string mode_fault(const LoopPoint& point, VcoMode mode);

// Local gain of a tuning table over [first_v, last_v]
struct LocalKvco {
    double min_hz_per_v = 0;
    double max_hz_per_v = 0;
    double mean_hz_per_v = 0;   // (f(last) - f(first)) / (last - first)
    double spread_pct = 0;      // larger distance of min or max from the mean, in percent of the mean
    std::size_t min_segment = 0;
    std::size_t max_segment = 0;
};

// Slopes of the table's segments from first_v to last_v, both of which must be table points. Throws MeasError
// for an empty or mismatched table, a non-finite entry, vctrl not strictly increasing, a range end that is not
// a table point, fewer than two points in the range, or a mean slope that is not positive.
LocalKvco local_kvco(const std::vector<double>& vctrl_v, const std::vector<double>& freq_hz, double first_v,
                     double last_v);

// Frequencies of some codes of one mode at the fine tuning points (0.3 to 0.9 V every 0.05 V), by code, with NaN
// where a point is not in the mode; the runs share the bench's threads. The 0.3, 0.6 and 0.9 V points are read
// from the coverage rows that bench_vco wrote in the same run folder, so bench_vco must run first.
std::vector<std::vector<double>> tune_codes_fine(const Corner& corner, VcoMode mode, const std::vector<int>& codes);

// Code nearest the target in a table whose frequency falls with every code, by bisection over codes 0 to
// count - 1, calling frequency_at once for each code it tries (five at most for 16 codes). On a falling table
// it gives what nearest_code gives on the whole table, the lower code winning a tie. Returns -1 when a tried
// code has no frequency (NaN) or the tried codes do not fall, so that the caller can scan every code instead.
int bisect_nearest_code(int count, double target_hz, const std::function<double(int)>& frequency_at);

}  // namespace thudra
