// Loop model against the settling run
#include "tools/bench_agreement.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "meas/agreement.h"
#include "meas/meas.h"
#include "model/control.h"
#include "model/loop_simulation.h"
#include "tools/bench_bias.h"
#include "tools/bench_filter.h"
#include "tools/bench_model.h"
#include "tools/bench_pump.h"

namespace thudra {
namespace {

constexpr double reference_period_s = 1.0 / reference_hz;
constexpr std::size_t span_cycles = 64;      // the settling figures' windows begin here
constexpr double vctrl_sample_s = 4e-9;      // after each reference edge, once the pump pulses are over

// Settling deck's conditions, read back from the files it ran on
struct SettleConditions {
    double ref_first_s = 0;
    double release_s = 0;
    double preset_v = 0;
    double cvctrl_f = 0;
    int pump_code = 0;
    std::vector<double> table_v;
    std::vector<double> table_hz;
    double divider_delay_s = 0;
    double divider_high_cycles = 0;
    std::vector<int> moduli;  // period begun by each divider edge
};

// Values of the .param lines of a deck, by name
double deck_parameter(const std::string& path, const std::string& name)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("agreement: missing " + path);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind(".param ", 0) != 0)
            continue;
        std::istringstream words(line.substr(7));
        std::string word;
        while (words >> word) {
            std::size_t equals = word.find('=');
            if (equals == std::string::npos || word.substr(0, equals) != name)
                continue;
            char* end = nullptr;
            std::string text = word.substr(equals + 1);
            double value = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
                throw MeasError("agreement: " + path + " sets " + name + " to '" + text + "', not a number");
            return value;
        }
    }
    throw MeasError("agreement: " + path + " sets no " + name);
}

SettleConditions read_conditions(const Corner& corner, double target_hz)
{
    SettleConditions run;
    std::string deck = run_path(corner, "loop_settle.cir");
    run.ref_first_s = deck_parameter(deck, "tref");
    run.release_s = deck_parameter(deck, "trelease");
    run.preset_v = deck_parameter(deck, "vpre");
    run.cvctrl_f = deck_parameter(deck, "cvar");
    run.pump_code = static_cast<int>(std::lround(deck_parameter(deck, "pumpcode")));

    // Oscillator table
    for (const auto& point : read_pwl_function(run_path(corner, "loop_oscillator.inc"))) {
        run.table_v.push_back(point.first);
        run.table_hz.push_back(point.second);
    }
    if (run.table_v.size() < 2)
        throw MeasError("agreement: the oscillator table has fewer than two points");

    // Divider edges: rising and falling phases, then the delay and the moduli between them
    std::vector<double> rises, falls;
    auto divider = read_pwl_function(run_path(corner, "loop_divider.inc"));
    for (std::size_t k = 1; k < divider.size(); ++k) {
        if (divider[k - 1].second < 0.5 && divider[k].second >= 0.5) rises.push_back(divider[k].first);
        if (divider[k - 1].second >= 0.5 && divider[k].second < 0.5) falls.push_back(divider[k].first);
    }
    if (rises.size() < 2 || falls.empty() || falls.front() < rises.front())
        throw MeasError("agreement: loop_divider.inc holds no divider periods");
    double delay_cycles = rises.front() - 16;
    run.divider_delay_s = delay_cycles / target_hz;
    run.divider_high_cycles = falls.front() - rises.front();
    for (std::size_t k = 1; k < rises.size(); ++k) {
        double cycles = rises[k] - rises[k - 1];
        long modulus = std::lround(cycles);
        if (std::fabs(cycles - modulus) > 1e-3 || modulus < 16 || modulus > 31)
            throw MeasError("agreement: loop_divider.inc has a period of " + std::to_string(cycles) + " cycles");
        run.moduli.push_back(static_cast<int>(modulus));
    }
    return run;
}

// Held code and pump, the divider following the modulator's sequence, preset until release()
class SequenceControl : public LoopControl {
public:
    SequenceControl(const ControlOutputs& held, const std::vector<int>& moduli) : outputs_(held), moduli_(moduli) {}
    void release() { outputs_.preset = false; }
    void reference_edge(bool, const ControlInputs&) override {}
    void divider_edge(bool level, const ControlInputs&) override
    {
        if (!level)
            return;
        if (next_ >= moduli_.size())
            throw MeasError("agreement: the model ran past the modulator's sequence");
        outputs_.p = moduli_[next_++] - 16;
    }
    const ControlOutputs& outputs() const override { return outputs_; }

private:
    ControlOutputs outputs_;
    std::vector<int> moduli_;
    std::size_t next_ = 0;
};

struct ModelResponse {
    std::vector<double> offsets;
    std::vector<double> vctrl;
};

// Model run from time zero as the deck runs, with the reference shifted by reference_shift_s
ModelResponse run_model(const ModelParameters& parameters, const SettleConditions& run, double reference_shift_s,
                        std::size_t cycles)
{
    ControlOutputs held;
    held.band = 0;
    held.mode_b = true;
    held.tail = 1;
    held.en = true;
    held.code = run.pump_code;
    held.preset = true;
    SequenceControl control(held, run.moduli);

    // Start every filter node at the held voltage, as the settling run's preset leaves them, because the model's
    // buffer only settles towards its level
    RunOptions options;
    options.reference_offset = run.ref_first_s + reference_shift_s;
    options.record_detector = true;
    options.start.pump = options.start.zero = options.start.vctrl = parameters.preset_voltage;
    LoopSimulation loop(parameters, control, options);

    // Release, then sample vctrl after each reference edge
    // The release takes effect at the model's next event, which changes nothing, because no pump pulse is on
    // between the release and the next reference edge.
    loop.run_until(run.release_s);
    control.release();
    double first = options.reference_offset;
    while (first < run.release_s) first += reference_period_s;
    ModelResponse response;
    for (std::size_t k = 0; k < cycles; ++k) {
        loop.run_until(first + k * reference_period_s + vctrl_sample_s);
        response.vctrl.push_back(loop.state().vctrl);
    }

    std::vector<double> ref, div;
    for (const auto& cycle : loop.detector_record()) {
        if (cycle.reference_time >= run.release_s) ref.push_back(cycle.reference_time);
        if (cycle.divider_time >= run.release_s - reference_period_s / 2) div.push_back(cycle.divider_time);
    }
    if (ref.size() < cycles)
        throw MeasError("agreement: the model gave " + std::to_string(ref.size()) + " reference edges, not " +
                        std::to_string(cycles));
    ref.resize(cycles);
    std::sort(div.begin(), div.end());
    response.offsets = edge_offsets(ref, div);
    return response;
}

}  // namespace

std::vector<std::pair<double, double>> read_pwl_function(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("agreement: missing " + path);
    std::stringstream whole;
    whole << in.rdbuf();
    std::string text = whole.str();
    std::size_t start = text.find("pwl(x");
    std::size_t stop = text.find(')', start);
    if (start == std::string::npos || stop == std::string::npos)
        throw MeasError("agreement: " + path + " holds no pwl function");

    // Numbers between the commas, across continuation lines
    std::string body = text.substr(start + 5, stop - start - 5);
    for (std::size_t at = body.find("\n+"); at != std::string::npos; at = body.find("\n+", at))
        body.replace(at, 2, "  ");
    std::vector<double> numbers;
    std::stringstream items(body);
    std::string item;
    while (std::getline(items, item, ',')) {
        std::size_t first = item.find_first_not_of(" \t");
        if (first == std::string::npos)
            continue;
        std::size_t last = item.find_last_not_of(" \t");
        std::string word = item.substr(first, last - first + 1);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw MeasError("agreement: " + path + " has '" + word + "' in its pwl, not a number");
        numbers.push_back(value);
    }
    if (numbers.size() < 4 || numbers.size() % 2 != 0)
        throw MeasError("agreement: " + path + " has " + std::to_string(numbers.size()) + " pwl numbers");
    std::vector<std::pair<double, double>> points;
    for (std::size_t k = 0; k < numbers.size(); k += 2) {
        if (!points.empty() && numbers[k] < points.back().first)
            throw MeasError("agreement: " + path + " goes backwards in x");
        points.emplace_back(numbers[k], numbers[k + 1]);
    }
    return points;
}

ChargeCurve read_charge_curve(const std::string& path, double level, int pump_code, double reference_period)
{
    std::vector<Trace> traces = read_wrdata(path, 8);
    const Trace& current = traces[6];
    std::vector<double> ref = crossings(traces[0], level, Edge::rising);
    std::vector<double> div = crossings(traces[1], level, Edge::rising);

    // Integrate each case over its own reference period, from 1.5 ns before its reference edge
    std::vector<std::pair<double, double>> cases;
    for (std::size_t k = 1; k < ref.size(); ++k) {
        double t0 = ref[k] - 1.5e-9;
        double t1 = t0 + reference_period;
        if (t1 > current.t.back())
            break;
        double lag = edge_offsets({ref[k]}, div).front();
        cases.emplace_back(lag, mean_over(current, t0, t1) * (t1 - t0) / pump_code);
    }
    if (cases.size() < 3)
        throw MeasError("agreement: " + path + " holds " + std::to_string(cases.size()) + " charge cases");
    std::sort(cases.begin(), cases.end());
    ChargeCurve curve;
    for (const auto& item : cases) {
        if (!curve.phase.empty() && item.first - curve.phase.back() < 1e-12)
            continue;
        curve.phase.push_back(item.first);
        curve.charge.push_back(item.second);
    }
    return curve;
}

void loop_agreement(const Corner& corner, double target_hz, Figures& figures, const std::function<void()>& settled)
{
    double level = corner.vdd / 2;
    double cpu_before = child_cpu_seconds();

    // Filter, pump and bias of this corner, measured as the blocks bench measures them
    Figures unused;
    FilterFit filter = bench_filter(corner, unused);
    PumpFit pump;
    measure_pump_for_model(corner, pump);
    BiasFit bias;
    bench_bias(corner, unused, bias);

    // Wait for the settling run, then take its conditions
    settled();
    SettleConditions run = read_conditions(corner, target_hz);

    // Transistor response, and the filter voltage that the preset holds at the release
    std::vector<double> transistor =
        cycle_offsets(run_path(corner, "loop_settle_edges.txt"), level, run.release_s, reference_period_s);
    if (transistor.size() < span_cycles)
        throw MeasError("agreement: the settling run gave " + std::to_string(transistor.size()) +
                        " reference cycles, not " + std::to_string(span_cycles));
    Trace transistor_vctrl = read_wrdata(run_path(corner, "loop_settle_filter.txt"), 3)[0];
    double held_v = value_at(transistor_vctrl, run.release_s);

    // Model parameters at the settling run's code, preset and divider, with the charge run's curve
    ModelSetting setting;
    setting.pump_code = run.pump_code;
    setting.cvctrl_f = run.cvctrl_f;
    setting.preset_v = held_v;
    setting.divider_delay_s = run.divider_delay_s;
    setting.divider_high_cycles = run.divider_high_cycles;
    ModelParameters parameters = model_parameters(filter, pump, bias, pump_charge_curve(corner), setting);

    // Only the held code runs, so every row of both tables is the settling run's table
    for (OscillatorTable* table : {&parameters.low, &parameters.high}) {
        table->vctrl = run.table_v;
        for (auto& row : table->frequency) row = run.table_hz;
    }
    check_parameters(parameters);
    std::fprintf(stderr, "agreement: C1 %.4g pF, R2 %.5g ohm, C2 %.4g pF, R3 %.5g ohm, C3 %.4g pF; pump %.2f uA a code, "
                 "mismatch %.2f%%, overlap %.0f ps, ibias_cp %.2f uA; preset held at %.4f V (deck %.4f V); divider delay %.1f ps; "
                 "%zu charge points\n", parameters.filter.c1 * 1e12, parameters.filter.r2, parameters.filter.c2 * 1e12,
                 parameters.filter.r3, parameters.filter.c3 * 1e12, parameters.pump_unit * 1e6,
                 parameters.pump_mismatch * 100, parameters.overlap * 1e12, bias.icp_ua, held_v, run.preset_v,
                 parameters.divider_delay * 1e12, parameters.charge_curve.phase.size());

    // Shift the reference so that the model starts from the transistor run's phase error, then run
    double shift = run_model(parameters, run, 0, 1).offsets.front() - transistor.front();
    ModelResponse model = run_model(parameters, run, shift, transistor.size());
    ResponseComparison result = compare_responses(model.offsets, transistor, span_cycles);
    double cpu_s = child_cpu_seconds() - cpu_before;
    std::fprintf(stderr, "agreement: reference shifted %+.2f ps; largest difference %.1f ps at cycle %zu, transistor "
                 "peak %.1f ps, over the first %zu cycles: %.2f%%; %.0f s CPU in ngspice\n", shift * 1e12,
                 result.worst_difference * 1e12, result.worst_cycle, result.transistor_peak * 1e12, span_cycles,
                 result.error_pct, cpu_s);

    // Write both responses, vctrl sampled alike after each reference edge
    double first = run.ref_first_s + shift;
    while (first < run.release_s) first += reference_period_s;
    std::ostringstream text;
    text << "# Loop model against the settling run at " << corner.name << ": edge offset (divider minus reference) "
         << "each reference cycle from the release, and vctrl " << vctrl_sample_s * 1e9 << " ns after the edge\n";
    text << "# model_error_pct = " << result.error_pct << " over cycles 0 to " << span_cycles - 1 << "\n";
    text << "# cycle transistor_ps model_ps difference_ps transistor_vctrl_v model_vctrl_v\n";
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        double sample = first + k * reference_period_s + vctrl_sample_s;
        if (sample > transistor_vctrl.t.back())
            break;
        char line[160];
        std::snprintf(line, sizeof line, "%3zu %9.2f %9.2f %8.2f %9.5f %9.5f\n", k, transistor[k] * 1e12,
                      model.offsets[k] * 1e12, (model.offsets[k] - transistor[k]) * 1e12,
                      value_at(transistor_vctrl, sample), model.vctrl[k]);
        text << line;
    }
    write_run_file(corner, "loop_agreement.txt", text.str());

    figures.set("model_error_pct", result.error_pct);
    figures.set("model_error_cycle", static_cast<double>(result.worst_cycle));
    figures.set("model_start_shift_ps", shift * 1e12);
    figures.set("agreement_cpu_s", cpu_s);
}

}  // namespace thudra
