// Loop model parameter file
#include "model/parameters.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace thudra {

namespace {

struct Line {
    int number = 0;
    std::vector<std::string> words;
};

double number(const std::string& text, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParameterError(where + ": '" + text + "' is not a number");
    return value;
}

std::vector<double> numbers(const Line& line, size_t first, const std::string& where)
{
    std::vector<double> values;
    for (size_t i = first; i < line.words.size(); ++i)
        values.push_back(number(line.words[i], where));
    return values;
}

Mode mode_named(const std::string& name, const std::string& where)
{
    if (name == "low")
        return Mode::low;
    if (name == "high")
        return Mode::high;
    throw ParameterError(where + ": mode must be low or high, not '" + name + "'");
}

bool increasing(const std::vector<double>& values)
{
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

void check_table(const OscillatorTable& table, const char* mode)
{
    const std::string where = std::string("oscillator table ") + mode;
    if (table.vctrl.size() < 2 || !increasing(table.vctrl))
        throw ParameterError(where + ": needs at least two vctrl points in increasing order");
    for (int code = 0; code < band_codes; ++code) {
        const auto& row = table.frequency[code];
        if (row.size() != table.vctrl.size())
            throw ParameterError(where + ": code " + std::to_string(code) + " has " + std::to_string(row.size()) +
                                 " frequencies for " + std::to_string(table.vctrl.size()) + " vctrl points");
        for (double f : row)
            if (!(f > 0))
                throw ParameterError(where + ": code " + std::to_string(code) + " has a frequency that is not positive");
    }
}

}  // namespace

void check_parameters(const ModelParameters& p)
{
    const LoopFilter& f = p.filter;
    if (!(f.c1 > 0 && f.r2 > 0 && f.c2 > 0 && f.r3 > 0 && f.c3 > 0))
        throw ParameterError("parameters: C1, R2, C2, R3 and C3 must be positive");
    if (!(p.reference_frequency > 0))
        throw ParameterError("parameters: reference_frequency must be positive");
    if (!(p.pump_unit > 0) || !(std::fabs(p.pump_mismatch) < 1))
        throw ParameterError("parameters: pump_unit must be positive and |pump_mismatch| below 1");
    if (!(p.overlap > 0) || !(p.dac_unit >= 0) || !(p.dac_window > 0))
        throw ParameterError("parameters: overlap and dac_window must be positive and dac_unit not negative");
    if (!(p.dac_source_ratio > 0) || !std::isfinite(p.dac_source_ratio))
        throw ParameterError("parameters: dac_source_ratio must be positive");
    if (!(p.divider_delay >= 0) || !(p.divider_high_cycles >= 1 && p.divider_high_cycles <= 15))
        throw ParameterError("parameters: divider_delay must not be negative and divider_high_cycles lie in 1 to 15");
    if (!(p.phase_error_threshold > 0))
        throw ParameterError("parameters: phase_error_threshold must be positive");
    if (!(p.preset_low_voltage > 0 && p.preset_low_voltage < p.preset_voltage &&
          p.preset_voltage < p.preset_high_voltage && p.preset_high_voltage < supply_voltage))
        throw ParameterError("parameters: the preset levels must rise from low to middle to high inside 0 to 1.2 V");
    if (!(p.preset_settle > 0 && p.preset_settle < 1e-4))
        throw ParameterError("parameters: preset_settle must lie in 0 to 100 us");
    if (!(p.tail_settle >= 0 && p.tail_settle < 1e-3))
        throw ParameterError("parameters: tail_settle must lie in 0 to 1 ms");
    if (p.pump_base_low < 8 || p.pump_base_low > 31 || p.pump_base_high < 8 || p.pump_base_high > 31)
        throw ParameterError("parameters: pump bases must lie in 8 to 31");
    check_table(p.low, "low");
    check_table(p.high, "high");
    if (!p.charge_curve.empty() &&
        (p.charge_curve.phase.size() < 2 || !increasing(p.charge_curve.phase) ||
         p.charge_curve.phase.size() != p.charge_curve.charge.size()))
        throw ParameterError("parameters: the charge curve needs at least two points in increasing phase");
    for (const auto& source : p.noise) {
        if (source.frequency.size() < 2 || !increasing(source.frequency) || source.frequency.front() <= 0 ||
            source.density.size() != source.frequency.size())
            throw ParameterError("parameters: noise source " + source.name + " needs increasing positive frequencies");
        for (double d : source.density)
            if (!(d >= 0))
                throw ParameterError("parameters: noise source " + source.name + " has a negative density");
    }
}

ModelParameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError("parameters: cannot open " + path);

    // Split into words, dropping comments and blank lines
    std::vector<Line> lines;
    std::string text;
    int number_of_line = 0;
    while (std::getline(file, text)) {
        ++number_of_line;
        auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream stream(text);
        Line line;
        line.number = number_of_line;
        std::string word;
        while (stream >> word)
            line.words.push_back(word);
        if (!line.words.empty())
            lines.push_back(line);
    }
    if (file.bad())
        throw ParameterError("parameters: read error in " + path);

    ModelParameters p;
    std::map<std::string, double*> scalars = {
        {"c1", &p.filter.c1},
        {"r2", &p.filter.r2},
        {"c2", &p.filter.c2},
        {"r3", &p.filter.r3},
        {"c3", &p.filter.c3},
        {"reference_frequency", &p.reference_frequency},
        {"pump_unit", &p.pump_unit},
        {"pump_mismatch", &p.pump_mismatch},
        {"overlap", &p.overlap},
        {"dac_unit", &p.dac_unit},
        {"dac_window", &p.dac_window},
        {"preset_voltage", &p.preset_voltage},
        {"preset_low_voltage", &p.preset_low_voltage},
        {"preset_high_voltage", &p.preset_high_voltage},
        {"preset_settle", &p.preset_settle},
        {"divider_delay", &p.divider_delay},
        {"divider_high_cycles", &p.divider_high_cycles},
        {"phase_error_threshold", &p.phase_error_threshold},
        {"tail_settle", &p.tail_settle},
    };
    std::set<std::string> seen;
    double base_low = p.pump_base_low;
    double base_high = p.pump_base_high;

    // Take each line by its key
    for (const Line& line : lines) {
        const std::string where = path + ":" + std::to_string(line.number);
        const std::string& key = line.words[0];
        std::string identity = key;
        if ((key == "vctrl" || key == "frequency") && line.words.size() > 1)
            identity += " " + line.words[1];
        if (key == "frequency" && line.words.size() > 2)
            identity += " " + std::to_string(static_cast<long>(number(line.words[2], where)));
        if (key == "noise" && line.words.size() > 1)
            identity += " " + line.words[1];
        if (key != "charge" && !seen.insert(identity).second)
            throw ParameterError(where + ": '" + identity + "' given twice");

        if (key == "dac_source_ratio") {
            // Optional, so that files from before the DAC's charge run still read
            if (line.words.size() != 2)
                throw ParameterError(where + ": " + key + " takes one value");
            p.dac_source_ratio = number(line.words[1], where);
        } else if (scalars.count(key) || key == "pump_base_low" || key == "pump_base_high") {
            if (line.words.size() != 2)
                throw ParameterError(where + ": " + key + " takes one value");
            double value = number(line.words[1], where);
            if (key == "pump_base_low")
                base_low = value;
            else if (key == "pump_base_high")
                base_high = value;
            else
                *scalars[key] = value;
        } else if (key == "vctrl") {
            if (line.words.size() < 4)
                throw ParameterError(where + ": vctrl takes a mode and at least two voltages");
            Mode mode = mode_named(line.words[1], where);
            (mode == Mode::low ? p.low : p.high).vctrl = numbers(line, 2, where);
        } else if (key == "frequency") {
            if (line.words.size() < 5)
                throw ParameterError(where + ": frequency takes a mode, a code and at least two frequencies");
            Mode mode = mode_named(line.words[1], where);
            double code = number(line.words[2], where);
            if (code != std::floor(code) || code < 0 || code >= band_codes)
                throw ParameterError(where + ": code must be 0 to 15");
            (mode == Mode::low ? p.low : p.high).frequency[static_cast<int>(code)] = numbers(line, 3, where);
        } else if (key == "charge") {
            if (line.words.size() != 3)
                throw ParameterError(where + ": charge takes a phase and a charge");
            p.charge_curve.phase.push_back(number(line.words[1], where));
            p.charge_curve.charge.push_back(number(line.words[2], where));
        } else if (key == "noise") {
            if (line.words.size() < 7 || (line.words.size() - 3) % 2 != 0)
                throw ParameterError(where + ": noise takes a name, a kind and frequency-density pairs");
            NoiseSource source;
            source.name = line.words[1];
            source.kind = line.words[2];
            if (source.kind != "pump_current" && source.kind != "vctrl_voltage" && source.kind != "oscillator_phase" &&
                source.kind != "divider_timing")
                throw ParameterError(where + ": unknown noise kind '" + source.kind + "'");
            auto values = numbers(line, 3, where);
            for (size_t i = 0; i < values.size(); i += 2) {
                source.frequency.push_back(values[i]);
                source.density.push_back(values[i + 1]);
            }
            p.noise.push_back(source);
        } else {
            throw ParameterError(where + ": unknown key '" + key + "'");
        }
    }

    // Every scalar and both tables must be present
    for (const auto& entry : scalars)
        if (!seen.count(entry.first))
            throw ParameterError(path + ": " + entry.first + " is missing");
    for (const char* mode : {"low", "high"}) {
        if (!seen.count(std::string("vctrl ") + mode))
            throw ParameterError(path + ": vctrl " + mode + " is missing");
        for (int code = 0; code < band_codes; ++code)
            if (!seen.count(std::string("frequency ") + mode + " " + std::to_string(code)))
                throw ParameterError(path + ": frequency " + mode + " " + std::to_string(code) + " is missing");
    }
    if (base_low != std::floor(base_low) || base_high != std::floor(base_high))
        throw ParameterError(path + ": pump bases must be whole codes");
    p.pump_base_low = static_cast<int>(base_low);
    p.pump_base_high = static_cast<int>(base_high);

    try {
        check_parameters(p);
    } catch (const ParameterError& e) {
        throw ParameterError(path + ": " + e.what());
    }
    return p;
}

void write_parameters(const std::string& path, const ModelParameters& p, const std::vector<std::string>& header)
{
    check_parameters(p);
    std::ostringstream out;
    char text[64];
    auto value = [&](double x) {
        std::snprintf(text, sizeof text, " %.17g", x);
        return std::string(text);
    };

    for (const auto& line : header)
        out << (line.empty() ? "#" : "# " + line) << "\n";

    // Scalars
    out << "\n# Filter (F, ohm)\n";
    out << "c1" << value(p.filter.c1) << "\nr2" << value(p.filter.r2) << "\nc2" << value(p.filter.c2) << "\nr3"
        << value(p.filter.r3) << "\nc3" << value(p.filter.c3) << "\n";
    out << "\n# Reference, pump, detector and divider (Hz, A, s, V)\n";
    out << "reference_frequency" << value(p.reference_frequency) << "\n";
    out << "pump_unit" << value(p.pump_unit) << "\n";
    out << "pump_mismatch" << value(p.pump_mismatch) << "\n";
    out << "overlap" << value(p.overlap) << "\n";
    out << "dac_unit" << value(p.dac_unit) << "\n";
    out << "dac_window" << value(p.dac_window) << "\n";
    out << "dac_source_ratio" << value(p.dac_source_ratio) << "\n";
    out << "preset_voltage" << value(p.preset_voltage) << "\n";
    out << "preset_low_voltage" << value(p.preset_low_voltage) << "\n";
    out << "preset_high_voltage" << value(p.preset_high_voltage) << "\n";
    out << "preset_settle" << value(p.preset_settle) << "\n";
    out << "divider_delay" << value(p.divider_delay) << "\n";
    out << "divider_high_cycles" << value(p.divider_high_cycles) << "\n";
    out << "phase_error_threshold" << value(p.phase_error_threshold) << "\n";
    out << "tail_settle" << value(p.tail_settle) << "\n";
    out << "pump_base_low " << p.pump_base_low << "\npump_base_high " << p.pump_base_high << "\n";

    // Oscillator tables
    for (Mode mode : {Mode::low, Mode::high}) {
        const char* name = mode == Mode::low ? "low" : "high";
        const OscillatorTable& table = p.oscillator(mode);
        out << "\n# Oscillator, " << name << " mode (V, Hz)\nvctrl " << name;
        for (double v : table.vctrl)
            out << value(v);
        out << "\n";
        for (int code = 0; code < band_codes; ++code) {
            out << "frequency " << name << " " << code;
            for (double f : table.frequency[code])
                out << value(f);
            out << "\n";
        }
    }

    // Charge curve and noise, when there are any
    if (!p.charge_curve.empty()) {
        out << "\n# Net charge against divider lag (s, C)\n";
        for (size_t i = 0; i < p.charge_curve.phase.size(); ++i)
            out << "charge" << value(p.charge_curve.phase[i]) << value(p.charge_curve.charge[i]) << "\n";
    }
    if (!p.noise.empty())
        out << "\n# Device noise (Hz, PSD)\n";
    for (const auto& source : p.noise) {
        if (source.name.empty() || source.name.find_first_of(" \t#") != std::string::npos)
            throw ParameterError("parameters: noise source name '" + source.name + "' is not one word");
        out << "noise " << source.name << " " << source.kind;
        for (size_t i = 0; i < source.frequency.size(); ++i)
            out << value(source.frequency[i]) << value(source.density[i]);
        out << "\n";
    }

    std::ofstream file(path);
    file << out.str();
    file.close();
    if (!file)
        throw ParameterError("parameters: cannot write " + path);
}

}  // namespace thudra
