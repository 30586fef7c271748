// Loop filter fit tests
#include <complex>
#include <fstream>

#include "meas/meas.h"
#include "tests/test_main.h"
#include "tools/bench_filter.h"

using namespace thudra;

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

// Node voltages of a known network for 1 A into the pump node
FilterResponse response_of(const LoopFilter& f, int points)
{
    FilterResponse r;
    for (int k = 0; k < points; ++k) {
        double freq = 1e5 * std::pow(10.0, k / 5.0);
        Complex s(0, 2 * pi * freq);
        Complex y = s * f.c1 + 1.0 / (f.r2 + 1.0 / (s * f.c2)) + 1.0 / (f.r3 + 1.0 / (s * f.c3));
        Complex v1 = 1.0 / y;
        r.f.push_back(freq);
        r.v1.push_back(v1);
        r.v2.push_back(v1 / (1.0 + s * f.r2 * f.c2));
        r.v3.push_back(v1 / (1.0 + s * f.r3 * f.c3));
    }
    return r;
}

const LoopFilter landed{6.78e-12, 1710, 138e-12, 1040, 2.26e-12};

}  // namespace

TEST(known_network_is_recovered)
{
    FilterFit fit = fit_filter(response_of(landed, 13));
    std::printf("  C1 %.5g R2 %.6g C2 %.5g R3 %.6g C3 %.5g, error %.2g\n", fit.filter.c1, fit.filter.r2,
                fit.filter.c2, fit.filter.r3, fit.filter.c3, fit.worst_error);
    CHECK_REL(fit.filter.c1, landed.c1, 1e-6);
    CHECK_REL(fit.filter.r2, landed.r2, 1e-6);
    CHECK_REL(fit.filter.c2, landed.c2, 1e-6);
    CHECK_REL(fit.filter.r3, landed.r3, 1e-6);
    CHECK_REL(fit.filter.c3, landed.c3, 1e-6);
    CHECK(fit.worst_error < 1e-9);
}

TEST(swapped_branches_are_told_apart)
{
    // C2 and C3 differ by 60 times, so a swap would show as a factor of 60
    LoopFilter swapped{landed.c1, landed.r3, landed.c3, landed.r2, landed.c2};
    FilterFit fit = fit_filter(response_of(swapped, 13));
    CHECK_REL(fit.filter.c2, landed.c3, 1e-6);
    CHECK_REL(fit.filter.c3, landed.c2, 1e-6);
}

TEST(response_of_another_network_fails)
{
    // A second pole in the vctrl branch is no C1 || (R2 + C2) || (R3 + C3)
    FilterResponse r = response_of(landed, 13);
    for (std::size_t k = 0; k < r.f.size(); ++k)
        r.v3[k] /= Complex(1, r.f[k] / 3e6);
    CHECK_THROWS(MeasError, fit_filter(r));
}

TEST(short_or_garbled_response_fails)
{
    CHECK_THROWS(MeasError, fit_filter(response_of(landed, 3)));
    FilterResponse r = response_of(landed, 13);
    r.v1[4] = Complex(std::nan(""), 0);
    CHECK_THROWS(MeasError, fit_filter(r));
    FilterResponse negative = response_of(landed, 13);
    for (auto& v : negative.v3) v = std::conj(v);
    CHECK_THROWS(MeasError, fit_filter(negative));
}

TEST(missing_file_fails)
{
    CHECK_THROWS(MeasError, read_filter_response(THUDRA_TEST_DIR "/no_such_file.txt"));
    CHECK_THROWS(MeasError, read_filter_response(THUDRA_SOURCE_DIR "/tests/cases/wrdata_not_number.txt"));
}

TEST_MAIN
