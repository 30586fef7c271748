// Feedback divider bench
#include "bench_divider.h"

#include "../meas/lv.h"
#include "../meas/meas.h"
#include "bench_loop_divider.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

using namespace thudra;

namespace {

// N sequence of the ratio run: a start-up entry, then every N once with 27, 28, 27 for the alternating case
const std::vector<int> sequence = {16, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 27, 29, 30, 31};

// Out edges before this are start-up glitches. The P sequence starts at the first edge after it.
const double startup_s = 4e-9;
const double p_lag_cycles = 12;

// Swing search: a start-up entry, then the end ratios and a middle one
const std::vector<int> swing_sequence = {16, 16, 31, 23};
const int swing_steps = 5;
const double swing_bottom_v = 0.05;
const double swing_top_v = 1.6;
const double swing_ceiling_s = 10e-12;
const double swing_check_delay_s = 3e-12;

// Top of each mode, driven through the tank's merged resistance (differential) from benches/vco_tank.cir at tt
struct TankMode {
    const char* name;
    double input_hz;
    double tank_ohm;
};
const TankMode tank_modes[] = {{"high", 3.48e9, 53.5}, {"low", 2.56e9, 101.5}};

// lv maxima are taken after the input coupling has settled from the zero start
const double lv_settle_s = 8e-9;

// Outbuf drives: the bench's own level, and a full tank for the terminal voltages
const double outbuf_swing_v = 0.6;
const double outbuf_full_swing_v = 1.2;
const double outbuf_window_s = 3e-9;

// Chirp of the cell 1 run
const double chirp_start_hz = 2e9;
const double chirp_stop_hz = 14e9;
const double chirp_time_s = 5e-9;

// The cell run starts from zero with a 0.3 ns supply ramp, since the cells have no operating point that ngspice
// finds. Counts and Vce are taken after this.
const double cell_settle_s = 1.5e-9;

std::string num(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

double top_frequency(const Corner& corner)
{
    if (corner.name == "fast")
        return 3.93e9;
    if (corner.name == "tt" || corner.name == "slow")
        return 3.83e9;
    throw std::runtime_error("bench_divider: unknown corner " + corner.name);
}

// Latest edge of `from` before each edge of `to`, averaged over `to` inside [t0, t1]
double mean_hop(const std::vector<double>& from, const std::vector<double>& to, double t0, double t1,
                const char* what)
{
    std::vector<double> hops;
    for (double edge : to) {
        if (edge < t0 || edge > t1)
            continue;
        auto it = std::lower_bound(from.begin(), from.end(), edge);
        if (it == from.begin())
            continue;
        hops.push_back(edge - *(it - 1));
    }
    if (hops.empty())
        throw MeasError(std::string("bench_divider: no edges for hop ") + what);
    return mean(hops);
}

std::size_t count_between(const std::vector<double>& edges, double t0, double t1)
{
    auto first = std::upper_bound(edges.begin(), edges.end(), t0);
    auto last = std::upper_bound(edges.begin(), edges.end(), t1);
    return static_cast<std::size_t>(last - first);
}

// Nodes that the Vce lines read, for the save list
std::string hbt_nodes(const std::vector<Hbt>& hbts)
{
    std::set<std::string> nodes;
    for (const auto& hbt : hbts)
        for (const auto& node : {hbt.collector, hbt.emitter})
            if (node != "0" && node != "gnd")
                nodes.insert(node);
    std::string list;
    for (const auto& node : nodes)
        list += " " + node;
    return list;
}

void write_state_file(const Corner& corner, const std::string& file, const std::vector<int>& moduli = sequence)
{
    std::ostringstream text;
    text << "* p3 p2 p1 p0, one state per out edge\n";
    for (std::size_t state = 0; state < moduli.size(); ++state) {
        int p = moduli[state] - 16;
        std::size_t next = state + 1 < moduli.size() ? state + 1 : 1;
        text << state;
        for (int bit = 3; bit >= 0; --bit)
            text << ((p >> bit) & 1 ? " 1s" : " 0s");
        text << " 0 -> " << next << "\n";
    }
    std::ofstream out(run_path(corner, file));
    out << text.str();
    if (!out)
        throw std::runtime_error("bench_divider: cannot write " + file);
}

struct RatioResult {
    int errors = 0;
    double delay_s = 0;
    double high_cycles = 0;
    double power_w = 0;
    double vce = 0;
    std::vector<PairVoltage> lv;
};

RatioResult run_ratio(const Corner& corner, double fin)
{
    const double period = 1 / fin;
    const double step = period / 50;
    int total_cycles = 0;
    for (int n : sequence)
        total_cycles += n;
    const double start = 0.6e-9;
    const double stop = start + 8e-9 + (total_cycles + 2) * period;

    write_state_file(corner, "div_pseq.txt");
    Params params = {{"fin", num(fin)}, {"tstep", num(step)}, {"tstop", num(stop)}, {"lag", num(p_lag_cycles)}};

    // List the devices with empty save and check files
    std::fprintf(stderr, "bench_divider: listing HBTs of the ratio run\n");
    write_run_file(corner, "div_ratio_save.inc", "* no lines for the listing\n");
    write_run_file(corner, "div_ratio_check.inc", "* no lines for the listing\n");
    Params listing = params;
    listing.push_back({"listonly", "1"});
    run_bench_deck(corner, "div_ratio", "div_ratio_list", listing);
    std::vector<Hbt> hbts = read_hbt_listing(run_path(corner, "div_ratio_list.txt"));
    std::vector<LvMos> lv_devices = read_lv_listing(run_path(corner, "div_ratio_list.txt"), "xd.");

    // Save the HBT and lv nodes, and read their maxima after the run
    write_run_file(corner, "div_ratio_save.inc", "* HBT and lv node saves, written by the blocks bench\n.control\nsave" +
                                                     hbt_nodes(hbts) + "\n" + lv_save_lines(lv_devices) + ".endc\n");
    write_run_file(corner, "div_ratio_check.inc", "* Vce and lv terminal lines, written by the blocks bench\n.control\n" +
                                                      vce_save_lines(hbts, "div_ratio_vce.txt") +
                                                      lv_maxima_lines(lv_devices, "div_ratio_lv.txt", lv_settle_s) +
                                                      ".endc\n");
    std::fprintf(stderr, "bench_divider: ratio run, %zu periods at %.3f GHz\n", sequence.size(), fin / 1e9);
    run_bench_deck(corner, "div_ratio", "div_ratio", params);

    auto traces = read_wrdata(run_path(corner, "div_ratio.dat"), 13);
    const Trace& input = traces[0];
    const Trace& out = traces[1];
    const double half = corner.vdd / 2;
    auto in_edges = crossings(input, 0, Edge::rising);
    auto out_edges = crossings(out, half, Edge::rising, startup_s);
    auto out_falls = crossings(out, half, Edge::falling, startup_s);
    if (out_edges.size() < 4)
        throw MeasError("bench_divider: only " + std::to_string(out_edges.size()) + " out edges");

    RatioResult result;
    const double t0 = out_edges[1];
    const double t1 = out_edges.back();

    // Add up the hops from an input edge to the out edge
    auto o1 = crossings(traces[6], 0, Edge::rising);
    auto o2 = crossings(traces[7], 0, Edge::rising);
    auto ck3 = crossings(traces[8], half, Edge::rising);
    auto ck4 = crossings(traces[9], half, Edge::falling);
    auto mo4 = crossings(traces[10], half, Edge::rising);
    result.delay_s = mean_hop(in_edges, o1, t0, t1, "input to cell 1") +
                     mean_hop(o1, o2, t0, t1, "cell 1 to cell 2") +
                     mean_hop(o2, ck3, t0, t1, "cell 2 to cml2cmos") +
                     mean_hop(ck3, ck4, t0, t1, "cml2cmos to cell 3") +
                     mean_hop(ck4, mo4, t0, t1, "cell 3 to cell 4") + mean_hop(mo4, out_edges, t0, t1, "out buffer");
    std::fprintf(stderr, "bench_divider: delay %.1f ps\n", result.delay_s * 1e12);

    // Compare each interval's input count with the N registered at its first edge
    std::set<int> seen;
    int alternations = 0, previous = 0;
    std::vector<double> highs;
    // Skip the first interval, whose count starts from the start-up state
    for (std::size_t k = 1; k + 1 < out_edges.size(); ++k) {
        double sample = out_edges[k] - 20e-12;
        int p = 0;
        for (int bit = 0; bit < 4; ++bit)
            if (value_at(traces[2 + bit], sample) > half)
                p |= 1 << bit;
        int n = 16 + p;
        double from = out_edges[k] - result.delay_s + period / 2;
        double to = out_edges[k + 1] - result.delay_s + period / 2;
        int counted = static_cast<int>(count_between(in_edges, from, to));
        bool good = counted == n;
        std::fprintf(stderr, "bench_divider: interval %zu N %d counted %d%s\n", k, n, counted, good ? "" : " FAIL");
        if (!good)
            ++result.errors;
        seen.insert(n);
        if ((n == 27 && previous == 28) || (n == 28 && previous == 27))
            ++alternations;
        previous = n;
        auto fall = std::upper_bound(out_falls.begin(), out_falls.end(), out_edges[k]);
        if (fall != out_falls.end() && *fall < out_edges[k + 1])
            highs.push_back((*fall - out_edges[k]) * fin);
    }

    // Count every N and the alternating case that the run never reached as errors
    for (int n = 16; n <= 31; ++n)
        if (!seen.count(n)) {
            std::fprintf(stderr, "bench_divider: N %d not reached\n", n);
            ++result.errors;
        }
    if (alternations < 2) {
        std::fprintf(stderr, "bench_divider: alternating 27/28 case incomplete\n");
        ++result.errors;
    }
    if (highs.empty())
        throw MeasError("bench_divider: no out high time");
    result.high_cycles = mean(highs);

    // Supply power over the checked intervals; ngspice's source current flows out of the positive node
    result.power_w = -mean_over(traces[11], t0, t1) * corner.vdd25 - mean_over(traces[12], t0, t1) * corner.vdd;
    // Take Vce from the first checked edge, because the deck starts from zero node voltages with a 0.5 ns
    // supply ramp, and the input bias network takes about 5 ns to settle from that
    result.vce = max_vce(corner, "div_ratio_vce.txt", hbts.size(), t0);
    result.lv = read_lv_maxima(run_path(corner, "div_ratio_lv.txt"), lv_devices);
    return result;
}

struct CellResult {
    double fmax_hz = 0;
    double vce = 0;
    std::vector<PairVoltage> lv;
};

CellResult run_cell(const Corner& corner)
{
    const double step = 1 / (50 * chirp_stop_hz);
    const double slope = (chirp_stop_hz - chirp_start_hz) / chirp_time_s;
    Params params = {{"fstart", num(chirp_start_hz)},
                     {"fstop", num(chirp_stop_hz)},
                     {"tchirp", num(chirp_time_s)},
                     {"tstep", num(step)}};

    // List the devices with an empty check file
    std::fprintf(stderr, "bench_divider: listing HBTs of the cell 1 run\n");
    write_run_file(corner, "div_cell1_check.inc", "* no lines for the listing\n");
    Params listing = params;
    listing.push_back({"listonly", "1"});
    run_bench_deck(corner, "div_cell", "div_cell1_list", listing);
    std::vector<Hbt> hbts = read_hbt_listing(run_path(corner, "div_cell1_list.txt"));
    std::vector<LvMos> lv_devices = read_lv_listing(run_path(corner, "div_cell1_list.txt"));

    // Read the Vce and lv maxima after the run
    write_run_file(corner, "div_cell1_check.inc", "* Vce and lv terminal lines, written by the blocks bench\n.control\n" +
                                                      vce_save_lines(hbts, "div_cell1_vce.txt") +
                                                      lv_maxima_lines(lv_devices, "div_cell1_lv.txt", cell_settle_s) +
                                                      ".endc\n");
    std::fprintf(stderr, "bench_divider: cell 1 chirp %.1f to %.1f GHz\n", chirp_start_hz / 1e9, chirp_stop_hz / 1e9);
    run_bench_deck(corner, "div_cell", "div_cell1", params);

    auto traces = read_wrdata(run_path(corner, "div_cell1.dat"), 2);
    auto in_edges = crossings(traces[0], 0, Edge::rising);
    auto out_edges = crossings(traces[1], 0, Edge::rising, cell_settle_s);
    if (out_edges.size() < 3)
        throw MeasError("bench_divider: cell 1 gave " + std::to_string(out_edges.size()) + " edges");

    // Highest input frequency before the first output period that is not 3 input cycles
    CellResult result;
    result.fmax_hz = 0;
    // Skip the first interval, whose count starts from the start-up state
    for (std::size_t k = 1; k + 1 < out_edges.size(); ++k) {
        std::size_t counted = count_between(in_edges, out_edges[k], out_edges[k + 1]);
        if (counted != 3)
            break;
        result.fmax_hz = chirp_start_hz + slope * out_edges[k + 1];
    }
    if (result.fmax_hz <= 0)
        throw MeasError("bench_divider: cell 1 never divided by 3");
    if (result.fmax_hz >= chirp_start_hz + slope * out_edges.back() - 1e6)
        std::fprintf(stderr, "bench_divider: cell 1 divided to the end of the chirp\n");
    result.vce = max_vce(corner, "div_cell1_vce.txt", hbts.size(), cell_settle_s);
    result.lv = read_lv_maxima(run_path(corner, "div_cell1_lv.txt"), lv_devices);
    return result;
}

// One count run of the chain from the tank
struct SwingRun {
    bool counts = false;
    double tank_pp_v = 0;
    double delay_s = 0;
};

SwingRun run_swing(const Corner& corner, const TankMode& mode, double swing_v, double ceiling_s,
                   const std::string& name)
{
    const double fin = mode.input_hz;
    int cycles = 0;
    for (std::size_t state = 1; state < swing_sequence.size(); ++state)
        cycles += swing_sequence[state];
    // Stop after the first out edge past the start-up (up to 16 cycles), one period from reset and the sequence
    const double stop = startup_s + (16 + 16 + cycles + 1) / fin + 0.2e-9;

    write_state_file(corner, "div_swing_pseq.txt", swing_sequence);
    run_bench_deck(corner, "div_swing", name,
                   {{"fin", spice_number(fin)},
                    {"swing", spice_number(swing_v)},
                    {"rtank", spice_number(mode.tank_ohm)},
                    {"lag", spice_number(p_lag_cycles)},
                    {"tmax", spice_number(ceiling_s)},
                    {"tstop", spice_number(stop)}});

    SwingRun run;
    auto traces = read_wrdata(run_path(corner, "div_swing.dat"), 11);
    const double half = corner.vdd / 2;
    try {
        // Find the chain's edges and its delay
        auto in_edges = crossings(traces[0], 0, Edge::rising);
        auto out_edges = crossings(traces[1], half, Edge::rising, startup_s);
        if (out_edges.size() < swing_sequence.size() + 1)
            throw MeasError("only " + std::to_string(out_edges.size()) + " out edges");
        const double t0 = out_edges[1];
        const double t1 = out_edges.back();
        run.delay_s = mean_edge_hop(in_edges, crossings(traces[6], 0, Edge::rising), t0, t1, "input to cell 1") +
                      mean_edge_hop(crossings(traces[6], 0, Edge::rising), crossings(traces[7], 0, Edge::rising),
                                    t0, t1, "cell 1 to cell 2") +
                      mean_edge_hop(crossings(traces[7], 0, Edge::rising), crossings(traces[8], half, Edge::rising),
                                    t0, t1, "cell 2 to cml2cmos") +
                      mean_edge_hop(crossings(traces[8], half, Edge::rising), crossings(traces[9], half, Edge::falling),
                                    t0, t1, "cml2cmos to cell 3") +
                      mean_edge_hop(crossings(traces[9], half, Edge::falling), crossings(traces[10], half, Edge::rising),
                                    t0, t1, "cell 3 to cell 4") +
                      mean_edge_hop(crossings(traces[10], half, Edge::rising), out_edges, t0, t1, "out buffer");
        run.tank_pp_v = peak_to_peak(traces[0], t0, t1);

        // Compare each interval after the first with the N registered at its first edge
        auto counts = input_counts(in_edges, out_edges, run.delay_s, fin);
        std::set<int> seen;
        int errors = 0;
        for (std::size_t k = 1; k < counts.size(); ++k) {
            int p = 0;
            for (int bit = 0; bit < 4; ++bit)
                if (value_at(traces[2 + bit], out_edges[k] - 20e-12) > half)
                    p |= 1 << bit;
            seen.insert(16 + p);
            if (counts[k] != 16 + p)
                ++errors;
        }
        bool every = true;
        for (std::size_t state = 1; state < swing_sequence.size(); ++state)
            every = every && seen.count(swing_sequence[state]) > 0;
        run.counts = errors == 0 && every;
        std::fprintf(stderr, "bench_divider: %s mode, %.4f V swing (%.4f V at the tank): %zu intervals, %d miscounted%s\n",
                     mode.name, swing_v, run.tank_pp_v, counts.size() - 1, errors,
                     every ? "" : ", some N not reached");
    } catch (const MeasError& error) {
        // A chain that stops or stutters does not count
        std::fprintf(stderr, "bench_divider: %s mode, %.4f V swing: no count (%s)\n", mode.name, swing_v, error.what());
        run.counts = false;
    }
    return run;
}

// Least tank swing at which every ratio of the sequence counts, on a grid of swing_steps halvings of the ratio
// from the bottom to the top swing, so the result is within 11% whatever its size
struct SwingSearch {
    double least_v = 0;
    SwingRun at_least;
    double failing_v = 0;    // largest swing tried that did not count, 0 when none
};

// Grid index at which each search starts, the one where run S7's search ended at that corner and mode. The start
// sets only how many runs a search takes (two when it is right, five for a bisection from the middle).
int swing_start_index(const Corner& corner, const TankMode& mode)
{
    bool high = std::string(mode.name) == "high";
    if (corner.name == "tt")
        return high ? 9 : 11;
    if (corner.name == "slow")
        return high ? 11 : 14;
    if (corner.name == "fast")
        return high ? 7 : 8;
    return 1 << (swing_steps - 1);
}

SwingSearch least_swing(const Corner& corner, const TankMode& mode, double ceiling_s, const std::string& name)
{
    const int top = 1 << swing_steps;
    auto swing_at = [&](int index) {
        return swing_bottom_v * std::pow(swing_top_v / swing_bottom_v, static_cast<double>(index) / top);
    };

    // Walk the grid, keeping every run for the result
    std::map<int, SwingRun> runs;
    auto passes = [&](int index) {
        SwingRun run = run_swing(corner, mode, swing_at(index), ceiling_s, name);
        runs[index] = run;
        return run.counts;
    };
    int least = least_passing_index(top, swing_start_index(corner, mode), passes);

    // Confirm the top when no tried swing counted
    if (!runs.count(least) && !passes(least))
        throw MeasError("bench_divider: the chain does not count at " + spice_number(swing_top_v) +
                        " V tank swing in the " + mode.name + " mode");

    SwingSearch search;
    search.least_v = least == top ? swing_top_v : swing_at(least);
    search.at_least = runs[least];
    search.failing_v = least > 1 ? swing_at(least - 1) : 0;
    return search;
}

// Terminal maxima of a plain div deck, from its listing run and a checked run
std::vector<LvMos> list_deck_devices(const Corner& corner, const std::string& deck, const Params& params)
{
    write_run_file(corner, deck + "_check.inc", "* no lines for the listing\n");
    Params listing = params;
    listing.push_back({"listonly", "1"});
    run_bench_deck(corner, deck, deck + "_list", listing);
    return read_lv_listing(run_path(corner, deck + "_list.txt"));
}

}  // namespace

std::vector<thudra::PairVoltage> bench_outbuf(const Corner& corner, Figures& figures)
{
    Params params = {{"swing", spice_number(outbuf_swing_v)}};
    std::vector<LvMos> lv_devices = list_deck_devices(corner, "div_outbuf", params);
    std::vector<Hbt> hbts = read_hbt_listing(run_path(corner, "div_outbuf_list.txt"));

    std::vector<PairVoltage> lv;
    double vce = 0;
    for (double swing : {outbuf_swing_v, outbuf_full_swing_v}) {
        std::string name = swing == outbuf_swing_v ? "div_outbuf" : "div_outbuf_full";
        write_run_file(corner, "div_outbuf_check.inc",
                       "* Vce and lv terminal lines, written by the blocks bench\n.control\n" +
                           vce_save_lines(hbts, name + "_vce.txt") +
                           lv_maxima_lines(lv_devices, name + "_lv.txt", outbuf_window_s) + ".endc\n");
        run_bench_deck(corner, "div_outbuf", name, {{"swing", spice_number(swing)}});
        lv = worst_pairs(lv, read_lv_maxima(run_path(corner, name + "_lv.txt"), lv_devices));
        vce = std::max(vce, max_vce(corner, name + "_vce.txt", hbts.size(), outbuf_window_s));

        // Take the swing and power at the bench's own level
        if (swing != outbuf_swing_v)
            continue;
        auto traces = read_wrdata(run_path(corner, "div_outbuf.dat"), 4);
        const double t1 = traces[1].t.back();
        double side = std::max(peak_to_peak(traces[1], outbuf_window_s, t1), peak_to_peak(traces[2], outbuf_window_s, t1));
        double differential = peak_to_peak(difference(traces[1], traces[2]), outbuf_window_s, t1);
        figures.set("outbuf_swing_v", side);
        figures.set("outbuf_swing_diff_v", differential);
        figures.set("outbuf_power_mw", -mean_over(traces[3], outbuf_window_s, t1) * corner.vdd25 * 1e3);
        std::fprintf(stderr, "bench_outbuf: %.3f V a side, %.3f V differential into 150 fF\n", side, differential);
    }
    figures.set("hbt_vce_outbuf_v", vce);
    return lv;
}

std::vector<thudra::PairVoltage> bench_lvl_up(const Corner& corner)
{
    std::vector<LvMos> lv_devices = list_deck_devices(corner, "div_lvl_up", {});
    write_run_file(corner, "div_lvl_up_check.inc", "* lv terminal lines, written by the blocks bench\n.control\n" +
                                                       lv_maxima_lines(lv_devices, "div_lvl_up_lv.txt", 0) +
                                                       ".endc\n");
    run_bench_deck(corner, "div_lvl_up", "div_lvl_up", {});
    return read_lv_maxima(run_path(corner, "div_lvl_up_lv.txt"), lv_devices);
}

void run_divider_swing_check(const Corner& corner, Figures& figures)
{
    // Search the high mode at the bench's ceiling
    const TankMode& mode = tank_modes[0];
    double start = child_cpu_seconds();
    SwingSearch search = least_swing(corner, mode, swing_ceiling_s, "div_swing_check");
    double search_cpu = child_cpu_seconds() - start;

    // Repeat the two swings that bracket the result at half the ceiling
    start = child_cpu_seconds();
    SwingRun passing = run_swing(corner, mode, search.least_v, swing_ceiling_s / 2, "div_swing_check_half");
    bool failing_agrees = true;
    if (search.failing_v > 0)
        failing_agrees = !run_swing(corner, mode, search.failing_v, swing_ceiling_s / 2, "div_swing_check_half").counts;
    double half_cpu = child_cpu_seconds() - start;

    double delay_difference = std::fabs(search.at_least.delay_s - passing.delay_s);
    bool pass = passing.counts && failing_agrees && delay_difference <= swing_check_delay_s;
    std::fprintf(stderr, "bench_divider: swing step check at %.1f and %.1f ps: %.4f V %s, %.4f V %s; chain delay "
                 "%.2f and %.2f ps (tolerance %.0f ps): %s\n", swing_ceiling_s * 1e12, swing_ceiling_s * 0.5e12,
                 search.least_v, passing.counts ? "counts" : "DOES NOT COUNT", search.failing_v,
                 failing_agrees ? "fails" : "COUNTS", search.at_least.delay_s * 1e12, passing.delay_s * 1e12,
                 swing_check_delay_s * 1e12, pass ? "agree" : "DIFFER");
    figures.set("div_swing_least_high_v", search.least_v);
    figures.set("div_swing_failing_high_v", search.failing_v);
    figures.set("div_swing_delay_ps", search.at_least.delay_s * 1e12);
    figures.set("half_div_swing_delay_ps", passing.delay_s * 1e12);
    figures.set("div_swing_cpu_s", search_cpu);
    figures.set("half_div_swing_cpu_s", half_cpu);
    figures.set("step_check_pass", pass ? 1 : 0);
}

std::vector<thudra::PairVoltage> bench_divider(const Corner& corner, Figures& figures, DividerFit& fit)
{
    const double fin = top_frequency(corner);

    // Count every ratio beside the swing searches, whose decks share no file with these
    CellResult cell;
    RatioResult ratio;
    SideRun counting([&] {
        cell = run_cell(corner);
        ratio = run_ratio(corner, fin);
    });

    // Search the least tank swing of both modes side by side, each in a folder of its own, because the two
    // searches write files of the same names
    const std::size_t mode_count = sizeof tank_modes / sizeof tank_modes[0];
    std::vector<SwingSearch> searches(mode_count);
    std::vector<double> search_cpu(mode_count);
    {
        std::vector<std::unique_ptr<SideRun>> runs;
        for (std::size_t i = 0; i < mode_count; ++i)
            runs.push_back(std::make_unique<SideRun>([&, i] {
                const TankMode& mode = tank_modes[i];
                Corner folder = corner;
                folder.dir = corner.dir + "/div_swing_" + mode.name;
                prepare_run_folder(folder);
                CpuTally cpu;
                searches[i] = least_swing(folder, mode, swing_ceiling_s, std::string("div_swing_") + mode.name);
                search_cpu[i] = cpu.seconds();
            }));
        for (auto& run : runs)
            run->join();
    }
    double least = 0;
    for (std::size_t i = 0; i < mode_count; ++i) {
        const TankMode& mode = tank_modes[i];
        const SwingSearch& search = searches[i];
        std::fprintf(stderr, "bench_divider: %s mode at %.2f GHz counts from %.4f V tank swing (%.4f V at the "
                     "tank nodes), %.0f s CPU\n", mode.name, mode.input_hz / 1e9, search.least_v,
                     search.at_least.tank_pp_v, search_cpu[i]);
        figures.set(std::string("div_swing_least_") + mode.name + "_v", search.least_v);
        least = std::max(least, search.least_v);
    }
    figures.set("div_swing_least_v", least);

    counting.join();
    std::fprintf(stderr, "bench_divider: cell 1 divides up to %.2f GHz\n", cell.fmax_hz / 1e9);

    figures.set("div_count_errors", ratio.errors);
    figures.set("div_cell1_fmax_ghz", cell.fmax_hz / 1e9);
    figures.set("div_delay_ps", ratio.delay_s * 1e12);
    figures.set("div_power_mw", ratio.power_w * 1e3);
    figures.set("hbt_vce_div_v", std::max(cell.vce, ratio.vce));

    fit.input_hz = fin;
    fit.delay_s = ratio.delay_s;
    fit.high_cycles = ratio.high_cycles;
    fit.latency_periods = 1;
    fit.p_lag_cycles = p_lag_cycles;
    fit.n_min = 16;
    fit.n_max = 31;
    return worst_pairs(cell.lv, ratio.lv);
}

int least_passing_index(int top, int start, const std::function<bool(int)>& passes)
{
    if (top < 1)
        throw MeasError("least_passing_index: the grid has no index");
    std::map<int, bool> tried;
    auto at = [&](int index) {
        auto found = tried.find(index);
        if (found != tried.end())
            return found->second;
        return tried[index] = passes(index);
    };

    // Bracket the answer between a failing index and a passing one
    int failing = 0;
    int passing = top;
    int from = std::clamp(start, 1, top);
    if (from < top && !at(from)) {
        failing = from;
        for (int stride = 1; failing + stride < top; stride *= 2) {
            if (at(failing + stride)) {
                passing = failing + stride;
                break;
            }
            failing += stride;
        }
    } else {
        passing = from;
        for (int stride = 1; passing - stride >= 1; stride *= 2) {
            if (!at(passing - stride)) {
                failing = passing - stride;
                break;
            }
            passing -= stride;
        }
    }

    // Bisect the bracket
    while (passing - failing > 1) {
        int middle = (failing + passing) / 2;
        if (at(middle))
            passing = middle;
        else
            failing = middle;
    }
    return passing;
}
