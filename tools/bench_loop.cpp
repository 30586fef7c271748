// Block, pump and loop benches
#include "bench_loop.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <limits.h>
#include <sys/wait.h>
#include <unistd.h>

#include "../meas/lv.h"
#include "../meas/meas.h"
#include "bench_bias.h"
#include "bench_agreement.h"
#include "bench_divider.h"
#include "bench_filter.h"
#include "bench_loop_divider.h"
#include "bench_loop_osc.h"
#include "bench_model.h"
#include "bench_pump.h"
#include "bench_vco.h"

namespace thudra {

LoopChannel loop_channel(const std::string& text, int pump_base)
{
    if (pump_base < 8 || pump_base > 31)
        throw std::runtime_error("loop: pump base " + std::to_string(pump_base) + " is outside 8 to 31");
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error("loop: channel '" + text + "' is not a number");

    // Take the modulator's word, 20 fraction bits
    LoopChannel channel;
    channel.integer = static_cast<int>(std::floor(value));
    channel.fraction = static_cast<int>(std::lround((value - channel.integer) * 1048576.0));
    if (channel.fraction == 1048576) {
        ++channel.integer;
        channel.fraction = 0;
    }
    channel.n = channel.integer + channel.fraction / 1048576.0;

    // Find the mode and the pump code of the logic's trim rule
    double base_n = 0;
    if (channel.n >= 19.52 && channel.n <= 20.48) {
        channel.low_mode = true;
        base_n = 20.0;
    } else if (channel.n >= 26.56 && channel.n <= 27.84) {
        base_n = 27.2;
    } else {
        throw std::runtime_error("loop: channel " + text + " lies in neither mode (19.52 to 20.48, 26.56 to 27.84)");
    }
    long code = std::lround(pump_base * (base_n / channel.n) * (base_n / channel.n));
    channel.pump_code = static_cast<int>(std::clamp(code, 8L, 31L));
    return channel;
}

LoopChannel loop_channel_from_environment()
{
    const char* text = std::getenv("THUDRA_LOOP_CHANNEL");
    const char* base = std::getenv("THUDRA_LOOP_PUMP_BASE");
    int pump_base = loop_pump_base;
    if (base != nullptr) {
        char* end = nullptr;
        long value = std::strtol(base, &end, 10);
        if (*base == '\0' || *end != '\0' || value < 8 || value > 31)
            throw std::runtime_error(std::string("loop: THUDRA_LOOP_PUMP_BASE must be 8 to 31, not '") + base + "'");
        pump_base = static_cast<int>(value);
    }
    LoopChannel channel = loop_channel(text == nullptr ? "27.2" : text, pump_base);
    std::fprintf(stderr, "loop: channel N = %.7f (N_int %d, F %d/2^20), %s mode, pump code %d\n", channel.n,
                 channel.integer, channel.fraction, channel.low_mode ? "low" : "high", channel.pump_code);
    return channel;
}

namespace {

// Start of the loop run
constexpr double reference_period_s = 1.0 / reference_hz;
constexpr double start_phase_s = 0.5e-9;          // reference edge after the divider edge
constexpr int settle_cycles = 192;
constexpr int window_cycles = 64;
constexpr int counted_cycles = 10;

// Start of the settling run from its supplies, before the modulator starts
// The supplies ramp from zero over settle_ramp_s, and preset holds the pump and filter while the bias block starts.
// The pump's servo and trim bring the filter to its preset level within 0.1 mV after 3.7, 5.3 and 7.7 us at fast,
// tt and slow.
constexpr double settle_power_s = 9e-6;
constexpr double settle_ramp_s = 0.1e-6;

// Step ceiling of the settling run, and the tolerances of its check against half the ceiling
constexpr double settle_ceiling_s = 50e-12;
constexpr double step_check_edge_s = 10e-12;
constexpr double step_check_vctrl_v = 1e-3;
constexpr double step_check_offset_s = 2e-12;

// Step ceiling of the transistor run, 59 steps an oscillator cycle, and the tolerances of its check
constexpr double tencycle_ceiling_s = 5e-12;
constexpr double tencycle_check_edge_s = 5e-12;
constexpr double tencycle_check_correction_v = 2e-3;
constexpr double tencycle_check_power_w = 0.5e-3;

// sg13_lv ratings on every terminal pair. The operating limit is the thin oxide's 1.2 V supply plus 10%: the
// SG13G2 Process Specification (section 1, General Information) gives the thin oxide for 1.2 V logic, and the
// kit's standard cells are characterised up to 1.32 V at their fast corner (sg13g2_stdcell_fast_1p32V_m40C.lib).
// The model card's safe-operating-area limits (VGS_MAX to VSB_MAX in sg13g2_moslv_parm.lib) are 1.6 V, and the
// Process Specification (sections 2.1 and 2.2) states V_GS at most 1.65 V at 125 C. The limits hold at every corner.
constexpr double lv_rating_v = 1.32;
constexpr double lv_soa_v = 1.6;

// The divider registers P on its output edge, so the value present at an edge sets the period that edge starts
constexpr int modulus_latency = 0;

// Release order of the settling run
// Preset holds vctrl at the bias block's middle level while the modulator runs, and falls release_cycles reference
// cycles after the divider first divides by the channel, as the sequencer releases the loop.
constexpr double preset_middle_v = 0.6;
constexpr int release_cycles = 8;
constexpr int moduli_before_release = 40;

// Placement of the transistor run: the first pause lies where the old reference is low, the first such time at
// least place_after_s after the first period that the sequence sets (144 oscillator cycles from reset)
constexpr double place_reference_s = 2e-9;
constexpr double place_low_phase_s = 4.5e-9;
constexpr double place_after_s = 3.5e-9;
constexpr double placed_cycles = 144;

// Stand-in fit on the transistor loop under preset, and the window of its check in the transistor run
// Over 6 to 14 ns the loaded frequency, taken against the table at the window's own vctrl, lies within 20 ppm of
// the same over 14 to 26 ns in the runs at both modes, where the check aims at 500 ppm.
constexpr double fit_stop_s = 14e-9;
constexpr double fit_window_s = 8e-9;
constexpr double check_window_s = 16e-9;
constexpr double check_end_s = 0.5e-9;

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
std::vector<int> modulus_sequence(const Corner& corner, const LoopChannel& channel, int count)
{
    long word = (static_cast<long>(channel.integer) << 20) + channel.fraction;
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

// Phase of each divider stand-in edge, in oscillator cycles from the start
std::vector<double> divider_edge_phases(const std::vector<int>& moduli, double delay_cycles)
{
    std::vector<double> phases;
    double boundary = delay_cycles + 16;
    for (int modulus : moduli) {
        phases.push_back(boundary);
        boundary += modulus;
    }
    return phases;
}

// Oscillator stand-in: the chosen code's table as a function of vctrl
std::string oscillator_include(const LoopBand& band)
{
    if (band.vctrl_v.size() < 2 || band.vctrl_v.size() != band.freq_hz.size())
        throw std::runtime_error("loop: the oscillator table is empty or ragged");
    std::ostringstream text;
    text << "* " << (band.low_mode ? "Low" : "High") << "-mode code " << band.code
         << ", tuned every 0.05 V and scaled to the loaded oscillator; written by the loop bench\n";
    text << ".func oscillator_hz(x) = pwl(x";
    for (std::size_t k = 0; k < band.vctrl_v.size(); ++k)
        text << "\n+ , " << spice_number(band.vctrl_v[k]) << ", " << spice_number(band.freq_hz[k]);
    text << ")\n";
    return text.str();
}

// Divider stand-in: high between the phase where each period starts and high_cycles later
// The divider registers P on its own edge, so the period that an edge starts has the modulus present before that
// edge. The first period, from reset, divides by 16.
std::string divider_include(const std::vector<int>& moduli, double delay_cycles, double high_cycles)
{
    std::ostringstream text;
    text << "* Divider edges over the oscillator phase in cycles, the modulator's moduli from reset; written by the"
            " loop bench\n";
    text << ".func divider_level(x) = pwl(x, -1e9, 0";
    const double edge = 0.05;
    for (double boundary : divider_edge_phases(moduli, delay_cycles))
        text << "\n+ , " << spice_number(boundary - edge) << ", 0, " << spice_number(boundary) << ", 1, "
             << spice_number(boundary + high_cycles - edge) << ", 1, " << spice_number(boundary + high_cycles) << ", 0";
    text << ", 1e9, 0)\n";
    return text.str();
}

// Settling run on the behavioural oscillator and divider
struct SettleRun {
    std::vector<double> ref;      // reference edges at the detector from the release on
    std::vector<double> div;      // divider edges
    Trace vctrl;
    Trace pump;
    Trace phase;
    double cpu_s = 0;
};

struct SettleResult {
    double lock_v = 0;            // mean vctrl of the last window
    double freq_ppm = 0;
    double phase_drift_ps = 0;
    double start_error_ps = 0;
    double pump_ripple_mv = 0;
    double vctrl_ripple_mv = 0;
    double cpu_s = 0;
};

struct SettleStart {
    double ref_first_s = 0;
    double release_s = 0;
    double preset_v = 0;
    double stop_s = 0;
};

SettleRun run_settle_deck(const Corner& corner, const std::string& name, const LoopChannel& channel,
                          const LoopBand& band, const SettleStart& start, double ceiling_s)
{
    double cpu_s = run_bench_deck(corner, "loop_settle", name,
                   {{"tref", spice_number(start.ref_first_s)},
                    {"trelease", spice_number(start.release_s)},
                    {"vpre", spice_number(start.preset_v)},
                    {"cvar", spice_number(band.cvctrl_f)},
                    {"pumpcode", std::to_string(channel.pump_code)},
                    {"tpower", spice_number(settle_power_s)},
                    {"tramp", spice_number(settle_ramp_s)},
                    {"tstop", spice_number(start.stop_s)},
                    {"tmax", spice_number(ceiling_s)}});
    double level = corner.vdd / 2;
    SettleRun run;
    run.cpu_s = cpu_s;
    auto edges = read_wrdata(run_path(corner, "loop_settle_edges.txt"), 2);
    auto filter = read_wrdata(run_path(corner, "loop_settle_filter.txt"), 3);
    run.ref = rising_edges(edges[0], level, start.release_s);
    run.div = rising_edges(edges[1], level, start.release_s - reference_period_s / 2);
    run.vctrl = filter[0];
    run.pump = filter[1];
    run.phase = filter[2];
    return run;
}

SettleResult settle_figures(const SettleRun& run, double target_hz)
{
    if (run.ref.size() < static_cast<std::size_t>(2 * window_cycles + 1))
        throw std::runtime_error("loop: the settling run gave only " + std::to_string(run.ref.size()) +
                                 " reference edges");
    SettleResult result;
    auto offsets = edge_offsets(run.ref, run.div);
    result.start_error_ps = offsets.front() * 1e12;

    // Compare the last two windows
    std::size_t last = run.ref.size() - 1;
    std::size_t middle = last - window_cycles;
    std::size_t first = middle - window_cycles;
    std::vector<double> window1(offsets.begin() + first, offsets.begin() + middle);
    std::vector<double> window2(offsets.begin() + middle, offsets.begin() + last);
    result.phase_drift_ps = std::fabs(mean(window2) - mean(window1)) * 1e12;
    const auto& ref = run.ref;
    double f1 = (value_at(run.phase, ref[middle]) - value_at(run.phase, ref[first])) / (ref[middle] - ref[first]);
    double f2 = (value_at(run.phase, ref[last]) - value_at(run.phase, ref[middle])) / (ref[last] - ref[middle]);
    result.freq_ppm = std::max(std::fabs(ppm(f1, target_hz)), std::fabs(ppm(f2, target_hz)));
    result.lock_v = mean_over(run.vctrl, ref[middle], ref[last]);
    result.pump_ripple_mv = peak_to_peak(run.pump, ref[middle], ref[last]) * 1e3;
    result.vctrl_ripple_mv = peak_to_peak(run.vctrl, ref[middle], ref[last]) * 1e3;
    result.cpu_s = run.cpu_s;
    return result;
}

// Largest time difference of matching edges, the first count of them
double edge_difference(const std::vector<double>& a, const std::vector<double>& b, std::size_t count)
{
    if (a.size() < count || b.size() < count)
        throw std::runtime_error("loop: the step check has " + std::to_string(std::min(a.size(), b.size())) +
                                 " edges, not " + std::to_string(count));
    double worst = 0;
    for (std::size_t k = 0; k < count; ++k)
        worst = std::max(worst, std::fabs(a[k] - b[k]));
    return worst;
}

// The settling run against the same run at half its step ceiling, over the edges both have
struct StepCheck {
    int cycles = 0;
    double edge_ps = 0;
    double vctrl_mv = 0;
    double offset_ps = 0;
    bool pass = false;
};

StepCheck step_check(const SettleRun& run, const SettleRun& fine)
{
    std::size_t count = std::min(run.ref.size(), fine.ref.size());
    if (count < static_cast<std::size_t>(window_cycles) + 1)
        throw std::runtime_error("loop: the step check has only " + std::to_string(count) + " reference edges");
    StepCheck check;
    check.cycles = static_cast<int>(count) - 1;
    check.edge_ps = std::max(edge_difference(run.ref, fine.ref, count), edge_difference(run.div, fine.div, count)) * 1e12;

    // Compare the last window's means
    std::size_t from = count - 1 - window_cycles;
    double t0 = fine.ref[from];
    double t1 = fine.ref[count - 1];
    check.vctrl_mv = std::fabs(mean_over(run.vctrl, t0, t1) - mean_over(fine.vctrl, t0, t1)) * 1e3;
    auto offsets = edge_offsets(run.ref, run.div);
    auto fine_offsets = edge_offsets(fine.ref, fine.div);
    double coarse_mean = mean(std::vector<double>(offsets.begin() + from, offsets.begin() + count - 1));
    double fine_mean = mean(std::vector<double>(fine_offsets.begin() + from, fine_offsets.begin() + count - 1));
    check.offset_ps = std::fabs(coarse_mean - fine_mean) * 1e12;
    check.pass = check.edge_ps <= step_check_edge_s * 1e12 && check.vctrl_mv <= step_check_vctrl_v * 1e3 &&
                 check.offset_ps <= step_check_offset_s * 1e12;
    std::fprintf(stderr, "loop: step check over %d cycles: edges within %.2f ps, last-window vctrl within %.3f mV and "
                 "mean offset within %.2f ps (tolerances %.0f ps, %.1f mV, %.0f ps): %s\n", check.cycles, check.edge_ps,
                 check.vctrl_mv, check.offset_ps, step_check_edge_s * 1e12, step_check_vctrl_v * 1e3,
                 step_check_offset_s * 1e12, check.pass ? "agree" : "DIFFER");
    return check;
}

// Reference and release in step with a divider edge under preset
// Under preset vctrl sits at the preset voltage, so the stand-in's phase grows at the table's frequency there and
// its edges can be placed without a probe run. The reference and divider buffers are alike and their delays cancel.
// The release comes 3 ns after the reference edge that leads a divider edge by start_phase_s, the first such at
// least release_cycles reference cycles after the divider first divides by the channel.
SettleStart settle_start(const LoopBand& band, const std::vector<double>& edge_phases, const std::vector<int>& moduli)
{
    SettleStart start;
    start.preset_v = preset_middle_v;
    double preset_hz = table_frequency(band, start.preset_v);
    std::size_t running = 0;
    while (running < moduli.size() && moduli[running] == 16) ++running;
    if (running >= moduli.size() || running >= edge_phases.size())
        throw std::runtime_error("loop: the modulator's sequence never leaves modulus 16");
    double running_s = edge_phases[running] / preset_hz;
    double lead_s = reference_period_s - start_phase_s - 3e-9;
    std::size_t index = running;
    while (index < edge_phases.size() && edge_phases[index] / preset_hz - lead_s < running_s + release_cycles * reference_period_s)
        ++index;
    if (index >= edge_phases.size())
        throw std::runtime_error("loop: no divider edge " + std::to_string(release_cycles) +
                                 " reference cycles after the modulator starts");
    double divider_edge = edge_phases[index] / preset_hz;
    double first = divider_edge + start_phase_s;
    while (first - reference_period_s > 2e-9) first -= reference_period_s;
    start.ref_first_s = first;
    start.release_s = divider_edge - lead_s;
    start.stop_s = divider_edge + settle_cycles * reference_period_s + 1e-9;
    std::fprintf(stderr, "loop: modulator's sequence from divider edge %zu at %.4f ns, divider edge %zu expected at "
                 "%.4f ns under preset (%.2f MHz at %.4f V), reference from %.4f ns, release at %.4f ns\n", running,
                 running_s * 1e9, index, divider_edge * 1e9, preset_hz / 1e6, start.preset_v, start.ref_first_s * 1e9,
                 start.release_s * 1e9);
    return start;
}

std::vector<double> write_stand_ins(const Corner& corner, const LoopChannel& channel, const LoopBand& band,
                                    const LoopDividerFit& divider, std::vector<int>& moduli)
{
    if (!(divider.high_cycles > 1 && divider.high_cycles < 15))
        throw std::runtime_error("loop: the divider's high time of " + spice_number(divider.high_cycles) +
                                 " cycles is out of range");
    double delay_cycles = divider.delay_s * channel.hz();
    moduli = modulus_sequence(corner, channel, moduli_before_release + settle_cycles + 16);
    write_run_file(corner, "loop_oscillator.inc", oscillator_include(band));
    write_run_file(corner, "loop_divider.inc", divider_include(moduli, delay_cycles, divider.high_cycles));
    return divider_edge_phases(moduli, delay_cycles);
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

    // Keep the last point, whose index and values follow the others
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

// Divider state as .ic lines on the loop's divider
// Leave the coupling capacitors' inner nodes free, because they sit on the tank, whose common mode differs from the
// drive of the divider run; holding them would feed the tank a large current through its coil. Leave ckbias free
// as well, because KLU refuses an initial condition on a node that only resistors reach.
std::string divider_state_lines(const Corner& corner, const LoopChannel& channel, double& cpu_s)
{
    cpu_s += run_bench_deck(corner, "loop_divider_state", "loop_divider_state",
                   {{"fclock", spice_number(channel.hz())}});
    std::vector<std::pair<std::string, double>> held;
    for (const auto& node : last_node_voltages(run_path(corner, "loop_divider_state.raw"))) {
        const std::string& name = node.first;
        if (name.rfind("xdiv.", 0) != 0 || name.rfind("xdiv.xcc1.", 0) == 0 || name.rfind("xdiv.xcc2.", 0) == 0 ||
            name == "xdiv.ckbias")
            continue;
        held.emplace_back("xpll." + name, node.second);
    }
    if (held.size() < 100)
        throw std::runtime_error("loop: the divider run gave only " + std::to_string(held.size()) + " nodes");
    std::fprintf(stderr, "loop: holding %zu divider nodes for the operating point\n", held.size());
    return node_lines(".ic", held);
}

// The pll level without its divider, for the guess
void write_level_without_divider(const Corner& corner)
{
    std::ifstream in(corner.root + "/circuits/levels/pll.sp");
    if (!in)
        throw std::runtime_error("loop: missing " + corner.root + "/circuits/levels/pll.sp");
    std::ostringstream copy;
    copy << "* pll level without its divider line, written by the loop bench from circuits/levels/pll.sp\n";
    std::string line;
    bool dropping = false;
    bool renamed = false;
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
        if ((word == ".subckt" || word == ".ends") && name != std::string::npos) {
            line.insert(name + 4, "_nodiv");
            renamed = true;
        }
        copy << line << "\n";
    }
    if (!renamed)
        throw std::runtime_error("loop: no pll subcircuit in circuits/levels/pll.sp");
    write_run_file(corner, "loop_pll_nodiv.sp", copy.str());
}

// First guess for the loop's operating point, as .nodeset lines
std::string guess_lines(const Corner& corner, const Params& params, double& cpu_s)
{
    write_level_without_divider(corner);
    try {
        cpu_s += run_bench_deck(corner, "loop_guess", "loop_guess", params);
    } catch (const std::runtime_error& error) {
        // Go on without the guess when its own operating point fails
        std::fprintf(stderr, "loop: no first guess (%s)\n", error.what());
        return "";
    }
    std::vector<std::pair<std::string, double>> guess;
    for (const auto& node : last_node_voltages(run_path(corner, "loop_guess.raw")))
        if (node.first.rfind("xpll.", 0) == 0) guess.push_back(node);
    return node_lines(".nodeset", guess);
}

// Ten reference cycles on transistors, started in lock
struct TenCycleResult {
    std::vector<double> ref;
    std::vector<double> div;
    LoadedOscillation preset;     // oscillator under preset before the pause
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


// First guess, HBT list and hold files of the ten-cycle run at one code and preset
struct TenCyclePlan {
    double preset_v = 0;
    double place_s = 0;
    double guess_temp = 27;
    std::string divider_lines;
    Params params;
    std::vector<Hbt> hbts;
    double cpu_s = 0;
};

// First pause of the ten-cycle run for the channel
double place_time(const LoopChannel& channel)
{
    double earliest = placed_cycles / channel.hz() + place_after_s;
    double place = place_reference_s + place_low_phase_s;
    while (place < earliest) place += reference_period_s;
    return place;
}

TenCyclePlan prepare_ten_cycles(const Corner& corner, const LoopChannel& channel, int band_code, double preset_v)
{
    TenCyclePlan plan;
    plan.preset_v = preset_v;
    plan.place_s = place_time(channel);

    // Compile the modulator for the channel
    char word[32];
    std::snprintf(word, sizeof word, "%.7f", channel.n);
    run_command(quote(corner.root + "/tools/build_cosim.sh") + " " + quote(corner.dir) + " " + word + " >&2");

    // Start from an operating point with the divider's state held
    plan.params = {{"vpre", spice_number(preset_v)},
                   {"bandcode", std::to_string(band_code)},
                   {"pumpcode", std::to_string(channel.pump_code)},
                   {"lowmode", channel.low_mode ? "1" : "0"}};
    // Solve the guess at 27 C, or in the low mode at the corner's temperature where that is lower
    // From the 27 C guess the low mode's loop found no operating point at fast.
    if (channel.low_mode && corner.temp < 27) plan.guess_temp = corner.temp;
    plan.divider_lines = divider_state_lines(corner, channel, plan.cpu_s);
    Params guess_params = plan.params;
    guess_params.push_back({"tguess", spice_number(plan.guess_temp)});
    std::string held = plan.divider_lines + guess_lines(corner, guess_params, plan.cpu_s);

    // List the HBTs
    write_run_file(corner, "loop_hold.inc", "* no holds for the listing\n");
    write_run_file(corner, "loop_vce.inc", "* no Vce lines for the listing\n");
    Params listing = plan.params;
    listing.push_back({"listonly", "1"});
    plan.cpu_s += run_bench_deck(corner, "loop_tencycle", "loop_tencycle_list", listing);
    plan.hbts = read_hbt_listing(run_path(corner, "loop_tencycle_hbts.txt"));

    // Write the holds and the Vce lines
    write_run_file(corner, "loop_hold.inc", "* Divider state and first guess, written by the loop bench\n" + held);
    write_run_file(corner, "loop_vce.inc", "* Vce of every npn13G2, written by the loop bench\n.control\n" +
                                               vce_save_lines(plan.hbts, "loop_tencycle_vce.txt") + ".endc\n");
    return plan;
}

// Solve the guess again at the other temperature and write the holds; false when there is no other temperature
bool guess_again(const Corner& corner, TenCyclePlan& plan)
{
    double other = plan.guess_temp == 27 ? corner.temp : 27;
    if (other == plan.guess_temp) return false;
    plan.guess_temp = other;
    Params guess_params = plan.params;
    guess_params.push_back({"tguess", spice_number(other)});
    std::string held = plan.divider_lines + guess_lines(corner, guess_params, plan.cpu_s);
    write_run_file(corner, "loop_hold.inc", "* Divider state and first guess, written by the loop bench\n" + held);
    return true;
}

// Solver of the ten-cycle deck: KLU, but on fast transistors, where its operating point needed true gmin stepping
std::string klu_flag(const Corner& corner)
{
    return corner.process == "ff" ? "0" : "1";
}

// Move the ten-cycle run's preset to a new voltage
void set_preset(TenCyclePlan& plan, double preset_v)
{
    plan.preset_v = preset_v;
    for (auto& param : plan.params)
        if (param.first == "vpre") param.second = spice_number(preset_v);
}

// The loop on transistors under preset at the plan's preset voltage, up to fit_stop_s: the loaded oscillator
LoadedOscillation run_loaded_oscillator(const Corner& corner, const TenCyclePlan& plan, double& cpu_s)
{
    Params params = plan.params;
    params.push_back({"fitonly", "1"});
    params.push_back({"klu", klu_flag(corner)});
    params.push_back({"tfit", spice_number(fit_stop_s)});
    params.push_back({"tmax", spice_number(tencycle_ceiling_s)});
    cpu_s += run_bench_deck(corner, "loop_tencycle", "loop_standin_fit", params);
    auto traces = read_wrdata(run_path(corner, "loop_standin_fit.txt"), 2);
    LoadedOscillation loaded = loaded_oscillation(traces[0], traces[1], fit_stop_s - fit_window_s, fit_stop_s);
    std::fprintf(stderr, "loop: loaded oscillator under preset %.3f MHz at vctrl %.4f V (%d cycles)\n",
                 loaded.freq_hz / 1e6, loaded.vctrl_v, loaded.cycles);
    return loaded;
}

TenCycleResult run_ten_cycles(const Corner& corner, const LoopChannel& channel, const TenCyclePlan& plan,
                              double ceiling_s, const std::string& name = "loop_tencycle")
{
    double level = corner.vdd / 2;
    double preset_v = plan.preset_v;
    const std::vector<Hbt>& hbts = plan.hbts;

    // Run under preset, place the reference, release and run ten reference cycles
    std::fprintf(stderr, "loop: ten-cycle run, first pause at %.1f ns\n", plan.place_s * 1e9);
    Params run_params = plan.params;
    run_params.push_back({"tplace", spice_number(plan.place_s)});
    run_params.push_back({"tphase", spice_number(start_phase_s)});
    run_params.push_back({"cycles", std::to_string(counted_cycles)});
    run_params.push_back({"nchannel", spice_number(channel.n)});
    run_params.push_back({"tmax", spice_number(ceiling_s)});
    run_params.push_back({"klu", klu_flag(corner)});
    double cpu_s = plan.cpu_s + run_bench_deck(corner, "loop_tencycle", name, run_params);
    TenCycleResult result;
    result.cpu_s = cpu_s;

    // Read the placement
    std::ifstream placement(run_path(corner, "loop_tencycle_place.txt"));
    double divider_edge = 0, release = 0, ref_first = 0, placed = 0, pause = 0;
    if (!(placement >> divider_edge >> release >> ref_first >> placed >> pause))
        throw std::runtime_error("loop: no placement in " + run_path(corner, "loop_tencycle_place.txt"));
    if (placed < 0.5)
        throw std::runtime_error("loop: the divider edge at " + spice_number(divider_edge) + " s is too near the pause at " +
                                 spice_number(pause) + " s to place the reference");
    std::fprintf(stderr, "loop: divider edge %.4f ns, release %.4f ns, reference from %.4f ns, pause at %.4f ns%s\n",
                 divider_edge * 1e9, release * 1e9, ref_first * 1e9, pause * 1e9,
                 pause > plan.place_s + 1e-12 ? " (second pause)" : "");

    // Judge Vce from the release on, so that the held divider state does not count
    result.vce_max_v = max_vce(corner, "loop_tencycle_vce.txt", hbts.size(), release);

    auto edges = read_wrdata(run_path(corner, "loop_tencycle_edges.txt"), 5);
    auto bits = read_wrdata(run_path(corner, "loop_tencycle_bits.txt"), 4);
    auto supply = read_wrdata(run_path(corner, "loop_tencycle_supply.txt"), 2);
    auto ref = rising_edges(edges[1], level, release);
    auto div = rising_edges(edges[2], level, release - reference_period_s / 2);
    auto oscillator = rising_edges(edges[3], 0.0);
    result.preset = loaded_oscillation(edges[3], edges[4], plan.place_s - check_window_s, plan.place_s - check_end_s);
    if (ref.size() < static_cast<std::size_t>(counted_cycles + 1) || div.size() < static_cast<std::size_t>(counted_cycles + 2))
        throw std::runtime_error("loop: the ten-cycle run gave " + std::to_string(ref.size()) + " reference and " +
                                 std::to_string(div.size()) + " divider edges");

    result.ref = ref;
    result.div = div;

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
    double after = mean_over(edges[4], ref[counted_cycles - 1], ref[counted_cycles]);
    double sign = offsets.front() < 0 ? -1.0 : 1.0;
    result.correction_mv = (after - preset_v) * sign * 1e3;

    // Power of both supplies over the last five cycles
    double t1 = ref[counted_cycles];
    double t0 = t1 - 5 * reference_period_s;
    result.power_mw = -(mean_over(supply[0], t0, t1) * corner.vdd + mean_over(supply[1], t0, t1) * corner.vdd25) * 1e3;
    return result;
}

// Oscillator and divider stand-ins of this corner, with the ten-cycle run's start
struct StandIns {
    LoopBand band;
    LoopDividerFit divider;
    std::vector<int> moduli;
    std::vector<double> edge_phases;
    TenCyclePlan plan;
};

// Model comparison as `characterise loop-agreement` in a process of its own, beside both long runs
// The comparison's CPU figure counts every finished child of the process that makes it, so in this process it
// would take in the ten-cycle run whenever that ends first. The child measures the filter, pump and bias while the
// long runs go on, then reads one line, "settled", on its standard input before it takes the settling run's files.
// A closed pipe without that line makes it fail, so a loop bench that stops early never leaves it waiting.
class AgreementProcess {
public:
    AgreementProcess()
    {
        char program[PATH_MAX];
        ssize_t length = ::readlink("/proc/self/exe", program, sizeof program - 1);
        if (length <= 0)
            throw std::runtime_error("loop: cannot find this program for the model comparison");
        program[length] = '\0';
        command_ = quote(program) + " loop-agreement";
        std::fprintf(stderr, "loop: %s, started beside the long runs\n", command_.c_str());

        int to_child[2];
        int from_child[2];
        if (::pipe(to_child) != 0)
            throw std::runtime_error("loop: cannot make a pipe for " + command_);
        if (::pipe(from_child) != 0) {
            ::close(to_child[0]);
            ::close(to_child[1]);
            throw std::runtime_error("loop: cannot make a pipe for " + command_);
        }
        std::fflush(nullptr);
        pid_ = ::fork();
        if (pid_ < 0) {
            for (int end : {to_child[0], to_child[1], from_child[0], from_child[1]}) ::close(end);
            throw std::runtime_error("loop: cannot start " + command_);
        }
        if (pid_ == 0) {
            ::dup2(to_child[0], 0);
            ::dup2(from_child[1], 1);
            for (int end : {to_child[0], to_child[1], from_child[0], from_child[1]}) ::close(end);
            ::execl(program, program, "loop-agreement", static_cast<char*>(nullptr));
            ::_exit(127);
        }
        ::close(to_child[0]);
        ::close(from_child[1]);
        to_child_ = to_child[1];
        from_child_ = from_child[0];
    }

    ~AgreementProcess()
    {
        if (to_child_ >= 0)
            ::close(to_child_);
        if (from_child_ >= 0)
            ::close(from_child_);
        if (pid_ > 0) {
            int status = 0;
            ::waitpid(pid_, &status, 0);
        }
    }

    AgreementProcess(const AgreementProcess&) = delete;
    AgreementProcess& operator=(const AgreementProcess&) = delete;

    // Tell the child that the settling run's files are complete, and collect its figures
    Figures finish()
    {
        const char word[] = "settled\n";
        bool told = ::write(to_child_, word, sizeof word - 1) == static_cast<ssize_t>(sizeof word - 1);
        ::close(to_child_);
        to_child_ = -1;

        std::string text;
        char buffer[4096];
        ssize_t count;
        while ((count = ::read(from_child_, buffer, sizeof buffer)) > 0)
            text.append(buffer, static_cast<std::size_t>(count));
        ::close(from_child_);
        from_child_ = -1;

        int status = 0;
        pid_t waited = ::waitpid(pid_, &status, 0);
        pid_ = -1;
        if (!told)
            throw std::runtime_error("loop: cannot tell " + command_ + " that the settling run ended");
        if (waited < 0 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            throw std::runtime_error(command_ + " failed with status " + std::to_string(status));
        Figures figures = Figures::parse(text);
        if (!figures.has("model_error_pct"))
            throw std::runtime_error(command_ + " printed no model_error_pct");
        return figures;
    }

private:
    std::string command_;
    pid_t pid_ = -1;
    int to_child_ = -1;
    int from_child_ = -1;
};

// Both stand-ins and the ten-cycle run's start
// The chosen code is tuned every 0.05 V on the oscillator alone, and the table is then scaled by the frequency of
// the whole loop on transistors under preset at the table's lock voltage, where the divider, output buffer and
// bias block load and bias the oscillator. That run shares the ten-cycle run's start and runs beside the divider
// fit. The ten-cycle run then starts at the scaled table's lock voltage.
StandIns fit_stand_ins(const Corner& corner, const LoopChannel& channel, Figures& figures)
{
    StandIns fits;
    fits.band = fit_loop_band(corner, channel.hz(), channel.low_mode);
    figures.set("loop_lock_unloaded_v", fits.band.lock_v);

    // Run the loaded oscillator beside the divider fit
    LoadedOscillation loaded;
    double fit_cpu_s = 0;
    SideRun transistors([&] {
        fits.plan = prepare_ten_cycles(corner, channel, fits.band.code, fits.band.lock_v);
        try {
            loaded = run_loaded_oscillator(corner, fits.plan, fit_cpu_s);
        } catch (const std::runtime_error& error) {
            // Try the guess at the other temperature once when the loop's operating point fails
            if (std::string(error.what()).find("op failed") == std::string::npos || !guess_again(corner, fits.plan))
                throw;
            std::fprintf(stderr, "loop: the loop's operating point failed (%s), so the guess is solved again at %.0f C\n",
                         error.what(), fits.plan.guess_temp);
            loaded = run_loaded_oscillator(corner, fits.plan, fit_cpu_s);
        }
    });

    // Drive the divider at a quarter of the tank's differential peak-to-peak a side
    fits.divider = fit_loop_divider(corner, channel.hz(), fits.band.swing_v / 4, channel.integer);
    transistors.join();

    // Scale the table, and tune the code that the loaded scan puts nearest the target when it is another
    // The search counts codes on the loaded oscillator, so it would pick that code. The scale measured on the first
    // code is taken for it, and standin_error_pct checks it against the ten-cycle run.
    double scale = scale_loop_band(fits.band, loaded, channel.hz());
    std::vector<double> loaded_scan = fits.band.scan_hz;
    for (double& f : loaded_scan) f *= scale;
    int code = nearest_code(loaded_scan, channel.hz());
    figures.set("loop_band_code_unloaded", fits.band.code);
    if (code != fits.band.code) {
        std::fprintf(stderr, "loop: the loaded scan puts code %d nearest, not %d, so the bench tunes it\n", code,
                     fits.band.code);
        fits.band = tune_loop_band(corner, channel.hz(), channel.low_mode, code, fits.band.scan_hz);
        for (double& f : fits.band.freq_hz) f *= scale;
        solve_band_lock(fits.band, channel.hz());
        for (auto& param : fits.plan.params)
            if (param.first == "bandcode") param.second = std::to_string(code);
    }
    measure_band_capacitance(corner, fits.band);
    set_preset(fits.plan, fits.band.lock_v);
    fits.edge_phases = write_stand_ins(corner, channel, fits.band, fits.divider, fits.moduli);
    std::fprintf(stderr, "loop: stand-in scaled by %+.0f ppm to the loaded oscillator, lock at %.4f V\n",
                 (scale - 1) * 1e6, fits.band.lock_v);

    figures.set("loop_channel_n", channel.n);
    figures.set("loop_band_code", fits.band.code);
    figures.set("loop_lock_table_v", fits.band.lock_v);
    figures.set("loop_cvctrl_pf", fits.band.cvctrl_f * 1e12);
    figures.set("loop_kvco_lock_mhz_per_v", fits.band.kvco_lock_hz_per_v / 1e6);
    figures.set("loop_kvco_wide_mhz_per_v", fits.band.kvco_wide_hz_per_v / 1e6);
    figures.set("loop_tank_swing_v", fits.band.swing_v);
    figures.set("loop_standin_scale_ppm", (scale - 1) * 1e6);
    figures.set("loop_standin_fit_cpu_s", fit_cpu_s);
    figures.set("loop_div_delay_ps", fits.divider.delay_s * 1e12);
    figures.set("loop_div_high_cycles", fits.divider.high_cycles);
    return fits;
}

// Stand-in's frequency against the transistor run's under preset, at the vctrl of that run
double standin_error_pct(const LoopBand& band, const LoadedOscillation& transistor)
{
    double error = 100 * (table_frequency(band, transistor.vctrl_v) / transistor.freq_hz - 1);
    std::fprintf(stderr, "loop: transistor run under preset %.3f MHz at %.4f V (%d cycles), stand-in %.3f MHz: "
                 "%+.4f%%\n", transistor.freq_hz / 1e6, transistor.vctrl_v, transistor.cycles,
                 table_frequency(band, transistor.vctrl_v) / 1e6, error);
    return error;
}

}  // namespace

namespace {

// Divider, outbuf and lvl_up runs, with the lv terminal pairs of all of them
std::vector<PairVoltage> divider_benches(const Corner& corner, Figures& divider_figures, DividerFit& divider_fit)
{
    std::vector<PairVoltage> lv = bench_divider(corner, divider_figures, divider_fit);
    lv = worst_pairs(lv, bench_outbuf(corner, divider_figures));
    return worst_pairs(lv, bench_lvl_up(corner));
}

// List the lv terminal pairs over their rating
void report_lv(const std::vector<PairVoltage>& lv, Figures& figures)
{
    auto over = pairs_over(lv, lv_rating_v);
    for (const auto& item : over)
        std::fprintf(stderr, "blocks: sg13_lv over %.2f V: %s %s %.3f V\n", lv_rating_v, item.device.c_str(),
                     item.pair.c_str(), item.volts);
    double lv_max = 0;
    for (const auto& item : lv)
        lv_max = std::max(lv_max, item.volts);
    std::fprintf(stderr, "blocks: %zu sg13_lv terminal pairs checked, largest %.3f V\n", lv.size(), lv_max);
    figures.set("lv_over_rating_count", static_cast<double>(over.size()));
    figures.set("lv_over_soa_count", static_cast<double>(pairs_over(lv, lv_soa_v).size()));
    figures.set("lv_pair_max_v", lv_max);
}

}  // namespace

void run_blocks(const Corner& corner, Figures& figures)
{
    // Run the divider benches beside the others, because their searches take the longest
    prepare_run_folder(corner);
    Figures divider_figures;
    DividerFit divider_fit;
    std::vector<PairVoltage> lv;
    SideRun divider([&] { lv = divider_benches(corner, divider_figures, divider_fit); });

    Figures vco_figures;
    VcoFit vco_fit;
    bench_vco(corner, vco_figures, vco_fit);

    Figures bias_figures;
    BiasFit bias_fit;
    bench_bias(corner, bias_figures, bias_fit);

    Figures filter_figures;
    FilterFit filter_fit = bench_filter(corner, filter_figures);

    // Measure the pump for the model; a failure here only takes the model's rows
    PumpFit pump_fit;
    std::string pump_error;
    try {
        measure_pump_for_model(corner, pump_fit);
    } catch (const std::exception& error) {
        pump_error = error.what();
    }

    divider.join();
    for (const Figures* from : {&vco_figures, &divider_figures, &bias_figures, &filter_figures})
        from->print();

    // Run the loop model on this corner's blocks
    // A model that cannot run leaves its rows without figures, so they fail, while the block rows still count.
    try {
        if (!pump_error.empty())
            throw std::runtime_error(pump_error);
        ModelParameters parameters = model_parameters(filter_fit, pump_fit, bias_fit, pump_charge_curve(corner),
                                                      blocks_setting(vco_fit, divider_fit, bias_fit));
        bench_model(corner, vco_fit, parameters, figures);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "blocks: the loop model did not run, so its rows have no figures: %s\n", error.what());
    }
    double vce = std::max({vco_figures.get("hbt_vce_vco_v"), divider_figures.get("hbt_vce_div_v"),
                           divider_figures.get("hbt_vce_outbuf_v")});
    figures.set("hbt_vce_max_v", vce);

    // Compare each mode's least tank swing with what the divider needs at the top of that mode
    double margin_low = vco_fit.swing_min_low_v / divider_figures.get("div_swing_least_low_v");
    double margin_high = vco_fit.swing_min_high_v / divider_figures.get("div_swing_least_high_v");
    figures.set("div_swing_margin_low", margin_low);
    figures.set("div_swing_margin_high", margin_high);
    figures.set("div_swing_margin", std::min(margin_low, margin_high));
    report_lv(lv, figures);
}

void run_divider_blocks(const Corner& corner, Figures& figures)
{
    Figures divider_figures;
    DividerFit divider_fit;
    std::vector<PairVoltage> lv = divider_benches(corner, divider_figures, divider_fit);
    divider_figures.print();
    report_lv(lv, figures);
}

void run_pfdcp(const Corner& corner, Figures& figures)
{
    PumpFit pump_fit;
    bench_pump(corner, figures, pump_fit);
}
void run_loop(const Corner& corner, Figures& figures)
{
    LoopChannel channel = loop_channel_from_environment();
    prepare_run_folder(corner);
    StandIns fits = fit_stand_ins(corner, channel, figures);

    // Start the model comparison's own block runs before any thread of this process
    // A comparison that cannot run leaves model_error_pct without a figure, so its row fails, while the rows of
    // both runs still count.
    std::unique_ptr<AgreementProcess> comparison;
    std::string comparison_error;
    try {
        comparison = std::make_unique<AgreementProcess>();
    } catch (const std::exception& error) {
        comparison_error = error.what();
    }

    // Run the ten transistor cycles beside the settling run
    TenCycleResult ten;
    SideRun transistors([&] { ten = run_ten_cycles(corner, channel, fits.plan, tencycle_ceiling_s); });
    SettleStart start = settle_start(fits.band, fits.edge_phases, fits.moduli);
    SettleRun run = run_settle_deck(corner, "loop_settle", channel, fits.band, start, settle_ceiling_s);

    // Let the model run on the settling run's conditions while the ten cycles end
    Figures agreement;
    try {
        if (!comparison)
            throw std::runtime_error(comparison_error);
        agreement = comparison->finish();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop: the model comparison did not run, so model_error_pct has no figure: %s\n",
                     error.what());
    }
    transistors.join();

    SettleResult settle = settle_figures(run, channel.hz());
    figures.set("settle_freq_ppm", settle.freq_ppm);
    figures.set("settle_phase_drift_ps", settle.phase_drift_ps);
    figures.set("settle_start_error_ps", settle.start_error_ps);
    figures.set("settle_lock_v", settle.lock_v);
    figures.set("settle_pump_ripple_mv", settle.pump_ripple_mv);
    figures.set("settle_vctrl_ripple_mv", settle.vctrl_ripple_mv);
    figures.set("settle_cpu_s", settle.cpu_s);
    figures.set("settle_ceiling_ps", settle_ceiling_s * 1e12);

    figures.set("tencycle_count_errors", ten.count_errors);
    figures.set("tencycle_correction_mv", ten.correction_mv);
    figures.set("tencycle_start_error_ps", ten.start_error_ps);
    figures.set("tencycle_cpu_s", ten.cpu_s);
    figures.set("standin_error_pct", standin_error_pct(fits.band, ten.preset));
    figures.set("power_mw", ten.power_mw);
    figures.set("hbt_vce_max_v", ten.vce_max_v);
    figures.merge(agreement);
}

void run_loop_fits(const Corner& corner, Figures& figures)
{
    CpuTally cpu;
    LoopChannel channel = loop_channel_from_environment();
    prepare_run_folder(corner);
    StandIns fits = fit_stand_ins(corner, channel, figures);
    settle_start(fits.band, fits.edge_phases, fits.moduli);
    std::fprintf(stderr, "loop: stand-ins and the ten-cycle run's start, %.1f s CPU in ngspice\n", cpu.seconds());
}

void run_loop_agreement(const Corner& corner, Figures& figures)
{
    loop_agreement(corner, loop_channel_from_environment().hz(), figures, [] {
        std::string line;
        if (!std::getline(std::cin, line) || line != "settled")
            throw std::runtime_error("loop-agreement: no line \"settled\" on standard input, so the settling run "
                                     "did not end");
    });
}

void run_loop_step_check(const Corner& corner, Figures& figures)
{
    LoopChannel channel = loop_channel_from_environment();
    prepare_run_folder(corner);
    StandIns fits = fit_stand_ins(corner, channel, figures);
    SettleStart start = settle_start(fits.band, fits.edge_phases, fits.moduli);

    // Run the half-ceiling run beside the other in a folder of its own, since both decks write the same files
    Corner half = corner;
    half.dir = run_path(corner, "half_ceiling");
    prepare_run_folder(half);
    for (const char* file : {"loop_oscillator.inc", "loop_divider.inc"}) {
        std::ifstream in(run_path(corner, file));
        if (!in)
            throw std::runtime_error("loop: missing " + run_path(corner, file));
        std::ostringstream text;
        text << in.rdbuf();
        write_run_file(half, file, text.str());
    }
    std::vector<SettleRun> runs(2);
    SideRun fine([&] { runs[1] = run_settle_deck(half, "loop_settle_half", channel, fits.band, start, settle_ceiling_s / 2); });
    runs[0] = run_settle_deck(corner, "loop_settle", channel, fits.band, start, settle_ceiling_s);
    fine.join();
    for (std::size_t k = 0; k < runs.size(); ++k) {
        SettleResult settle = settle_figures(runs[k], channel.hz());
        std::string tag = k > 0 ? "half_" : "";
        figures.set(tag + "settle_freq_ppm", settle.freq_ppm);
        figures.set(tag + "settle_phase_drift_ps", settle.phase_drift_ps);
        figures.set(tag + "settle_lock_v", settle.lock_v);
        figures.set(tag + "settle_cpu_s", settle.cpu_s);
    }
    StepCheck check = step_check(runs[0], runs[1]);
    figures.set("step_check_cycles", check.cycles);
    figures.set("step_check_edge_ps", check.edge_ps);
    figures.set("step_check_vctrl_mv", check.vctrl_mv);
    figures.set("step_check_offset_ps", check.offset_ps);
    figures.set("step_check_pass", check.pass ? 1 : 0);
}

void run_loop_tencycle_check(const Corner& corner, Figures& figures)
{
    LoopChannel channel = loop_channel_from_environment();
    prepare_run_folder(corner);
    StandIns fits = fit_stand_ins(corner, channel, figures);
    std::vector<TenCycleResult> runs;
    for (double ceiling : {tencycle_ceiling_s, tencycle_ceiling_s / 2}) {
        bool half = ceiling < tencycle_ceiling_s;
        runs.push_back(run_ten_cycles(corner, channel, fits.plan, ceiling, half ? "loop_tencycle_half" : "loop_tencycle"));
        std::string tag = half ? "half_" : "";
        figures.set(tag + "tencycle_count_errors", runs.back().count_errors);
        figures.set(tag + "tencycle_correction_mv", runs.back().correction_mv);
        figures.set(tag + "power_mw", runs.back().power_mw);
        figures.set(tag + "tencycle_cpu_s", runs.back().cpu_s);
    }
    std::size_t count = static_cast<std::size_t>(counted_cycles) + 1;
    double edges = std::max(edge_difference(runs[0].ref, runs[1].ref, count),
                            edge_difference(runs[0].div, runs[1].div, count));
    double correction = std::fabs(runs[0].correction_mv - runs[1].correction_mv) * 1e-3;
    double power = std::fabs(runs[0].power_mw - runs[1].power_mw) * 1e-3;
    bool pass = runs[0].count_errors == runs[1].count_errors && edges <= tencycle_check_edge_s &&
                correction <= tencycle_check_correction_v && power <= tencycle_check_power_w;
    std::fprintf(stderr, "loop: ten-cycle step check: edges within %.2f ps, correction within %.2f mV, power within "
                 "%.3f mW (tolerances %.0f ps, %.0f mV, %.1f mW), count errors %d and %d: %s\n", edges * 1e12,
                 correction * 1e3, power * 1e3, tencycle_check_edge_s * 1e12, tencycle_check_correction_v * 1e3,
                 tencycle_check_power_w * 1e3, runs[0].count_errors, runs[1].count_errors, pass ? "agree" : "DIFFER");
    figures.set("step_check_edge_ps", edges * 1e12);
    figures.set("step_check_correction_mv", correction * 1e3);
    figures.set("step_check_power_mw", power * 1e3);
    figures.set("step_check_pass", pass ? 1 : 0);
}

}  // namespace thudra
