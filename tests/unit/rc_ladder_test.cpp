#include "rc/ladder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>
#include <vector>

namespace rc = bnc::rc;
namespace spice = bnc::spice;

namespace {

template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const rc::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no rc::Error was thrown";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

const spice::Thresholds kit_thresholds{50, 50, 50, 50, 20, 80, 20, 80, 1};
const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();
const double pi = std::acos(-1.0);

// far end of a uniform line held at 1 at its near end from t = 0, open at its far end, by separation
// of variables: v(t) = 1 - (4 / pi) sum_n (-1)^n / (2n + 1) exp(-(2n + 1)^2 pi^2 t / (4 R C))
double line_step(double t_over_rc)
{
    double sum = 0;
    for (int n = 0; n < 4000; ++n) {
        const double odd = 2 * n + 1;
        sum += (n % 2 == 0 ? 1 : -1) / odd * std::exp(-odd * odd * pi * pi * t_over_rc / 4);
    }
    return 1 - 4 / pi * sum;
}

// the time, in units of RC, at which the line's far end reaches `level`, by bisection
double line_crossing(double level)
{
    double low = 0.01;
    double high = 5;
    for (int step = 0; step < 200; ++step) {
        const double middle = (low + high) / 2;
        (line_step(middle) < level ? low : high) = middle;
    }
    return (low + high) / 2;
}

// one node of capacitance c charged through r by the saturated ramp
double rc_node(double r, double c, const rc::LinearDriver& driver, double t)
{
    const double tau = r * c;
    const double ramp = driver.ramp_seconds;
    if (ramp == 0)
        return t > 0 ? driver.volts * (1 - std::exp(-t / tau)) : 0;
    if (t <= ramp)
        return driver.volts / ramp * (t - tau * (1 - std::exp(-t / tau)));
    return driver.volts - driver.volts / ramp * tau * std::exp(-t / tau) * (std::exp(ramp / tau) - 1);
}

std::vector<double> even_times(double end, int intervals)
{
    std::vector<double> times;
    for (int index = 0; index <= intervals; ++index)
        times.push_back(end * index / intervals);
    return times;
}

spice::Timing ladder_timing(const rc::Ladder& ladder, const rc::LinearDriver& driver, int intervals = 4000)
{
    const auto times = rc::response_times(ladder, driver, intervals);
    return rc::wire_end_timing(rc::ladder_response(ladder, driver, times), driver, kit_thresholds);
}

}

// ladder moments

TEST(LadderMoments, OneSection)
{
    // R = 100 ohm, C = 200 fF, receiver 10 fF: the far node holds C/2 + 10 fF = 110 fF behind R
    // and the near node C/2, so y1 = 210 fF, y2 = -R (110 fF)^2 = -1.21e-24, y3 = R^2 (110 fF)^3 = 1.331e-35
    const auto moments = rc::ladder_moments({100, 200e-15, 10e-15, 1});
    EXPECT_NEAR(moments.y1, 210e-15, 1e-12 * 210e-15);
    EXPECT_NEAR(moments.y2, -1.21e-24, 1e-12 * 1.21e-24);
    EXPECT_NEAR(moments.y3, 1.331e-35, 1e-12 * 1.331e-35);
}

TEST(LadderMoments, TotalCapacitanceIncludesReceiver)
{
    for (const int sections : {1, 2, 7, 64, 1000}) {
        const auto moments = rc::ladder_moments({250, 180e-15, 3.5e-15, sections});
        EXPECT_NEAR(moments.y1, 183.5e-15, 1e-12 * 183.5e-15) << sections;
        EXPECT_LT(moments.y2, 0);
        EXPECT_GT(moments.y3, 0);
    }
}

TEST(LadderMoments, TendToLineAtInverseSquareAndFourthPower)
{
    // the resistance of section k from the far end sees (k - 1/2) C / N downstream, so
    // y2 = -(R / N) (C / N)^2 sum (k - 1/2)^2 = -R C^2 (1/3 - 1 / (12 N^2)), off the line's by
    // -1 / (4 N^2). y3 is observed to approach the line's with the ratio 16 per doubling
    const double r = 1000;
    const double c = 100e-15;
    const auto line = rc::line_moments(r, c);
    double previous_y3_error = 0;
    for (int sections = 8; sections <= 128; sections *= 2) {
        const auto moments = rc::ladder_moments({r, c, 0, sections});
        const double y2_error = (moments.y2 - line.y2) / line.y2;
        const double y3_error = (moments.y3 - line.y3) / line.y3;
        EXPECT_NEAR(y2_error * sections * sections, -0.25, 1e-6) << sections;
        EXPECT_NEAR(y3_error * std::pow(sections, 4), -1.0 / 16, 1e-3) << sections;
        if (sections > 8) {
            EXPECT_NEAR(previous_y3_error / y3_error, 16, 0.01) << sections;
        }
        previous_y3_error = y3_error;
    }
}

TEST(LadderMoments, BadLadderThrows)
{
    for (const double bad : {not_a_number, infinity, -infinity, -1e-15}) {
        expect_contains(error_of([&] { rc::ladder_moments({bad, 1e-13, 0, 4}); }), "wire resistance");
        expect_contains(error_of([&] { rc::ladder_moments({100, bad, 0, 4}); }), "wire capacitance");
        expect_contains(error_of([&] { rc::ladder_moments({100, 1e-13, bad, 4}); }), "receiver capacitance");
    }
    expect_contains(error_of([] { rc::ladder_moments({100, 1e-13, 0, 0}); }), "at least one section");
    expect_contains(error_of([] { rc::ladder_moments({100, 1e-13, 0, -2}); }), "at least one section");
}

TEST(LineMoments, ClosedForm)
{
    // R = 1 kohm, C = 100 fF: y2 = -1e3 (1e-13)^2 / 3, y3 = 2 (1e3)^2 (1e-13)^3 / 15
    const auto moments = rc::line_moments(1000, 100e-15);
    EXPECT_DOUBLE_EQ(moments.y1, 100e-15);
    EXPECT_NEAR(moments.y2, -1e-23 / 3, 1e-12 * 1e-23);
    EXPECT_NEAR(moments.y3, 2e-33 / 15, 1e-12 * 2e-33);
    for (const double bad : {not_a_number, infinity, -1.0}) {
        expect_contains(error_of([&] { rc::line_moments(bad, 1e-13); }), "wire resistance");
        expect_contains(error_of([&] { rc::line_moments(100, bad); }), "wire capacitance");
    }
}

// pi model

TEST(PiModel, UniformLine)
{
    // y2^2 / y3 = (R^2 C^4 / 9) / (2 R^2 C^3 / 15) = 5C/6, and
    // -y3^2 / y2^3 = (4 R^4 C^6 / 225) / (R^3 C^6 / 27) = 108 R / 225 = 12R/25
    const double r = 1000;
    const double c = 120e-15;
    const auto pi_line = rc::pi_model(rc::line_moments(r, c));
    EXPECT_NEAR(pi_line.c_near_f, c / 6, 1e-12 * c);
    EXPECT_NEAR(pi_line.r_ohm, 12 * r / 25, 1e-12 * r);
    EXPECT_NEAR(pi_line.c_far_f, 5 * c / 6, 1e-12 * c);
}

TEST(PiModel, KeepsTheLadderMoments)
{
    const auto moments = rc::ladder_moments({730, 95e-15, 4e-15, 32});
    const auto model = rc::pi_model(moments);
    EXPECT_NEAR(model.c_near_f + model.c_far_f, moments.y1, 1e-12 * moments.y1);
    EXPECT_NEAR(-model.r_ohm * model.c_far_f * model.c_far_f, moments.y2, 1e-12 * std::abs(moments.y2));
    EXPECT_NEAR(model.r_ohm * model.r_ohm * std::pow(model.c_far_f, 3), moments.y3, 1e-12 * moments.y3);
}

TEST(PiModel, ZeroResistanceIsLumped)
{
    const auto model = rc::pi_model(rc::ladder_moments({0, 150e-15, 2e-15, 64}));
    EXPECT_NEAR(model.c_near_f, 152e-15, 1e-12 * 152e-15);
    EXPECT_EQ(model.r_ohm, 0);
    EXPECT_EQ(model.c_far_f, 0);

    const auto empty = rc::pi_model({0, 0, 0});
    EXPECT_EQ(empty.c_near_f, 0);
    EXPECT_EQ(empty.r_ohm, 0);
    EXPECT_EQ(empty.c_far_f, 0);
}

TEST(PiModel, NegligibleTimeConstantOnBothSides)
{
    // -y2 / y1 is proportional to R, so the threshold resistance follows from the moments at 1 ohm
    const double c = 150e-15;
    const auto per_ohm = rc::ladder_moments({1, c, 0, 64});
    const double threshold_ohm = rc::negligible_time_constant_s / (-per_ohm.y2 / per_ohm.y1);

    const auto below = rc::pi_model(rc::ladder_moments({threshold_ohm * (1 - 1e-6), c, 0, 64}));
    EXPECT_NEAR(below.c_near_f, c, 1e-12 * c);
    EXPECT_EQ(below.r_ohm, 0);
    EXPECT_EQ(below.c_far_f, 0);

    const auto above = rc::pi_model(rc::ladder_moments({threshold_ohm * (1 + 1e-6), c, 0, 64}));
    EXPECT_NEAR(above.c_far_f, 5 * c / 6, 1e-3 * c);
    EXPECT_NEAR(above.c_near_f, c / 6, 1e-3 * c);
    EXPECT_NEAR(above.r_ohm, 12 * threshold_ohm / 25, 1e-3 * threshold_ohm);
}

TEST(PiModel, ReceiverAloneIsAllFar)
{
    // without wire capacitance y3 y1 / y2^2 is 1 up to rounding, and the whole load sits behind R
    const auto model = rc::pi_model(rc::ladder_moments({500, 0, 7e-15, 16}));
    EXPECT_EQ(model.c_near_f, 0);
    EXPECT_NEAR(model.c_far_f, 7e-15, 1e-12 * 7e-15);
    EXPECT_NEAR(model.r_ohm, 500, 1e-9 * 500);
}

TEST(PiModel, NegativeNearCapacitanceThrows)
{
    // with y1 = 1e-13, y2 = -1e-22 and y3 = 1e-31 times a ratio, y3 y1 / y2^2 is that ratio
    const auto just_inside = rc::pi_model({1e-13, -1e-22, 1e-31 * (1 - 0.5e-9)});
    EXPECT_EQ(just_inside.c_near_f, 0);
    EXPECT_DOUBLE_EQ(just_inside.c_far_f, 1e-13);
    const auto at_one = rc::pi_model({1e-13, -1e-22, 1e-31});
    EXPECT_EQ(at_one.c_near_f, 0);
    EXPECT_NEAR(at_one.r_ohm, 1e4, 1e-8);
    const auto above_one = rc::pi_model({1e-13, -1e-22, 1e-31 * (1 + 1e-6)});
    EXPECT_NEAR(above_one.c_near_f, 1e-13 * 1e-6, 1e-13 * 1e-11);
    expect_contains(error_of([] { rc::pi_model({1e-13, -1e-22, 1e-31 * (1 - 2e-9)}); }),
                    "near capacitance would be negative");
    expect_contains(error_of([] { rc::pi_model({1e-13, -1e-22, 0}); }), "near capacitance would be negative");
    expect_contains(error_of([] { rc::pi_model({0, -1e-22, 1e-30}); }), "near capacitance would be negative");
    expect_contains(error_of([] { rc::pi_model({1e-13, 0, 1e-30}); }), "no RC ladder has");
}

TEST(PiModel, NonFiniteOrNegativeMomentThrows)
{
    const rc::Moments good = rc::line_moments(1000, 1e-13);
    for (const double bad : {not_a_number, infinity, -infinity}) {
        for (int field = 0; field < 3; ++field) {
            rc::Moments moments = good;
            (field == 0 ? moments.y1 : field == 1 ? moments.y2 : moments.y3) = bad;
            expect_contains(error_of([&] { rc::pi_model(moments); }), "not all finite");
        }
    }
    expect_contains(error_of([&] { rc::pi_model({-good.y1, good.y2, good.y3}); }), "need y1 >= 0");
    expect_contains(error_of([&] { rc::pi_model({good.y1, -good.y2, good.y3}); }), "need y1 >= 0");
    expect_contains(error_of([&] { rc::pi_model({good.y1, good.y2, -good.y3}); }), "need y1 >= 0");
}

// exact response

TEST(LadderResponse, SourceIntoCapacitor)
{
    // a wire without resistance is one node of C + receiver = 52 fF behind the 2 kohm source:
    // v = V (1 - e^(-t / tau)) on a step; on a ramp of length T, v = V / T (t - tau (1 - e^(-t / tau)))
    // up to T and V - V / T tau e^(-t / tau) (e^(T / tau) - 1) after it
    const rc::Ladder ladder{0, 50e-15, 2e-15, 8};
    for (const double ramp : {0.0, 60e-12, 400e-12}) {
        const rc::LinearDriver driver{1.2, ramp, 2000};
        const auto times = even_times(1e-9, 500);
        const auto response = rc::ladder_response(ladder, driver, times);
        ASSERT_EQ(response.far.size(), times.size());
        for (std::size_t index = 0; index < times.size(); ++index) {
            const double expected = rc_node(2000, 52e-15, driver, times[index]);
            EXPECT_NEAR(response.far[index], expected, 1e-12) << ramp << " " << times[index];
            EXPECT_NEAR(response.near[index], expected, 1e-12) << ramp << " " << times[index];
        }
    }
}

TEST(LadderResponse, WireResistanceIntoReceiver)
{
    // one section without wire capacitance driven directly: the receiver charges through the wire's R
    const rc::Ladder ladder{800, 0, 30e-15, 1};
    for (const double ramp : {0.0, 10e-12, 90e-12}) {
        const rc::LinearDriver driver{1.2, ramp, 0};
        const auto times = even_times(400e-12, 400);
        const auto response = rc::ladder_response(ladder, driver, times);
        for (std::size_t index = 0; index < times.size(); ++index) {
            const double t = times[index];
            EXPECT_NEAR(response.far[index], rc_node(800, 30e-15, driver, t), 1e-12) << ramp << " " << t;
            const double input = ramp == 0 ? (t > 0 ? 1.2 : 0) : 1.2 * std::min(t / ramp, 1.0);
            EXPECT_DOUBLE_EQ(response.near[index], input);
        }
    }
}

TEST(LadderResponse, SettlesAtTheSwing)
{
    const rc::Ladder ladder{1500, 120e-15, 4e-15, 32};
    const rc::LinearDriver driver{1.2, 30e-12, 700};
    const auto response = rc::ladder_response(ladder, driver, {0, 50e-9});
    EXPECT_EQ(response.near.front(), 0);
    EXPECT_EQ(response.far.front(), 0);
    EXPECT_NEAR(response.near.back(), 1.2, 1e-12);
    EXPECT_NEAR(response.far.back(), 1.2, 1e-12);
}

TEST(LadderResponse, StepDelayOfDistributedLine)
{
    // the series above gives 0.3787 RC to 50% and 0.5654 RC from 20% to 80% at the open end
    const double t50 = line_crossing(0.5);
    const double t20 = line_crossing(0.2);
    const double t80 = line_crossing(0.8);
    EXPECT_NEAR(t50, 0.3787, 1e-4);
    EXPECT_NEAR(t80 - t20, 0.5654, 1e-4);

    const double r = 2000;
    const double c = 150e-15;
    const auto timing = ladder_timing({r, c, 0, 64}, {1, 0, 0});
    EXPECT_NEAR(timing.delay / (r * c), t50, 0.01 * t50);
    EXPECT_NEAR(timing.slew / (r * c), t80 - t20, 0.01 * (t80 - t20));
}

TEST(LadderResponse, ZeroResistanceWireIsLumped)
{
    // one node of 60 fF behind 3 kohm: delay tau ln 2, 20-80% slew tau ln 4
    const double tau = 3000 * 60e-15;
    const auto timing = ladder_timing({0, 55e-15, 5e-15, 32}, {1.2, 0, 3000});
    EXPECT_NEAR(timing.delay, tau * std::log(2.0), 1e-5 * tau);
    EXPECT_NEAR(timing.slew, tau * std::log(4.0), 1e-5 * tau);
}

TEST(LadderResponse, WireFarStifferThanSource)
{
    // 10 nano-ohm of wire behind 1 kohm: the slowest time constant is (R_s + R/3) C to first order in
    // R / R_s, which the solver's own rates miss by 16% at 64 sections
    const double c = 100e-15;
    const rc::Ladder ladder{1e-8, c, 0, 64};
    const rc::LinearDriver driver{1, 0, 1000};
    const double tau = (1000 + 1e-8 / 3) * c;
    EXPECT_NEAR(rc::slowest_time_constant(ladder, driver), tau, 1e-9 * tau);
    const auto timing = ladder_timing(ladder, driver);
    EXPECT_NEAR(timing.delay, tau * std::log(2.0), 1e-5 * tau);

    expect_contains(error_of([&] { rc::ladder_response({1e-16, c, 0, 64}, driver, {0, 1e-12}); }),
                    "too far apart for double precision");
}

TEST(LadderResponse, NodeWithoutCapacitanceThrows)
{
    const rc::LinearDriver driver{1, 0, 0};
    expect_contains(error_of([&] { rc::ladder_response({100, 0, 1e-15, 2}, driver, {0, 1e-12}); }),
                    "carries no capacitance");
    expect_contains(error_of([&] { rc::ladder_response({100, 0, 1e-15, 1}, {1, 0, 50}, {0, 1e-12}); }),
                    "carries no capacitance");
}

TEST(LadderResponse, BadTimesOrDriverThrow)
{
    const rc::Ladder ladder{100, 1e-13, 0, 4};
    const rc::LinearDriver driver{1, 1e-11, 100};
    expect_contains(error_of([&] { rc::ladder_response(ladder, driver, {}); }), "at least one time");
    expect_contains(error_of([&] { rc::ladder_response(ladder, driver, {0, 2e-12, 2e-12}); }), "do not increase");
    expect_contains(error_of([&] { rc::ladder_response(ladder, driver, {0, 2e-12, 1e-12}); }), "do not increase");
    expect_contains(error_of([&] { rc::ladder_response(ladder, driver, {-1e-12, 0}); }), "not finite");
    expect_contains(error_of([&] { rc::ladder_response(ladder, driver, {0, not_a_number}); }), "not finite");
    expect_contains(error_of([&] { rc::ladder_response(ladder, driver, {0, infinity}); }), "not finite");
    for (const double bad : {not_a_number, infinity, -1.0}) {
        expect_contains(error_of([&] { rc::ladder_response(ladder, {bad, 1e-11, 100}, {0}); }), "swing");
        expect_contains(error_of([&] { rc::ladder_response(ladder, {1, bad, 100}, {0}); }), "driver ramp");
        expect_contains(error_of([&] { rc::ladder_response(ladder, {1, 1e-11, bad}, {0}); }), "driver resistance");
    }
    expect_contains(error_of([&] { rc::ladder_response(ladder, {0, 1e-11, 100}, {0}); }), "swing");
    expect_contains(error_of([&] { rc::ladder_response({not_a_number, 1e-13, 0, 4}, driver, {0}); }), "wire resistance");
}

TEST(PiResponse, OneSectionLadderIsItsPi)
{
    const double r = 900;
    const double c = 80e-15;
    const double receiver = 6e-15;
    const rc::LinearDriver driver{1.2, 40e-12, 1200};
    const auto times = even_times(2e-9, 300);
    const auto ladder = rc::ladder_response({r, c, receiver, 1}, driver, times);
    const auto pi_model = rc::pi_response({c / 2, r, c / 2}, receiver, driver, times);
    for (std::size_t index = 0; index < times.size(); ++index) {
        EXPECT_NEAR(pi_model.near[index], ladder.near[index], 1e-12);
        EXPECT_NEAR(pi_model.far[index], ladder.far[index], 1e-12);
    }
}

TEST(PiResponse, ShortedPiIsLumped)
{
    const rc::LinearDriver driver{1, 0, 1000};
    const auto times = even_times(1e-9, 100);
    const auto response = rc::pi_response({70e-15, 0, 0}, 10e-15, driver, times);
    for (std::size_t index = 0; index < times.size(); ++index)
        EXPECT_NEAR(response.far[index], rc_node(1000, 80e-15, driver, times[index]), 1e-12);
    for (const double bad : {not_a_number, infinity, -1e-15}) {
        expect_contains(error_of([&] { rc::pi_response({bad, 100, 1e-14}, 0, driver, times); }), "near capacitance");
        expect_contains(error_of([&] { rc::pi_response({1e-14, bad, 1e-14}, 0, driver, times); }), "resistance");
        expect_contains(error_of([&] { rc::pi_response({1e-14, 100, bad}, 0, driver, times); }), "far capacitance");
        expect_contains(error_of([&] { rc::pi_response({1e-14, 100, 1e-14}, bad, driver, times); }), "receiver");
    }
}

// wire-end timing

TEST(WireEndTiming, DelayFromTheRampMidpoint)
{
    // a lumped 50 fF behind 2 kohm on a 100 ps ramp: past the ramp v = V - V / T tau e^(-t / tau)
    // (e^(T / tau) - 1), which is V/2 at t = tau ln(2 tau (e^(T / tau) - 1) / T), and the ramp's
    // own midpoint is at T / 2
    const double tau = 2000 * 50e-15;
    const double ramp = 100e-12;
    const double expected = tau * std::log(2 * tau * (std::exp(ramp / tau) - 1) / ramp) - ramp / 2;
    ASSERT_GT(expected + ramp / 2, ramp);
    const auto timing = ladder_timing({0, 50e-15, 0, 8}, {1.2, ramp, 2000});
    EXPECT_NEAR(timing.input_time, ramp / 2, 1e-9 * ramp);
    EXPECT_NEAR(timing.delay, expected, 1e-5 * tau);
}

TEST(WireEndTiming, GarbledResponseThrows)
{
    const rc::LinearDriver driver{1, 0, 1000};
    const rc::Ladder ladder{500, 50e-15, 0, 8};
    const auto times = rc::response_times(ladder, driver);
    auto response = rc::ladder_response(ladder, driver, times);
    auto garbled = response;
    garbled.far[times.size() / 2] = not_a_number;
    expect_contains(error_of([&] { rc::wire_end_timing(garbled, driver, kit_thresholds); }), "non-finite");
    auto short_far = response;
    short_far.far.pop_back();
    expect_contains(error_of([&] { rc::wire_end_timing(short_far, driver, kit_thresholds); }), "wire end");

    // a window that ends before the far end reaches 80%
    const auto early = rc::ladder_response(ladder, driver, even_times(50e-12, 100));
    expect_contains(error_of([&] { rc::wire_end_timing(early, driver, kit_thresholds); }), "stops short");
}

// times grid

TEST(ResponseTimes, WindowAndBreakpoints)
{
    const rc::Ladder ladder{0, 40e-15, 0, 4};
    const double tau = 1500 * 40e-15;
    const auto step = rc::response_times(ladder, {1, 0, 1500}, 1000);
    ASSERT_EQ(step.size(), 1002u);
    EXPECT_EQ(step[0], 0);
    EXPECT_NEAR(step[1], 10 * tau * 1e-9, 1e-6 * tau * 1e-9);
    EXPECT_NEAR(step.back(), 10 * tau, 1e-12 * tau);

    const double ramp = 33.3e-12;
    const auto ramped = rc::response_times(ladder, {1, ramp, 1500}, 1000);
    EXPECT_NEAR(ramped.back(), ramp + 10 * tau, 1e-12 * tau);
    EXPECT_NE(std::find(ramped.begin(), ramped.end(), ramp), ramped.end());
    for (std::size_t index = 1; index < ramped.size(); ++index)
        EXPECT_GT(ramped[index], ramped[index - 1]);

    expect_contains(error_of([&] { rc::response_times(ladder, {1, 0, 0}); }), "no time scale");
    const auto direct = rc::response_times(ladder, {1, ramp, 0}, 100);
    EXPECT_NEAR(direct.back(), 2 * ramp, 1e-12 * ramp);
    expect_contains(error_of([&] { rc::response_times(ladder, {1, 0, 1500}, 1); }), "at least 2 intervals");
}

TEST(ResponseTimes, SlowestModeEitherWay)
{
    // a lumped node: R_s C exactly; a line held at its near end: 4 R C / pi^2 in the limit
    EXPECT_NEAR(rc::slowest_time_constant({0, 40e-15, 10e-15, 4}, {1, 0, 1500}), 1500 * 50e-15, 1e-12 * 75e-12);
    const double line = rc::slowest_time_constant({2000, 100e-15, 0, 64}, {1, 0, 0});
    EXPECT_NEAR(line, 4 * 2000 * 100e-15 / (pi * pi), 1e-3 * line);

    // the slowest mode set by the source in one case and by the wire in the other
    const double source_bound = rc::slowest_time_constant({10, 100e-15, 0, 16}, {1, 0, 100000});
    EXPECT_NEAR(source_bound, 100000 * 100e-15, 1e-3 * source_bound);
    const double wire_bound = rc::slowest_time_constant({100000, 100e-15, 0, 16}, {1, 0, 10});
    EXPECT_NEAR(wire_bound, 4 * 100000 * 100e-15 / (pi * pi), 2e-3 * wire_bound);
    expect_contains(error_of([] { rc::slowest_time_constant({0, 40e-15, 0, 4}, {1, 0, 0}); }),
                    "no node is left to charge");
}

TEST(ResponseTimes, DoublingTheGridMovesDelayLittle)
{
    const rc::Ladder ladder{1800, 140e-15, 5e-15, 64};
    for (const double ramp : {0.0, 20e-12, 300e-12}) {
        const rc::LinearDriver driver{1.2, ramp, 600};
        const auto coarse = ladder_timing(ladder, driver, 4000);
        const auto fine = ladder_timing(ladder, driver, 8000);
        EXPECT_LT(std::abs(coarse.delay - fine.delay), 1e-4 * fine.delay) << ramp;
        EXPECT_LT(std::abs(coarse.slew - fine.slew), 1e-4 * fine.slew) << ramp;
    }
}

// section choice

TEST(ChooseSections, ConvergesAndStopsAtTheLimit)
{
    const rc::LinearDriver driver{1.2, 40e-12, 400};
    const auto choice = rc::choose_sections(3000, 200e-15, 2e-15, driver, kit_thresholds);
    std::printf("sections %d delay %.6g s slew %.6g s\n", choice.sections, choice.timing.delay, choice.timing.slew);
    EXPECT_EQ(choice.sections, 32);
    const auto at_limit = rc::choose_sections(3000, 200e-15, 2e-15, driver, kit_thresholds, 0.001, 32);
    EXPECT_EQ(at_limit.sections, 32);
    EXPECT_EQ(at_limit.timing.delay, choice.timing.delay);
    expect_contains(error_of([&] { rc::choose_sections(3000, 200e-15, 2e-15, driver, kit_thresholds, 0.001, 31); }),
                    "at 16 sections");
}

TEST(ChooseSections, DelayOrSlewAloneDoesNotStop)
{
    // from 8 to 16 sections the kit thresholds see the slew move by more than 0.1% and the delay by
    // less, and a 20% delay with a 10-90% slew sees the reverse; both must go on to 32
    const spice::Thresholds early_delay{50, 50, 20, 20, 10, 90, 10, 90, 1};
    const struct {
        spice::Thresholds thresholds;
        double source_ohm;
        double receiver_f;
        bool delay_moves_more;
    } cases[] = {{kit_thresholds, 400, 2e-15, false}, {early_delay, 1000, 50e-15, true}};
    for (const auto& each : cases) {
        const rc::LinearDriver driver{1.2, each.source_ohm == 400 ? 40e-12 : 100e-12, each.source_ohm};
        const auto at = [&](int sections) {
            const rc::Ladder ladder{3000, 200e-15, each.receiver_f, sections};
            const auto times = rc::response_times(ladder, driver);
            return rc::wire_end_timing(rc::ladder_response(ladder, driver, times), driver, each.thresholds);
        };
        const auto coarse = at(8);
        const auto fine = at(16);
        const double delay_change = std::abs(fine.delay - coarse.delay) / fine.delay;
        const double slew_change = std::abs(fine.slew - coarse.slew) / fine.slew;
        EXPECT_EQ(delay_change > 0.001, each.delay_moves_more) << delay_change;
        EXPECT_EQ(slew_change > 0.001, !each.delay_moves_more) << slew_change;
        const auto choice = rc::choose_sections(3000, 200e-15, each.receiver_f, driver, each.thresholds);
        EXPECT_EQ(choice.sections, 32);
    }
}

TEST(ChooseSections, ZeroResistance)
{
    const double tau = 1000 * 75e-15;
    const auto choice = rc::choose_sections(0, 70e-15, 5e-15, {1.2, 0, 1000}, kit_thresholds);
    EXPECT_EQ(choice.sections, 16);
    EXPECT_NEAR(choice.timing.delay, tau * std::log(2.0), 1e-5 * tau);
}

TEST(ChooseSections, BadArgumentsThrow)
{
    const rc::LinearDriver driver{1.2, 40e-12, 400};
    for (const double bad : {not_a_number, infinity, 0.0, -0.001})
        expect_contains(error_of([&] { rc::choose_sections(3000, 2e-13, 0, driver, kit_thresholds, bad); }),
                        "tolerance");
    expect_contains(error_of([&] { rc::choose_sections(3000, 2e-13, 0, driver, kit_thresholds, 0.001, 15); }),
                    "no doubling");
    expect_contains(error_of([&] { rc::choose_sections(not_a_number, 2e-13, 0, driver, kit_thresholds); }), "wire resistance");
    expect_contains(error_of([&] { rc::choose_sections(3000, -1, 0, driver, kit_thresholds); }), "wire capacitance");
}
