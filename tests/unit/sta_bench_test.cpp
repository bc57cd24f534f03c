#include "app/sta_bench.hpp"

#include <gtest/gtest.h>

#include <limits>
#include <stdexcept>
#include <vector>

namespace app = bnc::app;
namespace spice = bnc::spice;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

app::StaEdgeOutcome edge(const std::string& point, double ngspice_ps, double own_ps, double kit_ps)
{
    app::StaEdgeOutcome outcome;
    outcome.point = point;
    outcome.corner = "typ_1p20V_25C";
    outcome.cell = "sg13g2_dfrbp_1";
    outcome.ngspice_s = ngspice_ps * 1e-12;
    outcome.own_s = own_ps * 1e-12;
    outcome.kit_s = kit_ps * 1e-12;
    return outcome;
}

}

TEST(StaBench, PathErrorInPercentOfNgspice)
{
    EXPECT_NEAR(app::path_error_pct(110e-12, 100e-12), 10, 1e-9);
    EXPECT_NEAR(app::path_error_pct(90e-12, 100e-12), 10, 1e-9);
    EXPECT_THROW(app::path_error_pct(not_a_number, 100e-12), std::runtime_error);
    EXPECT_THROW(app::path_error_pct(100e-12, 0), std::runtime_error);
    EXPECT_THROW(app::path_error_pct(100e-12, not_a_number), std::runtime_error);
}

TEST(StaBench, WorstAndMedianInBothOrders)
{
    const auto small = edge("w01", 300, 303, 330);
    const auto large = edge("w02", 400, 436, 404);
    for (const auto& list : {std::vector<app::StaEdgeOutcome>{small, large}, {large, small}}) {
        const auto own = app::path_figures(list, true);
        EXPECT_NEAR(own.worst_pct, 9, 1e-9);
        EXPECT_EQ(own.worst_where, "w02 rise");
        EXPECT_NEAR(own.median_pct, 5, 1e-9);
        const auto kit = app::path_figures(list, false);
        EXPECT_NEAR(kit.worst_pct, 10, 1e-9);
        EXPECT_EQ(kit.worst_where, "w01 rise");
    }
    EXPECT_THROW(app::path_figures({}, true), std::runtime_error);
    auto bad = edge("w03", 300, not_a_number, 300);
    EXPECT_THROW(app::path_figures({small, bad}, true), std::runtime_error);
}

TEST(StaBench, SdfRatioAndTheFartherOfTwo)
{
    EXPECT_NEAR(app::sdf_wire_ratio(150e-12, 100e-12), 1.5, 1e-12);
    for (const double bad : {not_a_number, 0.0, -1e-12}) {
        EXPECT_THROW(app::sdf_wire_ratio(bad, 100e-12), std::runtime_error);
        EXPECT_THROW(app::sdf_wire_ratio(100e-12, bad), std::runtime_error);
    }

    // 0.6 lies farther from 1 than 1.5 by its logarithm, in both orders
    EXPECT_DOUBLE_EQ(app::farther_from_one(0.6, 1.5), 0.6);
    EXPECT_DOUBLE_EQ(app::farther_from_one(1.5, 0.6), 0.6);
    EXPECT_DOUBLE_EQ(app::farther_from_one(1.2, 0.9), 1.2);
    EXPECT_DOUBLE_EQ(app::farther_from_one(0.9, 1.2), 1.2);
    EXPECT_THROW(app::farther_from_one(not_a_number, 1.0), std::runtime_error);
    EXPECT_THROW(app::farther_from_one(1.0, 0.0), std::runtime_error);
}
