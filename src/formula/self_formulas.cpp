#include "formula/self_formulas.hpp"

#include <algorithm>
#include <cmath>

#include "geometry/capacitance.hpp"

namespace bnc::formula {

namespace {

std::string text(double value) { return std::to_string(value); }

void check_inputs(const char* formula, double width_um, double height_um, double thickness_um)
{
    if (!std::isfinite(width_um) || !std::isfinite(height_um) || !std::isfinite(thickness_um))
        throw Error(std::string(formula) + ": a length is not finite");
    if (!(width_um > 0))
        throw Error(std::string(formula) + ": width " + text(width_um) + " um is not positive");
    if (!(height_um > 0))
        throw Error(std::string(formula) + ": height " + text(height_um) + " um is not positive");
    if (!(thickness_um >= 0))
        throw Error(std::string(formula) + ": thickness " + text(thickness_um) + " um is negative");
}

}

Terms parallel_plate(double width_um, double height_um, double thickness_um)
{
    check_inputs("parallel plate", width_um, height_um, thickness_um);
    return {width_um / height_um, 0.0};
}

Terms thin_plate(double width_um, double height_um, double thickness_um)
{
    check_inputs("thin plate", width_um, height_um, thickness_um);
    const double ratio = width_um / height_um;
    const double fringe = 2.0 / M_PI * (1.0 + std::log(M_PI * ratio));
    if (!(fringe > 0))
        throw Error("thin plate: w / h = " + text(ratio) + " is at or below 1 / (pi e), where the fringing term "
                    "is not positive");
    return {ratio, fringe};
}

namespace {

void check_finite(const char* quantity, double value)
{
    if (!std::isfinite(value))
        throw Error(std::string("Chang: ") + quantity + " is not finite");
}

}

double chang_top_face(double rho, double p)
{
    if (!std::isfinite(rho) || !std::isfinite(p) || !(p > 1))
        throw Error("Chang: map parameter p = " + text(p) + " is not above 1");
    if (!(rho >= p))
        throw Error("Chang: rho = " + text(rho) + " lies below the top corner at p = " + text(p));
    const double root_p = std::sqrt(p);
    const double ratio = (rho - p) / (rho - 1.0);
    const double distance = std::sqrt((rho - 1.0) * (rho - p)) - (p + 1.0) * std::atanh(std::sqrt(ratio))
                            + 2.0 * root_p * std::atanh(std::sqrt(ratio / p));
    check_finite("the distance along the top face", distance);
    return distance;
}

ChangMap chang_map(double width_um, double height_um, double thickness_um)
{
    check_inputs("Chang", width_um, height_um, thickness_um);
    if (!(thickness_um > 0))
        throw Error("Chang: thickness is zero, where the map parameter p is 1 and Eq. (3.3) is singular");
    const double ratio = width_um / height_um;
    if (!(ratio >= 1.0))
        throw Error("Chang: w / h = " + text(ratio) + " is below 1, outside the stated domain of Eq. (3.3)");

    // p - 1 and its logarithms are formed without cancellation, because p tends to 1 with t / h
    ChangMap map;
    const double tau = thickness_um / height_um;
    const double excess = 2.0 * tau * (2.0 + tau);
    const double p_minus_one = excess + std::sqrt(excess * (2.0 + excess));
    map.p = 1.0 + p_minus_one;
    const double root_p = std::sqrt(map.p);
    const double corner = 0.5 * std::log((root_p + 1.0) * (root_p + 1.0) / p_minus_one);
    check_finite("the map parameter p", map.p);
    check_finite("atanh(1 / sqrt(p))", corner);

    const double half_width = M_PI * ratio / 2.0;
    map.log_r_a = -1.0 - half_width - (map.p + 1.0) / root_p * corner - std::log(p_minus_one / (4.0 * map.p));
    map.eta = root_p * half_width + (map.p + 1.0) / 2.0 * (1.0 + std::log(4.0 / p_minus_one)) - 2.0 * root_p * corner;
    map.rho_prime = map.eta + (map.p + 1.0) / 2.0 * std::log(std::max(map.eta, map.p));
    check_finite("ln r_a", map.log_r_a);
    check_finite("eta", map.eta);
    check_finite("rho'", map.rho_prime);

    // below w / h = 5 one fixed-point step on the top-face distance equation
    map.rho_b = map.rho_prime;
    if (ratio < 5.0)
        map.rho_b = map.rho_prime - chang_top_face(map.rho_prime, map.p) + root_p * half_width;
    check_finite("rho_b", map.rho_b);
    if (!(map.rho_b > 0))
        throw Error("Chang: rho_b = " + text(map.rho_b) + " is not positive");
    return map;
}

Terms chang(double width_um, double height_um, double thickness_um)
{
    const ChangMap map = chang_map(width_um, height_um, thickness_um);
    const double ratio = width_um / height_um;

    // -(2 / pi) ln r_a holds the plate term w / h, which is taken out before the sum
    const double fringe = 2.0 / M_PI * (std::log(2.0 * map.rho_b) - (map.log_r_a + M_PI * ratio / 2.0));
    check_finite("the fringing term", fringe);
    return {ratio, fringe};
}

double cylinder_over_plane(double axis_height_um, double radius_um)
{
    if (!std::isfinite(axis_height_um) || !std::isfinite(radius_um) || !(radius_um > 0))
        throw Error("cylinder over the ground plane: radius " + text(radius_um) + " um is not positive");
    if (!(axis_height_um > radius_um))
        throw Error("cylinder over the ground plane: axis at " + text(axis_height_um) + " um does not clear radius "
                    + text(radius_um) + " um");
    const double ratio = axis_height_um / radius_um;
    return 2.0 * M_PI / std::log(ratio + std::sqrt(ratio * ratio - 1.0));
}

Terms cylindrical(double width_um, double height_um, double thickness_um)
{
    check_inputs("cylindrical approximation", width_um, height_um, thickness_um);
    if (!(thickness_um > 0))
        throw Error("cylindrical approximation: thickness is zero, so the end cylinders have no radius");

    const double radius = thickness_um / 2.0;
    const double cylinder = cylinder_over_plane(height_um + radius, radius);
    if (width_um >= radius)
        return {(width_um - radius) / height_um, cylinder};

    // narrow trace, Eq. (3.7); the logarithm is the one of the cylinder term
    const double shrink = 1.0 - 0.0543 * thickness_um / (2.0 * height_um);
    if (!(shrink > 0))
        throw Error("cylindrical approximation: t / h = " + text(thickness_um / height_um)
                    + " with w < t / 2 is at or past 2 / 0.0543, where Eq. (3.7) turns negative");
    return {width_um / height_um, shrink * cylinder / 2.0 + 1.47};
}

double homogeneous_af_per_um(const Terms& terms, double relative_permittivity)
{
    return geometry::vacuum_permittivity_af_per_um * relative_permittivity * terms.total();
}

double two_layer_af_per_um(const Terms& terms, double below_permittivity, double around_permittivity)
{
    return geometry::vacuum_permittivity_af_per_um
           * (below_permittivity * terms.plate + 0.5 * (below_permittivity + around_permittivity) * terms.fringe);
}

const std::vector<SelfFormula>& self_formulas()
{
    static const std::vector<SelfFormula> list{
        {"parallel plate", "Eq. (3.1)", parallel_plate},
        {"thin plate", "Eq. (3.2)", thin_plate},
        {"Chang", "Eq. (3.3)", chang},
        {"cylindrical", "Eq. (3.6), (3.7)", cylindrical},
    };
    return list;
}

}
