#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>

#include "app/crossover_table.hpp"
#include "geometry/capacitance.hpp"
#include "kit/itf.hpp"

using namespace bnc;

namespace {

const kit::Stack& kit_stack()
{
    static const kit::Stack stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    return stack;
}

}

TEST(CrossoverTable, HomogeneousPointStacksTheGapOverTheLowerLine)
{
    const formula::Point point{"one", formula::homogeneous_layer, 2.0, 0.5, 1.5, 1.0};
    const auto crossover = app::crossover_of_point(kit_stack(), point);
    EXPECT_DOUBLE_EQ(crossover.width_um, 2.0);
    EXPECT_DOUBLE_EQ(crossover.length_um, 10.0);
    EXPECT_DOUBLE_EQ(crossover.lower_bottom_um, 1.5);
    EXPECT_DOUBLE_EQ(crossover.upper_bottom_um, 1.5 + 1.0 + 0.5);
    EXPECT_DOUBLE_EQ(crossover.upper_thickness_um, 1.0);
    ASSERT_EQ(crossover.medium.size(), 1u);
    EXPECT_DOUBLE_EQ(crossover.medium.front().relative_permittivity, 1.0);
}

TEST(CrossoverTable, PairPointTakesTheStack)
{
    const auto& stack = kit_stack();
    const auto pair = formula::metal_pair(stack, "Metal2_Metal3");
    const auto point = formula::crossover_training(stack, pair.name).at(2);
    const auto crossover = app::crossover_of_point(stack, point);
    EXPECT_DOUBLE_EQ(crossover.lower_bottom_um, pair.lower->bottom_um);
    EXPECT_DOUBLE_EQ(crossover.upper_bottom_um, pair.upper->bottom_um);
    EXPECT_DOUBLE_EQ(crossover.upper_thickness_um, pair.upper->thickness_um);
    EXPECT_DOUBLE_EQ(crossover.length_um, 5.0 * point.width_um);
    EXPECT_GT(crossover.medium.size(), 1u);
}

TEST(CrossoverTable, PointOffTheStackFails)
{
    const auto& stack = kit_stack();
    auto point = formula::crossover_training(stack, "Metal2_Metal3").front();
    point.spacing_um += 0.01;
    try {
        app::crossover_of_point(stack, point);
        ADD_FAILURE() << "a gap off the stack was taken";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("but the stack gives"), std::string::npos) << error.what();
    }
}

TEST(CrossoverTable, JournalledRowIsTakenAndNotSolvedAgain)
{
    const auto& stack = kit_stack();
    const auto point = formula::crossover_training(stack, "TopMetal1_TopMetal2").back();
    formula::CrossoverRow row{"training", point, 3.0, 5 * point.width_um, 1234.5, 0, 10, 2, 0.25};
    row.coupling = row.coupling_af / (geometry::vacuum_permittivity_af_per_um * point.thickness_um);

    // a solve of this point takes minutes, so a result within the test's time is the journal's
    const auto journal = std::filesystem::temp_directory_path() / "crossover_table_journal_test.csv";
    {
        std::ofstream out(journal);
        out << formula::crossover_table_csv({row}, "crossover_table_tests");
    }
    const auto rows = app::solve_crossover_rows(stack, {point}, {}, 1, journal);
    std::filesystem::remove(journal);
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows.front().coupling_af, 1234.5);
    EXPECT_EQ(rows.front().panels, 10);
}

TEST(CrossoverTable, GarbledJournalFails)
{
    const auto& stack = kit_stack();
    const auto point = formula::crossover_training(stack, "Metal2_Metal3").front();
    const auto journal = std::filesystem::temp_directory_path() / "crossover_table_garbled_journal.csv";
    {
        std::ofstream out(journal);
        out << formula::crossover_table_csv({}, "crossover_table_tests") << "training,x,y\n";
    }
    try {
        app::solve_crossover_rows(stack, {point}, {}, 1, journal);
        ADD_FAILURE() << "a garbled journal was read";
    } catch (const formula::FitError& error) {
        EXPECT_NE(std::string(error.what()).find("expected 14 fields"), std::string::npos) << error.what();
    }
    std::filesystem::remove(journal);
}
