// Modulator quantisation noise through the loop
#include "model/modulator_noise.h"

#include <cmath>
#include <complex>
#include <stdexcept>

#include "Vmash111.h"
#include "verilated.h"

namespace thudra {

namespace {

const double pi = 3.14159265358979323846;

// Radix-2 transform in place
void fourier(std::vector<std::complex<double>>& data)
{
    const size_t size = data.size();
    for (size_t i = 1, j = 0; i < size; ++i) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2 * pi / length);
        for (size_t start = 0; start < size; start += length) {
            std::complex<double> w(1.0, 0.0);
            for (size_t k = 0; k < length / 2; ++k) {
                auto even = data[start + k];
                auto odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= turn;
            }
        }
    }
}

}  // namespace

std::vector<int> mash_moduli(double n, int count)
{
    if (!(n >= 17 && n <= 30))
        throw std::invalid_argument("mash: word must lie in 17 to 30 to keep the modulus in 16 to 31");
    // Start from ones so that pulling reset low resets every flop
    VerilatedContext context;
    context.randReset(1);
    Vmash111 mash(&context);
    mash.word = static_cast<uint32_t>(std::llround(n * 1048576.0));
    mash.clk_div = 0;
    mash.rst_n = 1;
    mash.eval();
    mash.rst_n = 0;
    mash.eval();
    mash.rst_n = 1;
    mash.eval();

    // Let the reset synchroniser and the pipeline fill before taking moduli
    const int fill = 64;
    std::vector<int> moduli;
    moduli.reserve(count);
    for (int k = 0; k < fill + count; ++k) {
        mash.clk_div = 1;
        mash.eval();
        if (k >= fill)
            moduli.push_back(16 + mash.p);
        mash.clk_div = 0;
        mash.eval();
    }
    mash.final();
    return moduli;
}

std::vector<double> quantisation_phase(const std::vector<int>& moduli, double n)
{
    if (moduli.size() < 16)
        throw std::invalid_argument("mash: too few moduli");
    std::vector<double> phase(moduli.size());
    double sum = 0;
    for (size_t k = 0; k < moduli.size(); ++k) {
        sum += moduli[k] - n;
        phase[k] = sum;
    }

    // Remove the least-squares line, which the word's rounding to 20 bits and the dither's mean leave
    return remove_trend(phase);
}

std::vector<double> remove_trend(std::vector<double> samples)
{
    const double count = static_cast<double>(samples.size());
    const double mean_k = (count - 1) / 2;
    double mean_x = 0;
    for (double x : samples)
        mean_x += x;
    mean_x /= count;
    double covariance = 0;
    double variance = 0;
    for (size_t k = 0; k < samples.size(); ++k) {
        covariance += (k - mean_k) * (samples[k] - mean_x);
        variance += (k - mean_k) * (k - mean_k);
    }
    const double slope = variance > 0 ? covariance / variance : 0;
    for (size_t k = 0; k < samples.size(); ++k)
        samples[k] -= mean_x + slope * (k - mean_k);
    return samples;
}

Spectrum power_spectrum(const std::vector<double>& samples, double sample_rate, int segment_length)
{
    const size_t length = static_cast<size_t>(segment_length);
    if (length < 16 || (length & (length - 1)) != 0 || samples.size() < length)
        throw std::invalid_argument("spectrum: segment must be a power of two no longer than the record");

    std::vector<double> window(length);
    double window_power = 0;
    for (size_t i = 0; i < length; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * i / length);
        window_power += window[i] * window[i];
    }

    // Average the periodograms of half-overlapped segments
    Spectrum spectrum;
    spectrum.density.assign(length / 2 + 1, 0.0);
    int segments = 0;
    std::vector<std::complex<double>> data(length);
    for (size_t start = 0; start + length <= samples.size(); start += length / 2) {
        for (size_t i = 0; i < length; ++i)
            data[i] = samples[start + i] * window[i];
        fourier(data);
        for (size_t i = 0; i <= length / 2; ++i)
            spectrum.density[i] += std::norm(data[i]);
        ++segments;
    }

    // Scale so that the one-sided density integrates to the variance
    for (size_t i = 0; i <= length / 2; ++i) {
        double factor = (i == 0 || i == length / 2) ? 1.0 : 2.0;
        spectrum.density[i] *= factor / (segments * window_power * sample_rate);
        spectrum.frequency.push_back(i * sample_rate / length);
    }
    return spectrum;
}

double closed_loop_power(const LoopGains& gains, const LoopFilter& filter, double f)
{
    std::complex<double> g = open_loop_gain(gains, filter, f);
    return std::norm(g / (1.0 + g));
}

double mash_phase_noise(double f, double reference_frequency)
{
    const double shaping = 2 * std::sin(pi * f / reference_frequency);
    return 4 * pi * pi / (12 * reference_frequency) * std::pow(shaping, 4);
}

double mash_jitter_closed_form(const LoopGains& gains, const LoopFilter& filter, double reference_frequency,
                               double f_low, double f_high)
{
    if (!(f_low > 0 && f_high > f_low))
        throw std::invalid_argument("jitter: need 0 < f_low < f_high");

    // Trapezoids on a log grid, 2000 points a decade
    const int points = static_cast<int>(std::ceil(std::log10(f_high / f_low) * 2000));
    const double ratio = std::pow(f_high / f_low, 1.0 / points);
    double integral = 0;
    double f = f_low;
    double previous = mash_phase_noise(f, reference_frequency) * closed_loop_power(gains, filter, f);
    for (int i = 1; i <= points; ++i) {
        double f_next = f * ratio;
        double current = mash_phase_noise(f_next, reference_frequency) * closed_loop_power(gains, filter, f_next);
        integral += 0.5 * (previous + current) * (f_next - f);
        previous = current;
        f = f_next;
    }
    const double f0 = gains.n * reference_frequency;
    return std::sqrt(2 * integral) / (2 * pi * f0);
}

double mash_jitter_from_sequence(const std::vector<int>& moduli, double n, const LoopGains& gains,
                                 const LoopFilter& filter, double reference_frequency, double f_low, double f_high)
{
    const int segment = 16384;
    Spectrum spectrum = power_spectrum(quantisation_phase(moduli, n), reference_frequency, segment);
    if (f_high > reference_frequency / 2)
        throw std::invalid_argument("jitter: upper limit above half the reference");

    // Sum phase power in cycles^2 over the bins inside the band
    const double bin = reference_frequency / segment;
    double variance = 0;
    for (size_t i = 0; i < spectrum.frequency.size(); ++i) {
        double f = spectrum.frequency[i];
        if (f < f_low || f > f_high)
            continue;
        variance += spectrum.density[i] * closed_loop_power(gains, filter, f) * bin;
    }
    const double f0 = gains.n * reference_frequency;
    return std::sqrt(variance) / f0;
}

}  // namespace thudra
