#include "app/reference_runs.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <string>

#include "kit/itf.hpp"

namespace spice = bnc::spice;

namespace {

std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

std::filesystem::path case_path(const std::string& name) { return project_path("tests/cases/" + name); }

spice::Session& session()
{
    static spice::Session shared({SPICE_TEST_RUN_FOLDER, std::string(bnc::kit::default_kit)});
    return shared;
}

template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was thrown";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

const spice::Thresholds kit_thresholds{50, 50, 50, 50, 20, 80, 20, 80, 1};
const std::string kit(bnc::kit::default_kit);
const std::string typical = "typ_1p20V_25C";
const std::string slow = "slow_1p08V_125C";

// a step that checks waveforms, windows and errors quickly; figures compared with the kit take the study's step
constexpr double quick_step = 10e-12;

spice::ArcSetup setup(const std::string& cell, const std::string& related, spice::Edge edge, const std::string& corner,
                      double step = quick_step)
{
    return {kit, cell, {related, "Q", edge}, corner, kit_thresholds, step};
}

spice::ArcSetup flip_flop(spice::Edge edge, const std::string& corner = typical, double step = quick_step)
{
    return setup("sg13g2_dfrbp_1", "CLK", edge, corner, step);
}

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

}

TEST(SpiceReference, RcStepAgainstHandCalculation)
{
    const auto run = session().tran(spice::load_deck(case_path("spice_rc_step.sp")), {"time", "v(in)", "v(out)"});
    const auto timing = spice::measure_timing(run.vectors.at("time"), run.vectors.at("v(in)"), run.vectors.at("v(out)"),
                                              {0, 1}, spice::Edge::rise, spice::Edge::rise, kit_thresholds, 0, "rc step");

    // RC = 1 ns: 50% after RC ln 2, 20% to 80% in RC ln 4
    const double delay = 1e-9 * std::log(2.0);
    const double slew = 1e-9 * std::log(4.0);
    std::cout << "rc step: delay " << timing.delay << " s against " << delay << ", slew " << timing.slew << " s against "
              << slew << "\n";
    EXPECT_LT(relative(timing.delay, delay), 0.005);
    EXPECT_LT(relative(timing.slew, slew), 0.005);
    EXPECT_LT(relative(timing.delay, run.measures.at("delay")), 0.005);
}

TEST(SpiceReference, LoadedDeckAltersItsElements)
{
    // the same rc step with the resistor doubled by alter: RC = 2 ns
    session().load(spice::load_deck(case_path("spice_rc_step.sp")));
    const auto first = session().run_loaded({}, "tran 1p 9n 0 1p", {"time"}, {}, "as loaded");
    const auto doubled = session().run_loaded({"alter r1 r = 2k"}, "tran 2p 17n 0 2p", {"time"}, {}, "r1 doubled");
    session().unload();
    EXPECT_LT(relative(first.measures.at("delay"), 1e-9 * std::log(2.0)), 0.005);
    EXPECT_LT(relative(doubled.measures.at("delay"), 2e-9 * std::log(2.0)), 0.005);
    EXPECT_NEAR(doubled.vectors.at("time").back(), 17e-9, 1e-15);
}

TEST(SpiceReference, FailedAlterNamesDeckAndPointAndLeavesTheDeckLoaded)
{
    session().load(spice::load_deck(case_path("spice_rc_step.sp")));
    const auto message =
        error_of([] { session().run_loaded({"alter rnowhere r = 2k"}, "tran 1p 9n 0 1p", {}, {}, "slew 1 ns"); });
    expect_contains(message, "deck spice_rc_step");
    expect_contains(message, "point slew 1 ns");
    expect_contains(message, "alter rnowhere");

    const auto bad_measure = error_of([] { session().run_loaded({}, "tran 1p 9n 0 1p", {}, {"delay"}, "p2"); });
    expect_contains(bad_measure, "is not a meas command");
    const auto twice = error_of(
        [] { session().run_loaded({}, "tran 1p 9n 0 1p", {}, {"meas tran delay when v(out)=0.5"}, "p3"); });
    expect_contains(twice, "delay is given twice");

    const auto run = session().run_loaded({}, "tran 1p 9n 0 1p", {}, {}, "after the errors");
    EXPECT_GT(run.measures.at("delay"), 0);
    session().unload();
    expect_contains(error_of([] { session().run_loaded({}, "tran 1p 9n 0 1p", {}, {}, "p4"); }), "no deck is loaded");
}

TEST(SpiceReference, FlipFlopFallAtTheKitPointAgainstMeas)
{
    const double step = spice::study_step_seconds(spice::default_study_file(), "sg13g2_dfrbp_1", typical);
    spice::ArcBench bench(session(), flip_flop(spice::Edge::fall, typical, step), spice::default_arc_template());
    const spice::Point point{0.0966, 0.0234};
    const auto times = bench.schedule(point);
    char start[32];
    std::snprintf(start, sizeof start, "%.12g", times.edge_start);
    const std::string from = std::string(" td=") + start;
    const auto run = bench.run(point, {
        "meas tran meas_delay trig v(clk) val=0.6" + from + " rise=1 targ v(q) val=0.6" + from + " fall=1",
        "meas tran meas_slew trig v(q) val=0.96" + from + " fall=1 targ v(q) val=0.24" + from + " fall=1",
    });

    const double delay = run.timing.delay;
    const double slew = run.timing.slew;
    const double meas_delay = run.run.measures.at("meas_delay");
    const double meas_slew = run.run.measures.at("meas_slew");
    std::cout << "sg13g2_dfrbp_1 CLK to Q fall at " << typical << ", 0.0966 ns, 0.0234 pF, step " << step * 1e12
              << " ps: delay " << delay * 1e9 << " ns (meas " << meas_delay * 1e9 << "), slew " << slew * 1e9
              << " ns (meas " << meas_slew * 1e9 << "); the kit's cell_fall is 0.2616 ns, "
              << 100 * (0.2616e-9 - delay) / delay << "% above\n";
    EXPECT_LT(relative(delay, meas_delay), 0.005);
    EXPECT_LT(relative(slew, meas_slew), 0.005);
}

TEST(SpiceReference, LoadedOnceGivesTheFreshDeckFigures)
{
    spice::ArcBench bench(session(), flip_flop(spice::Edge::fall), spice::default_arc_template());
    // a small and a large point, in both orders, so that alter must move every waveform and the load
    const spice::Point small{0.0186, 0.001};
    const spice::Point large{0.6408, 0.108};
    const auto small_loaded = bench.run(small);
    const auto large_loaded = bench.run(large);
    const auto small_again = bench.run(small);
    const auto large_fresh = bench.run_fresh(large);
    const auto small_fresh = bench.run_fresh(small);

    EXPECT_LT(relative(large_loaded.timing.delay, large_fresh.timing.delay), 1e-9);
    EXPECT_LT(relative(large_loaded.timing.slew, large_fresh.timing.slew), 1e-9);
    EXPECT_LT(relative(small_loaded.timing.delay, small_fresh.timing.delay), 1e-9);
    EXPECT_LT(relative(small_again.timing.slew, small_fresh.timing.slew), 1e-9);
    EXPECT_GT(large_loaded.timing.delay, 2 * small_loaded.timing.delay);
    EXPECT_NEAR(large_loaded.run.vectors.at("time").back(), large_loaded.schedule.stop, 1e-15);
}

TEST(SpiceReference, EveryArcAndCornerOfTheSampleSettlesAtTheLargestPoint)
{
    // the kit grid's largest slew and load at the slow corner are the longest edges of the sample
    for (const auto& [cell, related] : {std::pair<std::string, std::string>{"sg13g2_dfrbp_1", "CLK"}, {"sg13g2_dlhq_1", "GATE"}})
        for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
            spice::ArcBench bench(session(), setup(cell, related, edge, slow), spice::default_arc_template());
            const auto run = bench.run(bnc::app::largest_point());
            const auto& time = run.run.vectors.at("time");
            std::cout << cell << " " << spice::edge_name(edge) << " at " << slow << ", 2.5074 ns, 0.3 pF: delay "
                      << run.timing.delay * 1e9 << " ns, slew " << run.timing.slew * 1e9 << " ns, far threshold "
                      << (run.schedule.stop - run.timing.far_time) * 1e9 << " ns ahead of the stop\n";
            EXPECT_GT(run.schedule.stop - run.timing.far_time, 0.5 * (run.schedule.stop - run.schedule.edge_start - run.schedule.ramp));
            EXPECT_NEAR(time.back(), run.schedule.stop, 1e-15);
        }
}

TEST(SpiceReference, LatchArcsAtTheKitPoint)
{
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        spice::ArcBench bench(session(), setup("sg13g2_dlhq_1", "GATE", edge, typical), spice::default_arc_template());
        const auto run = bench.run({0.0966, 0.0234});
        EXPECT_GT(run.timing.delay, 0.1e-9);
        EXPECT_LT(run.timing.delay, 0.5e-9);
    }
}

TEST(SpiceReference, SideStatesAndRelatedEdgesOfEachKindOfArc)
{
    EXPECT_EQ(spice::side_states("sg13g2_dfrbp_1", "CLK", "Q_N", spice::Edge::rise), std::vector<std::string>{""});
    EXPECT_EQ(spice::side_states("sg13g2_dfrbp_1", "RESET_B", "Q_N", spice::Edge::rise).size(), 4u);
    EXPECT_EQ(spice::side_states("sg13g2_dlhq_1", "D", "Q", spice::Edge::fall), std::vector<std::string>{""});
    EXPECT_THROW(spice::side_states("sg13g2_dfrbp_1", "RESET_B", "Q_N", spice::Edge::fall), spice::Error);
    EXPECT_THROW(spice::side_states("sg13g2_dlhq_1", "RESET_B", "Q", spice::Edge::fall), spice::Error);

    EXPECT_EQ(spice::related_edge("sg13g2_dfrbp_1", {"CLK", "Q_N", spice::Edge::fall}), spice::Edge::rise);
    EXPECT_EQ(spice::related_edge("sg13g2_dfrbp_1", {"RESET_B", "Q", spice::Edge::fall}), spice::Edge::fall);
    EXPECT_EQ(spice::related_edge("sg13g2_dfrbp_1", {"RESET_B", "Q_N", spice::Edge::rise}), spice::Edge::fall);
    EXPECT_EQ(spice::related_edge("sg13g2_dlhq_1", {"D", "Q", spice::Edge::rise}), spice::Edge::rise);
    EXPECT_EQ(spice::related_edge("sg13g2_dlhq_1", {"D", "Q", spice::Edge::fall}), spice::Edge::fall);
    EXPECT_EQ(spice::fixture_inputs("sg13g2_dfrbp_1"), (std::vector<std::string>{"CLK", "D", "RESET_B"}));
    EXPECT_EQ(spice::fixture_inputs("sg13g2_dlhq_1"), (std::vector<std::string>{"GATE", "D"}));
}

TEST(SpiceReference, InvertedOutputResetAndDataArcsAtTheKitPoint)
{
    const spice::Point point{0.0966, 0.0234};
    const auto run = [&](const std::string& cell, spice::Arc arc) {
        spice::ArcBench bench(session(), {kit, cell, arc, typical, kit_thresholds, quick_step},
                              spice::default_arc_template());
        const auto result = bench.run(point);
        std::cout << cell << " " << arc.related_pin << " to " << arc.output << " " << spice::edge_name(arc.output_edge)
                  << (arc.side.empty() ? "" : " [" + arc.side + "]") << ": delay " << result.timing.delay * 1e9
                  << " ns, slew " << result.timing.slew * 1e9 << " ns\n";
        EXPECT_GT(result.timing.delay, 0.02e-9);
        EXPECT_LT(result.timing.delay, 0.5e-9);
        return result.timing.delay;
    };
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        run("sg13g2_dfrbp_1", {"CLK", "Q_N", edge});
        run("sg13g2_dlhq_1", {"D", "Q", edge});
    }
    for (const auto& side : spice::side_states("sg13g2_dfrbp_1", "RESET_B", "Q", spice::Edge::fall)) {
        run("sg13g2_dfrbp_1", {"RESET_B", "Q", spice::Edge::fall, side});
        run("sg13g2_dfrbp_1", {"RESET_B", "Q_N", spice::Edge::rise, side});
    }
}

TEST(SpiceReference, ResetArcWithTheClockHighAgainstMeas)
{
    // the measured edge falls at the related pin, so a swapped input edge moves the trigger by a whole ramp
    spice::ArcBench bench(session(), {kit, "sg13g2_dfrbp_1", {"RESET_B", "Q", spice::Edge::fall, "CLK=1 D=0"}, typical,
                                      kit_thresholds, quick_step},
                          spice::default_arc_template());
    const spice::Point point{0.6408, 0.0234};
    const auto times = bench.schedule(point);
    char start[32];
    std::snprintf(start, sizeof start, "%.12g", times.edge_start);
    const std::string from = std::string(" td=") + start;
    const auto run = bench.run(point, {
        "meas tran meas_delay trig v(reset_b) val=0.6" + from + " fall=1 targ v(q) val=0.6" + from + " fall=1",
        "meas tran meas_slew trig v(q) val=0.96" + from + " fall=1 targ v(q) val=0.24" + from + " fall=1",
    });
    EXPECT_LT(relative(run.timing.delay, run.run.measures.at("meas_delay")), 0.005);
    EXPECT_LT(relative(run.timing.slew, run.run.measures.at("meas_slew")), 0.005);
    // the ramp of 0.6408 ns between 20% and 80% takes 0.534 ns to its midpoint
    EXPECT_NEAR(run.timing.input_time - times.edge_start, 0.6408e-9 / 0.6 / 2, 1e-13);
}

TEST(SpiceReference, ShortWindowFailsInsteadOfTruncating)
{
    // Q rises through 0.3 pF in about 1.2 ns and passes 50% about 1.1 ns after the clock, so a
    // window that closes 1.3 ns after the clock ramp cuts the edge between 50% and 80%
    spice::ArcSetup short_window = flip_flop(spice::Edge::rise);
    short_window.window = {1.3e-9, 0};
    spice::ArcBench bench(session(), short_window, spice::default_arc_template());
    const auto message = error_of([&] { bench.run({0.0966, 0.3}); });
    expect_contains(message, "deck sg13g2_dfrbp_1_clk_q_rise_typ_1p20V_25C, point slew 0.0966 ns, load 0.3 pF");
    expect_contains(message, "stops short of the far slew threshold");
}

TEST(SpiceReference, UnsettledPreparationFails)
{
    // the earlier clock edge has 10 ps to raise Q through 0.3 pF before the fall is measured
    spice::ArcSetup short_window = flip_flop(spice::Edge::fall, slow);
    short_window.window = {10e-12, 0};
    spice::ArcBench bench(session(), short_window, spice::default_arc_template());
    const auto message = error_of([&] { bench.run({0.0966, 0.3}); });
    expect_contains(message, "start of the measured edge");
    expect_contains(message, "not within 5% of the swing from 1.08 V");
}

TEST(SpiceReference, DeckInstantiatesTheKitCellInPortOrder)
{
    spice::ArcBench bench(session(), flip_flop(spice::Edge::fall, slow), spice::default_arc_template());
    const auto deck = bench.deck({0.0966, 0.0234});
    std::string text;
    for (const auto& line : deck.lines)
        text += line + "\n";
    expect_contains(deck.lines.front(), "sg13g2_dfrbp_1 from CLK to Q fall at slow_1p08V_125C");
    expect_contains(text, "cornerMOSlv.lib mos_ss\n");
    expect_contains(text, ".temp 125\n");
    expect_contains(text, "vsupply vdd 0 1.08\n");
    expect_contains(text, "xsg13g2_dfrbp_1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1\n");
    expect_contains(text, "cload q 0 2.34e-14\n");
    // the measured ramp's 20-80% time is the slew: 0.0966 ns over 0.6
    const auto times = bench.schedule({0.0966, 0.0234});
    EXPECT_NEAR(times.ramp, 0.161e-9, 1e-18);
}

TEST(SpiceReference, UnknownCellsArcsCornersAndKitsFail)
{
    const auto bench_error = [](const spice::ArcSetup& arc) {
        return error_of([&] { spice::ArcBench bench(session(), arc, spice::default_arc_template()); });
    };
    expect_contains(bench_error(setup("sg13g2_nothing_1", "CLK", spice::Edge::rise, typical)), "no fixture");
    auto other_output = flip_flop(spice::Edge::rise);
    other_output.arc.output = "QX";
    expect_contains(bench_error(other_output), "no fixture for the arc CLK to QX");
    expect_contains(bench_error(setup("sg13g2_dfrbp_1", "D", spice::Edge::rise, typical)), "no fixture for the arc D to Q");
    expect_contains(bench_error(setup("sg13g2_dfrbp_1", "RESET_B", spice::Edge::rise, typical)),
                    "cannot make Q rise");
    expect_contains(bench_error(setup("sg13g2_dfrbp_1", "RESET_B", spice::Edge::fall, typical)),
                    "runs under the side states 'CLK=0 D=0', 'CLK=0 D=1', 'CLK=1 D=0', 'CLK=1 D=1', not ''");
    auto garbled_side = setup("sg13g2_dfrbp_1", "RESET_B", spice::Edge::fall, typical);
    garbled_side.arc.side = "CLK=2 D=0";
    expect_contains(bench_error(garbled_side), "is not a list of PIN=0 or PIN=1");
    auto clock_side = flip_flop(spice::Edge::rise);
    clock_side.arc.side = "D=1";
    expect_contains(bench_error(clock_side), "runs under the side states '', not 'D=1'");
    expect_contains(bench_error(flip_flop(spice::Edge::rise, "fast")), "unknown corner 'fast'");
    auto wrong_kit = flip_flop(spice::Edge::rise);
    wrong_kit.kit = "nokit";
    expect_contains(bench_error(wrong_kit), "unknown kit 'nokit'");
    expect_contains(bench_error(flip_flop(spice::Edge::rise, typical, 0)), "time step");
    auto garbled = flip_flop(spice::Edge::rise);
    garbled.thresholds.slew_upper_rise_pct = 10;
    expect_contains(bench_error(garbled), "must lie below the upper one");
    expect_contains(error_of([] {
                        spice::ArcBench bench(session(), flip_flop(spice::Edge::rise), case_path("spice_absent.sp"));
                    }),
                    "deck template not found");
}

TEST(SpiceReference, PointsPastTheirLimitsFail)
{
    spice::ArcBench bench(session(), flip_flop(spice::Edge::rise), spice::default_arc_template());
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { bench.run({0, 0.0234}); }), "input slew must be finite and positive");
    expect_contains(error_of([&] { bench.run({nan, 0.0234}); }), "input slew must be finite and positive");
    expect_contains(error_of([&] { bench.run({0.0966, 0}); }), "load must be finite and positive");
    expect_contains(error_of([&] { bench.run({0.0966, -1}); }), "load must be finite and positive");
}

TEST(SpiceReference, PointsOfTwoArcsInOneSession)
{
    const auto rows = bnc::app::read_reference_points(case_path("reference_points_good.csv"));
    const auto values = bnc::app::run_reference_points(session(), kit, rows, kit_thresholds, spice::default_study_file(),
                                                       spice::default_arc_template(), 10);
    ASSERT_EQ(values.size(), 2u);
    EXPECT_EQ(values[0].row.cell, "sg13g2_dlhq_1");
    EXPECT_EQ(values[1].row.arc.output_edge, spice::Edge::fall);
    EXPECT_DOUBLE_EQ(values[1].step_ps, 10);
    EXPECT_GT(values[0].delay_ns, 0.1);
    EXPECT_GT(values[1].transition_ns, 0.01);

    const auto missing = error_of([&] {
        bnc::app::run_reference_points(session(), kit, rows, kit_thresholds, case_path("timestep_study_one_cell.csv"),
                                       spice::default_arc_template());
    });
    expect_contains(missing, "has no chosen step for sg13g2_dlhq_1 at typ_1p20V_25C");
}

TEST(SpiceReference, PointsFileReader)
{
    const auto rows = bnc::app::read_reference_points(case_path("reference_points_good.csv"));
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[1].arc.related_pin, "CLK");
    EXPECT_DOUBLE_EQ(rows[1].point.slew_ns, 0.0966);
    EXPECT_DOUBLE_EQ(rows[1].point.load_pf, 0.0234);

    const auto read = [](const std::string& name) {
        return error_of([&] { bnc::app::read_reference_points(case_path(name)); });
    };
    expect_contains(read("reference_points_garbled.csv"), "reference_points_garbled.csv:3");
    expect_contains(read("reference_points_bad_edge.csv"), "rise or fall");
    expect_contains(read("reference_points_negative_load.csv"), "the load '-0.0234'");
    expect_contains(read("reference_points_nan_slew.csv"), "the slew 'nan'");
    expect_contains(read("reference_points_short_line.csv"), "expected 7 fields");
    expect_contains(read("reference_points_empty_cell.csv"), "field 1 is empty");
    expect_contains(read("reference_points_absent.csv"), "cannot read");
}

TEST(SpiceReference, SecondRunOfUnchangedPointsIsACacheHit)
{
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_reference_cache_test";
    std::filesystem::remove_all(folder);
    const spice::ReferenceCache cache(folder);
    const auto rows = bnc::app::read_reference_points(case_path("reference_points_good.csv"));

    int hits = -1;
    const auto first = bnc::app::run_reference_points(session(), kit, rows, kit_thresholds, spice::default_study_file(),
                                                      spice::default_arc_template(), 10, &cache, &hits);
    EXPECT_EQ(hits, 0);
    const auto second = bnc::app::run_reference_points(session(), kit, rows, kit_thresholds,
                                                       spice::default_study_file(), spice::default_arc_template(), 10,
                                                       &cache, &hits);
    EXPECT_EQ(hits, 2);
    ASSERT_EQ(second.size(), first.size());
    for (std::size_t k = 0; k < first.size(); ++k) {
        EXPECT_DOUBLE_EQ(second[k].delay_ns, first[k].delay_ns);
        EXPECT_DOUBLE_EQ(second[k].transition_ns, first[k].transition_ns);
    }

    // another step, and other thresholds, make other points
    bnc::app::run_reference_points(session(), kit, rows, kit_thresholds, spice::default_study_file(),
                                   spice::default_arc_template(), 20, &cache, &hits);
    EXPECT_EQ(hits, 0);
    auto wider = kit_thresholds;
    wider.slew_lower_rise_pct = wider.slew_lower_fall_pct = 10;
    wider.slew_upper_rise_pct = wider.slew_upper_fall_pct = 90;
    bnc::app::run_reference_points(session(), kit, rows, wider, spice::default_study_file(),
                                   spice::default_arc_template(), 10, &cache, &hits);
    EXPECT_EQ(hits, 0);
    std::filesystem::remove_all(folder);
}

TEST(SpiceReference, VersionAndLibraryOfTheSession)
{
    EXPECT_NE(session().version().find("ngspice"), std::string::npos);
    EXPECT_TRUE(std::filesystem::exists(spice::Session::library_file()));
    EXPECT_NE(spice::Session::library_file().filename().string().find("libngspice"), std::string::npos);
}
