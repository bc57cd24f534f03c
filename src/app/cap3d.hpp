#pragma once

#include <string>
#include <vector>

#include "fdm/fdm3d.hpp"
#include "kit/itf.hpp"
#include "mom/solver3d.hpp"

namespace bnc::app {

// the capacitance of a free cube of edge a is 0.66068 times 4 pi eps0 a
inline constexpr double unit_cube_factor = 0.66068;

struct CubeCheck {
    double ratio = 0;        // moment method over 0.66068 * 4 pi eps0 a
    mom::Result3d result;
};
CubeCheck cube_check(const mom::Options3d& options = {});

// a straight wire of two lengths over the ground plane; the difference of their capacitances per
// length of difference cancels the ends and is held against the 2D solver on the same section
struct LongWireCheck {
    double per_length_3d = 0;   // aF/um
    double per_length_2d = 0;
    double ratio = 0;
    mom::Result3d shorter;
    mom::Result3d longer;
};
LongWireCheck long_wire_check(const mom::Options3d& options = {});

// two perpendicular wires of equal width and length crossing at their centres, the lower one
// along x; a thickness of 0 is a thin plate
struct Crossover {
    std::string name;
    std::vector<geometry::Region> medium;
    double width_um = 0;
    double length_um = 0;
    double lower_bottom_um = 0;
    double lower_thickness_um = 0;
    double upper_bottom_um = 0;
    double upper_thickness_um = 0;
};
mom::Structure crossover_structure(const Crossover& crossover);

// the same cross-over as boxes for the finite-difference reference
fdm::Structure3d crossover_blocks(const Crossover& crossover);

// the moment method's coupling against the reference's, |mom - reference| / reference in percent;
// NaN when either is not finite or the reference is zero
double coupling_error_pct(const geometry::Capacitance& mom, const geometry::Capacitance& reference);

struct CrossoverComparison {
    double error_pct = 0;
    // an unconverged reference, an estimate above a fifth of the bound, or a figure that is not finite
    std::vector<std::string> failures;
};
CrossoverComparison compare_crossover(const std::string& name, const geometry::Capacitance& mom,
                                      const fdm::Result3d& reference, double bound_pct = 5);

// the cross-over on every pair of adjacent kit metals at minimum width, length five times it
std::vector<Crossover> kit_crossovers(const kit::Stack& stack);

// a cross-over of the thesis's Table 3.4 in one medium of unit permittivity: w/t = 2, h/t = 1 and
// s/t = 1 with t = 1 um, both lines 10 um long, so the ground plane's own image enters its coupling
Crossover thick_crossover();

// the thin cross-overs of the thesis on interconnect capacitance, Table 2.4 (w/h1 = 1, h2/h1 = 2)
std::vector<Crossover> thesis_crossovers();

// the thesis's Appendix B, Example 1, at its subdivision when `thesis_subdivision` is set
mom::Structure thesis_example1(bool thesis_subdivision);

}
