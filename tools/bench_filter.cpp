// Loop filter bench
#include "tools/bench_filter.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>

#include "meas/meas.h"

namespace thudra {
namespace {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;
constexpr std::size_t least_points = 5;
constexpr double fit_tolerance = 0.01;

// Stand-in for the varactors at vctrl, so that R3 shows in the response; the oscillator bench measures the real one
constexpr double varactor_load_f = 2e-12;

// Time constant tau of V_in/V_out = 1 + j w tau, by least squares over every point
double time_constant(const std::vector<double>& f, const std::vector<Complex>& v_in, const std::vector<Complex>& v_out,
                     const char* what)
{
    double num = 0, den = 0;
    for (std::size_t k = 0; k < f.size(); ++k) {
        double w = 2 * pi * f[k];
        num += w * std::imag(v_in[k] / v_out[k]);
        den += w * w;
    }
    double tau = num / den;
    if (!(tau > 0) || !std::isfinite(tau))
        throw MeasError(std::string("filter: no positive time constant at the ") + what + " node");
    return tau;
}

// Solve a 3 x 3 system by Cramer's rule
std::array<double, 3> solve3(const std::array<std::array<double, 3>, 3>& a, const std::array<double, 3>& b)
{
    auto det = [](const std::array<std::array<double, 3>, 3>& m) {
        return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0]) +
               m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
    };
    double d = det(a);
    if (d == 0 || !std::isfinite(d))
        throw MeasError("filter: the capacitances cannot be told apart");
    std::array<double, 3> x{};
    for (int column = 0; column < 3; ++column) {
        auto m = a;
        for (int row = 0; row < 3; ++row) m[row][column] = b[row];
        x[column] = det(m) / d;
    }
    return x;
}

}  // namespace

FilterFit fit_filter(const FilterResponse& r)
{
    std::size_t n = r.f.size();
    if (n < least_points || r.v1.size() != n || r.v2.size() != n || r.v3.size() != n)
        throw MeasError("filter: the response needs " + std::to_string(least_points) + " or more points");
    for (std::size_t k = 0; k < n; ++k)
        if (!(r.f[k] > 0) || !std::isfinite(std::abs(r.v1[k])) || !std::isfinite(std::abs(r.v2[k])) ||
            !std::isfinite(std::abs(r.v3[k])) || std::abs(r.v2[k]) == 0 || std::abs(r.v3[k]) == 0)
            throw MeasError("filter: point " + std::to_string(k) + " is not finite");

    // Time constants of the two branches
    double tau2 = time_constant(r.f, r.v1, r.v2, "zero");
    double tau3 = time_constant(r.f, r.v1, r.v3, "vctrl");

    // Capacitances from Y/(j w) = C1 + C2/(1 + j w tau2) + C3/(1 + j w tau3), each point weighted to its size
    std::array<std::array<double, 3>, 3> normal{};
    std::array<double, 3> right{};
    for (std::size_t k = 0; k < n; ++k) {
        double w = 2 * pi * r.f[k];
        Complex y = 1.0 / (r.v1[k] * Complex(0, w));
        double weight = 1 / std::norm(y);
        std::array<Complex, 3> basis = {Complex(1, 0), 1.0 / Complex(1, w * tau2), 1.0 / Complex(1, w * tau3)};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j) normal[i][j] += weight * std::real(std::conj(basis[i]) * basis[j]);
            right[i] += weight * std::real(std::conj(basis[i]) * y);
        }
    }
    std::array<double, 3> c = solve3(normal, right);
    if (!(c[0] > 0 && c[1] > 0 && c[2] > 0))
        throw MeasError("filter: the fit gives a capacitance that is not positive");

    FilterFit fit;
    fit.filter = LoopFilter{c[0], tau2 / c[1], c[1], tau3 / c[2], c[2]};

    // Check the fitted impedance at every point
    for (std::size_t k = 0; k < n; ++k) {
        Complex z = filter_impedance(fit.filter, r.f[k]);
        Complex z1 = 1.0 / (Complex(0, 2 * pi * r.f[k] * fit.filter.c1) +
                            1.0 / (fit.filter.r2 + 1.0 / Complex(0, 2 * pi * r.f[k] * fit.filter.c2)) +
                            1.0 / (fit.filter.r3 + 1.0 / Complex(0, 2 * pi * r.f[k] * fit.filter.c3)));
        fit.worst_error = std::max({fit.worst_error, std::abs(z1 / r.v1[k] - 1.0), std::abs(z / r.v3[k] - 1.0)});
    }
    if (!(fit.worst_error <= fit_tolerance))
        throw MeasError("filter: the network fits the response only within " +
                        std::to_string(fit.worst_error * 100) + "%");
    return fit;
}

FilterResponse read_filter_response(const std::string& path)
{
    auto traces = read_wrdata(path, 6);
    FilterResponse r;
    r.f = traces[0].t;
    for (std::size_t k = 0; k < r.f.size(); ++k) {
        for (const auto& trace : traces)
            if (trace.t.size() != r.f.size() || trace.t[k] != r.f[k])
                throw MeasError("filter: the columns of " + path + " disagree on frequency");
        r.v1.emplace_back(traces[0].v[k], traces[1].v[k]);
        r.v2.emplace_back(traces[2].v[k], traces[3].v[k]);
        r.v3.emplace_back(traces[4].v[k], traces[5].v[k]);
    }
    return r;
}

FilterFit bench_filter(const Corner& corner, Figures& figures)
{
    run_bench_deck(corner, "lf_ac", "lf_ac", {{"cload", spice_number(varactor_load_f)}});
    FilterFit fit = fit_filter(read_filter_response(run_path(corner, "lf_ac.txt")));
    fit.filter.c3 -= varactor_load_f;
    if (!(fit.filter.c3 >= 0))
        throw MeasError("filter: C3 less the varactor load is negative");
    const LoopFilter& f = fit.filter;
    std::fprintf(stderr, "bench_filter: C1 %.4g pF, R2 %.5g ohm, C2 %.4g pF, R3 %.5g ohm, C3 %.4g pF, fit within %.3f%%\n",
                 f.c1 * 1e12, f.r2, f.c2 * 1e12, f.r3, f.c3 * 1e12, fit.worst_error * 100);
    figures.set("lf_c1_pf", f.c1 * 1e12);
    figures.set("lf_r2_ohm", f.r2);
    figures.set("lf_c2_pf", f.c2 * 1e12);
    figures.set("lf_r3_ohm", f.r3);
    figures.set("lf_c3_pf", f.c3 * 1e12);
    return fit;
}

}  // namespace thudra
