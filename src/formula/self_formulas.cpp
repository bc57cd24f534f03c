#include "formula/self_formulas.hpp"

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
        {"cylindrical", "Eq. (3.6), (3.7)", cylindrical},
    };
    return list;
}

}
