#pragma once

#include <array>
#include <vector>

#include <Eigen/Dense>

namespace bnc::mom {

struct Segment {
    Eigen::Vector2d start;
    Eigen::Vector2d end;

    double length() const { return (end - start).norm(); }
    Eigen::Vector2d centre() const { return 0.5 * (start + end); }
};

// the Galerkin integral of the logarithmic core over a pair of straight segments,
// the double integral of ln |r - r'|^2 along both
double log_integral(const Segment& a, const Segment& b);

// the closed form alone, at any distance
double log_integral_closed(const Segment& a, const Segment& b);

// Gauss-Legendre nodes and weights on [-1, 1], 1 to 32 points
const std::vector<std::array<double, 2>>& gauss_rule(int points);

// tensor Gauss-Legendre rule of `points` per segment, for pairs far apart
double log_integral_gauss(const Segment& a, const Segment& b, int points);

}
