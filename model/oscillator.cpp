// Oscillator tuning tables
#include "model/oscillator.h"

#include <cmath>
#include <limits>

namespace thudra {

namespace {

const double infinity = std::numeric_limits<double>::infinity();

void check_code(int code)
{
    if (code < 0 || code >= band_codes)
        throw ParameterError("oscillator: code " + std::to_string(code) + " outside 0 to 15");
}

}  // namespace

TuningSegment tuning_segment(const OscillatorTable& table, int code, double vctrl)
{
    check_code(code);
    const auto& v = table.vctrl;
    const auto& f = table.frequency[code];
    TuningSegment segment;

    // Hold the end values outside the table
    if (vctrl < v.front()) {
        segment.offset = f.front();
        segment.lower = -infinity;
        segment.upper = v.front();
        return segment;
    }
    if (vctrl >= v.back()) {
        segment.offset = f.back();
        segment.lower = v.back();
        segment.upper = infinity;
        return segment;
    }

    // Find the interval by bisection
    size_t low = 0;
    size_t high = v.size() - 1;
    while (high - low > 1) {
        size_t middle = (low + high) / 2;
        if (vctrl >= v[middle])
            low = middle;
        else
            high = middle;
    }
    segment.slope = (f[high] - f[low]) / (v[high] - v[low]);
    segment.offset = f[low] - segment.slope * v[low];
    segment.lower = v[low];
    segment.upper = v[high];
    return segment;
}

double oscillator_frequency(const OscillatorTable& table, int code, double vctrl)
{
    TuningSegment segment = tuning_segment(table, code, vctrl);
    return segment.offset + segment.slope * vctrl;
}

double lock_voltage(const OscillatorTable& table, int code, double f)
{
    check_code(code);
    const auto& v = table.vctrl;
    const auto& row = table.frequency[code];
    for (size_t i = 0; i + 1 < v.size(); ++i) {
        double f_low = row[i];
        double f_high = row[i + 1];
        if ((f - f_low) * (f - f_high) <= 0 && f_high != f_low)
            return v[i] + (f - f_low) / (f_high - f_low) * (v[i + 1] - v[i]);
    }
    throw ParameterError("oscillator: code " + std::to_string(code) + " never reaches " + std::to_string(f * 1e-6) +
                         " MHz within the table");
}

double local_kvco(const OscillatorTable& table, int code, double vctrl)
{
    return tuning_segment(table, code, vctrl).slope;
}

int nearest_code(const OscillatorTable& table, double vctrl, double f)
{
    int best = 0;
    double best_distance = infinity;
    for (int code = 0; code < band_codes; ++code) {
        double distance = std::fabs(oscillator_frequency(table, code, vctrl) - f);
        if (distance < best_distance) {
            best_distance = distance;
            best = code;
        }
    }
    return best;
}

}  // namespace thudra
