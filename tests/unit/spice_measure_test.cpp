#include "spice/corner.hpp"
#include "spice/measure.hpp"
#include "spice/timestep.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace spice = bnc::spice;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const spice::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no spice::Error was thrown";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

const spice::Thresholds kit_thresholds{50, 50, 50, 50, 20, 80, 20, 80, 1};
const spice::Swing one_volt{0, 1};

// a wave sampled every `step` from 0 to `stop`, straight between the (time, value) corners
struct Wave {
    std::vector<double> time;
    std::vector<double> values;
};

std::vector<double> samples(double stop, double step)
{
    std::vector<double> time;
    for (int index = 0; index * step <= stop + step / 2; ++index)
        time.push_back(index * step);
    return time;
}

std::vector<double> corners(const std::vector<double>& time, const std::vector<std::pair<double, double>>& points)
{
    std::vector<double> corner_times;
    std::vector<double> corner_values;
    for (const auto& [at, value] : points) {
        corner_times.push_back(at);
        corner_values.push_back(value);
    }
    std::vector<double> values;
    for (const double at : time)
        values.push_back(spice::value_at(corner_times, corner_values, at));
    return values;
}

spice::Timing measure(const std::vector<double>& time, const std::vector<double>& input,
                      const std::vector<double>& output, spice::Edge input_edge, spice::Edge output_edge,
                      double from = 0, const spice::Thresholds& thresholds = kit_thresholds)
{
    return spice::measure_timing(time, input, output, one_volt, input_edge, output_edge, thresholds, from, "case");
}

constexpr auto rise = spice::Edge::rise;
constexpr auto fall = spice::Edge::fall;

}

TEST(SpiceMeasure, StraightEdgesBetweenSparseSamples)
{
    // corners on the samples, so interpolation is exact: input 50% at 1.5, output 50% at 4.0,
    // output 20% at 3.4 and 80% at 4.6
    const std::vector<double> time{0, 1, 2, 3, 5, 6};
    const std::vector<double> input{0, 0, 1, 1, 1, 1};
    const std::vector<double> output{0, 0, 0, 0, 1, 1};
    const auto timing = measure(time, input, output, rise, rise);
    EXPECT_DOUBLE_EQ(timing.input_time, 1.5);
    EXPECT_DOUBLE_EQ(timing.output_time, 4.0);
    EXPECT_DOUBLE_EQ(timing.delay, 2.5);
    EXPECT_DOUBLE_EQ(timing.near_time, 3.4);
    EXPECT_DOUBLE_EQ(timing.far_time, 4.6);
    EXPECT_NEAR(timing.slew, 1.2, 1e-12);
}

TEST(SpiceMeasure, FallTakesUpperThresholdFirst)
{
    const std::vector<double> time{0, 1, 2, 3, 5, 6};
    const std::vector<double> input{0, 0, 1, 1, 1, 1};
    const std::vector<double> output{1, 1, 1, 1, 0, 0};
    const auto timing = measure(time, input, output, rise, fall);
    EXPECT_DOUBLE_EQ(timing.near_time, 3.4);
    EXPECT_DOUBLE_EQ(timing.far_time, 4.6);
    EXPECT_DOUBLE_EQ(timing.delay, 2.5);
}

TEST(SpiceMeasure, SlewDerateDividesTheThresholdTime)
{
    const std::vector<double> time{0, 1, 2, 3, 5, 6};
    const std::vector<double> input{0, 0, 1, 1, 1, 1};
    const std::vector<double> output{0, 0, 0, 0, 1, 1};
    auto thresholds = kit_thresholds;
    thresholds.slew_derate = 0.5;
    EXPECT_NEAR(measure(time, input, output, rise, rise, 0, thresholds).slew, 2.4, 1e-12);
}

TEST(SpiceMeasure, SameCrossingWithTwoInputEdgesInEitherOrder)
{
    const auto time = samples(10, 0.01);
    // input rises at 2 and falls at 6, or falls at 2 and rises at 6; the output rises 0.5 after the rise
    const auto rise_first = corners(time, {{0, 0}, {2, 0}, {2.2, 1}, {6, 1}, {6.2, 0}, {10, 0}});
    const auto fall_first = corners(time, {{0, 1}, {2, 1}, {2.2, 0}, {6, 0}, {6.2, 1}, {10, 1}});
    const auto output_early = corners(time, {{0, 0}, {2.4, 0}, {2.8, 1}, {10, 1}});
    const auto output_late = corners(time, {{0, 0}, {6.4, 0}, {6.8, 1}, {10, 1}});

    const auto early = measure(time, rise_first, output_early, rise, rise);
    const auto late = measure(time, fall_first, output_late, rise, rise);
    EXPECT_NEAR(early.delay, 0.5, 1e-9);
    EXPECT_NEAR(late.delay, 0.5, 1e-9);
    EXPECT_NEAR(early.input_time, 2.1, 1e-9);
    EXPECT_NEAR(late.input_time, 6.1, 1e-9);
    EXPECT_NEAR(early.slew, late.slew, 1e-9);

    // a fall of the input is found in either order too
    EXPECT_NEAR(measure(time, rise_first, output_late, fall, rise).delay, 0.5, 1e-9);
    EXPECT_NEAR(measure(time, fall_first, output_early, fall, rise).delay, 0.5, 1e-9);
}

TEST(SpiceMeasure, InputEdgeBeforeStartIsPassedOver)
{
    // the clock of a flip-flop rises to prepare the state, falls, and rises again for the measured edge
    const auto time = samples(10, 0.01);
    const auto input = corners(time, {{0, 0}, {1, 0}, {1.2, 1}, {3, 1}, {3.2, 0}, {5, 0}, {5.2, 1}, {10, 1}});
    const auto output = corners(time, {{0, 0}, {5.5, 0}, {5.7, 1}, {10, 1}});
    EXPECT_NEAR(measure(time, input, output, rise, rise).delay, 4.5, 1e-9);
    EXPECT_NEAR(measure(time, input, output, rise, rise, 4.0).delay, 0.5, 1e-9);
    EXPECT_NEAR(measure(time, input, output, rise, rise, 5.1).delay, 0.5, 1e-9);
    expect_contains(error_of([&] { measure(time, input, output, rise, rise, 5.11); }), "has no rise through 0.5 V at or after 5.11");
}

TEST(SpiceMeasure, OutputStoppingShortOfUpperThresholdFails)
{
    const auto time = samples(10, 0.01);
    const auto input = corners(time, {{0, 0}, {1, 0}, {1.2, 1}, {10, 1}});
    const auto just_short = corners(time, {{0, 0}, {2, 0}, {3, 0.799}, {10, 0.799}});
    const auto just_past = corners(time, {{0, 0}, {2, 0}, {3, 0.801}, {10, 0.801}});

    const auto message = error_of([&] { measure(time, input, just_short, rise, rise); });
    expect_contains(message, "case: the output stops short of the far slew threshold 0.8 V");
    EXPECT_GT(measure(time, input, just_past, rise, rise).slew, 0);

    const auto fall_short = corners(time, {{0, 1}, {2, 1}, {3, 0.201}, {10, 0.201}});
    expect_contains(error_of([&] { measure(time, input, fall_short, rise, fall); }), "stops short of the far slew threshold 0.2 V");
}

TEST(SpiceMeasure, OutputCrossingTheWrongWayFails)
{
    const auto time = samples(10, 0.01);
    const auto input = corners(time, {{0, 0}, {1, 0}, {1.2, 1}, {10, 1}});
    const auto falls = corners(time, {{0, 1}, {2, 1}, {2.5, 0}, {10, 0}});
    const auto message = error_of([&] { measure(time, input, falls, rise, rise); });
    expect_contains(message, "the wrong way");
    expect_contains(message, "a fall where a rise is measured");

    // a fall then a rise is still the wrong way for a rise, and a rise then a fall for a fall
    const auto fall_then_rise = corners(time, {{0, 1}, {2, 1}, {2.5, 0}, {5, 0}, {5.5, 1}, {10, 1}});
    const auto rise_then_fall = corners(time, {{0, 0}, {2, 0}, {2.5, 1}, {5, 1}, {5.5, 0}, {10, 0}});
    expect_contains(error_of([&] { measure(time, input, fall_then_rise, rise, rise); }), "the wrong way");
    expect_contains(error_of([&] { measure(time, input, rise_then_fall, rise, fall); }), "the wrong way");
}

TEST(SpiceMeasure, OutputThatNeverCrossesFails)
{
    const auto time = samples(10, 0.01);
    const auto input = corners(time, {{0, 0}, {1, 0}, {1.2, 1}, {10, 1}});
    const auto flat = corners(time, {{0, 0}, {10, 0.49}});
    expect_contains(error_of([&] { measure(time, input, flat, rise, rise); }), "the output never crosses 0.5 V");

    // a crossing ahead of the input edge does not count
    const auto early = corners(time, {{0, 0}, {0.5, 1}, {10, 1}});
    expect_contains(error_of([&] { measure(time, input, early, rise, rise); }), "never crosses");
}

TEST(SpiceMeasure, InputWithoutEdgeFails)
{
    const auto time = samples(10, 0.01);
    const auto input = corners(time, {{0, 0}, {10, 0.49}});
    const auto output = corners(time, {{0, 0}, {2, 0}, {3, 1}, {10, 1}});
    expect_contains(error_of([&] { measure(time, input, output, rise, rise); }), "the related pin has no rise through 0.5 V");
    const auto input_rises = corners(time, {{0, 0}, {1, 0}, {1.2, 1}, {10, 1}});
    expect_contains(error_of([&] { measure(time, input_rises, output, fall, rise); }), "has no fall");
}

TEST(SpiceMeasure, OutputStartingPastNearThresholdFails)
{
    const auto time = samples(10, 0.01);
    const auto input = corners(time, {{0, 0}, {1, 0}, {1.2, 1}, {10, 1}});
    const auto output = corners(time, {{0, 0.3}, {2, 0.3}, {3, 1}, {10, 1}});
    expect_contains(error_of([&] { measure(time, input, output, rise, rise); }), "starts past the near slew threshold");
}

TEST(SpiceMeasure, OutputGoingBackOverFarThresholdFails)
{
    const auto time = samples(10, 0.01);
    const auto input = corners(time, {{0, 0}, {1, 0}, {1.2, 1}, {10, 1}});
    const auto ringing = corners(time, {{0, 0}, {2, 0}, {3, 1}, {4, 1}, {4.5, 0.7}, {10, 0.7}});
    expect_contains(error_of([&] { measure(time, input, ringing, rise, rise); }), "goes back over the far slew threshold");
}

TEST(SpiceMeasure, GarbledVectorsFail)
{
    const std::vector<double> time{0, 1, 2, 3};
    const std::vector<double> input{0, 1, 1, 1};
    const std::vector<double> output{0, 0, 1, 1};
    const double nan = std::numeric_limits<double>::quiet_NaN();

    expect_contains(error_of([&] { measure(time, input, {0, 0, 1}, rise, rise); }), "the output vector holds 3 samples");
    expect_contains(error_of([&] { measure(time, {0, 1, nan, 1}, output, rise, rise); }), "non-finite");
    expect_contains(error_of([&] { measure({0, 1, 1, 3}, input, output, rise, rise); }), "does not increase at sample 2");
    expect_contains(error_of([&] { measure({0}, {0}, {0}, rise, rise); }), "holds 1 time points");
    expect_contains(error_of([&] {
                        spice::measure_timing(time, input, output, {1, 1}, rise, rise, kit_thresholds, 0, "case");
                    }),
                    "is empty");
}

TEST(SpiceMeasure, ThresholdsPastTheirLimitsFail)
{
    auto thresholds = kit_thresholds;
    EXPECT_NO_THROW(spice::check_thresholds(thresholds));

    thresholds.input_rise_pct = 0;
    expect_contains(error_of([&] { spice::check_thresholds(thresholds); }), "input_threshold_pct_rise");
    thresholds = kit_thresholds;
    thresholds.output_fall_pct = 100;
    expect_contains(error_of([&] { spice::check_thresholds(thresholds); }), "output_threshold_pct_fall");
    thresholds = kit_thresholds;
    thresholds.slew_lower_fall_pct = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { spice::check_thresholds(thresholds); }), "slew_lower_threshold_pct_fall");
    thresholds = kit_thresholds;
    thresholds.slew_lower_rise_pct = 80;
    expect_contains(error_of([&] { spice::check_thresholds(thresholds); }), "must lie below the upper one");
    thresholds = kit_thresholds;
    thresholds.slew_upper_fall_pct = 19.9;
    expect_contains(error_of([&] { spice::check_thresholds(thresholds); }), "of the fall");
    thresholds = kit_thresholds;
    thresholds.slew_derate = 0;
    expect_contains(error_of([&] { spice::check_thresholds(thresholds); }), "slew derate");

    thresholds = kit_thresholds;
    thresholds.input_rise_pct = 0.001;
    thresholds.output_rise_pct = 99.999;
    EXPECT_NO_THROW(spice::check_thresholds(thresholds));
}

TEST(SpiceMeasure, RampOfTheTableSlew)
{
    // 20-80% over 0.0966 ns is a full ramp of 0.161 ns
    EXPECT_NEAR(spice::ramp_length(0.0966, rise, kit_thresholds), 0.161, 1e-12);
    auto thresholds = kit_thresholds;
    thresholds.slew_lower_fall_pct = 10;
    thresholds.slew_upper_fall_pct = 90;
    thresholds.slew_derate = 0.5;
    EXPECT_NEAR(spice::ramp_length(0.08, fall, thresholds), 0.05, 1e-12);
    expect_contains(error_of([&] { spice::ramp_length(0, rise, kit_thresholds); }), "finite and positive");
}

TEST(SpiceMeasure, OutputAtItsRailJustInsideAndPast)
{
    const std::vector<double> time{0, 1, 2};
    const std::vector<double> inside{0.049, 0.049, 0.049};
    const std::vector<double> past{0.051, 0.051, 0.051};
    EXPECT_NO_THROW(spice::check_rail(time, inside, 1, 0, one_volt, 0.05, "case"));
    expect_contains(error_of([&] { spice::check_rail(time, past, 1, 0, one_volt, 0.05, "case"); }),
                    "case: the output is at 0.051 V");
    const std::vector<double> high_inside{0.951, 0.951, 0.951};
    const std::vector<double> high_past{0.949, 0.949, 0.949};
    EXPECT_NO_THROW(spice::check_rail(time, high_inside, 1, 1, one_volt, 0.05, "case"));
    expect_contains(error_of([&] { spice::check_rail(time, high_past, 1, 1, one_volt, 0.05, "case"); }), "not within 5%");
}

TEST(SpiceMeasure, EdgeNames)
{
    EXPECT_EQ(spice::parse_edge("rise"), rise);
    EXPECT_EQ(spice::parse_edge(spice::edge_name(fall)), fall);
    expect_contains(error_of([] { spice::parse_edge("Rise"); }), "rise or fall");
}

TEST(SpiceCorner, CornersOfTheCiSample)
{
    const auto& typical = spice::corner("typ_1p20V_25C");
    EXPECT_EQ(typical.model_section, "mos_tt");
    EXPECT_DOUBLE_EQ(typical.volts, 1.2);
    EXPECT_DOUBLE_EQ(typical.celsius, 25);
    const auto& slow = spice::corner("slow_1p08V_125C");
    EXPECT_EQ(slow.model_section, "mos_ss");
    EXPECT_DOUBLE_EQ(slow.volts, 1.08);
    EXPECT_DOUBLE_EQ(slow.celsius, 125);
    expect_contains(error_of([] { spice::corner("fast"); }), "unknown corner 'fast'");
}

TEST(SpiceStepStudy, LargestChangeInEitherOrder)
{
    // one figure moves 0.05%, the other 0.2%, listed both ways round
    EXPECT_NEAR(spice::largest_change_pct({1.0, 2.0}, {1.0005, 2.004}), 100 * 0.004 / 2.004, 1e-9);
    EXPECT_NEAR(spice::largest_change_pct({2.0, 1.0}, {2.004, 1.0005}), 100 * 0.004 / 2.004, 1e-9);
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { spice::largest_change_pct({1, 2}, {1, nan}); }), "not finite");
    expect_contains(error_of([&] { spice::largest_change_pct({1, nan}, {1, 2}); }), "not finite");
    expect_contains(error_of([&] { spice::largest_change_pct({1, 2}, {1, 0}); }), "zero");
    expect_contains(error_of([&] { spice::largest_change_pct({1, 2}, {1}); }), "differ in count");
    expect_contains(error_of([&] { spice::largest_change_pct({}, {}); }), "are none");
}

TEST(SpiceStepStudy, StopsAtTheFirstHalvingBelowTolerance)
{
    // from 8 to 4 ps the figure moves 0.1001% (just past), from 4 to 2 ps 0.0999% (just inside)
    const double at8 = 1.0;
    const double at4 = at8 / (1 - 0.001001);
    const double at2 = at4 / (1 - 0.000999);
    const std::map<long, double> figure_at = {{16, 1.0 / 0.9}, {8, at8}, {4, at4}, {2, at2}};
    std::vector<long> asked;
    const auto figures = [&](double step) {
        const long picoseconds = std::lround(step * 1e12);
        asked.push_back(picoseconds);
        return std::vector<double>{figure_at.at(picoseconds)};
    };

    const auto study = spice::halve_step(16e-12, 0.1, 8, figures, "case");
    EXPECT_EQ(asked, (std::vector<long>{16, 8, 4, 2}));
    ASSERT_EQ(study.levels.size(), 4u);
    EXPECT_EQ(study.chosen, 2u);
    EXPECT_NEAR(study.levels[study.chosen].step_seconds, 4e-12, 1e-24);
    EXPECT_TRUE(std::isnan(study.levels[0].change_pct));
    EXPECT_GT(study.levels[2].change_pct, 0.1);
    EXPECT_LT(study.levels[3].change_pct, 0.1);
}

TEST(SpiceStepStudy, CountLimitIsAnError)
{
    int calls = 0;
    const auto figures = [&](double) { return std::vector<double>{++calls % 2 == 0 ? 1.0 : 1.01}; };
    const auto message = error_of([&] { spice::halve_step(16e-12, 0.1, 3, figures, "sg13g2_dfrbp_1 at typ"); });
    expect_contains(message, "sg13g2_dfrbp_1 at typ: the figures still moved");
    expect_contains(message, "after 3 halvings down to 2 ps");
    EXPECT_EQ(calls, 4);
    expect_contains(error_of([&] { spice::halve_step(16e-12, 0.1, 0, figures, "case"); }), "at least one halving");
    expect_contains(error_of([&] { spice::halve_step(0, 0.1, 3, figures, "case"); }), "first step");
}

TEST(SpiceStepStudy, CommittedStudyHasEveryCellAndCorner)
{
    for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"})
        for (const std::string corner : {"typ_1p20V_25C", "slow_1p08V_125C"}) {
            const double step = spice::study_step_seconds(case_path("timestep_study.csv"), cell, corner);
            EXPECT_GT(step, 0) << cell << " at " << corner;
            EXPECT_LE(step, 16e-12) << cell << " at " << corner;
        }
}

TEST(SpiceStepStudy, ReaderTakesTheChosenRow)
{
    EXPECT_NEAR(spice::study_step_seconds(case_path("timestep_study_one_cell.csv"), "sg13g2_dfrbp_1", "typ_1p20V_25C"),
                1e-12, 1e-24);
}

TEST(SpiceStepStudy, MissingOrGarbledRowsFail)
{
    const auto step = [](const std::string& file, const std::string& cell, const std::string& corner) {
        return error_of([&] { spice::study_step_seconds(case_path(file), cell, corner); });
    };
    expect_contains(step("timestep_study_one_cell.csv", "sg13g2_dlhq_1", "typ_1p20V_25C"),
                    "has no chosen step for sg13g2_dlhq_1 at typ_1p20V_25C");
    expect_contains(step("timestep_study_one_cell.csv", "sg13g2_dfrbp_1", "slow_1p08V_125C"), "has no chosen step");
    expect_contains(step("timestep_study_two_chosen.csv", "sg13g2_dfrbp_1", "typ_1p20V_25C"), "chooses 2 steps");
    expect_contains(step("timestep_study_garbled.csv", "sg13g2_dfrbp_1", "typ_1p20V_25C"), "timestep_study_garbled.csv:4");
    expect_contains(step("timestep_study_bad_chosen.csv", "sg13g2_dfrbp_1", "typ_1p20V_25C"), "chosen is yes or no");
    expect_contains(step("timestep_study_zero_step.csv", "sg13g2_dfrbp_1", "typ_1p20V_25C"), "must be positive");
    expect_contains(step("timestep_study_bad_header.csv", "sg13g2_dfrbp_1", "typ_1p20V_25C"), "expected the header");
    expect_contains(step("timestep_study_absent.csv", "sg13g2_dfrbp_1", "typ_1p20V_25C"), "cannot read");
}
