// Loop model at one corner
#pragma once
#include <map>
#include <string>
#include <vector>

#include "model/parameters.h"
#include "tools/bench.h"
#include "tools/bench_bias.h"
#include "tools/bench_divider.h"
#include "tools/bench_filter.h"
#include "tools/bench_pump.h"
#include "tools/bench_vco.h"

namespace thudra {

// Detector pulse that raises phase_error, the logic's design value
constexpr double phase_error_threshold_s = 2.5e-9;

// One mode's table on the grid: each code's fine tuning where there is one, else its rows interpolated linearly.
// Throws MeasError when the rows and their points disagree in size, a fine table is not on the grid, or the grid
// leaves the rows' range.
OscillatorTable oscillator_table(const std::vector<double>& grid_v, const std::vector<double>& row_v,
                                 const std::vector<std::vector<double>>& rows,
                                 const std::map<int, std::vector<double>>& fine);

// Parameters from the benches of this corner; the oscillator tables are filled in by bench_model
ModelParameters model_parameters(const VcoFit& vco, const DividerFit& divider, const BiasFit& bias,
                                 const FilterFit& filter, const PumpFit& pump);

// Model rows of this corner: tables from the oscillator bench, every code the lock points pick tuned finely
void bench_model(const Corner& corner, const VcoFit& vco, ModelParameters parameters, Figures& figures);

}  // namespace thudra
