#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

#include "geometry/capacitance.hpp"
#include "geometry/section.hpp"
#include "mom/kernel3d.hpp"
#include "mom/solver.hpp"

namespace bnc::mom {

// a conductor as an axis-aligned box; z is the height over the ground plane, in um. A block of no
// height is a thin plate, one face carrying the charge of both
struct Block {
    double low[3] = {0, 0, 0};
    double high[3] = {0, 0, 0};
    int fixed[3] = {0, 0, 0};   // panels along each axis, graded; 0 leaves the count to the density
};

struct Structure {
    std::string name;
    std::vector<geometry::Region> medium;   // bottom up, as in a cross-section
    std::vector<Block> conductors;
    bool ground_plane = true;               // false: free space, homogeneous medium only
};

struct Options3d {
    // an edge of length L gets ceil(density * sqrt(L / feature)) panels along it, graded at the
    // Chebyshev roots toward both ends; density grows by `growth` per level
    double first_density = 2;
    double growth = 1.4;
    int max_levels = 6;
    double tolerance = 5e-3;       // largest relative change of any coupling (or of a lone ground value)
    int max_panels = 6000;
    int max_generations = 2000;
    double series_tolerance = 1e-9;
    bool fixed_only = false;       // solve once at the blocks' fixed counts, with no refinement
    bool tabulate_far = true;      // false integrates every image exactly, for checking the tables
};

struct Panel3d {
    Rectangle rectangle;
    int conductor = 0;
    int region = 0;
};

// capacitances in aF, not per length
struct Result3d {
    geometry::Capacitance capacitance;
    double last_change = 0;
    int levels = 0;
    int panels = 0;
    int generations = 0;
};

std::vector<Panel3d> make_panels_3d(const Structure& structure, double density);

Eigen::MatrixXd kernel_matrix_3d(const std::vector<Panel3d>& panels, const Structure& structure,
                                 const Options3d& options, int* generations = nullptr);

Result3d solve_panels_3d(const std::vector<Panel3d>& panels, const Structure& structure, const Options3d& options);

// refine until every coupling changes by less than the tolerance (the ground value of a lone
// conductor stands in); reaching max_levels or max_panels throws
Result3d solve_3d(const Structure& structure, const Options3d& options = {});

}
