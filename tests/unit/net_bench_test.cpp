#include "app/net_figures.hpp"
#include "app/net_bench.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>
#include <unistd.h>

#include "test_support.hpp"

namespace app = bnc::app;
namespace spice = bnc::spice;

namespace {

const app::ClassBound own_bound{5, 2};
const app::ClassBound kit_bound{10, 4};
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

app::NetPointOutcome outcome(const std::string& name, double reference_ps, double own_ps, double kit_ps)
{
    app::NetPointOutcome one;
    one.point = name;
    one.cell = "sg13g2_dfrbp_1";
    one.related_pin = "CLK";
    one.output = "Q";
    one.corner = "typ_1p20V_25C";
    one.reference_delay_s = reference_ps * 1e-12;
    one.reference_slew_s = reference_ps * 1e-12;
    one.own_delay_s = own_ps * 1e-12;
    one.own_slew_s = reference_ps * 1e-12;
    one.kit_delay_s = kit_ps * 1e-12;
    one.kit_slew_s = reference_ps * 1e-12;
    return one;
}

}

TEST(NetBound, PercentAboveTheFloor)
{
    // 5% of 100 ps is 5 ps, above the 2 ps floor
    EXPECT_LT(app::bound_ratio(104.99e-12, 100e-12, own_bound), 1);
    EXPECT_GT(app::bound_ratio(105.01e-12, 100e-12, own_bound), 1);
    EXPECT_GT(app::bound_ratio(94.99e-12, 100e-12, own_bound), 1);
    EXPECT_NEAR(app::bound_ratio(110e-12, 100e-12, kit_bound), 1.0, 1e-12);
}

TEST(NetBound, FloorBelowFortyPicoseconds)
{
    // 5% of 20 ps is 1 ps, so the 2 ps floor holds
    EXPECT_LT(app::bound_ratio(21.99e-12, 20e-12, own_bound), 1);
    EXPECT_GT(app::bound_ratio(22.01e-12, 20e-12, own_bound), 1);
    EXPECT_GT(app::bound_ratio(17.99e-12, 20e-12, own_bound), 1);
}

TEST(NetBound, RefusesWhatCannotBeJudged)
{
    EXPECT_THROW(app::bound_ratio(not_a_number, 1e-10, own_bound), std::runtime_error);
    EXPECT_THROW(app::bound_ratio(1e-10, not_a_number, own_bound), std::runtime_error);
    EXPECT_THROW(app::bound_ratio(1e-10, 0, own_bound), std::runtime_error);
    EXPECT_THROW(app::bound_ratio(1e-10, -1e-10, own_bound), std::runtime_error);
    EXPECT_THROW(app::bound_ratio(1e-10, 1e-10, {0, 2}), std::runtime_error);
    EXPECT_THROW(app::bound_ratio(1e-10, 1e-10, {5, not_a_number}), std::runtime_error);
}

TEST(NetFigures, WorstInBothOrders)
{
    const auto small = outcome("w01", 200, 202, 210);
    const auto large = outcome("w02", 300, 312, 306);
    for (const auto& list : {std::vector<app::NetPointOutcome>{small, large}, {large, small}}) {
        const auto own = app::class_figures(list, app::PredictionClass::own, own_bound);
        EXPECT_NEAR(own.worst_ratio, 12.0 / 15, 1e-9);
        EXPECT_EQ(own.worst_where, "w02 rise delay");
        EXPECT_NEAR(own.worst_delay_pct, 4, 1e-9);
        EXPECT_NEAR(own.worst_delay_ps, 12, 1e-9);

        const auto kit = app::class_figures(list, app::PredictionClass::kit, kit_bound);
        EXPECT_NEAR(kit.worst_ratio, 10.0 / 20, 1e-9);
        EXPECT_EQ(kit.worst_where, "w01 rise delay");
        EXPECT_NEAR(kit.worst_delay_pct, 5, 1e-9);
    }
}

TEST(NetFigures, SlewCanBeTheWorst)
{
    auto one = outcome("w01", 200, 201, 201);
    one.own_slew_s = 189e-12;
    const auto own = app::class_figures({one}, app::PredictionClass::own, own_bound);
    EXPECT_NEAR(own.worst_ratio, 11.0 / 10, 1e-9);
    EXPECT_EQ(own.worst_where, "w01 rise slew");
    EXPECT_NEAR(own.worst_slew_ps, 11, 1e-9);
}

TEST(NetFigures, MedianCatchesAShiftThatTheWorstBoundHides)
{
    // every kit prediction 9% slow near 200 ps scores 0.9 of the kit bound, and the median of the
    // delay and slew errors together is 4.5%, the delay's alone 9%
    std::vector<app::NetPointOutcome> list;
    for (int index = 0; index < 5; ++index) {
        auto one = outcome("w0" + std::to_string(index), 200 + index, 0, 0);
        one.own_delay_s = one.reference_delay_s;
        one.kit_delay_s = 1.09 * one.reference_delay_s;
        list.push_back(one);
    }
    const auto kit = app::class_figures(list, app::PredictionClass::kit, kit_bound);
    EXPECT_NEAR(kit.worst_ratio, 0.9, 1e-9);
    EXPECT_NEAR(kit.median_delay_pct, 9, 1e-9);
    EXPECT_NEAR(kit.median_slew_pct, 0, 1e-9);
    EXPECT_NEAR(kit.median_pct, 4.5, 1e-9);
}

TEST(NetFigures, BoundJustBelowTheWorstFails)
{
    const std::vector<app::NetPointOutcome> list = {outcome("w01", 400, 412, 420), outcome("w02", 150, 152, 151)};
    const auto measured = app::class_figures(list, app::PredictionClass::own, own_bound);
    ASSERT_NEAR(measured.worst_delay_pct, 3, 1e-9);

    const auto just_below = app::class_figures(list, app::PredictionClass::own, {2.999, 0.001});
    const auto just_above = app::class_figures(list, app::PredictionClass::own, {3.001, 0.001});
    EXPECT_GT(just_below.worst_ratio, 1);
    EXPECT_LT(just_above.worst_ratio, 1);
}

TEST(NetFigures, NonFiniteFailsTheFold)
{
    for (int field = 0; field < 4; ++field) {
        auto bad = outcome("w02", 300, 300, 300);
        double* fields[] = {&bad.own_delay_s, &bad.own_slew_s, &bad.reference_delay_s, &bad.reference_slew_s};
        *fields[field] = not_a_number;
        const std::vector<app::NetPointOutcome> list = {outcome("w01", 200, 201, 201), bad};
        EXPECT_THROW(app::class_figures(list, app::PredictionClass::own, own_bound), std::runtime_error) << field;
    }
    EXPECT_THROW(app::class_figures({}, app::PredictionClass::own, own_bound), std::runtime_error);
}

TEST(NetFigures, GroupsInOrderOfAppearance)
{
    auto latch = outcome("w02", 200, 200, 200);
    latch.cell = "sg13g2_dlhq_1";
    latch.related_pin = "GATE";
    const auto groups = app::by_group({outcome("w01", 1, 1, 1), latch, outcome("w03", 1, 1, 1)});
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].first, "sg13g2_dfrbp_1 CLK to Q at typ_1p20V_25C");
    EXPECT_EQ(groups[0].second.size(), 2u);
    EXPECT_EQ(groups[1].first, "sg13g2_dlhq_1 GATE to Q at typ_1p20V_25C");
}

TEST(NetLeftOut, ParsesClassAndGroup)
{
    const auto group = app::parse_left_out("kit:sg13g2_dfrbp_1/CLK/Q/slow_1p08V_125C");
    EXPECT_EQ(group.which, app::PredictionClass::kit);
    EXPECT_EQ(group.key, "sg13g2_dfrbp_1/CLK/Q/slow_1p08V_125C");
    EXPECT_EQ(app::parse_left_out("own:sg13g2_dlhq_1/GATE/Q/typ_1p20V_25C").which, app::PredictionClass::own);
    for (const auto* bad : {"sg13g2_dfrbp_1/CLK/Q/typ_1p20V_25C", "both:sg13g2_dfrbp_1/CLK/Q/typ_1p20V_25C",
                            "own:sg13g2_dfrbp_1/CLK/Q", "own:sg13g2_dfrbp_1/CLK/Q/typ_1p20V_25C/x",
                            "own:sg13g2_dfrbp_1//Q/typ_1p20V_25C", "own:/CLK/Q/typ_1p20V_25C",
                            "own:sg13g2_dfrbp_1/CLK/Q/", "own:", "own:sg13g2_dfrbp_1/CLK/Q/typ_1p20V_25c",
                            "own:sg13g2_dfrbp_1/CLK/Q/typ_1p2V_25C", "own:sg13g2_dfrbp_1/CLK/Q/fast_1p32V_m40C",
                            "own:sg13g2_dfrbp_1/GATE/Q/typ_1p20V_25C", "own:nocell/CLK/Q/typ_1p20V_25C"})
        EXPECT_THROW(app::parse_left_out(bad), std::runtime_error) << bad;
}

TEST(NetLeftOut, JudgedLeavesOutOnlyItsClassAndGroup)
{
    auto latch = outcome("w02", 200, 260, 200);
    latch.cell = "sg13g2_dlhq_1";
    latch.related_pin = "GATE";
    const std::vector<app::NetPointOutcome> list = {outcome("w01", 200, 200, 200), latch};
    const std::vector<app::LeftOut> left_out = {app::parse_left_out("own:sg13g2_dlhq_1/GATE/Q/typ_1p20V_25C")};

    const auto own = app::judged(list, app::PredictionClass::own, left_out);
    ASSERT_EQ(own.size(), 1u);
    EXPECT_EQ(own[0].point, "w01");
    EXPECT_EQ(app::judged(list, app::PredictionClass::kit, left_out).size(), 2u);

    // the left-out point would have been the worst in either order
    for (const auto& order : {list, std::vector<app::NetPointOutcome>{list[1], list[0]}}) {
        EXPECT_LT(app::class_figures(app::judged(order, app::PredictionClass::own, left_out), app::PredictionClass::own,
                                     own_bound)
                      .worst_ratio,
                  1);
        EXPECT_GT(app::class_figures(order, app::PredictionClass::own, own_bound).worst_ratio, 1);
    }
}

TEST(NetLeftOut, GroupThatMeetsItsBoundOrHoldsNoPointFails)
{
    // 10.4 ps over 200 ps is just past 5%, 9.6 ps just inside
    const std::vector<app::NetPointOutcome> missing = {outcome("w01", 200, 210.4, 200)};
    const std::vector<app::NetPointOutcome> meeting = {outcome("w01", 200, 209.6, 200)};
    const std::vector<app::LeftOut> left_out = {app::parse_left_out("own:sg13g2_dfrbp_1/CLK/Q/typ_1p20V_25C")};
    const std::vector<std::string> corners = {"typ_1p20V_25C"};

    const auto figures = app::left_out_figures(missing, left_out, corners, own_bound, kit_bound);
    ASSERT_EQ(figures.size(), 1u);
    EXPECT_NEAR(figures[0].figures.worst_ratio, 10.4 / 10, 1e-9);
    EXPECT_THROW(app::left_out_figures(meeting, left_out, corners, own_bound, kit_bound), std::runtime_error);

    // a group of another corner is skipped where that corner was not run, and fails where it was
    const std::vector<app::LeftOut> slow = {app::parse_left_out("own:sg13g2_dfrbp_1/CLK/Q/slow_1p08V_125C")};
    EXPECT_TRUE(app::left_out_figures(missing, slow, corners, own_bound, kit_bound).empty());
    EXPECT_THROW(app::left_out_figures(missing, slow, {"slow_1p08V_125C"}, own_bound, kit_bound), std::runtime_error);
}

TEST(NetFigures, MedianOfOddAndEvenCounts)
{
    EXPECT_DOUBLE_EQ(app::median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(app::median({4, 1, 3, 2}), 2.5);
    EXPECT_DOUBLE_EQ(app::median({7}), 7);
    EXPECT_THROW(app::median({}), std::runtime_error);
}

TEST(OwnLiberty, CornerOfTheFileAndOfTheLibrary)
{
    const auto library = app::own_liberty(project_path("liberty"), "typ_1p20V_25C");
    EXPECT_EQ(library.name, "blocknetcap_typ_1p20V_25C");

    // the typical library under the slow corner's name
    const auto folder = std::filesystem::temp_directory_path() / ("own_liberty_" + std::to_string(::getpid()));
    std::filesystem::create_directories(folder);
    std::filesystem::copy_file(project_path("liberty/blocknetcap_typ_1p20V_25C.lib"),
                               folder / "blocknetcap_slow_1p08V_125C.lib",
                               std::filesystem::copy_options::overwrite_existing);
    expect_contains(error_of([&] { app::own_liberty(folder, "slow_1p08V_125C"); }), "is not characterised at slow_1p08V_125C");
    expect_contains(error_of([&] { app::own_liberty(folder, "typ_1p20V_25C"); }), "make liberty writes it");
    std::filesystem::remove_all(folder);
}
