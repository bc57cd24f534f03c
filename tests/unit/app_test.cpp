#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "app/cap2d.hpp"
#include "app/cap3d.hpp"
#include "app/compare.hpp"

using namespace bnc;

namespace {

geometry::Capacitance pair(double ground0, double ground1, double coupling)
{
    Eigen::MatrixXd maxwell(2, 2);
    maxwell << ground0 + coupling, -coupling, -coupling, ground1 + coupling;
    return geometry::from_maxwell(maxwell);
}

fdm::Result reference(double ground0, double ground1, double coupling, double ground_estimate,
                      double coupling_estimate)
{
    fdm::Result result;
    result.capacitance = pair(ground0, ground1, coupling);
    result.ground_error = Eigen::Vector2d(ground_estimate, ground_estimate);
    result.coupling_error = Eigen::Matrix2d::Constant(coupling_estimate);
    return result;
}

geometry::Section two_traces(const std::string& name, double gap)
{
    geometry::Section section;
    section.name = name;
    section.medium = {{0.0, std::numeric_limits<double>::infinity(), 4.1}};
    section.traces = {{"Metal2", 0.0, 0.2, 2.4, 0.49}, {"Metal2", 0.2 + gap, 0.4, 2.4, 0.49}};
    return section;
}

}

namespace {

// a cross-over with unequal heights and thicknesses on a two-region medium
app::Crossover crossover()
{
    app::Crossover result;
    result.name = "lower_upper";
    result.medium = {{0.0, 0.84, 5.5}, {0.84, std::numeric_limits<double>::infinity(), 4.1}};
    result.width_um = 0.2;
    result.length_um = 1.0;
    result.lower_bottom_um = 1.48;
    result.lower_thickness_um = 0.42;
    result.upper_bottom_um = 2.4;
    result.upper_thickness_um = 0.49;
    return result;
}

fdm::Result3d converged_reference(double coupling, double estimate)
{
    fdm::Result3d result;
    result.capacitance = pair(80, 90, coupling);
    result.ground_error = Eigen::Vector2d(0.5, 0.5);
    result.coupling_error = Eigen::Matrix2d::Constant(estimate);
    result.converged = true;
    return result;
}

}

TEST(Cap3d, CrossoverBlocksFollowTheDescription)
{
    const auto blocks = app::crossover_blocks(crossover());
    EXPECT_EQ(blocks.name, "lower_upper");
    ASSERT_EQ(blocks.medium.size(), 2u);
    EXPECT_EQ(blocks.medium[0].top_um, 0.84);
    EXPECT_EQ(blocks.medium[1].relative_permittivity, 4.1);
    ASSERT_EQ(blocks.conductors.size(), 2u);

    // the lower wire runs along x, the upper along y, both centred on the origin
    const auto& lower = blocks.conductors[0];
    const auto& upper = blocks.conductors[1];
    const double expected_lower[2][3] = {{-0.5, -0.1, 1.48}, {0.5, 0.1, 1.9}};
    const double expected_upper[2][3] = {{-0.1, -0.5, 2.4}, {0.1, 0.5, 2.89}};
    for (int axis = 0; axis < 3; ++axis) {
        EXPECT_DOUBLE_EQ(lower.low_um[axis], expected_lower[0][axis]) << axis;
        EXPECT_DOUBLE_EQ(lower.high_um[axis], expected_lower[1][axis]) << axis;
        EXPECT_DOUBLE_EQ(upper.low_um[axis], expected_upper[0][axis]) << axis;
        EXPECT_DOUBLE_EQ(upper.high_um[axis], expected_upper[1][axis]) << axis;
    }

    // the moment method's blocks, built on their own, are the same boxes
    const auto structure = app::crossover_structure(crossover());
    ASSERT_EQ(structure.conductors.size(), 2u);
    for (int k = 0; k < 2; ++k)
        for (int axis = 0; axis < 3; ++axis) {
            EXPECT_EQ(blocks.conductors[k].low_um[axis], structure.conductors[k].low[axis]) << k << ", " << axis;
            EXPECT_EQ(blocks.conductors[k].high_um[axis], structure.conductors[k].high[axis]) << k << ", " << axis;
        }
}

TEST(Cap3d, ThickCrossoverIsTable34InOneMedium)
{
    // w/t = 2, h/t = 1, s/t = 1 with t = 1 um: the gap runs from the lower top at 2 um to 3 um
    const auto thick = app::thick_crossover();
    ASSERT_EQ(thick.medium.size(), 1u);
    EXPECT_EQ(thick.medium[0].relative_permittivity, 1.0);
    EXPECT_EQ(thick.width_um / thick.lower_thickness_um, 2.0);
    EXPECT_EQ(thick.lower_bottom_um / thick.lower_thickness_um, 1.0);
    EXPECT_EQ(thick.upper_bottom_um - thick.lower_bottom_um - thick.lower_thickness_um, 1.0);
    EXPECT_EQ(thick.upper_thickness_um, thick.lower_thickness_um);
    EXPECT_EQ(thick.length_um, 5 * thick.width_um);
}

TEST(Cap3d, CouplingErrorPicksTheCouplingInBothOrders)
{
    // ground values differ by far more than the couplings, which must not matter
    EXPECT_NEAR(app::coupling_error_pct(pair(10, 200, 50), pair(80, 90, 40)), 25.0, 1e-12);
    EXPECT_NEAR(app::coupling_error_pct(pair(80, 90, 40), pair(10, 200, 50)), 20.0, 1e-12);
    EXPECT_EQ(app::coupling_error_pct(pair(10, 200, 48), pair(80, 90, 48)), 0.0);
}

TEST(Cap3d, CouplingErrorOfANonFiniteValueIsNotANumber)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    EXPECT_TRUE(std::isnan(app::coupling_error_pct(pair(80, 90, nan), pair(80, 90, 40))));
    EXPECT_TRUE(std::isnan(app::coupling_error_pct(pair(80, 90, 40), pair(80, 90, nan))));
    EXPECT_TRUE(std::isnan(app::coupling_error_pct(pair(80, 90, infinity), pair(80, 90, 40))));
    EXPECT_TRUE(std::isnan(app::coupling_error_pct(pair(80, 90, 40), pair(80, 90, infinity))));
    EXPECT_TRUE(std::isnan(app::coupling_error_pct(pair(80, 90, 40), pair(80, 90, 0))));

    const auto comparison = app::compare_crossover("x", pair(80, 90, nan), converged_reference(40, 0.1));
    EXPECT_TRUE(std::isnan(comparison.error_pct));
    ASSERT_EQ(comparison.failures.size(), 1u);
    EXPECT_NE(comparison.failures[0].find("not finite"), std::string::npos);

    const auto three = geometry::from_maxwell(Eigen::Matrix3d::Identity());
    EXPECT_THROW(app::coupling_error_pct(three, pair(80, 90, 40)), std::invalid_argument);
}

TEST(Cap3d, ComparisonFailsOnAnUnconvergedOrLooseReference)
{
    // a fifth of the 5% bound is 1% of the coupling, 0.4 aF on 40 aF
    const auto inside = app::compare_crossover("x", pair(80, 90, 41), converged_reference(40, 0.3999));
    EXPECT_NEAR(inside.error_pct, 2.5, 1e-12);
    EXPECT_TRUE(inside.failures.empty());

    const auto past = app::compare_crossover("x", pair(80, 90, 41), converged_reference(40, 0.4001));
    ASSERT_EQ(past.failures.size(), 1u);
    EXPECT_NE(past.failures[0].find("above a fifth"), std::string::npos);

    auto unconverged = converged_reference(40, 0.1);
    unconverged.converged = false;
    unconverged.shortfall = "mesh level 3 needs 9 nodes";
    const auto flagged = app::compare_crossover("x", pair(80, 90, 41), unconverged);
    ASSERT_EQ(flagged.failures.size(), 1u);
    EXPECT_NE(flagged.failures[0].find("mesh level 3 needs 9 nodes"), std::string::npos);

    auto no_estimate = converged_reference(40, 0.1);
    no_estimate.coupling_error(0, 1) = std::numeric_limits<double>::quiet_NaN();
    const auto broken = app::compare_crossover("x", pair(80, 90, 41), no_estimate);
    ASSERT_EQ(broken.failures.size(), 1u);
    EXPECT_NE(broken.failures[0].find("estimate is not finite"), std::string::npos);
}

TEST(Compare, ErrorsAgainstTheReference)
{
    const auto result = app::compare("s", pair(51, 40, 30), reference(50, 40, 32, 0, 0), {});
    ASSERT_EQ(result.entries.size(), 3u);
    EXPECT_NEAR(result.self_error_pct, 2.0, 1e-12);
    EXPECT_NEAR(result.coupling_error_pct, 6.25, 1e-12);
    EXPECT_EQ(result.entries[2].label, "C0,1");
    EXPECT_TRUE(result.unconverged.empty());
}

TEST(Compare, ReferenceEstimateJustPastAFifthOfTheBound)
{
    // a fifth of 2% is 0.4% of the value, a fifth of 5% is 1%
    auto inside = app::compare("s", pair(50, 40, 20), reference(50, 40, 20, 0.1599, 0.1999), {});
    EXPECT_TRUE(inside.unconverged.empty());

    auto self_past = app::compare("s", pair(50, 40, 20), reference(50, 40, 20, 0.1601, 0.1999), {});
    ASSERT_EQ(self_past.unconverged.size(), 1u);
    EXPECT_EQ(self_past.unconverged[0], "s C1");

    auto coupling_past = app::compare("s", pair(50, 40, 20), reference(50, 40, 20, 0.1599, 0.2001), {});
    ASSERT_EQ(coupling_past.unconverged.size(), 1u);
    EXPECT_EQ(coupling_past.unconverged[0], "s C0,1");
}

TEST(Compare, NonFiniteValueIsNeverDropped)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    auto first = app::compare("s", pair(nan, 40, 20), reference(50, 40, 20, 0, 0), {});
    EXPECT_TRUE(std::isnan(first.self_error_pct));
    auto second = app::compare("s", pair(50, nan, 20), reference(50, 40, 20, 0, 0), {});
    EXPECT_TRUE(std::isnan(second.self_error_pct));
    auto zero_reference = app::compare("s", pair(50, 40, 20), reference(50, 40, 0, 0, 0), {});
    EXPECT_TRUE(std::isnan(zero_reference.coupling_error_pct));
    EXPECT_FALSE(zero_reference.unconverged.empty());
}

TEST(Compare, RejectsResultsOfDifferentSizes)
{
    auto three = reference(50, 40, 20, 0, 0);
    three.ground_error = Eigen::Vector3d::Zero();
    EXPECT_THROW(app::compare("s", pair(50, 40, 20), three, {}), std::invalid_argument);
}

TEST(Worst, TakesTheLargerInBothOrders)
{
    const auto low = app::compare("low", pair(50.5, 40, 20.2), reference(50, 40, 20, 0, 0), {});
    const auto high = app::compare("high", pair(52, 40, 20.1), reference(50, 40, 20, 0, 0), {});
    for (const auto& list : {std::vector{low, high}, std::vector{high, low}}) {
        const auto result = app::worst(list);
        EXPECT_NEAR(result.self_error_pct, 4.0, 1e-12);
        EXPECT_EQ(result.self_where, "high C0");
        EXPECT_NEAR(result.coupling_error_pct, 1.0, 1e-12);
        EXPECT_EQ(result.coupling_where, "low C0,1");
    }
}

TEST(Worst, NonFiniteWinsInBothOrders)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const auto good = app::compare("good", pair(52, 40, 20), reference(50, 40, 20, 0, 0), {});
    const auto bad = app::compare("bad", pair(nan, 40, 20), reference(50, 40, 20, 0, 0), {});
    for (const auto& list : {std::vector{good, bad}, std::vector{bad, good}}) {
        const auto result = app::worst(list);
        EXPECT_TRUE(std::isnan(result.self_error_pct));
        EXPECT_EQ(result.self_where, "bad C0");
    }
}

TEST(Cap2d, WidePlateRatioAgainstThinPlateFormula)
{
    // the thesis on interconnect capacitance, Section 3.2.1, Eq. (3.2) at w/h = 1000
    const double formula = 1.0 + 2.0 / (M_PI * 1000.0) * (1.0 + std::log(M_PI * 1000.0));
    EXPECT_NEAR(app::wide_plate_ratio(), formula, 5e-4);
}

TEST(Cap2d, SectionThatCannotRunIsAFailure)
{
    // the moment method takes at most three regions
    auto layered = two_traces("layered", 0.21);
    layered.medium = {{0.0, 0.4, 8.85}, {0.4, 0.8, 3.95}, {0.8, 0.84, 6.5},
                      {0.84, std::numeric_limits<double>::infinity(), 4.1}};
    const auto result = app::run_cap2d({two_traces("plain", 0.21), layered}, {}, 2);
    ASSERT_EQ(result.failures.size(), 1u);
    EXPECT_NE(result.failures[0].find("layered"), std::string::npos);
    EXPECT_TRUE(result.runs[0].failure.empty());
    EXPECT_LT(result.worst.self_error_pct, 2.0);
    EXPECT_LT(result.worst.coupling_error_pct, 5.0);
}

TEST(Worst, NothingComparedIsNotANumber)
{
    const auto none = app::worst({});
    EXPECT_TRUE(std::isnan(none.self_error_pct));
    EXPECT_TRUE(std::isnan(none.coupling_error_pct));

    fdm::Result single;
    single.capacitance = geometry::from_maxwell(Eigen::MatrixXd::Constant(1, 1, 50.0));
    single.ground_error = Eigen::VectorXd::Zero(1);
    single.coupling_error = Eigen::MatrixXd::Zero(1, 1);
    const auto alone = app::compare("alone", geometry::from_maxwell(Eigen::MatrixXd::Constant(1, 1, 50.5)), single, {});
    const auto result = app::worst({alone});
    EXPECT_NEAR(result.self_error_pct, 1.0, 1e-12);
    EXPECT_TRUE(std::isnan(result.coupling_error_pct));
    EXPECT_EQ(result.coupling_where, "no coupling capacitance compared");
}

#include <fstream>

#include "app/length_table.hpp"
#include "kit/itf.hpp"

namespace {

std::string write_case(const std::string& name, const std::string& text)
{
    const std::string path = testing::TempDir() + name;
    std::ofstream(path) << text;
    return path;
}

}

TEST(LengthTable, CommittedMetal2RowsAgreeWithAFreshSolve)
{
    // the committed table is the generator's output; two of its rows are solved again here
    const auto rows = app::read_length_table("tables/Metal2.csv");
    ASSERT_EQ(rows.size(), 42u);
    const auto stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    const auto fresh = app::length_table(stack, "Metal2", {1, 2}, 2);
    ASSERT_EQ(fresh.size(), 6u);
    const auto& alone = fresh[0];
    const auto& packed = fresh[1];
    EXPECT_EQ(rows[0].neighbours, 0);
    EXPECT_NEAR(rows[0].ground_af_per_um, alone.ground_af_per_um, 1e-4);
    EXPECT_EQ(rows[1].neighbours, 2);
    EXPECT_NEAR(rows[1].ground_af_per_um, packed.ground_af_per_um, 1e-4);
    EXPECT_NEAR(rows[1].coupling_af_per_um, packed.coupling_af_per_um, 1e-4);

    // sheet resistance over width, 0.088 ohm/sq over 0.2 um
    EXPECT_NEAR(rows[0].resistance_ohm_per_um, 0.088 / 0.2, 1e-12);
}

TEST(LengthTable, CommittedTopMetal1RoutingWidthRowsAgreeWithAFreshSolve)
{
    // the kit's technology LEF routes TopMetal1 at 1.64 um, above the ITF's minimum of 1.5 um
    const auto rows = app::read_length_table("tables/TopMetal1.csv");
    ASSERT_EQ(rows.size(), 49u);
    const auto stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    const auto fresh = app::length_table(stack, "TopMetal1", {1}, 2, {1.64});
    ASSERT_EQ(fresh.size(), 4u);
    EXPECT_EQ(fresh[0].width_um, 1.5);
    EXPECT_EQ(fresh[2].width_um, 1.64);
    EXPECT_EQ(fresh[2].neighbours, 0);
    EXPECT_EQ(fresh[3].spacing_um, 1.5);

    const auto& alone = rows[7];
    const auto& packed = rows[8];
    EXPECT_EQ(alone.width_um, 1.64);
    EXPECT_EQ(alone.neighbours, 0);
    EXPECT_NEAR(alone.ground_af_per_um, fresh[2].ground_af_per_um, 1e-4);
    EXPECT_EQ(packed.width_um, 1.64);
    EXPECT_EQ(packed.spacing_um, 1.5);
    EXPECT_NEAR(packed.ground_af_per_um, fresh[3].ground_af_per_um, 1e-4);
    EXPECT_NEAR(packed.coupling_af_per_um, fresh[3].coupling_af_per_um, 1e-4);

    // sheet resistance over width, 0.018 ohm/sq over 1.64 um
    EXPECT_NEAR(alone.resistance_ohm_per_um, 0.018 / 1.64, 5e-7);
}

TEST(LengthTable, AddedWidthBelowTheMinimumOrOffTheGridFails)
{
    const auto stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    EXPECT_THROW(app::length_table(stack, "TopMetal1", {1}, 1, {1.495}), std::runtime_error);
    EXPECT_THROW(app::length_table(stack, "TopMetal1", {1}, 1, {1.642}), std::runtime_error);
    EXPECT_THROW(app::length_table(stack, "TopMetal1", {1}, 1, {std::nan("")}), std::runtime_error);
}

TEST(LengthTable, AddedWidthAlreadyInTheTableAddsNoRow)
{
    const auto stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    const auto rows = app::length_table(stack, "Metal2", {1}, 2, {0.2});
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].width_um, 0.2);
    EXPECT_EQ(rows[1].width_um, 0.2);
}

TEST(LengthTable, RoundTripAndTotal)
{
    std::vector<app::LengthRow> rows{{"M", 0.2, 0.0, 0, 0.44, 70.0, 0.0, 0.01},
                                     {"M", 0.2, 0.21, 2, 0.44, 17.5, 123.25, 0.02}};
    const auto path = write_case("round.csv", app::length_table_csv(rows, "test"));
    const auto back = app::read_length_table(path);
    ASSERT_EQ(back.size(), 2u);
    EXPECT_DOUBLE_EQ(back[1].total_af_per_um(), 17.5 + 2 * 123.25);
    EXPECT_EQ(back[0].neighbours, 0);
}

TEST(LengthTable, MissingGarbledOrInconsistentFileFails)
{
    EXPECT_THROW(app::read_length_table("tables/no_such.csv"), std::runtime_error);
    const std::string header = "layer,width_um,spacing_um,neighbours,r_ohm_per_um,c_ground_af_per_um,"
                               "c_coupling_af_per_um,c_total_af_per_um,mom_last_change_pct\n";
    EXPECT_THROW(app::read_length_table(write_case("garbled.csv", header + "M,0.2,,0,0.44,seventy,0,70,0\n")),
                 std::runtime_error);
    EXPECT_THROW(app::read_length_table(write_case("short.csv", header + "M,0.2,,0,0.44\n")), std::runtime_error);
    EXPECT_THROW(app::read_length_table(write_case("total.csv", header + "M,0.2,0.21,2,0.44,17.5,123.25,200,0\n")),
                 std::runtime_error);
    EXPECT_THROW(app::read_length_table(write_case("empty.csv", header)), std::runtime_error);
}

TEST(LengthTable, FactorBelowOneOrNonMetalFails)
{
    const auto stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    EXPECT_THROW(app::length_table(stack, "Metal2", {0.99}, 1), std::runtime_error);
    EXPECT_THROW(app::length_table(stack, "GatPoly", {1}, 1), std::runtime_error);
    EXPECT_THROW(app::length_table(stack, "Metal2", {}, 1), std::runtime_error);
}
