#include "rc/net.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <limits>
#include <string>

#include "kit/itf.hpp"

namespace rc = bnc::rc;

namespace {

std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

std::filesystem::path case_path(const std::string& name) { return project_path("tests/cases/" + name); }

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const rc::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was thrown";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

std::string nets_error(const std::string& name)
{
    return error_of([&] { rc::read_nets(case_path(name)); });
}

rc::Wire wire(double width_um, std::optional<double> spacing_um = std::nullopt, const std::string& layer = "Metal2")
{
    return rc::Wire{layer, width_um, 100.0, spacing_um};
}

double table_af(double width_um, std::optional<double> spacing_um, const std::string& file = "rc_table_small.csv")
{
    return rc::table_capacitance(wire(width_um, spacing_um), case_path(file)).c_f_per_um * 1e18;
}

std::string table_error(double width_um, std::optional<double> spacing_um, const std::string& file = "rc_table_small.csv")
{
    return error_of([&] { rc::table_capacitance(wire(width_um, spacing_um), case_path(file)); });
}

const std::string kit_name(bnc::kit::default_kit);

void require_kit()
{
    if (std::getenv("PDK_ROOT") == nullptr)
        FAIL() << "PDK_ROOT is not set, so the installed kit cannot be read";
}

}

TEST(RcNets, ReadsEveryNet)
{
    const auto nets = rc::read_nets(case_path("nets_small.toml"));
    ASSERT_EQ(nets.size(), 3u);

    EXPECT_EQ(nets[0].name, "q_metal2");
    EXPECT_EQ(nets[0].line, 3);
    EXPECT_EQ(nets[0].driver_cell, "sg13g2_dfrbp_1");
    EXPECT_EQ(nets[0].driver_pin, "Q");
    EXPECT_EQ(nets[0].receiver_cell, "sg13g2_dfrbp_1");
    EXPECT_EQ(nets[0].receiver_pin, "D");
    EXPECT_EQ(nets[0].wire.layer, "Metal2");
    EXPECT_EQ(nets[0].wire.width_um, 0.2);
    EXPECT_EQ(nets[0].wire.length_um, 100.0);
    ASSERT_TRUE(nets[0].wire.spacing_um.has_value());
    EXPECT_EQ(*nets[0].wire.spacing_um, 0.21);

    EXPECT_EQ(nets[1].name, "q_topmetal1");
    EXPECT_EQ(nets[1].line, 12);
    EXPECT_EQ(nets[1].driver_cell, "sg13g2_dlhq_1");
    EXPECT_EQ(nets[1].wire.width_um, 1.64);
    EXPECT_FALSE(nets[1].wire.spacing_um.has_value());

    // whole numbers are sizes too
    EXPECT_EQ(nets[2].driver_pin, "Q_N");
    EXPECT_EQ(nets[2].receiver_cell, "sg13g2_dlhq_1");
    EXPECT_EQ(nets[2].wire.width_um, 1.0);
    EXPECT_EQ(nets[2].wire.length_um, 250.0);
}

TEST(RcNets, GarbledFilesNameTheFileAndTheNet)
{
    expect_contains(nets_error("nets_missing_key.toml"), "nets_missing_key.toml:3: net 'q1': no key 'length_um'");
    expect_contains(nets_error("nets_unknown_key.toml"), "nets_unknown_key.toml:10: net 'q1': unknown key 'spacing'");
    expect_contains(nets_error("nets_wrong_type.toml"),
                    "nets_wrong_type.toml:7: net 'q1': key 'width_um' must be a number, not a string");
    expect_contains(nets_error("nets_zero_width.toml"),
                    "nets_zero_width.toml:7: net 'q1': key 'width_um' is 0, which is not positive");
    expect_contains(nets_error("nets_negative_spacing.toml"),
                    "nets_negative_spacing.toml:10: net 'q1': key 'spacing_um' is -0.21, which is not positive");
    expect_contains(nets_error("nets_infinite_length.toml"),
                    "nets_infinite_length.toml:8: net 'q1': key 'length_um' is not finite");
    expect_contains(nets_error("nets_name_twice.toml"),
                    "nets_name_twice.toml:19: net 'q1': the name is used already by the net at line 3");
    expect_contains(nets_error("nets_driver_no_pin.toml"),
                    "nets_driver_no_pin.toml:5: net 'q1': key 'driver' is 'sg13g2_dfrbp_1', which must read CELL/PIN");
    expect_contains(nets_error("nets_receiver_two_slashes.toml"),
                    "nets_receiver_two_slashes.toml:9: net 'q1': key 'receiver' is 'sg13g2_dfrbp_1/D/X'");
    expect_contains(nets_error("nets_empty.toml"), "nets_empty.toml: the file has no [[net]] table");
    expect_contains(nets_error("nets_garbled.toml"), "nets_garbled.toml:7: not valid TOML");
    expect_contains(nets_error("nets_unknown_table.toml"), "nets_unknown_table.toml:11: unknown top-level key 'cell'");
    expect_contains(nets_error("no_such.toml"), "no_such.toml: cannot open the net file");
}

TEST(RcTable, PointOnTheGridEqualsItsRow)
{
    const auto farad = [](double width_um, std::optional<double> spacing_um) {
        return rc::table_capacitance(wire(width_um, spacing_um), case_path("rc_table_small.csv")).c_f_per_um;
    };
    EXPECT_EQ(farad(0.4, 0.42), 215.0 * 1e-18);
    EXPECT_EQ(farad(0.2, 0.21), 260.0 * 1e-18);
    EXPECT_EQ(farad(1.0, 0.21), 330.0 * 1e-18);
    EXPECT_EQ(farad(0.2, 1.05), 150.0 * 1e-18);
    EXPECT_EQ(farad(1.0, 1.05), 190.0 * 1e-18);
    EXPECT_EQ(farad(0.4, std::nullopt), 90.0 * 1e-18);
    EXPECT_EQ(farad(1.0, std::nullopt), 150.0 * 1e-18);
    EXPECT_TRUE(rc::table_capacitance(wire(0.4, 0.42), case_path("rc_table_small.csv")).note.empty());
}

TEST(RcTable, OffTheGridInBothAxes)
{
    // w 0.3 is half way from 0.2 to 0.4, s 0.35 two thirds of the way from 0.21 to 0.42:
    // (260 + 2 * 200) / 3 = 220 at w 0.2, (280 + 2 * 215) / 3 = 236.6667 at w 0.4, mean 228.3333 aF/um
    EXPECT_NEAR(table_af(0.3, 0.35), 228.33333333, 1e-6);
    EXPECT_NEAR(table_af(0.3, std::nullopt), 80.0, 1e-9);
}

TEST(RcTable, LastIntervalOfEachAxis)
{
    // w 0.7 and s 0.735 lie half way in the last interval of each axis: (215 + 160 + 250 + 190) / 4
    EXPECT_NEAR(table_af(0.7, 0.735), 203.75, 1e-9);
    // last width interval only, s 0.21 on the grid: (280 + 330) / 2
    EXPECT_NEAR(table_af(0.7, 0.21), 305.0, 1e-9);
    // last spacing interval only, w 0.2 on the grid: (200 + 150) / 2
    EXPECT_NEAR(table_af(0.2, 0.735), 175.0, 1e-9);
    EXPECT_NEAR(table_af(0.7, std::nullopt), 120.0, 1e-9);
}

TEST(RcTable, JustPastEachEdgeFails)
{
    const double below = -std::numeric_limits<double>::infinity();
    const double above = std::numeric_limits<double>::infinity();
    expect_contains(table_error(std::nextafter(0.2, below), 0.42), "the width lies outside the widths 0.2 to 1 um");
    expect_contains(table_error(std::nextafter(1.0, above), 0.42), "the width lies outside the widths 0.2 to 1 um");
    expect_contains(table_error(0.4, std::nextafter(0.21, below)), "the spacing lies outside the spacings 0.21 to 1.05 um");
    expect_contains(table_error(0.4, std::nextafter(1.05, above)), "the spacing lies outside the spacings 0.21 to 1.05 um");
    expect_contains(table_error(std::nextafter(0.2, below), std::nullopt), "the width lies outside");
    expect_contains(table_error(std::nextafter(1.0, above), std::nullopt), "rc_table_small.csv");
}

TEST(RcTable, GridThatIsNotFull)
{
    // the gap leaves widths 0.2 and 0.4 whole, so the point between them is unchanged
    const auto inside = rc::table_capacitance(wire(0.3, 0.35), case_path("rc_table_gap.csv"));
    EXPECT_EQ(inside.c_f_per_um * 1e18, table_af(0.3, 0.35));
    expect_contains(inside.note, "do not form a full grid (no row at width 1 spacing 0.21)");

    // between 0.4 and 1.0 the spacing must lie within what both widths hold
    EXPECT_EQ(table_af(0.7, 0.5, "rc_table_gap.csv"), table_af(0.7, 0.5));
    const std::string past = table_error(0.7, 0.3, "rc_table_gap.csv");
    expect_contains(past, "outside the spacings 0.42 to 1.05 um that");
    expect_contains(past, "holds at width 1 um");
    expect_contains(past, "do not form a full grid");
    EXPECT_EQ(table_af(0.4, 0.3, "rc_table_gap.csv"), table_af(0.4, 0.3));
}

TEST(RcTable, GarbledTablesFail)
{
    expect_contains(table_error(0.4, 0.42, "rc_table_twice.csv"),
                    "rc_table_twice.csv:10: the row repeats the width and spacing of");
    expect_contains(table_error(0.4, 0.42, "rc_table_other_layer.csv"),
                    "rc_table_other_layer.csv:9: a row of layer 'Metal3' in the table of Metal2");
    expect_contains(table_error(0.4, 0.42, "rc_table_total.csv"), "rc_table_total.csv:4: c_total_af_per_um 261.0000");
    expect_contains(table_error(0.4, 0.42, "rc_table_neighbours.csv"), "rc_table_neighbours.csv:4: neighbours is 1");
    expect_contains(table_error(0.4, 0.42, "rc_table_garbled.csv"), "rc_table_garbled.csv:7: c_ground_af_per_um 'ninety'");
    expect_contains(table_error(0.4, 0.42, "rc_table_nan.csv"), "rc_table_nan.csv:10: c_total_af_per_um 'nan'");
    expect_contains(table_error(0.4, 0.42, "no_such.csv"), "no_such.csv");
}

TEST(RcTable, WireThatIsNotPositiveFails)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_contains(table_error(0.0, 0.42), "width 0 um, which is not a positive number");
    expect_contains(table_error(nan, 0.42), "which is not a positive number");
    expect_contains(table_error(0.4, -0.42), "spacing -0.42 um, which is not a positive number");
    expect_contains(table_error(0.4, nan), "which is not a positive number");
    expect_contains(error_of([] { rc::table_capacitance(wire(0.4, 0.42, ""), case_path("rc_table_small.csv")); }),
                    "the wire has no layer");
}

TEST(RcPerLength, CommittedMetal2Rows)
{
    require_kit();
    const auto folder = project_path("tables");

    // ITF sheet resistance 0.088 ohm/sq over 0.2 um; the rows of tables/Metal2.csv at width 0.200
    const auto alone = rc::per_length(wire(0.2), folder, kit_name);
    EXPECT_NEAR(alone.r_ohm_per_um, 0.44, 1e-12);
    EXPECT_NEAR(alone.c_f_per_um, 71.2540e-18, 1e-24);
    EXPECT_TRUE(alone.note.empty());

    const auto packed = rc::per_length(wire(0.2, 0.21), folder, kit_name);
    EXPECT_NEAR(packed.r_ohm_per_um, 0.44, 1e-12);
    EXPECT_NEAR(packed.c_f_per_um, 263.9770e-18, 1e-24);
}

TEST(RcPerLength, TopMetal1AtItsRoutingWidth)
{
    require_kit();

    // 0.018 ohm/sq over 1.64 um; at 1.64 um the table holds spacings 1.5 (199.2920 aF/um) and 2.25
    // (157.1841 aF/um), and 1.64 lies 0.14 / 0.75 of the way: 199.2920 - 42.1079 * 0.186667 = 191.4319
    const auto result = rc::per_length(wire(1.64, 1.64, "TopMetal1"), project_path("tables"), kit_name);
    EXPECT_NEAR(result.r_ohm_per_um, 0.018 / 1.64, 1e-12);
    EXPECT_NEAR(result.c_f_per_um, 191.4319e-18, 1e-22);
}

TEST(RcPerLength, LayerKitOrWidthOutsideFails)
{
    require_kit();
    const auto folder = project_path("tables");
    expect_contains(error_of([&] { rc::per_length(wire(0.2, std::nullopt, "GatPoly"), folder, kit_name); }),
                    "GatPoly is not a routing metal");
    expect_contains(error_of([&] { rc::per_length(wire(0.2, std::nullopt, "Metal9"), folder, kit_name); }),
                    "Metal9 is not a routing metal");
    expect_contains(error_of([&] { rc::per_length(wire(0.2), folder, "nokit"); }), "unknown kit 'nokit'");

    // Metal2 is tabulated from its minimum 0.2 um to ten times it
    expect_contains(error_of([&] { rc::per_length(wire(0.19), folder, kit_name); }), "Metal2.csv");
    expect_contains(error_of([&] { rc::per_length(wire(2.001, 0.21), folder, kit_name); }), "the width lies outside");
    expect_contains(error_of([&] { rc::per_length(wire(0.2, 0.2), folder, kit_name); }), "the spacing lies outside");
    expect_contains(error_of([&] { rc::per_length(wire(0.2), case_path("no_such_folder"), kit_name); }),
                    "cannot read the per-length table");
}

TEST(RcPerLength, FormulaSourceSaysWhyItCannot)
{
    require_kit();
    const auto folder = project_path("tables");
    const auto packed = error_of([&] { rc::per_length(wire(0.2, 0.21), folder, kit_name, rc::CapacitanceSource::formula); });
    expect_contains(packed, "no fitted formula gives its capacitance");
    expect_contains(packed, "ground capacitance between two grounded neighbours");
    const auto alone = error_of([&] { rc::per_length(wire(0.2), folder, kit_name, rc::CapacitanceSource::formula); });
    expect_contains(alone, "no fitted formula gives its capacitance");
}

TEST(RcTemperature, CommittedCoefficients)
{
    const auto coefficients = rc::read_temperature_coefficients(project_path("tables") / rc::temperature_file);
    ASSERT_EQ(coefficients.size(), 7u);
    EXPECT_EQ(coefficients[0].layer, "Metal1");
    EXPECT_NEAR(coefficients[0].tc1_per_kelvin, 3400e-6, 1e-15);
    EXPECT_EQ(coefficients[0].reference_celsius, 27);
    EXPECT_EQ(coefficients[6].layer, "TopMetal2");
    EXPECT_NEAR(coefficients[6].tc1_per_kelvin, 3800e-6, 1e-15);
    EXPECT_EQ(coefficients[6].lowest_celsius, -40);
    EXPECT_EQ(coefficients[6].highest_celsius, 125);
}

TEST(RcTemperature, Metal2At125C)
{
    require_kit();
    const auto folder = project_path("tables");

    // 0.088 ohm/sq over 0.2 um is 0.44 ohm/um at 27 C; at 125 C, 0.44 * (1 + 3500e-6 * 98) = 0.44 * 1.343
    // = 0.59092 ohm/um, and C is that of the table
    const auto hot = rc::per_length_at(wire(0.2, 0.21), folder, kit_name, 125);
    EXPECT_NEAR(hot.r_ohm_per_um, 0.59092, 1e-12);
    EXPECT_EQ(hot.c_f_per_um, rc::per_length(wire(0.2, 0.21), folder, kit_name).c_f_per_um);

    // at the reference temperature nothing changes; at 25 C, 0.44 * (1 - 3500e-6 * 2) = 0.43692
    EXPECT_NEAR(rc::per_length_at(wire(0.2), folder, kit_name, 27).r_ohm_per_um, 0.44, 1e-12);
    EXPECT_NEAR(rc::per_length_at(wire(0.2), folder, kit_name, 25).r_ohm_per_um, 0.43692, 1e-12);
}

TEST(RcTemperature, JustPastTheRangeFails)
{
    const auto coefficients = rc::read_temperature_coefficients(project_path("tables") / rc::temperature_file);
    EXPECT_NEAR(rc::resistance_factor(coefficients, "TopMetal1", 125), 1 + 3700e-6 * 98, 1e-12);
    EXPECT_NEAR(rc::resistance_factor(coefficients, "TopMetal1", -40), 1 - 3700e-6 * 67, 1e-12);
    expect_contains(error_of([&] { rc::resistance_factor(coefficients, "TopMetal1", std::nextafter(125.0, 200.0)); }),
                    "lies outside -40 to 125 C");
    expect_contains(error_of([&] { rc::resistance_factor(coefficients, "TopMetal1", std::nextafter(-40.0, -100.0)); }),
                    "lies outside -40 to 125 C");
    expect_contains(error_of([&] { rc::resistance_factor(coefficients, "TopMetal1", std::nan("")); }), "lies outside");
    expect_contains(error_of([&] { rc::resistance_factor(coefficients, "GatPoly", 25); }),
                    "no temperature coefficient is given for GatPoly");
}

TEST(RcTemperature, GarbledFilesFail)
{
    const auto read = [](const std::string& name) {
        return error_of([&] { rc::read_temperature_coefficients(case_path(name)); });
    };
    expect_contains(read("rc_temperature_twice.csv"), "rc_temperature_twice.csv:5: layer Metal2 is given already at line 4");
    expect_contains(read("rc_temperature_garbled.csv"), "rc_temperature_garbled.csv:4: tc1_ppm_per_kelvin '35OO'");
    expect_contains(read("rc_temperature_range.csv"), "rc_temperature_range.csv:3: lowest_celsius is not below");
    expect_contains(read("rc_temperature_short.csv"), "rc_temperature_short.csv:3: expected 5 fields, found 4");
    expect_contains(read("no_such.csv"), "no_such.csv");
}
