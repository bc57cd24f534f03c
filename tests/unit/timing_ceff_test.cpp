#include "timing/ceff.hpp"

#include <gtest/gtest.h>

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
    // near end held at the ramp through no source resistance, so the charge is C_near v_near + C_far v_far
    const rc::Pi pi{20e-15, 1500, 80e-15};
    const rc::LinearDriver driver{1.2, 300e-12, 0};
    const std::vector<double> times{0, 30e-12, 150e-12, 300e-12, 450e-12, 900e-12};
    const rc::Response response = rc::pi_response(pi, 0, driver, times);
    for (std::size_t k = 0; k < times.size(); ++k) {
        const double expected = pi.c_near_f * response.near[k] + pi.c_far_f * response.far[k];
        EXPECT_NEAR(timing::pi_ramp_charge(pi, driver.volts, driver.ramp_seconds, times[k]), expected,
                    1e-9 * total_f(pi) * driver.volts)
            << "at " << times[k];
    }
}

TEST(TimingPiCharge, MatchedCapacitanceInClosedForm)
{
    // up to the 50% point of a ramp of 2 tau, x = 1: Ceff = C_near + C_far (1 - (1 - e^-1)) = C_near + C_far / e
    const rc::Pi pi{20e-15, 1000, 100e-15};
    EXPECT_NEAR(timing::charge_matched_capacitance(pi, 2 * 1000 * 100e-15, 0.5), 20e-15 + 100e-15 * std::exp(-1.0),
                1e-27);

    // without resistance every capacitor takes the ramp
    EXPECT_DOUBLE_EQ(timing::charge_matched_capacitance({20e-15, 0, 100e-15}, 1e-10, 0.5), 120e-15);

    expect_contains(error_of([&] { timing::charge_matched_capacitance(pi, 1e-10, 0); }), "outside (0, 1]");
    expect_contains(error_of([&] { timing::charge_matched_capacitance(pi, 0, 0.5); }), "ramp length");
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
            if (total_f(net.pi) > last_load_f) {
                expect_contains(error_of([&] {
                                    timing::effective_capacitance(arc, units, edge, 0.1e-9, net.pi,
                                                                  library.thresholds());
                                }),
                                "outside its grid");
                continue;
            }
            const timing::CeffResult result =
                timing::effective_capacitance(arc, units, edge, 0.1e-9, net.pi, library.thresholds());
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

    // no resistance: the far capacitor follows the ramp, so Ceff is the total
    const timing::CeffResult bare =
        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, {30e-15, 0, 90e-15}, library.thresholds());
    EXPECT_DOUBLE_EQ(bare.ceff_f, 120e-15);
    EXPECT_EQ(bare.iterations, 1);

    // a milliohm against a ramp of hundreds of ps leaves C_far R / ramp of order 1e-13 of the total
    const timing::CeffResult tiny = timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9,
                                                                  {30e-15, 1e-3, 90e-15}, library.thresholds());
    EXPECT_NEAR(tiny.ceff_f, 120e-15, 1e-3 * 120e-15);
    EXPECT_LE(tiny.ceff_f, 120e-15);

    // a larger resistance shields more of the far capacitor
    const timing::CeffResult shielded = timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9,
                                                                      {30e-15, 5000, 90e-15}, library.thresholds());
    EXPECT_LT(shielded.ceff_f, tiny.ceff_f);
}

TEST(TimingCeff, ReadsAtCeffAreTheTables)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dlhq_1");
    const timing::CeffResult result = timing::effective_capacitance(arc, units, spice::Edge::fall, 0.2e-9,
                                                                    {10e-15, 3000, 60e-15}, library.thresholds());
    EXPECT_DOUBLE_EQ(result.delay_s, arc.table("cell_fall")->lookup(0.2, result.ceff_f * 1e12) * 1e-9);
    EXPECT_DOUBLE_EQ(result.slew_s, arc.table("fall_transition")->lookup(0.2, result.ceff_f * 1e12) * 1e-9);
}

TEST(TimingCeff, LoadOutsideTheGridFails)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");

    // the last index is 0.3 pF and the first 0.001 pF
    const timing::CeffResult at_last =
        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, {0.3e-12, 0, 0}, library.thresholds());
    EXPECT_DOUBLE_EQ(at_last.ceff_f, 0.3e-12);
    const std::string past = error_of([&] {
        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, {0.301e-12, 0, 0}, library.thresholds());
    });
    expect_contains(past, "cell_rise read at total_output_net_capacitance 0.30");
    expect_contains(past, "outside its grid from 0.001 to 0.29999");
    expect_contains(past, "not extrapolated");

    timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, {0.001e-12, 0, 0}, library.thresholds());
    expect_contains(error_of([&] {
                        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, {0.0009e-12, 0, 0},
                                                      library.thresholds());
                    }),
                    "outside its grid");

    // the input slew axis runs from 0.0186 to 2.5074 ns
    expect_contains(error_of([&] {
                        timing::effective_capacitance(arc, units, spice::Edge::rise, 2.6e-9, {0.1e-12, 0, 0},
                                                      library.thresholds());
                    }),
                    "input_net_transition");
}

TEST(TimingCeff, SwingingTableFails)
{
    // the slew drops from 0.6 to 0.05 ns between 0.05 and 0.07 pF; from 0.11 pF a ramp of 0.083 ns
    // gives Ceff 0.0197 pF, whose ramp of 1 ns gives 0.0733 pF, and so on
    const liberty::Library library = liberty::read_liberty_file(project_path("tests/cases/liberty_ceff_swing.lib"));
    const liberty::Timing& arc = clock_arc(library, "swing");
    const std::string message = error_of([&] {
        timing::effective_capacitance(arc, timing::table_units(library), spice::Edge::rise, 0.1e-9,
                                      {10e-15, 2000, 100e-15}, library.thresholds());
    });
    expect_contains(message, "did not settle to 0.1% within 50 iterations");
}

TEST(TimingCeff, CountLimitJustBelowTheNeedFails)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");
    const rc::Pi pi{15e-15, 4000, 120e-15};

    const timing::CeffResult result =
        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, pi, library.thresholds());
    ASSERT_GE(result.iterations, 2);
    const timing::CeffResult again =
        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, pi, library.thresholds(), result.iterations);
    EXPECT_EQ(again.ceff_f, result.ceff_f);
    expect_contains(error_of([&] {
                        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, pi, library.thresholds(),
                                                      result.iterations - 1);
                    }),
                    "did not settle");
    expect_contains(error_of([&] {
                        timing::effective_capacitance(arc, units, spice::Edge::rise, 0.1e-9, pi, library.thresholds(), 0);
                    }),
                    "at least one iteration");
}

TEST(TimingCeff, NonFiniteInputFails)
{
    const liberty::Library& library = own_library();
    const timing::TableUnits units = timing::table_units(library);
    const liberty::Timing& arc = clock_arc(library, "sg13g2_dfrbp_1");
    auto ceff = [&](const rc::Pi& pi, double input_slew_s) {
        return error_of([&] {
            timing::effective_capacitance(arc, units, spice::Edge::rise, input_slew_s, pi, library.thresholds());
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

    // a non-finite value in either table, also where no read reaches, the other table sound
    const std::vector<double> loads{0.001, 0.2, 0.3};
    auto made_up_ceff = [&](const liberty::Timing& arc) {
        return error_of([&] {
            timing::effective_capacitance(arc, ns_pf, spice::Edge::rise, 0.1e-9, {10e-15, 100, 50e-15},
                                          kit_thresholds);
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

    // a missing table and garbled thresholds
    const liberty::Timing sound = made_up_arc(loads, {0.1, 0.3}, {0.05, 0.5});
    expect_contains(error_of([&] {
                        timing::effective_capacitance(sound, ns_pf, spice::Edge::fall, 0.1e-9, {10e-15, 100, 50e-15},
                                                      kit_thresholds);
                    }),
                    "no cell_fall table");
    liberty::Thresholds garbled = kit_thresholds;
    garbled.output_rise = not_a_number;
    EXPECT_THROW(timing::effective_capacitance(sound, ns_pf, spice::Edge::rise, 0.1e-9, {10e-15, 100, 50e-15}, garbled),
                 timing::Error);
    EXPECT_THROW(timing::effective_capacitance(sound, {not_a_number, 1e-12}, spice::Edge::rise, 0.1e-9,
                                               {10e-15, 100, 50e-15}, kit_thresholds),
                 timing::Error);
}

TEST(TimingThevenin, ResistanceFromTheSlewSlope)
{
    // the slew grows by ln 4 ns per pF, the step's 20-80% time of 1 kOhm: R = 1000 ohm
    const std::vector<double> loads{0.01, 0.1};
    const double ln4 = std::log(4.0);
    const liberty::Timing arc = made_up_arc(loads, {0.2, 0.3}, {0.3, 0.3 + 0.09 * ln4});
    const timing::CeffResult ceff{0.05e-12, 1, 0, 0};
    const timing::TheveninSource source =
        timing::thevenin_source(arc, ns_pf, spice::Edge::rise, 0.1e-9, ceff, kit_thresholds, 1.2);
    EXPECT_NEAR(source.driver.source_ohm, 1000, 1e-9);
    EXPECT_EQ(source.driver.volts, 1.2);

    // tau = 50 ps against a slew of 355.5 ps: the ramp is shorter than the bare ramp of 355.5 / 0.6 ps,
    // and its 50% crossing into Ceff lands on the delay of 0.2 + 0.04 / 0.09 * 0.1 ns
    const double slew_s = (0.3 + 0.04 * ln4) * 1e-9;
    EXPECT_GT(source.driver.ramp_seconds, 0);
    EXPECT_LT(source.driver.ramp_seconds, slew_s / 0.6);
    EXPECT_NEAR(source.start_s + timing::ramp_rc_crossing(source.driver.ramp_seconds, 50e-12, 0.5),
                (0.2 + 0.04 / 0.09 * 0.1) * 1e-9, 1e-21);
    EXPECT_NEAR(timing::ramp_rc_crossing(source.driver.ramp_seconds, 50e-12, 0.8)
                    - timing::ramp_rc_crossing(source.driver.ramp_seconds, 50e-12, 0.2),
                slew_s, 1e-12 * slew_s);
}

TEST(TimingThevenin, SlewBelowTheStepFails)
{
    // R = 1 kOhm and Ceff = 0.05 pF: a step spans 20-80% in 50 ps ln 4 = 69.31 ps, so the slew at Ceff,
    // s + 0.04 ln 4 ns, must start from s at or above 0.01 ln 4 = 0.013863 ns
    const std::vector<double> loads{0.01, 0.1};
    const double ln4 = std::log(4.0);
    const timing::CeffResult ceff{0.05e-12, 1, 0, 0};
    const liberty::Timing slow = made_up_arc(loads, {0.2, 0.3}, {0.0139, 0.0139 + 0.09 * ln4});
    const timing::TheveninSource near_step =
        timing::thevenin_source(slow, ns_pf, spice::Edge::rise, 0.1e-9, ceff, kit_thresholds, 1.2);
    EXPECT_NEAR(near_step.driver.source_ohm, 1000, 1e-9);
    const double ramp_s = near_step.driver.ramp_seconds;
    EXPECT_GT(ramp_s, 0);
    EXPECT_LT(ramp_s, 50e-12);
    EXPECT_NEAR(timing::ramp_rc_crossing(ramp_s, 50e-12, 0.8) - timing::ramp_rc_crossing(ramp_s, 50e-12, 0.2),
                (0.0139 + 0.04 * ln4) * 1e-9, 1e-12 * 0.07e-9);

    const liberty::Timing fast = made_up_arc(loads, {0.2, 0.3}, {0.0138, 0.0138 + 0.09 * ln4});
    expect_contains(error_of([&] {
                        timing::thevenin_source(fast, ns_pf, spice::Edge::rise, 0.1e-9, ceff, kit_thresholds, 1.2);
                    }),
                    "faster than a step");

    // a slew that falls with load gives no resistance
    const liberty::Timing falling = made_up_arc(loads, {0.2, 0.3}, {0.5, 0.4});
    expect_contains(error_of([&] {
                        timing::thevenin_source(falling, ns_pf, spice::Edge::rise, 0.1e-9, ceff, kit_thresholds, 1.2);
                    }),
                    "drive resistance");
}

TEST(TimingThevenin, ResistanceFromTheIntervalOfCeff)
{
    // slew slopes of 1 and 3 kOhm ln 4 over the two intervals, in both orders
    const double ln4 = std::log(4.0);
    const std::vector<double> loads{0.01, 0.1, 0.2};
    const liberty::Timing rising = made_up_arc(loads, {1, 1, 1}, {0.5, 0.5 + 0.09 * ln4, 0.5 + 0.39 * ln4});
    const liberty::Timing falling = made_up_arc(loads, {1, 1, 1}, {0.5, 0.5 + 0.27 * ln4, 0.5 + 0.37 * ln4});
    auto resistance = [&](const liberty::Timing& arc, double ceff_f) {
        return timing::thevenin_source(arc, ns_pf, spice::Edge::rise, 0.1e-9, {ceff_f, 1, 0, 0}, kit_thresholds, 1.2)
            .driver.source_ohm;
    };
    EXPECT_NEAR(resistance(rising, 0.05e-12), 1000, 1e-9);
    EXPECT_NEAR(resistance(rising, 0.15e-12), 3000, 1e-9);
    EXPECT_NEAR(resistance(falling, 0.05e-12), 3000, 1e-9);
    EXPECT_NEAR(resistance(falling, 0.15e-12), 1000, 1e-9);

    // a grid point takes the interval above it, the last point the last interval
    EXPECT_NEAR(resistance(rising, 0.1e-12), 3000, 1e-9);
    EXPECT_NEAR(resistance(rising, 0.2e-12), 3000, 1e-9);
    EXPECT_NEAR(resistance(rising, 0.01e-12), 1000, 1e-9);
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
                    const timing::CeffResult ceff =
                        timing::effective_capacitance(arc, units, edge, input_slew_s, pi, library.thresholds());
                    const timing::TheveninSource source =
                        timing::thevenin_source(arc, units, edge, input_slew_s, ceff, library.thresholds(), volts);

                    // one node of Ceff behind the source, measured by the reference runs' code
                    const rc::Ladder lone{0, ceff.ceff_f, 0, 1};
                    const rc::Response response =
                        rc::ladder_response(lone, source.driver, rc::response_times(lone, source.driver));
                    const spice::Timing measured = rc::wire_end_timing(response, source.driver, thresholds);
                    const double delay_s = source.start_s + measured.output_time;
                    EXPECT_NEAR(delay_s, ceff.delay_s, 1e-3 * ceff.delay_s) << label;
                    EXPECT_NEAR(measured.slew, ceff.slew_s, 1e-3 * ceff.slew_s) << label;
                }
}

TEST(TimingThevenin, UnequalThresholdsOnBothEdges)
{
    // rise at 55% with 20-80% slews, fall at 40% with 30-70% slews, derate 0.5. A falling output is
    // measured as the rising progress of its swing, at 100 minus each threshold
    const liberty::Thresholds header{50, 50, 55, 40, 20, 30, 80, 70, 0.5};
    const std::vector<double> loads{0.01, 0.1, 0.2};
    const rc::Pi pi{5e-15, 1000, 40e-15};
    for (const spice::Edge edge : {spice::Edge::rise, spice::Edge::fall}) {
        const bool rise = edge == spice::Edge::rise;
        const liberty::Timing arc = made_up_arc(loads, {0.1, 0.15, 0.25}, {0.1, 0.2, 0.35}, edge);
        const timing::CeffResult ceff = timing::effective_capacitance(arc, ns_pf, edge, 0.1e-9, pi, header);
        EXPECT_LE(ceff.ceff_f, 45e-15);
        EXPECT_GE(ceff.ceff_f, 5e-15);

        // the ramp of the table's slew puts the same charge into Ceff and into the pi model up to
        // 55% on a rise and 60% of the swing on a fall
        const double covered = rise ? 0.55 : 0.6;
        const double ramp_s = ceff.slew_s * 0.5 / (rise ? 0.6 : 0.4);
        EXPECT_NEAR(timing::pi_ramp_charge(pi, 1, ramp_s, covered * ramp_s), ceff.ceff_f * covered,
                    1e-3 * ceff.ceff_f * covered);

        const timing::TheveninSource source = timing::thevenin_source(arc, ns_pf, edge, 0.1e-9, ceff, header, 1.2);
        const spice::Thresholds measured_at =
            rise ? spice::Thresholds{50, 50, 55, 55, 20, 80, 20, 80, 0.5} : spice::Thresholds{50, 50, 60, 60, 30, 70, 30, 70, 0.5};
        const rc::Ladder lone{0, ceff.ceff_f, 0, 1};
        const rc::Response response = rc::ladder_response(lone, source.driver, rc::response_times(lone, source.driver));
        const spice::Timing measured = rc::wire_end_timing(response, source.driver, measured_at);
        EXPECT_NEAR(source.start_s + measured.output_time, ceff.delay_s, 1e-3 * ceff.delay_s) << spice::edge_name(edge);
        EXPECT_NEAR(measured.slew, ceff.slew_s, 1e-3 * ceff.slew_s) << spice::edge_name(edge);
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

TEST(TimingThevenin, BadInputFails)
{
    const double ln4 = std::log(4.0);
    const liberty::Timing arc = made_up_arc({0.01, 0.1}, {0.2, 0.3}, {0.3, 0.3 + 0.09 * ln4});
    for (const double bad : {not_a_number, infinity, 0.0, -1.0}) {
        expect_contains(error_of([&] {
                            timing::thevenin_source(arc, ns_pf, spice::Edge::rise, 0.1e-9, {bad, 1, 0, 0},
                                                    kit_thresholds, 1.2);
                        }),
                        "Ceff");
        expect_contains(error_of([&] {
                            timing::thevenin_source(arc, ns_pf, spice::Edge::rise, 0.1e-9, {0.05e-12, 1, 0, 0},
                                                    kit_thresholds, bad);
                        }),
                        "swing");
    }
    expect_contains(error_of([&] {
                        timing::thevenin_source(arc, ns_pf, spice::Edge::rise, 0.1e-9, {0.2e-12, 1, 0, 0},
                                                kit_thresholds, 1.2);
                    }),
                    "outside its grid");
}
