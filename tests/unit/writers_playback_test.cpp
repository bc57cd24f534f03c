#include "writers/playback.hpp"
#include "writers/subckt.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

namespace rc = bnc::rc;
namespace spice = bnc::spice;
namespace writers = bnc::writers;

namespace {

spice::Session& session()
{
    static spice::Session shared({SPICE_TEST_RUN_FOLDER, ""});
    return shared;
}

const spice::Thresholds thresholds{50, 50, 50, 50, 20, 80, 20, 80, 1};

spice::Timing play(const std::string& text, const std::string& name, double receiver_f, const rc::LinearDriver& driver,
                   const writers::Schedule& schedule)
{
    return writers::playback_timing(session(), text, name, receiver_f, driver, thresholds, schedule);
}

double relative(double value, double reference) { return std::abs(value - reference) / reference; }

}

// One node of C = 100 fF + 50 fF behind Rs + R = 500 + 1000 ohm, so tau = 225 ps, driven by a
// 75 ps ramp (T = tau / 3). After the ramp v(t) = V - V (tau / T) (e^(T/tau) - 1) e^(-t/tau), and
// at t = T it is V (1 - 3 + 3 e^(-1/3)) = 0.1496 V, so the 20%, 50% and 80% crossings come after the
// ramp at t_p = tau ln((tau / T) (e^(T/tau) - 1) / (1 - p)). Delay = t_50 - T/2 = 194.4988 - 37.5
// = 156.9988 ps, and slew = t_80 - t_20 = tau ln 4 = 311.9162 ps.
TEST(RcPlayback, OneRcSectionAgainstHandCalculation)
{
    const rc::LinearDriver driver{1.0, 75e-12, 500};
    const auto schedule = writers::playback_schedule(1000, 100e-15, 50e-15, driver);
    const auto timing = play(writers::pi_subckt({0, 1000, 100e-15}, "single", "single RC"), "single", 50e-15, driver,
                             schedule);
    EXPECT_LT(relative(timing.delay, 156.9988e-12), 1e-3) << timing.delay;
    EXPECT_LT(relative(timing.slew, 311.9162e-12), 1e-3) << timing.slew;
    EXPECT_NEAR(timing.input_time, 37.5e-12, 1e-18);
}

// the same node with the wire's resistance moved into the source and the pi shorted
TEST(RcPlayback, ShortedPiAgainstHandCalculation)
{
    const rc::LinearDriver driver{1.0, 75e-12, 1500};
    const auto schedule = writers::playback_schedule(0, 100e-15, 50e-15, driver);
    const std::string text = writers::pi_subckt({100e-15, 0, 0}, "lumped", "lumped");
    const auto timing = play(text, "lumped", 50e-15, driver, schedule);
    EXPECT_LT(relative(timing.delay, 156.9988e-12), 1e-3) << timing.delay;
    EXPECT_LT(relative(timing.slew, 311.9162e-12), 1e-3) << timing.slew;

    // both ports are one node
    const auto waves = writers::playback_waves(session(), text, "lumped", 50e-15, driver, schedule);
    const auto near = writers::near_timing(waves, driver, thresholds, "lumped");
    EXPECT_NEAR(near.delay, timing.delay, 1e-9 * timing.delay);
    EXPECT_NEAR(near.slew, timing.slew, 1e-9 * timing.slew);
}

// a quarter of the step changes delay and slew by far less than the 0.5% that the playback is held to,
// on a slow 64-section wire and on a short one under a slow ramp
TEST(RcPlayback, QuarterStepChangesLittle)
{
    struct Case {
        rc::Ladder ladder;
        rc::LinearDriver driver;
    };
    for (const auto& one : {Case{{1700, 400e-15, 1.7e-15, 64}, {1.2, 300e-12, 3000}},
                            Case{{20, 2e-15, 1.7e-15, 8}, {1.2, 100e-12, 3000}}}) {
        const std::string text = writers::ladder_subckt(one.ladder, "wire", "wire");
        const auto schedule = writers::playback_schedule(one.ladder.r_ohm, one.ladder.c_f, one.ladder.receiver_f, one.driver);
        const auto quarter = writers::Schedule{schedule.step_seconds / 4, schedule.stop_seconds};
        const auto coarse = play(text, "wire", one.ladder.receiver_f, one.driver, schedule);
        const auto fine = play(text, "wire", one.ladder.receiver_f, one.driver, quarter);
        EXPECT_LT(relative(coarse.delay, fine.delay), 1e-6) << coarse.delay << " against " << fine.delay;
        EXPECT_LT(relative(coarse.slew, fine.slew), 1e-6) << coarse.slew << " against " << fine.slew;
    }
}

TEST(RcPlayback, BadInputsFail)
{
    const rc::LinearDriver driver{1.0, 75e-12, 500};
    const auto schedule = writers::playback_schedule(1000, 100e-15, 50e-15, driver);
    const std::string text = writers::pi_subckt({0, 1000, 100e-15}, "single", "single RC");

    EXPECT_THROW(play(text, "other", 50e-15, driver, schedule), rc::Error);
    EXPECT_THROW(play(text, "single", -1e-300, driver, schedule), rc::Error);
    EXPECT_THROW(play(text, "single", 50e-15, {0, 75e-12, 500}, schedule), rc::Error);
    EXPECT_THROW(play(text, "single", 50e-15, {1, 0, 500}, schedule), rc::Error);
    EXPECT_THROW(play(text, "single", 50e-15, {1, 75e-12, 0}, schedule), rc::Error);
    EXPECT_THROW(play(text, "single", 50e-15, driver, {0, schedule.stop_seconds}), rc::Error);
    EXPECT_THROW(play(text, "single", 50e-15, driver, {schedule.step_seconds, 75e-12}), rc::Error);
    EXPECT_THROW(writers::playback_timing(session(), text, "single", 50e-15, driver, thresholds, schedule,
                                          std::filesystem::path("decks") / "no_such.sp"),
                 spice::Error);
}

TEST(RcPlayback, FailedRunsFail)
{
    const rc::LinearDriver driver{1.0, 75e-12, 500};
    const auto schedule = writers::playback_schedule(1000, 100e-15, 50e-15, driver);

    // a garbled element value
    const std::string garbled = ".subckt bad near far\nr1 near far ohm\n.ends\n";
    EXPECT_THROW(play(garbled, "bad", 50e-15, driver, schedule), spice::Error);

    // a window that ends just after the ramp, before the far end reaches 80%
    const std::string text = writers::pi_subckt({0, 1000, 100e-15}, "single", "single RC");
    EXPECT_THROW(play(text, "single", 50e-15, driver, {schedule.step_seconds, 100e-12}), spice::Error);
}
