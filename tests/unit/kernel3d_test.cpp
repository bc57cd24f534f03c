#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <vector>

#include "kronrod.hpp"
#include "mom/kernel3d.hpp"

using namespace bnc;

namespace {

// adaptive Gauss-Kronrod (7, 15) with bisection and a relative tolerance, which suits the
// positive integrands below
double kronrod(const std::function<double(double)>& f, double lower, double upper, double tolerance, int depth)
{
    const auto [high, low] = kronrod_step(f, lower, upper);
    const double centre = 0.5 * (lower + upper);
    // the depth limit is reached only next to a logarithmic singularity, where the last
    // piece is too short to matter
    if (std::abs(high - low) <= tolerance * std::abs(high) || depth == 0)
        return high;
    return kronrod(f, lower, centre, tolerance, depth - 1) + kronrod(f, centre, upper, tolerance, depth - 1);
}

// split at the kinks and singular lines inside the interval
double piecewise(const std::function<double(double)>& f, double lower, double upper, std::vector<double> cuts,
                 double tolerance)
{
    std::vector<double> points = {lower};
    std::sort(cuts.begin(), cuts.end());
    for (double cut : cuts)
        if (cut > points.back() && cut < upper)
            points.push_back(cut);
    points.push_back(upper);

    double sum = 0;
    for (std::size_t k = 0; k + 1 < points.size(); ++k)
        sum += kronrod(f, points[k], points[k + 1], tolerance, 40);
    return sum;
}

struct Interval {
    double low;
    double high;
};

Interval along(const mom::Rectangle& rectangle, int axis)
{
    if (axis == rectangle.normal)
        return {rectangle.level, rectangle.level};
    const int first = rectangle.normal == 0 ? 1 : 0;
    const int k = axis == first ? 0 : 1;
    return {rectangle.low[k], rectangle.high[k]};
}

// length of the set of x in a with x - shift in b
double overlap(Interval a, Interval b, double shift)
{
    return std::max(0.0, std::min(a.high, b.high + shift) - std::max(a.low, b.low + shift));
}

// a double integral of f(x - x') over two intervals is the integral over the separation
// weighted by the overlap, whose kinks are the cuts
std::vector<double> kinks(Interval a, Interval b)
{
    return {a.low - b.low, a.high - b.high, 0.0};
}

// the second computation of each integral, with the parallel pair reduced to two
// separations and the perpendicular pair to one separation and the two coordinates
// across the planes
double adaptive_integral(const mom::Rectangle& a, const mom::Rectangle& b)
{
    if (a.normal == b.normal) {
        const int first = a.normal == 0 ? 1 : 0;
        const int second = a.normal == 2 ? 1 : 2;
        const Interval a_first = along(a, first), b_first = along(b, first);
        const Interval a_second = along(a, second), b_second = along(b, second);
        const double gap = a.level - b.level;
        auto outer = [&](double u) {
            auto inner = [&](double v) {
                return overlap(a_second, b_second, v) / std::sqrt(u * u + v * v + gap * gap);
            };
            return overlap(a_first, b_first, u)
                   * piecewise(inner, a_second.low - b_second.high, a_second.high - b_second.low,
                               kinks(a_second, b_second), 1e-12);
        };
        return piecewise(outer, a_first.low - b_first.high, a_first.high - b_first.low, kinks(a_first, b_first),
                         1e-10);
    }

    const int shared = 3 - a.normal - b.normal;
    const Interval a_across = along(a, b.normal);
    const Interval b_across = along(b, a.normal);
    const Interval a_shared = along(a, shared), b_shared = along(b, shared);
    auto outer = [&](double x) {
        const double u = x - b.level;
        auto middle = [&](double z) {
            const double w = a.level - z;
            auto inner = [&](double v) { return overlap(a_shared, b_shared, v) / std::sqrt(u * u + v * v + w * w); };
            return piecewise(inner, a_shared.low - b_shared.high, a_shared.high - b_shared.low,
                             kinks(a_shared, b_shared), 1e-12);
        };
        return piecewise(middle, b_across.low, b_across.high, {a.level}, 1e-11);
    };
    return piecewise(outer, a_across.low, a_across.high, {b.level}, 1e-10);
}

mom::Rectangle rectangle(int normal, double level, double low0, double high0, double low1, double high1)
{
    mom::Rectangle result;
    result.normal = normal;
    result.level = level;
    result.low[0] = low0;
    result.high[0] = high0;
    result.low[1] = low1;
    result.high[1] = high1;
    return result;
}

void expect_integral(const mom::Rectangle& a, const mom::Rectangle& b)
{
    const double expected = adaptive_integral(a, b);
    const double closed = mom::inverse_distance_closed(a, b);
    EXPECT_NEAR(closed, expected, 1e-10 * expected);
    EXPECT_NEAR(mom::inverse_distance_closed(b, a), closed, 1e-13 * expected);
    EXPECT_NEAR(mom::inverse_distance_integral(a, b), expected, 1e-10 * expected);
}

}

TEST(Kernel3d, AreaAndCentre)
{
    const auto wall = rectangle(0, 2.0, 0.5, 1.5, -1.0, 3.0);
    EXPECT_DOUBLE_EQ(wall.area(), 4.0);
    EXPECT_EQ(wall.centre(), Eigen::Vector3d(2.0, 1.0, 1.0));
    EXPECT_EQ(rectangle(1, -0.5, 0, 2, 1, 2).centre(), Eigen::Vector3d(1.0, -0.5, 1.5));
    EXPECT_EQ(rectangle(2, 0.25, 0, 2, 1, 2).centre(), Eigen::Vector3d(1.0, 1.5, 0.25));
}

TEST(Kernel3d, CoincidentUnitSquare)
{
    // the integral of 1 / |r - r'| over the unit square twice is 4 ln(1 + sqrt 2) - 4 (sqrt 2 - 1) / 3,
    // and a square of side s gives s^3 times it
    const double unit = 4.0 * std::log(1.0 + std::sqrt(2.0)) - 4.0 * (std::sqrt(2.0) - 1.0) / 3.0;
    EXPECT_NEAR(unit, 2.9732095982, 1e-10);
    const auto square = rectangle(2, 0.3, 0, 1, 0, 1);
    EXPECT_NEAR(mom::inverse_distance_closed(square, square), unit, 1e-14 * unit);
    EXPECT_NEAR(mom::inverse_distance_integral(square, square), unit, 1e-14 * unit);
    const auto small = rectangle(0, -1.0, 2.0, 2.25, 0.5, 0.75);
    EXPECT_NEAR(mom::inverse_distance_closed(small, small), std::pow(0.25, 3) * unit, 1e-14 * unit);
}

TEST(Kernel3d, CoincidentRectangle)
{
    const auto strip = rectangle(1, 0.7, 0.1, 0.5, -0.2, 1.3);
    expect_integral(strip, strip);
}

TEST(Kernel3d, ParallelSeparated)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 0.6), rectangle(2, 0.4, 0.3, 1.5, 0.2, 0.9));
    expect_integral(rectangle(0, 1.0, 0, 1, 0, 0.5), rectangle(0, 0.2, -2.0, -0.5, 0.1, 0.8));
}

TEST(Kernel3d, CoplanarTouchingAtAnEdge)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(2, 0, 1, 2.5, 0.2, 0.8));
    expect_integral(rectangle(1, 0.5, 0, 1, 0, 1), rectangle(1, 0.5, 0, 1, 1, 1.4));
}

TEST(Kernel3d, CoplanarTouchingAtACorner)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(2, 0, 1, 1.7, 1, 1.4));
}

TEST(Kernel3d, CoplanarSeparated)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(2, 0, 1.3, 2.0, -0.4, 0.5));
}

TEST(Kernel3d, CoplanarOverlapping)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(2, 0, 0.4, 1.6, 0.3, 0.7));
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(2, 0, 0.2, 0.6, 0.1, 0.5));
}

TEST(Kernel3d, PerpendicularSeparated)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(0, 1.5, 0.2, 1.1, 0.3, 1.0));
    expect_integral(rectangle(1, 0.2, 0, 0.8, 0, 0.5), rectangle(2, -0.6, -0.5, 0.4, 0.5, 1.2));
}

TEST(Kernel3d, PerpendicularSharingAnEdge)
{
    // the top and the side wall of a trace, and a wall on part of an edge
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(0, 1, 0, 1, -0.8, 0));
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(0, 1, 0.3, 1.4, 0, 0.6));
}

TEST(Kernel3d, PerpendicularTJunction)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(0, 0.4, 0.2, 0.9, 0, 0.7));
}

TEST(Kernel3d, PerpendicularCrossing)
{
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(0, 0.4, 0.2, 0.9, -0.3, 0.7));
}

TEST(Kernel3d, SymmetricInTheArguments)
{
    const mom::Rectangle pairs[][2] = {
        {rectangle(2, 0, 0, 1, 0, 0.6), rectangle(2, 0.4, 0.3, 1.5, 0.2, 0.9)},
        {rectangle(2, 0, 0, 1, 0, 1), rectangle(0, 1, 0.3, 1.4, 0, 0.6)},
        {rectangle(1, 0.2, 0, 0.8, 0, 0.5), rectangle(2, -0.6, -0.5, 0.4, 0.5, 1.2)},
        {rectangle(0, 0, 0, 20, 0, 0.3), rectangle(2, 4.0, 1.0, 1.2, 7.0, 7.5)},
    };
    for (const auto& pair : pairs) {
        const double forward = mom::inverse_distance_integral(pair[0], pair[1]);
        EXPECT_NEAR(mom::inverse_distance_integral(pair[1], pair[0]), forward, 1e-13 * forward);
        EXPECT_NEAR(mom::inverse_distance_closed(pair[1], pair[0]), mom::inverse_distance_closed(pair[0], pair[1]),
                    1e-13 * forward);
    }
}

TEST(Kernel3d, DistantPairAgreesBetweenClosedFormAndGauss)
{
    // far pairs are where the closed form cancels digits; both must still agree
    const auto a = rectangle(2, 0, 0, 0.1, 0, 0.2);
    const auto b = rectangle(0, 3.0, 2.0, 2.15, 0.5, 0.6);
    const double gauss = mom::inverse_distance_gauss(a, b, 16);
    EXPECT_NEAR(mom::inverse_distance_closed(a, b), gauss, 1e-10 * gauss);
    EXPECT_NEAR(mom::inverse_distance_integral(a, b), gauss, 1e-12 * gauss);
    expect_integral(rectangle(2, 0, 0, 1, 0, 1), rectangle(2, 0.5, 5.0, 6.0, 2.0, 3.0));
}

TEST(Kernel3d, RuleSwitchesAtThreeHalfWidths)
{
    // the sides of a switch to Gauss-Legendre once b is three of their half-widths away
    const auto a = rectangle(2, 0, 0, 1, 0, 1);
    for (double gap : {1.49, 1.51}) {
        const auto b = rectangle(2, 0, 1 + gap, 2 + gap, 0, 1);
        const double closed = mom::inverse_distance_closed(a, b);
        EXPECT_NEAR(mom::inverse_distance_integral(a, b), closed, 1e-12 * closed) << "gap " << gap;
        EXPECT_NEAR(mom::inverse_distance_integral(b, a), closed, 1e-12 * closed) << "gap " << gap;
    }
}

TEST(Kernel3d, TwoPointsPerSideAtLargeRatios)
{
    // two points per side from a ratio of about 890 half-widths, three just below
    const auto a = rectangle(2, 0, 0, 0.2, 0, 0.2);
    for (double gap : {85.0, 95.0}) {
        const auto b = rectangle(2, gap, 0.05, 0.25, -0.1, 0.1);
        const double reference = mom::inverse_distance_gauss(a, b, 16);
        EXPECT_NEAR(mom::inverse_distance_integral(a, b), reference, 1e-12 * reference) << "gap " << gap;
    }
}

TEST(Kernel3d, ElongatedPairsMixClosedFormAndGauss)
{
    // coplanar strips side by side, a short plate next to a long strip, a wall under the end
    // of a long plate and a small plate above a long wall, whose far sides take Gauss-Legendre
    expect_integral(rectangle(2, 0, 0, 20, 0, 0.2), rectangle(2, 0, 3, 25, 1.4, 1.6));
    expect_integral(rectangle(2, 0, 0, 20, 0, 0.3), rectangle(2, 0, 8.0, 8.4, 2.0, 2.3));
    expect_integral(rectangle(2, 0, 0, 30, 0, 0.5), rectangle(0, 29.0, -0.2, 0.7, -2.5, -1.5));
    expect_integral(rectangle(0, 0, 0, 20, 0, 0.3), rectangle(2, 4.0, 1.0, 1.2, 7.0, 7.5));
}

TEST(Kernel3d, RejectsDegenerateRectangle)
{
    const auto good = rectangle(2, 0, 0, 1, 0, 1);
    const mom::Rectangle bad[] = {
        rectangle(2, 0, 0, 0, 0, 1),
        rectangle(2, 0, 0, 1, 0.5, 0.5),
        rectangle(2, 0, 1, 0, 0, 1),
        rectangle(2, 0, 0, std::nan(""), 0, 1),
        rectangle(2, std::numeric_limits<double>::infinity(), 0, 1, 0, 1),
        rectangle(3, 0, 0, 1, 0, 1),
        rectangle(-1, 0, 0, 1, 0, 1),
    };
    for (const auto& rectangle : bad) {
        EXPECT_THROW(mom::inverse_distance_integral(rectangle, good), std::invalid_argument);
        EXPECT_THROW(mom::inverse_distance_closed(good, rectangle), std::invalid_argument);
        EXPECT_THROW(mom::inverse_distance_gauss(rectangle, good, 4), std::invalid_argument);
    }
    EXPECT_THROW(rectangle(3, 0, 0, 1, 0, 1).centre(), std::invalid_argument);
}

TEST(Kernel3d, RejectsGaussPointCountOutOfRange)
{
    const auto a = rectangle(2, 0, 0, 1, 0, 1);
    const auto b = rectangle(2, 5, 0, 1, 0, 1);
    EXPECT_THROW(mom::inverse_distance_gauss(a, b, 0), std::invalid_argument);
    EXPECT_THROW(mom::inverse_distance_gauss(a, b, 33), std::invalid_argument);
    EXPECT_NO_THROW(mom::inverse_distance_gauss(a, b, 32));
}

TEST(Kernel3d, GaussOnCoincidentNodesFails)
{
    // the rule puts nodes of a rectangle with itself on top of each other
    const auto a = rectangle(2, 0, 0, 1, 0, 1);
    EXPECT_THROW(mom::inverse_distance_gauss(a, a, 3), std::domain_error);
}

TEST(Kernel3d, CoplanarStripsOnOneLineOfNodes)
{
    // a thin edge panel and a longer one beside it on a cube face, whose Gauss nodes share lines;
    // a rule that mixed Gauss and the closed form per side gave 7.50e-6 here
    bnc::mom::Rectangle corner;
    corner.normal = 0;
    corner.low[0] = 0.0;
    corner.high[0] = 0.0245;
    corner.low[1] = 0.9755;
    corner.high[1] = 1.0;
    bnc::mom::Rectangle strip = corner;
    strip.low[1] = 0.5;
    strip.high[1] = 0.7939;
    const double reference = bnc::mom::inverse_distance_gauss(corner, strip, 32);
    EXPECT_NEAR(bnc::mom::inverse_distance_closed(corner, strip), reference, 1e-10 * reference);
    EXPECT_NEAR(bnc::mom::inverse_distance_integral(corner, strip), reference, 1e-10 * reference);
}

#include "mom/solver3d.hpp"

namespace {

bnc::mom::Block box(double x0, double x1, double y0, double y1, double z0, double z1)
{
    bnc::mom::Block block;
    block.low[0] = x0;
    block.high[0] = x1;
    block.low[1] = y0;
    block.high[1] = y1;
    block.low[2] = z0;
    block.high[2] = z1;
    return block;
}

bnc::mom::Structure crossing(std::vector<bnc::geometry::Region> medium)
{
    bnc::mom::Structure structure;
    structure.name = "crossing";
    structure.medium = std::move(medium);
    structure.conductors = {box(-1.0, 1.0, -0.2, 0.2, 1.0, 1.4), box(-0.2, 0.2, -1.0, 1.0, 2.0, 2.4)};
    return structure;
}

const double infinity = std::numeric_limits<double>::infinity();

}

TEST(Solver3d, TabulatedFarImagesMatchExactIntegration)
{
    // a two-region stack whose series is long enough to put images in the tables
    const auto structure = crossing({{0.0, 1.8, 4.0}, {1.8, infinity, 7.5}});
    const auto panels = bnc::mom::make_panels_3d(structure, 1.5);
    bnc::mom::Options3d exact;
    exact.tabulate_far = false;
    const Eigen::MatrixXd tabulated = bnc::mom::kernel_matrix_3d(panels, structure, {});
    const Eigen::MatrixXd integrated = bnc::mom::kernel_matrix_3d(panels, structure, exact);
    EXPECT_LT((tabulated - integrated).cwiseAbs().maxCoeff(), 1e-6 * integrated.cwiseAbs().maxCoeff());
}

TEST(Solver3d, PanelCapJustPastItsLimitFails)
{
    const auto structure = crossing({{0.0, infinity, 4.0}});
    const auto converged = bnc::mom::solve_3d(structure);
    bnc::mom::Options3d options;
    options.max_panels = converged.panels - 1;
    EXPECT_THROW(bnc::mom::solve_3d(structure, options), bnc::mom::Error);
    options.max_panels = converged.panels;
    EXPECT_NO_THROW(bnc::mom::solve_3d(structure, options));
}

TEST(Solver3d, LevelCountJustPastItsLimitFails)
{
    const auto structure = crossing({{0.0, infinity, 4.0}});
    const auto converged = bnc::mom::solve_3d(structure);
    ASSERT_GE(converged.levels, 2);
    bnc::mom::Options3d options;
    options.max_levels = converged.levels - 1;
    EXPECT_THROW(bnc::mom::solve_3d(structure, options), bnc::mom::Error);
}

TEST(Solver3d, RejectsBadStructures)
{
    auto free = crossing({{0.0, 1.8, 4.0}, {1.8, infinity, 7.5}});
    free.ground_plane = false;
    EXPECT_THROW(bnc::mom::solve_3d(free), bnc::mom::Error);
    auto crossing_interface = crossing({{0.0, 1.2, 4.0}, {1.2, infinity, 7.5}});
    EXPECT_THROW(bnc::mom::solve_3d(crossing_interface), bnc::mom::Error);
    auto touching = crossing({{0.0, infinity, 4.0}});
    touching.conductors[1].low[2] = 1.4;
    EXPECT_THROW(bnc::mom::solve_3d(touching), bnc::mom::Error);
    auto grounded = crossing({{0.0, infinity, 4.0}});
    grounded.conductors[0].low[2] = 0.0;
    EXPECT_THROW(bnc::mom::solve_3d(grounded), bnc::mom::Error);

    // panels made for two regions cannot be assembled in one
    const auto layered = crossing({{0.0, 1.8, 4.0}, {1.8, infinity, 7.5}});
    EXPECT_THROW(bnc::mom::kernel_matrix_3d(bnc::mom::make_panels_3d(layered, 1.2), crossing({{0.0, infinity, 4.0}}), {}),
                 bnc::mom::Error);
}

TEST(Solver3d, ParallelPlateOverGroundByHand)
{
    // a thin plate of 5 um square 0.1 um over the ground plane: eps A / d = 8.854 * 25 / 0.1
    // = 2213.5 aF, times the edge fringe of the thin-plate formula of the thesis on interconnect
    // capacitance, Section 3.2.1 (Eq. 3.2), taken once for each direction of the square:
    // 1 + 2 * 2h / (pi w) (1 + ln(pi w / h)) = 1.154 at w / h = 50, corners neglected
    bnc::mom::Structure plate;
    plate.name = "plate";
    plate.medium = {{0.0, infinity, 1.0}};
    plate.conductors = {box(0, 5, 0, 5, 0.1, 0.1)};
    const double by_hand = bnc::geometry::vacuum_permittivity_af_per_um * 25.0 / 0.1;
    EXPECT_NEAR(by_hand, 2213.5, 0.1);
    const auto result = bnc::mom::solve_3d(plate);
    const double fringe = 1.0 + 2.0 * 2.0 / (M_PI * 50.0) * (1.0 + std::log(M_PI * 50.0));
    EXPECT_NEAR(fringe, 1.154, 1e-3);
    EXPECT_NEAR(result.capacitance.ground(0) / by_hand, fringe, 0.03);
}

TEST(Solver3d, ThreeRegionsReduceToTwoAndTwoToOne)
{
    const auto three = crossing({{0.0, 1.8, 4.0}, {1.8, 3.0, 7.5}, {3.0, infinity, 7.5}});
    const auto two = crossing({{0.0, 1.8, 4.0}, {1.8, infinity, 7.5}});
    const auto panels = bnc::mom::make_panels_3d(two, 1.2);
    const Eigen::MatrixXd of_three = bnc::mom::kernel_matrix_3d(panels, three, {});
    const Eigen::MatrixXd of_two = bnc::mom::kernel_matrix_3d(panels, two, {});
    EXPECT_LT((of_three - of_two).cwiseAbs().maxCoeff(), 1e-8 * of_two.cwiseAbs().maxCoeff());

    // the panels carry their region, so each medium gets its own
    const auto flat = crossing({{0.0, 1.8, 4.1}, {1.8, infinity, 4.1}});
    const auto one = crossing({{0.0, infinity, 4.1}});
    const Eigen::MatrixXd of_flat = bnc::mom::kernel_matrix_3d(bnc::mom::make_panels_3d(flat, 1.2), flat, {});
    const Eigen::MatrixXd of_one = bnc::mom::kernel_matrix_3d(bnc::mom::make_panels_3d(one, 1.2), one, {});
    EXPECT_LT((of_flat - of_one).cwiseAbs().maxCoeff(), 1e-12 * of_one.cwiseAbs().maxCoeff());
}

TEST(Solver3d, GenerationCountJustPastItsLimitFails)
{
    const auto structure = crossing({{0.0, 1.8, 4.0}, {1.8, infinity, 7.5}});
    const auto panels = bnc::mom::make_panels_3d(structure, 1.2);
    int generations = 0;
    bnc::mom::kernel_matrix_3d(panels, structure, {}, &generations);
    ASSERT_GT(generations, 3);
    bnc::mom::Options3d options;
    options.max_generations = generations - 1;
    EXPECT_THROW(bnc::mom::kernel_matrix_3d(panels, structure, options), bnc::mom::Error);
    options.max_generations = generations;
    EXPECT_NO_THROW(bnc::mom::kernel_matrix_3d(panels, structure, options));
}
