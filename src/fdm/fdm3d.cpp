#include "fdm/fdm3d.hpp"

#include "fdm/grading.hpp"

#include <algorithm>
#include <climits>
#include <cmath>
#include <limits>
#include <sstream>

#include <Eigen/IterativeLinearSolvers>
#include <Eigen/OrderingMethods>
#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

namespace bnc::fdm {

namespace {

using grading::Grading;
using grading::graded_lines;
using grading::line_index;
using grading::merge_um;
using grading::number;

// share of the error budget that the box loop may use, the rest is left to the mesh
constexpr double box_share = 0.25;

// the box loop runs on this mesh level, whose box change is close to that of finer levels
constexpr int box_level = 1;

constexpr int free_node = -1;
constexpr int ground_node = -2;

const char* const axis_name[3] = {"x", "y", "z"};

[[noreturn]] void fail(const Structure3d& structure, const std::string& what)
{
    throw Error("fdm3d: structure '" + structure.name + "': " + what);
}

std::string conductor_name(const Structure3d& structure, std::size_t index)
{
    const std::string& name = structure.conductors[index].name;
    return "conductor " + std::to_string(index) + (name.empty() ? "" : " (" + name + ")");
}


// modified incomplete Cholesky with no fill, M = (D + L) D^-1 (D + L^T) with L the strict lower
// triangle of A. on a seven-point stencil in node order the fill falls outside the pattern, so
// the factor is D alone, and the dropped fill is added to the diagonal, which keeps the row sums
// of A (Gustafsson's modification). Eigen has no such preconditioner, and its incomplete Cholesky
// took 365 iterations on the Metal1 and Metal2 cross-over's level 1 mesh, where this takes 52.
class ModifiedIncompleteCholesky : public Eigen::SparseSolverBase<ModifiedIncompleteCholesky> {
public:
    using Scalar = double;
    using StorageIndex = int;
    enum { ColsAtCompileTime = Eigen::Dynamic, MaxColsAtCompileTime = Eigen::Dynamic };

    Eigen::Index rows() const { return size_; }
    Eigen::Index cols() const { return rows(); }
    Eigen::ComputationInfo info() const { return info_; }

    template <typename Matrix>
    ModifiedIncompleteCholesky& analyzePattern(const Matrix&)
    {
        return *this;
    }

    // keeps pointers into the compressed matrix, which must outlive the solves
    template <typename Matrix>
    ModifiedIncompleteCholesky& factorize(const Matrix& matrix)
    {
        size_ = matrix.cols();
        starts_ = matrix.outerIndexPtr();
        rows_ = matrix.innerIndexPtr();
        values_ = matrix.valuePtr();
        const int n = static_cast<int>(size_);
        const int* starts = starts_;
        const int* rows = rows_;
        const double* values = values_;
        pivot_.assign(n, 0);
        m_isInitialized = false;
        // the coupling of each node to the nodes after it, summed
        std::vector<double> upper_sum(n, 0);
        for (int column = 0; column < n; ++column)
            for (int at = starts[column]; at < starts[column + 1]; ++at)
                if (rows[at] > column)
                    upper_sum[column] += values[at];

        info_ = Eigen::Success;
        for (int column = 0; column < n; ++column) {
            double diagonal = 0;
            double pivot = 0;
            for (int at = starts[column]; at < starts[column + 1]; ++at) {
                const int row = rows[at];
                if (row == column) {
                    diagonal = values[at];
                } else if (row < column) {
                    const double coupling = values[at];
                    pivot -= coupling * upper_sum[row] / pivot_[row];
                }
            }
            pivot += diagonal;
            // a pivot that the modification drives near zero falls back to the unmodified one
            if (!(pivot > 1e-3 * diagonal)) {
                pivot = diagonal;
                for (int at = starts[column]; at < starts[column + 1]; ++at)
                    if (rows[at] < column)
                        pivot -= values[at] * values[at] / pivot_[rows[at]];
            }
            if (!(pivot > 0) || !std::isfinite(pivot)) {
                info_ = Eigen::NumericalIssue;
                return *this;
            }
            pivot_[column] = pivot;
        }
        // the base class's solve asserts this flag, which only a build without NDEBUG checks
        m_isInitialized = true;
        return *this;
    }

    template <typename Matrix>
    ModifiedIncompleteCholesky& compute(const Matrix& matrix)
    {
        return factorize(matrix);
    }

    template <typename Rhs, typename Dest>
    void _solve_impl(const Rhs& rhs, Dest& result) const
    {
        const int n = static_cast<int>(size_);
        const int* starts = starts_;
        const int* rows = rows_;
        const double* values = values_;
        result.resize(n);

        // forward (D + L) t = r, reading row p of L as column p of the symmetric matrix
        for (int column = 0; column < n; ++column) {
            double sum = rhs(column);
            for (int at = starts[column]; at < starts[column + 1] && rows[at] < column; ++at)
                sum -= values[at] * result(rows[at]);
            result(column) = sum / pivot_[column];
        }
        // backward (D + L^T) z = D t
        for (int column = n - 1; column >= 0; --column) {
            double sum = 0;
            for (int at = starts[column + 1] - 1; at >= starts[column] && rows[at] > column; --at)
                sum += values[at] * result(rows[at]);
            result(column) -= sum / pivot_[column];
        }
    }

private:
    Eigen::Index size_ = 0;
    const int* starts_ = nullptr;
    const int* rows_ = nullptr;
    const double* values_ = nullptr;
    std::vector<double> pivot_;
    Eigen::ComputationInfo info_ = Eigen::Success;
};

double permittivity_at(const Structure3d& structure, double z)
{
    for (const auto& region : structure.medium)
        if (z >= region.bottom_um && z < region.top_um)
            return region.relative_permittivity;
    fail(structure, "no medium region holds z = " + number(z) + " um");
}

void check_box(const Structure3d& structure, const Box3d& box)
{
    for (int axis = 0; axis < 2; ++axis) {
        if (!std::isfinite(box.low_um[axis]) || !std::isfinite(box.high_um[axis]))
            fail(structure, "the box has a non-finite wall");
        if (!(box.high_um[axis] > box.low_um[axis]))
            fail(structure, std::string("the box has no positive size along ") + axis_name[axis]);
    }
    if (!std::isfinite(box.top_um) || !(box.top_um > 0))
        fail(structure, "the box top must be finite and above the ground plane");
    for (std::size_t k = 0; k < structure.conductors.size(); ++k) {
        const Block3d& block = structure.conductors[k];
        bool inside = block.high_um[2] <= box.top_um + merge_um;
        for (int axis = 0; axis < 2; ++axis)
            inside = inside && block.low_um[axis] >= box.low_um[axis] - merge_um
                     && block.high_um[axis] <= box.high_um[axis] + merge_um;
        if (!inside)
            fail(structure, conductor_name(structure, k) + " is not inside the box");
    }
}

bool on_zero_flux_wall(const Box3d& box, int axis, double value)
{
    if (axis == 2)
        return box.top == Wall::zero_flux && std::abs(value - box.top_um) <= merge_um;
    return (box.low_walls[axis] == Wall::zero_flux && std::abs(value - box.low_um[axis]) <= merge_um)
           || (box.high_walls[axis] == Wall::zero_flux && std::abs(value - box.high_um[axis]) <= merge_um);
}

}

void validate(const Structure3d& structure)
{
    if (structure.conductors.empty())
        fail(structure, "no conductors");

    for (std::size_t k = 0; k < structure.conductors.size(); ++k) {
        const Block3d& block = structure.conductors[k];
        const std::string name = conductor_name(structure, k);
        for (int axis = 0; axis < 3; ++axis) {
            if (!std::isfinite(block.low_um[axis]) || !std::isfinite(block.high_um[axis]))
                fail(structure, name + " has a non-finite coordinate along " + axis_name[axis]);
            if (!(block.high_um[axis] > block.low_um[axis]))
                fail(structure, name + " has size " + number(block.high_um[axis] - block.low_um[axis]) + " um along "
                                    + axis_name[axis] + ", which is not positive");
        }
        if (block.low_um[2] < 0)
            fail(structure, name + " lies below the ground plane (bottom " + number(block.low_um[2]) + " um)");
        if (block.low_um[2] == 0)
            fail(structure, name + " touches the ground plane");
    }

    // closed boxes, so touching counts as overlap
    for (std::size_t a = 0; a < structure.conductors.size(); ++a)
        for (std::size_t b = a + 1; b < structure.conductors.size(); ++b) {
            const Block3d& first = structure.conductors[a];
            const Block3d& second = structure.conductors[b];
            bool apart = false;
            for (int axis = 0; axis < 3; ++axis)
                apart = apart || first.high_um[axis] < second.low_um[axis] || second.high_um[axis] < first.low_um[axis];
            if (!apart)
                fail(structure, conductor_name(structure, a) + " and " + conductor_name(structure, b) + " overlap or touch");
        }

    const std::string problem = grading::medium_problem(structure.medium);
    if (!problem.empty())
        fail(structure, problem);
}

double smallest_dimension(const Structure3d& structure)
{
    double smallest = std::numeric_limits<double>::infinity();
    for (const Block3d& block : structure.conductors) {
        smallest = std::min(smallest, block.low_um[2]);
        for (int axis = 0; axis < 3; ++axis)
            smallest = std::min(smallest, block.high_um[axis] - block.low_um[axis]);
    }

    // two blocks are as far apart as the largest of their gaps along the axes
    for (std::size_t a = 0; a < structure.conductors.size(); ++a)
        for (std::size_t b = a + 1; b < structure.conductors.size(); ++b) {
            const Block3d& first = structure.conductors[a];
            const Block3d& second = structure.conductors[b];
            double gap = 0;
            for (int axis = 0; axis < 3; ++axis)
                gap = std::max({gap, second.low_um[axis] - first.high_um[axis], first.low_um[axis] - second.high_um[axis]});
            smallest = std::min(smallest, gap);
        }
    return smallest;
}

Mesh3d make_mesh(const Structure3d& structure, const Box3d& box, double smallest_cell_um, double growth_ratio,
                 int level)
{
    validate(structure);
    check_box(structure, box);
    if (!(smallest_cell_um > 0) || !std::isfinite(smallest_cell_um))
        throw Error("fdm3d: the smallest cell must be positive, not " + number(smallest_cell_um));
    if (!(growth_ratio > 1 && growth_ratio <= 2))
        throw Error("fdm3d: the growth ratio must lie in (1, 2], not " + number(growth_ratio));
    if (level < 0 || level > 8)
        throw Error("fdm3d: mesh level " + std::to_string(level) + " is outside 0 to 8");

    Mesh3d mesh;
    for (int axis = 0; axis < 3; ++axis) {
        std::vector<double> edges;
        std::vector<double> required;
        if (axis < 2)
            required = {box.low_um[axis], box.high_um[axis]};
        else
            required = {0, box.top_um};
        for (const Block3d& block : structure.conductors)
            for (double face : {block.low_um[axis], block.high_um[axis]}) {
                required.push_back(face);
                if (!on_zero_flux_wall(box, axis, face))
                    edges.push_back(face);
            }
        if (axis == 2)
            for (const auto& region : structure.medium)
                for (double z : {region.bottom_um, region.top_um})
                    if (z > 0 && z < box.top_um)
                        required.push_back(z);
        mesh.lines_um[axis] = graded_lines(required, Grading(edges, smallest_cell_um, growth_ratio), level);
    }
    return mesh;
}

MeshSolve3d solve_mesh(const Structure3d& structure, const Box3d& box, const Mesh3d& mesh, const Solver3d& solver)
{
    validate(structure);
    check_box(structure, box);
    if (!(solver.tolerance > 0) || !(solver.tolerance < 1))
        throw Error("fdm3d: the solver tolerance must lie in (0, 1)");
    if (solver.max_iterations < 1)
        throw Error("fdm3d: the solver needs at least one iteration");

    int size[3];
    for (int axis = 0; axis < 3; ++axis) {
        const auto& lines = mesh.lines_um[axis];
        size[axis] = static_cast<int>(lines.size());
        if (size[axis] < 2)
            fail(structure, std::string("the mesh has fewer than two lines along ") + axis_name[axis]);
        for (int m = 0; m + 1 < size[axis]; ++m)
            if (!(lines[m + 1] > lines[m]))
                fail(structure, std::string("the mesh lines along ") + axis_name[axis] + " do not ascend");
    }
    for (int axis = 0; axis < 2; ++axis)
        if (std::abs(mesh.lines_um[axis].front() - box.low_um[axis]) > merge_um
            || std::abs(mesh.lines_um[axis].back() - box.high_um[axis]) > merge_um)
            fail(structure, std::string("the mesh does not span the box along ") + axis_name[axis]);
    if (mesh.lines_um[2].front() != 0 || std::abs(mesh.lines_um[2].back() - box.top_um) > merge_um)
        fail(structure, "the mesh does not span the box from the ground plane to its top");
    if (mesh.nodes() >= INT_MAX / 8)
        fail(structure, "the mesh has " + std::to_string(mesh.nodes()) + " nodes, too many to index");

    const int nx = size[0];
    const int ny = size[1];
    const int nz = size[2];
    const std::int64_t plane = static_cast<std::int64_t>(nx) * ny;
    const int count = static_cast<int>(mesh.nodes());
    auto node = [&](int i, int j, int k) { return static_cast<int>(k * plane + static_cast<std::int64_t>(j) * nx + i); };
    const int conductors = static_cast<int>(structure.conductors.size());

    // node roles
    std::vector<int> role(count, free_node);
    for (int j = 0; j < ny; ++j)
        for (int i = 0; i < nx; ++i) {
            role[node(i, j, 0)] = ground_node;
            if (box.top == Wall::grounded)
                role[node(i, j, nz - 1)] = ground_node;
        }
    for (int k = 0; k < nz; ++k) {
        for (int j = 0; j < ny; ++j) {
            if (box.low_walls[0] == Wall::grounded)
                role[node(0, j, k)] = ground_node;
            if (box.high_walls[0] == Wall::grounded)
                role[node(nx - 1, j, k)] = ground_node;
        }
        for (int i = 0; i < nx; ++i) {
            if (box.low_walls[1] == Wall::grounded)
                role[node(i, 0, k)] = ground_node;
            if (box.high_walls[1] == Wall::grounded)
                role[node(i, ny - 1, k)] = ground_node;
        }
    }

    struct Range {
        int first[3];
        int last[3];
    };
    std::vector<Range> ranges(conductors);
    for (int c = 0; c < conductors; ++c) {
        const Block3d& block = structure.conductors[c];
        Range& range = ranges[c];
        for (int axis = 0; axis < 3; ++axis) {
            range.first[axis] = line_index(mesh.lines_um[axis], block.low_um[axis], std::string(axis_name[axis]) + " = ");
            range.last[axis] = line_index(mesh.lines_um[axis], block.high_um[axis], std::string(axis_name[axis]) + " = ");
        }
        for (int k = range.first[2]; k <= range.last[2]; ++k)
            for (int j = range.first[1]; j <= range.last[1]; ++j)
                for (int i = range.first[0]; i <= range.last[0]; ++i) {
                    int& here = role[node(i, j, k)];
                    if (here == ground_node)
                        fail(structure, conductor_name(structure, c) + " touches a grounded wall");
                    if (here != free_node)
                        fail(structure, conductor_name(structure, c) + " shares a mesh node with "
                                            + conductor_name(structure, here));
                    here = c;
                }
    }

    // cell sizes, dual widths (a wall's missing cell adds nothing, which makes a zero-flux
    // wall) and the permittivity of each layer of cells
    std::vector<double> cell[3];
    std::vector<double> dual[3];
    for (int axis = 0; axis < 3; ++axis) {
        const auto& lines = mesh.lines_um[axis];
        cell[axis].resize(size[axis] - 1);
        dual[axis].assign(size[axis], 0);
        for (int m = 0; m + 1 < size[axis]; ++m) {
            cell[axis][m] = lines[m + 1] - lines[m];
            dual[axis][m] += 0.5 * cell[axis][m];
            dual[axis][m + 1] += 0.5 * cell[axis][m];
        }
    }
    std::vector<double> layer_permittivity(nz - 1);
    std::vector<double> dual_z_permittivity(nz, 0);
    for (int k = 0; k + 1 < nz; ++k) {
        layer_permittivity[k] = permittivity_at(structure, 0.5 * (mesh.lines_um[2][k] + mesh.lines_um[2][k + 1]));
        dual_z_permittivity[k] += 0.5 * layer_permittivity[k] * cell[2][k];
        dual_z_permittivity[k + 1] += 0.5 * layer_permittivity[k] * cell[2][k];
    }

    // the coupling of a node to its neighbour across the cell face in each direction, or 0
    // past the box; neighbours in the order of their index
    struct Neighbour {
        int index;
        double weight;
    };
    auto neighbours = [&](int i, int j, int k, Neighbour (&list)[6]) {
        int n = 0;
        if (k > 0)
            list[n++] = {node(i, j, k - 1), layer_permittivity[k - 1] * dual[0][i] * dual[1][j] / cell[2][k - 1]};
        if (j > 0)
            list[n++] = {node(i, j - 1, k), dual[0][i] * dual_z_permittivity[k] / cell[1][j - 1]};
        if (i > 0)
            list[n++] = {node(i - 1, j, k), dual[1][j] * dual_z_permittivity[k] / cell[0][i - 1]};
        if (i + 1 < nx)
            list[n++] = {node(i + 1, j, k), dual[1][j] * dual_z_permittivity[k] / cell[0][i]};
        if (j + 1 < ny)
            list[n++] = {node(i, j + 1, k), dual[0][i] * dual_z_permittivity[k] / cell[1][j]};
        if (k + 1 < nz)
            list[n++] = {node(i, j, k + 1), layer_permittivity[k] * dual[0][i] * dual[1][j] / cell[2][k]};
        return n;
    };

    std::vector<int> unknown(count, -1);
    int unknowns = 0;
    for (int n = 0; n < count; ++n)
        if (role[n] == free_node)
            unknown[n] = unknowns++;

    // free-node matrix in compressed columns, both triangles, filled in order because it is
    // symmetric and the unknowns follow the node index
    Eigen::SparseMatrix<double> matrix(unknowns, unknowns);
    Eigen::MatrixXd rhs = Eigen::MatrixXd::Zero(unknowns, conductors);
    {
        std::int64_t entries = 0;
        Neighbour list[6];
        for (int k = 0; k < nz; ++k)
            for (int j = 0; j < ny; ++j)
                for (int i = 0; i < nx; ++i)
                    if (role[node(i, j, k)] == free_node) {
                        ++entries;
                        const int n = neighbours(i, j, k, list);
                        for (int m = 0; m < n; ++m)
                            entries += role[list[m].index] == free_node;
                    }
        if (entries >= INT_MAX)
            fail(structure, "the matrix has too many entries to index");
        matrix.resizeNonZeros(static_cast<Eigen::Index>(entries));
        int* starts = matrix.outerIndexPtr();
        int* rows = matrix.innerIndexPtr();
        double* values = matrix.valuePtr();
        int at = 0;
        for (int k = 0; k < nz; ++k)
            for (int j = 0; j < ny; ++j)
                for (int i = 0; i < nx; ++i) {
                    const int here = node(i, j, k);
                    if (role[here] != free_node)
                        continue;
                    const int column = unknown[here];
                    starts[column] = at;
                    const int n = neighbours(i, j, k, list);
                    double diagonal = 0;
                    int diagonal_at = -1;
                    for (int m = 0; m < n; ++m) {
                        const Neighbour& next = list[m];
                        if (diagonal_at < 0 && next.index > here)
                            diagonal_at = at++;
                        diagonal += next.weight;
                        const int other = role[next.index];
                        if (other == free_node) {
                            rows[at] = unknown[next.index];
                            values[at++] = -next.weight;
                        } else if (other >= 0) {
                            rhs(column, other) += next.weight;
                        }
                    }
                    if (diagonal_at < 0)
                        diagonal_at = at++;
                    rows[diagonal_at] = column;
                    values[diagonal_at] = diagonal;
                }
        starts[unknowns] = at;
    }

    MeshSolve3d result;
    Eigen::MatrixXd potential(unknowns, conductors);
    if (unknowns > 0 && solver.direct) {
        Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>, Eigen::Lower, Eigen::AMDOrdering<int>> factor;
        factor.compute(matrix);
        if (factor.info() != Eigen::Success)
            fail(structure, "the factorisation of the " + std::to_string(unknowns) + "-node matrix failed");
        potential = factor.solve(rhs);
        if (factor.info() != Eigen::Success)
            fail(structure, "the solve on the " + std::to_string(unknowns) + "-node matrix failed");
    } else if (unknowns > 0) {
        Eigen::ConjugateGradient<Eigen::SparseMatrix<double>, Eigen::Lower | Eigen::Upper, ModifiedIncompleteCholesky> cg;
        cg.setTolerance(solver.tolerance);
        cg.setMaxIterations(solver.max_iterations);
        cg.compute(matrix);
        if (cg.info() != Eigen::Success)
            fail(structure, "the preconditioner of the " + std::to_string(unknowns) + "-node matrix failed");
        for (int c = 0; c < conductors; ++c) {
            if (rhs.col(c).isZero(0)) {
                potential.col(c).setZero();
                continue;
            }
            potential.col(c) = cg.solve(rhs.col(c));
            // Eigen does not count the iteration in which the residual falls below the tolerance
            const bool reached = cg.info() == Eigen::Success && cg.error() <= solver.tolerance;
            const int used = static_cast<int>(cg.iterations()) + (reached ? 1 : 0);
            result.iterations = std::max(result.iterations, used);
            result.residual = std::max(result.residual, cg.error());
            if (!reached)
                fail(structure, "the conjugate-gradient solve for " + conductor_name(structure, c)
                                    + " stopped at relative residual " + number(cg.error()) + " after "
                                    + std::to_string(used) + " iterations, short of "
                                    + number(solver.tolerance) + " within " + std::to_string(solver.max_iterations));
        }
    }

    // discrete Gauss sum: the residual of the full equations on each conductor's nodes
    auto value = [&](int n, int excitation) {
        if (role[n] == free_node)
            return potential(unknown[n], excitation);
        return role[n] == excitation ? 1.0 : 0.0;
    };
    Eigen::MatrixXd charge = Eigen::MatrixXd::Zero(conductors, conductors);
    Neighbour list[6];
    for (int c = 0; c < conductors; ++c) {
        const Range& range = ranges[c];
        for (int k = range.first[2]; k <= range.last[2]; ++k)
            for (int j = range.first[1]; j <= range.last[1]; ++j)
                for (int i = range.first[0]; i <= range.last[0]; ++i) {
                    const int n = neighbours(i, j, k, list);
                    for (int m = 0; m < n; ++m) {
                        if (role[list[m].index] == c)
                            continue;
                        for (int e = 0; e < conductors; ++e)
                            charge(c, e) += list[m].weight * ((c == e ? 1.0 : 0.0) - value(list[m].index, e));
                    }
                }
    }

    const Eigen::MatrixXd maxwell = charge * geometry::vacuum_permittivity_af_per_um;
    if (!maxwell.allFinite())
        fail(structure, "the solve gave a non-finite charge");
    result.capacitance = geometry::from_maxwell(maxwell);
    return result;
}

Result3d solve(const Structure3d& structure, const Options3d& options)
{
    validate(structure);
    if (!(options.bound_pct > 0) || !std::isfinite(options.bound_pct))
        throw Error("fdm3d: the bound must be positive and finite");
    if (options.max_mesh_levels < box_level + 1)
        throw Error("fdm3d: max_mesh_levels must be at least " + std::to_string(box_level + 1)
                    + ", because an estimate needs two levels");
    if (options.max_box_steps < 1)
        throw Error("fdm3d: max_box_steps must be at least 1, because an estimate needs two boxes");
    if (!(options.smallest_cell_fraction > 0 && options.smallest_cell_fraction <= 1))
        throw Error("fdm3d: smallest_cell_fraction must lie in (0, 1]");
    if (!(options.first_box_distance > 0) || !std::isfinite(options.first_box_distance))
        throw Error("fdm3d: first_box_distance must be positive and finite");
    if (options.max_nodes < 1)
        throw Error("fdm3d: max_nodes must be positive");

    const double fraction = options.bound_pct / 100 / 5;
    const int n = static_cast<int>(structure.conductors.size());

    double low[3], high[3];
    for (int axis = 0; axis < 3; ++axis) {
        low[axis] = std::numeric_limits<double>::infinity();
        high[axis] = -low[axis];
        for (const Block3d& block : structure.conductors) {
            low[axis] = std::min(low[axis], block.low_um[axis]);
            high[axis] = std::max(high[axis], block.high_um[axis]);
        }
    }
    const double extent = std::max({high[0] - low[0], high[1] - low[1], high[2]});
    const double smallest = smallest_dimension(structure) * options.smallest_cell_fraction;

    // a vertical plane through the middle that maps every conductor onto itself makes every unit
    // excitation symmetric, so the side above it, with a zero-flux wall on the plane, holds half
    // of every charge
    Result3d result;
    Structure3d solved = structure;
    bool mirrored[2] = {false, false};
    for (int axis = 0; axis < 2 && options.use_mirrors; ++axis) {
        const double middle = 0.5 * (low[axis] + high[axis]);
        bool symmetric = true;
        for (const Block3d& block : structure.conductors)
            symmetric = symmetric && std::abs(block.low_um[axis] + block.high_um[axis] - 2 * middle) <= merge_um;
        if (!symmetric)
            continue;
        mirrored[axis] = true;
        ++result.mirrors;
        low[axis] = middle;
        for (Block3d& block : solved.conductors)
            block.low_um[axis] = middle;
    }
    const double mirror_factor = std::ldexp(1.0, result.mirrors);

    // the walls are grounded because a grounded wall only adds ground, so every self term falls
    // towards its open value as the walls move out
    auto box_at = [&](double distance) {
        Box3d box;
        for (int axis = 0; axis < 2; ++axis) {
            box.low_um[axis] = mirrored[axis] ? low[axis] : low[axis] - distance;
            box.low_walls[axis] = mirrored[axis] ? Wall::zero_flux : Wall::grounded;
            box.high_um[axis] = high[axis] + distance;
        }
        box.top_um = high[2] + distance;
        return box;
    };
    auto mesh_at = [&](double distance, int level) {
        return make_mesh(solved, box_at(distance), smallest, options.growth_ratio, level);
    };
    auto solve_at = [&](double distance, const Mesh3d& mesh) {
        const MeshSolve3d one = solve_mesh(solved, box_at(distance), mesh, options.solver);
        result.iterations = std::max(result.iterations, one.iterations);
        return geometry::from_maxwell(one.capacitance.maxwell * mirror_factor);
    };
    // the box loop needs its level, since without it there is no estimate at all
    auto box_mesh = [&](double distance) {
        Mesh3d mesh = mesh_at(distance, box_level);
        if (mesh.nodes() > options.max_nodes)
            fail(structure, "the level " + std::to_string(box_level) + " mesh has " + std::to_string(mesh.nodes())
                                + " nodes, more than max_nodes " + std::to_string(options.max_nodes));
        return mesh;
    };

    auto ground_change = [](const geometry::Capacitance& a, const geometry::Capacitance& b) {
        return Eigen::VectorXd((a.ground - b.ground).cwiseAbs());
    };
    auto coupling_change = [](const geometry::Capacitance& a, const geometry::Capacitance& b) {
        return Eigen::MatrixXd((a.coupling - b.coupling).cwiseAbs());
    };
    // largest share of a held value, every coupling or the ground value of a lone conductor,
    // that a change takes; a NaN stays
    auto share = [&](const Eigen::VectorXd& ground, const Eigen::MatrixXd& coupling, const geometry::Capacitance& value) {
        if (n == 1)
            return ground(0) / std::abs(value.ground(0));
        double largest = 0;
        for (int i = 0; i < n; ++i)
            for (int j = i + 1; j < n; ++j) {
                const double part = coupling(i, j) / std::abs(value.coupling(i, j));
                largest = std::isnan(part) || std::isnan(largest) ? part : std::max(largest, part);
            }
        return largest;
    };

    // box: the walls move out by doubling on the box level
    double distance = options.first_box_distance * extent;
    geometry::Capacitance wide = solve_at(distance, box_mesh(distance));
    Eigen::VectorXd box_ground;
    Eigen::MatrixXd box_coupling;
    bool box_done = false;
    for (int step = 1; step <= options.max_box_steps && !box_done; ++step) {
        const geometry::Capacitance narrow = wide;
        distance *= 2;
        wide = solve_at(distance, box_mesh(distance));
        result.box_steps = step;
        box_ground = ground_change(narrow, wide);
        box_coupling = coupling_change(narrow, wide);
        box_done = share(box_ground, box_coupling, wide) <= box_share * fraction;
    }
    result.box_distance_um = distance;

    // mesh: levels on the widest box until the sum of both changes fits the budget. the last
    // change bounds the error left if each bisection at least halves it
    Mesh3d finest = mesh_at(distance, box_level);
    geometry::Capacitance coarse = solve_at(distance, mesh_at(distance, box_level - 1));
    geometry::Capacitance fine = wide;
    result.mesh_levels = box_level + 1;
    Eigen::VectorXd mesh_ground = ground_change(coarse, fine);
    Eigen::MatrixXd mesh_coupling = coupling_change(coarse, fine);
    // a box loop that ended by count leaves its last change in the sum, so the mesh stops on its
    // own change and the result is converged only if the sum still fits
    auto estimate = [&] { return share(mesh_ground + box_ground, mesh_coupling + box_coupling, fine); };
    auto mesh_alone = [&] { return share(mesh_ground, mesh_coupling, fine); };
    while (result.mesh_levels < options.max_mesh_levels && !((box_done ? estimate() : mesh_alone()) <= fraction)) {
        Mesh3d next = mesh_at(distance, result.mesh_levels);
        if (next.nodes() > options.max_nodes) {
            result.shortfall = "mesh level " + std::to_string(result.mesh_levels) + " needs "
                               + std::to_string(next.nodes()) + " nodes, more than max_nodes "
                               + std::to_string(options.max_nodes);
            break;
        }
        coarse = fine;
        fine = solve_at(distance, next);
        finest = std::move(next);
        ++result.mesh_levels;
        mesh_ground = ground_change(coarse, fine);
        mesh_coupling = coupling_change(coarse, fine);
    }

    result.nodes = finest.nodes();
    result.smallest_cell_um = std::numeric_limits<double>::infinity();
    for (const auto& lines : finest.lines_um)
        for (std::size_t k = 0; k + 1 < lines.size(); ++k)
            result.smallest_cell_um = std::min(result.smallest_cell_um, lines[k + 1] - lines[k]);
    result.capacitance = fine;
    result.ground_error = mesh_ground + box_ground;
    result.coupling_error = mesh_coupling + box_coupling;
    for (int i = 0; i < n; ++i)
        result.coupling_error(i, i) = 0;
    if (!result.ground_error.allFinite() || !result.coupling_error.allFinite())
        fail(structure, "a non-finite error estimate");

    const double reached = estimate();
    result.converged = reached <= fraction;
    if (result.converged) {
        result.shortfall.clear();
    } else {
        std::ostringstream text;
        text.precision(3);
        if (!result.shortfall.empty())
            text << result.shortfall << ", so ";
        text << "the estimate stays at " << 100 * reached << "% of the " << (n == 1 ? "ground value" : "coupling")
             << " after " << result.mesh_levels << " of " << options.max_mesh_levels << " mesh levels and "
             << result.box_steps << " of " << options.max_box_steps << " box steps, above " << 100 * fraction << "%";
        result.shortfall = text.str();
    }
    return result;
}

}
