#include "kit/netlist.hpp"
#include "liberty/library.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <string>

namespace liberty = bnc::liberty;
namespace kit = bnc::kit;

namespace {

constexpr double tolerance = 1e-12;

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

const liberty::Library& small()
{
    static const liberty::Library library = liberty::read_liberty_file(case_path("liberty_small.lib"));
    return library;
}

const liberty::Timing& dff_clock_arc()
{
    return small().cell("dff")->pin("Q")->timings.at(0);
}

const liberty::Table& table(const liberty::Timing& timing, const std::string& type)
{
    const auto* found = timing.table(type);
    if (found == nullptr)
        throw std::runtime_error("no " + type + " in the timing group of line " + std::to_string(timing.line));
    return *found;
}

std::string read_error(const std::string& name)
{
    try {
        liberty::read_liberty_file(case_path(name));
    } catch (const liberty::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << name << " was read without an error";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

std::filesystem::path kit_liberty(const std::string& corner)
{
    if (std::getenv("PDK_ROOT") == nullptr)
        throw std::runtime_error("PDK_ROOT is not set, so the installed kit cannot be read");
    return kit::stdcell_liberty_path(std::string(kit::default_kit), corner);
}

}

TEST(LibertyReader, HeaderUnitsThresholdsAndNominals)
{
    const auto& library = small();
    EXPECT_EQ(library.name, "small");

    ASSERT_TRUE(library.units.time && library.units.capacitance && library.units.voltage && library.units.current
                && library.units.resistance && library.units.leakage_power);
    EXPECT_EQ(library.units.time->text, "1ns");
    EXPECT_DOUBLE_EQ(library.units.time->si, 1e-9);
    EXPECT_EQ(library.units.capacitance->text, "1,pf");
    EXPECT_DOUBLE_EQ(library.units.capacitance->si, 1e-12);
    EXPECT_DOUBLE_EQ(library.units.voltage->si, 1);
    EXPECT_DOUBLE_EQ(library.units.current->si, 1e-6);
    EXPECT_DOUBLE_EQ(library.units.resistance->si, 1e3);
    EXPECT_DOUBLE_EQ(library.units.leakage_power->si, 1e-12);

    // every threshold differs from its rise or fall partner, so a swap shows
    const auto thresholds = library.thresholds();
    EXPECT_EQ(thresholds.input_rise, 50);
    EXPECT_EQ(thresholds.input_fall, 45);
    EXPECT_EQ(thresholds.output_rise, 55);
    EXPECT_EQ(thresholds.output_fall, 40);
    EXPECT_EQ(thresholds.slew_lower_rise, 20);
    EXPECT_EQ(thresholds.slew_lower_fall, 30);
    EXPECT_EQ(thresholds.slew_upper_rise, 80);
    EXPECT_EQ(thresholds.slew_upper_fall, 70);
    EXPECT_EQ(thresholds.slew_derate, 0.5);
    EXPECT_EQ(library.nom_process, 1);
    EXPECT_EQ(library.nom_voltage, 1.2);
    EXPECT_EQ(library.nom_temperature, 25);
}

TEST(LibertyReader, MissingThresholdThrows)
{
    const auto library = liberty::read_liberty_file(case_path("liberty_no_thresholds.lib"));
    EXPECT_FALSE(library.units.time);
    try {
        library.thresholds();
        ADD_FAILURE() << "a library without thresholds gave them";
    } catch (const liberty::Error& error) {
        expect_contains(error.what(), "input_threshold_pct_rise");
    }
}

TEST(LibertyReader, GenericTreeKeepsUnknownGroupsAndJoinsContinuedStrings)
{
    const auto root = liberty::parse_liberty_file(case_path("liberty_small.lib"));
    EXPECT_EQ(root.type, "library");
    ASSERT_NE(root.attribute("comment"), nullptr);
    EXPECT_EQ(root.attribute("comment")->text(), "a quoted string that runs on over two lines");
    EXPECT_EQ(root.attribute("comment")->line, 4);

    const auto vendor = root.groups_of("vendor_group");
    ASSERT_EQ(vendor.size(), 1u);
    EXPECT_EQ(vendor.front()->name(), "anything");
    const auto* list = vendor.front()->attribute("vendor_list");
    ASSERT_NE(list, nullptr);
    EXPECT_TRUE(list->complex);
    ASSERT_EQ(list->values.size(), 3u);
    EXPECT_EQ(list->values[1].text, "two");
    EXPECT_TRUE(list->values[1].quoted);
    ASSERT_EQ(vendor.front()->groups_of("vendor_inner").size(), 1u);
    EXPECT_EQ(vendor.front()->groups_of("vendor_inner").front()->attribute("deeper")->text(), "yes");
}

TEST(LibertyReader, Templates)
{
    const auto& templates = small().templates;
    ASSERT_EQ(templates.size(), 4u) << "power_lut_template is not a delay template";
    const auto& delay = templates.at("delay_3x3");
    ASSERT_EQ(delay.variables.size(), 2u);
    EXPECT_EQ(delay.variables[0], "input_net_transition");
    EXPECT_EQ(delay.variables[1], "total_output_net_capacitance");
    ASSERT_TRUE(delay.indices[0] && delay.indices[1]);
    EXPECT_EQ(*delay.indices[1], (std::vector<double>{1, 2, 3}));
    EXPECT_EQ(templates.at("slew_3").variables.size(), 1u);
}

TEST(LibertyReader, CellsPinsAndStateGroups)
{
    const auto& library = small();
    ASSERT_EQ(library.cells.size(), 4u);

    const auto* dff = library.cell("dff");
    ASSERT_NE(dff, nullptr);
    EXPECT_TRUE(dff->sequential());
    std::vector<std::string> names;
    for (const auto& pin : dff->pins)
        names.push_back(pin.name);
    EXPECT_EQ(names, (std::vector<std::string>{"Q", "QN", "D", "CK", "RN"}));
    EXPECT_EQ(dff->pin("Q")->direction, "output");
    EXPECT_EQ(dff->pin("Q")->function, "IQ");
    EXPECT_FALSE(dff->pin("Q")->capacitance);
    EXPECT_EQ(dff->pin("D")->capacitance, 0.002);
    EXPECT_EQ(dff->pin("RN")->capacitance, 0.003);
    EXPECT_EQ(dff->attributes.at("area"), "10");

    ASSERT_EQ(dff->state_groups.size(), 1u);
    const auto& ff = dff->state_groups.front();
    EXPECT_EQ(ff.type, "ff");
    EXPECT_EQ(ff.variables, (std::vector<std::string>{"IQ", "IQN"}));
    EXPECT_EQ(ff.attributes.at("clocked_on"), "CK");
    EXPECT_EQ(ff.attributes.at("next_state"), "D");
    EXPECT_EQ(ff.attributes.at("clear"), "!RN");

    const auto* latch = library.cell("dlatch");
    ASSERT_NE(latch, nullptr);
    ASSERT_EQ(latch->state_groups.size(), 1u);
    EXPECT_EQ(latch->state_groups.front().type, "latch");
    EXPECT_EQ(latch->state_groups.front().attributes.at("enable"), "G");
    EXPECT_EQ(latch->state_groups.front().attributes.at("data_in"), "D");

    EXPECT_FALSE(library.cell("inv")->sequential());
    EXPECT_EQ(library.cell("nosuch"), nullptr);
}

TEST(LibertyReader, TimingGroups)
{
    const auto& q = *small().cell("dff")->pin("Q");
    ASSERT_EQ(q.timings.size(), 2u) << "internal_power is no timing group";

    const auto& clock = q.timings[0];
    EXPECT_EQ(clock.related_pin, "CK");
    EXPECT_EQ(clock.timing_type, "rising_edge");
    EXPECT_EQ(clock.timing_sense, "non_unate");
    EXPECT_EQ(clock.when, "");
    EXPECT_EQ(clock.tables.size(), 4u);
    EXPECT_EQ(table(clock, "cell_rise").template_name, "delay_3x3");

    const auto& clear = q.timings[1];
    EXPECT_EQ(clear.related_pin, "RN");
    EXPECT_EQ(clear.timing_type, "clear");
    EXPECT_EQ(clear.timing_sense, "positive_unate");
    EXPECT_EQ(clear.when, "!CK");
    EXPECT_EQ(clear.table("cell_rise"), nullptr);
    EXPECT_NE(clear.table("cell_fall"), nullptr);

    const auto& setup = small().cell("dff")->pin("D")->timings.at(0);
    EXPECT_EQ(setup.timing_type, "setup_rising");
    EXPECT_EQ(table(setup, "rise_constraint").axes.at(0).variable, "constrained_pin_transition");
}

TEST(LibertyReader, OwnIndexOverridesTemplate)
{
    const auto& rise = table(dff_clock_arc(), "cell_rise");
    ASSERT_EQ(rise.axes.size(), 2u);
    EXPECT_EQ(rise.axes[0].values, (std::vector<double>{0.1, 0.2, 0.4}));
    EXPECT_EQ(rise.axes[1].values, (std::vector<double>{0.01, 0.02, 0.05}));
    EXPECT_EQ(rise.values.size(), 9u);
    EXPECT_EQ(rise.at({2, 1}), 2.6);
    EXPECT_THROW(rise.at({3, 0}), liberty::Error);
    EXPECT_THROW(rise.at({0}), liberty::Error);
    expect_contains(rise.where, "liberty_small.lib:64");
}

TEST(LibertyReader, TableWithoutIndexTakesTemplates)
{
    const auto& fall = table(dff_clock_arc(), "cell_fall");
    ASSERT_EQ(fall.axes.size(), 2u);
    EXPECT_EQ(fall.axes[0].variable, "total_output_net_capacitance");
    EXPECT_EQ(fall.axes[0].values, (std::vector<double>{0.01, 0.05}));
    EXPECT_EQ(fall.axes[1].values, (std::vector<double>{0.1, 0.4}));
}

// cell_rise of dff, rows by input slew 0.1, 0.2, 0.4 and columns by load 0.01, 0.02, 0.05:
//   1.0 1.5 2.5
//   1.2 1.9 3.1
//   1.8 2.6 4.4
// With fractions f1 along the slew and f2 along the load, the value is
// (1-f1)(1-f2) y00 + f1 (1-f2) y10 + (1-f1) f2 y01 + f1 f2 y11.

TEST(LibertyLookup, GridPointsGiveTheTable)
{
    const auto& rise = table(dff_clock_arc(), "cell_rise");
    EXPECT_EQ(rise.lookup(0.1, 0.01), 1.0);
    EXPECT_EQ(rise.lookup(0.2, 0.02), 1.9);
    EXPECT_EQ(rise.lookup(0.4, 0.05), 4.4);
    EXPECT_EQ(rise.lookup(0.4, 0.01), 1.8);
    EXPECT_EQ(rise.lookup(0.1, 0.05), 2.5);
}

TEST(LibertyLookup, OffGridInBothAxes)
{
    const auto& rise = table(dff_clock_arc(), "cell_rise");
    // slew 0.125 (f1 0.25), load 0.018 (f2 0.8):
    // 0.75*0.2*1.0 + 0.25*0.2*1.2 + 0.75*0.8*1.5 + 0.25*0.8*1.9 = 0.15 + 0.06 + 0.9 + 0.38 = 1.49
    EXPECT_NEAR(rise.lookup(0.125, 0.018), 1.49, tolerance);
}

TEST(LibertyLookup, LastIntervalOfEachAxis)
{
    const auto& rise = table(dff_clock_arc(), "cell_rise");
    // slew 0.3 in its last interval (f1 0.5), load 0.015 (f2 0.5): (1.2 + 1.9 + 1.8 + 2.6) / 4 = 1.875
    EXPECT_NEAR(rise.lookup(0.3, 0.015), 1.875, tolerance);
    // slew 0.15 (f1 0.5), load 0.035 in its last interval (f2 0.5): (1.5 + 2.5 + 1.9 + 3.1) / 4 = 2.25
    EXPECT_NEAR(rise.lookup(0.15, 0.035), 2.25, tolerance);
    // both in the last interval, slew 0.25 (f1 0.25), load 0.044 (f2 0.8):
    // 0.75*0.2*1.9 + 0.25*0.2*2.6 + 0.75*0.8*3.1 + 0.25*0.8*4.4 = 0.285 + 0.13 + 1.86 + 0.88 = 3.155
    EXPECT_NEAR(rise.lookup(0.25, 0.044), 3.155, tolerance);
}

TEST(LibertyLookup, JustPastEachEdgeExtrapolatesTheEndInterval)
{
    const auto& rise = table(dff_clock_arc(), "cell_rise");
    // at load 0.015 the slew rows read 1.25, 1.55 and 2.2
    // slew 0.42 above the grid, f1 = (0.42 - 0.2) / 0.2 = 1.1: -0.1*1.55 + 1.1*2.2 = 2.265 (clamped: 2.2)
    EXPECT_NEAR(rise.lookup(0.42, 0.015), 2.265, tolerance);
    // slew 0.09 below the grid, f1 = -0.1: 1.1*1.25 - 0.1*1.55 = 1.22 (clamped: 1.25)
    EXPECT_NEAR(rise.lookup(0.09, 0.015), 1.22, tolerance);

    // at slew 0.15 (f1 0.5)
    // load 0.053 above the grid, f2 = (0.053 - 0.02) / 0.03 = 1.1:
    // rows -0.1*1.5 + 1.1*2.5 = 2.6 and -0.1*1.9 + 1.1*3.1 = 3.22, mean 2.91 (clamped: 2.8)
    EXPECT_NEAR(rise.lookup(0.15, 0.053), 2.91, tolerance);
    // load 0.009 below the grid, f2 = -0.1:
    // rows 1.1*1.0 - 0.1*1.5 = 0.95 and 1.1*1.2 - 0.1*1.9 = 1.13, mean 1.04 (clamped: 1.1)
    EXPECT_NEAR(rise.lookup(0.15, 0.009), 1.04, tolerance);

    // below both, f1 = f2 = -0.1: 1.21*1.0 - 0.11*1.2 - 0.11*1.5 + 0.01*1.9 = 0.932
    EXPECT_NEAR(rise.lookup(0.09, 0.009), 0.932, tolerance);
    // above both, f1 = f2 = 1.1: 0.01*1.9 - 0.11*2.6 - 0.11*3.1 + 1.21*4.4 = 4.716
    EXPECT_NEAR(rise.lookup(0.42, 0.053), 4.716, tolerance);
}

TEST(LibertyLookup, ArgumentsFollowTheVariableNames)
{
    // cell_fall's template puts the load first: rows by load 0.01, 0.05, columns by slew 0.1, 0.4
    //   2.0 2.6
    //   3.0 4.2
    // slew 0.25 (0.5 along the slew), load 0.02 (0.25 along the load):
    // 0.75*0.5*2.0 + 0.75*0.5*2.6 + 0.25*0.5*3.0 + 0.25*0.5*4.2 = 0.75 + 0.975 + 0.375 + 0.525 = 2.625
    const auto& fall = table(dff_clock_arc(), "cell_fall");
    EXPECT_NEAR(fall.lookup(0.25, 0.02), 2.625, tolerance);
    EXPECT_NEAR(fall.interpolate({0.02, 0.25}), 2.625, tolerance);
}

TEST(LibertyLookup, OneAxisAndScalarTables)
{
    // 0.05, 0.08, 0.14 over slews 0.1, 0.2, 0.4; the load is not an axis
    const auto& transition = table(dff_clock_arc(), "rise_transition");
    EXPECT_NEAR(transition.lookup(0.3, 1.0), 0.11, tolerance);
    // above, f = 1.5: -0.5*0.08 + 1.5*0.14 = 0.17; below, f = -0.5: 1.5*0.05 - 0.5*0.08 = 0.035
    EXPECT_NEAR(transition.lookup(0.5, 0.0), 0.17, tolerance);
    EXPECT_NEAR(transition.lookup(0.05, 0.0), 0.035, tolerance);

    const auto& scalar = table(dff_clock_arc(), "fall_transition");
    EXPECT_TRUE(scalar.axes.empty());
    EXPECT_EQ(scalar.lookup(0.3, 0.02), 0.07);
}

TEST(LibertyLookup, AxisThatIsNeitherSlewNorLoadThrows)
{
    const auto& constraint = table(small().cell("dff")->pin("D")->timings.at(0), "rise_constraint");
    try {
        constraint.lookup(0.2, 0.01);
        ADD_FAILURE() << "a constraint table was looked up by input slew and load";
    } catch (const liberty::Error& error) {
        expect_contains(error.what(), "constrained_pin_transition");
        expect_contains(error.what(), "liberty_small.lib:");
    }
    // 0.03 and 0.05 over 0.1 and 0.4: at 0.25, halfway
    EXPECT_NEAR(constraint.interpolate({0.25}), 0.04, tolerance);
}

TEST(LibertyLookup, NonFiniteArgumentThrows)
{
    const auto& rise = table(dff_clock_arc(), "cell_rise");
    EXPECT_THROW(rise.lookup(std::numeric_limits<double>::quiet_NaN(), 0.01), liberty::Error);
    EXPECT_THROW(rise.lookup(0.1, std::numeric_limits<double>::infinity()), liberty::Error);
    EXPECT_THROW(rise.interpolate({0.1}), liberty::Error);
}

TEST(LibertyErrors, EachNamesFileAndLine)
{
    struct Case {
        const char* file;
        int line;
        const char* words;
    };
    const Case cases[] = {
        {"liberty_empty.lib", 1, "empty file"},
        {"liberty_missing_value.lib", 15, "missing value"},
        {"liberty_count_mismatch.lib", 15, "has 3 values, but index_2 has 2"},
        {"liberty_row_count.lib", 14, "has 1 quoted rows, but index_1 has 2"},
        {"liberty_not_number.lib", 16, "'1.9a' is not a number"},
        {"liberty_nan.lib", 16, "'nan' is not a finite number"},
        {"liberty_overflow.lib", 15, "'1e999' is out of the range"},
        {"liberty_no_index_2.lib", 13, "has no index_2"},
        {"liberty_not_increasing.lib", 6, "not increasing"},
        {"liberty_undefined_template.lib", 13, "no lu_table_template defines"},
        {"liberty_unclosed_group.lib", 13, "group cell_rise (delay_2x2) opened here is not closed"},
        {"liberty_unclosed_string.lib", 12, "not closed on its line"},
        {"liberty_unclosed_comment.lib", 11, "comment opened here is not closed"},
        {"liberty_not_library.lib", 1, "expected the library group"},
        {"liberty_header_not_number.lib", 2, "'high' is not a number"},
        {"liberty_bad_unit.lib", 2, "'1xs' is not a unit of time"},
        {"liberty_extra_index.lib", 14, "index_3"},
        {"liberty_attribute_twice.lib", 13, "related_pin is given twice"},
        {"liberty_no_values.lib", 13, "has no values"},
        {"liberty_pin_twice.lib", 9, "pin Q of cell dff is declared twice"},
        {"liberty_template_twice.lib", 8, "lu_table_template delay_2x2 is defined twice"},
        {"liberty_cell_twice.lib", 22, "cell dff is defined twice"},
        {"liberty_library_attribute.lib", 1, "library is an attribute here"},
        {"liberty_text_after.lib", 23, "text after the library group"},
        {"liberty_list_gap.lib", 5, "missing value in the list of index_1"},
        {"liberty_no_colon.lib", 10, "expected ':' or '(' after 'direction'"},
        {"liberty_no_attribute_value.lib", 10, "direction has no value"},
        {"liberty_stray_string.lib", 9, "expected an attribute or a group in cell"},
        {"liberty_no_separator.lib", 14, "expected ',' or ')' in the list of index_1"},
        {"liberty_values_simple.lib", 14, "must be a quoted list in parentheses"},
        {"liberty_scalar_count.lib", 14, "has 2 values, but a scalar table takes 1"},
        {"liberty_one_axis_count.lib", 12, "has 3 values, but index_1 has 2"},
        {"liberty_template_gap.lib", 3, "gives variable_2 but no variable_1"},
        {"liberty_load_unit.lib", 2, "capacitive_load_unit takes a count and a unit"},
        {"liberty_state_unnamed.lib", 21, "ff group names no state variable"},
    };
    for (const auto& one : cases) {
        SCOPED_TRACE(one.file);
        const auto message = read_error(one.file);
        expect_contains(message, std::string(one.file) + ":" + std::to_string(one.line) + ": ");
        expect_contains(message, one.words);
    }
}

TEST(LibertyErrors, MissingFile)
{
    expect_contains(read_error("no_such.lib"), "no_such.lib");
}

TEST(LibertyKit, GridPointEqualsThePrintedNumber)
{
    const auto start = std::chrono::steady_clock::now();
    const auto library = liberty::read_liberty_file(kit_liberty("typ_1p20V_25C"));
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "read " << library.source.filename().string() << " (" << library.cells.size() << " cells) in "
              << seconds << " s\n";

    const auto& delay = library.templates.at("TIMING_DELAY_7x7ds1");
    EXPECT_EQ(delay.variables, (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));

    const auto* cell = library.cell("sg13g2_dfrbp_1");
    ASSERT_NE(cell, nullptr);
    const auto& clock = cell->pin("Q")->timings.at(0);
    ASSERT_EQ(clock.related_pin, "CLK");
    ASSERT_EQ(clock.timing_type, "rising_edge");
    // cell_rise of Q from CLK, third row (index_1 0.174), fourth column (index_2 0.0648), line 8735 of the file:
    //             "0.253596, 0.312431, 0.355503, 0.426979, 0.546378, 0.74556, 1.07794",
    const auto& rise = table(clock, "cell_rise");
    EXPECT_EQ(rise.axes.at(0).values.at(2), 0.174);
    EXPECT_EQ(rise.axes.at(1).values.at(3), 0.0648);
    EXPECT_EQ(rise.lookup(0.174, 0.0648), 0.426979);
}

TEST(LibertyKit, EveryCornerReads)
{
    for (const auto& corner : kit::stdcell_corners) {
        SCOPED_TRACE(std::string(corner));
        const auto start = std::chrono::steady_clock::now();
        const auto library = liberty::read_liberty_file(kit_liberty(std::string(corner)));
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << corner << ": " << library.cells.size() << " cells in " << seconds << " s\n";
        EXPECT_NE(library.cell("sg13g2_dfrbp_1"), nullptr);
        EXPECT_NE(library.cell("sg13g2_dlhq_1"), nullptr);
        EXPECT_NO_THROW(library.thresholds());
    }
}
