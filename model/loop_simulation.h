// Event-driven loop around the control logic
#pragma once
#include <deque>
#include <limits>
#include <vector>

#include "model/control.h"
#include "model/detector.h"
#include "model/filter_state.h"
#include "model/oscillator.h"
#include "model/parameters.h"

namespace thudra {

struct RunOptions {
    double reference_offset = 4e-9;  // s, first reference edge after the start
    double step_time = std::numeric_limits<double>::infinity();  // reference edges from here on come late
    double step = 0;                 // s, by this much
    double reference_stop = std::numeric_limits<double>::infinity();  // s, no reference edges from here
    double reference_stop_length = 0;                                 // s, for this long
    LoopState start;                 // filter nodes and oscillator phase at the start
    bool record_detector = false;
    bool record_phase = false;
    bool hold_code_in_window = false;  // the DAC keeps the code it had when qwin opened
    bool registered_modulus = false;   // p shown after divider edge k sets the count from edge k + 1 on
};

struct PhaseSample {
    double time = 0;   // reference edge
    double phase = 0;  // oscillator cycles
    double ratio = 0;  // the modulator's word after the profile, as the logic shows it
    double vctrl = 0;  // V
};

// The parameters are held by reference, so a change to them between runs (an oscillator table that drifts)
// takes effect from the next event
class LoopSimulation {
public:
    LoopSimulation(const ModelParameters& parameters, LoopControl& control, const RunOptions& options);

    // Run to the given time, or to the first lock when asked
    void run_until(double end, bool stop_at_lock = false);

    double time() const { return time_; }
    const LoopState& state() const { return state_; }
    double lock_time() const { return lock_time_; }
    long events() const { return events_; }
    const std::vector<DetectorCycle>& detector_record() const { return detector_record_; }
    const std::vector<PhaseSample>& phase_record() const { return phase_record_; }
    const std::vector<double>& divider_record() const { return divider_record_; }  // rising clk_div, with record_phase
    const PhaseDetector& detector() const { return detector_; }
    int pump_clamp() const { return pump_clamp_; }
    double preset_time_constant() const { return preset_tau_; }
    long window_code_changes() const { return window_code_changes_; }  // DAC code changes while qwin is open

private:
    const ModelParameters& parameters_;
    LoopControl& control_;
    RunOptions options_;
    StatePropagator propagator_;
    PhaseDetector detector_;
    ControlOutputs outputs_;

    double time_ = 0;
    LoopState state_;
    double reference_period_;
    long reference_index_ = 0;
    double next_reference_rise_;
    double next_reference_fall_;
    double window_end_ = std::numeric_limits<double>::infinity();
    bool window_open_ = false;
    int window_res_ = 0;
    double correction_current_ = 0;
    double correction_end_ = std::numeric_limits<double>::infinity();
    double window_charge_ = 0;
    bool charge_up_ = false;
    long window_code_changes_ = 0;

    double preset_tau_;
    int pump_clamp_ = 0;
    std::vector<double> divider_record_;

    bool oscillating_ = false;
    double tail_ready_ = std::numeric_limits<double>::infinity();  // en plus the tail's settling time
    bool tail_waiting_ = false;
    bool divider_level_ = false;
    double counted_phase_ = 0;  // phase of the last rising divider count
    double rise_target_;
    double fall_target_;
    std::deque<std::pair<double, bool>> divider_edges_;
    TuningSegment segment_;

    double lock_time_;
    long events_ = 0;
    std::vector<DetectorCycle> detector_record_;
    std::vector<PhaseSample> phase_record_;

    double reference_time(long index) const;
    bool reference_stopped(double time) const;
    double pump_current() const;
    const OscillatorTable& table() const;
    void update_drive();
    void take_outputs();
    ControlInputs inputs() const;
    double crossing_time(double target, double low, double high) const;
    double segment_exit_time(double low, double high) const;
    double rail_time(double low, double high) const;
    void step(double end);
    void phase_crossing();
    void detector_reset();
    void divider_edge(bool level);
    void reference_rise();
};

}  // namespace thudra
