// Oscillator table for the loop
#pragma once
#include <string>
#include <vector>

#include "bench.h"
#include "../meas/meas.h"

namespace thudra {

// Tuning of one bank code in one mode, as the loop's behavioural oscillator takes it
struct LoopBand {
    bool low_mode = false;
    int code = -1;                  // bank code chosen in that mode
    std::vector<double> vctrl_v;    // table of that code, every 0.05 V
    std::vector<double> freq_hz;
    double lock_v = 0;              // vctrl where the table gives the target, on a rising part
    double kvco_lock_hz_per_v = 0;  // local slope at lock, from the two table points around lock_v
    double kvco_wide_hz_per_v = 0;  // (f(0.9 V) - f(0.3 V)) / 0.6 V, as the oscillator bench prints it
    double cvctrl_f = 0;            // vctrl capacitance at lock_v
    double swing_v = 0;             // tank 1 differential peak-to-peak at the point nearest lock
    std::vector<double> scan_hz;    // every code at 0.6 V, NaN for a code out of the mode
    double cpu_s = 0;               // ngspice CPU of the table and capacitance runs
};

// Pick the code of the mode for target_hz and measure its table, lock point and vctrl capacitance at one corner.
// Throws when a point of the chosen code's table is not in the mode or the table never rises through the target.
LoopBand fit_loop_band(const Corner& corner, double target_hz, bool low_mode);

// Table, lock point and vctrl capacitance of one code, checked against its scan frequency at 0.6 V
LoopBand tune_loop_band(const Corner& corner, double target_hz, bool low_mode, int code,
                        const std::vector<double>& scan_hz);

// Lock point, its slope and the 0.3 to 0.9 V gain of the band's table; throws when the table never rises through
// the target
void solve_band_lock(LoopBand& band, double target_hz);

// vctrl capacitance at the band's lock voltage, into band.cvctrl_f; gives the ngspice CPU seconds
double measure_band_capacitance(const Corner& corner, LoopBand& band);

// Oscillator frequency over the whole tank cycles in [t0, t1] and the mean vctrl over them
struct LoadedOscillation {
    double freq_hz = 0;
    double vctrl_v = 0;
    int cycles = 0;
};

// Throws MeasError for traces that do not cover the window, fewer than 3 rising crossings or periods that spread
// by more than 10%
LoadedOscillation loaded_oscillation(const Trace& tank, const Trace& vctrl, double t0, double t1);

// Table frequency at vctrl_v, held at the table's ends as the stand-in's pwl is
double table_frequency(const LoopBand& band, double vctrl_v);

// Scale the table by the loaded oscillator's frequency over the table's at the same vctrl, and solve the lock
// point again; gives the scale. Throws MeasError for a scale more than 3% from 1.
double scale_loop_band(LoopBand& band, const LoadedOscillation& loaded, double target_hz);

// Codes first_code to last_code of a tuning run, each at the vctrl points first_point to last_point
struct TuningPart {
    int first_code = 0;
    int last_code = 0;
    std::size_t first_point = 0;
    std::size_t last_point = 0;
};

// Split a tuning run into two parts that run side by side, by code when it has several codes and by vctrl
// otherwise, or leave it whole when it has a single point. Throws std::logic_error for no code or no point.
std::vector<TuningPart> tuning_parts(int first_code, int last_code, std::size_t point_count);

// Lock point on a tuning table
struct LockPoint {
    double vctrl_v = 0;
    double slope_hz_per_v = 0;  // slope of the segment that holds the lock point
    std::size_t segment = 0;    // index of that segment's lower point
};

// Solve where a table rises through the target, by linear interpolation. When several rising segments hold
// the target, the one whose lock point lies nearest the middle of the vctrl range is taken. Throws MeasError
// for an empty, short or mismatched table, vctrl not strictly increasing, a non-finite value, or no rising
// segment through the target.
LockPoint solve_lock(const std::vector<double>& vctrl_v, const std::vector<double>& freq_hz, double target_hz);

// Index of the frequency nearest the target; NaN entries (codes out of the mode) are skipped and the lower
// index wins a tie. Throws MeasError when no entry is finite.
int nearest_code(const std::vector<double>& freq_hz, double target_hz);

// Frequency and period spread from rising crossings
struct Oscillation {
    double freq_hz = 0;
    double period_spread = 0;   // (longest - shortest period) / mean period
};

// Throws MeasError for fewer than 3 crossings or crossings not strictly increasing
Oscillation oscillation_from_crossings(const std::vector<double>& rising);

enum class TankPhase { in_phase, opposed, unclear };

// Normalized correlation of two tank voltages over the whole cycles of tank 1 that lie in [t0, t1]:
// cos of the phase difference for two sines. Throws MeasError for fewer than two rising crossings of tank 1
// in the window, or for traces that do not cover it.
double tank_correlation(const Trace& tank1, const Trace& tank2, double t0, double t1);

// In phase (low mode) above +0.5, opposed (high mode) below -0.5, unclear in between
TankPhase tank_phase(const Trace& tank1, const Trace& tank2, double t0, double t1);

// One tuning point read from its wrdata file
struct LoopPoint {
    double freq_hz = 0;         // NaN when the tank does not oscillate
    double period_spread = 0;
    double swing_v = 0;         // tank 1 differential peak-to-peak
    double correlation = 0;     // tank 1 against tank 2, 0 when the tank does not oscillate
    TankPhase phase = TankPhase::unclear;
    double supply_a = 0;        // mean current into the supply
};

// Read v(t1p) v(t1n) v(t2p) v(t2n) i(vdd) over the last measure_s of a run. Throws MeasError for a missing,
// garbled or short file.
LoopPoint read_loop_point(const std::string& path, double measure_s);

// Why a point is not a settled oscillation in the mode, or an empty string when it is
std::string mode_fault(const LoopPoint& point, bool low_mode);
std::string high_mode_fault(const LoopPoint& point);

// Value of the one log line "TAG VALUE"; throws MeasError for a missing log, no such line, more than one, or
// a value that is not a finite number
double read_echo_value(const std::string& log_path, const std::string& tag);

}  // namespace thudra
