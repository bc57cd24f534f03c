#pragma once

#include <stdexcept>
#include <vector>

#include <Eigen/Dense>

#include "geometry/capacitance.hpp"
#include "geometry/section.hpp"

namespace bnc::fdm {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    // acceptance bounds of the comparison, in percent; the reference aims at a fifth of each
    double self_bound_pct = 2;
    double coupling_bound_pct = 5;
    int max_mesh_levels = 4;
    int max_box_steps = 6;
    // a mesh level above this count is not solved, which keeps the factor near 2 GB
    int max_nodes = 2500000;

    // level 0 mesh: smallest cell as a fraction of the smallest width, thickness, gap or height
    double smallest_cell_fraction = 0.05;
    double growth_ratio = 1.3;
    // first distance of the walls from the traces, in multiples of the section's extent
    double first_box_distance = 2;
};

struct Result {
    geometry::Capacitance capacitance;       // finest mesh, widest box
    Eigen::VectorXd ground_error;            // estimate, aF/um
    Eigen::MatrixXd coupling_error;          // estimate, aF/um
    int nodes = 0;                           // of the finest mesh
    int mesh_levels = 0;
    int box_steps = 0;
    bool converged = false;                  // both estimates within a fifth of the bounds
    double box_distance_um = 0;              // of the walls from the traces
    double smallest_cell_um = 0;             // of the finest mesh
};

Result solve(const geometry::Section& section, const Options& options = {});

enum class Wall { grounded, zero_flux };

// the ground plane y = 0 closes the box from below
struct Box {
    double left_um = 0;
    double right_um = 0;
    double top_um = 0;
    Wall sides = Wall::grounded;
    Wall top = Wall::grounded;
};

// grid lines of a tensor mesh, ascending; nodes sit on every crossing
struct Mesh {
    std::vector<double> x_um;
    std::vector<double> y_um;

    int nodes() const { return static_cast<int>(x_um.size() * y_um.size()); }
};

// throws Error for a section that the solver cannot take
void validate(const geometry::Section& section);

// smallest trace width, non-zero thickness, gap between traces or height over ground
double smallest_dimension(const geometry::Section& section);

// lines on every trace corner, dielectric interface and wall; cells grow by growth_ratio away
// from the trace corners, starting at smallest_cell_um on level 0, and each level bisects every cell.
// a slanted wall crosses its cells, which solve_mesh cuts along it
Mesh make_mesh(const geometry::Section& section, const Box& box, double smallest_cell_um,
               double growth_ratio, int level);

// one solve on a given box and mesh
geometry::Capacitance solve_mesh(const geometry::Section& section, const Box& box, const Mesh& mesh);

}
