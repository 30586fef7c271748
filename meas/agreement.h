// Model against transistor response
#pragma once
#include <cstddef>
#include <string>
#include <vector>

namespace thudra {

// Largest difference of two responses over their first cycles, in percent of the transistor's peak
struct ResponseComparison {
    double error_pct = 0;
    double worst_difference = 0;
    double transistor_peak = 0;
    std::size_t worst_cycle = 0;
};

// Compare the first `cycles` values of each. Throws MeasError for no cycles, a response shorter than that, a
// value that is not a number, or a transistor response that is zero throughout.
ResponseComparison compare_responses(const std::vector<double>& model, const std::vector<double>& transistor,
                                     std::size_t cycles);

// Divider-minus-reference edge offset at every rising reference edge from t_from on, from a wrdata file of v(ref)
// and v(div), with the divider edges taken from half a reference period before t_from. Throws MeasError for a
// missing or garbled file, or one without a reference or divider edge there.
std::vector<double> cycle_offsets(const std::string& edges_path, double level, double t_from, double reference_period);

}  // namespace thudra
