// Bias bench
#include "bench_bias.h"

#include "../meas/meas.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace thudra {

namespace {

constexpr double ramp_s = 1e-6;
constexpr double start_stop_s = 10e-6;
constexpr double final_window_s = 1e-6;
constexpr double settle_band = 0.01;
constexpr double vce_limit_v = 1.4;
constexpr double compliance_band = 0.02;
constexpr double compliance_margin_v = 0.05;
constexpr double pin_step_v = 0.01;

// Cases of benches/bias_start.cir
struct StartCase {
    int order;        // 0: vdd first, 1: vdd25 first
    double ramp_s;    // rise of each supply
    int en_mode;      // 0: en tied to vdd, 1: en raised start_hold_s after the ramps
    double settle_s;  // run after the ramps, or after en
};

// The 10 us ramps with en tied to vdd run longest. With vdd25 first the filter's fast start ends while vdd is
// still ramping, and ibias_vco then settles through the 10 us filter. With vdd first it ends near the top of the
// vdd25 ramp, and ibias_vco still moves by about 1% after it.
const StartCase start_cases[] = {
    {0, 10e-6, 0, 50e-6}, {0, 10e-6, 1, 6e-6}, {0, 100e-9, 0, 6e-6}, {0, 100e-9, 1, 6e-6},
    {1, 10e-6, 0, 50e-6}, {1, 10e-6, 1, 6e-6}, {1, 100e-9, 0, 6e-6}, {1, 100e-9, 1, 6e-6},
};
constexpr double start_hold_s = 2e-6;      // hold of the deck
constexpr double start_off_s = 1e-6;       // last part of the hold, where the off currents are read
constexpr double start_end_s = 0.5e-6;     // last part of each case, its end value
constexpr double start_sweep_step_v = 0.01;   // vdd step of the operating point sweep

// Columns of bias_start.txt
const char* const start_names[] = {"vbg", "tail", "ibias_cp", "ibias_vco", "ibias_cml", "ibias_out", "vdd", "vdd25"};
const char* const start_units[] = {"V", "mA", "uA", "uA", "uA", "uA", "uA", "uA"};
constexpr std::size_t start_columns = 8;
constexpr std::size_t start_compared = 6;  // vbg, the tail and the four outputs

// One output and the user input diode that loads it
struct Output {
    const char* name;
    const char* ammeter;   // 0 V source between the pin and the diode, reading the delivered current
    const char* diode;     // diode node
    double sign;           // +1 when the block sources the current, -1 when it sinks it
    double sweep_from_v;   // pin range of the compliance sweep
    double sweep_to_v;
};

const Output outputs[] = {
    {"ibias_cp", "Vcp", "dcp", -1.0, 0.2, 1.0},
    {"ibias_vco", "Vvco", "dvco", 1.0, 0.2, 2.2},
    {"ibias_cml", "Vcml", "dcml", 1.0, 0.2, 2.2},
    {"ibias_out", "Vout", "dout", 1.0, 0.2, 2.2},
};
constexpr std::size_t output_count = 4;


std::string block_line()
{
    return "X1 vdd vdd25 0 vdd icp ivco icml iout vpreset 0 0 bias\n";
}

// Copies of the users' input diodes, each behind an ammeter that reads the delivered current
// The pump's diode has its own supply, so its 50 uA stays out of the block's power.
std::string user_diodes(const std::string& pump_supply)
{
    const std::string lv_diode = " sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n";
    std::ostringstream body;
    body << "* pump, PMOS diode to its own vdd\n"
         << "Vpump vpump 0 " << pump_supply << "\n"
         << "Vcp dcp icp 0\n"
         << "XB1 dcp dcp vpump vpump sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u\n"
         << "* oscillator, sg13_hv NMOS diode\n"
         << "Vvco ivco dvco 0\n"
         << "XMR dvco dvco 0 0 sg13_hv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=16.8u pd=16.8u\n"
         << "* divider, six NMOS diodes in parallel\n"
         << "Vcml icml dcml 0\n";
    for (int i = 1; i <= 6; ++i)
        body << "XMC" << i << " dcml dcml 0 0" << lv_diode;
    body << "* output buffer, NMOS diode\n"
         << "Vout iout dout 0\n"
         << "XMO dout dout 0 0" << lv_diode;
    return body.str();
}

std::string pwl_ramp(double final_value)
{
    return "PWL(0 0 " + spice_number(ramp_s) + " " + spice_number(final_value) + ")";
}

void require_positive(double value, const std::string& what)
{
    if (!(value > 0))
        throw std::runtime_error("bench_bias: " + what + " is not positive: " + spice_number(value));
}

// Pin range around the diode voltage over which the output stays within the band of its value there
void compliance_range(const Trace& sweep, double pin_v, double value, double& low_v, double& high_v)
{
    std::size_t start = 0;
    for (std::size_t i = 0; i < sweep.t.size(); ++i)
        if (std::fabs(sweep.t[i] - pin_v) < std::fabs(sweep.t[start] - pin_v))
            start = i;
    double tolerance = compliance_band * std::fabs(value);
    std::size_t low = start;
    while (low > 0 && std::fabs(sweep.v[low - 1] - value) <= tolerance)
        --low;
    std::size_t high = start;
    while (high + 1 < sweep.t.size() && std::fabs(sweep.v[high + 1] - value) <= tolerance)
        ++high;
    low_v = sweep.t[low];
    high_v = sweep.t[high];
}

}  // namespace

double bias_settle_time(const Trace& trace, double final_value, double band)
{
    if (trace.t.size() != trace.v.size() || trace.t.size() < 2)
        throw MeasError("bias_settle_time: trace has fewer than 2 points or unequal lengths");
    double tolerance = band * std::fabs(final_value);
    if (!(tolerance > 0))
        throw MeasError("bias_settle_time: final value is zero");
    std::size_t last_out = trace.v.size();
    for (std::size_t i = 0; i < trace.v.size(); ++i)
        if (std::fabs(trace.v[i] - final_value) > tolerance)
            last_out = i;
    if (last_out == trace.v.size())
        return trace.t.front();
    if (last_out + 1 >= trace.v.size())
        throw MeasError("bias_settle_time: not settled at the end of the trace");

    // Interpolate the entry into the band
    double before = std::fabs(trace.v[last_out] - final_value);
    double after = std::fabs(trace.v[last_out + 1] - final_value);
    double fraction = before > after ? (before - tolerance) / (before - after) : 0.0;
    return trace.t[last_out] + fraction * (trace.t[last_out + 1] - trace.t[last_out]);
}

void bench_bias(const Corner& corner, Figures& figures, BiasFit& fit)
{
    // Load every output with its user's input diode
    // The pump supply is swept 10 mV either side of vdd only to get the operating point as a written trace.
    std::fprintf(stderr, "bench_bias %s: operating point into the users' diodes\n", corner.name.c_str());
    std::ostringstream dc;
    dc << "* supplies, en tied high\n"
       << "Vdd vdd 0 " << spice_number(corner.vdd) << "\n"
       << "Vdd25 vdd25 0 " << spice_number(corner.vdd25) << "\n"
       << block_line() << "\n"
       << user_diodes(spice_number(corner.vdd))
       << "\n.control\n"
       << "set num_threads=1\n"
       << "dc Vpump " << spice_number(corner.vdd - 0.01) << " " << spice_number(corner.vdd + 0.01) << " 0.01\n"
       << "wrdata bias_dc.txt v(x1.vbg) v(vpreset) i(Vcp) i(Vvco) i(Vcml) i(Vout) i(Vdd) i(Vdd25)"
       << " v(dcp) v(dvco) v(dcml) v(dout)\n"
       << ".endc\n";
    run_ngspice(corner, "bias_dc", dc.str());

    std::vector<Trace> point = read_wrdata(run_path(corner, "bias_dc.txt"), 12);
    double vbg = value_at(point[0], corner.vdd);
    double vpreset = value_at(point[1], corner.vdd);
    double current[output_count];
    double pin_v[output_count];
    for (std::size_t i = 0; i < output_count; ++i) {
        current[i] = value_at(point[2 + i], corner.vdd);
        pin_v[i] = value_at(point[8 + i], corner.vdd);
        require_positive(current[i], outputs[i].name);
    }
    double vdd_current = -value_at(point[6], corner.vdd);
    double vdd25_current = -value_at(point[7], corner.vdd);
    double sourced = current[1] + current[2] + current[3];
    double power = vdd_current * corner.vdd + (vdd25_current - sourced) * corner.vdd25;
    require_positive(vbg, "V_BG");
    require_positive(power, "power");
    std::fprintf(stderr, "bench_bias %s: own power %.3f mW; users' share %.3f mW at 2.5 V and %.3f mW at 1.2 V\n",
                 corner.name.c_str(), 1e3 * power, 1e3 * sourced * corner.vdd25, 1e3 * current[0] * corner.vdd);

    // Sweep each pin with a source in place of its diode, the others held at their diode voltages
    std::fprintf(stderr, "bench_bias %s: output compliance\n", corner.name.c_str());
    std::ostringstream pins;
    pins << "* supplies, en tied high\n"
         << "Vdd vdd 0 " << spice_number(corner.vdd) << "\n"
         << "Vdd25 vdd25 0 " << spice_number(corner.vdd25) << "\n"
         << block_line() << "\n"
         << "* pins held at their users' diode voltages\n"
         << "Vcp icp 0 " << spice_number(pin_v[0]) << "\n"
         << "Vvco ivco 0 " << spice_number(pin_v[1]) << "\n"
         << "Vcml icml 0 " << spice_number(pin_v[2]) << "\n"
         << "Vout iout 0 " << spice_number(pin_v[3]) << "\n"
         << "\n.control\n"
         << "set num_threads=1\n";
    for (const Output& output : outputs)
        pins << "dc " << output.ammeter << " " << spice_number(output.sweep_from_v) << " " << spice_number(output.sweep_to_v)
             << " " << spice_number(pin_step_v) << "\n"
             << "let delivered = " << spice_number(output.sign) << "*i(" << output.ammeter << ")\n"
             << "wrdata bias_pin_" << output.name << ".txt delivered\n";
    pins << ".endc\n";
    run_ngspice(corner, "bias_pins", pins.str());

    for (std::size_t i = 0; i < output_count; ++i) {
        std::string file = std::string("bias_pin_") + outputs[i].name + ".txt";
        Trace sweep = read_wrdata(run_path(corner, file), 1)[0];
        double held = value_at(sweep, pin_v[i]);
        double low_v = 0;
        double high_v = 0;
        compliance_range(sweep, pin_v[i], current[i], low_v, high_v);
        std::fprintf(stderr,
                     "bench_bias %s: %s %.2f uA into its diode at %.3f V (%.2f uA from a held pin), "
                     "within 2%% from %.2f to %.2f V\n",
                     corner.name.c_str(), outputs[i].name, 1e6 * current[i], pin_v[i], 1e6 * held, low_v, high_v);
        if (std::fabs(held - current[i]) > compliance_band * current[i])
            throw std::runtime_error(std::string("bench_bias: held ") + outputs[i].name + " differs from its diode load");
        if (low_v > pin_v[i] - compliance_margin_v || high_v < pin_v[i] + compliance_margin_v)
            throw std::runtime_error(std::string("bench_bias: ") + outputs[i].name +
                                     " leaves 2% within 50 mV of its user's diode voltage");
    }

    // Ramp both supplies and the pump's supply from zero in 1 us
    std::fprintf(stderr, "bench_bias %s: start-up\n", corner.name.c_str());
    std::ostringstream ramp;
    ramp << "* supplies ramped from zero, en tied high\n"
         << "Vdd vdd 0 " << pwl_ramp(corner.vdd) << "\n"
         << "Vdd25 vdd25 0 " << pwl_ramp(corner.vdd25) << "\n"
         << block_line() << "\n"
         << user_diodes(pwl_ramp(corner.vdd));
    std::string netlist = ramp.str();
    std::vector<Hbt> hbts = list_hbts(corner, "bias_hbts", netlist);
    std::ostringstream start;
    start << netlist
          << ".option method=trap\n"
          << "\n.control\n"
          << "set num_threads=1\n"
          << "tran 2n " << spice_number(start_stop_s) << " 0 2n\n"
          << "wrdata bias_start.txt v(x1.vbg) v(vpreset) i(Vcp) i(Vvco) i(Vcml) i(Vout)\n"
          << vce_save_lines(hbts, "bias_vce.txt")
          << ".endc\n";
    run_ngspice(corner, "bias_start", start.str());

    // Settle each output within 1% of its final value
    const char* const traced[] = {"vbg", "vpreset", "ibias_cp", "ibias_vco", "ibias_cml", "ibias_out"};
    constexpr std::size_t traced_count = 6;
    std::vector<Trace> traces = read_wrdata(run_path(corner, "bias_start.txt"), traced_count);
    double start_time = 0;
    for (std::size_t i = 0; i < traced_count; ++i) {
        double final_value = mean_over(traces[i], start_stop_s - final_window_s, start_stop_s);
        double settled = bias_settle_time(traces[i], final_value, settle_band);
        std::fprintf(stderr, "bench_bias %s: %s settles at %.3f us\n", corner.name.c_str(), traced[i], 1e6 * settled);
        start_time = std::max(start_time, settled);
    }

    // Hold every HBT below its BVceo
    double vce = max_vce(corner, "bias_vce.txt", hbts.size());
    std::fprintf(stderr, "bench_bias %s: largest Vce %.3f V over %zu HBTs\n", corner.name.c_str(), vce, hbts.size());
    if (vce > vce_limit_v)
        throw std::runtime_error("bench_bias: an HBT reaches Vce " + spice_number(vce) + " V");

    // Start from the supplies with the users as loads
    bench_bias_start(corner, figures, fit);

    fit.vbg_v = vbg;
    fit.icp_ua = 1e6 * current[0];
    fit.ivco_ua = 1e6 * current[1];
    fit.icml_ua = 1e6 * current[2];
    fit.iout_ua = 1e6 * current[3];
    fit.vpreset_v = vpreset;
    fit.start_us = 1e6 * start_time;
    fit.power_mw = 1e3 * power;

    figures.set("bias_vbg_v", fit.vbg_v);
    figures.set("bias_icp_ua", fit.icp_ua);
    figures.set("bias_ivco_ua", fit.ivco_ua);
    figures.set("bias_icml_ua", fit.icml_ua);
    figures.set("bias_iout_ua", fit.iout_ua);
    figures.set("bias_vpreset_v", fit.vpreset_v);
    figures.set("bias_start_us", fit.start_us);
    figures.set("bias_tail_settle_us", fit.tail_settle_us);
    figures.set("bias_power_mw", fit.power_mw);
}

Departure worst_departure(const std::vector<double>& values, const std::vector<double>& reference)
{
    if (values.empty() || values.size() != reference.size())
        throw MeasError("worst_departure: no items, or values and references of unequal length");
    Departure worst;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i]) || !std::isfinite(reference[i]) || reference[i] == 0)
            throw MeasError("worst_departure: item " + std::to_string(i) + " is not finite or has a zero reference");
        double pct = 100 * std::fabs(values[i] / reference[i] - 1);
        if (i == 0 || pct > worst.pct)
            worst = {pct, i};
    }
    return worst;
}

void bench_bias_start(const Corner& corner, Figures& figures, BiasFit& fit)
{
    // Solve the operating point by sweeping both supplies up together at DC
    std::fprintf(stderr, "bench_bias %s: start bench operating point\n", corner.name.c_str());
    std::string file = run_path(corner, "bias_start.txt");
    std::remove(file.c_str());
    run_bench_deck(corner, "bias_start", "bias_start_op", {{"opmode", "1"}});
    std::vector<Trace> sweep = read_wrdata(file, start_columns);
    if (std::fabs(sweep[0].t.back() - corner.vdd) > 0.5 * start_sweep_step_v)
        throw MeasError("bench_bias_start: the supply sweep ends at vdd " + spice_number(sweep[0].t.back()) + " V");
    std::vector<double> op(start_compared);
    for (std::size_t i = 0; i < start_compared; ++i)
        op[i] = sweep[i].v.back();
    std::fprintf(stderr, "bench_bias %s: operating point vbg %.4f V, tail %.3f mA, ibias_cp %.2f, ibias_vco %.2f, "
                 "ibias_cml %.2f, ibias_out %.2f uA\n", corner.name.c_str(), op[0], op[1], op[2], op[3], op[4], op[5]);
    if (!(op[0] > 0.5 && op[1] > 0))
        throw MeasError("bench_bias_start: the operating point has the bias block off");

    // Run every case and compare its end with the operating point
    double vbg_error = 0;
    double vbg_worst = op[0];
    double tail_error = 0;
    double bias_error = 0;
    double off_vdd = 0;
    double off_vdd25 = 0;
    double tail_settle = 0;
    for (const StartCase& start : start_cases) {
        std::string name = std::string("bias_start_") + (start.order == 0 ? "vdd" : "vdd25") + "_first_" +
                           (start.ramp_s > 1e-6 ? "10us" : "100ns") + (start.en_mode == 0 ? "_tied" : "_raised");
        std::remove(file.c_str());
        run_bench_deck(corner, "bias_start", name,
                       {{"order", std::to_string(start.order)},
                        {"ramp", spice_number(start.ramp_s)},
                        {"enmode", std::to_string(start.en_mode)},
                        {"hold", spice_number(start_hold_s)},
                        {"settle", spice_number(start.settle_s)}});
        std::vector<Trace> traces = read_wrdata(file, start_columns);
        double en_s = 2 * start.ramp_s + start_hold_s;
        double stop_s = 2 * start.ramp_s + start.en_mode * start_hold_s + start.settle_s;
        if (std::fabs(traces[0].t.back() - stop_s) > 1e-6 * stop_s)
            throw MeasError("bench_bias_start: " + name + " ends at " + spice_number(traces[0].t.back()) + " s");
        stop_s = traces[0].t.back();

        std::vector<double> end(start_compared);
        for (std::size_t i = 0; i < start_compared; ++i)
            end[i] = mean_over(traces[i], stop_s - start_end_s, stop_s);
        Departure vbg = worst_departure({end[0]}, {op[0]});
        Departure tail = worst_departure({end[1]}, {op[1]});
        Departure bias = worst_departure({end.begin() + 2, end.end()}, {op.begin() + 2, op.end()});
        std::fprintf(stderr, "bench_bias %s: %s ends at", corner.name.c_str(), name.c_str());
        for (std::size_t i = 0; i < start_compared; ++i)
            std::fprintf(stderr, " %s %.4g %s (%+.2f%%)", start_names[i], end[i], start_units[i],
                         100 * (end[i] / op[i] - 1));
        std::fprintf(stderr, "\n");
        if (vbg.pct > vbg_error) {
            vbg_error = vbg.pct;
            vbg_worst = end[0];
        }
        tail_error = std::max(tail_error, tail.pct);
        bias_error = std::max(bias_error, bias.pct);

        // Read the supply currents with en low, and the tail's settling from en, against the operating point
        if (start.en_mode == 1) {
            double vdd_ua = mean_over(traces[6], en_s - start_off_s, en_s);
            double vdd25_ua = mean_over(traces[7], en_s - start_off_s, en_s);
            double settle = bias_settle_time(traces[1], op[1], settle_band) - en_s;
            if (!(settle > 0))
                throw MeasError("bench_bias_start: " + name + " has the tail within 1% before en rises");
            std::fprintf(stderr, "bench_bias %s: %s with en low draws %.4g uA from vdd and %.4g uA from vdd25; "
                         "tail within 1%% %.3f us after en\n", corner.name.c_str(), name.c_str(), vdd_ua, vdd25_ua,
                         1e6 * settle);
            off_vdd = std::max(off_vdd, vdd_ua);
            off_vdd25 = std::max(off_vdd25, vdd25_ua);
            tail_settle = std::max(tail_settle, settle);
        }
    }

    fit.tail_settle_us = 1e6 * tail_settle;
    figures.set("start_vbg_v", vbg_worst);
    figures.set("start_vbg_error_pct", vbg_error);
    figures.set("start_tail_error_pct", tail_error);
    figures.set("start_bias_error_pct", bias_error);
    figures.set("start_off_ua_vdd", off_vdd);
    figures.set("start_off_ua_vdd25", off_vdd25);
}

}  // namespace thudra
