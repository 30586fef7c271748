// Loop model figures
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>

#include "model/figures.h"
#include "model/parameters.h"

using namespace thudra;

namespace {

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: loop_model PARAMETER_FILE\n");
        return 2;
    }

    try {
        const auto start = std::chrono::steady_clock::now();
        ModelParameters parameters = read_parameters(argv[1]);

        // Linear loop at the lock points of each window's ends and middle
        std::fprintf(stderr, "loop_model: bandwidth and margin\n");
        BandwidthFigures low = bandwidth_figures(parameters, Mode::low, window_channels(Mode::low));
        BandwidthFigures high = bandwidth_figures(parameters, Mode::high, window_channels(Mode::high));

        // Event runs from reset, the high mode at the register defaults
        std::fprintf(stderr, "loop_model: cold start, high mode at 27.2\n");
        const double observe = 40e-6;
        const double limit = 100e-6;
        ColdStart high_start = cold_start(parameters, Mode::high, 27.2, observe, limit);
        std::fprintf(stderr, "loop_model: cold start, low mode at 20.0\n");
        ColdStart low_start = cold_start(parameters, Mode::low, 20.0, observe, limit);

        std::fprintf(stderr, "loop_model: modulator jitter\n");
        double jitter_low = modulator_jitter(parameters, Mode::low, window_channels(Mode::low));
        double jitter_high = modulator_jitter(parameters, Mode::high, window_channels(Mode::high));

        std::printf("model_bw_low_min_mhz = %.4f\n", low.bandwidth.least * 1e-6);
        std::printf("model_bw_low_max_mhz = %.4f\n", low.bandwidth.largest * 1e-6);
        std::printf("model_bw_high_min_mhz = %.4f\n", high.bandwidth.least * 1e-6);
        std::printf("model_bw_high_max_mhz = %.4f\n", high.bandwidth.largest * 1e-6);
        std::printf("model_pm_low_min_deg = %.3f\n", low.least_margin);
        std::printf("model_pm_high_min_deg = %.3f\n", high.least_margin);
        std::printf("model_spread_low_pct = %.4f\n", low_start.peak_spread * 100);
        std::printf("model_spread_high_pct = %.4f\n", high_start.peak_spread * 100);
        std::printf("model_lock_time_us = %.3f\n", high_start.lock_time * 1e6);
        std::printf("model_jitter_mash_low_ps = %.3f\n", jitter_low * 1e12);
        std::printf("model_jitter_mash_high_ps = %.3f\n", jitter_high * 1e12);
        std::fprintf(stderr,
                     "loop_model: the jitter figures are estimates of the uncancelled modulator alone; device noise "
                     "has %zu sources in this file and is not included\n",
                     parameters.noise.size());
        std::fprintf(stderr, "loop_model: low-mode lock at %.3f us, %ld + %ld events, %.2f s of CPU\n",
                     low_start.lock_time * 1e6, high_start.events, low_start.events, seconds_since(start));
    } catch (const std::exception& e) {
        std::fprintf(stderr, "loop_model: %s\n", e.what());
        return 1;
    }
    return 0;
}
