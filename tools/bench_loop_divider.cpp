// Divider stand-in for the loop bench
#include "bench_loop_divider.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace thudra {
namespace {

// Out edges before this are start-up glitches. benches/loop_divider.cir sizes its run from the same 4 ns.
constexpr double startup_s = 4e-9;
constexpr int least_periods = 4;

// Columns of the deck's wrdata line
enum Column { input_column, out_column, cell1_column, cell2_column, cml2cmos_column, cell3_column, cell4_column,
              column_count };

}  // namespace

double mean_edge_hop(const std::vector<double>& from, const std::vector<double>& to, double t0, double t1,
                     const std::string& what)
{
    if (from.empty() || to.empty())
        throw MeasError("loop_divider: no edges for hop " + what);

    std::vector<double> hops;
    for (double edge : to) {
        if (edge < t0 || edge > t1)
            continue;
        auto after = std::lower_bound(from.begin(), from.end(), edge);
        if (after == from.begin())
            throw MeasError("loop_divider: hop " + what + " has no earlier edge");
        hops.push_back(edge - *(after - 1));
    }
    if (hops.empty())
        throw MeasError("loop_divider: no edges in the window for hop " + what);
    return mean(hops);
}

std::vector<int> input_counts(const std::vector<double>& input_rising, const std::vector<double>& out_rising,
                              double delay_s, double input_hz)
{
    if (out_rising.size() < 2)
        throw MeasError("loop_divider: " + std::to_string(out_rising.size()) + " out edges, need two for a period");
    if (!(input_hz > 0) || !std::isfinite(delay_s))
        throw MeasError("loop_divider: bad input frequency or delay");

    // Shift each window half a cycle past the causing input edge, clear of the edge itself
    const double shift = 0.5 / input_hz - delay_s;
    if (input_rising.empty() || input_rising.front() > out_rising.front() + shift ||
        input_rising.back() < out_rising.back() + shift)
        throw MeasError("loop_divider: input edges do not cover the out periods");

    std::vector<int> counts;
    for (std::size_t k = 0; k + 1 < out_rising.size(); ++k) {
        auto first = std::upper_bound(input_rising.begin(), input_rising.end(), out_rising[k] + shift);
        auto last = std::upper_bound(input_rising.begin(), input_rising.end(), out_rising[k + 1] + shift);
        counts.push_back(static_cast<int>(last - first));
    }
    return counts;
}

int miscounted_periods(const std::vector<int>& counts, int modulus)
{
    return static_cast<int>(std::count_if(counts.begin(), counts.end(), [modulus](int n) { return n != modulus; }));
}

double mean_high_cycles(const std::vector<double>& out_rising, const std::vector<double>& out_falling,
                        double input_hz)
{
    if (out_rising.size() < 2)
        throw MeasError("loop_divider: " + std::to_string(out_rising.size()) + " out edges, need two for a period");

    std::vector<double> highs;
    for (std::size_t k = 0; k + 1 < out_rising.size(); ++k) {
        auto fall = std::upper_bound(out_falling.begin(), out_falling.end(), out_rising[k]);
        if (fall == out_falling.end() || *fall >= out_rising[k + 1])
            throw MeasError("loop_divider: out period " + std::to_string(k) + " has no falling edge");
        highs.push_back((*fall - out_rising[k]) * input_hz);
    }
    return mean(highs);
}

LoopDividerFit measure_loop_divider(const std::string& wrdata_path, double input_hz, int modulus, double vdd)
{
    auto traces = read_wrdata(wrdata_path, column_count);
    const double half = vdd / 2;

    // Find the edges of the chain
    auto input = crossings(traces[input_column], 0, Edge::rising);
    auto out = crossings(traces[out_column], half, Edge::rising, startup_s);
    auto out_falls = crossings(traces[out_column], half, Edge::falling, startup_s);
    auto cell1 = crossings(traces[cell1_column], 0, Edge::rising);
    auto cell2 = crossings(traces[cell2_column], 0, Edge::rising);
    auto cml2cmos = crossings(traces[cml2cmos_column], half, Edge::rising);
    auto cell3 = crossings(traces[cell3_column], half, Edge::falling);
    auto cell4 = crossings(traces[cell4_column], half, Edge::rising);

    int periods = static_cast<int>(out.size()) - 1;
    if (periods < least_periods)
        throw MeasError("loop_divider: " + std::to_string(std::max(periods, 0)) +
                        " out periods after the start-up, need " + std::to_string(least_periods));

    // Add up the hops from an input edge to the out edge
    LoopDividerFit fit;
    fit.input_hz = input_hz;
    const double t0 = out.front();
    const double t1 = out.back();
    fit.delay_s = mean_edge_hop(input, cell1, t0, t1, "input to cell 1") +
                  mean_edge_hop(cell1, cell2, t0, t1, "cell 1 to cell 2") +
                  mean_edge_hop(cell2, cml2cmos, t0, t1, "cell 2 to cml2cmos") +
                  mean_edge_hop(cml2cmos, cell3, t0, t1, "cml2cmos to cell 3") +
                  mean_edge_hop(cell3, cell4, t0, t1, "cell 3 to cell 4") +
                  mean_edge_hop(cell4, out, t0, t1, "out buffer");

    // Check every period's count
    auto counts = input_counts(input, out, fit.delay_s, input_hz);
    for (std::size_t k = 0; k < counts.size(); ++k)
        std::fprintf(stderr, "loop_divider: period %zu counted %d%s\n", k, counts[k],
                     counts[k] == modulus ? "" : " FAIL");
    fit.count_errors = miscounted_periods(counts, modulus);
    if (fit.count_errors > 0)
        throw MeasError("loop_divider: " + std::to_string(fit.count_errors) + " of " +
                        std::to_string(counts.size()) + " periods miscounted against modulus " +
                        std::to_string(modulus));

    fit.high_cycles = mean_high_cycles(out, out_falls, input_hz);
    return fit;
}

LoopDividerFit fit_loop_divider(const Corner& corner, double input_hz, double amplitude_v, int modulus)
{
    if (modulus < 16 || modulus > 31)
        throw std::runtime_error("loop_divider: modulus " + std::to_string(modulus) + " is outside 16 to 31");
    if (!(input_hz > 0) || !(amplitude_v > 0))
        throw std::runtime_error("loop_divider: input frequency and amplitude must be positive");

    std::fprintf(stderr, "loop_divider: %s, %.3f GHz, %.3f V a side, modulus %d\n", corner.name.c_str(),
                 input_hz / 1e9, amplitude_v, modulus);
    double cpu_s = run_bench_deck(corner, "loop_divider", "loop_divider",
                                  {{"fin", spice_number(input_hz)},
                                   {"amp", spice_number(amplitude_v)},
                                   {"modulus", std::to_string(modulus)},
                                   {"periods", std::to_string(least_periods)}});

    LoopDividerFit fit = measure_loop_divider(run_path(corner, "loop_divider.dat"), input_hz, modulus, corner.vdd);
    std::fprintf(stderr, "loop_divider: delay %.1f ps, high %.3f cycles, %.1f s CPU\n", fit.delay_s * 1e12,
                 fit.high_cycles, cpu_s);
    return fit;
}

}  // namespace thudra
