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
constexpr double tail_enable_s = 1e-6;  // en edge of benches/bias_tail_start.cir
constexpr double vce_limit_v = 1.4;
constexpr double compliance_band = 0.02;
constexpr double compliance_margin_v = 0.05;
constexpr double pin_step_v = 0.01;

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

    // Settle the oscillator's tail current from en, against its operating point with en high
    run_bench_deck(corner, "bias_tail_start", "bias_tail_start", {});
    std::vector<Trace> tail = read_wrdata(run_path(corner, "bias_tail_start.txt"), 4);
    double tail_final = tail[1].v.front();
    double tail_settle = bias_settle_time(tail[0], tail_final, settle_band) - tail_enable_s;
    if (!(tail_settle > 0))
        throw MeasError("bench_bias: the tail current is within 1% before en rises");
    std::fprintf(stderr, "bench_bias %s: tail current %.3f mA, within 1%% %.3f us after en\n", corner.name.c_str(),
                 tail_final, 1e6 * tail_settle);

    fit.vbg_v = vbg;
    fit.icp_ua = 1e6 * current[0];
    fit.ivco_ua = 1e6 * current[1];
    fit.icml_ua = 1e6 * current[2];
    fit.iout_ua = 1e6 * current[3];
    fit.vpreset_v = vpreset;
    fit.start_us = 1e6 * start_time;
    fit.tail_settle_us = 1e6 * tail_settle;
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

}  // namespace thudra
