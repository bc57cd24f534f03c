#include "timing/ceff.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include "kit/itf.hpp"
#include "rc/net.hpp"

namespace liberty = bnc::liberty;
namespace rc = bnc::rc;
namespace spice = bnc::spice;
namespace timing = bnc::timing;

namespace {

std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const timing::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no timing::Error was thrown";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();
const liberty::Thresholds kit_thresholds{50, 50, 50, 50, 20, 20, 80, 80, 1};
const timing::TableUnits ns_pf{1e-9, 1e-12};

const liberty::Library& own_library()
{
    static const liberty::Library library =
        liberty::read_liberty_file(project_path("liberty/blocknetcap_typ_1p20V_25C.lib"));
    return library;
}

// the clock-to-output arc of a flip-flop or the gate-to-output arc of a latch
const liberty::Timing& clock_arc(const liberty::Library& library, const std::string& cell_name)
{
    const liberty::Cell* cell = library.cell(cell_name);
    if (cell == nullptr)
        throw std::runtime_error(cell_name + " is not in " + library.source.string());
    const liberty::Pin* pin = cell->pin("Q");
    if (pin == nullptr)
        throw std::runtime_error(cell_name + " has no pin Q");
    for (const auto& arc : pin->timings)
        if (arc.timing_type == "rising_edge")
            return arc;
    throw std::runtime_error(cell_name + "/Q has no rising_edge arc");
}

// one input slew axis of two points with equal rows, so that a read depends on the load alone
liberty::Table load_table(const std::string& type, const std::vector<double>& loads, const std::vector<double>& row)
{
    liberty::Table table;
    table.type = type;
    table.template_name = "made_up";
    table.axes = {{"input_net_transition", {0.01, 1}}, {"total_output_net_capacitance", loads}};
    table.values = row;
    table.values.insert(table.values.end(), row.begin(), row.end());
    table.where = "made_up:1";
    return table;
}

liberty::Timing made_up_arc(const std::vector<double>& loads, const std::vector<double>& delays,
                            const std::vector<double>& slews, spice::Edge edge = spice::Edge::rise)
{
    const bool rise = edge == spice::Edge::rise;
    liberty::Timing arc;
    arc.related_pin = "CLK";
    arc.timing_type = "rising_edge";
    arc.tables.emplace(rise ? "cell_rise" : "cell_fall", load_table(rise ? "cell_rise" : "cell_fall", loads, delays));
    arc.tables.emplace(rise ? "rise_transition" : "fall_transition",
                       load_table(rise ? "rise_transition" : "fall_transition", loads, slews));
    return arc;
}

struct CiNet {
    std::string name;
    std::string driver_cell;
    double length_um = 0;
    rc::Pi pi;
};

// the pi models of the CI nets' ladders, receiver included, with R at the library's temperature
std::vector<CiNet> ci_nets()
{
    const liberty::Library& library = own_library();
    std::vector<CiNet> nets;
    for (const auto& net : rc::read_nets(project_path("tests/cases/nets_ci.toml"))) {
        const rc::PerLength per_length = rc::per_length_at(net.wire, project_path("tables"),
                                                           std::string(bnc::kit::default_kit),
                                                           library.nom_temperature.value());
        const liberty::Pin* receiver = library.cell(net.receiver_cell)->pin(net.receiver_pin);
        const rc::Ladder ladder{per_length.r_ohm_per_um * net.wire.length_um, per_length.c_f_per_um * net.wire.length_um,
                                receiver->capacitance.value() * 1e-12, 16};
        nets.push_back({net.name, net.driver_cell, net.wire.length_um, rc::pi_model(rc::ladder_moments(ladder))});
    }
    return nets;
}

double total_f(const rc::Pi& pi) { return pi.c_near_f + pi.c_far_f; }

// the fitted source into one node of `ceff_f`, measured by the reference runs' code on the rising
// response; the delay counts from the related pin's crossing
struct LoneTiming {
    double delay_s = 0;
    double slew_s = 0;
};
LoneTiming lone_timing(double ceff_f, const timing::TheveninSource& source, const spice::Thresholds& rising)
{
    const rc::Ladder lone{0, ceff_f, 0, 1};
    const rc::Response response = rc::ladder_response(lone, source.driver, rc::response_times(lone, source.driver));
    const spice::Timing measured = rc::wire_end_timing(response, source.driver, rising);
    return {source.start_s + measured.output_time, measured.slew};
}

// share of the swing between the slew thresholds of one edge
double slew_span(const spice::Thresholds& thresholds, spice::Edge edge)
{
    return std::abs(edge == spice::Edge::rise ? thresholds.slew_upper_rise_pct - thresholds.slew_lower_rise_pct
                                              : thresholds.slew_upper_fall_pct - thresholds.slew_lower_fall_pct)
           / 100;
}

// the charge of the pi model and of Ceff over the window at convergence, both for a unit swing
struct ChargePair {
    double pi_c = 0;
    double ceff_c = 0;
    bool ramp_bound = false;
};
ChargePair charges_at(const timing::CeffResult& ceff, const rc::Pi& pi, double source_ohm, spice::Edge edge,
                      const liberty::Thresholds& header)
{
    const spice::Thresholds thresholds = timing::measurement_thresholds(header);
    const double measured_slew = ceff.slew_s * thresholds.slew_derate;
    const timing::TheveninSource source =
        timing::fit_thevenin(ceff.delay_s, measured_slew, source_ohm, ceff.ceff_f, edge, thresholds, 1);
    const double slew_bound = measured_slew / slew_span(thresholds, edge);
    const double ramp_bound = 1.4 * source.driver.ramp_seconds;
    const double window = std::min(slew_bound, ramp_bound);
    return {timing::pi_charge(pi, source.driver, window),
            ceff.ceff_f * timing::ramp_rc_fraction(source.driver.ramp_seconds, source_ohm * ceff.ceff_f, window),
            ramp_bound < slew_bound};
}

}

TEST(TimingRamp, FractionInClosedForm)
{
    // ramp of 1 s into tau = 1 s: at the ramp's end t - tau (1 - e^-t) = e^-1, and one second later
    // 1 - (e^-1 - e^-2) = 0.767456
    EXPECT_NEAR(timing::ramp_rc_fraction(1, 1, 1), std::exp(-1.0), 1e-15);
    EXPECT_NEAR(timing::ramp_rc_fraction(1, 1, 2), 1 - std::exp(-1.0) + std::exp(-2.0), 1e-15);

    // a step gives 1 - e^-t/tau, no time constant gives the ramp
    EXPECT_NEAR(timing::ramp_rc_fraction(0, 2, 1), 1 - std::exp(-0.5), 1e-15);
    EXPECT_DOUBLE_EQ(timing::ramp_rc_fraction(4, 0, 1), 0.25);
    EXPECT_DOUBLE_EQ(timing::ramp_rc_fraction(4, 0, 5), 1.0);
    EXPECT_DOUBLE_EQ(timing::ramp_rc_fraction(1, 1, -1), 0.0);

    // the series below 1e-3 of tau joins the exact form: (x^2 / 2) tau / ramp
    EXPECT_NEAR(timing::ramp_rc_fraction(1, 1, 1e-4), 0.5e-8 - 1e-12 / 6 + 1e-16 / 24, 1e-21);
    EXPECT_NEAR(timing::ramp_rc_fraction(1, 1, 2e-3), 2e-3 + std::expm1(-2e-3), 1e-18);
}

TEST(TimingRamp, CrossingInClosedForm)
{
    // a step crosses 50% at tau ln 2 and spans 20-80% in tau ln 4
    EXPECT_NEAR(timing::ramp_rc_crossing(0, 1e-10, 0.5), 1e-10 * std::log(2.0), 1e-22);
    EXPECT_NEAR(timing::ramp_rc_crossing(0, 1e-10, 0.8) - timing::ramp_rc_crossing(0, 1e-10, 0.2),
                1e-10 * std::log(4.0), 1e-22);

    // a bare ramp crosses at its share of the length
    EXPECT_NEAR(timing::ramp_rc_crossing(1e-9, 0, 0.5), 0.5e-9, 1e-21);

    // ramp of 1 s into tau = 1 s reaches e^-1 at its end
    EXPECT_NEAR(timing::ramp_rc_crossing(1, 1, std::exp(-1.0)), 1.0, 1e-12);
}

TEST(TimingRamp, RefusesBadInput)
{
    expect_contains(error_of([] { timing::ramp_rc_fraction(0, 0, 1); }), "no waveform");
    expect_contains(error_of([] { timing::ramp_rc_fraction(not_a_number, 1, 1); }), "not finite");
    expect_contains(error_of([] { timing::ramp_rc_fraction(1, -1, 1); }), "not finite");
    expect_contains(error_of([] { timing::ramp_rc_fraction(1, 1, infinity); }), "not finite");
    expect_contains(error_of([] { timing::ramp_rc_crossing(1, 1, 1); }), "outside (0, 1)");
    expect_contains(error_of([] { timing::ramp_rc_crossing(1, 1, 0); }), "outside (0, 1)");
}

TEST(TimingPiCharge, MatchesPiResponse)
{
    // the charge is C_near v_near + C_far v_far, with and without a source resistance
    const rc::Pi pi{20e-15, 1500, 80e-15};
    const std::vector<double> times{0, 30e-12, 150e-12, 300e-12, 450e-12, 900e-12};
    for (const double source_ohm : {0.0, 700.0}) {
        const rc::LinearDriver driver{1.2, 300e-12, source_ohm};
        const rc::Response response = rc::pi_response(pi, 0, driver, times);
        for (std::size_t k = 0; k < times.size(); ++k) {
            const double expected = pi.c_near_f * response.near[k] + pi.c_far_f * response.far[k];
            EXPECT_NEAR(timing::pi_charge(pi, driver, times[k]), expected, 1e-9 * total_f(pi) * driver.volts)
                << "at " << times[k] << " s behind " << source_ohm << " ohm";
        }
    }
}

TEST(TimingPiCharge, LoneCapacitorInClosedForm)
{
    // C = 0.1 pF behind 10 kOhm, tau = 1 ns, ramp of 1 ns to 1.2 V: C V (x + e^-x - 1) inside the ramp,
    // C V e^-1 at its end and C V (1 - e^-1 + e^-2) one tau later
    const rc::Pi lone{100e-15, 0, 0};
    const rc::LinearDriver driver{1.2, 1e-9, 10e3};
    const double charge = 100e-15 * 1.2;
    EXPECT_NEAR(timing::pi_charge(lone, driver, 0.5e-9), charge * (0.5 + std::exp(-0.5) - 1), 1e-9 * charge);
    EXPECT_NEAR(timing::pi_charge(lone, driver, 1e-9), charge * std::exp(-1.0), 1e-9 * charge);
    EXPECT_NEAR(timing::pi_charge(lone, driver, 2e-9), charge * (1 - std::exp(-1.0) + std::exp(-2.0)), 1e-9 * charge);

    // no resistance anywhere: both capacitors take the ramp
    const rc::Pi joined{20e-15, 0, 80e-15};
    const rc::LinearDriver bare{1.2, 1e-9, 0};
    EXPECT_NEAR(timing::pi_charge(joined, bare, 0.25e-9), charge * 0.25, 1e-9 * charge);
    EXPECT_NEAR(timing::pi_charge(joined, bare, 3e-9), charge, 1e-9 * charge);
}

TEST(TimingPiCharge, BadInputFails)
{
    const rc::LinearDriver driver{1.2, 300e-12, 500};
    for (const double bad : {not_a_number, infinity, -infinity, -1e-15}) {
        expect_contains(error_of([&] { timing::pi_charge({bad, 100, 50e-15}, driver, 1e-10); }), "near capacitance");
        expect_contains(error_of([&] { timing::pi_charge({10e-15, bad, 50e-15}, driver, 1e-10); }), "resistance");
        expect_contains(error_of([&] { timing::pi_charge({10e-15, 100, bad}, driver, 1e-10); }), "far capacitance");
    }
    expect_contains(error_of([&] { timing::pi_charge({0, 0, 0}, driver, 1e-10); }), "total capacitance");
    for (const double bad : {not_a_number, infinity, -infinity})
        expect_contains(error_of([&] { timing::pi_charge({10e-15, 100, 50e-15}, driver, bad); }), "non-finite time");
    EXPECT_THROW(timing::pi_charge({10e-15, 100, 50e-15}, {1.2, not_a_number, 500}, 1e-10), timing::Error);

    // no charge at or before the ramp's start, some just after it
    EXPECT_EQ(timing::pi_charge({10e-15, 100, 50e-15}, driver, 0), 0);
    EXPECT_EQ(timing::pi_charge({10e-15, 100, 50e-15}, driver, -1e-10), 0);
    EXPECT_GT(timing::pi_charge({10e-15, 100, 50e-15}, driver, 1e-13), 0);
}

TEST(TimingDriveResistance, DelaySlopeOfTheIntervalOfTheLoad)
{
    // delay slopes of 1 and 3 kOhm / ln 2 over the two intervals, in both orders, on both edges
    const double ln2 = std::log(2.0);
    const std::vector<double> loads{0.01, 0.1, 0.2};
    for (const spice::Edge edge : {spice::Edge::rise, spice::Edge::fall}) {
        const liberty::Timing rising =
            made_up_arc(loads, {0.2, 0.2 + 0.09 / ln2, 0.2 + 0.39 / ln2}, {0.1, 0.2, 0.3}, edge);
        const liberty::Timing falling =
            made_up_arc(loads, {0.2, 0.2 + 0.27 / ln2, 0.2 + 0.37 / ln2}, {0.1, 0.2, 0.3}, edge);
        auto resistance = [&](const liberty::Timing& arc, double total) {
            return timing::drive_resistance(arc, ns_pf, edge, 0.1e-9, total);
        };
        const std::string label = spice::edge_name(edge);
        EXPECT_NEAR(resistance(rising, 0.05e-12), 1000, 1e-9 * 1000) << label;
        EXPECT_NEAR(resistance(rising, 0.15e-12), 3000, 1e-9 * 3000) << label;
        EXPECT_NEAR(resistance(falling, 0.05e-12), 3000, 1e-9 * 3000) << label;
        EXPECT_NEAR(resistance(falling, 0.15e-12), 1000, 1e-9 * 1000) << label;

        // a grid point takes the interval above it; the last point and a load past it the last interval
        EXPECT_NEAR(resistance(rising, 0.01e-12), 1000, 1e-9 * 1000) << label;
        EXPECT_NEAR(resistance(rising, 0.1e-12), 3000, 1e-9 * 3000) << label;
        EXPECT_NEAR(resistance(falling, 0.1e-12), 1000, 1e-9 * 1000) << label;
        EXPECT_NEAR(resistance(rising, 0.0999e-12), 1000, 1e-9 * 1000) << label;
        EXPECT_NEAR(resistance(rising, 0.2e-12), 3000, 1e-9 * 3000) << label;
        EXPECT_NEAR(resistance(rising, 0.5e-12), 3000, 1e-9 * 3000) << label;
    }
}

TEST(TimingDriveResistance, DelayThatDoesNotRiseFails)
{
    const std::vector<double> loads{0.01, 0.1, 0.2};
    const std::vector<double> slews{0.1, 0.2, 0.3};
    auto resistance = [&](const liberty::Timing& arc, double total) {
        return error_of([&] { timing::drive_resistance(arc, ns_pf, spice::Edge::rise, 0.1e-9, total); });
    };
    expect_contains(resistance(made_up_arc(loads, {0.3, 0.3, 0.3}, slews), 0.05e-12), "drive resistance");
    expect_contains(resistance(made_up_arc(loads, {0.3, 0.2, 0.1}, slews), 0.05e-12), "drive resistance");

    // a rise in one interval and a drop in the other: only the dropping one fails
    const liberty::Timing dent = made_up_arc(loads, {0.2, 0.3, 0.25}, slews);
    EXPECT_GT(timing::drive_resistance(dent, ns_pf, spice::Edge::rise, 0.1e-9, 0.05e-12), 0);
    expect_contains(resistance(dent, 0.15e-12), "drive resistance");
    const liberty::Timing valley = made_up_arc(loads, {0.3, 0.2, 0.25}, slews);
    EXPECT_GT(timing::drive_resistance(valley, ns_pf, spice::Edge::rise, 0.1e-9, 0.15e-12), 0);
    expect_contains(resistance(valley, 0.05e-12), "drive resistance");
}

TEST(TimingDriveResistance, BadInputFails)
{
    const std::vector<double> loads{0.01, 0.1, 0.2};
    const liberty::Timing sound = made_up_arc(loads, {0.2, 0.3, 0.5}, {0.1, 0.2, 0.3});
    EXPECT_GT(timing::drive_resistance(sound, ns_pf, spice::Edge::rise, 0.1e-9, 0.05e-12), 0);

    // a missing table, and the slew table is not the delay table
    expect_contains(error_of([&] { timing::drive_resistance(sound, ns_pf, spice::Edge::fall, 0.1e-9, 0.05e-12); }),
                    "no cell_fall table");

    // a non-finite value, also where no read reaches
    for (const double bad : {not_a_number, infinity, -infinity}) {
        const liberty::Timing garbled = made_up_arc(loads, {0.2, 0.3, bad}, {0.1, 0.2, 0.3});
        expect_contains(
            error_of([&] { timing::drive_resistance(garbled, ns_pf, spice::Edge::rise, 0.1e-9, 0.05e-12); }),
            "cell_rise holds");
        expect_contains(error_of([&] { timing::drive_resistance(sound, ns_pf, spice::Edge::rise, bad, 0.05e-12); }),
                        "input slew");
        expect_contains(error_of([&] { timing::drive_resistance(sound, ns_pf, spice::Edge::rise, 0.1e-9, bad); }),
                        "total capacitance");
    }
    expect_contains(error_of([&] { timing::drive_resistance(sound, ns_pf, spice::Edge::rise, 0.1e-9, 0); }),
                    "total capacitance");

    // bad units
    for (const double bad : {not_a_number, infinity, 0.0, -1e-9}) {
        EXPECT_THROW(timing::drive_resistance(sound, {bad, 1e-12}, spice::Edge::rise, 0.1e-9, 0.05e-12), timing::Error)
            << bad;
        EXPECT_THROW(timing::drive_resistance(sound, {1e-9, bad}, spice::Edge::rise, 0.1e-9, 0.05e-12), timing::Error)
            << bad;
    }

    // one load only, and an input slew outside the grid
    const liberty::Timing single = made_up_arc({0.1}, {0.3}, {0.2});
    expect_contains(error_of([&] { timing::drive_resistance(single, ns_pf, spice::Edge::rise, 0.1e-9, 0.05e-12); }),
                    "needs two loads");
    expect_contains(error_of([&] { timing::drive_resistance(sound, ns_pf, spice::Edge::rise, 1.1e-9, 0.05e-12); }),
                    "input_net_transition");
}

TEST(TimingThevenin, FitByHand)
{
    // R = 1 kOhm and C = 0.05 pF, tau = 50 ps. A ramp of one tau reaches e^-1 at its end, so 50% and
    // 80% are crossed after it, at tau (ln 2 + ln(e - 1)) and tau (ln 5 + ln(e - 1)), and 20% inside it,
    // at x tau with x + e^-x = 1.2
    const double tau = 50e-12;
    double x = 0.7;
    for (int step = 0; step < 20; ++step)
        x -= (x + std::exp(-x) - 1.2) / (1 - std::exp(-x));
    const double log_e_1 = std::log(std::exp(1.0) - 1);
    const double span = tau * (std::log(5.0) + log_e_1 - x);
    const double delay_s = 300e-12;
    const spice::Thresholds thresholds = timing::measurement_thresholds(kit_thresholds);

    const timing::TheveninSource source =
        timing::fit_thevenin(delay_s, span, 1000, 0.05e-12, spice::Edge::rise, thresholds, 1.2);
    EXPECT_NEAR(source.driver.ramp_seconds, tau, 1e-9 * tau);
    EXPECT_NEAR(source.start_s, delay_s - tau * (std::log(2.0) + log_e_1), 1e-9 * delay_s);
    EXPECT_EQ(source.driver.source_ohm, 1000);
    EXPECT_EQ(source.driver.volts, 1.2);

    // a step spans 20-80% in tau ln 4 = 69.31 ps, and so does every ramp up to 0.464 tau
    // (0.8 x + e^-x = 1), whose 20% crossing lies after its end. Just above it the ramp is short
    const double step_span = tau * std::log(4.0);
    const timing::TheveninSource near_step =
        timing::fit_thevenin(delay_s, step_span * (1 + 1e-3), 1000, 0.05e-12, spice::Edge::rise, thresholds, 1.2);
    EXPECT_GT(near_step.driver.ramp_seconds, 0.46 * tau);
    EXPECT_LT(near_step.driver.ramp_seconds, tau);
    expect_contains(error_of([&] {
                        timing::fit_thevenin(delay_s, step_span * (1 - 1e-3), 1000, 0.05e-12, spice::Edge::rise,
                                             thresholds, 1.2);
                    }),
                    "faster than a step");
}

TEST(TimingThevenin, LoneCapacitorReproducesDelayAndSlew)
{
    // the kit's thresholds, and rise at 55% with 20-80% slews, fall at 40% with 30-70% slews and a
    // derate of 0.5. A falling output is measured as the rising progress of its swing, at 100 minus
    // each threshold
    const liberty::Thresholds unequal{50, 50, 55, 40, 20, 30, 80, 70, 0.5};
    struct Case {
        liberty::Thresholds header;
        spice::Edge edge;
        spice::Thresholds rising;
    };
    const std::vector<Case> cases{
        {kit_thresholds, spice::Edge::rise, {50, 50, 50, 50, 20, 80, 20, 80, 1}},
        {kit_thresholds, spice::Edge::fall, {50, 50, 50, 50, 20, 80, 20, 80, 1}},
        {unequal, spice::Edge::rise, {50, 50, 55, 55, 20, 80, 20, 80, 0.5}},
        {unequal, spice::Edge::fall, {50, 50, 60, 60, 30, 70, 30, 70, 0.5}},
    };
    for (const auto& test_case : cases)
        for (const double slew_s : {0.2e-9, 0.6e-9, 2e-9}) {
            const std::string label = spice::edge_name(test_case.edge) + " derate "
                                      + std::to_string(test_case.header.slew_derate) + " slew "
                                      + std::to_string(slew_s);
            const spice::Thresholds thresholds = timing::measurement_thresholds(test_case.header);
            const double delay_s = 0.25e-9;
            const timing::TheveninSource source =
                timing::fit_thevenin(delay_s, slew_s * test_case.header.slew_derate, 1500, 0.02e-12, test_case.edge,
                                     thresholds, 1.2);
            const LoneTiming lone = lone_timing(0.02e-12, source, test_case.rising);
            EXPECT_NEAR(lone.delay_s, delay_s, 1e-3 * delay_s) << label;
            EXPECT_NEAR(lone.slew_s, slew_s, 1e-3 * slew_s) << label;
        }
}

TEST(TimingThevenin, BadInputFails)
{
    const spice::Thresholds thresholds = timing::measurement_thresholds(kit_thresholds);
    auto fit = [&](double delay_s, double slew_s, double source_ohm, double load_f, double volts) {
        return error_of([&] {
            timing::fit_thevenin(delay_s, slew_s, source_ohm, load_f, spice::Edge::rise, thresholds, volts);
        });
    };
    for (const double bad : {not_a_number, infinity, 0.0, -1.0}) {
        expect_contains(fit(0.3e-9, bad, 1000, 0.05e-12, 1.2), "the slew");
        expect_contains(fit(0.3e-9, 0.2e-9, bad, 0.05e-12, 1.2), "drive resistance");
        expect_contains(fit(0.3e-9, 0.2e-9, 1000, bad, 1.2), "the load");
        expect_contains(fit(0.3e-9, 0.2e-9, 1000, 0.05e-12, bad), "swing");
    }
    for (const double bad : {not_a_number, infinity, -infinity})
        expect_contains(fit(bad, 0.2e-9, 1000, 0.05e-12, 1.2), "delay");

    // the thevenin_source chain: Ceff, the swing, the resistance and garbled thresholds
    const timing::CeffResult ceff{0.05e-12, 1, 0.3e-9, 0.3e-9};
    for (const double bad : {not_a_number, infinity, 0.0, -1.0}) {
        expect_contains(error_of([&] {
                            timing::thevenin_source({bad, 1, 0.3e-9, 0.3e-9}, 1000, spice::Edge::rise, kit_thresholds,
                                                    1.2);
                        }),
                        "Ceff");
        expect_contains(error_of([&] { timing::thevenin_source(ceff, 1000, spice::Edge::rise, kit_thresholds, bad); }),
                        "swing");
        expect_contains(error_of([&] { timing::thevenin_source(ceff, bad, spice::Edge::rise, kit_thresholds, 1.2); }),
                        "drive resistance");
    }
    liberty::Thresholds garbled = kit_thresholds;
    garbled.slew_upper_rise = not_a_number;
    EXPECT_THROW(timing::thevenin_source(ceff, 1000, spice::Edge::rise, garbled, 1.2), timing::Error);
    EXPECT_NO_THROW(timing::thevenin_source(ceff, 1000, spice::Edge::rise, kit_thresholds, 1.2));
}

TEST(TimingCeff, AtOrBelowTotalOnCiNets)
{
    if (std::getenv("PDK_ROOT") == nullptr)
        FAIL() << "PDK_ROOT is not set, so the installed kit cannot be read";
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const double last_load_f = 0.3e-12;

    const CiNet* shortest = nullptr;
    const CiNet* longest = nullptr;
    const std::vector<CiNet> nets = ci_nets();
    for (const auto& net : nets) {
        if (total_f(net.pi) > last_load_f)
            continue;
        if (shortest == nullptr || net.length_um < shortest->length_um)
            shortest = &net;
        if (longest == nullptr || net.length_um > longest->length_um)
            longest = &net;
    }
    ASSERT_NE(shortest, nullptr);

    int in_range = 0;
    for (const auto& net : nets) {
        const liberty::Timing& arc = clock_arc(library, net.driver_cell);
        for (const spice::Edge edge : {spice::Edge::rise, spice::Edge::fall}) {
            const std::string label = net.name + " " + spice::edge_name(edge);
            const double source_ohm = timing::drive_resistance(arc, units, edge, 0.1e-9, total_f(net.pi));
            if (total_f(net.pi) > last_load_f) {
                expect_contains(error_of([&] {
                                    timing::effective_capacitance(arc, units, edge, 0.1e-9, net.pi,
                                                                  library.thresholds(), source_ohm);
                                }),
                                "outside its grid");
                continue;
            }
            const timing::CeffResult result =
                timing::effective_capacitance(arc, units, edge, 0.1e-9, net.pi, library.thresholds(), source_ohm);
            EXPECT_LE(result.ceff_f, total_f(net.pi)) << label;
            EXPECT_GE(result.ceff_f, net.pi.c_near_f) << label;
            EXPECT_GE(result.iterations, 1) << label;
            ++in_range;
            if (&net == shortest || &net == longest)
                std::printf("%s, %.1f um, %s: Ceff %.6g F of total %.6g F, ratio %.6f, %d iterations\n",
                            net.name.c_str(), net.length_um, spice::edge_name(edge).c_str(), result.ceff_f,
                            total_f(net.pi), result.ceff_f / total_f(net.pi), result.iterations);
        }
    }
    EXPECT_GT(in_range, 0);
}

TEST(TimingCeff, TotalAsResistanceVanishes)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");
    const double source_ohm = timing::drive_resistance(arc, units, spice::Edge::rise, 0.1e-9, 120e-15);
    auto ceff = [&](const rc::Pi& pi) {
        return timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, pi, library.thresholds(),
                                             source_ohm);
    };

    // no resistance: the pi model is one capacitor, which charges as Ceff does. The pi model's
    // response and the closed form of the ramp take different roads, so they meet to rounding only
    for (const rc::Pi& pi : {rc::Pi{120e-15, 0, 0}, rc::Pi{30e-15, 0, 90e-15}}) {
        const timing::CeffResult bare = ceff(pi);
        EXPECT_NEAR(bare.ceff_f, 120e-15, 1e-12 * 120e-15) << pi.c_far_f;
        EXPECT_EQ(bare.iterations, 1) << pi.c_far_f;
    }

    // a milliohm against a ramp of tens of ps leaves C_far R / ramp of order 1e-15 of the total
    const timing::CeffResult tiny = ceff({30e-15, 1e-3, 90e-15});
    EXPECT_NEAR(tiny.ceff_f, 120e-15, 1e-3 * 120e-15);
    EXPECT_LE(tiny.ceff_f, 120e-15);

    // a larger resistance shields more of the far capacitor
    const timing::CeffResult shielded = ceff({30e-15, 5000, 90e-15});
    EXPECT_LT(shielded.ceff_f, tiny.ceff_f);
    EXPECT_GT(shielded.ceff_f, 30e-15);
}

TEST(TimingCeff, ReadsAtCeffAreTheTables)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dlhq_1");
    const rc::Pi pi{10e-15, 3000, 60e-15};
    const double source_ohm = timing::drive_resistance(arc, units, spice::Edge::fall, 0.2e-9, total_f(pi));
    const timing::CeffResult result =
        timing::effective_capacitance(arc, units, spice::Edge::fall, 0.2e-9, pi, library.thresholds(), source_ohm);
    EXPECT_DOUBLE_EQ(result.delay_s, arc.table("cell_fall")->lookup(0.2, result.ceff_f * 1e12) * 1e-9);
    EXPECT_DOUBLE_EQ(result.slew_s, arc.table("fall_transition")->lookup(0.2, result.ceff_f * 1e12) * 1e-9);
}

TEST(TimingCeff, ChargesMatchAtConvergence)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const std::vector<rc::Pi> pis{{5e-15, 50, 10e-15}, {20e-15, 2000, 150e-15}, {40e-15, 6000, 200e-15}};
    int ramp_bound = 0;
    int slew_bound = 0;
    for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"})
        for (const spice::Edge edge : {spice::Edge::rise, spice::Edge::fall})
            for (const auto& pi : pis) {
                const std::string label = cell + " " + spice::edge_name(edge) + " into " + std::to_string(total_f(pi));
                const liberty::Timing& arc = clock_arc(library, cell);
                const double source_ohm = timing::drive_resistance(arc, units, edge, 0.1e-9, total_f(pi));
                const timing::CeffResult ceff =
                    timing::effective_capacitance(arc, units, edge, 0.1e-9, pi, library.thresholds(), source_ohm);
                const ChargePair charges = charges_at(ceff, pi, source_ohm, edge, library.thresholds());
                EXPECT_NEAR(charges.pi_c, charges.ceff_c, 1e-3 * charges.ceff_c) << label;
                ++(charges.ramp_bound ? ramp_bound : slew_bound);
            }


    // unequal thresholds on both edges, with a derate of 0.5. The second table's delay slope of
    // 8.66 ns/pF gives about 6 kOhm, whose step is slow against its slews, so the window is 1.4 ramps
    const liberty::Thresholds unequal{50, 50, 55, 40, 20, 30, 80, 70, 0.5};
    const rc::Pi pi{5e-15, 1000, 40e-15};
    const std::vector<std::vector<double>> delays{{0.1, 0.15, 0.25}, {0.1, 0.88, 1.746}};
    const std::vector<std::vector<double>> slews{{0.1, 0.2, 0.35}, {0.8, 0.9, 1.1}};
    for (std::size_t table = 0; table < delays.size(); ++table) {
        for (const spice::Edge edge : {spice::Edge::rise, spice::Edge::fall}) {
            const std::string label = "table " + std::to_string(table + 1) + " " + spice::edge_name(edge);
            const liberty::Timing arc = made_up_arc({0.01, 0.1, 0.2}, delays[table], slews[table], edge);
            const double source_ohm = timing::drive_resistance(arc, ns_pf, edge, 0.1e-9, total_f(pi));
            const timing::CeffResult ceff =
                timing::effective_capacitance(arc, ns_pf, edge, 0.1e-9, pi, unequal, source_ohm);
            EXPECT_LE(ceff.ceff_f, 45e-15) << label;
            EXPECT_GE(ceff.ceff_f, 5e-15) << label;
            const ChargePair charges = charges_at(ceff, pi, source_ohm, edge, unequal);
            EXPECT_NEAR(charges.pi_c, charges.ceff_c, 1e-3 * charges.ceff_c) << label;
            ++(charges.ramp_bound ? ramp_bound : slew_bound);

            const timing::TheveninSource source = timing::thevenin_source(ceff, source_ohm, edge, unequal, 1.2);
            const spice::Thresholds rising = edge == spice::Edge::rise
                                                 ? spice::Thresholds{50, 50, 55, 55, 20, 80, 20, 80, 0.5}
                                                 : spice::Thresholds{50, 50, 60, 60, 30, 70, 30, 70, 0.5};
            const LoneTiming lone = lone_timing(ceff.ceff_f, source, rising);
            EXPECT_NEAR(lone.delay_s, ceff.delay_s, 1e-3 * ceff.delay_s) << label;
            EXPECT_NEAR(lone.slew_s, ceff.slew_s, 1e-3 * ceff.slew_s) << label;
        }
    }

    // the window's two bounds each take their turn
    EXPECT_GT(ramp_bound, 0);
    EXPECT_GT(slew_bound, 0);
}

TEST(TimingCeff, LoadOutsideTheGridFails)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");
    auto ceff = [&](double input_slew_s, const rc::Pi& pi) {
        return timing::effective_capacitance(arc, units, spice::Edge::rise, input_slew_s, pi, library.thresholds(),
                                             1000);
    };

    // the last index is 0.3 pF and the first 0.001 pF
    const std::string past = error_of([&] { ceff(0.1e-9, {0.301e-12, 0, 0}); });
    expect_contains(past, "cell_rise read at total_output_net_capacitance 0.30");
    expect_contains(past, "outside its grid from 0.001 to 0.29999");
    expect_contains(past, "not extrapolated");

    const timing::CeffResult at_first = ceff(0.1e-9, {0.001e-12, 0, 0});
    EXPECT_NEAR(at_first.ceff_f, 0.001e-12, 1e-12 * 0.001e-12);
    expect_contains(error_of([&] { ceff(0.1e-9, {0.0009e-12, 0, 0}); }), "outside its grid");

    // the input slew axis runs from 0.0186 to 2.5074 ns
    expect_contains(error_of([&] { ceff(2.6e-9, {0.1e-12, 0, 0}); }), "input_net_transition");
    expect_contains(error_of([&] { ceff(0.018e-9, {0.1e-12, 0, 0}); }), "input_net_transition");
}

TEST(TimingCeff, TotalAtTheLastLoadPasses)
{
    // one capacitor at the table's last load of 0.3 pF, read there
    const liberty::Library& library = own_library();
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");
    const timing::CeffResult at_last = timing::effective_capacitance(
        arc, timing::table_units(library), spice::Edge::rise, 0.1e-9, {0.3e-12, 0, 0}, library.thresholds(), 1000);
    EXPECT_NEAR(at_last.ceff_f, 0.3e-12, 1e-12 * 0.3e-12);
}

TEST(TimingCeff, SwingingTableFails)
{
    // the slew drops from 0.6 to 0.05 ns between 0.05 and 0.07 pF, and the delay with it, so a source
    // resistance is given rather than read from the delay's slope. From 0.11 pF the short window gives
    // Ceff 0.033 pF, whose long window gives 0.088 pF, and the iterates keep alternating between about
    // 0.032 and 0.088 pF
    const liberty::Library library = liberty::read_liberty_file(project_path("tests/cases/liberty_ceff_swing.lib"));
    const liberty::Timing& arc = clock_arc(library, "swing");
    const std::string message = error_of([&] {
        timing::effective_capacitance(arc, timing::table_units(library), spice::Edge::rise, 0.1e-9,
                                      {10e-15, 2000, 100e-15}, library.thresholds(), 200);
    });
    expect_contains(message, "did not settle to 0.1% within 50 iterations");
}

TEST(TimingCeff, CountLimitJustBelowTheNeedFails)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");
    const rc::Pi pi{15e-15, 4000, 120e-15};
    const double source_ohm = timing::drive_resistance(arc, units, spice::Edge::rise, 0.1e-9, total_f(pi));
    auto ceff = [&](int max_iterations) {
        return timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, pi, library.thresholds(),
                                             source_ohm, max_iterations);
    };

    const timing::CeffResult result = ceff(50);
    ASSERT_GE(result.iterations, 2);
    const timing::CeffResult again = ceff(result.iterations);
    EXPECT_EQ(again.ceff_f, result.ceff_f);
    expect_contains(error_of([&] { ceff(result.iterations - 1); }), "did not settle");
    expect_contains(error_of([&] { ceff(0); }), "at least one iteration");
    expect_contains(error_of([&] { ceff(-1); }), "at least one iteration");
}

TEST(TimingCeff, NonFiniteInputFails)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");
    auto ceff = [&](const rc::Pi& pi, double input_slew_s, double source_ohm = 1000) {
        return error_of([&] {
            timing::effective_capacitance(arc, units, spice::Edge::rise, input_slew_s, pi, library.thresholds(),
                                          source_ohm);
        });
    };

    for (const double bad : {not_a_number, infinity, -infinity}) {
        expect_contains(ceff({bad, 100, 50e-15}, 0.1e-9), "near capacitance");
        expect_contains(ceff({10e-15, bad, 50e-15}, 0.1e-9), "resistance");
        expect_contains(ceff({10e-15, 100, bad}, 0.1e-9), "far capacitance");
        expect_contains(ceff({10e-15, 100, 50e-15}, bad), "input slew");
    }
    expect_contains(ceff({0, 0, 0}, 0.1e-9), "total capacitance");
    expect_contains(ceff({-1e-15, 100, 50e-15}, 0.1e-9), "near capacitance");

    // a source resistance that is not finite and positive; a milliohm is still a source
    for (const double bad : {not_a_number, infinity, -infinity, 0.0, -1.0})
        expect_contains(ceff({10e-15, 100, 50e-15}, 0.1e-9, bad), "drive resistance");
    EXPECT_NO_THROW(timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, {10e-15, 100, 50e-15},
                                                  library.thresholds(), 1e-3));

    // a non-finite value in either table, also where no read reaches, the other table sound
    const std::vector<double> loads{0.001, 0.2, 0.3};
    auto made_up_ceff = [&](const liberty::Timing& arc) {
        return error_of([&] {
            timing::effective_capacitance(arc, ns_pf, spice::Edge::rise, 0.1e-9, {10e-15, 100, 50e-15},
                                          kit_thresholds, 1000);
        });
    };
    for (const double bad : {not_a_number, infinity, -infinity}) {
        expect_contains(made_up_ceff(made_up_arc(loads, {0.1, 0.2, bad}, {0.05, 0.4, 0.5})), "cell_rise holds");
        expect_contains(made_up_ceff(made_up_arc(loads, {0.1, 0.2, 0.3}, {0.05, 0.4, bad})), "rise_transition holds");
    }

    // a value at or below zero where it is read
    for (const double bad : {0.0, -0.1}) {
        expect_contains(made_up_ceff(made_up_arc(loads, {bad, bad, 0.3}, {0.05, 0.4, 0.5})), "not finite and positive");
        expect_contains(made_up_ceff(made_up_arc(loads, {0.1, 0.2, 0.3}, {bad, bad, 0.5})), "not finite and positive");
    }

    // a missing table, garbled thresholds and units
    const liberty::Timing sound = made_up_arc(loads, {0.1, 0.2, 0.3}, {0.05, 0.4, 0.5});
    EXPECT_NO_THROW(timing::effective_capacitance(sound, ns_pf, spice::Edge::rise, 0.1e-9, {10e-15, 100, 50e-15},
                                                  kit_thresholds, 1000));
    expect_contains(error_of([&] {
                        timing::effective_capacitance(sound, ns_pf, spice::Edge::fall, 0.1e-9, {10e-15, 100, 50e-15},
                                                      kit_thresholds, 1000);
                    }),
                    "no cell_fall table");
    liberty::Timing no_slews = sound;
    no_slews.tables.erase("rise_transition");
    expect_contains(error_of([&] {
                        timing::effective_capacitance(no_slews, ns_pf, spice::Edge::rise, 0.1e-9,
                                                      {10e-15, 100, 50e-15}, kit_thresholds, 1000);
                    }),
                    "no rise_transition table");
    for (const double bad : {not_a_number, infinity}) {
        liberty::Thresholds garbled = kit_thresholds;
        garbled.output_rise = bad;
        EXPECT_THROW(timing::effective_capacitance(sound, ns_pf, spice::Edge::rise, 0.1e-9, {10e-15, 100, 50e-15},
                                                   garbled, 1000),
                     timing::Error);
        garbled = kit_thresholds;
        garbled.slew_derate = bad;
        EXPECT_THROW(timing::effective_capacitance(sound, ns_pf, spice::Edge::rise, 0.1e-9, {10e-15, 100, 50e-15},
                                                   garbled, 1000),
                     timing::Error);
        EXPECT_THROW(timing::effective_capacitance(sound, {bad, 1e-12}, spice::Edge::rise, 0.1e-9,
                                                   {10e-15, 100, 50e-15}, kit_thresholds, 1000),
                     timing::Error);
        EXPECT_THROW(timing::effective_capacitance(sound, {1e-9, bad}, spice::Edge::rise, 0.1e-9,
                                                   {10e-15, 100, 50e-15}, kit_thresholds, 1000),
                     timing::Error);
    }
}

TEST(TimingThevenin, LoneCeffReproducesTheTables)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const spice::Thresholds thresholds = timing::measurement_thresholds(library.thresholds());
    const double volts = library.nom_voltage.value();

    const std::vector<rc::Pi> pis{{5e-15, 50, 10e-15}, {20e-15, 2000, 150e-15}, {40e-15, 6000, 200e-15}};
    for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"})
        for (const spice::Edge edge : {spice::Edge::rise, spice::Edge::fall})
            for (const double input_slew_s : {0.0186e-9, 0.5e-9})
                for (const auto& pi : pis) {
                    const std::string label = cell + " " + spice::edge_name(edge) + " at "
                                              + std::to_string(input_slew_s) + " s into "
                                              + std::to_string(total_f(pi)) + " F";
                    const liberty::Timing& arc = clock_arc(library, cell);
                    const double source_ohm = timing::drive_resistance(arc, units, edge, input_slew_s, total_f(pi));
                    const timing::CeffResult ceff = timing::effective_capacitance(
                        arc, units, edge, input_slew_s, pi, library.thresholds(), source_ohm);
                    const timing::TheveninSource source =
                        timing::thevenin_source(ceff, source_ohm, edge, library.thresholds(), volts);

                    // the kit's thresholds are symmetric, so a fall is measured on the rising response as it is
                    const LoneTiming lone = lone_timing(ceff.ceff_f, source, thresholds);
                    EXPECT_NEAR(lone.delay_s, ceff.delay_s, 1e-3 * ceff.delay_s) << label;
                    EXPECT_NEAR(lone.slew_s, ceff.slew_s, 1e-3 * ceff.slew_s) << label;
                }
}

TEST(TimingUnits, MissingOrBadUnitFails)
{
    const timing::TableUnits units = timing::table_units(own_library());
    EXPECT_DOUBLE_EQ(units.time_s, 1e-9);
    EXPECT_DOUBLE_EQ(units.capacitance_f, 1e-12);

    liberty::Library library = own_library();
    library.units.capacitance.reset();
    expect_contains(error_of([&] { timing::table_units(library); }), "no capacitance unit");
    library = own_library();
    library.units.time.reset();
    expect_contains(error_of([&] { timing::table_units(library); }), "no time unit");
    library = own_library();
    library.units.time->si = not_a_number;
    expect_contains(error_of([&] { timing::table_units(library); }), "the time unit");
}
