#include "app/ladder_bench.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <string>

#include "kit/itf.hpp"
#include "liberty/library.hpp"

namespace app = bnc::app;
namespace liberty = bnc::liberty;
namespace rc = bnc::rc;
namespace spice = bnc::spice;

namespace {

std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

const liberty::Library& own_liberty()
{
    static const liberty::Library library =
        liberty::read_liberty_file(project_path("liberty/blocknetcap_typ_1p20V_25C.lib"));
    return library;
}

const liberty::Library& small_liberty()
{
    static const liberty::Library library = liberty::read_liberty_file(project_path("tests/cases/liberty_small.lib"));
    return library;
}

spice::Session& session()
{
    static spice::Session shared({SPICE_TEST_RUN_FOLDER, ""});
    return shared;
}

app::NetOutcome outcome(const std::string& name, double delay_error, double slew_error)
{
    app::NetOutcome one;
    one.name = name;
    one.driver = "sg13g2_dfrbp_1/Q";
    one.layer = "Metal2";
    one.width_um = 0.2;
    one.length_um = 100;
    one.played.delay = 100e-12;
    one.played.slew = 200e-12;
    one.closed.delay = one.played.delay * (1 + delay_error);
    one.closed.slew = one.played.slew * (1 + slew_error);
    one.pi_played = one.played;
    one.pi_closed = one.played;
    one.closed_seconds = 0.01;
    one.playback_seconds = 0.1;
    return one;
}

}

// source resistance (cell_fall at 0.108 pF - cell_fall at 0.0234 pF) / 0.0846 pF / ln 2 at 0.0966 ns:
// (0.4346598 - 0.2487219) ns / 0.0846 pF / 0.693147 = 3170.824 ohm for the flip-flop and
// (0.423507 - 0.2375966) ns / 0.0846 pF / 0.693147 = 3170.355 ohm for the latch. The ramp at a total
// load of 0.0234 pF is the flip-flop's fall_transition 0.07797643 ns over 0.6, 0.1299607 ns
TEST(LibertyDriver, FlipFlopAndLatchOfTheOwnLiberty)
{
    const auto flip_flop = app::liberty_driver(own_liberty(), "sg13g2_dfrbp_1", "Q", 0.0234e-12);
    EXPECT_EQ(flip_flop.related_pin, "CLK");
    EXPECT_NEAR(flip_flop.driver.source_ohm, 3170.824, 1e-3);
    EXPECT_NEAR(flip_flop.driver.ramp_seconds, 0.1299607e-9, 1e-16);
    EXPECT_DOUBLE_EQ(flip_flop.driver.volts, 1.2);
    EXPECT_FALSE(flip_flop.load_past_table);

    const auto latch = app::liberty_driver(own_liberty(), "sg13g2_dlhq_1", "Q", 0.0234e-12);
    EXPECT_EQ(latch.related_pin, "GATE");
    EXPECT_NEAR(latch.driver.source_ohm, 3170.355, 1e-3);
}

TEST(LibertyDriver, LoadPastTheTable)
{
    EXPECT_FALSE(app::liberty_driver(own_liberty(), "sg13g2_dfrbp_1", "Q", 0.3e-12).load_past_table);
    EXPECT_TRUE(app::liberty_driver(own_liberty(), "sg13g2_dfrbp_1", "Q", 0.3001e-12).load_past_table);
}

// the small library's cell_fall runs over load first: 25 ns/pF at 0.1 ns and 40 ns/pF at 0.4 ns, so
// 25 - 0.0034 / 0.3 * 15 = 24.83 ns/pF at 0.0966 ns, and 24.83 kohm / ln 2 = 35822.12 ohm. Its scalar
// fall_transition of 0.07 ns between 30% and 70% with a derate of 0.5 is a ramp of 0.0875 ns
TEST(LibertyDriver, LoadFirstTableAndHeaderThresholds)
{
    const auto driver = app::liberty_driver(small_liberty(), "dff", "Q", 0.02e-12);
    EXPECT_NEAR(driver.driver.source_ohm, 35822.12, 1e-2);
    EXPECT_NEAR(driver.driver.ramp_seconds, 0.0875e-9, 1e-18);
}

TEST(LibertyDriver, MissingPartsFail)
{
    EXPECT_THROW(app::liberty_driver(own_liberty(), "sg13g2_nosuch_1", "Q", 1e-14), std::runtime_error);
    EXPECT_THROW(app::liberty_driver(own_liberty(), "sg13g2_dfrbp_1", "QX", 1e-14), std::runtime_error);
    EXPECT_THROW(app::liberty_driver(own_liberty(), "sg13g2_dfrbp_1", "D", 1e-14), std::runtime_error);
    EXPECT_THROW(app::liberty_driver(own_liberty(), "sg13g2_dfrbp_1", "Q", 0), std::runtime_error);
    EXPECT_THROW(app::liberty_driver(own_liberty(), "sg13g2_dfrbp_1", "Q", std::nan("")), std::runtime_error);
    EXPECT_THROW(app::liberty_driver(small_liberty(), "dff", "QN", 1e-14), std::runtime_error);
    EXPECT_THROW(app::liberty_driver(small_liberty(), "dffn", "Q", 1e-14), std::runtime_error);
    const auto two = liberty::read_liberty_file(project_path("tests/cases/liberty_two_rising_edges.lib"));
    EXPECT_THROW(app::liberty_driver(two, "dff2", "Q", 1e-14), std::runtime_error);
}

TEST(LibertyPin, CapacitanceOfTheOwnLibertyAndMissingParts)
{
    EXPECT_NEAR(app::pin_capacitance_f(own_liberty(), "sg13g2_dfrbp_1", "D"), 1.7203837584216662e-15, 1e-27);
    EXPECT_THROW(app::pin_capacitance_f(own_liberty(), "sg13g2_dfrbp_1", "Q"), std::runtime_error);
    EXPECT_THROW(app::pin_capacitance_f(own_liberty(), "sg13g2_dfrbp_1", "DX"), std::runtime_error);
    EXPECT_THROW(app::pin_capacitance_f(own_liberty(), "nosuch", "D"), std::runtime_error);
}

TEST(MomentError, LargestOfTheThree)
{
    // the pi model (1, 2, 3) has y1 = 4, y2 = -2 * 9 = -18 and y3 = 4 * 27 = 108
    const rc::Pi pi{1, 2, 3};
    EXPECT_DOUBLE_EQ(app::moment_error({4, -18, 108}, pi), 0.0);
    EXPECT_DOUBLE_EQ(app::moment_error({4, -18, 120}, pi), 0.1);
    EXPECT_DOUBLE_EQ(app::moment_error({4, -20, 108}, pi), 0.1);
    EXPECT_DOUBLE_EQ(app::moment_error({5, -20, 108}, pi), 0.2);
    EXPECT_DOUBLE_EQ(app::moment_error({4, 0, 0}, {4, 0, 0}), 0.0);
    EXPECT_THROW(app::moment_error({4, 0, 0}, pi), std::runtime_error);
    EXPECT_THROW(app::moment_error({4, -18, std::nan("")}, pi), std::runtime_error);
}

TEST(LadderSummary, WorstInEitherOrder)
{
    const auto small = outcome("small", 0.001, -0.004);
    const auto large = outcome("large", -0.003, 0.002);
    for (const auto& list : {std::vector<app::NetOutcome>{small, large}, std::vector<app::NetOutcome>{large, small}}) {
        const auto summary = app::summarise_ladder(list);
        EXPECT_NEAR(summary.delay.pct, 0.3, 1e-9);
        EXPECT_EQ(summary.delay.where, "large");
        EXPECT_NEAR(summary.slew.pct, 0.4, 1e-9);
        EXPECT_EQ(summary.slew.where, "small");
        EXPECT_NEAR(summary.closed_seconds, 0.02, 1e-12);
        EXPECT_NEAR(summary.playback_seconds, 0.2, 1e-12);
    }
}

TEST(LadderSummary, EmptyOrNotFiniteFails)
{
    EXPECT_THROW(app::summarise_ladder({}), std::runtime_error);
    auto bad = outcome("bad", 0.001, 0.001);
    bad.closed.delay = std::numeric_limits<double>::infinity();
    EXPECT_THROW(app::summarise_ladder({outcome("good", 0, 0), bad}), std::runtime_error);
    bad = outcome("bad", 0.001, 0.001);
    bad.played.slew = 0;
    EXPECT_THROW(app::summarise_ladder({bad}), std::runtime_error);
    bad = outcome("bad", 0.001, 0.001);
    bad.pi_moment_error = std::nan("");
    EXPECT_THROW(app::summarise_ladder({bad}), std::runtime_error);
}

TEST(LadderOutcomes, CsvRoundTrip)
{
    auto one = outcome("net01", 0.001, 0.002);
    one.spacing_um = 0.215;
    one.sections = 64;
    one.pi = {1.5e-15, 480.25, 7.5e-15};
    one.load_past_table = true;
    one.linear = {1.2, 1.3e-10, 3170.8};
    const auto file = std::filesystem::path(SPICE_TEST_RUN_FOLDER) / "outcomes_round_trip.csv";
    std::filesystem::create_directories(file.parent_path());
    std::ofstream(file) << app::outcomes_csv({one, outcome("net02", 0, 0)});
    const auto back = app::read_outcomes_csv(file);
    ASSERT_EQ(back.size(), 2u);
    EXPECT_EQ(back[0].name, "net01");
    EXPECT_EQ(back[0].sections, 64);
    EXPECT_EQ(back[0].spacing_um, 0.215);
    EXPECT_EQ(back[0].pi.r_ohm, 480.25);
    EXPECT_TRUE(back[0].load_past_table);
    EXPECT_EQ(back[0].closed.delay, one.closed.delay);
    EXPECT_EQ(back[0].linear.source_ohm, 3170.8);
    EXPECT_FALSE(back[1].load_past_table);
}

TEST(LadderOutcomes, GarbledCsvFails)
{
    const auto folder = std::filesystem::path(SPICE_TEST_RUN_FOLDER);
    std::filesystem::create_directories(folder);
    const std::string text = app::outcomes_csv({outcome("net01", 0, 0)});
    const auto last_comma = text.rfind(',');

    std::ofstream(folder / "outcomes_garbled.csv") << text.substr(0, last_comma + 1) + "x\n";
    EXPECT_THROW(app::read_outcomes_csv(folder / "outcomes_garbled.csv"), std::runtime_error);
    std::ofstream(folder / "outcomes_short.csv") << text.substr(0, last_comma) + "\n";
    EXPECT_THROW(app::read_outcomes_csv(folder / "outcomes_short.csv"), std::runtime_error);
    std::ofstream(folder / "outcomes_nan.csv") << text.substr(0, last_comma + 1) + "nan\n";
    EXPECT_THROW(app::read_outcomes_csv(folder / "outcomes_nan.csv"), std::runtime_error);
    EXPECT_THROW(app::read_outcomes_csv(folder / "no_such.csv"), std::runtime_error);
}

// a short Metal2 net of the committed tables and Liberty, played back within the 0.5% the playback is
// held to
TEST(LadderNet, ShortMetal2Net)
{
    rc::Net net;
    net.name = "short_metal2";
    net.driver_cell = "sg13g2_dfrbp_1";
    net.driver_pin = "Q";
    net.wire = {"Metal2", 0.3, 120.0, 0.42};
    net.receiver_cell = "sg13g2_dfrbp_1";
    net.receiver_pin = "D";
    const app::BenchInputs inputs{own_liberty(), project_path("tables"), std::string(bnc::kit::default_kit)};
    const auto one = app::run_ladder_net(session(), net, inputs);
    EXPECT_GE(one.sections, 8);
    EXPECT_LT(std::abs(one.closed.delay - one.played.delay) / one.played.delay, 0.005);
    EXPECT_LT(std::abs(one.closed.slew - one.played.slew) / one.played.slew, 0.005);
    EXPECT_LT(std::abs(one.pi_closed.delay - one.pi_played.delay) / one.pi_played.delay, 0.005);
    EXPECT_LT(one.pi_moment_error, 1e-9);
    EXPECT_NEAR(one.c_f + one.receiver_f, one.pi.c_near_f + one.pi.c_far_f, 1e-9 * one.c_f);
}

TEST(LadderNet, UnknownLayerFailsNamingTheNet)
{
    rc::Net net;
    net.name = "bad_layer";
    net.driver_cell = "sg13g2_dfrbp_1";
    net.driver_pin = "Q";
    net.wire = {"MetalX", 0.3, 120.0, std::nullopt};
    net.receiver_cell = "sg13g2_dfrbp_1";
    net.receiver_pin = "D";
    const app::BenchInputs inputs{own_liberty(), project_path("tables"), std::string(bnc::kit::default_kit)};
    try {
        app::run_ladder_net(session(), net, inputs);
        FAIL() << "an unknown layer ran";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("bad_layer"), std::string::npos) << error.what();
    }
}

TEST(NetList, LongThinMetal1NetsWhoseWireIsMoreThanHalfTheDriversDelay)
{
    // the wire's R times C of every long Metal1 net of the CI list against the driver's cell_fall at
    // the driver slew and the net's whole load, from the own Liberty at typ
    const auto nets = rc::read_nets(project_path("tests/cases/nets_ci.toml"));
    int long_thin = 0;
    for (const auto& net : nets) {
        if (net.wire.layer != "Metal1" || net.wire.length_um < 1000)
            continue;
        const auto per_length = rc::per_length_at(net.wire, project_path("tables"), "ihp-sg13g2", 25);
        const double r = per_length.r_ohm_per_um * net.wire.length_um;
        const double c = per_length.c_f_per_um * net.wire.length_um;
        const double total_pf = (c + app::pin_capacitance_f(own_liberty(), net.receiver_cell, net.receiver_pin)) * 1e12;
        const auto* timing = own_liberty().cell(net.driver_cell)->pin(net.driver_pin);
        ASSERT_NE(timing, nullptr);
        double delay_s = 0;
        for (const auto& group : timing->timings)
            if (group.timing_type == "rising_edge")
                delay_s = group.table("cell_fall")->lookup(app::driver_slew_ns, total_pf) * 1e-9;
        ASSERT_GT(delay_s, 0);
        std::cout << net.name << ": wire RC " << r * c * 1e12 << " ps, driver cell_fall " << delay_s * 1e12 << " ps\n";
        long_thin += r * c > 0.5 * delay_s;
    }
    EXPECT_GE(long_thin, 2);
}
