#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "fdm/fdm.hpp"

namespace {

using namespace bnc;

constexpr double eps0 = geometry::vacuum_permittivity_af_per_um;
constexpr double infinity = std::numeric_limits<double>::infinity();
constexpr double pi = 3.14159265358979323846;

geometry::Trace trace(double left, double width, double bottom, double thickness)
{
    geometry::Trace result;
    result.layer = "Metal1";
    result.left_um = left;
    result.width_um = width;
    result.bottom_um = bottom;
    result.thickness_um = thickness;
    return result;
}

geometry::Section section(std::vector<geometry::Trace> traces, std::vector<geometry::Region> medium = {{0, infinity, 4.1}})
{
    geometry::Section result;
    result.name = "test";
    result.medium = std::move(medium);
    result.traces = std::move(traces);
    return result;
}

geometry::Capacitance solve_once(const geometry::Section& input, const fdm::Box& box, int level)
{
    const double smallest = 0.05 * fdm::smallest_dimension(input);
    return fdm::solve_mesh(input, box, fdm::make_mesh(input, box, smallest, 1.3, level));
}

// the message of the fdm::Error that the call throws, or a note that it threw none
template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const fdm::Error& error) {
        return error.what();
    }
    return "no error";
}

double relative(double value, double expected) { return std::abs(value - expected) / std::abs(expected); }

geometry::Trace slanted(double left, double width, double bottom, double thickness, double angle)
{
    geometry::Trace result = trace(left, width, bottom, thickness);
    result.wall_angle_deg = angle;
    return result;
}

// wall angle whose run is the given length
double angle_for_run(double thickness, double run) { return std::atan2(thickness, run) * 180 / pi; }

// a single trace of the Metal1 kind, quick to converge
geometry::Section single() { return section({trace(0, 0.16, 1.48, 0.42)}); }

// two Metal1 traces at the minimum width, the base gap and the wall angle given
geometry::Section metal1_pair(double angle, double gap = 0.18)
{
    return section({slanted(0, 0.16, 1.48, 0.42, angle), slanted(0.16 + gap, 0.16, 1.48, 0.42, angle)});
}

void expect_same(const fdm::Result& first, const fdm::Result& second)
{
    EXPECT_EQ(first.capacitance.maxwell, second.capacitance.maxwell);
    EXPECT_EQ(first.ground_error, second.ground_error);
    EXPECT_EQ(first.coupling_error, second.coupling_error);
    EXPECT_EQ(first.nodes, second.nodes);
    EXPECT_EQ(first.converged, second.converged);
}

// the result stays within its own estimate of a solve one mesh level finer in a box twice as wide
void expect_estimate_covers_finer_solve(const geometry::Section& input, const fdm::Options& options)
{
    const auto result = fdm::solve(input, options);
    ASSERT_TRUE(result.converged);
    double left = infinity;
    double right = -infinity;
    double top = 0;
    for (const auto& t : input.traces) {
        left = std::min(left, t.left_um);
        right = std::max(right, t.right_um());
        top = std::max(top, t.top_um());
    }
    const double distance = 2 * result.box_distance_um;
    const fdm::Box box{left - distance, right + distance, top + distance};
    const double smallest = options.smallest_cell_fraction * fdm::smallest_dimension(input);
    const auto finer = fdm::solve_mesh(input, box, fdm::make_mesh(input, box, smallest, 1.3, result.mesh_levels));

    const int n = result.capacitance.size();
    for (int i = 0; i < n; ++i) {
        EXPECT_LE(std::abs(finer.ground(i) - result.capacitance.ground(i)), result.ground_error(i)) << i;
        for (int j = i + 1; j < n; ++j)
            EXPECT_LE(std::abs(finer.coupling(i, j) - result.capacitance.coupling(i, j)), result.coupling_error(i, j))
                << i << ", " << j;
    }
}

// three traces of unequal widths, heights and thicknesses in two layers
geometry::Section uneven()
{
    return section({trace(0, 0.3, 1.0, 0.3), trace(0.5, 0.16, 1.3, 0), trace(0.9, 0.5, 0.8, 0.45)},
                   {{0, 1.1, 4.1}, {1.1, infinity, 6.5}});
}

}

TEST(FdmPlates, PlateSpanningZeroFluxBox)
{
    const auto input = section({trace(0, 5, 1.0, 0.2)}, {{0, infinity, 3.9}});
    const fdm::Box box{0, 5, 3, fdm::Wall::zero_flux, fdm::Wall::zero_flux};
    const auto result = solve_once(input, box, 1);
    EXPECT_LT(relative(result.maxwell(0, 0), eps0 * 3.9 * 5 / 1.0), 1e-9);
}

TEST(FdmPlates, TwoLayersInSeries)
{
    const auto input = section({trace(0, 5, 1.0, 0.2)}, {{0, 0.4, 7.0}, {0.4, infinity, 4.1}});
    const fdm::Box box{0, 5, 3, fdm::Wall::zero_flux, fdm::Wall::zero_flux};
    const auto result = solve_once(input, box, 1);
    const double series = eps0 * 5 / (0.4 / 7.0 + 0.6 / 4.1);
    EXPECT_LT(relative(result.maxwell(0, 0), series), 1e-9);
}

TEST(FdmPlates, StackedPlatesShieldTheUpperFromGround)
{
    // ground, plate 0 from 1.0 to 1.1, thin plate 1 at 1.6, zero-flux walls all round
    const auto input = section({trace(0, 4, 1.0, 0.1), trace(0, 4, 1.6, 0)}, {{0, infinity, 2.0}});
    const fdm::Box box{0, 4, 2.5, fdm::Wall::zero_flux, fdm::Wall::zero_flux};
    const auto result = solve_once(input, box, 1);
    const double lower = eps0 * 2.0 * 4 / 1.0;
    const double between = eps0 * 2.0 * 4 / 0.5;
    EXPECT_LT(relative(result.ground(0), lower), 1e-9);
    EXPECT_LT(relative(result.coupling(0, 1), between), 1e-9);
    EXPECT_LT(std::abs(result.ground(1)), 1e-9 * between);
}

TEST(FdmPlates, ThinStripMatchesThinPlateFormula)
{
    // the thesis on interconnect capacitance, Section 3.2.1, Eq. (3.2), at w/h = 100
    const double width = 100;
    const double height = 1;
    const auto result = fdm::solve(section({trace(0, width, height, 0)}, {{0, infinity, 1.0}}));
    const double formula =
        eps0 * width / height * (1 + 2 * height / (pi * width) * (1 + std::log(pi * width / height)));
    ASSERT_TRUE(result.converged);
    EXPECT_LT(relative(result.capacitance.ground(0), formula), 0.005);
}

TEST(FdmSymmetry, MaxwellMatrixIsSymmetric)
{
    const auto input = uneven();
    const fdm::Box box{-5, 6.4, 6.3};
    const auto result = solve_once(input, box, 2);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            EXPECT_LT(relative(result.maxwell(i, j), result.maxwell(j, i)), 1e-9) << i << ", " << j;
}

TEST(FdmSymmetry, MirroredSectionGivesSameValues)
{
    const auto input = section({trace(0, 0.5, 1.0, 0.4), trace(1.2, 1.0, 1.8, 0.3)});
    auto mirrored = input;
    mirrored.traces.clear();
    for (auto it = input.traces.rbegin(); it != input.traces.rend(); ++it)
        mirrored.traces.push_back(trace(-it->right_um(), it->width_um, it->bottom_um, it->thickness_um));

    const auto first = fdm::solve(input);
    const auto second = fdm::solve(mirrored);
    ASSERT_TRUE(first.converged);
    ASSERT_TRUE(second.converged);
    EXPECT_LT(relative(second.capacitance.ground(1), first.capacitance.ground(0)), 1e-9);
    EXPECT_LT(relative(second.capacitance.ground(0), first.capacitance.ground(1)), 1e-9);
    EXPECT_LT(relative(second.capacitance.coupling(0, 1), first.capacitance.coupling(0, 1)), 1e-9);
}

TEST(FdmSymmetry, TraceOrderOnlyPermutes)
{
    const auto input = uneven();
    auto reversed = input;
    std::reverse(reversed.traces.begin(), reversed.traces.end());
    const fdm::Box box{-5, 6.4, 6.3};
    const auto first = solve_once(input, box, 1);
    const auto second = solve_once(reversed, box, 1);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            EXPECT_LT(relative(second.maxwell(2 - i, 2 - j), first.maxwell(i, j)), 1e-9);
}

TEST(FdmMesh, LinesOnEdgesAndInterfacesAndBisection)
{
    const auto input = uneven();
    const fdm::Box box{-5, 6.4, 6.3};
    const double smallest = 0.05 * fdm::smallest_dimension(input);
    const auto coarse = fdm::make_mesh(input, box, smallest, 1.3, 0);
    const auto fine = fdm::make_mesh(input, box, smallest, 1.3, 1);

    auto has = [](const std::vector<double>& lines, double value) {
        for (double line : lines)
            if (std::abs(line - value) < 1e-12)
                return true;
        return false;
    };
    for (const auto& t : input.traces) {
        EXPECT_TRUE(has(coarse.x_um, t.left_um));
        EXPECT_TRUE(has(coarse.x_um, t.right_um()));
        EXPECT_TRUE(has(coarse.y_um, t.bottom_um));
        EXPECT_TRUE(has(coarse.y_um, t.top_um()));
    }
    EXPECT_TRUE(has(coarse.y_um, 1.1));
    EXPECT_EQ(coarse.y_um.front(), 0);
    EXPECT_EQ(coarse.x_um.front(), box.left_um);
    EXPECT_EQ(coarse.x_um.back(), box.right_um);
    EXPECT_EQ(coarse.y_um.back(), box.top_um);

    ASSERT_EQ(fine.x_um.size(), 2 * coarse.x_um.size() - 1);
    ASSERT_EQ(fine.y_um.size(), 2 * coarse.y_um.size() - 1);
    for (std::size_t k = 0; k < coarse.x_um.size(); ++k)
        EXPECT_EQ(fine.x_um[2 * k], coarse.x_um[k]);

    // the smallest cell sits at a trace edge and the cells grow away from it
    double least = infinity;
    for (std::size_t k = 0; k + 1 < coarse.x_um.size(); ++k)
        least = std::min(least, coarse.x_um[k + 1] - coarse.x_um[k]);
    EXPECT_LE(least, smallest);
    EXPECT_GT(coarse.x_um[1] - coarse.x_um[0], 10 * smallest);
}

TEST(FdmMesh, SmallestDimensionInBothOrders)
{
    // gap 0.1 below width 0.16, then width 0.05 below the gap
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0, 0.16, 1, 0.4), trace(0.26, 0.2, 1, 0.4)})), 0.1);
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0.26, 0.2, 1, 0.4), trace(0, 0.16, 1, 0.4)})), 0.1);
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0, 0.05, 1, 0.4), trace(0.15, 0.2, 1, 0.4)})), 0.05);
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0.15, 0.2, 1, 0.4), trace(0, 0.05, 1, 0.4)})), 0.05);

    // thickness and height, and a thin plate whose zero thickness does not count
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0, 1, 1, 0.3)})), 0.3);
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0, 1, 0.2, 0.3)})), 0.2);
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0, 1, 0.5, 0)})), 0.5);

    // diagonal neighbours are as far apart as the larger gap
    EXPECT_DOUBLE_EQ(fdm::smallest_dimension(section({trace(0, 1, 1, 0.5), trace(1.2, 1, 1.8, 0.5)})), 0.3);
}

TEST(FdmConvergence, MeshLevelCountLimit)
{
    fdm::Options options;
    options.max_mesh_levels = 2;
    const auto short_of = fdm::solve(single(), options);
    EXPECT_FALSE(short_of.converged);
    EXPECT_EQ(short_of.mesh_levels, 2);
    ASSERT_EQ(short_of.ground_error.size(), 1);
    EXPECT_GT(short_of.ground_error(0), 0.004 * short_of.capacitance.ground(0));

    options.max_mesh_levels = 3;
    const auto enough = fdm::solve(single(), options);
    EXPECT_TRUE(enough.converged);
    EXPECT_EQ(enough.mesh_levels, 3);
    EXPECT_LT(enough.ground_error(0), 0.004 * enough.capacitance.ground(0));
}

TEST(FdmConvergence, BoxStepCountLimit)
{
    fdm::Options options;
    options.max_box_steps = 3;
    const auto short_of = fdm::solve(single(), options);
    EXPECT_FALSE(short_of.converged);
    EXPECT_EQ(short_of.box_steps, 3);
    EXPECT_GT(short_of.ground_error(0), 0.004 * short_of.capacitance.ground(0));

    options.max_box_steps = 4;
    const auto enough = fdm::solve(single(), options);
    EXPECT_TRUE(enough.converged);
    EXPECT_LT(enough.ground_error(0), 0.004 * enough.capacitance.ground(0));
}

TEST(FdmConvergence, NodeCountLimit)
{
    const auto unlimited = fdm::solve(single());
    ASSERT_TRUE(unlimited.converged);
    ASSERT_EQ(unlimited.mesh_levels, 3);

    fdm::Options options;
    options.max_nodes = unlimited.nodes;
    const auto enough = fdm::solve(single(), options);
    EXPECT_TRUE(enough.converged);
    EXPECT_EQ(enough.nodes, unlimited.nodes);

    options.max_nodes = unlimited.nodes - 1;
    const auto short_of = fdm::solve(single(), options);
    EXPECT_FALSE(short_of.converged);
    EXPECT_EQ(short_of.mesh_levels, 2);
    EXPECT_LT(short_of.nodes, unlimited.nodes);

    // without room for level 1 there is no estimate at all
    options.max_nodes = 100;
    EXPECT_NE(error_of([&] { fdm::solve(single(), options); }).find("max_nodes"), std::string::npos);
}

TEST(FdmConvergence, CouplingEstimatesFilled)
{
    const auto result = fdm::solve(section({trace(0, 0.16, 1.48, 0.42), trace(0.34, 0.16, 1.48, 0.42)}));
    ASSERT_TRUE(result.converged);
    EXPECT_GT(result.coupling_error(0, 1), 0);
    EXPECT_LT(result.coupling_error(0, 1), 0.01 * result.capacitance.coupling(0, 1));
    EXPECT_EQ(result.coupling_error(0, 1), result.coupling_error(1, 0));
}

TEST(FdmInput, MalformedSectionsThrow)
{
    const auto good = trace(0, 0.16, 1.48, 0.42);
    auto expect = [](const geometry::Section& input, const std::string& part) {
        const std::string message = error_of([&] { fdm::solve(input); });
        EXPECT_NE(message.find(part), std::string::npos) << message;
    };

    expect(section({}), "no traces");
    expect(section({trace(0, 0.16, -0.5, 0.42)}), "below the ground plane");
    expect(section({trace(0, 0.16, 0, 0.42)}), "touches the ground plane");
    expect(section({good, trace(0.1, 0.16, 1.48, 0.42)}), "overlap or touch");
    expect(section({good, trace(0.16, 0.16, 1.48, 0.42)}), "overlap or touch");
    expect(section({good, trace(0, 0.16, good.top_um(), 0)}), "overlap or touch");
    expect(section({trace(0, 0, 1.48, 0.42)}), "not positive");
    expect(section({trace(0, 0.16, 1.48, -0.1)}), "negative thickness");
    expect(section({trace(NAN, 0.16, 1.48, 0.42)}), "non-finite");
    expect(section({trace(0, infinity, 1.48, 0.42)}), "non-finite");

    expect(section({good}, {{0, infinity, 0}}), "not positive");
    expect(section({good}, {{0, infinity, -2}}), "not positive");
    expect(section({good}, {{0, infinity, NAN}}), "not positive");
    expect(section({good}, {}), "no regions");
    expect(section({good}, {{0.5, infinity, 4.1}}), "ground plane");
    expect(section({good}, {{0, 1, 4.1}, {1.2, infinity, 4.1}}), "do not meet");
    expect(section({good}, {{0, 1, 4.1}, {1, 5, 4.1}}), "half-space");
    expect(section({good}, {{0, NAN, 4.1}, {1, infinity, 4.1}}), "non-finite");

    for (double angle : {0.0, -10.0, 90.5, double(NAN), infinity})
        expect(section({slanted(0, 0.16, 1.48, 0.42, angle)}), "outside (0, 90]");
    expect(section({slanted(0, 0.16, 1.48, 0, 80)}), "thin plate with a slanted wall");
}

TEST(FdmInput, BadOptionsAndBoxesThrow)
{
    fdm::Options options;
    options.max_mesh_levels = 1;
    EXPECT_NE(error_of([&] { fdm::solve(single(), options); }).find("max_mesh_levels"), std::string::npos);

    options = {};
    options.max_box_steps = 0;
    EXPECT_NE(error_of([&] { fdm::solve(single(), options); }).find("max_box_steps"), std::string::npos);

    options = {};
    options.growth_ratio = 1;
    EXPECT_NE(error_of([&] { fdm::solve(single(), options); }).find("growth ratio"), std::string::npos);

    // a plate that touches a grounded wall, and one outside the box
    const auto plate = section({trace(0, 5, 1.0, 0.2)});
    EXPECT_NE(error_of([&] { solve_once(plate, {0, 5, 3}, 0); }).find("grounded wall"), std::string::npos);
    EXPECT_NE(error_of([&] { solve_once(plate, {1, 5, 3}, 0); }).find("not inside the box"), std::string::npos);
}

TEST(FdmSlanted, NinetyDegreesAndRunsBelowTheShareAreTheRectangle)
{
    // the run limit is 1e-4 of the smallest dimension, here the width 0.16
    const double limit = 1e-4 * 0.16;
    const auto rectangle = fdm::solve(single());
    expect_same(fdm::solve(section({slanted(0, 0.16, 1.48, 0.42, 90)})), rectangle);
    expect_same(fdm::solve(section({slanted(0, 0.16, 1.48, 0.42, angle_for_run(0.42, 0.99 * limit))})), rectangle);

    // just past the limit the wall is meshed, with a line on each top corner
    const fdm::Box box{-2, 2.16, 4};
    const auto vertical = fdm::make_mesh(single(), box, 0.008, 1.3, 0);
    const auto just_below = fdm::make_mesh(section({slanted(0, 0.16, 1.48, 0.42, angle_for_run(0.42, 0.99 * limit))}),
                                           box, 0.008, 1.3, 0);
    const auto just_above = fdm::make_mesh(section({slanted(0, 0.16, 1.48, 0.42, angle_for_run(0.42, 1.01 * limit))}),
                                           box, 0.008, 1.3, 0);
    EXPECT_EQ(just_below.x_um, vertical.x_um);
    EXPECT_GT(just_above.x_um.size(), vertical.x_um.size());
    EXPECT_EQ(just_above.y_um, vertical.y_um);
}

TEST(FdmSlanted, NearlyVerticalStaysWithinTheRectanglesEstimate)
{
    // a run of 7.3e-5 um on each wall, above the limit of 1.6e-5 um
    const auto rectangle = fdm::solve(metal1_pair(90));
    const auto nearly = fdm::solve(metal1_pair(89.99));
    ASSERT_TRUE(rectangle.converged);
    ASSERT_TRUE(nearly.converged);
    EXPECT_NE(nearly.capacitance.coupling(0, 1), rectangle.capacitance.coupling(0, 1));
    for (int i = 0; i < 2; ++i)
        EXPECT_LE(std::abs(nearly.capacitance.ground(i) - rectangle.capacitance.ground(i)), rectangle.ground_error(i));
    EXPECT_LE(std::abs(nearly.capacitance.coupling(0, 1) - rectangle.capacitance.coupling(0, 1)),
              rectangle.coupling_error(0, 1));
}

TEST(FdmSlanted, EstimateCoversAFinerMeshAndAWiderBox)
{
    // looser bounds stop the Metal1 and TopMetal2 pairs on level 2, which keeps the finer solve short
    fdm::Options loose;
    loose.self_bound_pct = 10;
    loose.coupling_bound_pct = 25;
    expect_estimate_covers_finer_solve(metal1_pair(80), loose);
    expect_estimate_covers_finer_solve(
        section({slanted(0, 2, 11.63, 3, 75), slanted(4, 2, 11.63, 3, 75)}), loose);
    expect_estimate_covers_finer_solve(section({slanted(0, 2, 0.5, 0.2, 12)}), {});
}

TEST(FdmSlanted, SmallerAnglesLowerGroundAndCoupling)
{
    const fdm::Box box{-6, 6.5, 8};
    auto ground = [&](double angle) { return solve_once(section({slanted(0, 0.16, 1.48, 0.42, angle)}), box, 2).ground(0); };
    auto coupling = [&](double angle) { return solve_once(metal1_pair(angle), box, 2).coupling(0, 1); };

    const double ground_90 = ground(90);
    const double ground_85 = ground(85);
    const double ground_80 = ground(80);
    EXPECT_GT(ground_90, ground_85);
    EXPECT_GT(ground_85, ground_80);

    const double coupling_90 = coupling(90);
    const double coupling_85 = coupling(85);
    const double coupling_80 = coupling(80);
    EXPECT_GT(coupling_90, coupling_85);
    EXPECT_GT(coupling_85, coupling_80);
}

TEST(FdmSlanted, MirroredTrapezoidsGiveSameValues)
{
    const auto input = section({slanted(0, 0.5, 1.0, 0.4, 70), slanted(1.2, 1.0, 1.8, 0.3, 60)});
    auto mirrored = input;
    mirrored.traces.clear();
    for (auto it = input.traces.rbegin(); it != input.traces.rend(); ++it)
        mirrored.traces.push_back(slanted(-it->right_um(), it->width_um, it->bottom_um, it->thickness_um, it->wall_angle_deg));

    const fdm::Box box{-4, 4, 5};
    const auto first = solve_once(input, box, 1);
    const auto second = solve_once(mirrored, box, 1);
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 2; ++j) {
            EXPECT_LT(relative(first.maxwell(i, j), first.maxwell(j, i)), 1e-9) << i << ", " << j;
            EXPECT_LT(relative(second.maxwell(1 - i, 1 - j), first.maxwell(i, j)), 1e-9) << i << ", " << j;
        }
}

TEST(FdmSlanted, CornerLinesAtEveryLevel)
{
    const auto input = metal1_pair(80);
    const fdm::Box box{-3, 3.5, 4};
    for (int level = 0; level <= 2; ++level) {
        const auto mesh = fdm::make_mesh(input, box, 0.008, 1.3, level);
        for (const auto& t : input.traces)
            for (double x : {t.left_um, t.top_left_um(), t.top_right_um(), t.right_um()}) {
                auto nearest = std::lower_bound(mesh.x_um.begin(), mesh.x_um.end(), x - 1e-12);
                ASSERT_NE(nearest, mesh.x_um.end());
                EXPECT_NEAR(*nearest, x, 1e-12) << "level " << level;
            }
    }

    // a mesh without the top corners is refused
    const auto rectangles = fdm::make_mesh(metal1_pair(90), box, 0.008, 1.3, 0);
    EXPECT_NE(error_of([&] { fdm::solve_mesh(input, box, rectangles); }).find("no mesh line"), std::string::npos);
}

TEST(FdmSlanted, EdgesOfTheValidDomainRun)
{
    // top width 1e-6 of the base, just above the least angle atan(2t/w)
    const double least = std::atan2(2 * 0.42, 0.16) * 180 / pi;
    const auto sharp = fdm::solve(section({slanted(0, 0.16, 1.48, 0.42, std::atan2(2 * 0.42, 0.16 * (1 - 1e-6)) * 180 / pi)}));
    EXPECT_TRUE(sharp.converged);
    EXPECT_TRUE(sharp.capacitance.maxwell.allFinite());
    EXPECT_GT(sharp.capacitance.ground(0), 0);
    for (double angle : {least - 1e-9, least - 1})
        EXPECT_NE(error_of([&] { fdm::solve(section({slanted(0, 0.16, 1.48, 0.42, angle)})); }).find("no top width"),
                  std::string::npos)
            << angle;

    // base gap 1e-3 of the width, on a short run that reports its estimate either way
    fdm::Options quick;
    quick.max_mesh_levels = 2;
    quick.max_box_steps = 1;
    quick.smallest_cell_fraction = 0.2;
    const auto narrow = fdm::solve(metal1_pair(85, 1.6e-4), quick);
    EXPECT_TRUE(narrow.capacitance.maxwell.allFinite());
    EXPECT_TRUE(narrow.ground_error.allFinite());
    EXPECT_GT(narrow.capacitance.coupling(0, 1), 0);
    EXPECT_EQ(narrow.converged, narrow.ground_error(0) <= 0.004 * narrow.capacitance.ground(0)
                                    && narrow.coupling_error(0, 1) <= 0.01 * narrow.capacitance.coupling(0, 1));
    EXPECT_NE(error_of([&] { fdm::solve(metal1_pair(85, 0)); }).find("overlap or touch"), std::string::npos);
}
