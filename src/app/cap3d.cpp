#include "app/cap3d.hpp"

#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "geometry/stack_reduction.hpp"
#include "mom/solver.hpp"

namespace bnc::app {

namespace {

const double infinity = std::numeric_limits<double>::infinity();

mom::Block block(double x0, double x1, double y0, double y1, double z0, double z1)
{
    mom::Block result;
    result.low[0] = x0;
    result.high[0] = x1;
    result.low[1] = y0;
    result.high[1] = y1;
    result.low[2] = z0;
    result.high[2] = z1;
    return result;
}

}

CubeCheck cube_check(const mom::Options3d& options)
{
    mom::Structure cube;
    cube.name = "unit_cube";
    cube.ground_plane = false;
    cube.medium = {{0.0, infinity, 1.0}};
    cube.conductors = {block(0, 1, 0, 1, 0, 1)};

    CubeCheck check;
    check.result = mom::solve_3d(cube, options);
    const double reference = unit_cube_factor * 4.0 * M_PI * geometry::vacuum_permittivity_af_per_um * 1.0;
    check.ratio = check.result.capacitance.ground(0) / reference;
    return check;
}

LongWireCheck long_wire_check(const mom::Options3d& options)
{
    // a Metal2-like wire in uniform oxide
    const double width = 0.5, thickness = 0.49, bottom = 2.4, permittivity = 4.1;
    const double shorter_length = 20.0, longer_length = 40.0;

    auto wire = [&](double length) {
        mom::Structure structure;
        structure.name = "wire_" + std::to_string(static_cast<int>(length));
        structure.medium = {{0.0, infinity, permittivity}};
        structure.conductors = {block(0, length, 0, width, bottom, bottom + thickness)};
        return structure;
    };

    LongWireCheck check;
    check.shorter = mom::solve_3d(wire(shorter_length), options);
    check.longer = mom::solve_3d(wire(longer_length), options);
    check.per_length_3d = (check.longer.capacitance.ground(0) - check.shorter.capacitance.ground(0))
                          / (longer_length - shorter_length);

    geometry::Section section;
    section.name = "wire_section";
    section.medium = {{0.0, infinity, permittivity}};
    section.traces = {{"wire", 0.0, width, bottom, thickness}};
    check.per_length_2d = mom::solve(section).capacitance.ground(0);
    check.ratio = check.per_length_3d / check.per_length_2d;
    return check;
}

mom::Structure crossover_structure(const Crossover& crossover)
{
    const double half = 0.5 * crossover.length_um;
    const double side = 0.5 * crossover.width_um;
    mom::Structure structure;
    structure.name = crossover.name;
    structure.medium = crossover.medium;
    structure.conductors = {
        block(-half, half, -side, side, crossover.lower_bottom_um,
              crossover.lower_bottom_um + crossover.lower_thickness_um),
        block(-side, side, -half, half, crossover.upper_bottom_um,
              crossover.upper_bottom_um + crossover.upper_thickness_um)};
    return structure;
}

// built from the description, not from the moment method's blocks, so an error in either shows
fdm::Structure3d crossover_blocks(const Crossover& crossover)
{
    const double half = 0.5 * crossover.length_um;
    const double side = 0.5 * crossover.width_um;
    fdm::Structure3d result;
    result.name = crossover.name;
    result.medium = crossover.medium;
    result.conductors = {
        {"lower", {-half, -side, crossover.lower_bottom_um},
         {half, side, crossover.lower_bottom_um + crossover.lower_thickness_um}},
        {"upper", {-side, -half, crossover.upper_bottom_um},
         {side, half, crossover.upper_bottom_um + crossover.upper_thickness_um}}};
    return result;
}

double coupling_error_pct(const geometry::Capacitance& mom, const geometry::Capacitance& reference)
{
    if (mom.size() != 2 || reference.size() != 2)
        throw std::invalid_argument("coupling_error_pct: a cross-over has two conductors, not "
                                    + std::to_string(mom.size()) + " and " + std::to_string(reference.size()));
    const double value = mom.coupling(0, 1);
    const double expected = reference.coupling(0, 1);
    const double error = 100.0 * std::abs(value - expected) / std::abs(expected);
    return std::isfinite(value) && std::isfinite(expected) && std::isfinite(error)
               ? error
               : std::numeric_limits<double>::quiet_NaN();
}

CrossoverComparison compare_crossover(const std::string& name, const geometry::Capacitance& mom,
                                      const fdm::Result3d& reference, double bound_pct)
{
    CrossoverComparison result;
    result.error_pct = coupling_error_pct(mom, reference.capacitance);
    auto text = [](double value) {
        std::ostringstream out;
        out.precision(4);
        out << value;
        return out.str();
    };

    const double coupling = reference.capacitance.coupling(0, 1);
    const double estimate = reference.coupling_error.size() == 4 ? reference.coupling_error(0, 1)
                                                                  : std::numeric_limits<double>::quiet_NaN();
    const double estimate_pct = 100.0 * estimate / std::abs(coupling);
    if (!std::isfinite(result.error_pct))
        result.failures.push_back(name + ": the coupling difference is not finite (moment method "
                                  + text(mom.coupling(0, 1)) + " aF, reference " + text(coupling) + " aF)");
    if (!std::isfinite(estimate_pct))
        result.failures.push_back(name + ": the reference's estimate is not finite");
    else if (!(estimate_pct <= bound_pct / 5))
        result.failures.push_back(name + ": the reference's estimate is " + text(estimate_pct)
                                  + "% of the coupling, above a fifth of the " + text(bound_pct) + "% bound");
    if (!reference.converged)
        result.failures.push_back(name + ": the reference did not converge: "
                                  + (reference.shortfall.empty() ? std::string("no reason given") : reference.shortfall));
    return result;
}

std::vector<Crossover> kit_crossovers(const kit::Stack& stack)
{
    const auto metals = stack.metals();
    std::vector<Crossover> result;
    for (std::size_t k = 0; k + 1 < metals.size(); ++k) {
        const kit::Layer& lower = *metals[k];
        const kit::Layer& upper = *metals[k + 1];
        Crossover crossover;
        crossover.name = lower.name + "_" + upper.name;
        crossover.medium = geometry::reduced_medium(stack, {lower.name, upper.name});
        crossover.width_um = std::max(lower.min_width_um, upper.min_width_um);
        crossover.length_um = 5.0 * crossover.width_um;
        crossover.lower_bottom_um = lower.bottom_um;
        crossover.lower_thickness_um = lower.thickness_um;
        crossover.upper_bottom_um = upper.bottom_um;
        crossover.upper_thickness_um = upper.thickness_um;
        result.push_back(crossover);
    }
    return result;
}

Crossover thick_crossover()
{
    Crossover crossover;
    crossover.name = "thesis_w2_h1_s1";
    crossover.medium = {{0.0, infinity, 1.0}};
    crossover.width_um = 2.0;
    crossover.length_um = 10.0;
    crossover.lower_bottom_um = 1.0;
    crossover.lower_thickness_um = 1.0;
    crossover.upper_bottom_um = 3.0;
    crossover.upper_thickness_um = 1.0;
    return crossover;
}

std::vector<Crossover> thesis_crossovers()
{
    std::vector<Crossover> result;
    for (double length : {2.0, 3.0, 5.0, 10.0, 20.0}) {
        Crossover crossover;
        crossover.name = "thesis_table_2_4_l" + std::to_string(static_cast<int>(length));
        crossover.medium = {{0.0, infinity, 1.0}};
        crossover.width_um = 1.0;
        crossover.length_um = length;
        crossover.lower_bottom_um = 1.0;
        crossover.upper_bottom_um = 2.0;
        result.push_back(crossover);
    }
    return result;
}

mom::Structure thesis_example1(bool thesis_subdivision)
{
    mom::Structure structure;
    structure.name = "thesis_example1";
    structure.medium = {{0.0, infinity, 4.0}};
    mom::Block along_x = block(-3.25, 3.25, -0.65, 0.65, 1.1 - 0.6, 1.1 + 0.6);
    mom::Block along_y = block(-0.9, 0.9, -4.5, 4.5, 3.35 - 0.85, 3.35 + 0.85);
    if (thesis_subdivision) {
        along_x.fixed[0] = 4;
        along_x.fixed[1] = 3;
        along_x.fixed[2] = 3;
        along_y.fixed[0] = 3;
        along_y.fixed[1] = 4;
        along_y.fixed[2] = 3;
    }
    structure.conductors = {along_x, along_y};
    return structure;
}

}
