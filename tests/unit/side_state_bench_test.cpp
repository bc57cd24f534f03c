#include "app/side_state_bench.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <string>
#include <tuple>
#include <vector>

#include "spice/reference.hpp"
#include "test_support.hpp"

namespace app = bnc::app;
namespace spice = bnc::spice;

namespace {

const bnc::liberty::Library& small_library()
{
    static const auto library = bnc::liberty::read_liberty_file(case_path("side_states_small.lib"));
    return library;
}

const app::ClassBound bound{5, 2};

app::ReferenceRow preset_row(double slew, double load, const std::string& corner = "typ_1p20V_25C")
{
    return {"sg13g2_dfrbp_1", {"RESET_B", "Q_N", spice::Edge::rise, ""}, corner, {slew, load}};
}

std::vector<std::string> preset_states()
{
    return spice::side_states("sg13g2_dfrbp_1", "RESET_B", "Q_N", spice::Edge::rise);
}

// one value per state, in the states' order, with the delays and transitions given
std::vector<app::ReferenceValue> state_values(const app::ReferenceRow& point, const std::vector<double>& delays,
                                              const std::vector<double>& transitions)
{
    const auto states = preset_states();
    std::vector<app::ReferenceValue> values;
    for (std::size_t state = 0; state < states.size(); ++state) {
        auto row = point;
        row.arc.side = states[state];
        values.push_back({row, 0.5, delays.at(state), transitions.at(state)});
    }
    return values;
}

std::vector<app::ReferenceRow> rows_of(const std::vector<app::ReferenceValue>& values)
{
    std::vector<app::ReferenceRow> rows;
    for (const auto& value : values)
        rows.push_back(value.row);
    return rows;
}

app::SideStatePoint compare_one(const std::vector<app::ReferenceValue>& values)
{
    const auto points = app::compare_side_states(small_library(), rows_of(values), values, bound);
    EXPECT_EQ(points.size(), 1u);
    return points.front();
}

}

TEST(SideStateBench, EveryStateOfEachPoint)
{
    const std::vector<app::ReferenceRow> points = {preset_row(0.13, 0.002), preset_row(0.2, 0.001, "slow_1p08V_125C"),
                                                   preset_row(0.07, 0.002)};
    const auto rows = app::side_state_rows(points, {"typ_1p20V_25C"});
    const auto states = preset_states();
    ASSERT_EQ(states.size(), 4u);
    ASSERT_EQ(rows.size(), 8u);
    for (std::size_t index = 0; index < rows.size(); ++index) {
        EXPECT_EQ(rows[index].arc.side, states[index % 4]);
        EXPECT_EQ(rows[index].point.slew_ns, index < 4 ? 0.13 : 0.07);
        EXPECT_EQ(rows[index].corner, "typ_1p20V_25C");
    }
    EXPECT_EQ(app::side_state_rows(points, {"typ_1p20V_25C", "slow_1p08V_125C"}).size(), 12u);
}

TEST(SideStateBench, RowsThatCannotRunFail)
{
    auto named = preset_row(0.13, 0.002);
    named.arc.side = preset_states().front();
    expect_contains(error_of([&] { app::side_state_rows({named}, {"typ_1p20V_25C"}); }), "names the side state");

    const app::ReferenceRow clock = {"sg13g2_dfrbp_1", {"CLK", "Q", spice::Edge::rise, ""}, "typ_1p20V_25C", {0.13, 0.002}};
    expect_contains(error_of([&] { app::side_state_rows({clock}, {"typ_1p20V_25C"}); }), "leaves no side pin free");

    expect_contains(error_of([&] { app::side_state_rows({preset_row(0.13, 0.002)}, {"slow_1p08V_125C"}); }),
                    "holds no point at slow_1p08V_125C");
    expect_contains(error_of([&] {
                        app::side_state_rows({preset_row(0.13, 0.002), preset_row(0.13, 0.002)}, {"typ_1p20V_25C"});
                    }),
                    "is given twice");
}

TEST(SideStateBench, UnconditionalGroupOfTheArc)
{
    const auto& timing = app::unconditional_timing(small_library(), "sg13g2_dfrbp_1", "RESET_B", "Q_N");
    EXPECT_TRUE(timing.when.empty());
    EXPECT_EQ(timing.timing_type, "preset");
    expect_contains(error_of([&] { app::unconditional_timing(small_library(), "sg13g2_dfrbp_1", "RESET_B", "Q"); }),
                    "two timing groups without a when condition");
    expect_contains(error_of([&] { app::unconditional_timing(small_library(), "sg13g2_dfrbp_1", "CLK", "Q_N"); }),
                    "no timing group without a when condition");
    expect_contains(error_of([&] { app::unconditional_timing(small_library(), "sg13g2_dfrbp_1", "RESET_B", "QQ"); }),
                    "no pin QQ");
    expect_contains(error_of([&] { app::unconditional_timing(small_library(), "sg13g2_dlhq_1", "GATE", "Q"); }),
                    "the cell is not there");
}

TEST(SideStateBench, PointByHandInTheLastInterval)
{
    // slew 0.25 ns lies a quarter into the last slew interval (0.2 to 0.4), load 0.014 pF 0.6 into the last
    // load interval (0.005 to 0.02): delay 0.75*0.4*0.28 + 0.75*0.6*0.37 + 0.25*0.4*0.34 + 0.25*0.6*0.45
    // = 0.352 ns, transition 0.3*0.054 + 0.45*0.116 + 0.1*0.060 + 0.15*0.126 = 0.0933 ns
    const auto values = state_values(preset_row(0.25, 0.014), {0.350, 0.349, 0.351, 0.3505}, {0.090, 0.0901, 0.080, 0.098});
    const auto point = compare_one(values);
    const auto states = preset_states();
    EXPECT_NEAR(point.table_delay_ns, 0.352, 1e-12);
    EXPECT_NEAR(point.table_transition_ns, 0.0933, 1e-12);
    EXPECT_DOUBLE_EQ(point.reference_delay_ns, 0.351);
    EXPECT_EQ(point.delay_state, states[2]);
    EXPECT_DOUBLE_EQ(point.reference_transition_ns, 0.098);
    EXPECT_EQ(point.transition_state, states[3]);

    // 1 ps over 5% of 351 ps, and 4.7 ps over 5% of 98 ps
    EXPECT_NEAR(point.delay_ratio, 1.0 / 17.55, 1e-9);
    EXPECT_NEAR(point.transition_ratio, 4.7 / 4.9, 1e-9);
    EXPECT_EQ(point.states.size(), 4u);
}

TEST(SideStateBench, LargestOverTheStatesInBothOrders)
{
    // one state has the larger delay and the smaller transition, listed first and then last
    for (const bool reversed : {false, true}) {
        auto delays = std::vector<double>{0.36, 0.35, 0.35, 0.35};
        auto transitions = std::vector<double>{0.070, 0.095, 0.095, 0.095};
        if (reversed) {
            std::reverse(delays.begin(), delays.end());
            std::reverse(transitions.begin(), transitions.end());
        }
        const auto point = compare_one(state_values(preset_row(0.25, 0.014), delays, transitions));
        EXPECT_DOUBLE_EQ(point.reference_delay_ns, 0.36);
        EXPECT_DOUBLE_EQ(point.reference_transition_ns, 0.095);
        EXPECT_EQ(point.delay_state, preset_states()[reversed ? 3 : 0]);
    }
}

TEST(SideStateBench, JustPastEachLimit)
{
    // past 5% of the reference: the table's 93.3 ps against 98.21 ps is 4.91 ps, 0.998 of 4.9105 ps
    // bound, and against 98.22 ps 4.92 ps, 1.0018 of 4.911 ps
    const auto ratio_at = [](double slew, double load, double transition) {
        return compare_one(state_values(preset_row(slew, load), {0.3, 0.3, 0.3, 0.3},
                                        {transition, transition / 2, transition / 2, transition / 2}))
            .transition_ratio;
    };
    EXPECT_LT(ratio_at(0.25, 0.014, 0.09821), 1);
    EXPECT_GT(ratio_at(0.25, 0.014, 0.09822), 1);

    // past 2 ps, where 5% of the reference is less: the table gives 41.5 ps at 0.15 ns and 0.003 pF
    EXPECT_LT(ratio_at(0.15, 0.003, 0.03951), 1);
    EXPECT_GT(ratio_at(0.15, 0.003, 0.03949), 1);
    EXPECT_NEAR(ratio_at(0.15, 0.003, 0.03949), 2.01 / 2, 1e-6);
}

TEST(SideStateBench, WorstPointInBothOrders)
{
    const auto small = compare_one(state_values(preset_row(0.25, 0.014), {0.351, 0.35, 0.35, 0.35},
                                                {0.0933, 0.09, 0.09, 0.09}));
    // the table gives 237.5 ps and 41.5 ps at 0.15 ns and 0.003 pF
    const auto large = compare_one(state_values(preset_row(0.15, 0.003), {0.2375, 0.23, 0.23, 0.23},
                                                {0.050, 0.04, 0.04, 0.04}));
    for (const bool reversed : {false, true}) {
        const auto summary = app::summarise_side_states(reversed ? std::vector{large, small} : std::vector{small, large});
        // 8.5 ps over the 2.5 ps bound of 50 ps
        EXPECT_NEAR(summary.worst_ratio, 8.5 / 2.5, 1e-9);
        EXPECT_NEAR(summary.worst_transition_ratio, 8.5 / 2.5, 1e-9);
        expect_contains(summary.worst_where, "slew 0.15 ns, load 0.003 pF");
        expect_contains(summary.worst_where, "transition");
        EXPECT_NEAR(summary.worst_delay_ratio, 1 / 17.55, 1e-9);
        EXPECT_EQ(summary.points, 2);
        EXPECT_EQ(summary.misses, 1);
    }
    expect_contains(error_of([] { app::summarise_side_states({}); }), "no side-state point");
}

TEST(SideStateBench, MissingAndGarbledValuesFail)
{
    const auto values = state_values(preset_row(0.25, 0.014), {0.35, 0.35, 0.35, 0.35}, {0.09, 0.09, 0.09, 0.09});
    const auto rows = rows_of(values);
    EXPECT_NO_THROW(app::compare_side_states(small_library(), rows, values, bound));

    auto missing = values;
    missing.pop_back();
    expect_contains(error_of([&] { app::compare_side_states(small_library(), rows, missing, bound); }),
                    "no value in the state");
    auto twice = values;
    twice.push_back(values.back());
    expect_contains(error_of([&] { app::compare_side_states(small_library(), rows, twice, bound); }), "has two values");
    auto not_finite = values;
    not_finite[1].transition_ns = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { app::compare_side_states(small_library(), rows, not_finite, bound); }),
                    "no finite positive delay and transition");
    auto zero = values;
    zero[2].delay_ns = 0;
    expect_contains(error_of([&] { app::compare_side_states(small_library(), rows, zero, bound); }),
                    "no finite positive delay and transition");
    auto stray = values;
    stray.push_back(state_values(preset_row(0.3, 0.014), {0.3, 0.3, 0.3, 0.3}, {0.1, 0.1, 0.1, 0.1}).front());
    expect_contains(error_of([&] { app::compare_side_states(small_library(), rows, stray, bound); }),
                    "a value of no point that was asked for");
    expect_contains(error_of([&] { app::compare_side_states(small_library(), {}, {}, bound); }),
                    "no side-state point to compare");
    expect_contains(error_of([&] { app::compare_side_states(small_library(), rows, values, {0, 2}); }),
                    "not finite and positive");
}

TEST(SideStateBench, PointsOutsideTheGridOrCornerFail)
{
    const auto outside = [](double slew, double load) {
        const auto values = state_values(preset_row(slew, load), {0.3, 0.3, 0.3, 0.3}, {0.1, 0.1, 0.1, 0.1});
        return error_of([&] { app::compare_side_states(small_library(), rows_of(values), values, bound); });
    };
    for (const auto& [slew, load, axis] : {std::tuple{0.5, 0.01, "input_net_transition"},
                                           std::tuple{0.05, 0.01, "input_net_transition"},
                                           std::tuple{0.3, 0.03, "total_output_net_capacitance"}}) {
        const auto message = outside(slew, load);
        expect_contains(message, std::string("read at ") + axis);
        expect_contains(message, "outside its grid");
    }

    const auto slow = state_values(preset_row(0.25, 0.014, "slow_1p08V_125C"), {0.3, 0.3, 0.3, 0.3}, {0.1, 0.1, 0.1, 0.1});
    expect_contains(error_of([&] { app::compare_side_states(small_library(), rows_of(slow), slow, bound); }),
                    "is not characterised at slow_1p08V_125C");
}

TEST(SideStateBench, ReportNamesEveryStateAndTheCommand)
{
    const auto point = compare_one(state_values(preset_row(0.25, 0.014), {0.350, 0.349, 0.351, 0.3505},
                                                {0.090, 0.0901, 0.080, 0.098}));
    const auto text = app::side_state_report({point}, bound, "blocknetcap side-states --corner typ_1p20V_25C");
    expect_contains(text, "generated by: blocknetcap side-states --corner typ_1p20V_25C");
    for (const auto& state : preset_states())
        expect_contains(text, state + ":");
    expect_contains(text, "| 352.00 / 93.30 |");
    expect_contains(text, "-4.70 ps (-4.80%)");
    expect_contains(text, "0 of 2 values past the bound");
}
