#include "spice/pin_capacitance.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"

#include <gtest/gtest.h>

#include <cmath>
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

spice::Session& session()
{
    static spice::Session shared({SPICE_TEST_RUN_FOLDER, std::string(bnc::kit::default_kit)});
    return shared;
}

const spice::Thresholds kit_thresholds{50, 50, 50, 50, 20, 80, 20, 80, 1};
const std::string kit(bnc::kit::default_kit);
const std::string typical = "typ_1p20V_25C";

spice::PinSetup pin_setup(const std::string& cell, const std::string& pin)
{
    return {kit, cell, pin, typical, kit_thresholds, 0.0966, 1e-12};
}

}

TEST(PinCapacitance, ChargeOfARampAndOfPartWindows)
{
    // a current rising from 0 to 2 A over 2 s carries 2 C, and 0.25 C in its first half second
    const std::vector<double> time{0, 1, 2};
    const std::vector<double> current{0, 1, 2};
    EXPECT_DOUBLE_EQ(spice::charge(time, current, 0, 2), 2.0);
    EXPECT_DOUBLE_EQ(spice::charge(time, current, 0, 0.5), 0.125);
    EXPECT_DOUBLE_EQ(spice::charge(time, current, 1.5, 2), 0.875);
}

TEST(PinCapacitance, GarbledSamplesAndWindowsFail)
{
    const std::vector<double> time{0, 1, 2};
    const std::vector<double> current{0, 1, 2};
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(spice::charge(time, {0, 1}, 0, 1), spice::Error);
    EXPECT_THROW(spice::charge(time, current, 0, 2.001), spice::Error);
    EXPECT_THROW(spice::charge(time, current, -0.001, 1), spice::Error);
    EXPECT_THROW(spice::charge(time, current, 1, 1), spice::Error);
    EXPECT_THROW(spice::charge(time, {0, nan, 2}, 0, 2), spice::Error);
    EXPECT_THROW(spice::charge({0, 2, 1}, current, 0, 1), spice::Error);
}

TEST(PinCapacitance, OutputThatMovesPastItsLimitFails)
{
    // the first sample lies before the window and moves by more than the rest
    const std::vector<double> time{0, 1, 2, 3};
    const std::vector<double> wave{0.9, 0.0, 0.119, 0.05};
    EXPECT_NO_THROW(spice::check_output_still(time, wave, 1, 0.12, "Q"));
    EXPECT_THROW(spice::check_output_still(time, wave, 1, 0.118, "Q"), spice::Error);
    const std::vector<double> falling{0.0, 0.119, 0.05, 0.0};
    EXPECT_THROW(spice::check_output_still(time, falling, 0, 0.118, "Q"), spice::Error);
    EXPECT_THROW(spice::check_output_still(time, wave, 3.5, 0.12, "Q"), spice::Error);
    EXPECT_THROW(spice::check_output_still(time, {0, 1}, 0, 0.12, "Q"), spice::Error);
}

TEST(PinCapacitance, PlainCapacitorAgainstHandCalculation)
{
    const auto run = session().tran(spice::load_deck(project_path("tests/cases/spice_capacitor_charge.sp")),
                                    {"time", "vpin#branch"});
    std::vector<double> into = run.vectors.at("vpin#branch");
    for (auto& value : into)
        value = -value;
    const auto& time = run.vectors.at("time");
    EXPECT_NEAR(spice::charge(time, into, 0.5e-9, 3e-9) / 1.2, 10e-15, 1e-18);
    EXPECT_NEAR(spice::charge(time, into, 3e-9, 5e-9) / 1.2, -10e-15, 1e-18);
}

TEST(PinCapacitance, EveryInputOfTheSampleCells)
{
    for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"})
        for (const auto& pin : spice::fixture_inputs(cell)) {
            const auto measured = spice::measure_pin_capacitance(session(), pin_setup(cell, pin), spice::default_pin_template());
            std::cout << cell << " " << pin << " at " << typical << ": rise " << measured.rise_pf << " pF, fall "
                      << measured.fall_pf << " pF\n";
            // a gate input of a small cell carries a few femtofarad
            EXPECT_GT(measured.rise_pf, 0.0005);
            EXPECT_LT(measured.rise_pf, 0.01);
            EXPECT_GT(measured.fall_pf, 0.0005);
            EXPECT_LT(measured.fall_pf, 0.01);
        }
}

TEST(PinCapacitance, UnknownPinsCellsAndKitsFail)
{
    EXPECT_THROW(spice::pin_capacitance_deck(pin_setup("sg13g2_dfrbp_1", "Q"), spice::default_pin_template()), spice::Error);
    EXPECT_THROW(spice::pin_capacitance_deck(pin_setup("sg13g2_nothing_1", "D"), spice::default_pin_template()), spice::Error);
    auto wrong_kit = pin_setup("sg13g2_dlhq_1", "D");
    wrong_kit.kit = "nokit";
    EXPECT_THROW(spice::pin_capacitance_deck(wrong_kit, spice::default_pin_template()), spice::Error);
    auto no_slew = pin_setup("sg13g2_dlhq_1", "D");
    no_slew.slew_ns = 0;
    EXPECT_THROW(spice::pin_capacitance_deck(no_slew, spice::default_pin_template()), spice::Error);
}
