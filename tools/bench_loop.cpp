// Block, pump and loop benches
#include "bench_loop.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/resource.h>

#include "../meas/meas.h"
#include "bench_bias.h"
#include "bench_divider.h"
#include "bench_pump.h"
#include "bench_vco.h"

namespace thudra {
namespace {

// Channel and start of the loop run
constexpr double reference_hz = 125e6;
constexpr double reference_period_s = 1.0 / reference_hz;
constexpr int channel_integer = 27;
constexpr int channel_fraction = 209715;          // 0.2 in 20 bits
constexpr double channel_n = channel_integer + channel_fraction / 1048576.0;
constexpr int pump_code = 20;
constexpr double start_offset_v = 0.05;
constexpr double start_phase_s = 0.5e-9;          // reference edge after the divider edge
constexpr int warm_edges = 12;                    // divider edges under preset before release
constexpr double warm_settle_s = 30e-9;           // behavioural run: modulator filled
constexpr double place_transistor_s = 46.5e-9;    // transistor run: modulator filled, first reference low
constexpr int settle_cycles = 256;
constexpr int window_cycles = 64;
constexpr int counted_cycles = 10;

// The divider registers P on its output edge, so the value present at an edge sets the period that edge starts
constexpr int modulus_latency = 0;

// CPU seconds of finished child processes, so ngspice's own time
double child_cpu_s()
{
    struct rusage usage;
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}



// Oscillator table of the chosen band, as the fit measured it
struct Band {
    int code = -1;
    std::vector<double> vctrl_v;
    std::vector<double> freq_hz;
    double lock_v = 0;
    double cvctrl_f = 0;
};

double table_frequency(const Band& band, double vctrl)
{
    const auto& v = band.vctrl_v;
    const auto& f = band.freq_hz;
    if (vctrl <= v.front()) return f.front();
    if (vctrl >= v.back()) return f.back();
    std::size_t k = 1;
    while (v[k] < vctrl) ++k;
    double share = (vctrl - v[k - 1]) / (v[k] - v[k - 1]);
    return f[k - 1] + share * (f[k] - f[k - 1]);
}

// Pick the high-mode code whose middle sits nearest the channel, as the band search aims
Band choose_band(const VcoFit& fit, double target_hz)
{
    if (fit.vctrl_v.size() < 3 || fit.high_hz.empty())
        throw std::runtime_error("loop: the oscillator fit has no high-mode table");
    Band band;
    band.vctrl_v = fit.vctrl_v;
    double best = 1e300;
    for (std::size_t code = 0; code < fit.high_hz.size(); ++code) {
        Band trial;
        trial.vctrl_v = fit.vctrl_v;
        trial.freq_hz = fit.high_hz[code];
        double miss = std::fabs(table_frequency(trial, 0.6) - target_hz);
        if (miss < best) {
            best = miss;
            band.code = static_cast<int>(code);
            band.freq_hz = fit.high_hz[code];
        }
    }

    // Solve the table for the lock voltage on a rising segment; the varactor flattens past about 0.9 V, where the
    // table may fall by a few kHz, and the loop never goes there
    const auto& v = band.vctrl_v;
    const auto& f = band.freq_hz;
    for (std::size_t k = 1; k < v.size() && band.lock_v <= 0; ++k)
        if (f[k - 1] <= target_hz && target_hz <= f[k] && f[k] > f[k - 1])
            band.lock_v = v[k - 1] + (target_hz - f[k - 1]) / (f[k] - f[k - 1]) * (v[k] - v[k - 1]);
    if (band.lock_v <= 0)
        throw std::runtime_error("loop: the high mode's code " + std::to_string(band.code) + " does not reach " +
                                 spice_number(target_hz) + " Hz on a rising part of its table");

    // Take the vctrl capacitance nearest the lock voltage
    double nearest = 1e300;
    for (std::size_t k = 0; k < fit.cvctrl_v.size(); ++k) {
        double distance = std::fabs(fit.cvctrl_v[k] - band.lock_v);
        if (distance < nearest) {
            nearest = distance;
            band.cvctrl_f = fit.cvctrl_high_f.at(k);
        }
    }
    if (band.cvctrl_f <= 0)
        throw std::runtime_error("loop: the oscillator fit has no vctrl capacitance");
    return band;
}

// Supplies, reference and the pump side shared by both runs
struct Stimulus {
    double ref_first_s = -1;    // first reference edge at the source, negative for none
    double release_s = 1;       // preset released
    double preset_v = 0.6;
    double stop_s = 0;
};

std::string common_lines(const Corner& corner, const Stimulus& stimulus, bool smooth_reference = false)
{
    std::ostringstream deck;
    deck << "* Supplies\n";
    deck << "Vvdd vdd 0 " << spice_number(corner.vdd) << "\n";
    deck << "Vvdd25 vdd25 0 " << spice_number(corner.vdd25) << "\n";
    deck << "* Bench drivers run on their own supply, outside the IP's power\n";
    deck << "Vbench vbench 0 " << spice_number(corner.vdd) << "\n";

    deck << "* Reference, 50 ps edges through 100 ohm and kit inverters\n";
    if (stimulus.ref_first_s > 0 && smooth_reference) {
        // A smooth source sets no breakpoints. The pulse source's corners stopped the long runs with "timestep
        // too small" about once a microsecond. tanh(56 sin) rises 10 to 90% in 50 ps, and the gate opens where
        // the sine is at its low peak, so the source starts without a step.
        deck << "Bref refdrive 0 v = " << spice_number(corner.vdd / 2) << " * (1 + tanh(56 * sin(2 * pi * "
             << spice_number(reference_hz) << " * (time - " << spice_number(stimulus.ref_first_s + 25e-12) << ")))) * (time > "
             << spice_number(stimulus.ref_first_s + 25e-12 - reference_period_s / 4) << " ? 1 : 0)\n";
    } else if (stimulus.ref_first_s > 0) {
        double high = reference_period_s / 2 - 50e-12;
        deck << "Vref refdrive 0 pulse(0 " << spice_number(corner.vdd) << " " << spice_number(stimulus.ref_first_s)
             << " 50p 50p " << spice_number(high) << " " << spice_number(reference_period_s) << ")\n";
    } else {
        deck << "Vref refdrive 0 0\n";
    }
    deck << "Rref refdrive refsrc 100\n";
    deck << "Xrefa refb refsrc vbench 0 sg13g2_inv_2\n";
    deck << "Xrefb ref refb vbench 0 sg13g2_inv_4\n";

    deck << "* Reset and preset from the bench sequence\n";
    deck << "Vrst rstdrive 0 pwl(0 " << spice_number(corner.vdd) << " 0.2n " << spice_number(corner.vdd) << " 0.25n 0 1n 0 1.05n "
         << spice_number(corner.vdd) << ")\n";
    deck << "Rrst rstdrive rstsrc 100\n";
    deck << "Xrstbuf rstn rstsrc vbench 0 sg13g2_buf_2\n";
    deck << "Vpre presetdrive 0 pwl(0 " << spice_number(corner.vdd) << " " << spice_number(stimulus.release_s) << " "
         << spice_number(corner.vdd) << " " << spice_number(stimulus.release_s + 50e-12) << " 0)\n";
    deck << "Rpre presetdrive presetsrc 100\n";
    deck << "Xprebuf preset presetsrc vbench 0 sg13g2_buf_2\n";
    deck << "Vpreset vpreset 0 " << spice_number(stimulus.preset_v) << "\n";
    deck << "* The transient's operating point can settle with the preset buffer at a rail, so start it at the preset\n";
    deck << ".nodeset v(vctrl)=" << spice_number(stimulus.preset_v) << "\n";

    return deck.str();
}

// Bias, phase detector, pump and filter of the settling run
std::string pump_side_lines()
{
    std::ostringstream deck;
    deck << "* Bias, phase detector, pump and filter\n";
    deck << "Xbias vdd vdd25 0 vdd ibias_cp ibias_vco ibias_cml ibias_out vpreset_ref bias\n";
    deck << "Xpfd ref div up upb dn dnb qwin early vdd 0 pfd\n";
    deck << "Xcp up upb dn dnb qwin cpout";
    for (int bit = 0; bit < 5; ++bit) deck << " " << bit_node(pump_code, bit);
    deck << " 0 0 0 0 0 0 preset vpreset ibias_cp vdd 0 cp\n";
    deck << "Xlf cpout vctrl 0 lf\n";
    return deck.str();
}

// Behavioural oscillator and divider of the settling run
// The oscillator is its measured table integrated into a phase in cycles. The divider stand-in places its
// edges where that phase passes the running sum of the modulator's moduli, shifted by the fitted delay.
std::string settling_lines(const Corner& corner, const Band& band, const std::vector<int>& moduli,
                           double delay_cycles, double high_cycles)
{
    std::ostringstream deck;
    deck << "* Oscillator stand-in: the chosen code's table and its vctrl capacitance\n";
    deck << "Bfreq freq 0 v = 1e-9 * pwl(v(vctrl)";
    for (std::size_t k = 0; k < band.vctrl_v.size(); ++k)
        deck << ", " << spice_number(band.vctrl_v[k]) << ", " << spice_number(band.freq_hz[k]);
    deck << ")\n";
    // Integrate on a capacitor: the XSPICE int model stopped the run with "timestep too small" at the reference
    // edges. The shunt only gives the operating point a path and leaks 2e-12 of the phase over the run.
    deck << "Bphase 0 phase i = v(freq)\n";
    deck << "Cphase phase 0 1n\n";
    deck << "Rphase phase 0 1e15\n";
    deck << ".ic v(phase)=0\n";
    deck << "Cvar vctrl 0 " << spice_number(band.cvctrl_f) << "\n";

    deck << "* Divider stand-in: the modulus sequence over the oscillator phase\n";
    deck << "Bdivider divsrc 0 v = pwl(v(phase), -1e9, 0";
    // The divider registers P on its own edge, so the period that an edge starts has the modulus present
    // before that edge. The first period, from reset, divides by 16.
    double boundary = delay_cycles + 16;
    const double edge = 0.05;
    for (int modulus : moduli) {
        double high = high_cycles;
        deck << "\n+ , " << spice_number(boundary - edge) << ", 0, " << spice_number(boundary) << ", " << spice_number(corner.vdd) << ", "
             << spice_number(boundary + high - edge) << ", " << spice_number(corner.vdd) << ", " << spice_number(boundary + high) << ", 0";
        boundary += modulus;
    }
    deck << ", 1e9, 0)\n";
    deck << "Xdivbuf divb divsrc vbench 0 sg13g2_inv_2\n";
    deck << "Xdivdrv div divb vbench 0 sg13g2_inv_4\n";

    deck << "* Bias outputs that only the transistor oscillator, divider and buffer use\n";
    deck << "Vload_vco ibias_vco 0 0.8\n";
    deck << "Vload_cml ibias_cml 0 0.8\n";
    deck << "Vload_out ibias_out 0 0.8\n";
    return deck.str();
}

// Every transistor block of the loop, in the pll level or a copy of it
std::string transistor_lines(int band_code, const std::string& cosim_include, const std::string& level = "pll")
{
    std::ostringstream deck;
    deck << "* Whole loop: high mode, full tail, preset codes\n";
    deck << "Xpll ref div p0 p1 p2 p3";
    for (int bit = 0; bit < 4; ++bit) deck << " " << bit_node(band_code, bit);
    deck << " 0 vdd vdd vdd vdd";
    for (int bit = 0; bit < 5; ++bit) deck << " " << bit_node(pump_code, bit);
    deck << " 0 0 0 0 0 0 preset vpreset vpreset_ref vdd clk_outp clk_outn vctrl t1p t1n t2p t2n vdd vdd25 0 "
         << level << "\n";
    deck << "Cloadp clk_outp 0 150f\n";
    deck << "Cloadn clk_outn 0 150f\n";

    deck << "* Start the tanks in the high mode's phase\n";
    deck << "Ik1 t1n t1p pulse(0 10m 20p 10p 10p 150p 1)\n";
    deck << "Ik2 t2p t2n pulse(0 10m 20p 10p 10p 150p 1)\n";

    deck << "* Modulator on the bench supply\n";
    deck << ".include " << cosim_include << "\n";
    deck << "Xmash div rstn p0 p1 p2 p3 vbench 0 mash_cosim\n";
    return deck.str();
}

std::string control_lines(double stop_s, double max_step_s, const std::string& save, const std::string& reltol)
{
    std::ostringstream deck;
    deck << ".control\n";
    deck << "set num_threads=1\n";
    deck << "option method=trap\n";
    deck << "option trtol=1\n";
    deck << "option itl4=100\n";
    deck << "option reltol=" << reltol << "\n";
    deck << "tran 5p " << spice_number(stop_s) << " 0 " << spice_number(max_step_s) << "\n";
    deck << save;
    deck << ".endc\n";
    return deck.str();
}

// Step settings of the settling runs, tried in turn
// With the reference from a pulse source, ngspice stopped these runs about once a microsecond with "timestep too
// small". The smooth reference removed that, and a run that still stops is repeated with a finer setting.
struct StepSetting {
    double max_step_s;
    const char* reltol;
};
const StepSetting step_settings[] = {{50e-12, "1e-3"}};

// Run a settling deck, returning the number of attempts it took
int run_settling_deck(const Corner& corner, const std::string& name, const std::string& netlist, double stop_s,
                      double max_step_s, const std::string& save)
{
    const int attempts = static_cast<int>(sizeof step_settings / sizeof step_settings[0]);
    for (int attempt = 0; attempt < attempts; ++attempt) {
        const StepSetting& setting = step_settings[attempt];
        try {
            run_ngspice(corner, name,
                        netlist + control_lines(stop_s, std::min(max_step_s, setting.max_step_s), save, setting.reltol));
            return attempt + 1;
        } catch (const std::runtime_error& error) {
            bool step_stop = std::string(error.what()).find("Timestep too small") != std::string::npos;
            if (!step_stop || attempt + 1 == attempts) throw;
            std::fprintf(stderr, "loop: %s stopped on its time step; repeating it with max step %s and reltol %s\n",
                         name.c_str(), spice_number(step_settings[attempt + 1].max_step_s).c_str(),
                         step_settings[attempt + 1].reltol);
        }
    }
    throw std::runtime_error("loop: no step setting left for " + name);
}

void run_command(const std::string& command)
{
    std::fprintf(stderr, "loop: %s\n", command.c_str());
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("loop: command failed: " + command);
}

std::string quote(const std::string& text)
{
    return "'" + text + "'";
}

// Modulus sequence of the modulator for the channel, from its RTL in Icarus
std::vector<int> modulus_sequence(const Corner& corner, int count)
{
    long word = (static_cast<long>(channel_integer) << 20) + channel_fraction;
    std::string program = run_path(corner, "mash_sequence.vvp");
    std::string listing = run_path(corner, "mash_sequence.txt");
    run_command("iverilog -g2012 -o " + quote(program) + " -P mash_sequence.WORD=" + std::to_string(word) +
                " -P mash_sequence.COUNT=" + std::to_string(count) + " -s mash_sequence " +
                quote(corner.root + "/benches/models/mash_sequence.sv") + " " + quote(corner.root + "/rtl/mash111.sv") +
                " >&2");
    run_command("vvp -n " + quote(program) + " > " + quote(listing));
    std::ifstream in(listing);
    std::vector<int> moduli;
    std::string line;
    while (std::getline(in, line)) {
        char* end = nullptr;
        long value = std::strtol(line.c_str(), &end, 10);
        if (end == line.c_str() || *end != '\0' || value < 16 || value > 31)
            throw std::runtime_error("loop: bad modulus line '" + line + "' in " + listing);
        moduli.push_back(static_cast<int>(value));
    }
    if (moduli.size() != static_cast<std::size_t>(count))
        throw std::runtime_error("loop: " + listing + " holds " + std::to_string(moduli.size()) + " moduli, not " +
                                 std::to_string(count));
    return moduli;
}

std::vector<double> rising_edges(const Trace& trace, double level, double t_from = -1e300)
{
    return crossings(trace, level, Edge::rising, t_from);
}

// Reference source time that puts the reference edge at the phase detector a given time after divider edge
// warm_edges, from a probe run with the reference held low and the pump preset
struct Alignment {
    double ref_first_s = 0;   // at the source
    double release_s = 0;
    double divider_edge_s = 0;
};

Alignment align(const std::vector<double>& divider_edges, double buffer_delay_s, double warm_s)
{
    std::size_t index = warm_edges;
    while (index < divider_edges.size() && divider_edges[index] < warm_s) ++index;
    if (index >= divider_edges.size())
        throw std::runtime_error("loop: the probe run gave " + std::to_string(divider_edges.size()) +
                                 " divider edges, none after edge " + std::to_string(warm_edges) + " and " +
                                 spice_number(warm_s) + " s");
    Alignment alignment;
    alignment.divider_edge_s = divider_edges[index];
    double first = alignment.divider_edge_s + start_phase_s - buffer_delay_s;
    while (first - reference_period_s > 2e-9) first -= reference_period_s;
    alignment.ref_first_s = first;
    alignment.release_s = alignment.divider_edge_s + start_phase_s - reference_period_s + 3e-9;
    return alignment;
}

// Source-to-phase-detector delay of the reference inverters
double reference_buffer_delay(const Trace& source, const Trace& ref, double level)
{
    auto at_source = rising_edges(source, level);
    auto at_pfd = rising_edges(ref, level);
    if (at_source.empty() || at_pfd.empty())
        throw std::runtime_error("loop: no reference edge in the probe run");
    return at_pfd.front() - at_source.front();
}

// Settling run on the behavioural oscillator and divider
struct SettleResult {
    double lock_v = 0;         // mean vctrl of the last window
    double freq_ppm = 0;
    double phase_drift_ps = 0;
    double start_error_ps = 0;
    double pump_ripple_mv = 0;
    double vctrl_ripple_mv = 0;
    double cpu_s = 0;
    int attempts = 0;
};

SettleResult run_settling(const Corner& corner, const Band& band, double divider_delay_s, double high_cycles)
{
    if (!(high_cycles > 1 && high_cycles < 15))
        throw std::runtime_error("loop: the divider's high time of " + spice_number(high_cycles) + " cycles is out of range");
    double target_hz = channel_n * reference_hz;
    std::vector<int> moduli = modulus_sequence(corner, warm_edges + settle_cycles + 16);
    double delay_cycles = divider_delay_s * target_hz;
    double level = corner.vdd / 2;

    // Probe the divider edges under preset, with a reference burst for the buffer delay
    Stimulus probe;
    probe.ref_first_s = 2e-9;
    probe.release_s = 1e-6;
    probe.preset_v = band.lock_v + start_offset_v;
    probe.stop_s = warm_settle_s + (warm_edges + 3) * reference_period_s;
    std::string probe_body = common_lines(corner, probe, true) + pump_side_lines() +
                             settling_lines(corner, band, moduli, delay_cycles, high_cycles);
    run_settling_deck(corner, "settle_probe", probe_body, probe.stop_s, 100e-12,
                      "wrdata settle_probe.txt v(refsrc) v(ref) v(div)\n");
    auto probe_traces = read_wrdata(run_path(corner, "settle_probe.txt"), 3);
    double buffer_delay = reference_buffer_delay(probe_traces[0], probe_traces[1], level);
    Alignment alignment = align(rising_edges(probe_traces[2], level), buffer_delay, warm_settle_s);

    // Release the loop and let it settle
    Stimulus settle;
    settle.ref_first_s = alignment.ref_first_s;
    settle.release_s = alignment.release_s;
    settle.preset_v = probe.preset_v;
    settle.stop_s = alignment.divider_edge_s + settle_cycles * reference_period_s + 1e-9;
    std::string body = common_lines(corner, settle, true) + pump_side_lines() +
                       settling_lines(corner, band, moduli, delay_cycles, high_cycles);
    double start = child_cpu_s();
    SettleResult result;
    result.attempts = run_settling_deck(corner, "settle", body, settle.stop_s, 1e-9,
                                        "wrdata settle_edges.txt v(ref) v(div)\n"
                                        "wrdata settle_filter.txt v(vctrl) v(cpout) v(phase)\n");
    result.cpu_s = child_cpu_s() - start;

    auto edges = read_wrdata(run_path(corner, "settle_edges.txt"), 2);
    auto filter = read_wrdata(run_path(corner, "settle_filter.txt"), 3);
    auto ref = rising_edges(edges[0], level, settle.release_s);
    auto div = rising_edges(edges[1], level, settle.release_s - reference_period_s / 2);
    if (ref.size() < static_cast<std::size_t>(2 * window_cycles + 1))
        throw std::runtime_error("loop: the settling run gave only " + std::to_string(ref.size()) + " reference edges");
    auto offsets = edge_offsets(ref, div);
    result.start_error_ps = offsets.front() * 1e12;

    // Compare the last two windows
    std::size_t last = ref.size() - 1;
    std::size_t middle = last - window_cycles;
    std::size_t first = middle - window_cycles;
    std::vector<double> window1(offsets.begin() + first, offsets.begin() + middle);
    std::vector<double> window2(offsets.begin() + middle, offsets.begin() + last);
    result.phase_drift_ps = std::fabs(mean(window2) - mean(window1)) * 1e12;
    const Trace& phase = filter[2];
    double f1 = (value_at(phase, ref[middle]) - value_at(phase, ref[first])) / (ref[middle] - ref[first]);
    double f2 = (value_at(phase, ref[last]) - value_at(phase, ref[middle])) / (ref[last] - ref[middle]);
    result.freq_ppm = std::max(std::fabs(ppm(f1, target_hz)), std::fabs(ppm(f2, target_hz)));
    result.lock_v = mean_over(filter[0], ref[middle], ref[last]);
    result.pump_ripple_mv = peak_to_peak(filter[1], ref[middle], ref[last]) * 1e3;
    result.vctrl_ripple_mv = peak_to_peak(filter[0], ref[middle], ref[last]) * 1e3;
    return result;
}

// Ten reference cycles on transistors, started in lock
struct TenCycleResult {
    int count_errors = 0;
    double correction_mv = 0;
    double start_error_ps = 0;
    double power_mw = 0;
    double vce_max_v = 0;
    double cpu_s = 0;
};

int sampled_modulus(const std::vector<Trace>& bits, double t, double level)
{
    int p = 0;
    for (std::size_t bit = 0; bit < 4; ++bit)
        if (value_at(bits[bit], t) > level) p |= 1 << bit;
    return 16 + p;
}

// Node voltages at the last point of an ASCII raw file, without the devices' internal nodes
std::vector<std::pair<std::string, double>> last_node_voltages(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("loop: missing " + path);
    std::string line;
    std::size_t count = 0;
    std::vector<std::pair<std::string, std::string>> variables;
    while (std::getline(in, line)) {
        if (line.rfind("No. Variables:", 0) == 0)
            count = std::stoul(line.substr(14));
        if (line.rfind("Variables:", 0) == 0) {
            for (std::size_t k = 0; k < count && std::getline(in, line); ++k) {
                std::istringstream fields(line);
                std::string index, name, kind;
                fields >> index >> name >> kind;
                variables.emplace_back(name, kind);
            }
        }
        if (line.rfind("Values:", 0) == 0)
            break;
    }

    // Each point is its index and one value a variable; keep the last
    std::vector<double> values;
    std::string word;
    while (in >> word)
        values.push_back(std::strtod(word.c_str(), nullptr));
    if (count == 0 || variables.size() != count || values.size() < count + 1 || values.size() % (count + 1) != 0)
        throw std::runtime_error("loop: " + path + " is not an ASCII raw file with whole points");

    std::vector<std::pair<std::string, double>> nodes;
    std::size_t first = values.size() - count;
    for (std::size_t k = 0; k < count; ++k) {
        const std::string& name = variables[k].first;
        if (variables[k].second != "voltage" || name.find('#') != std::string::npos || name.size() < 4 ||
            name.compare(0, 2, "v(") != 0)
            continue;
        nodes.emplace_back(name.substr(2, name.size() - 3), values[first + k]);
    }
    return nodes;
}

std::string node_lines(const std::string& card, const std::vector<std::pair<std::string, double>>& nodes)
{
    std::ostringstream deck;
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        if (k % 8 == 0) deck << (k ? "\n" : "") << card;
        deck << " v(" << nodes[k].first << ")=" << spice_number(nodes[k].second);
    }
    if (!nodes.empty()) deck << "\n";
    return deck.str();
}

// Divider state for the start of the transistor runs
// The divider has no operating point: with the tank at rest its clock inputs are balanced and the CML
// stages oscillate on their own. A short run of the divider alone, clocked and then left with a balanced
// clock, gives a state for every node of the divider, which the loop's operating point then holds.
std::string divider_state_lines(const Corner& corner)
{
    double clock_hz = channel_n * reference_hz;
    std::ostringstream deck;
    deck << "* Supplies ramped from zero, as the divider bench starts\n";
    deck << "Vvdd25 vdd25 0 pwl(0 0 0.5n " << spice_number(corner.vdd25) << ")\n";
    deck << "Vvdd vdd 0 pwl(0 0 0.5n " << spice_number(corner.vdd) << ")\n";
    deck << "Ib vdd25 ib 600u\n";
    deck << "* Tank drive for 6 ns, then balanced as in the loop at rest\n";
    deck << "Vcm cm 0 1.8\n";
    deck << "Bclock ip0 cm v = 0.5 * sin(2 * pi * " << spice_number(clock_hz) << " * time) * (time < 6n ? 1 : 0)\n";
    deck << "Eclock in0 cm cm ip0 1\n";
    deck << "R1 ip0 inp 100\n";
    deck << "R2 in0 inn 100\n";
    for (int bit = 0; bit < 4; ++bit) deck << "Vp" << bit << " p" << bit << " 0 0\n";
    deck << "Xdiv inp inn p0 p1 p2 p3 out ib vdd25 vdd 0 divider\n";
    deck << "Cout out 0 10f\n";
    deck << ".control\n";
    deck << "set num_threads=1\n";
    deck << "option method=trap\n";
    deck << "tran 5p 10n 9.95n 5p uic\n";
    deck << "set filetype=ascii\n";
    deck << "write tencycle_divider.raw\n";
    deck << ".endc\n";
    run_ngspice(corner, "tencycle_divider", deck.str());

    // Leave the coupling capacitors' inner nodes free, because they sit on the tank, whose common mode
    // differs from the drive above; holding them would feed the tank a large current through its coil.
    std::vector<std::pair<std::string, double>> held;
    for (const auto& node : last_node_voltages(run_path(corner, "tencycle_divider.raw"))) {
        const std::string& name = node.first;
        if (name.rfind("xdiv.", 0) != 0 || name.rfind("xdiv.xcc1.", 0) == 0 || name.rfind("xdiv.xcc2.", 0) == 0)
            continue;
        held.emplace_back("xpll." + name, node.second);
    }
    if (held.size() < 100)
        throw std::runtime_error("loop: the divider run gave only " + std::to_string(held.size()) + " nodes");
    std::fprintf(stderr, "loop: holding %zu divider nodes for the operating point\n", held.size());
    return node_lines(".ic", held);
}

// First guess for the loop's operating point, from the loop without its divider
// Without it ngspice needs gmin and source stepping and about three minutes for the operating point at typical.
std::string loop_guess_lines(const Corner& corner, const Stimulus& stimulus, int band_code, const std::string& cosim)
{
    std::ifstream in(corner.root + "/circuits/levels/pll.sp");
    if (!in)
        throw std::runtime_error("loop: missing " + corner.root + "/circuits/levels/pll.sp");
    std::ostringstream copy;
    std::string line;
    bool dropping = false;
    while (std::getline(in, line)) {
        std::string word = line.substr(0, line.find_first_of(" \t"));
        std::transform(word.begin(), word.end(), word.begin(), ::tolower);
        if (!word.empty() && word[0] == '+') {
            if (!dropping) copy << line << "\n";
            continue;
        }
        dropping = word == "xdiv";
        if (dropping) continue;
        std::size_t name = line.find(" pll");
        if ((word == ".subckt" || word == ".ends") && name != std::string::npos)
            line.insert(name + 4, "_nodiv");
        copy << line << "\n";
    }
    std::string level = run_path(corner, "pll_nodiv.sp");
    std::ofstream(level) << copy.str();

    std::string body = ".include " + level + "\n" + common_lines(corner, stimulus) +
                       transistor_lines(band_code, cosim, "pll_nodiv") +
                       "* Hold the missing divider's output low, so that no gate floats\nVguess div 0 0\n" +
                       "* Solve the guess at 27 C, because at 125 C its own operating point fails\n.temp 27\n" +
                       ".control\nset num_threads=1\nop\nset filetype=ascii\nwrite tencycle_guess.raw\n.endc\n";

    // Go on without the guess when its own operating point fails
    try {
        run_ngspice(corner, "tencycle_guess", body);
    } catch (const std::runtime_error& error) {
        std::fprintf(stderr, "loop: no first guess (%s)\n", error.what());
        return "";
    }

    std::vector<std::pair<std::string, double>> guess;
    for (const auto& node : last_node_voltages(run_path(corner, "tencycle_guess.raw")))
        if (node.first.rfind("xpll.", 0) == 0) guess.push_back(node);
    return node_lines(".nodeset", guess);
}

// Control block of the ten-cycle run
// The run pauses once the modulator sends its sequence, predicts the time of the second divider edge
// from the last period and the moduli in flight, moves the reference and the release to it and resumes,
// so that the start-up is simulated once. The old reference is low at the pause and the new one starts
// later, so the move adds no edge.
std::string ten_cycle_control_lines(const Corner& corner, const std::string& save)
{
    double level = corner.vdd / 2;
    double high = reference_period_s / 2 - 50e-12;
    double latest_s = place_transistor_s + 2 * 31 / (channel_n * reference_hz) + (counted_cycles + 2) * reference_period_s;
    std::ostringstream deck;
    deck << ".control\n";
    deck << "set num_threads=1\n";
    deck << "option method=trap\n";
    deck << "stop when time > " << spice_number(place_transistor_s) << "\n";
    deck << "tran 5p " << spice_number(latest_s) << " 0 5p\n";

    deck << "meas tran ref_source when v(refsrc)=" << spice_number(level) << " rise=1\n";
    deck << "meas tran ref_pfd when v(ref)=" << spice_number(level) << " rise=1\n";
    deck << "meas tran div_last when v(div)=" << spice_number(level) << " rise=last\n";
    deck << "let div_cut = div_last - 1n\n";
    deck << "meas tran div_prev when v(div)=" << spice_number(level) << " rise=last to=$&div_cut\n";
    deck << "let at_prev = div_prev - 0.1n\n";
    deck << "let at_last = div_last - 0.1n\n";
    deck << "let at_next = " << spice_number(place_transistor_s - 50e-12) << "\n";
    for (const char* when : {"prev", "last", "next"}) {
        for (int bit = 0; bit < 4; ++bit)
            deck << "meas tran p" << bit << "_" << when << " find v(p" << bit << ") at=$&at_" << when << "\n";
        deck << "let modulus_" << when << " = 16";
        for (int bit = 0; bit < 4; ++bit)
            deck << " + " << (1 << bit) << " * (p" << bit << "_" << when << " gt " << spice_number(level) << ")";
        deck << "\n";
    }

    deck << "let cycle = (div_last - div_prev) / modulus_prev\n";
    deck << "let div_edge = div_last + (modulus_last + modulus_next) * cycle\n";
    deck << "let ref_first = div_edge - " << spice_number(reference_period_s - start_phase_s) << " - (ref_pfd - ref_source)\n";
    deck << "let release = div_edge - " << spice_number(reference_period_s - start_phase_s - 3e-9) << "\n";
    deck << "let release_end = release + 50p\n";
    deck << "let run_end = div_edge + " << spice_number((counted_cycles + 1) * reference_period_s) << "\n";
    deck << "let placed = (ref_first gt " << spice_number(place_transistor_s + 0.1e-9) << ") * (div_last lt "
         << spice_number(place_transistor_s - 0.3e-9) << ")\n";
    deck << "echo $&div_edge $&release $&ref_first $&placed > tencycle_place.txt\n";
    deck << "if placed < 0.5\n";
    deck << "  quit\n";
    deck << "end\n";

    deck << "alter @vref[pulse] = [ 0 " << spice_number(corner.vdd) << " $&ref_first 50p 50p " << spice_number(high) << " "
         << spice_number(reference_period_s) << " ]\n";
    deck << "alter @vpre[pwl] = [ 0 " << spice_number(corner.vdd) << " $&release " << spice_number(corner.vdd)
         << " $&release_end 0 ]\n";
    deck << "delete all\n";
    deck << "stop when time > $&run_end\n";
    deck << "resume\n";
    deck << save;
    deck << ".endc\n";
    return deck.str();
}

TenCycleResult run_ten_cycles(const Corner& corner, const Band& band, double preset_v)
{
    double level = corner.vdd / 2;
    double start_cpu = child_cpu_s();

    // Compile the modulator for the channel
    char word[32];
    std::snprintf(word, sizeof word, "%.7f", channel_n);
    run_command(quote(corner.root + "/tools/build_cosim.sh") + " " + quote(corner.dir) + " " + word + " >&2");
    std::string cosim = corner.root + "/benches/inc/mash_cosim.cir";

    // Start from an operating point with the divider's state held
    Stimulus start;
    start.ref_first_s = 2e-9;
    start.release_s = 1e-6;
    start.preset_v = preset_v;
    std::string held = divider_state_lines(corner);
    std::string guess = loop_guess_lines(corner, start, band.code, cosim);
    std::string body = common_lines(corner, start) + transistor_lines(band.code, cosim) + held + guess;

    // Run under preset, place the reference, release and run ten reference cycles
    auto hbts = list_hbts(corner, "tencycle", body);
    std::string save = "wrdata tencycle_edges.txt v(refsrc) v(ref) v(div) v(t1p)-v(t1n) v(vctrl)\n"
                       "wrdata tencycle_bits.txt v(p0) v(p1) v(p2) v(p3)\n"
                       "wrdata tencycle_supply.txt i(vvdd) i(vvdd25)\n" +
                       vce_save_lines(hbts, "tencycle_vce.txt");
    std::fprintf(stderr, "loop: ten-cycle run, placing the reference at %.1f ns\n", place_transistor_s * 1e9);
    run_ngspice(corner, "tencycle", body + ten_cycle_control_lines(corner, save));
    TenCycleResult result;
    result.cpu_s = child_cpu_s() - start_cpu;

    // Read the placement
    std::ifstream placement(run_path(corner, "tencycle_place.txt"));
    double divider_edge = 0, release = 0, ref_first = 0, placed = 0;
    if (!(placement >> divider_edge >> release >> ref_first >> placed))
        throw std::runtime_error("loop: no placement in " + run_path(corner, "tencycle_place.txt"));
    if (placed < 0.5)
        throw std::runtime_error("loop: the divider edge at " + spice_number(divider_edge) + " s is too near the pause at " +
                                 spice_number(place_transistor_s) + " s to place the reference");
    std::fprintf(stderr, "loop: divider edge %.4f ns, release %.4f ns, reference from %.4f ns\n", divider_edge * 1e9,
                 release * 1e9, ref_first * 1e9);
    Stimulus run = start;
    run.release_s = release;

    // Judge Vce from the release on, so that the held divider state does not count
    result.vce_max_v = max_vce(corner, "tencycle_vce.txt", hbts.size(), run.release_s);

    auto edges = read_wrdata(run_path(corner, "tencycle_edges.txt"), 5);
    auto bits = read_wrdata(run_path(corner, "tencycle_bits.txt"), 4);
    auto supply = read_wrdata(run_path(corner, "tencycle_supply.txt"), 2);
    auto ref = rising_edges(edges[1], level, run.release_s);
    auto div = rising_edges(edges[2], level, run.release_s - reference_period_s / 2);
    auto oscillator = rising_edges(edges[3], 0.0);
    if (ref.size() < static_cast<std::size_t>(counted_cycles + 1) || div.size() < static_cast<std::size_t>(counted_cycles + 2))
        throw std::runtime_error("loop: the ten-cycle run gave " + std::to_string(ref.size()) + " reference and " +
                                 std::to_string(div.size()) + " divider edges");

    // Count oscillator cycles in each divider period against the modulus sent
    for (int k = 0; k < counted_cycles; ++k) {
        std::size_t index = static_cast<std::size_t>(k) + modulus_latency;
        double cycles = phase_cycles(oscillator, div[index + 1]) - phase_cycles(oscillator, div[index]);
        int sent = sampled_modulus(bits, div[index - modulus_latency] - 0.1e-9, level);
        if (std::lround(cycles) != sent || std::fabs(cycles - sent) > 0.25) ++result.count_errors;
        std::fprintf(stderr, "loop: divider period %d: %.3f oscillator cycles, modulus sent %d\n", k, cycles, sent);
    }

    // Signed correction over the ten cycles
    auto offsets = edge_offsets(ref, div);
    result.start_error_ps = offsets.front() * 1e12;
    double before = preset_v;
    double after = mean_over(edges[4], ref[counted_cycles - 1], ref[counted_cycles]);
    double sign = offsets.front() < 0 ? -1.0 : 1.0;
    result.correction_mv = (after - before) * sign * 1e3;

    // Power of both supplies over the last five cycles
    double t1 = ref[counted_cycles];
    double t0 = t1 - 5 * reference_period_s;
    result.power_mw = -(mean_over(supply[0], t0, t1) * corner.vdd + mean_over(supply[1], t0, t1) * corner.vdd25) * 1e3;
    return result;
}

}  // namespace

void run_blocks(const Corner& corner, Figures& figures)
{
    Figures vco_figures;
    VcoFit vco_fit;
    bench_vco(corner, vco_figures, vco_fit);

    Figures divider_figures;
    DividerFit divider_fit;
    bench_divider(corner, divider_figures, divider_fit);

    Figures bias_figures;
    BiasFit bias_fit;
    bench_bias(corner, bias_figures, bias_fit);

    for (const Figures* from : {&vco_figures, &divider_figures, &bias_figures})
        from->print();
    double vce = std::max(vco_figures.get("hbt_vce_vco_v"), divider_figures.get("hbt_vce_div_v"));
    figures.set("hbt_vce_max_v", vce);
}

void run_pfdcp(const Corner& corner, Figures& figures)
{
    PumpFit pump_fit;
    bench_pump(corner, figures, pump_fit);
}

void run_loop(const Corner& corner, Figures& figures)
{
    // Fit the stand-ins at this corner
    Figures vco_figures;
    VcoFit vco_fit;
    bench_vco(corner, vco_figures, vco_fit);
    Figures divider_figures;
    DividerFit divider_fit;
    bench_divider(corner, divider_figures, divider_fit);
    Band band = choose_band(vco_fit, channel_n * reference_hz);
    figures.set("loop_band_code", band.code);
    figures.set("loop_lock_table_v", band.lock_v);
    figures.set("loop_cvctrl_pf", band.cvctrl_f * 1e12);

    // Settle on the fitted stand-ins
    SettleResult settle = run_settling(corner, band, divider_fit.delay_s, divider_fit.high_cycles);
    figures.set("settle_freq_ppm", settle.freq_ppm);
    figures.set("settle_phase_drift_ps", settle.phase_drift_ps);
    figures.set("settle_start_error_ps", settle.start_error_ps);
    figures.set("settle_lock_v", settle.lock_v);
    figures.set("settle_pump_ripple_mv", settle.pump_ripple_mv);
    figures.set("settle_vctrl_ripple_mv", settle.vctrl_ripple_mv);
    figures.set("settle_cpu_s", settle.cpu_s);
    figures.set("settle_attempts", settle.attempts);

    // Ten cycles on transistors from the settled state
    TenCycleResult ten = run_ten_cycles(corner, band, settle.lock_v);
    figures.set("tencycle_count_errors", ten.count_errors);
    figures.set("tencycle_correction_mv", ten.correction_mv);
    figures.set("tencycle_start_error_ps", ten.start_error_ps);
    figures.set("tencycle_cpu_s", ten.cpu_s);
    figures.set("power_mw", ten.power_mw);
    figures.set("hbt_vce_max_v", ten.vce_max_v);
}

}  // namespace thudra
