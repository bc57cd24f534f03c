#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <ostream>
#include <string>

#include "formula/self_formulas.hpp"
#include "formula/self_report.hpp"
#include "geometry/capacitance.hpp"
#include "geometry/section.hpp"
#include "kronrod.hpp"
#include "mom/solver.hpp"

using namespace bnc;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// jump of the cylindrical formula across w = t / 2 at h = 1 um, relative to Eq. (3.6)
double jump_at_half_thickness(double thickness_ratio)
{
    const double half = thickness_ratio / 2.0;
    const double narrow = formula::cylindrical(half * (1.0 - 1e-9), 1.0, thickness_ratio).total();
    const double wide = formula::cylindrical(half * (1.0 + 1e-9), 1.0, thickness_ratio).total();
    return narrow / wide - 1.0;
}

double map_parameter(double thickness_ratio)
{
    return formula::chang_map(1.0, 1.0, thickness_ratio).p;
}

// Schwarz-Christoffel integrand |dz / dzeta| in units of h / (pi sqrt(p)), on either side of the corners
double map_integrand(double s, double p) { return std::sqrt(std::abs((s - 1.0) * (s - p))) / s; }

// exact image of the top point half a width from the corner, by Newton on the top-face distance,
// whose slope is the map integrand
double exact_rho_b(double width_ratio, double thickness_ratio)
{
    const auto map = formula::chang_map(width_ratio, 1.0, thickness_ratio);
    const double target = std::sqrt(map.p) * M_PI * width_ratio / 2.0;
    double rho = std::max(map.rho_b, map.p * (1.0 + 1e-9));
    for (int step = 0; step < 100; ++step) {
        const double residual = formula::chang_top_face(rho, map.p) - target;
        if (std::abs(residual) < 1e-12 * target)
            return rho;
        rho = std::max(rho - residual / map_integrand(rho, map.p), 0.5 * (rho + map.p));
    }
    ADD_FAILURE() << "Newton did not settle at w/h = " << width_ratio << ", t/h = " << thickness_ratio;
    return not_a_number;
}

// relative change of Chang's formula from just below w / h = 5 to w / h = 5
double jump_at_five(double thickness_ratio)
{
    const double below = formula::chang(5.0 * (1.0 - 1e-12), 1.0, thickness_ratio).total();
    return formula::chang(5.0, 1.0, thickness_ratio).total() / below - 1.0;
}

// error of Chang's formula against the converged moment method in vacuum, at h = 1 um
double chang_against_moment_method(double width_ratio, double thickness_ratio)
{
    geometry::Section section;
    section.name = "chang";
    section.medium = {{0.0, std::numeric_limits<double>::infinity(), 1.0}};
    section.traces.push_back({"trace", 0.0, width_ratio, 1.0, thickness_ratio});
    geometry::check(section);
    const double reference = mom::solve(section).capacitance.ground(0);
    const double value = formula::homogeneous_af_per_um(formula::chang(width_ratio, 1.0, thickness_ratio), 1.0);
    return value / reference - 1.0;
}

}

TEST(SelfFormula, ParallelPlate)
{
    EXPECT_DOUBLE_EQ(formula::parallel_plate(3.0, 1.5, 0.4).total(), 2.0);
    EXPECT_DOUBLE_EQ(formula::homogeneous_af_per_um(formula::parallel_plate(3.0, 1.5, 0.4), 4.1),
                     8.8541878128 * 4.1 * 2.0);
}

TEST(SelfFormula, ThinPlate)
{
    // w / h = 2: 2 + (2 / pi) (1 + ln(2 pi))
    const double expected = 2.0 + 2.0 / M_PI * (1.0 + std::log(2.0 * M_PI));
    EXPECT_NEAR(expected, 3.806649, 1e-6);
    EXPECT_NEAR(formula::thin_plate(1.0, 0.5, 0.0).total(), expected, 1e-12);
}

TEST(SelfFormula, ChangParameterGivesTheThickness)
{
    for (double thickness_ratio : {1e-6, 0.1, 1.0, 10.0, 1000.0}) {
        const double p = map_parameter(thickness_ratio);
        const double b = 1.0 + thickness_ratio;
        EXPECT_NEAR((p + 1.0) / (2.0 * std::sqrt(p)), b, 1e-12 * b) << "t/h = " << thickness_ratio;
        EXPECT_NEAR(std::sqrt(p), b + std::sqrt(b * b - 1.0), 1e-12 * std::sqrt(p)) << "t/h = " << thickness_ratio;

        // side wall of the map, from the bottom corner at 1 to the top corner at p
        const double wall = adaptive_kronrod([p](double s) { return map_integrand(s, p); }, 1.0, p, 1e-14 * p, 40);
        EXPECT_NEAR(wall / (M_PI * std::sqrt(p)), thickness_ratio, 1e-6 * thickness_ratio)
            << "t/h = " << thickness_ratio;
    }
}

TEST(SelfFormula, ChangTopFaceIsTheMapIntegral)
{
    for (double thickness_ratio : {0.1, 1.0, 10.0}) {
        const double p = map_parameter(thickness_ratio);
        EXPECT_EQ(formula::chang_top_face(p, p), 0.0);
        for (double factor : {1.5, 10.0, 1000.0}) {
            const double rho = factor * p;
            const double integral = adaptive_kronrod([p](double s) { return map_integrand(s, p); }, p, rho, 1e-12 * rho, 40);
            EXPECT_NEAR(formula::chang_top_face(rho, p), integral, 1e-9 * rho)
                << "t/h = " << thickness_ratio << ", rho / p = " << factor;
        }
        EXPECT_THROW(formula::chang_top_face(p * (1.0 - 1e-12), p), formula::Error);
    }
    EXPECT_THROW(formula::chang_top_face(not_a_number, 2.0), formula::Error);
    EXPECT_THROW(formula::chang_top_face(3.0, not_a_number), formula::Error);
    EXPECT_THROW(formula::chang_top_face(3.0, 1.0), formula::Error);
}

TEST(SelfFormula, ChangTopFaceAsymptote)
{
    // g(rho) = rho - (p + 1) / 2 (1 + ln(4 rho / (p - 1))) + 2 sqrt(p) atanh(1 / sqrt(p)) + o(1)
    for (double thickness_ratio : {0.1, 1.0, 10.0}) {
        const double p = map_parameter(thickness_ratio);
        const auto asymptote = [p](double rho) {
            return rho - (p + 1.0) / 2.0 * (1.0 + std::log(4.0 * rho / (p - 1.0)))
                   + 2.0 * std::sqrt(p) * std::atanh(1.0 / std::sqrt(p));
        };
        double previous = std::numeric_limits<double>::infinity();
        for (double factor : {1e2, 1e3, 1e4, 1e5}) {
            const double remainder = std::abs(formula::chang_top_face(factor * p, p) - asymptote(factor * p));
            EXPECT_LT(remainder, 0.2 * previous) << "t/h = " << thickness_ratio << ", rho / p = " << factor;
            previous = remainder;
        }
        EXPECT_LT(previous, 1e-3) << "t/h = " << thickness_ratio;
    }
}

TEST(SelfFormula, ChangRhoPrimeIsTheAsymptoticRoot)
{
    for (double thickness_ratio : {0.1, 1.0, 10.0}) {
        double previous = std::numeric_limits<double>::infinity();
        for (double width_ratio : {50.0, 1e3, 1e5}) {
            const double rho_prime = formula::chang_map(width_ratio, 1.0, thickness_ratio).rho_prime;
            const double offset = std::abs(rho_prime / exact_rho_b(width_ratio, thickness_ratio) - 1.0);
            EXPECT_LT(offset, previous) << "t/h = " << thickness_ratio << ", w/h = " << width_ratio;
            previous = offset;
        }
        EXPECT_LT(previous, 1e-6) << "t/h = " << thickness_ratio;
    }
}

TEST(SelfFormula, ChangStepMovesTowardTheRoot)
{
    for (double thickness_ratio : {0.1, 1.0, 10.0})
        for (double width_ratio : {1.0, 2.0}) {
            const auto map = formula::chang_map(width_ratio, 1.0, thickness_ratio);
            const double target = std::sqrt(map.p) * M_PI * width_ratio / 2.0;
            const double root = exact_rho_b(width_ratio, thickness_ratio);
            EXPECT_LT(std::abs(formula::chang_top_face(map.rho_b, map.p) - target),
                      std::abs(formula::chang_top_face(map.rho_prime, map.p) - target))
                << "t/h = " << thickness_ratio << ", w/h = " << width_ratio;
            EXPECT_LT(std::abs(map.rho_b - root), std::abs(map.rho_prime - root))
                << "t/h = " << thickness_ratio << ", w/h = " << width_ratio;

            // the exact root moves the capacitance by up to 0.93% (t/h = 0.1, w/h = 1), inside the claimed 2%
            const double with_step = std::log(2.0 * map.rho_b) - map.log_r_a;
            const double with_root = std::log(2.0 * root) - map.log_r_a;
            EXPECT_NEAR(with_root / with_step, 1.0, 0.02) << "t/h = " << thickness_ratio << ", w/h = " << width_ratio;
        }
}

TEST(SelfFormula, ChangBottomPointIsTheAsymptoticImage)
{
    // the exact image of the bottom point half a width from the corner solves
    // integral from r to 1 of the map integrand = sqrt(p) pi w / (2h); in ln s the integrand is smooth
    for (double thickness_ratio : {0.1, 1.0, 10.0}) {
        double previous = std::numeric_limits<double>::infinity();
        for (double width_ratio : {1.0, 2.0, 10.0}) {
            const auto map = formula::chang_map(width_ratio, 1.0, thickness_ratio);
            const double target = std::sqrt(map.p) * M_PI * width_ratio / 2.0;
            const auto distance = [&](double log_r) {
                return adaptive_kronrod([&](double u) { return map_integrand(std::exp(u), map.p) * std::exp(u); }, log_r, 0.0,
                               1e-13 * target, 40);
            };
            double log_r = map.log_r_a;
            for (int step = 0; step < 50 && std::abs(distance(log_r) - target) > 1e-11 * target; ++step)
                log_r += (distance(log_r) - target) / (map_integrand(std::exp(log_r), map.p) * std::exp(log_r));
            ASSERT_NEAR(distance(log_r), target, 1e-10 * target);

            const double offset = std::abs(map.log_r_a - log_r);
            EXPECT_LT(offset, previous) << "t/h = " << thickness_ratio << ", w/h = " << width_ratio;
            previous = offset;
        }
        EXPECT_LT(previous, 1e-6) << "t/h = " << thickness_ratio;
    }
}

TEST(SelfFormula, ChangThinPlateLimit)
{
    // as t/h goes to 0, ln r_a -> -1 - pi w / (2h) and eta -> pi w / (2h) + 1, with errors of order sqrt(t/h)
    const double half_width = M_PI * 10.0 / 2.0;
    double previous_r_a = std::numeric_limits<double>::infinity();
    double previous_eta = std::numeric_limits<double>::infinity();
    for (double thickness_ratio : {1e-4, 1e-6, 1e-8, 1e-10}) {
        const auto map = formula::chang_map(10.0, 1.0, thickness_ratio);
        const double r_a_offset = std::abs(map.log_r_a + 1.0 + half_width);
        const double eta_offset = std::abs(map.eta - half_width - 1.0);
        EXPECT_LT(r_a_offset, 0.2 * previous_r_a) << "t/h = " << thickness_ratio;
        EXPECT_LT(eta_offset, 0.2 * previous_eta) << "t/h = " << thickness_ratio;
        previous_r_a = r_a_offset;
        previous_eta = eta_offset;
    }
    EXPECT_LT(previous_r_a, 1e-3);
    EXPECT_LT(previous_eta, 1e-3);

    // C / eps -> w/h + (2 / pi)(1 + ln(2 rho_b)), whose fringe meets Eq. (3.2) for wide plates
    double previous_gap = std::numeric_limits<double>::infinity();
    for (double width_ratio : {1.0, 10.0, 100.0, 1000.0}) {
        const auto map = formula::chang_map(width_ratio, 1.0, 1e-10);
        const auto terms = formula::chang(width_ratio, 1.0, 1e-10);
        EXPECT_NEAR(terms.fringe, 2.0 / M_PI * (1.0 + std::log(2.0 * map.rho_b)), 1e-4) << "w/h = " << width_ratio;
        const double gap = std::abs(terms.fringe - formula::thin_plate(width_ratio, 1.0, 0.0).fringe);
        EXPECT_LT(gap, previous_gap) << "w/h = " << width_ratio;
        previous_gap = gap;
    }
    // a factor 2 in ln(2 rho_b / r_a) or a lost -1 in ln r_a would leave 0.44 or 0.64
    EXPECT_LT(previous_gap, 1e-2);
}

TEST(SelfFormula, ChangJoinAtFive)
{
    // a step inside the claimed 2% accuracy does not contradict the thesis
    EXPECT_NEAR(jump_at_five(0.1), -0.00217, 1e-5);
    EXPECT_NEAR(jump_at_five(1.0), -0.00647, 1e-5);
    EXPECT_NEAR(jump_at_five(10.0), -0.00474, 1e-5);

    // the largest drop is where Delta turns from eta to p at w/h = 5
    double low = 1.0;
    double high = 3.0;
    for (int i = 0; i < 60; ++i) {
        const double middle = 0.5 * (low + high);
        const auto map = formula::chang_map(5.0, 1.0, middle);
        (map.eta > map.p ? low : high) = middle;
    }
    const double worst = jump_at_five(low);
    EXPECT_NEAR(low, 1.6782, 1e-4);
    EXPECT_NEAR(worst, -0.011735, 1e-6);
    for (int k = -600; k <= 400; ++k) {
        const double thickness_ratio = std::pow(10.0, k / 100.0);
        const double jump = jump_at_five(thickness_ratio);
        EXPECT_GE(jump, worst - 1e-9) << "t/h = " << thickness_ratio;
        EXPECT_NEAR(jump, 0.0, 0.02) << "t/h = " << thickness_ratio;
    }
}

TEST(SelfFormula, ChangValue)
{
    // w = 3 um, h = 1.5 um, t = 0.75 um, so w/h = 2 and t/h = 0.5
    // B = 1.5, 2 B^2 - 1 = 3.5, p = 3.5 + sqrt(3.5^2 - 1) = 3.5 + 3.354101966 = 6.854101966, sqrt(p) = 2.618033989
    // pi w / (2h) = 3.141592654, atanh(1 / sqrt(p)) = atanh(0.381966011) = 0.402359478
    // ln r_a = -1 - 3.141592654 - (7.854101966 / 2.618033989) 0.402359478 - ln(5.854101966 / 27.416407865),
    //   where (p + 1) / sqrt(p) = 2B = 3
    //        = -1 - 3.141592654 - 1.207078434 + 1.543999055 = -3.804672033
    // eta = 2.618033989 * 3.141592654 + 3.927050983 (1 + ln(4 / 5.854101966)) - 2 * 2.618033989 * 0.402359478
    //     = 8.224796346 + 2.431440507 - 2.106781579 = 8.549455274, so Delta = eta
    // rho' = 8.549455274 + 3.927050983 ln(8.549455274) = 16.976386626
    // rho_b = 16.976386626 - sqrt(15.976386626 * 10.122284660) + 7.854101966 atanh(0.795976035)
    //         - 5.236067977 atanh(0.304035791) + 8.224796346
    //       = 16.976386626 - 12.716820879 + 8.541596811 - 1.643918401 + 8.224796346 = 19.382040503
    // C / eps = (2 / pi)(ln(38.764081007) + 3.804672033) = 0.636619772 * 7.462166104 = 4.750562486
    const auto map = formula::chang_map(3.0, 1.5, 0.75);
    EXPECT_NEAR(map.p, 6.854101966, 1e-9);
    EXPECT_NEAR(map.log_r_a, -3.804672033, 1e-9);
    EXPECT_NEAR(map.eta, 8.549455274, 1e-9);
    EXPECT_NEAR(map.rho_prime, 16.976386626, 1e-9);
    EXPECT_NEAR(map.rho_b, 19.382040503, 1e-9);

    const auto terms = formula::chang(3.0, 1.5, 0.75);
    EXPECT_NEAR(terms.plate, 2.0, 1e-12);
    EXPECT_NEAR(terms.total(), 4.750562486, 1e-9);
}

TEST(SelfFormula, ChangDomainEdges)
{
    EXPECT_GT(formula::chang(1.0, 1.0, 1.0).fringe, 0.0);
    EXPECT_GT(formula::chang(0.5, 0.5, 0.1).fringe, 0.0);
    EXPECT_THROW(formula::chang(1.0 - 1e-9, 1.0, 1.0), formula::Error);
    EXPECT_THROW(formula::chang(0.5 * (1.0 - 1e-9), 0.5, 0.1), formula::Error);

    EXPECT_GT(formula::chang(2.0, 1.0, 1e-12).fringe, 0.0);
    EXPECT_THROW(formula::chang(2.0, 1.0, 0.0), formula::Error);
    EXPECT_THROW(formula::chang(2.0, 1.0, -1e-12), formula::Error);

    // p overflows
    EXPECT_THROW(formula::chang(2.0, 1.0, 1e200), formula::Error);
    EXPECT_THROW(formula::chang_map(2.0, 1.0, 1e200), formula::Error);
}

// every point of the thesis's grid against the claimed 2%; the worst, -1.93%, is at t/h = 1, w/h = 1
struct GridPoint {
    const char* name;
    double thickness_ratio;
    double width_ratio;
};

void PrintTo(const GridPoint& point, std::ostream* out) { *out << point.name; }

class ChangAgainstMomentMethod : public testing::TestWithParam<GridPoint> {};

TEST_P(ChangAgainstMomentMethod, WithinTwoPercent)
{
    EXPECT_NEAR(chang_against_moment_method(GetParam().width_ratio, GetParam().thickness_ratio), 0.0, 0.02);
}

INSTANTIATE_TEST_SUITE_P(
    ThesisGrid, ChangAgainstMomentMethod,
    testing::Values(GridPoint{"TenthThickOneWide", 0.1, 1.0}, GridPoint{"TenthThickTwoWide", 0.1, 2.0},
                    GridPoint{"TenthThickFiveWide", 0.1, 5.0}, GridPoint{"TenthThickTenWide", 0.1, 10.0},
                    GridPoint{"TenthThickTwentyWide", 0.1, 20.0}, GridPoint{"TenthThickFiftyWide", 0.1, 50.0},
                    GridPoint{"OneThickOneWide", 1.0, 1.0}, GridPoint{"OneThickTwoWide", 1.0, 2.0},
                    GridPoint{"OneThickFiveWide", 1.0, 5.0}, GridPoint{"OneThickTenWide", 1.0, 10.0},
                    GridPoint{"OneThickTwentyWide", 1.0, 20.0}, GridPoint{"OneThickFiftyWide", 1.0, 50.0},
                    GridPoint{"TenThickOneWide", 10.0, 1.0}, GridPoint{"TenThickTwoWide", 10.0, 2.0},
                    GridPoint{"TenThickFiveWide", 10.0, 5.0}, GridPoint{"TenThickTenWide", 10.0, 10.0},
                    GridPoint{"TenThickTwentyWide", 10.0, 20.0}, GridPoint{"TenThickFiftyWide", 10.0, 50.0}),
    [](const testing::TestParamInfo<GridPoint>& info) { return std::string(info.param.name); });

TEST(SelfFormula, CylindricalWide)
{
    // Eq. (3.6) at w / h = 2, t / h = 1: d / a = 3, so 1.5 + 2 pi / ln(3 + sqrt(8))
    const double expected = 1.5 + 2.0 * M_PI / std::log(3.0 + std::sqrt(8.0));
    EXPECT_NEAR(expected, 5.064428, 1e-6);
    const auto terms = formula::cylindrical(2.0, 1.0, 1.0);
    EXPECT_NEAR(terms.plate, 1.5, 1e-12);
    EXPECT_NEAR(terms.total(), expected, 1e-12);
}

TEST(SelfFormula, CylindricalNarrow)
{
    // Eq. (3.7) at w / h = 1, t / h = 10: 2h / t = 0.2, so 1 + pi (1 - 0.0543 * 5) / ln(1.2 + sqrt(0.44)) + 1.47
    const double expected = 1.0 + M_PI * (1.0 - 0.0543 * 5.0) / std::log(1.2 + std::sqrt(0.44)) + 1.47;
    EXPECT_NEAR(expected, 6.147359, 1e-6);
    EXPECT_NEAR(formula::cylindrical(1.0, 1.0, 10.0).total(), expected, 1e-12);
}

TEST(SelfFormula, CylinderOverPlane)
{
    // Eq. (3.5) with d / a = 3
    EXPECT_NEAR(formula::cylinder_over_plane(1.5, 0.5), 2.0 * M_PI / std::log(3.0 + std::sqrt(8.0)), 1e-12);
    EXPECT_THROW(formula::cylinder_over_plane(0.5, 0.5), formula::Error);
    EXPECT_THROW(formula::cylinder_over_plane(1.0, 0.0), formula::Error);
}

TEST(SelfFormula, TwoLayerWeighting)
{
    // Eq. (3.8): the plate term in oxide, the fringe in the mean of oxide and nitride
    const auto terms = formula::cylindrical(2.0, 1.0, 1.0);
    const double expected = 8.8541878128 * (3.9 * 1.5 + 5.7 * 2.0 * M_PI / std::log(3.0 + std::sqrt(8.0)));
    EXPECT_NEAR(expected, 231.68965, 1e-5);
    EXPECT_NEAR(formula::two_layer_af_per_um(terms, 3.9, 7.5), expected, 1e-9);
}

TEST(SelfFormula, CylindricalContinuousAtHalfTheThicknessTenThick)
{
    EXPECT_NEAR(jump_at_half_thickness(10.0), 0.0, 1e-2);
}

TEST(SelfFormula, CylindricalContinuousAtHalfTheThicknessOneThick)
{
    EXPECT_NEAR(jump_at_half_thickness(1.0), 0.0, 1e-2);
}

TEST(SelfFormula, CylindricalContinuousAtHalfTheThicknessTenthThick)
{
    EXPECT_NEAR(jump_at_half_thickness(0.1), 0.0, 1e-2);
}

TEST(SelfFormula, WidePlateApproachesParallelPlate)
{
    for (const auto& entry : formula::self_formulas())
        for (double thickness_ratio : {0.1, 1.0, 10.0})
            EXPECT_NEAR(entry.terms(1000.0, 1.0, thickness_ratio).total() / 1000.0, 1.0, 1e-2)
                << entry.name << " at t/h = " << thickness_ratio;
}

TEST(SelfFormula, RejectsInputsOutsideTheDomain)
{
    for (const auto& entry : formula::self_formulas()) {
        EXPECT_THROW(entry.terms(0.0, 1.0, 1.0), formula::Error) << entry.name;
        EXPECT_THROW(entry.terms(-1.0, 1.0, 1.0), formula::Error) << entry.name;
        EXPECT_THROW(entry.terms(1.0, 0.0, 1.0), formula::Error) << entry.name;
        EXPECT_THROW(entry.terms(1.0, -1.0, 1.0), formula::Error) << entry.name;
        EXPECT_THROW(entry.terms(1.0, 1.0, -1e-12), formula::Error) << entry.name;
        EXPECT_THROW(entry.terms(not_a_number, 1.0, 1.0), formula::Error) << entry.name;
    }
    EXPECT_THROW(formula::cylindrical(1.0, 1.0, 0.0), formula::Error);
}

TEST(SelfFormula, ThinPlateLimitJustPast)
{
    const double limit = 1.0 / (M_PI * std::exp(1.0));
    EXPECT_THROW(formula::thin_plate(limit * (1.0 - 1e-9), 1.0, 0.0), formula::Error);
    EXPECT_GT(formula::thin_plate(limit * (1.0 + 1e-6), 1.0, 0.0).fringe, 0.0);
}

TEST(SelfFormula, NarrowCylindricalLimitJustPast)
{
    const double limit = 2.0 / 0.0543;
    EXPECT_THROW(formula::cylindrical(1.0, 1.0, limit * (1.0 + 1e-9)), formula::Error);
    EXPECT_GT(formula::cylindrical(1.0, 1.0, limit * (1.0 - 1e-6)).fringe, 1.47);
}

TEST(ErrorFold, PicksTheLargerInBothOrders)
{
    formula::ErrorFold first;
    first.add(3.0, "a");
    first.add(-7.0, "b");
    EXPECT_EQ(first.worst_pct, -7.0);
    EXPECT_EQ(first.where, "b");

    formula::ErrorFold second;
    second.add(-7.0, "b");
    second.add(3.0, "a");
    EXPECT_EQ(second.worst_pct, -7.0);
    EXPECT_EQ(second.where, "b");
    EXPECT_EQ(second.cases, 2);
}

TEST(ErrorFold, CountsJustPastTheLimit)
{
    formula::ErrorFold fold;
    fold.add(10.0, "at");
    fold.add(-10.000001, "past");
    fold.add(12.0, "over");
    ASSERT_EQ(fold.over_limit.size(), 2u);
    EXPECT_EQ(fold.over_limit[0], "past");
    EXPECT_EQ(fold.over_limit[1], "over");
}

TEST(ErrorFold, CountsJustPastTheClaimOfChang)
{
    formula::ErrorFold fold;
    fold.limit_pct = 2.0;
    fold.add(-2.0, "at");
    fold.add(2.000001, "past");
    ASSERT_EQ(fold.over_limit.size(), 1u);
    EXPECT_EQ(fold.over_limit[0], "past");
    EXPECT_EQ(fold.where, "past");
}

TEST(ErrorFold, NanIsNeverDropped)
{
    formula::ErrorFold first;
    first.add(not_a_number, "n");
    first.add(50.0, "big");
    EXPECT_TRUE(std::isnan(first.worst_pct));
    EXPECT_EQ(first.where, "n");
    EXPECT_EQ(first.over_limit.size(), 2u);

    formula::ErrorFold second;
    second.add(50.0, "big");
    second.add(not_a_number, "n");
    EXPECT_TRUE(std::isnan(second.worst_pct));
    EXPECT_EQ(second.where, "n");
    EXPECT_EQ(second.over_limit.size(), 2u);
}

TEST(SelfReport, RejectsNoThreadAndNoMetal)
{
    kit::Stack empty;
    empty.source = "empty.itf";
    EXPECT_THROW(formula::self_formula_report(empty, 0), std::runtime_error);
    try {
        formula::self_formula_report(empty, 1);
        FAIL() << "a stack without metals was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("no routing metal"), std::string::npos);
    }
}
