// Filter and oscillator phase between events
#pragma once
#include <array>

#include "model/loop_filter.h"

namespace thudra {

// Pump node (C1), C2, vctrl (C3) and the oscillator phase in cycles
struct LoopState {
    double pump = 0;
    double zero = 0;
    double vctrl = 0;
    double phase = 0;
};

// Inputs held constant until the next event
struct LoopDrive {
    double current = 0;          // A into the pump node
    double frequency_offset = 0; // Hz, f = offset + slope * vctrl
    double frequency_slope = 0;  // Hz/V
    bool held = false;           // pump node driven by the preset buffer
    double preset_level = 0;     // V, the level the buffer drives
    double preset_rate = 0;      // 1/s, the buffer's first-order settling rate
    int clamp = 0;               // pump node at a rail: -1 at ground, +1 at the supply
};

using Matrix = std::array<std::array<double, 5>, 5>;

// exp(M) by scaling and squaring with a Taylor series
Matrix matrix_exponential(const Matrix& m);

// Time constant of the preset buffer at the pump node that brings vctrl within 2 mV of the high level
// `settle` after a step from the low level, with the zero node charging through R2 and vctrl through R3.
// Throws std::invalid_argument when no time constant does.
double preset_time_constant(const LoopFilter& filter, double low, double high, double settle);

// Exact solution of the linear state equations over a time step
class StatePropagator {
public:
    explicit StatePropagator(const LoopFilter& filter);

    void set_drive(const LoopDrive& drive);
    const LoopDrive& drive() const { return drive_; }

    LoopState advance(const LoopState& state, double step) const;

    // Instantaneous frequency for a state under the present drive
    double frequency(const LoopState& state) const;

private:
    LoopFilter filter_;
    LoopDrive drive_;
    Matrix generator_{};
};

}  // namespace thudra
