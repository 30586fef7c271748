// Cancellation variants on one channel
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>
#include <vector>

#include "model/figures.h"
#include "model/jitter.h"

using namespace thudra;

namespace {

struct Variant {
    std::string name;
    bool cancel;
    bool adapt;
    bool hold;
    double window_scale;  // qwin times this
    double charge_scale;  // DAC charge a code times this
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 3 || (argc - 3) % 2 != 0) {
        std::fprintf(stderr, "usage: cancel_study PARAMETER_FILE N [WINDOW_SCALE CHARGE_SCALE]...\n");
        return 2;
    }
    try {
        const ModelParameters base = read_parameters(argv[1]);
        const double n = std::stod(argv[2]);
        const Mode mode = n < 24 ? Mode::low : Mode::high;
        const int pump_code = trimmed_pump_code(base, mode, n);
        const double icp = pump_code * base.pump_unit;

        // Take the parameter file's own DAC, then each asked window and charge a code
        std::vector<Variant> variants = {
            {"uncancelled", false, false, false, 1, 1},
            {"as timed", true, true, false, 1, 1},
            {"code held through qwin", true, true, true, 1, 1},
        };
        for (int k = 3; k + 1 < argc; k += 2) {
            const double window = std::stod(argv[k]);
            const double charge = std::stod(argv[k + 1]);
            if (!(window > 0) || !(charge > 0))
                throw std::invalid_argument("window and charge scales must be positive");
            char name[80];
            std::snprintf(name, sizeof name, "qwin x %.3f, charge a code x %.3f", window, charge);
            variants.push_back({name, true, true, false, window, charge});
        }

        // Run each variant on the same channel, the gain started from the pump code
        std::printf("cancel_study: %s, N = %.2f, pump code %d, 2^16 reference cycles each\n", argv[1], n, pump_code);
        for (const Variant& variant : variants) {
            ModelParameters parameters = base;
            parameters.dac_window *= variant.window_scale;
            parameters.dac_unit *= variant.charge_scale / variant.window_scale;
            ModulatorOptions options;
            options.cancel = variant.cancel;
            options.adapt = variant.adapt;
            options.hold_code_in_window = variant.hold;
            const double period = 1.0 / (n * parameters.reference_frequency);
            const double gain = icp * period / (parameters.dac_unit * parameters.dac_window);
            options.gain_start = static_cast<int>(std::lround(1024 * gain / pump_code));
            ModulatorRun run = modulator_residue(parameters, mode, n, options);
            std::printf("%-42s %7.3f ps  rms code %5.2f  gain %5.2f units a period  %ld code changes in qwin\n",
                        variant.name.c_str(), run.jitter * 1e12, run.rms_code, gain, run.window_code_changes);
            std::fflush(stdout);
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cancel_study: %s\n", error.what());
        return 1;
    }
}
