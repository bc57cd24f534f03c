#include <gtest/gtest.h>

#include <limits>
#include <stdexcept>
#include <string>

#include "app/crossover_table.hpp"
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
