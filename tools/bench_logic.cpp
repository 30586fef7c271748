// Measurements of the logic bench
#include "tools/bench_logic.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "model/oscillator.h"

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

DriftData read_drift(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("drift: cannot open " + path);
    DriftData data;
    bool temperature_seen = false;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream line(text);
        std::string key;
        if (!(line >> key))
            continue;
        if (key == "table_temperature") {
            if (!(line >> data.table_temperature) || temperature_seen)
                throw std::runtime_error(where + ": table_temperature takes one number, once");
            temperature_seen = true;
        } else if (key == "drift") {
            std::string mode;
            int code = 0, celsius = 0;
            std::vector<double> row(3);
            if (!(line >> mode >> code >> celsius >> row[0] >> row[1] >> row[2]) || (mode != "low" && mode != "high") ||
                code < 0 || code >= band_codes)
                throw std::runtime_error(where + ": drift takes low or high, a code, a temperature and three MHz");
            for (double f : row)
                if (!(f > 0) || !std::isfinite(f))
                    throw std::runtime_error(where + ": a frequency is not positive");
            int& kept = mode == "low" ? data.low_code : data.high_code;
            if (kept >= 0 && kept != code)
                throw std::runtime_error(where + ": the " + mode + " mode has two codes");
            kept = code;
            auto& rows = mode == "low" ? data.low : data.high;
            if (rows.count(celsius))
                throw std::runtime_error(where + ": the " + mode + " mode has " + std::to_string(celsius) + " degC twice");
            rows[celsius] = row;
        } else {
            throw std::runtime_error(where + ": unknown key '" + key + "'");
        }
        std::string extra;
        if (line >> extra)
            throw std::runtime_error(where + ": more values than the key takes");
    }
    if (!temperature_seen)
        throw std::runtime_error(path + ": table_temperature is missing");
    for (const auto* rows : {&data.low, &data.high})
        for (int celsius : {-40, 27, 125, static_cast<int>(data.table_temperature)})
            if (!rows->count(celsius))
                throw std::runtime_error(path + ": a mode has no row at " + std::to_string(celsius) + " degC");
    return data;
}

std::vector<double> relative_drift(const DriftData& data, Mode mode, int temperature)
{
    const auto& rows = mode == Mode::low ? data.low : data.high;
    auto at = rows.find(temperature);
    auto base = rows.find(static_cast<int>(data.table_temperature));
    if (at == rows.end() || base == rows.end())
        throw std::invalid_argument("drift: no row at " + std::to_string(temperature) + " degC");
    std::vector<double> relative;
    for (std::size_t k = 0; k < drift_vctrl.size(); ++k)
        relative.push_back(at->second[k] / base->second[k] - 1);
    return relative;
}

double worst_placed_channel(const ModelParameters& parameters, Mode mode, double depth)
{
    const OscillatorTable& table = parameters.oscillator(mode);
    const std::vector<double> window = window_channels(mode);
    const double middle_channel = window[1];
    auto range_middle = [&](int code) {
        return 0.5 * (oscillator_frequency(table, code, parameters.preset_low_voltage) +
                      oscillator_frequency(table, code, parameters.preset_high_voltage));
    };
    double best = std::nan("");
    for (int code = 0; code + 1 < band_codes; ++code) {
        const double halfway = 0.5 * (range_middle(code) + range_middle(code + 1));
        const double n = halfway / (parameters.reference_frequency * (1 - depth / 2));
        if (n < window.front() || n > window.back())
            continue;
        if (std::isnan(best) || std::fabs(n - middle_channel) < std::fabs(best - middle_channel))
            best = n;
    }
    if (std::isnan(best))
        throw std::runtime_error("worst-placed channel: no two neighbouring codes put a target inside the window");
    return std::round(best * 1048576.0) / 1048576.0;
}

}  // namespace thudra
