#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace bnc::formula {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// per-length ground capacitance of one trace over the ground plane, divided by the permittivity;
// `plate` is the parallel-plate term and `fringe` the rest, which the two-layer weighting of the
// thesis on interconnect capacitance, Eq. (3.8), puts in separate media
struct Terms {
    double plate = 0;
    double fringe = 0;

    double total() const { return plate + fringe; }
};

// the thesis on interconnect capacitance, Section 3.2.1.1, Eq. (3.1)
Terms parallel_plate(double width_um, double height_um, double thickness_um);

// Section 3.2.1.2, Eq. (3.2); its fringing term is negative below w / h = 1 / (pi e), which throws
Terms thin_plate(double width_um, double height_um, double thickness_um);

// Chang's formula, Section 3.2.1.3, Eq. (3.3), as read and derived again. A Schwarz-Christoffel map
// takes the upper half plane to the field region of a thick plate edge over the ground plane, with the
// ground plane on the negative axis and the bottom and top corners at 1 and p, so that
// 1 + t / h = (p + 1) / (2 sqrt(p)). r_a and rho_b are the images of the bottom and top points half a
// width from the corners, both from the asymptotic form of the map.
struct ChangMap {
    double p = 0;
    double log_r_a = 0;
    double eta = 0;
    double rho_prime = 0;   // asymptotic root for rho_b
    double rho_b = 0;       // one fixed-point step further below w / h = 5
};

// throws outside w / h >= 1 and t > 0, and on any intermediate that is not finite
ChangMap chang_map(double width_um, double height_um, double thickness_um);

// distance along the top face from the top corner to the image of rho >= p, in units of
// h / (pi sqrt(p))
double chang_top_face(double rho, double p);

// Eq. (3.3), C / eps = (2 / pi) ln(2 rho_b / r_a), for w / h >= 1 and t > 0. The thesis applies no
// two-layer weighting to it.
Terms chang(double width_um, double height_um, double thickness_um);

// Section 3.2.2.1, Eq. (3.6) for w >= t / 2 and Eq. (3.7) below it. The fringing term of
// Eq. (3.7) turns negative at t / h = 2 / 0.0543, so a narrow trace that thick throws.
Terms cylindrical(double width_um, double height_um, double thickness_um);

// Eq. (3.5): a cylinder of radius a with its axis at d over the ground plane
double cylinder_over_plane(double axis_height_um, double radius_um);

// aF/um in one medium of the given relative permittivity
double homogeneous_af_per_um(const Terms& terms, double relative_permittivity);

// aF/um by Eq. (3.8) for a trace on one dielectric and within another: the plate term takes the
// permittivity below and the fringing term the mean of the two. The weight of the fringing term is
// illegible in the copy of the thesis, and the mean is the weight that gives back the errors of its
// Table 3.1 against the moment method.
double two_layer_af_per_um(const Terms& terms, double below_permittivity, double around_permittivity);

struct SelfFormula {
    std::string name;
    std::string equation;
    Terms (*terms)(double width_um, double height_um, double thickness_um);
};

// every formula that is built, in the order of the thesis
const std::vector<SelfFormula>& self_formulas();

}
