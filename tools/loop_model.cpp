// Loop model figures
#include <chrono>
#include <cstdio>
#include <exception>

#include "model/parameters.h"
#include "model/report.h"

using namespace thudra;

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: loop_model PARAMETER_FILE\n");
        return 2;
    }

    try {
        const auto start = std::chrono::steady_clock::now();
        ModelParameters parameters = read_parameters(argv[1]);
        for (const auto& figure : model_figures(parameters))
            std::printf("%s = %.6g\n", figure.first.c_str(), figure.second);
        std::fprintf(stderr, "loop_model: %.2f s\n",
                     std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    } catch (const std::exception& e) {
        std::fprintf(stderr, "loop_model: %s\n", e.what());
        return 1;
    }
    return 0;
}
