// Cancellation variants on one channel
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "model/figures.h"
#include "model/jitter.h"

using namespace thudra;

namespace {

struct Variant {
    const char* name;
    bool cancel;
    bool adapt;
    bool hold;
    bool registered;
    double window_scale;   // qwin times this, DAC unit over it, so a code carries the same charge
    double unit_scale;     // DAC unit times this
    bool ideal_gain;       // GAIN_START at Icp T0 / (unit qwin), adaptation off
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: cancel_study PARAMETER_FILE N\n");
        return 2;
    }
    try {
        const ModelParameters base = read_parameters(argv[1]);
        const double n = std::stod(argv[2]);
        const Mode mode = n < 24 ? Mode::low : Mode::high;
        const double icp = trimmed_pump_code(base, mode, n) * base.pump_unit;
        const Variant variants[] = {
            {"uncancelled", false, false, false, true, 1, 1, false},
            {"as timed (code launched on the falling divider edge)", true, true, false, true, 1, 1, false},
            {"as timed, model divider without its modulus latency", true, true, false, false, 1, 1, false},
            {"code held through qwin", true, true, true, true, 1, 1, false},
            {"code held, ideal gain, no adaptation", true, false, true, true, 1, 1, true},
            {"code held, qwin 1/7 as wide", true, true, true, true, 1.0 / 7, 1, false},
            {"code held, qwin 1/7 as wide, half the DAC unit", true, true, true, true, 1.0 / 7, 0.5, false},
        };

        // Run each variant on the same channel
        std::printf("cancel_study: %s, N = %.2f, 2^16 reference cycles each\n", argv[1], n);
        for (const Variant& variant : variants) {
            ModelParameters parameters = base;
            parameters.dac_window *= variant.window_scale;
            parameters.dac_unit *= variant.unit_scale / variant.window_scale;
            ModulatorOptions options;
            options.cancel = variant.cancel;
            options.adapt = variant.adapt;
            options.hold_code_in_window = variant.hold;
            options.registered_modulus = variant.registered;
            const double period = 1.0 / (n * parameters.reference_frequency);
            const double gain = icp * period / (parameters.dac_unit * parameters.dac_window);
            if (variant.ideal_gain)
                options.gain_start = static_cast<int>(std::lround(256 * gain));
            ModulatorRun run = modulator_residue(parameters, mode, n, options);
            std::printf("%-58s %7.3f ps  rms code %5.2f  ideal gain %.2f units a period\n", variant.name,
                        run.jitter * 1e12, run.rms_code, gain);
            std::fflush(stdout);
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cancel_study: %s\n", error.what());
        return 1;
    }
}
