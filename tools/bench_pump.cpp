// Phase detector and pump bench
#include "bench_pump.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../meas/meas.h"
#include "../model/modulator_noise.h"
#include "bench_vco.h"

namespace thudra {
namespace {

constexpr double period_s = 1.0 / reference_hz;
constexpr int divide_ratio = 27;

// Source edge of 50 ps (10 to 90%) for tanh(k sin(2 pi f t))
constexpr double edge_sharpness = 56;

const double out_levels_v[] = {0.3, 0.6, 0.9};
const double dc_out_v[] = {0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9};
constexpr int dc_point_count = sizeof dc_out_v / sizeof dc_out_v[0];
constexpr int dc_middle = 3;
// Codes of the DC deck's pump instances, in its order, the DAC's instance after them
const int dc_codes[] = {8, 16, 20, 31};
constexpr int dc_code_count = sizeof dc_codes / sizeof dc_codes[0];

// Charge cases, divider edge minus reference edge, in the order run. Signs alternate so that vctrl stays near
// its start, and a first cycle at zero phase only warms up.
const double charge_phases_s[] = {0, 0, 100e-12, -100e-12, 400e-12, -400e-12, 700e-12, -700e-12};
constexpr int charge_case_count = sizeof charge_phases_s / sizeof charge_phases_s[0];

// Cases a mismatch sample runs: the warm-up, zero and +-100 ps cases, which bracket the zero-charge phase that
// starts its lock runs. The cases are causal, so these give the same charges as in the full run.
constexpr int start_case_count = 4;
constexpr double charge_period_s = 16e-9;
constexpr double linearity_range_s = 700e-12;

// Source and sink units of the DAC charge run, one pair a reference cycle, after a warm-up cycle at zero: the
// logic's split of codes 0, +-16, +-48 and +-4, and the DAC off. Signs alternate so that vctrl stays near its start.
const std::pair<int, int> dac_run_units[] = {{0, 0},  {0, 0},  {31, 31}, {39, 23}, {23, 39},
                                             {55, 7}, {7, 55}, {33, 29}, {29, 33}};
constexpr int dac_run_count = sizeof dac_run_units / sizeof dac_run_units[0];

// Time points forced every guide spacing through each edge window, and the step ceiling elsewhere. The step check
// halves both. A 200 ps ceiling stopped the charge run at vctrl 0.3 V with a time step too small as the window
// closed.
constexpr double guide_spacing_s = 15e-12;
constexpr double step_ceiling_s = 100e-12;

// Phase-error runs on the detector alone at a 4 ns reference period. The probe times perr from the start of a dn
// pulse and an up pulse whose partner edge comes 2.6 ns after the first, well past the timer at every corner, the dn
// pulse first so that its hold and flag are over when the up pulse comes. The hold can take the edges of the zero
// case after the dn pulse, so the probe reads only the first zero case and the two pulses. The guide's points are 30 ps apart, since
// the runs only need to place a case on either side of the threshold. Each sweep then runs widths from 25 ps below the
// probe's delay to 225 ps above it in steps of 50 ps, in order, since perr once raised stays up for two reference
// edges. The threshold lies above the probe's delay by the overlap less the flag's own response, 37 to 89 ps at tt
// and fast and more than 125 ps at slow, whose overlap is the longest.
constexpr double perr_period_s = 4e-9;
constexpr double perr_divider_high_s = 0.6e-9;
const double perr_probe_phases_s[] = {0, -2.6e-9, 0, 0, 2.6e-9};
constexpr int perr_probe_dn_case = 1;
constexpr int perr_probe_up_case = 4;
constexpr int perr_sweep_cases = 6;
constexpr double perr_guide_spacing_s = 30e-12;
constexpr double perr_sweep_first_s = -25e-12;
constexpr double perr_sweep_step_s = 50e-12;

// Reference stop: pump code, the reference edges in lock before it and the settling time after the missing edge.
// The code is the logic's trim at N = 27.2 from its reset bases of 25, so the stop costs what it would in lock there.
// The run's step ceiling is eight times the bench's, since after the stop only the held detector's inputs and the
// filter move; every edge in lock and the stopping dn pulse are guided.
constexpr int refstop_code = 25;
constexpr double refstop_ceiling_scale = 8;
constexpr int refstop_lock_edges = 3;
constexpr double refstop_settle_s = 200e-9;

// Lock run length and the cycles it is judged on. The run starts settled, at the zero-charge phase with the filter
// at vlock, and the window before the judged one shows what drift is left.
constexpr int lock_cycles = 9;
constexpr int judged_cycles = 4;

// Preset levels run: the low level from the start, a step to the high level at preset_step_s and to the middle at
// preset_middle_s. Each level is read over the last preset_read_s before it changes.
constexpr double preset_step_s = 50e-9;
constexpr double preset_middle_s = 3.55e-6;
constexpr double preset_stop_s = 4.55e-6;
constexpr double preset_read_s = 40e-9;
constexpr double preset_band_v = 2e-3;
constexpr double preset_ceiling_s = 8e-9;

// Latch start run: the first reference edge, the edges in the run, and the deck's copies in its order, both latches
// clear and both set
constexpr double latch_first_edge_s = 2e-9;
constexpr int latch_run_edges = 3;
const bool latch_starts_set[] = {false, true};
constexpr int latch_state_count = 2;

// Modulated run: low mode at a channel whose MASH sequence does not repeat within the run, the pump at the low
// mode's trimmed code for it (PUMP_BASE_LOW 25), judged in 16-cycle blocks from the start. The filter starts 20 mV
// above the lock point, so the loop is still pulling in and its pulses lean one way, as after a release.
constexpr double modulated_n = 20.0713;
constexpr int modulated_code = 25;
constexpr double modulated_start_offset_v = 20e-3;
constexpr int modulated_block_cycles = 16;
constexpr int modulated_blocks = 3;
constexpr double modulated_ceiling_s = 100e-12;

// Unloaded zig-zag source whose corners force time points through each edge window. Without it
// ngspice steps straight over a 50 ps source edge at the step ceiling.
std::string step_guide(const std::vector<std::pair<double, double>>& windows, double spacing)
{
    std::ostringstream source;
    source << "vguide guide 0 pwl(0 0";
    int count = 0;
    double last = 0;
    for (const auto& window : windows) {
        for (double t = std::max(window.first, last + spacing); t <= window.second; t += spacing) {
            source << ((count % 8 == 0) ? "\n+ " : " ") << spice_number(t) << " " << (count % 2);
            last = t;
            ++count;
        }
    }
    source << ")\nrguide guide 0 1k\n";
    return source.str();
}

std::string lower_case(std::string text)
{
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double pulse_width(const Trace& trace, double level, double t0, double t1, const char* what)
{
    std::vector<double> rise = crossings(trace, level, Edge::rising, t0, t1);
    if (rise.empty())
        throw MeasError(std::string(what) + ": no rising edge");
    std::vector<double> fall = crossings(trace, level, Edge::falling, rise.front(), t1);
    if (fall.empty())
        throw MeasError(std::string(what) + ": no falling edge");
    return fall.front() - rise.front();
}

// Samples of a trace within [t0, t1], end points interpolated
Trace window(const Trace& trace, double t0, double t1)
{
    if (!(t1 > t0) || t0 < trace.t.front() || t1 > trace.t.back())
        throw MeasError("window: outside the trace");
    Trace part;
    part.t.push_back(t0);
    part.v.push_back(value_at(trace, t0));
    for (std::size_t i = 0; i < trace.t.size(); ++i) {
        if (trace.t[i] > t0 && trace.t[i] < t1) {
            part.t.push_back(trace.t[i]);
            part.v.push_back(trace.v[i]);
        }
    }
    part.t.push_back(t1);
    part.v.push_back(value_at(trace, t1));
    return part;
}

// Fail a mismatch sample whose header sets no seed or another one. The plain decks take their seed from the
// header alone, and without one ngspice would draw the sample from a seed of its own choosing.
void require_header_seed(const Corner& corner)
{
    if (corner.seed.empty())
        return;
    std::string seed = header_seed(corner.header);
    if (seed.empty())
        throw MeasError("pump: mismatch seed " + corner.seed + " but the header sets no seed");
    if (seed != corner.seed)
        throw MeasError("pump: the header's seed " + seed + " is not SIGNOFF_SEED " + corner.seed);
}

struct DcResult {
    double mismatch_max_pct = 0;
    double dac_ratio_pct = 0;
};

// Up and down currents with out held, one pump instance for each code, and the DAC's source and sink on one more
DcResult run_dc(const Corner& corner, PumpFit& fit, Figures& figures)
{
    require_header_seed(corner);
    const int dac_column = dc_code_count;
    run_bench_deck(corner, "pfdcp_dc", "pump_dc",
                   {{"vout_lo", spice_number(dc_out_v[0])},
                    {"vout_hi", spice_number(dc_out_v[dc_point_count - 1])},
                    {"vout_step", spice_number(dc_out_v[1] - dc_out_v[0])}});

    // Read the currents, up sourced and down sunk
    std::vector<Trace> up_current = read_wrdata(run_path(corner, "pump_dc_up.dat"), dac_column + 1);
    std::vector<Trace> down_current = read_wrdata(run_path(corner, "pump_dc_down.dat"), dac_column + 1);
    for (int c = 0; c <= dac_column; ++c)
        if (up_current[c].t.size() != dc_point_count || down_current[c].t.size() != dc_point_count)
            throw MeasError("pump_dc: expected " + std::to_string(dc_point_count) + " sweep points");
    for (int j = 0; j < dc_point_count; ++j)
        if (std::fabs(up_current[0].t[j] - dc_out_v[j]) > 1e-6)
            throw MeasError("pump_dc: unexpected sweep point");

    DcResult result;
    std::vector<double> mismatches, ratios;
    std::fprintf(stderr, "pump: code  out(V)  up(uA)  down(uA)  mismatch(%%)\n");
    for (int c = 0; c < dc_code_count; ++c) {
        for (int j = 0; j < dc_point_count; ++j) {
            double up = -up_current[c].v[j];
            double down = down_current[c].v[j];
            double mismatch = mismatch_pct(up, down);
            std::fprintf(stderr, "pump: %4d  %6.2f  %7.1f  %8.1f  %+7.2f\n", dc_codes[c], dc_out_v[j], up * 1e6,
                         down * 1e6, mismatch);
            mismatches.push_back(mismatch);
            if (j == dc_middle) {
                fit.up_a[dc_codes[c]] = up;
                fit.down_a[dc_codes[c]] = down;
            }
            if (dc_codes[c] == 16 && j == dc_middle) {
                figures.set("cp_iup_ua", up * 1e6);
                figures.set("cp_idn_ua", down * 1e6);
            }
        }
    }
    result.mismatch_max_pct = worst_abs(mismatches);

    // DAC at full scale, sourced and sunk, with the pump's own current in the dummy node
    std::fprintf(stderr, "pump: out(V)  DAC source(uA)  DAC sink(uA)  ratio-1(%%)\n");
    for (int j = 0; j < dc_point_count; ++j) {
        double source = -up_current[dac_column].v[j];
        double sink = down_current[dac_column].v[j];
        double ratio = dac_ratio_pct(source, sink);
        std::fprintf(stderr, "pump: %6.2f  %14.1f  %12.1f  %+10.2f\n", dc_out_v[j], source * 1e6, sink * 1e6, ratio);
        ratios.push_back(ratio);
    }
    result.dac_ratio_pct = worst_abs(ratios);

    // Interpolate the codes between the measured ones
    for (int k = 0; k + 1 < dc_code_count; ++k) {
        int a = dc_codes[k], b = dc_codes[k + 1];
        for (int code = a + 1; code < b; ++code) {
            double x = double(code - a) / (b - a);
            fit.up_a[code] = fit.up_a[a] + x * (fit.up_a[b] - fit.up_a[a]);
            fit.down_a[code] = fit.down_a[a] + x * (fit.down_a[b] - fit.down_a[a]);
        }
    }
    return result;
}

struct ChargeRun {
    std::vector<double> phase_s;
    std::vector<double> charge_c;
    ChargeLine line;
    double overlap_s = 0;
    double qwin_s = 0;
    int early_errors = 0;
};

// Detector and pump at code 20 into the filter, settled at vlock, one phase case a cycle
ChargeRun run_charge(const Corner& corner, double vlock, const std::string& name, double spacing, double ceiling,
                     int case_count = charge_case_count)
{
    const double vdd = corner.vdd;
    const double rise = 50e-12;

    // Write the divider source, low-true like the reference source, and the step guide through every case
    std::ostringstream pwl;
    std::vector<std::pair<double, double>> windows;
    pwl << "0 " << spice_number(vdd);
    for (int k = 0; k < case_count; ++k) {
        double reference = (k + 1) * charge_period_s;
        double phase = charge_phases_s[k];
        double edge = reference + phase - rise / 2;
        pwl << "\n+ " << spice_number(edge) << " " << spice_number(vdd) << " " << spice_number(edge + rise) << " 0";
        pwl << " " << spice_number(edge + charge_period_s / 2) << " 0 " << spice_number(edge + charge_period_s / 2 + rise)
            << " " << spice_number(vdd);
        windows.push_back({reference + std::min(phase, 0.0) - 150e-12, reference + std::max(phase, 0.0) + 700e-12});
    }
    std::ostringstream cases;
    cases << "* Divider and step guide, written by the pump bench\n";
    cases << "vds divs 0 pwl(" << pwl.str() << ")\n";
    cases << step_guide(windows, spacing);
    write_run_file(corner, "pfdcp_charge_cases.inc", cases.str());

    double stop = (case_count + 1) * charge_period_s;
    run_bench_deck(corner, "pfdcp_charge", name,
                   {{"vlock", spice_number(vlock)}, {"tmax", spice_number(ceiling)}, {"tstop", spice_number(stop)}});

    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_charge.dat"), 8);
    const Trace& up = trace[2];
    const Trace& down = trace[3];
    const Trace& qwin = trace[4];
    const Trace& early = trace[5];
    const Trace& current = trace[6];
    const Trace& out = trace[7];

    // Integrate each case over its own reference period, after the warm-up cycle
    ChargeRun run;
    std::fprintf(stderr, "pump: vctrl %.1f V: phase(ps)  up(ps)  down(ps)  early  charge(fC)  out step(mV)\n", vlock);
    for (int k = 1; k < case_count; ++k) {
        double reference = (k + 1) * charge_period_s;
        double phase = charge_phases_s[k];
        double t0 = reference - 1.5e-9, t1 = reference + charge_period_s - 1.5e-9;
        double up_width = pulse_width(up, vdd / 2, t0, t1, "up");
        double down_width = pulse_width(down, vdd / 2, t0, t1, "dn");
        int early_bit = value_at(early, reference + 6e-9) > vdd / 2 ? 1 : 0;
        double charge = mean_over(current, t0, t1) * (t1 - t0);
        double before = value_at(out, reference + std::min(phase, 0.0) - 0.1e-9);
        double after = value_at(out, reference + std::max(phase, 0.0) + 0.6e-9);
        std::fprintf(stderr, "pump: %+27.0f  %6.0f  %8.0f  %5d  %+10.1f  %+12.1f\n", phase * 1e12, up_width * 1e12,
                     down_width * 1e12, early_bit, charge * 1e15, (after - before) * 1e3);
        run.phase_s.push_back(phase);
        run.charge_c.push_back(charge);
        if (k == 1) {
            run.overlap_s = 0.5 * (up_width + down_width);
            run.qwin_s = pulse_width(qwin, vdd / 2, reference - 1e-9, reference + 7e-9, "qwin");
        }
        if (std::fabs(phase) >= 100e-12 && early_bit != (phase < 0 ? 1 : 0)) {
            std::fprintf(stderr, "pump: early wrong for a divider edge %+.0f ps from the reference\n", phase * 1e12);
            ++run.early_errors;
        }
    }

    run.line = charge_line(run.phase_s, run.charge_c, linearity_range_s);
    if (case_count < charge_case_count)
        std::fprintf(stderr, "pump: vctrl %.1f V: zero charge at %+.1f ps\n", vlock, run.line.zero_phase_s * 1e12);
    else
        std::fprintf(stderr,
                     "pump: vctrl %.1f V: %.3f fC/ps, largest departure from the line %.2f%% of full scale, "
                     "zero charge at %+.1f ps\n",
                     vlock, run.line.slope_c_per_s * 1e3, run.line.departure_pct, run.line.zero_phase_s * 1e12);
    return run;
}

struct DacRun {
    DacCharge charge;
    double qwin_s = 0;
};

// Detector and pump at code 20 into the filter with reference and divider edges together, one DAC code a cycle
DacRun run_dac(const Corner& corner, double vlock, double spacing, double ceiling)
{
    const double vdd = corner.vdd;
    const double rise = 50e-12;

    // Write one source a DAC bit, each pair of units set halfway between two windows, and the step guide
    std::ostringstream cases;
    std::vector<std::pair<double, double>> windows;
    cases << "* DAC unit sources and step guide, written by the pump bench\n";
    auto level = [&](int line, int k) {
        int units = line >= 6 ? dac_run_units[k].second : dac_run_units[k].first;
        return ((units >> (line % 6)) & 1) != 0;
    };
    for (int line = 0; line < 12; ++line) {
        const char* node = line >= 6 ? "k" : "s";
        const int bit = line % 6;
        cases << "v" << node << bit << " " << node << bit << " 0 pwl(0 " << spice_number(level(line, 0) ? vdd : 0.0);
        for (int k = 1; k < dac_run_count; ++k) {
            double change = (k + 1) * charge_period_s - charge_period_s / 2;
            cases << "\n+ " << spice_number(change) << " " << spice_number(level(line, k - 1) ? vdd : 0.0) << " "
                  << spice_number(change + rise) << " " << spice_number(level(line, k) ? vdd : 0.0);
        }
        cases << ")\n";
    }
    for (int k = 0; k < dac_run_count; ++k) {
        double reference = (k + 1) * charge_period_s;
        if (k > 0)
            windows.push_back({reference - charge_period_s / 2 - 50e-12, reference - charge_period_s / 2 + 300e-12});
        windows.push_back({reference - 150e-12, reference + 1.2e-9});
    }
    cases << step_guide(windows, spacing);
    write_run_file(corner, "pfdcp_dac_codes.inc", cases.str());

    double stop = (dac_run_count + 1) * charge_period_s;
    run_bench_deck(corner, "pfdcp_dac", "pump_dac",
                   {{"vlock", spice_number(vlock)}, {"tmax", spice_number(ceiling)}, {"tstop", spice_number(stop)}});

    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_dac.dat"), 9);
    const Trace& qwin = trace[1];
    const Trace& current = trace[2];
    const int sensed_lines[6] = {2, 4, 5, 8, 10, 11};

    // Integrate each cycle over its own reference period, after the warm-up cycle, with its bits checked
    DacRun run;
    std::vector<std::pair<int, int>> units;
    std::vector<double> charges;
    std::fprintf(stderr, "pump: DAC source  sink  charge(fC)\n");
    for (int k = 1; k < dac_run_count; ++k) {
        double reference = (k + 1) * charge_period_s;
        double t0 = reference - 1.5e-9, t1 = reference + charge_period_s - 1.5e-9;
        for (int i = 0; i < 6; ++i)
            if ((value_at(trace[3 + i], reference) > vdd / 2) != level(sensed_lines[i], k))
                throw MeasError("pump: DAC bits wrong at the window of " + std::to_string(dac_run_units[k].first) +
                                " source and " + std::to_string(dac_run_units[k].second) + " sink units");
        double charge = mean_over(current, t0, t1) * (t1 - t0);
        std::fprintf(stderr, "pump: %10d  %4d  %+10.2f\n", dac_run_units[k].first, dac_run_units[k].second,
                     charge * 1e15);
        units.push_back(dac_run_units[k]);
        charges.push_back(charge);
        if (k == 1)
            run.qwin_s = pulse_width(qwin, vdd / 2, reference - 1e-9, reference + 7e-9, "qwin");
    }
    run.charge = dac_charge(units, charges);
    std::fprintf(stderr,
                 "pump: DAC source %.2f fC and sink %.2f fC a unit in a %.0f ps window, largest departure of a "
                 "mirrored pair from their mean %.2f%%\n",
                 run.charge.source_c * 1e15, run.charge.sink_c * 1e15, run.qwin_s * 1e12, run.charge.departure_pct);
    return run;
}

struct LockResult {
    double offset_s = 0;
    double offset_before_s = 0;
    double ripple_v1_v = 0;
    double spur_dbc = 0;
    double pump_power_w = 0;
    double perr_max_v = 0;
};

// Integer lock around a behavioural oscillator whose free-running point puts lock at vlock
LockResult run_lock(const Corner& corner, double vlock, double start_offset_s, double kvco_hz_per_v,
                    const std::string& suffix, double spacing, double ceiling)
{
    const double vdd = corner.vdd;
    const double quarter = 0.25;
    char tag[16];
    std::snprintf(tag, sizeof tag, "%02d", int(std::lround(vlock * 10)));
    std::string name = std::string("pump_lock_") + tag + suffix;

    // Oscillator phase deviation in cycles; the divider edge moves by -phase / (N fref)
    require_header_seed(corner);
    double start_phase = -start_offset_s * divide_ratio * reference_hz;
    double stop = (lock_cycles + 0.5) * period_s;

    // Force time points through every reference edge and the pulses after it
    std::vector<std::pair<double, double>> windows;
    for (double t = quarter * period_s; t < stop; t += period_s)
        windows.push_back({t - 150e-12, t + 700e-12});
    write_run_file(corner, "pfdcp_lock_guide.inc", "* Step guide, written by the pump bench\n" + step_guide(windows, spacing));

    run_bench_deck(corner, "pfdcp_lock", name,
                   {{"vlock", spice_number(vlock)}, {"fref", spice_number(reference_hz)},
                    {"ndiv", std::to_string(divide_ratio)}, {"kvco", spice_number(kvco_hz_per_v)},
                    {"sharp", spice_number(edge_sharpness)}, {"phase0", spice_number(start_phase)},
                    {"tmax", spice_number(ceiling)}, {"tstop", spice_number(stop)}});

    // Compare the edges of the last cycles
    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_lock.dat"), 5);
    std::vector<double> ref_edges = crossings(trace[0], vdd / 2, Edge::rising);
    std::vector<double> div_edges = crossings(trace[1], vdd / 2, Edge::rising);
    if (ref_edges.size() < 2 * judged_cycles + 1)
        throw MeasError(name + ": too few reference edges");
    std::vector<double> offsets = edge_offsets(ref_edges, div_edges);

    LockResult result;
    std::size_t n = offsets.size();
    result.offset_s = mean(std::vector<double>(offsets.end() - judged_cycles, offsets.end()));
    result.offset_before_s =
        mean(std::vector<double>(offsets.end() - 2 * judged_cycles, offsets.end() - judged_cycles));
    if (n != ref_edges.size())
        throw MeasError(name + ": offsets do not match the reference edges");

    // Judge over whole reference periods ending on the last edge
    double t1 = ref_edges.back();
    double t0 = ref_edges[ref_edges.size() - 1 - judged_cycles];
    result.ripple_v1_v = fourier_magnitude(trace[2], reference_hz, t0, t1);
    result.spur_dbc = 20 * std::log10(kvco_hz_per_v * result.ripple_v1_v / (2 * reference_hz));
    result.pump_power_w = -mean_over(trace[3], t0, t1) * vdd;
    if (!(result.pump_power_w > 0))
        throw MeasError(name + ": no pump supply current");
    result.perr_max_v = *std::max_element(trace[4].v.begin(), trace[4].v.end());

    std::fprintf(stderr,
                 "pump: lock at %.1f V: offset %+.1f ps (%+.1f ps %d cycles before), V1 %.3f mV, "
                 "spur %.1f dBc, pump %.2f mW, perr at most %.3f V\n",
                 vlock, result.offset_s * 1e12, result.offset_before_s * 1e12, judged_cycles, result.ripple_v1_v * 1e3,
                 result.spur_dbc, result.pump_power_w * 1e3, result.perr_max_v);
    return result;
}

struct PerrRun {
    std::vector<double> rise_s;       // start of each case's leading pulse
    std::vector<double> width_s;      // its width
    std::vector<double> perr_rise_s;  // first rise of perr in the case, NaN when it stayed low
    std::vector<bool> perr_low_at_start;
    std::size_t read_cases = 0;  // cases read, up to and with the first that raised perr
};

// Cases a run reads: every case, or only those listed
bool read_case(const std::vector<int>& listed, std::size_t k)
{
    return listed.empty() || std::find(listed.begin(), listed.end(), static_cast<int>(k)) != listed.end();
}

// Detector alone, one phase case a reference cycle
PerrRun run_perr(const Corner& corner, const std::string& name, double period, const std::vector<double>& phases,
                 bool stop_at_raise, const std::vector<int>& listed, double spacing, double ceiling)
{
    const double vdd = corner.vdd;
    const double rise = 50e-12;

    // Write the divider source, low-true like the reference source, and the step guide through every edge
    std::ostringstream pwl;
    std::vector<std::pair<double, double>> windows;
    pwl << "0 " << spice_number(vdd);
    for (std::size_t k = 0; k < phases.size(); ++k) {
        double reference = (k + 1) * period;
        double edge = reference + phases[k] - rise / 2;
        pwl << "\n+ " << spice_number(edge) << " " << spice_number(vdd) << " " << spice_number(edge + rise) << " 0";
        pwl << " " << spice_number(edge + perr_divider_high_s) << " 0 " << spice_number(edge + perr_divider_high_s + rise)
            << " " << spice_number(vdd);
        std::pair<double, double> first = {reference + std::min(phases[k], 0.0) - 150e-12,
                                           reference + std::min(phases[k], 0.0) + 700e-12};
        std::pair<double, double> second = {reference + std::max(phases[k], 0.0) - 150e-12,
                                            reference + std::max(phases[k], 0.0) + 700e-12};
        windows.push_back(first);
        if (second.first > first.second)
            windows.push_back(second);
        else
            windows.back().second = second.second;
    }
    std::ostringstream cases;
    cases << "* Divider and step guide, written by the pump bench\n";
    cases << "vds divs 0 pwl(" << pwl.str() << ")\n";
    cases << step_guide(windows, spacing);
    write_run_file(corner, "pfdcp_perr_cases.inc", cases.str());

    double stop = (phases.size() + 1) * period;
    run_bench_deck(corner, "pfdcp_perr", name,
                   {{"period", spice_number(period)}, {"tmax", spice_number(ceiling)}, {"tstop", spice_number(stop)}});
    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_perr.dat"), 5);
    const Trace& up = trace[2];
    const Trace& down = trace[3];
    const Trace& perr = trace[4];

    // Take each case's leading pulse, and perr's first rise from its start to 0.5 ns after the pulse ends. A sweep needs
    // no case after the first that raised perr, whose hold can take the next case's edges.
    PerrRun run;
    for (std::size_t k = 0; k < phases.size(); ++k) {
        run.read_cases = k + 1;
        if (!read_case(listed, k)) {
            run.rise_s.push_back(std::nan(""));
            run.width_s.push_back(std::nan(""));
            run.perr_rise_s.push_back(std::nan(""));
            run.perr_low_at_start.push_back(true);
            continue;
        }
        double reference = (k + 1) * period;
        double t0 = reference + std::min(phases[k], 0.0) - 200e-12;
        double t1 = reference + std::max(phases[k], 0.0) + 1.6e-9;
        const Trace& lead = phases[k] < 0 ? down : up;
        std::vector<double> rising = crossings(lead, vdd / 2, Edge::rising, t0, t1);
        if (rising.empty())
            throw MeasError(name + ": no pulse in the case at " + std::to_string(phases[k] * 1e12) + " ps");
        run.rise_s.push_back(rising.front());
        run.width_s.push_back(pulse_width(lead, vdd / 2, t0, t1, (name + " pulse").c_str()));
        std::vector<double> flag =
            crossings(perr, vdd / 2, Edge::rising, t0, rising.front() + run.width_s.back() + 0.5e-9);
        run.perr_rise_s.push_back(flag.empty() ? std::nan("") : flag.front());
        run.perr_low_at_start.push_back(value_at(perr, t0) < vdd / 2);
        if (stop_at_raise && (!flag.empty() || !run.perr_low_at_start.back()))
            break;
    }
    return run;
}

struct PerrThresholds {
    double overlap_s = 0;
    double probe_up_s = 0;
    double probe_dn_s = 0;
    ThresholdBracket up;
    ThresholdBracket dn;
};

// Overlap and perr's delay after a long up pulse and a long dn pulse starts
PerrThresholds run_perr_probe(const Corner& corner, const std::string& suffix, double scale)
{
    const double spacing = scale * perr_guide_spacing_s;
    const double ceiling = scale * step_ceiling_s;
    PerrThresholds result;
    std::vector<double> probe_phases(std::begin(perr_probe_phases_s), std::end(perr_probe_phases_s));
    PerrRun probe =
        run_perr(corner, "pfd_perr_probe" + suffix, perr_period_s, probe_phases, false,
                 {0, perr_probe_dn_case, perr_probe_up_case}, spacing, ceiling);
    result.overlap_s = probe.width_s[0];
    if (!std::isnan(probe.perr_rise_s[0]))
        throw MeasError("pfd_perr_probe: perr rose at zero phase");
    if (!probe.perr_low_at_start[perr_probe_dn_case])
        throw MeasError("pfd_perr_probe: perr still high when the dn probe starts");
    for (int k : {perr_probe_up_case, perr_probe_dn_case})
        if (std::isnan(probe.perr_rise_s[k]))
            throw MeasError("pfd_perr_probe: a 2.6 ns pulse left perr low");
    result.probe_up_s = probe.perr_rise_s[perr_probe_up_case] - probe.rise_s[perr_probe_up_case];
    result.probe_dn_s = probe.perr_rise_s[perr_probe_dn_case] - probe.rise_s[perr_probe_dn_case];
    std::fprintf(stderr, "pump: perr probe: overlap %.0f ps, perr %.0f ps after an up pulse starts and %.0f ps after a "
                 "dn pulse starts\n", result.overlap_s * 1e12, result.probe_up_s * 1e12, result.probe_dn_s * 1e12);
    return result;
}

// Probe, then sweep up and dn widths about the probe's delays
PerrThresholds run_perr_threshold(const Corner& corner, const std::string& suffix, double scale)
{
    const double spacing = scale * perr_guide_spacing_s;
    const double ceiling = scale * step_ceiling_s;
    PerrThresholds result = run_perr_probe(corner, suffix, scale);

    // Sweep each direction in order of width, a zero case first
    for (int direction : {1, -1}) {
        double delay = direction > 0 ? result.probe_up_s : result.probe_dn_s;
        std::vector<double> phases = {0};
        for (int k = 0; k < perr_sweep_cases; ++k)
            phases.push_back(direction * (delay + perr_sweep_first_s + k * perr_sweep_step_s - result.overlap_s));
        std::string name = std::string(direction > 0 ? "pfd_perr_up" : "pfd_perr_dn") + suffix;
        PerrRun sweep = run_perr(corner, name, perr_period_s, phases, true, {}, spacing, ceiling);
        std::vector<double> widths(sweep.width_s.begin() + 1, sweep.width_s.end());
        std::vector<bool> raised;
        std::fprintf(stderr, "pump: %s: phase(ps)  width(ps)  perr\n", name.c_str());
        for (std::size_t k = 1; k < sweep.read_cases; ++k) {
            raised.push_back(!std::isnan(sweep.perr_rise_s[k]) || !sweep.perr_low_at_start[k]);
            std::fprintf(stderr, "pump: %+16.0f  %9.0f  %4d\n", phases[k] * 1e12, sweep.width_s[k] * 1e12,
                         raised.back() ? 1 : 0);
        }
        if (!std::isnan(sweep.perr_rise_s[0]))
            throw MeasError(name + ": perr rose at zero phase");
        ThresholdBracket bracket = perr_threshold(widths, raised);
        (direction > 0 ? result.up : result.dn) = bracket;
        std::fprintf(stderr, "pump: %s: perr low up to %.0f ps, raised from %.0f ps, T_pe %.0f ps\n", name.c_str(),
                     bracket.low_s * 1e12, bracket.high_s * 1e12, bracket.threshold_s * 1e12);
    }
    return result;
}

// Integer lock at vlock with the real filter and the trimmed code, then the reference stops. dn_delay_s is the perr
// probe's delay after a dn pulse starts, which places the guide through the stopping pulse's end.
ReferenceStop run_reference_stop(const Corner& corner, double vlock, double start_offset_s, double kvco_hz_per_v,
                                 double dn_delay_s, const std::string& suffix, double scale)
{
    const double spacing = scale * guide_spacing_s;
    const double ceiling = scale * refstop_ceiling_scale * step_ceiling_s;
    // Cut the source while ref is low, after the last edge in lock
    const double first_edge = 0.25 * period_s;
    const double missing = first_edge + refstop_lock_edges * period_s;
    const double cut = missing - 0.45 * period_s;
    const double stop = missing + refstop_settle_s + 2e-9;

    // Guide the steps through every edge in lock and through the missing edge's dn pulse up to its end. The timer's
    // ramp inside that pulse needs the guide too: at the 800 and 400 ps ceilings alone the pulse ended 51 ps apart.
    std::vector<std::pair<double, double>> windows;
    for (int k = 0; k < refstop_lock_edges; ++k)
        windows.push_back({first_edge + k * period_s - 150e-12, first_edge + k * period_s + 700e-12});
    windows.push_back({missing - 300e-12, missing + dn_delay_s + 1.5e-9});
    write_run_file(corner, "pfdcp_refstop_guide.inc", "* Step guide, written by the pump bench\n" + step_guide(windows, spacing));

    double start_phase = -start_offset_s * divide_ratio * reference_hz;
    std::string name = "pump_refstop" + suffix;
    run_bench_deck(corner, "pfdcp_refstop", name,
                   {{"vlock", spice_number(vlock)}, {"kvco", spice_number(kvco_hz_per_v)},
                    {"phase0", spice_number(start_phase)}, {"pumpcode", std::to_string(refstop_code)},
                    {"tcut", spice_number(cut)}, {"tmax", spice_number(ceiling)}, {"tstop", spice_number(stop)}});
    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_refstop.dat"), 7);
    ReferenceStop result = reference_stop(trace[0], trace[1], trace[2], trace[3], trace[4], corner.vdd / 2, refstop_settle_s);
    double perr_end = value_at(trace[5], missing + refstop_settle_s);
    double out_min = *std::min_element(trace[6].v.begin(), trace[6].v.end());
    std::fprintf(stderr,
                 "pump: reference stop at code %d: dn ends %.0f ps after the missing edge (%.3f divider cycles), vctrl "
                 "moves %+.2f mV by %.0f ns (largest %+.2f mV), pump node down to %.3f V, %d pulses after the stop, "
                 "perr %.2f V at the end\n",
                 refstop_code, result.stop_s * 1e12, result.stop_cycles, result.shift_v * 1e3, refstop_settle_s * 1e9,
                 result.peak_v * 1e3, out_min, result.pulses_after, perr_end);
    if (!(perr_end > corner.vdd / 2))
        throw MeasError(name + ": perr is low while the reference is stopped");
    return result;
}

struct PresetRun {
    double low_v = 0, mid_v = 0, high_v = 0;
    double error_v = 0;  // largest vctrl minus vpreset at the three levels
    double settle_s = 0;
};

// Pump and filter held by preset at the bias block's three levels, stepped low, high, middle
PresetRun run_preset_levels(const Corner& corner, const std::string& name, double ceiling)
{
    run_bench_deck(corner, "pfdcp_preset_levels", name,
                   {{"tstep", spice_number(preset_step_s)},
                    {"tmid", spice_number(preset_middle_s)},
                    {"tstop", spice_number(preset_stop_s)},
                    {"tmax", spice_number(ceiling)}});
    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_preset_levels.dat"), 5);
    const Trace& vctrl = trace[0];
    const Trace& vpreset = trace[1];

    // Read each level and its tap over the last stretch before the level changes
    const double ends[3] = {preset_step_s, preset_middle_s, preset_stop_s};
    double level[3], tap[3];
    std::vector<double> errors;
    for (int k = 0; k < 3; ++k) {
        level[k] = mean_over(vctrl, ends[k] - preset_read_s, ends[k]);
        tap[k] = mean_over(vpreset, ends[k] - preset_read_s, ends[k]);
        errors.push_back(level[k] - tap[k]);
    }
    PresetRun run;
    run.low_v = level[0];
    run.high_v = level[1];
    run.mid_v = level[2];
    run.error_v = largest_magnitude(errors);
    if (!(run.low_v < run.mid_v && run.mid_v < run.high_v))
        throw MeasError(name + ": the preset levels are not in order low, middle, high");

    // Time from the low-to-high step until vctrl stays within 2 mV of the high level
    run.settle_s = settle_time(window(vctrl, preset_step_s, preset_middle_s), preset_step_s, run.high_v,
                               preset_band_v);
    std::fprintf(stderr,
                 "pump: preset levels low %.4f V (tap %.4f), middle %.4f V (tap %.4f), high %.4f V (tap %.4f), "
                 "largest error %+.2f mV, low to high within 2 mV in %.3f us\n",
                 run.low_v, tap[0], run.mid_v, tap[2], run.high_v, tap[1], run.error_v * 1e3, run.settle_s * 1e6);
    return run;
}

struct ModulatedRun {
    std::vector<double> block_error_v;
    double dummy_error_v = 0;
    double trim_swing_v = 0;
    double offset_span_s = 0;
};

// Detector, pump and filter pulling in around a behavioural oscillator, the divider lagging by the MASH sequence
ModulatedRun run_modulated(const Corner& corner, double kvco_hz_per_v, const std::string& name, double ceiling)
{
    // Write the lag in oscillator cycles, each value set a quarter period before its rising reference edge
    const int cycles = modulated_blocks * modulated_block_cycles;
    std::vector<double> lag = quantisation_phase(mash_moduli(modulated_n, cycles + 2), modulated_n);
    std::ostringstream source;
    source << "* Divider lag in oscillator cycles, MASH 1-1-1 at N " << spice_number(modulated_n)
           << ", written by the pump bench\n";
    source << "vlag lag 0 pwl(0 " << spice_number(lag[0]);
    for (int k = 1; k <= cycles + 1; ++k) {
        double change = k * period_s;
        source << "\n+ " << spice_number(change) << " " << spice_number(lag[k - 1]) << " "
               << spice_number(change + 100e-12) << " " << spice_number(lag[k]);
    }
    source << ")\nrlag lag 0 1k\n";
    write_run_file(corner, "pfdcp_modulated_lag.inc", source.str());

    const double stop = cycles * period_s + 1e-9;
    run_bench_deck(corner, "pfdcp_modulated", name,
                   {{"vstart", spice_number(0.6 + modulated_start_offset_v)},
                    {"ndiv", spice_number(modulated_n)},
                    {"kvco", spice_number(kvco_hz_per_v)},
                    {"pumpcode", std::to_string(modulated_code)},
                    {"tstop", spice_number(stop)},
                    {"tmax", spice_number(ceiling)}});
    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_modulated.dat"), 6);

    // Every reference edge must find its divider edge within the lag's span, or the run has slipped
    std::vector<double> ref_edges = crossings(trace[0], corner.vdd / 2, Edge::rising);
    std::vector<double> div_edges = crossings(trace[1], corner.vdd / 2, Edge::rising);
    if (ref_edges.size() != static_cast<std::size_t>(cycles))
        throw MeasError(name + ": expected " + std::to_string(cycles) + " reference edges");
    std::vector<double> offsets = edge_offsets(ref_edges, div_edges);
    ModulatedRun run;
    run.offset_span_s = worst_max(offsets) - worst_min(offsets);
    if (worst_abs(offsets) > 2e-9)
        throw MeasError(name + ": a divider edge is more than 2 ns from its reference edge");

    // Dummy-node error in 16-cycle blocks, and the trim line's swing
    Trace error = difference(trace[3], trace[2]);
    run.block_error_v = block_means(error, 0, modulated_block_cycles * period_s, modulated_blocks);
    run.dummy_error_v = largest_magnitude(run.block_error_v);
    run.trim_swing_v = peak_to_peak(trace[4], 0, cycles * period_s);
    std::fprintf(stderr, "pump: modulated at N %.4f, code %d: dmy - out over 16-cycle blocks (mV):",
                 modulated_n, modulated_code);
    for (double value : run.block_error_v)
        std::fprintf(stderr, " %+.1f", value * 1e3);
    std::fprintf(stderr, "; trim line swing %.1f mV, divider offsets span %.0f ps\n", run.trim_swing_v * 1e3,
                 run.offset_span_s * 1e12);
    return run;
}

struct LatchStart {
    LatchClear hold;
    LatchClear flag;
};

// Detector, pump and filter in lock with the hold and flag latches started clear and set
LatchStart run_latch_start(const Corner& corner, const std::string& name, double spacing, double ceiling)
{
    const double vdd = corner.vdd;
    const double stop = latch_first_edge_s + (latch_run_edges - 1) * period_s + 2e-9;

    // Force time points through every reference edge and the pulses after it
    std::vector<std::pair<double, double>> windows;
    for (int k = 0; k < latch_run_edges; ++k) {
        double edge = latch_first_edge_s + k * period_s;
        windows.push_back({edge - 150e-12, edge + 700e-12});
    }
    write_run_file(corner, "pfdcp_latch_guide.inc", "* Step guide, written by the pump bench\n" + step_guide(windows, spacing));
    run_bench_deck(corner, "pfdcp_latch", name,
                   {{"vlock", spice_number(0.6)}, {"tfirst", spice_number(latch_first_edge_s)},
                    {"tmax", spice_number(ceiling)}, {"tstop", spice_number(stop)}});
    std::vector<Trace> trace = read_wrdata(run_path(corner, "pfdcp_latch.dat"), 1 + 2 * latch_state_count);
    if (crossings(trace[0], vdd / 2, Edge::rising).size() != static_cast<std::size_t>(latch_run_edges))
        throw MeasError(name + ": expected " + std::to_string(latch_run_edges) + " reference edges");

    // Count the edges each latch takes from each start state
    std::vector<LatchClear> holds, flags;
    std::fprintf(stderr, "pump: latch start: latches  hold clear edges (delay ps)  flag clear edges (delay ps)\n");
    for (int k = 0; k < latch_state_count; ++k) {
        holds.push_back(latch_clear(trace[0], trace[1 + 2 * k], vdd / 2, latch_starts_set[k]));
        flags.push_back(latch_clear(trace[0], trace[2 + 2 * k], vdd / 2, latch_starts_set[k]));
        std::fprintf(stderr, "pump: %20s  %11d (%5.0f)  %22d (%5.0f)\n", latch_starts_set[k] ? "set" : "clear",
                     holds.back().edges, holds.back().delay_s * 1e12, flags.back().edges, flags.back().delay_s * 1e12);
    }
    LatchStart result;
    result.hold = worst_clear(holds);
    result.flag = worst_clear(flags);
    return result;
}

// Throw unless a trace has two or more finite samples in increasing time
void check_trace(const Trace& trace, const std::string& what)
{
    if (trace.t.size() < 2 || trace.t.size() != trace.v.size())
        throw MeasError(what + ": a trace has fewer than 2 points or unequal lengths");
    for (std::size_t i = 0; i < trace.t.size(); ++i)
        if (!std::isfinite(trace.t[i]) || !std::isfinite(trace.v[i]) || (i > 0 && !(trace.t[i] > trace.t[i - 1])))
            throw MeasError(what + ": a sample is not a number or out of order");
}

}  // namespace

double settle_time(const Trace& trace, double t_from, double final_v, double band_v)
{
    check_trace(trace, "settle_time");
    if (!(band_v > 0) || !std::isfinite(final_v) || !std::isfinite(t_from))
        throw MeasError("settle_time: the band must be positive and the final value a number");
    if (t_from < trace.t.front() || t_from > trace.t.back())
        throw MeasError("settle_time: the trace does not reach the start time");

    // Find the last sample outside the band
    std::size_t last_out = trace.t.size();
    for (std::size_t i = 0; i < trace.t.size(); ++i)
        if (trace.t[i] >= t_from && std::fabs(trace.v[i] - final_v) > band_v)
            last_out = i;
    if (last_out == trace.t.size())
        return 0;
    if (last_out + 1 >= trace.t.size())
        throw MeasError("settle_time: outside the band at the end of the trace");

    // Interpolate the entry into the band
    double before = std::fabs(trace.v[last_out] - final_v);
    double after = std::fabs(trace.v[last_out + 1] - final_v);
    double fraction = before > after ? (before - band_v) / (before - after) : 0.0;
    return trace.t[last_out] + fraction * (trace.t[last_out + 1] - trace.t[last_out]) - t_from;
}

std::vector<double> block_means(const Trace& trace, double t0, double block_s, int count)
{
    if (count < 1 || !(block_s > 0))
        throw MeasError("block_means: need one or more blocks of positive length");
    if (trace.t.size() < 2 || trace.t.size() != trace.v.size())
        throw MeasError("block_means: trace has fewer than 2 points or unequal lengths");
    if (t0 < trace.t.front() || t0 + count * block_s > trace.t.back() * (1 + 1e-12))
        throw MeasError("block_means: the trace does not cover every block");
    std::vector<double> means;
    for (int k = 0; k < count; ++k) {
        double value = mean_over(trace, t0 + k * block_s, std::min(t0 + (k + 1) * block_s, trace.t.back()));
        if (!std::isfinite(value))
            throw MeasError("block_means: a block's mean is not a number");
        means.push_back(value);
    }
    return means;
}

double largest_magnitude(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasError("largest_magnitude: no values");
    double largest = 0;
    for (double value : values) {
        if (!std::isfinite(value))
            throw MeasError("largest_magnitude: a value is not a number");
        if (std::fabs(value) > std::fabs(largest))
            largest = value;
    }
    return largest;
}

// The tone is fitted together with a line, because a control voltage still settling would otherwise leak into
// the fundamental, and a line removed on its own takes part of the tone with it
double fourier_magnitude(const Trace& trace, double f, double t0, double t1)
{
    // Check the input before indexing it
    if (trace.t.size() < 2 || trace.t.size() != trace.v.size())
        throw MeasError("fourier_magnitude: trace too short");
    if (!(f > 0) || !(t1 - t0 >= 1 / f))
        throw MeasError("fourier_magnitude: window shorter than one period");
    Trace part = window(trace, t0, t1);
    std::size_t n = part.t.size();
    if (n < 8)
        throw MeasError("fourier_magnitude: fewer than 8 samples in the window");

    // Build the normal equations for offset, slope, cosine and sine by trapezoidal integration
    const double w = 2 * M_PI * f;
    auto basis = [&](double t, double* row) {
        row[0] = 1;
        row[1] = (t - t0) / (t1 - t0);
        row[2] = std::cos(w * (t - t0));
        row[3] = std::sin(w * (t - t0));
    };
    double gram[4][5] = {};
    double a[4], b[4];
    basis(part.t[0], a);
    for (std::size_t i = 1; i < n; ++i) {
        basis(part.t[i], b);
        double half = 0.5 * (part.t[i] - part.t[i - 1]);
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c)
                gram[r][c] += half * (a[r] * a[c] + b[r] * b[c]);
            gram[r][4] += half * (a[r] * part.v[i - 1] + b[r] * part.v[i]);
        }
        std::copy(b, b + 4, a);
    }

    // Solve them by elimination with partial pivoting
    for (int k = 0; k < 4; ++k) {
        int pivot = k;
        for (int r = k + 1; r < 4; ++r)
            if (std::fabs(gram[r][k]) > std::fabs(gram[pivot][k]))
                pivot = r;
        if (!(std::fabs(gram[pivot][k]) > 0))
            throw MeasError("fourier_magnitude: singular fit");
        for (int c = 0; c < 5; ++c)
            std::swap(gram[k][c], gram[pivot][c]);
        for (int r = 0; r < 4; ++r) {
            if (r == k)
                continue;
            double factor = gram[r][k] / gram[k][k];
            for (int c = k; c < 5; ++c)
                gram[r][c] -= factor * gram[k][c];
        }
    }
    double cosine = gram[2][4] / gram[2][2];
    double sine = gram[3][4] / gram[3][3];
    return std::hypot(cosine, sine);
}

ChargeLine charge_line(const std::vector<double>& phase_s, const std::vector<double>& charge_c, double range_s)
{
    // Check the input
    std::size_t n = phase_s.size();
    if (n < 3 || charge_c.size() != n)
        throw MeasError("charge_line: need at least 3 phase and charge pairs of equal count");
    if (!(range_s > 0))
        throw MeasError("charge_line: the range must be positive");
    for (std::size_t i = 0; i < n; ++i)
        if (!std::isfinite(phase_s[i]) || !std::isfinite(charge_c[i]))
            throw MeasError("charge_line: a phase or charge is not a number");

    // Fit the line by least squares
    double phase_mean = mean(phase_s), charge_mean = mean(charge_c);
    double sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < n; ++i) {
        sxx += (phase_s[i] - phase_mean) * (phase_s[i] - phase_mean);
        sxy += (phase_s[i] - phase_mean) * (charge_c[i] - charge_mean);
    }
    if (!(sxx > 0))
        throw MeasError("charge_line: every phase is the same");
    ChargeLine line;
    line.slope_c_per_s = sxy / sxx;
    line.intercept_c = charge_mean - line.slope_c_per_s * phase_mean;
    if (!(line.slope_c_per_s > 0))
        throw MeasError("charge_line: the charge does not rise with the phase");

    // Largest residual against the line's charge at the end of the range
    double worst = 0;
    for (std::size_t i = 0; i < n; ++i)
        worst = std::max(worst, std::fabs(charge_c[i] - line.intercept_c - line.slope_c_per_s * phase_s[i]));
    line.departure_pct = 100 * worst / (line.slope_c_per_s * range_s);

    // Interpolate the zero crossing between the neighbouring phases that bracket it
    std::vector<std::size_t> order(n);
    for (std::size_t i = 0; i < n; ++i)
        order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return phase_s[a] < phase_s[b]; });
    bool found = false;
    for (std::size_t k = 0; k + 1 < n && !found; ++k) {
        double x0 = phase_s[order[k]], x1 = phase_s[order[k + 1]];
        double y0 = charge_c[order[k]], y1 = charge_c[order[k + 1]];
        if (y0 <= 0 && y1 > 0) {
            line.zero_phase_s = x0 + (x1 - x0) * (-y0) / (y1 - y0);
            found = true;
        }
    }
    if (!found)
        throw MeasError("charge_line: the charge does not cross zero");
    return line;
}

ThresholdBracket perr_threshold(const std::vector<double>& width_s, const std::vector<bool>& raised)
{
    if (width_s.size() != raised.size() || width_s.size() < 2)
        throw MeasError("perr_threshold: need 2 or more cases, with a width and a flag each");
    for (std::size_t k = 0; k < width_s.size(); ++k) {
        if (!std::isfinite(width_s[k]) || !(width_s[k] > 0))
            throw MeasError("perr_threshold: a width is not a positive number");
        if (k > 0 && !(width_s[k] > width_s[k - 1]))
            throw MeasError("perr_threshold: the widths do not rise");
    }
    if (raised.front())
        throw MeasError("perr_threshold: the narrowest case raised perr, so the sweep starts too wide");
    for (std::size_t k = 1; k < raised.size(); ++k)
        if (raised[k]) {
            ThresholdBracket bracket;
            bracket.low_s = width_s[k - 1];
            bracket.high_s = width_s[k];
            bracket.threshold_s = 0.5 * (bracket.low_s + bracket.high_s);
            return bracket;
        }
    throw MeasError("perr_threshold: no case raised perr, so the sweep ends too narrow");
}

ThresholdBracket lower_threshold(const ThresholdBracket& a, const ThresholdBracket& b)
{
    return b.threshold_s < a.threshold_s ? b : a;
}

ReferenceStop reference_stop(const Trace& ref, const Trace& div, const Trace& up, const Trace& dn, const Trace& vctrl,
                             double level, double settle_s)
{
    // Missing edge one mean period after the last reference edge
    std::vector<double> ref_edges = crossings(ref, level, Edge::rising);
    if (ref_edges.size() < 3)
        throw MeasError("reference_stop: fewer than 3 reference edges before the stop");
    const double period = (ref_edges.back() - ref_edges.front()) / (ref_edges.size() - 1);
    ReferenceStop result;
    result.missing_edge_s = ref_edges.back() + period;
    const double end = result.missing_edge_s + settle_s;
    if (vctrl.t.empty() || vctrl.t.back() < end)
        throw MeasError("reference_stop: the run ends before the settling time");

    // Divider period from its edges before the missing one
    std::vector<double> div_edges = crossings(div, level, Edge::rising, -1e300, result.missing_edge_s - period / 2);
    if (div_edges.size() < 3)
        throw MeasError("reference_stop: fewer than 3 divider edges before the stop");
    const double div_period = (div_edges.back() - div_edges.front()) / (div_edges.size() - 1);

    // The dn pulse that the divider starts at the missing edge, and its end
    std::vector<double> dn_rise = crossings(dn, level, Edge::rising, result.missing_edge_s - period / 2,
                                            result.missing_edge_s + period / 2);
    if (dn_rise.empty())
        throw MeasError("reference_stop: no dn pulse at the missing edge");
    std::vector<double> dn_fall = crossings(dn, level, Edge::falling, dn_rise.front(), end);
    if (dn_fall.empty())
        throw MeasError("reference_stop: the dn pulse at the missing edge never ends");
    result.stop_s = dn_fall.front() - result.missing_edge_s;
    result.stop_cycles = result.stop_s / div_period;

    // Pulses that start after it
    result.pulses_after = static_cast<int>(crossings(dn, level, Edge::rising, dn_fall.front(), end).size() +
                                           crossings(up, level, Edge::rising, dn_fall.front(), end).size());

    // vctrl against its value just before the missing edge
    const double before = value_at(vctrl, result.missing_edge_s - 0.1e-9);
    result.shift_v = value_at(vctrl, end) - before;
    for (std::size_t i = 0; i < vctrl.t.size(); ++i)
        if (vctrl.t[i] >= result.missing_edge_s && vctrl.t[i] <= end &&
            std::fabs(vctrl.v[i] - before) > std::fabs(result.peak_v))
            result.peak_v = vctrl.v[i] - before;
    return result;
}

LatchClear latch_clear(const Trace& ref, const Trace& latch, double level, bool start_set)
{
    check_trace(ref, "latch_clear");
    check_trace(latch, "latch_clear");
    if (ref.t.front() != latch.t.front() || ref.t.back() != latch.t.back())
        throw MeasError("latch_clear: the reference and the latch cover different times");
    if ((latch.v.front() > level) != start_set)
        throw MeasError(std::string("latch_clear: the latch does not start ") + (start_set ? "set" : "clear"));
    if (latch.v.back() > level)
        throw MeasError("latch_clear: the latch is still set at the end of the run");

    // Count the reference edges before the latch's last fall
    LatchClear clear;
    std::vector<double> falls = crossings(latch, level, Edge::falling);
    if (falls.empty())
        return clear;
    std::vector<double> edges = crossings(ref, level, Edge::rising, ref.t.front(), falls.back());
    clear.edges = static_cast<int>(edges.size());
    if (clear.edges > 0)
        clear.delay_s = falls.back() - edges.back();
    return clear;
}

LatchClear worst_clear(const std::vector<LatchClear>& states)
{
    if (states.empty())
        throw MeasError("worst_clear: no states");
    LatchClear worst = states.front();
    for (const LatchClear& state : states)
        if (state.edges > worst.edges || (state.edges == worst.edges && state.delay_s > worst.delay_s))
            worst = state;
    return worst;
}

double mismatch_pct(double up_a, double down_a)
{
    if (!std::isfinite(up_a) || !std::isfinite(down_a) || !(up_a > 0) || !(down_a > 0))
        throw MeasError("mismatch_pct: a current is missing or has the wrong sign");
    return 100.0 * (up_a - down_a) / (0.5 * (up_a + down_a));
}

DacCharge dac_charge(const std::vector<std::pair<int, int>>& units, const std::vector<double>& charge_c)
{
    if (units.size() != charge_c.size())
        throw MeasError("dac_charge: unit pairs and charges differ in number");
    for (double q : charge_c)
        if (!std::isfinite(q))
            throw MeasError("dac_charge: a charge is not a number");
    auto find = [&](int source, int sink) {
        for (std::size_t i = 0; i < units.size(); ++i)
            if (units[i].first == source && units[i].second == sink)
                return static_cast<long>(i);
        return -1L;
    };

    // The pump's own charge, and the source's excess over the sink from equal units
    DacCharge result;
    const long zero = find(0, 0);
    if (zero < 0)
        throw MeasError("dac_charge: no (0, 0) window");
    result.zero_c = charge_c[zero];
    long balanced = -1;
    for (std::size_t i = 0; i < units.size() && balanced < 0; ++i)
        if (units[i].first == units[i].second && units[i].first > 0)
            balanced = static_cast<long>(i);
    if (balanced < 0)
        throw MeasError("dac_charge: no window of equal source and sink units");
    const double excess = (charge_c[balanced] - result.zero_c) / units[balanced].first;

    // The mean of a source and a sink unit from each mirrored pair
    std::vector<double> means;
    for (std::size_t i = 0; i < units.size(); ++i) {
        const int source = units[i].first, sink = units[i].second;
        if (source <= sink)
            continue;
        const long mirror = find(sink, source);
        if (mirror < 0)
            continue;
        means.push_back((charge_c[i] - charge_c[mirror]) / (2.0 * (source - sink)));
    }
    if (means.empty())
        throw MeasError("dac_charge: no mirrored pair of windows");
    const double average = mean(means);
    result.source_c = average + excess / 2;
    result.sink_c = average - excess / 2;
    if (!(result.source_c > 0) || !(result.sink_c > 0))
        throw MeasError("dac_charge: a source or sink charge does not follow its units");

    // Largest departure of a pair from the mean
    for (double q : means)
        result.departure_pct = std::max(result.departure_pct, 100 * std::fabs(q / average - 1));
    return result;
}

double dac_ratio_pct(double source_a, double sink_a)
{
    if (!std::isfinite(source_a) || !std::isfinite(sink_a) || !(source_a > 0) || !(sink_a > 0))
        throw MeasError("dac_ratio_pct: a current is missing or has the wrong sign");
    return 100.0 * (source_a / sink_a - 1);
}

void bench_pump(const Corner& corner, Figures& figures, PumpFit& fit)
{
    if (corner.seed.empty())
        std::fprintf(stderr, "pump: corner %s, oscillator gain\n", corner.name.c_str());
    else
        std::fprintf(stderr, "pump: corner %s, mismatch seed %s, oscillator gain\n", corner.name.c_str(),
                     corner.seed.c_str());
    VcoGain gain = measure_vco_gain(corner);
    if (!(gain.kvco_hz_per_v > 0))
        throw MeasError("pump: the oscillator's gain is not positive");
    figures.set("pfdcp_kvco_mhz_per_v", gain.kvco_hz_per_v * 1e-6);

    // DC currents, which a mismatch sample leaves to the review runs since its static phase does not use them
    const bool sample = !corner.seed.empty();
    require_header_seed(corner);
    if (sample) {
        std::fprintf(stderr, "pump: mismatch sample: DC run left out, so no cp_mismatch_max_pct, cp_dac_ratio_pct, "
                             "cp_iup_ua, cp_idn_ua (make pump-review runs it on every sample)\n");
    } else {
        std::fprintf(stderr, "pump: DC currents\n");
        DcResult dc = run_dc(corner, fit, figures);
        figures.set("cp_mismatch_max_pct", dc.mismatch_max_pct);
        figures.set("cp_dac_ratio_pct", dc.dac_ratio_pct);
    }

    // Cut a mismatch sample's charge runs to the cases that start its lock runs, since signoff judges only the
    // static phase error there
    const int case_count = sample ? start_case_count : charge_case_count;
    if (sample)
        std::fprintf(stderr,
                     "pump: mismatch sample: charge runs cut to the zero and +-100 ps cases, left out: the +-400 and "
                     "+-700 ps cases, so no cp_linearity_*, cp_charge_gain_fc_per_ps\n");

    // Charge against phase into the filter at each lock point
    std::vector<double> departures, zero_phases;
    int early_errors = 0;
    for (double vlock : out_levels_v) {
        std::fprintf(stderr, "pump: charge against phase at vctrl %.1f V\n", vlock);
        char tag[16];
        std::snprintf(tag, sizeof tag, "%02d", int(std::lround(vlock * 10)));
        ChargeRun run = run_charge(corner, vlock, std::string("pump_charge_") + tag, guide_spacing_s, step_ceiling_s,
                                   case_count);
        departures.push_back(run.line.departure_pct);
        zero_phases.push_back(run.line.zero_phase_s);
        early_errors += run.early_errors;
        if (!sample)
            figures.set(std::string("cp_linearity_") + tag + "_pct", run.line.departure_pct);
        if (vlock == 0.6) {
            fit.overlap_s = run.overlap_s;
            fit.qwin_s = run.qwin_s;
            figures.set("pfd_overlap_ps", run.overlap_s * 1e12);
            figures.set("pfd_qwin_ps", run.qwin_s * 1e12);
            if (!sample)
                figures.set("cp_charge_gain_fc_per_ps", run.line.slope_c_per_s * 1e3);
        }
    }
    if (!sample)
        figures.set("cp_linearity_pct", worst_max(departures));
    figures.set("pfd_early_errors", early_errors);

    // Hold and flag latches from each start state, in lock
    if (sample) {
        std::fprintf(stderr, "pump: mismatch sample: latch start run left out, so no latch_*\n");
    } else {
        std::fprintf(stderr, "pump: hold and flag latches from each start state\n");
        LatchStart latch = run_latch_start(corner, "pump_latch", guide_spacing_s, step_ceiling_s);
        figures.set("latch_hold_clear_edges", latch.hold.edges);
        figures.set("latch_flag_clear_edges", latch.flag.edges);
    }

    // Phase-error threshold on the detector alone, against the largest pulse in lock
    if (sample) {
        std::fprintf(stderr, "pump: mismatch sample: phase-error runs left out, so no phase_error_*, perr_*\n");
    } else {
        std::fprintf(stderr, "pump: phase-error threshold on the detector alone\n");
        PerrThresholds perr = run_perr_threshold(corner, "", 1.0);
        ThresholdBracket lower = lower_threshold(perr.up, perr.dn);
        fit.phase_error_threshold_s = lower.threshold_s;
        const double low_width = std::min(perr.up.low_s, perr.dn.low_s);
        figures.set("phase_error_threshold_ns", lower.threshold_s * 1e9);
        figures.set("phase_error_threshold_up_ns", perr.up.threshold_s * 1e9);
        figures.set("phase_error_threshold_dn_ns", perr.dn.threshold_s * 1e9);
        figures.set("perr_low_width_max_ns", low_width * 1e9);
        figures.set("perr_margin_ns", (low_width - lock_lag_max_s - fit.overlap_s) * 1e9);
        std::fprintf(stderr, "pump: perr low up to %.0f ps against %.0f ps of lag and %.0f ps of overlap in lock\n",
                     low_width * 1e12, lock_lag_max_s * 1e12, fit.overlap_s * 1e12);
    }

    // DAC charge a code against the design value that the start gains assume, and the source against the sink
    if (sample) {
        std::fprintf(stderr, "pump: mismatch sample: DAC charge run left out, so no cp_dac_*\n");
    } else {
        std::fprintf(stderr, "pump: DAC charge against code at vctrl 0.6 V\n");
        DacRun dac = run_dac(corner, 0.6, guide_spacing_s, step_ceiling_s);
        const double design_c = dac_design_unit_a * fit.qwin_s;
        const double measured_c = 0.5 * (dac.charge.source_c + dac.charge.sink_c);
        fit.dac_unit_a = dac.charge.sink_c / fit.qwin_s;
        fit.dac_source_ratio = dac.charge.source_c / dac.charge.sink_c;
        figures.set("cp_dac_source_fc", dac.charge.source_c * 1e15);
        figures.set("cp_dac_sink_fc", dac.charge.sink_c * 1e15);
        figures.set("cp_dac_design_fc", design_c * 1e15);
        figures.set("cp_dac_charge_error_pct", (measured_c / design_c - 1) * 100);
        figures.set("cp_dac_source_sink_pct", (fit.dac_source_ratio - 1) * 100);
        figures.set("cp_dac_linearity_pct", dac.charge.departure_pct);
    }

    // Integer lock from the zero-charge phase at each lock point
    std::vector<double> offsets_ps, drifts_ps, spurs_dbc, perr_levels_v;
    for (std::size_t i = 0; i < sizeof out_levels_v / sizeof out_levels_v[0]; ++i) {
        double vlock = out_levels_v[i];
        std::fprintf(stderr, "pump: integer lock at vctrl %.1f V from %+.1f ps\n", vlock, zero_phases[i] * 1e12);
        LockResult lock =
            run_lock(corner, vlock, zero_phases[i], gain.kvco_hz_per_v, "", guide_spacing_s, step_ceiling_s);
        offsets_ps.push_back(lock.offset_s * 1e12);
        drifts_ps.push_back((lock.offset_s - lock.offset_before_s) * 1e12);
        spurs_dbc.push_back(lock.spur_dbc);
        perr_levels_v.push_back(lock.perr_max_v);
        if (vlock == 0.6) {
            fit.static_phase_s = lock.offset_s;
            figures.set("pump_power_mw", lock.pump_power_w * 1e3);
        }
    }
    figures.set("static_phase_error_ps", worst_abs(offsets_ps));
    figures.set("static_phase_drift_ps", worst_abs(drifts_ps));
    figures.set("ref_spur_dbc", worst_max(spurs_dbc));
    figures.set("lock_perr_max_v", worst_max(perr_levels_v));

    std::fprintf(stderr, "pump: %.1f s of ngspice CPU\n", child_cpu_seconds());
}

void bench_pump_review(const Corner& corner, Figures& figures)
{
    // Take a mismatch sample's DC currents alone
    if (!corner.seed.empty()) {
        std::fprintf(stderr, "pump review: corner %s, mismatch seed %s, DC currents\n", corner.name.c_str(),
                     corner.seed.c_str());
        PumpFit unused;
        DcResult dc = run_dc(corner, unused, figures);
        figures.set("cp_mismatch_max_pct", dc.mismatch_max_pct);
        figures.set("cp_dac_ratio_pct", dc.dac_ratio_pct);
        std::fprintf(stderr, "pump review: %.1f s of ngspice CPU\n", child_cpu_seconds());
        return;
    }

    std::fprintf(stderr, "pump review: corner %s, oscillator gain\n", corner.name.c_str());
    VcoGain gain = measure_vco_gain(corner);
    if (!(gain.kvco_hz_per_v > 0))
        throw MeasError("pump review: the oscillator's gain is not positive");
    figures.set("pfdcp_kvco_mhz_per_v", gain.kvco_hz_per_v * 1e-6);

    // Find the zero-charge phase at 0.6 V that starts the reference stop in lock
    std::fprintf(stderr, "pump review: zero-charge phase at vctrl 0.6 V\n");
    ChargeRun charge =
        run_charge(corner, 0.6, "pump_charge_06", guide_spacing_s, step_ceiling_s, start_case_count);
    figures.set("zero_charge_phase_06_ps", charge.line.zero_phase_s * 1e12);

    // Hold the pump at each preset level and step it from low to high
    std::fprintf(stderr, "pump review: preset levels from the bias block\n");
    PresetRun preset = run_preset_levels(corner, "pump_preset_levels", preset_ceiling_s);
    figures.set("preset_low_v", preset.low_v);
    figures.set("preset_mid_v", preset.mid_v);
    figures.set("preset_high_v", preset.high_v);
    figures.set("preset_level_error_mv", preset.error_v * 1e3);
    figures.set("preset_settle_us", preset.settle_s * 1e6);

    // Drive the dummy node through a modulated pulse train
    std::fprintf(stderr, "pump review: modulated pulse train, low mode\n");
    ModulatedRun modulated = run_modulated(corner, gain.kvco_hz_per_v, "pump_modulated", modulated_ceiling_s);
    figures.set("dummy_error_mv", modulated.dummy_error_v * 1e3);
    figures.set("trim_swing_mv", modulated.trim_swing_v * 1e3);

    // Stop the reference in lock, the guide placed by the perr probe's dn delay
    std::fprintf(stderr, "pump review: perr probe, then the reference stop in lock at vctrl 0.6 V\n");
    PerrThresholds probe = run_perr_probe(corner, "", 1.0);
    ReferenceStop stop =
        run_reference_stop(corner, 0.6, charge.line.zero_phase_s, gain.kvco_hz_per_v, probe.probe_dn_s, "", 1.0);
    figures.set("refstop_stop_cycles", stop.stop_cycles);
    figures.set("refstop_vctrl_shift_mv", stop.shift_v * 1e3);
    figures.set("refstop_vctrl_peak_mv", stop.peak_v * 1e3);
    figures.set("refstop_pulses_after", stop.pulses_after);
    std::fprintf(stderr, "pump review: %.1f s of ngspice CPU\n", child_cpu_seconds());
}

void measure_pump_for_model(const Corner& corner, PumpFit& fit)
{
    // Take the currents at out 0.6 V, and the overlap and window from the 0.6 V charge run
    std::fprintf(stderr, "pump: DC currents and the charge run at 0.6 V for the loop model\n");
    Figures unused;
    run_dc(corner, fit, unused);
    ChargeRun run = run_charge(corner, 0.6, "pump_charge_06", guide_spacing_s, step_ceiling_s);
    fit.overlap_s = run.overlap_s;
    fit.qwin_s = run.qwin_s;

    // Take the DAC's sink current a code over the window and its source over sink
    DacRun dac = run_dac(corner, 0.6, guide_spacing_s, step_ceiling_s);
    fit.dac_unit_a = dac.charge.sink_c / fit.qwin_s;
    fit.dac_source_ratio = dac.charge.source_c / dac.charge.sink_c;

    // Take the preset levels, the low-to-high settling and the phase-error threshold
    measure_preset_levels(corner, fit);
    fit.phase_error_threshold_s = measure_phase_error_threshold(corner);
}

void measure_preset_levels(const Corner& corner, PumpFit& fit)
{
    PresetRun run = run_preset_levels(corner, "pump_preset_levels", preset_ceiling_s);
    fit.preset_low_v = run.low_v;
    fit.preset_mid_v = run.mid_v;
    fit.preset_high_v = run.high_v;
    fit.preset_settle_s = run.settle_s;
}

double measure_phase_error_threshold(const Corner& corner)
{
    PerrThresholds perr = run_perr_threshold(corner, "", 1.0);
    return lower_threshold(perr.up, perr.dn).threshold_s;
}

std::string header_seed(const std::string& path)
{
    std::ifstream header(path);
    if (!header)
        throw MeasError("header_seed: cannot read " + path);
    std::string line;
    while (std::getline(header, line)) {
        std::istringstream fields(line);
        std::string card, token;
        fields >> card;
        card = lower_case(card);
        if (card != ".option" && card != ".options")
            continue;
        while (fields >> token)
            if (lower_case(token).rfind("seed=", 0) == 0) {
                if (token.size() == 5)
                    throw MeasError("header_seed: a seed option without a value in " + path);
                return token.substr(5);
            }
    }
    return "";
}

PumpStepCheck compare_step_runs(const std::vector<double>& charge_c, const std::vector<double>& half_charge_c,
                            double full_scale_c, double overlap_s, double half_overlap_s, double offset_s,
                            double half_offset_s)
{
    if (charge_c.empty() || charge_c.size() != half_charge_c.size())
        throw MeasError("compare_step_runs: the runs have different phase cases");
    if (!(full_scale_c > 0))
        throw MeasError("compare_step_runs: the full scale must be positive");
    for (double value : {overlap_s, half_overlap_s, offset_s, half_offset_s})
        if (!std::isfinite(value))
            throw MeasError("compare_step_runs: an overlap or offset is not a number");

    // Tolerances against the run at half the guide spacing and step ceiling
    const double charge_tolerance_pct = 0.2;
    const double overlap_tolerance_s = 2e-12;
    const double offset_tolerance_s = 1e-12;

    PumpStepCheck check;
    for (std::size_t k = 0; k < charge_c.size(); ++k) {
        if (!std::isfinite(charge_c[k]) || !std::isfinite(half_charge_c[k]))
            throw MeasError("compare_step_runs: a charge is not a number");
        check.charge_pct = std::max(check.charge_pct, 100 * std::fabs(charge_c[k] - half_charge_c[k]) / full_scale_c);
    }
    check.overlap_s = std::fabs(overlap_s - half_overlap_s);
    check.offset_s = std::fabs(offset_s - half_offset_s);
    check.pass = check.charge_pct <= charge_tolerance_pct && check.overlap_s <= overlap_tolerance_s &&
                 check.offset_s <= offset_tolerance_s;
    return check;
}

StopStepCheck compare_stop_runs(const ReferenceStop& stop, const ReferenceStop& half_stop,
                                const std::vector<ThresholdBracket>& brackets,
                                const std::vector<ThresholdBracket>& half_brackets)
{
    if (brackets.empty() || brackets.size() != half_brackets.size())
        throw MeasError("compare_stop_runs: the runs have different sweeps");
    for (const ReferenceStop* run : {&stop, &half_stop})
        for (double value : {run->stop_s, run->shift_v, run->peak_v})
            if (!std::isfinite(value))
                throw MeasError("compare_stop_runs: a stop figure is not a number");

    // Tolerances against the run at half the guide spacing and step ceiling
    const double stop_tolerance_s = 5e-12;
    const double shift_tolerance_v = 0.5e-3;
    const double peak_tolerance_v = 1e-3;
    const double width_tolerance_s = 3e-12;

    StopStepCheck check;
    check.stop_s = std::fabs(stop.stop_s - half_stop.stop_s);
    check.shift_v = std::fabs(stop.shift_v - half_stop.shift_v);
    check.peak_v = std::fabs(stop.peak_v - half_stop.peak_v);
    for (std::size_t k = 0; k < brackets.size(); ++k)
        for (double difference : {brackets[k].low_s - half_brackets[k].low_s, brackets[k].high_s - half_brackets[k].high_s}) {
            if (!std::isfinite(difference))
                throw MeasError("compare_stop_runs: a width is not a number");
            check.width_s = std::max(check.width_s, std::fabs(difference));
        }
    check.pass = check.stop_s <= stop_tolerance_s && check.shift_v <= shift_tolerance_v &&
                 check.peak_v <= peak_tolerance_v && check.width_s <= width_tolerance_s &&
                 stop.pulses_after == half_stop.pulses_after;
    return check;
}

void bench_pump_step_check(const Corner& corner, Figures& figures)
{
    // Latch start run against half its guide spacing and step ceiling
    std::vector<LatchStart> latches;
    for (double scale : {1.0, 0.5}) {
        std::string suffix = scale < 1 ? "_half" : "";
        latches.push_back(run_latch_start(corner, "pump_latch" + suffix, scale * guide_spacing_s, scale * step_ceiling_s));
    }
    const bool latch_edges_agree =
        latches[0].hold.edges == latches[1].hold.edges && latches[0].flag.edges == latches[1].flag.edges;
    const double latch_delay_s = std::max(std::fabs(latches[0].hold.delay_s - latches[1].hold.delay_s),
                                          std::fabs(latches[0].flag.delay_s - latches[1].flag.delay_s));
    std::fprintf(stderr, "pump: step check: latch clear edges %s, delays %.2f ps (at most 5)\n",
                 latch_edges_agree ? "agree" : "differ", latch_delay_s * 1e12);
    figures.set("step_check_latch_delay_ps", latch_delay_s * 1e12);
    const bool latch_pass = latch_edges_agree && latch_delay_s <= 5e-12;

    VcoGain gain = measure_vco_gain(corner);
    std::vector<ChargeRun> charges;
    std::vector<LockResult> locks;
    for (double scale : {1.0, 0.5}) {
        std::string suffix = scale < 1 ? "_half" : "";
        charges.push_back(run_charge(corner, 0.6, "pump_charge_06" + suffix, scale * guide_spacing_s,
                                     scale * step_ceiling_s));
        locks.push_back(run_lock(corner, 0.6, charges.front().line.zero_phase_s, gain.kvco_hz_per_v, suffix,
                                 scale * guide_spacing_s, scale * step_ceiling_s));
    }

    // Compare every case's charge in percent of full scale, the overlap and the lock offset
    PumpStepCheck check = compare_step_runs(charges[0].charge_c, charges[1].charge_c,
                                        charges[0].line.slope_c_per_s * linearity_range_s, charges[0].overlap_s,
                                        charges[1].overlap_s, locks[0].offset_s, locks[1].offset_s);
    std::fprintf(stderr, "pump: step check: charge %.3f%% (at most 0.2%%), overlap %.2f ps (2), offset %.2f ps (1)\n",
                 check.charge_pct, check.overlap_s * 1e12, check.offset_s * 1e12);
    figures.set("step_check_charge_pct", check.charge_pct);
    figures.set("step_check_overlap_ps", check.overlap_s * 1e12);
    figures.set("step_check_offset_ps", check.offset_s * 1e12);
    bool pass = check.pass;

    // Preset levels and the modulated run against half their step ceiling
    std::vector<PresetRun> presets;
    std::vector<ModulatedRun> modulated;
    for (double scale : {1.0, 0.5}) {
        std::string suffix = scale < 1 ? "_half" : "";
        presets.push_back(run_preset_levels(corner, "pump_preset_levels" + suffix, scale * preset_ceiling_s));
        modulated.push_back(run_modulated(corner, gain.kvco_hz_per_v, "pump_modulated" + suffix,
                                          scale * modulated_ceiling_s));
    }
    double level_v = std::max({std::fabs(presets[0].low_v - presets[1].low_v),
                               std::fabs(presets[0].mid_v - presets[1].mid_v),
                               std::fabs(presets[0].high_v - presets[1].high_v)});
    double settle_s = std::fabs(presets[0].settle_s - presets[1].settle_s);
    std::vector<double> block_v;
    for (std::size_t k = 0; k < modulated[0].block_error_v.size(); ++k)
        block_v.push_back(modulated[0].block_error_v[k] - modulated[1].block_error_v[k]);
    double dummy_v = std::fabs(largest_magnitude(block_v));
    std::fprintf(stderr, "pump: step check: preset levels %.3f mV (at most 0.2), settle %.1f ns (10), dummy-node "
                         "block means %.2f mV (1)\n", level_v * 1e3, settle_s * 1e9, dummy_v * 1e3);
    figures.set("step_check_preset_mv", level_v * 1e3);
    figures.set("step_check_preset_settle_ns", settle_s * 1e9);
    figures.set("step_check_dummy_mv", dummy_v * 1e3);
    pass = pass && level_v <= 0.2e-3 && settle_s <= 10e-9 && dummy_v <= 1e-3;

    // The phase-error sweeps and the reference stop against the same at half their step
    std::vector<ReferenceStop> stops;
    std::vector<std::vector<ThresholdBracket>> brackets;
    for (double scale : {1.0, 0.5}) {
        std::string suffix = scale < 1 ? "_half" : "";
        PerrThresholds perr = run_perr_threshold(corner, suffix, scale);
        brackets.push_back({perr.up, perr.dn});
        stops.push_back(run_reference_stop(corner, 0.6, charges.front().line.zero_phase_s, gain.kvco_hz_per_v,
                                           perr.probe_dn_s, suffix, scale));
    }
    StopStepCheck stop = compare_stop_runs(stops[0], stops[1], brackets[0], brackets[1]);
    std::fprintf(stderr, "pump: step check: stop %.2f ps (at most 5), vctrl shift %.3f mV (0.5), peak %.3f mV (1), "
                 "perr bracket widths %.2f ps (3), pulses after the stop %d and %d\n", stop.stop_s * 1e12,
                 stop.shift_v * 1e3, stop.peak_v * 1e3, stop.width_s * 1e12, stops[0].pulses_after,
                 stops[1].pulses_after);
    figures.set("step_check_stop_ps", stop.stop_s * 1e12);
    figures.set("step_check_refstop_shift_mv", stop.shift_v * 1e3);
    figures.set("step_check_refstop_peak_mv", stop.peak_v * 1e3);
    figures.set("step_check_perr_width_ps", stop.width_s * 1e12);
    figures.set("step_check_pass", pass && stop.pass && latch_pass ? 1 : 0);
}

}  // namespace thudra
