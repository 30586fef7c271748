// Model against transistor response
#include "meas/agreement.h"

#include <cmath>

#include "meas/meas.h"

namespace thudra {

ResponseComparison compare_responses(const std::vector<double>& model, const std::vector<double>& transistor,
                                     std::size_t cycles)
{
    if (cycles == 0)
        throw MeasError("compare_responses: no cycles to compare");
    if (model.size() < cycles || transistor.size() < cycles)
        throw MeasError("compare_responses: the model gives " + std::to_string(model.size()) +
                        " cycles and the transistor run " + std::to_string(transistor.size()) + ", not " +
                        std::to_string(cycles));

    ResponseComparison result;
    for (std::size_t k = 0; k < cycles; ++k) {
        if (!std::isfinite(model[k]) || !std::isfinite(transistor[k]))
            throw MeasError("compare_responses: cycle " + std::to_string(k) + " is not a number");
        double difference = std::fabs(model[k] - transistor[k]);
        if (difference > result.worst_difference) {
            result.worst_difference = difference;
            result.worst_cycle = k;
        }
        result.transistor_peak = std::fmax(result.transistor_peak, std::fabs(transistor[k]));
    }
    if (!(result.transistor_peak > 0))
        throw MeasError("compare_responses: the transistor response is zero throughout");
    result.error_pct = 100 * result.worst_difference / result.transistor_peak;
    return result;
}

std::vector<double> cycle_offsets(const std::string& edges_path, double level, double t_from, double reference_period)
{
    std::vector<Trace> edges = read_wrdata(edges_path, 2);
    std::vector<double> ref = crossings(edges[0], level, Edge::rising, t_from);
    std::vector<double> div = crossings(edges[1], level, Edge::rising, t_from - reference_period / 2);
    if (ref.empty() || div.empty())
        throw MeasError("cycle_offsets: " + edges_path + " holds " + std::to_string(ref.size()) + " reference and " +
                        std::to_string(div.size()) + " divider edges from " + std::to_string(t_from) + " s");
    return edge_offsets(ref, div);
}

}  // namespace thudra
