#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "fdm/fdm.hpp"
#include "geometry/capacitance.hpp"
#include "geometry/section.hpp"

namespace bnc::fdm {

// a conductor as an axis-aligned box in um, axes x, y, z; z is the height over the ground plane
struct Block3d {
    std::string name;
    double low_um[3] = {0, 0, 0};
    double high_um[3] = {0, 0, 0};
};

struct Structure3d {
    std::string name;
    std::vector<geometry::Region> medium;   // bottom up, as in a cross-section
    std::vector<Block3d> conductors;
};

// the ground plane z = 0 closes the box from below
struct Box3d {
    double low_um[2] = {0, 0};    // x, y
    double high_um[2] = {0, 0};
    double top_um = 0;
    Wall low_walls[2] = {Wall::grounded, Wall::grounded};
    Wall high_walls[2] = {Wall::grounded, Wall::grounded};
    Wall top = Wall::grounded;
};

// grid lines along x, y and z, ascending; nodes sit on every crossing
struct Mesh3d {
    std::vector<double> lines_um[3];

    std::int64_t nodes() const
    {
        return static_cast<std::int64_t>(lines_um[0].size()) * static_cast<std::int64_t>(lines_um[1].size())
               * static_cast<std::int64_t>(lines_um[2].size());
    }
};

struct Solver3d {
    // relative residual that every conjugate-gradient solve must reach, and its iteration count
    double tolerance = 1e-8;
    int max_iterations = 2000;
    // sparse Cholesky in place of conjugate gradients, for small meshes and checks
    bool direct = false;
};

struct Options3d {
    // acceptance bound of every coupling (of the ground value of a lone conductor) in percent;
    // the reference aims at a fifth of it
    double bound_pct = 5;
    int max_mesh_levels = 3;
    int max_box_steps = 4;
    // a solved mesh above this count is not solved
    std::int64_t max_nodes = 2500000;

    // level 0 mesh: smallest cell as a fraction of the smallest size, gap or height
    double smallest_cell_fraction = 0.05;
    double growth_ratio = 2;
    // first distance of the walls from the conductors, in multiples of the structure's extent
    double first_box_distance = 2;
    // a structure symmetric about a vertical plane is solved on one side of it
    bool use_mirrors = true;
    Solver3d solver;
};

// one solve on a given box and mesh, capacitance in aF
struct MeshSolve3d {
    geometry::Capacitance capacitance;
    int iterations = 0;       // largest over the excitations
    double residual = 0;      // largest relative residual reached
};

struct Result3d {
    geometry::Capacitance capacitance;   // finest mesh, widest box, in aF
    Eigen::VectorXd ground_error;        // estimate, aF
    Eigen::MatrixXd coupling_error;      // estimate, aF
    std::int64_t nodes = 0;              // of the finest mesh as solved, after the mirrors
    int mirrors = 0;                     // symmetry planes used, each halving the solved box
    int mesh_levels = 0;
    int box_steps = 0;
    int iterations = 0;                  // largest of any solve
    bool converged = false;              // every held value within a fifth of the bound
    std::string shortfall;               // why it did not converge
    double box_distance_um = 0;
    double smallest_cell_um = 0;
};

// throws Error for a structure that the solver cannot take
void validate(const Structure3d& structure);

// smallest size of any conductor along any axis, its height over ground, or gap between two
double smallest_dimension(const Structure3d& structure);

// lines on every conductor face, dielectric interface and wall; cells grow by growth_ratio away
// from the faces, starting at smallest_cell_um on level 0, and each level bisects every cell.
// a face on a zero-flux wall is a mirror plane or fills the box, and no cells crowd at it
Mesh3d make_mesh(const Structure3d& structure, const Box3d& box, double smallest_cell_um, double growth_ratio,
                 int level);

// one solve; throws Error when a conjugate-gradient solve misses its tolerance
MeshSolve3d solve_mesh(const Structure3d& structure, const Box3d& box, const Mesh3d& mesh,
                       const Solver3d& solver = {});

// refines the mesh and widens the box until every coupling (the ground value of a lone conductor)
// changes by less than a fifth of the bound; a level or node limit gives converged = false
Result3d solve(const Structure3d& structure, const Options3d& options = {});

}
