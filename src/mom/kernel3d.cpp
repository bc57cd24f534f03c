#include "mom/kernel3d.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>
#include <vector>

#include "mom/segment_integral.hpp"

namespace bnc::mom {

namespace {

struct Span {
    double low;
    double high;

    double width() const { return high - low; }
};

std::array<int, 2> plane_axes(int normal)
{
    if (normal < 0 || normal > 2)
        throw std::invalid_argument("rectangle: the normal must be axis 0, 1 or 2");
    return {normal == 0 ? 1 : 0, normal == 2 ? 1 : 2};
}

void check(const Rectangle& rectangle)
{
    plane_axes(rectangle.normal);
    if (!std::isfinite(rectangle.level))
        throw std::invalid_argument("rectangle: the level is not finite");
    for (int k = 0; k < 2; ++k) {
        if (!std::isfinite(rectangle.low[k]) || !std::isfinite(rectangle.high[k]))
            throw std::invalid_argument("rectangle: a bound is not finite");
        if (!(rectangle.high[k] > rectangle.low[k]))
            throw std::invalid_argument("rectangle: the bounds must enclose a nonzero area");
    }
}

// extent along any axis, a single point along the normal
Span span(const Rectangle& rectangle, int axis)
{
    if (axis == rectangle.normal)
        return {rectangle.level, rectangle.level};
    const int k = plane_axes(rectangle.normal)[0] == axis ? 0 : 1;
    return {rectangle.low[k], rectangle.high[k]};
}

double distance(const Rectangle& a, const Rectangle& b)
{
    double sum = 0;
    for (int axis = 0; axis < 3; ++axis) {
        const Span first = span(a, axis);
        const Span second = span(b, axis);
        const double gap = std::max({0.0, second.low - first.high, first.low - second.high});
        sum += gap * gap;
    }
    return std::sqrt(sum);
}

// antiderivatives of 1 / R, R = sqrt(x^2 + y^2 + z^2), twice in both leading arguments for
// parallel rectangles and twice, once and once for perpendicular ones: the functions P and Q
// of the thesis on interconnect capacitance, Appendix D, derived again. Each ln(x + R) is written as
// asinh(x / rho), which differs from it by a term that the differences over the corners
// remove and keeps the digits for negative x. A term whose coefficient vanishes is skipped,
// which also gives its limit where the asinh or atan argument is undefined.

double inverse_distance(double x, double y, double z)
{
    return 1.0 / std::sqrt(x * x + y * y + z * z);
}

// even in all three arguments
double twice_twice(double x, double y, double z)
{
    const double x2 = x * x;
    const double y2 = y * y;
    const double z2 = z * z;
    const double r = std::sqrt(x2 + y2 + z2);

    double sum = -r * (x2 + y2 - 2.0 * z2) / 6.0;
    if (y != 0 && x2 != z2)
        sum += 0.5 * (x2 - z2) * y * std::asinh(y / std::sqrt(x2 + z2));
    if (x != 0 && y2 != z2)
        sum += 0.5 * (y2 - z2) * x * std::asinh(x / std::sqrt(y2 + z2));
    if (x != 0 && y != 0 && z != 0)
        sum -= x * y * z * std::atan(x * y / (z * r));
    return sum;
}

// odd in y and z and even in x, with the terms free of y or z left out
double twice_once_once(double x, double y, double z)
{
    const double x2 = x * x;
    const double y2 = y * y;
    const double z2 = z * z;
    const double r = std::sqrt(x2 + y2 + z2);

    double sum = -y * z * r / 3.0;
    if (y != 0 && z != 0) {
        sum += z * (0.5 * x2 - z2 / 6.0) * std::asinh(y / std::sqrt(x2 + z2));
        sum += y * (0.5 * x2 - y2 / 6.0) * std::asinh(z / std::sqrt(x2 + y2));
        if (x != 0) {
            sum += x * y * z * std::asinh(x / std::sqrt(y2 + z2));
            sum -= 0.5 * x * y2 * std::atan(x * z / (y * r));
            sum -= x2 * x / 6.0 * std::atan(y * z / (x * r));
            sum -= 0.5 * x * z2 * std::atan(x * y / (z * r));
        }
    }
    return sum;
}

// the integral along one axis is a weighted sum over separations x - x'. A side taken in
// closed form gives its two ends with opposite signs and one order of integration, a side
// taken by Gauss-Legendre gives its nodes, and the plane of a rectangle gives its level.
struct Sample {
    double separation;
    double weight;
};

struct Axis {
    std::vector<Sample> samples;
    int order = 0;
};

std::vector<Sample> side(Span interval, int points)
{
    if (interval.width() == 0)
        return {{interval.low, 1}};
    if (points == 0)
        return {{interval.high, 1}, {interval.low, -1}};

    const double centre = 0.5 * (interval.low + interval.high);
    const double half = 0.5 * interval.width();
    const auto& rule = gauss_rule(points);
    std::vector<Sample> nodes;
    nodes.reserve(rule.size());
    for (const auto& [x, weight] : rule)
        nodes.push_back({centre + x * half, weight * half});
    return nodes;
}

Axis pair_axis(Span a, int a_points, Span b, int b_points)
{
    const bool a_closed = a.width() > 0 && a_points == 0;
    const bool b_closed = b.width() > 0 && b_points == 0;
    Axis axis;
    axis.order = a_closed + b_closed;
    const double b_sign = b_closed ? -1.0 : 1.0;
    const auto a_side = side(a, a_points);
    const auto b_side = side(b, b_points);
    axis.samples.reserve(a_side.size() * b_side.size());
    for (const Sample& first : a_side)
        for (const Sample& second : b_side)
            axis.samples.push_back({first.separation - second.separation, first.weight * second.weight * b_sign});
    return axis;
}

template <double (*core)(double, double, double)>
double accumulate(const std::vector<Sample>& first, const std::vector<Sample>& second,
                  const std::vector<Sample>& third)
{
    double sum = 0;
    for (const Sample& x : first)
        for (const Sample& y : second) {
            double inner = 0;
            for (const Sample& z : third)
                inner += z.weight * core(x.separation, y.separation, z.separation);
            sum += x.weight * y.weight * inner;
        }
    return sum;
}

// `points` per in-plane side of each rectangle, 0 for the closed form
double integrate(const Rectangle& a, const Rectangle& b, const std::array<int, 2>& a_points,
                 const std::array<int, 2>& b_points)
{
    auto points_along = [](const Rectangle& rectangle, const std::array<int, 2>& points, int axis) {
        if (axis == rectangle.normal)
            return 0;
        return points[plane_axes(rectangle.normal)[0] == axis ? 0 : 1];
    };
    std::array<Axis, 3> axes;
    for (int k = 0; k < 3; ++k)
        axes[k] = pair_axis(span(a, k), points_along(a, a_points, k), span(b, k), points_along(b, b_points, k));

    // 1 / R is symmetric in its arguments, so they are put in falling order of integration
    std::array<int, 3> rank = {0, 1, 2};
    std::sort(rank.begin(), rank.end(), [&](int i, int j) { return axes[i].order > axes[j].order; });
    const int pattern = 100 * axes[rank[0]].order + 10 * axes[rank[1]].order + axes[rank[2]].order;
    const auto& first = axes[rank[0]].samples;
    const auto& second = axes[rank[1]].samples;
    const auto& third = axes[rank[2]].samples;

    double sum = 0;
    switch (pattern) {
    case 0:
        sum = accumulate<inverse_distance>(first, second, third);
        break;
    case 220:
        sum = accumulate<twice_twice>(first, second, third);
        break;
    case 211:
        sum = accumulate<twice_once_once>(first, second, third);
        break;
    default:
        throw std::logic_error("inverse_distance: no antiderivative for this pair");
    }

    if (!std::isfinite(sum))
        throw std::domain_error("inverse_distance: the integral is not finite");
    return sum;
}

}

double Rectangle::area() const
{
    return (high[0] - low[0]) * (high[1] - low[1]);
}

Eigen::Vector3d Rectangle::centre() const
{
    const auto axes = plane_axes(normal);
    Eigen::Vector3d point;
    point[normal] = level;
    point[axes[0]] = 0.5 * (low[0] + high[0]);
    point[axes[1]] = 0.5 * (low[1] + high[1]);
    return point;
}

double inverse_distance_closed(const Rectangle& a, const Rectangle& b)
{
    check(a);
    check(b);
    return integrate(a, b, {0, 0}, {0, 0});
}

double inverse_distance_gauss(const Rectangle& a, const Rectangle& b, int points)
{
    check(a);
    check(b);
    gauss_rule(points);
    return integrate(a, b, {points, points}, {points, points});
}

double inverse_distance_integral(const Rectangle& a, const Rectangle& b)
{
    check(a);
    check(b);

    // the pair is integrated by Gauss-Legendre once the rectangles are three of their largest
    // half-widths apart, where the closed form starts to cancel digits. The integrand is analytic
    // within that distance, so the error falls as (r + sqrt(r^2 + 1))^(-2 points). A rule mixing
    // Gauss on some sides with the closed form on others lost the logarithmic limit where two
    // nodes share a line, so the pair takes one rule or the other.
    const double apart = distance(a, b);
    double half = 0;
    for (const Rectangle* rectangle : {&a, &b})
        for (int k = 0; k < 2; ++k)
            half = std::max(half, 0.5 * (rectangle->high[k] - rectangle->low[k]));
    const double ratio = apart / half;
    if (!(ratio >= 3.0))
        return inverse_distance_closed(a, b);
    const double bound = std::log10(ratio + std::sqrt(ratio * ratio + 1.0));
    const int points = std::max(2, static_cast<int>(std::ceil(13.0 / (2.0 * bound))));
    return inverse_distance_gauss(a, b, points);
}

}
