#include "geometry/capacitance.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace bnc::geometry {

Capacitance from_maxwell(const Eigen::MatrixXd& maxwell)
{
    Capacitance result;
    const int n = static_cast<int>(maxwell.rows());
    result.maxwell = maxwell;
    result.ground = maxwell.rowwise().sum();
    result.coupling = Eigen::MatrixXd::Zero(n, n);
    for (int i = 0; i < n; ++i)
        for (int j = 0; j < n; ++j)
            if (i != j)
                result.coupling(i, j) = -0.5 * (maxwell(i, j) + maxwell(j, i));
    return result;
}

double largest_relative_change(const Capacitance& before, const Capacitance& after)
{
    const int n = after.size();
    if (before.size() != n)
        return std::numeric_limits<double>::infinity();

    // a non-finite value is an infinite change, so no fold can drop it
    double worst = 0;
    auto fold = [&](double a, double b) {
        const double change = std::abs(b - a) / std::abs(b);
        if (!std::isfinite(change))
            worst = std::numeric_limits<double>::infinity();
        else
            worst = std::max(worst, change);
    };
    for (int i = 0; i < n; ++i) {
        fold(before.ground(i), after.ground(i));
        for (int j = i + 1; j < n; ++j)
            fold(before.coupling(i, j), after.coupling(i, j));
    }
    return worst;
}

}
