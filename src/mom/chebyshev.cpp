#include "mom/chebyshev.hpp"

#include <cmath>
#include <stdexcept>

namespace bnc::mom {

std::vector<double> chebyshev_boundaries(double length, int count)
{
    if (count < 1 || !(length > 0) || !std::isfinite(length))
        throw std::invalid_argument("chebyshev_boundaries: needs a positive length and count");

    std::vector<double> boundaries;
    boundaries.reserve(count + 1);
    boundaries.push_back(0);

    // roots cos((2k - 1) pi / (2m)) of T_m, m = count - 1, taken from +1 down to -1
    const int degree = count - 1;
    for (int k = 1; k <= degree; ++k) {
        const double root = std::cos((2.0 * k - 1.0) * M_PI / (2.0 * degree));
        boundaries.push_back(0.5 * length * (1.0 - root));
    }
    boundaries.push_back(length);
    return boundaries;
}

}
