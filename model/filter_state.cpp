// Filter and oscillator phase between events
#include "model/filter_state.h"

#include <cmath>
#include <stdexcept>

#include "model/parameters.h"

namespace thudra {

namespace {

Matrix product(const Matrix& a, const Matrix& b)
{
    Matrix c{};
    for (int i = 0; i < 5; ++i)
        for (int k = 0; k < 5; ++k) {
            double aik = a[i][k];
            if (aik == 0)
                continue;
            for (int j = 0; j < 5; ++j)
                c[i][j] += aik * b[k][j];
        }
    return c;
}

}  // namespace

Matrix matrix_exponential(const Matrix& m)
{
    // Scale until the norm is below 1/2
    double norm = 0;
    for (const auto& row : m) {
        double sum = 0;
        for (double value : row)
            sum += std::fabs(value);
        norm = std::fmax(norm, sum);
    }
    int squarings = 0;
    if (norm > 0.5)
        squarings = static_cast<int>(std::ceil(std::log2(norm / 0.5)));
    const double scale = std::ldexp(1.0, -squarings);

    // Sum the series to 14 terms, below 1e-17 at norm 1/2
    Matrix scaled{};
    for (int i = 0; i < 5; ++i)
        for (int j = 0; j < 5; ++j)
            scaled[i][j] = m[i][j] * scale;
    Matrix result{};
    Matrix term{};
    for (int i = 0; i < 5; ++i) {
        result[i][i] = 1;
        term[i][i] = 1;
    }
    for (int k = 1; k <= 14; ++k) {
        term = product(term, scaled);
        for (int i = 0; i < 5; ++i)
            for (int j = 0; j < 5; ++j) {
                term[i][j] /= k;
                result[i][j] += term[i][j];
            }
    }

    for (int s = 0; s < squarings; ++s)
        result = product(result, result);
    return result;
}

double preset_time_constant(const LoopFilter& filter, double low, double high, double settle)
{
    const double band = 2e-3;
    if (!(high - low > band) || !(settle > 0))
        throw std::invalid_argument("preset: the levels must lie more than 2 mV apart and the settling time be positive");

    // Distance of vctrl from the high level at the settling time, for one time constant
    auto error_at_settle = [&](double tau) {
        StatePropagator propagator(filter);
        LoopDrive drive;
        drive.held = true;
        drive.preset_level = high;
        drive.preset_rate = 1 / tau;
        propagator.set_drive(drive);
        LoopState start;
        start.pump = start.zero = start.vctrl = low;
        return high - propagator.advance(start, settle).vctrl;
    };

    // Bisect on a log scale, since the error grows with the time constant
    double fast = settle * 1e-4;
    double slow = settle;
    if (!(error_at_settle(fast) < band) || !(error_at_settle(slow) > band))
        throw std::invalid_argument("preset: no buffer time constant gives the settling time with this filter");
    for (int i = 0; i < 80; ++i) {
        double middle = std::sqrt(fast * slow);
        if (error_at_settle(middle) > band)
            slow = middle;
        else
            fast = middle;
    }
    return std::sqrt(fast * slow);
}

StatePropagator::StatePropagator(const LoopFilter& filter) : filter_(filter)
{
    set_drive(LoopDrive());
}

void StatePropagator::set_drive(const LoopDrive& drive)
{
    drive_ = drive;
    Matrix& g = generator_;
    g = Matrix{};

    // Node equations, then the phase, with the constant inputs in the last column
    // Under the preset the buffer drives the pump node and the pump's current is lost in it. At a rail the
    // pump node stays put while the other nodes discharge into it.
    const double g2 = 1.0 / filter_.r2;
    const double g3 = 1.0 / filter_.r3;
    if (drive.held) {
        g[0][0] = -drive.preset_rate;
        g[0][4] = drive.preset_rate * drive.preset_level;
    } else if (drive.clamp == 0) {
        g[0][0] = -(g2 + g3) / filter_.c1;
        g[0][1] = g2 / filter_.c1;
        g[0][2] = g3 / filter_.c1;
        g[0][4] = drive.current / filter_.c1;
    }
    g[1][0] = g2 / filter_.c2;
    g[1][1] = -g2 / filter_.c2;
    g[2][0] = g3 / filter_.c3;
    g[2][2] = -g3 / filter_.c3;
    g[3][2] = drive.frequency_slope;
    g[3][4] = drive.frequency_offset;
}

LoopState StatePropagator::advance(const LoopState& state, double step) const
{
    if (step <= 0)
        return state;
    Matrix scaled{};
    for (int i = 0; i < 5; ++i)
        for (int j = 0; j < 5; ++j)
            scaled[i][j] = generator_[i][j] * step;
    Matrix e = matrix_exponential(scaled);

    // Keep the phase as an increment so that its large value loses no precision
    const double x[5] = {state.pump, state.zero, state.vctrl, 0.0, 1.0};
    double y[5] = {0, 0, 0, 0, 0};
    for (int i = 0; i < 5; ++i)
        for (int j = 0; j < 5; ++j)
            y[i] += e[i][j] * x[j];
    LoopState next;
    next.pump = drive_.clamp < 0 ? 0.0 : drive_.clamp > 0 ? supply_voltage : y[0];
    next.zero = y[1];
    next.vctrl = y[2];
    next.phase = state.phase + y[3];
    return next;
}

double StatePropagator::frequency(const LoopState& state) const
{
    return drive_.frequency_offset + drive_.frequency_slope * state.vctrl;
}

}  // namespace thudra
