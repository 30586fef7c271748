// Loop model against the settling run
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "model/parameters.h"
#include "tools/bench.h"

namespace thudra {

// Points of a `.func NAME(x) = pwl(x, x0, y0, x1, y1, ...)` include as the loop bench writes them; throws MeasError
// when the file is missing, holds no such function or an odd count of numbers
std::vector<std::pair<double, double>> read_pwl_function(const std::string& path);

// Net charge of each detector cycle per pump code step against the divider's lag, from the pump bench's charge run
// (pfdcp_charge.dat) at the given pump code. The first case only warms the filter and is left out. Throws MeasError
// for a missing or garbled file or fewer than three cases.
ChargeCurve read_charge_curve(const std::string& path, double level, int pump_code, double reference_period);

// Run the loop model on the settling run's conditions in the run folder and compare the two responses: the
// divider-minus-reference edge offset each reference cycle from the release. Sets model_error_pct and writes
// loop_agreement.txt.
// The filter, pump and bias are measured first, and settled() is called before the settling run's files are read,
// so the measurements can run beside the settling run.
void loop_agreement(const Corner& corner, double target_hz, Figures& figures, const std::function<void()>& settled);

}  // namespace thudra
