#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "formula/self_formulas.hpp"
#include "formula/self_report.hpp"
#include "geometry/capacitance.hpp"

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
