// Loop model parameter file and oscillator table tests
#include <cstdio>
#include <fstream>
#include <sstream>
#include <sys/stat.h>

#include "model/oscillator.h"
#include "model/parameters.h"
#include "tests/test_main.h"

using namespace thudra;

namespace {

const std::string good_case = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/loop_model_synthetic.txt";

std::string good_text()
{
    std::ifstream file(good_case);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Write a variant of the good case into the test folder
std::string variant(const std::string& name, const std::string& from, const std::string& to)
{
    mkdir(THUDRA_TEST_DIR, 0755);
    std::string text = good_text();
    auto at = text.find(from);
    if (at == std::string::npos)
        test::fail("no '" + from + "' in the good case", __FILE__, __LINE__);
    text.replace(at, from.size(), to);
    std::string path = std::string(THUDRA_TEST_DIR) + "/" + name + ".txt";
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(good_case_reads)
{
    ModelParameters p = read_parameters(good_case);
    CHECK_NEAR(p.filter.c1, 6.78e-12, 1e-20);
    CHECK_NEAR(p.filter.r2, 1710, 1e-9);
    CHECK_NEAR(p.filter.c3, 2.26e-12, 1e-20);
    CHECK_NEAR(p.reference_frequency, 125e6, 1e-3);
    CHECK_NEAR(p.overlap, 0.5e-9, 1e-18);
    CHECK_NEAR(p.tail_settle, 0.7e-6, 1e-18);
    CHECK(p.pump_base_low == 25 && p.pump_base_high == 25);
    CHECK(p.low.vctrl.size() == 25 && p.high.frequency[15].size() == 25);
    CHECK(p.charge_curve.empty() && p.noise.empty());
    CHECK(p.dac_source_ratio == 1);
    CHECK(p.preset_low_voltage == 0.35 && p.preset_high_voltage == 0.85 && p.preset_settle == 0.5e-6);
}

TEST(preset_levels_are_required_and_ordered)
{
    CHECK_THROWS(ParameterError, read_parameters(variant("missing_low_level", "preset_low_voltage 0.35", "")));
    CHECK_THROWS(ParameterError, read_parameters(variant("missing_settle", "preset_settle 0.5e-6", "")));
    CHECK_THROWS(ParameterError,
                 read_parameters(variant("levels_swapped", "preset_low_voltage 0.35", "preset_low_voltage 0.9")));
    CHECK_THROWS(ParameterError,
                 read_parameters(variant("high_above_rail", "preset_high_voltage 0.85", "preset_high_voltage 1.3")));
    CHECK_THROWS(ParameterError, read_parameters(variant("settle_zero", "preset_settle 0.5e-6", "preset_settle 0")));
}

TEST(dac_source_ratio_reads_and_is_checked)
{
    // Optional, taken when given, refused when not positive or given twice
    ModelParameters given = read_parameters(variant("ratio_given", "dac_window", "dac_source_ratio 1.109\ndac_window"));
    std::printf("     dac_source_ratio %.3f\n", given.dac_source_ratio);
    CHECK(given.dac_source_ratio == 1.109);
    CHECK_THROWS(ParameterError, read_parameters(variant("ratio_negative", "dac_window", "dac_source_ratio -1\ndac_window")));
    CHECK_THROWS(ParameterError, read_parameters(variant("ratio_zero", "dac_window", "dac_source_ratio 0\ndac_window")));
    CHECK_THROWS(ParameterError,
                 read_parameters(variant("ratio_twice", "dac_window", "dac_source_ratio 1.1\ndac_source_ratio 1.2\ndac_window")));
    CHECK_THROWS(ParameterError, read_parameters(variant("ratio_garbled", "dac_window", "dac_source_ratio x\ndac_window")));
}

TEST(missing_and_garbled_files_fail)
{
    CHECK_THROWS(ParameterError, read_parameters(std::string(THUDRA_SOURCE_DIR) + "/tests/cases/no_such_file.txt"));
    CHECK_THROWS(ParameterError, read_parameters(std::string(THUDRA_SOURCE_DIR) + "/tests/cases/loop_model_empty.txt"));
    CHECK_THROWS(ParameterError, read_parameters(variant("missing_c3", "c3 2.26e-12", "")));
    CHECK_THROWS(ParameterError, read_parameters(variant("missing_tail", "tail_settle 0.7e-6", "")));
    CHECK_THROWS(ParameterError, read_parameters(variant("negative_tail", "tail_settle 0.7e-6", "tail_settle -1e-6")));
    CHECK_THROWS(ParameterError, read_parameters(variant("not_number", "r2 1710", "r2 1.7k")));
    CHECK_THROWS(ParameterError, read_parameters(variant("unknown_key", "r2 1710", "r2 1710\nr4 100")));
    CHECK_THROWS(ParameterError, read_parameters(variant("twice", "r2 1710", "r2 1710\nr2 1800")));
    CHECK_THROWS(ParameterError, read_parameters(variant("negative", "c2 138e-12", "c2 -138e-12")));
    CHECK_THROWS(ParameterError, read_parameters(variant("short_row", "frequency high 15 ", "frequency high 15 1e9 ")));
    CHECK_THROWS(ParameterError, read_parameters(variant("missing_row", "frequency low 3 ", "# frequency low 3 ")));
    CHECK_THROWS(ParameterError, read_parameters(variant("bad_mode", "vctrl high", "vctrl middle")));
    CHECK_THROWS(ParameterError, read_parameters(variant("bad_noise", "r2 1710", "r2 1710\nnoise pump hum 1e3 1e-24 1e6 1e-24")));
    CHECK_THROWS(ParameterError, read_parameters(variant("one_charge", "r2 1710", "r2 1710\ncharge 0 0")));

    // A well-formed noise source and charge curve are taken
    ModelParameters p = read_parameters(variant(
        "with_extras", "r2 1710", "r2 1710\nnoise pump pump_current 1e3 4e-24 1e7 1e-24\ncharge -1e-9 -2e-13\ncharge 1e-9 2e-13"));
    CHECK(p.noise.size() == 1 && p.noise[0].density.size() == 2);
    CHECK(p.charge_curve.phase.size() == 2);
}

TEST(written_file_reads_back_unchanged)
{
    ModelParameters p = read_parameters(good_case);
    p.filter.r2 = 1234.5678901234567;
    p.pump_mismatch = -0.0123;
    p.pump_base_high = 17;
    p.dac_source_ratio = 1.1094;
    p.high.frequency[9][4] = 3.3123456789e9;
    p.charge_curve.phase = {-1e-9, 0, 1e-9};
    p.charge_curve.charge = {-2e-13, 1e-16, 2.1e-13};
    p.noise.push_back(NoiseSource{"pump", "pump_current", {1e3, 1e7}, {4e-24, 1e-24}});
    mkdir(THUDRA_TEST_DIR, 0755);
    const std::string path = std::string(THUDRA_TEST_DIR) + "/written.txt";
    write_parameters(path, p, {"Test case", "", "commit 0000000"});
    ModelParameters q = read_parameters(path);

    CHECK(q.filter.c1 == p.filter.c1 && q.filter.r2 == p.filter.r2 && q.filter.c3 == p.filter.c3);
    CHECK(q.pump_mismatch == p.pump_mismatch && q.overlap == p.overlap && q.divider_delay == p.divider_delay);
    CHECK(q.preset_voltage == p.preset_voltage && q.phase_error_threshold == p.phase_error_threshold);
    CHECK(q.tail_settle == p.tail_settle);
    CHECK(q.preset_low_voltage == p.preset_low_voltage && q.preset_high_voltage == p.preset_high_voltage &&
          q.preset_settle == p.preset_settle);
    CHECK(q.pump_base_low == 25 && q.pump_base_high == 17);
    CHECK(q.dac_source_ratio == p.dac_source_ratio);
    CHECK(q.low.vctrl == p.low.vctrl && q.high.vctrl == p.high.vctrl);
    for (int code = 0; code < band_codes; ++code)
        CHECK(q.low.frequency[code] == p.low.frequency[code] && q.high.frequency[code] == p.high.frequency[code]);
    CHECK(q.charge_curve.phase == p.charge_curve.phase && q.charge_curve.charge == p.charge_curve.charge);
    CHECK(q.noise.size() == 1 && q.noise[0].density == p.noise[0].density && q.noise[0].kind == "pump_current");

    // The header comes first, as comments
    std::ifstream file(path);
    std::string first;
    std::getline(file, first);
    CHECK(first == "# Test case");
}

TEST(bad_parameters_are_not_written)
{
    ModelParameters p = read_parameters(good_case);
    mkdir(THUDRA_TEST_DIR, 0755);
    const std::string path = std::string(THUDRA_TEST_DIR) + "/not_written.txt";
    std::remove(path.c_str());
    ModelParameters bad = p;
    bad.filter.c2 = -1e-12;
    CHECK_THROWS(ParameterError, write_parameters(path, bad, {}));
    CHECK(!std::ifstream(path));
    bad = p;
    bad.noise.push_back(NoiseSource{"two words", "pump_current", {1e3, 1e7}, {1e-24, 1e-24}});
    CHECK_THROWS(ParameterError, write_parameters(path, bad, {}));
    CHECK_THROWS(ParameterError, write_parameters(std::string(THUDRA_TEST_DIR) + "/no/such/folder.txt", p, {}));
}

TEST(table_lookup)
{
    OscillatorTable table;
    table.vctrl = {0.0, 0.5, 1.0};
    for (int code = 0; code < band_codes; ++code)
        table.frequency[code] = {3.0e9 - code * 1e7, 3.1e9 - code * 1e7, 3.12e9 - code * 1e7};

    // 200 MHz/V below 0.5 V, 40 MHz/V above, flat outside
    CHECK_NEAR(oscillator_frequency(table, 0, 0.25), 3.05e9, 1);
    CHECK_NEAR(oscillator_frequency(table, 2, 0.75), 3.11e9 - 2e7, 1);
    CHECK_NEAR(oscillator_frequency(table, 0, -1.0), 3.0e9, 1);
    CHECK_NEAR(oscillator_frequency(table, 0, 2.0), 3.12e9, 1);
    CHECK_NEAR(local_kvco(table, 0, 0.3), 200e6, 1e-3);
    CHECK_NEAR(local_kvco(table, 0, 0.7), 40e6, 1e-3);
    CHECK_NEAR(local_kvco(table, 0, 1.5), 0, 1e-9);
    CHECK_NEAR(lock_voltage(table, 1, 3.0e9), 0.05, 1e-12);
    CHECK_NEAR(lock_voltage(table, 0, 3.11e9), 0.75, 1e-12);
    CHECK_THROWS(ParameterError, lock_voltage(table, 0, 3.2e9));

    // A higher code is lower in frequency, so 3.04 GHz at 0.5 V is nearest code 6
    CHECK(nearest_code(table, 0.5, 3.04e9) == 6);
    CHECK(nearest_code(table, 0.5, 3.0451e9) == 5);
}

TEST_MAIN
