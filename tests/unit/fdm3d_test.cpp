#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "fdm/fdm.hpp"
#include "fdm/fdm3d.hpp"

namespace {

using namespace bnc;

constexpr double eps0 = geometry::vacuum_permittivity_af_per_um;
constexpr double infinity = std::numeric_limits<double>::infinity();

fdm::Block3d block(double x0, double x1, double y0, double y1, double z0, double z1)
{
    return {"", {x0, y0, z0}, {x1, y1, z1}};
}

fdm::Structure3d structure(std::vector<fdm::Block3d> blocks, std::vector<geometry::Region> medium = {{0, infinity, 4.1}})
{
    fdm::Structure3d result;
    result.name = "test";
    result.medium = std::move(medium);
    result.conductors = std::move(blocks);
    return result;
}

fdm::Box3d box(double x0, double x1, double y0, double y1, double top, fdm::Wall sides = fdm::Wall::grounded)
{
    fdm::Box3d result;
    result.low_um[0] = x0;
    result.high_um[0] = x1;
    result.low_um[1] = y0;
    result.high_um[1] = y1;
    result.top_um = top;
    for (int axis = 0; axis < 2; ++axis)
        result.low_walls[axis] = result.high_walls[axis] = sides;
    return result;
}

// two bars crossing at their middles, each in its own layer; symmetric about x = 0 and y = 0
fdm::Structure3d crossing()
{
    return structure({block(-1, 1, -0.2, 0.2, 0.3, 0.6), block(-0.2, 0.2, -1, 1, 0.9, 1.1)},
                     {{0, 0.5, 3.9}, {0.5, infinity, 2.0}});
}

// the same bars moved off their middles, so no plane maps them onto themselves
fdm::Structure3d skewed()
{
    return structure({block(-1, 1.3, -0.2, 0.2, 0.3, 0.6), block(0.1, 0.5, -0.7, 1, 0.9, 1.1)},
                     {{0, 0.5, 3.9}, {0.5, infinity, 2.0}});
}

// the lower bar alone, which needs exactly three mesh levels at the quick options
fdm::Structure3d lone() { return structure({block(-1, 1, -0.2, 0.2, 0.3, 0.6)}, {{0, 0.5, 3.9}, {0.5, infinity, 2.0}}); }

// a fifth of 20% is 4%, reached on coarse meshes
fdm::Options3d quick()
{
    fdm::Options3d options;
    options.bound_pct = 20;
    options.smallest_cell_fraction = 0.25;
    return options;
}

fdm::Solver3d direct()
{
    fdm::Solver3d solver;
    solver.direct = true;
    return solver;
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

// the lines of a mesh on the high side of a mirror plane, reflected onto the low side
std::vector<double> reflected(const std::vector<double>& lines, double plane)
{
    std::vector<double> result;
    for (auto it = lines.rbegin(); it + 1 != lines.rend(); ++it)
        result.push_back(2 * plane - *it);
    result.insert(result.end(), lines.begin(), lines.end());
    return result;
}

bool has_line(const std::vector<double>& lines, double value)
{
    return std::any_of(lines.begin(), lines.end(), [&](double line) { return std::abs(line - value) < 1e-12; });
}

}

TEST(Fdm3dPlates, SeriesLayersGiveTheOneDimensionalCapacitor)
{
    // plates that fill a box of zero-flux walls, the lower over two layers, the upper over the
    // lower across an interface; nothing couples the upper plate to ground through the open top
    const auto input = structure({block(0, 4, 0, 3, 1.0, 1.2), block(0, 4, 0, 3, 1.8, 2.0)},
                                 {{0, 0.4, 7.0}, {0.4, 1.5, 4.1}, {1.5, infinity, 2.5}});
    auto walls = box(0, 4, 0, 3, 3.0, fdm::Wall::zero_flux);
    walls.top = fdm::Wall::zero_flux;
    const auto mesh = fdm::make_mesh(input, walls, 0.25, 1.5, 1);

    const double area = 12;
    const double lower = eps0 * area / (0.4 / 7.0 + 0.6 / 4.1);
    const double between = eps0 * area / (0.3 / 4.1 + 0.3 / 2.5);
    const auto exact = fdm::solve_mesh(input, walls, mesh, direct()).capacitance;
    EXPECT_LT(relative(exact.ground(0), lower), 1e-12);
    EXPECT_LT(relative(exact.coupling(0, 1), between), 1e-12);
    EXPECT_LT(std::abs(exact.ground(1)), 1e-12 * between);

    const auto iterative = fdm::solve_mesh(input, walls, mesh).capacitance;
    EXPECT_LT(relative(iterative.ground(0), lower), 1e-7);
    EXPECT_LT(relative(iterative.coupling(0, 1), between), 1e-7);
}

TEST(Fdm3dSymmetry, MaxwellMatrixIsSymmetricWithTheRightSigns)
{
    const auto input = skewed();
    const auto walls = box(-3, 3.3, -2.7, 3, 4);
    const auto mesh = fdm::make_mesh(input, walls, 0.1, 2, 0);
    for (const auto& solver : {direct(), fdm::Solver3d{}}) {
        const auto maxwell = fdm::solve_mesh(input, walls, mesh, solver).capacitance.maxwell;
        const double tolerance = solver.direct ? 1e-12 : 1e-6;
        EXPECT_LT(relative(maxwell(0, 1), maxwell(1, 0)), tolerance);
        EXPECT_GT(maxwell(0, 0), 0);
        EXPECT_GT(maxwell(1, 1), 0);
        EXPECT_LT(maxwell(0, 1), 0);
        EXPECT_LT(maxwell(1, 0), 0);
        // every conductor keeps some charge of its own against ground
        EXPECT_GT(maxwell(0, 0) + maxwell(0, 1), 0);
        EXPECT_GT(maxwell(1, 1) + maxwell(1, 0), 0);
    }
}

TEST(Fdm3dSymmetry, MirrorPlanesHoldAShareOfEveryCharge)
{
    const auto whole = crossing();
    auto quarter = whole;
    for (auto& bar : quarter.conductors)
        bar.low_um[0] = bar.low_um[1] = 0;
    auto walls = box(0, 3, 0, 3, 4);
    walls.low_walls[0] = walls.low_walls[1] = fdm::Wall::zero_flux;
    const auto quarter_mesh = fdm::make_mesh(quarter, walls, 0.1, 2, 0);
    const auto quarter_value = fdm::solve_mesh(quarter, walls, quarter_mesh, direct()).capacitance.maxwell;

    fdm::Mesh3d whole_mesh = quarter_mesh;
    whole_mesh.lines_um[0] = reflected(quarter_mesh.lines_um[0], 0);
    whole_mesh.lines_um[1] = reflected(quarter_mesh.lines_um[1], 0);
    const auto whole_value = fdm::solve_mesh(whole, box(-3, 3, -3, 3, 4), whole_mesh, direct()).capacitance.maxwell;
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 2; ++j)
            EXPECT_LT(relative(4 * quarter_value(i, j), whole_value(i, j)), 1e-10) << i << ", " << j;

    // one plane: the half on the high side of x = 0
    auto half = whole;
    for (auto& bar : half.conductors)
        bar.low_um[0] = 0;
    auto half_walls = box(0, 3, -3, 3, 4);
    half_walls.low_walls[0] = fdm::Wall::zero_flux;
    fdm::Mesh3d half_mesh = whole_mesh;
    half_mesh.lines_um[0] = quarter_mesh.lines_um[0];
    const auto half_value = fdm::solve_mesh(half, half_walls, half_mesh, direct()).capacitance.maxwell;
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 2; ++j)
            EXPECT_LT(relative(2 * half_value(i, j), whole_value(i, j)), 1e-10) << i << ", " << j;
}

TEST(Fdm3dSymmetry, SolveUsesEveryMirrorPlaneThatFits)
{
    EXPECT_EQ(fdm::solve(crossing(), quick()).mirrors, 2);
    EXPECT_EQ(fdm::solve(skewed(), quick()).mirrors, 0);

    // symmetric about y = 0 only
    auto one = crossing();
    one.conductors[1].low_um[0] += 0.3;
    one.conductors[1].high_um[0] += 0.3;
    EXPECT_EQ(fdm::solve(one, quick()).mirrors, 1);
}

TEST(Fdm3dSymmetry, MirroredAndWholeSolvesAgreeWithinTheirEstimates)
{
    const auto input = crossing();
    auto whole = quick();
    whole.use_mirrors = false;
    const auto first = fdm::solve(input, quick());
    const auto second = fdm::solve(input, whole);
    ASSERT_TRUE(first.converged) << first.shortfall;
    ASSERT_TRUE(second.converged) << second.shortfall;
    EXPECT_EQ(second.mirrors, 0);
    EXPECT_GT(second.nodes, 3 * first.nodes);
    EXPECT_LE(std::abs(first.capacitance.coupling(0, 1) - second.capacitance.coupling(0, 1)),
              first.coupling_error(0, 1) + second.coupling_error(0, 1));
}

TEST(Fdm3dSolver, ConjugateGradientsAgreeWithCholesky)
{
    const auto input = skewed();
    const auto walls = box(-3, 3.3, -2.7, 3, 4);
    const auto mesh = fdm::make_mesh(input, walls, 0.1, 2, 0);
    const auto exact = fdm::solve_mesh(input, walls, mesh, direct());
    const auto iterative = fdm::solve_mesh(input, walls, mesh);
    EXPECT_GT(iterative.iterations, 0);
    EXPECT_LE(iterative.residual, fdm::Solver3d{}.tolerance);
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 2; ++j)
            EXPECT_LT(relative(iterative.capacitance.maxwell(i, j), exact.capacitance.maxwell(i, j)), 1e-6);
}

TEST(Fdm3dSolver, IterationCountJustBelowTheNeedFails)
{
    const auto input = skewed();
    const auto walls = box(-3, 3.3, -2.7, 3, 4);
    const auto mesh = fdm::make_mesh(input, walls, 0.1, 2, 1);
    const int needed = fdm::solve_mesh(input, walls, mesh).iterations;
    ASSERT_GT(needed, 1);

    fdm::Solver3d solver;
    solver.max_iterations = needed;
    EXPECT_EQ(fdm::solve_mesh(input, walls, mesh, solver).iterations, needed);
    solver.max_iterations = needed - 1;
    EXPECT_NE(error_of([&] { fdm::solve_mesh(input, walls, mesh, solver); }).find("conjugate-gradient solve"),
              std::string::npos);

    // the driver passes the failure on rather than a value
    auto options = quick();
    options.solver.max_iterations = 2;
    EXPECT_NE(error_of([&] { fdm::solve(crossing(), options); }).find("conjugate-gradient solve"), std::string::npos);
}

TEST(Fdm3dWire, WireAcrossZeroFluxWallsIsItsSection)
{
    // along x the wire fills a box whose x walls carry no flux, so every x line holds the same
    // potentials and the 3D mesh solves the 2D mesh of its y and z lines
    const double length = 1.5;
    const auto input = structure({block(0, length, -0.25, 0.25, 1.0, 1.4)}, {{0, 0.6, 5.5}, {0.6, infinity, 4.1}});
    auto walls = box(0, length, -3, 3, 5);
    walls.low_walls[0] = walls.high_walls[0] = fdm::Wall::zero_flux;
    const auto mesh = fdm::make_mesh(input, walls, 0.25, 1.5, 1);
    const double per_length = fdm::solve_mesh(input, walls, mesh, direct()).capacitance.ground(0) / length;

    geometry::Section section;
    section.name = "wire";
    section.medium = input.medium;
    section.traces = {{"Metal1", -0.25, 0.5, 1.0, 0.4}};
    const fdm::Mesh plane{mesh.lines_um[1], mesh.lines_um[2]};
    const double expected = fdm::solve_mesh(section, {-3, 3, 5}, plane).ground(0);
    EXPECT_LT(relative(per_length, expected), 1e-10);
}

TEST(Fdm3dWire, LongWireAgainstTheSectionPerLength)
{
    // the difference of two lengths cancels the ends
    const double shorter = 20;
    const double longer = 40;
    auto wire = [](double length) {
        return fdm::solve(structure({block(0, length, 0, 0.5, 2.4, 2.89)}));
    };
    const auto first = wire(shorter);
    const auto second = wire(longer);
    ASSERT_TRUE(first.converged) << first.shortfall;
    ASSERT_TRUE(second.converged) << second.shortfall;
    EXPECT_EQ(first.mirrors, 2);
    const double per_length = (second.capacitance.ground(0) - first.capacitance.ground(0)) / (longer - shorter);
    const double per_length_estimate = (first.ground_error(0) + second.ground_error(0)) / (longer - shorter);

    geometry::Section section;
    section.name = "wire";
    section.medium = {{0, infinity, 4.1}};
    section.traces = {{"Metal2", 0, 0.5, 2.4, 0.49}};
    const auto flat = fdm::solve(section);
    ASSERT_TRUE(flat.converged);
    EXPECT_LE(std::abs(per_length - flat.capacitance.ground(0)), per_length_estimate + flat.ground_error(0));
}

TEST(Fdm3dConvergence, MeshLevelLimit)
{
    auto options = quick();
    const auto enough = fdm::solve(lone(), options);
    ASSERT_TRUE(enough.converged) << enough.shortfall;
    ASSERT_EQ(enough.mesh_levels, 3);
    EXPECT_EQ(enough.shortfall, "");
    EXPECT_LE(enough.ground_error(0), 0.04 * enough.capacitance.ground(0));

    options.max_mesh_levels = 2;
    const auto short_of = fdm::solve(lone(), options);
    EXPECT_FALSE(short_of.converged);
    EXPECT_EQ(short_of.mesh_levels, 2);
    EXPECT_GT(short_of.ground_error(0), 0.04 * short_of.capacitance.ground(0));
    EXPECT_NE(short_of.shortfall.find("after 2 of 2 mesh levels"), std::string::npos) << short_of.shortfall;
}

TEST(Fdm3dConvergence, BoxStepLimit)
{
    // walls that start a quarter of the extent away need three doublings
    auto options = quick();
    options.first_box_distance = 0.25;
    options.max_box_steps = 3;
    const auto enough = fdm::solve(lone(), options);
    ASSERT_TRUE(enough.converged) << enough.shortfall;
    EXPECT_EQ(enough.box_steps, 3);

    options.max_box_steps = 2;
    const auto short_of = fdm::solve(lone(), options);
    EXPECT_FALSE(short_of.converged);
    EXPECT_EQ(short_of.box_steps, 2);
    EXPECT_GT(short_of.ground_error(0), 0.04 * short_of.capacitance.ground(0));
    EXPECT_NE(short_of.shortfall.find("2 of 2 box steps"), std::string::npos) << short_of.shortfall;
}

TEST(Fdm3dConvergence, NodeCap)
{
    auto options = quick();
    const auto unlimited = fdm::solve(lone(), options);
    ASSERT_TRUE(unlimited.converged);
    ASSERT_EQ(unlimited.mesh_levels, 3);

    options.max_nodes = unlimited.nodes;
    const auto enough = fdm::solve(lone(), options);
    EXPECT_TRUE(enough.converged);
    EXPECT_EQ(enough.nodes, unlimited.nodes);

    options.max_nodes = unlimited.nodes - 1;
    const auto short_of = fdm::solve(lone(), options);
    EXPECT_FALSE(short_of.converged);
    EXPECT_EQ(short_of.mesh_levels, 2);
    EXPECT_LT(short_of.nodes, unlimited.nodes);
    EXPECT_NE(short_of.shortfall.find("max_nodes"), std::string::npos) << short_of.shortfall;

    // without room for the box level there is no estimate at all
    options.max_nodes = 1000;
    EXPECT_NE(error_of([&] { fdm::solve(lone(), options); }).find("max_nodes"), std::string::npos);
}

TEST(Fdm3dConvergence, EstimateCoversAFinerMeshAndAWiderBox)
{
    const auto input = crossing();
    const auto options = quick();
    const auto result = fdm::solve(input, options);
    ASSERT_TRUE(result.converged) << result.shortfall;

    // the quarter above both mirror planes, one level finer, walls twice as far
    auto quarter = input;
    for (auto& bar : quarter.conductors)
        bar.low_um[0] = bar.low_um[1] = 0;
    const double distance = 2 * result.box_distance_um;
    auto walls = box(0, 1 + distance, 0, 1 + distance, 1.1 + distance);
    walls.low_walls[0] = walls.low_walls[1] = fdm::Wall::zero_flux;
    const double smallest = options.smallest_cell_fraction * fdm::smallest_dimension(input);
    const auto mesh = fdm::make_mesh(quarter, walls, smallest, options.growth_ratio, result.mesh_levels);
    const auto finer = fdm::solve_mesh(quarter, walls, mesh).capacitance;
    EXPECT_LE(std::abs(4 * finer.coupling(0, 1) - result.capacitance.coupling(0, 1)), result.coupling_error(0, 1));
    for (int i = 0; i < 2; ++i)
        EXPECT_LE(std::abs(4 * finer.ground(i) - result.capacitance.ground(i)), result.ground_error(i)) << i;
}

TEST(Fdm3dMesh, LinesOnFacesInterfacesAndWallsAndBisection)
{
    const auto input = skewed();
    const auto walls = box(-3, 3.3, -2.7, 3, 4);
    const auto coarse = fdm::make_mesh(input, walls, 0.05, 2, 0);
    const auto fine = fdm::make_mesh(input, walls, 0.05, 2, 1);

    for (const auto& bar : input.conductors)
        for (int axis = 0; axis < 3; ++axis) {
            EXPECT_TRUE(has_line(coarse.lines_um[axis], bar.low_um[axis])) << axis;
            EXPECT_TRUE(has_line(coarse.lines_um[axis], bar.high_um[axis])) << axis;
        }
    EXPECT_TRUE(has_line(coarse.lines_um[2], 0.5));
    EXPECT_EQ(coarse.lines_um[2].front(), 0);
    EXPECT_EQ(coarse.lines_um[2].back(), 4);
    EXPECT_EQ(coarse.lines_um[0].front(), -3);
    EXPECT_EQ(coarse.lines_um[0].back(), 3.3);
    EXPECT_EQ(coarse.lines_um[1].front(), -2.7);
    EXPECT_EQ(coarse.lines_um[1].back(), 3);

    for (int axis = 0; axis < 3; ++axis) {
        ASSERT_EQ(fine.lines_um[axis].size(), 2 * coarse.lines_um[axis].size() - 1);
        for (std::size_t k = 0; k < coarse.lines_um[axis].size(); ++k)
            EXPECT_EQ(fine.lines_um[axis][2 * k], coarse.lines_um[axis][k]);
    }

    // the smallest cell sits at a face and the cells grow away from it
    double least = infinity;
    for (std::size_t k = 0; k + 1 < coarse.lines_um[0].size(); ++k)
        least = std::min(least, coarse.lines_um[0][k + 1] - coarse.lines_um[0][k]);
    EXPECT_LE(least, 0.05);
    EXPECT_GT(coarse.lines_um[0][1] - coarse.lines_um[0][0], 10 * 0.05);
}

TEST(Fdm3dMesh, FaceOnAZeroFluxWallIsNoEdge)
{
    // a bar cut by a mirror plane: its face on the plane is no edge, so the cells there are large
    auto half = lone();
    half.conductors[0].low_um[0] = 0;
    auto walls = box(0, 3, -3, 3, 4);
    const auto grounded_low = fdm::make_mesh(half, box(-0.5, 3, -3, 3, 4), 0.05, 2, 0);
    walls.low_walls[0] = fdm::Wall::zero_flux;
    const auto mirrored = fdm::make_mesh(half, walls, 0.05, 2, 0);
    EXPECT_GT(mirrored.lines_um[0][1] - mirrored.lines_um[0][0], 0.1);
    auto at_face = std::lower_bound(grounded_low.lines_um[0].begin(), grounded_low.lines_um[0].end(), -1e-12);
    ASSERT_NE(at_face, grounded_low.lines_um[0].end());
    EXPECT_LE(*(at_face + 1) - *at_face, 0.05 + 1e-12);
}

TEST(Fdm3dMesh, SmallestDimensionInBothOrders)
{
    // a gap of 0.125 along z below every size, then a width of 0.0625 below the gap
    const auto upper = block(0, 1, 0, 1, 1.5, 1.75);
    EXPECT_EQ(fdm::smallest_dimension(structure({block(0, 1, 0, 1, 1, 1.375), upper})), 0.125);
    EXPECT_EQ(fdm::smallest_dimension(structure({upper, block(0, 1, 0, 1, 1, 1.375)})), 0.125);
    EXPECT_EQ(fdm::smallest_dimension(structure({block(0, 1, 0, 0.0625, 1, 1.375), upper})), 0.0625);
    EXPECT_EQ(fdm::smallest_dimension(structure({upper, block(0, 1, 0, 0.0625, 1, 1.375)})), 0.0625);

    // the height over ground, and blocks apart along two axes are as far apart as the larger gap
    EXPECT_EQ(fdm::smallest_dimension(structure({block(0, 1, 0, 1, 0.25, 1.25)})), 0.25);
    EXPECT_EQ(fdm::smallest_dimension(structure({block(0, 1, 0, 1, 1, 2), block(1.25, 2, 0, 1, 2.5, 3)})), 0.5);
}

TEST(Fdm3dInput, MalformedStructuresThrow)
{
    const auto good = block(-1, 1, -0.2, 0.2, 0.3, 0.6);
    auto expect = [](const fdm::Structure3d& input, const std::string& part) {
        const std::string message = error_of([&] { fdm::solve(input, quick()); });
        EXPECT_NE(message.find(part), std::string::npos) << message;
    };

    expect(structure({}), "no conductors");

    // overlapping, touching on a face and touching at a corner
    expect(structure({good, block(0.5, 2, 0, 1, 0.5, 0.8)}), "overlap or touch");
    expect(structure({good, block(1, 2, -0.2, 0.2, 0.3, 0.6)}), "overlap or touch");
    expect(structure({good, block(1, 2, 0.2, 1, 0.6, 0.9)}), "overlap or touch");

    expect(structure({block(-1, 1, -0.2, 0.2, 0, 0.6)}), "touches the ground plane");
    expect(structure({block(-1, 1, -0.2, 0.2, -0.1, 0.6)}), "below the ground plane");

    for (int axis = 0; axis < 3; ++axis) {
        auto flat = good;
        flat.high_um[axis] = flat.low_um[axis];
        expect(structure({flat}), "which is not positive");
        auto inverted = good;
        inverted.high_um[axis] = inverted.low_um[axis] - 0.1;
        expect(structure({inverted}), "which is not positive");
        for (double bad : {double(NAN), infinity}) {
            auto broken = good;
            broken.high_um[axis] = bad;
            expect(structure({broken}), "non-finite");
        }
    }

    expect(structure({good}, {}), "no regions");
    expect(structure({good}, {{0.2, infinity, 4.1}}), "instead of the ground plane");
    expect(structure({good}, {{0, 1, 4.1}, {1.2, infinity, 4.1}}), "do not meet");
    expect(structure({good}, {{0, 1, 4.1}, {0.8, infinity, 4.1}}), "do not meet");
    expect(structure({good}, {{0, 1, 4.1}, {1, 1, 3.0}, {1, infinity, 4.1}}), "do not ascend");
    expect(structure({good}, {{0, 2, 4.1}, {2, 1, 3.0}, {1, infinity, 4.1}}), "do not ascend");
    expect(structure({good}, {{0, 1, 4.1}, {1, 5, 4.1}}), "half-space");
    expect(structure({good}, {{0, NAN, 4.1}, {1, infinity, 4.1}}), "non-finite");
    for (double permittivity : {0.0, -2.0, double(NAN), infinity})
        expect(structure({good}, {{0, infinity, permittivity}}), "not positive");
}

TEST(Fdm3dInput, BadOptionsBoxesAndMeshesThrow)
{
    auto expect = [](const fdm::Options3d& options, const std::string& part) {
        const std::string message = error_of([&] { fdm::solve(lone(), options); });
        EXPECT_NE(message.find(part), std::string::npos) << message;
    };
    auto options = quick();
    options.bound_pct = 0;
    expect(options, "bound");
    options = quick();
    options.max_mesh_levels = 1;
    expect(options, "max_mesh_levels");
    options = quick();
    options.max_box_steps = 0;
    expect(options, "max_box_steps");
    options = quick();
    options.smallest_cell_fraction = 0;
    expect(options, "smallest_cell_fraction");
    options = quick();
    options.growth_ratio = 1;
    expect(options, "growth ratio");

    // a bar that touches a grounded wall, one outside the box, and a mesh without its faces
    const auto bar = lone();
    const auto mesh = fdm::make_mesh(bar, box(-3, 3, -3, 3, 4), 0.05, 2, 0);
    EXPECT_NE(error_of([&] { fdm::solve_mesh(bar, box(-1, 3, -3, 3, 4), fdm::make_mesh(bar, box(-1, 3, -3, 3, 4), 0.05, 2, 0)); })
                  .find("grounded wall"),
              std::string::npos);
    EXPECT_NE(error_of([&] { fdm::make_mesh(bar, box(-0.5, 3, -3, 3, 4), 0.05, 2, 0); }).find("not inside the box"),
              std::string::npos);
    auto moved = bar;
    moved.conductors[0].high_um[2] = 0.65;
    EXPECT_NE(error_of([&] { fdm::solve_mesh(moved, box(-3, 3, -3, 3, 4), mesh); }).find("no mesh line"),
              std::string::npos);
}
