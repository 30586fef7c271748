// Model parameters from the benches
#include "meas/meas.h"
#include "tests/test_main.h"
#include "tools/bench_model.h"

using namespace thudra;

namespace {

const std::vector<double> grid = {0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9};
const std::vector<double> row_v = {0.3, 0.6, 0.9};

// Code c at 3.4 GHz - 30 MHz c, rising 100 MHz/V below 0.6 V and 200 MHz/V above
std::vector<std::vector<double>> rows()
{
    std::vector<std::vector<double>> all;
    for (int code = 0; code < band_codes; ++code) {
        double f = 3.4e9 - 30e6 * code;
        all.push_back({f - 30e6, f, f + 60e6});
    }
    return all;
}

VcoFit vco_fit()
{
    VcoFit fit;
    fit.cvctrl_low_f = {2.6e-12, 2.5e-12, 2.4e-12};
    fit.cvctrl_high_f = {2.6e-12, 2.7e-12, 2.4e-12};
    return fit;
}

}  // namespace

TEST(rows_are_interpolated_on_the_grid)
{
    OscillatorTable table = oscillator_table(grid, row_v, rows(), {});
    CHECK(table.vctrl.size() == grid.size());
    CHECK_NEAR(table.frequency[2].front(), 3.4e9 - 60e6 - 30e6, 1);
    CHECK_NEAR(table.frequency[2][2], 3.4e9 - 60e6 - 20e6, 1);      // 0.4 V, 100 MHz/V below 0.6 V
    CHECK_NEAR(table.frequency[2][10], 3.4e9 - 60e6 + 40e6, 1);     // 0.8 V, 200 MHz/V above
    CHECK_NEAR(table.frequency[2].back(), 3.4e9 - 60e6 + 60e6, 1);
}

TEST(fine_table_replaces_its_code_only)
{
    std::vector<double> fine(grid.size(), 1e9);
    OscillatorTable table = oscillator_table(grid, row_v, rows(), {{5, fine}});
    CHECK(table.frequency[5][3] == 1e9);
    CHECK_NEAR(table.frequency[4][6], 3.4e9 - 120e6, 1);
    CHECK_NEAR(table.frequency[6][6], 3.4e9 - 180e6, 1);
}

TEST(bad_tables_fail)
{
    CHECK_THROWS(MeasError, oscillator_table(grid, row_v, rows(), {{5, {1e9, 2e9}}}));
    auto short_rows = rows();
    short_rows.pop_back();
    CHECK_THROWS(MeasError, oscillator_table(grid, row_v, short_rows, {}));
    CHECK_THROWS(MeasError, oscillator_table({0.2, 0.3}, row_v, rows(), {}));
}

TEST(pump_and_filter_values)
{
    PumpFit pump;
    pump.up_a[20] = 2.02e-3;
    pump.down_a[20] = 1.98e-3;
    pump.up_a[24] = 2.4e-3;
    pump.down_a[24] = 2.4e-3;
    pump.overlap_s = 150e-12;
    pump.qwin_s = 2e-9;
    FilterFit filter;
    filter.filter = LoopFilter{6e-12, 1700, 140e-12, 1000, 0.03e-12};
    BiasFit bias;
    bias.vpreset_v = 0.61;
    bias.icp_ua = 50;
    DividerFit divider;
    divider.delay_s = 800e-12;
    divider.high_cycles = 8;
    ChargeCurve charge{{-100e-12, 0, 100e-12}, {-8e-15, 0, 8e-15}};
    ModelParameters p = model_parameters(filter, pump, bias, charge, blocks_setting(vco_fit(), divider, bias));
    CHECK_NEAR(p.pump_unit, 100e-6, 1e-12);
    CHECK_NEAR(p.pump_mismatch, 0.02, 1e-12);
    CHECK_NEAR(p.filter.c3, 0.03e-12 + 2.6e-12, 1e-18);
    CHECK_NEAR(p.preset_voltage, 0.61, 1e-12);
    CHECK_NEAR(p.divider_delay, 800e-12, 1e-18);
    CHECK_NEAR(p.divider_high_cycles, 8, 1e-12);
    CHECK_NEAR(p.charge_curve.charge.back(), 8e-15, 1e-24);

    // Down above up gives a mismatch of the other sign
    std::swap(pump.up_a[20], pump.down_a[20]);
    CHECK_NEAR(model_parameters(filter, pump, bias, charge, blocks_setting(vco_fit(), divider, bias)).pump_mismatch,
               -0.02, 1e-12);

    // The bias block's 44 uA scales the currents and the charge by 0.88, at the setting's own code
    bias.icp_ua = 44;
    ModelSetting setting = blocks_setting(vco_fit(), divider, bias);
    setting.pump_code = 24;
    setting.preset_v = 0.65;
    p = model_parameters(filter, pump, bias, charge, setting);
    CHECK_NEAR(p.pump_unit, 0.88 * 100e-6, 1e-12);
    CHECK_NEAR(p.pump_mismatch, 0, 1e-12);
    CHECK_NEAR(p.charge_curve.charge.front(), -0.88 * 8e-15, 1e-24);
    CHECK_NEAR(p.preset_voltage, 0.65, 1e-12);
}

TEST(missing_bench_values_fail)
{
    PumpFit pump;
    BiasFit bias;
    bias.icp_ua = 50;
    ModelSetting setting = blocks_setting(vco_fit(), DividerFit(), bias);
    CHECK_THROWS(MeasError, model_parameters(FilterFit(), pump, bias, ChargeCurve(), setting));
    pump.up_a[20] = pump.down_a[20] = 2e-3;
    CHECK_THROWS(MeasError, blocks_setting(VcoFit(), DividerFit(), bias));
    CHECK_THROWS(MeasError, model_parameters(FilterFit(), pump, BiasFit(), ChargeCurve(), setting));
    bias.icp_ua = 120;
    CHECK_THROWS(MeasError, model_parameters(FilterFit(), pump, bias, ChargeCurve(), setting));
}

TEST_MAIN
