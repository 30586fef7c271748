// Thudra bench driver
#include <cstdio>
#include <exception>
#include <string>

#include "bench.h"
#include "bench_divider.h"
#include "bench_loop.h"
#include "bench_model.h"
#include "bench_noise.h"
#include "bench_pump.h"

namespace {

int usage() {
    std::fprintf(stderr, "usage: characterise blocks|divider|div-swing-check|pfdcp|pump-review|pfdcp-step-check|loop|loop-fits|"
                 "loop-agreement|loop-step-check|loop-tencycle-check|jitter\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) return usage();
    const std::string what = argv[1];
    try {
        const thudra::Corner corner = thudra::corner_from_env();
        std::fprintf(stderr, "characterise %s at %s\n", what.c_str(), corner.name.c_str());
        thudra::Figures figures;
        if (what == "blocks")
            thudra::run_blocks(corner, figures);
        else if (what == "divider")
            thudra::run_divider_blocks(corner, figures);
        else if (what == "pfdcp")
            thudra::run_pfdcp(corner, figures);
        else if (what == "pump-review")
            thudra::bench_pump_review(corner, figures);
        else if (what == "pfdcp-step-check")
            thudra::bench_pump_step_check(corner, figures);
        else if (what == "loop")
            thudra::run_loop(corner, figures);
        else if (what == "loop-fits")
            thudra::run_loop_fits(corner, figures);
        else if (what == "loop-agreement")
            thudra::run_loop_agreement(corner, figures);
        else if (what == "loop-step-check")
            thudra::run_loop_step_check(corner, figures);
        else if (what == "loop-tencycle-check")
            thudra::run_loop_tencycle_check(corner, figures);
        else if (what == "jitter")
            thudra::bench_jitter(corner, thudra::read_parameters(thudra::run_path(corner, "model_parameters.txt")),
                                 figures);
        else if (what == "div-swing-check")
            run_divider_swing_check(corner, figures);
        else
            return usage();
        figures.print();
        if (figures.has("step_check_pass") && figures.get("step_check_pass") < 0.5) {
            std::fprintf(stderr, "characterise: the run differs from the run at half its step ceiling\n");
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "characterise: %s\n", error.what());
        return 1;
    }
}
