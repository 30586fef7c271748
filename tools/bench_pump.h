// Phase detector and pump bench
#pragma once
#include "bench.h"
#include "../meas/meas.h"

#include <string>
#include <vector>

namespace thudra {

// ibias_cp that the pump decks feed from an ideal source
constexpr double pump_bench_ibias_a = 50e-6;

// Design current of one DAC step, which the start gains assume
constexpr double dac_design_unit_a = 75e-6;

// Pump and detector figures of one corner that the loop model takes
struct PumpFit {
    // Output currents at out = 0.6 V for every code, amperes; codes below 8 are left at zero.
    // Measured at codes 8, 16, 20 and 31 and interpolated between them.
    double up_a[32] = {};
    double down_a[32] = {};

    double overlap_s = 0;       // up and down both high at zero phase
    double qwin_s = 0;          // cancellation window width
    double dac_unit_a = 0;         // sink current a DAC code over the window, from the DAC's charge run
    double dac_source_ratio = 0;   // source's charge a code over the sink's
    double static_phase_s = 0;  // mean divider-minus-reference edge offset in lock at vctrl 0.6 V
    double phase_error_threshold_s = 0;  // T_pe: detector pulse width that raises perr, the lower of up and dn

    double preset_low_v = 0;    // vctrl held at each preset level from the bias block
    double preset_mid_v = 0;
    double preset_high_v = 0;
    double preset_settle_s = 0; // vctrl within 2 mV of the high level after a step from the low level
};

// Largest lag at the low mode's bottom with the modulator running (two oscillator periods at 2.44 GHz), which a
// detector pulse in lock adds to the overlap
constexpr double lock_lag_max_s = 0.82e-9;

// Threshold of perr from a sweep of one pulse direction in order of width: the widest case that left perr low, the
// narrowest that raised it, and their midpoint as T_pe
struct ThresholdBracket {
    double low_s = 0;
    double high_s = 0;
    double threshold_s = 0;
};

// Throws MeasError for unequal counts, fewer than 2 cases, a width that is not a positive number, widths that do
// not rise, a first case that raised perr already or no case that raised it.
ThresholdBracket perr_threshold(const std::vector<double>& width_s, const std::vector<bool>& raised);

// The lower of two brackets (the one that trips first), whichever order they come in
ThresholdBracket lower_threshold(const ThresholdBracket& a, const ThresholdBracket& b);

// Reference stopped in lock: the time from the first missing reference edge to the end of the dn pulse it leaves, in
// divider periods; vctrl's move from just before that edge to settle_s after it and its largest move in between
// (signed); and the up or dn pulses that start after the stop
struct ReferenceStop {
    double missing_edge_s = 0;
    double stop_s = 0;
    double stop_cycles = 0;
    double shift_v = 0;
    double peak_v = 0;
    int pulses_after = 0;
};

// ref, div, up, dn and vctrl of the run, logic level level. The missing edge is one mean reference period after the
// last reference edge. Throws MeasError for fewer than 3 reference or divider edges before the stop, no dn pulse
// that starts within half a period of the missing edge or no end to it, or a run that ends before settle_s.
ReferenceStop reference_stop(const Trace& ref, const Trace& div, const Trace& up, const Trace& dn, const Trace& vctrl,
                             double level, double settle_s);

// A reference-stop run and a phase-error sweep against the same at half their guide spacing and step ceiling: the
// stop time, vctrl's shift and peak, and each bracket's widths. pass is false when one differs by more than 5 ps,
// 0.5 mV, 1 mV or 3 ps, or when the runs left different numbers of pulses after the stop. Throws MeasError for a
// value that is not a number.
struct StopStepCheck {
    double stop_s = 0;
    double shift_v = 0;
    double peak_v = 0;
    double width_s = 0;
    bool pass = false;
};
StopStepCheck compare_stop_runs(const ReferenceStop& stop, const ReferenceStop& half_stop,
                                const std::vector<ThresholdBracket>& brackets,
                                const std::vector<ThresholdBracket>& half_brackets);

// T_pe of each direction from a probe run and a sweep of each direction on the detector alone, for the loop model
double measure_phase_error_threshold(const thudra::Corner& corner);

// Magnitude of the component at f over [t0, t1] of a trace, fitted together with a straight line.
// The window should hold whole periods. Throws MeasError for an empty or short trace or window.
double fourier_magnitude(const Trace& trace, double f, double t0, double t1);

// Straight line fitted by least squares to charge against phase
struct ChargeLine {
    double slope_c_per_s = 0;
    double intercept_c = 0;
    double departure_pct = 0;  // largest residual in percent of the line's charge at the end of the range
    double zero_phase_s = 0;   // phase where the measured charge crosses zero, interpolated between neighbours
};

// Fit phase and charge pairs (any order) over +-range_s. Throws MeasError for fewer than 3 pairs, unequal counts,
// a value that is not a number, a charge that does not rise with phase or never crosses zero.
ChargeLine charge_line(const std::vector<double>& phase_s, const std::vector<double>& charge_c, double range_s);

// Charge a DAC unit from one window's charge at each pair of source and sink units: (0, 0) for the pump's own
// charge, one pair of equal units for the source's excess over the sink, and mirrored pairs (s, k) and (k, s), each
// of which gives the mean of a source and a sink unit
struct DacCharge {
    double zero_c = 0;
    double source_c = 0;
    double sink_c = 0;
    double departure_pct = 0;  // largest departure of one mirrored pair's mean from the mean of them all, in percent
};

// Throws MeasError for unequal counts, no (0, 0), no pair of equal units, no mirrored pair, a charge that is not a
// number, or a source or sink whose charge does not follow its units.
DacCharge dac_charge(const std::vector<std::pair<int, int>>& units, const std::vector<double>& charge_c);

// Up/down mismatch in percent of the mean, and the DAC's source over sink less 1 in percent. Both throw MeasError
// for a current that is not a positive number.
double mismatch_pct(double up_a, double down_a);
double dac_ratio_pct(double source_a, double sink_a);

// Time from t_from until the trace last enters the band of final_v +- band_v, interpolated at the entry, or zero
// when it never leaves the band. Throws MeasError for an empty, unequal or garbled trace, a trace that does not
// reach t_from, a band that is not positive, or a trace still outside the band at its end.
double settle_time(const Trace& trace, double t_from, double final_v, double band_v);

// Means of a trace over count consecutive blocks of block_s from t0. Throws MeasError when the trace does not
// cover every block, a block is not positive or count is below 1.
std::vector<double> block_means(const Trace& trace, double t0, double block_s, int count);

// The value of largest magnitude, with its sign. Throws MeasError for no values or one that is not a number.
double largest_magnitude(const std::vector<double>& values);

// A latch that a run started in one state: the rising reference edges before it last fell through the level (0
// when it stayed low), and the time from the last of those edges to its fall (0 when it took no edge). Throws
// MeasError when the latch does not start in the state given, is still set at the end of the run, or a trace is
// empty, garbled or does not start with the other.
struct LatchClear {
    int edges = 0;
    double delay_s = 0;
};
LatchClear latch_clear(const Trace& ref, const Trace& latch, double level, bool start_set);

// The worst of the latch's start states: most edges, and of those the longest delay
LatchClear worst_clear(const std::vector<LatchClear>& states);

// DC currents, charge against phase into the filter and integer lock at vctrl 0.3, 0.6 and 0.9 V around a
// behavioural oscillator
void bench_pump(const thudra::Corner& corner, thudra::Figures& figures, PumpFit& fit);

// Review runs outside CI: the preset levels and their settling, the dummy node through a modulated pulse train and a
// reference stop in lock
void bench_pump_review(const thudra::Corner& corner, thudra::Figures& figures);

// The pump held at each preset level from the bias block, and the settling of a low-to-high step, for the loop model
void measure_preset_levels(const thudra::Corner& corner, PumpFit& fit);

// The pump currents, overlap and window alone, for the loop model of the blocks bench
void measure_pump_for_model(const thudra::Corner& corner, PumpFit& fit);

// The seed that the first seed option of an ngspice header sets, as written, or empty when it sets none.
// Throws MeasError for a file it cannot read or a seed option without a value.
std::string header_seed(const std::string& path);

// Differences between a charge and lock run and the same runs at half their guide spacing and step ceiling: the
// largest charge difference of a phase case in percent of full_scale_c, and the overlap and lock offset
// differences. pass is false when one exceeds 0.2%, 2 ps or 1 ps. Throws MeasError for runs with different case
// counts, no cases, a full scale that is not positive or a value that is not a number.
struct PumpStepCheck {
    double charge_pct = 0;
    double overlap_s = 0;
    double offset_s = 0;
    bool pass = false;
};
PumpStepCheck compare_step_runs(const std::vector<double>& charge_c, const std::vector<double>& half_charge_c,
                            double full_scale_c, double overlap_s, double half_overlap_s, double offset_s,
                            double half_offset_s);

// The latch start run, the charge and lock runs at vctrl 0.6 V and the review runs against runs at half their guide
// spacing and step ceiling
void bench_pump_step_check(const thudra::Corner& corner, thudra::Figures& figures);

}  // namespace thudra
