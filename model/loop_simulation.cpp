// Event-driven loop around the control logic
#include "model/loop_simulation.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace thudra {

namespace {

const double infinity = std::numeric_limits<double>::infinity();
const double unknown = std::numeric_limits<double>::quiet_NaN();

// Charge of a measured curve, extended along its end segments
double curve_charge(const ChargeCurve& curve, double lag)
{
    const auto& x = curve.phase;
    const auto& y = curve.charge;
    size_t i = 0;
    if (lag >= x.back())
        i = x.size() - 2;
    else if (lag > x.front())
        i = static_cast<size_t>(std::upper_bound(x.begin(), x.end(), lag) - x.begin()) - 1;
    return y[i] + (y[i + 1] - y[i]) * (lag - x[i]) / (x[i + 1] - x[i]);
}

}  // namespace

LoopSimulation::LoopSimulation(const ModelParameters& parameters, LoopControl& control, const RunOptions& options)
    : parameters_(parameters),
      control_(control),
      options_(options),
      propagator_(parameters.filter),
      detector_(parameters.overlap, parameters.phase_error_threshold, 1.0 / parameters.reference_frequency),
      state_(options.start),
      reference_period_(1.0 / parameters.reference_frequency),
      preset_tau_(thudra::preset_time_constant(parameters.filter, parameters.preset_low_voltage,
                                               parameters.preset_high_voltage, parameters.preset_settle)),
      rise_target_(unknown),
      fall_target_(unknown),
      lock_time_(unknown)
{
    check_parameters(parameters);
    next_reference_rise_ = reference_time(0);
    next_reference_fall_ = next_reference_rise_ - 0.5 * reference_period_;
    if (next_reference_fall_ < 0)
        next_reference_fall_ += reference_period_;

    // A run that starts with en already high starts from its given state, with the tail settled
    if (control_.outputs().en) {
        outputs_.en = true;
        tail_ready_ = time_;
    }
    take_outputs();
}

double LoopSimulation::reference_time(long index) const
{
    double time = options_.reference_offset + index * reference_period_;
    if (time >= options_.step_time)
        time += options_.step;
    return time;
}

bool LoopSimulation::reference_stopped(double time) const
{
    return time >= options_.reference_stop && time < options_.reference_stop + options_.reference_stop_length;
}

const OscillatorTable& LoopSimulation::table() const
{
    return outputs_.mode_b ? parameters_.high : parameters_.low;
}

double LoopSimulation::pump_current() const
{
    const double icp = outputs_.code * parameters_.pump_unit;
    double current = correction_current_;
    if (detector_.up())
        current += icp * (1 + 0.5 * parameters_.pump_mismatch);
    if (detector_.down())
        current -= icp * (1 - 0.5 * parameters_.pump_mismatch);
    if (window_open_) {
        ControlOutputs held;
        held.res = window_res_;
        const ControlOutputs& dac = options_.hold_code_in_window ? held : outputs_;
        current += (dac.dac_source() * parameters_.dac_source_ratio - dac.dac_sink()) * parameters_.dac_unit;
    }
    return current;
}

void LoopSimulation::update_drive()
{
    LoopDrive drive;
    drive.current = pump_current();
    drive.held = outputs_.preset;
    drive.preset_level = outputs_.preset_high  ? parameters_.preset_high_voltage
                         : outputs_.preset_low ? parameters_.preset_low_voltage
                                               : parameters_.preset_voltage;
    drive.preset_rate = 1 / preset_tau_;

    // Leave a rail once the node's own current turns back inward
    if (pump_clamp_ != 0) {
        const LoopFilter& f = parameters_.filter;
        const double inward = drive.current + (state_.zero - state_.pump) / f.r2 + (state_.vctrl - state_.pump) / f.r3;
        if (outputs_.preset || (pump_clamp_ < 0 && inward > 0) || (pump_clamp_ > 0 && inward < 0))
            pump_clamp_ = 0;
    }
    drive.clamp = pump_clamp_;

    if (oscillating_) {
        segment_ = tuning_segment(table(), outputs_.band, state_.vctrl);
        drive.frequency_offset = segment_.offset;
        drive.frequency_slope = segment_.slope;
    } else {
        segment_ = TuningSegment{0, 0, -infinity, infinity};
    }
    propagator_.set_drive(drive);
}

ControlInputs LoopSimulation::inputs() const
{
    ControlInputs in;
    in.early = detector_.early();
    in.charge_up = charge_up_;
    in.phase_error = detector_.phase_error();
    return in;
}

void LoopSimulation::take_outputs()
{
    const ControlOutputs& next = control_.outputs();

    if (window_open_ && !options_.hold_code_in_window && next.res != outputs_.res)
        ++window_code_changes_;

    // Hold the oscillator until its tail current has settled after en
    if (next.en && !outputs_.en) {
        tail_ready_ = time_ + parameters_.tail_settle;
        tail_waiting_ = true;
    } else if (!next.en) {
        tail_ready_ = infinity;
        tail_waiting_ = false;
    }
    outputs_ = next;

    // Start the divider count with the oscillator, and stop both together
    bool running = outputs_.oscillating() && time_ >= tail_ready_;
    if (running && !oscillating_) {
        counted_phase_ = state_.phase;
        rise_target_ = counted_phase_ + 16 + outputs_.p;
        fall_target_ = unknown;
    } else if (!running && oscillating_) {
        rise_target_ = unknown;
        fall_target_ = unknown;
        divider_edges_.clear();
        if (divider_level_) {
            divider_level_ = false;
            control_.divider_edge(false, inputs());
            outputs_ = control_.outputs();
        }
    }
    oscillating_ = running;
    update_drive();
}

double LoopSimulation::crossing_time(double target, double low, double high) const
{
    // Newton steps on the phase, kept inside the bracket
    LoopState at_low = propagator_.advance(state_, low - time_);
    for (int i = 0; i < 60; ++i) {
        double f = propagator_.frequency(at_low);
        double guess = f > 0 ? low + (target - at_low.phase) / f : 0.5 * (low + high);
        if (!(guess > low && guess < high))
            guess = 0.5 * (low + high);
        LoopState at_guess = propagator_.advance(state_, guess - time_);
        if (std::fabs(at_guess.phase - target) < 1e-9)
            return guess;
        if (at_guess.phase > target) {
            high = guess;
        } else {
            low = guess;
            at_low = at_guess;
        }
        if (high - low < 1e-16)
            break;
    }
    return high;
}

double LoopSimulation::rail_time(double low, double high) const
{
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        double v = propagator_.advance(state_, middle - time_).pump;
        if (v < 0 || v > supply_voltage)
            high = middle;
        else
            low = middle;
    }
    return high;
}

double LoopSimulation::segment_exit_time(double low, double high) const
{
    for (int i = 0; i < 48; ++i) {
        double middle = 0.5 * (low + high);
        double v = propagator_.advance(state_, middle - time_).vctrl;
        if (v < segment_.lower || v >= segment_.upper)
            high = middle;
        else
            low = middle;
    }
    return high;
}

void LoopSimulation::step(double end)
{
    double next = std::min({next_reference_rise_, next_reference_fall_, window_end_, detector_.reset_time(),
                            detector_.check_time(), correction_end_, end});
    if (!divider_edges_.empty())
        next = std::min(next, divider_edges_.front().first);
    if (tail_waiting_)
        next = std::min(next, tail_ready_);

    LoopState moved = propagator_.advance(state_, next - time_);
    bool crossing = false;

    // Stop where the pump node reaches a rail
    int rail = 0;
    double rail_reached = infinity;
    if (!outputs_.preset && pump_clamp_ == 0 && (moved.pump < 0 || moved.pump > supply_voltage)) {
        rail = moved.pump < 0 ? -1 : 1;
        next = rail_reached = rail_time(time_, next);
        moved = propagator_.advance(state_, next - time_);
    }

    // Stop where vctrl leaves the table segment, so the phase stays exact
    if (oscillating_ && (moved.vctrl < segment_.lower || moved.vctrl >= segment_.upper)) {
        next = segment_exit_time(time_, next);
        moved = propagator_.advance(state_, next - time_);
    }

    // Stop where the phase reaches the divider's next count
    double target = infinity;
    if (!std::isnan(rise_target_))
        target = rise_target_;
    if (!std::isnan(fall_target_))
        target = std::min(target, fall_target_);
    if (oscillating_ && moved.phase >= target) {
        next = crossing_time(target, time_, next);
        moved = propagator_.advance(state_, next - time_);
        crossing = true;
    }

    window_charge_ += propagator_.drive().current * (next - time_);
    time_ = next;
    state_ = moved;
    if (rail != 0 && next == rail_reached) {
        pump_clamp_ = rail;
        state_.pump = rail < 0 ? 0.0 : supply_voltage;
    }
    state_.zero = std::clamp(state_.zero, 0.0, supply_voltage);
    state_.vctrl = std::clamp(state_.vctrl, 0.0, supply_voltage);
    ++events_;

    // Events at this time, in a fixed order
    if (crossing)
        phase_crossing();
    if (time_ >= detector_.reset_time())
        detector_reset();
    if (time_ >= detector_.check_time())
        detector_.check();
    if (time_ >= correction_end_) {
        correction_current_ = 0;
        correction_end_ = infinity;
    }
    if (time_ >= window_end_) {
        window_open_ = false;
        window_end_ = infinity;
        charge_up_ = window_charge_ > 0;
        window_charge_ = 0;
    }
    while (!divider_edges_.empty() && time_ >= divider_edges_.front().first) {
        bool level = divider_edges_.front().second;
        divider_edges_.pop_front();
        divider_edge(level);
    }
    if (time_ >= next_reference_fall_) {
        next_reference_fall_ += reference_period_;
        if (!reference_stopped(time_)) {
            control_.reference_edge(false, inputs());
            take_outputs();
        }
    }
    if (time_ >= next_reference_rise_)
        reference_rise();
    if (tail_waiting_ && time_ >= tail_ready_) {
        tail_waiting_ = false;
        take_outputs();
    }
    update_drive();
}

void LoopSimulation::phase_crossing()
{
    // The divider output follows the oscillator's count after its delay
    const double delay = parameters_.divider_delay;
    if (!std::isnan(rise_target_) && (std::isnan(fall_target_) || rise_target_ <= fall_target_)) {
        counted_phase_ = rise_target_;
        divider_edges_.emplace_back(time_ + delay, true);
        fall_target_ = rise_target_ + parameters_.divider_high_cycles;
        rise_target_ = unknown;
    } else {
        divider_edges_.emplace_back(time_ + delay, false);
        fall_target_ = unknown;
    }
}

void LoopSimulation::divider_edge(bool level)
{
    divider_level_ = level;
    if (level) {
        detector_.divider_edge(time_);
        if (options_.record_phase)
            divider_record_.push_back(time_);
    }
    const int registered = outputs_.p;
    control_.divider_edge(level, inputs());
    take_outputs();

    // The modulus for the next divider cycle is the one the logic shows after this edge, or with the divider's
    // own register the one it showed before
    if (level && oscillating_) {
        rise_target_ = counted_phase_ + 16 + (options_.registered_modulus ? registered : outputs_.p);
        if (state_.phase >= rise_target_)
            throw std::runtime_error("loop model: divider delay longer than a whole divider cycle");
    }
}

void LoopSimulation::detector_reset()
{
    detector_.reset();
    const DetectorCycle& cycle = detector_.last_cycle();
    if (options_.record_detector)
        detector_record_.push_back(cycle);

    // Make the cycle's charge follow the measured curve, over the overlap time
    if (!parameters_.charge_curve.empty() && outputs_.code > 0) {
        const double icp = outputs_.code * parameters_.pump_unit;
        const double up_time = time_ - cycle.reference_time;
        const double down_time = time_ - cycle.divider_time;
        const double ideal = icp * ((1 + 0.5 * parameters_.pump_mismatch) * up_time -
                                    (1 - 0.5 * parameters_.pump_mismatch) * down_time);
        const double wanted = outputs_.code * curve_charge(parameters_.charge_curve, cycle.lag());
        correction_current_ = (wanted - ideal) / parameters_.overlap;
        correction_end_ = time_ + parameters_.overlap;
    }
}

void LoopSimulation::reference_rise()
{
    if (reference_stopped(time_)) {
        ++reference_index_;
        next_reference_rise_ = reference_time(reference_index_);
        return;
    }
    detector_.reference_edge(time_);
    window_open_ = true;
    window_res_ = outputs_.res;
    window_end_ = time_ + parameters_.dac_window;
    control_.reference_edge(true, inputs());
    take_outputs();
    if (options_.record_phase)
        phase_record_.push_back(PhaseSample{time_, state_.phase, outputs_.ratio, state_.vctrl});
    if (outputs_.lock && std::isnan(lock_time_))
        lock_time_ = time_;
    ++reference_index_;
    next_reference_rise_ = reference_time(reference_index_);
}

void LoopSimulation::run_until(double end, bool stop_at_lock)
{
    while (time_ < end) {
        step(end);
        if (stop_at_lock && !std::isnan(lock_time_))
            return;
    }
}

}  // namespace thudra
