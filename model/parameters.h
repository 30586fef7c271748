// Loop model parameters
#pragma once
#include <array>
#include <stdexcept>
#include <string>
#include <vector>

#include "model/loop_filter.h"

namespace thudra {

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Mode { low, high };

const int band_codes = 16;

// Supply of the pump and filter, the rail that clamps the filter's nodes
const double supply_voltage = 1.2;

// Oscillator frequency (Hz) against vctrl (V) for every bank code of one mode
struct OscillatorTable {
    std::vector<double> vctrl;
    std::array<std::vector<double>, band_codes> frequency;
};

// Net charge of one detector cycle (C) against the divider's lag behind the reference (s)
struct ChargeCurve {
    std::vector<double> phase;
    std::vector<double> charge;
    bool empty() const { return phase.empty(); }
};

// Device noise referred to one point of the loop, as a one-sided PSD against frequency
// Kinds: pump_current (A^2/Hz into the pump node), vctrl_voltage (V^2/Hz), oscillator_phase (rad^2/Hz free
// running), divider_timing (s^2/Hz on the divider edge)
struct NoiseSource {
    std::string name;
    std::string kind;
    std::vector<double> frequency;
    std::vector<double> density;
};

struct ModelParameters {
    LoopFilter filter;
    double reference_frequency = 0;    // Hz
    double pump_unit = 0;              // A per code step
    double pump_mismatch = 0;          // (Iup - Idn) / Icp
    double overlap = 0;                // s, both pump outputs on after the later edge
    double dac_unit = 0;               // A per DAC code, sinking
    double dac_source_ratio = 1;       // the source's current a code over the sink's
    double dac_window = 0;             // s, qwin after each reference edge
    double preset_voltage = 0;         // V, middle level
    double preset_low_voltage = 0.35;  // V
    double preset_high_voltage = 0.85; // V
    double preset_settle = 0.5e-6;     // s, vctrl within 2 mV after a step from the low to the high level
    double divider_delay = 0;          // s, from the oscillator's edge to clk_div
    double divider_high_cycles = 0;    // oscillator cycles that clk_div stays high
    double phase_error_threshold = 0;  // s, detector pulse that raises phase_error
    double tail_settle = 0;            // s, from en to the oscillator's tail current within 1%
    int pump_base_low = 25;            // register defaults of PUMP_BASE_LOW and PUMP_BASE_HIGH
    int pump_base_high = 25;
    OscillatorTable low;
    OscillatorTable high;
    ChargeCurve charge_curve;
    std::vector<NoiseSource> noise;

    const OscillatorTable& oscillator(Mode mode) const { return mode == Mode::low ? low : high; }
};

// Read a parameter file of `key value...` lines; throws ParameterError naming the file and line
ModelParameters read_parameters(const std::string& path);

// Check ranges and table shapes; throws ParameterError
void check_parameters(const ModelParameters& parameters);

// Write a file that read_parameters takes back unchanged, after the header lines as comments; throws ParameterError
void write_parameters(const std::string& path, const ModelParameters& parameters,
                      const std::vector<std::string>& header);

}  // namespace thudra
