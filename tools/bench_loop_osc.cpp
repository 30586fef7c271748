// Oscillator table for the loop
#include "bench_loop_osc.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace thudra {

namespace {

constexpr int code_count = 16;
constexpr double swing_least_v = 0.05;
constexpr double spread_most = 0.1;
constexpr double phase_least = 0.5;

// A loaded oscillator further off its table than this is a failed run, not a load
constexpr double scale_most = 0.03;

// Table of the chosen code
constexpr double table_first_v = 0.1;
constexpr double table_last_v = 1.1;
constexpr double table_step_v = 0.05;
constexpr double table_stop_s = 10e-9;
constexpr double table_window_s = 5.5e-9;

// The code scan only picks a code, so it runs 7 ns and measures the last 3.5 ns, as the oscillator bench does
// for its fit-only points. This saves about 18 s of CPU a corner. The table's own 0.6 V point then checks the
// scan, within a fifth of a code step.
constexpr double scan_vctrl_v = 0.6;
constexpr double scan_stop_s = 7e-9;
constexpr double scan_window_s = 3.5e-9;
constexpr double scan_agreement_most = 2e-3;

const double not_measured = std::numeric_limits<double>::quiet_NaN();

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

int millivolts(double vctrl_v)
{
    return static_cast<int>(std::floor(1000 * vctrl_v + 0.5));
}

std::string tune_file(int code, double vctrl_v)
{
    return "loop_tune_c" + std::to_string(code) + "_v" + std::to_string(millivolts(vctrl_v)) + ".txt";
}

// Trapezoidal integral of a * b over [t0, t1] on a's time points, b interpolated
double product_integral(const Trace& a, const Trace& b, double t0, double t1)
{
    std::vector<double> times{t0};
    for (double t : a.t)
        if (t > t0 && t < t1)
            times.push_back(t);
    times.push_back(t1);

    double area = 0;
    double previous = value_at(a, t0) * value_at(b, t0);
    for (std::size_t i = 1; i < times.size(); ++i) {
        double now = value_at(a, times[i]) * value_at(b, times[i]);
        area += 0.5 * (previous + now) * (times[i] - times[i - 1]);
        previous = now;
    }
    return area;
}

// Run the tuning deck over codes and vctrl points, two processes side by side, split by code when there are
// several and by vctrl otherwise; gives the ngspice CPU seconds
// Old files are removed first, so that a point ngspice did not write cannot be read from an earlier run. Every
// point starts from its own operating point, so the split changes no point.
double run_tuning(const Corner& corner, const std::string& name, int first_code, int last_code,
                  const std::vector<double>& vctrl_v, double stop_s, bool low_mode)
{
    for (int code = first_code; code <= last_code; ++code)
        for (double vctrl : vctrl_v)
            std::remove(run_path(corner, tune_file(code, vctrl)).c_str());

    std::vector<TuningPart> parts = tuning_parts(first_code, last_code, vctrl_v.size());
    auto run_part = [&](std::size_t index) {
        const TuningPart& part = parts[index];
        std::string part_name = parts.size() > 1 ? name + std::to_string(index + 1) : name;
        return run_bench_deck(corner, "loop_tune", part_name,
                              {{"code", std::to_string(part.first_code)},
                               {"cfirst", std::to_string(part.first_code)},
                               {"clast", std::to_string(part.last_code)},
                               {"vfirst", spice_number(vctrl_v[part.first_point])},
                               {"vlast", spice_number(vctrl_v[part.last_point])},
                               {"vstep", spice_number(table_step_v)},
                               {"tstop", spice_number(stop_s)},
                               {"tc", spice_number(corner.temp)},
                               {"lowmode", low_mode ? "1" : "0"}});
    };

    // Run the second part beside the first
    prepare_run_folder(corner);
    std::vector<double> cpu_s(parts.size(), 0.0);
    if (parts.size() == 1)
        return run_part(0);
    SideRun second([&] { cpu_s[1] = run_part(1); });
    cpu_s[0] = run_part(0);
    second.join();
    return cpu_s[0] + cpu_s[1];
}

// Read one point, naming its code and vctrl when the file is missing or garbled
LoopPoint read_point(const Corner& corner, int code, double vctrl_v, double measure_s)
{
    try {
        return read_loop_point(run_path(corner, tune_file(code, vctrl_v)), measure_s);
    } catch (const MeasError& error) {
        throw std::runtime_error("loop_osc: code " + std::to_string(code) + " at vctrl " + format("%.2f", vctrl_v) +
                                 " V: " + error.what());
    }
}

}  // namespace

std::vector<TuningPart> tuning_parts(int first_code, int last_code, std::size_t point_count)
{
    if (point_count == 0 || last_code < first_code)
        throw std::logic_error("loop_osc: a tuning run needs at least one code and one point");
    std::size_t last_point = point_count - 1;
    std::vector<TuningPart> parts;
    if (last_code > first_code) {
        int middle = first_code + (last_code - first_code) / 2;
        parts.push_back({first_code, middle, 0, last_point});
        parts.push_back({middle + 1, last_code, 0, last_point});
    } else if (last_point > 0) {
        std::size_t middle = last_point / 2;
        parts.push_back({first_code, last_code, 0, middle});
        parts.push_back({first_code, last_code, middle + 1, last_point});
    } else {
        parts.push_back({first_code, last_code, 0, 0});
    }
    return parts;
}

LockPoint solve_lock(const std::vector<double>& vctrl_v, const std::vector<double>& freq_hz, double target_hz)
{
    if (vctrl_v.size() != freq_hz.size())
        throw MeasError("solve_lock: " + std::to_string(vctrl_v.size()) + " vctrl points against " +
                        std::to_string(freq_hz.size()) + " frequencies");
    if (vctrl_v.size() < 2)
        throw MeasError("solve_lock: the table has fewer than 2 points");
    if (!std::isfinite(target_hz))
        throw MeasError("solve_lock: target is not finite");
    for (std::size_t i = 0; i < vctrl_v.size(); ++i) {
        if (!std::isfinite(vctrl_v[i]) || !std::isfinite(freq_hz[i]))
            throw MeasError("solve_lock: non-finite table entry at point " + std::to_string(i));
        if (i > 0 && !(vctrl_v[i] > vctrl_v[i - 1]))
            throw MeasError("solve_lock: vctrl is not strictly increasing at point " + std::to_string(i));
    }

    // Take the rising segment through the target nearest the middle of the range
    double middle = 0.5 * (vctrl_v.front() + vctrl_v.back());
    bool found = false;
    LockPoint best;
    for (std::size_t i = 0; i + 1 < vctrl_v.size(); ++i) {
        double f0 = freq_hz[i];
        double f1 = freq_hz[i + 1];
        if (!(f1 > f0) || target_hz < f0 || target_hz > f1)
            continue;
        LockPoint point;
        point.slope_hz_per_v = (f1 - f0) / (vctrl_v[i + 1] - vctrl_v[i]);
        point.vctrl_v = vctrl_v[i] + (target_hz - f0) / point.slope_hz_per_v;
        point.segment = i;
        if (!found || std::fabs(point.vctrl_v - middle) < std::fabs(best.vctrl_v - middle))
            best = point;
        found = true;
    }
    if (!found)
        throw MeasError("solve_lock: the table never rises through " + format("%.6g", target_hz));
    return best;
}

int nearest_code(const std::vector<double>& freq_hz, double target_hz)
{
    int best = -1;
    for (std::size_t code = 0; code < freq_hz.size(); ++code) {
        if (!std::isfinite(freq_hz[code]))
            continue;
        if (best < 0 || std::fabs(freq_hz[code] - target_hz) < std::fabs(freq_hz[best] - target_hz))
            best = static_cast<int>(code);
    }
    if (best < 0)
        throw MeasError("nearest_code: no code has a frequency");
    return best;
}

Oscillation oscillation_from_crossings(const std::vector<double>& rising)
{
    if (rising.size() < 3)
        throw MeasError("oscillation_from_crossings: " + std::to_string(rising.size()) +
                        " rising crossings, need at least 3");
    double shortest = 1e300;
    double longest = 0;
    for (std::size_t i = 1; i < rising.size(); ++i) {
        double period = rising[i] - rising[i - 1];
        if (!(period > 0) || !std::isfinite(period))
            throw MeasError("oscillation_from_crossings: crossings not strictly increasing");
        shortest = std::min(shortest, period);
        longest = std::max(longest, period);
    }
    Oscillation out;
    out.freq_hz = (rising.size() - 1) / (rising.back() - rising.front());
    out.period_spread = (longest - shortest) * out.freq_hz;
    return out;
}

double tank_correlation(const Trace& tank1, const Trace& tank2, double t0, double t1)
{
    // Trim the window to whole cycles of tank 1
    auto rising = crossings(tank1, 0.0, Edge::rising, t0, t1);
    if (rising.size() < 2)
        throw MeasError("tank_correlation: fewer than 2 rising crossings of tank 1 in the window");
    double start = rising.front();
    double stop = rising.back();
    if (start < tank2.t.front() || stop > tank2.t.back())
        throw MeasError("tank_correlation: tank 2 does not cover the window");

    double cross = product_integral(tank1, tank2, start, stop);
    double own1 = product_integral(tank1, tank1, start, stop);
    double own2 = product_integral(tank2, tank2, start, stop);
    if (!(own1 > 0) || !(own2 > 0))
        throw MeasError("tank_correlation: a tank is flat");
    return cross / std::sqrt(own1 * own2);
}

TankPhase tank_phase(const Trace& tank1, const Trace& tank2, double t0, double t1)
{
    double correlation = tank_correlation(tank1, tank2, t0, t1);
    if (correlation > phase_least)
        return TankPhase::in_phase;
    if (correlation < -phase_least)
        return TankPhase::opposed;
    return TankPhase::unclear;
}

LoopPoint read_loop_point(const std::string& path, double measure_s)
{
    auto traces = read_wrdata(path, 5);
    Trace tank1 = difference(traces[0], traces[1]);
    Trace tank2 = difference(traces[2], traces[3]);
    double t1 = tank1.t.back();
    double t0 = t1 - measure_s;
    if (!(measure_s > 0) || t0 < tank1.t.front())
        throw MeasError(path + ": the run is shorter than the measuring window");

    LoopPoint point;
    point.freq_hz = not_measured;
    point.swing_v = peak_to_peak(tank1, t0, t1);
    point.supply_a = -mean_over(traces[4], t0, t1);
    if (point.swing_v < swing_least_v)
        return point;

    auto rising = crossings(tank1, 0.0, Edge::rising, t0, t1);
    if (rising.size() < 3)
        return point;
    Oscillation oscillation = oscillation_from_crossings(rising);
    point.freq_hz = oscillation.freq_hz;
    point.period_spread = oscillation.period_spread;
    point.correlation = tank_correlation(tank1, tank2, t0, t1);
    point.phase = tank_phase(tank1, tank2, t0, t1);
    return point;
}

std::string high_mode_fault(const LoopPoint& point)
{
    return mode_fault(point, false);
}

std::string mode_fault(const LoopPoint& point, bool low_mode)
{
    if (point.swing_v < swing_least_v)
        return "swing " + format("%.3f", point.swing_v) + " V is under " + format("%.2f", swing_least_v) + " V";
    if (!std::isfinite(point.freq_hz))
        return "fewer than 3 rising crossings in the window";
    if (point.period_spread > spread_most)
        return "periods spread by " + format("%.0f", 100 * point.period_spread) + "%";
    if (point.phase == TankPhase::in_phase && !low_mode)
        return "tanks in phase (low mode), correlation " + format("%.2f", point.correlation);
    if (point.phase == TankPhase::opposed && low_mode)
        return "tanks opposed (high mode), correlation " + format("%.2f", point.correlation);
    if (point.phase == TankPhase::unclear)
        return "tank phase unclear, correlation " + format("%.2f", point.correlation);
    return "";
}

double read_echo_value(const std::string& log_path, const std::string& tag)
{
    std::ifstream log(log_path);
    if (!log)
        throw MeasError(log_path + ": cannot open");

    // Accept exactly one "TAG VALUE" line
    std::string line;
    int count = 0;
    double value = not_measured;
    while (std::getline(log, line)) {
        std::istringstream fields(line);
        std::string word, number, extra;
        if (!(fields >> word) || word != tag)
            continue;
        ++count;
        if (!(fields >> number) || (fields >> extra))
            throw MeasError(log_path + ": garbled line '" + line + "'");
        errno = 0;
        char* end = nullptr;
        value = std::strtod(number.c_str(), &end);
        if (end == number.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw MeasError(log_path + ": not a number in '" + line + "'");
    }
    if (count != 1)
        throw MeasError(log_path + ": " + std::to_string(count) + " lines of " + tag + ", expected 1");
    return value;
}

LoopBand fit_loop_band(const Corner& corner, double target_hz, bool low_mode)
{
    double cpu_s = 0;
    const char* mode = low_mode ? "low" : "high";
    std::fprintf(stderr, "loop_osc: corner %s, target %.2f MHz, %s mode\n", corner.name.c_str(), target_hz / 1e6, mode);

    // Scan every code at 0.6 V
    std::fprintf(stderr, "loop_osc: codes 0 to %d at %.2f V\n", code_count - 1, scan_vctrl_v);
    cpu_s += run_tuning(corner, "loop_tune_codes", 0, code_count - 1, {scan_vctrl_v}, scan_stop_s, low_mode);
    std::vector<double> scan_hz(code_count, not_measured);
    for (int code = 0; code < code_count; ++code) {
        LoopPoint point = read_point(corner, code, scan_vctrl_v, scan_window_s);
        std::string fault = mode_fault(point, low_mode);
        if (fault.empty()) {
            scan_hz[code] = point.freq_hz;
            std::fprintf(stderr, "loop_osc: code %2d: %.2f MHz, swing %.3f V, correlation %.2f\n", code,
                         point.freq_hz / 1e6, point.swing_v, point.correlation);
        } else {
            std::fprintf(stderr, "loop_osc: code %2d: not in the %s mode (%s)\n", code, mode, fault.c_str());
        }
    }

    // Pick the code nearest the target
    int code = nearest_code(scan_hz, target_hz);
    std::fprintf(stderr, "loop_osc: code %d is nearest, %.2f MHz at %.2f V\n", code, scan_hz[code] / 1e6,
                 scan_vctrl_v);
    LoopBand band = tune_loop_band(corner, target_hz, low_mode, code, scan_hz);
    std::fprintf(stderr, "loop_osc: %.1f s CPU in ngspice\n", cpu_s + band.cpu_s);
    return band;
}

LoopBand tune_loop_band(const Corner& corner, double target_hz, bool low_mode, int code,
                        const std::vector<double>& scan_hz)
{
    const char* mode = low_mode ? "low" : "high";
    if (code < 0 || static_cast<std::size_t>(code) >= scan_hz.size() || !std::isfinite(scan_hz[code]))
        throw std::runtime_error("loop_osc: code " + std::to_string(code) + " has no scan frequency");
    LoopBand band;
    band.low_mode = low_mode;
    band.code = code;
    band.scan_hz = scan_hz;
    double cpu_s = 0;

    // Tune that code every 0.05 V
    int count = static_cast<int>(std::floor((table_last_v - table_first_v) / table_step_v + 0.5)) + 1;
    for (int k = 0; k < count; ++k)
        band.vctrl_v.push_back(table_first_v + k * table_step_v);
    std::fprintf(stderr, "loop_osc: code %d from %.2f to %.2f V\n", band.code, table_first_v, table_last_v);
    cpu_s += run_tuning(corner, "loop_tune_table", band.code, band.code, band.vctrl_v, table_stop_s, low_mode);

    // Reject any point outside the mode
    std::vector<LoopPoint> points;
    for (double vctrl : band.vctrl_v) {
        LoopPoint point = read_point(corner, band.code, vctrl, table_window_s);
        std::string fault = mode_fault(point, low_mode);
        if (!fault.empty())
            throw std::runtime_error("loop_osc: code " + std::to_string(band.code) + " at vctrl " +
                                     format("%.2f", vctrl) + " V is not in the " + mode + " mode: " + fault);
        std::fprintf(stderr, "loop_osc: %.2f V: %.2f MHz, swing %.3f V, correlation %.2f, supply %.2f mA\n", vctrl,
                     point.freq_hz / 1e6, point.swing_v, point.correlation, point.supply_a * 1e3);
        band.freq_hz.push_back(point.freq_hz);
        points.push_back(point);
    }

    // Check the scan against the table at the same point
    std::size_t scan_index = 0;
    for (std::size_t i = 0; i < band.vctrl_v.size(); ++i)
        if (std::fabs(band.vctrl_v[i] - scan_vctrl_v) < std::fabs(band.vctrl_v[scan_index] - scan_vctrl_v))
            scan_index = i;
    double disagreement = band.freq_hz[scan_index] / scan_hz[band.code] - 1;
    std::fprintf(stderr, "loop_osc: table against scan at %.2f V: %+.0f ppm\n", scan_vctrl_v, 1e6 * disagreement);
    if (std::fabs(disagreement) > scan_agreement_most)
        throw std::runtime_error("loop_osc: code " + std::to_string(band.code) + " at " +
                                 format("%.2f", scan_vctrl_v) + " V: the table and the scan differ by " +
                                 format("%.2f", 100 * disagreement) + "%, so the scan had not settled");

    // Solve the lock point and take the swing nearest it
    solve_band_lock(band, target_hz);
    std::size_t nearest = 0;
    for (std::size_t i = 0; i < band.vctrl_v.size(); ++i)
        if (std::fabs(band.vctrl_v[i] - band.lock_v) < std::fabs(band.vctrl_v[nearest] - band.lock_v))
            nearest = i;
    band.swing_v = points[nearest].swing_v;

    // Measure the vctrl capacitance at lock
    cpu_s += measure_band_capacitance(corner, band);
    band.cpu_s = cpu_s;
    return band;
}

void solve_band_lock(LoopBand& band, double target_hz)
{
    LockPoint lock;
    try {
        lock = solve_lock(band.vctrl_v, band.freq_hz, target_hz);
    } catch (const MeasError& error) {
        throw std::runtime_error("loop_osc: code " + std::to_string(band.code) + ": " + error.what());
    }
    band.lock_v = lock.vctrl_v;
    band.kvco_lock_hz_per_v = lock.slope_hz_per_v;

    // Take the wide gain between the 0.3 and 0.9 V points
    auto index_of = [&](double vctrl) {
        for (std::size_t i = 0; i < band.vctrl_v.size(); ++i)
            if (std::fabs(band.vctrl_v[i] - vctrl) < 1e-6)
                return i;
        throw std::logic_error("loop_osc: no table point at " + format("%.2f", vctrl) + " V");
    };
    band.kvco_wide_hz_per_v = (band.freq_hz[index_of(0.9)] - band.freq_hz[index_of(0.3)]) / 0.6;
    std::fprintf(stderr, "loop_osc: lock at %.4f V, Kvco %.1f MHz/V there, %.1f MHz/V from 0.3 to 0.9 V\n",
                 band.lock_v, band.kvco_lock_hz_per_v / 1e6, band.kvco_wide_hz_per_v / 1e6);
}

double measure_band_capacitance(const Corner& corner, LoopBand& band)
{
    double cpu_s = run_bench_deck(corner, "loop_cvctrl", "loop_cvctrl",
                   {{"code", std::to_string(band.code)},
                    {"vc", spice_number(band.lock_v)},
                    {"tc", spice_number(corner.temp)},
                    {"lowmode", band.low_mode ? "1" : "0"}});
    band.cvctrl_f = read_echo_value(run_path(corner, "loop_cvctrl.log"), "cvctrl_f");
    if (!(band.cvctrl_f > 0))
        throw std::runtime_error("loop_osc: vctrl capacitance " + format("%.6g", band.cvctrl_f) + " F is not positive");
    std::fprintf(stderr, "loop_osc: vctrl capacitance %.3f pF at %.4f V\n", band.cvctrl_f * 1e12, band.lock_v);
    return cpu_s;
}

LoadedOscillation loaded_oscillation(const Trace& tank, const Trace& vctrl, double t0, double t1)
{
    if (!(t1 > t0) || tank.t.empty() || vctrl.t.empty() || tank.t.front() > t0 || tank.t.back() < t1 ||
        vctrl.t.front() > t0 || vctrl.t.back() < t1)
        throw MeasError("loaded_oscillation: the traces do not cover the window");
    auto rising = crossings(tank, 0.0, Edge::rising, t0, t1);
    Oscillation oscillation = oscillation_from_crossings(rising);
    if (oscillation.period_spread > spread_most)
        throw MeasError("loaded_oscillation: periods spread by " + format("%.0f", 100 * oscillation.period_spread) +
                        "% in the window");
    LoadedOscillation out;
    out.freq_hz = oscillation.freq_hz;
    out.vctrl_v = mean_over(vctrl, rising.front(), rising.back());
    out.cycles = static_cast<int>(rising.size()) - 1;
    return out;
}

double table_frequency(const LoopBand& band, double vctrl_v)
{
    if (band.vctrl_v.size() < 2 || band.vctrl_v.size() != band.freq_hz.size())
        throw MeasError("table_frequency: the table is empty or ragged");
    Trace table{band.vctrl_v, band.freq_hz};
    return value_at(table, std::clamp(vctrl_v, table.t.front(), table.t.back()));
}

double scale_loop_band(LoopBand& band, const LoadedOscillation& loaded, double target_hz)
{
    double ratio = loaded.freq_hz / table_frequency(band, loaded.vctrl_v);
    if (!std::isfinite(ratio) || std::fabs(ratio - 1) > scale_most)
        throw MeasError("scale_loop_band: the loaded oscillator runs " + format("%.3f", 100 * (ratio - 1)) +
                        "% off the table, more than " + format("%.0f", 100 * scale_most) + "%");
    for (double& f : band.freq_hz)
        f *= ratio;
    solve_band_lock(band, target_hz);
    return ratio;
}

}  // namespace thudra
