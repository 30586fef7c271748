// Divider stand-in tests
#include "meas/meas.h"
#include "tests/test_main.h"
#include "tools/bench_divider.h"
#include "tools/bench_loop_divider.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

using namespace thudra;

namespace {

const double pi = 3.14159265358979323846;

const double input_hz = 3.4e9;
const double cycle_s = 1 / input_hz;
const int modulus = 27;
const double vdd = 1.2;

// Hops of the synthetic chain: cell 1, cell 2, cml2cmos, cell 3, cell 4 and the out buffer
const double hops_s[] = {55e-12, 56e-12, 250e-12, 240e-12, 125e-12, 115e-12};
const double delay_s = 841e-12;
const double high_cycles = 8;

// Input rising edge k of a sine that starts at 0.6 ns, as the deck's source does
double input_edge(int k)
{
    return 0.6e-9 + k * cycle_s;
}

// Pulses with 20 ps linear edges, so that a crossing of mid-level lies exactly on the edge time
struct Pulse {
    double rise;
    double fall;
};

double pulse_level(const std::vector<Pulse>& pulses, double t)
{
    auto ramp = [](double x) { return std::min(1.0, std::max(0.0, (x + 10e-12) / 20e-12)); };
    double level = 0;
    for (const auto& pulse : pulses)
        level += ramp(t - pulse.rise) - ramp(t - pulse.fall);
    return level;
}

struct Chain {
    std::vector<Pulse> cell1, cell2, cml2cmos, cell3_low, cell4, out;
};

// Each out edge is caused by one input edge. Cell 3 idles high and drops on its edge, so a rising edge taken
// in its place gives a different hop. The out pulse at 1 ns is a start-up glitch.
Chain chain_for(const std::vector<int>& causes)
{
    Chain chain;
    chain.out.push_back({1.0e-9, 1.3e-9});
    for (int k : causes) {
        double t = input_edge(k) + hops_s[0];
        chain.cell1.push_back({t, t + 2 * cycle_s});
        t += hops_s[1];
        chain.cell2.push_back({t, t + 2 * cycle_s});
        t += hops_s[2];
        chain.cml2cmos.push_back({t, t + 4 * cycle_s});
        t += hops_s[3];
        chain.cell3_low.push_back({t, t + 3 * cycle_s});
        t += hops_s[4];
        chain.cell4.push_back({t, t + 3 * cycle_s});
        t += hops_s[5];
        chain.out.push_back({t, t + high_cycles * cycle_s});
    }
    return chain;
}

std::string test_path(const std::string& file)
{
    ::mkdir(THUDRA_TEST_DIR, 0755);
    return std::string(THUDRA_TEST_DIR) + "/" + file;
}

// Columns as the deck writes them, sampled every 1/50 cycle on a grid that is not aligned to the input
void write_run(const std::string& path, const std::vector<int>& causes, bool cell3_flat = false)
{
    Chain chain = chain_for(causes);
    const double end = chain.out.back().rise + 3e-9;
    const double step = cycle_s / 50;

    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    for (int i = 0; i * step < end; ++i) {
        double t = (i + 0.37) * step;
        double input = t < 0.6e-9 ? 0 : 2 * std::sin(2 * pi * input_hz * (t - 0.6e-9));
        double cell3 = cell3_flat ? vdd : vdd * (1 - pulse_level(chain.cell3_low, t));
        double values[] = {input,
                           vdd * pulse_level(chain.out, t),
                           0.6 * pulse_level(chain.cell1, t) - 0.3,
                           0.6 * pulse_level(chain.cell2, t) - 0.3,
                           vdd * pulse_level(chain.cml2cmos, t),
                           cell3,
                           vdd * pulse_level(chain.cell4, t)};
        for (double value : values) {
            char text[64];
            std::snprintf(text, sizeof text, " %.12e %.12e", t, value);
            file << text;
        }
        file << "\n";
    }
}

// Causing input edges spaced by the modulus, the first after the start-up
std::vector<int> regular_causes(int count)
{
    std::vector<int> causes;
    for (int k = 0; k < count; ++k)
        causes.push_back(15 + k * modulus);
    return causes;
}

std::vector<double> regular_edges(double first, double spacing, int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(first + k * spacing);
    return edges;
}

}  // namespace

TEST(hop_takes_the_latest_earlier_edge_in_the_window)
{
    // 3 ns after each 10 ns edge, so the next edge would give 7 ns
    std::vector<double> from = regular_edges(0, 10e-9, 6);
    std::vector<double> to = regular_edges(3e-9, 10e-9, 5);
    to.push_back(59e-9);
    double hop = mean_edge_hop(from, to, 10e-9, 50e-9, "test");
    std::printf("     hop %.3f ns for 3 ns\n", hop * 1e9);
    CHECK_NEAR(hop, 3e-9, 1e-15);

    // The edge at 59 ns lies outside the window and would pull the mean up
    CHECK_NEAR(mean_edge_hop(from, to, 10e-9, 60e-9, "test"), (4 * 3e-9 + 9e-9) / 5, 1e-15);
}

TEST(hop_without_edges_throws)
{
    std::vector<double> from = regular_edges(0, 10e-9, 6);
    std::vector<double> to = regular_edges(3e-9, 10e-9, 5);
    std::vector<double> none;
    CHECK_THROWS(MeasError, mean_edge_hop(none, to, 0, 60e-9, "no from"));
    CHECK_THROWS(MeasError, mean_edge_hop(from, none, 0, 60e-9, "no to"));
    CHECK_THROWS(MeasError, mean_edge_hop(from, to, 60e-9, 70e-9, "empty window"));

    // A to edge before every from edge has no hop
    std::vector<double> late = regular_edges(5e-9, 10e-9, 5);
    CHECK_THROWS(MeasError, mean_edge_hop(late, to, 0, 60e-9, "no earlier edge"));
}

TEST(counts_match_the_modulus)
{
    std::vector<double> input = regular_edges(0, cycle_s, 200);
    std::vector<double> out;
    for (int k : regular_causes(5))
        out.push_back(input[k] + delay_s);
    auto counts = input_counts(input, out, delay_s, input_hz);
    CHECK(counts.size() == 4);
    for (int n : counts)
        CHECK(n == modulus);
    CHECK(miscounted_periods(counts, modulus) == 0);
}

TEST(counts_hold_when_out_edges_straddle_an_input_edge)
{
    // A delay of three whole cycles that wanders by 5 ps puts out edges on either side of an input edge
    std::vector<double> input = regular_edges(0, cycle_s, 200);
    std::vector<double> out;
    double sign = 1;
    for (int k : regular_causes(5)) {
        out.push_back(input[k] + 3 * cycle_s + sign * 5e-12);
        sign = -sign;
    }
    auto counts = input_counts(input, out, 3 * cycle_s, input_hz);
    std::printf("     counts %d %d %d %d\n", counts[0], counts[1], counts[2], counts[3]);
    CHECK(miscounted_periods(counts, modulus) == 0);
}

TEST(a_period_one_short_or_long_is_caught)
{
    std::vector<double> input = regular_edges(0, cycle_s, 200);
    for (int change : {-1, 1}) {
        std::vector<int> causes = regular_causes(5);
        for (std::size_t k = 2; k < causes.size(); ++k)
            causes[k] += change;
        std::vector<double> out;
        for (int k : causes)
            out.push_back(input[k] + delay_s);
        auto counts = input_counts(input, out, delay_s, input_hz);
        std::printf("     change %+d: counts %d %d %d %d\n", change, counts[0], counts[1], counts[2], counts[3]);
        CHECK(counts[1] == modulus + change);
        CHECK(miscounted_periods(counts, modulus) == 1);
    }
}

TEST(counts_without_edges_throw)
{
    std::vector<double> input = regular_edges(0, cycle_s, 200);
    std::vector<double> out = {input[15] + delay_s, input[42] + delay_s};
    std::vector<double> none;
    CHECK_THROWS(MeasError, input_counts(none, out, delay_s, input_hz));
    CHECK_THROWS(MeasError, input_counts(input, none, delay_s, input_hz));
    CHECK_THROWS(MeasError, input_counts(input, {out[0]}, delay_s, input_hz));

    // Input edges that stop inside the last period
    std::vector<double> short_input = regular_edges(0, cycle_s, 30);
    CHECK_THROWS(MeasError, input_counts(short_input, out, delay_s, input_hz));
}

TEST(high_time_in_input_cycles)
{
    std::vector<double> rising = regular_edges(5e-9, modulus * cycle_s, 5);
    std::vector<double> falling = regular_edges(5e-9 + high_cycles * cycle_s, modulus * cycle_s, 5);
    double high = mean_high_cycles(rising, falling, input_hz);
    std::printf("     high %.4f cycles for %.1f\n", high, high_cycles);
    CHECK_NEAR(high, high_cycles, 1e-6);

    // Edges swapped give the low time instead
    std::vector<double> shifted(falling.begin(), falling.end() - 1);
    double low = mean_high_cycles(shifted, regular_edges(5e-9 + modulus * cycle_s, modulus * cycle_s, 4), input_hz);
    CHECK_NEAR(low, modulus - high_cycles, 1e-6);
}

TEST(high_time_without_falling_edges_throws)
{
    std::vector<double> rising = regular_edges(5e-9, modulus * cycle_s, 5);
    std::vector<double> falling = regular_edges(5e-9 + high_cycles * cycle_s, modulus * cycle_s, 5);
    std::vector<double> none;
    CHECK_THROWS(MeasError, mean_high_cycles(rising, none, input_hz));
    CHECK_THROWS(MeasError, mean_high_cycles(none, falling, input_hz));

    // One period without its falling edge
    std::vector<double> gap = falling;
    gap.erase(gap.begin() + 2);
    CHECK_THROWS(MeasError, mean_high_cycles(rising, gap, input_hz));
}

TEST(run_file_gives_delay_and_high_time)
{
    std::string path = test_path("regular.dat");
    write_run(path, regular_causes(5));
    LoopDividerFit fit = measure_loop_divider(path, input_hz, modulus, vdd);
    std::printf("     delay %.2f ps for %.0f, high %.4f cycles for %.0f\n", fit.delay_s * 1e12, delay_s * 1e12,
                fit.high_cycles, high_cycles);
    CHECK_NEAR(fit.input_hz, input_hz, 1e-3);
    CHECK_NEAR(fit.delay_s, delay_s, 0.5e-12);
    CHECK_NEAR(fit.high_cycles, high_cycles, 0.01);
    CHECK(fit.count_errors == 0);
}

TEST(run_file_with_a_miscount_throws)
{
    std::string path = test_path("short_period.dat");
    std::vector<int> causes = regular_causes(5);
    for (std::size_t k = 3; k < causes.size(); ++k)
        causes[k] -= 1;
    write_run(path, causes);
    CHECK_THROWS(MeasError, measure_loop_divider(path, input_hz, modulus, vdd));
}

TEST(run_file_with_three_periods_throws)
{
    std::string path = test_path("three_periods.dat");
    write_run(path, regular_causes(4));
    CHECK_THROWS(MeasError, measure_loop_divider(path, input_hz, modulus, vdd));
}

TEST(run_file_with_a_missing_hop_throws)
{
    std::string path = test_path("cell3_flat.dat");
    write_run(path, regular_causes(5), true);
    CHECK_THROWS(MeasError, measure_loop_divider(path, input_hz, modulus, vdd));
}

TEST(missing_or_garbled_file_throws)
{
    CHECK_THROWS(MeasError, measure_loop_divider(test_path("absent.dat"), input_hz, modulus, vdd));

    std::string empty = test_path("empty.dat");
    std::ofstream(empty).close();
    CHECK_THROWS(MeasError, measure_loop_divider(empty, input_hz, modulus, vdd));

    // Six traces instead of seven
    std::string narrow = test_path("narrow.dat");
    {
        std::ofstream file(narrow);
        for (int i = 0; i < 10; ++i) {
            for (int k = 0; k < 6; ++k)
                file << " " << i * 1e-12 << " 0.5";
            file << "\n";
        }
    }
    CHECK_THROWS(MeasError, measure_loop_divider(narrow, input_hz, modulus, vdd));
}

TEST(swing_walk_finds_the_least_passing_index)
{
    // Every answer on a 32-step grid from starts below, at and above it
    for (int answer = 1; answer <= 32; ++answer)
        for (int start : {1, 5, 16, 31, 32, answer - 1, answer, answer + 1}) {
            int calls = 0;
            std::vector<int> seen;
            int found = least_passing_index(32, start, [&](int index) {
                ++calls;
                seen.push_back(index);
                return index >= answer;
            });
            CHECK(found == answer);
            CHECK(calls <= 10);
            CHECK(std::find(seen.begin(), seen.end(), 0) == seen.end());
            std::sort(seen.begin(), seen.end());
            CHECK(std::adjacent_find(seen.begin(), seen.end()) == seen.end());
            if (start == answer && answer > 1 && answer < 32)
                CHECK(calls == 2);
        }
}

TEST(swing_walk_leaves_the_top_untried)
{
    // Nothing passes: the top is taken as passing and never tried, as in a bisection
    bool tried_top = false;
    CHECK(least_passing_index(32, 9, [&](int index) {
              tried_top = tried_top || index == 32;
              return false;
          }) == 32);
    CHECK(!tried_top);

    // Everything passes: the least index is the first
    CHECK(least_passing_index(32, 9, [](int) { return true; }) == 1);

    CHECK_THROWS(MeasError, least_passing_index(0, 1, [](int) { return true; }));
    CHECK_THROWS(std::runtime_error, least_passing_index(32, 9, [](int) -> bool {
        throw std::runtime_error("no run");
    }));
}

TEST_MAIN
