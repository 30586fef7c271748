// Model against transistor response tests
#include <cmath>
#include <string>
#include <vector>

#include "meas/agreement.h"
#include "meas/meas.h"
#include "tests/test_main.h"
#include "tools/bench_agreement.h"

using namespace thudra;

namespace {

const std::string cases = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/";

// Phase step settling through a damped ring, in ps a reference cycle
std::vector<double> ringing_step(std::size_t cycles)
{
    std::vector<double> values;
    for (std::size_t k = 0; k < cycles; ++k)
        values.push_back(-500 * std::exp(-0.15 * k) * std::cos(0.5 * k));
    return values;
}

}  // namespace

TEST(known_difference_gives_its_share_of_the_peak)
{
    std::vector<double> transistor = {-500, -300, 100, 200, -50, 0};
    std::vector<double> model = transistor;
    model[3] += 60;
    ResponseComparison result = compare_responses(model, transistor, transistor.size());
    CHECK_NEAR(result.error_pct, 12.0, 1e-9);
    CHECK_NEAR(result.worst_difference, 60.0, 1e-9);
    CHECK_NEAR(result.transistor_peak, 500.0, 1e-9);
    CHECK(result.worst_cycle == 3);
}

TEST(twice_the_response_or_a_swapped_sign_show)
{
    std::vector<double> transistor = ringing_step(64);
    std::vector<double> twice, swapped;
    for (double value : transistor) {
        twice.push_back(2 * value);
        swapped.push_back(-value);
    }
    CHECK_NEAR(compare_responses(twice, transistor, 64).error_pct, 100.0, 1e-9);
    CHECK_NEAR(compare_responses(swapped, transistor, 64).error_pct, 200.0, 1e-9);
    CHECK_NEAR(compare_responses(transistor, transistor, 64).error_pct, 0.0, 1e-12);
}

TEST(a_shift_of_one_cycle_shows)
{
    std::vector<double> transistor = ringing_step(65);
    std::vector<double> late(transistor.begin(), transistor.end() - 1);
    late.insert(late.begin(), transistor.front());
    ResponseComparison result = compare_responses(late, transistor, 64);
    CHECK(result.error_pct > 20);
    CHECK(result.worst_cycle >= 1 && result.worst_cycle <= 4);
}

TEST(the_transistor_peak_sets_the_scale_in_both_orders)
{
    std::vector<double> big = {-500, 100, 0};
    std::vector<double> small = {-400, 100, 0};
    CHECK_NEAR(compare_responses(small, big, 3).error_pct, 20.0, 1e-9);
    CHECK_NEAR(compare_responses(big, small, 3).error_pct, 25.0, 1e-9);

    // The worst cycle is found wherever it lies
    std::vector<double> early_worst = {-400, 130, 0};
    std::vector<double> late_worst = {-380, 100, -50};
    CHECK(compare_responses(early_worst, big, 3).worst_cycle == 0);
    CHECK(compare_responses(late_worst, big, 3).worst_cycle == 0);
    CHECK(compare_responses(late_worst, small, 3).worst_cycle == 2);
}

TEST(short_flat_or_broken_responses_fail)
{
    std::vector<double> transistor = ringing_step(10);
    CHECK_THROWS(MeasError, compare_responses(transistor, transistor, 0));
    CHECK_THROWS(MeasError, compare_responses(std::vector<double>(9, 1.0), transistor, 10));
    CHECK_THROWS(MeasError, compare_responses(transistor, std::vector<double>(9, 1.0), 10));
    CHECK_THROWS(MeasError, compare_responses(transistor, std::vector<double>(10, 0.0), 10));
    std::vector<double> broken = transistor;
    broken[4] = std::nan("");
    CHECK_THROWS(MeasError, compare_responses(broken, transistor, 10));
    CHECK_THROWS(MeasError, compare_responses(transistor, broken, 10));
}

TEST(edge_offsets_from_a_wrdata_file)
{
    // Reference edges at 10, 18 and 26 ns, divider edges 0.5 ns before, 0.2 ns after and 0.1 ns before them
    auto offsets = cycle_offsets(cases + "loop_edges_good.txt", 0.6, 9e-9, 8e-9);
    CHECK(offsets.size() == 3);
    CHECK_NEAR(offsets[0], -0.5e-9, 1e-15);
    CHECK_NEAR(offsets[1], 0.2e-9, 1e-15);
    CHECK_NEAR(offsets[2], -0.1e-9, 1e-15);

    // The divider edge before t_from still counts, within half a reference period
    auto from_second = cycle_offsets(cases + "loop_edges_good.txt", 0.6, 17e-9, 8e-9);
    CHECK(from_second.size() == 2);
    CHECK_NEAR(from_second[0], 0.2e-9, 1e-15);
}

TEST(a_missing_garbled_or_empty_edge_file_fails)
{
    CHECK_THROWS(MeasError, cycle_offsets(cases + "loop_edges_missing.txt", 0.6, 9e-9, 8e-9));
    CHECK_THROWS(MeasError, cycle_offsets(cases + "loop_edges_garbled.txt", 0.6, 9e-9, 8e-9));
    CHECK_THROWS(MeasError, cycle_offsets(cases + "wrdata_empty.txt", 0.6, 9e-9, 8e-9));
    CHECK_THROWS(MeasError, cycle_offsets(cases + "loop_edges_good.txt", 0.6, 30e-9, 8e-9));
}

TEST(pwl_points_of_a_written_include)
{
    auto points = read_pwl_function(cases + "loop_oscillator_good.inc");
    CHECK(points.size() == 3);
    CHECK_NEAR(points[0].first, 0.1, 1e-12);
    CHECK_NEAR(points[0].second, 3.34280983e9, 1);
    CHECK_NEAR(points[2].first, 0.2, 1e-12);
    CHECK_NEAR(points[2].second, 3.3481e9, 1);
}

TEST(a_missing_garbled_or_odd_include_fails)
{
    CHECK_THROWS(MeasError, read_pwl_function(cases + "loop_oscillator_missing.inc"));
    CHECK_THROWS(MeasError, read_pwl_function(cases + "loop_oscillator_garbled.inc"));
    CHECK_THROWS(MeasError, read_pwl_function(cases + "loop_oscillator_odd.inc"));
    CHECK_THROWS(MeasError, read_pwl_function(cases + "wrdata_good.txt"));
}

TEST(charge_curve_of_known_pulses)
{
    // Cases after the warm-up: lag 0, +200 ps with +1 mA over the lag, -300 ps with -1 mA; pump code 20
    ChargeCurve curve = read_charge_curve(cases + "pump_charge_cases.txt", 0.6, 20, 16e-9);
    CHECK(curve.phase.size() == 3);
    CHECK_NEAR(curve.phase[0], -300e-12, 1e-15);
    CHECK_NEAR(curve.phase[1], 0, 1e-15);
    CHECK_NEAR(curve.phase[2], 200e-12, 1e-15);
    CHECK_NEAR(curve.charge[0], -299e-12 * 1e-3 / 20, 1e-18);
    CHECK_NEAR(curve.charge[1], 0, 1e-18);
    CHECK_NEAR(curve.charge[2], 199e-12 * 1e-3 / 20, 1e-18);
}

TEST(a_missing_or_wrong_charge_file_fails)
{
    CHECK_THROWS(MeasError, read_charge_curve(cases + "pump_charge_missing.txt", 0.6, 20, 16e-9));
    CHECK_THROWS(MeasError, read_charge_curve(cases + "wrdata_good.txt", 0.6, 20, 16e-9));
    CHECK_THROWS(MeasError, read_charge_curve(cases + "pump_charge_cases.txt", 0.6, 20, 40e-9));
}

TEST_MAIN
