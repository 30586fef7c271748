// Bench helper tests
#include "meas/meas.h"
#include "meas/lv.h"
#include "tests/test_main.h"
#include "tools/bench.h"
#include "tools/bench_bias.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>

using namespace thudra;

namespace {

const char* const corner_variables[] = {
    "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",     "SIGNOFF_VDD25", "SIGNOFF_TEMP",
    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
};

void set_typical_env()
{
    ::setenv("SIGNOFF_CORNER", "tt", 1);
    ::setenv("SIGNOFF_PROCESS", "tt", 1);
    ::setenv("SIGNOFF_VDD", "1.2", 1);
    ::setenv("SIGNOFF_VDD25", "2.5", 1);
    ::setenv("SIGNOFF_TEMP", "27", 1);
    ::setenv("SIGNOFF_SEED", "", 1);
    ::setenv("SIGNOFF_HEADER", "header.spice", 1);
    ::setenv("SIGNOFF_NETLIST", "/tmp/cells.spice", 1);
    ::setenv("SIGNOFF_DIR", "/tmp/run", 1);
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    out << text;
}

std::string read_file(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Typical-corner folder like tools/dev_env.sh makes, with one level holding an HBT pair
Corner test_corner()
{
    const char* pdk = std::getenv("PDK_ROOT");
    if (pdk == nullptr)
        throw std::runtime_error("PDK_ROOT is not set");
    std::string models = std::string(pdk) + "/ihp-sg13g2/libs.tech/ngspice/models";

    std::string top = THUDRA_TEST_DIR;
    for (const std::string& dir : {top, top + "/root", top + "/root/circuits", top + "/root/circuits/levels",
                                   top + "/run"})
        ::mkdir(dir.c_str(), 0755);

    write_file(top + "/header.spice",
               "* tt\n"
               ".lib " + models + "/cornerMOSlv.lib mos_tt\n"
               ".lib " + models + "/cornerMOShv.lib mos_tt\n"
               ".lib " + models + "/cornerRES.lib res_typ\n"
               ".lib " + models + "/cornerCAP.lib cap_typ\n"
               ".lib " + models + "/cornerHBT.lib hbt_typ\n"
               ".lib " + models + "/cornerDIO.lib dio_tt\n"
               ".include " + models + "/sg13g2_bondpad.lib\n"
               ".option seed=1\n"
               ".temp 27\n"
               ".param vdd=1.2\n"
               ".param vdd25=2.5\n");
    write_file(top + "/cells.spice", "* no cells\n");
    write_file(top + "/root/circuits/levels/hbt_pair.sp",
               ".subckt hbt_pair c1 c2 b1 b2 e1 vss\n"
               "XQA c1 b1 e1 vss npn13G2 Nx=1\n"
               "XQB c2 b2 vss vss npn13G2 Nx=1\n"
               ".ends\n");

    Corner corner;
    corner.name = "tt";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.vdd25 = 2.5;
    corner.temp = 27;
    corner.header = top + "/header.spice";
    corner.netlist = top + "/cells.spice";
    corner.dir = top + "/run";
    corner.root = top + "/root";
    return corner;
}

// Collector and emitter held by sources: Vce is 0.75 V on the first HBT and 1.2 V on the second
const char* const pair_body =
    "VC1 c1 0 1.0\n"
    "VC2 c2 0 1.2\n"
    "VE1 e1 0 0.25\n"
    "VB1 b1 0 1.0\n"
    "VB2 b2 0 0.75\n"
    "X1 c1 c2 b1 b2 e1 0 hbt_pair\n";

}  // namespace

TEST(corner_from_env_reads_every_variable)
{
    set_typical_env();
    Corner corner = corner_from_env();
    CHECK(corner.name == "tt");
    CHECK_NEAR(corner.vdd25, 2.5, 1e-12);
    CHECK_NEAR(corner.temp, 27.0, 1e-12);
    CHECK(corner.seed.empty());
    CHECK(corner.header == corner.root + "/header.spice");
    CHECK(corner.netlist == "/tmp/cells.spice");

    ::unsetenv("SIGNOFF_SEED");
    CHECK(corner_from_env().seed.empty());
    ::setenv("SIGNOFF_SEED", "7", 1);
    CHECK(corner_from_env().seed == "7");
}

TEST(corner_from_env_missing_variable_throws)
{
    for (const char* name : corner_variables) {
        set_typical_env();
        ::unsetenv(name);
        std::printf("  without %s\n", name);
        CHECK_THROWS(std::runtime_error, corner_from_env());
    }
    set_typical_env();
    ::setenv("SIGNOFF_VDD", "1.2x", 1);
    CHECK_THROWS(std::runtime_error, corner_from_env());
    set_typical_env();
    ::setenv("SIGNOFF_TEMP", "", 1);
    CHECK_THROWS(std::runtime_error, corner_from_env());
}

// Text that print writes for the figures
std::string printed(const Figures& figures)
{
    std::FILE* out = std::tmpfile();
    CHECK(out != nullptr);
    figures.print(out);
    std::rewind(out);
    char text[256] = {};
    std::size_t length = std::fread(text, 1, sizeof text - 1, out);
    std::fclose(out);
    return std::string(text, length);
}
TEST(figures_reject_bad_values)
{
    Figures figures;
    figures.set("vce_max", 1.25);
    CHECK(figures.has("vce_max"));
    CHECK(!figures.has("fc"));
    CHECK(figures.get("vce_max") == 1.25);
    CHECK_THROWS(std::runtime_error, figures.set("vce_max", 1.0));
    CHECK_THROWS(std::runtime_error, figures.set("fc", std::nan("")));
    CHECK_THROWS(std::runtime_error, figures.set("fc", 1.0 / 0.0));
    CHECK_THROWS(std::runtime_error, figures.get("fc"));
    figures.set("fc", 2.5e6);

    CHECK(printed(figures) == "vce_max = 1.25\nfc = 2.5e+06\n");
}

TEST(figures_read_back_what_print_wrote)
{
    Figures figures = Figures::parse("model_error_pct = 6.17\nmodel_error_cycle = 36\nmodel_start_shift_ps = -2.5e-01\n");
    CHECK(figures.get("model_error_pct") == 6.17);
    CHECK(figures.get("model_error_cycle") == 36);
    CHECK(figures.get("model_start_shift_ps") == -0.25);

    CHECK(printed(figures) == "model_error_pct = 6.17\nmodel_error_cycle = 36\nmodel_start_shift_ps = -0.25\n");

    CHECK(Figures::parse("").has("model_error_pct") == false);
    CHECK_THROWS(std::runtime_error, Figures::parse("model_error_pct 6.17\n"));
    CHECK_THROWS(std::runtime_error, Figures::parse("model_error_pct = 6.17 %\n"));
    CHECK_THROWS(std::runtime_error, Figures::parse("model_error_pct = \n"));
    CHECK_THROWS(std::runtime_error, Figures::parse(" = 6.17\n"));
    CHECK_THROWS(std::runtime_error, Figures::parse("model error = 6.17\n"));
    CHECK_THROWS(std::runtime_error, Figures::parse("model_error_pct = nan\n"));
    CHECK_THROWS(std::runtime_error, Figures::parse("model_error_pct = 1\nmodel_error_pct = 2\n"));
    CHECK_THROWS(std::runtime_error, Figures::parse("characterise: the comparison failed\n"));
}

TEST(deck_preamble_includes_in_order)
{
    Corner corner = test_corner();
    std::string deck = deck_preamble(corner, "title line\nsecond");
    std::string cells = std::string(std::getenv("PDK_ROOT")) +
                        "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    std::string expected = "title line\n"
                           ".include " + corner.header + "\n"
                           ".include " + corner.netlist + "\n"
                           ".include " + cells + "\n"
                           ".include " + corner.root + "/circuits/levels/hbt_pair.sp\n";
    CHECK(deck == expected);
}

TEST(run_ngspice_flags_broken_decks)
{
    Corner corner = test_corner();
    const char* control = ".control\nset num_threads=1\nop\n.endc\n";
    CHECK_THROWS(std::runtime_error,
                 run_ngspice(corner, "broken_subckt", std::string("V1 a 0 1\nX1 a 0 no_such_cell\n") + control));
    CHECK_THROWS(std::runtime_error,
                 run_ngspice(corner, "broken_model", std::string("V1 a 0 1\nQ1 a a 0 no_such_model\n") + control));
    CHECK_THROWS(std::runtime_error,
                 run_ngspice(corner, "broken_meas",
                             "V1 a 0 sin(0 1 1meg)\nR1 a 0 1k\n.control\nset num_threads=1\ntran 1n 2u\n"
                             "meas tran tx when v(a)=5 rise=1\n.endc\n"));
    CHECK_THROWS(std::runtime_error,
                 run_ngspice(corner, "broken_vector",
                             "V1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nlet x = v(zz)\n.endc\n"));

    // A MOS runs only when the OSDI modules are loaded
    run_ngspice(corner, "plain", std::string("V1 a 0 1\nR1 a 0 1k\nXM1 a a 0 0 sg13_lv_nmos w=1u l=0.13u\n") + control);
    std::string spiceinit = read_file(corner.dir + "/.spiceinit");
    for (const char* module : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"})
        CHECK(spiceinit.find(std::string("/libs.tech/ngspice/osdi/") + module) != std::string::npos);
}

TEST(bench_deck_points_includes_and_sets_parameters)
{
    Corner corner = test_corner();
    std::string cells = std::string(std::getenv("PDK_ROOT")) +
                        "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    const std::string deck = "* bench title\n"
                             ".include header.spice\n"
                             ".include cells.spice\n"
                             ".include sg13g2_stdcell.spice\n"
                             ".include levels/hbt_pair.sp\n"
                             ".include inc/drive.cir\n"
                             ".include table.inc\n"
                             ".param code=7 vc=0.6 stop={2*tstep}\n"
                             ".csparam vc={vc}\n"
                             ".end\n";
    std::string ready = bench_deck(corner, deck, {{"vc", "0.45"}, {"CODE", "12"}});
    std::string expected = "* bench title\n"
                           ".include " + corner.header + "\n"
                           ".include " + corner.netlist + "\n"
                           ".include " + cells + "\n"
                           ".include " + corner.root + "/circuits/levels/hbt_pair.sp\n"
                           ".include " + corner.root + "/benches/inc/drive.cir\n"
                           ".include table.inc\n"
                           ".param code=12 vc=0.45 stop={2*tstep}\n"
                           ".csparam vc=0.45\n"
                           ".end\n";
    CHECK(ready == expected);

    // Unchanged without parameters
    CHECK(bench_deck(corner, deck, {}).find(".param code=7 vc=0.6 stop={2*tstep}\n") != std::string::npos);
}

TEST(bench_deck_rejects_unknown_parameters_and_broken_decks)
{
    Corner corner = test_corner();
    const std::string deck = "* title\n.param code=7\n.end\n";
    CHECK_THROWS(std::runtime_error, bench_deck(corner, deck, {{"codes", "3"}}));
    CHECK_THROWS(std::runtime_error, bench_deck(corner, "* title\n.param code=7\n.param code=8\n.end\n", {{"code", "3"}}));
    CHECK_THROWS(std::runtime_error, bench_deck(corner, "* title\n.param code=7\n", {}));
    CHECK_THROWS(std::runtime_error, bench_deck(corner, "", {}));
    CHECK_THROWS(std::runtime_error, run_bench_deck(corner, "no_such_deck", "missing", {}));
}

TEST(list_hbts_finds_both_and_reads_vce)
{
    Corner corner = test_corner();
    auto hbts = list_hbts(corner, "pair", pair_body);
    CHECK(hbts.size() == 2);
    for (const auto& hbt : hbts)
        std::printf("  %s c=%s e=%s\n", hbt.device.c_str(), hbt.collector.c_str(), hbt.emitter.c_str());
    CHECK(hbts[0].device == "q.x1.xqa.qnpn13g2");
    CHECK(hbts[0].collector == "c1" && hbts[0].emitter == "e1");
    CHECK(hbts[1].device == "q.x1.xqb.qnpn13g2");
    CHECK(hbts[1].collector == "c2" && hbts[1].emitter == "0");

    std::string body = std::string(pair_body) + ".control\nset num_threads=1\ntran 10p 1n\n" +
                       vce_save_lines(hbts, "vce.txt") + ".endc\n";
    run_ngspice(corner, "pair", body);
    CHECK_NEAR(max_vce(corner, "vce.txt", 2), 1.2, 1e-9);

    auto traces = read_wrdata(corner.dir + "/vce.txt", 2);
    CHECK_NEAR(worst_max(traces[0].v), 0.75, 1e-9);
    CHECK_NEAR(worst_min(traces[0].v), 0.75, 1e-9);
    CHECK_NEAR(worst_max(traces[1].v), 1.2, 1e-9);

    CHECK_THROWS(std::runtime_error, max_vce(corner, "vce.txt", 3));
    CHECK_THROWS(std::runtime_error, max_vce(corner, "no_such_vce.txt", 2));
    CHECK_THROWS(std::runtime_error, list_hbts(corner, "empty", "V1 a 0 1\nR1 a 0 1k\n"));
}

TEST(settle_time_of_known_traces)
{
    // A rise to 2 with a 100 ns time constant enters 1% of 2 at 100 ns x ln(100)
    Trace rise;
    for (int i = 0; i <= 2000; ++i) {
        rise.t.push_back(i * 1e-9);
        rise.v.push_back(2 * (1 - std::exp(-i * 1e-9 / 100e-9)));
    }
    CHECK_NEAR(bias_settle_time(rise, 2, 0.01), 100e-9 * std::log(100.0), 1e-9);
    CHECK_NEAR(bias_settle_time(rise, 2, 0.02), 100e-9 * std::log(50.0), 1e-9);

    // The same from above, and a late 3% dip at 1.5 us that the settling time must wait for
    Trace fall = rise;
    for (double& v : fall.v)
        v = 4 - v;
    CHECK_NEAR(bias_settle_time(fall, 2, 0.01), 100e-9 * std::log(100.0), 1e-9);
    Trace dip = rise;
    dip.v[1500] = 0.97 * 2;
    CHECK(bias_settle_time(dip, 2, 0.01) > 1.5e-6 && bias_settle_time(dip, 2, 0.01) <= 1.501e-6);

    // A trace still outside at its end, a zero final value and a short trace fail
    CHECK_THROWS(std::exception, bias_settle_time(rise, 2.2, 0.01));
    CHECK_THROWS(std::exception, bias_settle_time(rise, 0, 0.01));
    Trace one;
    one.t = {0};
    one.v = {1};
    CHECK_THROWS(std::exception, bias_settle_time(one, 1, 0.01));
}

TEST(max_vce_window_skips_an_early_spike)
{
    // Write a two-HBT file by hand: a 2.0 V spike before 1 ns on the first, then 0.9 V; 1.1 V flat on the second
    Corner corner = test_corner();
    write_file(corner.dir + "/window_vce.txt",
               "0 0.5 0 1.1\n"
               "0.5e-9 2.0 0.5e-9 1.1\n"
               "1e-9 0.9 1e-9 1.1\n"
               "2e-9 0.9 2e-9 1.1\n");
    CHECK_NEAR(max_vce(corner, "window_vce.txt", 2), 2.0, 1e-12);
    CHECK_NEAR(max_vce(corner, "window_vce.txt", 2, 1e-9), 1.1, 1e-12);

    // Swap the columns so the worst sits on the first HBT
    write_file(corner.dir + "/window_vce.txt",
               "0 1.1 0 0.5\n"
               "0.5e-9 1.1 0.5e-9 2.0\n"
               "1e-9 1.1 1e-9 0.9\n"
               "2e-9 1.1 2e-9 0.9\n");
    CHECK_NEAR(max_vce(corner, "window_vce.txt", 2, 1e-9), 1.1, 1e-12);
    CHECK_THROWS(std::runtime_error, max_vce(corner, "window_vce.txt", 2, 3e-9));
}

TEST(vce_lines_split_long_lists)
{
    std::vector<Hbt> hbts;
    for (int i = 0; i < 120; ++i)
        hbts.push_back({"q.x" + std::to_string(i) + ".qnpn13g2", "c" + std::to_string(i), "e"});
    std::string lines = vce_save_lines(hbts, "vce.txt");
    CHECK(lines.find("let vce_119 = v(c119) - v(e)\n") != std::string::npos);
    CHECK(lines.find("wrdata vce.txt vce_0 ") != std::string::npos);
    CHECK(lines.find("wrdata vce.txt.1 vce_50 ") != std::string::npos);
    CHECK(lines.find("wrdata vce.txt.2 vce_100 ") != std::string::npos);
    CHECK(lines.find("vce.txt.3") == std::string::npos);

    std::istringstream stream(lines);
    std::string line;
    while (std::getline(stream, line))
        CHECK(line.size() < 1000);
    CHECK_THROWS(std::runtime_error, vce_save_lines({}, "vce.txt"));
}

TEST(lv_maxima_of_held_terminals)
{
    // Gate swings -0.3 to 0.7 V against a 1.0 V drain, 0.1 V source and -0.2 V bulk; the source spikes to 1.5 V
    // before the window opens
    Corner corner = test_corner();
    std::string body =
        "VD d 0 1.0\n"
        "VG g 0 sin(0.2 0.5 1e9)\n"
        "VS s 0 pwl(0 0.1 0.1n 0.1 0.2n 1.5 0.3n 0.1)\n"
        "VB b 0 -0.2\n"
        "XM1 d g s b sg13_lv_nmos w=1u l=0.13u\n"
        "XM2 s g d b sg13_lv_pmos w=1u l=0.13u\n"
        "R1 d 0 1k\n";
    run_ngspice(corner, "lv_list", body + ".control\nset num_threads=1\nlisting e > lv_list.txt\nquit\n.endc\n");
    auto devices = read_lv_listing(corner.dir + "/lv_list.txt");
    CHECK(devices.size() == 2);
    CHECK(devices[0].device == "xm1" && devices[0].drain == "d" && devices[0].gate == "g");
    CHECK(devices[1].device == "xm2" && devices[1].drain == "s" && devices[1].source == "d");

    // Save only the terminals, as a deck with a short save list does
    run_ngspice(corner, "lv_run", body + ".control\nset num_threads=1\n" + lv_save_lines(devices) + "tran 5p 2n\n" +
                                      lv_maxima_lines(devices, "lv_max.txt", 0.5e-9) + ".endc\n");
    CHECK(lv_save_lines(devices) == "save d g s b\n");
    auto pairs = read_lv_maxima(corner.dir + "/lv_max.txt", devices);
    CHECK(pairs.size() == 12);
    const double expected[] = {0.6, 1.3, 0.9, 0.9, 1.2, 0.3, 1.3, 0.6, 0.9, 0.9, 0.3, 1.2};
    for (std::size_t k = 0; k < pairs.size(); ++k) {
        std::printf("  %s %s %.4f\n", pairs[k].device.c_str(), pairs[k].pair.c_str(), pairs[k].volts);
        CHECK_NEAR(pairs[k].volts, expected[k], 2e-3);
    }

    // Take the largest first over the rating
    auto over = pairs_over(pairs, 1.0);
    CHECK(over.size() == 4);
    CHECK(over[0].volts > 1.29 && over[3].volts < 1.21);
    CHECK(over[0].device == "xm1" && over[0].pair == "gd");
    CHECK(over[2].device == "xm1" && over[2].pair == "db");
}

TEST(lv_worst_pair_in_both_orders)
{
    std::vector<PairVoltage> a = {{"m1", "gs", 0.6}, {"m1", "gd", 1.3}};
    std::vector<PairVoltage> b = {{"m1", "gs", 0.9}, {"m2", "ds", 0.4}, {"m1", "gd", 1.1}};
    for (const auto& merged : {worst_pairs(a, b), worst_pairs(b, a)}) {
        CHECK(merged.size() == 3);
        for (const auto& item : merged) {
            if (item.device == "m1" && item.pair == "gs")
                CHECK_NEAR(item.volts, 0.9, 1e-12);
            else if (item.device == "m1" && item.pair == "gd")
                CHECK_NEAR(item.volts, 1.3, 1e-12);
            else
                CHECK(item.device == "m2" && item.pair == "ds" && item.volts == 0.4);
        }
    }
    CHECK(pairs_over(a, 1.3).empty());
    CHECK(pairs_over(b, 0.5).size() == 2 && pairs_over(b, 0.5)[0].volts == 1.1);
}

TEST(lv_listing_and_maxima_files)
{
    std::string cases = std::string(THUDRA_SOURCE_DIR) + "/tests/cases/";
    auto all = read_lv_listing(cases + "lv_listing.txt");
    CHECK(all.size() == 3);
    auto inside = read_lv_listing(cases + "lv_listing.txt", "xd.");
    CHECK(inside.size() == 2);
    CHECK(inside[0].device == "xd.x1.xm0" && inside[0].drain == "xd.ib" && inside[0].source == "0");
    CHECK(inside[1].device == "xd.x2.xm5" && inside[1].bulk == "vdd");
    CHECK_THROWS(MeasError, read_lv_listing(cases + "lv_listing.txt", "xq."));
    CHECK_THROWS(MeasError, read_lv_listing(cases + "no_such_listing.txt"));

    std::vector<LvMos> one = {inside[0]};
    auto good = read_lv_maxima(cases + "lv_maxima_good.txt", one);
    CHECK(good.size() == 6 && good[1].pair == "gd" && good[1].volts == 1.3);
    CHECK_THROWS(MeasError, read_lv_maxima(cases + "lv_maxima_good.txt", inside));
    CHECK_THROWS(MeasError, read_lv_maxima(cases + "lv_maxima_garbled.txt", one));
    CHECK_THROWS(MeasError, read_lv_maxima(cases + "lv_maxima_missing.txt", one));
    CHECK_THROWS(MeasError, read_lv_maxima(cases + "lv_maxima_nan.txt", one));
    CHECK_THROWS(MeasError, read_lv_maxima(cases + "lv_maxima_twice.txt", one));
    CHECK_THROWS(MeasError, read_lv_maxima(cases + "no_such_maxima.txt", one));
    CHECK_THROWS(MeasError, read_lv_maxima(cases + "wrdata_empty.txt", one));
}

TEST_MAIN
