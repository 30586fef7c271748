// Loop model rows
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "model/parameters.h"

namespace thudra {

using ModelFigures = std::vector<std::pair<std::string, double>>;

// Every model row from one parameter set: bandwidth and margin at each window's ends and middle, spread and
// cold-start lock in both modes (the lock time is the later of the two), and the uncancelled modulator's jitter
ModelFigures model_figures(const ModelParameters& parameters);

}  // namespace thudra
