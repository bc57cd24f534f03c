#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <utility>

// one Gauss-Kronrod (7, 15) step on [lower, upper]: the Kronrod value and the Gauss value, whose
// difference estimates the error; the adaptive tests bisect on it
inline std::pair<double, double> kronrod_step(const std::function<double(double)>& f, double lower, double upper)
{
    static const double nodes[8] = {0.991455371120812639, 0.949107912342758525, 0.864864423359769073,
                                    0.741531185599394440, 0.586087235467691130, 0.405845151377397167,
                                    0.207784955007898468, 0.0};
    static const double kronrod_weights[8] = {0.022935322010529225, 0.063092092629978553,
                                              0.104790010322250184, 0.140653259715525919,
                                              0.169004726639267903, 0.190350578064785410,
                                              0.204432940075298892, 0.209482141084727828};
    static const double gauss_weights[4] = {0.129484966168869693, 0.279705391489276668,
                                            0.381830050505118945, 0.417959183673469388};

    const double centre = 0.5 * (lower + upper);
    const double half = 0.5 * (upper - lower);
    double high = kronrod_weights[7] * f(centre);
    double low = gauss_weights[3] * f(centre);
    for (int i = 0; i < 7; ++i) {
        const double sum = f(centre - half * nodes[i]) + f(centre + half * nodes[i]);
        high += kronrod_weights[i] * sum;
        if (i % 2 == 1)
            low += gauss_weights[i / 2] * sum;
    }
    return {high * half, low * half};
}

// adaptive Gauss-Kronrod (7, 15) with bisection on an absolute tolerance, halved at each split
inline double adaptive_kronrod(const std::function<double(double)>& f, double lower, double upper, double tolerance,
                               int depth)
{
    const auto [high, low] = kronrod_step(f, lower, upper);
    const double centre = 0.5 * (lower + upper);
    // the floor keeps rounding noise from forcing splits down to the depth limit
    if (std::abs(high - low) <= std::max(tolerance, 1e-14 * std::abs(high)) || depth == 0)
        return high;
    return adaptive_kronrod(f, lower, centre, 0.5 * tolerance, depth - 1)
           + adaptive_kronrod(f, centre, upper, 0.5 * tolerance, depth - 1);
}
