#include "app/kit_tables.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <string>

#include "kit/itf.hpp"
#include "kit/netlist.hpp"

using namespace bnc;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

const liberty::Library& typical()
{
    static const liberty::Library library =
        liberty::read_liberty_file(kit::stdcell_liberty_path(std::string(kit::default_kit), "typ_1p20V_25C"));
    return library;
}

template <typename Call>
std::string error_of(Call call)
{
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "nothing was thrown";
    return {};
}

app::TablePoint point_with(double delay_error, double transition_error, const std::string& cell)
{
    app::TablePoint point;
    point.reference.row.cell = cell;
    point.reference.row.arc = {"CLK", "Q", spice::Edge::rise};
    point.delay_error_pct = delay_error;
    point.transition_error_pct = transition_error;
    return point;
}

}

TEST(KitTables, HeaderThresholdsOfTheKit)
{
    const auto thresholds = app::header_thresholds(typical());
    EXPECT_EQ(thresholds.input_rise_pct, 50);
    EXPECT_EQ(thresholds.output_fall_pct, 50);
    EXPECT_EQ(thresholds.slew_lower_rise_pct, 20);
    EXPECT_EQ(thresholds.slew_upper_fall_pct, 80);
    EXPECT_EQ(thresholds.slew_derate, 1);
}

TEST(KitTables, RowsOfTheKitGridForBothEdges)
{
    const auto rows = app::table_rows(typical(), app::ci_table_arcs().front(), "typ_1p20V_25C");
    ASSERT_EQ(rows.size(), 2u * 7u * 7u);
    EXPECT_EQ(rows.front().arc.output_edge, spice::Edge::rise);
    EXPECT_DOUBLE_EQ(rows.front().point.slew_ns, 0.0186);
    EXPECT_DOUBLE_EQ(rows.front().point.load_pf, 0.001);
    EXPECT_EQ(rows.back().arc.output_edge, spice::Edge::fall);
    EXPECT_DOUBLE_EQ(rows.back().point.slew_ns, 2.5074);
    EXPECT_DOUBLE_EQ(rows.back().point.load_pf, 0.3);
    EXPECT_EQ(rows.back().corner, "typ_1p20V_25C");
}

TEST(KitTables, TablesOnDifferentGridsFail)
{
    const auto small = liberty::read_liberty_file(case_path("liberty_small.lib"));
    const auto message = error_of([&] { app::table_rows(small, {"dff", "CK", "Q"}, "typ_1p20V_25C"); });
    EXPECT_NE(message.find("another grid"), std::string::npos) << message;
}

TEST(KitTables, MissingCellPinOrArcFails)
{
    EXPECT_NE(error_of([] { app::arc_timing(typical(), {"sg13g2_nosuch_1", "CLK", "Q"}); }).find("not in"),
              std::string::npos);
    EXPECT_NE(error_of([] { app::arc_timing(typical(), {"sg13g2_dfrbp_1", "CLK", "Z"}); }).find("no pin Z"),
              std::string::npos);
    EXPECT_NE(error_of([] { app::arc_timing(typical(), {"sg13g2_dfrbp_1", "D", "Q"}); }).find("no rising_edge"),
              std::string::npos);
}

// review finding R1 on the recorded run of tests/cases/r1_recorded_run.csv: the kit's cell_fall of
// sg13g2_dfrbp_1 at 0.0966 ns and 0.0234 pF is 0.2616 ns, against 0.2487 ns from ngspice on the kit's
// netlist, 12.9 ps and 5.2% above it, past the specification's max(5%, 2 ps) before any wire is added
TEST(KitTables, ReviewFindingR1OnARecordedRun)
{
    const auto recorded = app::read_reference_values(case_path("r1_recorded_run.csv"));
    ASSERT_EQ(recorded.size(), 1u);
    const auto points = app::compare_tables(typical(), recorded);
    ASSERT_EQ(points.size(), 1u);
    EXPECT_NEAR(points.front().table_delay_ns, 0.2616, 5e-5);
    EXPECT_NEAR(recorded.front().delay_ns, 0.2487, 1e-4);
    const double error_ps = 1000.0 * (points.front().table_delay_ns - recorded.front().delay_ns);
    const double bound_ps = std::max(0.05 * 1000.0 * recorded.front().delay_ns, 2.0);
    EXPECT_GT(error_ps, bound_ps);
    EXPECT_NEAR(points.front().delay_error_pct, 5.18, 0.05);
}

TEST(KitTables, ReferenceThatIsNotPositiveFails)
{
    auto recorded = app::read_reference_values(case_path("r1_recorded_run.csv"));
    recorded.front().transition_ns = 0;
    EXPECT_NE(error_of([&] { app::compare_tables(typical(), recorded); }).find("is not positive"), std::string::npos);
    recorded.front().transition_ns = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(error_of([&] { app::compare_tables(typical(), recorded); }).find("is not positive"), std::string::npos);
}

TEST(KitTables, MedianAndWorstInBothOrders)
{
    // sizes 1, 3, 2 and 5: the median of four is (2 + 3) / 2, the worst the transition of the second
    const std::vector<app::TablePoint> forward{point_with(1, -3, "first"), point_with(2, 5, "second")};
    const std::vector<app::TablePoint> backward{forward[1], forward[0]};
    for (const auto& points : {forward, backward}) {
        const auto summary = app::summarise(points);
        EXPECT_DOUBLE_EQ(summary.median_pct, 2.5);
        EXPECT_DOUBLE_EQ(summary.worst_pct, 5);
        EXPECT_NE(summary.worst_where.find("transition, second"), std::string::npos) << summary.worst_where;
        EXPECT_EQ(summary.values, 4);
    }
    const auto odd = app::summarise({point_with(-4, 1, "a"), point_with(7, 0.5, "b"), point_with(2, 3, "c")});
    EXPECT_DOUBLE_EQ(odd.median_pct, 2.5);
}

TEST(KitTables, NonFiniteOrNoErrorFails)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(error_of([&] { app::summarise({point_with(1, 2, "a"), point_with(nan, 2, "b")}); }).find("not finite"),
              std::string::npos);
    EXPECT_NE(error_of([&] { app::summarise({point_with(nan, 2, "b"), point_with(1, 2, "a")}); }).find("not finite"),
              std::string::npos);
    EXPECT_NE(error_of([] { app::summarise({}); }).find("no table point"), std::string::npos);
}

TEST(KitTables, WorkersNeedAPointAndAWorker)
{
    const auto rows = app::table_rows(typical(), app::ci_table_arcs().front(), "typ_1p20V_25C");
    const auto thresholds = app::header_thresholds(typical());
    EXPECT_NE(error_of([&] { app::run_in_workers("/bin/false", "ihp-sg13g2", rows, thresholds, 0, "/tmp", "/tmp"); })
                  .find("at least 1"),
              std::string::npos);
    EXPECT_NE(error_of([&] { app::run_in_workers("/bin/false", "ihp-sg13g2", {}, thresholds, 1, "/tmp", "/tmp"); })
                  .find("no reference point"),
              std::string::npos);
    const auto work = std::filesystem::temp_directory_path() / "blocknetcap_kit_tables_false";
    const std::vector<app::ReferenceRow> two(rows.begin(), rows.begin() + 2);
    EXPECT_NE(error_of([&] { app::run_in_workers("/bin/false", "ihp-sg13g2", two, thresholds, 2, "/tmp", work); })
                  .find("reference workers failed"),
              std::string::npos);
    std::filesystem::remove_all(work);
}

TEST(KitTables, SequentialArcsOfTheKit)
{
    const auto arcs = app::sequential_arcs(typical());
    auto has = [&](const std::string& cell, const std::string& related_pin, const std::string& output) {
        for (const auto& arc : arcs)
            if (arc.cell == cell && arc.related_pin == related_pin && arc.output == output)
                return true;
        return false;
    };
    EXPECT_TRUE(has("sg13g2_dfrbp_1", "CLK", "Q"));
    EXPECT_TRUE(has("sg13g2_dfrbp_1", "CLK", "Q_N"));
    EXPECT_TRUE(has("sg13g2_dlhq_1", "GATE", "Q"));
    EXPECT_FALSE(has("sg13g2_dfrbp_1", "RESET_B", "Q"));
    EXPECT_FALSE(has("sg13g2_dlhq_1", "D", "Q"));
    int scan_arcs = 0;
    for (const auto& arc : arcs)
        scan_arcs += arc.cell == "sg13g2_sdfrbpq_1" && arc.related_pin == "CLK" && arc.output == "Q";
    EXPECT_EQ(scan_arcs, 1);
}

TEST(KitTables, WhatCannotRunYetSaysWhy)
{
    const auto study = case_path("timestep_study.csv");
    EXPECT_EQ(app::why_not_runnable({"sg13g2_dfrbp_1", "CLK", "Q"}, "typ_1p20V_25C", study), "");
    EXPECT_EQ(app::why_not_runnable({"sg13g2_dlhq_1", "GATE", "Q"}, "slow_1p08V_125C", study), "");
    EXPECT_EQ(app::why_not_runnable({"sg13g2_dfrbp_1", "CLK", "Q_N"}, "typ_1p20V_25C", study), "");
    EXPECT_NE(app::why_not_runnable({"sg13g2_dfrbp_2", "CLK", "Q"}, "typ_1p20V_25C", study).find("no deck fixture"),
              std::string::npos);
    EXPECT_NE(app::why_not_runnable({"sg13g2_dfrbp_1", "CLK", "Q"}, "fast_1p32V_m40C", study).find("no model section"),
              std::string::npos);
    EXPECT_NE(app::why_not_runnable({"sg13g2_dlhq_1", "GATE", "Q"}, "typ_1p20V_25C", case_path("timestep_study_one_cell.csv"))
                  .find("no time step"),
              std::string::npos);
}

TEST(KitTables, WorkerValuesTakeTheRowAskedFor)
{
    // a load of ten digits comes back from a worker's values file at seven
    const app::ReferenceRow asked{"sg13g2_dfrbp_1", {"RESET_B", "Q", spice::Edge::fall, "CLK=1 D=0"}, "typ_1p20V_25C",
                                  {0.0186, 0.0123456789}};
    app::ReferenceValue found{asked, 0.5, 0.25, 0.05};
    found.row.point.load_pf = 0.01234568;
    const auto adopted = app::adopt_row(asked, found);
    EXPECT_EQ(adopted.row.point.load_pf, 0.0123456789);
    EXPECT_EQ(adopted.delay_ns, 0.25);

    auto inside = found;
    inside.row.point.load_pf = 0.0123456789 * (1 + 0.9e-6);
    EXPECT_NO_THROW(app::adopt_row(asked, inside));
    auto far = found;
    far.row.point.load_pf = 0.0123456789 * (1 + 1.1e-6);
    EXPECT_THROW(app::adopt_row(asked, far), std::runtime_error);
    auto far_slew = found;
    far_slew.row.point.slew_ns = 0.0186 * (1 - 1.1e-6);
    EXPECT_THROW(app::adopt_row(asked, far_slew), std::runtime_error);
    auto other_state = found;
    other_state.row.arc.side = "CLK=0 D=0";
    EXPECT_THROW(app::adopt_row(asked, other_state), std::runtime_error);
    auto other_edge = found;
    other_edge.row.arc.output_edge = spice::Edge::rise;
    EXPECT_THROW(app::adopt_row(asked, other_edge), std::runtime_error);
}
