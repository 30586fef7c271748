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

// One mode's table on the grid: each code's fine tuning where there is one, else its rows interpolated linearly.
// Throws MeasError when the rows and their points disagree in size, a fine table is not on the grid, or the grid
// leaves the rows' range.
OscillatorTable oscillator_table(const std::vector<double>& grid_v, const std::vector<double>& row_v,
                                 const std::vector<std::vector<double>>& rows,
                                 const std::map<int, std::vector<double>>& fine);

// What the blocks bench and the settling run set apart in the model
struct ModelSetting {
    int pump_code = 0;               // code whose DC currents give pump_unit and the mismatch
    double cvctrl_f = 0;             // oscillator's vctrl capacitance, added to C3
    double preset_v = 0;
    double divider_delay_s = 0;
    double divider_high_cycles = 0;
};

// Setting of the blocks bench: code 20, the varactors at 0.6 V, the bias block's preset and the divider bench's
// timing. Throws MeasError when the oscillator bench gave no vctrl capacitance at 0.6 V.
ModelSetting blocks_setting(const VcoFit& vco, const DividerFit& divider, const BiasFit& bias);

// Charge curve per code step of the pump's charge run in the run folder (pfdcp_charge.dat, code 20, ideal bias)
ChargeCurve pump_charge_curve(const Corner& corner);

// Parameters from the filter, pump and bias fits of one corner; the oscillator tables are left to bench_model.
// The pump's DC currents and the charge curve are scaled by the bias block's ibias_cp over the pump decks' ideal
// one. Throws MeasError for a pump with no current at the code or an ibias_cp outside half to twice the ideal.
ModelParameters model_parameters(const FilterFit& filter, const PumpFit& pump, const BiasFit& bias,
                                 const ChargeCurve& charge, const ModelSetting& setting);

// Model rows of this corner: tables from the oscillator bench, every code the lock points pick tuned finely
void bench_model(const Corner& corner, const VcoFit& vco, ModelParameters parameters, Figures& figures);

}  // namespace thudra
