// Start bench measurement tests
#include "tests/test_main.h"
#include "tools/bench_bias.h"

#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

using namespace thudra;

TEST(departure_of_one_value)
{
    // Check a value 2% high, one 2% low, and a factor of 2 either way
    std::fprintf(stderr, "bias_start: one value against its reference\n");
    CHECK_NEAR(worst_departure({1.02}, {1.0}).pct, 2.0, 1e-9);
    CHECK_NEAR(worst_departure({0.98}, {1.0}).pct, 2.0, 1e-9);
    CHECK_NEAR(worst_departure({2.0}, {1.0}).pct, 100.0, 1e-9);
    CHECK_NEAR(worst_departure({0.5}, {1.0}).pct, 50.0, 1e-9);
    CHECK_NEAR(worst_departure({-6.6}, {-6.0}).pct, 10.0, 1e-9);
    CHECK_NEAR(worst_departure({6.0}, {6.0}).pct, 0.0, 1e-12);
}

TEST(departure_picks_the_worst_item_in_either_order)
{
    // Put the 3% item last, then first, with a 1% item on the other side
    std::fprintf(stderr, "bias_start: worst item in both orders\n");
    Departure last = worst_departure({100.0, 0.9, 0.97}, {99.0, 0.9, 1.0});
    CHECK_NEAR(last.pct, 3.0, 1e-9);
    CHECK(last.item == 2);
    Departure first = worst_departure({0.97, 0.9, 100.0}, {1.0, 0.9, 99.0});
    CHECK_NEAR(first.pct, 3.0, 1e-9);
    CHECK(first.item == 0);

    // A small reference weighs by its own size: 1 uA off 10 uA beats 5 uA off 600 uA
    Departure relative = worst_departure({600.0 - 5, 11.0}, {600.0, 10.0});
    CHECK(relative.item == 1);
    CHECK_NEAR(relative.pct, 10.0, 1e-9);
}

TEST(departure_refuses_bad_input)
{
    // Refuse no items, unequal lengths, a zero reference and values that are not finite
    std::fprintf(stderr, "bias_start: missing and garbled input\n");
    double nan = std::numeric_limits<double>::quiet_NaN();
    double inf = std::numeric_limits<double>::infinity();
    CHECK_THROWS(std::exception, worst_departure({}, {}));
    CHECK_THROWS(std::exception, worst_departure({1.0, 2.0}, {1.0}));
    CHECK_THROWS(std::exception, worst_departure({1.0}, {0.0}));
    CHECK_THROWS(std::exception, worst_departure({nan}, {1.0}));
    CHECK_THROWS(std::exception, worst_departure({1.0}, {nan}));
    CHECK_THROWS(std::exception, worst_departure({inf}, {1.0}));
}

TEST_MAIN
