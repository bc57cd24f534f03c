#pragma once

#include <Eigen/Dense>

namespace bnc::mom {

// an axis-aligned rectangle, the support of one pulse of the surface charge
struct Rectangle {
    int normal = 2;             // axis the rectangle faces: 0 = x, 1 = y, 2 = z
    double level = 0;           // its coordinate along that axis, um
    double low[2] = {0, 0};     // bounds along the other two axes, in increasing axis order
    double high[2] = {0, 0};    // (normal 2: x then y; normal 0: y then z; normal 1: x then z)

    double area() const;
    Eigen::Vector3d centre() const;
};

// the Galerkin integral of the inverse-square-root core over a pair of rectangles,
// the double integral over both of 1 / |r - r'|, in um^3
double inverse_distance_integral(const Rectangle& a, const Rectangle& b);

// the closed form alone, at any distance
double inverse_distance_closed(const Rectangle& a, const Rectangle& b);

// tensor Gauss-Legendre rule of `points` along each side of both, for pairs far apart
double inverse_distance_gauss(const Rectangle& a, const Rectangle& b, int points);

}
