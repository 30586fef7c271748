// Cold-start trace of the loop model
#include "model/start_trace.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

#include "model/control.h"
#include "model/loop_simulation.h"

namespace thudra {

namespace {

const int status_register = 0x10;
const int average_window = 64;

bool in_state(const TraceSample& sample, SequencerState state)
{
    return sample.state == static_cast<int>(state);
}

}  // namespace

std::vector<double> span_frequencies(const std::vector<double>& times, const std::vector<double>& phases, int window)
{
    if (times.size() != phases.size())
        throw std::invalid_argument("trace: times and phases differ in count");
    if (window < 1)
        throw std::invalid_argument("trace: the window must hold at least one period");
    for (std::size_t k = 1; k < times.size(); ++k)
        if (!(times[k] > times[k - 1]))
            throw std::invalid_argument("trace: the sample times do not rise");

    std::vector<double> frequencies(times.size(), 0.0);
    for (std::size_t k = window; k < times.size(); ++k)
        frequencies[k] = (phases[k] - phases[k - window]) / (times[k] - times[k - window]);
    return frequencies;
}

std::vector<TraceEvent> start_up_events(const std::vector<TraceSample>& samples)
{
    if (samples.empty())
        throw std::invalid_argument("trace: no samples");

    // Take the first sample of each step, each after the one before
    struct Step {
        const char* name;
        bool (*begins)(const TraceSample&);
    };
    const Step steps[] = {
        {"mode check", [](const TraceSample& s) { return in_state(s, SequencerState::mode_check); }},
        {"band search", [](const TraceSample& s) { return in_state(s, SequencerState::search); }},
        {"release", [](const TraceSample& s) { return !s.preset; }},
        {"lock", [](const TraceSample& s) { return s.lock; }},
    };
    std::vector<TraceEvent> events;
    std::size_t from = 0;
    for (const Step& step : steps) {
        std::size_t k = from;
        while (k < samples.size() && !step.begins(samples[k])) ++k;
        if (k == samples.size())
            throw std::invalid_argument(std::string("trace: no ") + step.name + " after the step before it");
        events.push_back({samples[k].time, step.name});
        from = k;
    }
    events.push_back({samples.back().time, "end"});
    return events;
}

std::vector<TraceSample> cold_start_trace(const ModelParameters& parameters, double observe, double limit)
{
    ControlLogic logic;
    logic.release();
    RunOptions options;
    LoopSimulation loop(parameters, logic, options);
    const double period = 1.0 / parameters.reference_frequency;

    // Step one reference period at a time, keeping one STATUS read queued
    std::vector<TraceSample> samples;
    std::size_t reads_seen = 0;
    bool read_queued = false;
    int state = 0;
    for (long k = 1;; ++k) {
        const double time = k * period;
        if (time > limit && std::isnan(loop.lock_time()))
            throw std::runtime_error("trace: no lock within " + std::to_string(limit * 1e6) + " us");
        if (!read_queued) {
            logic.read(status_register);
            read_queued = true;
        }
        loop.run_until(time);
        if (logic.reads().size() > reads_seen) {
            reads_seen = logic.reads().size();
            state = logic.reads().back().second >> 12;
            read_queued = false;
        }

        const ControlOutputs& out = logic.outputs();
        if (out.cal_fail)
            throw std::runtime_error("trace: the calibration failed");
        TraceSample sample;
        sample.time = time;
        sample.phase = loop.state().phase;
        sample.vctrl = loop.state().vctrl;
        sample.band = out.band;
        sample.mode = out.oscillating() ? (out.mode_b ? 2 : 1) : 0;
        sample.code = out.code;
        sample.preset = out.preset;
        sample.lock = out.lock;
        sample.state = state;
        samples.push_back(sample);
        if (!std::isnan(loop.lock_time()) && time >= loop.lock_time() + observe)
            break;
    }

    // Frequencies over one period and over the averaging window
    std::vector<double> times, phases;
    for (const TraceSample& sample : samples) {
        times.push_back(sample.time);
        phases.push_back(sample.phase);
    }
    std::vector<double> single = span_frequencies(times, phases, 1);
    std::vector<double> averaged = span_frequencies(times, phases, average_window);
    for (std::size_t k = 0; k < samples.size(); ++k) {
        samples[k].frequency = single[k];
        samples[k].average_frequency = averaged[k];
    }
    return samples;
}

void write_trace(const std::string& path, const std::vector<TraceSample>& samples,
                 const std::vector<std::string>& header)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("trace: cannot write " + path);
    for (const std::string& line : header)
        out << (line.empty() ? "#" : "# " + line) << "\n";
    out << "# time_s frequency_hz average_frequency_hz vctrl_v band mode pump_code preset lock state\n";
    char line[200];
    for (const TraceSample& s : samples) {
        std::snprintf(line, sizeof line, "%.6e %.9e %.9e %.6f %d %d %d %d %d %d\n", s.time, s.frequency,
                      s.average_frequency, s.vctrl, s.band, s.mode, s.code, s.preset ? 1 : 0, s.lock ? 1 : 0,
                      s.state);
        out << line;
    }
    if (!out)
        throw std::runtime_error("trace: cannot write " + path);
}

void write_events(const std::string& path, const std::vector<TraceEvent>& events)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("trace: cannot write " + path);
    out << "# time_s event\n";
    char line[120];
    for (const TraceEvent& event : events) {
        std::snprintf(line, sizeof line, "%.6e \"%s\"\n", event.time, event.name.c_str());
        out << line;
    }
    if (!out)
        throw std::runtime_error("trace: cannot write " + path);
}

}  // namespace thudra
