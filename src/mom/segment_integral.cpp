#include "mom/segment_integral.hpp"

#include <array>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <vector>

namespace bnc::mom {

namespace {

using Complex = std::complex<double>;

Complex as_complex(const Eigen::Vector2d& point) { return {point.x(), point.y()}; }

double cross(Complex a, Complex b) { return a.real() * b.imag() - a.imag() * b.real(); }

// log(1 + z) without the loss of digits near z = 0, principal branch
Complex log1p_complex(Complex z)
{
    // near z = -1 the sum 2x + x^2 + y^2 can round below -1, so the plain form takes over there
    const double x = z.real();
    const double y = z.imag();
    const double modulus = std::abs(z) < 0.5 ? 0.5 * std::log1p(2.0 * x + x * x + y * y)
                                             : 0.5 * std::log((1.0 + x) * (1.0 + x) + y * y);
    return {modulus, std::atan2(y, 1.0 + x)};
}

// both segments on one line: the integral of ln (x - y)^2 over two intervals
double collinear(Complex a_start, Complex a_direction, double a_length,
                 Complex b_start, Complex b_direction, double b_length)
{
    const double offset = ((b_start - a_start) * std::conj(a_direction)).real();
    const double sense = (b_direction * std::conj(a_direction)).real() > 0 ? 1.0 : -1.0;

    auto primitive = [](double u) {
        if (u == 0)
            return 0.0;
        return -(u * u * std::log(std::abs(u)) - 1.5 * u * u);
    };
    auto at = [&](double s, double t) { return primitive(s - (offset + sense * t)); };

    return sense * (at(a_length, b_length) - at(a_length, 0) - at(0, b_length) + at(0, 0));
}

// a point where the segments cross inside both, as a fraction along a
bool proper_crossing(Complex a_start, Complex a_step, Complex b_start, Complex b_step, double& fraction)
{
    const double denominator = cross(a_step, b_step);
    const double scale = std::abs(a_step) * std::abs(b_step);
    if (std::abs(denominator) <= 1e-12 * scale)
        return false;

    const Complex gap = b_start - a_start;
    const double along_a = cross(gap, b_step) / denominator;
    const double along_b = cross(gap, a_step) / denominator;
    const double margin = 1e-12;
    if (along_a <= margin || along_a >= 1 - margin || along_b <= margin || along_b >= 1 - margin)
        return false;

    fraction = along_a;
    return true;
}

using Rule = std::vector<std::array<double, 2>>;

// nodes and weights by Newton on P_n from the usual first guess
Rule legendre_rule(int points)
{
    Rule rule;
    for (int i = 1; i <= points; ++i) {
        double x = std::cos(M_PI * (i - 0.25) / (points + 0.5));
        double derivative = 1;
        for (int iteration = 0; iteration < 100; ++iteration) {
            double p0 = 1, p1 = x;
            for (int k = 2; k <= points; ++k) {
                const double p2 = ((2.0 * k - 1.0) * x * p1 - (k - 1.0) * p0) / k;
                p0 = p1;
                p1 = p2;
            }
            derivative = points * (x * p1 - p0) / (x * x - 1.0);
            const double step = p1 / derivative;
            x -= step;
            if (std::abs(step) < 1e-16)
                break;
        }
        rule.push_back({x, 2.0 / ((1.0 - x * x) * derivative * derivative)});
    }
    return rule;
}

}

const std::vector<std::array<double, 2>>& gauss_rule(int points)
{
    static const std::vector<Rule> rules = [] {
        std::vector<Rule> all(33);
        for (int points = 1; points <= 32; ++points)
            all[points] = legendre_rule(points);
        return all;
    }();
    if (points < 1 || points > 32)
        throw std::invalid_argument("gauss_rule: 1 to 32 points");
    return rules[points];
}

double log_integral_closed(const Segment& a, const Segment& b)
{
    const double a_length = a.length();
    const double b_length = b.length();
    if (!(a_length > 0) || !(b_length > 0))
        throw std::invalid_argument("log_integral: a segment has no length");

    const Complex a_start = as_complex(a.start);
    const Complex b_start = as_complex(b.start);
    const Complex a_step = as_complex(a.end) - a_start;
    const Complex b_step = as_complex(b.end) - b_start;
    const Complex a_direction = a_step / a_length;
    const Complex b_direction = b_step / b_length;

    const double scale = a_length + b_length + std::abs(a_start - b_start);
    const bool parallel = std::abs(cross(a_direction, b_direction)) <= 1e-12;
    if (parallel && std::abs(cross(b_start - a_start, a_direction)) <= 1e-12 * scale)
        return collinear(a_start, a_direction, a_length, b_start, b_direction, b_length);

    // the branch of the logarithm must be continuous over the parallelogram of
    // separations, which holds only while the origin lies on its edge or outside it
    double fraction = 0;
    if (proper_crossing(a_start, a_step, b_start, b_step, fraction)) {
        const Eigen::Vector2d split = a.start + fraction * (a.end - a.start);
        return log_integral_closed({a.start, split}, b) + log_integral_closed({split, a.end}, b);
    }

    // separation w(s, t) = w00 + s a - t b; the mixed second difference of
    // -Re[(w^2 log w - 1.5 w^2) / (a b)] over the corners is the integral. The logarithm
    // is taken relative to the centre separation, which keeps the digits for distant pairs.
    const Complex w00 = a_start - b_start;
    const Complex w10 = w00 + a_step;
    const Complex w01 = w00 - b_step;
    const Complex w11 = w00 + a_step - b_step;
    const Complex centre = w00 + 0.5 * a_step - 0.5 * b_step;

    auto term = [&](Complex w) {
        if (w == Complex(0, 0))
            return Complex(0, 0);
        return w * w * log1p_complex(w / centre - 1.0);
    };
    const Complex difference = term(w11) - term(w10) - term(w01) + term(w00);

    return -(difference / (a_direction * b_direction)).real()
           + 2.0 * a_length * b_length * (std::log(std::abs(centre)) - 1.5);
}

double log_integral_gauss(const Segment& a, const Segment& b, int points)
{
    const auto& rule = gauss_rule(points);
    const Eigen::Vector2d a_half = 0.5 * (a.end - a.start);
    const Eigen::Vector2d b_half = 0.5 * (b.end - b.start);
    const Eigen::Vector2d a_centre = a.centre();
    const Eigen::Vector2d b_centre = b.centre();

    double sum = 0;
    for (const auto& [x, wx] : rule)
        for (const auto& [y, wy] : rule)
            sum += wx * wy * std::log((a_centre + x * a_half - b_centre - y * b_half).squaredNorm());
    return sum * a.length() * b.length() / 4.0;
}

double log_integral(const Segment& a, const Segment& b)
{
    // beyond five half-lengths the nearest singularity is far enough for Gauss-Legendre to
    // reach the last digits, where the closed form would lose them to cancellation; the error
    // falls as (2 ratio)^(-2 points), so distant pairs take fewer points
    const double reach = 0.5 * std::max(a.length(), b.length());
    const double ratio = (a.centre() - b.centre()).norm() / reach;
    if (!(ratio >= 5.0))
        return log_integral_closed(a, b);
    const int points = std::min(8, static_cast<int>(std::ceil(13.0 / (2.0 * std::log10(2.0 * ratio)))));
    return log_integral_gauss(a, b, std::max(points, 2));
}

}
