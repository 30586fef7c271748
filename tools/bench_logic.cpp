// Measurements of the logic bench
#include "tools/bench_logic.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace thudra {

double mean_down_spread(const std::vector<double>& times, const std::vector<double>& phases, double channel_frequency,
                        std::size_t first, std::size_t cycles)
{
    if (times.size() != phases.size() || cycles < 1 || first + cycles >= times.size())
        throw std::invalid_argument("mean spread: the record is shorter than the span");
    if (!(channel_frequency > 0))
        throw std::invalid_argument("mean spread: the channel frequency must be positive");
    const double span = times[first + cycles] - times[first];
    const double frequency = (phases[first + cycles] - phases[first]) / span;
    if (!(span > 0) || !std::isfinite(frequency))
        throw std::invalid_argument("mean spread: times must increase and phases be finite");
    return 1 - frequency / channel_frequency;
}

std::vector<double> window_counts(const std::vector<double>& phases, double n, int window)
{
    if (!(n > 0) || window < 1 || phases.size() <= static_cast<std::size_t>(window))
        throw std::invalid_argument("window counts: the record is shorter than one window");
    std::vector<double> counts;
    for (std::size_t k = 0; k + window < phases.size(); k += window) {
        double count = (phases[k + window] - phases[k]) / n;
        if (!std::isfinite(count))
            throw std::invalid_argument("window counts: a phase is not finite");
        counts.push_back(count);
    }
    return counts;
}

Extremes code_range(const OscillatorTable& table, int code)
{
    if (code < 0 || code >= band_codes)
        throw std::invalid_argument("code range: code " + std::to_string(code) + " outside 0 to 15");
    return extremes(table.frequency[code]);
}

OscillatorTable drifted_table(const OscillatorTable& table, const std::vector<double>& vctrl,
                              const std::vector<double>& drift)
{
    if (vctrl.empty() || vctrl.size() != drift.size())
        throw std::invalid_argument("drift: needs one drift for each vctrl point");
    for (std::size_t i = 1; i < vctrl.size(); ++i)
        if (!(vctrl[i] > vctrl[i - 1]))
            throw std::invalid_argument("drift: vctrl points must increase");

    // Drift at v, linear between the points
    auto at = [&](double v) {
        if (v <= vctrl.front())
            return drift.front();
        if (v >= vctrl.back())
            return drift.back();
        std::size_t i = std::upper_bound(vctrl.begin(), vctrl.end(), v) - vctrl.begin();
        return drift[i - 1] + (drift[i] - drift[i - 1]) * (v - vctrl[i - 1]) / (vctrl[i] - vctrl[i - 1]);
    };

    OscillatorTable moved = table;
    for (int code = 0; code < band_codes; ++code) {
        if (moved.frequency[code].size() != table.vctrl.size())
            throw std::invalid_argument("drift: code " + std::to_string(code) + " does not match the vctrl points");
        for (std::size_t k = 0; k < table.vctrl.size(); ++k)
            moved.frequency[code][k] *= 1 + at(table.vctrl[k]);
    }
    return moved;
}

OscillatorTable blended_table(const OscillatorTable& from, const OscillatorTable& to, double fraction)
{
    if (from.vctrl != to.vctrl)
        throw std::invalid_argument("blend: the tables have different vctrl points");
    OscillatorTable blend = from;
    for (int code = 0; code < band_codes; ++code) {
        if (from.frequency[code].size() != to.frequency[code].size())
            throw std::invalid_argument("blend: code " + std::to_string(code) + " differs in length");
        for (std::size_t k = 0; k < from.frequency[code].size(); ++k)
            blend.frequency[code][k] += fraction * (to.frequency[code][k] - from.frequency[code][k]);
    }
    return blend;
}

}  // namespace thudra
