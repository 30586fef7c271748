// Loop model at one corner
#include "tools/bench_model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <stdexcept>
#include <string>

#include "meas/meas.h"
#include "model/figures.h"
#include "model/report.h"
#include "tools/bench_agreement.h"
#include "tools/bench_noise.h"

namespace thudra {
namespace {

// Pump code of the DC currents the model takes, and that of the charge deck (benches/pfdcp_charge.cir), whose
// cases each last two reference periods
constexpr int pump_reference_code = 20;
constexpr double charge_cycle_periods = 2;

// Linear interpolation of a row at v, inside the row's points
double interpolate(const std::vector<double>& row_v, const std::vector<double>& row, double v)
{
    for (std::size_t k = 0; k + 1 < row_v.size(); ++k)
        if (v >= row_v[k] - 1e-9 && v <= row_v[k + 1] + 1e-9)
            return row[k] + (row[k + 1] - row[k]) * (v - row_v[k]) / (row_v[k + 1] - row_v[k]);
    throw MeasError("model: vctrl " + std::to_string(v) + " V is outside the tuning rows");
}

// Commit of the tree the bench runs from, marked when it has changes
std::string source_commit(const std::string& root)
{
    std::string command = "git -C '" + root + "' describe --always --dirty --abbrev=7 2>/dev/null";
    std::string text;
    if (FILE* pipe = popen(command.c_str(), "r")) {
        char buffer[128];
        while (std::fgets(buffer, sizeof buffer, pipe))
            text += buffer;
        if (pclose(pipe) != 0)
            text.clear();
    }
    while (!text.empty() && (text.back() == '\n' || text.back() == ' '))
        text.pop_back();
    return text.empty() ? "unknown (not a git tree)" : text;
}

// Codes whose lock point the model's figures use, in one mode
std::set<int> lock_codes(const ModelParameters& parameters, Mode mode)
{
    std::set<int> codes;
    for (double n : window_channels(mode)) {
        codes.insert(lock_point(parameters, mode, n, default_spread_depth).band);
        codes.insert(lock_point(parameters, mode, n, 0.0).band);
    }
    return codes;
}

}  // namespace

OscillatorTable oscillator_table(const std::vector<double>& grid_v, const std::vector<double>& row_v,
                                 const std::vector<std::vector<double>>& rows,
                                 const std::map<int, std::vector<double>>& fine)
{
    if (rows.size() != static_cast<std::size_t>(band_codes) || row_v.size() < 2 || grid_v.empty())
        throw MeasError("model: the tuning rows need every code and two or more points");
    OscillatorTable table;
    table.vctrl = grid_v;
    for (int code = 0; code < band_codes; ++code) {
        auto found = fine.find(code);
        if (found != fine.end()) {
            if (found->second.size() != grid_v.size())
                throw MeasError("model: the fine table of code " + std::to_string(code) + " is not on the grid");
            table.frequency[code] = found->second;
            continue;
        }
        if (rows[code].size() != row_v.size())
            throw MeasError("model: code " + std::to_string(code) + " has the wrong number of row points");
        for (double v : grid_v)
            table.frequency[code].push_back(interpolate(row_v, rows[code], v));
    }
    return table;
}

ModelSetting blocks_setting(const VcoFit& vco, const DividerFit& divider, const BiasFit& bias)
{
    std::size_t middle = 1;
    if (vco.cvctrl_low_f.size() <= middle || vco.cvctrl_high_f.size() <= middle)
        throw MeasError("model: the oscillator bench gave no vctrl capacitance at 0.6 V");
    ModelSetting setting;
    setting.pump_code = pump_reference_code;
    setting.cvctrl_f = 0.5 * (vco.cvctrl_low_f[middle] + vco.cvctrl_high_f[middle]);
    setting.preset_v = bias.vpreset_v;
    setting.divider_delay_s = divider.delay_s;
    setting.divider_high_cycles = divider.high_cycles;
    return setting;
}

ChargeCurve pump_charge_curve(const Corner& corner)
{
    return read_charge_curve(run_path(corner, "pfdcp_charge.dat"), corner.vdd / 2, pump_reference_code,
                             charge_cycle_periods / reference_hz);
}

ModelParameters model_parameters(const FilterFit& filter, const PumpFit& pump, const BiasFit& bias,
                                 const ChargeCurve& charge, const ModelSetting& setting)
{
    ModelParameters p;
    p.filter = filter.filter;
    p.filter.c3 += setting.cvctrl_f;

    // Scale the pump to the bias block's ibias_cp, because the pump decks feed it an ideal 50 uA and the pump
    // mirrors it
    const int code = setting.pump_code;
    if (code < 8 || code > 31 || !(pump.up_a[code] > 0 && pump.down_a[code] > 0))
        throw MeasError("model: the pump bench gave no current at code " + std::to_string(code));
    double bias_scale = bias.icp_ua * 1e-6 / pump_bench_ibias_a;
    if (!(bias_scale > 0.5 && bias_scale < 2))
        throw MeasError("model: the bias bench gave ibias_cp " + std::to_string(bias.icp_ua) + " uA");
    double up = pump.up_a[code];
    double down = pump.down_a[code];
    p.pump_unit = bias_scale * 0.5 * (up + down) / code;
    p.pump_mismatch = (up - down) / (0.5 * (up + down));
    p.charge_curve = charge;
    for (double& value : p.charge_curve.charge) value *= bias_scale;

    // Detector, DAC, preset, divider and reference
    p.overlap = pump.overlap_s;
    p.dac_unit = pump.dac_unit_a;
    p.dac_source_ratio = pump.dac_source_ratio;
    p.dac_window = pump.qwin_s;
    p.preset_voltage = setting.preset_v;
    p.preset_low_voltage = pump.preset_low_v;
    p.preset_high_voltage = pump.preset_high_v;
    p.preset_settle = pump.preset_settle_s;
    p.tail_settle = 1e-6 * bias.tail_settle_us;
    p.divider_delay = setting.divider_delay_s;
    p.divider_high_cycles = setting.divider_high_cycles;
    p.reference_frequency = reference_hz;
    p.phase_error_threshold = pump.phase_error_threshold_s;
    return p;
}

void bench_model(const Corner& corner, const VcoFit& vco, ModelParameters parameters, Figures& figures)
{
    // Start from the rows with each search code tuned finely
    std::map<int, std::vector<double>> fine_low = {{vco.low_search_code, vco.low_search_hz}};
    std::map<int, std::vector<double>> fine_high = {{vco.high_search_code, vco.high_search_hz}};
    parameters.low = oscillator_table(vco.kvco_vctrl_v, vco.vctrl_v, vco.low_hz, fine_low);
    parameters.high = oscillator_table(vco.kvco_vctrl_v, vco.vctrl_v, vco.high_hz, fine_high);

    // Tune every other code that a lock point picks, so that its slope is local
    for (Mode mode : {Mode::low, Mode::high}) {
        auto& fine = mode == Mode::low ? fine_low : fine_high;
        std::vector<int> codes;
        for (int code : lock_codes(parameters, mode))
            if (!fine.count(code)) codes.push_back(code);
        if (codes.empty()) continue;
        VcoMode vco_mode = mode == Mode::low ? VcoMode::low : VcoMode::high;
        std::fprintf(stderr, "bench_model: tuning %zu more %s-mode codes every 0.05 V\n", codes.size(),
                     mode == Mode::low ? "low" : "high");
        auto tables = tune_codes_fine(corner, vco_mode, codes);
        for (std::size_t i = 0; i < codes.size(); ++i) fine[codes[i]] = tables[i];
        const auto& rows = mode == Mode::low ? vco.low_hz : vco.high_hz;
        (mode == Mode::low ? parameters.low : parameters.high) =
            oscillator_table(vco.kvco_vctrl_v, vco.vctrl_v, rows, fine);
    }
    check_parameters(parameters);
    prepare_run_folder(corner);

    // Keep the parameters with the run, for the logic bench and for runs of loop_model by hand
    char corner_text[160];
    std::snprintf(corner_text, sizeof corner_text, "Corner: %s (process %s, %.3g V and %.4g V, %.0f degC)",
                  corner.name.c_str(), corner.process.c_str(), corner.vdd, corner.vdd25, corner.temp);
    const std::string written = corner.dir + "/model_parameters.txt";
    write_parameters(written, parameters,
                     {"Loop model parameters from the block benches of one corner",
                      "",
                      "Generator: tools/bench_model.cpp in characterise blocks",
                      "Command: source tools/dev_env.sh " + corner.name + " RUN_DIR; build/bin/characterise blocks",
                      corner_text,
                      "Commit: " + source_commit(corner.root),
                      "Source: schematic simulation in ngspice, no extracted parasitics",
                      "The oscillator tables hold the search codes and every code a lock point picks tuned every",
                      "0.05 V, and the other codes interpolated from their 0.3, 0.6 and 0.9 V points. The pump's",
                      "currents at code 20 and its charge curve at vctrl 0.6 V are scaled by the bias block's ibias_cp."});
    std::fprintf(stderr, "bench_model: parameters written to %s\n", written.c_str());

    // Print the parameters, then every model row
    const LoopFilter& f = parameters.filter;
    std::fprintf(stderr, "bench_model: C1 %.4g pF, R2 %.5g ohm, C2 %.4g pF, R3 %.5g ohm, C3 %.4g pF; pump %.2f uA a "
                 "code DC and %.2f uA in charge, mismatch %.2f%%, overlap %.0f ps; preset %.3f V; divider delay %.0f ps, high %.2f cycles\n",
                 f.c1 * 1e12, f.r2, f.c2 * 1e12, f.r3, f.c3 * 1e12, parameters.pump_unit * 1e6, pump_gain(parameters) * 1e6,
                 parameters.pump_mismatch * 100, parameters.overlap * 1e12, parameters.preset_voltage,
                 parameters.divider_delay * 1e12, parameters.divider_high_cycles);
    for (Mode mode : {Mode::low, Mode::high})
        for (double n : window_channels(mode)) {
            ChannelLock point = lock_point(parameters, mode, n, default_spread_depth);
            std::fprintf(stderr, "bench_model: N %.2f: code %d, pump code %d, lock at %.3f V, Kvco %.1f MHz/V\n", n,
                         point.band, point.pump_code, point.vctrl, point.gains.kvco / 1e6);
        }
    for (const auto& figure : model_figures(parameters))
        figures.set(figure.first, figure.second);

    // Estimate random jitter at typical only, where its rows are
    if (corner.name == "tt")
        bench_jitter(corner, parameters, figures);
    else
        std::fprintf(stderr, "bench_model: no random jitter estimate at %s, whose rows are at typical only\n",
                     corner.name.c_str());
}

}  // namespace thudra
