// Cold-start trace tests
#include <cmath>
#include <fstream>
#include <sys/stat.h>

#include "model/figures.h"
#include "model/parameters.h"
#include "model/start_trace.h"
#include "tests/test_main.h"

using namespace thudra;

namespace {

const std::string committed = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/model_parameters_tt.txt";
const std::string garbled = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/loop_model_empty.txt";

// Sample at a time in a sequencer state
TraceSample sample(double time, int state, bool preset, bool lock)
{
    TraceSample s;
    s.time = time;
    s.state = state;
    s.preset = preset;
    s.lock = lock;
    return s;
}

}  // namespace

TEST(span_frequency_of_a_ramp)
{
    // 3.4 GHz rising 1 MHz/us, sampled every 8 ns: each span's mean is the frequency at its middle
    std::vector<double> times, phases;
    for (int k = 0; k < 200; ++k) {
        double t = 8e-9 * k;
        times.push_back(t);
        phases.push_back(3.4e9 * t + 0.5 * 1e12 * t * t);
    }
    std::vector<double> single = span_frequencies(times, phases, 1);
    std::vector<double> averaged = span_frequencies(times, phases, 64);
    std::printf("  sample 100: %.6f and %.6f GHz\n", single[100] * 1e-9, averaged[100] * 1e-9);
    CHECK(single[0] == 0 && averaged[63] == 0);
    CHECK_NEAR(single[100], 3.4e9 + 1e12 * 8e-9 * 99.5, 1e-3);
    CHECK_NEAR(averaged[100], 3.4e9 + 1e12 * 8e-9 * 68, 1e-3);

    // A falling ramp gives the same size of change with the other sign
    for (std::size_t k = 0; k < phases.size(); ++k) phases[k] = 2 * 3.4e9 * times[k] - phases[k];
    CHECK_NEAR(span_frequencies(times, phases, 1)[100], 3.4e9 - 1e12 * 8e-9 * 99.5, 1e-3);
}

TEST(span_frequency_bad_records_fail)
{
    CHECK_THROWS(std::invalid_argument, span_frequencies({0, 1e-9}, {0}, 1));
    CHECK_THROWS(std::invalid_argument, span_frequencies({0, 1e-9, 1e-9}, {0, 1, 2}, 1));
    CHECK_THROWS(std::invalid_argument, span_frequencies({0, 2e-9, 1e-9}, {0, 1, 2}, 1));
    CHECK_THROWS(std::invalid_argument, span_frequencies({0, 1e-9}, {0, 1}, 0));
}

TEST(events_in_start_up_order)
{
    // Bias, mode check, search, compare, settle with the preset off, run and lock
    std::vector<TraceSample> samples = {
        sample(1e-6, 1, true, false), sample(2e-6, 4, true, false), sample(3e-6, 5, true, false),
        sample(4e-6, 6, true, false), sample(5e-6, 7, false, false), sample(6e-6, 8, false, false),
        sample(7e-6, 8, false, true), sample(8e-6, 8, false, true)};
    std::vector<TraceEvent> events = start_up_events(samples);
    CHECK(events.size() == 5);
    CHECK(events[0].name == "mode check" && events[0].time == 2e-6);
    CHECK(events[1].name == "band search" && events[1].time == 3e-6);
    CHECK(events[2].name == "release" && events[2].time == 5e-6);
    CHECK(events[3].name == "lock" && events[3].time == 7e-6);
    CHECK(events[4].name == "end" && events[4].time == 8e-6);

    // A second mode check after a retry leaves the first one's time
    samples.insert(samples.begin() + 2, sample(2.5e-6, 4, true, false));
    CHECK(start_up_events(samples)[0].time == 2e-6);
}

TEST(events_missing_or_out_of_order_fail)
{
    CHECK_THROWS(std::invalid_argument, start_up_events({}));

    // No lock
    std::vector<TraceSample> unlocked = {sample(1e-6, 4, true, false), sample(2e-6, 5, true, false),
                                         sample(3e-6, 7, false, false)};
    CHECK_THROWS(std::invalid_argument, start_up_events(unlocked));

    // The preset already off before the search, and no release after it
    std::vector<TraceSample> early = {sample(1e-6, 4, false, false), sample(2e-6, 5, true, false),
                                      sample(3e-6, 6, true, true)};
    CHECK_THROWS(std::invalid_argument, start_up_events(early));
}

TEST(trace_agrees_with_the_cold_start_figure)
{
    // The trace's lock event is the lock flag of the model's cold start, which the settled figure comes before,
    // and the mean over one triangle after lock is the middle of the spread
    ModelParameters p = read_parameters(committed);
    std::vector<TraceSample> samples = cold_start_trace(p, 32e-6, 40e-6);
    std::vector<TraceEvent> events = start_up_events(samples);
    ColdStart figure = cold_start(p, Mode::high, 27.2, 1e-6, 40e-6);
    std::printf("  lock at %.3f us in the trace, flag at %.3f us and settled at %.3f us in the figure; %zu samples\n",
                events[3].time * 1e6, figure.lock_flag_time * 1e6, figure.lock_time * 1e6, samples.size());
    CHECK_NEAR(events[3].time, figure.lock_flag_time, 8e-9);
    CHECK(figure.lock_time > events[2].time && figure.lock_time < figure.lock_flag_time);
    CHECK(events[0].time < events[1].time && events[1].time < events[2].time && events[2].time < events[3].time);

    double lock = events[3].time;
    double first = 0, last = 0;
    for (const TraceSample& s : samples) {
        if (s.time <= lock) first = s.phase;
        last = s.phase;
    }
    double mean = (last - first) / (samples.back().time - lock);
    double middle = 27.2 * p.reference_frequency * (1 - default_spread_depth / 2);
    std::printf("  mean over the triangle %.4f MHz, middle of the spread %.4f MHz\n", mean * 1e-6, middle * 1e-6);
    CHECK_REL(mean, middle, 2e-4);
    CHECK(samples.back().mode == 2 && samples.back().lock);
}

TEST(trace_files_and_garbled_parameters)
{
    CHECK_THROWS(ParameterError, read_parameters(garbled));
    CHECK_THROWS(ParameterError, read_parameters(committed + ".missing"));

    std::vector<TraceSample> samples = {sample(1e-6, 4, true, false), sample(2e-6, 8, false, true)};
    samples[1].frequency = 3.4e9;
    mkdir(THUDRA_TEST_DIR, 0755);
    const std::string path = std::string(THUDRA_TEST_DIR) + "/trace.txt";
    write_trace(path, samples, {"Test trace"});
    std::ifstream in(path);
    std::string line;
    int data = 0;
    double time = 0, frequency = 0;
    while (std::getline(in, line))
        if (!line.empty() && line[0] != '#' && ++data == 2)
            std::sscanf(line.c_str(), "%lf %lf", &time, &frequency);
    CHECK(data == 2 && time == 2e-6 && frequency == 3.4e9);
    CHECK_THROWS(std::runtime_error, write_trace("/nonexistent/trace.txt", samples, {}));
    CHECK_THROWS(std::runtime_error, write_events("/nonexistent/events.txt", {}));
}

TEST_MAIN
