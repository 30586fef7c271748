// Loop model rows
#include "model/report.h"

#include <algorithm>
#include <cstdio>

#include "model/figures.h"

namespace thudra {

ModelFigures model_figures(const ModelParameters& parameters)
{
    // Linear loop at the lock points of each window's ends and middle
    std::fprintf(stderr, "loop_model: bandwidth and margin\n");
    BandwidthFigures low = bandwidth_figures(parameters, Mode::low, window_channels(Mode::low));
    BandwidthFigures high = bandwidth_figures(parameters, Mode::high, window_channels(Mode::high));

    // Run from reset in each mode at the register defaults
    const double observe = 40e-6;
    const double limit = 100e-6;
    std::fprintf(stderr, "loop_model: cold start, high mode at 27.2\n");
    ColdStart high_start = cold_start(parameters, Mode::high, 27.2, observe, limit);
    std::fprintf(stderr, "loop_model: cold start, low mode at 20.0\n");
    ColdStart low_start = cold_start(parameters, Mode::low, 20.0, observe, limit);
    std::fprintf(stderr, "loop_model: settled to 50 ppm and 20 ps at %.3f us (high) and %.3f us (low), lock flag at "
                 "%.3f and %.3f us, %ld and %ld events\n", high_start.lock_time * 1e6, low_start.lock_time * 1e6,
                 high_start.lock_flag_time * 1e6, low_start.lock_flag_time * 1e6, high_start.events, low_start.events);

    std::fprintf(stderr, "loop_model: modulator jitter\n");
    double jitter_low = modulator_jitter(parameters, Mode::low, window_channels(Mode::low));
    double jitter_high = modulator_jitter(parameters, Mode::high, window_channels(Mode::high));
    std::fprintf(stderr, "loop_model: these jitter figures are the uncancelled modulator alone; the random jitter "
                 "estimate with device noise and the cancellation is made by the blocks bench at typical\n");

    return {
        {"model_bw_low_min_mhz", low.bandwidth.least * 1e-6},
        {"model_bw_low_max_mhz", low.bandwidth.largest * 1e-6},
        {"model_bw_high_min_mhz", high.bandwidth.least * 1e-6},
        {"model_bw_high_max_mhz", high.bandwidth.largest * 1e-6},
        {"model_pm_low_min_deg", low.least_margin},
        {"model_pm_high_min_deg", high.least_margin},
        {"model_spread_low_pct", low_start.peak_spread * 100},
        {"model_spread_high_pct", high_start.peak_spread * 100},
        {"model_lock_time_us", std::max(low_start.lock_time, high_start.lock_time) * 1e6},
        {"model_lock_time_low_us", low_start.lock_time * 1e6},
        {"model_lock_time_high_us", high_start.lock_time * 1e6},
        {"model_jitter_mash_low_ps", jitter_low * 1e12},
        {"model_jitter_mash_high_ps", jitter_high * 1e12},
    };
}

}  // namespace thudra
