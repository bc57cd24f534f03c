#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <random>
#include <string>

namespace bnc::app {

// the upper 53 bits, so the mapping is exact and the same in every standard library
inline double uniform(std::mt19937_64& engine) { return static_cast<double>(engine() >> 11) * 0x1.0p-53; }

// grid steps as decimal text with at least one fractional digit, built from integers; the grid must
// divide 10^places
inline std::string grid_text(std::int64_t steps, std::int64_t per_unit, int places)
{
    std::int64_t scale = 1;
    for (int place = 0; place < places; ++place)
        scale *= 10;
    const std::int64_t units = steps * (scale / per_unit);
    std::string fraction = std::to_string(units % scale);
    fraction.insert(0, static_cast<std::size_t>(places) - fraction.size(), '0');
    while (fraction.size() > 1 && fraction.back() == '0')
        fraction.pop_back();
    return std::to_string(units / scale) + "." + fraction;
}

// log-uniform between the limits, rounded to the grid and kept within it
inline std::int64_t draw(std::mt19937_64& engine, double lowest, double highest, std::int64_t per_unit)
{
    // the slack absorbs the binary error of limits such as 0.21, which sit on the grid
    constexpr double slack = 1e-6;
    const auto lowest_step = static_cast<std::int64_t>(std::ceil(lowest * per_unit - slack));
    const auto highest_step = static_cast<std::int64_t>(std::floor(highest * per_unit + slack));
    const double value = lowest * std::pow(highest / lowest, uniform(engine));
    return std::clamp(static_cast<std::int64_t>(std::llround(value * per_unit)), lowest_step, highest_step);
}

}
