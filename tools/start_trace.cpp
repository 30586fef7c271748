// Cold-start trace
#include <cmath>
#include <cstdio>
#include <ctime>
#include <exception>
#include <string>
#include <sys/stat.h>

#include "model/parameters.h"
#include "model/start_trace.h"

using namespace thudra;

namespace {

// Watch one 32 us spread triangle after lock, and give up at 40 us without lock
const double observe_s = 32e-6;
const double limit_s = 40e-6;

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: start_trace PARAMETER_FILE OUT_DIR\n");
        return 2;
    }
    const std::string source = argv[1];
    const std::string folder = argv[2];
    const std::clock_t start = std::clock();

    try {
        ModelParameters parameters = read_parameters(source);
        std::fprintf(stderr, "start_trace: cold start at 27.2, high mode, spread on, from %s\n", source.c_str());
        std::vector<TraceSample> samples = cold_start_trace(parameters, observe_s, limit_s);
        std::vector<TraceEvent> events = start_up_events(samples);
        for (const TraceEvent& event : events)
            std::fprintf(stderr, "start_trace: %-12s %7.2f us\n", event.name.c_str(), event.time * 1e6);

        // Write the trace and its events beside each other
        ::mkdir(folder.c_str(), 0755);
        const std::string trace_path = folder + "/cold_start_trace.txt";
        const std::string events_path = folder + "/cold_start_events.txt";
        write_trace(trace_path, samples,
                    {"Cold start of the loop model through the Verilated logic, 27.2 in the high mode, spread on",
                     "Generator: build/bin/start_trace " + source + " " + folder,
                     "Source: loop model, parameters from " + source});
        write_events(events_path, events);
        std::fprintf(stderr, "start_trace: %zu samples to %s, events to %s\n", samples.size(), trace_path.c_str(),
                     events_path.c_str());

        // Figures of the run
        double lock = events[3].time;
        double least = INFINITY, largest = 0;
        for (const TraceSample& sample : samples)
            if (sample.time >= lock && sample.average_frequency > 0) {
                least = std::fmin(least, sample.average_frequency);
                largest = std::fmax(largest, sample.average_frequency);
            }
        const double channel_hz = 27.2 * parameters.reference_frequency;
        std::printf("trace_lock_time_us = %.3f\n", lock * 1e6);
        std::printf("trace_spread_peak_pct = %.4f\n", 100 * (1 - least / channel_hz));
        std::printf("trace_spread_top_pct = %.4f\n", 100 * (1 - largest / channel_hz));
        std::fprintf(stderr, "start_trace: %.2f s of CPU\n", static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "start_trace: %s\n", error.what());
        return 1;
    }
    return 0;
}
