#pragma once

#include <stdexcept>
#include <vector>

#include <Eigen/Dense>

#include "geometry/capacitance.hpp"
#include "geometry/section.hpp"
#include "mom/green.hpp"
#include "mom/segment_integral.hpp"

namespace bnc::mom {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    // a side of length L gets ceil(density * sqrt(L / feature)) subsections, where feature is
    // the section's smallest width, thickness, gap or height; density grows by `growth` per level
    double first_density = 3;
    double growth = 1.4;
    int max_levels = 10;
    double tolerance = 5e-4;   // largest relative change of any capacitance between levels
    int max_generations = 2000;      // of the image series in a layered medium
    double series_tolerance = 1e-9;  // relative change of every kernel entry that ends the series
    int far_order = 24;              // terms of the expansion of images beyond three section spreads
    // a fixed count on every side, solved once with no refinement (0 keeps the refinement)
    int subsections_per_side = 0;
};

struct Panel {
    Segment segment;
    int conductor = 0;
    int region = 0;   // medium region of the trace, also for a side that lies on an interface
};

struct Result {
    geometry::Capacitance capacitance;   // even and odd excitations, last level
    geometry::Capacitance unit;          // unit excitations, same factorisation
    double last_change = 0;              // relative, between the last two levels
    int levels = 0;
    int panels = 0;
    int generations = 0;                 // of the image series at the last level
};

// the conductor surfaces cut at Chebyshev roots, side by side counter-clockwise; a positive
// `per_side` gives every side that count instead of the density rule
std::vector<Panel> make_panels(const geometry::Section& section, double density, int per_side = 0);

// Galerkin matrix of pulses normalised to charge over the ground plane, in units of
// 1 / (vacuum permittivity). The image series runs until two generations in a row change no
// entry by more than the series tolerance; reaching max_generations throws. `series`, one per
// region of `layers`, keeps the enumerated images from one level to the next.
Eigen::MatrixXd kernel_matrix(const std::vector<Panel>& panels, const Layers& layers, const Options& options,
                              int* generations = nullptr, std::vector<ImageSeries>* series = nullptr);

// whether one generation of an image series leaves the kernel (upper triangle) settled: it moved
// no entry by more than `tolerance` of it, the bound on its far images is below `tolerance` of the
// smallest entry and the waves still under way sum to less than `tolerance`; a kernel entry that
// is not finite throws
bool quiet_generation(const Eigen::MatrixXd& kernel, const Eigen::MatrixXd& part, double far_bound,
                      double remaining, double tolerance);

// a factorised kernel under the even and odd excitations and under unit excitations, which must
// agree to 1e-9 of the largest self term; the charges are in aF/um for a 2D kernel and aF for 3D
struct Excited {
    geometry::Capacitance even_odd;
    geometry::Capacitance unit;
};
Excited excite(const Eigen::MatrixXd& kernel, const std::vector<int>& conductor_of_panel, int conductors);

// one level: factorise once, then every excitation by two triangular solves
Result solve_panels(const std::vector<Panel>& panels, int conductors, const Layers& layers,
                    const Options& options = {}, std::vector<ImageSeries>* series = nullptr);

// refine until every capacitance changes by less than the tolerance; reaching
// max_levels throws
Result solve(const geometry::Section& section, const Options& options = {});

}
