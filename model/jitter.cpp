// Random jitter from device noise
#include "model/jitter.h"

#include <cmath>
#include <complex>
#include <stdexcept>

#include "model/control.h"
#include "model/figures.h"
#include "model/loop_simulation.h"
#include "model/modulator_noise.h"

namespace thudra {

namespace {

const double pi = 3.14159265358979323846;

void check_source(const NoiseSource& source)
{
    const auto& f = source.frequency;
    const auto& s = source.density;
    if (f.size() < 2 || f.size() != s.size())
        throw ParameterError("noise " + source.name + ": needs two or more points");
    for (size_t i = 0; i < f.size(); ++i) {
        if (!(f[i] > 0) || !std::isfinite(f[i]) || (i > 0 && !(f[i] > f[i - 1])))
            throw ParameterError("noise " + source.name + ": frequencies must be positive and rise");
        if (!(s[i] >= 0) || !std::isfinite(s[i]))
            throw ParameterError("noise " + source.name + ": density negative or not finite");
    }
}

}  // namespace

double source_density(const NoiseSource& source, double f)
{
    check_source(source);
    const auto& x = source.frequency;
    const auto& y = source.density;
    if (f <= x.front())
        return y.front();
    if (f >= x.back())
        return y.back();
    size_t i = 1;
    while (x[i] < f)
        ++i;

    // Power laws stay exact between points, unless a point is zero
    if (y[i - 1] <= 0 || y[i] <= 0)
        return y[i - 1] + (y[i] - y[i - 1]) * (f - x[i - 1]) / (x[i] - x[i - 1]);
    double slope = std::log(y[i] / y[i - 1]) / std::log(x[i] / x[i - 1]);
    return y[i - 1] * std::pow(f / x[i - 1], slope);
}

double phase_transfer(const std::string& kind, const LoopGains& gains, const LoopFilter& filter,
                      double reference_frequency, double f)
{
    const std::complex<double> g = open_loop_gain(gains, filter, f);
    const std::complex<double> j(0.0, 1.0);
    const std::complex<double> integrator = gains.kvco / (j * f);  // rad of oscillator phase per V
    if (kind == "pump_current")
        return std::norm(filter_impedance(filter, f) * integrator / (1.0 + g));
    if (kind == "vctrl_voltage")
        return std::norm(integrator / (1.0 + g));
    if (kind == "oscillator_phase")
        return std::norm(1.0 / (1.0 + g));
    if (kind == "divider_timing")
        return std::norm(2 * pi * gains.n * reference_frequency * g / (1.0 + g));
    throw ParameterError("noise: unknown kind " + kind);
}

double integrate_log(const std::function<double(double)>& density, double f_low, double f_high)
{
    if (!(f_low > 0 && f_high > f_low))
        throw std::invalid_argument("integral: need 0 < f_low < f_high");
    const int points = static_cast<int>(std::ceil(std::log10(f_high / f_low) * 2000));
    const double ratio = std::pow(f_high / f_low, 1.0 / points);
    double integral = 0;
    double f = f_low;
    double previous = density(f);
    for (int i = 1; i <= points; ++i) {
        double next = i == points ? f_high : f * ratio;
        double current = density(next);
        integral += 0.5 * (previous + current) * (next - f);
        previous = current;
        f = next;
    }
    if (!std::isfinite(integral) || integral < 0)
        throw std::runtime_error("integral: result is negative or not finite");
    return integral;
}

double phase_jitter(const std::function<double(double)>& phase_density, double f0, double f_low, double f_high)
{
    return std::sqrt(integrate_log(phase_density, f_low, f_high)) / (2 * pi * f0);
}

double source_jitter(const NoiseSource& source, const LoopGains& gains, const LoopFilter& filter,
                     double reference_frequency, double f_low, double f_high)
{
    check_source(source);
    phase_transfer(source.kind, gains, filter, reference_frequency, f_low);
    auto density = [&](double f) {
        return source_density(source, f) * phase_transfer(source.kind, gains, filter, reference_frequency, f);
    };
    return phase_jitter(density, gains.n * reference_frequency, f_low, f_high);
}

Spectrum record_spectrum(const std::vector<double>& phase, double sample_rate, int segment)
{
    for (double x : phase)
        if (!std::isfinite(x))
            throw std::invalid_argument("jitter: phase record holds a value that is not finite");
    if (phase.size() < 16)
        throw std::invalid_argument("jitter: phase record too short");

    // Remove the mean frequency with a least-squares line
    return power_spectrum(remove_trend(phase), sample_rate, segment);
}

double record_jitter(const std::vector<double>& phase, double sample_rate, double f0, double f_low, double f_high,
                     int segment)
{
    if (f_high > sample_rate / 2)
        throw std::invalid_argument("jitter: upper limit above half the sample rate");
    if (segment < sample_rate / f_low)
        throw std::invalid_argument("jitter: segment shorter than one period of the lower limit");

    // Sum the bins inside the band
    Spectrum spectrum = record_spectrum(phase, sample_rate, segment);
    const double bin = sample_rate / segment;
    double band = 0;
    for (size_t i = 0; i < spectrum.frequency.size(); ++i)
        if (spectrum.frequency[i] >= f_low && spectrum.frequency[i] <= f_high)
            band += spectrum.density[i] * bin;
    return std::sqrt(band) / f0;
}

ModulatorRun modulator_residue(const ModelParameters& parameters, Mode mode, double n,
                               const ModulatorOptions& options)
{
    // Spread off, cancellation and adaptation as asked, channel written during the bias step
    ControlLogic logic;
    logic.release();
    logic.write(0x00, static_cast<uint16_t>(0x1 | (options.cancel ? 0x4 : 0) | (options.adapt ? 0x8 : 0)));
    if (options.gain_start >= 0)
        logic.write(mode == Mode::high ? 0x0A : 0x08, static_cast<uint16_t>(options.gain_start));
    ChannelWords words = channel_words(n, mode == Mode::high);
    logic.write(0x01, words.fraction);
    logic.write(0x02, words.channel);

    RunOptions run;
    run.record_phase = true;
    run.record_detector = true;
    run.hold_code_in_window = options.hold_code_in_window;
    run.registered_modulus = options.registered_modulus;
    LoopSimulation loop(parameters, logic, run);
    const double limit = 100e-6;
    loop.run_until(limit, true);
    if (std::isnan(loop.lock_time()))
        throw std::runtime_error("modulator run: no lock within 100 us at N = " + std::to_string(n));

    ModulatorRun result;
    result.lock_time = loop.lock_time();
    const double start = result.lock_time + options.adapt_time;
    loop.run_until(start);
    const size_t first_phase = loop.phase_record().size();
    const size_t first_cycle = loop.detector_record().size();
    const long first_changes = loop.window_code_changes();

    // Record, sampling the DAC code at each reference edge
    const double period = 1.0 / parameters.reference_frequency;
    double code_square = 0;
    long codes = 0;
    while (loop.phase_record().size() < first_phase + static_cast<size_t>(options.cycles)) {
        loop.run_until(loop.time() + period);
        int code = logic.outputs().dac();
        code_square += static_cast<double>(code) * code;
        ++codes;
    }
    if (!logic.outputs().lock)
        throw std::runtime_error("modulator run: lock lost during the record at N = " + std::to_string(n));

    std::vector<double> phase;
    for (size_t k = first_phase; k < first_phase + static_cast<size_t>(options.cycles); ++k)
        phase.push_back(loop.phase_record()[k].phase);
    result.cycles = options.cycles;
    result.window_code_changes = loop.window_code_changes() - first_changes;
    result.rms_code = std::sqrt(code_square / codes);
    const double f0 = n * parameters.reference_frequency;
    result.jitter = record_jitter(phase, parameters.reference_frequency, f0, 10e3, 60e6, 16384);
    result.spectrum = record_spectrum(phase, parameters.reference_frequency, 16384);

    // Detector cycles: mean lag, and divider falls that come back inside the window
    const auto& cycles = loop.detector_record();
    double lag_sum = 0;
    long falls = 0;
    const double high_time = parameters.divider_high_cycles / f0;
    for (size_t k = first_cycle; k < cycles.size(); ++k) {
        lag_sum += std::fabs(cycles[k].lag());
        if (cycles[k].lag() + high_time < parameters.dac_window)
            ++falls;
    }
    const double counted = static_cast<double>(cycles.size() - first_cycle);
    if (counted < 1)
        throw std::runtime_error("modulator run: no detector cycles in the record");
    result.mean_lag = lag_sum / counted;
    result.falls_in_window = falls / counted;
    return result;
}

}  // namespace thudra
