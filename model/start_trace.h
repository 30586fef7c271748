// Cold-start trace of the loop model
#pragma once
#include <string>
#include <vector>

#include "model/parameters.h"

namespace thudra {

// Sequencer states as STATUS bits 15:12 give them
enum class SequencerState { idle = 0, bias, mode_off, mode_start, mode_check, search, compare, settle, run, fail };

// Loop and logic once a reference period; the state is the last STATUS read back, a cycle or two old
struct TraceSample {
    double time = 0;               // s after reset release
    double phase = 0;              // oscillator cycles
    double frequency = 0;          // Hz, mean over the period before the sample
    double average_frequency = 0;  // Hz, mean over the 64 periods before it, zero before the 64th
    double vctrl = 0;
    int band = 0;
    int mode = 0;                  // 0 off, 1 low (pair A), 2 high (pair B)
    int code = 0;
    bool preset = false;
    bool lock = false;
    int state = 0;
};

struct TraceEvent {
    double time = 0;
    std::string name;
};

// Mean frequency over the span of `window` samples that ends at each sample, zero where there are fewer before it.
// Throws std::invalid_argument for records of unequal size, a window below 1 or times that do not rise.
std::vector<double> span_frequencies(const std::vector<double>& times, const std::vector<double>& phases, int window);

// Where the mode check, the band search, the release and lock first begin, and the trace's end.
// Throws std::invalid_argument for an empty trace or one where any of them is missing or out of order.
std::vector<TraceEvent> start_up_events(const std::vector<TraceSample>& samples);

// Cold start at the register defaults (27.2, high mode, spread on), sampled every reference period from reset
// release until `observe` after lock. Throws std::runtime_error when there is no lock by `limit` or the
// calibration fails.
std::vector<TraceSample> cold_start_trace(const ModelParameters& parameters, double observe, double limit);

// Trace as whitespace columns with a header of comment lines, and the events as time and name. Throws
// std::runtime_error when a file cannot be written.
void write_trace(const std::string& path, const std::vector<TraceSample>& samples,
                 const std::vector<std::string>& header);
void write_events(const std::string& path, const std::vector<TraceEvent>& events);

}  // namespace thudra
