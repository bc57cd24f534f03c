#include "timing/predict.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <string>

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

const liberty::Library& own_library()
{
    static const liberty::Library library =
        liberty::read_liberty_file(project_path("liberty/blocknetcap_typ_1p20V_25C.lib"));
    return library;
}

const liberty::Timing& clock_arc(const std::string& cell_name)
{
    for (const auto& arc : own_library().cell(cell_name)->pin("Q")->timings)
        if (arc.timing_type == "rising_edge")
            return arc;
    throw std::runtime_error(cell_name + "/Q has no rising_edge arc");
}

double receiver_f() { return own_library().cell("sg13g2_dfrbp_1")->pin("D")->capacitance.value() * 1e-12; }

// minimum-width Metal1 without neighbours at the library's temperature
rc::Ladder metal1_ladder(double length_um, int sections = 16)
{
    const rc::Wire wire{"Metal1", 0.16, length_um, {}};
    const rc::PerLength per_length = rc::per_length_at(wire, project_path("tables"), std::string(bnc::kit::default_kit),
                                                       own_library().nom_temperature.value());
    return {per_length.r_ohm_per_um * length_um, per_length.c_f_per_um * length_um, receiver_f(), sections};
}

const timing::TableUnits ns_pf{1e-9, 1e-12};
const double volts = 1.2;

}

TEST(TimingPredict, NoWireResistanceGivesTheTables)
{
    // with R = 0 the ladder is one capacitor, so Ceff is the total and the Thevenin source into it
    // crosses at the table's delay and spans the table's slew
    for (const auto* cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"})
        for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
            rc::Ladder ladder = metal1_ladder(400);
            ladder.r_ohm = 0;
            const auto prediction = timing::predict_wire_end(clock_arc(cell), ns_pf, edge, 0.135e-9, ladder,
                                                             own_library().thresholds(), volts);
            const auto table = timing::arc_timing(clock_arc(cell), ns_pf, edge, 0.135e-9, ladder.c_f + ladder.receiver_f);
            EXPECT_NEAR(prediction.delay_s / table.delay_s, 1, 1e-3) << cell;
            EXPECT_NEAR(prediction.slew_s / table.slew_s, 1, 1e-3) << cell;
            EXPECT_NEAR(prediction.wire_delay_s, 0, 1e-3 * table.delay_s) << cell;
        }
}

TEST(TimingPredict, EdgesReadTheirOwnTables)
{
    // the two edges of sg13g2_dfrbp_1 differ by more than 5% at this point, so a swap shows
    rc::Ladder ladder = metal1_ladder(400);
    ladder.r_ohm = 0;
    const auto& arc = clock_arc("sg13g2_dfrbp_1");
    const double load = ladder.c_f + ladder.receiver_f;
    const auto rise_table = timing::arc_timing(arc, ns_pf, spice::Edge::rise, 0.135e-9, load);
    const auto fall_table = timing::arc_timing(arc, ns_pf, spice::Edge::fall, 0.135e-9, load);
    ASSERT_GT(std::abs(rise_table.delay_s - fall_table.delay_s), 0.05 * std::min(rise_table.delay_s, fall_table.delay_s));

    const auto rise = timing::predict_wire_end(arc, ns_pf, spice::Edge::rise, 0.135e-9, ladder, own_library().thresholds(),
                                               volts);
    const auto fall = timing::predict_wire_end(arc, ns_pf, spice::Edge::fall, 0.135e-9, ladder, own_library().thresholds(),
                                               volts);
    EXPECT_NEAR(rise.delay_s / rise_table.delay_s, 1, 1e-3);
    EXPECT_NEAR(fall.delay_s / fall_table.delay_s, 1, 1e-3);
}

TEST(TimingPredict, WireDelayByHand)
{
    // 1.5 mm of minimum-width Metal1 behind sg13g2_dfrbp_1: the far end lags the driving point by
    // about the ladder's Elmore time R (C/2 + C_receiver), and the driving point with the whole
    // ladder lags a lone Ceff by about ln 2 R_source (C_total - Ceff), a step's share. The sum must
    // hold the predicted wire delay within 25%, which a factor of 2 in the wire delay breaks; the
    // second term is the smaller, so a factor of 2 in it alone stays inside
    const rc::Ladder ladder = metal1_ladder(1500);
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        const auto prediction = timing::predict_wire_end(clock_arc("sg13g2_dfrbp_1"), ns_pf, edge, 0.5e-9, ladder,
                                                         own_library().thresholds(), volts);
        const double elmore = ladder.r_ohm * (ladder.c_f / 2 + ladder.receiver_f);
        const double total = ladder.c_f + ladder.receiver_f;
        const double shielded = std::log(2.0) * prediction.source.driver.source_ohm * (total - prediction.ceff.ceff_f);
        const double hand = elmore + shielded;
        std::printf("%s: wire delay %.2f ps, Elmore %.2f ps, shielding %.2f ps, ratio %.3f\n",
                    spice::edge_name(edge).c_str(), prediction.wire_delay_s * 1e12, elmore * 1e12, shielded * 1e12,
                    prediction.wire_delay_s / hand);
        EXPECT_GT(elmore, 50e-12);
        EXPECT_GT(prediction.wire_delay_s, 0.75 * hand) << spice::edge_name(edge);
        EXPECT_LT(prediction.wire_delay_s, 1.25 * hand) << spice::edge_name(edge);
    }
}

TEST(TimingPredict, MirroredThresholds)
{
    const spice::Thresholds uneven{50, 45, 55, 40, 20, 80, 10, 70, 1};
    const auto mirror = timing::mirrored_for_fall(uneven);
    EXPECT_DOUBLE_EQ(mirror.input_rise_pct, 55);
    EXPECT_DOUBLE_EQ(mirror.output_rise_pct, 60);
    EXPECT_DOUBLE_EQ(mirror.slew_lower_rise_pct, 30);
    EXPECT_DOUBLE_EQ(mirror.slew_upper_rise_pct, 90);
}

TEST(TimingPredict, FailuresOfThePartsThrow)
{
    const auto& arc = clock_arc("sg13g2_dfrbp_1");
    rc::Ladder ladder = metal1_ladder(400);
    ladder.r_ohm = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(timing::predict_wire_end(arc, ns_pf, spice::Edge::rise, 0.135e-9, ladder, own_library().thresholds(),
                                          volts),
                 timing::Error);

    // 0.31 pF lies past the table's last load of 0.3 pF
    ladder = metal1_ladder(400);
    ladder.c_f = 0.31e-12;
    ladder.r_ohm = 0;
    EXPECT_THROW(timing::predict_wire_end(arc, ns_pf, spice::Edge::rise, 0.135e-9, ladder, own_library().thresholds(),
                                          volts),
                 timing::Error);
    ladder = metal1_ladder(400);
    EXPECT_THROW(timing::predict_wire_end(arc, ns_pf, spice::Edge::rise, 0.135e-9, ladder, own_library().thresholds(),
                                          0),
                 timing::Error);
}

TEST(TimingPredict, LinearDriverBias)
{
    // tables that are exactly a 100 ps ramp behind 3 kOhm into a lone load, starting 100 ps after the
    // clock: ln 2 times the delay slope takes about half the resistance, and the long Metal1 wire's far
    // end comes out early and fast, while the fit given the true resistance is exact
    const double ramp_s = 100e-12;
    const double source_ohm = 3000;
    const double start_s = 100e-12;
    const std::vector<double> loads{0.001, 0.005, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};
    std::vector<double> delays;
    std::vector<double> slews;
    for (int row = 0; row < 2; ++row)
        for (const double load : loads) {
            const double tau_s = source_ohm * load * 1e-12;
            delays.push_back((start_s + timing::ramp_rc_crossing(ramp_s, tau_s, 0.5)) * 1e9);
            slews.push_back((timing::ramp_rc_crossing(ramp_s, tau_s, 0.8) - timing::ramp_rc_crossing(ramp_s, tau_s, 0.2))
                            * 1e9);
        }
    liberty::Timing arc;
    arc.related_pin = "CLK";
    arc.timing_type = "rising_edge";
    for (const auto& [type, values] : {std::pair<std::string, std::vector<double>>{"cell_rise", delays},
                                       {"rise_transition", slews}}) {
        liberty::Table table;
        table.type = type;
        table.template_name = "made_up";
        table.axes = {{"input_net_transition", {0.01, 1}}, {"total_output_net_capacitance", loads}};
        table.values = values;
        table.where = "made_up:1";
        arc.tables.emplace(type, table);
    }
    const liberty::Thresholds header{50, 50, 50, 50, 20, 20, 80, 80, 1};
    const spice::Thresholds thresholds = timing::measurement_thresholds(header);

    const rc::Ladder ladder{2379.8, 278.27e-15, 1.72e-15, 16};
    const rc::LinearDriver exact{volts, ramp_s, source_ohm};
    const spice::Timing far =
        rc::wire_end_timing(rc::ladder_response(ladder, exact, rc::response_times(ladder, exact)), exact, thresholds);
    const double exact_delay_s = start_s + far.output_time;

    const auto prediction =
        timing::predict_wire_end(arc, ns_pf, spice::Edge::rise, 0.1e-9, ladder, header, volts);
    std::printf("drive resistance %.1f ohm; wire end %.2f ps and %.2f ps against %.2f ps and %.2f ps exact\n",
                prediction.source_ohm, prediction.delay_s * 1e12, prediction.slew_s * 1e12, exact_delay_s * 1e12,
                far.slew * 1e12);
    EXPECT_NEAR(prediction.source_ohm / source_ohm, 0.48, 0.01);
    EXPECT_LT(prediction.slew_s, 0.85 * far.slew);
    EXPECT_LT(prediction.delay_s, 0.97 * exact_delay_s);

    // the same chain given the true resistance; the tables are read between their loads, so the fitted
    // ramp is not the 100 ps one, but the far end is within 1%
    const rc::Pi pi = rc::pi_model(rc::ladder_moments(ladder));
    const auto ceff = timing::effective_capacitance(arc, ns_pf, spice::Edge::rise, 0.1e-9, pi, header, source_ohm);
    const auto source = timing::thevenin_source(ceff, source_ohm, spice::Edge::rise, header, volts);
    const spice::Timing fitted = rc::wire_end_timing(
        rc::ladder_response(ladder, source.driver, rc::response_times(ladder, source.driver)), source.driver, thresholds);
    std::printf("with %.0f ohm: wire end %.2f ps and %.2f ps\n", source_ohm, (source.start_s + fitted.output_time) * 1e12,
                fitted.slew * 1e12);
    EXPECT_NEAR(source.start_s + fitted.output_time, exact_delay_s, 0.01 * exact_delay_s);
    EXPECT_NEAR(fitted.slew, far.slew, 0.01 * far.slew);
}
