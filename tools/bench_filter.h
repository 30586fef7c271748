// Loop filter bench
#pragma once
#include <complex>
#include <string>
#include <vector>

#include "model/loop_filter.h"
#include "tools/bench.h"

namespace thudra {

// Pump-node, zero-node and vctrl voltages for 1 A into the pump node, at each frequency
struct FilterResponse {
    std::vector<double> f;
    std::vector<std::complex<double>> v1;
    std::vector<std::complex<double>> v2;
    std::vector<std::complex<double>> v3;
};

struct FilterFit {
    LoopFilter filter;
    double worst_error = 0;     // largest relative error of the fitted pump-node and vctrl impedances
};

// Element values of C1 || (R2 + C2) || (R3 + C3) from the response; throws MeasError when the response is
// short, not finite, or fits no such network within 1%
FilterFit fit_filter(const FilterResponse& response);

// Response from the file that benches/lf_ac.cir writes; throws MeasError when it is missing or garbled
FilterResponse read_filter_response(const std::string& path);

// Run the filter at the corner with a known load at vctrl and fit it; C3 is the filter's own, without the load
FilterFit bench_filter(const Corner& corner, Figures& figures);

}  // namespace thudra
