#pragma once

#include <vector>

namespace bnc::mom {

// boundaries of `count` subsections on a side of `length`: 0, the roots of the
// Chebyshev polynomial of degree count - 1 mapped onto the side in ascending order, length
std::vector<double> chebyshev_boundaries(double length, int count);

}
