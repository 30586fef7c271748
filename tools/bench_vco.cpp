// Oscillator bench
#include "bench_vco.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <limits>
#include <mutex>
#include <stdexcept>
#include <thread>

#include "../meas/meas.h"

namespace thudra {

namespace {

constexpr double swing_least_v = 0.05;
constexpr double spread_most = 0.1;
constexpr double same_point_v = 1e-6;

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}  // namespace

std::string mode_fault(const LoopPoint& point, VcoMode mode)
{
    if (!(point.swing_v >= swing_least_v))
        return "swing " + format("%.3f", point.swing_v) + " V is under " + format("%.2f", swing_least_v) + " V";
    if (!std::isfinite(point.freq_hz))
        return "fewer than 3 rising crossings in the window";
    if (point.period_spread > spread_most)
        return "periods spread by " + format("%.0f", 100 * point.period_spread) + "%";
    if (point.phase == TankPhase::unclear)
        return "tank phase unclear, correlation " + format("%.2f", point.correlation);
    if (mode == VcoMode::low && point.phase != TankPhase::in_phase)
        return "tanks opposed (high mode), correlation " + format("%.2f", point.correlation);
    if (mode == VcoMode::high && point.phase != TankPhase::opposed)
        return "tanks in phase (low mode), correlation " + format("%.2f", point.correlation);
    return "";
}

LocalKvco local_kvco(const std::vector<double>& vctrl_v, const std::vector<double>& freq_hz, double first_v,
                     double last_v)
{
    if (vctrl_v.empty() || vctrl_v.size() != freq_hz.size())
        throw MeasError("local_kvco: " + std::to_string(vctrl_v.size()) + " vctrl points against " +
                        std::to_string(freq_hz.size()) + " frequencies");
    for (std::size_t i = 0; i < vctrl_v.size(); ++i) {
        if (!std::isfinite(vctrl_v[i]) || !std::isfinite(freq_hz[i]))
            throw MeasError("local_kvco: non-finite table entry at point " + std::to_string(i));
        if (i > 0 && !(vctrl_v[i] > vctrl_v[i - 1]))
            throw MeasError("local_kvco: vctrl is not strictly increasing at point " + std::to_string(i));
    }

    // Find the range ends among the table points
    auto index_of = [&](double vctrl) {
        for (std::size_t i = 0; i < vctrl_v.size(); ++i)
            if (std::fabs(vctrl_v[i] - vctrl) < same_point_v)
                return i;
        throw MeasError("local_kvco: no table point at " + format("%.3f", vctrl) + " V");
    };
    std::size_t first = index_of(first_v);
    std::size_t last = index_of(last_v);
    if (last <= first)
        throw MeasError("local_kvco: fewer than two table points from " + format("%.3f", first_v) + " to " +
                        format("%.3f", last_v) + " V");

    // Take the slope of every segment
    LocalKvco out;
    out.mean_hz_per_v = (freq_hz[last] - freq_hz[first]) / (vctrl_v[last] - vctrl_v[first]);
    if (!(out.mean_hz_per_v > 0))
        throw MeasError("local_kvco: the table does not rise from " + format("%.3f", first_v) + " to " +
                        format("%.3f", last_v) + " V");
    for (std::size_t i = first; i < last; ++i) {
        double slope = (freq_hz[i + 1] - freq_hz[i]) / (vctrl_v[i + 1] - vctrl_v[i]);
        if (i == first || slope < out.min_hz_per_v) {
            out.min_hz_per_v = slope;
            out.min_segment = i;
        }
        if (i == first || slope > out.max_hz_per_v) {
            out.max_hz_per_v = slope;
            out.max_segment = i;
        }
    }
    double deviation = std::max(out.max_hz_per_v - out.mean_hz_per_v, out.mean_hz_per_v - out.min_hz_per_v);
    out.spread_pct = 100 * deviation / out.mean_hz_per_v;
    return out;
}

int bisect_nearest_code(int count, double target_hz, const std::function<double(int)>& frequency_at)
{
    if (count < 1 || !std::isfinite(target_hz))
        throw MeasError("bisect_nearest_code: no codes or no target");

    // Keep f(below) >= target > f(above), with code -1 above every frequency and code count below
    std::vector<std::pair<int, double>> tried;
    int below = -1;
    int above = count;
    double below_hz = 0;
    double above_hz = 0;
    while (above - below > 1) {
        int code = (below + above) / 2;
        double f = frequency_at(code);
        if (!std::isfinite(f))
            return -1;
        tried.emplace_back(code, f);
        if (f >= target_hz) {
            below = code;
            below_hz = f;
        } else {
            above = code;
            above_hz = f;
        }
    }

    // Give up unless every tried code lies below the ones before it in frequency
    std::sort(tried.begin(), tried.end());
    for (std::size_t i = 1; i < tried.size(); ++i)
        if (!(tried[i].second < tried[i - 1].second))
            return -1;

    if (below < 0)
        return above;
    if (above >= count)
        return below;
    return std::fabs(above_hz - target_hz) < std::fabs(below_hz - target_hz) ? above : below;
}

}  // namespace thudra

namespace {

using thudra::Corner;
using thudra::LoopPoint;
using thudra::Params;
using thudra::VcoMode;

constexpr int code_count = 16;
constexpr int workers_most = 3;
const double not_measured = std::numeric_limits<double>::quiet_NaN();

// Coverage rows, and the local gain of the search code every 0.05 V between them
const std::vector<double> row_vctrl = {0.3, 0.6, 0.9};
constexpr double kvco_first_v = 0.3;
constexpr double kvco_last_v = 0.9;
constexpr double kvco_step_v = 0.05;
const std::vector<double> cap_vctrl = {0.3, 0.6, 0.9};

struct ModeRun {
    VcoMode mode;
    int steering;           // deck parameter: 0 pair A, 1 pair B
    const char* tag;
    double search_hz;       // the band search aims 0.25% below the channel
    double stop_s;          // transient length
    double step_s;          // largest step, 1/50 of the shortest period at the fast corner
    double measure_s;       // window before the stop time, about 10 cycles
};

// Runs of 8 ns (low) and 7 ns (high) agree with 12 ns and 10 ns runs within 0.3 MHz at typical and cost 30%
// less
const ModeRun mode_runs[2] = {
    {VcoMode::low, 0, "low", 2.50e9 * 0.9975, 8e-9, 6.8e-12, 4e-9},
    {VcoMode::high, 1, "high", 3.40e9 * 0.9975, 7e-9, 5e-12, 3.5e-9},
};

// Mode-start runs at code 8 and vctrl 0.6 V. Each starts from the operating point at its rest code, which
// stands for the pass through tail code 0: a tail step is common mode and leaves the tank at rest.
struct StartRun {
    const char* tag;
    const char* figure;
    VcoMode mode;           // wanted mode, and the steering: pair A for low, pair B for high
    int first_code;         // tail code at rest, stepped to 7 at start_step_s
    double kick_tank1_a;
    double kick_tank2_a;
    double stop_s;
    double measure_s;       // window before the stop time, about 20 cycles
};

// The 1 mA pulse into tank 1 alone excites both modes equally and stands in for the noise that starts a real
// tank. Without it a start grows from round-off: the low mode builds 2 mV in 20 ns at code 3, so the mode is
// chosen at code 7, and pair B takes 45 ns. Pair A from the high mode takes the tuning runs' kick.
const StartRun start_runs[3] = {
    {"low", "vco_start_low_mhz", VcoMode::low, 3, 1e-3, 0.0, 45e-9, 8e-9},
    {"high", "vco_start_high_mhz", VcoMode::high, 7, 1e-3, 0.0, 25e-9, 6e-9},
    {"pair_a_from_high", "vco_start_pair_a_from_high_mhz", VcoMode::low, 7, 10e-3, -10e-3, 25e-9, 8e-9},
};

constexpr int start_bank_code = 8;
constexpr double start_vctrl = 0.6;
constexpr double start_step_s = 20e-9;
constexpr double start_time_step_s = 4.8e-12;   // 50 steps a cycle at 4.1 GHz
constexpr double start_swing_v = 0.1;

const char* mode_tag(VcoMode mode)
{
    return mode == VcoMode::low ? "low" : "high";
}

int steering(VcoMode mode)
{
    return mode == VcoMode::low ? 0 : 1;
}

int millivolts(double vctrl)
{
    return static_cast<int>(std::floor(1000 * vctrl + 0.5));
}

// Reference current, 100 uA at 27 C and PTAT like the bias block's
double ibias_ptat(const Corner& corner)
{
    return 100e-6 * (corner.temp + 273.15) / 300.15;
}

// One ngspice run of a bench deck
struct DeckRun {
    std::string deck;
    std::string name;
    Params params;
};

// Threads for the ngspice runs: THUDRA_VCO_THREADS (1 to 3), 3 without it
int worker_count()
{
    const char* text = std::getenv("THUDRA_VCO_THREADS");
    if (text == nullptr || *text == '\0')
        return workers_most;
    char* end = nullptr;
    long count = std::strtol(text, &end, 10);
    if (*end != '\0' || count < 1 || count > workers_most)
        throw std::runtime_error(std::string("bench_vco: THUDRA_VCO_THREADS must be 1 to 3, not '") + text + "'");
    return static_cast<int>(count);
}

// Run independent decks on worker_count() threads; the first failure is thrown once all have ended
void run_decks(const Corner& corner, const std::vector<DeckRun>& runs)
{
    thudra::prepare_run_folder(corner);
    std::atomic<std::size_t> next{0};
    std::mutex guard;
    std::exception_ptr failure;
    thudra::CpuTally* tally = thudra::CpuTally::current();
    auto work = [&]() {
        thudra::CpuTally::Adopt counted(tally);
        for (std::size_t i = next++; i < runs.size(); i = next++) {
            try {
                thudra::run_bench_deck(corner, runs[i].deck, runs[i].name, runs[i].params);
            } catch (...) {
                std::lock_guard<std::mutex> lock(guard);
                if (!failure)
                    failure = std::current_exception();
            }
        }
    };
    std::vector<std::thread> workers;
    for (int i = 0, count = worker_count(); i < count; ++i)
        workers.emplace_back(work);
    for (auto& worker : workers)
        worker.join();
    if (failure)
        std::rethrow_exception(failure);
}

std::string tune_file(VcoMode mode, int code, double vctrl)
{
    return "vco_tune_m" + std::to_string(steering(mode)) + "_c" + std::to_string(code) + "_v" +
           std::to_string(millivolts(vctrl)) + ".txt";
}

std::string vce_file(VcoMode mode, int code, double vctrl)
{
    std::string file = tune_file(mode, code, vctrl);
    return file.substr(0, file.size() - 4) + "_vce.txt";
}

// Tuning run of codes first to last over vctrl points first_v to last_v; old files are removed first, so that
// a point ngspice did not write cannot be read from an earlier run
DeckRun tune_run(const Corner& corner, const ModeRun& run, int first_code, int last_code, double first_v,
                 double last_v, const std::string& name)
{
    for (int code = first_code; code <= last_code; ++code)
        for (double v = first_v; v < last_v + 0.5 * kvco_step_v; v += kvco_step_v) {
            std::remove(thudra::run_path(corner, tune_file(run.mode, code, v)).c_str());
            std::remove(thudra::run_path(corner, vce_file(run.mode, code, v)).c_str());
        }
    return {"vco_tune", name,
            {{"mode", std::to_string(run.steering)},
             {"cfirst", std::to_string(first_code)},
             {"clast", std::to_string(last_code)},
             {"vfirst", thudra::spice_number(first_v)},
             {"vlast", thudra::spice_number(last_v)},
             {"vstep", thudra::spice_number(kvco_step_v)},
             {"tstop", thudra::spice_number(run.stop_s)},
             {"tstep", thudra::spice_number(run.step_s)},
             {"tc", thudra::spice_number(corner.temp)}}};
}

// Read one tuning point, naming it when the file is missing or garbled
LoopPoint read_point(const Corner& corner, const std::string& file, double measure_s)
{
    try {
        return thudra::read_loop_point(thudra::run_path(corner, file), measure_s);
    } catch (const thudra::MeasError& error) {
        throw std::runtime_error("bench_vco: " + file + ": " + error.what());
    }
}

// Frequency of a point in the wanted mode, or NaN with the reason printed
double mode_frequency(const LoopPoint& point, VcoMode mode, int code, double vctrl)
{
    std::string fault = thudra::mode_fault(point, mode);
    if (fault.empty())
        return point.freq_hz;
    std::fprintf(stderr, "bench_vco: %s mode code %d at %.2f V: not in the mode (%s)\n", mode_tag(mode), code,
                 vctrl, fault.c_str());
    return not_measured;
}

// Small-signal capacitance at vctrl, from .ac at 1 MHz on the biased core (no kick)
DeckRun capacitance_run(const Corner& corner, VcoMode mode)
{
    return {"vco_cvctrl", std::string("vco_cvctrl_") + mode_tag(mode),
            {{"mode", std::to_string(steering(mode))},
             {"code", "8"},
             {"vfirst", thudra::spice_number(cap_vctrl.front())},
             {"vlast", thudra::spice_number(cap_vctrl.back())},
             {"vstep", thudra::spice_number(cap_vctrl[1] - cap_vctrl[0])},
             {"tc", thudra::spice_number(corner.temp)}}};
}

std::vector<double> read_capacitance(const Corner& corner, VcoMode mode)
{
    std::string log = thudra::run_path(corner, std::string("vco_cvctrl_") + mode_tag(mode) + ".log");
    std::vector<double> capacitance;
    for (double vctrl : cap_vctrl) {
        double value = thudra::read_echo_value(log, "cvctrl_f_" + std::to_string(millivolts(vctrl)));
        if (!(value > 0))
            throw std::runtime_error("bench_vco: vctrl capacitance " + thudra::spice_number(value) + " F is not positive");
        capacitance.push_back(value);
    }
    return capacitance;
}

std::size_t row_index(double vctrl)
{
    for (std::size_t i = 0; i < row_vctrl.size(); ++i)
        if (std::fabs(row_vctrl[i] - vctrl) < 1e-9)
            return i;
    throw std::logic_error("bench_vco: no row at " + std::to_string(vctrl));
}

struct ModeFigures {
    double fmin_hz = not_measured;
    double fmax_hz = not_measured;
    double overlap_min_pct = not_measured;
    double span_min_steps = not_measured;
    double kvco_middle_hz_per_v = not_measured;
    double kvco_band_hz_per_v = not_measured;
};

// Coverage over 0.3 to 0.9 V; a code adds capacitance, so code + 1 tunes lower
ModeFigures mode_figures(const std::vector<std::vector<double>>& freq, double band_hz)
{
    std::size_t lo = row_index(0.3), mid = row_index(0.6), hi = row_index(0.9);
    ModeFigures out;
    out.fmin_hz = 1e300;
    out.fmax_hz = -1e300;
    bool failed = false;
    for (int code = 0; code < code_count; ++code)
        for (std::size_t p : {lo, mid, hi}) {
            double f = freq[code][p];
            if (!std::isfinite(f)) {
                failed = true;
                continue;
            }
            out.fmin_hz = std::min(out.fmin_hz, f);
            out.fmax_hz = std::max(out.fmax_hz, f);
        }

    out.overlap_min_pct = 1e300;
    out.span_min_steps = 1e300;
    for (int code = 0; code + 1 < code_count; ++code) {
        double step = freq[code][mid] - freq[code + 1][mid];
        double overlap = freq[code + 1][hi] - freq[code][lo];
        double pct = 100.0 * overlap / step;
        double span = 0.5 * ((freq[code][hi] - freq[code][lo]) + (freq[code + 1][hi] - freq[code + 1][lo])) / step;
        if (!std::isfinite(pct) || step <= 0)
            failed = true;
        else {
            out.overlap_min_pct = std::min(out.overlap_min_pct, pct);
            out.span_min_steps = std::min(out.span_min_steps, span);
        }
    }
    // Mark a mode with a missing point as failing in every coverage figure
    if (failed) {
        out.overlap_min_pct = -100.0;
        out.span_min_steps = 0.0;
    }

    out.kvco_middle_hz_per_v = (freq[8][hi] - freq[8][lo]) / 0.6;

    // Loop band: the code whose 0.6 V frequency is nearest the channel
    int best = 0;
    for (int code = 1; code < code_count; ++code)
        if (std::fabs(freq[code][mid] - band_hz) < std::fabs(freq[best][mid] - band_hz))
            best = code;
    out.kvco_band_hz_per_v = (freq[best][hi] - freq[best][lo]) / 0.6;
    std::fprintf(stderr, "bench_vco: band %.0f MHz at code %d\n", band_hz / 1e6, best);
    return out;
}

// Start run of the vco_start deck; its file is named by steering and rest code
DeckRun start_run(const Corner& corner, const StartRun& run)
{
    std::remove(thudra::run_path(corner, "vco_start_m" + std::to_string(steering(run.mode)) + "_s" +
                                             std::to_string(run.first_code) + ".txt")
                    .c_str());
    return {"vco_start", std::string("vco_start_") + run.tag,
            {{"mode", std::to_string(steering(run.mode))},
             {"start", std::to_string(run.first_code)},
             {"kick1", thudra::spice_number(run.kick_tank1_a)},
             {"kick2", thudra::spice_number(run.kick_tank2_a)},
             {"code", std::to_string(start_bank_code)},
             {"vc", thudra::spice_number(start_vctrl)},
             {"tswitch", thudra::spice_number(start_step_s)},
             {"tstop", thudra::spice_number(run.stop_s)},
             {"tstep", thudra::spice_number(start_time_step_s)},
             {"tc", thudra::spice_number(corner.temp)}}};
}

// 1 when a start ended in the wanted mode with a full swing
double start_ok(const LoopPoint& point, VcoMode mode)
{
    return thudra::mode_fault(point, mode).empty() && point.swing_v > start_swing_v ? 1.0 : 0.0;
}

// Mean of the tank 1 nodes over the last measure_s of a point
double common_mode(const Corner& corner, const std::string& file, double measure_s)
{
    auto traces = thudra::read_wrdata(thudra::run_path(corner, file), 5);
    double t1 = traces[0].t.back();
    double t0 = t1 - measure_s;
    return 0.5 * (thudra::mean_over(traces[0], t0, t1) + thudra::mean_over(traces[1], t0, t1));
}

}  // namespace

void bench_vco(const thudra::Corner& corner, thudra::Figures& figures, VcoFit& fit)
{
    std::fprintf(stderr, "bench_vco: corner %s\n", corner.name.c_str());
    thudra::CpuTally cpu;

    fit = VcoFit();
    fit.vctrl_v = row_vctrl;
    fit.ibias_a = ibias_ptat(corner);
    double vce_max = -1e300;
    double power_w = 0;

    // Tune every code of both modes at the coverage rows
    std::vector<DeckRun> runs;
    for (const auto& run : mode_runs)
        for (double vctrl : row_vctrl)
            runs.push_back(tune_run(corner, run, 0, code_count - 1, vctrl, vctrl,
                                    std::string("vco_tune_") + run.tag + "_v" + std::to_string(millivolts(vctrl))));
    std::fprintf(stderr, "bench_vco: every code at 0.3, 0.6 and 0.9 V in both modes\n");
    run_decks(corner, runs);

    // Read the rows, telling the modes apart by the tanks' phase
    for (const auto& run : mode_runs) {
        auto& freq = run.mode == VcoMode::low ? fit.low_hz : fit.high_hz;
        double& swing_min = run.mode == VcoMode::low ? fit.swing_min_low_v : fit.swing_min_high_v;
        swing_min = 1e300;
        freq.assign(code_count, std::vector<double>(row_vctrl.size(), not_measured));
        for (int code = 0; code < code_count; ++code)
            for (std::size_t p = 0; p < row_vctrl.size(); ++p) {
                double vctrl = row_vctrl[p];
                LoopPoint point = read_point(corner, tune_file(run.mode, code, vctrl), run.measure_s);
                freq[code][p] = mode_frequency(point, run.mode, code, vctrl);
                swing_min = std::min(swing_min, point.swing_v);
                vce_max = std::max(vce_max, thudra::max_vce(corner, vce_file(run.mode, code, vctrl), 4));
                if (code == 8 && std::fabs(vctrl - 0.6) < 1e-9) {
                    (run.mode == VcoMode::low ? fit.swing_low_v : fit.swing_high_v) = point.swing_v;
                    (run.mode == VcoMode::low ? fit.common_mode_low_v : fit.common_mode_high_v) =
                        common_mode(corner, tune_file(run.mode, code, vctrl), run.measure_s);
                    power_w = std::max(power_w, point.supply_a * corner.vdd25);
                }
            }
    }

    // Pick each mode's search code, the one nearest its target at 0.6 V
    std::size_t middle = row_index(0.6);
    for (const auto& run : mode_runs) {
        const auto& freq = run.mode == VcoMode::low ? fit.low_hz : fit.high_hz;
        std::vector<double> middle_hz;
        for (int code = 0; code < code_count; ++code)
            middle_hz.push_back(freq[code][middle]);
        int code;
        try {
            code = thudra::nearest_code(middle_hz, run.search_hz);
        } catch (const thudra::MeasError& error) {
            throw std::runtime_error(std::string("bench_vco: ") + run.tag + " mode: " + error.what());
        }
        (run.mode == VcoMode::low ? fit.low_search_code : fit.high_search_code) = code;
        std::fprintf(stderr, "bench_vco: %s mode search code %d, %.2f MHz at 0.60 V\n", run.tag, code,
                     middle_hz[code] / 1e6);
    }

    // Tune the search codes between the rows, and run the capacitance and start decks alongside
    runs.clear();
    for (const auto& run : mode_runs) {
        int code = run.mode == VcoMode::low ? fit.low_search_code : fit.high_search_code;
        runs.push_back(tune_run(corner, run, code, code, 0.35, 0.55, std::string("vco_kvco_") + run.tag + "_lower"));
        runs.push_back(tune_run(corner, run, code, code, 0.65, 0.85, std::string("vco_kvco_") + run.tag + "_upper"));
    }
    for (const auto& run : start_runs)
        runs.push_back(start_run(corner, run));
    for (VcoMode mode : {VcoMode::low, VcoMode::high})
        runs.push_back(capacitance_run(corner, mode));
    std::fprintf(stderr, "bench_vco: search codes every %.2f V, vctrl capacitance and mode starts\n", kvco_step_v);
    run_decks(corner, runs);

    // Reduce each search code's table to its local gain
    int points = static_cast<int>(std::floor((kvco_last_v - kvco_first_v) / kvco_step_v + 0.5)) + 1;
    for (int k = 0; k < points; ++k)
        fit.kvco_vctrl_v.push_back(kvco_first_v + k * kvco_step_v);
    thudra::LocalKvco local[2];
    for (const auto& run : mode_runs) {
        int code = run.mode == VcoMode::low ? fit.low_search_code : fit.high_search_code;
        auto& table = run.mode == VcoMode::low ? fit.low_search_hz : fit.high_search_hz;
        double& swing_min = run.mode == VcoMode::low ? fit.swing_min_low_v : fit.swing_min_high_v;
        bool complete = true;
        for (double vctrl : fit.kvco_vctrl_v) {
            LoopPoint point = read_point(corner, tune_file(run.mode, code, vctrl), run.measure_s);
            double f = mode_frequency(point, run.mode, code, vctrl);
            swing_min = std::min(swing_min, point.swing_v);
            vce_max = std::max(vce_max, thudra::max_vce(corner, vce_file(run.mode, code, vctrl), 4));
            std::fprintf(stderr, "bench_vco: %s mode code %d at %.2f V: %.2f MHz, swing %.3f V, correlation %.2f\n",
                         run.tag, code, vctrl, f / 1e6, point.swing_v, point.correlation);
            complete = complete && std::isfinite(f);
            table.push_back(f);
        }
        if (!complete)
            throw std::runtime_error(std::string("bench_vco: ") + run.tag + " mode search code " +
                                     std::to_string(code) + " leaves its mode between 0.3 and 0.9 V");
        thudra::LocalKvco& gain = local[run.mode == VcoMode::low ? 0 : 1];
        try {
            gain = thudra::local_kvco(fit.kvco_vctrl_v, table, kvco_first_v, kvco_last_v);
        } catch (const thudra::MeasError& error) {
            throw std::runtime_error(std::string("bench_vco: ") + run.tag + " mode: " + error.what());
        }
        std::fprintf(stderr, "bench_vco: %s mode local Kvco %.1f to %.1f MHz/V (%.2f to %.2f V and %.2f to %.2f V),"
                     " mean %.1f MHz/V, spread %.1f%%\n", run.tag, gain.min_hz_per_v / 1e6,
                     gain.max_hz_per_v / 1e6, fit.kvco_vctrl_v[gain.min_segment],
                     fit.kvco_vctrl_v[gain.min_segment + 1], fit.kvco_vctrl_v[gain.max_segment],
                     fit.kvco_vctrl_v[gain.max_segment + 1], gain.mean_hz_per_v / 1e6, gain.spread_pct);
    }

    // Reduce the rows to the coverage figures
    ModeFigures low = mode_figures(fit.low_hz, 2.50e9);
    ModeFigures high = mode_figures(fit.high_hz, 3.40e9);
    std::fprintf(stderr, "bench_vco: Kvco at code 8: low %.1f MHz/V, high %.1f MHz/V\n",
                 low.kvco_middle_hz_per_v / 1e6, high.kvco_middle_hz_per_v / 1e6);

    // Read the vctrl capacitance
    fit.cvctrl_v = cap_vctrl;
    fit.cvctrl_low_f = read_capacitance(corner, VcoMode::low);
    fit.cvctrl_high_f = read_capacitance(corner, VcoMode::high);
    for (std::size_t i = 0; i < cap_vctrl.size(); ++i)
        std::fprintf(stderr, "bench_vco: vctrl %.1f V: %.3f pF low, %.3f pF high\n", cap_vctrl[i],
                     fit.cvctrl_low_f[i] * 1e12, fit.cvctrl_high_f[i] * 1e12);

    figures.set("vco_low_fmin_mhz", low.fmin_hz / 1e6);
    figures.set("vco_low_fmax_mhz", low.fmax_hz / 1e6);
    figures.set("vco_high_fmin_mhz", high.fmin_hz / 1e6);
    figures.set("vco_high_fmax_mhz", high.fmax_hz / 1e6);
    figures.set("vco_overlap_min_pct", std::min(low.overlap_min_pct, high.overlap_min_pct));
    figures.set("vco_span_low_steps", low.span_min_steps);
    figures.set("vco_span_high_steps", high.span_min_steps);
    figures.set("vco_kvco_high_mhz_per_v", high.kvco_band_hz_per_v / 1e6);
    figures.set("vco_kvco_low_mhz_per_v", low.kvco_band_hz_per_v / 1e6);
    figures.set("vco_kvco_local_low_min_mhz_per_v", local[0].min_hz_per_v / 1e6);
    figures.set("vco_kvco_local_low_max_mhz_per_v", local[0].max_hz_per_v / 1e6);
    figures.set("vco_kvco_local_low_mean_mhz_per_v", local[0].mean_hz_per_v / 1e6);
    figures.set("vco_kvco_local_low_spread_pct", local[0].spread_pct);
    figures.set("vco_kvco_local_high_min_mhz_per_v", local[1].min_hz_per_v / 1e6);
    figures.set("vco_kvco_local_high_max_mhz_per_v", local[1].max_hz_per_v / 1e6);
    figures.set("vco_kvco_local_high_mean_mhz_per_v", local[1].mean_hz_per_v / 1e6);
    figures.set("vco_kvco_local_high_spread_pct", local[1].spread_pct);
    figures.set("vco_swing_min_low_v", fit.swing_min_low_v);
    figures.set("vco_swing_min_high_v", fit.swing_min_high_v);
    figures.set("vco_cvctrl_high_pf", fit.cvctrl_high_f[1] * 1e12);
    figures.set("vco_cvctrl_low_pf", fit.cvctrl_low_f[1] * 1e12);
    figures.set("vco_power_mw", power_w * 1e3);
    figures.set("hbt_vce_vco_v", vce_max);

    // Read the mode starts
    for (std::size_t i = 0; i < 3; ++i) {
        const StartRun& run = start_runs[i];
        std::string file = "vco_start_m" + std::to_string(steering(run.mode)) + "_s" +
                           std::to_string(run.first_code) + ".txt";
        LoopPoint point = read_point(corner, file, run.measure_s);
        std::string fault = thudra::mode_fault(point, run.mode);
        if (fault.empty()) {
            figures.set(run.figure, point.freq_hz / 1e6);
            std::fprintf(stderr, "bench_vco: start %s: %.1f MHz, swing %.3f V, %s mode\n", run.tag,
                         point.freq_hz / 1e6, point.swing_v, mode_tag(run.mode));
        } else {
            std::fprintf(stderr, "bench_vco: start %s: not in the %s mode (%s)\n", run.tag, mode_tag(run.mode),
                         fault.c_str());
        }
        if (i < 2)
            figures.set(i == 0 ? "vco_start_low_ok" : "vco_start_high_ok", start_ok(point, run.mode));
    }
    std::fprintf(stderr, "bench_vco: %.1f s CPU in ngspice\n", cpu.seconds());
}

VcoGain measure_vco_gain(const thudra::Corner& corner, double target_hz)
{
    const ModeRun& run = mode_runs[1];
    VcoGain gain;

    // Bisect the high-mode codes at 0.6 V, one run a code tried
    // Codes tried by bisection give the code that a run of all 16 gives whenever the frequency falls with every
    // code, as the band overlap row requires at 0.6 V, and cost five runs of one point instead of 16.
    std::fprintf(stderr, "bench_vco: high-mode codes at 0.60 V for the gain, by bisection\n");
    std::vector<double> middle_hz(code_count, not_measured);
    auto tune_code = [&](int code) {
        run_decks(corner, {tune_run(corner, run, code, code, 0.6, 0.6, "vco_gain_c" + std::to_string(code))});
        middle_hz[code] = mode_frequency(read_point(corner, tune_file(run.mode, code, 0.6), run.measure_s), run.mode,
                                         code, 0.6);
        std::fprintf(stderr, "bench_vco: high mode code %d at 0.60 V: %.2f MHz\n", code, middle_hz[code] / 1e6);
        return middle_hz[code];
    };
    gain.code = thudra::bisect_nearest_code(code_count, target_hz, tune_code);

    // Scan every code when the bisection met a code out of the mode or a table that does not fall
    if (gain.code < 0) {
        std::fprintf(stderr, "bench_vco: the bisection cannot decide, so every high-mode code is tuned at 0.60 V\n");
        run_decks(corner, {tune_run(corner, run, 0, code_count - 1, 0.6, 0.6, "vco_gain_codes")});
        for (int code = 0; code < code_count; ++code)
            middle_hz[code] = mode_frequency(read_point(corner, tune_file(run.mode, code, 0.6), run.measure_s),
                                             run.mode, code, 0.6);
        try {
            gain.code = thudra::nearest_code(middle_hz, target_hz);
        } catch (const thudra::MeasError&) {
            throw std::runtime_error("bench_vco: no high-mode code oscillates at 0.6 V");
        }
    }
    gain.freq_hz[1] = middle_hz[gain.code];

    // Tune that code at 0.3 and 0.9 V
    DeckRun ends = tune_run(corner, run, gain.code, gain.code, 0.3, 0.9, "vco_gain_code");
    for (auto& param : ends.params)
        if (param.first == "vstep")
            param.second = thudra::spice_number(0.6);
    run_decks(corner, {ends});
    for (int i : {0, 2}) {
        double vctrl = gain.vctrl_v[i];
        gain.freq_hz[i] = mode_frequency(read_point(corner, tune_file(run.mode, gain.code, vctrl), run.measure_s),
                                         run.mode, gain.code, vctrl);
        if (!std::isfinite(gain.freq_hz[i]))
            throw std::runtime_error("bench_vco: code " + std::to_string(gain.code) + " leaves the high mode at " +
                                     std::to_string(vctrl) + " V");
    }
    gain.kvco_hz_per_v = (gain.freq_hz[2] - gain.freq_hz[0]) / (gain.vctrl_v[2] - gain.vctrl_v[0]);
    std::fprintf(stderr, "bench_vco: code %d: %.1f, %.1f and %.1f MHz at 0.3, 0.6 and 0.9 V, Kvco %.1f MHz/V\n",
                 gain.code, gain.freq_hz[0] / 1e6, gain.freq_hz[1] / 1e6, gain.freq_hz[2] / 1e6,
                 gain.kvco_hz_per_v / 1e6);
    return gain;
}

namespace thudra {

std::vector<std::vector<double>> tune_codes_fine(const Corner& corner, VcoMode mode, const std::vector<int>& codes)
{
    const ModeRun& run = mode_runs[mode == VcoMode::low ? 0 : 1];
    std::vector<DeckRun> runs;
    for (int code : codes) {
        if (code < 0 || code >= code_count)
            throw std::runtime_error("bench_vco: no bank code " + std::to_string(code));
        // Leave out the row points, which the coverage runs have tuned already
        std::string name = std::string("vco_fine_") + run.tag + "_c" + std::to_string(code);
        runs.push_back(tune_run(corner, run, code, code, row_vctrl[0] + kvco_step_v, row_vctrl[1] - kvco_step_v,
                                name + "_lower"));
        runs.push_back(tune_run(corner, run, code, code, row_vctrl[1] + kvco_step_v, row_vctrl[2] - kvco_step_v,
                                name + "_upper"));
    }
    run_decks(corner, runs);

    int points = static_cast<int>(std::floor((kvco_last_v - kvco_first_v) / kvco_step_v + 0.5)) + 1;
    std::vector<std::vector<double>> tables;
    for (int code : codes) {
        std::vector<double> table;
        for (int k = 0; k < points; ++k) {
            double vctrl = kvco_first_v + k * kvco_step_v;
            LoopPoint point = read_point(corner, tune_file(mode, code, vctrl), run.measure_s);
            table.push_back(mode_frequency(point, mode, code, vctrl));
        }
        tables.push_back(table);
    }
    return tables;
}

}  // namespace thudra
