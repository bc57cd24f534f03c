#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <random>

#include "kronrod.hpp"
#include "mom/chebyshev.hpp"
#include "mom/segment_integral.hpp"

using namespace bnc;

namespace {

double adaptive_log_integral(const mom::Segment& a, const mom::Segment& b)
{
    const double a_length = a.length();
    const double b_length = b.length();
    auto inner = [&](double s) {
        const Eigen::Vector2d point = a.start + (s / a_length) * (a.end - a.start);
        auto integrand = [&](double t) {
            const Eigen::Vector2d source = b.start + (t / b_length) * (b.end - b.start);
            return std::log((point - source).squaredNorm());
        };
        // split at the foot of the point on b, where the core is sharpest
        const double foot = (point - b.start).dot(b.end - b.start) / b_length;
        if (foot <= 0 || foot >= b_length)
            return adaptive_kronrod(integrand, 0, b_length, 1e-11, 40);
        return adaptive_kronrod(integrand, 0, foot, 1e-11, 40) + adaptive_kronrod(integrand, foot, b_length, 1e-11, 40);
    };
    return adaptive_kronrod(inner, 0, a_length, 1e-10, 30);
}

mom::Segment segment(double x0, double y0, double x1, double y1)
{
    return {Eigen::Vector2d(x0, y0), Eigen::Vector2d(x1, y1)};
}

void expect_integral(const mom::Segment& a, const mom::Segment& b)
{
    const double expected = adaptive_log_integral(a, b);
    const double closed = mom::log_integral_closed(a, b);
    const double scale = std::max(1.0, std::abs(expected));
    EXPECT_NEAR(closed, expected, 1e-9 * scale);
    EXPECT_NEAR(mom::log_integral_closed(b, a), closed, 1e-12 * scale);
    EXPECT_NEAR(mom::log_integral(a, b), expected, 1e-9 * scale);
}

}

TEST(Chebyshev, ThreeSubsections)
{
    // roots of T2 are +-cos(pi/4)
    const auto boundaries = mom::chebyshev_boundaries(2.0, 3);
    ASSERT_EQ(boundaries.size(), 4u);
    EXPECT_DOUBLE_EQ(boundaries[0], 0.0);
    EXPECT_NEAR(boundaries[1], 1.0 - std::sqrt(0.5), 1e-15);
    EXPECT_NEAR(boundaries[2], 1.0 + std::sqrt(0.5), 1e-15);
    EXPECT_DOUBLE_EQ(boundaries[3], 2.0);
}

TEST(Chebyshev, FourSubsections)
{
    // roots of T3 are 0 and +-cos(pi/6) = +-0.8660254
    const auto boundaries = mom::chebyshev_boundaries(1.0, 4);
    ASSERT_EQ(boundaries.size(), 5u);
    EXPECT_NEAR(boundaries[1], 0.5 * (1.0 - 0.8660254037844386), 1e-15);
    EXPECT_NEAR(boundaries[2], 0.5, 1e-15);
    EXPECT_NEAR(boundaries[3], 0.5 * (1.0 + 0.8660254037844386), 1e-15);
    EXPECT_DOUBLE_EQ(boundaries[4], 1.0);
}

TEST(Chebyshev, OneAndTwoSubsections)
{
    EXPECT_EQ(mom::chebyshev_boundaries(3.0, 1), (std::vector<double>{0.0, 3.0}));
    const auto two = mom::chebyshev_boundaries(3.0, 2);
    ASSERT_EQ(two.size(), 3u);
    EXPECT_NEAR(two[1], 1.5, 1e-15);
}

TEST(Chebyshev, RejectsNoSubsectionOrLength)
{
    EXPECT_THROW(mom::chebyshev_boundaries(1.0, 0), std::invalid_argument);
    EXPECT_THROW(mom::chebyshev_boundaries(0.0, 3), std::invalid_argument);
    EXPECT_THROW(mom::chebyshev_boundaries(std::nan(""), 3), std::invalid_argument);
}

TEST(SegmentIntegral, Parallel)
{
    expect_integral(segment(0, 0, 1, 0), segment(0.3, 0.5, 2.0, 0.5));
    expect_integral(segment(0, 0, 1, 0), segment(2.0, 0.25, 0.3, 0.25));
}

TEST(SegmentIntegral, Perpendicular)
{
    expect_integral(segment(0, 0, 1, 0), segment(1.5, 0.2, 1.5, 1.1));
    expect_integral(segment(0, 0, 1, 0), segment(0.4, -0.7, 0.4, -0.1));
}

TEST(SegmentIntegral, Oblique)
{
    expect_integral(segment(0, 0, 1, 0), segment(1.2, 0.3, 2.0, 1.5));
    expect_integral(segment(-0.3, 0.2, 0.9, 0.7), segment(0.1, -0.8, 1.3, -0.2));
}

TEST(SegmentIntegral, Touching)
{
    // corner of a rectangle, a slanted wall meeting a top, and an end on the other's inside
    expect_integral(segment(0, 0, 1, 0), segment(1, 0, 1, 0.4));
    expect_integral(segment(0, 0, 0.6, 0), segment(0.6, 0, 0.8, 0.5));
    expect_integral(segment(0, 0, 1, 0), segment(0.4, 0, 0.4, 0.6));
    expect_integral(segment(0, 0, 1, 0), segment(1, 0, 2.5, 0));
}

TEST(SegmentIntegral, CornerClosedByRounding)
{
    // a wall and a top that meet at a corner up to the last bit, as an interface image leaves them
    const auto wall = segment(0.5, 2.8571762239271874, 0.5, 2.8899999999999997);
    const auto top = segment(0.5, 2.8900000000000006, 0.4665063509461097, 2.8900000000000006);
    const double value = mom::log_integral(wall, top);
    EXPECT_TRUE(std::isfinite(value));
    EXPECT_NEAR(value, mom::log_integral(wall, segment(0.5, 2.89, 0.4665063509461097, 2.89)), 1e-12);
}

TEST(SegmentIntegral, Coincident)
{
    // L^2 (ln L^2 - 3) for a segment with itself
    const auto a = segment(0.2, 0.1, 0.9, 0.5);
    const double length = a.length();
    EXPECT_NEAR(mom::log_integral_closed(a, a), length * length * (std::log(length * length) - 3.0), 1e-14);
    expect_integral(a, a);
    expect_integral(segment(0, 0, 1, 0), segment(1, 0, 0, 0));
    expect_integral(segment(0, 0, 1, 0), segment(0.5, 0, 1.7, 0));
}

TEST(SegmentIntegral, Crossing)
{
    expect_integral(segment(0, 0, 1, 0), segment(0.5, -0.5, 0.5, 0.5));
    expect_integral(segment(-1, -1, 1, 1), segment(-1, 1, 1, -1));
}

TEST(SegmentIntegral, DistantPairAgreesBetweenClosedFormAndGauss)
{
    // far pairs are where the closed form cancels digits; both must still agree
    const auto a = segment(0, 0, 0.01, 0);
    const auto b = segment(3.0, 2.0, 3.0, 2.05);
    const double gauss = mom::log_integral_gauss(a, b, 8);
    EXPECT_NEAR(mom::log_integral_closed(a, b), gauss, 1e-10 * std::abs(gauss));
    // the distance picks fewer points for this pair, whose error bound is 1e-13
    EXPECT_NEAR(mom::log_integral(a, b), gauss, 1e-13 * std::abs(gauss));
    expect_integral(segment(0, 0, 1, 0), segment(6, 1, 7, 1.5));
}

TEST(SegmentIntegral, RejectsPointSegment)
{
    EXPECT_THROW(mom::log_integral(segment(0, 0, 0, 0), segment(1, 0, 2, 0)), std::invalid_argument);
}

#include "mom/excitation.hpp"
#include "mom/solver.hpp"

namespace {

// a Maxwell matrix as a physical system gives it: negative couplings, positive ground
Eigen::MatrixXd random_maxwell(int n, unsigned seed)
{
    std::mt19937 generator(seed);
    auto uniform = [&] { return (generator() + 0.5) / 4294967296.0; };
    Eigen::MatrixXd maxwell = Eigen::MatrixXd::Zero(n, n);
    for (int i = 0; i < n; ++i)
        for (int j = i + 1; j < n; ++j)
            maxwell(i, j) = maxwell(j, i) = -(1.0 + 40.0 * uniform());
    for (int i = 0; i < n; ++i)
        maxwell(i, i) = -maxwell.row(i).sum() + 10.0 + 50.0 * uniform();
    return maxwell;
}

mom::Layers oxide()
{
    return {{}, {4.1}};
}

geometry::Section row_of_traces(int count, double width, double gap)
{
    geometry::Section section;
    section.name = "row";
    section.medium = {{0.0, std::numeric_limits<double>::infinity(), 4.1}};
    for (int k = 0; k < count; ++k)
        section.traces.push_back({"Metal1", k * (width + gap), width, 1.48, 0.42});
    return section;
}

geometry::Section thin_plate(double width, double height)
{
    geometry::Section section;
    section.name = "plate";
    section.medium = {{0.0, std::numeric_limits<double>::infinity(), 1.0}};
    section.traces.push_back({"plate", 0.0, width, height, 0.0});
    return section;
}

}

TEST(Excitation, EvenOddMatchesUnitForTwoToTen)
{
    for (int n = 2; n <= 10; ++n) {
        const Eigen::MatrixXd maxwell = random_maxwell(n, 17u + n);
        const Eigen::MatrixXd charges = maxwell * mom::even_odd_patterns(n);
        const auto even_odd = mom::from_even_odd(charges);
        const auto unit = geometry::from_maxwell(maxwell);
        EXPECT_LE((even_odd.maxwell - unit.maxwell).cwiseAbs().maxCoeff(), 1e-9 * maxwell.cwiseAbs().maxCoeff())
            << "n = " << n;
        EXPECT_LE((even_odd.ground - unit.ground).cwiseAbs().maxCoeff(), 1e-9 * maxwell.cwiseAbs().maxCoeff());
    }
}

TEST(Excitation, TwoConductorsUseOppositePotentials)
{
    // the general rule would raise both, which is the even mode again
    const Eigen::MatrixXd patterns = mom::even_odd_patterns(2);
    EXPECT_EQ(patterns.col(1), Eigen::Vector2d(1, -1));

    Eigen::MatrixXd maxwell(2, 2);
    maxwell << 30, -12, -12, 25;
    const auto result = mom::from_even_odd(maxwell * patterns);
    EXPECT_NEAR(result.coupling(0, 1), 12.0, 1e-12);
    EXPECT_NEAR(result.ground(0), 18.0, 1e-12);
    EXPECT_NEAR(result.ground(1), 13.0, 1e-12);
}

TEST(Excitation, PatternsHaveOneRowPerConductor)
{
    for (int n = 1; n <= 10; ++n)
        EXPECT_EQ(mom::even_odd_patterns(n).rows(), n) << "n = " << n;

    const Eigen::MatrixXd two = mom::even_odd_patterns(2);
    ASSERT_EQ(two.rows(), 2);
    ASSERT_EQ(two.cols(), 2);
    EXPECT_EQ(two, (Eigen::Matrix2d() << 1, 1, 1, -1).finished());
}

TEST(Excitation, FourConductorsUseSeparateEquations)
{
    // the summed equations of the general rule are dependent for four conductors
    const Eigen::MatrixXd patterns = mom::even_odd_patterns(4);
    ASSERT_EQ(patterns.cols(), 4);
    const Eigen::MatrixXd maxwell = random_maxwell(4, 5u);
    const auto result = mom::from_even_odd(maxwell * patterns);
    EXPECT_NEAR(result.coupling(2, 3), -maxwell(2, 3), 1e-9);
}

TEST(Excitation, RejectsChargesOfTheWrongShape)
{
    EXPECT_THROW(mom::from_even_odd(Eigen::MatrixXd::Ones(3, 2)), std::invalid_argument);
    EXPECT_THROW(mom::even_odd_patterns(0), std::invalid_argument);
}

TEST(MomentMethod, EvenOddMatchesUnitOnTracesForTwoToTen)
{
    for (int n = 2; n <= 10; ++n) {
        const auto section = row_of_traces(n, 0.16, 0.18);
        const auto result = mom::solve_panels(mom::make_panels(section, 3.0), n, oxide());
        const double scale = result.unit.maxwell.diagonal().maxCoeff();
        EXPECT_LE((result.capacitance.maxwell - result.unit.maxwell).cwiseAbs().maxCoeff(), 1e-9 * scale)
            << "n = " << n;
    }
}

TEST(MomentMethod, KernelIsSymmetricPositiveDefinite)
{
    auto section = row_of_traces(3, 0.3, 0.2);
    section.traces[2].width_um = 1.1;
    const auto panels = mom::make_panels(section, 4.0);
    const Eigen::MatrixXd kernel = mom::kernel_matrix(panels, oxide(), {});
    EXPECT_EQ((kernel - kernel.transpose()).cwiseAbs().maxCoeff(), 0.0);
    const Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> eigen(kernel);
    EXPECT_GT(eigen.eigenvalues().minCoeff(), 0.0);

    const auto result = mom::solve_panels(panels, 3, oxide());
    const Eigen::MatrixXd& maxwell = result.unit.maxwell;
    EXPECT_LE((maxwell - maxwell.transpose()).cwiseAbs().maxCoeff(), 1e-9 * maxwell.maxCoeff());
}

TEST(MomentMethod, PanelsFollowChebyshevRootsOnEachSide)
{
    const auto section = row_of_traces(1, 0.42, 1.0);
    const auto panels = mom::make_panels(section, 3.0);
    // width and thickness are equal, so each side has ceil(3) = 3 subsections
    ASSERT_EQ(panels.size(), 12u);
    EXPECT_NEAR(panels[0].segment.length(), 0.42 * 0.5 * (1 - std::sqrt(0.5)), 1e-12);
    EXPECT_NEAR(panels[1].segment.length(), 0.42 * std::sqrt(0.5), 1e-12);
    EXPECT_EQ(panels[11].segment.end, panels[0].segment.start);
}

TEST(MomentMethod, TrapezoidPanelsCloseTheOutline)
{
    auto section = row_of_traces(1, 0.6, 1.0);
    section.traces[0].wall_angle_deg = 75;
    const auto panels = mom::make_panels(section, 3.0);
    const double inset = 0.42 / std::tan(75.0 * M_PI / 180.0);
    double perimeter = 0;
    for (std::size_t k = 0; k < panels.size(); ++k) {
        perimeter += panels[k].segment.length();
        EXPECT_EQ(panels[k].segment.end, panels[(k + 1) % panels.size()].segment.start);
    }
    EXPECT_NEAR(perimeter, 0.6 + (0.6 - 2 * inset) + 2 * 0.42 / std::sin(75.0 * M_PI / 180.0), 1e-12);
}

TEST(MomentMethod, SlantedWallsApproachTheRectangle)
{
    // a wall a hundredth of a degree off vertical moves the capacitance by far less than the tolerance,
    // and a steeper slant takes charge off the top corners
    const auto rectangle = mom::solve(row_of_traces(2, 0.3, 0.25));
    auto almost = row_of_traces(2, 0.3, 0.25);
    auto slanted = almost;
    for (auto& trace : almost.traces)
        trace.wall_angle_deg = 89.99;
    for (auto& trace : slanted.traces)
        trace.wall_angle_deg = 80;
    const auto near = mom::solve(almost);
    const auto far = mom::solve(slanted);
    EXPECT_NEAR(near.capacitance.ground(0) / rectangle.capacitance.ground(0), 1.0, 5e-4);
    EXPECT_NEAR(near.capacitance.coupling(0, 1) / rectangle.capacitance.coupling(0, 1), 1.0, 5e-4);
    EXPECT_LT(far.capacitance.coupling(0, 1), rectangle.capacitance.coupling(0, 1));
    EXPECT_LT(far.capacitance.ground(0), rectangle.capacitance.ground(0));
}

TEST(MomentMethod, LevelCountJustPastItsLimitFails)
{
    const auto section = row_of_traces(2, 0.16, 0.18);
    const auto converged = mom::solve(section);
    ASSERT_GE(converged.levels, 2);
    EXPECT_LT(converged.last_change, 5e-4);

    mom::Options options;
    options.max_levels = converged.levels - 1;
    EXPECT_THROW(mom::solve(section, options), mom::Error);
    options.max_levels = converged.levels;
    EXPECT_NO_THROW(mom::solve(section, options));
}

TEST(MomentMethod, RejectsFourRegionsAndBadSection)
{
    auto section = row_of_traces(1, 0.16, 0.18);
    section.medium = {{0.0, 0.4, 8.85}, {0.4, 0.8, 3.95}, {0.8, 0.84, 6.5},
                      {0.84, std::numeric_limits<double>::infinity(), 4.1}};
    EXPECT_THROW(mom::solve(section), mom::Error);
    auto empty = row_of_traces(1, 0.16, 0.18);
    empty.traces.clear();
    EXPECT_THROW(mom::solve(empty), std::exception);
}

TEST(MomentMethod, WidePlateAgainstThinPlateFormula)
{
    // the thesis on interconnect capacitance, Section 3.2.1, Eq. (3.2), in vacuum:
    // C / eps = w / h (1 + 2h / (pi w) (1 + ln(pi w / h))) = 1005.763 at w / h = 1000
    const double ratio = 1000.0;
    const double formula = ratio * (1.0 + 2.0 / (M_PI * ratio) * (1.0 + std::log(M_PI * ratio)));
    EXPECT_NEAR(formula, 1005.763, 1e-3);

    const auto result = mom::solve(thin_plate(ratio * 0.5, 0.5));
    const double computed = result.capacitance.ground(0) / geometry::vacuum_permittivity_af_per_um;
    EXPECT_NEAR(computed / formula, 1.0, 5e-4);
}

#include "mom/green.hpp"

namespace {

// the second computation: the spectral form G = (1 / pi) int_0^inf cos(k X) g(k; y, y') dk, where
// -(eps g')' + eps k^2 g = delta(y - y'), g(0) = 0 and g decays above, solved at each k as a
// linear system over the layers cut at the source height
double spectral_green(const mom::Layers& layers, const Eigen::Vector2d& observation, const Eigen::Vector2d& source)
{
    std::vector<double> heights{0.0};
    for (double h : layers.interface_um)
        heights.push_back(h);
    heights.push_back(source.y());
    std::sort(heights.begin(), heights.end());
    heights.erase(std::unique(heights.begin(), heights.end()), heights.end());

    const int pieces = static_cast<int>(heights.size());
    auto permittivity = [&](int piece) {
        const double middle = piece + 1 < pieces ? 0.5 * (heights[piece] + heights[piece + 1]) : heights[piece] + 1.0;
        int region = 0;
        while (region + 1 < layers.regions() && middle > layers.interface_um[region])
            ++region;
        return layers.permittivity[region];
    };

    // piece p below the top: g = a_p exp(-k (hi - y)) + b_p exp(-k (y - lo)); the top piece has b only
    auto profile = [&](double k) {
        const int unknowns = 2 * (pieces - 1) + 1;
        Eigen::MatrixXd system = Eigen::MatrixXd::Zero(unknowns, unknowns);
        Eigen::VectorXd right = Eigen::VectorXd::Zero(unknowns);
        auto a = [](int p) { return 2 * p; };
        auto b = [&](int p) { return p + 1 < pieces ? 2 * p + 1 : 2 * p; };
        auto decay = [&](int p) { return std::exp(-k * (heights[p + 1] - heights[p])); };

        int row = 0;
        system(row, a(0)) = decay(0);
        system(row++, b(0)) = 1;
        for (int p = 0; p + 1 < pieces; ++p) {
            const int q = p + 1;
            const bool top = q + 1 == pieces;
            system(row, a(p)) = 1;
            system(row, b(p)) = decay(p);
            if (!top)
                system(row, a(q)) = -decay(q);
            system(row++, b(q)) = -1;

            system(row, a(p)) = permittivity(p) * k;
            system(row, b(p)) = -permittivity(p) * k * decay(p);
            if (!top)
                system(row, a(q)) = -permittivity(q) * k * decay(q);
            system(row, b(q)) = permittivity(q) * k;
            right(row++) = heights[q] == source.y() ? 1.0 : 0.0;
        }
        const Eigen::VectorXd solution = system.fullPivLu().solve(right);

        int p = 0;
        while (p + 1 < pieces && observation.y() > heights[p + 1])
            ++p;
        if (p + 1 == pieces)
            return solution(b(p)) * std::exp(-k * (observation.y() - heights[p]));
        return solution(a(p)) * std::exp(-k * (heights[p + 1] - observation.y()))
               + solution(b(p)) * std::exp(-k * (observation.y() - heights[p]));
    };

    const double across = observation.x() - source.x();
    const double rise = std::abs(observation.y() - source.y());
    const double reach = 40.0 / std::max(rise, 0.05);
    auto integrand = [&](double k) { return k == 0 ? 0.0 : std::cos(k * across) * profile(k) / M_PI; };

    // pieces of one period keep the oscillation within each adaptive rule
    const double period = 2.0 * M_PI / std::max(std::abs(across), 1.0);
    double total = 0;
    for (double from = 0; from < reach; from += period)
        total += adaptive_kronrod(integrand, from, std::min(from + period, reach), 1e-12, 30);
    return total;
}

double relative(double value, double expected) { return std::abs(value - expected) / std::abs(expected); }

struct Point {
    double x, y;
    int region;
};

void expect_spectral(const mom::Layers& layers, const Point& observation, const Point& source)
{
    const Eigen::Vector2d at(observation.x, observation.y);
    const Eigen::Vector2d from(source.x, source.y);
    const double series = mom::green_function(layers, at, observation.region, from, source.region);
    EXPECT_LT(relative(series, spectral_green(layers, at, from)), 1e-7)
        << "observation (" << observation.x << ", " << observation.y << ") source (" << source.x << ", " << source.y
        << ")";
}

}

TEST(GreenFunction, HomogeneousIsTheGroundImagePair)
{
    const mom::Layers layers{{}, {4.1}};
    const Eigen::Vector2d at(0.7, 1.3), from(0.1, 0.5);
    const double closed = (std::log(0.36 + 1.8 * 1.8) - std::log(0.36 + 0.8 * 0.8)) / (4.0 * M_PI * 4.1);
    EXPECT_NEAR(mom::green_function(layers, at, 0, from, 0), closed, 1e-14);
    EXPECT_LT(relative(spectral_green(layers, at, from), closed), 1e-8);
}

TEST(GreenFunction, TwoLayersAgainstSpectralForm)
{
    // the media of the thesis's Appendix B, Example 2
    const mom::Layers layers{{1.07}, {4.0, 7.5}};
    expect_spectral(layers, {0.3, 0.6, 0}, {0.0, 0.38, 0});
    expect_spectral(layers, {1.2, 2.9, 1}, {0.0, 0.6, 0});
    expect_spectral(layers, {0.5, 0.4, 0}, {0.0, 2.37, 1});
    expect_spectral(layers, {2.0, 3.5, 1}, {0.3, 2.37, 1});
    expect_spectral(layers, {0.4, 1.07, 0}, {0.0, 0.6, 0});
    expect_spectral(layers, {0.4, 1.07, 1}, {0.0, 2.0, 1});
    expect_spectral(layers, {0.4, 0.5, 0}, {0.0, 1.07, 0});
}

TEST(GreenFunction, ThreeLayersAgainstSpectralForm)
{
    // a thick oxide, a thin nitride cap and air, as over the top metals
    const mom::Layers layers{{1.0, 1.4}, {4.16, 6.6, 1.0}};
    expect_spectral(layers, {0.3, 0.7, 0}, {0.0, 0.5, 0});
    expect_spectral(layers, {0.3, 1.2, 1}, {0.0, 0.5, 0});
    expect_spectral(layers, {0.3, 2.2, 2}, {0.0, 0.5, 0});
    expect_spectral(layers, {0.6, 0.3, 0}, {0.0, 1.2, 1});
    expect_spectral(layers, {0.6, 1.3, 1}, {0.0, 1.1, 1});
    expect_spectral(layers, {0.6, 2.0, 2}, {0.0, 1.1, 1});
    expect_spectral(layers, {0.2, 1.0, 0}, {0.0, 0.6, 0});
    expect_spectral(layers, {0.2, 1.4, 1}, {0.0, 0.6, 0});
    expect_spectral(layers, {0.5, 0.3, 0}, {0.0, 1.0, 0});
}

TEST(GreenFunction, Reciprocity)
{
    const mom::Layers layers{{1.0, 1.4}, {4.16, 6.6, 1.0}};
    const Eigen::Vector2d low(0.2, 0.6), middle(0.9, 1.25);
    EXPECT_LT(relative(mom::green_function(layers, low, 0, middle, 1), mom::green_function(layers, middle, 1, low, 0)),
              1e-10);
}

TEST(GreenFunction, ThreeLayersReduceToTwoAndTwoToOne)
{
    const Eigen::Vector2d at(0.4, 0.9), from(0.0, 0.3);
    const double three = mom::green_function({{1.0, 1.4}, {4.0, 7.5, 7.5}}, at, 0, from, 0);
    const double two = mom::green_function({{1.0}, {4.0, 7.5}}, at, 0, from, 0);
    EXPECT_LT(relative(three, two), 1e-12);

    const double flat_three = mom::green_function({{1.0, 1.4}, {4.1, 4.1, 4.1}}, at, 0, from, 0);
    const double flat_two = mom::green_function({{1.0}, {4.1, 4.1}}, at, 0, from, 0);
    const double one = mom::green_function({{}, {4.1}}, at, 0, from, 0);
    EXPECT_LT(relative(flat_three, one), 1e-12);
    EXPECT_LT(relative(flat_two, one), 1e-12);
}

TEST(GreenFunction, KernelOfThreeLayersReducesToTwo)
{
    auto section = row_of_traces(2, 0.3, 0.25);
    section.traces[1].bottom_um = 1.6;
    section.medium = {{0.0, 1.0, 4.0}, {1.0, 1.4, 7.5}, {1.4, std::numeric_limits<double>::infinity(), 7.5}};
    const auto panels = mom::make_panels(section, 3.0);
    const Eigen::MatrixXd three = mom::kernel_matrix(panels, mom::Layers::of(section), {});

    section.medium = {{0.0, 1.0, 4.0}, {1.0, std::numeric_limits<double>::infinity(), 7.5}};
    auto two_panels = mom::make_panels(section, 3.0);
    const Eigen::MatrixXd two = mom::kernel_matrix(two_panels, mom::Layers::of(section), {});
    EXPECT_LT((three - two).cwiseAbs().maxCoeff(), 1e-8 * two.cwiseAbs().maxCoeff());
}

TEST(ImageSeries, RemainingAmplitudeOfTheFirstGenerations)
{
    // Going up, both interfaces reflect 1/3 and transmit 4/3, and coming down to 1 um a wave is
    // reflected by -1/3 and transmitted by 2/3. The source and its ground image start the same
    // waves with opposite signs, and the waves that enter the air make no later generation.
    //   g = 0: 2 (1/3 + 4/3) at 1 um
    //   g = 1: 2 (1/9 + 4/9) back from the ground at 1 um, 2 (4/9 + 16/9) at 2 um
    //   g = 2: 2 (1/27 + 4/27) at 1 um, 2 (4/27 + 16/27) at 2 um, 2 (4/27 + 8/27) down at 1 um
    mom::ImageSeries series(mom::Layers{{1.0, 2.0}, {4.0, 2.0, 1.0}}, 0);
    EXPECT_NEAR(series.remaining_amplitude(0), 10.0 / 3, 1e-13);
    EXPECT_NEAR(series.remaining_amplitude(1), 50.0 / 9, 1e-13);
    EXPECT_NEAR(series.remaining_amplitude(2), 74.0 / 27, 1e-13);
}

TEST(GreenFunction, GenerationCountJustPastItsLimitFails)
{
    auto section = row_of_traces(1, 0.3, 0.25);
    section.traces[0].bottom_um = 1.0;
    section.traces[0].thickness_um = 0.4;
    section.medium = {{0.0, 1.0, 4.16}, {1.0, 1.4, 6.6}, {1.4, std::numeric_limits<double>::infinity(), 1.0}};
    const auto panels = mom::make_panels(section, 3.0);
    const auto layers = mom::Layers::of(section);
    int generations = 0;
    mom::kernel_matrix(panels, layers, {}, &generations);
    ASSERT_GT(generations, 4);

    mom::Options options;
    options.max_generations = generations - 1;
    EXPECT_THROW(mom::kernel_matrix(panels, layers, options), mom::Error);
    options.max_generations = generations;
    EXPECT_NO_THROW(mom::kernel_matrix(panels, layers, options));
}
