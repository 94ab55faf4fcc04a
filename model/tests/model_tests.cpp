#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "params.hpp"

TEST_CASE("synthetic parameters are valid")
{
    auto params = magvane::synthetic_params(800e6, 12, 0.24, 0.09);
    CHECK(params.tuning.hz.size() == 32);
}
